# ------------------------------------------------------------------------------
# test_regulator.py  Tests of the regulator runs and their figures
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from neetick import ngspice, regulator, supply

CELL_TEXT = """* cells
.subckt regulator vref vdco run vdd vss
rf vref vrf {2e6*res_scale}
Nina0 x1 vdco tail vss nmos_lvt l=20n nfin=20
Ninb0 gate vrf tail vss nmos_lvt l=20n nfin=20
Nlda0 x1 x1 vdd vdd pmos_lvt l=20n nfin=95
Nldb0 gate x1 vdd vdd pmos_lvt l=20n nfin=95
Npass vdco gate vdd vdd pmos_lvt l=20n nfin=6000
Cgate gate vss {0.15f*wire_scale*cap_scale}
.ends regulator
.subckt other a b
Nx a gate b b nmos_lvt l=20n nfin=1
.ends other
"""


def corner(tmp_path, vdd=0.665):
    header = tmp_path / "header.spice"
    header.write_text(f"* ss\n.temp 125\n.param vdd={vdd}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL_TEXT)
    return {"name": "ss_0p665v_125c", "process": "ss", "vdd": vdd, "temp": 125.0, "header": header,
            "netlist": netlist, "folder": tmp_path}


# ---------------------------------------------------------------- loads
def drawn(lines, vdco):
    """Current the load lines draw from vdco at vdco volts."""
    slope = float(next(line for line in lines if line.startswith("gload")).split()[-1])
    fixed = float(next(line for line in lines if line.startswith("iload")).split()[-1])
    return slope * vdco + fixed


def test_a_load_draws_its_current_where_it_was_taken():
    load = regulator.Load(0.9e-3, 4e-3, 0.575)
    lines = regulator._load_lines(load, 0.665, 0.57)
    assert drawn(lines, 0.575) == pytest.approx(0.9e-3, rel=1e-9)
    assert drawn(lines, 0.585) == pytest.approx(0.94e-3, rel=1e-9)
    assert "vrun run 0 0.665" in lines


def test_a_load_is_taken_at_vref_by_default():
    assert regulator.Load(1e-3, 5e-3).vdco_v == supply.VREF_V


@pytest.mark.parametrize("current, slope, vdco", [
    (0.0, 4e-3, 0.57), (-1e-3, 4e-3, 0.57), (math.nan, 4e-3, 0.57), (1e-3, -4e-3, 0.57), (1e-3, math.inf, 0.57),
    ("1e-3", 4e-3, 0.57), (1e-3, 4e-3, 0.0), (1e-3, 4e-3, True)])
def test_a_garbled_load_fails(current, slope, vdco):
    with pytest.raises(regulator.RegulatorError):
        regulator.Load(current, slope, vdco)


def test_the_stopped_ring_holds_run_low_with_its_codes():
    lines = regulator._load_lines(regulator.StoppedRing(31, 31), 0.665, 0.57)
    assert "vrun run 0 0" in lines
    assert "vb4 b4s 0 0.665" in lines and "vfn15 fn15s 0 0.665" in lines
    assert "vfpb14 fpb14s 0 0" in lines and "vfpb15 fpb15s 0 0.665" in lines
    assert any(line.startswith("xdco ") for line in lines)


@pytest.mark.parametrize("band, code", [(32, 0), (0, -1), (0.5, 3)])
def test_a_stopped_ring_off_the_codes_fails(band, code):
    with pytest.raises(regulator.RegulatorError):
        regulator.StoppedRing(band, code)


def test_anything_else_is_no_load():
    with pytest.raises(regulator.RegulatorError):
        regulator._load_lines((1e-3, 4e-3), 0.665, 0.57)


# ---------------------------------------------------------------- netlist text
def test_the_probe_cuts_the_pass_gate_from_the_amplifier():
    text = regulator.probe_cell(CELL_TEXT)
    assert text.startswith(".subckt regulator_probe vref vdco run vdd vss gate gp")
    assert "Npass vdco gp vdd vdd pmos_lvt l=20n nfin=6000" in text
    assert "Ninb0 gate vrf tail vss" in text and "Nldb0 gate x1 vdd vdd" in text
    assert "Nx a gate" not in text


def test_a_regulator_with_no_pass_gate_or_other_ports_fails():
    with pytest.raises(regulator.RegulatorError):
        regulator.probe_cell(CELL_TEXT.replace("Npass vdco gate", "Npass vdco gatex"))
    with pytest.raises(regulator.RegulatorError):
        regulator.probe_cell(CELL_TEXT.replace("regulator vref vdco run vdd vss", "regulator vref vdco vdd vss"))
    with pytest.raises(regulator.RegulatorError):
        regulator.probe_cell("* nothing\n")


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_seed_and_device_has_its_own_draw():
    cells = regulator.mismatch_cells(CELL_TEXT, [1, 2])
    one, two = draws(cells[1]), draws(cells[2])
    assert len(one) == 5 and len(set(one)) == 5
    assert one != two
    assert cells[1].startswith(".subckt regulator_s1 vref vdco run vdd vss")
    assert cells[1].rstrip().endswith(".ends regulator_s1")
    assert "rf vref vrf" in cells[1] and "delvtrand" not in cells[1].split("\n")[1]
    assert draws(regulator.mismatch_cells(CELL_TEXT, [1])[1]) == one


def test_draws_have_the_stated_sigma():
    many = "\n".join([".subckt regulator vref vdco run vdd vss"]
                     + [f"Nu{k} a b c c nmos_lvt l=20n nfin=1" for k in range(4000)] + [".ends regulator"])
    found = draws(regulator.mismatch_cells(many, [7])[7])
    assert np.std(found) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(found)) < 0.001


