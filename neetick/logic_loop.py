# ------------------------------------------------------------------------------
# logic_loop.py  neetick_ctrl on Icarus, closed around the loop model
# ------------------------------------------------------------------------------
import heapq
import importlib
from collections import deque
import json
import math
import os
import pickle
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

REFERENCE_PS  = 2500
SAMPLE_PS     = 1
RATIO_SELECT  = {6: 0, 7: 1, 8: 2}
DIVIDER_RATIO = {0: 6, 1: 7, 2: 8}

# State codes of the sequencer
RESET, BAND_SEARCH, FINE_PRESET, ACQUIRE, TRACK, MONITOR, CAL_FAIL = range(7)

# Register addresses and the outputs read every cycle
(CTRL, STATUS, CODES, PRESET, PRESET_FRACTION, GAIN,
 MON_TARGET, MON_TOL, MON_COUNT, MON_GAIN, MON_CODE) = range(11)
OUTPUTS = ("rdata", "fine", "band", "run", "pfd_en", "div_rst_n", "div_sel", "lock", "lol")

# CTRL and STATUS bits
ENABLE_BIT          = 1 << 0
MONITOR_BIT         = 1 << 3
RESTART_BIT         = 1 << 4
MONITOR_DONE_BIT    = 1 << 4
MONITOR_PASS_BIT    = 1 << 6
REQUEST_DROPPED_BIT = 1 << 7

# Lock that holds: lock must stay high this long after it rises
HOLD_CYCLES       = 256
LOCK_LIMIT_CYCLES = 4000

# Quiet TRACK runs, judged over their last half
TRACK_CYCLES = 2048
TRACK_JUDGED = 1024
LAST_SHIFT   = 12       # GAIN's reset last gear


class LogicLoopError(Exception):
    """A closed-loop logic run that failed or never locked."""


@dataclass
class Case:
    """One closed-loop run of neetick_ctrl against a plant.

    period_scale multiplies the plant's period map from the start, which
    moves the target across the bands. preset is (band, integer, fraction,
    track) written through PRESET, or None for the band search. entry_error_s
    puts fb that much late (positive) or early against ref once the loop
    starts, an early entry from the second reference edge on. jitter_s is
    white timing noise on every fb edge and period_jitter_s the DCO's own
    noise, which walks its phase from cycle to cycle. events
    are (cycle, kind, value) with kind "scale", "ratio" or "restart", the
    cycle counted from the release of rst_n. A run with stop_after_hold ends
    once lock has been high that many cycles after the last event, and
    unknown_inputs_in_reset drives fb and early to X while rst_n is low.

    The monitor is requested at a "monitor" event, or monitor_requests times,
    each once lock has held monitor_after_hold cycles. monitor_events are
    (cycles after the last request, kind, value) with kind "ratio",
    "restart" or "reset" (rst_n low for value cycles), and any of them ends
    the requests. When STATUS shows the monitor done, MON_COUNT and MON_GAIN
    are read into the trace. writes are (address, data) written
    after CTRL at every release of rst_n, and record_fb keeps the time of
    every fb rise.
    """

    name: str
    parameters: object
    ratio: int = 8
    seed: int = 1
    jitter_s: float = 0.0
    period_jitter_s: float = 0.0
    period_scale: float = 1.0
    cycles: int = 2000
    preset: tuple | None = None
    entry_error_s: float = 0.0
    events: list = field(default_factory=list)
    plant: str = "neetick.model:Plant"
    stop_after_hold: int = 0
    unknown_inputs_in_reset: bool = False
    monitor_after_hold: int = 0
    monitor_requests: int = 1
    monitor_events: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    record_fb: bool = False


def target_scale(parameters, ratio, band, code):
    """period_scale that puts the DCO target for ratio at a band and real fine code."""
    target_s = 1.0 / (parameters.reference_hz * ratio)
    return target_s / parameters.period_s(band, code)


class RememberedPeriods:
    """Parameters whose period map is looked up once per band and code."""

    def __init__(self, parameters):
        self._parameters = parameters
        self._periods = {}

    def __getattr__(self, name):
        return getattr(self._parameters, name)

    def period_s(self, band, code):
        key = (band, code)
        if key not in self._periods:
            self._periods[key] = self._parameters.period_s(band, code)
        return self._periods[key]


