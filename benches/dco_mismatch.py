#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_mismatch.py  DCO fine steps under seeded threshold mismatch
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, mismatch_study, ngspice  # noqa: E402

SEEDS = "1-8"
SIGMA_V = 0.010
TYPICAL_BAND = 16
FASTEST_BAND = 0


# ---------------------------------------------------------------- nominal ends
def nominal_measure(where, folder, record):
    """measure(points) for dco.lock_band: one deck without mismatch for each call, held by the estimated period."""
    calls = []
    process = where.get("process") or "ss"

    def measure(points):
        calls.append(points)
        periods = [dco.estimated_period(process, band) for band, _ in points]
        found = dco.staircase_periods(where, points, periods, folder, f"nominal_{len(calls)}", record=record)
        return [1 / period for period in found]

    return measure


def staircase_bands(where, folder, lock, record):
    """Bands to step under mismatch and the measured ends of each, without mismatch."""
    measure = nominal_measure(where, folder, record)
    if not lock:
        found = measure([(TYPICAL_BAND, 0), (TYPICAL_BAND, dco.FINE_CODES - 1)])
        return [TYPICAL_BAND], {TYPICAL_BAND: tuple(found)}
    band, code, ends = dco.lock_band(measure, also=(FASTEST_BAND,))
    print(f"lock at band {band}, code {code:.2f}", file=sys.stderr)
    return list(dict.fromkeys((FASTEST_BAND, band))), ends


# ---------------------------------------------------------------- seeds
def mismatch_run(where, lock, seeds):
    folder = where["folder"]
    netlist = where["netlist"].read_text()
    dco_text = (ngspice.ROOT / "circuits" / "dco.sp").read_text()

    record = []
    before = ngspice.cpu_minutes()
    bands, ends = staircase_bands(where, folder, lock, record)
    print(f"nominal ends: {ngspice.cpu_minutes() - before:.2f} CPU minutes", file=sys.stderr)

    # Every staircase of a seed in one deck
    points = [(band, code) for band in bands for code in range(dco.FINE_CODES)]
    periods = dco.period_bounds(ends, points)
    deviations = {}
    for seed in seeds:
        text = dco.with_mismatch(netlist, dco_text, seed, SIGMA_V)
        found = dco.staircase_periods(where, points, periods, folder, f"mismatch_{seed}", dco_text=text, record=record)
        for band, deviation in dco.staircase_deviations(found, bands).items():
            deviations[(seed, band)] = deviation

    mismatch_study.write_deviations(folder / mismatch_study.DEVIATIONS_FILE, deviations)
    print(f"step_dev_pct = {max(deviations.values()):.2f}")
    print(f"vdco_settle_mv = {max(reading.deviation_v for reading in record) * 1e3:.3f}")
    for (seed, band), deviation in deviations.items():
        print(f"seed {seed}, band {band}: step deviation {deviation:.2f} %", file=sys.stderr)
    dco.print_supply(record)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="DCO fine steps over seeded delvtrand draws, run by signoff")
    parser.add_argument("--lock-band", action="store_true",
                        help="band 0 and the band that locks at 3.2 GHz, in place of band 16")
    parser.add_argument("--seeds", default=SEEDS,
                        help="fixed seeds as a range and list, for example 9-16 or 1,4,7 (default %(default)s)")
    arguments = parser.parse_args()
    try:
        seeds = mismatch_study.parse_seeds(arguments.seeds)
    except mismatch_study.StudyError as error:
        parser.error(str(error))
    return dco.run_bench("dco_mismatch", lambda where: mismatch_run(where, arguments.lock_band, seeds))


if __name__ == "__main__":
    sys.exit(main())
