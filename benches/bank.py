#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bank.py  Binary weights of the coarse capacitor bank
# ------------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import bank, ngspice  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    try:
        where = ngspice.corner()
        log = ngspice.run(bank.deck(where), where["folder"], "bank", minutes=5)
        rows = bank.switched(bank.capacitances(log))
        worst, (level, bit) = bank.worst_weight_error(rows)
        mean = bank.swing_mean(rows)
        dnl = bank.band_dnl(rows)
    except (ngspice.SimulationError, bank.BankError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        return 1

    print(f"weight_error_pct = {worst:.3f}")
    for index, value in enumerate(mean):
        print(f"cap_b{index}_ff = {value * 1e15:.3f}")

    # Details for the design record, kept off the figures
    print(f"worst bit b{bit} at {bank.LEVELS[level]:g} vdco", file=sys.stderr)
    print(f"band step DNL {dnl:.4f} LSB", file=sys.stderr)
    for share, row in zip(bank.LEVELS, rows):
        errors = " ".join(f"{value:+.2f}" for value in bank.weight_errors(row))
        capacitances = " ".join(f"{value * 1e15:.3f}" for value in row)
        print(f"{share:g} vdco: {capacitances} fF, errors {errors} %", file=sys.stderr)
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
