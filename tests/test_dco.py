# ------------------------------------------------------------------------------
# test_dco.py  Tests of the DCO codes and staircase figures
# ------------------------------------------------------------------------------
import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from neetick import dco, ngspice


# ---------------------------------------------------------------- helpers
def staircase(period0=312.5e-12, step=0.61e-12, bumps=None):
    periods = period0 - step * np.arange(dco.FINE_CODES)
    for code, extra in (bumps or {}).items():
        periods[code:] -= extra
    return list(1 / periods)


def band(low, high):
    return (low, high)


# ---------------------------------------------------------------- codes
def test_code_zero_turns_every_half_leg_off():
    found = dco.levels(0, 0)
    assert all(found[f"fn{i}"] == 0 for i in range(16))
    assert all(found[f"fpb{i}"] == 1 for i in range(16))


def test_codes_fill_n_then_p_in_turn():
    one = dco.levels(0, 1)
    assert one["fn0"] == 1 and one["fpb0"] == 1 and one["fn1"] == 0
    two = dco.levels(0, 2)
    assert two["fn0"] == 1 and two["fpb0"] == 0 and two["fn1"] == 0 and two["fpb1"] == 1
    top = dco.levels(0, 31)
    assert sum(top[f"fn{i}"] for i in range(16)) == 16
    assert sum(1 - top[f"fpb{i}"] for i in range(16)) == 15
    assert top["fpb15"] == 1


def test_band_bits_are_binary_lsb_first():
    found = dco.levels(22, 0)
    assert [found[f"b{i}"] for i in range(5)] == [0, 1, 1, 0, 1]


@pytest.mark.parametrize("band, code", [(32, 0), (-1, 0), (0, 32), (0, -1), (0, 1.5), ("3", 0)])
def test_codes_out_of_range_fail(band, code):
    with pytest.raises(dco.DcoError):
        dco.levels(band, code)


# ---------------------------------------------------------------- step deviation
def test_equal_period_steps_deviate_by_nothing():
    assert dco.step_deviation(staircase()) == pytest.approx(0, abs=1e-6)


def test_one_double_step_is_found():
    # 31 steps of 0.61 ps with one of 1.22 ps: the mean is 32/31 of 0.61 ps
    found = dco.step_deviation(staircase(bumps={10: 0.61e-12}))
    assert found == pytest.approx((2 - 32 / 31) / (32 / 31) * 100, rel=1e-6)


def test_a_missing_step_counts_as_a_deviation():
    # a step of zero lies the whole mean below it
    flat = staircase(bumps={20: -0.61e-12})
    assert dco.step_deviation(flat) == pytest.approx(100, rel=1e-6)


def test_frequency_that_falls_with_code_fails():
    with pytest.raises(dco.DcoError):
        dco.step_deviation(list(reversed(staircase())))


def test_worst_step_deviation_in_either_order():
    good, bad = staircase(), staircase(bumps={5: 0.3e-12})
    expected = dco.step_deviation(bad)
    assert expected > 10
    assert dco.worst_step_deviation([good, bad]) == pytest.approx(expected)
    assert dco.worst_step_deviation([bad, good]) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], staircase()[:31], staircase() + [1e9], [math.nan] * 32,
                                    [0.0] * 32, [-3e9] * 32, None])
def test_garbled_staircase_fails(values):
    with pytest.raises((dco.DcoError, TypeError, ValueError)):
        dco.step_deviation(values)


def test_no_staircase_fails():
    with pytest.raises(dco.DcoError):
        dco.worst_step_deviation([])


def test_period_steps_of_a_known_staircase():
    steps = dco.period_steps(staircase(bumps={10: 0.61e-12}))
    assert steps.shape == (31,)
    assert steps[0] == pytest.approx(0.61e-12, rel=1e-6)
    assert steps[10] == pytest.approx(1.22e-12, rel=1e-6)


def test_period_steps_of_a_rising_period_fail():
    with pytest.raises(dco.DcoError):
        dco.period_steps(list(reversed(staircase())))


def test_steps_alternate_from_pull_down():
    assert [dco.step_leg(step) for step in (1, 2, 3, 30, 31)] == [("n", 0), ("p", 0), ("n", 1), ("p", 14), ("n", 15)]


@pytest.mark.parametrize("step", [0, 32, -1])
def test_step_outside_the_ladder_fails(step):
    with pytest.raises(dco.DcoError):
        dco.step_leg(step)


# ---------------------------------------------------------------- overlap
def test_overlap_counts_steps_of_the_faster_band():
    # faster band 3.100 to 3.410 GHz, step 10 MHz; slower band tops out at 3.140 GHz
    assert dco.overlap(band(3.100e9, 3.410e9), band(2.830e9, 3.140e9)) == pytest.approx(4.0)


def test_gap_between_bands_is_negative():
    assert dco.overlap(band(3.100e9, 3.410e9), band(2.770e9, 3.080e9)) == pytest.approx(-2.0)


def test_overlap_with_bands_swapped_fails():
    with pytest.raises(dco.DcoError):
        dco.overlap(band(2.830e9, 3.140e9), band(3.100e9, 3.410e9))


