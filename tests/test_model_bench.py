# ------------------------------------------------------------------------------
# test_model_bench.py  Logic runs and seed figures of the model bench
# ------------------------------------------------------------------------------
import importlib.util
import math
import sys
import types
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

import neetick
from neetick import jitter, logic_loop, model

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
NOISE = jitter.Noise(2.1e-12, 0.31e-12, 0.64e-12)


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- cases
def test_cases_cover_every_ratio_seed_and_noise():
    module = bench()
    parameters = model.parameters_for("tt_0p70v_25c")
    cases = module.logic_cases(parameters, NOISE)
    names = [case.name for case in cases]
    assert len(names) == len(set(names)) == 3 * 3 * 16 + 3 * 16

    noise = {"lock_bound": (0.31e-12, 0.64e-12), "lock_zero": (0.31e-12, 0.0), "stress": (1.5e-12, 0.0)}
    for label, (walk, edge) in noise.items():
        chosen = [case for case in cases if case.name.startswith(label + "_")]
        assert {(case.ratio, case.seed) for case in chosen} == {(r, s) for r in (6, 7, 8) for s in range(1, 17)}
        assert {(case.period_jitter_s, case.jitter_s) for case in chosen} == {(walk, edge)}
        for case in chosen:
            assert case.preset is None and not case.events
            assert case.stop_after_hold == logic_loop.HOLD_CYCLES
            assert case.cycles == logic_loop.LOCK_LIMIT_CYCLES


@pytest.mark.parametrize("label, edge", [("track_zero", 0.0), ("track_half", 0.5e-12), ("track_bound", 0.64e-12)])
def test_track_cases_start_at_the_lock_point(label, edge):
    module = bench()
    parameters = model.parameters_for("ss_0p665v_125c")
    band, code = model.lock_point(parameters, 8)
    track = [case for case in module.logic_cases(parameters, NOISE) if case.name.startswith(label + "_")]
    assert sorted(case.seed for case in track) == list(range(1, 17))
    for case in track:
        preset_band, integer, fraction, start_in_track = case.preset
        assert (preset_band, start_in_track) == (band, 1)
        assert 0 <= fraction < 2 ** 14
        assert integer + fraction / 2 ** 14 == pytest.approx(code, abs=2 ** -14)
        assert case.ratio == 8 and case.period_jitter_s == 0.31e-12 and case.jitter_s == edge
        assert case.cycles == logic_loop.TRACK_CYCLES and case.stop_after_hold == 0
        assert not case.events


# ---------------------------------------------------------------- seed figures
TRACK_SETS = ("track_zero", "track_half", "track_bound")


def stand_in_traces(rises, zero_rises=None, stress_rises=None, errors=None, shifts=None):
    """Lock traces rising at rises[(ratio, seed)] (cycle 400 otherwise) and quiet TRACK traces.

    errors and shifts, keyed by (set, seed), set a TRACK trace's error
    amplitude and the gear of its last 256 cycles.
    """
    traces = {}
    for label, chosen in (("lock_bound", rises), ("lock_zero", zero_rises or {}), ("stress", stress_rises or {})):
        for ratio in (6, 7, 8):
            for seed in range(1, 17):
                rise = chosen.get((ratio, seed), 400)
                traces[f"{label}_ratio{ratio}_seed{seed}"] = {"lock": [0] * rise + [1] * 256,
                                                             "state": [logic_loop.ACQUIRE] * rise + [logic_loop.TRACK] * 256}
    for label in TRACK_SETS:
        for seed in range(1, 17):
            error = (errors or {}).get((label, seed), 1.0)
            shift = (shifts or {}).get((label, seed), 12)
            traces[f"{label}_seed{seed}"] = {"error_ps": [error * (-1) ** n - 1.2 for n in range(2048)],
                                             "status": [(12 << 12) | 0x401] * 1792 + [(shift << 12) | 0x401] * 256}
    return traces


