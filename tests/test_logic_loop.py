# ------------------------------------------------------------------------------
# test_logic_loop.py  Closed-loop harness against a stand-in plant
# ------------------------------------------------------------------------------
import math
import random
from dataclasses import dataclass
from pathlib import Path

import pytest

from neetick import logic_loop

TESTS = Path(__file__).resolve().parent
STAND_IN = "test_logic_loop:StandInPlant"


# ---------------------------------------------------------------- stand-in plant
# A small sampled plant with the shape of the loop model: a period map with a
# switched-capacitor band and constant-step fine code, a divider, a linear
# proportional path and a noisy bang-bang decision.
@dataclass
class StandInParameters:
    corner: str = "stand_in"
    reference_hz: float = 400e6
    base_s: float = 300e-12
    band_ratio: float = 0.056
    proportional_gain: float = 0.2
    divider_delay_s: float = 0.0
    flop_offset_s: float = 0.0
    latency_cycles: int = 2

    def period_s(self, band, code):
        return self.base_s * (1.0 + self.band_ratio * band) * (1.0 - code / 512.0)


@dataclass
class StandInStep:
    fb_times_s: list
    early: bool | None
    error_s: float | None


class StandInPlant:
    def __init__(self, parameters, ratio=8, seed=1, jitter_s=0.0, period_jitter_s=0.0):
        self.parameters = parameters
        self.ratio = ratio
        self.random = random.Random(seed)
        self.jitter_s = jitter_s
        self.period_scale = 1.0
        self.cycles_left = None
        self.last_error_s = None

    def step(self, band, code, run, pfd_en, div_running):
        reference_s = 1.0 / self.parameters.reference_hz
        if not (run and div_running):
            self.cycles_left = None
            self.last_error_s = None
            return StandInStep([], None, None)
        period = self.parameters.period_s(band, code) * self.period_scale
        if self.cycles_left is None:
            self.cycles_left = self.ratio + self.parameters.divider_delay_s / period

        # Proportional path: a late fb speeds the next edge
        if pfd_en and self.last_error_s is not None:
            shift = -self.parameters.proportional_gain * self.last_error_s
            self.cycles_left = max(self.cycles_left + shift / period, 1e-3)

        times = []
        elapsed = 0.0
        while elapsed + self.cycles_left * period < reference_s:
            elapsed += self.cycles_left * period
            times.append(elapsed)
            self.cycles_left = float(self.ratio)
        self.cycles_left -= (reference_s - elapsed) / period

        # Error at the next edge from the nearer fb edge
        after = self.cycles_left * period
        before = (times[-1] - reference_s) if times else -math.inf
        error = before if -before < after else after
        self.last_error_s = error
        noisy = error + self.random.gauss(0.0, self.jitter_s) + self.parameters.flop_offset_s
        return StandInStep(times, noisy < 0.0, error)


# ---------------------------------------------------------------- harness figures
def test_held_lock_cycle():
    lock = [0] * 10 + [1] * 5 + [0] * 3 + [1] * 300
    assert logic_loop.held_lock_cycle(lock, hold=256) == 18


def test_held_lock_cycle_too_short_or_lost():
    assert logic_loop.held_lock_cycle([0] * 10 + [1] * 100, hold=256) is None
    assert logic_loop.held_lock_cycle([1] * 300 + [0], hold=256) is None
    assert logic_loop.held_lock_cycle([], hold=256) is None


def test_rising_count_and_changes():
    assert logic_loop.rising_count([0, 1, 1, 0, 1, 0]) == 2
    assert logic_loop.rising_count([1, 1, 1]) == 0
    assert logic_loop.changes([3, 3, 4, 4, 3]) == 2


def held_trace(rise, length, name="held"):
    return {"name": name, "lock": [0] * rise + [1] * (length - rise)}


def test_held_lock_us_known_answer():
    assert logic_loop.held_lock_us(held_trace(400, 656)) == pytest.approx(1.0)
    assert logic_loop.held_lock_us(held_trace(800, 1056)) == pytest.approx(2.0)
    relock = {"lock": [0] * 100 + [1] * 300 + [0] * 200 + [1] * 256}
    assert logic_loop.held_lock_us(relock) == pytest.approx(600 * 2.5e-3)


