# ------------------------------------------------------------------------------
# test_leg_steps.py  Tests of the half-leg step read-back
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from neetick import dco

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("leg_steps", ROOT / "tools" / "leg_steps.py")
legs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(legs)

HEADER = """* tt_0p70v_25c wire_scale=2.0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 reltol=1e-4
.temp 25
.param vdd=0.7
.param wire_scale=2.0
"""
VDD = 0.7
RAIL = 0.57
PERIOD0 = 226e-12
STEP = 0.4e-12


# ---------------------------------------------------------------- helpers
def netlist(fins=None):
    fins = fins or {}
    lines = []
    for side, prefix, gate in (("N", "fn", "fn"), ("P", "fp", "fpb")):
        for leg in range(dco.HALF_LEGS):
            count = fins.get(f"{side}{leg}", 1)
            lines.append(f"N{prefix}{leg}s {prefix}{leg}x1 {gate}{leg} vss vss nmos_lvt l=20n nfin={count}  $ trim")
    return "\n".join(lines) + "\n"


def band_zero_periods(scale=None):
    """Period of every point of the band-0 deck; step k is STEP times scale[k] (1 where not given)."""
    steps = np.full(dco.FINE_CODES - 1, STEP)
    for step, factor in (scale or {}).items():
        steps[step - 1] *= factor
    staircase = PERIOD0 - np.concatenate(([0.0], np.cumsum(steps)))
    _, points = legs.deck_of(0)
    return points, [staircase[code] if band == 0 else PERIOD0 * (1 + 0.042 * band) for band, code in points]


def run_folder(tmp_path, scale=None, fins=None, cut=0):
    """A dco run folder whose band-0 deck holds a sine of the given period in every hold."""
    points, periods = band_zero_periods(scale)
    holds = dco.schedule("tt", points, 0.5, 1.85, dco.RUN_RISE_S + dco.settle_lead(25.0), VDD, 25.0)
    time = np.arange(0, holds[-1][2] + 5e-12, 1e-12)
    frequency = np.full(time.size, 1 / PERIOD0)
    for (begin, _, end), period in zip(holds, periods):
        frequency[(time >= begin) & (time < end)] = 1 / period
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    wave = RAIL / 2 + RAIL / 2 * np.sin(phase)
    if cut:
        time, wave = time[:-cut], wave[:-cut]
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist(fins))
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, wave))
    (tmp_path / "bands_0_10.dat").write_text("time v(ph0)\n" + rows + "\n")
    return tmp_path


# ---------------------------------------------------------------- known answers
def test_staircase_of_a_known_wave(tmp_path):
    folder = run_folder(tmp_path, scale={8: 1.2})
    found = legs.staircase(folder, 0)
    steps = -np.diff(1 / np.asarray(found))
    assert steps[0] == pytest.approx(STEP, rel=0.01)
    assert steps[7] == pytest.approx(1.2 * STEP, rel=0.01)


def test_one_high_step_is_named_by_its_leg_and_fins(tmp_path):
    folder = run_folder(tmp_path, scale={8: 1.2}, fins={"P3": 2})
    rows = legs.leg_table(legs.staircase(folder, 0), legs.switch_fins((folder / "cells.spice").read_text()))
    high = max(rows, key=lambda row: row[4])
    assert high[:3] == (8, "P3", 2)
    assert high[4] == pytest.approx(19.2, abs=0.5)
    low = min(rows, key=lambda row: row[4])
    assert low[4] == pytest.approx(-0.6, abs=0.5)


def test_a_low_step_reads_below_the_mean(tmp_path):
    folder = run_folder(tmp_path, scale={3: 0.8})
    rows = legs.leg_table(legs.staircase(folder, 0), legs.switch_fins(netlist()))
    low = min(rows, key=lambda row: row[4])
    assert low[:2] == (3, "N1")
    assert low[4] == pytest.approx(-19.4, abs=0.5)


def test_corner_is_read_from_the_header():
    assert legs.corner_of(HEADER) == ("tt", 0.7, 25.0)


def test_vref_is_the_runs_setting_or_the_products():
    assert legs.vref_of(HEADER) == pytest.approx(0.570)
    assert legs.vref_of(HEADER + ".param vref=0.5588\n") == pytest.approx(0.5588)
    with pytest.raises(legs.LegError):
        legs.vref_of(HEADER + ".param vref=0.5588\n.param vref=0.5812\n")


def test_lock_band_has_a_deck_of_its_own():
    name, points = legs.deck_of(11)
    assert name == "lock_band_11" and points[0] == (11, 0) and len(points) == dco.FINE_CODES
    assert legs.deck_of(16)[0] == "bands_11_21"


# ---------------------------------------------------------------- missing or garbled
def test_missing_waveform_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "bands_0_10.dat").unlink()
    with pytest.raises(legs.waves.WaveError):
        legs.staircase(folder, 0)


def test_garbled_header_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "header.spice").write_text(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(legs.LegError):
        legs.staircase(folder, 0)


def test_short_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, cut=400)
    with pytest.raises((legs.LegError, dco.DcoError)):
        legs.staircase(folder, 0)


def test_netlist_without_a_switch_fails():
    text = "\n".join(line for line in netlist().split("\n") if not line.startswith("Nfp9s"))
    with pytest.raises(legs.LegError, match="P9"):
        legs.switch_fins(text)


def test_main_fails_on_a_missing_run(tmp_path):
    assert legs.main([str(tmp_path / "nowhere"), "0"]) == 1
