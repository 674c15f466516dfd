# ------------------------------------------------------------------------------
# test_flow_bench.py  Tests of the flow and constraints benches' plumbing
# ------------------------------------------------------------------------------
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from neetick.flow_reports import ReportError

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")
constraints = load("constraints")


def work_folder(top):
    reports = top / "reports" / "asap7" / "neetick_ctrl" / "base"
    logs = top / "logs" / "asap7" / "neetick_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(FIXTURES / "flow_checks_cc6f284.rpt", reports / "6_neetick_checks.rpt")
    shutil.copy(FIXTURES / "flow_route_cc6f284.log", logs / "5_2_route.log")
    metrics = {"finish__design__instance__count__stdcell": 6191, "finish__design__instance__area__stdcell": 712}
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return top


def test_flow_figures_from_the_run_folder(tmp_path):
    found = flow.figures(work_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.3332459, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(0.0193547, abs=1e-9)
    assert found["route_violations"] == 0
    assert found["unconstrained_endpoints"] == 0
    assert found["cell_count"] == 6191
    assert found["power_slow_mw"] < found["power_fast_mw"]


@pytest.mark.parametrize("missing", ["reports/asap7/neetick_ctrl/base/6_neetick_checks.rpt",
                                     "logs/asap7/neetick_ctrl/base/5_2_route.log",
                                     "logs/asap7/neetick_ctrl/base/6_report.json"])
def test_flow_figures_fail_on_a_missing_file(tmp_path, missing):
    top = work_folder(tmp_path)
    (top / missing).unlink()
    with pytest.raises(ReportError, match="missing"):
        flow.figures(top)


def test_benches_fail_without_the_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.BenchError):
        flow.run_flow(tmp_path / "orfs")
    with pytest.raises(constraints.BenchError):
        constraints.liberty_folder()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(constraints.BenchError, match="missing Liberty"):
        constraints.liberty_folder()
