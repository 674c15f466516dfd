# ------------------------------------------------------------------------------
# test_loop_bench.py  Stimulus and deck pieces of the loop bench
# ------------------------------------------------------------------------------
import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from neetick import model, ngspice

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches/loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# ---------------------------------------------------------------- modulator replay
@pytest.mark.parametrize("code", [16.25, 16.5, 16.75, 3.1])
def test_modulator_mean_is_the_code(code):
    codes = bench.modulator_codes(code, 400)
    assert np.mean(codes) == pytest.approx(code, abs=0.01)
    assert set(codes) <= {int(code), int(code) + 1}


def test_modulator_whole_code_does_not_dither():
    assert bench.modulator_codes(12.0, 10) == [12] * 10


# ---------------------------------------------------------------- reference steps
def test_steps_move_edges_earlier_then_back():
    edges, first, second = bench.reference_edges()
    periods = np.diff(edges)
    assert periods[first - 1] == pytest.approx(bench.PERIOD - bench.STEP_SIZE)
    assert periods[second - 1] == pytest.approx(bench.PERIOD + bench.STEP_SIZE)
    others = np.delete(periods, [first - 1, second - 1])
    assert others == pytest.approx(np.full(others.size, bench.PERIOD))
    assert second - first == bench.STEP_SPACING


# ---------------------------------------------------------------- top level text
def test_replaced_renames_one_node():
    line = "xpfd ref fb pfd_en up upb dn dnb vdd vss pfd"
    assert bench.replaced(line, "up", "parked_up") == "xpfd ref fb pfd_en parked_up upb dn dnb vdd vss pfd"
    with pytest.raises(ngspice.SimulationError):
        bench.replaced(line, "nowhere", "x")


def test_grounded_moves_vss_only():
    assert bench.grounded(["xref ref_in ref vdd vss ref_buffer", "cwire_vss_note fb vss {1f}"]) == \
        ["xref ref_in ref vdd 0 ref_buffer", "cwire_vss_note fb 0 {1f}"]


def test_top_level_has_the_swapped_instances():
    ports, body = bench.top_level()
    assert ports[:5] == ["ref_in", "clk_out", "ref", "fb", "early"]
    for name in ("xdco", "xdivider", "xpfd", "xout"):
        assert bench.instance(body, name)


# ---------------------------------------------------------------- comparison
def stepped_run(parameters, leg_scale, jump, start=-3e-12, drift=-1e-12, cycles=12):
    """Errors from the stepped cycle on, for legs leg_scale times the model's."""
    scaled = model.Parameters(parameters.corner, period_points=parameters.period_points,
                              transfer_skews_s=parameters.transfer_skews_s,
                              transfer_shift_s=tuple(leg_scale * value for value in parameters.transfer_shift_s),
                              divider_delay_s=parameters.divider_delay_s)
    return model.step_response(scaled, {1: jump}, cycles + 1, drift, start_error_s=start)[1:]


@pytest.mark.parametrize("leg_scale, within", [(1.0, True), (0.6, False), (0.0, False), (1.5, False)])
def test_comparison_judges_the_leg_strength(leg_scale, within):
    parameters = model.parameters_for("tt_0p70v_25c")
    jumps = (bench.STEP_SIZE, -bench.STEP_SIZE)
    steps = [stepped_run(parameters, leg_scale, jump) for jump in jumps]
    worst, fitted, modelled = bench.comparison(parameters, steps, (-3e-12, -3e-12))
    assert (worst <= 20) == within
    assert len(fitted) == len(modelled) == 2


def test_kept_comparison_reads_back(tmp_path):
    parameters = model.parameters_for("tt_0p70v_25c")
    steps = [stepped_run(parameters, 1.0, jump) for jump in (bench.STEP_SIZE, -bench.STEP_SIZE)]
    bench.keep_comparison(tmp_path, parameters, steps, (-3e-12, -2e-12), bench.code_kicks(-0.75e-12, 22.5))
    kept = json.loads((tmp_path / "comparison.json").read_text())
    assert kept["divider_delay_s"] == parameters.divider_delay_s
    assert kept["transfer_shift_s"] == list(parameters.transfer_shift_s)
    assert kept["before_s"] == [-3e-12, -2e-12]
    assert kept["steps_s"][1] == pytest.approx(list(steps[1]))