@pytest.mark.parametrize("trace", [
    {},
    {"lock": []},
    {"name": "short", "lock": [0] * 400 + [1] * 255},
    {"name": "lost", "lock": [0] * 400 + [1] * 300 + [0]},
    {"name": "garbled", "lock": [0] * 400 + [1] * 100 + [None] + [1] * 256},
    {"name": "two", "lock": [0] * 400 + [2] * 256},
    None,
])
def test_held_lock_us_fails_on_a_bad_trace(trace):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.held_lock_us(trace)


def test_worst_in_both_orders():
    assert logic_loop.worst({"seed1": 1.8, "seed2": 2.6}) == ("seed2", 2.6)
    assert logic_loop.worst({"seed2": 2.6, "seed1": 1.8}) == ("seed2", 2.6)
    assert logic_loop.worst({"seed1": -3.0, "seed2": -1.0}) == ("seed2", -1.0)


@pytest.mark.parametrize("figures", [{}, {"seed1": 1.0, "seed2": math.nan}, {"seed1": math.inf},
                                     {"seed1": None}, {"seed1": "2.0"}])
def test_worst_fails_on_missing_figures(figures):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.worst(figures)


def quiet_trace(errors=None, shifts=None, length=2048):
    errors = errors if errors is not None else [0.0] * length
    shifts = shifts if shifts is not None else [12] * length
    status = [(shift << 12) | (logic_loop.TRACK << 8) | 0x1 for shift in shifts]
    return {"name": "quiet", "error_ps": errors, "status": status}


def test_track_rms_known_answer():
    # 40 ps of entry error in the first half is not judged
    errors = [40.0] * 1024 + [5.0 + 3.0 * (-1) ** n for n in range(1024)]
    assert logic_loop.track_rms_ps(quiet_trace(errors)) == pytest.approx(3.0)
    assert logic_loop.track_rms_ps(quiet_trace([2.0 * e for e in errors])) == pytest.approx(6.0)


def test_track_rms_is_about_the_mean():
    ramp = [0.0] * 1024 + [-2.0 + 4.0 * n / 1023 for n in range(1024)]
    rms = logic_loop.track_rms_ps(quiet_trace(ramp))
    assert rms == pytest.approx(logic_loop.track_rms_ps(quiet_trace([e + 7.0 for e in ramp])))
    assert rms == pytest.approx(2.0 / math.sqrt(3), rel=2e-3)


@pytest.mark.parametrize("errors", [
    [1.0, -1.0] * 1000,
    [1.0, -1.0] * 1023 + [None, 1.0],
    [1.0, -1.0] * 1023 + [math.nan, 1.0],
    [1.0, -1.0] * 1023 + ["1.0", 1.0],
])
def test_track_rms_fails_on_a_short_or_garbled_trace(errors):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.track_rms_ps(quiet_trace(errors))


def test_track_rms_fails_without_errors():
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.track_rms_ps({"name": "no_errors", "status": [0xC401] * 2048})


def test_above_gear_known_answer():
    shifts = [4] * 1024 + [12] * 768 + [10] * 192 + [11] * 64
    assert logic_loop.above_gear_pct(quiet_trace(shifts=shifts)) == pytest.approx(25.0)
    slower = [12] * 1024 + [13] * 512 + [14] * 512
    assert logic_loop.above_gear_pct(quiet_trace(shifts=slower)) == 0.0
    assert logic_loop.above_gear_pct(quiet_trace(shifts=[12] * 1024 + [6] * 1024)) == 100.0


def test_above_gear_reads_the_shift_field_only():
    # State, lock and band flags below bit 12 must not count as a gear
    status = [0x0000] * 1024 + [0xC000 | 0x07FF] * 512 + [0xB000] * 512
    assert logic_loop.above_gear_pct({"status": status}) == pytest.approx(50.0)
    assert logic_loop.above_gear_pct({"status": status}, last_shift=11) == 0.0


