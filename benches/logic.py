#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Self-checking closed-loop bench of the loop logic
# ------------------------------------------------------------------------------
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import jitter, logic_loop, model, monitor  # noqa: E402
from neetick.logic_loop import (ACQUIRE, BAND_SEARCH, CAL_FAIL, MON_CODE, MON_COUNT, MON_GAIN,  # noqa: E402
                                MON_TARGET, MONITOR, MONITOR_DONE_BIT, MONITOR_PASS_BIT, RESET,
                                REQUEST_DROPPED_BIT, TRACK, Case, changes, held_lock_cycle,
                                rising_count, target_scale)

CORNERS        = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
RATIOS         = (6, 7, 8)
HOLD           = logic_loop.HOLD_CYCLES

# Lock from reset must hold within this many cycles (3 us)
LOCK_LIMIT     = 1200

# STATUS bits
CAL_FAIL_BIT   = 1 << 2
BAND_STUCK_BIT = 1 << 5

FRACTIONS      = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
SIGMAS_S       = (0.0, 1.5e-12, 3.0e-12)
REST_FRACTIONS = (0.03, 0.97)

# Noise of the typical corner's recorded jitter estimate: the DCO's walk a
# reference cycle, the white noise of every fb edge, and the sigma_e they
# give with the loop's own quantization.
TYPICAL_NOISE   = jitter.recorded("tt_0p70v_25c")
PERIOD_JITTER_S = TYPICAL_NOISE.walk_s
EDGE_JITTER_S   = TYPICAL_NOISE.edge_s
SIGMA_E_S       = TYPICAL_NOISE.sigma_e_s
NOISE           = dict(period_jitter_s=PERIOD_JITTER_S, jitter_s=EDGE_JITTER_S)

# Period steps in TRACK, with the cycle of the step
STEPS          = (0.00015, 0.0015, 0.015)
STEP_AT        = 300
STEP_HOLD      = 512
WINDOW         = 32


@dataclass
class Check:
    case: Case
    judge: object
    note: str = ""
    baseline: str = ""


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# Settled phase error: rms over the last cycles of a lock, at most the
# flop noise plus the modulator's own dither
SETTLED_CYCLES = 128
DITHER_PS      = 2.0


# ---------------------------------------------------------------- judges
# Each returns (passed, note) from a trace.
def settled_rms_ps(trace):
    errors = [error for error in trace["error_ps"][-SETTLED_CYCLES:] if error is not None]
    if len(errors) < SETTLED_CYCLES:
        return float("inf")
    mean = sum(errors) / len(errors)
    return (sum((error - mean) ** 2 for error in errors) / len(errors)) ** 0.5


def settled_limit_ps(sigma_s):
    return sigma_s * 1e12 + DITHER_PS


def settled(judge, sigma_s):
    def combined(trace):
        passed, note = judge(trace)
        rms = settled_rms_ps(trace)
        limit = settled_limit_ps(sigma_s)
        return passed and rms <= limit, f"{note}, settled error {rms:.2f} ps rms (limit {limit:.1f})"
    combined.sigma_s = sigma_s
    return combined

# ---------------------------------------------------------------- step figures
def resting_error_ps(trace):
    """Mean error over the last cycles of the run, where the loop rests."""
    errors = [error for error in trace["error_ps"][-SETTLED_CYCLES:] if error is not None]
    if len(errors) < SETTLED_CYCLES:
        raise ValueError(f"fewer than {SETTLED_CYCLES} errors at the end of {trace.get('name', 'the trace')}")
    return sum(errors) / len(errors)


def peak_error_ps(trace, start):
    """Largest |error| from cycle start on."""
    errors = [abs(error) for error in trace["error_ps"][start:] if error is not None]
    if not errors:
        raise ValueError(f"no error after cycle {start} in {trace.get('name', 'the trace')}")
    return max(errors)