def test_least_overlap_in_either_order():
    ends = {0: band(3.100e9, 3.410e9), 1: band(2.830e9, 3.140e9), 2: band(2.560e9, 2.900e9)}
    first = dco.overlap(ends[0], ends[1])
    second = dco.overlap(ends[1], ends[2])
    assert second > first
    assert dco.least_overlap(ends) == pytest.approx(first)
    swapped = {0: band(3.100e9, 3.410e9), 1: band(2.830e9, 3.200e9), 2: band(2.560e9, 2.870e9)}
    assert dco.overlap(swapped[1], swapped[2]) < dco.overlap(swapped[0], swapped[1])
    assert dco.least_overlap(swapped) == pytest.approx(dco.overlap(swapped[1], swapped[2]))


@pytest.mark.parametrize("ends", [{}, {0: band(3e9, 3.2e9)}, {0: band(3e9, 3.2e9), 2: band(2e9, 2.2e9)},
                                  {0: band(3e9, 3.2e9), 1: band(math.nan, 3.1e9)},
                                  {0: band(3e9, 3.2e9), 1: (2.9e9,)},
                                  {0: band(3.2e9, 3e9), 1: band(2.9e9, 3.1e9)}])
def test_garbled_band_ends_fail(ends):
    with pytest.raises(dco.DcoError):
        dco.least_overlap(ends)


# ---------------------------------------------------------------- range
def test_range_takes_slowest_code_zero_and_fastest_code_31():
    ends = {0: band(4.3e9, 4.6e9), 1: band(4.1e9, 4.4e9), 31: band(2.0e9, 2.1e9)}
    assert dco.range_ends(ends) == (2.0e9, 4.6e9)


def test_range_without_ends_fails():
    with pytest.raises(dco.DcoError):
        dco.range_ends({})


# ---------------------------------------------------------------- measurement
def test_frequencies_of_a_stepped_square_wave():
    # 4 GHz for 5 ns, then 2 GHz for 5 ns, sampled at 1 ps
    time = np.arange(0, 10e-9, 1e-12)
    phase = np.where(time < 5e-9, 4e9 * time, 20 + 2e9 * (time - 5e-9))
    wave = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * phase + 0.1))
    holds = [(0, 1e-9, 5e-9), (5e-9, 6e-9, 10e-9)]
    found = dco.frequencies(time, wave, holds, 0.35)
    assert found[0] == pytest.approx(4e9, rel=1e-3)
    assert found[1] == pytest.approx(2e9, rel=1e-3)


def test_hold_without_two_cycles_fails():
    time = np.arange(0, 2e-9, 1e-12)
    wave = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    with pytest.raises(dco.DcoError):
        dco.frequencies(time, wave, [(0, 0.2e-9, 1.5e-9)], 0.35)


def test_schedule_holds_follow_each_other():
    holds = dco.schedule("tt", [(0, 0), (0, 1), (31, 0)], 1.2, 4.5, 1e-9)
    assert holds[0][0] == pytest.approx(1e-9)
    for before, after in zip(holds, holds[1:]):
        assert after[0] == pytest.approx(before[2])
    assert holds[2][2] - holds[2][0] > 2 * (holds[0][2] - holds[0][0])


def test_pwl_switches_only_where_the_level_changes():
    holds = [(1e-9, 1.2e-9, 2e-9), (2e-9, 2.2e-9, 3e-9), (3e-9, 3.2e-9, 4e-9)]
    text = dco.pwl([0, 0, 1], holds)
    assert text.startswith("0 {0*vdd}")
    assert text.count("{1*vdd}") == 1 and "3.000000e-09 {1*vdd}" in text


def sine(frequency=4e9, step=6e-12, stop=3e-9, phase=0.3):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + phase)


def sine_rises(frequency=4e9, stop=3e-9, phase=0.3, level=0.35):
    angle = math.asin((level - 0.35) / 0.35)
    first = ((angle - phase) % (2 * np.pi)) / (2 * np.pi * frequency)
    return np.arange(first, stop, 1 / frequency)


def test_cubic_edges_of_a_coarse_sine_beat_linear_ones():
    # 42 samples a cycle, as the dco decks take at band 0, crossed off the inflection
    time, wave = sine()
    expected = sine_rises(level=0.5)
    cubic = dco.rising_edges(time, wave, 0.5)
    linear = dco.waves.crossings(time, wave, 0.5, "rise")
    assert cubic.size == expected.size
    assert np.max(np.abs(cubic - expected)) < 15e-15
    assert np.max(np.abs(linear - expected)) > 4 * np.max(np.abs(cubic - expected))


def test_cubic_edges_take_rising_edges_only():
    time, wave = sine()
    falls = dco.rising_edges(time, 0.7 - wave, 0.35)
    assert np.min(np.abs(falls[:, None] - sine_rises()[None, :])) > 50e-12


def test_repeated_breakpoint_samples_are_dropped():
    time, wave = sine()
    doubled_time = np.insert(time, 100, time[100])
    doubled_wave = np.insert(wave, 100, wave[100])
    assert dco.rising_edges(doubled_time, doubled_wave, 0.35) == pytest.approx(dco.rising_edges(time, wave, 0.35))


@pytest.mark.parametrize("time, wave", [([0.0], [0.1]), ([0.0, 1.0, 2.0], [0.1, 0.2]), ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
                                        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]), ([[0.0, 1.0]], [[0.0, 1.0]])])
def test_garbled_wave_fails(time, wave):
    with pytest.raises(dco.DcoError):
        dco.rising_edges(time, wave, 0.35)


