# ------------------------------------------------------------------------------
# transfer.py  Phase transfer of the PFD driving the DCO
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from neetick import dco, ngspice, supply, waves


class TransferError(Exception):
    """A run or waveform that the phase transfer can't be taken from."""


# ---------------------------------------------------------------- result
@dataclass
class Transfer:
    """fb shift against PFD input skew, at several arrival phases of the DCO.

    Skew is fb minus ref at the PFD pins, so a positive skew fires UP. The
    shift is that of the DCO edges after the pulse against a pulse-free run,
    negative when they come earlier.
    """

    skews_s: np.ndarray
    phases: int
    shift_s: np.ndarray
    up_width_s: np.ndarray = field(default=None, repr=False)
    dn_width_s: np.ndarray = field(default=None, repr=False)
    arrival: np.ndarray = field(default=None, repr=False)
    period_s: float = float("nan")
    method: str = "trap"
    arrival_phase: float = float("nan")

    def __post_init__(self):
        self.skews_s = np.asarray(self.skews_s, dtype=float)
        self.shift_s = np.asarray(self.shift_s, dtype=float)
        if self.skews_s.ndim != 1 or self.skews_s.size < 2:
            raise TransferError("skews_s must hold two or more skews")
        if np.any(np.diff(self.skews_s) <= 0):
            raise TransferError("skews_s must rise strictly")
        if not isinstance(self.phases, (int, np.integer)) or self.phases < 1:
            raise TransferError(f"phases must be a positive integer, not {self.phases!r}")
        if self.shift_s.shape != (self.phases, self.skews_s.size):
            raise TransferError(f"shift_s is {self.shift_s.shape}, not ({self.phases}, {self.skews_s.size})")
        if not np.all(np.isfinite(self.skews_s)) or not np.all(np.isfinite(self.shift_s)):
            raise TransferError("a skew or shift is not finite")

    def _inside(self, value, what):
        value = waves.finite(value, what)
        low, high = self.skews_s[0], self.skews_s[-1]
        if value < low - 1e-18 or value > high + 1e-18:
            raise TransferError(f"{what} {value:.3g} s is outside the measured skews {low:.3g} to {high:.3g} s")
        return value

    def curve(self, phase, skew_s):
        """Shift at one phase, straight-line between measured skews."""
        return float(np.interp(skew_s, self.skews_s, self.shift_s[phase]))

    def gain(self, skew_s):
        """Largest -shift/skew over the phases at this skew (positive for a loop that corrects)."""
        skew_s = self._inside(skew_s, "skew")
        if abs(skew_s) < 1e-16:
            raise TransferError("the gain at zero skew is undefined")
        return max(-self.curve(phase, skew_s) / skew_s for phase in range(self.phases))

    def slope(self, error_s):
        """Largest |d shift / d skew| over the phases at this error.

        Between two measured skews this is the slope of the segment. At a
        measured skew inside the range it is the mean of the two segments
        that meet there.
        """
        error_s = self._inside(error_s, "error")
        skews = self.skews_s
        hit = np.nonzero(np.isclose(skews, error_s, rtol=0, atol=1e-16))[0]
        if hit.size and 0 < hit[0] < skews.size - 1:
            pairs = [(hit[0] - 1, hit[0]), (hit[0], hit[0] + 1)]
        else:
            index = int(np.clip(np.searchsorted(skews, error_s) - 1, 0, skews.size - 2))
            pairs = [(index, index + 1)]
        worst = 0.0
        for phase in range(self.phases):
            shift = self.shift_s[phase]
            slopes = [(shift[j] - shift[i]) / (skews[j] - skews[i]) for i, j in pairs]
            worst = max(worst, abs(float(np.mean(slopes))))
        return worst


