# ------------------------------------------------------------------------------
# test_supply.py  Tests of the regulated supply's deck lines and settle check
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from neetick import supply

PERIOD = 300e-12


def ring(cycles=40, points=60):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    edges = np.arange(cycles + 1) * PERIOD
    return time, edges


# ---------------------------------------------------------------- deck lines
def test_regulator_lines_drive_vref_through_the_source_resistance():
    lines = supply.regulator_lines(run="run_node", vdco="vdco")
    assert lines[0].split()[-1] == "0.57"
    assert lines[1].split()[-1] == "10000"
    assert lines[2].split() == ["xreg", "xreg_vref", "vdco", "run_node", "vdd", "0", "regulator"]
    assert lines[3] == ".nodeset v(vdco)=0.57"


@pytest.mark.parametrize("level", [0.0, 0.9, float("nan"), "0.57"])
def test_a_vref_level_out_of_reach_fails(level):
    with pytest.raises(supply.SupplyError):
        supply.regulator_lines(vref_v=level)


def test_vref_lines_drive_a_top_level_pin_through_the_source_resistance():
    lines = supply.vref_lines(vref="xtop_vref", vref_v=0.581)
    assert lines[0].split() == ["vvref", "vref_source", "0", "0.581"]
    assert lines[1].split() == ["rvref", "vref_source", "xtop_vref", "10000"]


@pytest.mark.parametrize("level", [0.2, 0.75, float("inf"), None])
def test_a_vref_pin_level_out_of_reach_fails(level):
    with pytest.raises(supply.SupplyError):
        supply.vref_lines(vref_v=level)


# ---------------------------------------------------------------- cycle means
def test_ripple_at_the_ring_frequency_averages_out():
    time, edges = ring()
    wave = 0.57 + 5e-3 * np.sin(2 * np.pi * time / PERIOD)
    _, means = supply.cycle_means(time, wave, edges)
    assert np.allclose(means, 0.57, atol=1e-6)


def test_a_step_between_cycles_moves_only_later_means():
    time, edges = ring()
    wave = np.where(time < 10 * PERIOD, 0.575, 0.570)
    _, means = supply.cycle_means(time, wave, edges)
    assert means[:9] == pytest.approx(0.575, abs=1e-5)
    assert means[11:] == pytest.approx(0.570, abs=1e-5)


def test_edges_out_of_order_or_outside_fail():
    time, edges = ring()
    wave = np.full(time.shape, 0.57)
    with pytest.raises(supply.SupplyError):
        supply.cycle_means(time, wave, edges[::-1])
    with pytest.raises(supply.SupplyError):
        supply.cycle_means(time, wave, edges + PERIOD)
    garbled = wave.copy()
    garbled[5] = np.nan
    with pytest.raises(supply.SupplyError):
        supply.cycle_means(time, garbled, edges)


# ---------------------------------------------------------------- settle check
def decay(time, start, tau, size=5e-3):
    return 0.570 + size * np.exp(-(time - start) / tau)


def test_a_settled_window_gives_the_loaded_value():
    time, edges = ring()
    wave = decay(time, 0, 0.5e-9)
    loaded, deviation = supply.settled(time, wave, edges, 20 * PERIOD, 40 * PERIOD)
    assert loaded == pytest.approx(0.570, abs=1e-5)
    assert deviation < 1e-5


