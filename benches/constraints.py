#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# constraints.py  Unconstrained endpoints of the synthesised logic
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from neetick import flow_reports  # noqa: E402
from neetick.ngspice import cpu_minutes  # noqa: E402

FLOW     = ROOT / "flow" / "neetick_ctrl"
SDC      = FLOW / "constraint.sdc"
CHECKS   = FLOW / "checks.tcl"
TOP      = "neetick_ctrl"

# ASAP7 lvt, slow corner, as the flow synthesises it
SEQUENTIAL = "asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib"
COMBINATIONAL = ("asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz",
                 "asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz",
                 "asap7sc7p5t_AO_LVT_SS_nldm_211120.lib.gz",
                 "asap7sc7p5t_OA_LVT_SS_nldm_211120.lib.gz")


class BenchError(Exception):
    pass


def liberty_folder():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    folder = Path(home) / "platforms" / "asap7" / "lib" / "NLDM"
    missing = [name for name in (SEQUENTIAL, *COMBINATIONAL) if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"missing Liberty in {folder}: {', '.join(missing)}")
    return folder


def run(command, log, folder):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


# ---------------------------------------------------------------- synthesis
def synthesise(folder, liberty):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    if not sources:
        raise BenchError("no RTL in rtl/")
    combinational = " ".join(f"-liberty {liberty / name}" for name in COMBINATIONAL)
    netlist = folder / f"{TOP}.v"
    script = folder / "synth.ys"
    script.write_text(
        f"read_slang -D SYNTHESIS --top {TOP} {sources}\n"
        f"synth -top {TOP} -flatten\n"
        f"dfflibmap -liberty {liberty / SEQUENTIAL}\n"
        f"abc {combinational}\n"
        "opt_clean -purge\n"
        f"write_verilog -noattr {netlist}\n")
    run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(script)], folder / "yosys.out", folder)
    if not netlist.is_file():
        raise BenchError("yosys wrote no netlist")
    return netlist


# ---------------------------------------------------------------- timing
def check(folder, liberty, netlist):
    report = folder / "checks.rpt"
    script = folder / "checks.tcl"
    libraries = "\n".join(f"read_liberty {liberty / name}" for name in (SEQUENTIAL, *COMBINATIONAL))
    script.write_text(
        f"{libraries}\n"
        f"read_verilog {netlist}\n"
        f"link_design {TOP}\n"
        f"read_sdc {SDC}\n"
        f"source {CHECKS}\n"
        f"close [open {report} w]\n"
        f"neetick_units {report}\n"
        f"neetick_unconstrained {report}\n"
        "exit\n")
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / "sta.log", folder)
    return flow_reports.read(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/constraints")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        liberty = liberty_folder()
        netlist = synthesise(folder, liberty)
        report = check(folder, liberty, netlist)
        flow_reports.time_scale(report)
        unconstrained = flow_reports.unconstrained_endpoints(report)
    except (BenchError, flow_reports.ReportError, OSError) as error:
        print(f"constraints bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
