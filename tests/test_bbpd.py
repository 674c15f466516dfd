# ------------------------------------------------------------------------------
# test_bbpd.py  Flop offset arithmetic and the crossing bench reader
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from neetick import bbpd
from neetick.bbpd import PERIOD, OffsetError, decisions_from, locate_flip, sweep_skews, three_sigma
from neetick.ngspice import SimulationError
from neetick.waves import WaveError

PS = 1e-12


# ---------------------------------------------------------------- flip
def test_flip_on_a_rising_sweep():
    skews = np.arange(-10, 11) * 0.5 * PS
    decisions = (skews < 1.2 * PS).astype(int)
    assert locate_flip(skews, decisions) == pytest.approx(1.25 * PS, abs=1e-18)


def test_flip_on_a_falling_sweep():
    skews = np.arange(10, -11, -1) * 0.5 * PS
    decisions = (skews < -2.1 * PS).astype(int)
    assert locate_flip(skews, decisions) == pytest.approx(-2.25 * PS, abs=1e-18)


def test_both_directions_agree_on_one_threshold():
    up = np.linspace(-4, 4, 41) * PS
    down = up[::-1]
    threshold = 0.7 * PS
    rising = locate_flip(up, (up < threshold).astype(int))
    falling = locate_flip(down, (down < threshold).astype(int))
    assert abs(rising - threshold) <= 0.1 * PS
    assert abs(falling - threshold) <= 0.1 * PS


def test_never_flips():
    skews = np.linspace(-4, 4, 9) * PS
    with pytest.raises(OffsetError, match="never"):
        locate_flip(skews, np.ones(9, dtype=int))


def test_flips_twice():
    skews = np.linspace(-4, 4, 9) * PS
    with pytest.raises(OffsetError, match="2 times"):
        locate_flip(skews, [1, 1, 1, 0, 0, 1, 1, 1, 1])


def test_inverted_decision():
    skews = np.linspace(-4, 4, 9) * PS
    with pytest.raises(OffsetError, match="wrong way"):
        locate_flip(skews, [0, 0, 0, 0, 1, 1, 1, 1, 1])


@pytest.mark.parametrize("skews, decisions", [
    ([0.0, 1e-12, 2e-12], [1, 0]),
    ([0.0, 1e-12, 2e-12], [1, 0.5, 0]),
    ([0.0, 2e-12, 1e-12], [1, 0, 0]),
    ([0.0, float("nan"), 2e-12], [1, 0, 0]),
    ([0.0], [1]),
])
def test_garbled_sequences(skews, decisions):
    with pytest.raises(OffsetError):
        locate_flip(skews, decisions)


def test_sweep_runs_up_then_down():
    skews = sweep_skews()
    middle = skews.size // 2
    assert np.all(np.diff(skews[:middle]) > 0)
    assert np.all(np.diff(skews[middle:]) < 0)
    assert skews[0] == pytest.approx(-skews[middle - 1])


# ---------------------------------------------------------------- 3 sigma
def test_three_sigma_known_answer():
    offsets = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * PS
    expected = 3.0 * PS + 3.0 * np.sqrt(2.5) * PS
    assert three_sigma(offsets) == pytest.approx(expected, rel=1e-9)


def test_three_sigma_takes_the_size_of_a_negative_mean():
    offsets = np.array([-1.0, -2.0, -3.0, -4.0, -5.0]) * PS
    assert three_sigma(offsets) == pytest.approx(three_sigma(-offsets), rel=1e-12)
    assert three_sigma(offsets) > 0


def test_three_sigma_of_a_centred_set():
    offsets = np.array([-1.0, 1.0, -1.0, 1.0]) * PS
    assert three_sigma(offsets) == pytest.approx(3.0 * np.std(offsets, ddof=1), rel=1e-12)


@pytest.mark.parametrize("offsets", [[], [1e-12], [1e-12, float("nan")], [[1e-12, 2e-12]]])
def test_three_sigma_bad_input(offsets):
    with pytest.raises(OffsetError):
        three_sigma(offsets)


