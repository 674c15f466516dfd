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
def test_device_densities_split_white_and_flicker():
    frequency = np.geomspace(1e3, 3.2e9, 14)
    flicker = 1e-16 / frequency
    white, constant = jitter.device_densities(frequency, 1e-22 + flicker, flicker)
    assert white == pytest.approx(1e-22, rel=1e-9)
    assert constant == pytest.approx(1e-16, rel=1e-9)
    doubled, _ = jitter.device_densities(frequency, 2e-22 + flicker, flicker)
    assert doubled == pytest.approx(2e-22, rel=1e-9)
    assert jitter.device_densities(frequency, np.zeros(14), np.zeros(14)) == (0.0, 0.0)


def test_device_densities_fail_on_garbled_input():
    frequency = np.geomspace(1e3, 1e9, 5)
    flicker = 1e-16 / frequency
    with pytest.raises(jitter.JitterError):
        jitter.device_densities(frequency[:2], flicker[:2], flicker[:2])
    with pytest.raises(jitter.JitterError):
        jitter.device_densities(frequency, 1e-22 + flicker, 1e-16 / frequency ** 2)
    with pytest.raises(jitter.JitterError):
        jitter.device_densities(frequency, 0.5 * flicker, flicker)
    with pytest.raises(jitter.JitterError):
        jitter.device_densities(frequency, np.append(flicker[:4], math.nan), flicker)


def test_device_densities_pass_a_coupled_device_under_the_floor():
    frequency = np.geomspace(1e3, 1e9, 13)
    rising = 1e-40 * frequency ** 2
    white, constant = jitter.device_densities(frequency, rising, rising, floor=1e-20)
    assert white == 0.0 and constant < 1e-40 * 1e6 ** 3
    with pytest.raises(jitter.JitterError):
        jitter.device_densities(frequency, rising, rising, floor=1e-40)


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


def test_source_terms_weight_each_source_by_the_isf():
    phases = np.array([0.0, 0.5])
    sensitivity = np.array([2.0, 2.0])
    white, flicker = jitter.source_terms([0.1, 0.6], phases, sensitivity, [[1.0], [3.0]], [[4.0], [4.0]])
    assert white == pytest.approx([8.0])
    assert flicker == pytest.approx([16.0])
    with pytest.raises(jitter.JitterError):
        jitter.source_terms([0.1, 0.6], phases, sensitivity, [[1.0]], [[4.0], [4.0]])
    with pytest.raises(jitter.JitterError):
        jitter.source_terms([0.1, 0.6], phases, sensitivity, [[1.0], [-1.0]], [[4.0], [4.0]])


def test_opposite_lobes_add_their_flicker_in_power():
    # One lobe of +h while the pull-up conducts, one of -h while the pull-down does
    phases = (np.arange(400) + 0.5) / 400
    rising = phases < 0.5
    sensitivity = np.where(rising, 3.0, -3.0)
    flickers = np.column_stack([np.where(rising, 4.0, 0.0), np.where(rising, 0.0, 4.0)])
    _, flicker = jitter.source_terms(phases, phases, sensitivity, np.zeros_like(flickers), flickers)
    each = (3.0 * 2.0 / 2) ** 2
    assert flicker == pytest.approx([each, each], rel=1e-9)
    assert flicker.sum() == pytest.approx(2 * each, rel=1e-9)
    _, lumped = jitter.source_terms(phases, phases, sensitivity, np.zeros((400, 1)), flickers.sum(axis=1)[:, None])
    assert lumped[0] < 1e-9 * each


def test_effective_gamma_dc_of_a_group():
    assert jitter.effective_gamma_dc(9.0, 4.0, 2.0) == pytest.approx(3.0)
    assert jitter.effective_gamma_dc(36.0, 4.0, 2.0) == pytest.approx(6.0)
    with pytest.raises(jitter.JitterError):
        jitter.effective_gamma_dc(1.0, 0.0, 2.0)