def settle_cycles(trace, start, limit_ps):
    """Cycles after start until the error stays settled, or None.

    The error is settled from a cycle on when every later whole window of
    32 cycles has an rms distance from the resting error within limit_ps.
    Windows are counted from start, and a window holding an unknown error
    is not settled.
    """
    resting = resting_error_ps(trace)
    errors = trace["error_ps"]
    windows = range(start, len(errors) - WINDOW + 1, WINDOW)
    if not windows:
        raise ValueError(f"no whole window after cycle {start} in {trace.get('name', 'the trace')}")
    settled_from = None
    for first in windows:
        window = errors[first:first + WINDOW]
        quiet = None not in window and \
            (sum((error - resting) ** 2 for error in window) / WINDOW) ** 0.5 <= limit_ps
        if not quiet:
            settled_from = None
        elif settled_from is None:
            settled_from = first
    return None if settled_from is None else settled_from - start


def band_steps_at_limit(trace, start):
    """Band changes after start, and how many came without the code at 0 or 31 first.

    The integer rests at its clamp as code 31 (30 plus the full fraction)
    or code 0, so a band step is allowed only after one of those codes
    since the last change.
    """
    steps = 0
    unearned = 0
    at_limit = False
    for before, after, code in zip(trace["band"][start:], trace["band"][start + 1:], trace["code"][start:]):
        at_limit = at_limit or code in (0, 31)
        if after != before:
            steps += 1
            unearned += not at_limit
            at_limit = False
    return steps, unearned


def follows_step(size, limit_ps):
    """Judge of a period step in TRACK at the cycle STEP_AT."""
    def judge(trace):
        locked = (len(trace["lock"]) > STEP_AT and trace["lock"][STEP_AT - 1]
                  and trace["state"][STEP_AT - 1] == TRACK)
        events = rising_count(trace["lol"][STEP_AT - 1:])
        peak = peak_error_ps(trace, STEP_AT)
        settle = settle_cycles(trace, STEP_AT, limit_ps)
        steps, unearned = band_steps_at_limit(trace, STEP_AT - 1)
        rise = held_lock_cycle(trace["lock"])
        if abs(size) < 0.01:
            passed = locked and events == 0 and steps == 0 and settle is not None
        else:
            passed = locked and unearned == 0 and rise is not None and settle is not None
        shown = "never" if settle is None else f"{settle} cycles"
        return passed, (f"locked before the step {int(bool(locked))}, {events} lol events, peak error {peak:.1f} ps, "
                        f"settled after {shown}, {steps} band steps ({unearned} without the integer at a limit), "
                        f"lock held from cycle {rise}")
    return judge


def locks_within(limit, band=None):
    def judge(trace):
        rise = held_lock_cycle(trace["lock"])
        if rise is None:
            return False, "lock never held"
        if band is not None and trace["band"][-1] != band:
            return False, f"locked at band {trace['band'][-1]}, expected {band}"
        return rise <= limit, f"lock held from cycle {rise} ({rise * 2.5e-3:.2f} us), band {trace['band'][-1]}"
    return judge


def fails_calibration(trace):
    ended = trace["state"][-1] == CAL_FAIL and trace["status"][-1] & CAL_FAIL_BIT
    return bool(ended), f"final state {trace['state'][-1]}, STATUS {trace['status'][-1]:#06x}"


def no_false_lol(trace):
    rise = held_lock_cycle(trace["lock"])
    events = rising_count(trace["lol"])
    return rise is not None and events == 0, f"lock from cycle {rise}, {events} lol events"


def after_acquire(trace, key):
    start = trace["state"].index(ACQUIRE) if ACQUIRE in trace["state"] else len(trace["state"])
    return trace[key][start:]


def no_band_change(trace):
    moves = changes(after_acquire(trace, "band"))
    rise = held_lock_cycle(trace["lock"])
    return moves == 0 and rise is not None, f"{moves} band changes, lock from cycle {rise}"


