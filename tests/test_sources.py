# ------------------------------------------------------------------------------
# test_sources.py  Smooth source text of the flop search and the loop bench
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from neetick import bbpd, ngspice

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches/loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12
VDD = 0.7


def evaluate(text, time):
    """Value of a B source line of ngspice.smooth_source at each of time."""
    joined = re.sub(r"\n\+ ?", "", text)
    expression = joined.split("v=", 1)[1].replace("{vdd}", repr(VDD))
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": np.asarray(time, dtype=float)})


def crossing(time, wave, level, rising):
    inside = np.nonzero((wave[:-1] < level) & (wave[1:] >= level) if rising
                        else (wave[:-1] > level) & (wave[1:] <= level))[0]
    assert inside.size == 1
    index = inside[0]
    return np.interp(level, *((wave[index:index + 2], time[index:index + 2]) if rising
                              else (wave[index:index + 2][::-1], time[index:index + 2][::-1])))


# ---------------------------------------------------------------- ngspice.smooth_source
def test_levels_between_edges():
    text = ngspice.smooth_source("bx", "x", [0.0, 1e-9, 2e-9], [0, 1, 0], 20 * PS)
    assert text.startswith("bx x 0 v=")
    values = evaluate(text, [0.0, 0.5e-9, 1.5e-9, 2.5e-9])
    assert values == pytest.approx([0.0, 0.0, VDD, 0.0], abs=1e-9)


def test_edge_centre_and_direction():
    time = np.arange(0, 3e-9, 0.01 * PS)
    wave = evaluate(ngspice.smooth_source("bx", "x", [0.0, 1e-9, 2e-9], [0, 1, 0], 20 * PS), time)
    assert crossing(time, wave, VDD / 2, True) == pytest.approx(1e-9 + 10 * PS, abs=0.02 * PS)
    assert crossing(time, wave, VDD / 2, False) == pytest.approx(2e-9 + 10 * PS, abs=0.02 * PS)


def test_ten_to_ninety_matches_the_ramp():
    time = np.arange(0.8e-9, 1.2e-9, 0.01 * PS)
    wave = evaluate(ngspice.smooth_source("bx", "x", [0.0, 1e-9], [0, 1], 50 * PS), time)
    width = crossing(time, wave, 0.9 * VDD, True) - crossing(time, wave, 0.1 * VDD, True)
    assert width == pytest.approx(40 * PS, rel=0.01)


def test_unchanged_level_adds_no_edge():
    text = ngspice.smooth_source("bx", "x", [0.0, 1e-9, 2e-9], [1, 1, 1], 20 * PS)
    assert "tanh" not in text
    assert float(evaluate(text, 1.5e-9)) == pytest.approx(VDD)


@pytest.mark.parametrize("times, levels, edge", [
    ([0.0, 1e-9], [0], 20 * PS),
    ([], [], 20 * PS),
    ([0.0, 1e-9], [0, 1], 0.0),
])
def test_bad_source_input(times, levels, edge):
    with pytest.raises(ngspice.SimulationError):
        ngspice.smooth_source("bx", "x", times, levels, edge)


# ---------------------------------------------------------------- flop search sources
def test_flop_fb_falls_at_each_start_for_half_a_cycle():
    starts = np.array([1.25e-9, 3.75e-9])
    time = np.arange(0, 6e-9, 0.05 * PS)
    rest_high = evaluate(ngspice.smooth_pulses("bfb", "fbv", starts, bbpd.PERIOD / 2, True, bbpd.EDGE), time)
    rest_low = evaluate(ngspice.smooth_pulses("bfbb", "fbbv", starts, bbpd.PERIOD / 2, False, bbpd.EDGE), time)
    assert rest_high + rest_low == pytest.approx(np.full(time.size, VDD), abs=1e-9)
    half = np.interp([1e-9, 2e-9, 3e-9, 4.5e-9], time, rest_high)
    assert half == pytest.approx([VDD, 0.0, VDD, 0.0], abs=1e-9)
    first = time < 2.5e-9
    assert crossing(time[first], rest_high[first], VDD / 2, False) == pytest.approx(
        1.25e-9 + bbpd.EDGE / 2, abs=0.05 * PS)


# ---------------------------------------------------------------- loop reference
def test_periodic_reference_rises_at_its_start_every_period():
    line = bench.reference_periodic()[0]
    time = np.arange(1e-9, 6.3e-9, 0.05 * PS)
    wave = evaluate(line, time)
    rises = [crossing(time[(time > start - 0.5e-9) & (time < start + 0.5e-9)],
                      wave[(time > start - 0.5e-9) & (time < start + 0.5e-9)], VDD / 2, True)
             for start in bench.REFERENCE_START + np.arange(2) * bench.PERIOD]
    assert np.array(rises) == pytest.approx(bench.REFERENCE_START + bench.REFERENCE_EDGE / 2
                                            + np.arange(2) * bench.PERIOD, abs=0.05 * PS)
    assert np.interp([2.0e-9, 3.5e-9], time, wave) == pytest.approx([VDD, 0.0], abs=1e-9)


def test_stepped_reference_follows_its_edges():
    edges = bench.REFERENCE_START + np.arange(3) * bench.PERIOD
    edges[1] -= 150 * PS
    time = np.arange(0, 9e-9, 0.05 * PS)
    wave = evaluate(bench.reference_stepped(edges)[0], time)
    for edge in edges:
        window = (time > edge - 0.5e-9) & (time < edge + 0.5e-9)
        assert crossing(time[window], wave[window], VDD / 2, True) == pytest.approx(
            edge + bench.REFERENCE_EDGE / 2, abs=0.05 * PS)
