# ------------------------------------------------------------------------------
# bbpd.py  Bang-bang flop mismatch offset over seeded samples
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from neetick import ngspice, waves

SIGMA_VT = 0.010            # V, threshold mismatch of every device
SEEDS = tuple(range(1, 31))
PERIOD = 2.5e-9             # s, 400 MHz reference
STEP = 0.1e-12              # s, skew step per cycle
SPAN = 1.0e-12              # s, each sample sweeps the nominal offset +- SPAN, about 4 sigma
WIDE_SPAN = 3.0e-12         # s, second try for a sample that did not flip
COARSE_STEP = 0.5e-12       # s, first nominal sweep
COARSE_SPAN = 8.0e-12
EDGE = 15e-12               # s, source edge time
SCATTER = 0.1e-12           # s, allowed spread of the path difference
LEAD_IN = 2                 # cycles before each sweep
MAX_STEP = 2e-12            # s, step of the sweep deck; larger ones collapsed at its source edges
SOURCE_CAP = "5f"           # source capacitance on each driver input of the search
# The default chgtol of 1e-14 C exceeds the whole charge of a node of a few
# fF, so the truncation error never shortens a step. At ff_0p735v_m40c a
# full step across a switching driver then left Newton with no solution.
CHARGE_TOLERANCE = 1e-16    # C


class OffsetError(Exception):
    """A decision sequence or sample set that gives no offset."""


# ---------------------------------------------------------------- arithmetic
def locate_flip(skews, decisions):
    """Skew at which the decision flips, midway between the two cycles around it.

    skews (s, fb minus ref) must run strictly one way, up or down, and
    decisions hold 1 (early) or 0 (late) for each cycle. early belongs to the
    negative side, so a sequence that flips the other way, flips more than
    once or never flips is an error.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise OffsetError("skews and decisions need the same length, two cycles or more")
    if not np.all(np.isfinite(skews)):
        raise OffsetError("a skew is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("a decision is neither 0 nor 1")
    steps = np.diff(skews)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise OffsetError("the skews do not run one way")

    change = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if change.size == 0:
        raise OffsetError(f"the decision never flips between {skews[0]:.3g} s and {skews[-1]:.3g} s")
    if change.size > 1:
        raise OffsetError(f"the decision flips {change.size} times")
    index = change[0]
    rising = steps[0] > 0
    expected = (1, 0) if rising else (0, 1)
    if (decisions[index], decisions[index + 1]) != expected:
        raise OffsetError("the decision flips the wrong way: early is reported for a late fb")
    return 0.5 * (skews[index] + skews[index + 1])


def three_sigma(offsets):
    """|mean| + 3 sigma of the offsets, with the sample standard deviation.

    The mean is included. It holds the systematic offset of the schematic and
    the error of a 30-sample mean, and a single part sees both, so leaving it
    out would understate the worst part. The loop run at nominal already sees
    the systematic part, so the sum counts it twice, which is on the safe side.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise OffsetError("three_sigma needs two offsets or more")
    if not np.all(np.isfinite(offsets)):
        raise OffsetError("an offset is not finite")
    return abs(float(np.mean(offsets))) + 3.0 * float(np.std(offsets, ddof=1))


def sweep_skews(span=SPAN, step=STEP, both_ways=True):
    """Skew of every cycle, up from -span to +span and, with both_ways, back down."""
    count = int(round(span / step))
    up = np.arange(-count, count + 1) * step
    return np.concatenate([up, up[::-1]]) if both_ways else up


