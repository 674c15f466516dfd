# ------------------------------------------------------------------------------
# model.py  Sampled loop model of the Neetick PLL
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import control
import numpy as np

# ---------------------------------------------------------------- logic constants
FRACTION_BITS   = 14
FRACTION_ONE    = 1 << FRACTION_BITS
INTEGER_LOW     = 0
INTEGER_HIGH    = 30
GEAR_SHIFTS     = (4, 6, 8, 10, 12)         # Ki = 2^-shift code per cycle, reset GAIN
FIRST_SHIFT     = GEAR_SHIFTS[0]
TRACK_SHIFT     = GEAR_SHIFTS[-1]
GEAR_STEP       = 2                         # shift change of one gear step
SHIFT_LIMIT     = FRACTION_BITS             # the accumulator clips larger shifts
WINDOW_CYCLES   = 32
BALANCED_LIMIT  = 8                         # largest imbalance of a balanced window
ONE_SIDED_COUNT = 28                        # decisions of one sign in a one-sided window
LOL_WINDOWS     = 2                         # one-sided windows at the first gear before lol
BANDS           = 32
FINE_CODES      = 32
RATIOS          = (6, 7, 8)
SIGMA_SWEEP_S   = tuple(np.linspace(0.5e-12, 3.0e-12, 11))
TARGET_MHZ      = 10.0


class ModelError(Exception):
    """Parameters or inputs that the loop model can't use."""


# ---------------------------------------------------------------- parameters
@dataclass
class Parameters:
    """Block figures of one corner.

    period_points holds (band, code, period in s) from the DCO runs. Each
    band listed needs two codes or more, and period_s interpolates linearly
    in code within a band and in band between listed bands.
    transfer_shift_s is the worst-phase shift of the next fb edge for each
    phase error in transfer_skews_s (fb minus ref, positive when fb is late),
    negative when fb moves earlier, in the sign of neetick.transfer.
    leg_delay_s is the time from ref at the PFD to the UP line at the legs.
    """
    corner: str
    reference_hz: float = 400e6
    period_points: tuple = field(default=(), kw_only=True)
    transfer_skews_s: tuple = field(default=(), kw_only=True)
    transfer_shift_s: tuple = field(default=(), kw_only=True)
    divider_delay_s: float = field(default=40e-12, kw_only=True)
    leg_delay_s: float = field(default=0.0, kw_only=True)
    flop_offset_s: float = field(default=0.0, kw_only=True)
    latency_cycles: int = field(default=2, kw_only=True)
    kp_up: float = field(default=math.nan, kw_only=True)
    kp_down: float = field(default=math.nan, kw_only=True)

    def __post_init__(self):
        if not (math.isfinite(self.reference_hz) and self.reference_hz > 0):
            raise ModelError(f"reference_hz {self.reference_hz!r} is not a positive number")
        if self.latency_cycles not in (0, 1, 2, 3):
            raise ModelError(f"latency of {self.latency_cycles!r} cycles is not 0 to 3")
        for name in ("divider_delay_s", "leg_delay_s", "flop_offset_s"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")

        # Period map
        bands = {}
        for point in self.period_points:
            if len(point) != 3:
                raise ModelError(f"period point {point!r} is not (band, code, period)")
            band, code, period = point
            if not (0 <= band < BANDS and 0 <= code < FINE_CODES):
                raise ModelError(f"period point {point!r} lies outside bands 0..31 or codes 0..31")
            if not (math.isfinite(period) and 0 < period < 1e-9):
                raise ModelError(f"period point {point!r} is not a DCO period")
            bands.setdefault(int(band), {})[float(code)] = float(period)
        if not bands:
            raise ModelError("no DCO period points")
        if any(len(codes) < 2 for codes in bands.values()):
            raise ModelError("every band of the period map needs two codes or more")
        self._periods = {}
        self._bands = np.array(sorted(bands), dtype=float)
        self._rows = [(np.array(sorted(bands[band])), np.array([bands[band][c] for c in sorted(bands[band])]))
                      for band in sorted(bands)]

        # Phase transfer
        skews = np.asarray(self.transfer_skews_s, dtype=float)
        shifts = np.asarray(self.transfer_shift_s, dtype=float)
        if skews.ndim != 1 or skews.shape != shifts.shape or skews.size < 3:
            raise ModelError("the transfer needs matching skews and shifts, three points or more")
        if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(shifts))):
            raise ModelError("a transfer point is not finite")
        if np.any(np.diff(skews) <= 0):
            raise ModelError("the transfer skews do not rise")
        if not (skews[0] < 0 < skews[-1]):
            raise ModelError("the transfer skews must span both signs")
        self._skews, self._shifts = skews, shifts

    # ---------------------------------------------------------------- DCO
    def period_s(self, band, code):
        """DCO period at any band 0..31 and real fine code 0..31."""
        # The plant asks for a few whole codes every cycle, so each answer is kept
        key = (band, code)
        if key in self._periods:
            return self._periods[key]
        if not (0 <= band <= BANDS - 1 and 0 <= code <= FINE_CODES - 1):
            raise ModelError(f"band {band!r}, code {code!r} outside 0..31")
        by_band = np.array([_line(codes, periods, code) for codes, periods in self._rows])
        self._periods[key] = float(_line(self._bands, by_band, band))
        return self._periods[key]

    def code_step_s(self, band, code):
        """Period taken off by one more fine code, near the given code."""
        low = min(max(code - 0.5, 0.0), FINE_CODES - 2.0)
        return self.period_s(band, low) - self.period_s(band, low + 1)

    # ---------------------------------------------------------------- PFD
    def proportional_s(self, error_s):
        """D(e): how much earlier the next fb edge comes for a phase error e."""
        return -float(_line(self._skews, self._shifts, error_s))

    def proportional_gain(self, sigma_s):
        """Small-signal slope of D for a Gaussian error of sigma_s rms.

        The equivalent gain E[D(e) e] / sigma^2 is taken, which for a smooth
        D is the mean slope over the error's spread.
        """
        if not (math.isfinite(sigma_s) and sigma_s > 0):
            raise ModelError(f"sigma {sigma_s!r} is not a positive number")
        nodes, weights = np.polynomial.hermite_e.hermegauss(41)
        errors = nodes * sigma_s
        drive = np.array([self.proportional_s(e) for e in errors])
        return float(np.sum(weights * drive * errors) / np.sum(weights) / sigma_s ** 2)


