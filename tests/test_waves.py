# ------------------------------------------------------------------------------
# test_waves.py  Crossings, periods and phase errors on known signals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from neetick import waves


def square(frequency, delay, stop, step=1e-12, rise=20e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.clip((np.minimum(phase, 1 - phase) - 0.25) * 0.7 / (rise * frequency) + 0.35, 0, 0.7)
    return time, value


# ---------------------------------------------------------------- crossings
def test_rising_and_falling_edges_are_told_apart():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 0, 1, 0.0])
    assert waves.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert waves.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_crossing_is_interpolated():
    assert waves.crossings([0, 1.0], [0, 0.7], 0.35, "rise") == pytest.approx([0.5])
    assert waves.crossings([0, 1.0], [0, 0.7], 0.175, "rise") == pytest.approx([0.25])


def test_bad_edge_and_short_input_fail():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(waves.WaveError):
        waves.crossings([0], [0], 0.5)


# ---------------------------------------------------------------- frequency
def test_frequency_of_a_known_clock():
    time, value = square(3.2e9, 50e-12, 5e-9)
    assert waves.frequency(time, value, 0.35, 1e-9) == pytest.approx(3.2e9, rel=1e-4)
    assert waves.periods(time, value, 0.35) == pytest.approx(np.full(15, 312.5e-12), rel=1e-3)


def test_frequency_needs_two_cycles():
    time, value = square(1e9, 0, 2e-9)
    with pytest.raises(waves.WaveError):
        waves.frequency(time, value, 0.35, 1.5e-9)


# ---------------------------------------------------------------- phase error
def test_late_feedback_is_positive_and_early_negative():
    reference = np.array([0, 2.5e-9, 5e-9])
    assert waves.phase_errors(reference, reference + 7e-12, 100e-12) == pytest.approx([7e-12] * 3)
    assert waves.phase_errors(reference, reference - 7e-12, 100e-12) == pytest.approx([-7e-12] * 3)


def test_missing_feedback_edge_fails():
    with pytest.raises(waves.WaveError):
        waves.phase_errors([0, 2.5e-9, 5e-9], [0, 5e-9], 100e-12)
    with pytest.raises(waves.WaveError):
        waves.phase_errors([0, 2.5e-9], [], 100e-12)


# ---------------------------------------------------------------- files
def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 0.5 0.25\n 2e-12 0.7 0\n")
    time, signals = waves.read_wrdata(path, ["v(a)", "v(b)"])
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert signals["v(b)"] == pytest.approx([1, 0.25, 0])


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n 1 1\n",
    " time v(a)\n 0 0\n 1e-12 oops\n",
    " time v(a)\n 0 0\n 1e-12\n",
    " time v(a)\n 0 0\n",
    " time v(b)\n 0 0\n 1 1\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(a)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
