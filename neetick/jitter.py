# ------------------------------------------------------------------------------
# jitter.py  Random jitter estimate from .noise and the ISF
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import control
import numpy as np

from neetick import dco, fit, model, ngspice, waves

BOLTZMANN         = 1.380649e-23
RING_NODES        = ("ph0", "ph1", "ph2")
KICKS             = 16
KICK_SPACING      = 4                  # DCO cycles from one kick to the next, plus 1/KICKS of a cycle
KICK_CHARGE_C     = 0.2e-15
KICK_WIDTH_S      = 1e-12              # half base of the triangular kick
LEAD_CYCLES       = 8
STEPS_PER_CYCLE   = 200
BIAS_SAMPLES      = 12
NOISE_FREQUENCIES = (1e3, 3.2e9, 2)    # start, stop, points a decade
CAPACITANCE_HZ    = 1e9
BAND_LOW_HZ       = 1e6
BAND_HIGH_HZ      = 200e6
FLICKER_FLOOR_HZ  = 1e3
OUTPUT_HZ         = fit.REFERENCE_HZ * fit.RATIO
POWER_CYCLES      = 4
STAGES            = {"ph0": "xstage0", "ph1": "xstage1", "ph2": "xstage2"}
SUM_TOLERANCE     = 1e-3               # devices against the node's own total
ONE_OVER_F_SPREAD = 0.05
ONE_OVER_F_TOP_HZ = 1e6                # K is read below this, where the node's transfer is flat
NEGLIGIBLE        = 1e-6               # of the node's total, below which a device's shape is not checked
BOUND_FACTOR      = 7.33               # Abidi's long-channel bound of an ideal CMOS ring


class JitterError(Exception):
    """A run, waveform or spectrum that the jitter estimate can't be taken from."""


# ---------------------------------------------------------------- decks
def flat_dco():
    """circuits/dco.sp without its subckt wrapper, so ph1 and ph2 are top-level nets."""
    text = (ngspice.ROOT / "circuits" / "dco.sp").read_text()
    lines, inside_header = [], False
    for line in text.split("\n"):
        if re.match(r"\s*\.subckt\b", line, re.I):
            inside_header = True
            continue
        if inside_header and line.startswith("+"):
            continue
        inside_header = False
        if re.match(r"\s*\.ends\b", line, re.I):
            continue
        lines.append(line)
    return "\n".join(lines)