# ---------------------------------------------------------------- deck
def devices(netlist):
    """Names of the devices in the netlist's bbpd subcircuit."""
    text = Path(netlist).read_text()
    found = re.search(r"^\s*\.subckt\s+bbpd\b.*?^\s*\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise ngspice.SimulationError(f"{netlist}: no bbpd subcircuit")
    names = [line.split()[0].lower() for line in found.group(0).split("\n")
             if re.match(r"\s*[nN]\w*\s", line)]
    if not names:
        raise ngspice.SimulationError(f"{netlist}: bbpd has no devices")
    return names


def pwl(name, node, edges, rest_high, period=PERIOD):
    """A PWL source that falls (rest_high) or rises at each edge for half a cycle."""
    high, low = ("{vdd}", "0") if rest_high else ("0", "{vdd}")
    points = [f"0 {high}"]
    for edge in edges:
        back = edge + period / 2
        points.append(f"{edge:.6e} {high} {edge + EDGE:.6e} {low}")
        points.append(f"{back:.6e} {low} {back + EDGE:.6e} {high}")
    lines = [f"{name} {node} 0 pwl("] + ["+ " + "  ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return "\n".join(lines) + ")"


def deck(where, names, shifts, skews, wave):
    """One sweep of the bbpd with a threshold shift on every device."""
    start = 2 * PERIOD
    edges = start + np.arange(skews.size) * PERIOD
    end = edges[-1] + 1.5 * PERIOD
    alters = [f"alter @n.xbb.{name}[delvtrand] = {shift:.6e}" for name, shift in zip(names, shifts)]
    lines = ["bbpd offset sweep", *ngspice.preamble(where), "",
             "vdd   vdd   0 {vdd}",
             f"vref  refv  0 pulse({{vdd}} 0 {start:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             pwl("vfb", "fbv", edges + skews, True),
             pwl("vfbb", "fbbv", edges + skews, False),
             "rref  refv  refs {100*res_scale}",
             "rfb   fbv   fbs  {100*res_scale}",
             "rfbb  fbbv  fbbs {100*res_scale}",
             "xdref refs  ref  vdd 0 line_driver",
             "xdfb  fbs   fb   vdd 0 line_driver",
             "xdfbb fbbs  fbb  vdd 0 line_driver",
             "xbb   ref fb fbb early vdd 0 bbpd",
             "",
             "* next stage and matched pin loads",
             "xlate early late vdd 0 line_driver",
             "Cwe   early 0 {1f*wire_scale*cap_scale}",
             "Nckfn vdd fb  0   0   nmos_lvt l=20n nfin=8",
             "Nckfp 0   fb  vdd vdd pmos_lvt l=20n nfin=8",
             "Nckbn vdd fbb 0   0   nmos_lvt l=20n nfin=8",
             "Nckbp 0   fbb vdd vdd pmos_lvt l=20n nfin=8",
             "Ndrn  vdd ref 0   0   nmos_lvt l=20n nfin=3",
             "Ndrp  0   ref vdd vdd pmos_lvt l=20n nfin=3",
             "",
             ".control",
             "set num_threads=1",
             "option method=trap",
             *alters,
             f"let applied = @n.xbb.{names[0]}[delvtrand]",
             "print applied",
             f"tran 1p {end:.6e} 0 {MAX_STEP:.6e}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {wave} v(ref) v(fb) v(early)",
             "let reached = time[length(time) - 1]",
             "print reached",
             ".endc",
             ".end", ""]
    return "\n".join(lines), end


# ---------------------------------------------------------------- reading
def decisions_from(time, ref, fb, early, half, period=PERIOD):
    """Skew and decision of every ref cycle that has a following rising edge.

    early is read just before the next rising edge of ref, after the SR latch
    has had the whole cycle. A level near half supply there is an error.
    """
    rises = waves.crossings(time, ref, half, "rise")
    fb_rises = waves.crossings(time, fb, half, "rise")
    if rises.size < 2 or fb_rises.size == 0:
        raise waves.WaveError("fewer than two ref edges or no fb edge")
    skews, bits = [], []
    for rise, following in zip(rises[:-1], rises[1:]):
        nearest = fb_rises[np.argmin(np.abs(fb_rises - rise))]
        if abs(nearest - rise) > period / 4:
            raise waves.WaveError(f"no fb edge near the ref edge at {rise:.4g} s")
        read = following - 0.05 * period
        level = float(np.interp(read, time, early))
        if abs(level - half) < 0.5 * half:
            raise waves.WaveError(f"early is unresolved ({level:.3f} V) at {read:.4g} s")
        skews.append(nearest - rise)
        bits.append(1 if level > half else 0)
    return np.array(skews), np.array(bits)


def sweep(where, folder, name, names, shifts, skews):
    """Run one sweep and return the pin skew and decision of each cycle.

    LEAD_IN cycles, well to the early side, come first and are dropped,
    because the first decision after start-up can differ from a settled one.
    """
    wave = f"{name}.txt"
    skews = np.concatenate([np.full(LEAD_IN, skews[0] - 5e-12), skews])
    text, end = deck(where, names, shifts, skews, wave)
    log = ngspice.run(text, folder, name, end_time=end)
    applied = ngspice.values(log).get("applied")
    if applied is None or abs(applied - float(f"{shifts[0]:.6e}")) > 1e-12:
        raise ngspice.SimulationError(f"{name}: delvtrand was not applied ({applied})")
    time, signals = waves.read_wrdata(folder / wave, ["v(ref)", "v(fb)", "v(early)"])
    measured, bits = decisions_from(time, signals["v(ref)"], signals["v(fb)"], signals["v(early)"], where["vdd"] / 2)
    if measured.size != skews.size:
        raise waves.WaveError(f"{name}: {measured.size} decisions for {skews.size} cycles")
    (folder / wave).unlink()

    # The pin skew is the source skew plus a fixed path difference. Reading
    # it per cycle from the waves is noisier than a fine step.
    path = float(np.median(measured - skews))
    scatter = float(np.max(np.abs(measured - skews - path)))
    if scatter > SCATTER:
        raise waves.WaveError(f"{name}: pin skew departs from the sources by {scatter:.3g} s")
    return skews[LEAD_IN:] + path, bits[LEAD_IN:]


def offset_samples(where, folder, seeds=SEEDS):
    """Decision offset (s) of the bbpd for each seed, at the corner in where.

    Two nominal sweeps find the centre, the first from -COARSE_SPAN to
    +COARSE_SPAN and the second in steps of STEP around its flip. Then
    every device of the cell gets delvtrand from a normal draw of sigma
    SIGMA_VT seeded by the seed, and one transient sweeps the skew up across
    the centre. The sweep runs one way only, because the bbpd bench finds
    the same flip sweeping up and down. A sample that does not flip is swept
    once more over WIDE_SPAN. Any failed run raises.
    """
    folder = Path(folder)
    names = devices(where["netlist"])
    coarse = sweep_skews(COARSE_SPAN, COARSE_STEP, both_ways=False)
    pins, bits = sweep(where, folder, "bbpd_coarse", names, np.zeros(len(names)), coarse)
    centre = locate_flip(pins, bits)

    # source and pin skews differ by the path difference
    path = float(np.median(pins - coarse))
    fine = centre - path + sweep_skews(COARSE_STEP, STEP, both_ways=False)
    pins, bits = sweep(where, folder, "bbpd_nominal", names, np.zeros(len(names)), fine)
    centre = locate_flip(pins, bits)

    offsets = []
    for seed in seeds:
        shifts = np.random.default_rng(seed).normal(0.0, SIGMA_VT, len(names))
        for span in (SPAN, WIDE_SPAN):
            skews = centre - path + sweep_skews(span, STEP, both_ways=False)
            pins, bits = sweep(where, folder, f"bbpd_seed{seed}", names, shifts, skews)
            try:
                offsets.append(locate_flip(pins, bits))
            except OffsetError as error:
                if span == WIDE_SPAN or "never" not in str(error):
                    raise
                continue
            break
    return np.array(offsets)


# ---------------------------------------------------------------- bisection
SEARCH_SPAN   = 4.0e-12     # s, half the first sample's first interval
SAMPLE_SPAN   = 1.5e-12     # s, half the first interval of the other samples, about 5 sigma
SEARCH_POINTS = 4           # skews tried in each round of the first sample
SEARCH_ROUNDS = 3           # 0.13 ps at the end
SAMPLE_POINTS = 9           # skews tried by each other sample in one round, 0.3 ps apart
SEARCH_PERIOD = PERIOD      # 1.25 ns moved the flip by 0.25 ps
# With chgtol = 1e-16 C trap ran every search deck of the three corners at
# 5 ps, where gear at 5 ps stopped on refs at ff within 35 ps of the start.
# Its offsets agreed with gear's at 2 ps within one 0.3 ps interval a
# sample, at about half the CPU time.
SEARCH_METHOD = "trap"
SEARCH_STEP   = 5e-12       # s


def narrow(low, high, skews, decisions):
    """The interval (low, high) that holds the flip after one round of tries.

    skews rise strictly inside (low, high), and each decision is 1 (early) or
    0 (late). early belongs to the low side. A decision that disagrees with
    its neighbours near the flip widens the interval to cover every change,
    and decisions that are late on the low side and early on the high side
    are an error.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size == 0:
        raise OffsetError("skews and decisions need the same length, one try or more")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("a decision is neither 0 nor 1")
    if not (low < skews[0] and skews[-1] < high and np.all(np.diff(skews) > 0)):
        raise OffsetError("the skews do not rise inside the interval")
    late = np.nonzero(decisions == 0)[0]
    early = np.nonzero(decisions == 1)[0]
    if late.size and early.size and late.mean() < early.mean():
        raise OffsetError("the decisions flip the wrong way: early is reported for a late fb")
    bounds = np.concatenate([[low], skews, [high]])
    new_low = bounds[late[0]] if late.size else skews[-1]
    new_high = bounds[early[-1] + 2] if early.size else skews[0]
    return float(new_low), float(new_high)


def tries(low, high, count):
    """count skews that split (low, high) evenly."""
    return low + (high - low) * np.arange(1, count + 1) / (count + 1)


def parallel_deck(where, names, draws, skews, wave):
    """Every sample's flop with its own drivers and draws, one try per cycle."""
    samples, cycles = skews.shape
    period = SEARCH_PERIOD
    start = period / 2
    edges = start + np.arange(cycles) * period
    end = edges[-1] + 1.1 * period
    lines = ["bbpd offset bisection", *ngspice.preamble(where), "",
             "vdd   vdd   0 {vdd}",
             ngspice.smooth_pulses("bref", "refv", start + np.arange(cycles + 1) * period, period / 2, True, EDGE),
             "rref  refv  refs {100*res_scale}",
             f"cref  refs  0    {{{SOURCE_CAP}*cap_scale}}"]
    alters, probes = [], []
    for index in range(samples):
        tag = f"s{index}"
        lines += [ngspice.smooth_pulses(f"bfb{tag}", f"fbv{tag}", edges + skews[index], period / 2, True, EDGE),
                  ngspice.smooth_pulses(f"bfbb{tag}", f"fbbv{tag}", edges + skews[index], period / 2, False, EDGE),
                  f"rfb{tag}   fbv{tag}   fbs{tag}  {{100*res_scale}}",
                  f"rfbb{tag}  fbbv{tag}  fbbs{tag} {{100*res_scale}}",
                  f"cfb{tag}   fbs{tag}   0    {{{SOURCE_CAP}*cap_scale}}",
                  f"cfbb{tag}  fbbs{tag}  0    {{{SOURCE_CAP}*cap_scale}}",
                  f"xdref{tag} refs ref{tag} vdd 0 line_driver",
                  f"xdfb{tag}  fbs{tag} fb{tag} vdd 0 line_driver",
                  f"xdfbb{tag} fbbs{tag} fbb{tag} vdd 0 line_driver",
                  f"xbb{tag}   ref{tag} fb{tag} fbb{tag} early{tag} vdd 0 bbpd",
                  f"xlate{tag} early{tag} late{tag} vdd 0 line_driver",
                  f"Cwe{tag}   early{tag} 0 {{1f*wire_scale*cap_scale}}",
                  f"Nckfn{tag} vdd fb{tag}  0   0   nmos_lvt l=20n nfin=8",
                  f"Nckfp{tag} 0   fb{tag}  vdd vdd pmos_lvt l=20n nfin=8",
                  f"Nckbn{tag} vdd fbb{tag} 0   0   nmos_lvt l=20n nfin=8",
                  f"Nckbp{tag} 0   fbb{tag} vdd vdd pmos_lvt l=20n nfin=8",
                  f"Ndrn{tag}  vdd ref{tag} 0   0   nmos_lvt l=20n nfin=3",
                  f"Ndrp{tag}  0   ref{tag} vdd vdd pmos_lvt l=20n nfin=3"]
        alters += [f"alter @n.xbb{tag}.{name}[delvtrand] = {shift:.6e}" for name, shift in zip(names, draws[index])]
        probes += [f"v(ref{tag})", f"v(fb{tag})", f"v(early{tag})"]
    lines += ["", ".control", "set num_threads=1", f"option method={SEARCH_METHOD} chgtol={CHARGE_TOLERANCE:g}", *alters,
              f"tran 1p {end:.6e} 0 {SEARCH_STEP:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wave} " + " ".join(probes),
              "let reached = time[length(time) - 1]", "print reached", ".endc", ".end", ""]
    return "\n".join(lines), end, probes


def bisect_offsets(where, folder, seeds=SEEDS, sigma_vt=SIGMA_VT):
    """Decision offset (s, fb minus ref at the pins) of the flop for each seed.

    Each round is one short transient of the sample. It opens with one cycle
    well to the early side and then tries evenly spaced skews inside the
    sample's interval, which shrinks to the tries around its flip. The first
    sample searches SEARCH_SPAN about zero in SEARCH_ROUNDS rounds and also
    gives the path difference between source and pin skews that places the
    others' tries. The others try SAMPLE_POINTS skews within SAMPLE_SPAN of
    the first sample's flip, each judged at its own measured pin skews. A flip
    outside its first interval raises. Samples run one at a time, because in a
    shared transient every sample's edges would set the time step of all.
    sigma_vt of 0 gives the flop without mismatch.
    """
    folder = Path(folder)
    names = devices(where["netlist"])
    path, centre, offsets = None, 0.0, []
    for seed in seeds:
        draws = np.random.default_rng(seed).normal(0.0, sigma_vt, (1, len(names)))
        if path is None:
            span, rounds, points = SEARCH_SPAN, SEARCH_ROUNDS, SEARCH_POINTS
        else:
            span, rounds, points = SAMPLE_SPAN, 1, SAMPLE_POINTS
        first = (centre - span, centre + span)
        low, high = first
        for round_index in range(rounds):
            shift = path or 0.0
            sources = np.concatenate([[first[0] - span - shift], tries(low, high, points) - shift])[None, :]
            name = f"seed{seed}_round{round_index}"
            text, end, probes = parallel_deck(where, names, draws, sources, f"{name}.txt")
            ngspice.run(text, folder, name, end_time=end, minutes=10)
            time, signals = waves.read_wrdata(folder / f"{name}.txt", probes)
            (folder / f"{name}.txt").unlink()
            measured, bits = decisions_from(time, signals["v(refs0)"], signals["v(fbs0)"],
                                            signals["v(earlys0)"], where["vdd"] / 2, SEARCH_PERIOD)
            if measured.size != sources.shape[1]:
                raise waves.WaveError(f"{name}: {measured.size} decisions for {sources.shape[1]} cycles")
            # Each draw loads the flop's inputs differently, so every sample
            # reads its own path difference from its pins.
            own = float(np.median(measured - sources[0]))
            if path is None:
                # The first round placed its tries as source skews, so its
                # interval moves with the path difference.
                path = own
                first = (first[0] + path, first[1] + path)
                low, high = first
            low, high = narrow(low, high, sources[0, 1:] + own, bits[1:])
        if low == first[0] or high == first[1]:
            raise OffsetError(f"sample {seed} does not flip within {span:.3g} s of {centre:.3g} s")
        offsets.append(0.5 * (low + high))
        centre = offsets[0]
    return np.array(offsets)


# ---------------------------------------------------------------- crossing
# ss devices at the cold end and the high supply, where a late data edge
# once left the latch half split, with the ss corner's passives
CROSSING_MODELS  = "7nm_SS.pm"
CROSSING_TEMP    = -40
CROSSING_VDD     = 0.735
CROSSING_PASSIVE = 1.2
CROSSING_FIGURES = ("dead_zone_ps", "offset_ps", "resolution_05_ps", "resolution_01_ps", "power_uw")


def crossing_header(header):
    """The corner header that signoff wrote, moved to the crossing.

    The model card, temperature, supply and passive scales are replaced, and
    the options and wire_scale are kept. Each of the five lines must occur
    exactly once.
    """
    rules = ((r"7nm_(TT|SS|FF)\.pm", CROSSING_MODELS),
             (r"^\.temp\s+\S+\s*$", f".temp {CROSSING_TEMP}"),
             (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={CROSSING_VDD}"),
             (r"^\.param\s+res_scale\s*=\s*\S+\s*$", f".param res_scale={CROSSING_PASSIVE}"),
             (r"^\.param\s+cap_scale\s*=\s*\S+\s*$", f".param cap_scale={CROSSING_PASSIVE}"))
    for pattern, replacement in rules:
        header, count = re.subn(pattern, replacement, header, flags=re.M | re.I)
        if count != 1:
            raise ngspice.SimulationError(f"the corner header holds {count} lines matching {pattern}")
    return header


def crossing_deck(header, netlist, bench):
    """The bbpd bench deck with the crossing's header and the cells of netlist."""
    title, _, body = bench.partition("\n")
    if ".control" not in body:
        raise ngspice.SimulationError("the bbpd bench has no control section")
    return "\n".join([title, crossing_header(header), f'.include "{netlist}"', body])


def crossing_figures(log):
    """The figures of a finished bbpd bench run, read from its log."""
    found = ngspice.values(log)
    missing = [name for name in CROSSING_FIGURES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the bbpd bench printed no {', '.join(missing)}")
    figures = {name: found[name] for name in CROSSING_FIGURES}
    if figures["dead_zone_ps"] < 0 or figures["resolution_01_ps"] <= 0:
        raise ngspice.SimulationError("the bbpd bench printed a negative dead zone or resolution time")
    return figures