def one_band_step_then_lock(step_cycle, direction):
    def judge(trace):
        bands = trace["band"][step_cycle:]
        moves = changes(bands)
        moved = bands[-1] - bands[0]
        rise = held_lock_cycle(trace["lock"])
        passed = moves == 1 and moved == direction and rise is not None and rise > step_cycle
        return passed, f"band {bands[0]} to {bands[-1]} in {moves} changes, lock again from cycle {rise}"
    return judge


def band_rests(band):
    def judge(trace):
        start = next(index for index, state in enumerate(trace["state"]) if state != RESET)
        bands = set(trace["band"][start:])
        stuck = bool(trace["status"][-1] & BAND_STUCK_BIT)
        return bands == {band} and stuck, f"bands seen {sorted(bands)}, STATUS band_stuck {int(stuck)}"
    return judge


def relocks_after(event_cycle):
    def judge(trace):
        rise = held_lock_cycle(trace["lock"])
        restarted = RESET in trace["state"][event_cycle:] and BAND_SEARCH in trace["state"][event_cycle:]
        passed = restarted and rise is not None and rise > event_cycle
        return passed, f"searched again: {int(restarted)}, lock again from cycle {rise}, band {trace['band'][-1]}"
    return judge


def reset_known(trace):
    return trace["unknown"] == 0, f"{trace['unknown']} unknown output samples"


# ---------------------------------------------------------------- monitor judges
MONITOR_HOLD   = 256
MONITOR_TARGET = 4096
MONITOR_TOL    = 2
FAILING_TARGET = 4104


def gain_codes(trace, low_code):
    """Codes on the lines through the gain counts, which must be MON_CODE and MON_CODE + 16 alone."""
    request, done = trace["requests"][-1], trace["done_cycles"][-1]
    seen = {code for code, state in zip(trace["code"][request:done], trace["state"][request:done])
            if state == MONITOR}
    return {low_code, low_code + 16} <= seen


def monitor_passes(expect_pass, low_code):
    """A request in lock: counts done, pass bit as expected, lock again within 3 us."""
    def judge(trace):
        if not trace["requests"] or not trace["done_cycles"]:
            return False, f"requests at {trace['requests']}, done at {trace['done_cycles']}"
        done = trace["done_cycles"][-1]
        status = trace["status"][done]
        passed_bit = bool(status & MONITOR_PASS_BIT)
        try:
            count = monitor.count_of(monitor.read(trace, MON_COUNT))
            gain = monitor.gain_of(monitor.read(trace, MON_GAIN))
        except monitor.MonitorError as error:
            return False, str(error)
        rise = held_lock_cycle(trace["lock"])
        relock = None if rise is None else rise - done
        codes = gain_codes(trace, low_code)
        passed = (passed_bit == expect_pass and abs(count - MONITOR_TARGET) <= MONITOR_TOL and gain > 0
                  and codes and relock is not None and relock <= LOCK_LIMIT)
        return passed, (f"MON_COUNT {count}, MON_GAIN {gain}, pass bit {int(passed_bit)}, "
                        f"gain codes {low_code} and {low_code + 16} {'seen' if codes else 'MISSING'}, "
                        f"lock again {relock} cycles after the counts")
    return judge


def search_untouched(trace, baseline):
    """A request during the band search is dropped and leaves the search as it was."""
    dropped = bool(trace["status"][-1] & REQUEST_DROPPED_BIT)
    entered = MONITOR in trace["state"]
    end = trace["state"].index(ACQUIRE) if ACQUIRE in trace["state"] else len(trace["state"])
    same = trace["band"][:end] == baseline["band"][:end] and trace["code"][:end] == baseline["code"][:end]
    rise = held_lock_cycle(trace["lock"])
    return (dropped and not entered and same and rise is not None,
            f"request dropped bit {int(dropped)}, MONITOR entered {int(entered)}, "
            f"search as without the request {int(same)}, lock from cycle {rise}")


