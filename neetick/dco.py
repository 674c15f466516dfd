# ------------------------------------------------------------------------------
# dco.py  DCO codes, frequency measurement, staircase and supply figures
# ------------------------------------------------------------------------------
import math
import random
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from neetick import ngspice, supply, waves

FINE_CODES = 32
BANDS = 32
HALF_LEGS = 16
FINE_LINES = [f"fn{i}" for i in range(HALF_LEGS)] + [f"fpb{i}" for i in range(HALF_LEGS)]
BAND_LINES = [f"b{i}" for i in range(5)]
PORTS = (["run"] + [f"fn{i}" for i in range(HALF_LEGS)] + [f"fpb{i}" for i in range(HALF_LEGS)]
         + ["up", "upb", "dn", "dnb"] + BAND_LINES + ["ph0", "vdco", "vss"])
SOURCE_OHMS = 1000
EDGE = 20e-12


class DcoError(Exception):
    """A code, schedule or staircase that the DCO figures can't be taken from."""


# ---------------------------------------------------------------- codes
def levels(band, code):
    """Logic level (0 or 1) of every fine and band line for one (band, code) point.

    Fine code k turns on k half-legs in the order N0, P0, N1, P1 and so on.
    fine[2i] drives fn(i) and fine[2i+1] drives fpb(i) inverted.
    """
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise DcoError(f"band {band!r} is not an integer from 0 to {BANDS - 1}")
    if not (isinstance(code, (int, np.integer)) and 0 <= code < FINE_CODES):
        raise DcoError(f"fine code {code!r} is not an integer from 0 to {FINE_CODES - 1}")
    fine = [1 if index < code else 0 for index in range(2 * HALF_LEGS)]
    found = {}
    for i in range(HALF_LEGS):
        found[f"fn{i}"] = fine[2 * i]
        found[f"fpb{i}"] = 1 - fine[2 * i + 1]
    for i in range(5):
        found[f"b{i}"] = (band >> i) & 1
    return found