def test_precise_frequencies_need_one_cycle_and_skip_the_next_code_edge():
    time, wave = sine(stop=2e-9)
    rises = sine_rises(stop=2e-9)
    hold = (0.0, rises[0] - 5e-12, rises[1] + 1.5 * dco.EDGE)
    assert dco.frequencies(time, wave, [hold], 0.35, precise=True) == [pytest.approx(4e9, rel=1e-6)]
    with pytest.raises(dco.DcoError):
        dco.frequencies(time, wave, [hold], 0.35)
    # the second edge lies in the last EDGE of the hold, while the next code moves
    with pytest.raises(dco.DcoError):
        dco.frequencies(time, wave, [(0.0, rises[0] - 5e-12, rises[1] + dco.EDGE / 2)], 0.35, precise=True)


def test_precise_frequencies_take_a_cycle_from_fall_to_fall():
    time, wave = sine(stop=2e-9)
    rises = sine_rises(stop=2e-9)
    # one rising edge inside, and the falls 125 ps after rises 0 and 1
    hold = (0.0, rises[0] + 10e-12, rises[1] + 150e-12)
    assert dco.frequencies(time, wave, [hold], 0.35, precise=True) == [pytest.approx(4e9, rel=1e-6)]
    with pytest.raises(dco.DcoError):
        dco.frequencies(time, wave, [(0.0, rises[0] + 10e-12, rises[1] + 140e-12)], 0.35, precise=True)


def test_precise_frequency_pools_rising_and_falling_cycles():
    # rises every 250 ps, falls 100 ps after each rise but the last, which comes 10 ps late
    time = np.arange(0, 1.2e-9, 1e-12)
    rises = np.array([0.1e-9, 0.35e-9, 0.6e-9, 0.85e-9])
    falls = rises + 100e-12
    falls[-1] += 10e-12
    high = np.zeros_like(time, dtype=bool)
    for rise, fall in zip(rises, falls):
        high |= (time >= rise) & (time < fall)
    wave = np.where(high, 0.7, 0.0)
    hold = (0.0, 0.05e-9, 1.1e-9)
    expected = 6 / (3 * 250e-12 + 3 * 250e-12 + 10e-12)
    assert dco.frequencies(time, wave, [hold], 0.35, precise=True) == [pytest.approx(expected, rel=1e-4)]


def test_precise_frequencies_of_two_holds():
    time = np.arange(0, 10e-9, 5e-12)
    phase = np.where(time < 5e-9, 4e9 * time, 20 + 2e9 * (time - 5e-9))
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * phase + 0.1)
    found = dco.frequencies(time, wave, [(0, 1e-9, 2e-9), (5e-9, 6e-9, 7.2e-9)], 0.35, precise=True)
    assert found == [pytest.approx(4e9, rel=1e-5), pytest.approx(2e9, rel=1e-5)]


# ---------------------------------------------------------------- period estimate
@pytest.mark.parametrize("process, vdd, temp, band_zero", [("tt", 0.70, 25, 262e-12), ("ss", 0.665, 125, 318e-12),
                                                           ("ff", 0.735, -40, 222e-12)])
def test_period_estimate_at_the_corners_is_that_of_the_process(process, vdd, temp, band_zero):
    assert dco.estimated_period(process, 0, vdd, temp) == band_zero
    assert dco.estimated_period(process, 20, vdd, temp) == dco.estimated_period(process, 20)


def test_period_estimate_covers_fast_transistors_hot_at_low_supply():
    # dco_stage at band 16, code 16: 3.380 GHz at ff_0p735v_m40c, 2.691 GHz at 125 C and 0.665 V
    slower = 3.380 / 2.691
    stretch = dco.estimated_period("ff", 16, 0.665, 125) / dco.estimated_period("ff", 16)
    assert stretch > slower
    assert stretch < 2 * slower


def test_period_estimate_grows_with_heat_and_falling_supply_alone():
    base = dco.estimated_period("tt", 5, 0.70, 25)
    assert dco.estimated_period("tt", 5, 0.69, 25) > base
    assert dco.estimated_period("tt", 5, 0.70, 35) > base
    assert dco.estimated_period("tt", 5, 0.735, -40) == base


@pytest.mark.parametrize("vdd, temp", [(-0.7, 25), (math.nan, 25), (0.7, math.inf), (0.7, "25"), ("0.7", 25)])
def test_garbled_corner_of_the_estimate_fails(vdd, temp):
    with pytest.raises(dco.DcoError):
        dco.estimated_period("tt", 0, vdd, temp)


def test_holds_at_the_hot_crossing_hold_a_whole_cycle():
    # a ring 3% slower than the stretched estimate, at every band
    points = [(band, code) for band in (0, 13, 31) for code in (0, 31)]
    holds = dco.schedule("ff", points, 0.5, 2.3, 1e-9, 0.665, 125)
    for (band, _), (_, measure_from, end) in zip(points, holds):
        period = 1.03 * dco.estimated_period("ff", band, 0.665, 125)
        assert (end - dco.EDGE - measure_from) >= 2 * period
    short = dco.schedule("ff", points, 0.5, 2.3, 1e-9)
    period = 1.03 * dco.estimated_period("ff", 0, 0.665, 125)
    assert short[0][2] - dco.EDGE - short[0][1] < 2 * period


