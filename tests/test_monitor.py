# ------------------------------------------------------------------------------
# test_monitor.py  Monitor readings against known counts
# ------------------------------------------------------------------------------
import pytest

from neetick import logic_loop, monitor


def trace_with(reads):
    return {"name": "known", "reads": reads}


# ---------------------------------------------------------------- register words
def test_known_count_and_gain_are_read_back():
    trace = trace_with([[10, monitor.MON_COUNT, 4097], [11, monitor.MON_GAIN, 152]])
    assert monitor.count_of(monitor.read(trace, monitor.MON_COUNT)) == 4097
    assert monitor.gain_of(monitor.read(trace, monitor.MON_GAIN)) == 152


def test_negative_gain_is_sign_extended():
    assert monitor.gain_of(0xFF5F) == -161


def test_last_read_of_a_register_is_taken():
    trace = trace_with([[10, monitor.MON_COUNT, 4000], [30, monitor.MON_COUNT, 4096]])
    assert monitor.read(trace, monitor.MON_COUNT) == 4096


@pytest.mark.parametrize("reads", [[], [[10, monitor.MON_GAIN, 152]]])
def test_a_missing_count_fails(reads):
    with pytest.raises(monitor.MonitorError):
        monitor.read(trace_with(reads), monitor.MON_COUNT)


@pytest.mark.parametrize("word", [0x2000, -1, 0x10000, None, 4096.0])
def test_a_garbled_count_word_fails(word):
    with pytest.raises(monitor.MonitorError):
        monitor.count_of(word)


def test_a_gain_word_that_is_not_sign_extended_fails():
    with pytest.raises(monitor.MonitorError):
        monitor.gain_of(0x5000)


# ---------------------------------------------------------------- errors
def test_frequency_error_of_a_known_count():
    assert monitor.error_pct(4097, 4096.0) == pytest.approx(100 / 4096)
    assert monitor.error_pct(4094, 4096.0) == pytest.approx(-200 / 4096)


def test_a_count_that_wrapped_in_a_ten_bit_counter_fails():
    # 4096 edges read 0 modulo 1024, and 4098 read 2
    for wrapped in (0, 2):
        with pytest.raises(monitor.MonitorError):
            monitor.error_pct(wrapped, 4096.0)


def test_expected_count_follows_fb_and_reference():
    assert monitor.expected_count(400e6, 400e6) == pytest.approx(4096)
    assert monitor.expected_count(400.2e6, 400e6) == pytest.approx(4098.048)


def test_expected_gain_has_the_sign_of_a_faster_high_code():
    # 3.2 GHz at the low code and 0.5 % faster at the high code, divided by 8
    low, high = 312.5e-12, 312.5e-12 / 1.005
    assert monitor.expected_gain(low, high, 8, 400e6) == pytest.approx(4096 * 0.005)
    assert monitor.expected_gain(high, low, 8, 400e6) == pytest.approx(-4096 * 0.005)


def test_expected_gain_scales_with_the_ratio():
    # A factor of two in the step doubles the difference, and 2.4 GHz at /6 reads the same
    low = 312.5e-12
    single = monitor.expected_gain(low, low / 1.005, 8, 400e6)
    assert monitor.expected_gain(low, low / 1.010, 8, 400e6) == pytest.approx(2 * single, rel=0.01)
    assert monitor.expected_gain(416.7e-12, 416.7e-12 / 1.005, 6, 400e6) == pytest.approx(single, rel=1e-3)


@pytest.mark.parametrize("periods", [(0.0, 300e-12), (300e-12, float("nan")), (None, 300e-12)])
def test_a_missing_period_fails(periods):
    with pytest.raises(monitor.MonitorError):
        monitor.expected_gain(*periods, 8, 400e6)


def test_gain_error_of_a_known_difference():
    assert monitor.error_pct(152, 160.0) == pytest.approx(-5.0)


# ---------------------------------------------------------------- counting window
def monitor_states(entry, window_cycles=monitor.SETTLE_CYCLES + monitor.WINDOW_CYCLES, after=20):
    return [logic_loop.TRACK] * entry + [monitor.MONITOR_STATE] * window_cycles + [logic_loop.ACQUIRE] * after


def test_window_starts_after_the_settling_cycles():
    states = monitor_states(120)
    assert monitor.frequency_window(states, 117) == (128, 128 + 4096)


def test_window_follows_the_request_not_an_earlier_monitor():
    states = monitor_states(50, 30, 40) + monitor_states(0)
    assert monitor.frequency_window(states, 100) == (128, 128 + 4096)


@pytest.mark.parametrize("states", [monitor_states(120, 4000), [logic_loop.TRACK] * 5000,
                                    monitor_states(120)[:4200], monitor_states(120)[:-30] + [None] * 30,
                                    None])
def test_a_window_cut_short_missing_or_garbled_fails(states):
    with pytest.raises(monitor.MonitorError):
        monitor.frequency_window(states, 117)


def test_window_frequency_ignores_the_rises_outside_it():
    # Locked at 2500 ps before the window and 0.25 ps fast inside it
    rises = [[cycle, cycle * 2500.0] for cycle in range(128)]
    rises += [[cycle, 128 * 2500.0 + (cycle - 128) * 2499.75] for cycle in range(128, 4300)]
    first, end = monitor.frequency_window(monitor_states(120), 117)
    assert monitor.expected_count(monitor.mean_fb_hz(rises, first, end), 400e6) == pytest.approx(4096 * 2500 / 2499.75)
    assert monitor.expected_count(monitor.mean_fb_hz(rises, 0, 128), 400e6) == pytest.approx(4096)


# ---------------------------------------------------------------- held frequency
def test_held_frequency_of_a_known_edge_train():
    rises = [[cycle, 1000.0 + cycle * 2499.0] for cycle in range(300)]
    assert monitor.mean_fb_hz(rises, 44, 300) == pytest.approx(1 / 2499e-12)


def test_held_frequency_without_edges_fails():
    with pytest.raises(monitor.MonitorError):
        monitor.mean_fb_hz([[5, 100.0]], 0, 300)


# ---------------------------------------------------------------- worst of cases
@pytest.mark.parametrize("order", [(0.01, 0.04), (0.04, 0.01)])
def test_worst_error_is_the_larger_in_both_orders(order):
    figures = dict(zip(("ratio6", "ratio8"), order))
    assert logic_loop.worst(figures)[1] == 0.04