# ---------------------------------------------------------------- waves
def square(time, edges, width):
    """0.7 V pulses of the given width starting at each edge, 2 ps ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / 2e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 2e-12 + 0.5, 0, 1)
    return 0.7 * level


def waves_for(skews, bits):
    time = np.arange(0, (len(skews) + 2) * PERIOD, 0.5e-12)
    ref_edges = PERIOD * (1 + np.arange(len(skews) + 1))
    ref = square(time, ref_edges, PERIOD / 2)
    fb = square(time, ref_edges[:-1] + np.asarray(skews), PERIOD / 2)
    early = np.zeros_like(time)
    for edge, bit in zip(ref_edges[:-1], bits):
        early[time >= edge + 50e-12] = 0.7 * bit
    return time, ref, fb, early


def test_decisions_from_waves():
    skews = [-3e-12, 2e-12, 5e-12]
    time, ref, fb, early = waves_for(skews, [1, 0, 0])
    measured, bits = decisions_from(time, ref, fb, early, 0.35)
    assert measured == pytest.approx(skews, abs=0.01e-12)
    assert list(bits) == [1, 0, 0]


def test_decisions_from_unresolved_early():
    time, ref, fb, early = waves_for([-3e-12, 2e-12], [1, 0])
    early[time > 1.5 * PERIOD] = 0.36
    with pytest.raises(WaveError, match="unresolved"):
        decisions_from(time, ref, fb, early, 0.35)


def test_decisions_from_missing_fb_edge():
    time, ref, fb, early = waves_for([-3e-12, 2e-12], [1, 0])
    fb[:] = 0.0
    with pytest.raises(WaveError):
        decisions_from(time, ref, fb, early, 0.35)


# ---------------------------------------------------------------- bisection
def test_narrow_keeps_the_tries_around_the_flip():
    assert bbpd.narrow(0, 10, [2, 4, 6, 8], [1, 1, 0, 0]) == (4, 6)
    assert bbpd.narrow(0, 10, [2, 4, 6, 8], [1, 1, 1, 1]) == (8, 10)
    assert bbpd.narrow(0, 10, [2, 4, 6, 8], [0, 0, 0, 0]) == (0, 2)


def test_narrow_widens_over_a_disagreeing_decision():
    assert bbpd.narrow(0, 10, [2, 4, 6, 8], [1, 0, 1, 0]) == (2, 8)


def test_narrow_rejects_a_reversed_flop():
    with pytest.raises(bbpd.OffsetError):
        bbpd.narrow(0, 10, [2, 4, 6, 8], [0, 0, 1, 1])


@pytest.mark.parametrize("skews, decisions", [([2, 4], [1]), ([4, 2], [1, 0]), ([0, 4], [1, 0]), ([2, 4], [1, 2])])
def test_narrow_bad_input(skews, decisions):
    with pytest.raises(bbpd.OffsetError):
        bbpd.narrow(0, 10, skews, decisions)


def test_tries_split_evenly():
    assert bbpd.tries(0, 10, 4) == pytest.approx([2, 4, 6, 8])


# ---------------------------------------------------------------- search on a stand-in flop
def stand_in_flop(monkeypatch, path_spread):
    """A flop whose offset and source-to-pin path both follow its draws; returns the true offsets."""
    truth = []

    def flop(draws):
        path = 0.2 * PS + path_spread * np.tanh(draws[0, 0] / 0.01)
        offset = -1.5 * PS + 0.4 * PS * np.tanh(draws[0, 1] / 0.01)
        return path, offset

    def parallel_deck(where, names, draws, sources, wave):
        state["sources"], state["flop"] = sources[0], flop(draws)
        if not truth or truth[-1][0] is not draws:
            truth.append((draws, flop(draws)[1]))
        return "", 1e-9, ["v(refs0)", "v(fbs0)", "v(earlys0)"]

    def decisions(time, ref, fb, early, half, period):
        path, offset = state["flop"]
        pins = state["sources"] + path
        return pins, (pins < offset).astype(int)

    state = {}
    monkeypatch.setattr(bbpd, "devices", lambda netlist: ["n1", "n2", "n3"])
    monkeypatch.setattr(bbpd, "parallel_deck", parallel_deck)
    monkeypatch.setattr(bbpd.ngspice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bbpd.waves, "read_wrdata", lambda path, names: (None, dict.fromkeys(names)))
    monkeypatch.setattr(bbpd, "decisions_from", decisions)
    monkeypatch.setattr(bbpd.Path, "unlink", lambda self: None)
    return truth


@pytest.mark.parametrize("path_spread", [0.0, 0.2 * PS])
def test_search_finds_each_offset_with_its_own_path(monkeypatch, tmp_path, path_spread):
    truth = stand_in_flop(monkeypatch, path_spread)
    offsets = bbpd.bisect_offsets({"netlist": "cells", "vdd": 0.7}, tmp_path, seeds=range(1, 9))
    expected = np.array([offset for _, offset in truth])
    assert offsets.size == 8
    # the first sample ends on 8/25 ps and the others on 0.3 ps intervals
    assert np.max(np.abs(offsets - expected)) <= 0.15 * PS + 1e-18


def test_search_without_mismatch_draws_nothing(monkeypatch, tmp_path):
    truth = stand_in_flop(monkeypatch, 0.2 * PS)
    offsets = bbpd.bisect_offsets({"netlist": "cells", "vdd": 0.7}, tmp_path, seeds=(1,), sigma_vt=0.0)
    assert offsets == pytest.approx([-1.5 * PS], abs=0.07 * PS)
    assert not np.any(truth[0][0])


# ---------------------------------------------------------------- crossing
CASES = Path(__file__).parent / "cases"
HEADER = """* tt_0p70v_25c
.include /pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 reltol=1e-4
.temp 25
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_scale=2.0
"""


def test_crossing_header_moves_models_temperature_and_supply():
    header = bbpd.crossing_header(HEADER)
    assert "7nm_SS.pm" in header and "7nm_TT.pm" not in header
    assert "\n.temp -40\n" in header and "\n.param vdd=0.735\n" in header
    assert "\n.param res_scale=1.2\n" in header and "\n.param cap_scale=1.2\n" in header
    assert ".param wire_scale=2.0" in header and "reltol=1e-4" in header


@pytest.mark.parametrize("line", [".temp 25\n", ".param vdd=0.7\n", "7nm_TT.pm", ".param cap_scale=1.0\n"])
def test_crossing_header_without_a_line_fails(line):
    with pytest.raises(SimulationError):
        bbpd.crossing_header(HEADER.replace(line, ""))


def test_crossing_deck_keeps_the_title_first():
    deck = bbpd.crossing_deck(HEADER, "cells.spice", "bbpd bench\nvdd vdd 0 {vdd}\n.control\n.endc\n.end\n")
    lines = deck.split("\n")
    assert lines[0] == "bbpd bench"
    assert deck.index(".temp -40") < deck.index('.include "cells.spice"') < deck.index("vdd vdd 0")


def test_crossing_figures_from_a_log():
    figures = bbpd.crossing_figures((CASES / "bbpd_crossing.log").read_text())
    assert figures["dead_zone_ps"] == pytest.approx(0.08)
    assert figures["offset_ps"] == pytest.approx(-0.797517)
    assert figures["resolution_01_ps"] == pytest.approx(53.102)


@pytest.mark.parametrize("change", [("dead_zone_ps = 0.08", ""), ("dead_zone_ps = 0.08", "dead_zone_ps = soon"),
                                    ("resolution_01_ps = 53.102", "resolution_01_ps = -1")])
def test_crossing_figures_missing_or_garbled_fail(change):
    log = (CASES / "bbpd_crossing.log").read_text().replace(*change)
    with pytest.raises(SimulationError):
        bbpd.crossing_figures(log)
