# ------------------------------------------------------------------------------
# test_loop_bench.py  Stimulus and deck pieces of the loop bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from neetick import ngspice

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
