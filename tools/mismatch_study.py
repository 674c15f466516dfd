#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_study.py  Mean and spread of the mismatch study's seeds
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import mismatch_study  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="step_dev_pct over the seeds of several dco_mismatch runs")
    parser.add_argument("folders", nargs="+", help="run folders given to signoff sim --out")
    parser.add_argument("--least", type=int, default=32, help="fewest seeds accepted (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        deviations = mismatch_study.collect(arguments.folders, arguments.least)
        lines = mismatch_study.summary(deviations)
    except mismatch_study.StudyError as error:
        print(f"mismatch study failed: {error}", file=sys.stderr)
        return 1

    print(f"{'staircase':<24} {'seeds':>5} {'mean %':>8} {'sigma %':>8} {'mean+3s %':>10} {'worst %':>8}")
    for label, (count, mean, sigma, bound, worst) in lines:
        print(f"{label:<24} {count:>5} {mean:>8.2f} {sigma:>8.2f} {bound:>10.2f} {worst:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