# ---------------------------------------------------------------- mismatch
NETLIST = """.subckt dco_stage in out run vdd vss

* ---- NAND
Nna out in vss vss nmos_lvt l=20n nfin=2  $ a reason
Cnx nx vss 0.15f
.ends dco_stage
.subckt cap_bank node vdd vss
Ncfn vss node vss vss nmos_lvt l=40n nfin=4
.ends cap_bank
"""
DCO = """.subckt dco run ph0 vdd vss
Xstage0 ph2 ph0
+ run vdd vss dco_stage
Xstage1 ph0 ph2 vdd vdd vss dco_stage
Xbank0 ph0 vdd vss cap_bank
.ends dco
"""


def test_mismatch_gives_each_instance_its_own_draws():
    text = dco.with_mismatch(NETLIST, DCO, seed=3)
    assert ".subckt dco_stage_xstage0" in text and ".subckt dco_stage_xstage1" in text
    assert ".subckt cap_bank_xbank0" in text
    assert "run vdd vss dco_stage_xstage0" in text and "vdd vss cap_bank_xbank0" in text
    draws = [float(part.split("=")[1]) for part in text.split() if part.startswith("delvtrand=")]
    assert len(draws) == 3 and len(set(draws)) == 3
    assert all(line.startswith("N") for line in text.split("\n") if "delvtrand" in line)
    assert all(abs(draw) < 0.06 for draw in draws)
    assert text == dco.with_mismatch(NETLIST, DCO, seed=3)
    assert text != dco.with_mismatch(NETLIST, DCO, seed=4)


def test_mismatch_without_the_cells_fails():
    with pytest.raises(dco.DcoError):
        dco.with_mismatch(NETLIST.split(".subckt cap_bank")[0], DCO, seed=1)


def test_band_change_settles_longer_than_a_code_change():
    holds = dco.schedule("tt", [(3, 0), (3, 1), (4, 1)], 0.5, 3.2, 0)
    settle = [measure_from - begin for begin, measure_from, _ in holds]
    period = dco.estimated_period("tt", 3)
    assert settle[0] == pytest.approx(dco.BAND_SETTLE * period)
    assert settle[1] == pytest.approx(0.5 * period)
    assert settle[2] == pytest.approx(dco.BAND_SETTLE * dco.estimated_period("tt", 4))


def test_deck_without_points_fails():
    with pytest.raises(dco.DcoError):
        dco.deck({"header": "h", "netlist": "n", "process": "tt"}, [])


# ---------------------------------------------------------------- supply sensitivity
def linear_band(slow_ps, step_ps=0.6):
    return band(1 / (slow_ps * 1e-12), 1 / ((slow_ps - 31 * step_ps) * 1e-12))


def test_two_percent_over_20_mv_is_a_tenth_of_a_percent_a_millivolt():
    assert dco.supply_sensitivity(0.99e9, 1.01e9, 0.69, 0.71) == pytest.approx(0.1, rel=1e-9)


def test_frequency_falling_with_supply_reads_negative():
    assert dco.supply_sensitivity(1.01e9, 0.99e9, 0.69, 0.71) == pytest.approx(-0.1, rel=1e-9)


def test_supplies_given_high_first_read_the_same():
    assert dco.supply_sensitivity(1.01e9, 0.99e9, 0.71, 0.69) == pytest.approx(0.1, rel=1e-9)


def test_slow_corner_runs_of_the_ring():
    # 3.1758 GHz at 0.655 V and 3.2230 GHz at 0.665 V
    expected = (3.2230 - 3.1758) / ((3.2230 + 3.1758) / 2) / 10 * 100
    assert expected == pytest.approx(0.1475, abs=1e-4)
    assert dco.supply_sensitivity(3.1758e9, 3.2230e9, 0.655, 0.665) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high, low_vdd, high_vdd", [
    (None, 1e9, 0.69, 0.71), (1e9, math.nan, 0.69, 0.71), (0.0, 1e9, 0.69, 0.71), (-1e9, 1e9, 0.69, 0.71),
    ("3e9", 1e9, 0.69, 0.71), (1e9, 1.01e9, 0.70, 0.70), (1e9, 1.01e9, None, 0.71), (1e9, 1.01e9, 0.69, math.inf),
    (1e9, 1.01e9, -0.69, 0.71), (1e9, 1.01e9, "0.69", 0.71)])
def test_garbled_supply_runs_fail(low, high, low_vdd, high_vdd):
    with pytest.raises((dco.DcoError, TypeError, ValueError)):
        dco.supply_sensitivity(low, high, low_vdd, high_vdd)


def test_lock_code_of_a_linear_band():
    # 320 ps at code 0 and 0.6 ps a code, so 312.5 ps lies at code 12.5
    band_found, code = dco.lock_code({4: linear_band(320)}, 3.2e9)
    assert band_found == 4 and code == pytest.approx(12.5, rel=1e-6)


def test_lock_code_takes_the_band_nearest_code_16_in_either_order():
    # codes 12.5 and 21.0 for 312.5 ps
    near, far = linear_band(320), linear_band(325.1)
    assert dco.lock_code({3: near, 4: far}) == (3, pytest.approx(12.5, rel=1e-6))
    assert dco.lock_code({3: far, 4: near}) == (4, pytest.approx(12.5, rel=1e-6))
    # codes 9.0 and 21.0
    assert dco.lock_code({3: linear_band(317.9), 4: far})[0] == 4
    assert dco.lock_code({3: far, 4: linear_band(317.9)})[0] == 3


@pytest.mark.parametrize("ends", [{}, {0: linear_band(350)}, {0: linear_band(300)},
                                  {0: band(math.nan, 3.3e9)}, {0: (3.1e9,)}, {0: band(3.3e9, 3.1e9)},
                                  {0: None}])