def test_code_kicks_follow_the_replayed_codes():
    up, down = bench.code_kicks(-0.75e-12, 22.5)
    edges, first, second = bench.reference_edges()
    codes = np.array(bench.modulator_codes(22.5, edges.size), dtype=float)
    assert up.size == second - first + 1 and down.size == bench.AFTER_SECOND + 1
    assert set(codes[first - 1:second - 1]) == {22.0, 23.0}
    assert up[1:] == pytest.approx(8 * -0.75e-12 * (codes[first - 1:second - 1] - 22.5), abs=1e-18)
    assert down[1:].mean() == pytest.approx(0.0, abs=1e-18)


def test_code_kicks_vanish_on_a_whole_code():
    for kick in bench.code_kicks(-0.75e-12, 23.0):
        assert kick == pytest.approx(np.zeros(kick.size), abs=1e-18)


ARRIVAL_SKEWS = np.array([-40e-12, -3e-12, 3e-12, 40e-12])


class ArrivalTransfer:
    """One arrival phase on a 305 ps ring, UP side at 0.116 and DN side at 0.104."""

    skews_s = ARRIVAL_SKEWS
    phases = 1
    period_s = 305e-12
    shift_s = np.array([np.where(ARRIVAL_SKEWS > 0, -0.116, -0.104) * ARRIVAL_SKEWS])
    arrival = np.full((1, 4), 0.2)
    method = "trap"
    up_delay_s = 44e-12


@pytest.mark.parametrize("delay", [61e-12, 366e-12])
def test_comparison_model_takes_the_bench_fit_its_run_settings_and_its_arrival_phase(monkeypatch, tmp_path, delay):
    asked = {}

    def transfer_at(where, folder, band, code, delay_s, skews_s, **settings):
        asked.update(band=band, code=code, delay=delay_s, skews=skews_s, **settings)
        measured = ArrivalTransfer()
        measured.arrival_phase = bench.blocks.arrival_phase(delay_s, measured.period_s)
        return measured.skews_s, measured.shift_s[0], 0.116, 0.104, measured

    monkeypatch.setattr(bench.blocks, "transfer_at", transfer_at)
    fit = {"band": 11, "code": 22.71, "tzero": 330e-12, "tstep": -0.75e-12, "pins": {"fb_delay": delay}}
    parameters = bench.comparison_parameters({"name": "tt_0p70v_25c"}, tmp_path, fit)
    assert asked == {"band": 11, "code": 23, "delay": delay, "skews": bench.COMPARISON_SKEWS, "method": bench.METHOD,
                     "max_step": bench.TRANSISTOR_STEP, "options": bench.SOLVER}
    assert min(bench.COMPARISON_SKEWS) <= -118e-12 and max(bench.COMPARISON_SKEWS) >= 150e-12
    assert parameters.period_s(11, 8) == pytest.approx(324e-12)
    assert parameters.divider_delay_s == delay
    assert parameters.leg_delay_s == 44e-12
    assert parameters.proportional_s(10e-12) == pytest.approx(0.116 * 10e-12)
    assert parameters.proportional_s(-10e-12) == pytest.approx(-0.104 * 10e-12)
    assert (parameters.kp_up, parameters.kp_down) == (0.116, 0.104)


def test_comparison_fails_on_a_failed_transfer(monkeypatch, tmp_path):
    def transfer_at(where, folder, band, code, delay_s, skews_s, **settings):
        raise bench.blocks.FitError("PFD transfer: events landed up to 0.050 of a period off the arrival phase 0.200")

    monkeypatch.setattr(bench.blocks, "transfer_at", transfer_at)
    fit = {"band": 11, "code": 22.71, "tzero": 330e-12, "tstep": -0.75e-12, "pins": {"fb_delay": 61e-12}}
    with pytest.raises(bench.blocks.FitError):
        bench.comparison_parameters({"name": "tt_0p70v_25c"}, tmp_path, fit)


# ---------------------------------------------------------------- limit cycle
def sine(amplitude, cycles=64, period=16, mean=0.0):
    return mean + amplitude * np.sin(2 * np.pi * np.arange(cycles) / period)