@pytest.mark.parametrize("status", [
    [0xC000] * 2000,
    [0xC000] * 2047 + [None],
    [0xC000] * 2047 + [0x10000],
    [0xC000] * 2047 + [-1],
    [0xC000] * 2047 + [12.0],
    [],
])
def test_above_gear_fails_on_a_short_or_garbled_trace(status):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.above_gear_pct({"status": status})


def test_highest_gear_known_answer():
    shifts = [4] * 1024 + [12] * 768 + [8] * 192 + [10] * 64
    assert logic_loop.highest_gear_shift(quiet_trace(shifts=shifts)) == 8
    assert logic_loop.highest_gear_shift(quiet_trace(shifts=[12] * 2048)) == 12
    status = [0x0000] * 1024 + [0xC000 | 0x0FFF] * 1024
    assert logic_loop.highest_gear_shift({"status": status}) == 12


@pytest.mark.parametrize("status", [[0xC000] * 2000, [0xC000] * 2047 + [None], [0xC000] * 2047 + [0x10000], []])
def test_highest_gear_fails_on_a_short_or_garbled_trace(status):
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.highest_gear_shift({"status": status})


def test_least_in_both_orders():
    assert logic_loop.least({"seed1": 8, "seed2": 12}) == ("seed1", 8)
    assert logic_loop.least({"seed2": 12, "seed1": 8}) == ("seed1", 8)
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.least({})
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.least({"seed1": 8, "seed2": None})


def test_target_scale_places_the_target():
    parameters = StandInParameters()
    scale = logic_loop.target_scale(parameters, 8, 10, 20.5)
    assert parameters.period_s(10, 20.5) * scale == pytest.approx(312.5e-12)
    assert logic_loop.target_scale(parameters, 6, 10, 20.5) == pytest.approx(scale * 8 / 6)


def test_stand_in_plant_divides():
    plant = StandInPlant(StandInParameters(), ratio=8)
    plant.period_scale = logic_loop.target_scale(plant.parameters, 8, 16, 16)
    edges = sum(len(plant.step(16, 16, True, False, True).fb_times_s) for _ in range(100))
    assert edges in (99, 100)
    assert plant.step(16, 16, False, False, False).early is None


# ---------------------------------------------------------------- closed loop
@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    parameters = StandInParameters()
    cases = [
        logic_loop.Case("search_lock", parameters, period_scale=logic_loop.target_scale(parameters, 8, 12, 20.3),
                        cycles=2500, jitter_s=1.5e-12, plant=STAND_IN),
        logic_loop.Case("beyond_band_0", parameters, period_scale=logic_loop.target_scale(parameters, 8, 0, 30) * 1.04,
                        cycles=900, plant=STAND_IN),
        logic_loop.Case("preset_track", parameters, period_scale=logic_loop.target_scale(parameters, 8, 5, 21.5),
                        preset=(5, 21, 8192, 1), cycles=600, plant=STAND_IN),
    ]
    return logic_loop.run_cases(cases, tmp_path_factory.mktemp("logic_loop"), extra_path=[TESTS])


def test_search_locks(traces):
    trace = traces[0]
    assert trace["unknown"] == 0
    assert logic_loop.BAND_SEARCH in trace["state"] and logic_loop.FINE_PRESET in trace["state"]
    rise = logic_loop.held_lock_cycle(trace["lock"])
    assert rise is not None and rise < 1200, rise
    assert abs(trace["band"][-1] - 12) <= 1


def test_beyond_band_0_fails_calibration(traces):
    trace = traces[1]
    assert trace["state"][-1] == logic_loop.CAL_FAIL
    assert trace["status"][-1] & 0x4


def test_preset_starts_in_track(traces):
    trace = traces[2]
    assert logic_loop.BAND_SEARCH not in trace["state"]
    assert trace["band"][-1] == 5 and logic_loop.held_lock_cycle(trace["lock"], hold=200) is not None