def aborted_count():
    """A first count passes; a second, cut short, leads to RESET and no stale bit."""
    def judge(trace):
        if len(trace["requests"]) != 2 or len(trace["done_cycles"]) != 1:
            return False, f"requests at {trace['requests']}, done at {trace['done_cycles']}"
        first_pass = bool(trace["status"][trace["done_cycles"][0]] & MONITOR_PASS_BIT)
        request = trace["requests"][-1]
        states = trace["state"][request:]
        counting = MONITOR in states
        reset = counting and RESET in states[states.index(MONITOR):]
        final = trace["status"][-1]
        stale = bool(final & (MONITOR_PASS_BIT | MONITOR_DONE_BIT))
        rise = held_lock_cycle(trace["lock"])
        passed = first_pass and counting and reset and not stale and rise is not None and rise > request
        return passed, (f"first count pass bit {int(first_pass)}, second count reached RESET {int(reset)}, "
                        f"done or pass bit left {int(stale)}, lock again from cycle {rise}")
    return judge


# ---------------------------------------------------------------- cases
def lock_point(parameters, ratio):
    """Band and real fine code of the target, the band whose code lies nearest 15.5."""
    target_s = 1.0 / (parameters.reference_hz * ratio)
    best = None
    for band in range(32):
        low, high = 0.0, 31.0
        if not parameters.period_s(band, high) <= target_s <= parameters.period_s(band, low):
            continue
        for _ in range(40):
            middle = (low + high) / 2
            if parameters.period_s(band, middle) > target_s:
                low = middle
            else:
                high = middle
        if best is None or abs(low - 15.5) < abs(best[1] - 15.5):
            best = (band, low)
    if best is None:
        raise ValueError(f"no band reaches {1e-9 / target_s:.3f} GHz at {parameters.corner}")
    return best