def test_limit_cycle_of_a_sine_is_its_rms():
    assert bench.limit_cycle(sine(6e-12)) == pytest.approx(6e-12 / np.sqrt(2))
    assert bench.limit_cycle(sine(12e-12)) == pytest.approx(2 * bench.limit_cycle(sine(6e-12)))


def test_limit_cycle_leaves_out_the_mean_and_the_start():
    centred = bench.limit_cycle(sine(6e-12))
    assert bench.limit_cycle(sine(6e-12, mean=-3.4e-12)) == pytest.approx(centred)
    started = np.concatenate([np.full(64, 80e-12), sine(6e-12)])
    assert bench.limit_cycle(started) == pytest.approx(centred)


@pytest.mark.parametrize("errors", [sine(6e-12, cycles=63), np.array([]), np.append(sine(6e-12)[:-1], np.nan),
                                    np.ones((2, 64)) * 1e-12])
def test_limit_cycle_of_missing_errors_fails(errors):
    with pytest.raises(bench.waves.WaveError):
        bench.limit_cycle(errors)


@pytest.mark.parametrize("modelled, transistor, expected", [(2e-12, 4e-12, 50.0), (4e-12, 2e-12, 100.0),
                                                            (8e-12, 4e-12, 100.0), (4.4e-12, 4e-12, 10.0)])