# ---------------------------------------------------------------- staircase figures
def _frequencies(values, what, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise DcoError(f"{what}: needs a list of two or more frequencies")
    if length is not None and array.size != length:
        raise DcoError(f"{what}: {array.size} frequencies where {length} are needed")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise DcoError(f"{what}: a frequency is missing, not finite or not positive")
    return array


def period_steps(staircase):
    """Period steps T(k) - T(k+1) in s of one band's frequencies at fine codes 0 to 31."""
    frequency = _frequencies(staircase, "staircase", FINE_CODES)
    steps = -np.diff(1.0 / frequency)
    if steps.mean() <= 0:
        raise DcoError("staircase: the period does not fall from code 0 to code 31")
    return steps


def step_leg(step):
    """(side, index) of the half-leg that fine step k (1 to 31) turns on: n0, p0, n1, p1 and so on."""
    if not 1 <= step < FINE_CODES:
        raise DcoError(f"fine step {step} is not one of 1 to {FINE_CODES - 1}")
    return ("n" if step % 2 else "p"), (step - 1) // 2


def step_deviation(staircase):
    """Largest deviation of one period step from the mean step, in percent.

    The legs are sized for equal period steps, so every step of the
    staircase is held against their mean.
    """
    steps = period_steps(staircase)
    mean = steps.mean()
    return float(np.max(np.abs(steps - mean)) / mean * 100)


def worst_step_deviation(staircases):
    """step_deviation over several staircases, the worst of them."""
    if not staircases:
        raise DcoError("no staircase given")
    return max(step_deviation(staircase) for staircase in staircases)


def overlap(faster, slower):
    """Overlap of two neighbouring bands, in fine steps of the faster band.

    faster and slower are (code-0 frequency, code-31 frequency) of bands k and
    k + 1. The result is how far the slower band's code-31 frequency lies above
    the faster band's code-0 frequency, in units of the faster band's mean
    step (f(31) - f(0))/31. So 4 means four of those steps of overlap, and a
    negative number is a gap between the bands.
    """
    low_fast, high_fast = _frequencies(faster, "faster band", 2)
    low_slow, high_slow = _frequencies(slower, "slower band", 2)
    if high_fast <= low_fast or high_slow <= low_slow:
        raise DcoError("a band's code-31 frequency is not above its code-0 frequency")
    if low_slow >= low_fast:
        raise DcoError("the slower band is not slower than the faster band")
    step = (high_fast - low_fast) / (FINE_CODES - 1)
    return float((high_slow - low_fast) / step)


def least_overlap(ends):
    """Smallest overlap of bands k and k + 1 over every pair of neighbours.

    ends maps each band to its (code-0, code-31) frequencies; bands must be
    consecutive.
    """
    bands = sorted(ends)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise DcoError(f"band ends must cover two or more consecutive bands, not {bands}")
    return min(overlap(ends[band], ends[band + 1]) for band in bands[:-1])


def range_ends(ends):
    """(lowest frequency: last band at code 0, highest: first band at code 31)."""
    bands = sorted(ends)
    if not bands:
        raise DcoError("no band ends given")
    low = _frequencies(ends[bands[-1]], f"band {bands[-1]}", 2)[0]
    high = _frequencies(ends[bands[0]], f"band {bands[0]}", 2)[1]
    return float(low), float(high)


# ---------------------------------------------------------------- schedule
# band-zero periods of the ring on vdco at 0.57 V
BAND_ZERO_PERIOD  = {"tt": 262e-12, "ss": 318e-12, "ff": 222e-12}
# supply and temperature at which each band-zero period holds
REFERENCE_CORNER  = {"tt": (0.70, 25.0), "ss": (0.665, 125.0), "ff": (0.735, -40.0)}
PERIOD_PER_BAND   = 0.048
PERIOD_PER_MV     = 0.002
PERIOD_PER_KELVIN = 0.0015
# Trap at 6 ps collapsed on the regulator (failure note "Time step collapse with the ring on the regulator")
MAX_STEP = 5e-12
BAND_SETTLE = 3


def estimated_period(process, band, vdd=None, temp=None):
    """Rough period of a band at a corner, used only to size holds and time steps.

    Each process letter has its band-zero period at its own corner supply and
    temperature. A lower supply or a higher temperature than that lengthens
    the estimate by PERIOD_PER_MV and PERIOD_PER_KELVIN.
    """
    letter = process if process in BAND_ZERO_PERIOD else "ss"
    reference_vdd, reference_temp = REFERENCE_CORNER[letter]
    stretch = 1.0
    # The estimate never shrinks away from the corner, because at low supply
    # the ring can run slower cold than hot, and a long hold only costs time.
    if vdd is not None:
        _positive(vdd, "supply")
        stretch *= 1 + PERIOD_PER_MV * max(0.0, (reference_vdd - vdd) * 1e3)
    if temp is not None:
        if isinstance(temp, bool) or not isinstance(temp, (int, float, np.integer, np.floating)) \
                or not math.isfinite(temp):
            raise DcoError(f"temperature {temp!r} is not a finite number")
        stretch *= 1 + PERIOD_PER_KELVIN * max(0.0, temp - reference_temp)
    return BAND_ZERO_PERIOD[letter] * (1 + PERIOD_PER_BAND * band) * stretch


def schedule(process, points, settle_cycles, measure_cycles, start, vdd=None, temp=None, band_settle=BAND_SETTLE):
    """Holds for the points, in order: a list of (begin, measure_from, end) times.

    A hold that changes the band settles band_settle cycles, because the weak
    plate pull-ups of the bank take that long to recharge a plate. vdd and
    temp, where given, stretch the period estimate as estimated_period does.
    """
    holds = []
    time = start
    previous = None
    for band, code in points:
        levels(band, code)
        period = estimated_period(process, band, vdd, temp)
        begin = time
        settle = settle_cycles if band == previous else max(settle_cycles, band_settle)
        previous = band
        measure_from = begin + settle * period
        time = round((measure_from + measure_cycles * period) / 1e-12) * 1e-12
        holds.append((begin, measure_from, time))
    return holds


def pwl(values, holds):
    """PWL pairs for one line that takes values[i] (0 or 1) during holds[i]."""
    pairs = [f"0 {{{values[0]}*vdd}}"]
    for index in range(1, len(holds)):
        if values[index] != values[index - 1]:
            edge = holds[index][0]
            pairs.append(f"{edge - EDGE:.6e} {{{values[index - 1]}*vdd}}")
            pairs.append(f"{edge:.6e} {{{values[index]}*vdd}}")
    return " ".join(pairs)


# ---------------------------------------------------------------- deck
PH0_LOAD = ["Nloadn loadout ph0 0 0 nmos_lvt l=20n nfin=8",
            "Nloadp loadout ph0 vdd vdd pmos_lvt l=20n nfin=8",
            "cloadout loadout 0 {0.15f*wire_scale*cap_scale}"]


RUN_RISE_S = 0.7e-9
RUN_LEAD_S = 300e-12

# Wait from run rising to the first hold on the regulator. With run low the
# ring draws leakage alone, so vdco starts above its loaded value, by 6 to 7
# mV at 125 C, where the pass device leaks most, and by under 2.5 mV at 25 C
# and below. It came within SETTLE_TOLERANCE_V 3.7 to 4.1 ns after run rose
# at 125 C (ss, ff and ss with passives at 0.8) and 0.5 to 1.4 ns at 25 and
# -40 C. The check window reaches SETTLE_WINDOW_S back into the wait.
SETTLE_LEAD_COLD_S = 3.0e-9      # at 25 C and below
SETTLE_LEAD_HOT_S  = 6.0e-9      # at 125 C, linear in between
SETTLE_WINDOW_S = 1.25e-9
# the loaded vdco lies 0.9 to 1.3 mV below vref at every corner
REGULATED_WINDOW_V = 0.010


def settle_lead(temp):
    """Wait (s) from run rising to the first hold, for a ring on the regulator at temp (C); hot where temp is None."""
    if temp is None:
        return SETTLE_LEAD_HOT_S
    if isinstance(temp, bool) or not isinstance(temp, (int, float, np.integer, np.floating)) or not math.isfinite(temp):
        raise DcoError(f"temperature {temp!r} is not a finite number")
    share = min(max((temp - 25.0) / 100.0, 0.0), 1.0)
    return SETTLE_LEAD_COLD_S + share * (SETTLE_LEAD_HOT_S - SETTLE_LEAD_COLD_S)


def ring_supply(vdco_v=None, vref_v=supply.VREF_V):
    """Nominal level (V) that the ring swings to: the held vdco, or vref for the regulator."""
    return _positive(vdco_v if vdco_v is not None else vref_v, "ring supply")


def deck(where, points, dco_text=None, settle_cycles=0.5, measure_cycles=3.2, method="trap", title="dco staircase",
         load=None, max_step=MAX_STEP, steps_per_cycle=40, vdco_v=None, vref_v=supply.VREF_V, vdd_line=None,
         run_lead_s=None):
    """ngspice deck that steps the DCO through the points; returns (text, holds, stop time).

    dco_text replaces the include of circuits/dco.sp, for the mismatch runs.
    load replaces the lines that load ph0 (PH0_LOAD, an inverter standing
    for the divider and out_buffer inputs).
    The time step is the fastest band's estimated period over
    steps_per_cycle, and at most max_step. method is trap or gear.

    The ring runs on vdco from the regulator with vref at vref_v, or, where
    vdco_v is given, on an ideal source at vdco_v. vdd_line replaces the
    source of vdd (vsupply). run rises at RUN_RISE_S and the first hold
    begins run_lead_s later, by default settle_lead at the corner's
    temperature on the regulator and RUN_LEAD_S on a held vdco. The deck writes v(ph0) and
    v(vdco). ring_current is the mean current into the ring while run is
    low, and running_current its mean over the holds.
    """
    if not points:
        raise DcoError("no (band, code) points to simulate")
    process = where.get("process") or "ss"
    if run_lead_s is None:
        run_lead_s = RUN_LEAD_S if vdco_v is not None else settle_lead(where.get("temp"))
    if isinstance(run_lead_s, bool) or not isinstance(run_lead_s, (int, float)) \
            or not (math.isfinite(run_lead_s) and run_lead_s > 0):
        raise DcoError(f"run lead of {run_lead_s!r} s")
    vdd, temp = where.get("vdd"), where.get("temp")
    start = RUN_RISE_S + run_lead_s
    holds = schedule(process, points, settle_cycles, measure_cycles, start, vdd, temp)
    stop = holds[-1][2]
    step = min(estimated_period(process, min(band for band, _ in points), vdd, temp) / steps_per_cycle, max_step)
    point_levels = [levels(band, code) for band, code in points]
    rail = ring_supply(vdco_v, vref_v)

    lines = [f"* {title}", *ngspice.preamble(where)]
    if dco_text is None:
        lines.append(f'.include "{ngspice.ROOT / "circuits" / "dco.sp"}"')
    else:
        lines.append(dco_text)
    lines.append("")

    # Supplies, run and the proportional legs at rest
    lines.append(vdd_line or "vsupply vdd 0 {vdd}")
    if vdco_v is None:
        lines += supply.regulator_lines(run="run", vdco="vdco_out", vdd="vdd", vref_v=vref_v)
    else:
        lines.append(f"vhold vdco_out 0 {rail:.6g}")
    lines += ["vring vdco_out vdco 0",
              f"vrun runs 0 pwl(0 0 {RUN_RISE_S:.4e} 0 {RUN_RISE_S + EDGE:.4e} {{vdd}})",
              f"rrun runs run {SOURCE_OHMS}",
              "vup ups 0 0", f"rup ups up {SOURCE_OHMS}",
              "vupb upbs 0 {vdd}", f"rupb upbs upb {SOURCE_OHMS}",
              "vdn dns 0 0", f"rdn dns dn {SOURCE_OHMS}",
              "vdnb dnbs 0 {vdd}", f"rdnb dnbs dnb {SOURCE_OHMS}", ""]

    # Code and band lines
    for name in FINE_LINES + BAND_LINES:
        values = [entry[name] for entry in point_levels]
        lines.append(f"v{name} {name}s 0 pwl({pwl(values, holds)})")
        lines.append(f"r{name} {name}s {name} {SOURCE_OHMS}")
    lines.append("")

    # DCO with the divider clock input and out_buffer input on ph0
    # The operating point with run low failed to converge at ss with doubled
    # wires, and the transient op that followed left vdco at 0.38 V, so the
    # supply nodes get a starting value too. On the stacked fine legs the
    # stopped ring's own levels failed at ss (band 3, code 0) and half the
    # rail failed at ff (band 15), so the deck restarts from the other.
    middle = rail / 2
    supplies = f" v(vdco)={rail:.6g} v(vdco_out)={rail:.6g} v(xreg_vref)={rail:.6g}" if vdco_v is None else ""
    nodeset = f"v(ph0)={rail:.6g} v(xdco.ph1)=0 v(xdco.ph2)={rail:.6g}" + supplies
    restart = f"v(ph0)={middle:.6g} v(xdco.ph1)={middle:.6g} v(xdco.ph2)={middle:.6g}" + supplies
    lines += ["xdco " + " ".join(PORTS[:-1]) + " 0 dco", *(PH0_LOAD if load is None else load), "",
              f".nodeset {nodeset}",
              f"* restart: .nodeset {restart}",
              f".options method={method} rshunt=1e9", ""]

    lines += [f".tran {step / 5:.3e} {stop:.6e} 0 {step:.3e}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "run",
              "wrdata ph0.dat v(ph0) v(vdco)",
              "let last = length(time) - 1",
              "let reached = time[last]",
              "print reached",
              f"meas tran supply_current avg i(vsupply) from={start:.6e} to={stop:.6e}",
              "print supply_current",
              f"meas tran ring_current avg i(vring) from={RUN_RISE_S / 4:.6e} to={RUN_RISE_S:.6e}",
              "print ring_current",
              f"meas tran running_current avg i(vring) from={start:.6e} to={stop:.6e}",
              "print running_current",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", holds, stop


# ---------------------------------------------------------------- vdco settle
def vdco_settle(time, ph0, vdco, holds, level, window=SETTLE_WINDOW_S):
    """(loaded vdco, largest deviation) over the first hold and the window of the wait before it.

    The code and band of the first point are set from the start, so vdco
    approaches that point's loaded value all through the wait. The window
    spans the first hold and at least SETTLE_WINDOW_S before it. With the
    regulator's time constant of 0.75 ns at ss, an exponential approach
    that is still SETTLE_TOLERANCE_V from its loaded value at the first
    hold moves by more than that across the window, at band 0 and band 22
    alike, and neetick.supply.settled fails.
    """
    if not holds:
        raise DcoError("no holds to check the settle against")
    begin, _, end = holds[0]
    if not (math.isfinite(window) and 0 < window < begin - RUN_RISE_S):
        raise DcoError(f"a settle window of {window!r} s does not lie between run rising and the first hold")
    edges = rising_edges(time, ph0, level)

    # Start on the cycle that holds the window's first instant, so a slow band
    # reaches back as far as a fast one
    earlier = edges[(edges <= begin - window) & (edges > RUN_RISE_S)]
    if earlier.size == 0:
        raise DcoError(f"no ring cycle begins between run rising and {begin - window:.4g} s")
    return supply.settled(time, vdco, edges, earlier[-1], end)


def rising_edges(time, wave, level):
    """Times at which wave rises through level, each from a cubic through four samples.

    The time is interpolated as a cubic in the value through the two samples
    on either side of the crossing. An edge without two samples on each side,
    or whose four samples do not rise monotonically, is taken linearly. Of
    samples at the same time the first is kept.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(wave, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise DcoError("time and wave need the same length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise DcoError("time must not fall and every sample must be finite")

    # ngspice writes a breakpoint twice at the same time
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, value = time[keep], value[keep]
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    edges = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])

    inner = np.nonzero((index >= 1) & (index + 2 < time.size))[0]
    around = index[inner][:, None] + np.arange(-1, 3)[None, :]
    t, v = time[around], value[around]
    rising = np.all(np.diff(v, axis=1) > 0, axis=1)
    t, v = t[rising], v[rising]
    cubic = np.zeros(len(t))
    for j in range(4):
        others = [k for k in range(4) if k != j]
        weight = np.prod([(0 - v[:, k]) / (v[:, j] - v[:, k]) for k in others], axis=0)
        cubic += weight * t[:, j]
    edges[inner[rising]] = cubic
    return edges


def frequencies(time, ph0, holds, level, precise=False):
    """Mean frequency of ph0 over the whole cycles in the measuring part of every hold.

    Without precise, every hold needs two whole cycles from rising edge to
    rising edge. precise takes the edges by rising_edges, counts whole cycles
    from rise to rise and from fall to fall, needs one of either, and counts
    no edge in the last EDGE of a hold, while the next point's code lines
    already move.
    """
    found = []
    if not precise:
        edges = waves.crossings(time, ph0, level, "rise")
        for _, measure_from, end in holds:
            inside = edges[(edges >= measure_from) & (edges <= end)]
            if inside.size < 3:
                raise DcoError(f"fewer than two whole cycles between {measure_from:.4g} s and {end:.4g} s")
            found.append(waves.frequency(time, ph0, level, measure_from, cycles=inside.size - 1))
        return found

    rises = rising_edges(time, ph0, level)
    falls = rising_edges(time, -np.asarray(ph0, dtype=float), -level)
    for _, measure_from, end in holds:
        cycles, span = 0, 0.0
        for edges in (rises, falls):
            inside = edges[(edges >= measure_from) & (edges <= end - EDGE)]
            if inside.size >= 2:
                cycles += inside.size - 1
                span += inside[-1] - inside[0]
        if cycles == 0:
            raise DcoError(f"no whole cycle between {measure_from:.4g} s and {end - EDGE:.4g} s")
        found.append(cycles / span)
    return found


def simulate(where, points, folder, name="dco", dco_text=None, precise=False, record=None, **options):
    """Run one deck at the corner; return (frequency of each point in Hz, mean supply power in W).

    A deck whose time step collapses fails, and is never rerun with another
    method. precise is passed to frequencies. Edges are taken at half the
    ring's supply. On the regulator the deck fails unless vdco has settled
    before the first hold (vdco_settle). record, where given, is a list to
    which the deck's RingSupply is appended.
    """
    folder = Path(folder)
    text, holds, stop = deck(where, points, dco_text=dco_text, **options)
    text = text.replace("wrdata ph0.dat", f"wrdata {name}.dat")
    log = ngspice.run(text, folder, name, end_time=stop)
    found = ngspice.values(log)
    for figure in ("supply_current", "ring_current", "running_current"):
        if figure not in found or not math.isfinite(found[figure]):
            raise ngspice.SimulationError(f"{folder / name}.sp: no {figure.replace('_', ' ')} measured")
    time, wave = waves.read_wrdata(folder / f"{name}.dat", ["v(ph0)", "v(vdco)"])
    level = ring_supply(options.get("vdco_v"), options.get("vref_v", supply.VREF_V)) / 2
    reading = checked_supply(name, time, wave["v(ph0)"], wave["v(vdco)"], holds, level, options.get("vdco_v"), found)
    if record is not None:
        record.append(reading)
    return frequencies(time, wave["v(ph0)"], holds, level, precise), -found["supply_current"] * where["vdd"]


@dataclass(frozen=True)
class RingSupply:
    """vdco and the ring's current in one deck.

    loaded_v and deviation_v come from vdco_settle, or are the held level
    and None on a held vdco. stopped_a is the current into the ring while
    run is low and running_a its mean over the holds.
    """
    name: str
    loaded_v: float
    deviation_v: float
    stopped_a: float
    running_a: float


def print_supply(record, stream=None):
    """One line on stream (stderr by default) for each deck of record: loaded vdco, its deviation and the ring's currents."""
    stream = stream or sys.stderr
    for reading in record:
        settle = "held" if reading.deviation_v is None else f"within {reading.deviation_v * 1e3:.3f} mV"
        print(f"{reading.name}: vdco {reading.loaded_v:.5f} V {settle}, ring {reading.stopped_a * 1e6:.2f} uA "
              f"with run low, {reading.running_a * 1e3:.4f} mA running", file=stream)


def checked_supply(name, time, ph0, vdco, holds, level, held_v, found):
    """RingSupply of one deck from its waves and measures.

    DcoError where vdco has not settled before the first hold, or where it
    settled more than REGULATED_WINDOW_V from twice level, the vref that the
    regulator follows.
    """
    if held_v is not None:
        loaded, deviation = float(held_v), None
    else:
        try:
            loaded, deviation = vdco_settle(time, ph0, vdco, holds, level)
        except supply.SupplyError as error:
            raise DcoError(f"{name}: {error}") from None
        if abs(loaded - 2 * level) > REGULATED_WINDOW_V:
            raise DcoError(f"{name}: vdco settled at {loaded:.4f} V, not within {REGULATED_WINDOW_V * 1e3:.0f} mV "
                           f"of vref at {2 * level:.4f} V")
    return RingSupply(name, loaded, deviation, float(found["ring_current"]), float(found["running_current"]))


def measure(where, points, folder, load=None):
    """Frequency in Hz of the DCO at each (band, code) point, at the corner in where.

    where is the dict from neetick.ngspice.corner(). One transient steps
    through the points in the order given. load replaces the ph0 load lines.
    """
    found, _ = simulate(where, list(points), folder, name="dco_points", load=load)
    return found


# ---------------------------------------------------------------- supply sensitivity
LOCK_HZ = 3.2e9
SUPPLY_STEP_V = 0.010
# Short holds do, because the ring is settled a cycle after run rises and the
# runs are noiseless. At tt, holds of 12 and 24 cycles read the same to 5e-5 %/mV.
SUPPLY_SETTLE_CYCLES = 3
SUPPLY_MEASURE_CYCLES = 6
SUPPLY_PARAMETER = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.M | re.I)


def lock_code(ends, target_hz=LOCK_HZ):
    """(band, real code) that gives target_hz, in the band whose code lies nearest 16.

    ends maps bands to their (code-0, code-31) frequencies. The period is
    taken as linear in code between the two ends, as the ladders are sized.
    """
    if not ends:
        raise DcoError("no band ends given")
    if not (isinstance(target_hz, (int, float)) and math.isfinite(target_hz) and target_hz > 0):
        raise DcoError(f"target frequency {target_hz!r} is not a positive number")
    target = 1.0 / target_hz
    best = None
    for band in sorted(ends):
        low, high = _frequencies(ends[band], f"band {band}", 2)
        if high <= low:
            raise DcoError(f"band {band}: the code-31 frequency is not above the code-0 frequency")
        slow, fast = 1.0 / low, 1.0 / high
        if not fast <= target <= slow:
            continue
        code = (slow - target) / (slow - fast) * (FINE_CODES - 1)
        if best is None or abs(code - 16) < abs(best[1] - 16):
            best = (band, float(code))
    if best is None:
        raise DcoError(f"no band holds {target_hz / 1e9:.3f} GHz")
    return best


def supply_sensitivity(low_hz, high_hz, low_vdd, high_vdd):
    """Frequency change in percent a millivolt, from runs at two supplies.

    The change is taken against the mean of the two frequencies, so it is
    the centred estimate at the supply halfway between. It is positive when
    the frequency rises with the supply.
    """
    low, high, low_vdd, high_vdd = (_positive(value, what) for value, what in
                                    ((low_hz, "low-supply frequency"), (high_hz, "high-supply frequency"),
                                     (low_vdd, "low supply"), (high_vdd, "high supply")))
    step_mv = (high_vdd - low_vdd) * 1e3
    if abs(step_mv) < 1e-3:
        raise DcoError(f"supplies {low_vdd} V and {high_vdd} V are not apart")
    return float((high - low) / (0.5 * (high + low)) / step_mv * 100)


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise DcoError(f"{what}: {value!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise DcoError(f"{what}: {value!r} is not positive and finite")
    return float(value)


def with_supply(header_text, vdd):
    """Corner header text with its vdd parameter set to vdd volts."""
    if len(SUPPLY_PARAMETER.findall(header_text)) != 1:
        raise DcoError("the corner header does not set vdd exactly once")
    return SUPPLY_PARAMETER.sub(f".param vdd={vdd:.6g}", header_text)


def supply_corners(where, folder):
    """[(name, where)] at the corner's supply less and plus SUPPLY_STEP_V, each with a header of its own.

    The whole deck moves with vdd, code and band lines and run included.
    """
    folder = Path(folder)
    header_text = Path(where["header"]).read_text()
    set_to = SUPPLY_PARAMETER.findall(header_text)
    if len(set_to) != 1 or abs(float(set_to[0]) - where["vdd"]) > 1e-6:
        raise DcoError(f"the corner header sets vdd to {set_to}, not once to {where['vdd']} V")
    found = []
    for name, sign in (("supply_low", -1), ("supply_high", 1)):
        vdd = round(where["vdd"] + sign * SUPPLY_STEP_V, 6)
        header = folder / f"{name}_header.spice"
        header.write_text(with_supply(header_text, vdd))
        found.append((name, dict(where, header=header, vdd=vdd)))
    return found


def vdco_runs(where, band, code, folder, centre_v, step_v=SUPPLY_STEP_V):
    """The ring at one (band, code) on a held vdco of centre_v less and plus step_v.

    Returns ((vdco, Hz, running current in A) low, the same high). vdd and
    the code and band lines stay at the corner supply.
    """
    found = []
    for name, sign in (("vdco_low", -1), ("vdco_high", 1)):
        held = round(_positive(centre_v, "vdco centre") + sign * step_v, 6)
        record = []
        frequencies_hz, _ = simulate(where, [(band, code)], folder, name, settle_cycles=SUPPLY_SETTLE_CYCLES,
                                     measure_cycles=SUPPLY_MEASURE_CYCLES, vdco_v=held, record=record,
                                     title=f"dco on vdco of {held:.4f} V")
        found.append((held, frequencies_hz[0], record[0].running_a))
    return tuple(found)


def ring_slope(low, high):
    """Slope (S) of the ring's current against vdco from two (vdco, Hz, A) runs."""
    (low_v, _, low_a), (high_v, _, high_a) = low, high
    for value, what in ((low_a, "low current"), (high_a, "high current")):
        _positive(value, what)
    if abs(high_v - low_v) < 1e-6:
        raise DcoError(f"vdco runs at {low_v} V and {high_v} V are not apart")
    return float((high_a - low_a) / (high_v - low_v))


# ---------------------------------------------------------------- stopped ring
def stopped_deck(where, band, code, vdco_v=supply.VREF_V):
    """Operating point of the ring with run low at one (band, code), on a held vdco; prints stopped."""
    point = levels(band, code)
    rail = ring_supply(vdco_v)
    lines = ["* dco stopped", *ngspice.preamble(where), f'.include "{ngspice.ROOT / "circuits" / "dco.sp"}"', "",
             "vsupply vdd 0 {vdd}", f"vhold vdco_out 0 {rail:.6g}", "vring vdco_out vdco 0",
             "vrun run 0 0", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    lines += [f"v{name} {name} 0 {{{point[name]}*vdd}}" for name in FINE_LINES + BAND_LINES]
    lines += ["", "xdco " + " ".join(PORTS[:-1]) + " 0 dco", *PH0_LOAD, "",
              f".nodeset v(ph0)={rail:.6g} v(xdco.ph1)=0 v(xdco.ph2)={rail:.6g}",
              ".options rshunt=1e9", "",
              ".control", "set num_threads=1", "option numdgt=12", "op", "let stopped = i(vring)", "print stopped",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stopped_current(where, folder, band=0, code=FINE_CODES - 1, vdco_v=supply.VREF_V):
    """Current (A) into the ring with run low at one (band, code) on a held vdco."""
    name = f"stopped_{band}_{code}"
    found = ngspice.values(ngspice.run(stopped_deck(where, band, code, vdco_v), folder, name)).get("stopped")
    if found is None or not math.isfinite(found):
        raise ngspice.SimulationError(f"{Path(folder) / name}.sp: no stopped current printed")
    return float(found)


# ---------------------------------------------------------------- mismatch
def with_mismatch(netlist, dco_text, seed, sigma=0.010):
    """Subcircuit text of the dco in which every device has its own delvtrand.

    Each dco_stage and cap_bank instance of dco_text gets a private copy of
    its subcircuit from netlist, so the draws differ between the three
    stages and banks. The draws are normal with sigma volts, seeded by seed.
    """
    generator = random.Random(seed)
    flat = re.sub(r"\n\+", " ", netlist)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\w+)\b.*?^\.ends\b[^\n]*", flat, re.S | re.M | re.I):
        cells[match.group(1).lower()] = match.group(0)
    body = re.sub(r"\n\+", " ", dco_text)
    copies = []
    for cell in ("dco_stage", "cap_bank"):
        if cell not in cells:
            raise DcoError(f"the netlist holds no subcircuit {cell}")
        instances = re.findall(rf"^(X\w+)\s[^\n]*\s{cell}\s*$", body, re.M | re.I)
        if not instances:
            raise DcoError(f"the dco text instantiates no {cell}")
        for instance in instances:
            private = f"{cell}_{instance.lower()}"
            shifted = []
            for line in cells[cell].split("\n"):
                if re.match(rf"\.subckt\s+{cell}\b", line, re.I):
                    line = re.sub(rf"^\.subckt\s+{cell}", f".subckt {private}", line, flags=re.I)
                elif re.match(r"\.ends\b", line, re.I):
                    line = f".ends {private}"
                elif line.startswith(("N", "n")):
                    device = line.split("$")[0].rstrip()
                    line = f"{device} delvtrand={generator.gauss(0.0, sigma):.6f}"
                shifted.append(line)
            copies.append("\n".join(shifted))
            body = re.sub(rf"^({re.escape(instance)}\s[^\n]*\s){cell}(\s*)$", rf"\g<1>{private}\2", body,
                          flags=re.M | re.I)
    return "\n".join(copies) + "\n" + body


# ---------------------------------------------------------------- lock band search
def _measured(values, count, what):
    array = np.asarray(values, dtype=float)
    if array.shape != (count,):
        raise DcoError(f"{what}: {array.size} frequencies where {count} are needed")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise DcoError(f"{what}: a frequency is missing, not finite or not positive")
    return array


PROBE_STRIDE = 4


def lock_band(measure, target_hz=LOCK_HZ, also=(), stride=PROBE_STRIDE):
    """(band, real code, ends) of lock_code's choice, from two calls of measure.

    measure(points) returns the frequency of each (band, code) point. The
    first call takes code 16 at every stride-th band and at band 31, with
    the ends of the bands in also. The target's code lies at or below 16
    in the last probed band still at or above target_hz and above 16 in the
    next probed band, so lock_code on the ends of the bands from one to the
    other picks the band that it would pick from every band. The second
    call measures those ends. ends holds every band measured.
    """
    if not (isinstance(target_hz, (int, float)) and math.isfinite(target_hz) and target_hz > 0):
        raise DcoError(f"target frequency {target_hz!r} is not a positive number")
    if not (isinstance(stride, int) and 1 <= stride < BANDS):
        raise DcoError(f"probe stride {stride!r} is not a whole number of bands")
    middle = FINE_CODES // 2
    extra = list(dict.fromkeys(int(band) for band in also))
    for band in extra:
        levels(band, 0)

    # Middle code of every stride-th band, and the ends asked for
    probes = sorted(set(range(0, BANDS, stride)) | {BANDS - 1})
    points = [(band, middle) for band in probes] + [(band, code) for band in extra for code in (0, FINE_CODES - 1)]
    found = _measured(measure(points), len(points), "probes and ends")
    probed = dict(zip(probes, found[:len(probes)]))
    ends = {band: (found[len(probes) + 2 * index], found[len(probes) + 2 * index + 1])
            for index, band in enumerate(extra)}
    if any(probed[lower] <= probed[higher] for lower, higher in zip(probes, probes[1:])):
        raise DcoError("the frequency at the middle code does not fall with band")

    # Ends of the bands between the two probes around the target
    fast = max([band for band in probes if probed[band] >= target_hz], default=-1)
    slow = min([band for band in probes if probed[band] < target_hz], default=BANDS)
    candidates = list(range(max(fast, 0), min(slow, BANDS - 1) + 1))
    wanted = [band for band in candidates if band not in ends]
    if wanted:
        points = [(band, code) for band in wanted for code in (0, FINE_CODES - 1)]
        found = _measured(measure(points), len(points), "band ends")
        ends.update({band: (found[2 * index], found[2 * index + 1]) for index, band in enumerate(wanted)})
    for faster, slower in zip(candidates, candidates[1:]):
        if not all(ends[faster][i] > ends[slower][i] for i in (0, 1)):
            raise DcoError(f"band {slower} is not slower than band {faster} at both ends")
    band, code = lock_code({band: ends[band] for band in candidates}, target_hz)
    return band, code, ends


# ---------------------------------------------------------------- mismatch staircases
# The staircases under mismatch settle each point for half a cycle, take
# every whole period of both edges of the three ring nodes over 1.25 cycles
# and stop 0.25 cycles short of the next code, all sized from the measured
# band ends with a margin. The six edges of a period lie at most 0.21 cycles
# apart at tt and ss, so 1.25 cycles hold a whole period of one of them. A
# cycle that ends within about 0.15 cycles of the next code's ramp read 9 to
# 14 fs short at tt, hence the guard. The edges are cubic (rising_edges),
# which takes the scatter of one period from 8.5 fs to under 1 fs at tt.
STAIRCASE_SETTLE_CYCLES = 0.5
STAIRCASE_MEASURE_CYCLES = 1.25
STAIRCASE_GUARD_CYCLES = 0.25
PERIOD_MARGIN = 1.03
RING_NODES = ("v(ph0)", "v(xdco.ph1)", "v(xdco.ph2)")


def hold_periods(time, nodes, holds, level):
    """Mean period (s) of each hold, from every whole rise-to-rise and fall-to-fall cycle in its measuring part.

    nodes is one wave or a list of waves of the same ring, whose cycles all count.
    """
    nodes = [nodes] if np.ndim(nodes) == 1 else list(nodes)
    edges = [rising_edges(time, sign * np.asarray(wave, dtype=float), sign * level) for wave in nodes for sign in (1, -1)]
    found = []
    for _, measure_from, end in holds:
        cycles = []
        for crossing in edges:
            inside = crossing[(crossing >= measure_from) & (crossing <= end)]
            cycles += list(np.diff(inside))
        if not cycles:
            raise DcoError(f"no whole cycle between {measure_from:.4g} s and {end:.4g} s")
        found.append(float(np.mean(cycles)))
    return found


def period_bounds(ends, points, margin=PERIOD_MARGIN):
    """Period (s) that bounds each (band, code) point, linear in code between the band's measured ends."""
    found = []
    for band, code in points:
        levels(band, code)
        if band not in ends:
            raise DcoError(f"band {band} has no measured ends")
        low, high = _frequencies(ends[band], f"band {band}", 2)
        if high <= low:
            raise DcoError(f"band {band}: the code-31 frequency is not above the code-0 frequency")
        found.append(margin * (1 / low + (1 / high - 1 / low) * code / (FINE_CODES - 1)))
    return found


def bounded_holds(points, periods, settle_cycles=STAIRCASE_SETTLE_CYCLES,
                  measure_cycles=STAIRCASE_MEASURE_CYCLES, guard_cycles=STAIRCASE_GUARD_CYCLES, start=1e-9):
    """Holds as schedule gives them, sized from a period for each point in place of the estimate.

    Each measuring part ends guard_cycles before the next hold begins.
    """
    if len(points) != len(periods) or not points:
        raise DcoError(f"{len(periods)} periods for {len(points)} points")
    holds = []
    time = start
    previous = None
    for (band, code), period in zip(points, periods):
        levels(band, code)
        if not (math.isfinite(period) and period > 0):
            raise DcoError(f"band {band}, code {code}: period {period!r}")
        settle = settle_cycles if band == previous else max(settle_cycles, BAND_SETTLE)
        previous = band
        begin = time
        measure_from = begin + settle * period
        end = measure_from + measure_cycles * period
        time = round((end + guard_cycles * period) / 1e-12) * 1e-12
        holds.append((begin, measure_from, end))
    return holds


def retimed(text, points, holds):
    """A deck from deck() with its code and band lines, stop time and power window moved to the holds."""
    stop = holds[-1][2]
    point_levels = [levels(band, code) for band, code in points]
    for name in FINE_LINES + BAND_LINES:
        line = re.compile(rf"^v{name} {name}s 0 pwl\(.*\)$", re.M)
        if len(line.findall(text)) != 1:
            raise DcoError(f"the deck has no single source for {name}")
        values = [entry[name] for entry in point_levels]
        text = line.sub(lambda _: f"v{name} {name}s 0 pwl({pwl(values, holds)})", text)
    for pattern, replacement in ((r"^(\.tran \S+ )\S+( 0 \S+)$", rf"\g<1>{stop:.6e}\g<2>"),
                                 (r"^(meas tran supply_current .* to=)\S+$", rf"\g<1>{stop:.6e}"),
                                 (r"^(meas tran running_current avg i\(vring\) from=)\S+( to=)\S+$",
                                  rf"\g<1>{holds[0][0]:.6e}\g<2>{stop:.6e}")):
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise DcoError(f"the deck has no single line for {pattern}")
    return text, stop


def staircase_periods(where, points, periods, folder, name, dco_text=None, record=None):
    """Run one deck through the points with holds sized from periods; return each point's period in s.

    The ring runs on the regulator, and the first hold begins settle_lead
    after run rises. The deck fails unless vdco has settled before it.
    record, where given, is a list to which the deck's RingSupply is appended.
    """
    folder = Path(folder)
    lead = settle_lead(where.get("temp"))
    holds = bounded_holds(points, periods, start=RUN_RISE_S + lead)
    text, _, _ = deck(where, points, dco_text=dco_text, title="dco mismatch staircase", run_lead_s=lead)
    text, stop = retimed(text, points, holds)
    written = "wrdata ph0.dat v(ph0) v(vdco)\n"
    if text.count(written) != 1:
        raise DcoError("the deck does not write ph0 and vdco in one wrdata line")
    text = text.replace(written, f"wrdata {name}.dat {' '.join(RING_NODES)} v(vdco)\n")
    found = ngspice.values(ngspice.run(text, folder, name, end_time=stop))
    for figure in ("ring_current", "running_current"):
        if figure not in found or not math.isfinite(found[figure]):
            raise ngspice.SimulationError(f"{folder / name}.sp: no {figure.replace('_', ' ')} measured")
    time, wave = waves.read_wrdata(folder / f"{name}.dat", [*RING_NODES, "v(vdco)"])
    level = ring_supply() / 2
    reading = checked_supply(name, time, wave["v(ph0)"], wave["v(vdco)"], holds, level, None, found)
    if record is not None:
        record.append(reading)
    return hold_periods(time, [wave[node] for node in RING_NODES], holds, level)


def staircase_deviations(periods, bands):
    """{band: step_deviation} of consecutive 32-point staircases of periods (s), one for each band in order."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (len(bands) * FINE_CODES,) or not bands:
        raise DcoError(f"{periods.size} periods for {len(bands)} staircases of {FINE_CODES}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise DcoError("a period is missing, not finite or not positive")
    staircases = periods.reshape(len(bands), FINE_CODES)
    return {band: step_deviation(1 / staircase) for band, staircase in zip(bands, staircases)}


# ---------------------------------------------------------------- bench
def run_bench(label, run):
    """Main of a DCO command bench: run(where) at signoff's corner, then its CPU minutes; exit status."""
    started = time.time()
    try:
        where = ngspice.corner()
        where["folder"].mkdir(parents=True, exist_ok=True)
        run(where)
    except (ngspice.SimulationError, waves.WaveError, DcoError) as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0
