# ------------------------------------------------------------------------------
# test_mismatch_study.py  Tests of the mismatch study's seeds and spread
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from neetick import mismatch_study

spec = importlib.util.spec_from_file_location("mismatch_tool", Path(__file__).parent.parent / "tools/mismatch_study.py")
mismatch_tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_tool)


# ---------------------------------------------------------------- helpers
def run(top, name, deviations):
    folder = top / name / "spec" / "mismatch" / "ss_0p665v_125c_wire_scale_2.0"
    folder.mkdir(parents=True)
    mismatch_study.write_deviations(folder / mismatch_study.DEVIATIONS_FILE, deviations)
    return top / name


# Band 0 reads 10, 12, 14 and 16 % (mean 13, sample sigma 2.582), band 2 two points less.
KNOWN = {(seed, band): 8 + 2 * seed - (2 if band == 2 else 0) for seed in (1, 2, 3, 4) for band in (0, 2)}


# ---------------------------------------------------------------- seeds
@pytest.mark.parametrize("text, seeds", [("1-8", tuple(range(1, 9))), ("9,3", (3, 9)), ("1-2,7", (1, 2, 7)),
                                         ("25-32", tuple(range(25, 33)))])
def test_seed_ranges_and_lists(text, seeds):
    assert mismatch_study.parse_seeds(text) == seeds


@pytest.mark.parametrize("text", ["", "8-1", "0-3", "a", "1-", "1-4,3", "1.5"])
def test_garbled_seeds_fail(text):
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.parse_seeds(text)


# ---------------------------------------------------------------- spread
def test_known_spread():
    count, mean, sigma, bound, worst = mismatch_study.spread([10, 12, 14, 16])
    assert count == 4
    assert mean == pytest.approx(13.0)
    assert sigma == pytest.approx(2.5820, abs=1e-4)
    assert bound == pytest.approx(13.0 + 3 * 2.5820, abs=3e-4)
    assert worst == 16


def test_first_ladders_band_zero_spread():
    # the eight seeds of the first ladders at ss with doubled wires, band 0
    _, mean, sigma, bound, _ = mismatch_study.spread([18.66, 14.81, 13.87, 16.24, 17.64, 13.42, 19.39, 17.40])
    assert mean == pytest.approx(16.43, abs=0.005)
    assert sigma == pytest.approx(2.22, abs=0.005)
    assert bound == pytest.approx(23.1, abs=0.05)


def test_summary_per_band_and_worst_band_in_either_order():
    lines = dict(mismatch_study.summary(KNOWN))
    assert lines["band 0"][1] == pytest.approx(13.0)
    assert lines["band 2"][1] == pytest.approx(11.0)
    assert lines["worst band of each seed"][1] == pytest.approx(13.0)
    swapped = {(seed, band): value - (4 if band == 0 else 0) for (seed, band), value in KNOWN.items()}
    lines = dict(mismatch_study.summary(swapped))
    assert lines["worst band of each seed"][1] == pytest.approx(11.0)


def test_one_value_has_no_spread():
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.spread([12.0])


# ---------------------------------------------------------------- run folders
def test_groups_are_read_together(tmp_path):
    first = run(tmp_path, "a", {key: value for key, value in KNOWN.items() if key[0] <= 2})
    second = run(tmp_path, "b", {key: value for key, value in KNOWN.items() if key[0] > 2})
    assert mismatch_study.collect([first, second], least=4) == pytest.approx(KNOWN)


def test_too_few_seeds_fail(tmp_path):
    folder = run(tmp_path, "a", KNOWN)
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.collect([folder], least=32)


def test_seed_in_two_runs_fails(tmp_path):
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.collect([run(tmp_path, "a", KNOWN), run(tmp_path, "b", KNOWN)])


def test_missing_run_file_fails(tmp_path):
    good = run(tmp_path, "a", KNOWN)
    empty = tmp_path / "b" / "spec" / "mismatch" / "ss"
    empty.mkdir(parents=True)
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.collect([good, tmp_path / "b"])
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.collect([good, tmp_path / "nowhere"])


@pytest.mark.parametrize("text", [
    "",
    "seed,band\n1,0\n",
    "seed,band,step_dev_pct\n",
    "seed,band,step_dev_pct\n1,0,twelve\n",
    "seed,band,step_dev_pct\n1,0,nan\n",
    "seed,band,step_dev_pct\n1,0,12.0,3\n",
    "seed,band,step_dev_pct\n1,0,12.0\n1,0,13.0\n",
    "seed,band,step_dev_pct\n1,0,12.0\n1,2,11.0\n2,0,13.0\n",
])
def test_garbled_run_file_fails(tmp_path, text):
    folder = tmp_path / "a" / "spec" / "mismatch" / "ss"
    folder.mkdir(parents=True)
    (folder / mismatch_study.DEVIATIONS_FILE).write_text(text)
    with pytest.raises(mismatch_study.StudyError):
        mismatch_study.collect([tmp_path / "a"])


def test_tool_prints_the_spread_and_fails_on_a_missing_run(tmp_path, capsys):
    folder = run(tmp_path, "a", KNOWN)
    assert mismatch_tool.main([str(folder), "--least", "4"]) == 0
    printed = capsys.readouterr().out
    assert "band 0" in printed and "13.00" in printed and "2.58" in printed and "20.75" in printed
    assert mismatch_tool.main([str(folder), str(tmp_path / "nowhere"), "--least", "4"]) == 1
