# ------------------------------------------------------------------------------
# test_model.py  Sampled loop model against known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from neetick import model

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")


def linear(kp, corner="tt_0p70v_25c", **changes):
    """Typed-in parameters with a straight D(e) = kp * e."""
    typed = model.parameters_for(corner)
    skews = tuple(np.linspace(-100e-12, 100e-12, 21))
    fields = dict(period_points=typed.period_points, transfer_skews_s=skews,
                  transfer_shift_s=tuple(-kp * s for s in skews), divider_delay_s=typed.divider_delay_s,
                  flop_offset_s=typed.flop_offset_s)
    fields.update(changes)
    return model.Parameters(corner, **fields)


# ---------------------------------------------------------------- parameters
@pytest.mark.parametrize("corner", CORNERS)
def test_typed_in_corners_reach_every_ratio(corner):
    parameters = model.parameters_for(corner)
    for ratio in model.RATIOS:
        band, code = model.lock_point(parameters, ratio)
        assert parameters.period_s(band, code) * ratio == pytest.approx(2.5e-9, rel=1e-9)


def test_unknown_corner_fails():
    with pytest.raises(model.ModelError):
        model.parameters_for("nokit_tt")


def test_period_map_interpolates_code_and_band():
    points = ((0, 0, 300e-12), (0, 31, 280e-12), (10, 0, 400e-12), (10, 31, 380e-12))
    parameters = linear(0.1, period_points=points)
    assert parameters.period_s(0, 15.5) == pytest.approx(290e-12)
    assert parameters.period_s(5, 0) == pytest.approx(350e-12)
    assert parameters.period_s(5, 31) < parameters.period_s(5, 0)


@pytest.mark.parametrize("points", [(), ((0, 0, 300e-12),), ((0, 0, 300e-12), (0, 40, 280e-12)),
                                    ((0, 0, 300e-12), (0, 31, math.nan))])
def test_garbled_period_map_fails(points):
    with pytest.raises(model.ModelError):
        linear(0.1, period_points=points)


@pytest.mark.parametrize("skews, shifts", [((), ()), ((-1e-12, 0.0, 1e-12), (0.0, 0.0)),
                                           ((1e-12, 0.0, -1e-12), (0.0, 0.0, 0.0)),
                                           ((1e-12, 2e-12, 3e-12), (0.0, 0.0, 0.0))])
def test_garbled_transfer_fails(skews, shifts):
    with pytest.raises(model.ModelError):
        linear(0.1, transfer_skews_s=skews, transfer_shift_s=shifts)


def test_proportional_gain_reads_the_slope_near_zero():
    # slope 0.26 within 5 ps and 0.13 beyond, as the PFD's faster clear gives
    skews = np.array([-40, -15, -5, 0, 5, 15, 40]) * 1e-12
    drive = np.array([-40 * 0.13 - 0.65, -15 * 0.13 - 0.65, -1.3, 0, 1.3, 15 * 0.13 + 0.65, 40 * 0.13 + 0.65]) * 1e-12
    parameters = linear(0.1, transfer_skews_s=tuple(skews), transfer_shift_s=tuple(-drive))
    assert parameters.proportional_gain(1e-12) == pytest.approx(0.26, rel=0.02)
    assert parameters.proportional_gain(30e-12) < 0.2


# ---------------------------------------------------------------- proportional path
def test_proportional_path_decays_by_one_less_kp():
    errors = model.step_response(linear(0.13), {}, 6, 0.0, start_error_s=40e-12)
    assert errors == pytest.approx(40e-12 * 0.87 ** np.arange(6), rel=1e-9)


def test_steps_and_drift_add_to_the_error():
    errors = model.step_response(linear(0.0), {2: 150e-12, 4: -150e-12}, 6, -2e-12)
    assert errors * 1e12 == pytest.approx([0, -2, 146, 144, -8, -10])


