# ------------------------------------------------------------------------------
# regulator.py  Regulator loop, rejection, noise and offset runs
# ------------------------------------------------------------------------------
import math
import random
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from neetick import dco, ngspice, supply, waves

STEP_V             = 0.010         # ring runs at vdco and vdd less and plus this
MISMATCH_SIGMA_V   = 0.010         # delvtrand of every regulator device
RING_START_S       = 50e-12        # run's rise in the ring runs
RING_LEAD_S        = 10e-12
RING_SETTLE        = 1             # estimated cycles after run rises before the ring is measured
RING_MEASURE       = 2
RING_STEPS         = 40            # time steps an estimated cycle
RING_SHUNT_OHMS    = 1e8
POINTS_A_DECADE    = 100
OFFSET_GROUP       = 8             # seeded regulators in one .op, which converges fastest at about this size
CELL               = "regulator"
STOPPED_SHUNTS     = (1e9, 1e8)    # ohms at every node, tried in turn for the stopped ring's .op
DCO_SHUNT_OHMS     = 1e9
FILTER_TOLERANCE_V = 1e-3          # filtered vref against its source in an .op; a bogus .op is off by tenths


class RegulatorError(Exception):
    """A regulator setting, run or waveform that gives no figure."""


# ---------------------------------------------------------------- loads
@dataclass(frozen=True)
class Load:
    """The running ring seen from vdco: current_a drawn at vdco_v, and its slope against vdco.

    In .op, .ac and .noise it is a noiseless current source and
    transconductance, so it draws current_a + slope_s * (vdco - vdco_v).
    """
    current_a: float
    slope_s: float
    vdco_v: float = supply.VREF_V

    def __post_init__(self):
        for name in ("current_a", "slope_s", "vdco_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(value):
                raise RegulatorError(f"load {name} of {value!r} is not a finite number")
        if not 0 < self.current_a < 0.1:
            raise RegulatorError(f"load current of {self.current_a!r} A is not one a ring draws")
        if not 0 <= self.slope_s < 10:
            raise RegulatorError(f"load slope of {self.slope_s!r} S is not one a ring has")
        if not 0.3 < self.vdco_v < 0.8:
            raise RegulatorError(f"load taken at {self.vdco_v!r} V is off the regulated supply")


@dataclass(frozen=True)
class StoppedRing:
    """The ring itself on transistors with run low, at one band and code, whose .op is a real DC point."""
    band: int
    code: int

    def __post_init__(self):
        try:
            dco.levels(self.band, self.code)
        except dco.DcoError as error:
            raise RegulatorError(str(error)) from None


def _load_lines(load, vdd_v, vref_v, shunt=None):
    if isinstance(load, Load):
        offset = load.current_a - load.slope_s * load.vdco_v
        return [f"vrun run 0 {vdd_v:.6g}",
                f"gload vdco 0 vdco 0 {load.slope_s:.9g}",
                f"iload vdco 0 dc {offset:.9g}"]
    if isinstance(load, StoppedRing):
        lines = ["vrun run 0 0", f'.include "{ngspice.ROOT / "circuits" / "dco.sp"}"']
        rest = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
        for name, level in {**dco.levels(load.band, load.code), **rest}.items():
            lines += [f"v{name} {name}s 0 {level * vdd_v:.6g}", f"r{name} {name}s {name} {dco.SOURCE_OHMS}"]
        # The ring's .op converges only with a shunt at every node, as in the
        # dco decks, so the vref source is raised by stopped_setup.
        lines += ["xdco " + " ".join(dco.PORTS[:-1]) + " 0 dco", *dco.PH0_LOAD,
                  ".nodeset v(ph0)={vdd} v(xdco.ph1)=0 v(xdco.ph2)={vdd}",
                  f".options rshunt={STOPPED_SHUNTS[0] if shunt is None else shunt:g}"]
        return lines
    raise RegulatorError(f"{load!r} is neither a Load nor a StoppedRing")


def _tag(load):
    if isinstance(load, StoppedRing):
        return f"stopped_b{load.band}_c{load.code}"
    return f"load_{load.current_a * 1e6:.1f}ua_{load.slope_s * 1e3:.3f}ms"


# ---------------------------------------------------------------- netlist text
def _cell_text(netlist_text, cell=CELL):
    flat = re.sub(r"\n\+", " ", netlist_text)
    found = re.findall(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", flat, re.S | re.M | re.I)
    if len(found) != 1:
        raise RegulatorError(f"the netlist holds {len(found)} subcircuits {cell}, not one")
    return found[0]


def probe_cell(netlist_text):
    """The regulator as 'regulator_probe vref vdco run vdd vss gate gp' with the pass gate cut from the amplifier.

    gate is the error amplifier's output and gp the gate of every device
    that it drives, so a probe between them breaks the loop there.
    """
    text = _cell_text(netlist_text)
    lines = text.split("\n")
    header = lines[0].split()
    if [word.lower() for word in header[2:]] != ["vref", "vdco", "run", "vdd", "vss"]:
        raise RegulatorError(f"the regulator's ports are {header[2:]}, not vref vdco run vdd vss")
    body, cut = [], 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) > 4 and words[2].lower() == "gate":
            words[2] = "gp"
            line = " ".join(words)
            cut += 1
        body.append(line)
    if cut == 0:
        raise RegulatorError("no device of the regulator has its gate on the amplifier's output")
    return "\n".join([".subckt regulator_probe vref vdco run vdd vss gate gp", *body, ".ends regulator_probe"])


def mismatch_cells(netlist_text, seeds, sigma=MISMATCH_SIGMA_V):
    """{seed: subcircuit text regulator_s<seed>} in which every device has its own normal delvtrand draw."""
    text = _cell_text(netlist_text)
    found = {}
    for seed in seeds:
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
            raise RegulatorError(f"seed {seed!r} is not a whole number")
        generator = random.Random(int(seed))
        lines = text.split("\n")
        name = f"{CELL}_s{seed}"
        copy = [re.sub(rf"^\.subckt\s+{CELL}\b", f".subckt {name}", lines[0], flags=re.I)]
        devices = 0
        for line in lines[1:-1]:
            if line[:1] in "Nn":
                line = f"{line.split('$')[0].rstrip()} delvtrand={generator.gauss(0.0, sigma):.6f}"
                devices += 1
            copy.append(line)
        if devices == 0:
            raise RegulatorError("the regulator holds no device to draw a threshold for")
        found[int(seed)] = "\n".join(copy + [f".ends {name}"])
    if len(found) != len(list(seeds)):
        raise RegulatorError("a seed is repeated")
    return found


# ---------------------------------------------------------------- decks
def _number(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or not low < value < high:
        raise RegulatorError(f"{what} of {value!r} is not between {low} and {high}")
    return float(value)


def _sweep(frequencies_hz):
    found = np.asarray(frequencies_hz, dtype=float)
    if found.ndim != 1 or found.size == 0 or not np.all(np.isfinite(found)) or np.any(found <= 0):
        raise RegulatorError("the frequencies must be a list of positive numbers")
    return found


def _deck(where, load, vref_v, vdd_v, analysis, title, probe=False, supply_ac=0, vref_ac=0, source_v=None,
          shunt=None):
    vref_v = _number(vref_v, "vref", 0.3, 0.7)
    vdd_v = _number(vdd_v, "vdd", 0.4, 1.0)
    level = vref_v if source_v is None else source_v
    regulator = supply.regulator_lines(run="run", vdco="vdco", vdd="vdd", vref_v=level)
    if vref_ac:
        regulator[0] += " ac 1"
    lines = [f"* {title}", *ngspice.preamble(where)]
    if probe:
        lines.append(probe_cell(Path(where["netlist"]).read_text()))
        instance = [line.endswith(" regulator") for line in regulator]
        if instance.count(True) != 1:
            raise RegulatorError("the regulator's lines hold no single instance to probe")
        regulator[instance.index(True)] = "xreg xreg_vref vdco run vdd 0 amp pass regulator_probe"
        regulator += ["vprobe pass amp dc 0 ac 1", "iprobe 0 pass dc 0 ac 0"]
    # A stopped ring whose .op does not converge goes to ngspice's short
    # transient, which would spend a minute and a half on it, so that is cut
    # to 2 ns and its answer refused by _run.
    quick = ["optran 1 1 1 1n 2n 0"] if isinstance(load, StoppedRing) else []
    lines += ["", f"vsupply vdd 0 dc {vdd_v:.6g} ac {supply_ac}", *regulator,
              *_load_lines(load, vdd_v, vref_v, shunt), "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              *quick, *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep_lines(frequencies):
    # ngspice ends a decade sweep at its last point below the stop frequency
    margin = 10 ** (2 / POINTS_A_DECADE)
    start, stop = frequencies.min() / margin, frequencies.max() * margin
    return f"dec {POINTS_A_DECADE} {start:.6e} {stop:.6e}"


def read_sweep(path, names, complex_values=True):
    """(frequency, {name: values}) of a wrdata file of an .ac or .noise run.

    An .ac run writes every vector as a real and an imaginary column.
    """
    path = Path(path)
    if not path.is_file():
        raise RegulatorError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise RegulatorError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    parts = (0, 1) if complex_values else (0,)
    wanted = ["frequency"] + [name.lower() for name in names for _ in parts]
    if header != wanted:
        raise RegulatorError(f"{path}: columns {header}, not {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RegulatorError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(values) != len(wanted):
            raise RegulatorError(f"{path}:{number}: {len(values)} values where {len(wanted)} are needed")
        rows.append(values)
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RegulatorError(f"{path}: fewer than two rows, a value that is not finite or a frequency out of order")
    if complex_values:
        found = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    else:
        found = {name: data[:, 1 + index] for index, name in enumerate(names)}
    return data[:, 0], found


def interpolate(frequency, values, wanted):
    """Complex values at wanted, linear in log frequency for log magnitude and unwrapped phase."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    wanted = _sweep(wanted)
    if wanted.min() < frequency[0] * (1 - 1e-9) or wanted.max() > frequency[-1] * (1 + 1e-9):
        raise RegulatorError("a frequency lies outside the sweep")
    if np.any(values == 0):
        raise RegulatorError("a swept value is exactly zero")
    axis = np.log(frequency)
    magnitude = np.interp(np.log(wanted), axis, np.log(np.abs(values)))
    phase = np.interp(np.log(wanted), axis, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def _run(deck, folder, name, end_time=None, minutes=10):
    try:
        log = ngspice.run(deck, folder, name, end_time=end_time, minutes=minutes)
    except ngspice.SimulationError as error:
        raise RegulatorError(str(error)) from None
    # ngspice's last resort for an .op is a short transient, which leaves the
    # vref filter far from its DC value
    if re.search(r"^Note: Transient op started", log, re.M):
        raise RegulatorError(f"{Path(folder) / name}.sp: the operating point did not converge")
    return log


def _values(log, names, path):
    found = ngspice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise RegulatorError(f"{path}: no {', '.join(missing)} in the log")
    return [found[name] for name in names]


# ---------------------------------------------------------------- .op and .ac
OPERATING_POINT = ["op", "let vdco_op = v(vdco)", "let supply_op = i(vsupply)", "let filter_op = v(xreg.vrf)",
                   "print vdco_op", "print supply_op", "print filter_op"]


def stopped_setup(where, folder, load, vref_v, vdd_v, shunts=None):
    """(vref source level, shunt) that give the stopped ring's .op with vref_v on the regulator's filtered vref.

    A Load needs neither, and gets (vref_v, None). The stopped ring's .op
    needs a shunt at every node, and the first of shunts (STOPPED_SHUNTS
    by default) with which it converges is taken. The shunt takes 1.2 mV
    (1 GOhm) or more off the filter's output, so an .op at vref_v measures
    the divider and the source is raised to make up for it.
    """
    if not isinstance(load, StoppedRing):
        return vref_v, None
    failures = []
    for shunt in STOPPED_SHUNTS if shunts is None else shunts:
        name = f"level_{_tag(load)}_{vref_v * 1e3:.2f}mv_{vdd_v * 1e3:.1f}mv_{shunt:g}"
        deck = _deck(where, load, vref_v, vdd_v, OPERATING_POINT, "regulator filter level", shunt=shunt)
        try:
            log = _run(deck, folder, name)
        except RegulatorError as error:
            failures.append(str(error))
            continue
        filtered = _number(_values(log, ["filter_op"], name)[0], f"{name}: filtered vref", 0.8 * vref_v, 1.01 * vref_v)
        return vref_v * vref_v / filtered, shunt
    raise RegulatorError(f"the stopped ring's .op converges with no shunt: {'; '.join(failures)}")


def source_level(where, folder, load, vref_v, vdd_v, shunt=DCO_SHUNT_OHMS):
    """Level of the vref source that puts vref_v on the filtered vref with load and shunt ohms at every node.

    The default is the dco decks' shunt, for runs of the ring on the
    regulator through neetick.dco.deck.
    """
    return stopped_setup(where, folder, load, vref_v, vdd_v, [shunt])[0]


def loaded_vdco(where, folder, load, vref_v, vdd_v):
    """vdco in V from .op with load on the regulator."""
    name = f"op_{_tag(load)}_{vref_v * 1e3:.2f}mv_{vdd_v * 1e3:.1f}mv"
    level, shunt = stopped_setup(where, folder, load, vref_v, vdd_v)
    deck = _deck(where, load, vref_v, vdd_v, OPERATING_POINT, "regulator operating point", source_v=level,
                 shunt=shunt)
    vdco, filtered = _values(_run(deck, folder, name), ["vdco_op", "filter_op"], name)
    if abs(filtered - vref_v) > FILTER_TOLERANCE_V:
        raise RegulatorError(f"{name}: the filtered vref is {filtered:.6f} V, not {vref_v:.6f} V")
    return _number(vdco, f"{name}: vdco", 0.0, vdd_v)


def regulator_current(where, folder, load, vref_v, vdd_v):
    """(vdco in V, the regulator's own current from vdd in A) from .op with a Load, which is taken off."""
    if not isinstance(load, Load):
        raise RegulatorError("the regulator's own current needs a Load, whose current is known")
    name = f"current_{_tag(load)}_{vdd_v * 1e3:.1f}mv"
    deck = _deck(where, load, vref_v, vdd_v, OPERATING_POINT, "regulator current")
    vdco, drawn = _values(_run(deck, folder, name), ["vdco_op", "supply_op"], name)
    ring = load.current_a + load.slope_s * (vdco - load.vdco_v)
    return vdco, -drawn - ring


def supply_transfer(where, folder, load, vref_v, vdd_v, frequencies_hz):
    """Complex vdd-to-vdco transfer of the closed loop at each frequency, from .ac with load on vdco.

    One log sweep at POINTS_A_DECADE covers the frequencies, and each is
    interpolated from its two neighbours.
    """
    frequencies = _sweep(frequencies_hz)
    name = f"transfer_{_tag(load)}_{vref_v * 1e3:.2f}mv_{vdd_v * 1e3:.1f}mv"
    analysis = [f"ac {_sweep_lines(frequencies)}", f"wrdata {name}.dat v(vdco)"]
    level, shunt = stopped_setup(where, folder, load, vref_v, vdd_v)
    deck = _deck(where, load, vref_v, vdd_v, analysis, "regulator supply transfer", supply_ac=1, source_v=level,
                 shunt=shunt)
    _run(deck, folder, name)
    swept, found = read_sweep(Path(folder) / f"{name}.dat", ["v(vdco)"])
    return interpolate(swept, found["v(vdco)"], frequencies)


def output_noise(where, folder, load, frequencies_hz, vdd_v=None):
    """vdco noise density in V/sqrt(Hz) at each frequency from .noise, vref through VREF_SOURCE_OHMS.

    The sparse solver is set, because KLU gives wrong noise. vdd_v is the
    corner's by default.
    """
    frequencies = _sweep(frequencies_hz)
    vdd_v = where["vdd"] if vdd_v is None else vdd_v
    name = f"noise_{_tag(load)}_{vdd_v * 1e3:.1f}mv"
    analysis = ["option sparse", f"noise v(vdco) vxreg_ref {_sweep_lines(frequencies)}",
                "setplot noise1", f"wrdata {name}.dat onoise_spectrum"]
    deck = _deck(where, load, supply.VREF_V, vdd_v, analysis, "regulator output noise", vref_ac=1)
    _run(deck, folder, name)
    swept, found = read_sweep(Path(folder) / f"{name}.dat", ["onoise_spectrum"], complex_values=False)
    density = found["onoise_spectrum"]
    if np.any(density <= 0):
        raise RegulatorError(f"{name}: a noise density is not positive")
    return np.abs(interpolate(swept, density, frequencies))


# ---------------------------------------------------------------- loop gain
def tian_gain(amp_v, pass_v, probe_i):
    """Loop gain T from Tian's two runs at a break between the amplifier output (amp) and the pass gate (pass).

    The probe is a voltage source from amp to pass, v(pass) = v(amp) + Vs,
    and a current source into pass. amp_v and pass_v are the node voltages
    of the run with Vs = 1; probe_i is the current through the voltage
    source from pass to amp (ngspice's i(vprobe)) in the run with a unit
    current injected. T is positive at low frequency for negative feedback.
    """
    amp_v, pass_v, probe_i = (np.asarray(value, dtype=complex) for value in (amp_v, pass_v, probe_i))
    if not (amp_v.shape == pass_v.shape == probe_i.shape) or amp_v.ndim != 1 or amp_v.size < 2:
        raise RegulatorError("the probe runs need equal lists of two or more values")
    if not all(np.all(np.isfinite(value)) for value in (amp_v, pass_v, probe_i)):
        raise RegulatorError("a probe value is not finite")
    if np.any(pass_v == 0) or np.any(probe_i == 1):
        raise RegulatorError("a probe run reads a node that does not move")
    voltage = -amp_v / pass_v
    current = probe_i / (1 - probe_i)
    return (voltage * current - 1) / (voltage + current + 2)


def margins(frequency, gain):
    """[(unity-gain frequency, phase margin in degrees)] at every fall of |T| through 1, lowest first.

    The phase is unwrapped from the lowest frequency, where T must be
    within 90 degrees of the positive real axis (negative feedback).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise RegulatorError("frequency and loop gain need the same length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise RegulatorError("the loop gain has a value that is not finite or a frequency out of order")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise RegulatorError(f"the loop gain starts at {phase[0]:.1f} degrees: the feedback is not negative")
    if magnitude[0] <= 1:
        raise RegulatorError("the loop gain is below 1 at the lowest frequency")
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        axis = np.log(frequency[index:index + 2])
        crossing = float(np.exp(axis[0] + share * (axis[1] - axis[0])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((crossing, float(180 + angle)))
    if not found:
        raise RegulatorError("the loop gain never falls through 1 within the sweep")
    return found


def loop_gain(where, folder, load, vref_v, vdd_v, start_hz=1e3, stop_hz=1e11):
    """(frequency, T) with the loop broken at the pass gate by Tian's double injection, from two .ac runs."""
    if not (0 < start_hz < stop_hz):
        raise RegulatorError(f"sweep from {start_hz!r} to {stop_hz!r} Hz")
    name = f"loop_{_tag(load)}_{vref_v * 1e3:.2f}mv_{vdd_v * 1e3:.1f}mv"
    sweep = f"ac dec {POINTS_A_DECADE} {start_hz:.6e} {stop_hz:.6e}"
    analysis = [sweep, f"wrdata {name}_v.dat v(amp) v(pass) i(vprobe)",
                "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
                sweep, f"wrdata {name}_i.dat v(amp) v(pass) i(vprobe)"]
    level, shunt = stopped_setup(where, folder, load, vref_v, vdd_v)
    deck = _deck(where, load, vref_v, vdd_v, analysis, "regulator loop gain", probe=True, source_v=level,
                 shunt=shunt)
    _run(deck, folder, name)
    names = ["v(amp)", "v(pass)", "i(vprobe)"]
    frequency, voltage_run = read_sweep(Path(folder) / f"{name}_v.dat", names)
    again, current_run = read_sweep(Path(folder) / f"{name}_i.dat", names)
    if again.shape != frequency.shape or np.any(np.abs(again / frequency - 1) > 1e-9):
        raise RegulatorError(f"{name}: the two probe runs have different frequencies")
    return frequency, tian_gain(voltage_run["v(amp)"], voltage_run["v(pass)"], current_run["i(vprobe)"])


def least_margin(crossings):
    """The (unity-gain frequency, phase margin) pair with the least margin."""
    crossings = list(crossings)
    if not crossings:
        raise RegulatorError("no unity-gain crossing")
    return min(crossings, key=lambda pair: pair[1])


def phase_margin(where, folder, load, vref_v, vdd_v):
    """(unity-gain frequency in Hz, phase margin in degrees) at the crossing with the least margin."""
    frequency, gain = loop_gain(where, folder, load, vref_v, vdd_v)
    return least_margin(margins(frequency, gain))


# ---------------------------------------------------------------- offset
def offset_vdco(where, folder, load, seeds):
    """vdco in V of each seed, from .op runs of OFFSET_GROUP seeded regulators side by side, each with its own load."""
    if not isinstance(load, Load):
        raise RegulatorError("the offset runs need a Load, one for each regulator")
    seeds = list(seeds)
    if len(seeds) < 2:
        raise RegulatorError("the offset needs two seeds or more")
    cells = mismatch_cells(Path(where["netlist"]).read_text(), seeds)
    vdd_v = where["vdd"]
    offset = load.current_a - load.slope_s * load.vdco_v
    found = []
    for first in range(0, len(seeds), OFFSET_GROUP):
        group = seeds[first:first + OFFSET_GROUP]
        lines = [f"* regulator offset, seeds {group[0]} to {group[-1]}", *ngspice.preamble(where),
                 *[cells[seed] for seed in group], "",
                 f"vsupply vdd 0 {vdd_v:.6g}", f"vrun run 0 {vdd_v:.6g}",
                 f"vref_source vref_source 0 {supply.VREF_V:.6g}",
                 f"rref vref_source vref {supply.VREF_SOURCE_OHMS:g}"]
        for seed in group:
            lines += [f"xreg{seed} vref vdco{seed} run vdd 0 {CELL}_s{seed}",
                      f"gload{seed} vdco{seed} 0 vdco{seed} 0 {load.slope_s:.9g}",
                      f"iload{seed} vdco{seed} 0 dc {offset:.9g}"]
        lines += ["", ".control", "set num_threads=1", "option numdgt=12", "op",
                  *[f"let vdco_s{seed} = v(vdco{seed})" for seed in group],
                  *[f"print vdco_s{seed}" for seed in group], ".endc", ".end"]
        name = f"offset_{group[0]}_{group[-1]}"
        log = _run("\n".join(lines) + "\n", folder, name)
        found += _values(log, [f"vdco_s{seed}" for seed in group], name)
    found = np.array(found)
    if np.any(found <= 0) or np.any(found >= vdd_v):
        raise RegulatorError("a seeded regulator is out of regulation")
    return found


def offset_sigma_v(where, folder, load, seeds):
    """Standard deviation (n - 1) of vdco in V over the seeds, each device drawn with MISMATCH_SIGMA_V."""
    return float(np.std(offset_vdco(where, folder, load, seeds), ddof=1))


# ---------------------------------------------------------------- ring runs
def at_supply(where, folder, vdd_v, name):
    """where with its own header at vdd_v, written to folder as name_header.spice."""
    vdd_v = _number(vdd_v, "vdd", 0.4, 1.0)
    header = Path(folder) / f"{name}_header.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        header.write_text(dco.with_supply(Path(where["header"]).read_text(), vdd_v))
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None
    return dict(where, header=header, vdd=vdd_v)


def mean_current(time, current, edges):
    """Mean of current over the whole span from the first to the last edge, trapezoidal like the simulator."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise RegulatorError("time and current need the same length, two samples or more, in order")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise RegulatorError("the current needs two edges in order inside the waveform")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))))
    ends = np.interp([edges[0], edges[-1]], time, charge)
    return float((ends[1] - ends[0]) / (edges[-1] - edges[0]))


# The dco deck's line that writes the ring's phase and its supply; with
# vdco held the supply is the source, so the ring runs write its current.
RING_WRDATA = "wrdata ph0.dat v(ph0) v(vdco)\n"


def ring_deck(where, band, code, vdco_v, name, step_s):
    """(deck text, hold) of the ring alone with vdco held at vdco_v, writing ph0 and vdco's current to name.dat.

    A dco deck raises run at RUN_RISE_S for the regulator's sake. With vdco
    held the ring can start at once, so the deck is moved earlier until run
    rises at RING_START_S, which takes a third off a short run. The stopped
    ring's .op fails now and then with 1 GOhm at every node (band 0, code 0
    at 0.645 V with vdco at 0.582 V, slow corner), and converges with
    RING_SHUNT_OHMS, which takes under 0.2% of the ring's current.
    """
    vdco_v = _number(vdco_v, "held vdco", 0.3, 0.8)
    points = [(band, code)]
    try:
        text, holds, _ = dco.deck(where, points, settle_cycles=RING_SETTLE, measure_cycles=RING_MEASURE,
                                  steps_per_cycle=RING_STEPS, max_step=step_s, vdco_v=vdco_v,
                                  title=f"ring at {vdco_v:.4f} V", run_lead_s=RING_LEAD_S)
        shift = dco.RUN_RISE_S - RING_START_S
        holds = [tuple(value - shift for value in hold) for hold in holds]
        text, _ = dco.retimed(text, points, holds)
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None
    run = re.compile(r"^vrun runs 0 pwl\(.*\)$", re.M)
    options = re.compile(r"^(\.options method=\w+) rshunt=1e9$", re.M)
    if len(run.findall(text)) != 1 or len(options.findall(text)) != 1 or text.count(RING_WRDATA) != 1:
        raise RegulatorError("the ring deck has no single run source, options line or ph0 line")
    text = options.sub(rf"\1 rshunt={RING_SHUNT_OHMS:g}", text)
    text = run.sub(f"vrun runs 0 pwl(0 0 {RING_START_S:.4e} 0 {RING_START_S + dco.EDGE:.4e} {{vdd}})", text)
    text = text.replace(RING_WRDATA, f"wrdata {name}.dat v(ph0) i(vhold)\n")
    return text, holds[0]


def ring_step(where, band):
    """Time step of the ring runs at band: the estimated period at the corner's vdd plus STEP_V over RING_STEPS.

    It is at most the dco decks' MAX_STEP, because trap at 14.5 ps collapsed
    at band 31 (tt, 0.645 V). Both runs of a pair take it, so the trap's
    error in the period is the same in both and drops out of their
    difference.
    """
    process = where.get("process") or "ss"
    try:
        period = dco.estimated_period(process, band, where["vdd"] + STEP_V, where.get("temp"))
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None
    return min(period / RING_STEPS, dco.MAX_STEP)


def ring_run(where, folder, band, code, vdco_v, name, step_s=None):
    """(frequency in Hz, mean current drawn from vdco in A) of the ring with vdco held at vdco_v.

    The frequency pools every whole cycle from rise to rise and from fall
    to fall in the hold, and the current is the mean over the whole cycles
    of each edge, averaged.
    """
    text, (_, measure_from, end) = ring_deck(where, band, code, vdco_v, name,
                                             ring_step(where, band) if step_s is None else step_s)
    _run(text, folder, name, end_time=end)
    try:
        time, wave = waves.read_wrdata(Path(folder) / f"{name}.dat", ["v(ph0)", "i(vhold)"])
        hold = [(measure_from, measure_from, end)]
        frequency = dco.frequencies(time, wave["v(ph0)"], hold, vdco_v / 2, precise=True)[0]
        rises = dco.rising_edges(time, wave["v(ph0)"], vdco_v / 2)
        falls = dco.rising_edges(time, -wave["v(ph0)"], -vdco_v / 2)
    except (waves.WaveError, dco.DcoError) as error:
        raise RegulatorError(f"{name}: {error}") from None
    currents = []
    for edges in (rises, falls):
        inside = edges[(edges >= measure_from) & (edges <= end - dco.EDGE)]
        if inside.size >= 2:
            currents.append(-mean_current(time, wave["i(vhold)"], inside))
    if not currents:
        raise RegulatorError(f"{name}: no whole cycle in the hold")
    return frequency, float(np.mean(currents))


def _ring_name(where, band, code, vdco_v, what):
    return f"{what}_b{band}_c{code}_{vdco_v * 1e3:.2f}mv_{where['vdd'] * 1e3:.1f}mv"


def ring_load(where, folder, band, code, vdco_v):
    """(Load, the ring's frequency change against vdco in %/mV) from runs at vdco_v less and plus STEP_V."""
    found = []
    for sign in (-1, 1):
        held = vdco_v + sign * STEP_V
        found.append((held, *ring_run(where, folder, band, code, held, _ring_name(where, band, code, held, "ring"))))
    (low_v, low_hz, low_a), (high_v, high_hz, high_a) = found
    try:
        gain = dco.supply_sensitivity(low_hz, high_hz, low_v, high_v)
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None
    return Load(0.5 * (low_a + high_a), (high_a - low_a) / (high_v - low_v), vdco_v), gain


def direct_path_pct_per_mv(where, folder, band, code, vdco_v):
    """The ring's frequency change against vdd in %/mV with vdco held at vdco_v, from runs at vdd less and plus STEP_V.

    Each run has its own header, so the code, band and run lines move with
    vdd as the line drivers would.
    """
    found = []
    step = ring_step(where, band)
    for sign, side in ((-1, "low"), (1, "high")):
        vdd_v = round(where["vdd"] + sign * STEP_V, 6)
        moved = at_supply(where, folder, vdd_v, f"direct_{side}_{where['vdd'] * 1e3:.1f}mv")
        frequency, _ = ring_run(moved, folder, band, code, vdco_v, _ring_name(moved, band, code, vdco_v, "direct"),
                                step)
        found.append((vdd_v, frequency))
    (low_vdd, low_hz), (high_vdd, high_hz) = found
    try:
        return dco.supply_sensitivity(low_hz, high_hz, low_vdd, high_vdd)
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None


# ---------------------------------------------------------------- rejection
def regulated_sensitivity(transfer, gain_pct_per_mv, direct_pct_per_mv):
    """|H| * |gain| + |direct| at each frequency, in %/mV: the worst-case sum of the two paths from vdd."""
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.ndim != 1 or transfer.size == 0 or not np.all(np.isfinite(transfer)):
        raise RegulatorError("the transfer is not a list of finite values")
    for value, what in ((gain_pct_per_mv, "gain"), (direct_pct_per_mv, "direct path")):
        _number(value, what, -10, 10)
    return np.abs(transfer) * abs(gain_pct_per_mv) + abs(direct_pct_per_mv)


# ---------------------------------------------------------------- ring on the regulator
SETTLE_AFTER_S         = 20e-9     # run rising to the first band-search count
SETTLE_WINDOW          = 3         # estimated cycles judged after SETTLE_AFTER_S
REGULATED_MINUTES_A_US = 40        # allowed; a simulated microsecond takes about 15 CPU minutes at ss
FOLLOWED_LEVEL         = re.compile(r"^v(\w+) (\w+)s 0 (?:pwl\(0 \{1\*vdd\}\)|\{vdd\})$", re.M)


def _follow_vdd(text):
    """Deck text in which every code, band, proportional and run line that sits at vdd follows the vdd node.

    The line drivers are on vdd, so under ripple their high level moves with it.
    """
    text, count = FOLLOWED_LEVEL.subn(lambda match: f"e{match.group(1)} {match.group(2)}s 0 vdd 0 1", text)
    run = re.compile(r"^vrun runs 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", re.M)
    if len(run.findall(text)) != 1 or count == 0:
        raise RegulatorError("the deck has no single run source or no line at vdd")
    text = run.sub(r"vrun runlevel 0 pwl(0 0 \1 0 \2 1)\nbrun runs 0 v=v(runlevel)*v(vdd)", text)
    if re.search(r"^v\w+ \w+s 0 .*\{(1\*)?vdd\}", text, re.M):
        raise RegulatorError("a line at vdd is left on a fixed level")
    return text


def regulated_deck(where, band, code, vref_v, stop_s, name, vdd_line=None, steps_per_cycle=40, max_step=dco.MAX_STEP):
    """Deck of the ring on the regulator at one band and code from run rising to stop_s, writing ph0 and vdco.

    vdd_line, where given, replaces the vdd source, and then every line at
    vdd follows it.
    """
    points = [(band, code)]
    try:
        text, holds, _ = dco.deck(where, points, settle_cycles=0, measure_cycles=1, vref_v=vref_v,
                                  vdd_line=vdd_line, steps_per_cycle=steps_per_cycle, max_step=max_step,
                                  title=f"ring on the regulator, band {band}, code {code}")
        begin = holds[0][0]
        if not stop_s > begin:
            raise RegulatorError(f"the run stops at {stop_s!r} s, before its hold begins")
        text, _ = dco.retimed(text, points, [(begin, begin, stop_s)])
    except dco.DcoError as error:
        raise RegulatorError(str(error)) from None
    if vdd_line is not None:
        text = _follow_vdd(text)
    if text.count(RING_WRDATA) != 1:
        raise RegulatorError("the deck does not write ph0 in one wrdata line")
    return text.replace(RING_WRDATA, f"wrdata {name}.dat v(ph0) v(vdco)\n")


def regulated_run(where, folder, band, code, vref_v, stop_s, name, vdd_line=None, steps_per_cycle=40,
                  max_step=dco.MAX_STEP):
    """(time, ph0, vdco, rising edges of ph0 at half the mean vdco) of one run of regulated_deck.

    The run may take REGULATED_MINUTES_A_US for every microsecond it
    simulates, and 10 minutes at least.
    """
    minutes = max(10.0, REGULATED_MINUTES_A_US * stop_s * 1e6)
    _run(regulated_deck(where, band, code, vref_v, stop_s, name, vdd_line, steps_per_cycle, max_step), folder, name,
         end_time=stop_s, minutes=minutes)
    try:
        time, wave = waves.read_wrdata(Path(folder) / f"{name}.dat", ["v(ph0)", "v(vdco)"])
        late = time >= dco.RUN_RISE_S
        edges = dco.rising_edges(time, wave["v(ph0)"], 0.5 * float(np.mean(wave["v(vdco)"][late])))
    except (waves.WaveError, dco.DcoError) as error:
        raise RegulatorError(f"{name}: {error}") from None
    return time, wave["v(ph0)"], wave["v(vdco)"], edges


def settle_deviation(time, vdco, edges, begin, end, loaded=None):
    """(loaded value, largest deviation, cycles) of the ring-cycle means of vdco over the cycles in begin to end.

    loaded is the value the run should settle to, such as the .op with the
    ring's load; without it the mean of those cycle means stands in, which
    a slow tail over a short window can hide.
    """
    if not (math.isfinite(begin) and math.isfinite(end) and end > begin):
        raise RegulatorError(f"window {begin!r} to {end!r} s is empty")
    try:
        _, means = supply.cycle_means(time, vdco, edges)
    except supply.SupplyError as error:
        raise RegulatorError(str(error)) from None
    edges = np.asarray(edges, dtype=float)
    inside = (edges[:-1] >= begin) & (edges[1:] <= end)
    if np.count_nonzero(inside) < 2:
        raise RegulatorError(f"fewer than two whole ring cycles between {begin:.4g} and {end:.4g} s")
    if loaded is None:
        loaded = float(np.mean(means[inside]))
    else:
        loaded = _number(loaded, "loaded vdco", 0.0, 1.0)
    return loaded, float(np.max(np.abs(means[inside] - loaded))), int(np.count_nonzero(inside))


# ---------------------------------------------------------------- ripple
def ripple_line(vdd_v, ripple_v, frequency_hz, start_s):
    """vdd source at vdd_v with a sine of ripple_v peak at frequency_hz from start_s on."""
    _number(vdd_v, "vdd", 0.4, 1.0)
    _number(ripple_v, "ripple", 0.0, 0.1)
    _number(frequency_hz, "ripple frequency", 1e3, 1e9)
    _number(start_s, "ripple start", 0.0, 1.0)
    return f"vsupply vdd 0 dc {vdd_v:.6g} sin({vdd_v:.6g} {ripple_v:.6g} {frequency_hz:.6g} {start_s:.6e} 0 0)"


@dataclass(frozen=True)
class Demodulated:
    amplitude: float        # peak fractional frequency change
    phase_rad: float        # of the frequency change against the sine on vdd
    residual: float         # rms of what the fit leaves, fractional
    mean_period_s: float
    cycles: int


def demodulate(edges, frequency_hz, start_s, stop_s):
    """The ring's frequency modulation at frequency_hz over start_s to stop_s, from its cycle-by-cycle periods.

    Each period T_k between rising edges is placed at its middle, and the
    fractional frequency mean(T)/T_k - 1 is fitted with a constant, a
    straight line and a sine and cosine of a sine that starts at start_s.
    """
    edges = np.asarray(edges, dtype=float)
    frequency_hz = _number(frequency_hz, "ripple frequency", 0.0, 1e10)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise RegulatorError("the edges must be finite and rising")
    if not (math.isfinite(start_s) and math.isfinite(stop_s) and stop_s > start_s):
        raise RegulatorError(f"window {start_s!r} to {stop_s!r} s is empty")
    inside = (edges[:-1] >= start_s) & (edges[1:] <= stop_s)
    periods = np.diff(edges)[inside]
    middles = 0.5 * (edges[:-1] + edges[1:])[inside]
    if periods.size < 8:
        raise RegulatorError(f"{periods.size} ring cycles between {start_s:.4g} and {stop_s:.4g} s, not 8 or more")
    if (stop_s - start_s) * frequency_hz < 0.99 or periods.sum() * frequency_hz < 0.9:
        raise RegulatorError("the window holds less than one ripple period of ring cycles")
    mean = float(np.mean(periods))
    fraction = mean / periods - 1
    angle = 2 * np.pi * frequency_hz * (middles - start_s)
    basis = np.column_stack([np.ones_like(middles), (middles - start_s) / (stop_s - start_s),
                             np.sin(angle), np.cos(angle)])
    fit, *_ = np.linalg.lstsq(basis, fraction, rcond=None)
    residual = fraction - basis @ fit
    return Demodulated(amplitude=float(math.hypot(fit[2], fit[3])), phase_rad=float(math.atan2(fit[3], fit[2])),
                       residual=float(np.sqrt(np.mean(residual ** 2))), mean_period_s=mean, cycles=int(periods.size))


# ---------------------------------------------------------------- output capacitance
def decap_devices(netlist_text):
    """[(name, fins)] of the regulator's MOS capacitors on vdco: gate on vdco, the other three on vss."""
    found = []
    for line in _cell_text(netlist_text).split("\n")[1:-1]:
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0][:1] in "Nn" and words[2].lower() == "vdco" \
                and all(word.lower() == "vss" for word in (words[1], words[3], words[4])):
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise RegulatorError(f"{words[0]} gives no fin count")
            found.append((words[0], int(float(fins[0].split("=")[1]))))
    if not found:
        raise RegulatorError("the regulator has no MOS capacitor on vdco")
    return found


def decap_capacitance(where, folder, vdco_v, frequency_hz=10e6):
    """(capacitance in F, fins) of the regulator's MOS capacitors on vdco biased at vdco_v, from .ac at frequency_hz."""
    devices = decap_devices(Path(where["netlist"]).read_text())
    text = _cell_text(Path(where["netlist"]).read_text())
    lines = [line.split("$")[0].rstrip() for line in text.split("\n")[1:-1]]
    kept = [line for line in lines if line.split() and line.split()[0] in {name for name, _ in devices}]
    deck = ["* regulator output capacitance", *ngspice.preamble(where), "",
            f"vbias vdco 0 dc {_number(vdco_v, 'vdco', 0.3, 0.8):.6g} ac 1",
            *[line.replace(" vss", " 0") for line in kept],
            "", ".control", "set num_threads=1", "option numdgt=12", f"ac lin 1 {frequency_hz:.6e} {frequency_hz:.6e}",
            "let decap = -imag(i(vbias)) / (2 * pi * real(frequency))", "print decap", ".endc", ".end"]
    log = _run("\n".join(deck) + "\n", folder, "decap")
    capacitance = _values(log, ["decap"], "decap")[0]
    return _number(capacitance, "output capacitance", 0.0, 1e-6), sum(fins for _, fins in devices)


# ---------------------------------------------------------------- load grid
# The phase-margin bench cannot run the ring, so it takes a grid of loads
# that holds every ring load the regulator bench measures (codes 0 and 31
# at bands 0 and 31, at nominal vdco and at +3 sigma) with 25% to spare at
# both ends, in current and in slope.
LOAD_GRID = {
    "tt": ((0.85e-3, 1.15e-3, 1.52e-3), (4.2e-3, 5.6e-3, 7.2e-3)),
    "ss": ((0.66e-3, 0.90e-3, 1.19e-3), (3.0e-3, 4.0e-3, 5.2e-3)),
    "ff": ((1.12e-3, 1.55e-3, 2.01e-3), (5.7e-3, 7.5e-3, 9.8e-3)),
}


def grid_loads(process):
    """Every Load of the process letter's grid, taken at VREF_V."""
    if process not in LOAD_GRID:
        raise RegulatorError(f"no load grid for process {process!r}")
    currents, slopes = LOAD_GRID[process]
    return [Load(current, slope) for current in currents for slope in slopes]


def outside_grid(loads, process, vdco_v):
    """How many of loads draw a current at vdco_v, or have a slope, outside the process letter's grid."""
    if process not in LOAD_GRID:
        raise RegulatorError(f"no load grid for process {process!r}")
    currents, slopes = LOAD_GRID[process]
    count = 0
    for load in loads:
        if not isinstance(load, Load):
            raise RegulatorError(f"{load!r} is not a Load")
        current = load.current_a + load.slope_s * (vdco_v - load.vdco_v)
        if not (min(currents) <= current <= max(currents) and min(slopes) <= load.slope_s <= max(slopes)):
            count += 1
    return count
