#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  Settling run, transistor run and model comparison
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import runpy
import subprocess
import sys
import threading
import time as clock

import numpy as np

from neetick import agreement, bbpd, dco, lock, model, ngspice, supply, waves
from neetick import fit as blocks

# ---------------------------------------------------------------- run plan
REFERENCE_HZ    = 400e6
PERIOD          = 1 / REFERENCE_HZ
RATIO           = 8
TARGET_HZ       = REFERENCE_HZ * RATIO
DIVIDE_SELECT   = 2                 # divide by 8
METHOD          = "trap"
SOLVER          = "rshunt=1e9 reltol=1e-3"
# Every trap run stopped on a collapsed step at ff_0p735v_m40c with 3 ps,
# whatever the reference source, and ran to its end with 2 ps.
SETTLING_STEP   = 2e-12             # maximum step of the fits and the settling run
TRANSISTOR_STEP = 2e-12             # maximum step of the transistor run
OPTIONS         = f".options method={METHOD} {SOLVER}"
JUDGED_CYCLES   = 64
HELD_CYCLES     = 64                # the cosim wrapper's held: lock high at this many edges
FIRST_SHIFT     = 4                 # GAIN's first gear, Ki = 2^-4
TRACK_SHIFT     = 5                 # GAIN's last gear, Ki = 2^-5
PRESET_OFFSET   = -0.5              # codes
FRACTION_BITS   = 14
COARSE_BANDS    = (0, 16, 31)
FIT_CODES       = (8, 24)
LEG_CODE        = 16
WINDOW          = 400e-12           # a reference edge with no fb edge this near is no lock
FIT_RUN_AT      = 0.7e-9            # fits: run and div_rst_n rise
SETTLE_CYCLES   = 2                 # transistor run: reference cycles before the first step judged for vdco
# The ring's current steps with the band, and at ss vdco was still 0.25 mV
# off three cycles into band 31 over the fits' 4.2-cycle holds.
FIT_BAND_SETTLE = 6
SKEW_TOLERANCE  = 1e-12             # pin figures of the two runs must agree this well
# The comparison's D(e) spans the errors that the steps reach: the first
# cycle after the -150 ps step reads about -118 ps and after +150 ps up to 154.
COMPARISON_SKEWS = tuple(skew * 1e-12 for skew in (-120, -40, -3, 3, 40, 150))

RESET_AT        = 4.2e-9            # settling run: rst_n release, just after a falling ref edge
SETTLING_LIMIT  = 700e-9            # settling run: end time if held never rises

START_EDGES     = 1                 # transistor run: ref edges before run rises
STEP_AFTER      = 4                 # cycles after run to the first reference step
STEP_SPACING    = 12                # cycles between the two steps
STEP_SIZE       = 150e-12           # reference phase step (s), positive is an earlier edge
AFTER_SECOND    = 12                # cycles judged after the second step

OUTPUT_LINES    = 42
OBSERVED        = {"lock": 42, "lol": 43, "code0": 44, "code1": 45, "code2": 46, "code3": 47, "code4": 48,
                   "track": 49, "held": 50}
LINE_EDGE       = 20e-12
REFERENCE_EDGE  = 50e-12
REFERENCE_START = 1.2e-9            # first rising edge of the reference source
REFERENCE_CAP   = "40f"             # source capacitance on ref_in

# ---------------------------------------------------------------- progress
# signoff collects both streams of a command bench in command.log, and a
# print to a redirected stdout waits in a buffer, so progress goes to stderr.
STATE = {"stage": "start", "since": clock.time()}
CPU_PARTS = {}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def child_seconds():
    """CPU time of the ngspice runs still going, read from /proc."""
    total = 0.0
    ticks = os.sysconf("SC_CLK_TCK")
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[1]) == os.getpid():
            total += (int(fields[11]) + int(fields[12])) / ticks
    return total


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def heartbeat(stop):
    while not stop.wait(30):
        minutes = (cpu_seconds() + child_seconds()) / 60
        say(f"{STATE['stage']}, {clock.time() - STATE['since']:.0f} s in this part, {minutes:.1f} CPU minutes in all")


def stage(name):
    now = cpu_seconds()
    previous = STATE["stage"]
    if previous != "start":
        CPU_PARTS[previous] = now - STATE["cpu"]
        say(f"{previous} done in {CPU_PARTS[previous] / 60:.2f} CPU minutes")
    STATE.update(stage=name, since=clock.time(), cpu=now)
    if name != "end":
        say(f"{name} started")


