#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from neetick import waves  # noqa: E402

CODE_BITS = ["v(obs_code0)", "v(obs_code1)", "v(obs_code2)", "v(obs_code3)", "v(obs_code4)"]


def main(run, output):
    found = sorted(Path(run).glob("**/loop.txt"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one loop.txt, found {len(found)}")
    names = ["v(ref)", "v(fb)", "v(obs_lock)", *CODE_BITS]
    time, signal = waves.read_wrdata(found[0], names)
    half = 0.5 * max(signal["v(ref)"])
    reference = waves.crossings(time, signal["v(ref)"], half, "rise")
    feedback = waves.crossings(time, signal["v(fb)"], half, "rise")
    reference = reference[reference > feedback[0] - 1e-9]
    errors = waves.phase_errors(reference, feedback, 1.25e-9)
    code = sum((np.interp(reference, time, signal[name]) > half).astype(int) << bit for bit, name in enumerate(CODE_BITS))
    locked = np.interp(reference, time, signal["v(obs_lock)"]) > half

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(reference * 1e9, errors * 1e12, ".-", markersize=3)
    top.fill_between(reference * 1e9, -15, 15, where=locked, color="tab:green", alpha=0.15, label="lock high")
    top.set_ylabel("fb − ref (ps)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.step(reference * 1e9, code, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Closed loop on transistors, {Path(found[0]).parent.name}")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