def test_lock_code_without_a_band_for_the_target_fails(ends):
    with pytest.raises((dco.DcoError, TypeError, ValueError)):
        dco.lock_code(ends)


HEADER = """* tt_0p70v_25c
.include /models/7nm_TT.pm
.temp 25
.param vdd=0.70
.param wire_scale=1.0
"""


def test_supply_header_moves_only_vdd():
    moved = dco.with_supply(HEADER, 0.69)
    assert ".param vdd=0.69\n" in moved and "vdd=0.70" not in moved
    assert moved.replace(".param vdd=0.69", ".param vdd=0.70") == HEADER


@pytest.mark.parametrize("text", ["* no supply\n.temp 25\n", HEADER + ".param vdd=0.71\n"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(dco.DcoError):
        dco.with_supply(text, 0.69)


def test_vdco_runs_hold_the_ring_either_side_of_the_centre(tmp_path, monkeypatch):
    texts = []

    def run(text, folder, name, end_time=None):
        texts.append(text)
        held = float(text.split("vhold vdco_out 0 ")[1].split()[0])
        return f"supply_current = -1e-4\nring_current = 1e-8\nrunning_current = {held * 2e-3}\n"

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(dco.waves, "read_wrdata",
                        lambda path, names: (np.zeros(2), {"v(ph0)": np.zeros(2), "v(vdco)": np.zeros(2)}))
    levels = []
    monkeypatch.setattr(dco, "frequencies",
                        lambda time, wave, holds, level, precise=False: levels.append(level) or [level * 1e10])
    low, high = dco.vdco_runs(fake_where(tmp_path), 11, 17, tmp_path, 0.5690)

    assert low[0] == pytest.approx(0.559) and high[0] == pytest.approx(0.579)
    assert levels == [pytest.approx(0.2795), pytest.approx(0.2895)]
    assert low[1] < high[1]
    assert (low[2], high[2]) == (pytest.approx(0.559 * 2e-3), pytest.approx(0.579 * 2e-3))
    assert all("xreg" not in text and "{1*vdd}" in text and "vsupply vdd 0 {vdd}" in text for text in texts)


def test_ring_slope_of_two_runs_in_either_order():
    low, high = (0.559, 3.1e9, 0.98e-3), (0.579, 3.2e9, 1.02e-3)
    assert dco.ring_slope(low, high) == pytest.approx(2e-3, rel=1e-9)
    assert dco.ring_slope(high, low) == pytest.approx(2e-3, rel=1e-9)
    assert dco.ring_slope((0.559, 3.2e9, 1.02e-3), (0.579, 3.1e9, 0.98e-3)) == pytest.approx(-2e-3, rel=1e-9)


@pytest.mark.parametrize("low, high", [((0.57, 3e9, 1e-3), (0.57, 3e9, 1.1e-3)), ((0.56, 3e9, math.nan), (0.58, 3e9, 1e-3)),
                                       ((0.56, 3e9, -1e-3), (0.58, 3e9, 1e-3)), ((0.56, 3e9, "1e-3"), (0.58, 3e9, 1e-3))])
def test_garbled_vdco_runs_fail(low, high):
    with pytest.raises(dco.DcoError):
        dco.ring_slope(low, high)


# ---------------------------------------------------------------- bench
def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ngspice.ROOT / "benches" / "dco.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "f_min_ghz" not in done.stdout


# ---------------------------------------------------------------- no method fallback
def fake_where(tmp_path):
    return {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "process": "tt", "vdd": 0.7}


def collapsing_run(monkeypatch):
    """ngspice.run stand-in whose time step always collapses; returns the decks it was given."""
    texts = []

    def run(text, folder, name, end_time=None):
        texts.append(text)
        raise ngspice.SimulationError("x.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-9)")

    monkeypatch.setattr(ngspice, "run", run)
    return texts


def test_collapsed_trap_deck_fails_without_a_rerun(tmp_path, monkeypatch):
    texts = collapsing_run(monkeypatch)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        dco.simulate(fake_where(tmp_path), [(16, 16)], tmp_path, name="collapse")
    assert len(texts) == 1 and "method=trap" in texts[0]


def test_collapsed_mismatch_deck_fails_without_a_rerun(tmp_path, monkeypatch):
    texts = collapsing_run(monkeypatch)
    points = [(16, code) for code in range(dco.FINE_CODES)]
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        dco.staircase_periods(fake_where(tmp_path), points, [300e-12] * len(points), tmp_path, "collapse")
    assert len(texts) == 1


def test_other_simulation_errors_are_not_retried(tmp_path, monkeypatch):
    def run(text, folder, name, end_time=None):
        raise ngspice.SimulationError("x.sp: ngspice failed (Error on line 12)")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        dco.simulate(fake_where(tmp_path), [(16, 16)], tmp_path)


def test_missing_supply_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, end_time=None: "reached = 1e-8\n")
    with pytest.raises(ngspice.SimulationError):
        dco.simulate(fake_where(tmp_path), [(16, 16)], tmp_path)


# ---------------------------------------------------------------- corner run
def bench_module():
    spec = importlib.util.spec_from_file_location("dco_bench", ngspice.ROOT / "benches" / "dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ring(lock_band, bumped=None):
    """Frequencies of a ring that reaches 3.2 GHz at code 16 of lock_band, with one doubled step in bumped."""
    def frequency(band, code):
        step = 0.6e-12
        period = 312.5e-12 + 16 * step + 8e-12 * (band - lock_band) - step * code
        if band == bumped and code >= 10:
            period -= step
        return 1 / period
    return frequency


def fake_runs(monkeypatch, frequency, wire_scale=1.0):
    decks = []

    def simulate(where, points, folder, name="dco", record=None, **options):
        decks.append((name, list(points), options))
        if record is not None:
            record.append(dco.RingSupply(name, 0.5688 + 1e-4 * len(decks), 4e-5 * len(decks), 5e-6, 1e-3))
        return [frequency(band, code) for band, code in points], 1e-3

    supply = []

    def vdco_runs(*arguments):
        supply.append(arguments)
        centre = arguments[4]
        return (centre - 0.01, 3.1e9, 0.98e-3), (centre + 0.01, 3.2e9, 1.02e-3)

    monkeypatch.setattr(dco, "simulate", simulate)
    monkeypatch.setattr(dco, "vdco_runs", vdco_runs)
    monkeypatch.setattr(dco, "stopped_current", lambda where, folder: supply.append("stopped") or 2.5e-6)
    return decks, supply


def where_at(tmp_path, wire_scale=1.0):
    return {"folder": tmp_path, "name": "tt_0p70v_25c", "wire_scale": wire_scale, "process": "tt", "vdd": 0.7}


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_lock_band_staircase_enters_the_step_figure(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    decks, supply = fake_runs(monkeypatch, ring(11, bumped=11))
    bench.corner_run(where_at(tmp_path))
    names = [name for name, _, _ in decks]
    assert names == ["bands_0_10", "bands_11_21", "bands_22_31", "lock_band_11"]
    assert decks[-1][1] == [(11, code) for code in range(32)]
    assert all(options["precise"] for _, _, options in decks)
    staircase = [ring(11, bumped=11)(11, code) for code in range(32)]
    figures = printed(capsys.readouterr().out)
    assert figures["step_dev_pct"] == pytest.approx(dco.step_deviation(staircase), abs=0.01)
    assert figures["step_dev_pct"] > 50
    assert supply[0] == "stopped" and supply[1][1:3] == (11, 16)
    # the vdco runs centre on the mean loaded vdco of the four decks
    assert supply[1][4] == pytest.approx(0.5688 + 2.5e-4)
    assert figures["stopped_ring_ua"] == pytest.approx(2.5)
    assert figures["vdco_pct_per_mv"] == pytest.approx(dco.supply_sensitivity(3.1e9, 3.2e9, 0.559, 0.579), abs=1e-4)
    assert figures["ring_current_ma"] == pytest.approx(1.0)
    assert figures["ring_slope_ms"] == pytest.approx(2.0)
    assert figures["vdco_settle_mv"] == pytest.approx(0.16)


def test_lock_band_among_the_staircases_is_not_run_twice(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    decks, _ = fake_runs(monkeypatch, ring(16, bumped=31))
    bench.corner_run(where_at(tmp_path))
    assert [name for name, _, _ in decks] == ["bands_0_10", "bands_11_21", "bands_22_31"]
    figures = printed(capsys.readouterr().out)
    assert figures["step_dev_pct"] == pytest.approx(dco.step_deviation([ring(16, 31)(31, code) for code in range(32)]),
                                                    abs=0.01)


def test_no_stopped_or_vdco_runs_with_doubled_wires(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    _, supply = fake_runs(monkeypatch, ring(11))
    bench.corner_run(where_at(tmp_path, wire_scale=2.0))
    assert supply == []
    figures = printed(capsys.readouterr().out)
    assert "vdco_pct_per_mv" not in figures and "stopped_ring_ua" not in figures
    assert "vdco_settle_mv" in figures


def test_tuning_writes_code_16_of_every_band(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    decks, supply = fake_runs(monkeypatch, ring(11))
    bench.corner_run(where_at(tmp_path), tuning=True)
    rows = (tmp_path / "tuning.csv").read_text().splitlines()
    assert rows[0] == "corner,band,code,frequency_ghz,deck"
    found = {(int(band), int(code)) for _, band, code, _, _ in (row.split(",") for row in rows[1:])}
    assert all((band, 16) in found for band in range(32))
    assert all((11, code) in found for code in range(32))
    assert supply == []
    assert "vdco_pct_per_mv" not in printed(capsys.readouterr().out)


# ---------------------------------------------------------------- regulated supply
def deck_where(tmp_path, process="ss"):
    return {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "process": process, "vdd": 0.665, "temp": 125}


@pytest.mark.parametrize("temp, lead", [(25, 3.0e-9), (-40, 3.0e-9), (125, 6.0e-9), (75, 4.5e-9)])
def test_first_hold_waits_for_the_regulator_at_its_temperature(tmp_path, temp, lead):
    where = dict(deck_where(tmp_path), temp=temp)
    _, holds, _ = dco.deck(where, [(0, 0)])
    assert holds[0][0] == pytest.approx(dco.RUN_RISE_S + lead)
    _, held, _ = dco.deck(where, [(0, 0)], vdco_v=0.57)
    assert held[0][0] == pytest.approx(dco.RUN_RISE_S + dco.RUN_LEAD_S)
    _, given, _ = dco.deck(where, [(0, 0)], run_lead_s=1e-9)
    assert given[0][0] == pytest.approx(dco.RUN_RISE_S + 1e-9)


def test_an_unknown_temperature_waits_as_long_as_the_hot_corner():
    assert dco.settle_lead(None) == dco.settle_lead(125) > dco.settle_lead(25)
    assert dco.settle_lead(150) == dco.settle_lead(125)
    for garbled in (math.nan, "25", True):
        with pytest.raises(dco.DcoError):
            dco.settle_lead(garbled)


@pytest.mark.parametrize("lead", [0.0, -1e-9, math.nan, "1e-9", True])
def test_garbled_run_lead_fails(tmp_path, lead):
    with pytest.raises(dco.DcoError):
        dco.deck(deck_where(tmp_path), [(0, 0)], run_lead_s=lead)


def test_deck_meters_the_ring_and_writes_vdco(tmp_path):
    text, _, _ = dco.deck(deck_where(tmp_path), [(0, 0)], vref_v=0.5588)
    assert "xreg xreg_vref vdco_out run vdd 0 regulator" in text
    assert "vring vdco_out vdco 0" in text and "vxreg_ref xreg_vref_source 0 0.5588" in text
    assert "wrdata ph0.dat v(ph0) v(vdco)" in text
    assert "meas tran ring_current avg i(vring) from=1.750000e-10 to=7.000000e-10" in text
    assert ".nodeset v(ph0)=0.5588 v(xdco.ph1)=0 v(xdco.ph2)=0.5588 v(vdco)=0.5588 v(vdco_out)=0.5588 " in text
    assert ("* restart: .nodeset v(ph0)=0.2794 v(xdco.ph1)=0.2794 v(xdco.ph2)=0.2794 v(vdco)=0.5588 "
            in text)
    held, _, _ = dco.deck(deck_where(tmp_path), [(0, 0)], vdco_v=0.559)
    assert "vhold vdco_out 0 0.559" in held and "regulator" not in held
    assert ".nodeset v(ph0)=0.559 v(xdco.ph1)=0 v(xdco.ph2)=0.559\n" in held
    assert "* restart: .nodeset v(ph0)=0.2795 v(xdco.ph1)=0.2795 v(xdco.ph2)=0.2795\n" in held


def settling_ring(residual_mv, tau=0.75e-9, period=320e-12, lead=6.0e-9, step=4e-12):
    """ph0 of a ring from run rising, and a vdco that decays to 0.569 V, residual_mv away at the first hold."""
    time = np.arange(0, lead + 3e-9, step) + dco.RUN_RISE_S
    ph0 = 0.285 + 0.285 * np.sin(2 * np.pi * (time - dco.RUN_RISE_S) / period)
    start = dco.RUN_RISE_S + lead
    vdco = 0.569 + residual_mv * 1e-3 * np.exp(-(time - start) / tau)
    holds = [(start, start + 0.5 * period, start + 2.35 * period)]
    return time, ph0, vdco, holds


def test_a_settled_vdco_passes_with_its_loaded_value():
    time, ph0, vdco, holds = settling_ring(0.01)
    loaded, deviation = dco.vdco_settle(time, ph0, vdco, holds, 0.285)
    assert loaded == pytest.approx(0.569, abs=5e-5)
    assert deviation < 0.05e-3


@pytest.mark.parametrize("period", [320e-12, 650e-12])
def test_a_vdco_still_0p2_mv_out_at_the_first_hold_fails(period):
    # band 0 and band 22 at ss, with the regulator's time constant there
    for residual in (0.2, -0.2):
        time, ph0, vdco, holds = settling_ring(residual, period=period)
        with pytest.raises(dco.supply.SupplyError):
            dco.vdco_settle(time, ph0, vdco, holds, 0.285)
    time, ph0, vdco, holds = settling_ring(0.05, period=period)
    assert dco.vdco_settle(time, ph0, vdco, holds, 0.285)[1] < 0.2e-3


def test_a_settle_window_before_run_rises_fails():
    time, ph0, vdco, holds = settling_ring(0.01, lead=0.8e-9)
    with pytest.raises(dco.DcoError):
        dco.vdco_settle(time, ph0, vdco, holds, 0.285)
    with pytest.raises(dco.DcoError):
        dco.vdco_settle(time, ph0, vdco, [], 0.285)


def fake_deck_run(monkeypatch, waves_of, found="supply_current = -1e-3\nring_current = 4e-6\nrunning_current = 1e-3\n"):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, end_time=None: found)
    monkeypatch.setattr(dco.waves, "read_wrdata", lambda path, names: waves_of(names))


def test_simulate_fails_where_vdco_has_not_settled(tmp_path, monkeypatch):
    time, ph0, vdco, holds = settling_ring(0.5)
    monkeypatch.setattr(dco, "schedule", lambda *arguments: holds)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco}))
    with pytest.raises(dco.DcoError, match="vdco moves"):
        dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, precise=True)


def test_simulate_fails_where_vdco_settles_away_from_vref(tmp_path, monkeypatch):
    # a regulator stuck at 0.38 V is settled, but not regulated
    time, ph0, vdco, holds = settling_ring(0.01)
    monkeypatch.setattr(dco, "schedule", lambda *arguments: holds)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco - 0.186}))
    with pytest.raises(dco.DcoError, match="not within"):
        dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, precise=True)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco + 0.012}))
    with pytest.raises(dco.DcoError, match="not within"):
        dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, precise=True)