def _line(x, y, at):
    """Linear interpolation, carried on by the end segments beyond the ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size == 1:
        return y[0]
    if at <= x[0]:
        return y[0] + (at - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    if at >= x[-1]:
        return y[-1] + (at - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.interp(at, x, y)


def lock_point(parameters, ratio):
    """(band, real code) whose period times ratio is one reference period.

    The band whose code for the target lies nearest 16 is taken.
    """
    target = 1.0 / parameters.reference_hz / ratio
    best = None
    for band in range(BANDS):
        slow, fast = parameters.period_s(band, 0), parameters.period_s(band, FINE_CODES - 1)
        if not (fast <= target <= slow):
            continue
        low, high = 0.0, FINE_CODES - 1.0
        for _ in range(50):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if parameters.period_s(band, middle) > target else (low, middle)
        code = 0.5 * (low + high)
        if best is None or abs(code - 16) < abs(best[1] - 16):
            best = (band, code)
    if best is None:
        raise ModelError(f"no band reaches {1e-9 / target:.3f} GHz")
    return best


# ---------------------------------------------------------------- typed-in parameters
# Typed in from the stderr of the model bench (signoff sim, schematic), one
# run a corner, each named beside it.
_FITTED = {
    # model bench, tt_0p70v_25c, signoff sim of commit 7b1a674
    "tt_0p70v_25c": dict(
        period_points=((0, 0, 225.480e-12), (0, 16, 217.188e-12), (0, 31, 209.654e-12),
                       (11, 0, 329.886e-12), (11, 16, 317.756e-12), (11, 31, 306.733e-12),
                       (16, 0, 377.344e-12), (16, 16, 363.468e-12), (16, 31, 350.859e-12),
                       (31, 0, 543.074e-12), (31, 16, 523.104e-12), (31, 31, 504.957e-12)),
        transfer_skews_s=(-4e-11, -3e-12, 3e-12, 4e-11),
        transfer_shift_s=(4.6048e-12, 5.1223e-13, -3.9953e-13, -5.5633e-12),
        divider_delay_s=60.82e-12, flop_offset_s=-1.30e-12, kp_up=0.1423, kp_down=0.1178),

    # model bench, ss_0p665v_125c, signoff sim of commit 7b1a674
    "ss_0p665v_125c": dict(
        period_points=((0, 0, 288.199e-12), (0, 16, 278.678e-12), (0, 31, 270.040e-12),
                       (3, 0, 324.242e-12), (3, 16, 313.531e-12), (3, 31, 303.812e-12),
                       (16, 0, 480.428e-12), (16, 16, 464.556e-12), (16, 31, 450.156e-12),
                       (31, 0, 689.229e-12), (31, 16, 666.460e-12), (31, 31, 645.801e-12)),
        transfer_skews_s=(-4e-11, -3e-12, 3e-12, 4e-11),
        transfer_shift_s=(4.2254e-12, 4.1595e-13, -4.149e-13, -5.6814e-12),
        divider_delay_s=85.53e-12, flop_offset_s=-1.00e-12, kp_up=0.1430, kp_down=0.1121),

    # model bench, ff_0p735v_m40c, signoff sim of commit 7b1a674
    "ff_0p735v_m40c": dict(
        period_points=((0, 0, 183.202e-12), (0, 16, 176.055e-12), (0, 31, 169.541e-12),
                       (16, 0, 308.570e-12), (16, 16, 296.532e-12), (16, 31, 285.560e-12),
                       (18, 0, 326.826e-12), (18, 16, 314.075e-12), (18, 31, 302.455e-12),
                       (31, 0, 445.486e-12), (31, 16, 428.107e-12), (31, 31, 412.267e-12)),
        transfer_skews_s=(-4e-11, -3e-12, 3e-12, 4e-11),
        transfer_shift_s=(4.75e-12, 2.2997e-14, -9.4047e-13, -6.2171e-12),
        divider_delay_s=45.36e-12, flop_offset_s=-1.55e-12, kp_up=0.1554, kp_down=0.1188),
}


def parameters_for(corner_name):
    """Typed-in parameters of one corner, for tests and the logic bench."""
    if corner_name not in _FITTED:
        raise ModelError(f"no parameters for corner {corner_name!r}")
    return Parameters(corner_name, **_FITTED[corner_name])


# ---------------------------------------------------------------- plant
def fb_high_cycles(ratio):
    """DCO periods for which the divider holds fb high after each rise."""
    if ratio not in RATIOS:
        raise ModelError(f"ratio {ratio!r} is not 6, 7 or 8")
    return ratio // 2


@dataclass
class Step:
    fb_times_s: list
    early: bool | None
    error_s: float | None


class Plant:
    """DCO, divider, PFD proportional path and bang-bang flop, one reference cycle a step.

    The DCO phase is continuous over a code change. The shift D(e) that the
    PFD decides at an edge moves every ph0 edge after the fb edge it compared.
    jitter_s adds white Gaussian timing noise to every fb edge.
    period_jitter_s is the DCO's own noise: each reference cycle the ring's
    phase moves by a fresh Gaussian draw of that rms, and the moves add up
    from cycle to cycle as a free-running ring's do, until the loop takes
    them out. The flop
    reads early while fb is still high at the reference edge, so an fb edge
    more than fb_high_cycles DCO periods ahead of ref is read as late.
    error_offset_s moves fb against ref at the flop and the PFD alone, as a
    change of the divider's or reference buffer's delay does.
    """

    def __init__(self, parameters, ratio=8, seed=1, jitter_s=0.0, period_jitter_s=0.0):
        if ratio not in RATIOS:
            raise ModelError(f"ratio {ratio!r} is not 6, 7 or 8")
        for name, value in (("jitter", jitter_s), ("period jitter", period_jitter_s)):
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} {value!r} is not a non-negative number")
        self.parameters = parameters
        self.ratio = ratio
        self.jitter_s = jitter_s
        self.period_jitter_s = period_jitter_s
        self.period_scale = 1.0
        self.error_offset_s = 0.0
        self.cycle_s = 1.0 / parameters.reference_hz
        self._random = np.random.default_rng(seed)
        self._edge = 0                  # reference edges so far
        self._running = False
        self._period = None
        self._next_ph0 = None           # absolute time of the next ph0 rise
        self._divider_on = False
        self._count = 0                 # ph0 rises since the last fb or release
        self._pending = None            # (shift in s, whether it waits for the next fb)
        self._queue = []                # fb rises due, absolute times
        self._noise = None
        self._last_fb = None

    def _draw(self):
        if self._noise is None:
            self._noise = self._random.normal(0.0, self.jitter_s) if self.jitter_s > 0 else 0.0
        return self._noise

    def _walk(self, stop, period, shift_after_fb):
        """Queue the fb rises of every ph0 edge before stop.

        shift_after_fb, where given, moves every ph0 edge after the next fb
        rise, which is the one the PFD compared.
        """
        edge = self._next_ph0
        while edge < stop:
            self._count += 1
            following = edge + period
            if self._count >= self.ratio:
                self._count = 0
                self._queue.append(edge + self.parameters.divider_delay_s + self._draw())
                self._noise = None
                if shift_after_fb is not None:
                    following = max(following + shift_after_fb, edge)
                    shift_after_fb = None
            edge = following
        self._next_ph0 = edge

    def step(self, band, code, run, pfd_en, div_running):
        parameters = self.parameters
        start = self._edge * self.cycle_s
        stop = start + self.cycle_s
        self._edge += 1
        period = parameters.period_s(band, code) * self.period_scale

        # DCO start, stop and code change
        if not run:
            self._running = False
            self._next_ph0 = None
            self._pending = None
        elif not self._running:
            self._running = True
            self._next_ph0 = start + period
            self._pending = None
        else:
            remaining = (self._next_ph0 - start) / self._period
            self._next_ph0 = start + remaining * period
            if self.period_jitter_s > 0:
                # The ring's phase walks: this cycle's draw moves every later edge
                self._next_ph0 = max(self._next_ph0 + self._random.normal(0.0, self.period_jitter_s), start)
        self._period = period

        # Divider release and reset
        if not div_running or not run:
            self._queue = []
        if not div_running:
            self._divider_on = False
            self._count = 0
            self._pending = None
        elif not self._divider_on:
            self._divider_on = True
            self._count = 0

        # Proportional shift decided at the last edge
        shift_after_fb = None
        if self._pending is not None and self._running:
            shift, waits = self._pending
            if waits:
                shift_after_fb = shift
            else:
                self._next_ph0 = max(self._next_ph0 + shift, start)
        self._pending = None

        # Edges in this cycle
        if self._running and self._divider_on:
            self._walk(stop, period, shift_after_fb)
        elif self._running:
            edges = math.ceil((stop - self._next_ph0) / period) if self._next_ph0 < stop else 0
            self._next_ph0 += edges * period
        fb_times = [t for t in self._queue if t < stop]
        self._queue = [t for t in self._queue if t >= stop]
        if fb_times:
            self._last_fb = fb_times[-1]
        relative = [t - start for t in fb_times]

        # Flop and PFD at the next edge
        if not self._divider_on:
            self._last_fb = None
            return Step([], None, None)
        if not self._running:
            self._last_fb = None
            return Step(relative, False, None)
        nearest, waits = self._nearest_fb(stop, period)
        error = nearest - stop + self.error_offset_s
        early = bool(-fb_high_cycles(self.ratio) * self._period < error < parameters.flop_offset_s)
        if pfd_en:
            self._pending = (-parameters.proportional_s(error), waits)
        return Step(relative, early, float(error))

    def _nearest_fb(self, at, period):
        """fb rise nearest to time at, and whether it is still to be generated.

        A rise not yet queued is looked ahead at the present period.
        """
        if self._queue:
            ahead, waits = self._queue[0], False
        else:
            ahead = self._next_ph0 + (self.ratio - self._count - 1) * period + self.parameters.divider_delay_s
            ahead, waits = ahead + self._draw(), True
        if self._last_fb is not None and abs(self._last_fb - at) < abs(ahead - at):
            return self._last_fb, False
        return ahead, waits


# ---------------------------------------------------------------- integral path
class Accumulator:
    """Fine-code accumulator of 5 integer and 14 fraction bits, stepped by the flop."""

    def __init__(self, integer, fraction=0, shift=TRACK_SHIFT):
        self.shift = _checked_shift(shift, "gear shift")
        self.counts = int(integer) * FRACTION_ONE + int(fraction)
        self._clamp()

    def _clamp(self):
        self.counts = min(max(self.counts, INTEGER_LOW * FRACTION_ONE), INTEGER_HIGH * FRACTION_ONE + FRACTION_ONE - 1)

    def update(self, early):
        # fb early means a fast DCO, so the code comes down
        step = FRACTION_ONE >> self.shift
        self.counts += -step if early else step
        self._clamp()

    @property
    def integer(self):
        return self.counts >> FRACTION_BITS

    @property
    def fraction(self):
        return self.counts & (FRACTION_ONE - 1)


class Modulator:
    """First-order 14-bit delta-sigma, whose carry adds one to the fine code."""

    def __init__(self):
        self.sum = 0

    def code(self, integer, fraction):
        self.sum += fraction
        carry = self.sum >> FRACTION_BITS
        self.sum &= FRACTION_ONE - 1
        return integer + carry


def _checked_shift(shift, name):
    if isinstance(shift, bool) or not isinstance(shift, (int, np.integer)) or not 0 <= shift <= SHIFT_LIMIT:
        raise ModelError(f"{name} {shift!r} is not a whole shift from 0 to {SHIFT_LIMIT}")
    return int(shift)


# ---------------------------------------------------------------- gear rule
ACQUIRE = "ACQUIRE"
TRACK   = "TRACK"


class GearRule:
    """Lock detector windows and the gear of ACQUIRE and TRACK, as the logic has them.

    Every 32 decisions make a window. In ACQUIRE a window that is not
    one-sided takes Ki one step down, and reaching the last gear enters
    TRACK. In TRACK a window that is one-sided with the same sign as the one
    before it takes Ki one step up, never past the first gear, and lol
    follows when that happens at the first gear after a one-sided window
    there. A window that is not one-sided sets lock, and a balanced one
    also takes Ki one step down, never past the last gear.
    """

    def __init__(self, first_shift=FIRST_SHIFT, last_shift=TRACK_SHIFT, track=True):
        self.first_shift = _checked_shift(first_shift, "first gear")
        self.last_shift = _checked_shift(last_shift, "last gear")
        if self.first_shift > self.last_shift:
            raise ModelError(f"first gear 2^-{first_shift} is slower than last gear 2^-{last_shift}")
        self.state = TRACK if track else ACQUIRE
        self.shift = self.last_shift if track else self.first_shift
        self.lock = False
        self.lol = False
        self.lol_events = 0
        self._position = 0
        self._early = 0
        self._last_sign = None          # sign of the last window when it was one-sided
        self._first_gear_one_sided = False

    def decide(self, early):
        """Count one decision; returns True when it closed a window."""
        self._position += 1
        self._early += bool(early)
        if self._position < WINDOW_CYCLES:
            return False
        early_total, late_total = self._early, WINDOW_CYCLES - self._early
        self._position, self._early = 0, 0
        balanced = abs(early_total - late_total) <= BALANCED_LIMIT
        one_sided = max(early_total, late_total) >= ONE_SIDED_COUNT
        sign = early_total > late_total
        repeated = one_sided and self._last_sign == sign
        at_first = self.shift == self.first_shift
        first_gear_before = self._first_gear_one_sided
        self._last_sign = sign if one_sided else None
        self._first_gear_one_sided = one_sided and at_first
        down = min(self.shift + GEAR_STEP, self.last_shift)

        if self.state == ACQUIRE:
            if not one_sided:
                self.shift = down
                if self.shift == self.last_shift:
                    self._enter(TRACK)
            return True

        if repeated and at_first and first_gear_before:
            self.lol = True
            self.lol_events += 1
            self.shift = self.first_shift
            self._enter(ACQUIRE)
        elif repeated:
            self.shift = max(self.shift - GEAR_STEP, self.first_shift)
        elif not one_sided:
            self.lock = True
            self.lol = False
            if balanced:
                self.shift = down
        return True

    def _enter(self, state):
        # A state change clears the window record, as the logic's detector does
        self.state = state
        self.lock = False
        self._last_sign = None
        self._first_gear_one_sided = False


# ---------------------------------------------------------------- closed loop
@dataclass
class LoopRun:
    """One closed-loop run, one entry a reference cycle.

    shifts holds the gear in use at each decision, and lol_cycles the cycles
    whose window set lol.
    """
    errors: np.ndarray
    codes: np.ndarray
    shifts: np.ndarray
    states: list
    lol_cycles: list


def run_loop(parameters, cycles, band, code, ratio=8, shift=TRACK_SHIFT, flop_sign=1, seed=1, jitter_s=0.0,
             first_shift=FIRST_SHIFT, period_jitter_s=0.0, period_steps=None, error_offsets_s=None):
    """Run the plant with the accumulator, modulator, gear rule and latency in Python.

    The loop starts running in TRACK at edge 0 with the code given and Ki at
    the last gear, shift. first_shift is GAIN's first gear. period_steps maps
    a cycle to the scale of the DCO period from that cycle on, and
    error_offsets_s a cycle to the plant's error_offset_s from that cycle on.
    flop_sign of -1 swaps the flop's decision. The band is held, so the band
    step of a clamped integer is not modelled.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles {cycles!r} is not a positive whole number")
    steps = dict(period_steps or {})
    for cycle, scale in steps.items():
        if not (math.isfinite(scale) and 0.5 < scale < 2.0):
            raise ModelError(f"period scale {scale!r} at cycle {cycle!r} is not near 1")
    offsets = dict(error_offsets_s or {})
    for cycle, offset in offsets.items():
        if not (math.isfinite(offset) and abs(offset) < 1e-9):
            raise ModelError(f"error offset {offset!r} at cycle {cycle!r} is not within a nanosecond")

    plant = Plant(parameters, ratio=ratio, seed=seed, jitter_s=jitter_s, period_jitter_s=period_jitter_s)
    rule = GearRule(first_shift, shift, track=True)
    integer = int(math.floor(code))
    accumulator = Accumulator(integer, round((code - integer) * FRACTION_ONE), rule.shift)
    modulator = Modulator()
    codes = [modulator.code(accumulator.integer, accumulator.fraction)] * (parameters.latency_cycles + 1)
    errors, used, shifts, states, lol_cycles = [], [], [], [], []
    for cycle in range(int(cycles)):
        if cycle in steps:
            plant.period_scale = steps[cycle]
        if cycle in offsets:
            plant.error_offset_s = offsets[cycle]
        result = plant.step(band, codes[0], True, True, True)
        errors.append(result.error_s if result.error_s is not None else math.nan)
        used.append(codes[0])
        shifts.append(rule.shift)
        states.append(rule.state)

        # Decision reaches the code after the latency
        if result.early is not None:
            early = result.early if flop_sign > 0 else not result.early
            accumulator.shift = rule.shift
            accumulator.update(early)
            events = rule.lol_events
            rule.decide(early)
            if rule.lol_events > events:
                lol_cycles.append(cycle)
        codes = codes[1:] + [modulator.code(accumulator.integer, accumulator.fraction)]
    return LoopRun(np.array(errors), np.array(used), np.array(shifts), states, lol_cycles)


