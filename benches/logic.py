#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  Self-checking closed-loop bench of the loop logic
# ------------------------------------------------------------------------------
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import logic_loop, model  # noqa: E402
from neetick.logic_loop import (ACQUIRE, BAND_SEARCH, CAL_FAIL, RESET, TRACK, Case,  # noqa: E402
                                changes, held_lock_cycle, rising_count, target_scale)

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
RATIOS = (6, 7, 8)
HOLD = logic_loop.HOLD_CYCLES

# Lock from reset must hold within this many cycles (3 us)
LOCK_LIMIT = 1200

# STATUS bits
CAL_FAIL_BIT = 1 << 2
BAND_STUCK_BIT = 1 << 5

FRACTIONS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
SIGMAS_S = (0.0, 1.5e-12, 3.0e-12)
JITTER_S = 1.5e-12


@dataclass
class Check:
    case: Case
    judge: object
    note: str = ""


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# Settled phase error: rms over the last cycles of a lock, at most the
# flop noise plus the modulator's own dither
SETTLED_CYCLES = 128
DITHER_PS = 2.0


# ---------------------------------------------------------------- judges
# Each returns (passed, note) from a trace.
def settled_rms_ps(trace):
    errors = [error for error in trace["error_ps"][-SETTLED_CYCLES:] if error is not None]
    if len(errors) < SETTLED_CYCLES:
        return float("inf")
    mean = sum(errors) / len(errors)
    return (sum((error - mean) ** 2 for error in errors) / len(errors)) ** 0.5


def settled(judge, sigma_s):
    def combined(trace):
        passed, note = judge(trace)
        rms = settled_rms_ps(trace)
        limit = sigma_s * 1e12 + DITHER_PS
        return passed and rms <= limit, f"{note}, settled error {rms:.2f} ps rms (limit {limit:.1f})"
    return combined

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


# ---------------------------------------------------------------- cases
def cases():
    typical = model.parameters_for("tt_0p70v_25c")
    checks = []

    def add(case, judge, note=""):
        checks.append(Check(case, judge, note))

    add(Case("reset_known", typical, cycles=40, unknown_inputs_in_reset=True), reset_known,
        "fb and early at X while rst_n is low")

    # Lock from reset at every corner and ratio
    for corner in CORNERS:
        parameters = model.parameters_for(corner)
        for ratio in RATIOS:
            add(Case(f"lock_{corner}_{ratio * 0.4:.1f}ghz", parameters, ratio=ratio, jitter_s=JITTER_S,
                     cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
                settled(locks_within(LOCK_LIMIT), JITTER_S))

    # Targets placed by a shifted period map
    step = (typical.period_s(15, 16) / typical.period_s(16, 16) - 1.0) / 2.0
    boundary = target_scale(typical, 8, 16, 16) * (1.0 + step)
    add(Case("band_boundary", typical, period_scale=boundary, jitter_s=JITTER_S,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT), "target half-way between fine 16 of bands 15 and 16")
    add(Case("band_0", typical, period_scale=target_scale(typical, 8, 0, 16), jitter_s=JITTER_S,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=0), "target at band 0, code 16")
    add(Case("band_31", typical, period_scale=target_scale(typical, 8, 31, 16), jitter_s=JITTER_S,
             cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=31), "target at band 31, code 16")
    add(Case("band_31_code_1_2.4ghz", typical, ratio=6, period_scale=target_scale(typical, 6, 31, 1.0),
             jitter_s=JITTER_S, cycles=LOCK_LIMIT + HOLD, stop_after_hold=HOLD),
        locks_within(LOCK_LIMIT, band=31), "2.4 GHz at band 31, code 1")
    add(Case("beyond_band_0", typical, period_scale=target_scale(typical, 8, 0, 30) * 1.03, cycles=900),
        fails_calibration, "target 3 % faster than band 0 at fine 30")
    add(Case("beyond_band_31", typical, period_scale=target_scale(typical, 8, 31, 0) / 1.03, cycles=900),
        fails_calibration, "target 3 % slower than band 31 at fine 0")

    # Gear shift over the fine fraction, from PRESET into ACQUIRE at fine 16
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
                     entry_error_s=entry, jitter_s=JITTER_S, cycles=1000, stop_after_hold=HOLD),
                settled(no_band_change, JITTER_S), f"target code {target}, PRESET code {preset}, first fb edge {entry * 1e9:+.1f} ns")

    # Supply step: the DCO slows by 3 % in TRACK
    step_at = 1100
    scale = target_scale(typical, 8, 16, 20.0)
    add(Case("supply_step", typical, period_scale=scale, jitter_s=JITTER_S, cycles=step_at + 1500,
             events=[(step_at, "scale", scale * 1.03)], stop_after_hold=HOLD),
        one_band_step_then_lock(step_at, -1), "target at band 16, code 20, then 3 % slower")

    # Integer saturating in TRACK at the end bands
    scale = target_scale(typical, 8, 0, 28.0)
    add(Case("rest_band_0", typical, period_scale=scale, preset=(0, 28, 0, 1), jitter_s=JITTER_S,
             cycles=1200, events=[(300, "scale", scale * 1.03)]),
        band_rests(0), "PRESET TRACK at band 0, code 28, then 3 % slower")
    scale = target_scale(typical, 8, 31, 3.0)
    add(Case("rest_band_31", typical, period_scale=scale, preset=(31, 3, 0, 1), jitter_s=JITTER_S,
             cycles=1200, events=[(300, "scale", scale / 1.03)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 3 % faster")
    add(Case("rest_band_31_small_step", typical, period_scale=scale, preset=(31, 3, 0, 1), jitter_s=JITTER_S,
             cycles=1200, events=[(300, "scale", scale / 1.02)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 2 % faster")
    add(Case("rest_band_31_1pct", typical, period_scale=scale, preset=(31, 3, 0, 1), jitter_s=JITTER_S,
             cycles=1200, events=[(300, "scale", scale / 1.01)]),
        band_rests(31), "PRESET TRACK at band 31, code 3, then 1 % faster")

    # Mode changes in lock
    add(Case("div_sel_change", typical, ratio=8, jitter_s=JITTER_S, cycles=1100 + LOCK_LIMIT + HOLD,
             events=[(1100, "ratio", 6)], stop_after_hold=HOLD),
        relocks_after(1100), "divide by 8, then by 6")
    add(Case("restart", typical, ratio=7, jitter_s=JITTER_S, cycles=1100 + LOCK_LIMIT + HOLD,
             events=[(1100, "restart", 1)], stop_after_hold=HOLD),
        relocks_after(1100), "divide by 7, restart bit")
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
    for check, trace in zip(checks, traces):
        passed, detail = check.judge(trace)
        passed = passed and trace["unknown"] == 0
        unknown += trace["unknown"]
        failures += not passed
        verdict = "pass" if passed else "MISS"
        print(f"{verdict} {check.case.name}: {detail}; {check.note}", file=sys.stderr)

    # DR1 and DR14 counts over their sweeps
    false_lol = sum(rising_count(trace["lol"]) for trace in traces if trace["name"].startswith("gears_"))
    band_moves = sum(changes(after_acquire(trace, "band")) for trace in traces
                     if trace["name"].startswith("capture_"))

    print(f"failures = {failures}")
    print(f"cases = {len(checks)}")
    print(f"false_lol_events = {false_lol}")
    print(f"capture_band_changes = {band_moves}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