@pytest.mark.parametrize("worst_at", [(6, 1), (7, 16), (8, 9)])
def test_lock_time_is_the_worst_seed_and_ratio(worst_at):
    figures, problems = bench().logic_figures(stand_in_traces({worst_at: 1000, (7, 3): 600}))
    assert problems == []
    assert figures["lock_time_us"] == pytest.approx(2.5)
    assert figures["lock_time_edge_bound_us"] == pytest.approx(2.5)
    assert figures["lock_time_edge_zero_us"] == pytest.approx(1.0)
    assert figures["lock_time_stress_us"] == pytest.approx(1.0)


@pytest.mark.parametrize("bound, zero", [(1000, 1100), (1100, 1000)])
def test_lock_time_is_the_worse_of_both_edge_sets(bound, zero):
    figures, _ = bench().logic_figures(stand_in_traces({(8, 2): bound}, zero_rises={(6, 9): zero}))
    assert figures["lock_time_us"] == pytest.approx(2.75)
    assert figures["lock_time_edge_bound_us"] == pytest.approx(bound * 2.5e-3)
    assert figures["lock_time_edge_zero_us"] == pytest.approx(zero * 2.5e-3)


def test_stress_figure_is_its_own():
    figures, _ = bench().logic_figures(stand_in_traces({}, stress_rises={(7, 5): 1280}))
    assert figures["lock_time_us"] == pytest.approx(1.0)
    assert figures["lock_time_stress_us"] == pytest.approx(3.2)


def test_track_figures_take_the_worst_seed_of_their_own_set():
    errors = {("track_bound", 2): 2.0, ("track_bound", 15): 3.0, ("track_zero", 3): 9.0}
    shifts = {("track_zero", 4): 10, ("track_zero", 11): 8, ("track_half", 6): 6, ("track_bound", 1): 4}
    figures, problems = bench().logic_figures(stand_in_traces({}, errors=errors, shifts=shifts))
    assert problems == []
    assert figures["track_rms_ps"] == pytest.approx(3.0)
    assert figures["track_above_last_gear_pct"] == pytest.approx(25.0)
    assert figures["track_highest_gear"] == 8
    assert figures["track_above_last_gear_half_pct"] == pytest.approx(25.0)
    assert figures["track_highest_gear_half"] == 6
    assert figures["track_highest_gear_bound"] == 4


def test_a_quiet_set_at_the_last_gear_reads_zero():
    figures, _ = bench().logic_figures(stand_in_traces({}))
    assert figures["track_above_last_gear_pct"] == 0.0
    assert figures["track_highest_gear"] == 12


def test_a_lock_that_never_holds_fails():
    traces = stand_in_traces({})
    traces["lock_zero_ratio8_seed7"] = {"lock": [0] * 3900 + [1] * 100, "state": [logic_loop.TRACK] * 4000}
    figures, problems = bench().logic_figures(traces)
    assert "lock_time_us" not in figures and "lock_time_edge_zero_us" not in figures and len(problems) == 1
    assert "lock_zero_ratio8_seed7" in problems[0]
    assert "lock_time_stress_us" in figures and "lock_time_edge_bound_us" in figures


@pytest.mark.parametrize("name", ["stress_ratio6_seed16", "track_zero_seed1", "lock_bound_ratio7_seed3"])
def test_a_missing_trace_fails(name):
    traces = stand_in_traces({})
    del traces[name]
    figures, problems = bench().logic_figures(traces)
    assert problems and name in problems[0]


def test_a_short_track_trace_fails():
    traces = stand_in_traces({})
    traces["track_bound_seed5"]["error_ps"] = traces["track_bound_seed5"]["error_ps"][:1500]
    figures, problems = bench().logic_figures(traces)
    assert "track_rms_ps" not in figures and "track_above_last_gear_bound_pct" in figures
    assert len(problems) == 1 and "track_bound_seed5" in problems[0]