def test_drift_settles_where_the_path_balances_it():
    errors = model.step_response(linear(0.25), {}, 200, 2.5e-12)
    assert errors[-1] == pytest.approx(10e-12, rel=1e-6)


# ---------------------------------------------------------------- step map with the divider delay
def ratios(errors):
    errors = np.asarray(errors)
    return errors[1:] / errors[:-1]


def test_pulse_longer_than_the_divider_delay_decays_by_one_over_one_plus_kp():
    parameters = linear(0.13, divider_delay_s=30e-12)
    errors = model.step_response(parameters, {1: 150e-12}, 6, 0.0)
    assert errors[1] == pytest.approx((150e-12 + 0.13 * 30e-12) / 1.13, rel=1e-9)
    assert np.all(errors[1:] > 30e-12)
    assert ratios(errors[1:]) == pytest.approx(np.full(4, 1 / 1.13), rel=1e-9)


def test_pulse_within_the_divider_delay_decays_by_one_less_kp():
    parameters = linear(0.13, divider_delay_s=60e-12)
    errors = model.step_response(parameters, {}, 6, 0.0, start_error_s=50e-12)
    assert errors == pytest.approx(50e-12 * 0.87 ** np.arange(6), rel=1e-9)


def test_dn_pulse_is_not_coupled_whatever_its_length():
    parameters = linear(0.13, divider_delay_s=30e-12)
    errors = model.step_response(parameters, {1: -150e-12}, 6, 0.0)
    assert errors[1] == pytest.approx(-150e-12, rel=1e-9)
    assert ratios(errors[1:]) == pytest.approx(np.full(4, 0.87), rel=1e-9)


def test_long_pulse_crosses_into_the_uncoupled_map():
    parameters = linear(0.2, divider_delay_s=40e-12)
    errors = model.step_response(parameters, {1: 100e-12}, 12, 0.0)
    pairs = list(zip(errors[1:-1], errors[2:]))
    coupled = [after / before for before, after in pairs if after > 40e-12]
    plain = [after / before for before, after in pairs if before <= 40e-12]
    assert coupled and plain
    assert coupled == pytest.approx([1 / 1.2] * len(coupled), rel=1e-9)
    assert plain == pytest.approx([0.8] * len(plain), rel=1e-9)


def test_measured_error_solves_the_coupling():
    parameters = linear(0.13, divider_delay_s=60e-12)
    assert model.measured_error(parameters, 40e-12) == pytest.approx(40e-12, rel=1e-12)
    assert model.measured_error(parameters, -150e-12) == pytest.approx(-150e-12, rel=1e-12)
    assert model.measured_error(parameters, 160e-12) == pytest.approx((160e-12 + 0.13 * 60e-12) / 1.13, rel=1e-9)


def test_leg_delay_holds_off_the_coupling():
    parameters = linear(0.13, divider_delay_s=30e-12, leg_delay_s=40e-12)
    assert model.measured_error(parameters, 65e-12) == pytest.approx(65e-12, rel=1e-12)
    assert model.measured_error(parameters, 170e-12) == pytest.approx((170e-12 + 0.13 * 70e-12) / 1.13, rel=1e-9)


def test_kicks_add_to_the_phase_in_their_cycle():
    errors = model.step_response(linear(0.0), {}, 4, 0.0, kicks_s=[5e-12, 1e-12, -3e-12, 2e-12])
    assert errors * 1e12 == pytest.approx([0, 1, -2, 0])
    with pytest.raises(model.ModelError):
        model.step_response(linear(0.0), {}, 4, 0.0, kicks_s=[0.0, 1e-12])
    with pytest.raises(model.ModelError):
        model.step_response(linear(0.0), {}, 2, 0.0, kicks_s=[0.0, math.nan])


@pytest.mark.parametrize("cycles", [0, 2.5])
def test_step_response_rejects_bad_cycles(cycles):
    with pytest.raises(model.ModelError):
        model.step_response(linear(0.1), {}, cycles, 0.0)