def cases():
    typical = model.parameters_for("tt_0p70v_25c")
    checks = []

    def add(case, judge, note="", baseline=""):
        checks.append(Check(case, judge, note, baseline))

    add(Case("reset_known", typical, cycles=40, unknown_inputs_in_reset=True), reset_known,
        "fb and early at X while rst_n is low")

    # Lock from reset at every corner and ratio
    for corner in CORNERS:
        parameters = model.parameters_for(corner)
        for ratio in RATIOS:
            add(Case(f"lock_{corner}_{ratio * 0.4:.1f}ghz", parameters, ratio=ratio,
                     **NOISE, cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
                settled(locks_within(LOCK_LIMIT), SIGMA_E_S))

    # Noiseless lock with the target just above and below a whole code, where
    # the first-order modulator rests on one code for about 33 cycles
    for corner in CORNERS:
        parameters = model.parameters_for(corner)
        for ratio in RATIOS:
            band, code = lock_point(parameters, ratio)
            for fraction in REST_FRACTIONS:
                add(Case(f"idle_{corner}_{ratio * 0.4:.1f}ghz_{fraction:.2f}", parameters, ratio=ratio,
                         period_scale=target_scale(parameters, ratio, band, math.floor(code) + fraction),
                         cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
                    settled(locks_within(LOCK_LIMIT), 0.0),
                    f"no noise, target at band {band}, code {math.floor(code) + fraction:.2f}")

    # Targets placed by a shifted period map
    step = (typical.period_s(15, 16) / typical.period_s(16, 16) - 1.0) / 2.0
    boundary = target_scale(typical, 8, 16, 16) * (1.0 + step)
    add(Case("band_boundary", typical, period_scale=boundary, **NOISE,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT), "target half-way between fine 16 of bands 15 and 16")
    add(Case("band_0", typical, period_scale=target_scale(typical, 8, 0, 16), **NOISE,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=0), "target at band 0, code 16")
    add(Case("band_31", typical, period_scale=target_scale(typical, 8, 31, 16), **NOISE,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=31), "target at band 31, code 16")
    add(Case("band_31_code_1_2.4ghz", typical, ratio=6, period_scale=target_scale(typical, 6, 31, 1.0),
             **NOISE, cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=31), "2.4 GHz at band 31, code 1")
    add(Case("beyond_band_0", typical, period_scale=target_scale(typical, 8, 0, 30) * 1.03, cycles=900),
        fails_calibration, "target 3 % faster than band 0 at fine 30")
    add(Case("beyond_band_31", typical, period_scale=target_scale(typical, 8, 31, 0) / 1.03, cycles=900),
        fails_calibration, "target 3 % slower than band 31 at fine 0")

    # Gear shift over the fine fraction, from PRESET into ACQUIRE at fine 16.
    # White noise at the flop is kept here, because the sweep sets sigma_e
    # itself, down to a noiseless rest.
    for sigma in SIGMAS_S:
        for fraction in FRACTIONS:
            add(Case(f"gears_{fraction:.2f}_{sigma * 1e12:.1f}ps", typical,
                     period_scale=target_scale(typical, 8, 16, 16 + fraction), jitter_s=sigma,
                     preset=(16, 16, 0, 0), cycles=900, stop_after_hold=HOLD),
                settled(no_false_lol, sigma), f"target code {16 + fraction:.2f}, sigma_e {sigma * 1e12:.1f} ps")

    # Capture near the clamps at +-1.2 ns of phase, with the codes FINE_PRESET
    # can take. The first fb edge can't come before a whole divided period, so
    # the early entry reaches the PFD as 1.3 ns late at the first edge and
    # 1.2 ns early against the second.
    for target, preset in ((2.5, 2), (28.5, 29)):
        for entry in (1.2e-9, -1.2e-9):
            add(Case(f"capture_{target}_{entry * 1e9:+.1f}ns", typical,
                     period_scale=target_scale(typical, 8, 16, target), preset=(16, preset, 0, 0),
                     entry_error_s=entry, **NOISE, cycles=1000, stop_after_hold=HOLD),
                settled(no_band_change, SIGMA_E_S), f"target code {target}, PRESET code {preset}, first fb edge {entry * 1e9:+.1f} ns")

    # Supply step: the DCO slows by 3 % in TRACK
    step_at = 1100
    scale = target_scale(typical, 8, 16, 20.0)
    add(Case("supply_step", typical, period_scale=scale, **NOISE, cycles=step_at + 1500,
             events=[(step_at, "scale", scale * 1.03)], stop_after_hold=HOLD),
        one_band_step_then_lock(step_at, -1), "target at band 16, code 20, then 3 % slower")

    # Integer saturating in TRACK at the end bands
    scale = target_scale(typical, 8, 0, 28.0)
    add(Case("rest_band_0", typical, period_scale=scale, preset=(0, 28, 0, 1), **NOISE,
             cycles=1200, events=[(300, "scale", scale * 1.03)]),
        band_rests(0), "PRESET TRACK at band 0, code 28, then 3 % slower")
    scale = target_scale(typical, 8, 31, 3.0)
    add(Case("rest_band_31", typical, period_scale=scale, preset=(31, 3, 0, 1), **NOISE,
             cycles=1200, events=[(300, "scale", scale / 1.03)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 3 % faster")
    add(Case("rest_band_31_small_step", typical, period_scale=scale, preset=(31, 3, 0, 1), **NOISE,
             cycles=1200, events=[(300, "scale", scale / 1.02)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 2 % faster")
    add(Case("rest_band_31_1pct", typical, period_scale=scale, preset=(31, 3, 0, 1), **NOISE,
             cycles=1200, events=[(300, "scale", scale / 1.01)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 1 % faster")

    # Period steps in TRACK at reset GAIN, from PRESET at the target
    for corner in CORNERS:
        parameters = model.parameters_for(corner)
        band, code = lock_point(parameters, 8)
        preset = (band, int(code), int(round((code % 1) * 2 ** 14)) % 2 ** 14, 1)
        for size in STEPS:
            for sign in (1, -1):
                add(Case(f"step_{corner}_{sign * size * 100:+.3f}pct", parameters, preset=preset,
                         **NOISE, cycles=STEP_AT + 1500,
                         events=[(STEP_AT, "scale", 1.0 + sign * size)], stop_after_hold=STEP_HOLD),
                    follows_step(size, settled_limit_ps(SIGMA_E_S)),
                    f"3.2 GHz at band {band}, code {code:.2f}, then the period {sign * size * 100:+.3f} %")

    # Mode changes in lock
    add(Case("div_sel_change", typical, ratio=8, **NOISE, cycles=1100 + LOCK_LIMIT + HOLD,
             events=[(1100, "ratio", 6)], stop_after_hold=HOLD),
        relocks_after(1100), "divide by 8, then by 6")
    add(Case("restart", typical, ratio=7, **NOISE, cycles=1100 + LOCK_LIMIT + HOLD,
             events=[(1100, "restart", 1)], stop_after_hold=HOLD),
        relocks_after(1100), "divide by 7, restart bit")

    # Monitor in lock at every ratio, MON_CODE 0, 15 and its reset value 8
    for ratio, low_code in ((6, 0), (7, 15), (8, 8)):
        for name, target in (("pass", MONITOR_TARGET), ("fail", FAILING_TARGET)):
            add(Case(f"monitor_{name}_{ratio * 0.4:.1f}ghz_code{low_code}", typical, ratio=ratio, **NOISE,
                     writes=[(MON_TARGET, target), (MON_CODE, low_code)], monitor_after_hold=MONITOR_HOLD,
                     cycles=20000, stop_after_hold=HOLD),
                monitor_passes(target == MONITOR_TARGET, low_code),
                f"MON_TARGET {target}, MON_CODE {low_code}")

    # Requests the monitor must drop or cut short
    add(Case("monitor_in_search", typical, ratio=8, **NOISE, events=[(200, "monitor", 1)],
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        search_untouched, "request at cycle 200", baseline="lock_tt_0p70v_25c_3.2ghz")
    for kind, value, offset, when in (("ratio", 6, 2000, "frequency count"), ("restart", 1, 7000, "low-code count"),
                                      ("reset", 3, 11000, "high-code count")):
        add(Case(f"monitor_{kind}_in_count", typical, ratio=8, **NOISE, monitor_after_hold=MONITOR_HOLD,
                 monitor_requests=2, monitor_events=[(offset, kind, value)], cycles=34000,
                 stop_after_hold=HOLD),
            aborted_count(), f"{kind} {offset} cycles into the second request, in its {when}")
    return checks


# ---------------------------------------------------------------- main
def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")) / "logic_loop"
    checks = cases()
    try:
        traces = logic_loop.run_cases([check.case for check in checks], folder)
    except logic_loop.LogicLoopError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    failures = 0
    unknown = 0
    by_name = {check.case.name: trace for check, trace in zip(checks, traces)}
    for check, trace in zip(checks, traces):
        if check.baseline:
            passed, detail = check.judge(trace, by_name[check.baseline])
        else:
            passed, detail = check.judge(trace)
        passed = passed and trace["unknown"] == 0
        unknown += trace["unknown"]
        failures += not passed
        verdict = "pass" if passed else "MISS"
        print(f"{verdict} {check.case.name}: {detail}; {check.note}", file=sys.stderr)

    # Cases whose settled error alone is over its limit
    settled_misses = 0
    for check, trace in zip(checks, traces):
        sigma_s = getattr(check.judge, "sigma_s", None)
        if sigma_s is not None and settled_rms_ps(trace) > settled_limit_ps(sigma_s):
            settled_misses += 1

    # DR1 and DR14 counts over their sweeps
    false_lol = sum(rising_count(trace["lol"]) for trace in traces if trace["name"].startswith("gears_"))
    band_moves = sum(changes(after_acquire(trace, "band")) for trace in traces
                     if trace["name"].startswith("capture_"))

    print(f"failures = {failures}")
    print(f"cases = {len(checks)}")
    print(f"false_lol_events = {false_lol}")
    print(f"capture_band_changes = {band_moves}")
    print(f"settled_misses = {settled_misses}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