def test_a_window_that_opens_before_the_settle_fails():
    # 5 mV with 1 ns: 0.2 mV is reached after 3.2 ns, about 11 cycles
    time, edges = ring()
    wave = decay(time, 0, 1e-9)
    with pytest.raises(supply.SupplyError):
        supply.settled(time, wave, edges, 5 * PERIOD, 40 * PERIOD)
    supply.settled(time, wave, edges, 15 * PERIOD, 40 * PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_at_either_end_of_the_window_is_found(sign):
    time, edges = ring()
    early = np.where(time < 21 * PERIOD, 0.570 + sign * 1e-3, 0.570)
    late = np.where(time > 38 * PERIOD, 0.570 + sign * 1e-3, 0.570)
    for wave in (early, late):
        with pytest.raises(supply.SupplyError):
            supply.settled(time, wave, edges, 20 * PERIOD, 40 * PERIOD)


def test_a_tolerance_of_twice_the_move_passes_what_half_of_it_fails():
    time, edges = ring()
    wave = np.where(time > 30 * PERIOD, 0.5702, 0.5700)
    supply.settled(time, wave, edges, 20 * PERIOD, 40 * PERIOD, tolerance=0.4e-3)
    with pytest.raises(supply.SupplyError):
        supply.settled(time, wave, edges, 20 * PERIOD, 40 * PERIOD, tolerance=0.05e-3)


def test_an_empty_window_fails():
    time, edges = ring()
    wave = np.full(time.shape, 0.57)
    with pytest.raises(supply.SupplyError):
        supply.settled(time, wave, edges, 10.2 * PERIOD, 10.8 * PERIOD)
    with pytest.raises(supply.SupplyError):
        supply.settled(time, wave, edges, 20 * PERIOD, 10 * PERIOD)


# ---------------------------------------------------------------- unit instances
UNITS = """* cells
.subckt other a b
Nx0 a b 0 0 nmos_lvt l=20n nfin=1
Nx1 b a 0 0 nmos_lvt l=20n nfin=1
.ends other
.subckt regulator vref vdco run vdd vss
Nina0   x1 vdco tail vss nmos_lvt l=20n nfin=20   $ input unit
Nina1   x1 vdco tail vss nmos_lvt l=20n nfin=20
Nina2   x1 vdco tail vss nmos_lvt l=20n nfin=20
Nlda0   x1 x1 vdd vdd pmos_lvt l=20n nfin=95
Nlda1   x1 x1 vdd vdd pmos_lvt l=20n nfin=95
Ntail   tail nb vss vss nmos_lvt l=20n nfin=288
.ends regulator
"""


def test_units_merge_into_one_instance_of_their_count():
    text = supply.merged_units(UNITS)
    lines = text.splitlines()
    assert "Nina x1 vdco tail vss nmos_lvt l=20n nfin=20 m=3" in lines
    assert "Nlda x1 x1 vdd vdd pmos_lvt l=20n nfin=95 m=2" in lines
    assert not any(line.startswith(("Nina0", "Nina1", "Nina2", "Nlda0", "Nlda1")) for line in lines)
    assert "Ntail   tail nb vss vss nmos_lvt l=20n nfin=288" in lines
    assert "Nx0 a b 0 0 nmos_lvt l=20n nfin=1" in lines and "Nx1 b a 0 0 nmos_lvt l=20n nfin=1" in lines


def test_units_that_differ_or_skip_a_number_do_not_merge():
    for changed in (UNITS.replace("Nina1   x1 vdco", "Nina1   x2 vdco"),
                    UNITS.replace("Nina2   x1 vdco tail vss nmos_lvt l=20n nfin=20",
                                  "Nina2   x1 vdco tail vss nmos_lvt l=20n nfin=21"),
                    UNITS.replace("Nina2 ", "Nina3 "),
                    UNITS.replace(".ends regulator", ""),
                    UNITS.replace(".subckt regulator", ".subckt regulatorx")):
        with pytest.raises(supply.SupplyError):
            supply.merged_units(changed)


def test_the_unit_netlist_is_written_beside_and_a_netlist_without_the_cell_is_kept(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(UNITS)
    target = supply.unit_netlist(netlist)
    assert target == tmp_path / "cells_units.spice"
    assert "m=3" in target.read_text() and netlist.read_text() == UNITS
    other = tmp_path / "plain.spice"
    other.write_text(".subckt other a b\n.ends other\n")
    assert supply.unit_netlist(other) == other
    with pytest.raises(FileNotFoundError):
        supply.unit_netlist(tmp_path / "missing.spice")