def test_limit_cycle_error_is_a_share_of_the_settling_run(modelled, transistor, expected):
    assert bench.limit_cycle_error_pct(modelled, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("modelled, transistor", [(2e-12, 0.0), (math.nan, 2e-12), (2e-12, math.nan),
                                                  (-2e-12, 2e-12), (2e-12, math.inf), (None, 2e-12)])
def test_limit_cycle_error_of_a_garbled_figure_fails(modelled, transistor):
    with pytest.raises(bench.waves.WaveError):
        bench.limit_cycle_error_pct(modelled, transistor)


def test_model_limit_cycle_runs_the_settling_gears_and_cycles(monkeypatch):
    asked = {}

    def closed_loop(parameters, cycles, band, code, **settings):
        asked.update(cycles=cycles, band=band, code=code, **settings)
        return np.concatenate([np.full(cycles - 64, 50e-12), sine(6e-12)])

    monkeypatch.setattr(bench.model, "closed_loop", closed_loop)
    found = bench.model_limit_cycle(model.parameters_for("tt_0p70v_25c"), 11, 22.208, 128.0)
    assert found == pytest.approx(6e-12 / np.sqrt(2))
    assert asked == {"cycles": 128, "band": 11, "code": 22.208, "ratio": 8, "shift": 5, "first_shift": 4}


@pytest.mark.parametrize("cycles", [63, 100.5])
def test_model_limit_cycle_needs_the_judged_cycles(cycles):
    with pytest.raises(model.ModelError):
        bench.model_limit_cycle(model.parameters_for("tt_0p70v_25c"), 11, 22.208, cycles)


def test_model_limit_cycle_of_the_typed_in_loop():
    parameters = model.parameters_for("tt_0p70v_25c")
    band, code = model.lock_point(parameters, 8)
    found = bench.model_limit_cycle(parameters, band, code - 0.5, 128)
    assert 0.5e-12 < found < 6e-12


def test_gain_register_holds_both_gears_and_the_thresholds():
    value = bench.gain_register(bench.TRACK_SHIFT)
    assert (value & 0xF, value >> 4 & 0xF, value >> 8 & 0xF, 16 + (value >> 12 & 0xF)) == (4, 5, 8, 28)


# ---------------------------------------------------------------- regulated supply
WHERE = {"name": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


@pytest.mark.parametrize("ring_only", [True, False])
def test_fit_decks_run_the_ring_on_the_regulator(ring_only):
    points = [(0, 16), (16, 16)]
    text, holds, _ = bench.fit_deck(WHERE, points, [bench.REST] * 2, ring_only)
    assert "xreg vref vdco run vdd 0 regulator" in " ".join(text.split())
    assert "rvref vref_source vref 10000" in text and "vvref vref_source 0 0.57" in text
    assert " ph0 vdco 0 dco" in " ".join(text.split())
    assert "v(vdco)" in text.split("wrdata fit.txt")[1].split("\n")[0]
    assert holds[0][0] == pytest.approx(bench.FIT_RUN_AT + bench.dco.settle_lead(WHERE.get("temp")))

    # run rises at FIT_RUN_AT, and b4 (band 16) rises as the second hold begins
    sources = source_values(text, np.array([bench.FIT_RUN_AT - 20e-12, bench.FIT_RUN_AT + 40e-12,
                                             holds[1][0] - 30e-12, holds[1][0] + 10e-12]))
    assert sources["brun"] == pytest.approx([0, 0.7, 0.7, 0.7], abs=5e-3)
    assert sources["bb4"] == pytest.approx([0, 0, 0, 0.7], abs=5e-3)
    assert sources["bb0"] == pytest.approx([0, 0, 0, 0], abs=1e-9)
    assert "vb4 b4_b b4_s 0" in text and "vb4#branch" in text


def source_values(text, time):
    """{name: value at each of time} of every B source line in a deck, at vdd 0.7 V."""
    found = {}
    joined = re.sub(r"\n\+ ?", "", text)
    for line in joined.split("\n"):
        if line.startswith("b") and " v=" in line:
            expression = line.split("v=", 1)[1].replace("{vdd}", "0.7")
            found[line.split()[0]] = np.broadcast_to(eval(expression, {"tanh": np.tanh, "sin": np.sin, "time": time}), time.shape)
    return found


def test_settling_deck_leaves_the_regulator_out_and_drives_vref():
    fit = {"band": 3, "code": 10.0, "tzero": 3.2e-10, "tstep": -6.5e-13, "ratios": [0.9, 1.5, 2.2],
           "kup": 0.13, "kdn": 0.11, "loads": {name: 1e-15 for name in ("b4", "up", "upb", "dn", "dnb", "fn8", "fpb8")},
           "pins": {"fb_delay": 6.8e-11, "fbb_delay": 6.7e-11, "fb_rise": 2.6e-11, "fb_fall": 2e-11,
                    "fbb_rise": 1.9e-11, "fbb_fall": 2.2e-11}}
    text, _ = bench.settling_deck(WHERE, fit)
    names = [line.split()[0].lower() for line in text.split("\n") if line.strip()]
    assert "xreg" not in names and "cwire_vdco" not in names and "xdco" not in names
    assert "rvref vref_source vref 10000" in text
    assert text.count(" vref vdd 0 loop_settling") == 1


def test_transistor_deck_saves_vdco_and_drives_vref():
    text, _, probes = bench.transistor_deck(WHERE, 3, 10.25)
    assert "rvref vref_source vref 10000" in text and text.count(" vref vdd 0 neetick") == 1
    assert "v(xtop.vdco)" in probes and " xtop.vdco " in text


def ring_wave(vdco, cycles=60, period=300e-12, points=40):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    return time, {"v(ph0)": 0.285 + 0.285 * np.sin(2 * np.pi * time / period - 1.0), "v(vdco)": vdco(time)}


def test_holds_see_a_settled_vdco():
    time, signal = ring_wave(lambda t: 0.5688 + 0.05e-3 * np.sin(2 * np.pi * t / 5e-9))
    holds = [(1e-9, 2e-9, 6e-9), (6e-9, 8e-9, 15e-9)]
    assert bench.holds_settled(time, signal, holds, 0.7) < 0.1e-3


@pytest.mark.parametrize("hold", [0, 1])
def test_a_hold_on_a_moving_vdco_fails(hold):
    holds = [(1e-9, 2e-9, 6e-9), (6e-9, 8e-9, 15e-9)]
    begin, end = holds[hold][1], holds[hold][2]
    time, signal = ring_wave(lambda t: 0.5688 + 1e-3 * np.clip((t - begin) / (end - begin), 0, 1))
    with pytest.raises(bench.supply.SupplyError):
        bench.holds_settled(time, signal, holds, 0.7)


def test_a_garbled_vdco_fails():
    time, signal = ring_wave(lambda t: np.where(t > 3e-9, np.nan, 0.5688))
    with pytest.raises(bench.supply.SupplyError):
        bench.holds_settled(time, signal, [(1e-9, 2e-9, 6e-9)], 0.7)
