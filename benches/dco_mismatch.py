#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_mismatch.py  DCO fine steps under seeded threshold mismatch
# ------------------------------------------------------------------------------
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, ngspice, waves  # noqa: E402

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
BAND = 16


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# ---------------------------------------------------------------- seeds
def mismatch_run(where):
    folder = where["folder"]
    netlist = where["netlist"].read_text()
    dco_text = (ngspice.ROOT / "circuits" / "dco.sp").read_text()
    points = [(BAND, code) for code in range(dco.FINE_CODES)]

    deviations = []
    for seed in SEEDS:
        text = dco.with_mismatch(netlist, dco_text, seed)
        frequencies, _ = dco.simulate(where, points, folder, f"mismatch_{seed}", dco_text=text)
        deviations.append(dco.step_deviation(frequencies))

    print(f"step_dev_pct = {max(deviations):.2f}")
    for seed, deviation in zip(SEEDS, deviations):
        print(f"seed {seed}: step deviation {deviation:.2f} %", file=sys.stderr)


# ---------------------------------------------------------------- main
def main():
    started = time.time()
    try:
        where = ngspice.corner()
        where["folder"].mkdir(parents=True, exist_ok=True)
        mismatch_run(where)
    except (ngspice.SimulationError, waves.WaveError, dco.DcoError) as error:
        print(f"dco_mismatch bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if dco.GEAR_RERUNS:
        print(f"rerun with gear: {', '.join(dco.GEAR_RERUNS)}", file=sys.stderr)
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
