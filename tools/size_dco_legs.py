#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_dco_legs.py  Fine-leg gate lengths of dco_stage from the recurrence
# ------------------------------------------------------------------------------
"""Print the gate length of every fine half-leg of dco_stage.

Each side of the stage is a ladder of 16 half-legs. The half-leg that takes
side resistance R down by dR must be r = R^2/dR - R, with dR = R0/512 and R0
the stage resistance (pull-down plus pull-up) at rest with every fine leg off.
Resistances are V/I at vdd/2 across the device stack with the gates fully on,
from one DC run of the typical model at 25 C, 0.70 V.

A stack does not act in the ring as its DC resistance says. DYNAMIC holds,
for each side, a scale on the target conductance and a tilt across the
ladder (from leg 0 to leg 15), so that the period steps of both sides come
out equal, flat and near 1/512 of the period. Both numbers come from the
band-0 and band-31 staircases of the typical corner (doc/dco.md, section 3).
The lengths printed here are the ones in circuits/dco_stage.sp.

Run from the project root: python3 tools/size_dco_legs.py
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
VDD = 0.70
LENGTHS = np.arange(20, 121, 2)
STACK = {"n": 2, "p": 2}
LEGS = 16
DYNAMIC = {"n": (0.86, -0.080), "p": (1.245, -0.075)}


# ---------------------------------------------------------------- deck
def deck():
    lines = ["* fine-leg sizing, typical, 25 C",
             f".include {PDK}/models/ngspice/7nm_TT.pm",
             ".temp 25",
             f"vdd vdd 0 {VDD}",
             f"vhalf half 0 {VDD / 2}"]

    # Rest pull-down: NAND stack with the DN half-leg on
    lines += ["vrn rn half 0",
              "Nna rn vdd rnx 0 nmos_lvt l=20n nfin=128",
              "Nnb rnx vdd 0 0 nmos_lvt l=20n nfin=128",
              "Ndna rn vdd dnx 0 nmos_lvt l=20n nfin=19",
              "Ndnb dnx vdd 0 0 nmos_lvt l=20n nfin=19"]

    # Rest pull-up: NAND device with the DN half-leg on
    lines += ["vrp rp half 0",
              "Npa rp 0 vdd vdd pmos_lvt l=20n nfin=64",
              "Ndpa rp 0 dpx vdd pmos_lvt l=20n nfin=17",
              "Ndpb dpx 0 vdd vdd pmos_lvt l=20n nfin=17"]

    # One-fin half-leg stacks against length
    for side, depth in STACK.items():
        rail, gate, model = ("0", "vdd", "nmos_lvt") if side == "n" else ("vdd", "0", "pmos_lvt")
        for length in LENGTHS:
            name = f"{side}{length}"
            lines.append(f"v{name} {name}d half 0")
            node = f"{name}d"
            for index in range(depth):
                following = rail if index == depth - 1 else f"{name}x{index}"
                lines.append(f"N{name}_{index} {node} {gate} {following} {rail} {model} l={length}n nfin=1")
                node = following

    probes = ["vrn", "vrp"] + [f"v{side}{length}" for side in STACK for length in LENGTHS]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i({probe})" for probe in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances():
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"osdi {PDK}/models/osdi/bsimcmg.osdi\nset ng_nomodcheck\n")
        Path(folder, "legs.sp").write_text(deck())
        done = subprocess.run(["ngspice", "-b", "legs.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: VDD / 2 / abs(float(value)) for name, value in re.findall(r"i\((\w+)\) = (\S+)", done.stdout)}
    if done.returncode != 0 or len(found) != 2 + len(STACK) * LENGTHS.size:
        sys.exit(f"size_dco_legs: the DC run failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found


# ---------------------------------------------------------------- recurrence
def ladder(side_rest, step):
    """Resistance each half-leg of one side must have, in switching order."""
    targets = []
    side = side_rest
    for _ in range(LEGS):
        targets.append(side * side / step - side)
        side = side - step
    return targets


def main():
    found = resistances()
    rest = {"n": found["vrn"], "p": found["vrp"]}
    r0 = rest["n"] + rest["p"]
    step = r0 / 512
    print(f"R_n rest {rest['n']:.2f} ohm, R_p rest {rest['p']:.2f} ohm, R0 {r0:.2f} ohm, dR {step:.4f} ohm")
    print("leg  side  R_before_ohm  r_target_ohm  length_nm   (r_target includes DYNAMIC)")
    for side in STACK:
        curve = np.array([found[f"v{side}{length}"] for length in LENGTHS])
        for index, target in enumerate(ladder(rest[side], step)):
            scale, tilt = DYNAMIC[side]
            target /= scale * (1 + tilt * index / (LEGS - 1))
            if not curve[0] <= target <= curve[-1]:
                sys.exit(f"size_dco_legs: {side}{index} needs {target:.0f} ohm, outside the stack's reach")
            length = float(np.interp(target, curve, LENGTHS))
            before = rest[side] - index * step
            print(f"{side.upper()}{index:<3} {side:>4}  {before:12.2f}  {target:12.0f}  {length:9.1f}")


if __name__ == "__main__":
    main()
