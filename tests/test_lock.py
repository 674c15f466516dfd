# ------------------------------------------------------------------------------
# test_lock.py  Closed-loop phase error and settling figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from neetick import lock
from neetick.waves import WaveError

PERIOD = 2.5e-9


def edges(count):
    return np.arange(count) * PERIOD


# ---------------------------------------------------------------- window
def test_window_takes_the_last_edges_and_sign():
    reference = edges(100)
    feedback = reference + np.where(np.arange(100) < 36, 40e-12, -3e-12)
    errors, held = lock.last_window(reference, feedback, np.ones(100, bool), 64, 100e-12)
    assert errors == pytest.approx(np.full(64, -3e-12))
    assert held


def test_window_reports_a_dropped_lock():
    levels = np.ones(100, bool)
    levels[80] = False
    _, held = lock.last_window(edges(100), edges(100), levels, 64, 100e-12)
    assert not held
    levels = np.ones(100, bool)
    levels[20] = False
    _, held = lock.last_window(edges(100), edges(100), levels, 64, 100e-12)
    assert held


def test_short_run_or_missing_samples_fail():
    with pytest.raises(WaveError):
        lock.last_window(edges(40), edges(40), np.ones(40, bool), 64, 100e-12)
    with pytest.raises(WaveError):
        lock.last_window(edges(100), edges(100), np.ones(99, bool), 64, 100e-12)


# ---------------------------------------------------------------- figures
@pytest.mark.parametrize("errors", [[2e-12, -9e-12, 4e-12], [-9e-12, 4e-12, 2e-12]])
def test_lock_error_is_the_largest_magnitude_in_either_order(errors):
    assert lock.lock_error(errors) == pytest.approx(9e-12)


def test_static_error_adds_the_flop_offset_to_the_mean_magnitude():
    assert lock.static_error([-4e-12, -2e-12], 1.5e-12) == pytest.approx(4.5e-12)
    assert lock.static_error([4e-12, 2e-12], 1.5e-12) == pytest.approx(4.5e-12)
    with pytest.raises(WaveError):
        lock.static_error([1e-12], -1e-12)
    with pytest.raises(WaveError):
        lock.static_error([], 1e-12)


# ---------------------------------------------------------------- settling
def test_code_residual():
    assert lock.code_residual([12.0, 12.0], 12.0, 11.5) == pytest.approx(0)
    assert lock.code_residual([11.75], 12.0, 11.5) == pytest.approx(50)
    assert lock.code_residual([11.5], 12.0, 11.5) == pytest.approx(100)
    assert lock.code_residual([11.0], 12.0, 11.5) == pytest.approx(200)
    assert lock.code_residual([12.25], 12.0, 11.5) == pytest.approx(50)
    with pytest.raises(WaveError):
        lock.code_residual([], 12.0, 11.5)
    with pytest.raises(WaveError):
        lock.code_residual([12.0], 12.0, 12.0)


# ---------------------------------------------------------------- pin timing
VDD = 0.7


def trapezoid(rises, falls, rise_time, fall_time, stop):
    """A 0 to VDD wave with linear edges centred on the given times, and its time grid."""
    time = np.arange(0, stop, 0.2e-12)
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / rise_time + 0.5, 0, 1)
        down = np.clip((fall - time) / fall_time + 0.5, 0, 1)
        value = np.maximum(value, np.minimum(up, down))
    return time, VDD * value


def test_pin_figures_skew_sign_and_edge_times():
    rises = np.array([1e-9, 3.5e-9])
    time, fb = trapezoid(rises, rises + 312e-12, 30e-12, 20e-12, 5e-9)
    _, fb_bar = trapezoid(rises + 4e-12, rises + 316e-12, 40e-12, 20e-12, 5e-9)
    fbb = VDD - fb_bar
    found = lock.pin_figures(time, fb, fbb, VDD, 0.5e-9)
    assert found["skew"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found["fb_rise"] == pytest.approx(0.6 * 30e-12, rel=0.02)
    assert found["fb_fall"] == pytest.approx(0.6 * 20e-12, rel=0.02)
    assert found["fbb_fall"] == pytest.approx(0.6 * 40e-12, rel=0.02)


def test_pin_figures_fbb_early_is_negative():
    rises = np.array([1e-9])
    time, fb = trapezoid(rises, rises + 312e-12, 20e-12, 20e-12, 2e-9)
    _, fb_bar = trapezoid(rises - 3e-12, rises + 309e-12, 20e-12, 20e-12, 2e-9)
    found = lock.pin_figures(time, fb, VDD - fb_bar, VDD, 0.5e-9)
    assert found["skew"] == pytest.approx(-3e-12, abs=0.05e-12)


def test_pin_figures_without_fbb_edge():
    rises = np.array([1e-9])
    time, fb = trapezoid(rises, rises + 312e-12, 20e-12, 20e-12, 2e-9)
    with pytest.raises(WaveError):
        lock.pin_figures(time, fb, np.full_like(fb, VDD), VDD, 0.5e-9)


def test_divider_delay_from_the_ring_edge():
    ring_rises = np.arange(0.2e-9, 3e-9, 312.5e-12)
    time, ph0 = trapezoid(ring_rises, ring_rises + 156e-12, 20e-12, 20e-12, 3e-9)
    fb_rise = ring_rises[4] + 60e-12
    _, fb = trapezoid([fb_rise], [fb_rise + 312e-12], 20e-12, 20e-12, 3e-9)
    _, fb_bar = trapezoid([fb_rise + 1e-12], [fb_rise + 313e-12], 20e-12, 20e-12, 3e-9)
    found = lock.divider_pins(time, ph0, fb, VDD - fb_bar, VDD, 0.1e-9)
    assert found["fb_delay"] == pytest.approx(60e-12, abs=0.05e-12)
    assert found["fbb_delay"] == pytest.approx(61e-12, abs=0.05e-12)


def test_line_charge_of_an_rc_step():
    time = np.linspace(0, 1e-9, 2001)
    current = -0.7 / 1e3 * np.exp(-time / 10e-12)
    assert lock.line_charge(time, current, 0, 1e-9) / 0.7 == pytest.approx(10e-15, rel=0.01)
    with pytest.raises(WaveError):
        lock.line_charge(time, current, 2e-9, 3e-9)


# ---------------------------------------------------------------- transistor run checks
def test_ring_counts():
    ring = np.arange(1, 40) * 312.5e-12
    feedback = ring[[3, 11, 19, 26]] + 40e-12
    assert list(lock.ring_counts(ring, feedback)) == [8, 8, 7]
    with pytest.raises(WaveError):
        lock.ring_counts(ring, feedback[:1])


def decay(start, factor, count):
    return start * factor ** np.arange(count)


def test_correction_of_both_signs():
    lock.check_correction(decay(-140e-12, 0.7, 8), -150e-12)
    lock.check_correction(decay(+140e-12, 0.7, 8), +150e-12)


def test_correction_with_the_wrong_sign_fails():
    with pytest.raises(WaveError):
        lock.check_correction(decay(+140e-12, 0.7, 8), -150e-12)
    with pytest.raises(WaveError):
        lock.check_correction(decay(-140e-12, 1.1, 8), -150e-12)


def test_correction_that_overshoots_fails():
    with pytest.raises(WaveError):
        lock.check_correction(decay(-140e-12, -0.5, 8), -150e-12)


@pytest.mark.parametrize("errors, step", [([1e-12] * 3, 150e-12), ([np.nan] * 8, 150e-12), ([1e-12] * 8, 0.0)])
def test_correction_bad_input(errors, step):
    with pytest.raises(WaveError):
        lock.check_correction(errors, step)
