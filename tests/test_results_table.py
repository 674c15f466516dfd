# ------------------------------------------------------------------------------
# test_results_table.py  Tests of the results table generator
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402


# ---------------------------------------------------------------- helpers
def project(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(rows)
    config = tmp_path / "signoff" / "project.toml"
    config.write_text('include = "signoff/limits.toml"\n')
    return config


def log(spec, bench, folder, text):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


STEP_ROW = '[[spec]]\nname = "fine_step"\nfigure = "dco.step_dev_pct"\nmax = 20\nunit = "%"\n'
BAND_ROW = '[[spec]]\nname = "bandwidth"\nfigure = "model.bandwidth_mhz"\nmin = 7.5\nmax = 12.5\nunit = "MHz"\n'


# ---------------------------------------------------------------- margins
def test_range_margin_takes_the_nearer_bound():
    row = {"min": 7.5, "max": 12.5}
    assert results_table.margin(row, 11.9) == pytest.approx(0.6)
    assert results_table.margin(row, 8.0) == pytest.approx(0.5)
    assert results_table.margin(row, 13.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_is_the_worst_corner_in_either_order(order):
    figures = {"a": 18.0, "b": 9.0}
    values = {corner: figures[corner] for corner in order}
    assert results_table.least_margin({"max": 20}, values) == (pytest.approx(2.0), "a")
    assert results_table.least_margin({"min": 5}, values) == (pytest.approx(4.0), "b")


def test_a_later_figure_line_wins(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("progress line\nstep_dev_pct = 30\nstep_dev_pct = 13.9\n")
    assert results_table.figures(path) == {"step_dev_pct": 13.9}


# ---------------------------------------------------------------- table
def test_table_gives_each_corner_and_the_wire_twin(tmp_path):
    config = project(tmp_path, STEP_ROW + '\n[[spec]]\nname = "fine_step_wire2"\nfigure = "dco.step_dev_pct"\n'
                     'max = 20\nunit = "%"\nat = {wire_scale = 2.0}\n')
    spec = tmp_path / "spec"
    for corner, value in zip(results_table.CORNERS, (9.1, 10.2, 11.3)):
        log(spec, "dco", corner, f"step_dev_pct = {value}\n")
        log(spec, "dco", f"{corner}_wire_scale_2.0", f"step_dev_pct = {value + 20}\n")
    lines = results_table.table(config, spec).splitlines()
    assert lines[2] == "| fine_step | at most 20 % | dco | 9.1 | 10.2 | 11.3 | 8.7 (ff) | met |"
    assert lines[3] == "| fine_step_wire2 | at most 20 % | dco | 29.1 | 30.2 | 31.3 | -11.3 (ff) | missed |"


def test_missing_figure_reads_no_figure(tmp_path):
    config = project(tmp_path, BAND_ROW)
    (tmp_path / "spec").mkdir()
    assert "| no figure |" in results_table.table(config, tmp_path / "spec")


def test_garbled_figure_fails(tmp_path):
    config = project(tmp_path, STEP_ROW)
    log(tmp_path / "spec", "dco", "tt_0p70v_25c", "step_dev_pct = nan\n")
    with pytest.raises(results_table.TableError):
        results_table.table(config, tmp_path / "spec")
    (tmp_path / "spec" / "dco" / "tt_0p70v_25c" / "command.log").write_text("step_dev_pct = 1.2.3\n")
    with pytest.raises(results_table.TableError):
        results_table.table(config, tmp_path / "spec")


def test_missing_run_folder_and_boundless_row_fail(tmp_path):
    config = project(tmp_path, STEP_ROW)
    with pytest.raises(results_table.TableError):
        results_table.table(config, tmp_path / "absent")
    other = tmp_path / "other"
    other.mkdir()
    bad = project(other, '[[spec]]\nname = "x"\nfigure = "dco.x"\n')
    with pytest.raises(results_table.TableError):
        results_table.rows(bad)


def test_stretch_row_without_a_bound_is_printed_only(tmp_path):
    config = project(tmp_path, '[[spec]]\nname = "supply_jitter"\nfigure = "model.supply_jitter_ps"\n'
                     'unit = "ps"\nstretch = true\n')
    spec = tmp_path / "spec"
    for corner, value in zip(results_table.CORNERS, (222.0, 356.5, 174.3)):
        log(spec, "model", corner, f"supply_jitter_ps = {value}\n")
    lines = results_table.table(config, spec).splitlines()
    assert lines[2] == "| supply_jitter | none | model | 222 | 356.5 | 174.3 |  | printed only, stretch |"