# ---------------------------------------------------------------- noise of the corner
def test_recorded_corners_take_their_own_noise(tmp_path):
    module = bench()
    parameters = model.parameters_for("tt_0p70v_25c")
    where = {"name": "tt_0p70v_25c"}
    figures, noise = module.jitter_figures(where, parameters, tmp_path)
    assert noise == jitter.recorded("tt_0p70v_25c")
    assert figures["sigma_e_ps"] == pytest.approx(noise.sigma_e_s * 1e12)
    assert "jitter_ps" not in figures and figures["quantization_ps"] > 0
    assert module.loop_figures(parameters, noise.sigma_e_s)["bandwidth_mhz"] == pytest.approx(
        model.bandwidth_at(parameters, noise.sigma_e_s) / 1e6)


def weaker(parameters, scale):
    """parameters with D(e) scaled, as a slower arrival phase gives."""
    return replace(parameters, transfer_shift_s=tuple(scale * value for value in parameters.transfer_shift_s))


@pytest.mark.parametrize("arrival_scale, steepest_scale", [(0.7, 1.0), (1.0, 0.7)])
def test_loop_figures_keep_the_arrival_phase_and_the_steepest_apart(arrival_scale, steepest_scale):
    module = bench()
    parameters = model.parameters_for("ff_0p735v_m40c")
    arrival, steepest = weaker(parameters, arrival_scale), weaker(parameters, steepest_scale)
    sigma = 2.5e-12
    figures = module.loop_figures(arrival, sigma, steepest=steepest)
    assert figures["bandwidth_mhz"] == pytest.approx(model.bandwidth_at(arrival, sigma) / 1e6)
    assert figures["bandwidth_steepest_mhz"] == pytest.approx(model.bandwidth_at(steepest, sigma) / 1e6)
    assert figures["peaking_db"] == pytest.approx(model.peaking_at(arrival, sigma))
    assert figures["peaking_steepest_db"] == pytest.approx(model.peaking_at(steepest, sigma))
    assert figures["de_slope"] == pytest.approx(arrival.proportional_gain(0.5e-12))
    assert figures["de_slope_steepest"] == pytest.approx(steepest.proportional_gain(0.5e-12))
    faster = "bandwidth_mhz" if arrival_scale > steepest_scale else "bandwidth_steepest_mhz"
    slower = "bandwidth_steepest_mhz" if faster == "bandwidth_mhz" else "bandwidth_mhz"
    assert figures[faster] > 1.2 * figures[slower]


def test_loop_figures_without_the_steepest_phase_print_the_loop_alone():
    figures = bench().loop_figures(model.parameters_for("tt_0p70v_25c"), 2.5e-12)
    assert set(figures) == {"bandwidth_mhz", "peaking_db", "de_slope"}


def test_a_corner_without_a_recorded_estimate_fails(tmp_path):
    module = bench()
    with pytest.raises(jitter.JitterError):
        module.jitter_figures({"name": "nokit_corner"}, model.parameters_for("tt_0p70v_25c"), tmp_path)


# ---------------------------------------------------------------- bandwidth bench
@dataclass
class Arrival:
    arrival_phase: float


