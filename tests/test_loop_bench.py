# ------------------------------------------------------------------------------
# test_loop_bench.py  Stimulus and deck pieces of the loop bench
# ------------------------------------------------------------------------------
import importlib.util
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
    errors = [start + jump]
    for _ in range(cycles - 1):
        errors.append(errors[-1] - leg_scale * parameters.proportional_s(errors[-1]) + drift)
    return np.array(errors)


@pytest.mark.parametrize("leg_scale, within", [(1.0, True), (0.6, False), (0.0, False), (1.5, False)])
def test_comparison_judges_the_leg_strength(leg_scale, within):
    parameters = model.parameters_for("tt_0p70v_25c")
    jumps = (bench.STEP_SIZE, -bench.STEP_SIZE)
    steps = [stepped_run(parameters, leg_scale, jump) for jump in jumps]
    worst, fitted, modelled = bench.comparison(parameters, steps, (-3e-12, -3e-12))
    assert (worst <= 20) == within
    assert len(fitted) == len(modelled) == 2


def test_comparison_model_takes_the_bench_fit_and_its_run_settings(monkeypatch, tmp_path):
    asked = {}

    def transfer_fit(where, folder, band, code, **settings):
        asked.update(band=band, code=code, **settings)
        skews = np.array([-40e-12, -3e-12, 3e-12, 40e-12])
        return skews, -0.13 * skews, 0.14, 0.12, None

    monkeypatch.setattr(bench.blocks, "transfer_fit", transfer_fit)
    fit = {"band": 11, "code": 22.71, "tzero": 330e-12, "tstep": -0.75e-12, "pins": {"fb_delay": 61e-12}}
    parameters = bench.comparison_parameters({"name": "tt_0p70v_25c"}, tmp_path, fit)
    assert asked == {"band": 11, "code": 23, "methods": (bench.METHOD,), "max_step": bench.TRANSISTOR_STEP,
                     "options": bench.SOLVER}
    assert parameters.period_s(11, 8) == pytest.approx(324e-12)
    assert parameters.divider_delay_s == 61e-12
    assert parameters.proportional_s(10e-12) == pytest.approx(0.13 * 10e-12)
