# ------------------------------------------------------------------------------
# supply.py  Regulated DCO supply: deck lines and the settle check
# ------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

VREF_V             = 0.570           # vref at the pin
VREF_TOLERANCE_V   = 0.0057          # +-1 % from the PHY's reference
VREF_SOURCE_OHMS   = 10e3            # the PHY drives vref through this
SETTLE_TOLERANCE_V = 0.2e-3          # a fifth of a fine step at the slow corner


class SupplyError(Exception):
    """A vdco waveform or setting that the settle check can't judge or that fails it."""


# ---------------------------------------------------------------- deck lines
def regulator_lines(run="run", vdco="vdco", vdd="vdd", vref_v=VREF_V, instance="xreg"):
    """vref's source, the regulator instance and a nodeset of vdco, for a deck whose top level has vdd on its own source.

    vref is driven through VREF_SOURCE_OHMS from an ideal level, as the
    PHY drives it. Without the nodeset the operating point of the output
    capacitance takes about 2000 gmin-stepping iterations.
    """
    if not (isinstance(vref_v, (int, float)) and math.isfinite(vref_v) and 0.3 < vref_v < 0.7):
        raise SupplyError(f"vref of {vref_v!r} V is not a level the regulator can follow")
    return [f"v{instance}_ref {instance}_vref_source 0 {vref_v:.6g}",
            f"r{instance}_ref {instance}_vref_source {instance}_vref {VREF_SOURCE_OHMS:g}",
            f"{instance} {instance}_vref {vdco} {run} {vdd} 0 regulator",
            f".nodeset v({vdco})={vref_v:.6g}"]


def vref_lines(vref="vref", vref_v=VREF_V, name="vref"):
    """vref's source through VREF_SOURCE_OHMS onto the node vref, for a deck whose top level holds the regulator."""
    if not (isinstance(vref_v, (int, float)) and math.isfinite(vref_v) and 0.3 < vref_v < 0.7):
        raise SupplyError(f"vref of {vref_v!r} V is not a level the regulator can follow")
    return [f"v{name} {name}_source 0 {vref_v:.6g}",
            f"r{name} {name}_source {vref} {VREF_SOURCE_OHMS:g}"]


# ---------------------------------------------------------------- unit instances
# A family of unit instances in the regulator: Nina0 to Nina31 and so on.
UNIT = re.compile(r"^(N[a-z]+?)(\d+)\s+(.*?)\s*(?:\$.*)?$", re.I)


def merged_units(text, cell="regulator"):
    """text with each family of unit instances in cell as one instance of the family's name with m of its count.

    The error amplifier's units are separate instances so that each can take
    its own threshold draw (neetick.regulator's offset runs). Without draws
    they are identical devices in parallel, and one instance with m equal
    to their count is the same circuit: ngspice gives the same operating
    point to 1e-10 V and evaluates one device where it evaluated 32. A
    family merges only when its members are numbered 0 to n - 1 and share
    their nodes, model and sizes; anything else raises SupplyError.
    """
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise SupplyError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    ends = [k for k in range(starts[0], len(lines)) if re.match(rf"\s*\.ends\b", lines[k], re.I)]
    if not ends:
        raise SupplyError(f"the subcircuit {cell} has no .ends")
    body = range(starts[0] + 1, ends[0])
    families = {}
    for k in body:
        found = UNIT.match(lines[k])
        if found:
            families.setdefault(found.group(1), []).append((int(found.group(2)), found.group(3), k))
    merged = list(lines)
    for name, members in families.items():
        if len(members) < 2:
            continue
        indices = sorted(index for index, _, _ in members)
        shapes = {" ".join(shape.split()) for _, shape, _ in members}
        if indices != list(range(len(members))) or len(shapes) != 1 or re.search(r"\bm\s*=", shapes.pop(), re.I):
            raise SupplyError(f"the units {name}0 to {name}{len(members) - 1} of {cell} are not alike")
        first = min(k for _, _, k in members)
        merged[first] = f"{name} {' '.join(members[0][1].split())} m={len(members)}"
        for _, _, k in members:
            if k != first:
                merged[k] = None
    return "\n".join(line for line in merged if line is not None)


def unit_netlist(path, cell="regulator"):
    """Path of a copy of the netlist at path with cell's units merged (merged_units), or path where it holds no cell.

    The copy is written beside the netlist once, and again whenever the
    netlist is newer.
    """
    path = Path(path)
    text = path.read_text()
    if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.I | re.M):
        return path
    target = path.with_name(f"{path.stem}_units{path.suffix}")
    if not target.exists() or target.stat().st_mtime < path.stat().st_mtime:
        spare = target.with_name(f"{target.name}.{os.getpid()}")
        spare.write_text(merged_units(text, cell))
        spare.replace(target)
    return target


# ---------------------------------------------------------------- settle check
def cycle_means(time, wave, edges, points=64):
    """(middle of each cycle, mean of wave over it) for the cycles between consecutive edges.

    The wave is interpolated linearly on points samples a cycle, so the
    mean does not depend on where the simulator put its steps.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SupplyError("time and wave need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) < 0):
        raise SupplyError("time must not fall and every sample must be finite")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise SupplyError("the cycles need two or more rising edges in order")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise SupplyError("an edge lies outside the waveform")
    fraction = (np.arange(points) + 0.5) / points
    starts, ends = edges[:-1], edges[1:]
    samples = starts[:, None] + (ends - starts)[:, None] * fraction[None, :]
    means = np.interp(samples, time, wave).mean(axis=1)
    return 0.5 * (starts + ends), means


def settled(time, vdco, edges, begin, end, tolerance=SETTLE_TOLERANCE_V):
    """(loaded value, largest deviation) of vdco over the cycles that lie in begin to end.

    The loaded value is the mean of the cycle means there, and every cycle
    mean must lie within tolerance of it, otherwise SupplyError: a measured
    hold that starts before vdco has settled is not a measurement.
    """
    if not (math.isfinite(begin) and math.isfinite(end) and end > begin):
        raise SupplyError(f"window {begin!r} to {end!r} s is empty")
    middles, means = cycle_means(time, vdco, edges)
    edges = np.asarray(edges, dtype=float)
    inside = (edges[:-1] >= begin) & (edges[1:] <= end)
    if not np.any(inside):
        raise SupplyError(f"no whole ring cycle between {begin:.4g} and {end:.4g} s")
    loaded = float(np.mean(means[inside]))
    deviation = float(np.max(np.abs(means[inside] - loaded)))
    if deviation > tolerance:
        worst = middles[inside][np.argmax(np.abs(means[inside] - loaded))]
        raise SupplyError(f"vdco moves {deviation * 1e3:.3f} mV from its loaded {loaded:.5f} V at "
                          f"{worst * 1e9:.3f} ns, more than {tolerance * 1e3:.2f} mV")
    return loaded, deviation