def short_bench(monkeypatch, tmp_path, corner):
    module = bench()
    monkeypatch.setattr(module.ngspice, "corner", lambda: {"name": corner, "folder": tmp_path})

    def measure_gain_blocks(where, folder, keep):
        keep["arrival"] = Arrival(0.16)
        return model.parameters_for("tt_0p70v_25c")

    monkeypatch.setattr(module.fit, "measure_gain_blocks", measure_gain_blocks)
    for name in ("measure_blocks", "edge_sensitivities", "transfer_fit", "flop_offset"):
        monkeypatch.setattr(module.fit, name, lambda *arguments: pytest.fail("a run the bandwidth does not need"))
    monkeypatch.setattr(module, "run_logic", lambda *arguments: pytest.fail("logic runs in the bandwidth bench"))
    return module


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_the_bandwidth_bench_takes_the_recorded_sigma_e(monkeypatch, tmp_path, capsys):
    module = short_bench(monkeypatch, tmp_path, "tt_0p70v_25c")
    assert module.bandwidth_main() == 0
    figures = printed(capsys.readouterr().out)
    sigma = jitter.recorded("tt_0p70v_25c").sigma_e_s
    parameters = model.parameters_for("tt_0p70v_25c")
    assert figures["bandwidth_mhz"] == pytest.approx(model.bandwidth_at(parameters, sigma) / 1e6, rel=1e-5)
    assert figures["kp_up"] == pytest.approx(parameters.kp_up, rel=1e-5) and "cpu_minutes" in figures
    assert figures["arrival_phase"] == 0.16
    assert figures["divider_delay_ps"] == pytest.approx(parameters.divider_delay_s * 1e12, rel=1e-5)


def test_the_bandwidth_bench_fails_without_a_recorded_sigma_e(monkeypatch, tmp_path, capsys):
    module = short_bench(monkeypatch, tmp_path, "nokit_corner")
    assert module.bandwidth_main() == 1
    assert "bandwidth_mhz" not in printed(capsys.readouterr().out)


# ---------------------------------------------------------------- supply ripple
def test_ripple_runs_cover_the_noiseless_loop_and_16_seeds():
    cases = bench().ripple_cases(NOISE)
    assert cases["zero"] == (1, 0.0, 0.0)
    assert {cases[f"noise_seed{seed}"] for seed in range(1, 17)} == {(seed, NOISE.edge_s, NOISE.walk_s)
                                                                      for seed in range(1, 17)}
    assert len(cases) == 17


def settings(module, nominal_gain=0.19, raised_gain=0.2):
    transfer = np.full(len(module.ripple.FREQUENCIES_HZ), 0.05 + 0.02j)
    return (module.Setting("nominal", 0.57, 0.665, 0.5688, None, nominal_gain, 0.002, transfer),
            module.Setting("+3 sigma", 0.581, 0.655, 0.5798, None, raised_gain, 0.003, transfer))


@pytest.mark.parametrize("lol_in", ["nominal", "+3 sigma"])
def test_supply_figures_take_the_worst_of_both_settings_and_every_seed(monkeypatch, lol_in):
    module = bench()
    calls = []

    def run(parameters, band, code, sensitivity, ripple_mv, frequency, seed, edge, walk, edges=None):
        label = "nominal" if abs(sensitivity - (0.19 * (0.05 + 0.02j) + 0.002)) < 1e-12 else "+3 sigma"
        calls.append((label, ripple_mv, frequency, seed, edges))
        hit = label == lol_in and frequency == 1e6 and seed == 3 and edge > 0
        rms = ripple_mv * (100 if hit else 10)
        return module.ripple.Result(peak_ps=3 * rms, rms_ps=rms, lol_events=2 if hit and ripple_mv == 10 else 0,
                                    output_rms_ps=rms + (7 if label == "+3 sigma" else 0))

    monkeypatch.setattr(module.ripple, "run", run)
    edges = module.ripple.Edges(divider_s_per_mv=-0.2e-12)
    figures = module.supply_figures(model.parameters_for("ss_0p665v_125c"), NOISE, settings(module), edges)
    assert figures == {"supply_jitter_ps": 1000, "supply_output_jitter_ps": 1007 if lol_in == "+3 sigma" else 1000,
                       "ripple_lol_events": 2}
    assert len(calls) == 2 * 2 * len(module.ripple.FREQUENCIES_HZ) * 17
    assert {call[4] for call in calls} == {edges}


