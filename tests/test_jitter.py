# ------------------------------------------------------------------------------
# test_jitter.py  Random jitter measurements on known signals
# ------------------------------------------------------------------------------
import math

import control
import numpy as np
import pytest

from neetick import jitter, model

PERIOD = 312.5e-12
CHARGE = 0.2e-15


# ---------------------------------------------------------------- ISF
def kicked_rises(sensitivity, kicks, cycles=200, start=1e-9):
    """Rising edges of a ring of PERIOD whose phase each kick moves by sensitivity(x) x CHARGE."""
    rises = []
    delay = 0.0
    pending = list(kicks)
    for n in range(cycles):
        edge = start + n * PERIOD + delay
        while pending and pending[0] < edge:
            kick = pending.pop(0)
            phase = (kick - rises[-1]) / PERIOD
            delay -= sensitivity(phase) * CHARGE * PERIOD / (2 * math.pi)
            edge = start + n * PERIOD + delay
        rises.append(edge)
    return np.array(rises)


def sine(phase):
    return 0.01e15 * math.sin(2 * math.pi * phase) + 0.002e15


def test_isf_of_a_known_sine():
    kicks = jitter.kick_times(1e-9 + 8 * PERIOD, PERIOD)
    rises = kicked_rises(sine, kicks)
    phases, shifts, period = jitter.isf(rises, kicks, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert len(phases) == jitter.KICKS
    expected = np.array([sine(x) for x in phases])
    assert np.max(np.abs(shifts - expected)) < 1e-3 * 0.01e15


def test_isf_sign_and_charge():
    kicks = jitter.kick_times(1e-9 + 8 * PERIOD, PERIOD)
    rises = kicked_rises(lambda x: 0.005e15, kicks)
    _, shifts, _ = jitter.isf(rises, kicks, CHARGE)
    assert np.allclose(shifts, 0.005e15, rtol=1e-6)
    _, doubled, _ = jitter.isf(rises, kicks, 2 * CHARGE)
    assert np.allclose(doubled, 0.0025e15, rtol=1e-6)


def test_isf_figures_of_a_sine():
    phases = (np.arange(32) + 0.5) / 32
    sensitivity = 0.01 * np.sin(2 * np.pi * phases) + 0.002
    rms, dc = jitter.isf_figures(phases, sensitivity, 100.0)
    assert rms == pytest.approx(math.sqrt(0.5 + 0.04), rel=1e-2)
    assert dc == pytest.approx(0.2, rel=2e-3)


def test_isf_fails_on_missing_or_garbled_input():
    kicks = jitter.kick_times(1e-9 + 8 * PERIOD, PERIOD)
    rises = kicked_rises(sine, kicks)
    with pytest.raises(jitter.JitterError):
        jitter.isf(rises[:20], kicks, CHARGE)
    with pytest.raises(jitter.JitterError):
        jitter.isf(rises, kicks[::-1], CHARGE)
    with pytest.raises(jitter.JitterError):
        jitter.isf(rises, kicks, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.isf_figures([0.1, 0.5], [1.0, math.nan], 1.0)
    with pytest.raises(jitter.JitterError):
        jitter.kick_times(0.0, PERIOD, kicks=1)


def test_periodic_wraps():
    values = jitter.periodic([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 0.99])
    assert values == pytest.approx([2.0, 2.0, 2.04])
    assert jitter.periodic([0.25, 0.75], [1.0, 3.0], [1.25])[0] == pytest.approx(1.0)


def test_cycle_phases_of_a_square_wave():
    time = np.linspace(0, 9.95 * PERIOD, 19901)
    wave = np.where(np.mod(time / PERIOD, 1.0) < 0.5, 1.0, 0.0)
    at = np.array([3.1, 5.6]) * PERIOD
    assert jitter.cycle_phases(time, wave, 0.5, at) == pytest.approx([0.1, 0.6], abs=1e-3)
    with pytest.raises(jitter.JitterError):
        jitter.cycle_phases(time, wave, 0.5, [9.9 * PERIOD])


# ---------------------------------------------------------------- densities
def test_white_and_flicker_recovered():
    frequency = np.geomspace(1e3, 3.2e9, 14)
    white, flicker = jitter.white_and_flicker(frequency, 1e-22 + 1e-16 / frequency)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-16, rel=1e-3)
    doubled, _ = jitter.white_and_flicker(frequency, 2e-22 + 1e-16 / frequency)
    assert doubled == pytest.approx(2e-22, rel=1e-3)


def test_white_and_flicker_fails_on_garbled_input():
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker([1e3, 1e6], [1.0, 1.0])
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker([1e3, 1e6, 1e9], [1.0, math.nan, 1.0])
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker([1e3, 1e6, 1e9], [1.0, 0.0, 1.0])


def test_integrated_white_density():
    frequency = np.geomspace(1e5, 1e9, 50)
    rms = jitter.integrated_rms(frequency, np.full(50, 1e-30))
    assert rms == pytest.approx(math.sqrt(1e-30 * 199e6), rel=1e-3)
    one_over_f2 = jitter.integrated_rms(frequency, 1e-18 / frequency ** 2)
    assert one_over_f2 == pytest.approx(math.sqrt(1e-18 * (1 / 1e6 - 1 / 200e6)), rel=1e-3)


def test_integrated_rms_fails_on_short_or_bad_density():
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(np.geomspace(1e7, 1e9, 5), np.ones(5))
    with pytest.raises(jitter.JitterError):
        jitter.integrated_rms(np.geomspace(1e5, 1e9, 5), [1, 1, -1, 1, 1])


def test_phase_noise_and_walk():
    white = 2e4
    ratio = jitter.phase_noise([1e6], white, 0.0)[0]
    assert ratio == pytest.approx(white / (2 * (2 * math.pi * 1e6) ** 2))
    assert jitter.phase_noise([1e6], 0.0, 1e6 * white)[0] == pytest.approx(ratio)
    grid = jitter.offsets()
    walk = jitter.cycle_walk_s(ratio, 1e6, grid, np.zeros(grid.size), 2.5e-9)
    carrier = jitter.OUTPUT_HZ
    assert walk == pytest.approx(math.sqrt(ratio * 1e12 / carrier ** 2 * 2.5e-9), rel=1e-9)
    assert jitter.time_density([ratio])[0] == pytest.approx(2 * ratio / (2 * math.pi * carrier) ** 2)
    with pytest.raises(jitter.JitterError):
        jitter.phase_noise([0.0], white, 0.0)


def test_node_terms_weight_the_density_by_the_isf():
    phases = np.array([0.0, 0.5])
    sensitivity = np.array([2.0, 2.0])
    white, flicker = jitter.node_terms([0.1, 0.6], phases, sensitivity, [1.0, 3.0], [4.0, 4.0])
    assert white == pytest.approx(8.0)
    assert flicker == pytest.approx(16.0)
    with pytest.raises(jitter.JitterError):
        jitter.node_terms([0.1, 0.6], phases, sensitivity, [1.0], [4.0, 4.0])


# ---------------------------------------------------------------- loop
def test_error_sigma_of_the_walk_matches_the_impulse_response():
    parameters = model.parameters_for("ss_0p665v_125c")
    sigma = jitter.error_sigma_s(parameters, 0.3e-12, 0.0, 0.0)
    system = model.jitter_transfer(parameters, sigma)
    z = control.tf([1, 0], [1], 1 / parameters.reference_hz)
    walk = control.minreal((1 - system) * z / (z - 1), verbose=False)
    cycle = 1 / parameters.reference_hz
    # control scales a sampled impulse response by 1/dt
    _, response = control.impulse_response(walk, T=np.arange(200000) * cycle)
    assert sigma == pytest.approx(0.3e-12 * math.sqrt(np.sum((np.ravel(response) * cycle) ** 2)), rel=0.03)


def test_transfer_passes_low_offsets_to_the_output_and_not_to_the_error():
    parameters = model.parameters_for("ss_0p665v_125c")
    closed, error = jitter.transfer_magnitudes(parameters, 2e-12, [1e3, 100e6])
    assert closed[0] == pytest.approx(1.0, abs=1e-3) and error[0] < 1e-6
    assert closed[1] < 0.2 and error[1] > 0.8
    bandwidth = model.bandwidth_at(parameters, 2e-12)
    edge, _ = jitter.transfer_magnitudes(parameters, 2e-12, [bandwidth])
    assert edge[0] == pytest.approx(0.5 * closed[0], rel=0.01)


def test_error_sigma_adds_quantization_in_power():
    parameters = model.parameters_for("ss_0p665v_125c")
    assert jitter.error_sigma_s(parameters, 0.0, 0.0, 1.5e-12) == pytest.approx(1.5e-12, rel=1e-9)
    edge = jitter.error_sigma_s(parameters, 0.0, 1e-12, 0.0)
    assert 1e-12 < edge < 1.6e-12
    with pytest.raises(jitter.JitterError):
        jitter.error_sigma_s(parameters, -1e-12, 0.0, 0.0)


def test_band_rms_of_known_tones():
    rate = 400e6
    n = np.arange(8192)
    inside = 1e-12 * np.sin(2 * np.pi * 100 * rate / 8192 * n / rate)
    outside = 1e-12 * np.sin(2 * np.pi * 10 * rate / 8192 * n / rate)
    assert jitter.band_rms(inside, rate) == pytest.approx(1e-12 / math.sqrt(2), rel=1e-6)
    assert jitter.band_rms(outside, rate) < 1e-15
    assert jitter.band_rms(2 * inside + outside, rate) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.band_rms(inside[:10], rate)
    with pytest.raises(jitter.JitterError):
        jitter.band_rms(np.append(inside, math.nan), rate)


def test_worst_in_both_orders():
    assert jitter.worst({0.1: 1.0, 0.5: 2.0}) == (0.5, 2.0)
    assert jitter.worst({0.5: 2.0, 0.1: 1.0}) == (0.5, 2.0)
    with pytest.raises(jitter.JitterError):
        jitter.worst({})
    with pytest.raises(jitter.JitterError):
        jitter.worst({0.1: math.nan})


def test_quantization_takes_the_worst_fraction():
    parameters = model.parameters_for("ss_0p665v_125c")
    (fraction, value), (_, error) = jitter.quantization(parameters, fractions=(0.0, 0.5), cycles=4096)
    single = {f: jitter.quantization(parameters, fractions=(f,), cycles=4096)[0][1] for f in (0.0, 0.5)}
    assert value == max(single.values()) and fraction == max(single, key=single.get)
    assert 0 < value <= error


# ---------------------------------------------------------------- edges and noise
def test_edge_bound_of_known_figures():
    bound = jitter.EdgeBound("test", 4, 1e-15, 10e-3 / 1e-12)
    expected = 2 * math.sqrt(2 * 1.380649e-23 * 300 / 1e-15) / 10e9
    assert bound.sigma_s(26.85) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.EdgeBound("test", 0, 1e-15, 1e10).sigma_s(25)


def test_noise_rejects_garbled_figures():
    jitter.Noise(1e-12, 0.3e-12, 0.5e-12)
    for values in ((0.0, 0.3e-12, 0.5e-12), (1e-12, -1e-13, 0.0), (1e-12, 0.3, 0.0), (1e-12, True, 0.0)):
        with pytest.raises(jitter.JitterError):
            jitter.Noise(*values)
    with pytest.raises(jitter.JitterError):
        jitter.recorded("nokit_corner")


# ---------------------------------------------------------------- reading
def test_read_spectrum_squares_the_root_density(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_spectrum\n1e3 2e-11\n1e6 2e-12\n1e9 1e-12\n")
    frequency, density = jitter.read_spectrum(path)
    assert frequency.tolist() == [1e3, 1e6, 1e9]
    assert density == pytest.approx([4e-22, 4e-24, 1e-24])


@pytest.mark.parametrize("text", ["", " time v(a)\n1 2\n2 3\n3 4\n", " frequency onoise_spectrum\n1e3 2e-11\n1e6 x\n1e9 1\n",
                                  " frequency onoise_spectrum\n1e3 2e-11\n1e6 1e-12\n",
                                  " frequency onoise_spectrum\n1e3 2e-11\n1e6 nan\n1e9 1e-12\n"])
def test_read_spectrum_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "missing.dat")


def test_capacitances_need_every_sample_and_the_end():
    log = "hold_capacitance_0 = 2e-13\nhold_capacitance_1 = 1.9e-13\nfinished = 1\n"
    assert jitter.capacitances(log, 2) == pytest.approx([2e-13, 1.9e-13])
    with pytest.raises(jitter.JitterError):
        jitter.capacitances(log, 3)
    with pytest.raises(jitter.JitterError):
        jitter.capacitances(log.replace("finished = 1\n", ""), 2)


# ---------------------------------------------------------------- decks
def test_decks_hold_the_ring_at_top_level():
    flat = jitter.flat_dco()
    assert ".subckt" not in flat.lower() and ".ends" not in flat.lower()
    assert "Xstage0 ph2 ph0 run" in flat
    where = {"header": "header.spice", "netlist": "cells.spice"}
    samples = [(0.1, 0.5, 0.6), (0.2, 0.4, 0.6)]
    deck = jitter.noise_deck(where, 3, 18, samples)
    assert "klu" not in deck.lower() and ".options rshunt=1e9 sparse" in deck
    assert deck.count("alter vhold") == 6 and deck.count("\nnoise ") == 6
    assert "setplot noise1\n" in deck and "setplot noise11\n" in deck and "setplot noise13" not in deck
    text, kicks, stop = jitter.isf_deck(where, 3, 18, PERIOD)
    assert len(kicks) == jitter.KICKS and stop > kicks[-1] + jitter.KICK_SPACING * PERIOD
    assert "ikick 0 ph0" in text and "method=trap" in text