def test_simulate_records_the_settle_and_the_ring_currents(tmp_path, monkeypatch):
    time, ph0, vdco, holds = settling_ring(0.01)
    monkeypatch.setattr(dco, "schedule", lambda *arguments: holds)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco}))
    record = []
    found, _ = dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, name="one", precise=True, record=record)
    assert found == [pytest.approx(1 / 320e-12, rel=1e-4)]
    assert record[0].name == "one" and record[0].loaded_v == pytest.approx(0.569, abs=5e-5)
    assert (record[0].stopped_a, record[0].running_a) == (4e-6, 1e-3)


def test_simulate_on_a_held_vdco_needs_no_settle(tmp_path, monkeypatch):
    time, ph0, vdco, holds = settling_ring(3.0)
    monkeypatch.setattr(dco, "schedule", lambda *arguments: holds)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco}))
    record = []
    dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, precise=True, record=record, vdco_v=0.57)
    assert record[0].deviation_v is None and record[0].loaded_v == 0.57


def test_simulate_without_the_ring_current_fails(tmp_path, monkeypatch):
    time, ph0, vdco, holds = settling_ring(0.01)
    monkeypatch.setattr(dco, "schedule", lambda *arguments: holds)
    fake_deck_run(monkeypatch, lambda names: (time, {"v(ph0)": ph0, "v(vdco)": vdco}),
                  found="supply_current = -1e-3\nrunning_current = 1e-3\n")
    with pytest.raises(ngspice.SimulationError):
        dco.simulate(deck_where(tmp_path), [(0, 0)], tmp_path, precise=True)