def test_lol_at_one_millivolt_alone_is_not_a_ripple_lol_event(monkeypatch):
    module = bench()
    monkeypatch.setattr(module.ripple, "run", lambda *arguments, edges=None: module.ripple.Result(
        peak_ps=1, rms_ps=1, lol_events=int(arguments[4] == 1.0), output_rms_ps=1))
    figures = module.supply_figures(model.parameters_for("tt_0p70v_25c"), NOISE, settings(module),
                                    module.ripple.Edges())
    assert figures["ripple_lol_events"] == 0


def test_the_regulated_sensitivity_adds_the_direct_path_to_the_ring_through_the_transfer():
    module = bench()
    nominal, _ = settings(module)
    assert nominal.sensitivity() == pytest.approx(np.full(len(module.ripple.FREQUENCIES_HZ),
                                                          0.19 * (0.05 + 0.02j) + 0.002))


# ---------------------------------------------------------------- regulator calls
@dataclass
class FakeLoad:
    current_a: float
    slope_s: float


class FakeRegulatorError(Exception):
    pass


def fake_regulator(monkeypatch, sigma=3.7e-3, fail=None):
    """A stand-in for neetick.regulator that records its calls and answers with figures of a known shape."""
    calls = []
    fake = types.ModuleType("neetick.regulator")
    fake.Load, fake.RegulatorError = FakeLoad, FakeRegulatorError

    def recorded(name, answer):
        def call(*arguments):
            calls.append((name, arguments))
            if name == fail:
                raise FakeRegulatorError(f"{name} could not be measured")
            return answer(*arguments)
        return call

    fake.ring_load = recorded("ring_load", lambda where, folder, band, code, vdco: (
        FakeLoad(1e-3 * vdco / 0.57, 2e-3), 0.19 if vdco < 0.575 else 0.21))
    fake.loaded_vdco = recorded("loaded_vdco", lambda where, folder, load, vref, vdd: vref - 1.2e-3)
    fake.direct_path_pct_per_mv = recorded("direct_path_pct_per_mv", lambda where, *rest: 0.002 * where["vdd"] / 0.665)
    fake.supply_transfer = recorded("supply_transfer", lambda where, folder, load, vref, vdd, frequencies: [
        0.05 * vdd / 0.665 + 0.01j * f / 1e8 for f in frequencies])
    fake.output_noise = recorded("output_noise", lambda where, folder, load, frequencies: [2.2e-9] * len(frequencies))
    fake.offset_sigma_v = recorded("offset_sigma_v", lambda where, folder, load, seeds: sigma)
    monkeypatch.setitem(sys.modules, "neetick.regulator", fake)
    monkeypatch.setattr(neetick, "regulator", fake, raising=False)
    return calls


def corner_where(tmp_path, vdd=0.665):
    header = tmp_path / "corner_header.spice"
    header.write_text(f"* ss_0p665v_125c\n.param vdd={vdd:g}\n.temp 125\n")
    return {"name": "ss_0p665v_125c", "vdd": vdd, "header": header, "netlist": tmp_path / "cells.spice"}


def test_regulated_supply_takes_nominal_and_three_sigma_high_at_the_low_supply(monkeypatch, tmp_path):
    module = bench()
    calls = fake_regulator(monkeypatch)
    nominal, raised, sigma = module.regulated_supply(corner_where(tmp_path), tmp_path / "regulated", 3, 17)
    assert sigma == pytest.approx(3.7e-3)
    assert (nominal.vref_v, nominal.vdd_v, nominal.vdco_v) == pytest.approx((0.57, 0.665, 0.5688))
    assert (raised.vref_v, raised.vdd_v, raised.vdco_v) == pytest.approx((0.5811, 0.655, 0.5799))
    assert (nominal.gain_pct_per_mv, raised.gain_pct_per_mv) == (0.19, 0.21)
    assert nominal.direct_pct_per_mv == pytest.approx(0.002)
    assert raised.direct_pct_per_mv == pytest.approx(0.002 * 0.655 / 0.665)
    assert raised.transfer[0].real == pytest.approx(0.05 * 0.655 / 0.665)

    # Every run is at the lock band and code, and the raised runs see a header at the low supply
    assert all(arguments[2:4] == (3, 17) for name, arguments in calls if name in ("ring_load", "direct_path_pct_per_mv"))
    raised_runs = [arguments[0] for name, arguments in calls if name != "offset_sigma_v"
                   and arguments[0]["vdd"] == 0.655]
    assert len(raised_runs) == 4
    assert all(".param vdd=0.655" in Path(where["header"]).read_text() for where in raised_runs)
    seeds = next(arguments[3] for name, arguments in calls if name == "offset_sigma_v")
    assert len(seeds) >= 16 and len(set(seeds)) == len(seeds)
    frequencies = next(arguments[5] for name, arguments in calls if name == "supply_transfer")
    assert list(frequencies) == list(module.ripple.FREQUENCIES_HZ)


