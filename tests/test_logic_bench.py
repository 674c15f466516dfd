# ------------------------------------------------------------------------------
# test_logic_bench.py  Figures and judges of the logic bench
# ------------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic as bench  # noqa: E402
from neetick import logic_loop, model  # noqa: E402
from neetick.logic_loop import ACQUIRE, BAND_SEARCH, CAL_FAIL, FINE_PRESET, RESET, TRACK  # noqa: E402

LIMIT_PS = 3.5


def trace_of(errors, **others):
    trace = {"name": "made", "error_ps": list(errors)}
    trace.update(others)
    return trace


def alternating(count, size=0.5, centre=0.0):
    return [centre + (size if index % 2 else -size) for index in range(count)]


# ---------------------------------------------------------------- settle cycles
def test_settles_after_a_standing_error():
    errors = [0.0] * 100 + [10.0] * 64 + alternating(256)
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) == 64


def test_settle_scales_with_the_disturbance():
    errors = [0.0] * 100 + [10.0] * 128 + alternating(256)
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) == 128


def test_quiet_before_a_late_excursion_is_not_settled():
    errors = [0.0] * 100 + alternating(32) + [-10.0] * 32 + alternating(256)
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) == 64


def test_settle_is_measured_from_the_resting_error():
    # The loop rests at -2 ps, so -2 ps is settled and +2 ps is 4 ps away
    resting = alternating(256, centre=-2.0)
    assert bench.settle_cycles(trace_of([0.0] * 100 + resting), 100, LIMIT_PS) == 0
    errors = [0.0] * 100 + [2.0] * 32 + resting
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) == 32


def test_limit_is_rms():
    # 3 ps of rms is within 3.5, 4 ps is not
    assert bench.settle_cycles(trace_of([0.0] * 32 + alternating(32, 3.0) + [0.0] * 256), 32, LIMIT_PS) == 0
    assert bench.settle_cycles(trace_of([0.0] * 32 + alternating(32, 4.0) + [0.0] * 256), 32, LIMIT_PS) == 32


def test_never_settled():
    errors = [0.0] * 100 + alternating(256, 10.0)
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) is None


def test_unknown_error_is_not_settled():
    errors = [0.0] * 100 + alternating(256)
    errors[140] = None
    assert bench.settle_cycles(trace_of(errors), 100, LIMIT_PS) == 64


@pytest.mark.parametrize("errors, start", [
    ([0.0] * 100, 0),
    ([0.0] * 300, 290),
    ([None] * 300, 0),
    ([], 0),
])
def test_settle_needs_a_rest_and_a_window(errors, start):
    with pytest.raises(ValueError):
        bench.settle_cycles(trace_of(errors), start, LIMIT_PS)


# ---------------------------------------------------------------- peak error
def test_peak_takes_either_sign_in_either_order():
    assert bench.peak_error_ps(trace_of([1.0, -7.0, 5.0]), 0) == 7.0
    assert bench.peak_error_ps(trace_of([1.0, 5.0, -7.0]), 0) == 7.0
    assert bench.peak_error_ps(trace_of([1.0, 7.0, -5.0]), 0) == 7.0


def test_peak_starts_at_the_step():
    assert bench.peak_error_ps(trace_of([50.0, None, 1.0, -3.0]), 1) == 3.0


def test_peak_needs_an_error():
    with pytest.raises(ValueError):
        bench.peak_error_ps(trace_of([5.0, None, None]), 1)


# ---------------------------------------------------------------- band steps
def test_band_step_after_the_clamp_is_earned():
    trace = {"band": [16] * 5 + [15] * 5, "code": [20, 25, 31, 31, 31, 10, 12, 14, 15, 15]}
    assert bench.band_steps_at_limit(trace, 0) == (1, 0)