def load_plant(name):
    module, attribute = name.split(":")
    return getattr(importlib.import_module(module), attribute)


# ---------------------------------------------------------------- running Icarus
def run_cases(cases, folder, extra_path=()):
    """Runs every case in one Icarus session and returns one trace per case.

    A trace is a dict of per-cycle lists (state, lock, lol, band, code,
    status, error_ps) from the release of rst_n, and the count of output
    samples that were unknown.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases_file = folder / "cases.pkl"
    results_file = folder / "traces.json"
    with open(cases_file, "wb") as handle:
        pickle.dump(list(cases), handle)
    if results_file.exists():
        results_file.unlink()

    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="neetick_ctrl", build_dir=folder / "build",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    python_path = os.pathsep.join([str(ROOT), *(str(path) for path in extra_path),
                                   os.environ.get("PYTHONPATH", "")])
    environment = {"NEETICK_LOGIC_CASES": str(cases_file),
                   "NEETICK_LOGIC_TRACES": str(results_file),
                   "PYTHONPATH": python_path}
    try:
        runner.test(test_module="neetick.logic_loop", hdl_toplevel="neetick_ctrl",
                    build_dir=folder / "build", test_dir=folder, extra_env=environment,
                    log_file=folder / "sim.log", results_xml=str(folder / "results.xml"))
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as problem:
        raise LogicLoopError(f"Icarus run failed: {problem}") from problem
    if not results_file.exists():
        raise LogicLoopError(f"the run wrote no traces; see {folder / 'sim.log'}")
    traces = json.loads(results_file.read_text())
    if len(traces) != len(cases):
        raise LogicLoopError(f"{len(traces)} traces for {len(cases)} cases")
    for trace in traces:
        if trace.get("problem"):
            raise LogicLoopError(f"case {trace['name']}: {trace['problem']}")
    return traces


# ---------------------------------------------------------------- trace figures
def held_lock_cycle(lock, hold=HOLD_CYCLES):
    """First cycle of the lock that holds to the end of the trace, or None.

    The trace must run at least hold cycles past that rise, so a lock
    rising just before the end does not count.
    """
    if not lock or not lock[-1]:
        return None
    rise = len(lock) - 1
    while rise > 0 and lock[rise - 1]:
        rise -= 1
    if len(lock) - rise < hold:
        return None
    return rise


def rising_count(levels):
    """Number of rising edges in a list of levels."""
    return sum(1 for before, after in zip(levels, levels[1:]) if after and not before)


def changes(values):
    """Number of times a list of values changes."""
    return sum(1 for before, after in zip(values, values[1:]) if after != before)


def _series(trace, key):
    values = trace.get(key) if isinstance(trace, dict) else None
    if not isinstance(values, list) or not values:
        name = trace.get("name", "?") if isinstance(trace, dict) else "?"
        raise LogicLoopError(f"trace {name} has no {key}")
    return values


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def held_lock_us(trace, hold=HOLD_CYCLES):
    """Release of rst_n to the rise of the lock that holds, in microseconds."""
    lock = _series(trace, "lock")
    if any(level not in (0, 1) or isinstance(level, float) for level in lock):
        raise LogicLoopError(f"trace {trace.get('name', '?')}: lock is not a list of 0 and 1")
    rise = held_lock_cycle(lock, hold)
    if rise is None:
        raise LogicLoopError(f"trace {trace.get('name', '?')}: lock never held {hold} cycles "
                             f"within {len(lock)}")
    return rise * REFERENCE_PS * 1e-6


def worst(figures):
    """(name, value) of the largest of a dict of figures."""
    if not figures:
        raise LogicLoopError("no figures to take the worst of")
    for name, value in figures.items():
        if not _number(value):
            raise LogicLoopError(f"figure {name} is {value!r}")
    name = max(figures, key=figures.get)
    return name, figures[name]


PHASES = (("reset", RESET), ("band_search", BAND_SEARCH), ("fine_preset", FINE_PRESET),
          ("acquire", ACQUIRE), ("track", TRACK))


def phase_cycles(trace):
    """Cycles spent in each state up to the rise of the lock that holds.

    A loop that falls back from TRACK adds its second stay in ACQUIRE and
    TRACK to the first, so the phases always sum to the lock cycle.
    """
    rise = held_lock_cycle(_series(trace, "lock"))
    if rise is None:
        raise LogicLoopError(f"no lock holds in {trace.get('name', 'the trace')}")
    states = _series(trace, "state")[:rise]
    known = {state for _, state in PHASES}
    stray = sorted(set(states) - known)
    if stray:
        raise LogicLoopError(f"state {stray[0]} before the lock that holds")
    return {name: states.count(state) for name, state in PHASES}


def least(figures):
    """(name, value) of the smallest of a dict of figures."""
    name, value = worst({name: -value if _number(value) else value for name, value in figures.items()})
    return name, -value


def judged_stretch(trace, key, judged=TRACK_JUDGED, cycles=TRACK_CYCLES):
    """The last judged values of a trace that ran at least cycles."""
    values = _series(trace, key)
    if len(values) < cycles:
        raise LogicLoopError(f"trace {trace.get('name', '?')} ran {len(values)} cycles, "
                             f"{cycles} are needed")
    stretch = values[-judged:]
    if not all(_number(value) for value in stretch):
        raise LogicLoopError(f"trace {trace.get('name', '?')}: {key} holds a value that is not a number "
                             f"in its last {judged} cycles")
    return stretch


def track_rms_ps(trace, judged=TRACK_JUDGED, cycles=TRACK_CYCLES):
    """rms phase error about its mean over the judged stretch, in ps."""
    errors = judged_stretch(trace, "error_ps", judged, cycles)
    mean = sum(errors) / len(errors)
    return math.sqrt(sum((error - mean) ** 2 for error in errors) / len(errors))


def above_gear_pct(trace, last_shift=LAST_SHIFT, judged=TRACK_JUDGED, cycles=TRACK_CYCLES):
    """Share of the judged stretch whose STATUS shift is below last_shift, in %."""
    words = judged_stretch(trace, "status", judged, cycles)
    if not all(isinstance(word, int) and 0 <= word <= 0xFFFF for word in words):
        raise LogicLoopError(f"trace {trace.get('name', '?')}: a STATUS word is not 16 bits")
    above = sum(1 for word in words if (word >> 12) < last_shift)
    return 100.0 * above / len(words)


def highest_gear_shift(trace, judged=TRACK_JUDGED, cycles=TRACK_CYCLES):
    """Smallest STATUS shift over the judged stretch, so the fastest gear reached (Ki = 2^-shift)."""
    words = judged_stretch(trace, "status", judged, cycles)
    if not all(isinstance(word, int) and 0 <= word <= 0xFFFF for word in words):
        raise LogicLoopError(f"trace {trace.get('name', '?')}: a STATUS word is not 16 bits")
    return min(word >> 12 for word in words)


def lock_time_us(parameters, ratio, folder, seed=1, period_jitter_s=0.0):
    """Reset to the lock that holds, band search included, in microseconds."""
    case = Case(name=f"lock_time_{ratio}", parameters=parameters, ratio=ratio, seed=seed,
                period_jitter_s=period_jitter_s, cycles=LOCK_LIMIT_CYCLES, stop_after_hold=HOLD_CYCLES)
    return held_lock_us(run_cases([case], folder)[0])


# ---------------------------------------------------------------- inside Icarus
class Harness:
    """Drives ref, fb, early and the host port of neetick_ctrl around a plant."""

    def __init__(self, dut):
        self.dut = dut
        self.reference = dut._id("ref", extended=False)
        self.outputs = [(name, getattr(dut, name)._handle) for name in OUTPUTS]
        self.now_ps = 0
        self.events = []
        self.sequence = 0

    # Events are (time in ps, order, signal, level), run in time order
    def schedule(self, time_ps, signal, level):
        self.sequence += 1
        heapq.heappush(self.events, (max(int(round(time_ps)), self.now_ps), self.sequence, signal, level))

    async def advance_to(self, time_ps):
        while self.events and self.events[0][0] <= time_ps:
            moment, _, signal, level = heapq.heappop(self.events)
            if moment > self.now_ps:
                await Timer(moment - self.now_ps, unit="ps")
                self.now_ps = moment
            signal.value = level
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    def read(self):
        """Output values, or None for an output that holds X or Z.

        The bit strings are read through the simulator handle, because
        building a LogicArray for every output took most of the run time.
        """
        values = {}
        for name, handle in self.outputs:
            bits = handle.get_signal_val_binstr()
            values[name] = int(bits, 2) if bits.strip("01") == "" else None
        return values

    async def cycle(self, host=None):
        """One reference cycle: rising edge, sample, falling edge. Returns the sample.

        host is (address, data) for a write or (address, None) for a read,
        whose value shows in the next cycle's sample.
        """
        start = self.now_ps
        self.schedule(start, self.reference, 1)
        await self.advance_to(start + SAMPLE_PS)
        sample = self.read()
        if host is not None and host[1] is None:
            self.dut.we.value = 0
            self.dut.addr.value = host[0]
        elif host is not None:
            address, data = host
            self.dut.addr.value = address
            self.dut.wdata.value = data
            self.dut.we.value = 1
        else:
            self.dut.we.value = 0
            self.dut.addr.value = STATUS
        self.schedule(start + REFERENCE_PS // 2, self.reference, 0)
        return sample

    async def run(self, case):
        dut = self.dut
        plant_class = load_plant(case.plant)
        parameters = RememberedPeriods(case.parameters)
        plant = plant_class(parameters, ratio=case.ratio, seed=case.seed, jitter_s=case.jitter_s,
                            period_jitter_s=case.period_jitter_s)
        plant.period_scale = case.period_scale
        ratio = case.ratio
        plant_ratio = case.ratio
        trace = {"name": case.name, "state": [], "lock": [], "lol": [], "band": [], "code": [],
                 "status": [], "error_ps": [], "unknown": 0, "problem": ""}

        # Reset
        dut.early.value = 0
        dut.fb.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.rst_n.value = 0
        if case.unknown_inputs_in_reset:
            dut.early.value = Logic("X")
            dut.fb.value = Logic("X")
        for _ in range(4):
            sample = await self.cycle()
            trace["unknown"] += sum(value is None for value in sample.values())
        dut.early.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 1

        # Host writes during RESET
        def control(extra=0):
            return (CTRL, ENABLE_BIT | (RATIO_SELECT[ratio] << 1) | extra)

        def startup_writes():
            writes = [None, None, None, control(), *case.writes]
            if case.preset is not None:
                band, integer, fraction, track = case.preset
                writes += [(PRESET, 0x8000 | (track << 14) | (integer << 8) | band),
                           (PRESET_FRACTION, fraction)]
            return deque(writes)

        host_queue = startup_writes()

        events = {}
        for when, kind, value in case.events:
            events.setdefault(when, []).append((kind, value))

        trace |= {"reads": [], "requests": [], "done_cycles": [], "fb_rises": []}
        early = None
        previous_host = None
        entry_pending = case.entry_error_s != 0.0
        running_before = False
        last_event = max((when for when, _, _ in case.events), default=0)
        held = 0
        lock_streak = 0
        reset_left = 0
        requests_left = case.monitor_requests if case.monitor_after_hold else 0
        awaiting_done = False
        for index in range(case.cycles):
            host = None
            for kind, value in events.get(index, []):
                last_event = max(last_event, index)
                if kind == "scale":
                    plant.period_scale = value
                elif kind == "ratio":
                    ratio = value
                    host = control()
                elif kind == "restart":
                    host = control(RESTART_BIT)
                elif kind == "monitor":
                    host = control(MONITOR_BIT)
                elif kind == "reset":
                    dut.rst_n.value = 0
                    reset_left = value
                    host_queue.clear()
                else:
                    trace["problem"] = f"unknown event {kind}"
                    return trace
                if kind in ("ratio", "restart", "reset") and trace["requests"]:
                    requests_left = 0
                    awaiting_done = False
                if kind == "monitor":
                    trace["requests"].append(index)
                    awaiting_done = True
            if requests_left and not awaiting_done and host is None and lock_streak >= case.monitor_after_hold:
                host = control(MONITOR_BIT)
                trace["requests"].append(index)
                last_event = index
                requests_left -= 1
                awaiting_done = True
                if not requests_left:
                    for offset, kind, value in case.monitor_events:
                        events.setdefault(index + offset, []).append((kind, value))
            if reset_left:
                reset_left -= 1
                if not reset_left:
                    dut.rst_n.value = 1
                    host_queue = startup_writes()
            elif host is None and host_queue:
                host = host_queue.popleft()

            edge_ps = self.now_ps
            if early is not None:
                dut.early.value = int(early)
            sample = await self.cycle(host)
            if any(value is None for value in sample.values()):
                trace["unknown"] += sum(value is None for value in sample.values())
                trace["problem"] = f"unknown output at cycle {index}"
                return trace

            fine = sample["fine"]
            code = bin(fine).count("1")
            if fine != (1 << code) - 1:
                trace["problem"] = f"fine lines {fine:#010x} are not a thermometer code at cycle {index}"
                return trace

            # A new plant takes up the divider ratio while the divider is held reset
            running = bool(sample["run"]) and bool(sample["div_rst_n"])
            selected = DIVIDER_RATIO[sample["div_sel"]]
            if not running and selected != plant_ratio:
                scale = plant.period_scale
                plant_ratio = selected
                plant = plant_class(parameters, ratio=plant_ratio, seed=case.seed + index,
                                    jitter_s=case.jitter_s, period_jitter_s=case.period_jitter_s)
                plant.period_scale = scale

            # Entry phase: the DCO runs slow for the first cycle only, which
            # delays the first fb edge by delay_s whatever the period. An
            # early entry is made as the same phase one reference period
            # later, because the first edge can't come before the divider has
            # counted a whole divided period.
            scale = plant.period_scale
            if entry_pending and running and not running_before:
                cycle_s = 1.0 / case.parameters.reference_hz
                delay_s = case.entry_error_s if case.entry_error_s > 0 else cycle_s + case.entry_error_s
                plant.period_scale = scale * cycle_s / (cycle_s - delay_s)
            step = plant.step(sample["band"], code, bool(sample["run"]), bool(sample["pfd_en"]),
                              bool(sample["div_rst_n"]))
            if entry_pending and running and not running_before:
                plant.period_scale = scale
                entry_pending = False
            running_before = running

            for fb_time in step.fb_times_s:
                rise_ps = edge_ps + fb_time * 1e12
                self.schedule(rise_ps, dut.fb, 1)
                self.schedule(rise_ps + REFERENCE_PS / 2, dut.fb, 0)
                if case.record_fb:
                    trace["fb_rises"].append([index, rise_ps])
            early = step.early

            # rdata shows STATUS except just after a write or a read
            if previous_host is None or not trace["status"]:
                status = sample["rdata"]
            else:
                status = trace["status"][-1]
                if previous_host[1] is None:
                    trace["reads"].append([index - 1, previous_host[0], sample["rdata"]])
            previous_host = host
            trace["state"].append((status >> 8) & 7)
            trace["status"].append(status)
            trace["lock"].append(sample["lock"])
            trace["lol"].append(sample["lol"])
            trace["band"].append(sample["band"])
            trace["code"].append(code)
            trace["error_ps"].append(None if step.error_s is None else step.error_s * 1e12)
            await self.advance_to(edge_ps + REFERENCE_PS)

            # Results are read once the counts are done
            # The done bit of an earlier count clears two edges after the request
            if awaiting_done and index > trace["requests"][-1] + 3 and status & MONITOR_DONE_BIT:
                trace["done_cycles"].append(index)
                host_queue.extend([(MON_COUNT, None), (MON_GAIN, None)])
                last_event = index + 2
                awaiting_done = False

            lock_streak = lock_streak + 1 if sample["lock"] else 0
            held = held + 1 if sample["lock"] and index > last_event else 0
            if case.stop_after_hold and held >= case.stop_after_hold and not (requests_left or awaiting_done):
                break
        return trace


@cocotb.test()
async def closed_loop(dut):
    """Runs every case named in NEETICK_LOGIC_CASES and writes the traces."""
    with open(os.environ["NEETICK_LOGIC_CASES"], "rb") as handle:
        cases = pickle.load(handle)
    harness = Harness(dut)
    traces = []
    for case in cases:
        try:
            traces.append(await harness.run(case))
        except Exception as problem:  # the trace carries it out of the simulator
            traces.append({"name": case.name, "problem": f"{type(problem).__name__}: {problem}"})
    with open(os.environ["NEETICK_LOGIC_TRACES"], "w") as handle:
        json.dump(traces, handle)