@pytest.mark.parametrize("seeds", [[1, 1], [1.5], ["2"]])
def test_repeated_or_garbled_seeds_fail(seeds):
    with pytest.raises(regulator.RegulatorError):
        regulator.mismatch_cells(CELL_TEXT, seeds)


# ---------------------------------------------------------------- sweeps
def write_sweep(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")


def test_an_ac_sweep_reads_real_and_imaginary_columns(tmp_path):
    path = tmp_path / "ac.dat"
    write_sweep(path, ["frequency", "v(vdco)", "v(vdco)"], [(1e3, 0.5, -0.25), (1e4, 0.1, 0.2)])
    frequency, found = regulator.read_sweep(path, ["v(vdco)"])
    assert list(frequency) == [1e3, 1e4]
    assert found["v(vdco)"][0] == pytest.approx(0.5 - 0.25j)
    assert found["v(vdco)"][1] == pytest.approx(0.1 + 0.2j)


def test_a_noise_sweep_reads_one_column(tmp_path):
    path = tmp_path / "noise.dat"
    write_sweep(path, ["frequency", "onoise_spectrum"], [(1e6, 2e-9), (1e7, 1e-9)])
    _, found = regulator.read_sweep(path, ["onoise_spectrum"], complex_values=False)
    assert list(found["onoise_spectrum"]) == [2e-9, 1e-9]


def test_a_missing_garbled_or_foreign_sweep_fails(tmp_path):
    with pytest.raises(regulator.RegulatorError):
        regulator.read_sweep(tmp_path / "none.dat", ["v(vdco)"])
    path = tmp_path / "ac.dat"
    write_sweep(path, ["frequency", "v(vdco)", "v(vdco)"], [(1e3, 0.5, -0.25), (1e4, 0.1, 0.2)])
    with pytest.raises(regulator.RegulatorError):
        regulator.read_sweep(path, ["v(amp)"])
    path.write_text(path.read_text() + "1e5 nan 0\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.read_sweep(path, ["v(vdco)"])
    path.write_text("frequency v(vdco) v(vdco)\n1e3 0.5\n1e4 0.1 0.2\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.read_sweep(path, ["v(vdco)"])


def pole(frequency, corner_hz=1e6, gain=0.1):
    return gain / (1 + 1j * np.asarray(frequency) / corner_hz)


def test_interpolation_between_sweep_points_follows_a_pole():
    swept = np.logspace(4, 8, 4 * regulator.POINTS_A_DECADE + 1)
    wanted = [3.3e5, 1.234e6, 7.7e6]
    found = regulator.interpolate(swept, pole(swept), wanted)
    assert np.allclose(found, pole(wanted), rtol=1e-4)


def test_interpolation_outside_the_sweep_fails():
    swept = np.logspace(4, 8, 401)
    with pytest.raises(regulator.RegulatorError):
        regulator.interpolate(swept, pole(swept), [2e8])
    with pytest.raises(regulator.RegulatorError):
        regulator.interpolate(swept, pole(swept), [])


def test_a_sweep_reaches_past_both_ends():
    words = regulator._sweep_lines(np.array([1.0, 1e8])).split()
    assert words[0] == "dec" and int(words[1]) == regulator.POINTS_A_DECADE
    assert float(words[2]) < 1.0 and float(words[3]) > 1e8 * 10 ** (1 / regulator.POINTS_A_DECADE)


# ---------------------------------------------------------------- loop gain
# A two-pole loop: amplifier gm into Ga, Ca at its output, the pass gate's
# Cb, the pass device gp into Go, Co at vdco. The probe sits between the
# amplifier output and the pass gate. With no capacitance across the break
# the loop gain is gm gp / ((Ga + s(Ca + Cb)) (Go + s Co)).
LOOP = {"ga": 1e-4, "ca": 5e-15, "gm": 5e-3, "cb": 2e-12, "gp": 0.3, "go": 0.02, "co": 200e-12}


def probe_runs(frequency, cgd=0.0, loop=LOOP):
    """(v(amp), v(pass)) with a unit voltage in the probe, and i(vprobe) with a unit current into pass."""
    found = {"amp": [], "pass": [], "current": []}
    for f in np.asarray(frequency, dtype=complex):
        s = 2j * math.pi * f
        ya, yb, yo = loop["ga"] + s * loop["ca"], s * loop["cb"], loop["go"] + s * loop["co"]
        for volts, amps in ((1.0, 0.0), (0.0, 1.0)):
            # unknowns: v(amp), v(pass), vdco, current from amp to pass in the probe
            matrix = np.array([[ya, 0, -loop["gm"], 1],
                               [0, yb + s * cgd, -s * cgd, -1],
                               [0, loop["gp"] - s * cgd, yo + s * cgd, 0],
                               [-1, 1, 0, 0]], dtype=complex)
            va, vb, _, current = np.linalg.solve(matrix, np.array([0, amps, 0, volts], dtype=complex))
            if volts:
                found["amp"].append(va)
                found["pass"].append(vb)
            else:
                found["current"].append(-current)
    return (np.array(found[key]) for key in ("amp", "pass", "current"))


def expected_gain(frequency, loop=LOOP):
    s = 2j * math.pi * np.asarray(frequency)
    return loop["gm"] * loop["gp"] / ((loop["ga"] + s * (loop["ca"] + loop["cb"])) * (loop["go"] + s * loop["co"]))


def test_tian_gain_of_a_loaded_two_pole_loop():
    frequency = np.logspace(3, 10, 15)
    found = regulator.tian_gain(*probe_runs(frequency))
    assert np.allclose(found, expected_gain(frequency), rtol=1e-9)


def test_tian_gain_is_not_the_voltage_ratio_alone():
    frequency = np.array([1e9, 3e9])
    amp, passed, _ = probe_runs(frequency)
    assert not np.allclose(-amp / passed, expected_gain(frequency), rtol=0.1)


def test_a_reversed_probe_current_gives_another_gain():
    frequency = np.logspace(3, 10, 15)
    amp, passed, current = probe_runs(frequency)
    assert not np.allclose(regulator.tian_gain(amp, passed, -current), expected_gain(frequency), rtol=0.1)


def test_tian_gain_vanishes_into_minus_one_at_the_closed_loop_poles():
    # With capacitance across the break the loop is no longer one-way, and
    # 1 + T is zero where the closed loop has its poles.
    loop, cgd = LOOP, 0.5e-12
    merged = [[np.poly1d([loop["ca"] + loop["cb"] + cgd, loop["ga"]]), np.poly1d([-cgd, -loop["gm"]])],
              [np.poly1d([-cgd, loop["gp"]]), np.poly1d([loop["co"] + cgd, loop["go"]])]]
    poles = (merged[0][0] * merged[1][1] - merged[0][1] * merged[1][0]).roots
    assert len(poles) == 2 and np.all(poles.real < 0)
    # At a pole the probe run is singular, so the solver's rounding decides what it reads
    # there. 1 + T is read just beside each pole instead, where it must fall with the distance.
    near = [np.abs(1 + regulator.tian_gain(*probe_runs(poles * (1 + step) / (2j * math.pi), cgd)))
            for step in (1e-5, 1e-6)]
    assert np.all(near[1] < 1e-5) and np.allclose(near[0] / near[1], 10, rtol=0.01)
    elsewhere = regulator.tian_gain(*probe_runs(np.array([1e6, 1e8]), cgd))
    assert np.all(np.abs(1 + elsewhere) > 0.5)


def test_garbled_probe_runs_fail():
    with pytest.raises(regulator.RegulatorError):
        regulator.tian_gain([1, 2], [1], [0.1, 0.2])
    with pytest.raises(regulator.RegulatorError):
        regulator.tian_gain([1, 2], [1, 0], [0.1, 0.2])
    with pytest.raises(regulator.RegulatorError):
        regulator.tian_gain([1, math.nan], [1, 1], [0.1, 0.2])


def two_poles(frequency, gain=100.0, first=1e6, second=1e8):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_real_poles():
    # |T| = 1 where (1 + x^2)(1 + (x/100)^2) = 10^4 with x = f/1 MHz
    frequency = np.logspace(3, 10, 7 * regulator.POINTS_A_DECADE + 1)
    (crossing, margin), = regulator.margins(frequency, two_poles(frequency))
    x = crossing / 1e6
    assert (1 + x ** 2) * (1 + (x / 100) ** 2) == pytest.approx(1e4, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(x) + math.atan(x / 100)), abs=0.05)
    assert crossing == pytest.approx(78.6e6, rel=0.01)
    assert margin == pytest.approx(52.56, abs=0.1)


def test_a_margin_twice_as_large_is_told_apart():
    frequency = np.logspace(3, 10, 701)
    _, wide = regulator.margins(frequency, two_poles(frequency, second=1e9))[0]
    _, narrow = regulator.margins(frequency, two_poles(frequency, second=1e8))[0]
    assert wide > narrow + 25


def test_positive_feedback_or_no_crossing_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(regulator.RegulatorError):
        regulator.margins(frequency, -two_poles(frequency))
    with pytest.raises(regulator.RegulatorError):
        regulator.margins(frequency, two_poles(frequency, gain=0.5))
    with pytest.raises(regulator.RegulatorError):
        regulator.margins(frequency[:100], two_poles(frequency[:100]))
    with pytest.raises(regulator.RegulatorError):
        regulator.margins(frequency[::-1], two_poles(frequency))


def test_the_least_margin_of_several_crossings_in_either_order():
    assert regulator.least_margin([(1e8, 60.0), (3e8, 40.0)]) == (3e8, 40.0)
    assert regulator.least_margin([(3e8, 40.0), (1e8, 60.0)]) == (3e8, 40.0)
    with pytest.raises(regulator.RegulatorError):
        regulator.least_margin([])


# ---------------------------------------------------------------- ring runs
def test_the_mean_current_of_whole_cycles():
    period = 300e-12
    time = np.linspace(0, 10 * period, 2001)
    current = 1e-3 + 4e-3 * np.sin(2 * np.pi * time / period) ** 9
    edges = period * np.array([2.25, 3.25, 4.25, 5.25])
    assert regulator.mean_current(time, current, edges) == pytest.approx(1e-3, abs=1e-8)
    half = period * np.array([2.0, 2.5])
    assert abs(regulator.mean_current(time, current, half) - 1e-3) > 1e-4


def test_a_current_without_two_edges_inside_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(regulator.RegulatorError):
        regulator.mean_current(time, np.ones(101), [0.5e-9])
    with pytest.raises(regulator.RegulatorError):
        regulator.mean_current(time, np.ones(101), [0.5e-9, 1.5e-9])
    with pytest.raises(regulator.RegulatorError):
        regulator.mean_current(time, np.ones(100), [0.2e-9, 0.5e-9])


def fake_ring(monkeypatch, hertz, amps):
    """ring_run stand-in: frequency and current as functions of (vdd, held vdco); returns the calls."""
    calls = []

    def ring_run(where, folder, band, code, vdco_v, name, step_s=None):
        calls.append((where["vdd"], vdco_v, name, step_s, where["header"]))
        return hertz(where["vdd"], vdco_v), amps(where["vdd"], vdco_v)

    monkeypatch.setattr(regulator, "ring_run", ring_run)
    return calls


def test_ring_load_takes_the_secant_about_the_held_vdco(tmp_path, monkeypatch):
    # 0.2 %/mV about 0.57 V, and 4 mS about 0.9 mA
    calls = fake_ring(monkeypatch, lambda vdd, v: 3e9 * (1 + 2.0 * (v - 0.57)),
                      lambda vdd, v: 0.9e-3 + 4e-3 * (v - 0.57))
    load, gain = regulator.ring_load(corner(tmp_path), tmp_path, 31, 31, 0.57)
    assert [held for _, held, _, _, _ in calls] == pytest.approx([0.56, 0.58])
    assert load.current_a == pytest.approx(0.9e-3, rel=1e-9)
    assert load.slope_s == pytest.approx(4e-3, rel=1e-9)
    assert load.vdco_v == 0.57
    assert gain == pytest.approx(0.2, rel=1e-9)
    assert len({name for _, _, name, _, _ in calls}) == 2


def test_ring_load_with_the_frequency_falling_reads_negative(tmp_path, monkeypatch):
    fake_ring(monkeypatch, lambda vdd, v: 3e9 * (1 - 1.0 * (v - 0.57)), lambda vdd, v: 0.9e-3 + 4e-3 * (v - 0.57))
    _, gain = regulator.ring_load(corner(tmp_path), tmp_path, 0, 0, 0.57)
    assert gain == pytest.approx(-0.1, rel=1e-9)


def test_direct_path_moves_vdd_alone_with_one_time_step(tmp_path, monkeypatch):
    # -0.009 %/mV against vdd, nothing against the held vdco
    calls = fake_ring(monkeypatch, lambda vdd, v: 1.3e9 * (1 - 0.09 * (vdd - 0.665)), lambda vdd, v: 0.9e-3)
    found = regulator.direct_path_pct_per_mv(corner(tmp_path), tmp_path, 31, 31, 0.5815)
    assert found == pytest.approx(-0.009, rel=1e-6)
    assert [vdd for vdd, _, _, _, _ in calls] == pytest.approx([0.655, 0.675])
    assert [held for _, held, _, _, _ in calls] == [0.5815, 0.5815]
    assert calls[0][3] == calls[1][3] > 0
    for vdd, _, _, _, header in calls:
        assert f".param vdd={vdd:g}" in header.read_text()


def test_a_header_that_does_not_set_vdd_fails(tmp_path):
    where = corner(tmp_path)
    where["header"].write_text("* no supply\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.at_supply(where, tmp_path, 0.655, "low")


def test_the_ring_deck_starts_at_once_and_writes_the_held_current(tmp_path):
    where = corner(tmp_path)
    text, (begin, measure_from, end) = regulator.ring_deck(where, 31, 31, 0.57, "ring", 15e-12)
    assert "vhold vdco_out 0 0.57" in text
    assert f"vrun runs 0 pwl(0 0 {regulator.RING_START_S:.4e} 0" in text
    assert "wrdata ring.dat v(ph0) i(vhold)" in text
    assert begin == pytest.approx(regulator.RING_START_S + regulator.RING_LEAD_S)
    assert measure_from > begin and end > measure_from
    assert re.search(rf"^\.tran \S+ {end:.6e} 0 1\.500e-11$", text, re.M)


# ---------------------------------------------------------------- runs through ngspice
def fake_log(monkeypatch, text):
    decks = []

    def run(deck, folder, name, end_time=None, minutes=60):
        decks.append(deck)
        return text

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_loaded_vdco_reads_the_operating_point(tmp_path, monkeypatch):
    decks = fake_log(monkeypatch, "vdco_op = 5.688e-01\nsupply_op = -2.4e-03\nfilter_op = 5.69995e-01\n")
    load = regulator.Load(0.9e-3, 4e-3)
    assert regulator.loaded_vdco(corner(tmp_path), tmp_path, load, 0.57, 0.655) == pytest.approx(0.5688)
    assert "vsupply vdd 0 dc 0.655 ac 0" in decks[0]
    assert "vxreg_ref xreg_vref_source 0 0.57" in decks[0]
    vdco, own = regulator.regulator_current(corner(tmp_path), tmp_path, load, 0.57, 0.655)
    assert own == pytest.approx(2.4e-3 - 0.9e-3 - 4e-3 * (0.5688 - 0.57))


def test_the_stopped_ring_raises_vref_for_the_shunt(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, end_time=None, minutes=60):
        decks.append(deck)
        source = float(re.search(r"^vxreg_ref xreg_vref_source 0 (\S+)$", deck, re.M).group(1))
        return f"vdco_op = 0.5693\nsupply_op = -2.1e-03\nfilter_op = {source * 0.998:.9e}\n"

    monkeypatch.setattr(ngspice, "run", run)
    found = regulator.loaded_vdco(corner(tmp_path), tmp_path, regulator.StoppedRing(0, 0), 0.57, 0.7)
    assert found == pytest.approx(0.5693)
    assert len(decks) == 2 and "rshunt=1e+09" in decks[1]
    assert f"vxreg_ref xreg_vref_source 0 {0.57 / 0.998:.6g}" in decks[1]


def test_a_stopped_ring_that_does_not_converge_takes_the_next_shunt_throughout(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, end_time=None, minutes=60):
        decks.append(deck)
        if "rshunt=1e+09" in deck:
            return "Note: Transient op started\nvdco_op = 0.27\nsupply_op = 8e-3\nfilter_op = 0.02\n"
        return "vdco_op = 0.5693\nsupply_op = -2.1e-03\nfilter_op = 0.5586\n"

    monkeypatch.setattr(ngspice, "run", run)
    level, shunt = regulator.stopped_setup(corner(tmp_path), tmp_path, regulator.StoppedRing(0, 0), 0.57, 0.7)
    assert shunt == 1e8 and level == pytest.approx(0.57 * 0.57 / 0.5586)
    assert all("optran 1 1 1 1n 2n 0" in deck for deck in decks)
    with pytest.raises(regulator.RegulatorError):
        regulator.stopped_setup(corner(tmp_path), tmp_path, regulator.StoppedRing(0, 0), 0.57, 0.7, [1e9])


def test_a_filtered_vref_off_its_level_fails(tmp_path, monkeypatch):
    fake_log(monkeypatch, "vdco_op = 5.688e-01\nsupply_op = -2.4e-03\nfilter_op = 5.688e-01\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.loaded_vdco(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), 0.57, 0.665)


def test_an_operating_point_missing_from_the_log_fails(tmp_path, monkeypatch):
    fake_log(monkeypatch, "supply_op = -2.4e-03\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.loaded_vdco(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), 0.57, 0.665)


def test_the_offset_is_the_spread_of_the_seeds(tmp_path, monkeypatch):
    values = {seed: 0.57 + 0.004 * (-1) ** seed for seed in range(1, 11)}

    def run(deck, folder, name, end_time=None, minutes=60):
        seeds = [int(seed) for seed in re.findall(r"^xreg(\d+) ", deck, re.M)]
        return "".join(f"vdco_s{seed} = {values[seed]:.6e}\n" for seed in seeds)

    monkeypatch.setattr(ngspice, "run", run)
    found = regulator.offset_sigma_v(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), list(values))
    assert found == pytest.approx(np.std(list(values.values()), ddof=1))
    with pytest.raises(regulator.RegulatorError):
        regulator.offset_sigma_v(corner(tmp_path), tmp_path, regulator.StoppedRing(0, 0), list(values))


def test_a_seed_missing_from_the_offset_log_fails(tmp_path, monkeypatch):
    fake_log(monkeypatch, "vdco_s1 = 0.57\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.offset_sigma_v(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), [1, 2])


# ---------------------------------------------------------------- rejection
def test_the_paths_from_vdd_add_in_magnitude():
    transfer = np.array([0.02 + 0.01j, -0.03, 0.005j])
    found = regulator.regulated_sensitivity(transfer, -0.2, -0.009)
    assert found == pytest.approx([math.hypot(0.02, 0.01) * 0.2 + 0.009, 0.03 * 0.2 + 0.009, 0.005 * 0.2 + 0.009])


def test_garbled_rejection_parts_fail():
    with pytest.raises(regulator.RegulatorError):
        regulator.regulated_sensitivity([math.nan], 0.2, 0.009)
    with pytest.raises(regulator.RegulatorError):
        regulator.regulated_sensitivity([0.02], None, 0.009)


def test_a_failed_simulation_is_a_regulator_error(tmp_path, monkeypatch):
    def run(deck, folder, name, end_time=None, minutes=60):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(regulator.RegulatorError):
        regulator.supply_transfer(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), 0.57, 0.665, [1e6])


def test_an_operating_point_from_the_transient_fallback_fails(tmp_path, monkeypatch):
    fake_log(monkeypatch, "Note: Transient op started\nNote: Transient op finished successfully\n"
                          "vdco_op = 0.37\nsupply_op = -1e-3\nfilter_op = 0.57\n")
    with pytest.raises(regulator.RegulatorError):
        regulator.loaded_vdco(corner(tmp_path), tmp_path, regulator.Load(0.9e-3, 4e-3), 0.57, 0.665)


# ---------------------------------------------------------------- ring on the regulator
def test_the_regulated_deck_runs_the_ring_on_the_regulator_to_its_stop(tmp_path):
    text = regulator.regulated_deck(corner(tmp_path), 31, 31, 0.5712, 24e-9, "settle")
    assert "xreg xreg_vref vdco_out run vdd 0 regulator" in text and "vxreg_ref xreg_vref_source 0 0.5712" in text
    assert "vhold" not in text
    assert re.search(r"^\.tran \S+ 2\.400000e-08 0 ", text, re.M)
    assert "wrdata settle.dat v(ph0) v(vdco)" in text
    assert "vfn0 fn0s 0 pwl(0 {1*vdd})" in text


def test_under_ripple_every_line_at_vdd_follows_it(tmp_path):
    line = regulator.ripple_line(0.665, 0.01, 10e6, 23e-9)
    assert line == "vsupply vdd 0 dc 0.665 sin(0.665 0.01 1e+07 2.300000e-08 0 0)"
    text = regulator.regulated_deck(corner(tmp_path), 31, 31, 0.57, 123e-9, "ripple", vdd_line=line)
    assert line in text
    assert "efn0 fn0s 0 vdd 0 1" in text and "eb4 b4s 0 vdd 0 1" in text and "eupb upbs 0 vdd 0 1" in text
    assert "vfpb0 fpb0s 0 pwl(0 {0*vdd})" in text and "vup ups 0 0" in text
    assert "brun runs 0 v=v(runlevel)*v(vdd)" in text and "vrun runlevel 0 pwl(0 0 " in text
    assert not re.search(r"^v\w+ \w+s 0 .*\{(1\*)?vdd\}", text, re.M)


@pytest.mark.parametrize("ripple, frequency, start", [(-0.01, 1e7, 0.0), (0.01, 0.0, 1e-8), (0.01, 1e7, math.nan)])
def test_a_garbled_ripple_fails(ripple, frequency, start):
    with pytest.raises(regulator.RegulatorError):
        regulator.ripple_line(0.665, ripple, frequency, start)


def settling(period=300e-12, cycles=100, size=2e-3, tau=2e-9, points=40):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    edges = np.arange(cycles + 1) * period
    return time, 0.57 + size * np.exp(-time / tau), edges


def test_the_settle_is_the_largest_cycle_mean_from_the_window_mean():
    time, vdco, edges = settling()
    begin, end = 20e-9, 29e-9
    loaded, deviation, cycles = regulator.settle_deviation(time, vdco, edges, begin, end)
    inside = [(a + b) / 2 for a, b in zip(edges[:-1], edges[1:]) if a >= begin and b <= end]
    exact = 0.57 + 2e-3 * np.exp(-np.array(inside) / 2e-9)
    assert cycles == len(inside) >= 29
    assert loaded == pytest.approx(exact.mean(), abs=1e-8)
    assert deviation == pytest.approx(np.max(np.abs(exact - exact.mean())), rel=0.01)
    assert 1e-8 < deviation < 1e-7


def test_a_settle_twice_as_large_reads_twice_as_large():
    time, vdco, edges = settling(size=2e-3)
    _, one, _ = regulator.settle_deviation(time, vdco, edges, 5e-9, 29e-9)
    time, vdco, edges = settling(size=4e-3)
    _, two, _ = regulator.settle_deviation(time, vdco, edges, 5e-9, 29e-9)
    assert two == pytest.approx(2 * one, rel=1e-6)


def test_a_slow_tail_over_a_short_window_shows_against_the_loaded_value():
    time, vdco, edges = settling(size=2e-3, tau=18e-9)
    _, own, _ = regulator.settle_deviation(time, vdco, edges, 20e-9, 21e-9)
    loaded, against, _ = regulator.settle_deviation(time, vdco, edges, 20e-9, 21e-9, loaded=0.57)
    assert own < 0.05e-3 < 0.2e-3 < against
    assert loaded == 0.57 and against == pytest.approx(2e-3 * math.exp(-20.15 / 18), rel=0.02)


def test_a_settle_window_without_two_cycles_fails():
    time, vdco, edges = settling()
    with pytest.raises(regulator.RegulatorError):
        regulator.settle_deviation(time, vdco, edges, 20e-9, 20.5e-9)
    with pytest.raises(regulator.RegulatorError):
        regulator.settle_deviation(time, vdco, edges, 29e-9, 20e-9)


def modulated_edges(amplitude, phase, frequency=10e6, period=766e-12, start=20e-9, stop=125e-9, drift=0.0):
    """Rising edges of a ring at f0 (1 + drift t + amplitude sin(w (t - start) + phase)) from start on."""
    time = np.linspace(0, stop, 400001)
    omega = 2 * np.pi * frequency
    rate = np.where(time < start, 1.0,
                    1 + drift * (time - start) + amplitude * np.sin(omega * (time - start) + phase)) / period
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (rate[1:] + rate[:-1]))))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_demodulation_of_a_known_frequency_modulation():
    found = regulator.demodulate(modulated_edges(6e-4, 0.0), 10e6, 20e-9, 120e-9)
    assert found.amplitude == pytest.approx(6e-4, rel=0.01)
    assert abs(found.phase_rad) < 0.03
    assert found.mean_period_s == pytest.approx(766e-12, rel=1e-3)
    assert found.cycles > 120 and found.residual < 2e-6


def test_demodulation_tells_amplitude_and_sign_apart():
    double = regulator.demodulate(modulated_edges(1.2e-3, 0.0), 10e6, 20e-9, 120e-9)
    inverted = regulator.demodulate(modulated_edges(6e-4, math.pi), 10e6, 20e-9, 120e-9)
    assert double.amplitude == pytest.approx(1.2e-3, rel=0.01)
    assert abs(abs(inverted.phase_rad) - math.pi) < 0.03
    drifting = regulator.demodulate(modulated_edges(6e-4, 0.0, drift=2e4), 10e6, 20e-9, 120e-9)
    assert drifting.amplitude == pytest.approx(6e-4, rel=0.02)


def test_demodulation_without_a_ripple_period_of_cycles_fails():
    edges = modulated_edges(6e-4, 0.0)
    with pytest.raises(regulator.RegulatorError):
        regulator.demodulate(edges, 10e6, 20e-9, 60e-9)
    with pytest.raises(regulator.RegulatorError):
        regulator.demodulate(edges[::-1], 10e6, 20e-9, 120e-9)
    with pytest.raises(regulator.RegulatorError):
        regulator.demodulate(edges[:5], 10e6, 0.0, 120e-9)


# ---------------------------------------------------------------- output capacitance and load grid
def test_the_mos_capacitors_on_vdco_are_found():
    text = CELL_TEXT.replace("Cgate gate", "Ndecap vss vdco vss vss nmos_lvt l=20n nfin=3700000\nCgate gate")
    assert regulator.decap_devices(text) == [("Ndecap", 3700000)]
    with pytest.raises(regulator.RegulatorError):
        regulator.decap_devices(CELL_TEXT)


def test_the_output_capacitance_is_read_from_its_ac_current(tmp_path, monkeypatch):
    where = corner(tmp_path)
    decap = "Ndecap vss vdco vss vss nmos_lvt l=20n nfin=370\nCgate gate"
    where["netlist"].write_text(CELL_TEXT.replace("Cgate gate", decap))
    decks = fake_log(monkeypatch, "decap = 1.968e-10\n")
    found, fins = regulator.decap_capacitance(where, tmp_path, 0.57)
    assert found == pytest.approx(196.8e-12) and fins == 370
    assert "Ndecap 0 vdco 0 0 nmos_lvt l=20n nfin=370" in decks[0] and "Npass" not in decks[0]


def test_loads_inside_and_outside_the_grid():
    currents, slopes = regulator.LOAD_GRID["ss"]
    inside = regulator.Load(0.5 * (currents[0] + currents[-1]), 0.5 * (slopes[0] + slopes[-1]))
    high = regulator.Load(currents[-1] * 1.01, slopes[1])
    steep = regulator.Load(currents[1], slopes[0] * 0.99)
    assert regulator.outside_grid([inside], "ss", 0.57) == 0
    assert regulator.outside_grid([inside, high, steep], "ss", 0.57) == 2
    assert regulator.outside_grid([steep, high, inside], "ss", 0.57) == 2
    lifted = regulator.Load(currents[-1] - 0.01e-3, slopes[-1])
    assert regulator.outside_grid([lifted], "ss", 0.57) == 0
    assert regulator.outside_grid([lifted], "ss", 0.582) == 1


def test_the_grid_holds_nine_loads_and_no_unknown_process():
    assert len(regulator.grid_loads("tt")) == 9
    with pytest.raises(regulator.RegulatorError):
        regulator.grid_loads("nokit")
    with pytest.raises(regulator.RegulatorError):
        regulator.outside_grid([regulator.StoppedRing(0, 0)], "ss", 0.57)


def test_the_ring_runs_take_the_larger_shunt():
    text = regulator.ring_deck({"process": "ss", "vdd": 0.665, "temp": 125.0, "header": "h", "netlist": "n"},
                               0, 0, 0.57, "ring", 6e-12)[0]
    assert ".options method=trap rshunt=1e+08" in text and "rshunt=1e9" not in text


# ---------------------------------------------------------------- bench
@pytest.mark.parametrize("options", [[], ["--ac"], ["--ripple", "1e6"]])
def test_the_bench_fails_outside_signoff(tmp_path, options):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ngspice.ROOT / "benches" / "regulator.py"), *options], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_the_loop_gain_deck_holds_the_probed_regulator_alone(tmp_path):
    text = regulator._deck(corner(tmp_path), regulator.Load(0.9e-3, 4e-3), 0.57, 0.665, ["op"], "loop gain",
                           probe=True)
    instances = [line for line in text.splitlines() if line.startswith("xreg ")]
    assert instances == ["xreg xreg_vref vdco run vdd 0 amp pass regulator_probe"]
    assert ".nodeset v(vdco)=0.57" in text
