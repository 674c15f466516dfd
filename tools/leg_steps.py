#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# leg_steps.py  Period step of every fine half-leg from a dco run
# ------------------------------------------------------------------------------
"""Reads one staircase back from the waveforms of a dco bench run folder.

The holds are rebuilt from the bench's own schedule, so the staircase's
deviation is the one that the bench printed. Each step is named by the
half-leg it turns on, with that leg's switch fins from the run's netlist.

Run from the project root: python3 tools/leg_steps.py RUN_FOLDER BAND
"""
import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from neetick import dco, waves  # noqa: E402

_spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

MODEL_PROCESS = re.compile(r"^\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", re.M | re.I)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)
TEMPERATURE = re.compile(r"^\.temp\s+([-+0-9.eE]+)\s*$", re.M | re.I)
REFERENCE = re.compile(r"^\.param\s+vref\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)


class LegError(Exception):
    """A run folder whose staircase can't be read back."""


# ---------------------------------------------------------------- run folder
def corner_of(header_text):
    """(process letter, vdd, temp) of a corner header."""
    found = [pattern.findall(header_text) for pattern in (MODEL_PROCESS, SUPPLY, TEMPERATURE)]
    if any(len(values) != 1 for values in found):
        raise LegError("the header does not give the model corner, vdd and temperature once each")
    return found[0][0].lower(), float(found[1][0]), float(found[2][0])


def vref_of(header_text):
    """vref (V) of a run: the header's vref setting where there is one, else the product's."""
    found = REFERENCE.findall(header_text)
    if len(found) > 1:
        raise LegError("the header sets vref more than once")
    return float(found[0]) if found else dco.supply.VREF_V


def switch_fins(netlist_text):
    """{half-leg name: switch fins} of the dco_stage in a netlist, N0 to N15 and P0 to P15."""
    found = {}
    for side, prefix in (("N", "fn"), ("P", "fp")):
        for leg in range(dco.HALF_LEGS):
            fins = re.findall(rf"^N{prefix}{leg}s\s.*?nfin=(\d+)", netlist_text, re.M)
            if len(fins) != 1:
                raise LegError(f"the netlist has no single switch for {side}{leg}")
            found[f"{side}{leg}"] = int(fins[0])
    return found


def deck_of(band):
    """(deck name, points) of the bench deck that holds the staircase of a band."""
    for first, last in bench.GROUPS:
        if first <= band <= last and band in bench.STAIRCASE_BANDS:
            return f"bands_{first}_{last}", bench.group_points(first, last)
    return f"lock_band_{band}", [(band, code) for code in range(dco.FINE_CODES)]


# ---------------------------------------------------------------- staircase
def staircase(folder, band):
    """Frequencies (Hz) of codes 0 to 31 of a band, read back from the run's waveforms."""
    folder = Path(folder)
    header = folder / "header.spice"
    if not header.is_file():
        raise LegError(f"{folder}: no header.spice")
    text = header.read_text()
    process, vdd, temp = corner_of(text)
    name, points = deck_of(band)
    holds = dco.schedule(process, points, bench.MEASUREMENT["settle_cycles"], bench.MEASUREMENT["measure_cycles"],
                         dco.RUN_RISE_S + dco.settle_lead(temp), vdd, temp)
    time, wave = waves.read_wrdata(folder / f"{name}.dat", ["v(ph0)"])
    found = dco.frequencies(time, wave["v(ph0)"], holds, dco.ring_supply(vref_v=vref_of(text)) / 2, precise=True)
    if holds[-1][2] > time[-1] + 1e-12:
        raise LegError(f"{folder / name}.dat ends at {time[-1]:.4g} s, before its last hold")
    by_point = dict(zip(points, found))
    return [by_point[(band, code)] for code in range(dco.FINE_CODES)]


def leg_table(frequencies, fins):
    """[(step, half-leg, switch fins, step in s, deviation from the mean step in %)] of a staircase."""
    steps = dco.period_steps(frequencies)
    mean = steps.mean()
    rows = []
    for step, value in enumerate(steps, start=1):
        side, index = dco.step_leg(step)
        leg = f"{side.upper()}{index}"
        rows.append((step, leg, fins[leg], float(value), float((value - mean) / mean * 100)))
    return rows


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="period step of every half-leg in one staircase of a dco run")
    parser.add_argument("folder", help="corner folder of a dco run, for example RUN/spec/dco/ss_0p665v_125c")
    parser.add_argument("band", type=int, help="a staircase band of the run (0, 16, 31 or its lock band)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise LegError(f"{folder}: no cells.spice")
        frequencies = staircase(folder, arguments.band)
        rows = leg_table(frequencies, switch_fins(netlist.read_text()))
    except (LegError, dco.DcoError, waves.WaveError) as error:
        print(f"leg steps failed: {error}", file=sys.stderr)
        return 1

    steps = np.array([row[3] for row in rows])
    print(f"band {arguments.band}: T0 {1e12 / frequencies[0]:.3f} ps, mean step {steps.mean() * 1e12:.4f} ps, "
          f"step deviation {dco.step_deviation(frequencies):.2f} %")
    for side in "NP":
        own = [row[3] for row in rows if row[1].startswith(side)]
        print(f"{side} mean step {np.mean(own) * 1e12:.4f} ps over {len(own)} steps")
    print(f"{'step':>4} {'leg':>4} {'fins':>4} {'step ps':>8} {'from mean':>9}")
    for step, leg, fins, value, deviation in rows:
        print(f"{step:>4} {leg:>4} {fins:>4} {value * 1e12:>8.4f} {deviation:>+8.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
