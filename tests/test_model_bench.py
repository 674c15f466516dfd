# ------------------------------------------------------------------------------
# test_model_bench.py  Logic runs and seed figures of the model bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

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


def test_a_corner_without_a_recorded_estimate_fails(tmp_path):
    module = bench()
    with pytest.raises(jitter.JitterError):
        module.jitter_figures({"name": "nokit_corner"}, model.parameters_for("tt_0p70v_25c"), tmp_path)


# ---------------------------------------------------------------- bandwidth bench
def short_bench(monkeypatch, tmp_path, corner):
    module = bench()
    monkeypatch.setattr(module.ngspice, "corner", lambda: {"name": corner, "folder": tmp_path})
    monkeypatch.setattr(module.fit, "measure_gain_blocks", lambda where, folder: model.parameters_for("tt_0p70v_25c"))
    for name in ("measure_blocks", "supply_fit", "divider_fit", "flop_offset"):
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


def test_supply_jitter_is_the_worst_rms_at_ten_millivolts(monkeypatch, tmp_path):
    module = bench()
    monkeypatch.setattr(module.fit, "supply_fit", lambda *arguments: 0.15)
    calls = []

    def run(parameters, band, code, sensitivity, ripple_mv, frequency, seed, edge, walk):
        calls.append((ripple_mv, frequency, seed))
        rms = ripple_mv * (100 if frequency == 1e6 and seed == 3 and edge > 0 else 10)
        return module.ripple.Result(peak_ps=3 * rms, rms_ps=rms, lol_events=int(rms > 500))

    monkeypatch.setattr(module.ripple, "run", run)
    figures = module.supply_figures({"name": "ss_0p665v_125c"}, model.parameters_for("ss_0p665v_125c"), NOISE,
                                    tmp_path)
    assert figures == {"supply_pct_per_mv": 0.15, "supply_jitter_ps": 1000}
    assert len(calls) == 2 * len(module.ripple.FREQUENCIES_HZ) * 17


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
