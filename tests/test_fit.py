# ------------------------------------------------------------------------------
# test_fit.py  Block fits on synthetic runs
# ------------------------------------------------------------------------------
import sys
import types
from dataclasses import dataclass

import numpy as np
import pytest

from neetick import fit

PERIOD = 312.5e-12
DELAY  = 43e-12


# ---------------------------------------------------------------- divider delay
def edges(count=40, delay=DELAY, ratio=8, period=PERIOD):
    ph0 = 1e-9 + np.arange(count) * period
    fb = ph0[ratio - 1::ratio] + delay
    return ph0, fb


def test_divider_delay_is_read_from_the_ph0_rise_before_fb():
    ph0, fb = edges()
    assert fit.divider_delay(ph0, fb, 0.0, PERIOD) == pytest.approx(DELAY)


def test_divider_delay_does_not_depend_on_the_period():
    ph0, fb = edges(delay=60e-12, period=400e-12)
    assert fit.divider_delay(ph0, fb, 0.0, 400e-12) == pytest.approx(60e-12)


@pytest.mark.parametrize("ratio", [6, 7])
def test_divider_delay_fails_at_the_wrong_ratio(ratio):
    ph0, fb = edges(ratio=ratio)
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb, 0.0, PERIOD)


def test_divider_delay_fails_without_fb():
    ph0, fb = edges()
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb[:1], 0.0, PERIOD)
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb, 1.0, PERIOD)


def test_divider_delay_fails_on_a_wandering_delay():
    ph0, fb = edges()
    fb = fb + np.arange(fb.size) * 1e-12
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb, 0.0, PERIOD)


# ---------------------------------------------------------------- DCO periods
def test_periods_fall_with_code():
    points = [(3, 0), (3, 16), (3, 31)]
    periods = fit.check_periods(points, [3.0e9, 3.1e9, 3.2e9])
    assert periods[(3, 31)] == pytest.approx(1 / 3.2e9)


@pytest.mark.parametrize("frequencies", [[3.2e9, 3.1e9, 3.0e9], [3.0e9, 3.2e9, 3.1e9], [3.0e9, 3.0e9, 3.2e9]])
def test_periods_that_do_not_fall_fail(frequencies):
    with pytest.raises(fit.FitError):
        fit.check_periods([(3, 0), (3, 16), (3, 31)], frequencies)


# ---------------------------------------------------------------- transfer
@dataclass
class StandIn:
    skews_s: np.ndarray
    phases: int
    shift_s: np.ndarray

    def gain(self, skew_s):
        column = int(np.argmin(np.abs(self.skews_s - skew_s)))
        return float(np.max(-self.shift_s[:, column] / skew_s))

    def slope(self, error_s):
        return 0.0


def stand_in(scales):
    skews = np.array(fit.SKEWS_S)
    shifts = np.array([-scale * 0.13 * skews for scale in scales])
    return StandIn(skews, len(scales), shifts)


def test_worst_phase_curve_takes_the_largest_shift_in_both_orders():
    for scales in ((1.0, 1.5, 0.8), (0.8, 1.5, 1.0)):
        skews, curve = fit.worst_phase_curve(stand_in(scales))
        assert curve == pytest.approx(-1.5 * 0.13 * skews)


def test_worst_phase_curve_fails_on_a_reversed_sign():
    measured = stand_in((1.0, 1.0))
    measured.shift_s = -measured.shift_s
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


@pytest.mark.parametrize("shape", [(0, 11), (2, 10), (11,)])
def test_worst_phase_curve_fails_on_a_garbled_table(shape):
    measured = stand_in((1.0,))
    measured.shift_s = np.zeros(shape)
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


def test_worst_phase_curve_fails_on_nan():
    measured = stand_in((1.0, 1.0))
    measured.shift_s[1, 3] = np.nan
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


def fake_transfer(monkeypatch, measured=None, error=None):
    module = types.ModuleType("neetick.transfer")

    class TransferError(Exception):
        pass

    def measure(where, folder, band, code, skews_s, phases=8):
        if error:
            raise TransferError(error)
        return measured

    module.TransferError = TransferError
    module.measure = measure
    monkeypatch.setitem(sys.modules, "neetick.transfer", module)


def test_transfer_fit_gives_the_worst_curve_and_both_gains(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, stand_in((1.0, 1.2)))
    skews, curve, kp_up, kp_down, _ = fit.transfer_fit({}, tmp_path, 11, 10)
    assert curve == pytest.approx(-1.2 * 0.13 * skews)
    assert kp_up == pytest.approx(0.156)
    assert kp_down == pytest.approx(0.156)


def test_transfer_fit_fails_when_the_run_fails(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, error="ngspice failed")
    with pytest.raises(fit.FitError):
        fit.transfer_fit({}, tmp_path, 11, 10)


def test_transfer_fit_fails_on_a_gain_over_one(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, stand_in((9.0,)))
    with pytest.raises(fit.FitError):
        fit.transfer_fit({}, tmp_path, 11, 10)