def test_mismatch_deck_waits_for_the_regulator_and_checks_vdco(tmp_path, monkeypatch):
    texts = []

    def run(text, folder, name, end_time=None):
        texts.append(text)
        return "ring_current = 4e-6\nrunning_current = 1e-3\n"

    lead = dco.settle_lead(125)
    time, ph0, vdco, _ = settling_ring(0.5, lead=lead)
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(dco.waves, "read_wrdata",
                        lambda path, names: (time, {"v(ph0)": ph0, "v(xdco.ph1)": ph0, "v(xdco.ph2)": ph0, "v(vdco)": vdco}))
    points = [(0, 0), (0, 1)]
    with pytest.raises(dco.DcoError, match="vdco moves"):
        dco.staircase_periods(deck_where(tmp_path), points, [320e-12] * 2, tmp_path, "seed")
    assert "wrdata seed.dat v(ph0) v(xdco.ph1) v(xdco.ph2) v(vdco)" in texts[0]
    first_edge = float(texts[0].split("vfn0 fn0s 0 pwl(")[1].split()[2])
    assert first_edge > dco.RUN_RISE_S + lead


def test_stopped_current_is_read_from_the_operating_point(tmp_path, monkeypatch):
    texts = []
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, end_time=None: texts.append(text) or "stopped = 3.5e-06\n")
    assert dco.stopped_current(deck_where(tmp_path), tmp_path) == pytest.approx(3.5e-6)
    assert "vrun run 0 0" in texts[0] and "\nop\n" in texts[0] and "vhold vdco_out 0 0.57" in texts[0]
    assert "vfn15 fn15 0 {1*vdd}" in texts[0] and "vfpb14 fpb14 0 {0*vdd}" in texts[0]
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, end_time=None: "stopped = nan\n")
    with pytest.raises(ngspice.SimulationError):
        dco.stopped_current(deck_where(tmp_path), tmp_path)
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, end_time=None: "")
    with pytest.raises(ngspice.SimulationError):
        dco.stopped_current(deck_where(tmp_path), tmp_path)


