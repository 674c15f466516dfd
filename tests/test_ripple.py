# ------------------------------------------------------------------------------
# test_ripple.py  Supply-ripple measurement of the loop model
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from neetick import model, ripple


def sine_errors(amplitude_s, cycles=5000, period_cycles=400, offset_s=0.0):
    return offset_s + amplitude_s * np.sin(2 * np.pi * np.arange(cycles) / period_cycles)


# ---------------------------------------------------------------- error figures
def test_a_sine_error_gives_its_rms_and_peak():
    found = ripple.error_figures(sine_errors(100e-12), [], 1000)
    assert found.rms_ps == pytest.approx(100 / math.sqrt(2), rel=1e-6)
    assert found.peak_ps == pytest.approx(100, rel=1e-4)
    assert found.lol_events == 0


def test_a_negative_error_reads_as_large_as_a_positive_one():
    errors = np.zeros(5000)
    errors[3000] = -80e-12
    found = ripple.error_figures(errors, [], 1000)
    assert found.peak_ps == pytest.approx(80)
    assert found.rms_ps == pytest.approx(80 / math.sqrt(4000))


def test_the_settling_cycles_are_not_judged():
    errors = sine_errors(10e-12)
    errors[:1000] = 1e-9
    assert ripple.error_figures(errors, [500, 2500, 4000], 1000).peak_ps == pytest.approx(10, rel=1e-4)
    assert ripple.error_figures(errors, [500, 2500, 4000], 1000).lol_events == 2


@pytest.mark.parametrize("errors, judged_from", [(None, 0), ([], 0), (np.zeros(10), 9), (np.zeros((2, 10)), 0),
                                                 (np.full(10, np.nan), 0), ([0.0, 1e-12, "x"], 0),
                                                 (np.zeros(10), -1), (np.zeros(10), 2.5)])
def test_missing_or_garbled_errors_fail(errors, judged_from):
    with pytest.raises((ripple.RippleError, ValueError)):
        ripple.error_figures(errors, [], judged_from)


def test_a_garbled_lol_cycle_fails():
    with pytest.raises(ripple.RippleError):
        ripple.error_figures(np.zeros(10), [float("nan")], 0)


# ---------------------------------------------------------------- worst run
def test_the_worst_run_is_found_in_either_order():
    small = ripple.Result(peak_ps=90, rms_ps=20, lol_events=2)
    large = ripple.Result(peak_ps=50, rms_ps=30, lol_events=0)
    for order in ({"a": small, "b": large}, {"b": large, "a": small}):
        name, found = ripple.worst(order)
        assert name == "b"
        assert (found.peak_ps, found.rms_ps, found.lol_events) == (90, 30, 2)


@pytest.mark.parametrize("results", [{}, {"a": None}, {"a": ripple.Result(math.nan, 1.0, 0)},
                                     {"a": ripple.Result(1.0, math.inf, 0)}])
def test_no_or_garbled_runs_fail(results):
    with pytest.raises(ripple.RippleError):
        ripple.worst(results)


def test_the_lol_band_spans_the_frequencies_that_set_lol():
    quiet, lost = ripple.Result(1, 1, 0), ripple.Result(1, 1, 3)
    assert ripple.lol_band({1e5: quiet, 5e5: lost, 2e6: lost, 5e6: quiet}) == (5e5, 2e6)
    assert ripple.lol_band({2e6: lost, 5e5: lost, 1e5: quiet}) == (5e5, 2e6)
    assert ripple.lol_band({1e5: quiet}) is None


# ---------------------------------------------------------------- period scales
def test_a_slow_ripple_scales_the_period_by_its_sensitivity():
    scales = ripple.period_scales(0.15, 10, 1e5, 400e6, 4000)
    values = np.array(list(scales.values()))
    assert 1 / values.min() - 1 == pytest.approx(0.015, rel=1e-3)
    assert 1 - 1 / values.max() == pytest.approx(0.015, rel=1e-3)


def test_a_rising_supply_shortens_the_period_and_a_negative_sensitivity_lengthens_it():
    assert ripple.period_scales(0.15, 10, 1e6, 400e6, 10)[0] < 1
    assert ripple.period_scales(-0.15, 10, 1e6, 400e6, 10)[0] > 1


def test_each_cycle_takes_the_mean_of_the_sine():
    # At a quarter of the reference rate the first cycle averages the sine to 2/pi
    scales = ripple.period_scales(1.0, 1, 100e6, 400e6, 4)
    assert 1 / scales[0] - 1 == pytest.approx(0.01 * 2 / math.pi, rel=1e-9)
    assert 1 / scales[2] - 1 == pytest.approx(-0.01 * 2 / math.pi, rel=1e-9)


def test_every_frequency_has_whole_periods_in_the_judged_cycles():
    for frequency in ripple.FREQUENCIES_HZ:
        periods = ripple.JUDGED_CYCLES * frequency / 400e6
        assert periods == pytest.approx(round(periods)) and periods >= 1
    assert len(ripple.FREQUENCIES_HZ) >= 12
    assert min(ripple.FREQUENCIES_HZ) == pytest.approx(0.1e6) and max(ripple.FREQUENCIES_HZ) == pytest.approx(100e6)


@pytest.mark.parametrize("arguments", [(math.nan, 10, 1e6, 400e6, 10), (0.15, None, 1e6, 400e6, 10),
                                       (0.15, 10, 0, 400e6, 10), (0.15, 10, 200e6, 400e6, 10),
                                       (0.15, 10, 1e6, 400e6, 0), (0.15, 10, 1e6, 400e6, 2.5),
                                       (60.0, 10, 1e6, 400e6, 400), ("0.15", 10, 1e6, 400e6, 10)])
