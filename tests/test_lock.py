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
