#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py  DCO range, overlap, fine-step and supply bench
# ------------------------------------------------------------------------------
import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, ngspice, waves  # noqa: E402

STAIRCASE_BANDS = (0, 16, 31)
GROUPS = ((0, 10), (11, 21), (22, 31))
# signoff already runs the corners side by side on every core
PROCESSES = 1


# ---------------------------------------------------------------- points
def group_points(first, last):
    """Staircases of the group's staircase bands, then code 0 and 31 of its other bands."""
    points = []
    for band in range(first, last + 1):
        if band in STAIRCASE_BANDS:
            points += [(band, code) for code in range(dco.FINE_CODES)]
        else:
            points += [(band, 0), (band, dco.FINE_CODES - 1)]
    return points


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# ---------------------------------------------------------------- corner run
def corner_run(where):
    folder = where["folder"]
    jobs = [(f"bands_{first}_{last}", group_points(first, last)) for first, last in GROUPS]
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = [pool.submit(dco.simulate, where, points, folder, name) for name, points in jobs]
        results = [future.result() for future in futures]

    found = {}
    for (_, points), (frequencies, _) in zip(jobs, results):
        found.update(dict(zip(points, frequencies)))
    ends = {band: (found[(band, 0)], found[(band, dco.FINE_CODES - 1)]) for band in range(dco.BANDS)}
    staircases = [[found[(band, code)] for code in range(dco.FINE_CODES)] for band in STAIRCASE_BANDS]
    low, high = dco.range_ends(ends)

    print(f"f_min_ghz = {low / 1e9:.4f}")
    print(f"f_max_ghz = {high / 1e9:.4f}")
    print(f"overlap_codes = {dco.least_overlap(ends):.2f}")
    print(f"step_dev_pct = {dco.worst_step_deviation(staircases):.2f}")

    # Details for the design record, kept off the figures
    for band, staircase in zip(STAIRCASE_BANDS, staircases):
        print(f"band {band}: step deviation {dco.step_deviation(staircase):.2f} %", file=sys.stderr)
    print(f"band 16, code 16: {found[(16, 16)] / 1e9:.4f} GHz", file=sys.stderr)

    # Supply sensitivity at the lock point
    band, code = dco.lock_code(ends)
    before = cpu_minutes()
    nearest = min(max(round(code), 0), dco.FINE_CODES - 1)
    (low_vdd, low_hz), (high_vdd, high_hz) = dco.supply_runs(where, band, nearest, folder)
    print(f"supply_pct_per_mv = {dco.supply_sensitivity(low_hz, high_hz, low_vdd, high_vdd):.4f}")
    print(f"lock at band {band}, code {code:.2f}: supply runs at code {nearest}", file=sys.stderr)
    for vdd, frequency in ((low_vdd, low_hz), (high_vdd, high_hz)):
        print(f"band {band}, code {nearest}, {vdd:.3f} V: {frequency / 1e9:.4f} GHz", file=sys.stderr)
    print(f"supply runs: {cpu_minutes() - before:.2f} CPU minutes", file=sys.stderr)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="DCO bench, run by signoff at one corner")
    parser.parse_args()
    started = time.time()
    try:
        where = ngspice.corner()
        where["folder"].mkdir(parents=True, exist_ok=True)
        corner_run(where)
    except (ngspice.SimulationError, waves.WaveError, dco.DcoError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if dco.GEAR_RERUNS:
        print(f"rerun with gear: {', '.join(dco.GEAR_RERUNS)}", file=sys.stderr)
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
