# ------------------------------------------------------------------------------
# test_dco_mismatch.py  Tests of the mismatch staircase helpers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from neetick import dco


# ---------------------------------------------------------------- helpers
def sine(period, step=6e-12, cycles=6, phase=0.1, level=0.35):
    time = np.arange(0, cycles * period, step)
    return time, level + level * np.sin(2 * math.pi * (time / period - phase))


def table(band, code):
    """Synthetic ring: 4.2% slower a band, 0.2% of the band-0 period faster a code."""
    period = 290e-12 * (1 + 0.042 * band) - 0.6e-12 * code
    return 1 / period


def table_measure(calls=None, frequency=table):
    def measure(points):
        if calls is not None:
            calls.append(list(points))
        return [frequency(band, code) for band, code in points]
    return measure


def every_band_ends(frequency=table):
    return {band: (frequency(band, 0), frequency(band, dco.FINE_CODES - 1)) for band in range(dco.BANDS)}


def staircase_periods(period0=312.5e-12, step=0.61e-12, bumps=None):
    periods = period0 - step * np.arange(dco.FINE_CODES)
    for code, extra in (bumps or {}).items():
        periods[code:] -= extra
    return periods


# ---------------------------------------------------------------- cubic edges
def test_cubic_edges_of_a_coarse_sine_are_exact_to_a_femtosecond():
    period = 312.5e-12
    time, wave = sine(period)
    rises = dco.rising_edges(time, wave, 0.35)
    expected = 0.1 * period + period * np.arange(rises.size)
    assert rises.size == 6
    assert np.max(np.abs(rises - expected)) < 1e-15


def test_cubic_edges_beat_linear_ones():
    period = 312.5e-12
    time, wave = sine(period, step=9e-12)
    expected = 0.1 * period + period * np.arange(6)
    cubic = dco.rising_edges(time, wave, 0.35)
    linear = dco.waves.crossings(time, wave, 0.35, "rise")
    assert np.max(np.abs(cubic - expected)) * 10 < np.max(np.abs(linear - expected))


def test_falling_edges_lie_half_a_period_after_the_rising_ones():
    period = 300e-12
    time, wave = sine(period)
    falls = dco.rising_edges(time, -wave, -0.35)
    assert falls[0] == pytest.approx(0.6 * period, abs=1e-15)


def test_garbled_wave_fails():
    time, wave = sine(300e-12)
    broken = wave.copy()
    broken[20] = math.nan
    with pytest.raises(dco.DcoError):
        dco.rising_edges(time, broken, 0.35)
    with pytest.raises(dco.DcoError):
        dco.rising_edges(time[::-1], wave, 0.35)
    with pytest.raises(dco.DcoError):
        dco.rising_edges(time[:1], wave[:1], 0.35)
    with pytest.raises(dco.DcoError):
        dco.rising_edges(time, wave[:-1], 0.35)


# ---------------------------------------------------------------- hold periods
def stepped_sine(periods, hold_cycles=3, step=6e-12):
    """A sine whose period changes to periods[i] at the start of hold i, with continuous phase."""
    ends = np.cumsum([hold_cycles * period for period in periods])
    time = np.arange(0, ends[-1], step)
    index = np.searchsorted(ends, time, side="right")
    rate = 1 / np.asarray(periods)[np.minimum(index, len(periods) - 1)]
    phase = np.concatenate([[0], np.cumsum(rate[:-1] * np.diff(time))])
    holds = [(begin, begin + 0.5 * period, end)
             for begin, end, period in zip(np.concatenate([[0], ends[:-1]]), ends, periods)]
    return time, 0.35 + 0.35 * np.sin(2 * math.pi * (phase + 0.05)), holds


def test_hold_periods_read_each_hold_on_its_own():
    periods = [320e-12, 310e-12, 330e-12]
    time, wave, holds = stepped_sine(periods)
    found = dco.hold_periods(time, wave, holds, 0.35)
    assert found == pytest.approx(periods, abs=5e-15)


def test_three_ring_nodes_fill_a_window_that_one_node_cannot():
    period = 330e-12
    time = np.arange(0, 8 * period, 6e-12)
    nodes = [0.35 + 0.35 * np.sin(2 * math.pi * (time / period - shift)) for shift in (0.0, 1 / 3, 2 / 3)]
    # ph0 rises at 0, T, 2T and falls at T/2, 3T/2 and so on
    hold = [(2.0 * period, 2.05 * period, 3.3 * period)]
    with pytest.raises(dco.DcoError):
        dco.hold_periods(time, nodes[0], hold, 0.35)
    assert dco.hold_periods(time, nodes, hold, 0.35) == pytest.approx([period], abs=2e-15)