@pytest.mark.parametrize("sigma", [0.0, -1e-3, math.nan, 0.2])
def test_a_garbled_offset_sigma_fails(monkeypatch, tmp_path, sigma):
    module = bench()
    fake_regulator(monkeypatch, sigma=sigma)
    with pytest.raises(module.ripple.RippleError):
        module.regulated_supply(corner_where(tmp_path), tmp_path, 3, 17)


@pytest.mark.parametrize("fail", ["ring_load", "supply_transfer", "offset_sigma_v", "loaded_vdco"])
def test_a_regulator_run_that_fails_stops_the_bench(monkeypatch, tmp_path, fail):
    module = bench()
    fake_regulator(monkeypatch, fail=fail)
    with pytest.raises(FakeRegulatorError):
        module.regulated_supply(corner_where(tmp_path), tmp_path, 3, 17)


def test_a_short_transfer_fails(monkeypatch, tmp_path):
    module = bench()
    fake_regulator(monkeypatch)
    sys.modules["neetick.regulator"].supply_transfer = lambda *arguments: [0.05]
    with pytest.raises(module.ripple.RippleError):
        module.regulated_supply(corner_where(tmp_path), tmp_path, 3, 17)


def test_regulator_noise_runs_at_the_nominal_load_with_the_ring_gain(monkeypatch, tmp_path):
    module = bench()
    calls = fake_regulator(monkeypatch)
    nominal, _ = settings(module)
    nominal.load = FakeLoad(1e-3, 2e-3)
    noise = module.regulator_noise(corner_where(tmp_path), tmp_path, nominal)
    assert noise.gain_pct_per_mv == 0.19 and noise.density_v == pytest.approx(np.full(len(module.NOISE_HZ), 2.2e-9))
    (name, arguments), = calls
    assert name == "output_noise" and arguments[2] is nominal.load
    assert arguments[3][0] <= 1e3 and arguments[3][-1] >= 200e6


def test_without_the_regulator_module_the_bench_fails(monkeypatch, tmp_path):
    module = bench()
    monkeypatch.setitem(sys.modules, "neetick.regulator", None)
    monkeypatch.delattr(neetick, "regulator", raising=False)
    with pytest.raises(ImportError):
        module.regulated_supply(corner_where(tmp_path), tmp_path, 3, 17)


# ---------------------------------------------------------------- monitor
def test_monitor_cases_hold_nine_noiseless_runs_and_16_seeds_a_ratio_and_set():
    module = bench()
    cases = module.monitor_cases(model.parameters_for("tt_0p70v_25c"), NOISE)
    names = [case.name for case in cases]
    assert len(names) == len(set(names)) == 9 + 2 * 3 * 16
    noiseless = [case for case in cases if "_fraction" in case.name]
    assert len(noiseless) == 9 and {(case.period_jitter_s, case.jitter_s) for case in noiseless} == {(0.0, 0.0)}
    for label, edge in (("monitor_bound", 0.64e-12), ("monitor_zero", 0.0)):
        chosen = [case for case in cases if case.name.startswith(label + "_")]
        assert {(case.ratio, case.seed) for case in chosen} == {(r, s) for r in (6, 7, 8) for s in range(1, 17)}
        assert {(case.period_jitter_s, case.jitter_s) for case in chosen} == {(0.31e-12, edge)}
        by_ratio = {}
        for case in chosen:
            by_ratio.setdefault(case.ratio, set()).add(round(case.period_scale, 12))
        assert all(len(scales) == 3 for scales in by_ratio.values())