def test_supply_lines_name_each_deck(capsys):
    dco.print_supply([dco.RingSupply("bands_0_10", 0.56891, 4.2e-5, 3.1e-6, 1.0123e-3),
                      dco.RingSupply("vdco_low", 0.559, None, 1e-7, 0.97e-3)])
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "bands_0_10: vdco 0.56891 V within 0.042 mV, ring 3.10 uA with run low, 1.0123 mA running"
    assert "held" in lines[1]


@pytest.mark.parametrize("setting, expected", [(None, 0.570), ("0.5588", 0.5588), ("0.5812", 0.5812)])
def test_the_bench_takes_vref_from_signoff(monkeypatch, setting, expected):
    bench = bench_module()
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    if setting is not None:
        monkeypatch.setenv("SIGNOFF_VREF", setting)
    assert bench.corner_vref() == pytest.approx(expected)


@pytest.mark.parametrize("setting", ["", "low", "nan", "0.9", "-0.57"])
def test_a_garbled_vref_setting_fails(monkeypatch, setting):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_VREF", setting)
    with pytest.raises(dco.DcoError):
        bench.corner_vref()


def test_a_band_change_settles_the_cycles_asked_for():
    points = [(0, 16), (16, 16), (16, 8)]
    holds = dco.schedule("ss", points, 0.5, 2.0, 1e-9, band_settle=6)
    period = dco.estimated_period("ss", 16)
    assert holds[1][1] - holds[1][0] == pytest.approx(6 * period, rel=1e-6)
    assert holds[2][1] - holds[2][0] == pytest.approx(0.5 * period, rel=1e-6)
    default = dco.schedule("ss", points, 0.5, 2.0, 1e-9)
    assert default[1][1] - default[1][0] == pytest.approx(dco.BAND_SETTLE * period, rel=1e-6)