def _static_lines(band, code, vdco_v):
    found = dco.levels(band, code)
    if not (isinstance(vdco_v, (int, float)) and math.isfinite(vdco_v) and 0.3 < vdco_v < 1.0):
        raise JitterError(f"vdco of {vdco_v!r} V is not a ring supply")
    lines = [f"vsupply vdco 0 {vdco_v:.6g}", "vground vss 0 0",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    lines += [f"v{name} {name} 0 {{{found[name]}*vdd}}" for name in dco.FINE_LINES + dco.BAND_LINES]
    return lines


def kick_times(first_rise_s, period_s, kicks=KICKS, spacing=KICK_SPACING):
    """Centres of the kicks, each 1/kicks of a cycle later in phase than the one before."""
    if not (kicks >= 2 and spacing >= 2 and period_s > 0):
        raise JitterError(f"{kicks} kicks every {spacing} cycles of {period_s!r} s can't map a cycle")
    step = spacing * period_s + period_s / kicks
    return [first_rise_s + 0.5 * period_s / kicks + k * step for k in range(kicks)]


def isf_deck(where, band, code, period_s, vdco_v):
    """Transient of the ring on vdco held at vdco_v with small charge kicks into ph0; returns (text, kick times, stop)."""
    start = 1e-9
    first = start + LEAD_CYCLES * period_s
    kicks = kick_times(first, period_s)
    stop = kicks[-1] + (KICK_SPACING + 1) * period_s
    peak = KICK_CHARGE_C / KICK_WIDTH_S
    pairs = ["0 0"]
    for centre in kicks:
        pairs.append(f"{centre - KICK_WIDTH_S:.6e} 0 {centre:.6e} {peak:.6e} {centre + KICK_WIDTH_S:.6e} 0")
    step = period_s / STEPS_PER_CYCLE
    lines = ["* dco impulse sensitivity", *ngspice.preamble(where), flat_dco(), "",
             *_static_lines(band, code, vdco_v),
             f"vrun run 0 pwl(0 0 {start - 300e-12:.4e} 0 {start - 300e-12 + dco.EDGE:.4e} {{vdd}})", "",
             "* ph0 load on its own supply, so vsupply carries the ring alone",
             "vload vdd_load 0 {vdd}", *separate_load(), "",
             "* charge kicks into ph0",
             "ikick 0 ph0 pwl(" + " ".join(pairs) + ")", "",
             f".nodeset v(ph0)={vdco_v:.6g} v(ph1)=0 v(ph2)={vdco_v:.6g}",
             ".options method=trap rshunt=1e9", "",
             f".tran {step / 5:.3e} {stop:.6e} 0 {step:.3e}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "run", "wrdata isf.dat v(ph0) v(ph1) v(ph2) i(vsupply)",
             "let reached = time[length(time) - 1]", "print reached", ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks, stop


def separate_load():
    """fit.PH0_LOAD with its supply on vdd_load."""
    return [re.sub(r"\bvdd\b", "vdd_load", line) for line in fit.PH0_LOAD]


def noise_deck(where, band, code, samples, devices, vdco_v):
    """.noise and a capacitance .ac with the ring nodes held at each sample's voltages, vdco held at vdco_v.

    samples holds (v(ph0), v(ph1), v(ph2)). The held nodes' sources carry
    the current noise, read as volts on a 1 ohm transresistance. Every
    device's own total and flicker density is written beside the node's.
    """
    start, stop, points = NOISE_FREQUENCIES
    lines = ["* dco current noise at points of the cycle", *ngspice.preamble(where), flat_dco(), "",
             *_static_lines(band, code, vdco_v), "vrun run 0 {vdd}", "vload vdd 0 {vdd}", *fit.PH0_LOAD, ""]
    first = samples[0]
    for index, node in enumerate(RING_NODES):
        source = "dc {:.6f} ac 1".format(first[index]) if index == 0 else f"dc {first[index]:.6f}"
        lines += [f"vhold{index} {node} 0 {source}", f"hsense{index} sense{index} 0 vhold{index} 1"]
    # Sparse is asked for by name, because KLU breaks .noise.
    lines += ["", ".options rshunt=1e9 sparse", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              "option numdgt=12"]
    columns = " ".join(f"onoise_{name} onoise_{name}_1overf" for name in devices)
    for number, voltages in enumerate(samples):
        for index in range(len(RING_NODES)):
            lines.append(f"alter vhold{index} dc = {voltages[index]:.6f}")
        # A summary every point makes ngspice keep each device's own densities. They
        # take about 0.5 GB a run, so every plot is dropped once written, and the
        # next run's spectra are noise1 again.
        for index in range(len(RING_NODES)):
            lines += [f"noise v(sense{index}) vhold0 dec {points} {start:.3e} {stop:.3e} 1", "setplot noise1",
                      f"wrdata noise_{number}_{index}.dat onoise_spectrum {columns}", "destroy all"]
        lines += [f"ac lin 1 {CAPACITANCE_HZ:.3e} {CAPACITANCE_HZ:.3e}",
                  f"let hold_capacitance_{number} = -imag(i(vhold0))/(2*pi*{CAPACITANCE_HZ:.3e})",
                  f"print hold_capacitance_{number}", "destroy all"]
    lines += ["let finished = 1", "print finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- noise sources
def _cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    cards = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def _transistor(card):
    words = card.split()
    polarity = [kind for kind in ("nmos", "pmos") if len(words) > 5 and words[5].lower().startswith(kind)]
    if len(polarity) != 1:
        raise JitterError(f"no nmos or pmos model on the device line {card[:60]!r}")
    return words[0].lower(), polarity[0]


def noise_devices(netlist_text, top_text):
    """{noise name: (instance, 'nmos' or 'pmos')} of every transistor in the top level and its subcircuits.

    ngspice names a device inside instance x the noise output n.x.device, in
    lower case, and a top-level device by its own name.
    """
    bodies, inside = {}, None
    for card in _cards(netlist_text):
        words = card.split()
        if words[0].lower() == ".subckt":
            inside = bodies.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside.append(card)

    found = {}
    for card in _cards(top_text):
        first = card[0].lower()
        if first == "n":
            name, polarity = _transistor(card)
            found[name] = ("", polarity)
        elif first == "x":
            words = [word for word in card.split() if "=" not in word]
            instance, cell = words[0].lower(), words[-1].lower()
            if cell not in bodies:
                raise JitterError(f"instance {instance}: no subcircuit {cell} in the netlist")
            for inner in bodies[cell]:
                if inner[0].lower() == "x":
                    raise JitterError(f"subcircuit {cell} holds an instance, which is not read")
                if inner[0].lower() == "n":
                    name, polarity = _transistor(inner)
                    found[f"n.{instance}.{name}"] = (instance, polarity)
    if not found:
        raise JitterError("no transistors in the noise deck")
    return found


def read_sources(path, devices):
    """(frequency, node total, {device: (total, flicker)}), densities in A^2/Hz, of one node's noise run.

    ngspice writes root densities, so they are squared here. The devices'
    totals must add up to the node's, so that none is left out.
    """
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such spectrum file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header[:2] != ["frequency", "onoise_spectrum"]:
        raise JitterError(f"{path}: the header does not begin with 'frequency onoise_spectrum'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise JitterError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(rows[-1]) != len(header):
            raise JitterError(f"{path}:{number}: {len(rows[-1])} values where the header has {len(header)}")
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)) or np.any(data < 0) or np.any(np.diff(data[:, 0]) <= 0) \
            or data[0, 0] <= 0:
        raise JitterError(f"{path}: fewer than three points, or a frequency or density that is not valid")
    column = {name: data[:, index] ** 2 for index, name in enumerate(header)}
    missing = [name for name in devices if f"onoise_{name}" not in column or f"onoise_{name}_1overf" not in column]
    if missing:
        raise JitterError(f"{path}: no density of {', '.join(missing[:3])}")

    sources = {name: (column[f"onoise_{name}"], column[f"onoise_{name}_1overf"]) for name in devices}
    node = column["onoise_spectrum"]
    summed = sum(total for total, _ in sources.values())
    if not np.all(node > 0) or np.any(np.abs(summed - node) > SUM_TOLERANCE * node):
        raise JitterError(f"{path}: the devices' densities do not add up to the node's")
    return data[:, 0], node, sources


def device_densities(frequency, total, flicker, floor=0.0):
    """(white A^2/Hz, flicker K in A^2) of one device from its total and its flicker density.

    K is read below ONE_OVER_F_TOP_HZ, where the flicker density must fall
    as 1/f unless it lies under floor there. A device that reaches the node
    only through capacitance (the ph0 load's later stages) rises with f
    instead, far below the floor. The white part is the median of the rest
    over frequency.
    """
    frequency, total, flicker = (np.asarray(values, dtype=float) for values in (frequency, total, flicker))
    if not (frequency.shape == total.shape == flicker.shape) or frequency.size < 3:
        raise JitterError("frequency, total and flicker need the same length, three points or more")
    if not np.all(np.isfinite(np.concatenate([frequency, total, flicker]))) or np.any(frequency <= 0) \
            or np.any(total < 0) or np.any(flicker < 0):
        raise JitterError("a frequency or density is negative or not finite")
    low = frequency <= ONE_OVER_F_TOP_HZ
    if np.count_nonzero(low) < 3:
        raise JitterError(f"fewer than three points up to {ONE_OVER_F_TOP_HZ:.3g} Hz")
    products = (flicker * frequency)[low]
    constant = float(np.median(products))
    if np.any(flicker[low] > floor) and np.any(np.abs(products - constant) > ONE_OVER_F_SPREAD * constant):
        raise JitterError("the flicker density does not fall as 1/f")
    rest = total - flicker
    if np.any(rest < -SUM_TOLERANCE * total):
        raise JitterError("a flicker density exceeds the device's total")
    return float(np.median(np.maximum(rest, 0.0))), constant


def capacitances(log, samples):
    """The held ph0 node's capacitance at every sample, from the noise deck's log."""
    found = ngspice.values(log)
    if found.get("finished") != 1:
        raise JitterError("the noise deck did not run to its end")
    values = []
    for number in range(samples):
        value = found.get(f"hold_capacitance_{number}")
        if value is None or not (math.isfinite(value) and value > 0):
            raise JitterError(f"no positive capacitance at sample {number}")
        values.append(value)
    return np.array(values)


# ---------------------------------------------------------------- measurements
def cycle_phases(time, wave, level, at):
    """Phase (0 to 1) of each time in at, counted from the last rise of wave through level."""
    rises = waves.crossings(time, wave, level, "rise")
    at = np.asarray(at, dtype=float)
    place = np.searchsorted(rises, at) - 1
    if rises.size < 3 or np.any(place < 0) or np.any(place + 1 >= rises.size):
        raise JitterError("a time lies outside the whole cycles of the wave")
    return (at - rises[place]) / (rises[place + 1] - rises[place])


def isf(rises, kicks, charge_c, settle_cycles=2):
    """Phases of the kicks and the phase shift per unit charge (rad/C) of each.

    rises are the kicked node's rising crossings and kicks the kick centres.
    A kick that moves the edges earlier advances the phase, which is
    positive. The free period is the median of the periods between
    settle_cycles after one kick and the next kick.
    """
    rises = np.asarray(rises, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or rises.size < 3 or not charge_c > 0:
        raise JitterError("the ISF needs two kicks or more, rising edges and a positive charge")
    if np.any(np.diff(kicks) <= 0) or np.any(np.diff(rises) <= 0):
        raise JitterError("kicks and rises must both come in order")
    before = np.searchsorted(rises, kicks - KICK_WIDTH_S) - 1
    if before[0] < 1 or rises[-1] < kicks[-1] + settle_cycles * np.median(np.diff(rises)):
        raise JitterError("a kick has no whole cycle before it or no settled cycles after it")
    ends = list(before[1:]) + [rises.size - 1]

    free = []
    for kick, end in zip(kicks, ends):
        settled = rises[(rises > kick) & (np.arange(rises.size) <= end)][settle_cycles:]
        free += list(np.diff(settled))
    if len(free) < 1:
        raise JitterError(f"no settled cycles between kicks {settle_cycles} cycles apart")
    period = float(np.median(free))

    phases, shifts = [], []
    for kick, first, end in zip(kicks, before, ends):
        moved = (rises[end] - rises[first]) - (end - first) * period
        phases.append((kick - rises[first]) / period)
        shifts.append(-2 * math.pi * moved / period / charge_c)
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases >= 1.0 + 1e-9):
        raise JitterError("a kick's phase is not within the cycle after its last rise")
    return np.mod(phases, 1.0), np.array(shifts), period


def periodic(phases, values, at):
    """Values at phases 0 to 1 interpolated in straight lines at the points at, wrapping at 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 or not np.all(np.isfinite(values)):
        raise JitterError("phases and values need the same length, two points or more, all finite")
    order = np.argsort(phases)
    return np.interp(np.mod(at, 1.0), phases[order], values[order], period=1.0)


def isf_figures(phases, sensitivity, qmax_c, points=1000):
    """(Gamma rms, Gamma dc) of the normalised ISF, Gamma = sensitivity x qmax."""
    if not (math.isfinite(qmax_c) and qmax_c > 0):
        raise JitterError(f"qmax {qmax_c!r} is not a positive charge")
    grid = (np.arange(points) + 0.5) / points
    gamma = periodic(phases, sensitivity, grid) * qmax_c
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def phase_noise(offsets_hz, white_terms, flicker_terms):
    """Single-sideband phase noise L(f), as a ratio, of a ring in the Hajimiri-Lee form.

    white_terms is the sum over independent sources of the mean over the
    cycle of h^2 S_white (h the phase shift per unit charge in rad/C), and
    flicker_terms the sum over sources of (mean of h sqrt(K))^2, so each
    source's flicker goes through its own effective ISF's dc value.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    if np.any(offsets <= 0) or white_terms < 0 or flicker_terms < 0:
        raise JitterError("offsets must be positive and the noise terms not negative")
    return (white_terms + flicker_terms / offsets) / (2 * (2 * math.pi * offsets) ** 2)


def source_terms(sample_phases, sensitivity_phases, sensitivity, whites, flickers):
    """(white terms, flicker terms) of each independent source on one node.

    whites and flickers hold one row a sample and one column a source. A
    source's flicker term is the square of its own cycle mean of h sqrt(K),
    so the pull-up and pull-down of a node add in power and never cancel.
    """
    h = periodic(sensitivity_phases, sensitivity, sample_phases)
    whites, flickers = np.asarray(whites, dtype=float), np.asarray(flickers, dtype=float)
    if whites.ndim != 2 or whites.shape != flickers.shape or whites.shape[0] != h.size:
        raise JitterError("one white and one flicker density are needed for every source at every sample")
    if not (np.all(np.isfinite(whites)) and np.all(np.isfinite(flickers))) or np.any(whites < 0) or np.any(flickers < 0):
        raise JitterError("a density is negative or not finite")
    white = np.mean(h[:, None] ** 2 * whites, axis=0)
    flicker = np.mean(h[:, None] * np.sqrt(flickers), axis=0) ** 2
    return white, flicker


def effective_gamma_dc(flicker_terms, flicker_mean, qmax_c):
    """Gamma dc of a group of sources: with the group's K summed and averaged over the cycle it gives
    the group's summed flicker terms."""
    if not (flicker_mean > 0 and flicker_terms >= 0 and qmax_c > 0):
        raise JitterError("a group needs flicker noise, terms that are not negative and a positive qmax")
    return float(qmax_c * math.sqrt(flicker_terms / flicker_mean))


def mean_power_w(time, current, start_s, stop_s, vdd):
    """Mean power drawn from a supply from start_s to stop_s; current is the source's, into its + end."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3 or not np.all(np.isfinite(current)):
        raise JitterError("time and current need the same length, three points or more, all finite")
    if not (time[0] <= start_s < stop_s <= time[-1]):
        raise JitterError(f"{start_s!r} to {stop_s!r} s is not inside the run")
    inside = (time > start_s) & (time < stop_s)
    grid = np.concatenate([[start_s], time[inside], [stop_s]])
    drawn = -np.interp(grid, time, current)
    power = vdd * np.trapezoid(drawn, grid) / (stop_s - start_s)
    if not power > 0:
        raise JitterError(f"the supply delivers {power!r} W, which is not a positive power")
    return float(power)


def figure_of_merit_db(phase_noise_dbc, offset_hz, carrier_hz, power_w):
    """FoM = -L(offset) + 20 log10(f0 / offset) - 10 log10(P / 1 mW)."""
    if not (offset_hz > 0 and carrier_hz > 0 and power_w > 0 and math.isfinite(phase_noise_dbc)):
        raise JitterError("the figure of merit needs a finite L and positive offset, carrier and power")
    return -phase_noise_dbc + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


def ring_bound_db(temperature_c):
    """Figure of merit of an ideal long-channel CMOS ring, L = 7.33 kT/P (f0/offset)^2."""
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise JitterError(f"{temperature_c!r} C is below absolute zero")
    return -10 * math.log10(BOUND_FACTOR * BOLTZMANN * kelvin / 1e-3)


def time_density(phase_noise_ratio, carrier_hz=OUTPUT_HZ):
    """Single-sided timing density (s^2/Hz) of an L(f) at the carrier."""
    return 2 * np.asarray(phase_noise_ratio, dtype=float) / (2 * math.pi * carrier_hz) ** 2


def integrated_rms(frequency, density, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms of a single-sided density integrated from low_hz to high_hz, straight lines in log f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequency and density need the same length, rising, two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise JitterError("a density is missing, negative or not finite")
    if frequency[0] > low_hz * (1 + 1e-9) or frequency[-1] < high_hz * (1 - 1e-9):
        raise JitterError(f"the density does not span {low_hz:.3g} to {high_hz:.3g} Hz")
    grid = np.geomspace(low_hz, high_hz, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(math.sqrt(np.trapezoid(values * grid, np.log(grid))))


def cycle_walk_s(white_ratio_at, offset_hz, frequency, flicker_density, cycle_s, carrier_hz=OUTPUT_HZ):
    """rms phase walk of the ring over one reference cycle, in s.

    The white part (1/f^2) adds up as a random walk, sigma^2 = c T with
    c = L(f) f^2 / f0^2. The flicker part's timing density is integrated
    through 4 sin^2(pi f T) from FLICKER_FLOOR_HZ to half the carrier.
    """
    if not (white_ratio_at >= 0 and offset_hz > 0 and cycle_s > 0):
        raise JitterError("the white phase noise, its offset and the cycle must be positive")
    walk = white_ratio_at * offset_hz ** 2 / carrier_hz ** 2 * cycle_s
    frequency = np.asarray(frequency, dtype=float)
    grid = np.geomspace(FLICKER_FLOOR_HZ, carrier_hz / 2, 4000)
    flicker = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(flicker_density, 1e-300))))
    walk += np.trapezoid(flicker * 4 * np.sin(math.pi * grid * cycle_s) ** 2 * grid, np.log(grid))
    return float(math.sqrt(walk))


# ---------------------------------------------------------------- loop
def transfer_magnitudes(parameters, sigma_e_s, frequency, ratio=fit.RATIO):
    """(|H|^2, |1 - H|^2) of the linearised loop at GAIN's reset last gear, at the frequencies."""
    system = model.jitter_transfer(parameters, sigma_e_s, ratio)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    response = control.frequency_response(system, omega)
    closed = np.asarray(response.complex).ravel()
    return np.abs(closed) ** 2, np.abs(1 - closed) ** 2


def error_sigma_s(parameters, walk_s, edge_s, quantization_error_s, ratio=fit.RATIO, rounds=40):
    """Rms phase error at the flop in TRACK, taken to its fixed point.

    The ring walks by walk_s a reference cycle, every fb edge carries
    edge_s of white noise, and quantization_error_s (the noiseless loop's own
    error) adds in power. The flop's gain depends on the answer, so the
    linearised loop is solved again until sigma_e settles.
    """
    for name, value in (("walk", walk_s), ("edge noise", edge_s), ("quantization error", quantization_error_s)):
        if not (math.isfinite(value) and value >= 0):
            raise JitterError(f"{name} {value!r} is not a non-negative number")
    reference_hz = parameters.reference_hz
    grid = np.linspace(0.0, reference_hz / 2, 20001)[1:]
    z = np.exp(-2j * np.pi * grid / reference_hz)
    sigma = max(quantization_error_s, walk_s, edge_s, 0.1e-12)
    for _ in range(rounds):
        _, error = transfer_magnitudes(parameters, sigma, grid, ratio)
        walk = walk_s ** 2 * np.mean(error / np.abs(1 - z) ** 2)
        edge = edge_s ** 2 * np.mean(error)
        updated = math.sqrt(walk + edge + quantization_error_s ** 2)
        if abs(updated - sigma) < 1e-16:
            return updated
        sigma = updated
    return sigma


# ---------------------------------------------------------------- quantization
def periodogram(errors_s, sample_hz):
    """(bin frequencies, single-sided power in each bin) of a sampled sequence about its mean."""
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise JitterError("the sequence needs 64 finite samples or more")
    if not sample_hz > 0:
        raise JitterError(f"sample rate {sample_hz!r} is not positive")
    spectrum = np.fft.rfft(errors - errors.mean())
    frequency = np.fft.rfftfreq(errors.size, 1 / sample_hz)
    power = np.abs(spectrum) ** 2 / errors.size ** 2
    power[1:] *= 2
    if errors.size % 2 == 0:
        power[-1] /= 2
    return frequency, power


def band_rms(errors_s, sample_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms of a sampled sequence about its mean within low_hz to high_hz, from its periodogram."""
    frequency, power = periodogram(errors_s, sample_hz)
    inside = (frequency >= low_hz) & (frequency <= high_hz * (1 + 1e-9))
    return float(math.sqrt(power[inside].sum()))


def error_density(errors_s, sample_hz, frequency):
    """Single-sided density (s^2/Hz) of a sampled sequence at the rising frequencies given.

    Each bin's power is spread evenly over its width and summed between the
    geometric midpoints of the frequencies, so the density keeps the
    periodogram's power. Below one bin width there is no estimate, so the
    density is nan there.
    """
    bins, power = periodogram(errors_s, sample_hz)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("the frequencies must be positive and rising, two or more")
    width = bins[1]
    edges = np.concatenate([[0.0], bins + width / 2])
    cumulative = np.concatenate([[0.0], np.cumsum(power)])
    middles = np.sqrt(frequency[1:] * frequency[:-1])
    low = np.concatenate([[frequency[0] ** 2 / middles[0]], middles])
    high = np.concatenate([middles, [frequency[-1] ** 2 / middles[-1]]])
    density = (np.interp(high, edges, cumulative) - np.interp(low, edges, cumulative)) / (high - low)
    density[frequency < width] = math.nan
    return density


def worst(values):
    """(key, value) of the largest value; the first of equal ones."""
    if not values or not all(math.isfinite(v) for v in values.values()):
        raise JitterError("no finite values to choose from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


FRACTIONS    = tuple(round(0.05 * k, 2) for k in range(20))
QUANT_CYCLES = 8192
QUANT_SETTLE = 2048


@dataclass
class Quantization:
    """The noiseless loop over the fine fractions: worst in-band rms, worst full-band error."""
    fraction: float
    in_band_s: float
    error_fraction: float
    error_s: float
    errors_s: np.ndarray                 # settled errors at the worst in-band fraction


def quantization(parameters, ratio=fit.RATIO, fractions=FRACTIONS, cycles=QUANT_CYCLES):
    """Worst in-band jitter and worst full-band error of the noiseless loop over fine fractions.

    The DCO period is scaled so that the lock code sits at the fraction
    over the lock point's integer code.
    """
    band, code = model.lock_point(parameters, ratio)
    target = 1.0 / parameters.reference_hz / ratio
    in_band, error, settled = {}, {}, {}
    for fraction in fractions:
        start = math.floor(code) + fraction
        scale = target / parameters.period_s(band, start)
        run = model.run_loop(parameters, cycles, band, start, ratio=ratio, period_steps={0: scale})
        settled[fraction] = run.errors[QUANT_SETTLE:]
        in_band[fraction] = band_rms(settled[fraction], parameters.reference_hz)
        error[fraction] = float(np.std(settled[fraction]))
    (fraction, in_band_s), (error_fraction, error_s) = worst(in_band), worst(error)
    return Quantization(fraction, in_band_s, error_fraction, error_s, settled[fraction])


# ---------------------------------------------------------------- edge noise
@dataclass
class EdgeBound:
    """White timing noise of one block's edge from kT/C at each switching node."""
    name: str
    nodes: int
    capacitance_f: float
    slew_v_per_s: float
    excess: float = 2.0

    def sigma_s(self, temperature_c):
        if not (self.nodes > 0 and self.capacitance_f > 0 and self.slew_v_per_s > 0 and self.excess > 0):
            raise JitterError(f"{self.name}: the bound needs positive nodes, capacitance, slew and excess")
        voltage = math.sqrt(self.excess * BOLTZMANN * (temperature_c + 273.15) / self.capacitance_f)
        return math.sqrt(self.nodes) * voltage / self.slew_v_per_s


# Every block edge is bounded at the slow corner's edges: a smallest switching
# node of 0.5 fF, an excess factor of 2 over kT/C, and the ref buffer's 21 ps
# 20-80% edge at ss (42 ps for the nodes inside the divider, PFD and flop).
EDGE_SLEW_REF = 0.6 * 0.665 / 21e-12
EDGE_SLEW_IN  = 0.6 * 0.665 / 42e-12
EDGE_BOUNDS = (EdgeBound("ref_buffer", 2, 0.5e-15, EDGE_SLEW_REF),
               EdgeBound("pfd",        6, 0.5e-15, EDGE_SLEW_IN),
               EdgeBound("divider",    6, 0.5e-15, EDGE_SLEW_IN),
               EdgeBound("bbpd",       4, 0.5e-15, EDGE_SLEW_IN))


# ---------------------------------------------------------------- estimate
@dataclass
class Noise:
    """What the loop sees of a corner's noise, all in s rms."""
    sigma_e_s: float
    walk_s: float
    edge_s: float

    def __post_init__(self):
        for name in ("sigma_e_s", "walk_s", "edge_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 20e-12:
                raise JitterError(f"{name} {value!r} is not a timing noise from 0 to 20 ps")
        if not self.sigma_e_s > 0:
            raise JitterError("sigma_e must be positive")


@dataclass
class Estimate:
    corner: str
    band: int
    code: int
    gamma_rms: float
    gamma_dc: float
    gamma_dc_groups: dict
    qmax_c: float
    ring_hz: float
    ring_power_w: float
    phase_noise_1mhz_dbc: float
    figure_of_merit_db: float
    bound_db: float
    walk_s: float
    edge_s: dict
    sigma_e_s: float
    quantization_s: float
    quantization_fraction: float
    quantization_error_s: float
    dco_s: float
    dco_white_s: float
    dco_flicker_s: float
    edges_out_s: float
    regulator_s: float
    supply_gain_pct_per_mv: float
    jitter_s: float

    def noise(self):
        return Noise(self.sigma_e_s, self.walk_s, math.sqrt(sum(v ** 2 for v in self.edge_s.values())))


def offsets():
    return np.geomspace(FLICKER_FLOOR_HZ, OUTPUT_HZ / 2, 600)


GROUPS = ("pull_up", "pull_down")


def group_of(node, instance, polarity):
    """pull_up or pull_down for a device of the stage that drives node, otherwise other."""
    if instance != STAGES[node]:
        return "other"
    return "pull_up" if polarity == "pmos" else "pull_down"


def ring_terms(rises, kicks, time, wave, vdco_v, band, code, where, folder):
    """ISF of ph0 and the noise of every device on every ring node, summed in power over the devices.

    Each device is an independent source on each node it reaches. The
    densities are taken at BIAS_SAMPLES points of the cycle before the kicks.
    Returns the white and flicker terms, the ISF figures, Gamma dc of each
    group and qmax.
    """
    phases, sensitivity, _ = isf(rises, kicks, KICK_CHARGE_C)
    clean = rises[rises < kicks[0] - KICK_WIDTH_S]
    if clean.size < 2:
        raise JitterError("no whole cycle before the first kick")
    at = clean[-2] + (np.arange(BIAS_SAMPLES) + 0.5) / BIAS_SAMPLES * (clean[-1] - clean[-2])
    samples = [tuple(float(np.interp(t, time, wave[node])) for node in RING_NODES) for t in at]
    netlist = Path(where["netlist"])
    if not netlist.is_file():
        raise JitterError(f"{netlist}: no such netlist")
    devices = noise_devices(netlist.read_text(), flat_dco() + "\n" + "\n".join(fit.PH0_LOAD))
    names = sorted(devices)
    log = ngspice.run(noise_deck(where, band, code, samples, names, vdco_v), folder, "noise")
    qmax = float(np.mean(capacitances(log, len(samples)))) * vdco_v

    # Per device, then summed in power
    white_terms, flicker_terms = 0.0, 0.0
    groups = {name: [0.0, 0.0] for name in GROUPS + ("other",)}
    for index, node in enumerate(RING_NODES):
        node_phases = cycle_phases(time, wave[node], vdco_v / 2, at)
        whites = np.zeros((len(samples), len(names)))
        flickers = np.zeros_like(whites)
        for number in range(len(samples)):
            path = Path(folder) / f"noise_{number}_{index}.dat"
            frequency, node_total, sources = read_sources(path, names)
            floor = NEGLIGIBLE * node_total[frequency <= ONE_OVER_F_TOP_HZ].min()
            for column, name in enumerate(names):
                whites[number, column], flickers[number, column] = device_densities(frequency, *sources[name], floor)
            path.unlink()
        white, flicker = source_terms(node_phases, phases, sensitivity, whites, flickers)
        white_terms += float(white.sum())
        flicker_terms += float(flicker.sum())
        for column, name in enumerate(names):
            group = groups[group_of(node, *devices[name])]
            group[0] += flicker[column]
            group[1] += flickers[:, column].mean()

    gamma_rms, gamma_dc = isf_figures(phases, sensitivity, qmax)
    gamma_groups = {name: effective_gamma_dc(*groups[name], qmax) for name in GROUPS}
    return white_terms, flicker_terms, gamma_rms, gamma_dc, gamma_groups, qmax


@dataclass
class Ring:
    """Free-running ring noise at the lock band and code: the Hajimiri-Lee terms, ISF figures and power."""
    band: int
    code: int
    white_terms: float
    flicker_terms: float
    gamma_rms: float
    gamma_dc: float
    gamma_dc_groups: dict
    qmax_c: float
    frequency_hz: float
    power_w: float


def ring_noise(where, parameters, folder, vdco_v, ratio=fit.RATIO):
    """ISF and .noise runs of the ring at the lock band and the whole code nearest the lock code.

    The ring's supply is held at vdco_v, the regulator's loaded level.
    """
    folder = Path(folder)
    band, real_code = model.lock_point(parameters, ratio)
    code = int(min(max(round(real_code), 0), model.FINE_CODES - 1))
    text, kicks, stop = isf_deck(where, band, code, parameters.period_s(band, code), vdco_v)
    ngspice.run(text, folder, "isf", end_time=stop)
    columns = [f"v({node})" for node in RING_NODES] + ["i(vsupply)"]
    time, wave = waves.read_wrdata(folder / "isf.dat", columns)
    (folder / "isf.dat").unlink()
    current = wave["i(vsupply)"]
    wave = {node: wave[f"v({node})"] for node in RING_NODES}
    rises = waves.crossings(time, wave["ph0"], vdco_v / 2, "rise")

    # Ring power over whole cycles before the kicks
    clean = rises[rises < kicks[0] - KICK_WIDTH_S]
    if clean.size < POWER_CYCLES + 1:
        raise JitterError(f"fewer than {POWER_CYCLES} whole cycles before the first kick")
    power = mean_power_w(time, current, clean[-1 - POWER_CYCLES], clean[-1], vdco_v)
    frequency = POWER_CYCLES / (clean[-1] - clean[-1 - POWER_CYCLES])

    white, flicker, gamma_rms, gamma_dc, groups, qmax = ring_terms(rises, np.array(kicks), time, wave, vdco_v, band,
                                                                   code, where, folder)
    return Ring(band, code, white, flicker, gamma_rms, gamma_dc, groups, qmax, frequency, power)


# ---------------------------------------------------------------- regulated supply noise
@dataclass
class SupplyNoise:
    """Noise density of vdco (V/sqrt(Hz)) at rising frequencies, and the ring's frequency gain against vdco."""
    frequency_hz: np.ndarray
    density_v: np.ndarray
    gain_pct_per_mv: float

    def __post_init__(self):
        self.frequency_hz = np.asarray(self.frequency_hz, dtype=float)
        self.density_v = np.asarray(self.density_v, dtype=float)
        if self.frequency_hz.ndim != 1 or self.frequency_hz.shape != self.density_v.shape or self.frequency_hz.size < 2:
            raise JitterError("the supply noise needs one density at each of two frequencies or more")
        if not (np.all(np.isfinite(self.frequency_hz)) and np.all(self.frequency_hz > 0)
                and np.all(np.diff(self.frequency_hz) > 0)):
            raise JitterError("the supply noise frequencies must be positive and rising")
        if not (np.all(np.isfinite(self.density_v)) and np.all(self.density_v >= 0)):
            raise JitterError("a supply noise density is negative or not finite")
        gain = self.gain_pct_per_mv
        if isinstance(gain, bool) or not isinstance(gain, (int, float, np.floating)) or not math.isfinite(gain):
            raise JitterError(f"ring gain {gain!r} %/mV is not a number")

    def timing_density(self, frequency):
        """Single-sided timing density (s^2/Hz) of the free ring's edges that vdco's noise gives.

        The ring's fractional frequency follows vdco, and the edge time is
        its integral, so the density falls as 1/f^2 under the noise's own shape.
        """
        frequency = np.asarray(frequency, dtype=float)
        if frequency[0] < self.frequency_hz[0] * (1 - 1e-9) or frequency[-1] > self.frequency_hz[-1] * (1 + 1e-9):
            raise JitterError(f"the supply noise spans {self.frequency_hz[0]:.3g} to {self.frequency_hz[-1]:.3g} Hz, "
                              f"not {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
        density = np.exp(np.interp(np.log(frequency), np.log(self.frequency_hz),
                                   np.log(np.maximum(self.density_v, 1e-30))))
        per_volt = self.gain_pct_per_mv / 100 * 1e3
        return (per_volt * density) ** 2 / (2 * math.pi * frequency) ** 2


def estimate(where, parameters, folder, vdco_v, supply_noise, ratio=fit.RATIO):
    """Random jitter of the loop at the corner in where; returns (Estimate, table by source)."""
    return shaped(where, parameters, ring_noise(where, parameters, folder, vdco_v, ratio), supply_noise, ratio)


def shaped(where, parameters, ring, supply_noise, ratio=fit.RATIO):
    """The ring's noise, vdco's noise, the edges' bounds and the quantization through the loop at its own sigma_e."""
    # Free-running ring
    grid = offsets()
    flicker_ratio = phase_noise(grid, 0.0, ring.flicker_terms)
    cycle_s = 1.0 / parameters.reference_hz
    white_1mhz = float(phase_noise([1e6], ring.white_terms, 0.0)[0])
    walk = cycle_walk_s(white_1mhz, 1e6, grid, time_density(flicker_ratio), cycle_s)
    at_1mhz = float(10 * np.log10(phase_noise([1e6], ring.white_terms, ring.flicker_terms)[0]))
    merit = figure_of_merit_db(at_1mhz, 1e6, ring.frequency_hz, ring.power_w)

    # Edges, quantization and sigma_e
    edges = {bound.name: bound.sigma_s(where["temp"]) for bound in EDGE_BOUNDS}
    edge_total = math.sqrt(sum(value ** 2 for value in edges.values()))
    quantized = quantization(parameters, ratio)
    sigma_e = error_sigma_s(parameters, walk, edge_total, quantized.error_s, ratio)

    # Shaped by the loop
    frequency = np.geomspace(FLICKER_FLOOR_HZ, parameters.reference_hz / 2, 500)
    closed, error = transfer_magnitudes(parameters, sigma_e, frequency, ratio)
    white = phase_noise(frequency, ring.white_terms, 0.0)
    flicker = phase_noise(frequency, 0.0, ring.flicker_terms)
    table = {"offset_hz": frequency, "dco_free_dbc": 10 * np.log10(white + flicker),
             "dco_white": time_density(white) * error, "dco_flicker": time_density(flicker) * error}
    for name, sigma in edges.items():
        table[name] = 2 * sigma ** 2 / parameters.reference_hz * closed
    table["quantization"] = error_density(quantized.errors_s, parameters.reference_hz, frequency)
    table["regulator"] = supply_noise.timing_density(frequency) * error
    dco_white = integrated_rms(frequency, table["dco_white"])
    dco_flicker = integrated_rms(frequency, table["dco_flicker"])
    edges_out = integrated_rms(frequency, sum(table[name] for name in edges))
    regulator = integrated_rms(frequency, table["regulator"])
    dco = math.sqrt(dco_white ** 2 + dco_flicker ** 2)
    total = math.sqrt(dco ** 2 + edges_out ** 2 + quantized.in_band_s ** 2 + regulator ** 2)
    result = Estimate(where["name"], ring.band, ring.code, ring.gamma_rms, ring.gamma_dc, ring.gamma_dc_groups,
                      ring.qmax_c, ring.frequency_hz, ring.power_w, at_1mhz, merit, ring_bound_db(where["temp"]),
                      walk, edges, sigma_e, quantized.in_band_s, quantized.fraction, quantized.error_s, dco,
                      dco_white, dco_flicker, edges_out, regulator, supply_noise.gain_pct_per_mv, total)
    return result, table


def write_table(table, path):
    """The phase noise by source as CSV: offset, free ring in dBc/Hz, then output timing densities."""
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.6e")


# ---------------------------------------------------------------- recorded estimates
# Typed in from the stderr of `make jitter CORNER=...` (signoff sim of
# studies/jitter.toml, schematic with the typed-in fits), one run a corner:
# (sigma_e, the ring's walk a reference cycle, the white noise of an fb edge).
_RECORDED = {
    # signoff sim studies/jitter.toml jitter --corner tt_0p70v_25c -j 1, commit b38ebe0
    "tt_0p70v_25c":   (2.5818e-12, 2.3045e-13, 1.7350e-12),
    # signoff sim signoff/neetick.toml model --corner ss_0p665v_125c -j 1, commit 9db2432; only the bandwidth
    # bench reads it, since the model bench estimates its own noise at this corner
    "ss_0p665v_125c": (2.6917e-12, 3.0511e-13, 2.0050e-12),
    # signoff sim studies/jitter.toml jitter --corner ff_0p735v_m40c -j 1, commit b38ebe0
    "ff_0p735v_m40c": (2.5163e-12, 1.7391e-13, 1.5343e-12),
}


def recorded(corner_name):
    """Noise of one corner's recorded estimate."""
    if corner_name not in _RECORDED:
        raise JitterError(f"no recorded jitter estimate for corner {corner_name!r}")
    return Noise(*_RECORDED[corner_name])