def test_missing_plant_fails(tmp_path):
    case = logic_loop.Case("no_plant", StandInParameters(), plant="test_logic_loop:NoSuchPlant", cycles=20)
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.run_cases([case], tmp_path, extra_path=[TESTS])


# ---------------------------------------------------------------- model plant
def test_lock_time_with_the_model(tmp_path):
    from neetick import model

    lock_us = logic_loop.lock_time_us(model.parameters_for("tt_0p70v_25c"), 8, tmp_path, seed=3,
                                      period_jitter_s=0.75e-12)
    assert 1.0 < lock_us < 3.0


def test_lock_time_out_of_range_raises(tmp_path):
    from neetick import model

    # A DCO near 2 GHz at every band and code can't reach 3.2 GHz
    points = tuple((band, code, 500e-12 - code * 1e-12) for band in (0, 31) for code in (0, 31))
    typical = model.parameters_for("tt_0p70v_25c")
    parameters = model.Parameters("nokit", period_points=points, transfer_skews_s=typical.transfer_skews_s,
                                  transfer_shift_s=typical.transfer_shift_s)
    with pytest.raises(logic_loop.LogicLoopError):
        logic_loop.lock_time_us(parameters, 8, tmp_path)


# ---------------------------------------------------------------- bench judges
def bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_bench", TESTS.parent / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trace_of(length, **lists):
    trace = {"state": [logic_loop.TRACK] * length, "lock": [1] * length, "lol": [0] * length,
             "band": [16] * length, "code": [16] * length, "status": [0] * length,
             "error_ps": [0.0] * length, "unknown": 0}
    trace.update(lists)
    return trace


def test_settled_rms_known_answer():
    logic = bench()
    errors = [3.0, -3.0] * 100
    assert logic.settled_rms_ps(trace_of(200, error_ps=errors)) == pytest.approx(3.0)
    assert logic.settled_rms_ps(trace_of(200, error_ps=[5.0 + e for e in errors])) == pytest.approx(3.0)
    assert logic.settled_rms_ps(trace_of(50, error_ps=errors[:50])) == float("inf")


def test_settled_rms_catches_a_doubling():
    logic = bench()
    judge = logic.settled(lambda trace: (True, "ok"), 1.5e-12)
    assert judge(trace_of(200, error_ps=[3.0, -3.0] * 100))[0]
    assert not judge(trace_of(200, error_ps=[6.0, -6.0] * 100))[0]


def test_band_step_judge_needs_the_right_direction():
    logic = bench()
    bands = [16] * 200 + [15] * 600
    lock = [1] * 100 + [0] * 200 + [1] * 500
    trace = trace_of(800, band=bands, lock=lock)
    assert logic.one_band_step_then_lock(100, -1)(trace)[0]
    assert not logic.one_band_step_then_lock(100, +1)(trace)[0]
    assert not logic.one_band_step_then_lock(100, -1)(trace_of(800, band=[16] * 200 + [15] * 300 + [14] * 300,
                                                               lock=lock))[0]


def test_calibration_failure_needs_state_and_bit():
    logic = bench()
    states = [logic_loop.CAL_FAIL] * 10
    assert logic.fails_calibration(trace_of(10, state=states, status=[0x0604] * 10))[0]
    assert not logic.fails_calibration(trace_of(10, state=states, status=[0x0600] * 10))[0]
    assert not logic.fails_calibration(trace_of(10, status=[0x0404] * 10))[0]


def test_band_rest_judge_sees_a_wrap():
    logic = bench()
    status = [logic.BAND_STUCK_BIT] * 300
    assert logic.band_rests(31)(trace_of(300, band=[31] * 300, status=status))[0]
    assert not logic.band_rests(31)(trace_of(300, band=[31] * 200 + [0] * 100, status=status))[0]
    assert not logic.band_rests(31)(trace_of(300, band=[31] * 300))[0]


def test_settled_judge_carries_its_sigma():
    logic = bench()
    assert logic.settled(lambda trace: (True, ""), 3e-12).sigma_s == 3e-12
    assert logic.settled_limit_ps(1.5e-12) == pytest.approx(3.5)