def test_ring_power_of_a_known_current():
    time = np.linspace(0, 10 * PERIOD, 5001)
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD))
    assert jitter.mean_power_w(time, current, 2 * PERIOD, 6 * PERIOD, 0.7) == pytest.approx(0.7e-3, rel=1e-6)
    assert jitter.mean_power_w(time, 2 * current, 2 * PERIOD, 6 * PERIOD, 0.7) == pytest.approx(1.4e-3, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.mean_power_w(time, -current, 2 * PERIOD, 6 * PERIOD, 0.7)
    with pytest.raises(jitter.JitterError):
        jitter.mean_power_w(time, current, 2 * PERIOD, 11 * PERIOD, 0.7)
    with pytest.raises(jitter.JitterError):
        jitter.mean_power_w(time, np.append(current[:-1], math.nan), 2 * PERIOD, 6 * PERIOD, 0.7)


def test_figure_of_merit_and_the_ideal_ring():
    assert jitter.figure_of_merit_db(-100.0, 1e6, 3.2e9, 1e-3) == pytest.approx(100 + 20 * math.log10(3200))
    assert jitter.figure_of_merit_db(-100.0, 1e6, 3.2e9, 2e-3) == pytest.approx(170.10 - 3.01, abs=0.01)
    assert jitter.figure_of_merit_db(-97.0, 1e6, 3.2e9, 1e-3) == pytest.approx(170.10 - 3.0, abs=0.01)
    assert jitter.ring_bound_db(26.85) == pytest.approx(165.18, abs=0.01)
    assert jitter.ring_bound_db(125.0) == pytest.approx(165.18 - 10 * math.log10(398.15 / 300), abs=0.01)
    with pytest.raises(jitter.JitterError):
        jitter.figure_of_merit_db(-100.0, 1e6, 3.2e9, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.ring_bound_db(-300.0)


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
    both = jitter.quantization(parameters, fractions=(0.0, 0.5), cycles=4096)
    single = {f: jitter.quantization(parameters, fractions=(f,), cycles=4096) for f in (0.0, 0.5)}
    assert both.in_band_s == max(q.in_band_s for q in single.values())
    assert both.fraction == max(single, key=lambda f: single[f].in_band_s)
    assert np.array_equal(both.errors_s, single[both.fraction].errors_s)
    assert 0 < both.in_band_s <= both.error_s


def test_error_density_keeps_the_band_power():
    rate = 400e6
    errors = np.random.default_rng(7).normal(0.0, 1e-12, 6144)
    frequency = np.geomspace(1e3, rate / 2, 500)
    density = jitter.error_density(errors, rate, frequency)
    known = np.isfinite(density)
    assert not np.any(known[frequency < rate / 6144]) and np.all(known[frequency >= rate / 6144])
    inside = (frequency > 1e6) & (frequency < 100e6)
    assert np.mean(density[inside]) == pytest.approx(2 * np.var(errors) / rate, rel=0.1)
    band = jitter.integrated_rms(frequency[known], density[known])
    assert band == pytest.approx(jitter.band_rms(errors, rate), rel=0.03)
    doubled = jitter.error_density(2 * errors, rate, frequency)
    assert doubled[inside] == pytest.approx(4 * density[inside], rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.error_density(errors[:10], rate, frequency)


def test_error_density_keeps_the_power_of_tones():
    rate = 400e6
    n = np.arange(8192)
    errors = 1e-12 * np.sin(2 * np.pi * 700 / 8192 * n) + 0.5e-12 * np.sin(2 * np.pi * 4000 / 8192 * n)
    frequency = np.geomspace(1e3, rate / 2, 500)
    middles = np.sqrt(frequency[1:] * frequency[:-1])
    low = np.concatenate([[frequency[0] ** 2 / middles[0]], middles])
    high = np.concatenate([middles, [frequency[-1] ** 2 / middles[-1]]])
    density = np.nan_to_num(jitter.error_density(errors, rate, frequency))
    inside = frequency >= 1e6
    assert math.sqrt(np.sum((density * (high - low))[inside])) == pytest.approx(jitter.band_rms(errors, rate), rel=1e-6)
    assert jitter.band_rms(errors, rate) == pytest.approx(math.sqrt(0.5 + 0.125) * 1e-12, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.error_density(errors, rate, frequency[::-1])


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
def spectra_file(path, rows, names=("n.xstage0.npa", "n.xstage0.nna")):
    header = ["frequency", "onoise_spectrum"] + [f"onoise_{name}{end}" for name in names for end in ("", "_1overf")]
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def test_read_sources_squares_the_root_densities(tmp_path):
    # Devices of 3 and 4 add to the node's 5
    rows = [[f"{f:g}", "5e-11", "3e-11", "2e-11", "4e-11", "1e-11"] for f in (1e3, 1e6, 1e9)]
    frequency, node, sources = jitter.read_sources(spectra_file(tmp_path / "n.dat", rows),
                                                   ["n.xstage0.npa", "n.xstage0.nna"])
    assert frequency.tolist() == [1e3, 1e6, 1e9]
    assert node == pytest.approx([25e-22] * 3)
    assert sources["n.xstage0.npa"][0] == pytest.approx([9e-22] * 3)
    assert sources["n.xstage0.npa"][1] == pytest.approx([4e-22] * 3)
    assert sources["n.xstage0.nna"][0] == pytest.approx([16e-22] * 3)


@pytest.mark.parametrize("change", ["short", "missing", "garbled", "nan", "sum", "header"])
def test_read_sources_fails_on_garbled_files(tmp_path, change):
    rows = [[f"{f:g}", "5e-11", "3e-11", "2e-11", "4e-11", "1e-11"] for f in (1e3, 1e6, 1e9)]
    names = ["n.xstage0.npa", "n.xstage0.nna"]
    if change == "short":
        rows = rows[:2]
    elif change == "missing":
        names.append("n.xstage0.nnb")
    elif change == "garbled":
        rows[1][3] = "x"
    elif change == "nan":
        rows[1][2] = "nan"
    elif change == "sum":
        rows[2][1] = "6e-11"
    path = spectra_file(tmp_path / "n.dat", rows)
    if change == "header":
        path.write_text(path.read_text().replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(jitter.JitterError):
        jitter.read_sources(path, names)
    with pytest.raises(jitter.JitterError):
        jitter.read_sources(tmp_path / "missing.dat", names)


def test_noise_devices_name_every_transistor():
    netlist = """.subckt cell a b vdd vss
Npa a b vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nna a b nx vss
+ nmos_lvt l=20n nfin=2
Cx nx vss 1f
.ends cell
"""
    top = "Xone p q vdd vss cell\nNdum r q 0 0 nmos_lvt l=20n nfin=1\nvsupply vdd 0 1"
    assert jitter.noise_devices(netlist, top) == {"n.xone.npa": ("xone", "pmos"), "n.xone.nna": ("xone", "nmos"),
                                                  "ndum": ("", "nmos")}
    assert jitter.group_of("ph0", "xstage0", "pmos") == "pull_up"
    assert jitter.group_of("ph1", "xstage1", "nmos") == "pull_down"
    assert jitter.group_of("ph0", "xstage1", "pmos") == "other"
    with pytest.raises(jitter.JitterError):
        jitter.noise_devices(netlist, "Xone p q vdd vss nokit_cell")
    with pytest.raises(jitter.JitterError):
        jitter.noise_devices(netlist.replace("pmos_lvt", "res"), top)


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
    assert "Xstage0 ph2 ph0 runv" in flat
    where = {"header": "header.spice", "netlist": "cells.spice"}
    samples = [(0.1, 0.5, 0.6), (0.2, 0.4, 0.6)]
    deck = jitter.noise_deck(where, 3, 18, samples, ["n.xstage0.npa", "ndum1n"], 0.5688)
    assert "vsupply vdco 0 0.5688\n" in deck and "vload vdd 0 {vdd}" in deck
    assert "klu" not in deck.lower() and ".options rshunt=1e9 sparse" in deck
    assert deck.count("alter vhold") == 6 and deck.count("\nnoise ") == 6
    assert deck.count(" 3.200e+09 1\n") == 6
    assert deck.count("onoise_spectrum onoise_n.xstage0.npa onoise_n.xstage0.npa_1overf "
                      "onoise_ndum1n onoise_ndum1n_1overf\n") == 6
    assert deck.count("setplot noise1\n") == 6 and "setplot noise3" not in deck
    assert deck.count("destroy all\n") == 8
    text, kicks, stop = jitter.isf_deck(where, 3, 18, PERIOD, 0.5688)
    assert "vsupply vdco 0 0.5688\n" in text and ".nodeset v(ph0)=0.5688 v(ph1)=0 v(ph2)=0.5688" in text
    assert len(kicks) == jitter.KICKS and stop > kicks[-1] + jitter.KICK_SPACING * PERIOD
    assert "ikick 0 ph0" in text and "method=trap" in text and "i(vsupply)" in text
    load = jitter.separate_load()
    assert len(load) == len(jitter.fit.PH0_LOAD) and not any(" vdd " in line + " " for line in load)
    assert "vdd_load" in text and all(line in text for line in load)


@pytest.mark.parametrize("level", [0.0, 1.2, math.nan, "0.57"])
def test_decks_refuse_a_ring_supply_out_of_reach(level):
    with pytest.raises(jitter.JitterError):
        jitter.isf_deck({"header": "h", "netlist": "n"}, 3, 18, PERIOD, level)


# ---------------------------------------------------------------- regulated supply noise
def white_supply(density_v=2e-9, gain=0.2):
    return jitter.SupplyNoise(np.geomspace(1e3, 1e9, 61), np.full(61, density_v), gain)


def test_white_vdco_noise_integrates_as_frequency_noise():
    frequency = np.geomspace(1e3, 200e6, 500)
    rms = jitter.integrated_rms(frequency, white_supply().timing_density(frequency))
    # 0.2 %/mV is 2 per volt, so 2 nV/rtHz gives 4e-9 /rtHz of fractional frequency
    expected = 4e-9 / (2 * math.pi) * math.sqrt(1 / 1e6 - 1 / 200e6)
    assert rms == pytest.approx(expected, rel=0.01)
    doubled = jitter.integrated_rms(frequency, white_supply(gain=-0.4).timing_density(frequency))
    assert doubled == pytest.approx(2 * expected, rel=0.01)


def test_supply_noise_falls_as_one_over_f_squared():
    density = white_supply().timing_density(np.array([1e6, 2e6]))
    assert density[0] / density[1] == pytest.approx(4, rel=1e-6)


def test_supply_noise_outside_its_frequencies_fails():
    with pytest.raises(jitter.JitterError):
        white_supply().timing_density(np.array([100.0, 1e6]))


@pytest.mark.parametrize("frequency, density, gain", [
    ([1e3, 1e6], [1e-9], 0.2),
    ([1e6, 1e3], [1e-9, 1e-9], 0.2),
    ([0.0, 1e6], [1e-9, 1e-9], 0.2),
    ([1e3, 1e6], [1e-9, -1e-9], 0.2),
    ([1e3, 1e6], [1e-9, math.nan], 0.2),
    ([1e3, 1e6], [1e-9, 1e-9], math.nan),
    ([1e3, 1e6], [1e-9, 1e-9], "0.2"),
])
def test_garbled_supply_noise_fails(frequency, density, gain):
    with pytest.raises(jitter.JitterError):
        jitter.SupplyNoise(frequency, density, gain)