def test_band_step_without_the_clamp_is_not():
    trace = {"band": [16] * 5 + [15] * 5, "code": [20, 25, 29, 30, 30, 10, 12, 14, 15, 15]}
    assert bench.band_steps_at_limit(trace, 0) == (1, 1)


def test_each_band_step_needs_its_own_clamp():
    trace = {"band": [16, 16, 17, 17, 18, 18], "code": [0, 0, 30, 20, 20, 20]}
    assert bench.band_steps_at_limit(trace, 0) == (2, 1)
    trace = {"band": [16, 16, 17, 17, 18, 18], "code": [20, 20, 3, 0, 20, 20]}
    assert bench.band_steps_at_limit(trace, 0) == (2, 1)


# ---------------------------------------------------------------- phases
def phase_trace(states, lock_from):
    lock = [0] * lock_from + [1] * (len(states) - lock_from)
    return {"name": "made", "state": states, "lock": lock}


def test_phases_sum_to_the_lock():
    states = [RESET] * 18 + [BAND_SEARCH] * 436 + [FINE_PRESET] * 261 + [ACQUIRE] * 128 + [TRACK] * 300
    phases = logic_loop.phase_cycles(phase_trace(states, 18 + 436 + 261 + 128 + 32))
    assert phases == {"reset": 18, "band_search": 436, "fine_preset": 261, "acquire": 128, "track": 32}


def test_phases_add_a_second_stay():
    states = [RESET] * 18 + [BAND_SEARCH] * 436 + [FINE_PRESET] * 1 + [ACQUIRE] * 128 + [TRACK] * 64 \
        + [ACQUIRE] * 160 + [TRACK] * 400
    phases = logic_loop.phase_cycles(phase_trace(states, 18 + 436 + 1 + 128 + 64 + 160 + 96))
    assert phases["acquire"] == 288 and phases["track"] == 160


@pytest.mark.parametrize("states, lock_from", [
    ([RESET] * 18 + [TRACK] * 100, 20),
    ([RESET] * 18 + [CAL_FAIL] * 10 + [TRACK] * 400, 100),
])
def test_phases_fail_without_a_held_lock(states, lock_from):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.phase_cycles(phase_trace(states, lock_from))


# ---------------------------------------------------------------- lock point
@dataclass
class MadeParameters:
    corner: str = "made"
    reference_hz: float = 400e6
    base_s: float = 300e-12

    def period_s(self, band, code):
        if not (0 <= band <= 31 and 0 <= code <= 31):
            raise ValueError("outside the map")
        return self.base_s * (1.0 + 0.056 * band) * (1.0 - code / 512.0)


def test_lock_point_hits_the_target_nearest_mid_code():
    parameters = MadeParameters()
    band, code = bench.lock_point(parameters, 8)
    assert parameters.period_s(band, code) == pytest.approx(312.5e-12, rel=1e-6)
    for other in range(32):
        try:
            low = parameters.period_s(other, 31.0)
            high = parameters.period_s(other, 0.0)
        except ValueError:
            continue
        if low <= 312.5e-12 <= high:
            other_code = 512.0 * (1.0 - 312.5e-12 / (parameters.base_s * (1.0 + 0.056 * other)))
            assert abs(code - 15.5) <= abs(other_code - 15.5) + 1e-6


def test_lock_point_out_of_reach():
    with pytest.raises(ValueError):
        bench.lock_point(MadeParameters(base_s=100e-12), 8)


# ---------------------------------------------------------------- step judge
def step_trace(lol_at=None, band_change_at=None, code_at_limit=False, relock=True):
    cycles = bench.STEP_AT + 800
    lock = [1] * cycles
    lol = [0] * cycles
    state = [TRACK] * cycles
    if lol_at is not None:
        lol[lol_at:] = [1] * (cycles - lol_at)
        lock[lol_at:lol_at + 200] = [0] * 200
        state[lol_at:lol_at + 200] = [ACQUIRE] * 200
        if not relock:
            lock[lol_at:] = [0] * (cycles - lol_at)
    band = [16] * cycles
    code = [16] * cycles
    if band_change_at is not None:
        band[band_change_at:] = [15] * (cycles - band_change_at)
        if code_at_limit:
            code[band_change_at - 3:band_change_at] = [31] * 3
    errors = [0.0] * bench.STEP_AT + [20.0] * 64 + alternating(cycles - bench.STEP_AT - 64)
    return {"name": "made", "lock": lock, "lol": lol, "state": state, "band": band, "code": code,
            "error_ps": errors}


