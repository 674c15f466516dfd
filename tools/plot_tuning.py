#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py  DCO tuning curves from the tuning runs
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from neetick import dco  # noqa: E402

STAIRCASE_BANDS = (0, 16, 31)
MIDDLE_CODE = 16
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES = ["-", "--", ":", "-."]


def only(run, name):
    found = sorted(Path(run).glob(f"**/{name}"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one {name}, found {len(found)}")
    return found[0]


def read(path):
    """(corner, {(band, code): Hz}); a later row of the same point wins, as the lock-band deck comes last."""
    points, corners = {}, set()
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no points")
    for row in rows:
        try:
            points[(int(row["band"]), int(row["code"]))] = float(row["frequency_ghz"]) * 1e9
            corners.add(row["corner"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path}: unreadable row {row}") from None
    if len(corners) != 1:
        raise SystemExit(f"{path}: rows of {len(corners)} corners")
    missing = [(band, code) for band in range(dco.BANDS) for code in (0, MIDDLE_CODE, dco.FINE_CODES - 1)
               if (band, code) not in points]
    missing += [(band, code) for band in STAIRCASE_BANDS for code in range(dco.FINE_CODES) if (band, code) not in points]
    if missing:
        raise SystemExit(f"{path}: {len(missing)} points missing, first {missing[0]}")
    return corners.pop(), points


def main(output, runs):
    figure, (by_code, by_band) = plt.subplots(1, 2, figsize=(9, 4.4))
    for run in runs:
        corner, points = read(only(run, "tuning.csv"))
        colour = COLOURS.get(corner[:2], "black")
        ends = {band: (points[(band, 0)], points[(band, dco.FINE_CODES - 1)]) for band in range(dco.BANDS)}
        lock_band, _ = dco.lock_code(ends)
        if any((lock_band, code) not in points for code in range(dco.FINE_CODES)):
            raise SystemExit(f"{run}: no staircase of the lock band {lock_band}")
        bands = list(STAIRCASE_BANDS) + ([lock_band] if lock_band not in STAIRCASE_BANDS else [])
        for style, band in zip(STYLES, bands):
            codes = range(dco.FINE_CODES)
            label = f"{corner[:2]} band {band}" + (" (lock)" if band == lock_band else "")
            by_code.plot(codes, [points[(band, code)] / 1e9 for code in codes], style, color=colour, label=label,
                         linewidth=1)
        by_band.plot(range(dco.BANDS), [points[(band, MIDDLE_CODE)] / 1e9 for band in range(dco.BANDS)], ".-",
                     color=colour, label=corner, linewidth=1, markersize=3)

    for axes in (by_code, by_band):
        for limit in (2.4, 3.2):
            axes.axhline(limit, color="grey", linewidth=0.5)
        axes.set_ylabel("frequency (GHz)")
        axes.grid(alpha=0.3)
    by_code.set_xlabel("fine code")
    by_code.set_title("Fine code at four bands", fontsize=9)
    by_code.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    by_band.set_xlabel("band")
    by_band.set_title(f"Band at fine code {MIDDLE_CODE}", fontsize=9)
    by_band.legend(fontsize=7)
    figure.suptitle("DCO tuning curves, schematic, wire_scale 1", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_tuning.py OUTPUT.png RUN_FOLDER [RUN_FOLDER ...]")
    main(sys.argv[1], sys.argv[2:])
