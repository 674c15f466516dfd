#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py  Phase noise by source from a model bench run
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CARRIER_HZ = 3.2e9
LABELS = {"dco_white": "DCO thermal, after the loop", "dco_flicker": "DCO flicker, after the loop",
          "ref_buffer": "reference buffer (kT/C bound)", "pfd": "PFD (kT/C bound)",
          "divider": "divider (kT/C bound)", "bbpd": "bang-bang flop (kT/C bound)",
          "quantization": "quantization, noiseless loop at the worst fraction",
          "regulator": "regulator and vref (.noise), through the ring's gain against vdco"}


def only(run, name):
    found = sorted(Path(run).glob(f"**/{name}"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one {name}, found {len(found)}")
    return found[0]


def main(run, output, caption):
    path = only(run, "phase_noise.csv")
    header = path.read_text().split("\n")[0].split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 10 or header[:2] != ["offset_hz", "dco_free_dbc"]:
        raise SystemExit(f"{path}: not a phase noise table")
    table = dict(zip(header, data.T))
    missing = [name for name in LABELS if name not in table]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")

    # Timing density to an equivalent L(f) at the carrier
    scale = (2 * math.pi * CARRIER_HZ) ** 2 / 2
    offset = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.semilogx(offset, table["dco_free_dbc"], "k--", label="DCO free-running")
    for name, label in LABELS.items():
        axes.semilogx(offset, 10 * np.log10(np.maximum(table[name] * scale, 1e-30)), label=label)

    # The quantization density is nan below one bin of its periodogram, so the total starts there
    total = sum(table[name] for name in LABELS)
    if np.count_nonzero(np.isfinite(total)) < 10:
        raise SystemExit(f"{path}: fewer than ten offsets with every source")
    axes.semilogx(offset, 10 * np.log10(total * scale), "k", linewidth=2, label="total, closed loop")
    axes.axvspan(1e6, 200e6, color="0.92", zorder=0)
    axes.set_xlim(1e4, offset[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png CAPTION")
    main(*sys.argv[1:])
