#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py  DCO range, overlap, fine-step and supply bench
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, ngspice, supply  # noqa: E402

STAIRCASE_BANDS = (0, 16, 31)
GROUPS = ((0, 10), (11, 21), (22, 31))

# Edges by cubic interpolation, one whole cycle a hold from rise to rise or
# from fall to fall. With ph0 high for 44 to 50% of a cycle, a window of 1.85
# estimated periods holds one with the ring 10% slower than its estimate. At
# 40 steps a cycle trap moved single band-0 periods at tt by up to 4% of a
# fine step, so the fastest band of a deck takes 60.
MEASUREMENT = {"precise": True, "settle_cycles": 0.5, "measure_cycles": 1.85, "steps_per_cycle": 60}
TUNING_CODE = 16
TUNING_FILE = "tuning.csv"


# ---------------------------------------------------------------- points
def group_points(first, last, tuning=False):
    """Staircases of the group's staircase bands, then code 0 and 31 of its other bands.

    tuning adds code 16 between the two ends of every other band.
    """
    points = []
    for band in range(first, last + 1):
        if band in STAIRCASE_BANDS:
            points += [(band, code) for code in range(dco.FINE_CODES)]
        elif tuning:
            points += [(band, 0), (band, TUNING_CODE), (band, dco.FINE_CODES - 1)]
        else:
            points += [(band, 0), (band, dco.FINE_CODES - 1)]
    return points


def write_tuning(path, corner, rows):
    lines = ["corner,band,code,frequency_ghz,deck"]
    lines += [f"{corner},{band},{code},{frequency / 1e9:.6f},{deck}" for deck, band, code, frequency in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_vref():
    """vref (V) of the run: signoff's vref setting (--at vref=...) where there is one, else the product's."""
    setting = os.environ.get("SIGNOFF_VREF")
    if setting is None:
        return supply.VREF_V
    try:
        value = float(setting)
    except ValueError:
        raise dco.DcoError(f"vref setting {setting!r} is not a number") from None
    if not (math.isfinite(value) and 0.3 < value < 0.7):
        raise dco.DcoError(f"vref setting of {value} V is not a level the regulator can follow")
    return value


# ---------------------------------------------------------------- corner run
def corner_run(where, tuning=False):
    folder = where["folder"]
    vref = corner_vref()
    record = []
    options = dict(MEASUREMENT, vref_v=vref, record=record)
    found, rows = {}, []
    for first, last in GROUPS:
        name = f"bands_{first}_{last}"
        points = group_points(first, last, tuning)
        frequencies, _ = dco.simulate(where, points, folder, name, **options)
        found.update(zip(points, frequencies))
        rows += [(name, band, code, frequency) for (band, code), frequency in zip(points, frequencies)]
    ends = {band: (found[(band, 0)], found[(band, dco.FINE_CODES - 1)]) for band in range(dco.BANDS)}
    staircases = {band: [found[(band, code)] for code in range(dco.FINE_CODES)] for band in STAIRCASE_BANDS}

    # Staircase of the band that locks at 3.2 GHz
    lock_band, lock_code = dco.lock_code(ends)
    if lock_band not in staircases:
        name = f"lock_band_{lock_band}"
        points = [(lock_band, code) for code in range(dco.FINE_CODES)]
        frequencies, _ = dco.simulate(where, points, folder, name, **options)
        staircases[lock_band] = frequencies
        rows += [(name, band, code, frequency) for (band, code), frequency in zip(points, frequencies)]

    low, high = dco.range_ends(ends)
    print(f"f_min_ghz = {low / 1e9:.4f}")
    print(f"f_max_ghz = {high / 1e9:.4f}")
    print(f"overlap_codes = {dco.least_overlap(ends):.2f}")
    print(f"step_dev_pct = {dco.worst_step_deviation(list(staircases.values())):.2f}")
    print(f"vdco_settle_mv = {max(reading.deviation_v for reading in record) * 1e3:.3f}")

    # Details for the design record, kept off the figures
    print(f"vref {vref:.4f} V, first hold {dco.settle_lead(where.get('temp')) * 1e9:.2f} ns "
          f"after run rises", file=sys.stderr)
    dco.print_supply(record)
    for band, staircase in staircases.items():
        role = " (lock band)" if band == lock_band else ""
        print(f"band {band}{role}: step deviation {dco.step_deviation(staircase):.2f} %", file=sys.stderr)
    print(f"band 16, code 16: {found[(16, 16)] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"lock at band {lock_band}, code {lock_code:.2f}", file=sys.stderr)
    if tuning:
        write_tuning(folder / TUNING_FILE, where["name"], rows)
        print(f"tuning points: {folder / TUNING_FILE}", file=sys.stderr)
        return

    # The stopped ring and the ring's load on the regulator do not move with
    # the wire load, so those runs are left out with doubled wires.
    if where["wire_scale"] != 1:
        print("stopped ring and vdco runs: left out at this wire scale", file=sys.stderr)
        return
    before = ngspice.cpu_minutes()
    print(f"stopped_ring_ua = {dco.stopped_current(where, folder) * 1e6:.3f}")
    centre = sum(reading.loaded_v for reading in record) / len(record)
    nearest = min(max(round(lock_code), 0), dco.FINE_CODES - 1)
    low_run, high_run = dco.vdco_runs(where, lock_band, nearest, folder, centre)
    print(f"vdco_pct_per_mv = {dco.supply_sensitivity(low_run[1], high_run[1], low_run[0], high_run[0]):.4f}")
    print(f"ring_current_ma = {(low_run[2] + high_run[2]) / 2 * 1e3:.4f}")
    print(f"ring_slope_ms = {dco.ring_slope(low_run, high_run) * 1e3:.3f}")
    print(f"vdco runs at band {lock_band}, code {nearest}", file=sys.stderr)
    for held, frequency, current in (low_run, high_run):
        print(f"band {lock_band}, code {nearest}, vdco {held:.4f} V: {frequency / 1e9:.4f} GHz, "
              f"{current * 1e3:.4f} mA", file=sys.stderr)
    print(f"stopped ring and vdco runs: {ngspice.cpu_minutes() - before:.2f} CPU minutes", file=sys.stderr)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="DCO bench, run by signoff at one corner")
    parser.add_argument("--tuning", action="store_true",
                        help="adds code 16 at every band and writes each point's frequency to tuning.csv")
    arguments = parser.parse_args()
    return dco.run_bench("dco", lambda where: corner_run(where, arguments.tuning))


if __name__ == "__main__":
    sys.exit(main())