def closed_loop(parameters, cycles, band, code, ratio=8, shift=TRACK_SHIFT, flop_sign=1, seed=1, jitter_s=0.0,
                first_shift=FIRST_SHIFT, period_jitter_s=0.0, period_steps=None, error_offsets_s=None):
    """Phase errors of run_loop, one a reference cycle."""
    return run_loop(parameters, cycles, band, code, ratio, shift, flop_sign, seed, jitter_s,
                    first_shift, period_jitter_s, period_steps, error_offsets_s).errors


# ---------------------------------------------------------------- proportional path
def _early_advance(parameters, length_s):
    """Advance of the ring over the first length_s of an UP pulse, beyond a pulse of no width."""
    if length_s <= 0:
        return 0.0
    return max(parameters.proportional_s(length_s) - parameters.proportional_s(0.0), 0.0)


def measured_error(parameters, phase_s):
    """Error at the PFD for an fb edge that would come phase_s after ref with no pulse.

    fb leaves the divider d after the ph0 edge that makes it, and UP reaches
    the legs t_leg after ref. Where UP arrives before that ph0 edge it speeds
    up the ring under it, so the error e that ends the pulse solves
    e + A(e - d - t_leg) = phase, where A is the early advance. A DN pulse
    starts at fb and can't move it.
    """
    lead = parameters.divider_delay_s + parameters.leg_delay_s
    if phase_s <= lead:
        return phase_s
    low, high = lead, phase_s
    for _ in range(80):
        middle = 0.5 * (low + high)
        if middle + _early_advance(parameters, middle - lead) < phase_s:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_response(parameters, steps_s, cycles, drift_s, start_error_s=0.0, kicks_s=None):
    """Phase errors e[0..cycles-1] of the loop's step map with reference steps.

    The map runs on the phase p that fb would have with no pulse in its own
    cycle: p[n+1] = p[n] - D(e[n]) + c + k[n+1], and e[n] = measured_error(p[n]).
    Where e stays within the divider and leg delays this is the plain map
    e[n+1] = e[n] - D(e[n]) + c. kicks_s, where given, holds k for every
    cycle, the fb move of the fine code in use beyond the mean that c holds.
    A positive reference phase step moves the reference edge earlier, so it
    adds to the error fb minus ref before the cycle it is keyed to.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles {cycles!r} is not a positive whole number")
    kicks = np.zeros(int(cycles)) if kicks_s is None else np.asarray(kicks_s, dtype=float)
    if kicks.shape != (int(cycles),):
        raise ModelError(f"{kicks.size} kicks for {int(cycles)} cycles")
    for value in (drift_s, start_error_s, *steps_s.values(), *kicks):
        if not math.isfinite(value):
            raise ModelError("a step, drift, kick or start error is not finite")
    errors = np.empty(int(cycles))
    lead = parameters.divider_delay_s + parameters.leg_delay_s
    error = start_error_s
    phase = error + (_early_advance(parameters, error - lead) if error > lead else 0.0)
    for n in range(int(cycles)):
        if n > 0:
            phase = phase - parameters.proportional_s(error) + drift_s + kicks[n]
        phase += steps_s.get(n, 0.0)
        error = measured_error(parameters, phase)
        errors[n] = error
    return errors


# ---------------------------------------------------------------- jitter transfer
def jitter_transfer(parameters, sigma_e_s, ratio=8):
    """Closed-loop transfer from reference to fb phase, sampled at the reference.

    The proportional path acts within the cycle with the slope of D at
    sigma_e_s, and the flop is linearised as sqrt(2/pi)/sigma_e_s feeding the
    tracking gear through the latency to a code that moves the divided
    period by ratio times the DCO code step.
    """
    band, code = lock_point(parameters, ratio)
    proportional = parameters.proportional_gain(sigma_e_s)
    flop = math.sqrt(2 / math.pi) / sigma_e_s
    integral = ratio * parameters.code_step_s(band, code) * 2.0 ** -TRACK_SHIFT * flop
    dt = 1.0 / parameters.reference_hz
    z = control.tf([1, 0], [1], dt)
    paths = proportional + integral * z ** -parameters.latency_cycles / (1 - z ** -1)
    loop = z ** -1 / (1 - z ** -1) * paths
    return control.minreal(control.feedback(loop, 1), verbose=False)


def _response(system, hertz):
    omega = 2 * np.pi * np.asarray(hertz, dtype=float)
    return np.abs(control.frequency_response(system, omega).magnitude).ravel()


def bandwidth_at(parameters, sigma_s, ratio=8):
    """-3 dB frequency of the jitter transfer at one sigma_e, in Hz (the Nyquist rate when it never falls)."""
    system = jitter_transfer(parameters, sigma_s, ratio)
    nyquist = parameters.reference_hz / 2
    grid = np.linspace(1e5, nyquist * 0.999, 2000)
    gain = _response(system, grid) / _response(system, [1e3])[0]
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0:
        return nyquist
    index = below[0]
    if index == 0:
        return grid[0]
    low, high = grid[index - 1], grid[index]
    for _ in range(40):
        middle = 0.5 * (low + high)
        value = _response(system, [middle])[0] / _response(system, [1e3])[0]
        low, high = (middle, high) if value >= 1 / math.sqrt(2) else (low, middle)
    return 0.5 * (low + high)


def peaking_at(parameters, sigma_s, ratio=8):
    """Largest gain of the jitter transfer over its low-frequency gain, in dB."""
    system = jitter_transfer(parameters, sigma_s, ratio)
    grid = np.linspace(1e3, parameters.reference_hz / 2 * 0.999, 4000)
    gain = _response(system, grid)
    return float(20 * math.log10(max(gain.max(), 1.0) / gain[0]))


def farthest_from(values, target):
    """The value farthest from target; the first of two at equal distance."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise ModelError("no finite values to choose from")
    return max(values, key=lambda v: abs(v - target))


def bandwidth_mhz(parameters, sigmas_s=SIGMA_SWEEP_S, ratio=8):
    """-3 dB bandwidth, the value over sigmas_s farthest from 10 MHz."""
    return farthest_from([bandwidth_at(parameters, s, ratio) / 1e6 for s in sigmas_s], TARGET_MHZ)


def peaking_db(parameters, sigmas_s=SIGMA_SWEEP_S, ratio=8):
    """Largest jitter-transfer peaking over sigmas_s."""
    values = [peaking_at(parameters, s, ratio) for s in sigmas_s]
    if not values:
        raise ModelError("no sigma given")
    return max(values)
