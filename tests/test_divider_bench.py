# ------------------------------------------------------------------------------
# test_divider_bench.py  Divider bench checks on ideal divided clocks
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "divider.sp"

# ---------------------------------------------------------------- stand-in cells
# Ideal cells replace the transistors, so the bench's own checks see a divided
# clock whose ratio, first edge, width and reset level are known. The divider
# follows the bench's parameters fclk, sel1 and sel0 through every alterparam.
HEADER = """* divider bench on ideal cells
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_scale=1.0
.param extra={extra} shift={shift} stuck={stuck} narrow={narrow}
.subckt line_driver in out vdd vss
bout out vss v=v(vdd)*(v(in) < v(vdd)/2 ? 1 : 0)
rout out vss 1e6
.ends line_driver
.subckt divider clk s0 s1 rst_n fb fbb vdd vss
.param ratio={{6 + sel0 + 2*sel1 - sel0*sel1 + extra}}
.param first={{trel + tper/2 + tedge/2 + (ratio - 1 - shift)*tper + 20p}}
.param high={{floor(ratio/2) - narrow*(floor(ratio/2) - 1)}}
vfb  fb_i vss pulse({{stuck*vdd}} {{(1 - stuck)*vdd}} {{first}} 5p 5p {{high*tper - 5p}} {{ratio*tper}})
bfb  fb  vss v=v(fb_i)
bfbb fbb vss v=vdd - v(fb_i)
rfb  fb  vss 1e6
rfbb fbb vss 1e6
.ends divider
"""


def run_bench(tmp_path, extra=0, shift=0, stuck=0, narrow=0):
    """Run the divider bench on the ideal cells and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = BENCH.read_text().split("\n")
    body = [line for line in lines[1:] if not line.startswith("N")]
    deck = HEADER.format(extra=extra, shift=shift, stuck=stuck, narrow=narrow) + "\n".join(body)
    path = tmp_path / "divider_ideal.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    found = {}
    for name, number in re.findall(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found[name] = float(number)
    return found, log


# ---------------------------------------------------------------- known answers
def test_correct_divider_passes_every_ratio(tmp_path):
    found, log = run_bench(tmp_path)
    assert found["errors_2p0ghz"] == 0
    assert found["errors_3p2ghz"] == 0
    assert found["errors_4p5ghz"] == 0
    assert found["sel11_errors"] == 0
    assert found["first_edge_6"] == 6
    assert found["first_edge_7"] == 7
    assert found["first_edge_8"] == 8
    assert found["f_max_ghz"] == pytest.approx(30.5)
    assert found["fb_width_ps"] == pytest.approx(1250, abs=10)
    assert found["clk_to_fb_ps"] == pytest.approx(22.5, abs=3)


# ---------------------------------------------------------------- faults
def test_ratio_one_too_large_fails(tmp_path):
    found, log = run_bench(tmp_path, extra=1)
    assert found["errors_2p0ghz"] == 3
    assert found["errors_3p2ghz"] == 4
    assert found["f_max_ghz"] == 0


def test_first_edge_one_cycle_early_fails(tmp_path):
    found, log = run_bench(tmp_path, shift=1)
    assert found["errors_3p2ghz"] == 4
    assert found["first_edge_8"] == 7
    assert found["f_max_ghz"] == 0


def test_one_period_fb_fails(tmp_path):
    found, log = run_bench(tmp_path, narrow=1)
    assert found["errors_2p0ghz"] == 3
    assert found["errors_3p2ghz"] == 4
    assert found["fb_width_ps"] == pytest.approx(312.5, abs=10)
    assert found["f_max_ghz"] == 0


def test_fb_high_in_reset_fails(tmp_path):
    found, log = run_bench(tmp_path, stuck=1)
    assert found["errors_2p0ghz"] == 3
    assert found["f_max_ghz"] == 0