def test_hold_without_a_whole_cycle_fails():
    time, wave, holds = stepped_sine([320e-12, 310e-12])
    begin, measure_from, _ = holds[1]
    with pytest.raises(dco.DcoError):
        dco.hold_periods(time, wave, [holds[0], (begin, measure_from, measure_from + 200e-12)], 0.35)


# ---------------------------------------------------------------- lock band search
@pytest.mark.parametrize("target", [3.2e9, 3.0e9, 2.6e9, 3.4e9, 2.4e9, 1.52e9, 1.505e9])
def test_probes_pick_the_band_that_lock_code_picks_from_every_band(target):
    calls = []
    band, code, ends = dco.lock_band(table_measure(calls), target)
    assert (band, code) == pytest.approx(dco.lock_code(every_band_ends(), target))
    assert len(calls) == 2
    assert calls[0] == [(band, 16) for band in (0, 4, 8, 12, 16, 20, 24, 28, 31)]
    assert len(calls[1]) <= 10


def test_ends_asked_for_are_not_measured_twice():
    calls = []
    dco.lock_band(table_measure(calls), 3.2e9, also=(0,))
    assert calls[0][-2:] == [(0, 0), (0, 31)]
    assert (0, 0) not in calls[1]


@pytest.mark.parametrize("stride", [0, 32, 2.5, "4"])
def test_garbled_probe_stride_fails(stride):
    with pytest.raises(dco.DcoError):
        dco.lock_band(table_measure(), stride=stride)


def test_slow_corner_table_locks_at_band_3():
    # 3.2 GHz falls at code 3.1 of band 2 and code 23.4 of band 3, and 23.4 lies nearer 16
    band, code, _ = dco.lock_band(table_measure())
    assert band == 3
    assert code == pytest.approx((290e-12 * 1.126 - 312.5e-12) / 0.6e-12, rel=1e-9)


def test_bands_asked_for_come_back_with_their_ends():
    _, _, ends = dco.lock_band(table_measure(), also=(0, 31))
    assert ends[0] == pytest.approx((table(0, 0), table(0, 31)))
    assert ends[31] == pytest.approx((table(31, 0), table(31, 31)))


def test_target_beyond_every_band_fails():
    with pytest.raises(dco.DcoError):
        dco.lock_band(table_measure(), 6e9)
    with pytest.raises(dco.DcoError):
        dco.lock_band(table_measure(), 1e9)


@pytest.mark.parametrize("target", [0, -3.2e9, math.nan, "3.2e9", None])
def test_garbled_target_fails(target):
    with pytest.raises(dco.DcoError):
        dco.lock_band(table_measure(), target)


@pytest.mark.parametrize("garble", [
    lambda points, found: found[:-1],
    lambda points, found: found + [3e9],
    lambda points, found: [math.nan] * len(found),
    lambda points, found: [0.0] * len(found),
    lambda points, found: [None] * len(found),
    lambda points, found: []])
def test_missing_or_garbled_measurement_fails(garble):
    def measure(points):
        return garble(points, table_measure()(points))
    with pytest.raises((dco.DcoError, TypeError, ValueError)):
        dco.lock_band(measure)


def test_band_order_reversed_fails():
    with pytest.raises(dco.DcoError):
        dco.lock_band(table_measure(frequency=lambda band, code: table(dco.BANDS - 1 - band, code)))


# ---------------------------------------------------------------- holds and periods
def test_period_bounds_follow_the_code_between_the_ends():
    ends = {3: (1 / 320e-12, 1 / 300e-12)}
    found = dco.period_bounds(ends, [(3, 0), (3, 31)], margin=1.0)
    assert found == pytest.approx([320e-12, 300e-12], rel=1e-12)
    assert dco.period_bounds(ends, [(3, 0)], margin=1.05)[0] == pytest.approx(1.05 * 320e-12, rel=1e-12)


def test_period_bounds_of_an_unmeasured_band_fail():
    with pytest.raises(dco.DcoError):
        dco.period_bounds({3: (3e9, 3.2e9)}, [(4, 0)])
    with pytest.raises(dco.DcoError):
        dco.period_bounds({3: (3.2e9, 3e9)}, [(3, 0)])


