#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  Lock transient and phase steps from a loop bench run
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


def only(run, name):
    found = sorted(Path(run).glob(f"**/{name}"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one {name}, found {len(found)}")
    return found[0]


def main(run, output):
    settling = only(run, "settling.txt")
    names = ["v(ref)", "v(fb)", "v(obs_lock)", *CODE_BITS]
    time, signal = waves.read_wrdata(settling, names)
    half = 0.5 * max(signal["v(ref)"])
    reference = waves.crossings(time, signal["v(ref)"], half, "rise")
    feedback = waves.crossings(time, signal["v(fb)"], half, "rise")
    reference = reference[reference > feedback[0] - 1.25e-9]
    errors = waves.phase_errors(reference, feedback, 1.25e-9)
    code = sum((np.interp(reference, time, signal[name]) > half).astype(int) << bit for bit, name in enumerate(CODE_BITS))
    locked = np.interp(reference, time, signal["v(obs_lock)"]) > half

    steps = np.loadtxt(only(run, "steps.txt"), ndmin=2)
    if steps.shape[1] != 2 or steps.shape[0] < 3:
        raise SystemExit(f"{run}: steps.txt holds no trajectory")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5))
    top.plot(reference * 1e9, errors * 1e12, ".-", markersize=3)
    top.fill_between(reference * 1e9, -15, 15, where=locked, color="tab:green", alpha=0.15, label="lock high")
    top.set_ylabel("fb − ref (ps)")
    top.set_title("Settling run (behavioural DCO and divider)", fontsize=9)
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    middle.step(reference * 1e9, code, where="post")
    middle.set_ylabel("fine code")
    middle.set_xlabel("time (ns)")
    middle.grid(alpha=0.3)
    bottom.plot(np.arange(steps.shape[0]), steps[:, 1] * 1e12, ".-", markersize=4)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_title("Transistor run, reference phase steps of +150 and −150 ps", fontsize=9)
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("reference cycle after run")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Loop bench, {Path(settling).parent.parent.name}")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
