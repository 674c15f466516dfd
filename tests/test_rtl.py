# ------------------------------------------------------------------------------
# test_rtl.py  Icarus testbenches of the loop logic
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = ROOT / "tests" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "benches" / "cosim" / "loop_logic.sv"
BENCHES = sorted(BENCH_FOLDER.glob("tb_*.sv"))

# A hung simulation is a failure, never a pass
RUN_LIMIT_SECONDS = 600

VERDICT = re.compile(r"^(PASS|FAIL) cases=(\d+) failures=(\d+)$")


def verdict(output):
    """Cases and failures from the last line a bench prints."""
    lines = [line.strip() for line in output.splitlines()
             if line.strip() and "$finish called at" not in line]
    match = VERDICT.match(lines[-1]) if lines else None
    if not match:
        raise ValueError("no verdict on the last line")
    passed, cases, failures = match.group(1) == "PASS", int(match.group(2)), int(match.group(3))
    if passed != (failures == 0) or cases == 0:
        raise ValueError(f"inconsistent verdict: {match.group(0)}")
    return cases, failures


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def sources(bench):
    extra = [WRAPPER] if "loop_logic" in bench.read_text() else []
    return [str(bench), *(str(path) for path in extra), *(str(path) for path in RTL)]


def test_benches_found():
    assert RTL, "no RTL under rtl/"
    assert len(BENCHES) >= 10, [bench.name for bench in BENCHES]


def test_build_clean(tmp_path):
    """The top level builds under -Wall with no warning at all."""
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "neetick_ctrl",
                               "-o", str(tmp_path / "neetick_ctrl.vvp"), *(str(path) for path in RTL)],
                              capture_output=True, text=True, cwd=ROOT)
    assert compiled.returncode == 0 and not compiled.stderr.strip() and not compiled.stdout.strip(), \
        compiled.stderr


@pytest.mark.parametrize("bench", BENCHES, ids=[bench.stem for bench in BENCHES])
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCH_FOLDER),
                               "-s", bench.stem, "-o", str(image), *sources(bench)],
                              capture_output=True, text=True, cwd=ROOT)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=RUN_LIMIT_SECONDS)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    cases, failures = verdict(done.stdout)
    assert failures == 0 and not failed, "\n".join(failed[:40])
    assert cases > 0


def test_wrapper_parameters(tmp_path):
    """The wrapper builds with every parameter overridden from the command line."""
    image = tmp_path / "loop_logic.vvp"
    overrides = {"PRESET_BAND": 3, "PRESET_INTEGER": 29, "PRESET_FRACTION": 16383,
                 "START_TRACK": 0, "GAIN": 0xC854, "DIV_SEL": 0}
    flags = [f"-Ploop_logic.{name}={value}" for name, value in overrides.items()]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "loop_logic", *flags, "-o", str(image),
                               str(WRAPPER), *(str(path) for path in RTL)],
                              capture_output=True, text=True, cwd=ROOT)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=RUN_LIMIT_SECONDS)
    assert "band 3 integer 29 fraction 16383 track 0 gain 'hc854 div_sel 0" in done.stdout


def test_cosim_smoke():
    """The wrapper runs under ngspice's d_cosim and starts the loop on time."""
    done = subprocess.run([tool("ngspice"), "-b", "benches/cosim_smoke.sp"], capture_output=True,
                          text=True, cwd=ROOT, timeout=RUN_LIMIT_SECONDS)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert done.returncode == 0, done.stdout[-2000:]
    assert float(figures["startup_ok"]) == 1.0
    assert 16.0 <= float(figures["run_delay_cycles"]) <= 18.0


# ---------------------------------------------------------------- verdict reader
def test_verdict_pass():
    assert verdict("lock_cycles = 352\nPASS cases=11 failures=0\nchecks.svh:23: $finish called at 15 (1ps)\n") == (11, 0)


def test_verdict_fail():
    assert verdict("FAIL something at 5 ps\nFAIL cases=4 failures=2\n") == (4, 2)


@pytest.mark.parametrize("output", [
    "",
    "lock_cycles = 352\n",
    "PASS cases=0 failures=0\n",
    "PASS cases=3 failures=1\n",
    "FAIL cases=3 failures=0\n",
    "PASS cases=x failures=0\n",
    "PASS cases=11 failures=0\nmore\nlines\nafter\n",
])
def test_verdict_garbled(output):
    with pytest.raises(ValueError):
        verdict(output)