# ---------------------------------------------------------------- event plan
SPACING        = 3          # DCO cycles from one event to the next
READ_CYCLES    = 2          # DCO cycles from the edge before an event to the one that reads it
EARLY_ARRIVAL  = 0.2        # periods before a ring edge that an event may come and still follow it
LEAD_CYCLES    = 20         # ring start-up before the first event, with vdco settled at 125 C
# The ring has started after three cycles, and its later cycles agree within
# 1 fs, so eight free cycles give the period.
FREE_CYCLES    = 8          # pulse-free cycles that give the period
RUN_AT         = 0.7e-9     # run rises
ENABLE_AT      = 0.9e-9     # PFD leaves reset
SOURCE_EDGE    = 20e-12     # source rise and fall times
SOURCE_OHMS    = 100
HIGH_TIME      = 0.55       # input high time, in DCO cycles
# UP and DN are taken from the flops' set nodes, which are NANDs with their
# clock, so an input that falls before the clear ends its own pulse early.
# At ss a +150 ps event on inputs high for 0.55 cycle lost 20 ps of UP and
# read a gain of 0.106 in place of 0.124. In the loop ref and fb stay high
# for half a reference period, so the one-phase transfer holds its inputs
# high until well after the clear.
LONG_HIGH_TIME = 1.5        # input high time of the one-phase transfer, in DCO cycles
MAX_STEP       = 2e-12      # trap collapsed its step at 5 ps on the ff decks

# One-phase transfer
DRIFT_SKEW     = 10e-12     # summed |skew| that may come before an event of the same run
PREDICTED_RUN  = 3          # events a pulsed run holds once the drift before each is predicted
LARGEST_SKEW   = 160e-12    # the pulse must end well before the ring edge that reads it, two cycles on
ARRIVAL_SPREAD = 0.02       # periods an event may land off the asked arrival phase
PROBE_AT       = 0.15e-9    # buffer-delay edge of the pulse-free run, with the ring and PFD held
PROBE_HIGH     = 0.3e-9


def event_order(skews_s):
    """Skews in the order they are fired: smallest first, each -s before +s, so the phase drift stays small."""
    return sorted(skews_s, key=lambda skew: (abs(skew), skew))


def plan(edges, period, skews_s, phases, offset=0.0, fired=None, drift=None):
    """Event list [(phase, skew index, first input edge time, reference cycle)] on the pulse-free ph0 edges.

    The earlier of the two input edges lands phase/phases of a period plus
    offset after the reference run's ph0 rising edge of that cycle. The
    phases run in the inner loop, so that the drift that the pulses leave
    moves all phases of one skew alike. fired, where given, holds the skews
    of this run, and the skew index still counts in skews_s. drift, where
    given, gives the shift that an event of each skew leaves on the ring's
    edges, and every later event is planned on edges moved by the shifts
    before it.
    """
    order = event_order(list(skews_s if fired is None else fired))
    events = []
    cycle = LEAD_CYCLES
    moved = 0.0
    for skew in order:
        for phase in range(phases):
            if cycle + SPACING >= edges.size:
                raise TransferError("the reference run has too few ph0 edges for the events")
            start = edges[cycle] + period * phase / phases + offset + moved
            events.append((phase, list(skews_s).index(skew), start, cycle))
            cycle += SPACING
            if drift is not None:
                moved += drift(skew)
    return events


def event_groups(skews_s, limit=None):
    """Skews split into pulsed runs, in firing order, so that no event follows more than limit of summed |skew|.

    Each event leaves the ring moved by about the gain times its skew, and
    every later event of the run lands that much off its planned phase.
    """
    limit = DRIFT_SKEW if limit is None else limit
    groups, fired = [], math.inf
    for skew in event_order(list(skews_s)):
        if fired > limit:
            groups.append([])
            fired = 0.0
        groups[-1].append(skew)
        fired += abs(skew)
    return groups


def run_groups(skews_s, limit=None):
    """Skews of each pulsed run of the one-phase transfer, in firing order.

    The first run holds event_groups' first group, whose summed |skew| stays
    within limit (DRIFT_SKEW by default). The others hold PREDICTED_RUN
    events each, planned on the drift that the runs before them measured
    (predicted_shift).
    """
    groups = event_groups(skews_s, limit)
    rest = [skew for group in groups[1:] for skew in group]
    return groups[:1] + [rest[index:index + PREDICTED_RUN] for index in range(0, len(rest), PREDICTED_RUN)]