def test_small_step_passes_and_reports():
    passed, detail = bench.follows_step(0.0015, LIMIT_PS)(step_trace())
    assert passed, detail
    assert "0 lol events" in detail and "peak error 20.0 ps" in detail and "settled after 64 cycles" in detail


def test_small_step_with_lol_fails():
    passed, detail = bench.follows_step(0.0015, LIMIT_PS)(step_trace(lol_at=bench.STEP_AT + 200))
    assert not passed and "1 lol events" in detail


def test_small_step_with_band_step_fails():
    trace = step_trace(band_change_at=bench.STEP_AT + 100, code_at_limit=True)
    assert not bench.follows_step(0.00015, LIMIT_PS)(trace)[0]


def test_large_step_may_set_lol_and_must_relock():
    assert bench.follows_step(0.015, LIMIT_PS)(step_trace(lol_at=bench.STEP_AT + 200))[0]
    assert not bench.follows_step(0.015, LIMIT_PS)(step_trace(lol_at=bench.STEP_AT + 200, relock=False))[0]


def test_large_step_band_step_needs_the_clamp():
    earned = step_trace(band_change_at=bench.STEP_AT + 100, code_at_limit=True)
    unearned = step_trace(band_change_at=bench.STEP_AT + 100, code_at_limit=False)
    assert bench.follows_step(0.015, LIMIT_PS)(earned)[0]
    assert not bench.follows_step(0.015, LIMIT_PS)(unearned)[0]


def test_step_needs_lock_before_it():
    trace = step_trace()
    trace["lock"][:bench.STEP_AT] = [0] * bench.STEP_AT
    trace["state"][:bench.STEP_AT] = [ACQUIRE] * bench.STEP_AT
    assert not bench.follows_step(0.0015, LIMIT_PS)(trace)[0]


# ---------------------------------------------------------------- lock time study
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import logic_lock_time as study  # noqa: E402


def test_worst_row_in_either_order():
    early = {"lock_cycle": 900, "seed": 1}
    late = {"lock_cycle": 1100, "seed": 2}
    assert study.worst_row([early, late]) is late
    assert study.worst_row([late, early]) is late


def test_worst_row_never_held_is_worst():
    never = {"lock_cycle": None, "seed": 3}
    assert study.worst_row([{"lock_cycle": 1100, "seed": 2}, never]) is never
    assert study.worst_row([never, {"lock_cycle": 0, "seed": 4}]) is never


def test_worst_row_needs_runs():
    with pytest.raises(ValueError):
        study.worst_row([])


def test_study_places_each_fraction_above_the_whole_code():
    made = study.cases([0.0], seeds=[1], edge_s=0.5e-12, fractions=[0.03, 0.97])
    assert len(made) == 3 * 3 * 2
    for case in made:
        corner, ratio, _, _, fraction = case.name.split("/")
        band, code = model.lock_point(case.parameters, int(ratio))
        target = 1.0 / (case.parameters.reference_hz * int(ratio))
        placed = case.parameters.period_s(band, math.floor(code) + float(fraction)) * case.period_scale
        assert placed == pytest.approx(target, rel=1e-9)
        assert case.jitter_s == 0.5e-12 and case.period_jitter_s == 0.0
    kept = study.cases([0.75e-12], seeds=[1, 2])
    assert {case.period_scale for case in kept} == {1.0} and len(kept) == 3 * 3 * 2
