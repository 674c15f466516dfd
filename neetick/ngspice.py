# ------------------------------------------------------------------------------
# ngspice.py  Deck assembly and batch ngspice runs for command benches
# ------------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    """An ngspice run that failed, stopped early or printed an error."""


def cpu_minutes():
    """CPU minutes of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# ---------------------------------------------------------------- corner
def corner():
    """The corner that signoff set for this command bench, as a dict.

    A command bench is run by signoff, which sets SIGNOFF_HEADER and
    SIGNOFF_NETLIST; without them there is no corner to simulate.
    """
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    found = {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }
    for name in ("res_scale", "cap_scale", "wire_scale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} unset")
        found[name] = float(value)
    return found


def preamble(where):
    """The lines that load the corner's models, parameters and the bench's cells.

    The cells are those of the bench's netlist with the regulator's unit
    instances merged (neetick.supply.unit_netlist), where the netlist is
    there to read; runs that draw each unit's mismatch build their own
    cells from the netlist itself.
    """
    from neetick import supply
    netlist = Path(where["netlist"])
    if netlist.is_file():
        netlist = supply.unit_netlist(netlist)
    return [f'.include "{where["header"]}"', f'.include "{netlist}"']


# ---------------------------------------------------------------- sources
def smooth_source(name, node, times, levels, edge, per_line=4):
    """A B source from ground to node that takes levels[i] (times vdd) from times[i] on.

    Each change is a tanh edge centred where a linear ramp of edge starting
    at times[i] crosses its middle, with the ramp's 10 to 90% time. A B
    source sets no breakpoints, so the edges of two sources never force a
    tiny step between them, and the wave has no corner.
    """
    if len(times) != len(levels) or not levels:
        raise SimulationError(f"{name}: {len(times)} times for {len(levels)} levels")
    if not edge > 0:
        raise SimulationError(f"{name}: edge of {edge!r} s")
    rate = 2 * math.atanh(0.8) / (0.8 * edge)
    terms = []
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            terms.append(f"{0.5 * (after - before):+g}*(1+tanh({rate:.6e}*(time-{when + edge / 2:.6e})))")
    lines = [f"{name} {node} 0 v={{vdd}}*({levels[0]:g}"]
    lines += ["+ " + "".join(terms[i:i + per_line]) for i in range(0, len(terms), per_line)]
    return "\n".join(lines) + ")"


def smooth_pulses(name, node, starts, width, rest_high, edge):
    """A smooth source that leaves its rest level at each of starts for width."""
    rest, away = (1, 0) if rest_high else (0, 1)
    times, levels = [0.0], [rest]
    for start in starts:
        times += [start, start + width]
        levels += [away, rest]
    return smooth_source(name, node, times, levels, edge)


# ---------------------------------------------------------------- running
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|Undefined parameter|"
                   r"Too (few|many) parameters for subcircuit", re.M)


# A deck may carry a second starting point for its operating point as the
# comment '* restart: .nodeset ...' on the line after the .nodeset that it
# replaces. Where the first fails, the deck is run once more from it.
RESTART = re.compile(r"^(\.nodeset .*)\n\* restart: (\.nodeset .*)$", re.M)
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated|initial timepoint")


def restarted(deck):
    """The deck with its '* restart:' starting point in place of the .nodeset line above it, or None."""
    comments = re.findall(r"^\* restart: ", deck, re.M)
    if not comments:
        return None
    found = RESTART.findall(deck)
    if len(comments) != 1 or len(found) != 1:
        raise SimulationError("a deck's restart line is not one line after the .nodeset that it replaces")
    return RESTART.sub(lambda match: match.group(2), deck)


def run(deck, folder, name, end_time=None, minutes=60):
    """Write deck to folder/name.sp, run ngspice in batch mode there, return the log text.

    end_time, where given, must be reached: the deck's control section has to
    print 'reached = <time>' from the last point of its transient. Where the
    operating point fails and the deck has a restart line, the failed deck
    and log are kept as name_first.sp and .log and the deck runs once more.
    """
    try:
        return _run_once(deck, folder, name, end_time, minutes)
    except SimulationError as error:
        again = restarted(deck)
        log = Path(folder) / f"{name}.log"
        if again is None or not log.is_file() or not OP_FAILED.search(log.read_text(errors="replace")):
            raise
        for suffix in (".sp", ".log"):
            (Path(folder) / f"{name}{suffix}").replace(Path(folder) / f"{name}_first{suffix}")
        print(f"{name}: operating point failed ({error}), run again from the restart point", file=sys.stderr)
        return _run_once(again, folder, name, end_time, minutes)


# ngspice can end a transient one rounding error short of its stop time and
# then refuse that last step, of about 1e-24 s, as a collapse after every point
# up to the stop has been written (the model's monitor runs at tt and ff, with
# 2.5e-24 s). That one refusal, with the lines an aborted batch run prints
# after it, does not fail the run. Any other collapse still does.
LAST_STEP = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+):")
AFTER_ABORT = re.compile(r"simulation\(s\) aborted|Error: incomplete or empty netlist")
ROUNDING_STEP_S = 1e-20


def last_step_only(deck, log, bad):
    """True where the only failure is the refused rounding step at the deck's .tran stop, with the stop reached."""
    stop = re.search(r"^\.tran \S+ (\S+)", deck, re.M)
    steps = [LAST_STEP.search(line) for line in bad]
    if stop is None or sum(step is not None for step in steps) != 1:
        return False
    if any(step is None and not AFTER_ABORT.search(line) for step, line in zip(steps, bad)):
        return False
    found = next(step for step in steps if step is not None)
    try:
        stop_s, time_s, step_s = float(stop.group(1)), float(found.group(1)), float(found.group(2))
    except ValueError:
        return False
    reached = values(log).get("reached")
    return (abs(time_s - stop_s) <= 1e-5 * stop_s and 0 < step_s < ROUNDING_STEP_S
            and reached is not None and reached >= stop_s * (1 - 1e-6))


def _run_once(deck, folder, name, end_time, minutes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if (done.returncode != 0 or bad) and not last_step_only(deck, log, bad):
        raise SimulationError(f"{path}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'})")
    if end_time is not None:
        reached = values(log).get("reached")
        if reached is None or reached < end_time * (1 - 1e-6):
            raise SimulationError(f"{path}: the transient stopped at {reached} s before {end_time} s")
    return log


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def values(log):
    """{name: last value} of the lines 'name = number' in a log."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}