def predicted_shift(measured, skew):
    """Ring shift expected from an event of skew, from the measured {skew: shift}.

    The shift is read off the straight line through the two measured
    events nearest in skew, so that the shift which the common part of the
    UP and DN pulses leaves at zero skew is carried over once, where
    scaling one event through zero would multiply it. With one event
    measured, the one of the skew's sign is scaled.
    """
    if len(measured) >= 2:
        (first, at_first), (second, at_second) = sorted(measured.items(),
                                                        key=lambda item: (abs(item[0] - skew), item[0]))[:2]
        return at_first + (at_second - at_first) * (skew - first) / (second - first)
    same = [known for known in measured if known * skew > 0]
    if not same:
        raise TransferError(f"no measured event of the sign of {skew * 1e12:g} ps to predict its drift from")
    nearest = min(same, key=lambda known: (abs(abs(known) - abs(skew)), known))
    return measured[nearest] / nearest * skew


def planned_runs(reference, period, skews, offset, fire, limit=None):
    """[(events, waves)] of every pulsed run of the one-phase transfer.

    fire(index, events, stop) makes one run and returns its waves and the
    ring shift of each of its events, which plan the later runs.
    """
    runs, measured = [], {}
    for index, group in enumerate(run_groups(skews, limit)):
        drift = None if index == 0 else (lambda skew: predicted_shift(measured, skew))
        events = plan(reference, period, skews, 1, offset=offset, fired=group, drift=drift)
        stop = reference[LEAD_CYCLES + (len(group) + 1) * SPACING] + period
        waves_of_run, shifts = fire(index, events, stop)
        measured |= {skews[column]: shift for (_, column, _, _), shift in zip(events, shifts)}
        runs.append((events, waves_of_run))
    return runs


def source(edge_times, vdd_name="{vdd}"):
    """PWL text of an input that rests low and pulses high over each (rise, fall)."""
    pairs = ["0 0"]
    for rise, fall in edge_times:
        rise, fall = round(rise, 15), round(fall, 15)
        pairs += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {vdd_name}",
                  f"{fall:.6e} {vdd_name}", f"{fall + SOURCE_EDGE:.6e} 0"]
    return "pwl(" + " ".join(pairs) + ")"


# ---------------------------------------------------------------- deck
# ph0 loaded as in the dco bench, an inverter standing for the divider and
# out_buffer inputs, so the band and code from neetick.dco.measure hold here.
LOAD = dco.PH0_LOAD


