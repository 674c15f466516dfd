#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_dco_legs.py  Fine half-leg stacks of dco_stage from measured steps
# ------------------------------------------------------------------------------
"""Switch fins of every fine half-leg of dco_stage from its measured period step.

The picks come from one band-16 staircase at tt and are not checked by a
second run. Only series stacks of equal data devices are read and written,
so the built stage, whose levels hold parallel devices, is refused.

Run from the project root: python3 tools/size_dco_legs.py [--write | --identical]
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from neetick import dco  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
STAGE = ROOT / "circuits" / "dco_stage.sp"
VDD = 0.70
TEMP = 25
BAND = 16
LEGS = 16
# Every pull-up leg is already at one fin and steps 1.14 to 1.31 x T0/512 at
# band 16, so the steps aim at 1.12 x T0/512 rather than T0/512.
STEP_SCALE = 1.12
STACK = {"n": 2, "p": 2}
SWITCH_FINS = tuple(range(1, 17))
DATA_FINS = (1,)
# prefix, model, rail, gate, title and the switch's source: the NMOS legs
# return through the stage's leg run device
SIDES = {"n": ("fn", "nmos_lvt", "vss", "fn{i}", "pull-down", "nleg"),
         "p": ("fp", "pmos_lvt", "vdd", "fpb{i}", "pull-up", "vdd")}


# ---------------------------------------------------------------- menu
def menu_deck():
    lines = ["* fine half-leg menu, typical, 25 C",
             f".include {PDK}/models/ngspice/7nm_TT.pm",
             f".temp {TEMP}",
             f"vdd vdd 0 {VDD}",
             f"vhalf half 0 {VDD / 2}"]
    for side, depth in STACK.items():
        rail, gate, model = ("0", "vdd", "nmos_lvt") if side == "n" else ("vdd", "0", "pmos_lvt")
        for data in DATA_FINS:
            for switch in SWITCH_FINS:
                name = f"{side}d{data}f{switch}"
                lines.append(f"v{name} {name}o half 0")
                node = f"{name}o"
                for index in range(depth):
                    lines.append(f"N{name}_{index} {node} {gate} {name}x{index} {rail} {model} l=20n nfin={data}")
                    node = f"{name}x{index}"
                lines.append(f"N{name}_s {node} {gate} {rail} {rail} {model} l=20n nfin={switch}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(v{side}d{data}f{switch})" for side in STACK for data in DATA_FINS for switch in SWITCH_FINS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def menu():
    """{side: {(data fins, switch fins): DC conductance in S}} at half supply, gates fully on."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/models/osdi/bsimcmg.osdi\n")
        Path(folder, "menu.sp").write_text(menu_deck())
        done = subprocess.run(["ngspice", "-b", "menu.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: abs(float(value)) / (VDD / 2) for name, value in re.findall(r"i\(v(\w+)\) = (\S+)", done.stdout)}
    wanted = len(STACK) * len(DATA_FINS) * len(SWITCH_FINS)
    if done.returncode != 0 or len(found) != wanted:
        sys.exit(f"size_dco_legs: the menu run failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {side: {(data, switch): found[f"{side}d{data}f{switch}"] for data in DATA_FINS for switch in SWITCH_FINS}
            for side in STACK}


# ---------------------------------------------------------------- netlist
def read_choice(text):
    """{(side, leg): (stack, data fins, switch fins)} from the fine-leg devices of dco_stage."""
    choice = {}
    for side, (prefix, *_rest) in SIDES.items():
        for leg in range(LEGS):
            data = re.findall(rf"^N{prefix}{leg}d\d+\s+(\S+)\s+in\s+(\S+)\s.*?nfin=(\d+)", text, re.M)
            switch = re.findall(rf"^N{prefix}{leg}s\s.*?nfin=(\d+)", text, re.M)
            if not data or len(switch) != 1 or len({fins for _, _, fins in data}) != 1:
                raise ValueError(f"half-leg {side.upper()}{leg}: no stack of equal data devices over one switch")

            # Parallel data devices can't be written back as a stack
            chain = ["out"] + [f"{prefix}{leg}x{index}" for index in range(len(data))]
            if [(drain, source) for drain, source, _ in data] != list(zip(chain, chain[1:])):
                raise ValueError(f"half-leg {side.upper()}{leg}: data devices are not one series stack")
            choice[(side, leg)] = (len(data), int(data[0][2]), int(switch[0]))
    return choice


# Written under each ladder's title by render when the stage has no note
NOTES = {
    "n": "* Two one-fin data devices over a switch at the rail, trimmed by switch fins.",
    "p": "* Two one-fin data devices over a switch at the rail, trimmed by switch fins.",
}


def written(text):
    """(notes, reasons) of the stage text: each ladder's note and each switch's (fins, comment)."""
    notes, reasons = {}, {}
    for side, (prefix, _model, _rail, _gate, title, _source) in SIDES.items():
        found = re.search(rf"^\* -+ fine legs, {title}\n((?:\*[^\n]*\n)+)", text, re.M)
        if found:
            notes[side] = found.group(1).rstrip("\n")
        for leg in range(LEGS):
            switch = re.search(rf"^N{prefix}{leg}s\s.*?nfin=(\d+)\s+\$\s*(.*?)\s*$", text, re.M)
            if switch:
                reasons[(side, leg)] = (int(switch.group(1)), switch.group(2))
    return notes, reasons


def render(choice, notes=None, reasons=None):
    """The fine-leg lines of dco_stage for a choice.

    notes and reasons, as written() reads them, keep the stage's own ladder
    notes and the comment of every switch whose fins stay the same.
    """
    notes, reasons = notes or {}, reasons or {}
    lines = []
    for side, (prefix, model, rail, gate, title, source) in SIDES.items():
        lines.append(f"* {'-' * 64} fine legs, {title}")
        lines += [notes.get(side, NOTES[side])]
        for leg in range(LEGS):
            stack, data, switch = choice[(side, leg)]
            node = "out"
            for index in range(stack):
                inner = f"{prefix}{leg}x{index}"
                label = f"{side.upper()}{leg} stack" if index else f"{side.upper()}{leg}, {stack} x {data} fin"
                lines.append(f"N{prefix}{leg}d{index:<2} {node:<7}in     {inner:<7}{rail}  {model} l=20n nfin={data}"
                             f"  $ {label}")
                node = inner
            name = f"N{prefix}{leg}s"
            reason = ("one fin, the weakest trim" if switch == 1
                      else f"{switch} fins lift the step of {side.upper()}{leg} to the common target")
            kept = reasons.get((side, leg))
            if kept and kept[0] == switch:
                reason = kept[1]
            lines.append(f"{name:<8}{node:<7}{gate.format(i=leg):<7}{source:<7}{rail}  {model} l=20n nfin={switch}"
                         f"  $ {reason}")
            for index in range(stack):
                inner = f"{prefix}{leg}x{index}"
                lines.append(f"{'C' + inner:<8}{inner:<7}vss    {{0.15f*wire_scale*cap_scale}}")
        lines.append("")
    return "\n".join(lines)


def with_choice(text, choice):
    start = text.index("* " + "-" * 64 + " fine legs, pull-down")
    end = text.index(".ends dco_stage")
    return text[:start] + render(choice, *written(text)) + "\n" + text[end:]


# ---------------------------------------------------------------- staircase
def where_typical(folder, stage):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {PDK}/models/osdi/bsimcmg.osdi\n")
    header = folder / "header.spice"
    header.write_text(f".include {PDK}/models/ngspice/7nm_TT.pm\n.option seed=1 reltol=1e-4\n.temp {TEMP}\n"
                      f".param vdd={VDD}\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n")
    netlist = folder / "cells.spice"
    netlist.write_text(stage + (ROOT / "circuits" / "cap_bank.sp").read_text())
    return {"name": "tt_0p70v_25c", "process": "tt", "vdd": VDD, "temp": TEMP, "header": header,
            "netlist": netlist, "folder": folder, "seed": "1", "res_scale": 1.0, "cap_scale": 1.0,
            "wire_scale": 1.0}


def run_staircase(stage):
    with tempfile.TemporaryDirectory() as folder:
        where = where_typical(folder, stage)
        points = [(BAND, code) for code in range(dco.FINE_CODES)]
        frequencies, _ = dco.simulate(where, points, folder, "legs")
    return np.array(frequencies)


# ---------------------------------------------------------------- picking
def pick(choice, frequencies, conductance):
    """New choice and one row per step: (step, side, leg, measured s, target s, old, new).

    Every step is aimed at STEP_SCALE x T0/512 of the staircase's own code-0
    period. Each leg gets the (data, switch) fins whose DC conductance is
    nearest its own times target/measured, on a log scale.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (dco.FINE_CODES,) or not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ValueError(f"the staircase must be {dco.FINE_CODES} positive frequencies")
    periods = 1.0 / frequencies
    steps = -np.diff(periods)
    if np.any(steps <= 0):
        bad = [int(step) for step in np.flatnonzero(steps <= 0) + 1]
        raise ValueError(f"the period does not fall at steps {bad}")
    target = STEP_SCALE * periods[0] / 512
    picked = dict(choice)
    rows = []
    for step in range(1, dco.FINE_CODES):
        side, leg = dco.step_leg(step)
        stack, data, switch = choice[(side, leg)]
        if stack != STACK[side]:
            raise ValueError(f"{side.upper()}{leg} has {stack} data devices where the side uses {STACK[side]}")
        wanted = conductance[side][(data, switch)] * target / steps[step - 1]
        best = min(conductance[side], key=lambda key: abs(np.log(conductance[side][key] / wanted)))
        picked[(side, leg)] = (stack, *best)
        rows.append((step, side, leg, steps[step - 1], target, (data, switch), best))

    # P15 is never reached by codes 0 to 31, so it copies P14
    picked[("p", LEGS - 1)] = picked[("p", LEGS - 2)]
    return picked, rows


def main():
    parser = argparse.ArgumentParser(description="fine half-leg picks from the band-16 staircase at tt")
    parser.add_argument("--staircase", type=Path, help="JSON list of the 32 band-16 frequencies in Hz")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="write the picks into circuits/dco_stage.sp")
    mode.add_argument("--identical", action="store_true", help="staircase with every switch at one fin")
    arguments = parser.parse_args()

    text = STAGE.read_text()
    choice = read_choice(text)
    if arguments.identical:
        same = {key: (STACK[key[0]], 1, 1) for key in choice}
        frequencies = run_staircase(with_choice(text, same))
        periods = 1.0 / np.asarray(frequencies)
        print(f"band {BAND}, tt, identical legs: T0 {periods[0] * 1e12:.2f} ps, "
              f"step deviation {dco.step_deviation(frequencies):.2f} %")
        print("step  leg   measured_ps")
        for step, measured in enumerate(-np.diff(periods), start=1):
            side, leg = dco.step_leg(step)
            print(f"{step:4d}  {side.upper()}{leg:<3} {measured * 1e12:11.3f}")
        return

    conductance = menu()
    frequencies = json.loads(arguments.staircase.read_text()) if arguments.staircase else run_staircase(text)
    try:
        picked, rows = pick(choice, frequencies, conductance)
    except ValueError as error:
        sys.exit(f"size_dco_legs: {error}")

    print(f"band {BAND}, tt: T0 {1e12 / frequencies[0]:.2f} ps, step deviation {dco.step_deviation(frequencies):.2f} %")
    print("step  leg   measured_ps  target_ps  (data, switch) now  picked")
    for step, side, leg, measured, target, now, best in rows:
        print(f"{step:4d}  {side.upper()}{leg:<3} {measured * 1e12:11.3f}  {target * 1e12:9.3f}  {str(now):>18}  {best}")
    changed = sum(picked[key] != choice[key] for key in choice)
    print(f"{changed} half-legs change")
    if arguments.write and changed:
        STAGE.write_text(with_choice(text, picked))


if __name__ == "__main__":
    main()