def test_garbled_ripple_settings_fail(arguments):
    with pytest.raises(ripple.RippleError):
        ripple.period_scales(*arguments)


# ---------------------------------------------------------------- closed loop
def test_ten_millivolts_near_the_bandwidth_unlock_the_slow_corner():
    parameters = model.parameters_for("ss_0p665v_125c")
    band, code = model.lock_point(parameters, 8)
    quiet = ripple.run(parameters, band, code, 0.0, 10, 1e6)
    rippled = ripple.run(parameters, band, code, 0.153, 10, 1e6)
    assert quiet.rms_ps < 10 and quiet.lol_events == 0
    assert 150 < rippled.rms_ps < 400 and rippled.lol_events > 0


def test_one_millivolt_scales_the_error_down():
    parameters = model.parameters_for("ss_0p665v_125c")
    band, code = model.lock_point(parameters, 8)
    found = ripple.run(parameters, band, code, 0.153, 1, 5e6)
    assert 12 < found.rms_ps < 30 and found.lol_events == 0


# ---------------------------------------------------------------- regulated ring
def test_a_complex_sensitivity_follows_the_sine_with_its_phase():
    # A quarter cycle of lag at a quarter of the reference rate moves the first cycle's mean to the second
    real = ripple.period_scales(1.0, 1, 100e6, 400e6, 4)
    lagging = ripple.period_scales(-1j, 1, 100e6, 400e6, 4)
    assert lagging[1] == pytest.approx(real[0], rel=1e-12)
    assert lagging[0] == pytest.approx(real[3], rel=1e-12)


def test_a_complex_sensitivity_scales_by_its_magnitude():
    scales = ripple.period_scales(0.09 + 0.12j, 10, 1e5, 400e6, 4000)
    values = np.array(list(scales.values()))
    assert 1 / values.min() - 1 == pytest.approx(0.015, rel=1e-3)
    assert ripple.period_scales(-0.15 + 0j, 10, 1e6, 400e6, 10)[0] > 1


@pytest.mark.parametrize("sensitivity", [complex(math.nan, 0), complex(0, math.inf)])
def test_a_garbled_complex_sensitivity_fails(sensitivity):
    with pytest.raises(ripple.RippleError):
        ripple.period_scales(sensitivity, 10, 1e6, 400e6, 10)


def test_edge_ripple_is_the_sine_at_each_closing_edge():
    supply = ripple.edge_ripple(10, 100e6, 400e6, 4)
    assert supply == pytest.approx([10, 0, -10, 0], abs=1e-9)


@pytest.mark.parametrize("name", ["divider_s_per_mv", "reference_s_per_mv", "output_s_per_mv"])
@pytest.mark.parametrize("value", [math.nan, 2e-12, "0.1e-12"])
def test_garbled_edge_sensitivities_fail(name, value):
    with pytest.raises(ripple.RippleError):
        ripple.Edges(**{name: value})


def test_edges_above_the_bandwidth_reach_the_error_and_the_output():
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    bare = ripple.run(parameters, band, code, 0.0, 10, 100e6)
    divider = ripple.run(parameters, band, code, 0.0, 10, 100e6, edges=ripple.Edges(divider_s_per_mv=-0.3e-12))
    reference = ripple.run(parameters, band, code, 0.0, 10, 100e6, edges=ripple.Edges(reference_s_per_mv=0.3e-12))
    output = ripple.run(parameters, band, code, 0.0, 10, 100e6, edges=ripple.Edges(output_s_per_mv=-0.3e-12))
    # 3 ps of sine moves the error by 3/sqrt(2) ps rms where the loop can't follow
    for found in (divider, reference):
        assert found.rms_ps ** 2 - bare.rms_ps ** 2 == pytest.approx(4.5, rel=0.3)
    assert output.rms_ps == pytest.approx(bare.rms_ps, rel=1e-9)
    assert output.output_rms_ps ** 2 - bare.output_rms_ps ** 2 == pytest.approx(4.5, rel=0.3)
    assert bare.output_rms_ps == pytest.approx(bare.rms_ps, rel=1e-9)


def test_divider_and_reference_delays_that_move_alike_cancel():
    parameters = model.parameters_for("ff_0p735v_m40c")
    band, code = model.lock_point(parameters, 8)
    both = ripple.Edges(divider_s_per_mv=0.2e-12, reference_s_per_mv=0.2e-12)
    found = ripple.run(parameters, band, code, 0.0, 10, 20e6, edges=both)
    bare = ripple.run(parameters, band, code, 0.0, 10, 20e6)
    assert found.rms_ps == pytest.approx(bare.rms_ps, rel=1e-9)


def test_the_worst_output_rms_is_taken_in_either_order():
    small = ripple.Result(peak_ps=90, rms_ps=20, lol_events=2, output_rms_ps=40)
    large = ripple.Result(peak_ps=50, rms_ps=30, lol_events=0, output_rms_ps=25)
    for order in ({"a": small, "b": large}, {"b": large, "a": small}):
        assert ripple.worst(order)[1].output_rms_ps == 40


def test_output_errors_of_the_wrong_length_fail():
    with pytest.raises(ripple.RippleError):
        ripple.error_figures(np.zeros(10), [], 0, np.zeros(9))
    with pytest.raises(ripple.RippleError):
        ripple.error_figures(np.zeros(10), [], 0, np.full(10, np.nan))