def deck(where, band, code, stop, ref_edges=(), fb_edges=(), load=None, name="transfer", method="trap",
         max_step=MAX_STEP, options="rshunt=1e9"):
    """ngspice deck of the PFD driving the DCO's proportional legs."""
    levels = dco.levels(band, code)
    lines = [f"* {name}: PFD driving the DCO", *ngspice.preamble(where),
             f'.include "{ngspice.ROOT / "circuits" / "dco.sp"}"', ""]

    # supplies, run and enable
    lines += ["vsupply vdd 0 {vdd}",
              *supply.regulator_lines(run="run", vdco="vdco", vdd="vdd"),
              "vpfd vddp 0 {vdd}",
              f"vrun runs 0 pwl(0 0 {RUN_AT:.4e} 0 {RUN_AT + SOURCE_EDGE:.4e} {{vdd}})",
              f"rrun runs run {dco.SOURCE_OHMS}",
              f"ven ens 0 pwl(0 {{vdd}} {ENABLE_AT:.4e} {{vdd}} {ENABLE_AT + SOURCE_EDGE:.4e} 0)",
              f"ren ens enx {SOURCE_OHMS}",
              "xden enx en vdd 0 line_driver", ""]

    # code and band lines, held
    for line in dco.FINE_LINES + dco.BAND_LINES:
        lines += [f"v{line} {line}s 0 {{{levels[line]}*vdd}}", f"r{line} {line}s {line} {dco.SOURCE_OHMS}"]
    lines.append("")

    # ref and fb through the reference squarer, as the loop's ref net
    lines += [f"vref refs 0 {source(ref_edges)}", f"rref refs refx {SOURCE_OHMS}",
              "xbref refx ref vdd 0 ref_buffer",
              f"vfb fbs 0 {source(fb_edges)}", f"rfb fbs fbx {SOURCE_OHMS}",
              "xbfb fbx fb vdd 0 ref_buffer",
              "cwref ref 0 {6f*wire_scale*cap_scale}",
              "cwfb fb 0 {6f*wire_scale*cap_scale}", ""]

    # PFD on its own supply, the DCO's legs and the loop's wire as its load
    lines += ["xpfd ref fb en up upb dn dnb vddp 0 pfd",
              "cwup up 0 {2.25f*wire_scale*cap_scale}",
              "cwupb upb 0 {2.25f*wire_scale*cap_scale}",
              "cwdn dn 0 {2.25f*wire_scale*cap_scale}",
              "cwdnb dnb 0 {2.25f*wire_scale*cap_scale}",
              "xdco " + " ".join(dco.PORTS[:-1]) + " 0 dco", *(LOAD if load is None else load), "",
              ".nodeset v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}",
              f".options method={method} {options}", ""]

    lines += [f".tran {max_step / 5:.3e} {stop:.6e} 0 {max_step:.3e}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "run",
              f"wrdata {name}.dat v(ph0) v(ref) v(fb) v(up) v(dn) v(vdco)",
              "let last = length(time) - 1",
              "let reached = time[last]",
              "print reached",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading the runs
PIN_TOLERANCE  = 0.3e-12

def match_edges(reference, pulsed, period):
    """pulsed minus reference time of each ph0 rising edge, paired by count from the start.

    The common part of the UP and DN pulses moves the ring a little at every
    event, so the pulsed edges may drift by more than a period over the run.
    Pairing by count holds as long as no cycle moves by a quarter period.
    """
    count = min(reference.size, pulsed.size)
    if count < LEAD_CYCLES + 2:
        raise TransferError(f"the runs have {reference.size} and {pulsed.size} ph0 edges")
    difference = pulsed[:count] - reference[:count]
    if abs(difference[0]) > period / 4 or np.any(np.abs(np.diff(difference)) > period / 4):
        raise TransferError("a ph0 edge moved by more than a quarter period in one cycle, so edges can't be paired")
    return difference


def pulse_spans(time, value, level, starts, window):
    """(rise, fall) times of the first pulse that rises within window after each start."""
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    spans = []
    for start in starts:
        rise = rises[(rises >= start) & (rises <= start + window)]
        if rise.size != 1:
            raise TransferError(f"{rise.size} pulses where one was expected after {start:.4e} s")
        fall = falls[falls > rise[0]]
        if fall.size == 0 or fall[0] > start + window:
            raise TransferError(f"a pulse after {start:.4e} s does not end")
        spans.append((rise[0], fall[0]))
    return np.array(spans).reshape(-1, 2)


def input_falls(time, value, level, rises):
    """Time of the first fall after each of rises, NaN where the input never falls."""
    falls = waves.crossings(time, value, level, "fall")
    following = np.searchsorted(falls, rises, side="right")
    found = np.full(np.size(rises), np.nan)
    inside = following < falls.size
    found[inside] = falls[following[inside]]
    return found


def resample(arrival, values, phases):
    """values at arrivals phase/phases, from a least-squares Fourier fit through the measured arrivals.

    The events of one skew land a little off the even grid, because earlier
    events have moved the ring. The shift depends strongly on the arrival
    (it repeats every third of a period, once for each stage), so it is
    fitted rather than taken where it fell. The fit holds the harmonics
    below phases/2. The one at phases/2 is left out, because arrivals a
    sixteenth of a period off the grid can't tell it apart.
    """
    if phases < 3:
        return np.asarray(values, dtype=float).copy()

    def basis(x):
        columns = [np.ones_like(x)]
        for harmonic in range(1, (phases - 1) // 2 + 1):
            columns += [np.cos(2 * np.pi * harmonic * x), np.sin(2 * np.pi * harmonic * x)]
        return np.stack(columns, axis=1)

    measured = basis(np.mod(np.asarray(arrival, dtype=float), 1.0))
    if np.linalg.cond(measured) > 100:
        raise TransferError("the arrival phases of one skew are too unevenly spread to interpolate")
    weights = np.linalg.lstsq(measured, np.asarray(values, dtype=float), rcond=None)[0]
    return basis(np.arange(phases) / phases) @ weights


def read_events(events, period, reference, pulsed_run, vdd):
    """Ring shift, pulse widths, pin skew and arrival phase of every event of one pulsed run."""
    time, wave = pulsed_run
    level = vdd / 2
    difference = match_edges(reference, waves.crossings(time, wave["v(ph0)"], level, "rise"), period)
    ring = reference[:difference.size] + difference

    ref_edges = waves.crossings(time, wave["v(ref)"], level, "rise")
    fb_edges = waves.crossings(time, wave["v(fb)"], level, "rise")
    if ref_edges.size != len(events) or fb_edges.size != len(events):
        raise TransferError(f"{ref_edges.size} ref and {fb_edges.size} fb edges for {len(events)} events")
    window = SPACING * period / 2
    starts = np.minimum(ref_edges, fb_edges) - 20e-12
    up_spans = pulse_spans(time, wave["v(up)"], level, starts, window)
    dn_spans = pulse_spans(time, wave["v(dn)"], level, starts, window)
    up, dn = up_spans[:, 1] - up_spans[:, 0], dn_spans[:, 1] - dn_spans[:, 0]
    ended = np.maximum(up_spans[:, 1], dn_spans[:, 1])
    held = np.minimum(input_falls(time, wave["v(ref)"], level, ref_edges),
                      input_falls(time, wave["v(fb)"], level, fb_edges)) - ended

    # The pulses leave a common drift that moves later events off their
    # planned ring cycle, by more than a period where the legs are unequal.
    # Each event is therefore read from the pulsed ring's own edges: the last
    # one before it (an event up to a fifth of a period early still counts as
    # after it, as planned for phase 0) and the one READ_CYCLES later.
    first = np.minimum(ref_edges, fb_edges)
    before = np.searchsorted(ring, first + EARLY_ARRIVAL * period, side="right") - 1
    if np.any(before < 0):
        raise TransferError("an event comes before the first ring edge")
    after = before + READ_CYCLES
    if after[-1] >= ring.size:
        raise TransferError("the run ends before the last event has settled")
    if np.any(after[:-1] > before[1:]):
        raise TransferError("an event starts before the edge that reads the one before it")
    if np.any(ring[after] < first + np.maximum(up, dn) + period / 4):
        raise TransferError("an event's pulse has not ended by the ring edge that reads it")
    up_rises = waves.crossings(time, wave["v(up)"], level, "rise")
    following = np.searchsorted(up_rises, starts)
    up_delay = np.full(starts.size, np.nan)
    found = following < up_rises.size
    up_delay[found] = up_rises[following[found]] - ref_edges[found]
    return {"shift": difference[after] - difference[before], "up": up, "dn": dn, "up_delay": up_delay,
            "pin_skew": fb_edges - ref_edges, "arrival": (first - ring[before]) / period, "held": held}


def tabled(events, read, shape):
    """The per-event figures of read placed in (phase, skew) tables."""
    tables = {name: np.full(shape, np.nan) for name in read}
    for index, (phase, column, _, _) in enumerate(events):
        for name, values in read.items():
            tables[name][phase, column] = values[index]
    if np.any(np.isnan(tables["shift"])):
        raise TransferError("an event has no result")
    return tables


def check_pins(pin_skew, skews_s):
    error = np.max(np.abs(pin_skew - np.asarray(skews_s)[None, :]))
    if error > PIN_TOLERANCE:
        raise TransferError(f"the skew at the PFD pins is {error * 1e12:.2f} ps off the asked-for skew")


def reduce(events, skews_s, phases, period, reference, pulsed_run, vdd):
    """Transfer from the reference edges and the pulsed run's waves."""
    read = read_events(events, period, reference, pulsed_run, vdd)
    tables = tabled(events, read, (phases, len(skews_s)))
    check_pins(tables["pin_skew"], skews_s)
    arrival, shift = tables["arrival"], tables["shift"]
    even = np.stack([resample(arrival[:, column], shift[:, column], phases) for column in range(shift.shape[1])], axis=1)
    found = Transfer(np.asarray(skews_s, dtype=float), phases, even, tables["up"], tables["dn"], arrival, period)
    found.pin_skew_s = tables["pin_skew"]
    found.event_shift_s = shift
    return found


def reduce_at(runs, skews_s, arrival, period, reference, vdd):
    """One-phase transfer from pulsed runs [(events, waves)] whose events were planned at arrival.

    Every event must land within ARRIVAL_SPREAD of arrival, and its shift is
    taken as it was measured.
    """
    if not (isinstance(arrival, (int, float, np.floating)) and 0.0 <= arrival < 1.0):
        raise TransferError(f"arrival phase {arrival!r} is not within one period")
    shape = (1, len(skews_s))
    tables = {}
    for events, pulsed_run in runs:
        read = read_events(events, period, reference, pulsed_run, vdd)
        for name, values in read.items():
            tables.setdefault(name, np.full(shape, np.nan))
            for index, (_, column, _, _) in enumerate(events):
                if not np.isnan(tables[name][0, column]):
                    raise TransferError(f"skew {skews_s[column] * 1e12:g} ps was fired twice")
                tables[name][0, column] = values[index]
    if not tables or np.any(np.isnan(tables["shift"])):
        raise TransferError("a skew has no event")
    check_pins(tables["pin_skew"], skews_s)
    held = tables["held"][0]
    if not np.all(np.isfinite(held) & (held > 0)):
        cut = [f"{skew * 1e12:g} ps" for skew, value in zip(skews_s, held) if not value > 0]
        raise TransferError(f"an input fell before the PFD's pulses had ended at {', '.join(cut)}, "
                            "which cuts the pulse short")
    landed = (tables["arrival"] - arrival + 0.5) % 1.0 - 0.5
    if np.max(np.abs(landed)) > ARRIVAL_SPREAD:
        raise TransferError(f"events landed up to {np.max(np.abs(landed)):.3f} of a period off "
                            f"the arrival phase {arrival:.3f}")
    found = Transfer(np.asarray(skews_s, dtype=float), 1, tables["shift"], tables["up"], tables["dn"],
                     tables["arrival"], period, arrival_phase=float(arrival))
    found.pin_skew_s = tables["pin_skew"]
    found.event_shift_s = tables["shift"]

    # UP rises on ref only where fb comes later, so only those events time the UP line
    fired_up = np.asarray(skews_s) > 0
    delays = tables["up_delay"][0, fired_up]
    if delays.size and not np.all(np.isfinite(delays) & (delays > 0)):
        raise TransferError("an UP pulse does not follow its ref edge")
    found.up_delay_s = float(np.mean(delays)) if delays.size else float("nan")
    return found


def buffer_delay(time, wave, vdd, rise_at):
    """Delay from the input sources' rise at rise_at to the first rise of ref and fb at the PFD pins."""
    delays = []
    for name in ("v(ref)", "v(fb)"):
        rises = waves.crossings(time, wave[name], vdd / 2, "rise")
        if rises.size != 1:
            raise TransferError(f"{name} rises {rises.size} times in the pulse-free run, not once")
        delays.append(rises[0] - rise_at)
    if min(delays) <= 0 or abs(delays[0] - delays[1]) > PIN_TOLERANCE:
        raise TransferError(f"buffer delays of {delays[0] * 1e12:.2f} and {delays[1] * 1e12:.2f} ps "
                            "are not one positive delay")
    return float(np.mean(delays))


def free_run(where, folder, band, code, cycles, settings, probe=False):
    """Pulse-free run: (period, reference ph0 edges extended to cycles + 4, waves).

    With probe, ref and fb pulse once at PROBE_AT, while run is low and the
    PFD is held in reset, so that the buffer delay is read without moving
    the ring. vdco must lie within supply.SETTLE_TOLERANCE_V of its mean
    from the cycle before the first event to the end of the run.
    """
    vdd = where["vdd"]
    estimate = dco.estimated_period(where.get("process") or "ss", band)
    free_stop = RUN_AT + 1.4 * (LEAD_CYCLES + FREE_CYCLES) * estimate
    probes = [(PROBE_AT, PROBE_AT + PROBE_HIGH)] if probe else []
    text = deck(where, band, code, free_stop, probes, probes, name="transfer_free", **settings)
    ngspice.run(text, folder, "transfer_free", end_time=free_stop)
    time, wave = waves.read_wrdata(folder / "transfer_free.dat",
                                   ["v(ph0)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vdco)"])
    free = waves.crossings(time, wave["v(ph0)"], vdd / 2, "rise")
    if free.size < LEAD_CYCLES + FREE_CYCLES // 2:
        raise TransferError(f"the pulse-free DCO gave only {free.size} edges")
    try:
        supply.settled(time, wave["v(vdco)"], free, free[LEAD_CYCLES - 1], free[-1])
    except supply.SupplyError as error:
        raise TransferError(f"pulse-free run: {error}") from None
    period = float(np.mean(np.diff(free[LEAD_CYCLES - 1:])))
    if np.max(np.abs(np.diff(free[LEAD_CYCLES - 1:]) - period)) > 1e-3 * period:
        raise TransferError("the pulse-free DCO has not settled to one period")
    last = free.size - 1
    reference = free[last] + period * (np.arange(max(cycles + 4, free.size)) - last)
    reference[:last + 1] = free
    return period, reference, (time, wave)


def input_times(events, skews, period, high_time=HIGH_TIME):
    """Source (rise, fall) times of ref and fb for the events, each input high for high_time cycles.

    Every input must fall before the next event's first input rises.
    """
    if not (isinstance(high_time, (int, float)) and math.isfinite(high_time) and high_time > 0):
        raise TransferError(f"an input high time of {high_time!r} cycles is not a positive number")
    ref_times, fb_times = [], []
    for _, column, start, _ in events:
        skew = skews[column]
        ref_at = start - min(skew, 0.0)
        ref_times.append((ref_at, ref_at + high_time * period))
        fb_times.append((ref_at + skew, ref_at + skew + high_time * period))
    falls = np.maximum([fall for _, fall in ref_times], [fall for _, fall in fb_times])
    rises = np.minimum([rise for rise, _ in ref_times], [rise for rise, _ in fb_times])
    if np.any(falls[:-1] >= rises[1:]):
        raise TransferError(f"inputs high for {high_time:g} cycles run into the next event")
    return ref_times, fb_times


def simulate(where, folder, band, code, skews, phases, load, cycles, method, max_step, options):
    """The pulse-free and the pulsed run; returns the arguments of reduce but vdd."""
    settings = {"load": load, "method": method, "max_step": max_step, "options": options}
    try:
        period, reference, _ = free_run(where, folder, band, code, cycles, settings)
        stop = reference[cycles] + period

        # one event per phase and skew
        events = plan(reference, period, skews, phases)
        ref_times, fb_times = input_times(events, skews, period)
        text = deck(where, band, code, stop, ref_times, fb_times, name="transfer_pulsed", **settings)
        ngspice.run(text, folder, "transfer_pulsed", end_time=stop)
        pulsed = waves.read_wrdata(folder / "transfer_pulsed.dat", ["v(ph0)", "v(ref)", "v(fb)", "v(up)", "v(dn)"])
    except (ngspice.SimulationError, waves.WaveError) as error:
        raise TransferError(str(error)) from error

    return events, skews, phases, period, reference, pulsed


def simulate_at(where, folder, band, code, skews, phase_of, load, method, max_step, options, drift_skew=None):
    """The probed pulse-free run and one pulsed run per event group; returns the arguments of reduce_at but vdd."""
    vdd = where["vdd"]
    settings = {"load": load, "method": method, "max_step": max_step, "options": options}
    cycles = LEAD_CYCLES + (max(len(group) for group in run_groups(skews, drift_skew)) + 1) * SPACING
    try:
        period, reference, (time, wave) = free_run(where, folder, band, code, cycles, settings, probe=True)
        for name in ("v(up)", "v(dn)"):
            if waves.crossings(time, wave[name], vdd / 2, "rise").size:
                raise TransferError(f"{name} pulsed in the pulse-free run, so the PFD was not held in reset")
        delay = buffer_delay(time, wave, vdd, PROBE_AT)
        arrival = phase_of(period)

        def fire(index, events, stop):
            ref_times, fb_times = input_times(events, skews, period, LONG_HIGH_TIME)
            name = f"transfer_pulsed{index}"
            text = deck(where, band, code, stop, ref_times, fb_times, name=name, **settings)
            ngspice.run(text, folder, name, end_time=stop)
            found = waves.read_wrdata(folder / f"{name}.dat", ["v(ph0)", "v(ref)", "v(fb)", "v(up)", "v(dn)"])
            return found, read_events(events, period, reference, found, vdd)["shift"]

        # events planned so that the earlier input reaches its pin at the arrival phase
        runs = planned_runs(reference, period, skews, arrival * period - delay, fire, drift_skew)
    except (ngspice.SimulationError, waves.WaveError) as error:
        raise TransferError(str(error)) from error

    return runs, skews, arrival, period, reference


# ---------------------------------------------------------------- measurement
def checked_skews(skews_s):
    """skews_s as an array, or TransferError where they can't be fired one per cycle."""
    skews = np.asarray(skews_s, dtype=float)
    if skews.ndim != 1 or skews.size < 2 or not np.all(np.isfinite(skews)):
        raise TransferError("skews_s must be two or more finite skews")
    if np.any(np.diff(skews) <= 0) or np.any(np.abs(skews) < 1e-15):
        raise TransferError("skews_s must rise strictly and hold no zero")
    if np.max(np.abs(skews)) > LARGEST_SKEW:
        raise TransferError(f"a skew over {LARGEST_SKEW * 1e12:g} ps would overlap the ring edge that reads it")
    return skews


def measure(where, folder, band, code, skews_s, phases=8, load=None, methods=("trap", "gear"),
            max_step=MAX_STEP, options="rshunt=1e9"):
    """Phase transfer of the transistor PFD driving the transistor DCO at the corner in where.

    band and code hold the DCO (code is rounded to the nearest whole code).
    skews_s are fb minus ref at the PFD pins, none of them zero. One
    pulse-free run gives the ph0 edges, and one run fires every (phase,
    skew) event on them, SPACING cycles apart. load replaces the ph0 load.
    Both runs use the first of methods with max_step and options, and the
    next method only where a run's time step collapsed.
    """
    skews = checked_skews(skews_s)
    if not isinstance(phases, (int, np.integer)) or not 1 <= phases <= 64:
        raise TransferError(f"phases must be an integer from 1 to 64, not {phases!r}")
    if not methods:
        raise TransferError("no integration method given")
    code = int(round(float(code)))
    folder = Path(folder)
    cycles = LEAD_CYCLES + (phases * skews.size + 1) * SPACING
    vdd = where["vdd"]

    for index, method in enumerate(methods):
        try:
            runs = simulate(where, folder, band, code, skews, phases, load, cycles, method, max_step, options)
            break
        except TransferError as error:
            if "timestep too small" not in str(error).lower():
                raise
            if index == len(methods) - 1:
                raise TransferError(f"the {method} time step collapsed at a {max_step * 1e12:g} ps maximum step, "
                                    f"and no other method is allowed ({error})") from error

    try:
        found = reduce(*runs, vdd)
    except waves.WaveError as error:
        raise TransferError(str(error)) from error
    found.method = method
    return found


def measure_at(where, folder, band, code, skews_s, phase_of, load=None, method="trap", max_step=MAX_STEP,
               options="rshunt=1e9", drift_skew=None):
    """Phase transfer of the transistor PFD driving the transistor DCO at one arrival phase.

    phase_of takes the pulse-free ring's period and gives the arrival phase,
    at which the earlier input reaches its PFD pin. Every run takes method
    with max_step and options, and a collapsed time step fails. drift_skew
    bounds the summed |skew| of the first pulsed run (run_groups).
    """
    skews = checked_skews(skews_s)
    code = int(round(float(code)))
    try:
        runs = simulate_at(where, Path(folder), band, code, list(skews), phase_of, load, method, max_step, options,
                           drift_skew)
    except TransferError as error:
        if "timestep too small" in str(error).lower():
            raise TransferError(f"the {method} time step collapsed at a {max_step * 1e12:g} ps maximum step, "
                                f"and no other method is allowed ({error})") from error
        raise
    try:
        found = reduce_at(*runs, where["vdd"])
    except waves.WaveError as error:
        raise TransferError(str(error)) from error
    found.method = method
    return found