# ---------------------------------------------------------------- top level text
def top_level():
    """Body lines of the neetick subcircuit, continuation lines joined."""
    text = (ngspice.ROOT / "circuits/neetick.sp").read_text()
    found = re.search(r"^\.subckt\s+neetick\b(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not found:
        raise ngspice.SimulationError("circuits/neetick.sp holds no neetick subcircuit")
    joined = re.sub(r"\n\+", " ", found.group(1))
    lines = [line for line in joined.split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return lines[0].split(), lines[1:]


def instance(lines, name):
    chosen = [line for line in lines if line.split()[0].lower() == name]
    if len(chosen) != 1:
        raise ngspice.SimulationError(f"circuits/neetick.sp has {len(chosen)} instances named {name}")
    return chosen[0]


def grounded(lines):
    """Lines of the top level placed in a deck's own top level, vss on ground."""
    return [re.sub(r"(?<=\s)vss(?=\s|$)", "0", line) for line in lines]


def replaced(line, old, new):
    """The instance line with node old renamed new."""
    words = line.split()
    if old not in words[1:-1]:
        raise ngspice.SimulationError(f"{words[0]} has no node {old}")
    return " ".join([words[0]] + [new if word == old else word for word in words[1:-1]] + [words[-1]])


# ---------------------------------------------------------------- reference source
# Every run drives ref_in through 50 ohms from a tanh source, with a source
# capacitance on ref_in. With an ideal PWL source and only the buffer's gate
# on ref_in, the time step collapsed on ref_in at ff_0p735v_m40c.
def reference_periodic():
    """The 400 MHz reference as one smooth periodic source, rising first at REFERENCE_START."""
    gain = 2 * math.atanh(0.8) * PERIOD / (2 * math.pi * 0.8 * REFERENCE_EDGE)
    centre = REFERENCE_START + REFERENCE_EDGE / 2
    return [f"bref ref_source 0 v={{vdd}}*0.5*(1+tanh({gain:.6f}*sin({2 * math.pi / PERIOD:.8e}*(time-{centre:.6e}))))",
            "rref ref_source ref_in {50*res_scale}",
            f"cref ref_in 0 {{{REFERENCE_CAP}*cap_scale}}"]


def reference_stepped(edges):
    """The reference with a rising edge at each of edges, high for half a period."""
    return [ngspice.smooth_pulses("bref", "ref_source", edges, PERIOD / 2, False, REFERENCE_EDGE),
            "rref ref_source ref_in {50*res_scale}",
            f"cref ref_in 0 {{{REFERENCE_CAP}*cap_scale}}"]


# ---------------------------------------------------------------- fits
UP_ON  = {"up": 1, "upb": 0, "dn": 0, "dnb": 1}
REST    = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
DN_ON   = {"up": 0, "upb": 1, "dn": 1, "dnb": 0}


RING_ONLY = ("xreg", "xdco", "xdivider", "xout", "cwire_ph0", "cwire_vdco", "cwire_vref", "clocal_clk_out")
REGULATOR = ("xreg", "cwire_vdco")
CHARGED   = ("up", "upb", "dn", "dnb", "fn8", "fpb8", "b4")


def fit_deck(where, points, legs, ring_only):
    """Transistor DCO with its loop load on ph0 stepping through points.

    legs holds one dict of up, upb, dn and dnb levels per point. The ring,
    divider, out_buffer and the fb and fbb loads are those of circuits/neetick.sp,
    and the PFD's outputs are parked so that the bench drives the legs.
    """
    process = where.get("process") or "ss"
    start = FIT_RUN_AT + dco.settle_lead(where.get("temp"))
    holds = dco.schedule(process, points, 0.5, 4.2, start, band_settle=FIT_BAND_SETTLE)
    stop = holds[-1][2]
    _, body = top_level()
    keep = [line for line in body if not line.split()[0].lower().startswith("xline")]
    if ring_only:
        keep = [line for line in keep if line.split()[0].lower() in RING_ONLY]
    else:
        pfd = instance(keep, "xpfd")
        parked = pfd
        for node in ("up", "upb", "dn", "dnb"):
            parked = replaced(parked, node, f"parked_{node}")
        keep = [parked if line == pfd else line for line in keep]

    lines = ["* loop fit", *ngspice.preamble(where),
             f'.include "{ngspice.ROOT / "circuits/dco.sp"}"', "", *grounded(keep), "",
             "vsupply vdd 0 {vdd}", *supply.vref_lines(), *reference_periodic(), ""]

    # Every line is a tanh source with a 0 V sense source behind it, which reads its charge. With PWL
    # corners at the band change the band run's step collapsed on a bank plate at tt_0p70v_25c.
    levels = [dco.levels(band, code) | legs[index] for index, (band, code) in enumerate(points)]
    changes = [0.0] + [begin - dco.EDGE for begin, _, _ in holds[1:]]
    rising = ([0.0, FIT_RUN_AT], [0, 1])
    sources = {name: (changes, [entry[name] for entry in levels])
               for name in dco.FINE_LINES + dco.BAND_LINES + ["up", "upb", "dn", "dnb"]}
    sources |= {"run": rising, "div_rst_n": rising, "pfd_en": ([0.0], [0]),
                "s0": ([0.0], [DIVIDE_SELECT & 1]), "s1": ([0.0], [DIVIDE_SELECT >> 1 & 1])}
    for name, (times, values) in sources.items():
        lines += [ngspice.smooth_source(f"b{name}", f"{name}_b", times, values, dco.EDGE),
                  f"v{name} {name}_b {name}_s 0", f"r{name} {name}_s {name} {dco.SOURCE_OHMS}"]

    lines += ["", "cphy clk_out 0 {20f*cap_scale}",
              f".nodeset v(vdco)={supply.VREF_V} v(ph0)={supply.VREF_V} v(xdco.ph1)=0 v(xdco.ph2)={supply.VREF_V}",
              OPTIONS, "",
              ".control", "set num_threads=1",
              f"tran {SETTLING_STEP / 5:.3e} {stop:.6e} 0 {SETTLING_STEP:.3e}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata fit.txt v(ph0) v(fb) v(fbb) v(vdco) " + " ".join(f"v{name}#branch" for name in CHARGED),
              "let reached = time[length(time)-1]", "print reached", ".endc", ".end"]
    return "\n".join(lines) + "\n", holds, stop


def holds_settled(time, signal, holds, vdd):
    """Largest deviation (V) of vdco within any hold's measuring part; SupplyError where one exceeds the tolerance."""
    edges = waves.crossings(time, signal["v(ph0)"], vdd / 2, "rise")
    return max(supply.settled(time, signal["v(vdco)"], edges, measure_from, end)[1] for _, measure_from, end in holds)


def period_fit(where, folder):
    """Fitted period law, leg gains and divider pin timing at the corner.

    The first transient measures code 16 over the coarse bands, the band
    nearest the target is taken, and the second measures two codes there,
    code 16 with the UP leg on and with the DN leg off, and the divider's pins.
    """
    vdd = where["vdd"]
    points = [(band, LEG_CODE) for band in COARSE_BANDS]
    text, holds, stop = fit_deck(where, points, [REST] * len(points), True)
    ngspice.run(text, folder, "fit_bands", end_time=stop, minutes=10)
    time, signal = waves.read_wrdata(folder / "fit.txt", ["v(ph0)", "v(vdco)", "vb4#branch"])
    moved = holds_settled(time, signal, holds, vdd)
    coarse = np.array(dco.frequencies(time, signal["v(ph0)"], holds, vdd / 2))
    bank_load = lock.line_charge(time, signal["vb4#branch"], holds[1][0] - 50e-12, holds[1][0] + 450e-12) / vdd
    say("coarse map " + " ".join(f"band {band} {value / 1e9:.4f} GHz" for band, value in zip(COARSE_BANDS, coarse)))
    band = int(round(np.interp(1 / TARGET_HZ, 1 / coarse, COARSE_BANDS)))

    for _ in range(3):
        points = [(band, FIT_CODES[0]), (band, FIT_CODES[1]), (band, LEG_CODE), (band, LEG_CODE)]
        text, holds, stop = fit_deck(where, points, [REST, REST, UP_ON, DN_ON], False)
        ngspice.run(text, folder, f"fit_band{band}", end_time=stop, minutes=10)
        names = ["v(ph0)", "v(fb)", "v(fbb)", "v(vdco)", *(f"v{name}#branch" for name in CHARGED)]
        time, signal = waves.read_wrdata(folder / "fit.txt", names)
        moved = max(moved, holds_settled(time, signal, holds, vdd))
        low, high, up, down = dco.frequencies(time, signal["v(ph0)"], holds, vdd / 2)
        step = (1 / high - 1 / low) / (FIT_CODES[1] - FIT_CODES[0])
        zero = 1 / low - FIT_CODES[0] * step
        code = (1 / TARGET_HZ - zero) / step
        if 4 <= code <= 27:
            break
        band = min(31, max(0, band + (1 if code < 4 else -1)))
    else:
        raise ngspice.SimulationError(f"no band reaches {TARGET_HZ / 1e9:g} GHz between codes 4 and 27")

    middle = 1 / (zero + LEG_CODE * step)
    anchor = np.interp(band, COARSE_BANDS, 1 / coarse)
    pins = lock.divider_pins(time, signal["v(ph0)"], signal["v(fb)"], signal["v(fbb)"], vdd, holds[0][1])

    # line loads from the charge each line draws at its step
    loads = {"b4": bank_load}
    for name, hold in (("up", 2), ("upb", 2), ("dn", 3), ("dnb", 3), ("fn8", 1), ("fpb8", 1)):
        begin = holds[hold][0]
        loads[name] = lock.line_charge(time, signal[f"v{name}#branch"], begin - 50e-12, begin + 250e-12) / vdd
    say(f"fits: vdco within {moved * 1e3:.3f} mV of its mean in every measured hold")
    return {"band": band, "code": code, "tzero": zero, "tstep": step,
            "ratios": [float(value) for value in (1 / coarse) / anchor],
            "kup": up / middle - 1, "kdn": 1 - down / middle, "pins": pins, "loads": loads,
            "vdco_moved_v": moved}


# ---------------------------------------------------------------- logic
def gain_register(last_shift):
    """GAIN with the default first gear and thresholds, and the given last gear."""
    balanced, one_sided = 8, 28
    return FIRST_SHIFT | last_shift << 4 | (balanced & 0xF) << 8 | ((one_sided - 16) & 0xF) << 12


def compile_logic(folder, band, code):
    """Build the cosim wrapper with PRESET at band and code; returns the code it holds."""
    counts = int(round(code * (1 << FRACTION_BITS)))
    integer, fraction = counts >> FRACTION_BITS, counts & ((1 << FRACTION_BITS) - 1)
    sources = sorted(str(path) for path in (ngspice.ROOT / "rtl").glob("*.sv"))
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "loop_logic.vvp"), "-s", "loop_logic",
               f"-Ploop_logic.PRESET_BAND={band}", f"-Ploop_logic.PRESET_INTEGER={integer}",
               f"-Ploop_logic.PRESET_FRACTION={fraction}", "-Ploop_logic.START_TRACK=1",
               f"-Ploop_logic.GAIN={gain_register(TRACK_SHIFT)}", f"-Ploop_logic.DIV_SEL={DIVIDE_SELECT}",
               str(ngspice.ROOT / "benches/cosim/loop_logic.sv"), *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return integer + fraction / (1 << FRACTION_BITS)


# ---------------------------------------------------------------- settling run
MODEL_PORTS = (["run"] + [f"fn{i}" for i in range(16)] + [f"fpb{i}" for i in range(16)]
               + ["up", "upb", "dn", "dnb"] + [f"b{i}" for i in range(5)] + ["s0", "s1", "div_rst_n", "fb", "fbb"])


def settling_deck(where, fit):
    """Transistor reference buffer, PFD, flop and line drivers around the phase model."""
    vdd = where["vdd"]
    _, body = top_level()
    dropped = ("xdco", "xdivider", "xout", "cwire_ph0", *REGULATOR)
    keep = [line for line in body if line.split()[0].lower() not in dropped]
    pins = fit["pins"]
    ratios = dict(zip(("ratio0", "ratio16", "ratio31"), fit["ratios"]))
    # The model's ramp runs the whole swing, so it is 1/0.6 of the 20 to 80 % time.
    parameters = {"tzero": fit["tzero"], "tstep": fit["tstep"], "ratio0": ratios["ratio0"],
                  "ratio8": float(np.interp(8, COARSE_BANDS, fit["ratios"])), "ratio16": ratios["ratio16"],
                  "ratio24": float(np.interp(24, COARSE_BANDS, fit["ratios"])), "ratio31": ratios["ratio31"],
                  "kup": fit["kup"], "kdn": fit["kdn"], "dfb": pins["fb_delay"], "dfbb": pins["fbb_delay"],
                  "risefb": pins["fb_rise"] / 0.6, "fallfb": pins["fb_fall"] / 0.6,
                  "risefbb": pins["fbb_rise"] / 0.6, "fallfbb": pins["fbb_fall"] / 0.6, "fnominal": TARGET_HZ}
    loads = fit["loads"]
    line_loads = {name: loads["fn8"] for name in [f"fn{i}" for i in range(16)] + ["run", "div_rst_n", "s0", "s1"]}
    line_loads |= {f"fpb{i}": loads["fpb8"] for i in range(16)}
    line_loads |= {f"b{i}": loads["b4"] for i in range(5)}
    line_loads |= {name: loads[name] for name in ("up", "upb", "dn", "dnb")}

    lines = ["* loop settling run", *ngspice.preamble(where),
             f'.include "{ngspice.ROOT / "circuits/behavioural/phase_model.sp"}"', ""]
    lines += [".subckt loop_settling " + " ".join(top_level()[0]), *keep,
              "* ring and divider inputs, loaded as the fit measured them",
              *(f"cload_{name} {name} vss {value:.4e}" for name, value in line_loads.items()),
              "xphase " + " ".join(MODEL_PORTS) + " vdd vss phase_model",
              "+ " + " ".join(f"{name}={value:.6e}" for name, value in parameters.items()),
              ".ends loop_settling", ""]
    lines += logic_lines(vdd, RESET_AT)
    lines += ["xtop ref_in clk_out ref fb early " + " ".join(f"l{bit}" for bit in range(OUTPUT_LINES))
              + " vref vdd 0 loop_settling",
              OPTIONS, ""]
    probes = ["v(ref)", "v(fb)", "v(xtop.fbb)", *(f"v(obs_{name})" for name in OBSERVED)]
    lines += [".control", "set num_threads=1",
              "save ref fb xtop.fbb " + " ".join(f"obs_{name}" for name in OBSERVED),
              f"stop when v(obs_held) > {vdd / 2:.4f}",
              f"tran {SETTLING_STEP / 5:.3g} {SETTLING_LIMIT:.6g} 0 {SETTLING_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata settling.txt " + " ".join(probes),
              "let reached = time[length(time)-1]", "print reached", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def logic_lines(vdd, reset_at):
    outputs = [f"o{bit}" for bit in range(56)]
    lines = ["vdd vdd 0 {vdd}", *supply.vref_lines(), *reference_periodic(),
             f"vrst rst_n 0 pwl(0 0 {reset_at:.4g} 0 {reset_at + 50e-12:.4g} {{vdd}})", "",
             f".model adc_in adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)",
             ".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
             '.model logic d_cosim(simulation="ivlng" delay=1p sim_args=["loop_logic.vvp"])',
             "aadc [ref fb early rst_n] [ref_d fb_d early_d rst_d] adc_in",
             "alogic [ref_d fb_d early_d rst_d] [" + " ".join(outputs) + "] logic",
             "adac [" + " ".join(outputs[:OUTPUT_LINES]) + "] [" + " ".join(f"l{bit}" for bit in range(OUTPUT_LINES)) + "] dac_out",
             "aobserve [" + " ".join(f"o{bit}" for bit in OBSERVED.values()) + "] ["
             + " ".join(f"obs_{name}" for name in OBSERVED) + "] dac_out", ""]
    lines += [f"cobs_{name} obs_{name} 0 1f" for name in OBSERVED]
    return lines + [""]


def settling_judge(folder, vdd, fit, preset_code, flop_offset):
    names = ["v(ref)", "v(fb)", "v(xtop.fbb)", *(f"v(obs_{name})" for name in OBSERVED)]
    time, signal = waves.read_wrdata(folder / "settling.txt", names)
    half = vdd / 2
    if signal["v(obs_held)"][-1] < half:
        raise ngspice.SimulationError(f"lock was not held for {HELD_CYCLES} cycles within {SETTLING_LIMIT:.3g} s")
    reference = waves.crossings(time, signal["v(ref)"], half, "rise")
    feedback = waves.crossings(time, signal["v(fb)"], half, "rise")
    started = reference[reference > feedback[0] - PERIOD / 2]
    at_edges = {name: np.interp(started, time, signal[f"v(obs_{name})"]) > half for name in OBSERVED}
    errors, held = lock.last_window(started, feedback, at_edges["lock"], JUDGED_CYCLES, WINDOW)
    codes = sum(at_edges[f"code{bit}"][-JUDGED_CYCLES:].astype(int) << bit for bit in range(5))
    trajectory = waves.phase_errors(started, feedback, WINDOW)
    pins = lock.pin_figures(time, signal["v(fb)"], signal["v(xtop.fbb)"], vdd, started[-JUDGED_CYCLES])
    figures = {
        "lock_error_ps": lock.lock_error(errors) * 1e12 if held else math.nan,
        "limit_cycle_ps": limit_cycle(errors) * 1e12 if held and np.all(np.isfinite(errors)) else math.nan,
        "static_error_ps": (lock.static_error(errors, flop_offset) * 1e12
                            if held and math.isfinite(flop_offset) else math.nan),
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "code_residual_pct": lock.code_residual(codes, fit["code"], preset_code),
        "settled_code": float(np.mean(codes)),
        "settling_cycles": float(started.size),
    }
    return figures, pins, started, trajectory, at_edges["lock"]


# ---------------------------------------------------------------- transistor run
def modulator_codes(code, cycles):
    """Fine code of each cycle from a first-order modulator holding code, residue starting at 0."""
    counts = int(round(code * (1 << FRACTION_BITS)))
    integer, fraction = counts >> FRACTION_BITS, counts & ((1 << FRACTION_BITS) - 1)
    residue, found = 0, []
    for _ in range(cycles):
        total = residue + fraction
        carry, residue = total >> FRACTION_BITS, total & ((1 << FRACTION_BITS) - 1)
        found.append(min(31, integer + carry))
    return found


def reference_edges():
    """Rising edge times of the reference source, with the two phase steps in them."""
    count = START_EDGES + STEP_AFTER + STEP_SPACING + AFTER_SECOND
    edges = REFERENCE_START + np.arange(count) * PERIOD
    first = START_EDGES + STEP_AFTER
    edges[first:first + STEP_SPACING] -= STEP_SIZE
    return edges, first, first + STEP_SPACING


def transistor_deck(where, band, code):
    """Every block on transistors, code lines replaying the logic, and the stepped reference."""
    edges, _, _ = reference_edges()
    stop = edges[-1] + 0.2 * PERIOD
    lines = ["* loop transistor run", *ngspice.preamble(where),
             f'.include "{ngspice.ROOT / "circuits/dco.sp"}"',
             f'.include "{ngspice.ROOT / "circuits/neetick.sp"}"', "",
             "vdd vdd 0 {vdd}", *supply.vref_lines(), *reference_stepped(edges), ""]

    # Lines change where the logic would drive them, just after each reference edge.
    changes = np.concatenate([[0.0], edges + 40e-12])
    running = [0] + [1 if index >= START_EDGES else 0 for index in range(edges.size)]
    codes = [16] + [0] * edges.size
    sequence = modulator_codes(code, edges.size)
    for index in range(edges.size):
        codes[index + 1] = sequence[index] if index >= START_EDGES else sequence[0]
    codes[0] = sequence[0]
    levels = {}
    for bit in range(16):
        levels[2 * bit] = [0 if value > 2 * bit else 1 for value in codes]
        levels[2 * bit + 1] = [1 if value > 2 * bit + 1 else 0 for value in codes]
    for bit in range(5):
        levels[32 + bit] = [0 if (band >> bit) & 1 else 1] * len(codes)
    for line in (37, 38, 39):
        levels[line] = [1 - value for value in running]
    levels[40] = [0 if DIVIDE_SELECT & 1 else 1] * len(codes)
    levels[41] = [0 if DIVIDE_SELECT & 2 else 1] * len(codes)
    for bit in range(OUTPUT_LINES):
        lines.append(ngspice.smooth_source(f"bl{bit}", f"l{bit}", changes, levels[bit], LINE_EDGE))

    lines += ["", "xtop ref_in clk_out ref fb early " + " ".join(f"l{bit}" for bit in range(OUTPUT_LINES))
              + " vref vdd 0 neetick",
              "cphy clk_out 0 {20f*cap_scale}",
              f".nodeset v(xtop.vdco)={supply.VREF_V} v(xtop.ph0)={supply.VREF_V} v(xtop.xdco.ph1)=0 "
              f"v(xtop.xdco.ph2)={supply.VREF_V}",
              OPTIONS, ""]
    probes = ["v(ref)", "v(fb)", "v(xtop.fbb)", "v(xtop.ph0)", "v(xtop.vdco)", "i(vdd)"]
    lines += [".control", "set num_threads=1",
              "save ref fb xtop.fbb xtop.ph0 xtop.vdco vdd#branch",
              f"tran {TRANSISTOR_STEP:.3g} {stop:.6g} 0 {TRANSISTOR_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata transistor.txt " + " ".join(probes),
              "let reached = time[length(time)-1]", "print reached", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, probes


def transistor_judge(folder, vdd, probes):
    time, signal = waves.read_wrdata(folder / "transistor.txt", probes)
    half = vdd / 2
    _, first, second = reference_edges()
    reference = waves.crossings(time, signal["v(ref)"], half, "rise")
    feedback = waves.crossings(time, signal["v(fb)"], half, "rise")
    ring = waves.crossings(time, signal["v(xtop.ph0)"], half, "rise")
    if reference.size < second + AFTER_SECOND:
        raise waves.WaveError(f"{reference.size} reference edges where {second + AFTER_SECOND} are needed")
    counts = lock.ring_counts(ring, feedback)
    if np.any(counts != RATIO):
        raise waves.WaveError(f"fb came after {sorted(set(counts.tolist()))} ring cycles, not every {RATIO}")

    # vdco must have settled before the first step, or the step's decay carries its drift
    loaded, moved = supply.settled(time, signal["v(xtop.vdco)"], ring, reference[first - SETTLE_CYCLES],
                                   reference[first])

    errors = waves.phase_errors(reference[START_EDGES + 1:], feedback, WINDOW)
    base = START_EDGES + 1
    up_step = errors[first - base:second - base]
    down_step = errors[second - base:second - base + AFTER_SECOND]
    lock.check_correction(up_step, +STEP_SIZE)
    lock.check_correction(down_step, -STEP_SIZE)

    start, stop = reference[START_EDGES + 1], reference[-1]
    inside = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(signal["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    pins = lock.pin_figures(time, signal["v(fb)"], signal["v(xtop.fbb)"], vdd, start)
    before = (errors[first - base - 1], errors[second - base - 1])
    figures = {"power_mw": power * 1e3, "vdco_v": loaded, "vdco_moved_mv": moved * 1e3}
    return figures, pins, reference[base:], errors, (up_step, down_step), before


# ---------------------------------------------------------------- comparison
def centre_slope(skews, shifts):
    """Slope of the shift between the two skews either side of zero."""
    below = int(np.nonzero(np.asarray(skews) < 0)[0][-1])
    return (shifts[below + 1] - shifts[below]) / (skews[below + 1] - skews[below])


def comparison_parameters(where, folder, fit):
    """Loop model of the transistor run: the bench's own DCO fit and a transfer run at its band and code.

    In the running loop every PFD pulse starts one divider delay after the
    ph0 edge that made fb, so the transfer is measured at that arrival phase
    alone. It takes the transistor run's method, options and step, and a
    collapse of its time step fails the bench rather than falling back.
    """
    skews, curve, kp_up, kp_down, measured = blocks.transfer_at(where, folder, fit["band"], int(round(fit["code"])),
                                                                fit["pins"]["fb_delay"], COMPARISON_SKEWS,
                                                                method=METHOD, max_step=TRANSISTOR_STEP,
                                                                options=SOLVER)
    landed = " ".join(f"{value:.3f}" for value in np.ravel(measured.arrival))
    say(f"comparison: arrival phase {measured.arrival_phase:.3f} of a period, events landed at {landed}, "
        f"slope about zero {-centre_slope(skews, curve):.4f}")
    periods = tuple((fit["band"], code, fit["tzero"] + code * fit["tstep"]) for code in FIT_CODES)
    say(f"comparison: UP reaches the legs {measured.up_delay_s * 1e12:.2f} ps after ref")
    return model.Parameters(where["name"], reference_hz=REFERENCE_HZ, period_points=periods,
                            transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve),
                            divider_delay_s=fit["pins"]["fb_delay"], leg_delay_s=measured.up_delay_s,
                            kp_up=kp_up, kp_down=kp_down)


def code_kicks(step_s, settled_code):
    """fb move of each cycle's replayed fine code beyond their mean, for each step's model cycles.

    The model's cycle n runs from edge first + n - 2 to first + n - 1, and
    the code driven after edge m is the modulator's code m.
    """
    edges, first, second = reference_edges()
    codes = np.array(modulator_codes(settled_code, edges.size), dtype=float)
    kicks = []
    for start in (first, second):
        length = (second - first if start == first else AFTER_SECOND) + 1
        used = np.concatenate([[codes[start - 1]], codes[start - 1:start - 2 + length]])
        kicks.append(RATIO * step_s * (used - used[1:].mean()))
    return kicks


def comparison(parameters, steps, before, kicks=(None, None)):
    """Decay fits of both steps and the model's response to the same steps and code kicks.

    Returns (model_error_pct, fitted decays, model decays); the worst step sets the first.
    """
    worst, fitted, modelled = 0.0, [], []
    for trajectory, start, jump, kick in zip(steps, before, (+STEP_SIZE, -STEP_SIZE), kicks):
        decay, drift = agreement.fit_decay(trajectory)
        # The model starts from the error of the cycle before the step.
        response = model.step_response(parameters, {1: jump}, len(trajectory) + 1, drift, start_error_s=start,
                                       kicks_s=kick)
        response = np.asarray(response, dtype=float)[1:]
        worst = max(worst, agreement.model_error_pct(trajectory, response, jump))
        fitted.append(decay)
        modelled.append(agreement.fit_decay(response)[0])
        say(f"step {jump * 1e12:+.0f} ps: transistor {' '.join(f'{value * 1e12:.1f}' for value in trajectory)}")
        say(f"step {jump * 1e12:+.0f} ps: model      {' '.join(f'{value * 1e12:.1f}' for value in response)}")
        say(f"step {jump * 1e12:+.0f} ps: decay {decay:.4f} on transistors, {modelled[-1]:.4f} in the model")
    return worst, fitted, modelled


def keep_comparison(folder, parameters, steps, before, kicks):
    """Write what the comparison compares, so that a model change can be judged on the run's own files."""
    kept = {"corner": parameters.corner, "divider_delay_s": parameters.divider_delay_s,
            "leg_delay_s": parameters.leg_delay_s, "kicks_s": [[float(value) for value in kick] for kick in kicks],
            "period_points": [list(point) for point in parameters.period_points],
            "transfer_skews_s": list(parameters.transfer_skews_s), "transfer_shift_s": list(parameters.transfer_shift_s),
            "kp_up": parameters.kp_up, "kp_down": parameters.kp_down, "step_s": [STEP_SIZE, -STEP_SIZE],
            "before_s": [float(value) for value in before], "steps_s": [[float(value) for value in step] for step in steps]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparison.json").write_text(json.dumps(kept, indent=1) + "\n")


# ---------------------------------------------------------------- limit cycle
def limit_cycle(errors):
    """rms of the phase errors about their own mean, over the last JUDGED_CYCLES."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < JUDGED_CYCLES:
        raise waves.WaveError(f"the limit cycle needs {JUDGED_CYCLES} phase errors, not {errors.size}")
    errors = errors[-JUDGED_CYCLES:]
    if not np.all(np.isfinite(errors)):
        raise waves.WaveError("a judged phase error is missing")
    return float(np.std(errors))


def limit_cycle_error_pct(model_s, transistor_s):
    """Difference of the model's limit cycle from the settling run's, as a share of the latter."""
    for name, value in (("model", model_s), ("settling run", transistor_s)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0):
            raise waves.WaveError(f"the {name} limit cycle {value!r} is not a magnitude")
    if transistor_s <= 0:
        raise waves.WaveError("the settling run shows no limit cycle to compare with")
    return 100.0 * abs(model_s - transistor_s) / transistor_s


def model_limit_cycle(parameters, band, preset_code, cycles):
    """Limit cycle of the loop model started as the settling run starts, noiseless."""
    if int(cycles) != cycles or cycles < JUDGED_CYCLES:
        raise model.ModelError(f"{cycles!r} cycles are too few to judge {JUDGED_CYCLES}")
    errors = model.closed_loop(parameters, int(cycles), band, preset_code, ratio=RATIO,
                               shift=TRACK_SHIFT, first_shift=FIRST_SHIFT)
    return limit_cycle(errors)


# ---------------------------------------------------------------- main
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan", flush=True)


def main():
    where = ngspice.corner()
    folder = where["folder"]
    beat = threading.Event()
    threading.Thread(target=heartbeat, args=(beat,), daemon=True).start()
    figures, problems = {}, []

    stage("fits")
    fit = period_fit(where, folder / "fit")
    say(f"fit: band {fit['band']}, code {fit['code']:.3f} for {TARGET_HZ / 1e9:g} GHz, "
        f"kup {fit['kup']:.4f}, kdn {fit['kdn']:.4f}, fb delay {fit['pins']['fb_delay'] * 1e12:.2f} ps")

    # A failed search leaves static_error_ps without a figure, and the bench
    # still runs on so that the other figures of the corner are printed.
    stage("flop offset")
    try:
        offsets = bbpd.bisect_offsets(where, folder / "flop")
    except (ngspice.SimulationError, waves.WaveError, bbpd.OffsetError) as error:
        problems.append(f"flop offset: {error}")
        say(problems[-1])
        flop_offset = math.nan
    else:
        flop_offset = bbpd.three_sigma(offsets)
        say(f"flop: mean {np.mean(offsets) * 1e12:.2f} ps, |mean| + 3 sigma {flop_offset * 1e12:.2f} ps")

    stage("settling run")
    preset_code = compile_logic(folder / "settling", fit["band"], fit["code"] + PRESET_OFFSET)
    text, _ = settling_deck(where, fit)
    ngspice.run(text, folder / "settling", "settling", minutes=30)
    settled, settling_pins, _, _, _ = settling_judge(folder / "settling", where["vdd"], fit, preset_code, flop_offset)
    say("settling run: " + ", ".join(f"{name} {value:.4g}" for name, value in settled.items()))
    figures |= settled | {"flop_offset_ps": flop_offset * 1e12, "band": fit["band"], "target_code": fit["code"],
                          "preset_code": preset_code, "kup": fit["kup"], "kdn": fit["kdn"],
                          "fit_vdco_moved_mv": fit["vdco_moved_v"] * 1e3}

    stage("transistor run")
    text, stop, probes = transistor_deck(where, fit["band"], settled["settled_code"])
    ngspice.run(text, folder / "transistor", "transistor", end_time=stop, minutes=30)
    measured, pins, edges, errors, steps, before = transistor_judge(folder / "transistor", where["vdd"], probes)
    np.savetxt(folder / "transistor" / "steps.txt", np.column_stack([edges[:errors.size], errors]),
               header="ref_edge_s error_s")
    figures |= measured
    say(f"transistor run: vdco {measured['vdco_v']:.5f} V over the {SETTLE_CYCLES} cycles before the first step, "
        f"within {measured['vdco_moved_mv']:.3f} mV")
    for key in ("skew", "fb_rise", "fbb_fall"):
        figures[f"pin_{key}_ps"] = pins[key] * 1e12
        figures[f"pin_{key}_fit_ps"] = settling_pins[key] * 1e12
        if abs(pins[key] - settling_pins[key]) > SKEW_TOLERANCE:
            problems.append(f"{key} at the flop pins is {pins[key] * 1e12:.2f} ps on transistors "
                            f"and {settling_pins[key] * 1e12:.2f} ps in the settling run")

    stage("comparison")
    try:
        parameters = comparison_parameters(where, folder / "comparison", fit)
        kicks = code_kicks(fit["tstep"], settled["settled_code"])
        keep_comparison(folder / "comparison", parameters, steps, before, kicks)
        error_pct, fitted, modelled = comparison(parameters, steps, before, kicks)
    except (blocks.FitError, model.ModelError, agreement.AgreementError) as error:
        problems.append(f"comparison: {error}")
    else:
        figures |= {"model_error_pct": error_pct, "decay_fitted": max(fitted), "decay_model": max(modelled)}

    # The settling run's flop carries no mismatch, so the model takes that
    # flop's own offset from one search without mismatch, not the mean of
    # the samples above.
    stage("limit cycle")
    try:
        if "model_error_pct" not in figures:
            raise model.ModelError("the comparison gave no model")
        parameters.flop_offset_s = blocks.flop_offset(where, folder / "limit_cycle")
        modelled_s = model_limit_cycle(parameters, fit["band"], preset_code, settled["settling_cycles"])
        transistor_s = settled["limit_cycle_ps"] * 1e-12
        figures |= {"limit_cycle_model_ps": modelled_s * 1e12, "nominal_flop_offset_ps": parameters.flop_offset_s * 1e12,
                    "limit_cycle_error_pct": limit_cycle_error_pct(modelled_s, transistor_s)}
        say(f"limit cycle over the last {JUDGED_CYCLES} cycles: {transistor_s * 1e12:.3f} ps rms in the settling run, "
            f"{modelled_s * 1e12:.3f} ps in the model, flop offset {parameters.flop_offset_s * 1e12:.2f} ps")
    except (blocks.FitError, model.ModelError, waves.WaveError) as error:
        problems.append(f"limit cycle: {error}")

    stage("end")
    beat.set()
    for part, seconds in CPU_PARTS.items():
        figures[f"cpu_minutes_{part.replace(' ', '_')}"] = seconds / 60
    figures["cpu_minutes"] = cpu_seconds() / 60
    say("runs: lock_error_ps, static_error_ps, code_residual_pct from the settling run; "
        "power_mw, pin figures and model_error_pct from the transistor run; "
        "limit_cycle_model_ps from the model started as the settling run")
    report(figures)
    for problem in problems:
        say(problem)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    if os.environ.get("LOOP_STUDY") == "full":
        runpy.run_path(str(ngspice.ROOT / "benches/loop_full.py"), run_name="__main__")
        sys.exit(0)
    try:
        main()
    except (ngspice.SimulationError, waves.WaveError, bbpd.OffsetError, dco.DcoError, supply.SupplyError) as error:
        print(f"loop: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
