# ------------------------------------------------------------------------------
# test_bench_minutes.py  Tests of the CPU-minute summary
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_minutes", Path(__file__).parent.parent / "tools/bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def run_folder(top, bench, corner, name, text):
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_command_bench_gives_its_own_figure(tmp_path):
    folder = run_folder(tmp_path, "model", "tt", "command.log", "kp_up = 0.1\ncpu_minutes = 7.25\n")
    assert bench_minutes.run_minutes(folder) == pytest.approx(7.25)


def test_deck_bench_adds_its_analyses(tmp_path):
    text = "Total analysis time (seconds) = 30\nx\nTotal analysis time (seconds) = 90\n"
    folder = run_folder(tmp_path, "pfd", "ss", "run.log", text)
    assert bench_minutes.run_minutes(folder) == pytest.approx(2.0)


def test_missing_or_garbled_log_is_unread(tmp_path):
    empty = tmp_path / "spec" / "loop" / "ff"
    empty.mkdir(parents=True)
    assert bench_minutes.run_minutes(empty) is None
    garbled = run_folder(tmp_path, "dco", "tt", "command.log", "cpu_minutes = soon\n")
    assert bench_minutes.run_minutes(garbled) is None


def test_runs_are_found_by_bench_and_corner(tmp_path):
    run_folder(tmp_path, "model", "tt", "command.log", "cpu_minutes = 1.5\n")
    run_folder(tmp_path, "model", "ss", "command.log", "cpu_minutes = 2.5\n")
    found = bench_minutes.collect(tmp_path)
    assert found == {("model", "ss"): 2.5, ("model", "tt"): 1.5}
