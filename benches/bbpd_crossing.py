#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bbpd_crossing.py  Bang-bang flop at ss, -40 C and 0.735 V
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import bbpd, ngspice  # noqa: E402

BENCH = Path(__file__).resolve().parent / "bbpd.sp"


def main():
    try:
        where = ngspice.corner()
        deck = bbpd.crossing_deck(where["header"].read_text(), where["netlist"], BENCH.read_text())
        log = ngspice.run(deck, where["folder"], "bbpd_crossing", minutes=10)
        figures = bbpd.crossing_figures(log)
    except (OSError, ngspice.SimulationError) as error:
        print(f"bbpd_crossing bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_minutes = {ngspice.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