LOW_PERIOD, HIGH_PERIOD = 300e-12, 292e-12


def monitor_trace(case, count_step=0, gain_factor=1.0, reads=True):
    """A run whose fb runs at 400 MHz through its window, reading MON_COUNT and MON_GAIN off by the given amounts."""
    from neetick import monitor

    entry = 900
    cycles = entry + 3 * (monitor.SETTLE_CYCLES + monitor.WINDOW_CYCLES) + 400
    states = [logic_loop.TRACK] * entry + [monitor.MONITOR_STATE] * (cycles - entry - 400) + [logic_loop.TRACK] * 400
    gain = monitor.expected_gain(LOW_PERIOD * case.period_scale, HIGH_PERIOD * case.period_scale, case.ratio, 400e6)
    words = [[cycles - 300, monitor.MON_COUNT, 4096 + count_step], [cycles - 299, monitor.MON_GAIN,
                                                                     round(gain * gain_factor)]]
    return {"name": case.name, "requests": [entry - 2], "done_cycles": [cycles - 302], "state": states,
            "band": [11] * cycles, "fb_rises": [[cycle, 100.0 + cycle * 2500.0] for cycle in range(cycles)],
            "reads": words if reads else []}


def stand_in_monitor(monkeypatch, module, make_trace):
    monkeypatch.setattr(logic_loop, "run_cases", lambda cases, folder: [make_trace(case) for case in cases])
    monkeypatch.setattr(module.fit, "dco_run", lambda where, points, folder, name: [
        1 / (LOW_PERIOD if code == module.MONITOR_CODE else HIGH_PERIOD) for band, code in points])


@pytest.mark.parametrize("count_at, gain_at", [("monitor_ratio7_fraction0.97", "monitor_zero_ratio8_seed5"),
                                               ("monitor_bound_ratio6_seed12", "monitor_ratio6_fraction0.03")])
def test_monitor_figures_are_the_worst_over_every_run(monkeypatch, tmp_path, count_at, gain_at):
    module = bench()

    def make_trace(case):
        return monitor_trace(case, count_step=(2 if case.name == count_at else 1) * (-1) ** case.seed,
                             gain_factor=1.08 if case.name == gain_at else 1.0)

    stand_in_monitor(monkeypatch, module, make_trace)
    parameters = model.parameters_for("tt_0p70v_25c")
    figures = module.monitor_figures({}, parameters, NOISE, tmp_path)
    assert figures["monitor_freq_err_pct"] == pytest.approx(200 / 4096, rel=1e-3)
    case = next(case for case in module.monitor_cases(parameters, NOISE) if case.name == gain_at)
    gain = monitor_expected_gain(case)
    assert figures["monitor_gain_err_pct"] == pytest.approx(100 * abs(round(gain * 1.08) - gain) / gain)


def monitor_expected_gain(case):
    from neetick import monitor

    return monitor.expected_gain(LOW_PERIOD * case.period_scale, HIGH_PERIOD * case.period_scale, case.ratio, 400e6)


def test_a_monitor_run_without_its_reads_fails(monkeypatch, tmp_path):
    from neetick import monitor

    module = bench()
    stand_in_monitor(monkeypatch, module,
                     lambda case: monitor_trace(case, reads=case.name != "monitor_bound_ratio7_seed9"))
    with pytest.raises(monitor.MonitorError):
        module.monitor_figures({}, model.parameters_for("tt_0p70v_25c"), NOISE, tmp_path)
