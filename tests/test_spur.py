# ------------------------------------------------------------------------------
# test_spur.py  Reference spur on known kicks
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from neetick import spur, transfer

REFERENCE_HZ = 400e6


def sawtooth_dbc(kick_s, carrier_hz=3.2e9, points=4096):
    """First sideband of a carrier kicked by kick_s once a cycle and pulled back evenly, by FFT."""
    time = np.arange(points) / points / REFERENCE_HZ
    excess = kick_s * (0.5 - time * REFERENCE_HZ)
    spectrum = np.fft.fft(np.exp(2j * np.pi * carrier_hz * excess)) / points
    return 20 * math.log10(abs(spectrum[1]) / abs(spectrum[0]))


def measured(shift_ps, skews_ps=(-40, -3, 3, 40)):
    shift = np.asarray(shift_ps, dtype=float) * 1e-12
    return transfer.Transfer(np.asarray(skews_ps) * 1e-12, shift.shape[0], shift)


# ---------------------------------------------------------------- sideband
def test_one_picosecond_at_3p2_ghz():
    assert spur.sideband_dbc(1e-12) == pytest.approx(20 * math.log10(3.2e-3), abs=0.01)
    assert spur.sideband_dbc(1e-12) == pytest.approx(-49.90, abs=0.01)


@pytest.mark.parametrize("kick_s", [0.1e-12, 0.8e-12, 3e-12])
def test_sideband_matches_the_spectrum_of_the_sawtooth(kick_s):
    # the closed form leaves out the higher harmonics and reads up to 0.1 dB high at 3 ps
    assert spur.sideband_dbc(kick_s) == pytest.approx(sawtooth_dbc(kick_s), abs=0.1)


def test_twice_the_kick_is_six_db_up():
    step = spur.sideband_dbc(2e-12) - spur.sideband_dbc(1e-12)
    assert step == pytest.approx(6.02, abs=0.01)


def test_carrier_scales_the_sideband():
    assert spur.sideband_dbc(1e-12, 2.4e9) == pytest.approx(spur.sideband_dbc(1e-12) - 2.50, abs=0.01)


def test_sign_of_the_kick_does_not_matter():
    assert spur.sideband_dbc(-0.5e-12) == spur.sideband_dbc(0.5e-12)


@pytest.mark.parametrize("kick_s", [None, "0.5p", math.nan, math.inf])
def test_garbled_kick_fails(kick_s):
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(kick_s)


@pytest.mark.parametrize("carrier_hz", [0.0, -3.2e9, math.nan, None])
def test_garbled_carrier_fails(carrier_hz):
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(1e-12, carrier_hz)


def test_kick_past_small_angle_fails():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(40e-12)


# ---------------------------------------------------------------- kick at lock
def test_kick_at_zero_is_the_mean_of_the_nearest_events():
    found = measured([[5.0, 0.6, -0.2, -5.5]])
    assert spur.lock_kick_s(found, [0.0]) == pytest.approx(0.2e-12)


def test_kick_at_lock_skew_is_interpolated():
    found = measured([[5.0, 0.6, -0.2, -5.5]])
    assert spur.lock_kick_s(found, [-1.5e-12]) == pytest.approx(0.4e-12)


@pytest.mark.parametrize("rows", [[[4.0, 0.3, 0.1, -5.0], [4.0, -0.5, -0.9, -5.0]],
                                  [[4.0, -0.5, -0.9, -5.0], [4.0, 0.3, 0.1, -5.0]]])
def test_worst_phase_is_taken_by_size_in_both_orders(rows):
    assert spur.lock_kick_s(measured(rows), [0.0]) == pytest.approx(-0.7e-12)


def test_worst_skew_is_taken_in_both_orders():
    found = measured([[5.0, 0.6, -0.2, -5.5]])
    assert spur.lock_kick_s(found, [0.0, -3e-12]) == pytest.approx(0.6e-12)
    assert spur.lock_kick_s(found, [-3e-12, 0.0]) == pytest.approx(0.6e-12)


def test_missing_transfer_fails():
    with pytest.raises(spur.SpurError):
        spur.lock_kick_s(None, [0.0])


@pytest.mark.parametrize("skews_s", [[], [math.nan], [50e-12], [None]])
def test_missing_or_garbled_lock_skew_fails(skews_s):
    with pytest.raises(spur.SpurError):
        spur.lock_kick_s(measured([[5.0, 0.6, -0.2, -5.5]]), skews_s)