def test_bounded_holds_settle_longer_after_a_band_change():
    holds = dco.bounded_holds([(0, 30), (0, 31), (3, 0)], [300e-12, 299e-12, 330e-12], 0.5, 1.6, 0.3, 0)
    settle = [measure_from - begin for begin, measure_from, _ in holds]
    assert settle == pytest.approx([dco.BAND_SETTLE * 300e-12, 0.5 * 299e-12, dco.BAND_SETTLE * 330e-12], abs=1e-12)
    assert holds[1][2] - holds[1][1] == pytest.approx(1.6 * 299e-12, abs=1e-15)


def test_measuring_ends_a_guard_before_the_next_code():
    holds = dco.bounded_holds([(0, 30), (0, 31), (3, 0)], [300e-12, 299e-12, 330e-12], 0.5, 1.6, 0.3, 0)
    assert holds[1][0] - holds[0][2] == pytest.approx(0.3 * 300e-12, abs=1e-12)
    assert holds[2][0] - holds[1][2] == pytest.approx(0.3 * 299e-12, abs=1e-12)
    assert all(begin == round(begin / 1e-12) * 1e-12 for begin, _, _ in holds)


@pytest.mark.parametrize("periods", [[300e-12], [300e-12, -1e-12], [300e-12, math.nan], []])
def test_bounded_holds_need_a_good_period_for_each_point(periods):
    with pytest.raises(dco.DcoError):
        dco.bounded_holds([(0, 0), (0, 1)] if periods else [], periods)


def test_retimed_deck_moves_lines_stop_and_power_window():
    where = {"header": "h.spice", "netlist": "n.spice", "process": "ss"}
    points = [(0, 0), (0, 1), (2, 1)]
    text, _, _ = dco.deck(where, points)
    holds = dco.bounded_holds(points, [300e-12, 300e-12, 320e-12])
    moved, stop = dco.retimed(text, points, holds)
    assert stop == holds[-1][2]
    assert f"vfn0 fn0s 0 pwl({dco.pwl([0, 1, 1], holds)})" in moved
    assert f"vb1 b1s 0 pwl({dco.pwl([0, 0, 1], holds)})" in moved
    assert f" {stop:.6e} 0 " in [line for line in moved.split("\n") if line.startswith(".tran")][0]
    assert f"to={stop:.6e}" in moved
    assert moved.count("pwl(") == text.count("pwl(")


def test_retimed_deck_without_a_line_fails():
    where = {"header": "h.spice", "netlist": "n.spice", "process": "ss"}
    points = [(0, 0), (0, 1)]
    text, _, _ = dco.deck(where, points)
    holds = dco.bounded_holds(points, [300e-12, 300e-12])
    for cut in ("vfn3 ", ".tran ", "meas tran supply_current"):
        broken = "\n".join(line for line in text.split("\n") if not line.startswith(cut))
        with pytest.raises(dco.DcoError):
            dco.retimed(broken, points, holds)


# ---------------------------------------------------------------- staircase deviations
def test_one_step_off_by_a_fifth_reads_20_percent():
    found = dco.staircase_deviations(staircase_periods(bumps={10: 0.122e-12}), [3])
    # A bump b on one step of 31 moves the mean by b/31
    mean = 0.61e-12 + 0.122e-12 / 31
    assert found[3] == pytest.approx((0.732e-12 - mean) / mean * 100, rel=1e-9)


def test_the_worst_band_is_found_in_either_order():
    plain, bumped = staircase_periods(), staircase_periods(bumps={7: 0.2e-12})
    first = dco.staircase_deviations(np.concatenate([plain, bumped]), [0, 3])
    second = dco.staircase_deviations(np.concatenate([bumped, plain]), [3, 0])
    assert first == pytest.approx(second)
    assert first[3] > 20 and first[0] < 1e-6
    assert max(first.values()) == max(second.values()) == first[3]


@pytest.mark.parametrize("periods, bands", [
    (np.ones(31) * 1e-10, [0]), (np.ones(64) * 1e-10, [0]), (np.ones(32) * 1e-10, []),
    (np.concatenate([staircase_periods()[:-1], [math.nan]]), [0])])
def test_garbled_staircases_fail(periods, bands):
    with pytest.raises(dco.DcoError):
        dco.staircase_deviations(periods, bands)