# ---------------------------------------------------------------- plant
def test_fb_period_is_ratio_times_the_dco_period():
    parameters = linear(0.13)
    for ratio in model.RATIOS:
        plant = model.Plant(parameters, ratio=ratio)
        band, code = 12, 3
        times = []
        for n in range(40):
            step = plant.step(band, code, True, False, True)
            times += [n * 2.5e-9 + t for t in step.fb_times_s]
            assert all(0 <= t < 2.5e-9 for t in step.fb_times_s)
        assert np.diff(times) == pytest.approx(ratio * parameters.period_s(band, code), rel=1e-9)


def fb_times(plant, band, code, cycles):
    times = []
    for n in range(cycles):
        times += [n * 2.5e-9 + t for t in plant.step(band, code, True, False, True).fb_times_s]
    return np.array(times)


@pytest.mark.parametrize("sigma", [0.5e-12, 2e-12])
def test_period_jitter_accumulates_from_cycle_to_cycle(sigma):
    # Open loop, the ring's phase walks: the displacement of the fb edge
    # after n reference cycles has a variance of n times sigma squared
    parameters = linear(0.13)
    quiet = fb_times(model.Plant(parameters, ratio=8), 12, 3, 400)
    edges = len(quiet) - 2
    moved = np.array([fb_times(model.Plant(parameters, ratio=8, seed=seed, period_jitter_s=sigma), 12, 3, 400)[:edges]
                      - quiet[:edges] for seed in range(200)])
    for edge in (edges // 4, edges - 1):
        cycles = quiet[edge] / 2.5e-9
        assert np.std(moved[:, edge]) == pytest.approx(sigma * math.sqrt(cycles), rel=0.2)


@pytest.mark.parametrize("sigma", [-1e-12, math.nan])
def test_garbled_period_jitter_fails(sigma):
    with pytest.raises(model.ModelError):
        model.Plant(linear(0.13), period_jitter_s=sigma)


def test_first_fb_is_one_divided_period_after_run():
    parameters = linear(0.13)
    plant = model.Plant(parameters, ratio=8)
    assert plant.step(11, 9, False, False, False) == model.Step([], None, None)
    plant.step(11, 9, True, False, True)
    first = plant.step(11, 9, True, False, True).fb_times_s[0] + 2.5e-9
    assert first == pytest.approx(8 * parameters.period_s(11, 9) + parameters.divider_delay_s, rel=1e-9)


def test_run_low_gives_no_fb_edge():
    plant = model.Plant(linear(0.13), ratio=8)
    steps = [plant.step(11, 9, False, True, True) for _ in range(10)]
    assert all(step.fb_times_s == [] and step.error_s is None and step.early is False for step in steps)


def test_period_scale_stretches_the_dco():
    parameters = linear(0.13)
    plant = model.Plant(parameters, ratio=8)
    plant.period_scale = 1.01
    times = []
    for n in range(20):
        times += [n * 2.5e-9 + t for t in plant.step(11, 9, True, False, True).fb_times_s]
    assert np.diff(times) == pytest.approx(8.08 * parameters.period_s(11, 9), rel=1e-9)


def test_flop_reads_early_for_a_fast_dco_and_late_for_a_slow_one():
    parameters = linear(0.0)
    band, code = model.lock_point(parameters, 8)
    for offset, early in ((+1.0, True), (-1.0, False)):
        plant = model.Plant(parameters, ratio=8)
        decisions = [plant.step(band, code + offset, True, False, True).early for _ in range(30)]
        assert decisions[-1] is early


def fixed_lead(ratio, lead_cycles):
    """Flop decision and error of a plant at lock whose fb leads ref by lead_cycles DCO periods."""
    parameters = linear(0.0)
    band, code = model.lock_point(parameters, ratio)
    period = parameters.period_s(band, code)
    plant = model.Plant(linear(0.0, divider_delay_s=-lead_cycles * period), ratio=ratio)
    steps = [plant.step(band, code, True, False, True) for _ in range(12)]
    return steps[-1], period


@pytest.mark.parametrize("ratio, lead, early", [(8, 2.0, True), (8, 0.5, True), (6, 2.5, True),
                                                (7, 2.5, True), (7, 3.4, False), (8, -0.5, False)])
def test_flop_window_is_fb_high_time(ratio, lead, early):
    step, period = fixed_lead(ratio, lead)
    assert step.error_s == pytest.approx(-lead * period, abs=0.01e-12)
    assert step.early is early


def test_fb_high_cycles_of_each_ratio():
    assert [model.fb_high_cycles(ratio) for ratio in (6, 7, 8)] == [3, 3, 4]
    with pytest.raises(model.ModelError):
        model.fb_high_cycles(9)


def test_proportional_path_pulls_fb_toward_ref():
    parameters = linear(0.13)
    band, code = model.lock_point(parameters, 8)
    plant = model.Plant(parameters, ratio=8)
    errors = [plant.step(band, code, True, True, True).error_s for _ in range(30)]
    assert abs(errors[-1]) < 0.05 * abs(errors[1])


# ---------------------------------------------------------------- closed loop
def test_loop_settles_and_a_swapped_flop_diverges():
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    right = model.closed_loop(parameters, 400, band, code - 0.5, shift=6)
    swapped = model.closed_loop(parameters, 400, band, code - 0.5, shift=6, flop_sign=-1)
    assert abs(np.mean(right[-64:])) < 5e-12
    assert abs(np.mean(swapped[-64:])) > 100e-12


# ---------------------------------------------------------------- gear rule
def window(rule, early_count):
    """Feed one window with early_count early decisions; returns the gear after it."""
    decisions = [True] * early_count + [False] * (model.WINDOW_CYCLES - early_count)
    closed = [rule.decide(early) for early in decisions]
    assert closed == [False] * (model.WINDOW_CYCLES - 1) + [True]
    return rule.shift


def test_balanced_windows_keep_the_last_gear_and_set_lock():
    rule = model.GearRule(4, 12)
    assert not rule.lock
    assert [window(rule, count) for count in (16, 20, 12, 16)] == [12, 12, 12, 12]
    assert rule.state == model.TRACK and rule.lock and not rule.lol


@pytest.mark.parametrize("early_count", [28, 32, 4, 0])
def test_one_sided_window_alone_holds_the_gear(early_count):
    rule = model.GearRule(4, 12)
    assert window(rule, early_count) == 12
    assert not rule.lock


@pytest.mark.parametrize("early_count", [28, 32, 4, 0])
def test_two_one_sided_windows_of_one_sign_raise_one_step(early_count):
    rule = model.GearRule(4, 12)
    window(rule, early_count)
    assert window(rule, early_count) == 10
    assert window(rule, early_count) == 8
    assert window(rule, 16) == 10


@pytest.mark.parametrize("counts", [(28, 4), (4, 28), (32, 0), (0, 32)])
def test_one_sided_windows_of_opposite_signs_hold_the_gear(counts):
    rule = model.GearRule(4, 12)
    assert [window(rule, count) for count in counts * 3] == [12] * 6
    assert rule.lol_events == 0


@pytest.mark.parametrize("early_count", [27, 21, 11, 5])
def test_window_neither_balanced_nor_one_sided_holds_the_gear_and_sets_lock(early_count):
    rule = model.GearRule(4, 12)
    window(rule, 28)
    window(rule, 28)
    assert window(rule, early_count) == 10
    assert rule.lock


def test_a_window_between_restarts_the_raise():
    rule = model.GearRule(4, 12)
    assert [window(rule, count) for count in (30, 24, 30, 21, 30, 30)] == [12, 12, 12, 12, 12, 10]


def test_balanced_limit_is_an_imbalance_of_8():
    rule = model.GearRule(4, 12)
    for _ in range(3):
        window(rule, 0)
    assert rule.shift == 8
    assert window(rule, 21) == 8
    assert window(rule, 20) == 10
    assert window(rule, 11) == 10
    assert window(rule, 12) == 12


def test_gears_clip_at_the_first_and_last():
    rule = model.GearRule(4, 5)
    window(rule, 30)
    assert window(rule, 30) == 4
    assert window(rule, 16) == 5
    assert window(rule, 16) == 5
    rule = model.GearRule(4, 12)
    assert [window(rule, 30) for _ in range(5)] == [12, 10, 8, 6, 4]


def test_lol_takes_a_repeated_window_at_the_first_gear_after_one_there():
    rule = model.GearRule(4, 5)
    window(rule, 32)
    window(rule, 32)
    assert rule.shift == 4 and not rule.lol
    window(rule, 32)
    assert not rule.lol
    window(rule, 32)
    assert rule.lol and rule.lol_events == 1
    assert (rule.state, rule.shift) == (model.ACQUIRE, 4)


def test_alternating_one_sided_windows_at_the_first_gear_set_no_lol():
    rule = model.GearRule(4, 4)
    for count in (32, 0) * 4:
        window(rule, count)
    assert not rule.lol and rule.state == model.TRACK


def test_lol_from_the_last_gear_takes_seven_windows():
    rule = model.GearRule(4, 12)
    for _ in range(6):
        window(rule, 32)
    assert rule.lol_events == 0
    window(rule, 32)
    assert rule.lol_events == 1 and rule.state == model.ACQUIRE and not rule.lock


def test_acquire_steps_down_on_windows_that_are_not_one_sided():
    rule = model.GearRule(4, 12)
    for _ in range(7):
        window(rule, 32)
    assert rule.lol_events == 1 and rule.state == model.ACQUIRE
    assert window(rule, 32) == 4
    assert [window(rule, count) for count in (16, 22, 9, 16)] == [6, 8, 10, 12]
    assert rule.state == model.TRACK and rule.lol and not rule.lock
    window(rule, 22)
    assert rule.lock and not rule.lol


@pytest.mark.parametrize("first, last", [(6, 4), (4, 15), (-1, 12), (4.5, 12), (None, 12), (True, 12)])
def test_garbled_gears_fail(first, last):
    with pytest.raises(model.ModelError):
        model.GearRule(first, last)


# ---------------------------------------------------------------- gears in the closed loop
def test_quiet_loop_rests_at_the_last_gear():
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    runs = [model.run_loop(parameters, 1024, band, code)]
    runs += [model.run_loop(parameters, 1024, band, code, seed=seed, jitter_s=1e-12) for seed in range(1, 17)]
    for run in runs:
        assert np.all(run.shifts[128:] == 12)
        assert run.lol_cycles == []


def test_frequency_step_raises_the_gear_and_it_returns():
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    run = model.run_loop(parameters, 1500, band, code, period_steps={256: 1.0015})
    assert np.all(run.shifts[128:256] == 12)
    assert run.shifts[256:].min() == 4
    assert np.all(run.shifts[-256:] == 12)
    assert run.lol_cycles == []
    assert np.max(np.abs(run.errors[256:])) > 5 * np.max(np.abs(run.errors[128:256]))
    assert abs(np.mean(run.errors[-256:])) < 3e-12


@pytest.mark.parametrize("first, last, lol_at", [(4, 12, 7 * 32 - 1), (4, 5, 4 * 32 - 1), (6, 6, 2 * 32 - 1)])
def test_swapped_flop_sets_lol_after_repeated_windows_at_the_first_gear(first, last, lol_at):
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    run = model.run_loop(parameters, lol_at + 2, band, code, shift=last, first_shift=first, flop_sign=-1)
    assert run.lol_cycles == [lol_at]
    assert run.shifts[lol_at] == first and run.states[lol_at] == model.TRACK


@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_an_error_offset_moves_the_error_from_its_cycle_on(offset):
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    plain = model.run_loop(parameters, 600, band, code)
    moved = model.run_loop(parameters, 600, band, code, error_offsets_s={300: offset})
    assert moved.errors[:300] == pytest.approx(plain.errors[:300], abs=1e-18)
    assert moved.errors[300] - plain.errors[300] == pytest.approx(offset, rel=1e-9)
    # The bang-bang loop pulls the error it measures back, so the ring's own phase takes the offset
    assert abs(np.mean(moved.errors[-128:]) - np.mean(plain.errors[-128:])) < 0.3 * abs(offset)


@pytest.mark.parametrize("changes", [dict(cycles=0), dict(cycles=12.5), dict(period_steps={10: math.nan}),
                                     dict(period_steps={10: 0.0}), dict(shift=16), dict(first_shift=8, shift=6),
                                     dict(error_offsets_s={10: math.nan}), dict(error_offsets_s={10: 2e-9})])
def test_garbled_loop_inputs_fail(changes):
    parameters = model.parameters_for("tt_0p70v_25c")
    arguments = dict(cycles=100, band=10, code=10.7) | changes
    with pytest.raises(model.ModelError):
        model.run_loop(parameters, **arguments)


def test_accumulator_holds_the_integer_between_0_and_30():
    accumulator = model.Accumulator(30, model.FRACTION_ONE - 1, shift=4)
    accumulator.update(False)
    assert (accumulator.integer, accumulator.fraction) == (30, model.FRACTION_ONE - 1)
    accumulator = model.Accumulator(0, 0, shift=4)
    accumulator.update(True)
    assert (accumulator.integer, accumulator.fraction) == (0, 0)


def test_modulator_carry_averages_to_the_fraction():
    modulator = model.Modulator()
    codes = [modulator.code(9, model.FRACTION_ONE // 4) for _ in range(400)]
    assert set(codes) == {9, 10}
    assert np.mean(codes) == pytest.approx(9.25)


# ---------------------------------------------------------------- jitter transfer
def test_bandwidth_of_a_first_order_loop():
    # integral path negligible: closed-loop pole at 1 - kp
    parameters = linear(0.13)
    expected = -math.log(0.87) / (2 * math.pi) * 400e6
    found = model.bandwidth_at(parameters, 1e-6, 8)
    assert found == pytest.approx(expected, rel=0.1)
    assert model.peaking_db(parameters, (1e-6,)) < 0.05


def test_bandwidth_doubles_with_the_up_leg():
    single = model.bandwidth_mhz(linear(0.13), (2e-12,))
    double = model.bandwidth_mhz(linear(0.26), (2e-12,))
    assert double > 1.8 * single


def test_worst_bandwidth_is_farthest_from_ten_in_both_orders():
    assert model.farthest_from([9.0, 12.0], 10.0) == 12.0
    assert model.farthest_from([12.0, 9.0], 10.0) == 12.0
    assert model.farthest_from([7.0, 11.0], 10.0) == 7.0
    assert model.farthest_from([11.0, 7.0], 10.0) == 7.0


def test_peaking_takes_the_largest_in_both_orders():
    small = linear(0.13)
    values = [model.peaking_at(small, s, 8) for s in (0.5e-12, 3e-12)]
    assert values[0] != values[1]
    assert model.peaking_db(small, (0.5e-12, 3e-12)) == pytest.approx(max(values))
    assert model.peaking_db(small, (3e-12, 0.5e-12)) == pytest.approx(max(values))


def test_farthest_from_rejects_nothing_or_nan():
    with pytest.raises(model.ModelError):
        model.farthest_from([], 10.0)
    with pytest.raises(model.ModelError):
        model.farthest_from([9.0, math.nan], 10.0)
