# ------------------------------------------------------------------------------
# test_fit.py  Block fits on synthetic runs
# ------------------------------------------------------------------------------
import math
import re
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import neetick
from neetick import fit, model

PERIOD = 312.5e-12
DELAY  = 43e-12


# ---------------------------------------------------------------- divider delay
def edges(count=20, delay=DELAY, ratio=8, period=PERIOD):
    ph0 = 1e-9 + np.arange(count) * period
    fb = ph0[ratio - 1::ratio] + delay
    return ph0, fb


def test_divider_delay_is_read_from_the_ph0_rise_before_fb():
    ph0, fb = edges()
    assert fit.divider_delay(ph0, fb) == pytest.approx(DELAY)
    assert fit.divider_delay(ph0, fb[:1]) == pytest.approx(DELAY)


def test_divider_delay_does_not_depend_on_the_period():
    ph0, fb = edges(delay=60e-12, period=400e-12)
    assert fit.divider_delay(ph0, fb) == pytest.approx(60e-12)


@pytest.mark.parametrize("ratio", [6, 7])
def test_divider_delay_fails_at_the_wrong_ratio(ratio):
    ph0, fb = edges(ratio=ratio)
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb)


def test_divider_delay_fails_without_fb():
    ph0, fb = edges()
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb[:0])


def test_divider_delay_fails_on_a_missed_edge():
    ph0, fb = edges()
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb[1:])


def test_divider_delay_fails_on_a_wandering_delay():
    ph0, fb = edges()
    fb = fb + np.arange(fb.size) * 3e-12
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb)


def test_divider_delay_fails_past_a_period():
    ph0, fb = edges(delay=0.95 * PERIOD)
    with pytest.raises(fit.FitError):
        fit.divider_delay(ph0, fb)


# ---------------------------------------------------------------- DCO periods
def test_periods_fall_with_code():
    points = [(3, 0), (3, 16), (3, 31)]
    periods = fit.check_periods(points, [3.0e9, 3.1e9, 3.2e9])
    assert periods[(3, 31)] == pytest.approx(1 / 3.2e9)


@pytest.mark.parametrize("frequencies", [[3.2e9, 3.1e9, 3.0e9], [3.0e9, 3.2e9, 3.1e9], [3.0e9, 3.0e9, 3.2e9]])
def test_periods_that_do_not_fall_fail(frequencies):
    with pytest.raises(fit.FitError):
        fit.check_periods([(3, 0), (3, 16), (3, 31)], frequencies)


# ---------------------------------------------------------------- transfer
@dataclass
class StandIn:
    skews_s: np.ndarray
    phases: int
    shift_s: np.ndarray
    method: str = "trap"

    def gain(self, skew_s):
        column = int(np.argmin(np.abs(self.skews_s - skew_s)))
        return float(np.max(-self.shift_s[:, column] / skew_s))

    def slope(self, error_s):
        return 0.0


def stand_in(scales):
    skews = np.array(fit.SKEWS_S)
    shifts = np.array([-scale * 0.13 * skews for scale in scales])
    return StandIn(skews, len(scales), shifts)


def test_worst_phase_curve_takes_the_steepest_phase_in_both_orders():
    for scales in ((1.0, 1.5, 0.8), (0.8, 1.5, 1.0)):
        skews, curve = fit.worst_phase_curve(stand_in(scales))
        assert curve == pytest.approx(-1.5 * 0.13 * skews)


def test_worst_phase_curve_keeps_an_offset_at_zero_skew():
    measured = stand_in((1.0, 1.0))
    measured.shift_s = measured.shift_s + 1e-12
    measured.shift_s[1] *= 1.2
    _, curve = fit.worst_phase_curve(measured)
    assert curve == pytest.approx(measured.shift_s[1])


def test_worst_phase_curve_fails_on_a_reversed_sign():
    measured = stand_in((1.0, 1.0))
    measured.shift_s = -measured.shift_s
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


def test_worst_phase_curve_keeps_ends_that_bend_back():
    # UP leg twice the DN leg: its common pulse outweighs DN at large early skews
    measured = stand_in((1.0, 1.0))
    measured.shift_s[1] = -0.2 * measured.skews_s - 10e-12 * (measured.skews_s / measured.skews_s[0]) ** 2
    _, curve = fit.worst_phase_curve(measured)
    assert curve[0] < 0
    assert curve == pytest.approx(measured.shift_s[1])


def test_worst_phase_curve_takes_the_correcting_phase_over_a_reversed_one():
    for order in ((-1.0, 1.2), (1.2, -1.0)):
        _, curve = fit.worst_phase_curve(stand_in(order))
        assert curve == pytest.approx(-1.2 * 0.13 * np.array(fit.SKEWS_S))


@pytest.mark.parametrize("shape", [(0, 6), (2, 5), (6,)])
def test_worst_phase_curve_fails_on_a_garbled_table(shape):
    measured = stand_in((1.0,))
    measured.shift_s = np.zeros(shape)
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


def test_worst_phase_curve_fails_on_nan():
    measured = stand_in((1.0, 1.0))
    measured.shift_s[1, 3] = np.nan
    with pytest.raises(fit.FitError):
        fit.worst_phase_curve(measured)


def fake_transfer(monkeypatch, measured=None, error=None, asked=None):
    module = types.ModuleType("neetick.transfer")
    asked = [] if asked is None else asked

    class TransferError(Exception):
        pass

    def measure(where, folder, band, code, skews_s, phases=8, load=None, **settings):
        asked.append(settings)
        if error:
            raise TransferError(error)
        return measured

    module.TransferError = TransferError
    module.measure = measure
    monkeypatch.setitem(sys.modules, "neetick.transfer", module)
    monkeypatch.setattr(neetick, "transfer", module, raising=False)


def test_transfer_fit_gives_the_worst_curve_and_both_gains(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, stand_in((1.0, 1.2)))
    skews, curve, kp_up, kp_down, _ = fit.transfer_fit({}, tmp_path, 11, 10)
    assert curve == pytest.approx(-1.2 * 0.13 * skews)
    assert kp_up == pytest.approx(0.156)
    assert kp_down == pytest.approx(0.156)


def test_transfer_fit_passes_the_run_settings_on(monkeypatch, tmp_path):
    asked = []
    fake_transfer(monkeypatch, stand_in((1.0,)), asked=asked)
    fit.transfer_fit({}, tmp_path, 11, 10, methods=("trap",), max_step=2e-12, options="rshunt=1e9")
    assert asked == [{"methods": ("trap",), "max_step": 2e-12, "options": "rshunt=1e9"}]


def test_transfer_fit_asks_for_trap_alone(monkeypatch, tmp_path):
    asked = []
    fake_transfer(monkeypatch, stand_in((1.0,)), asked=asked)
    fit.transfer_fit({}, tmp_path, 11, 10)
    assert asked == [{"methods": ("trap",), "max_step": 2e-12, "options": "rshunt=1e9 reltol=1e-3"}]


@pytest.mark.parametrize("settings", [{}, {"methods": ("trap", "gear")}])
def test_transfer_fit_fails_on_a_run_that_fell_back(monkeypatch, tmp_path, settings):
    measured = stand_in((1.0,))
    measured.method = "gear"
    fake_transfer(monkeypatch, measured)
    with pytest.raises(fit.FitError, match="gear"):
        fit.transfer_fit({}, tmp_path, 11, 10, **settings)


def test_transfer_fit_fails_on_a_collapse_without_a_rerun(monkeypatch, tmp_path):
    from neetick import transfer

    tried = []

    def simulate(where, folder, band, code, skews, phases, load, cycles, method, max_step, options):
        tried.append(method)
        raise transfer.TransferError("transfer_pulsed.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small)")

    monkeypatch.setattr(transfer, "simulate", simulate)
    with pytest.raises(fit.FitError, match="collapsed"):
        fit.transfer_fit({"process": "tt", "vdd": 0.7}, tmp_path, 11, 10)
    assert tried == ["trap"]


def test_transfer_fit_fails_when_the_run_fails(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, error="ngspice failed")
    with pytest.raises(fit.FitError):
        fit.transfer_fit({}, tmp_path, 11, 10)


def test_transfer_fit_fails_on_a_gain_over_one(monkeypatch, tmp_path):
    fake_transfer(monkeypatch, stand_in((9.0,)))
    with pytest.raises(fit.FitError):
        fit.transfer_fit({}, tmp_path, 11, 10)


# ---------------------------------------------------------------- DCO map
def ring_period(band, code, loaded=1.0):
    """A ring whose period is a band term times a code term."""
    return 220e-12 * (1 + 0.04 * band) * (1 - 0.06 * code / 31) * loaded


def fake_dco(monkeypatch, loaded=1.003):
    runs = []

    def dco_run(where, points, folder, name, load=fit.PH0_LOAD):
        runs.append(name)
        scale = loaded if load is fit.PH0_LOAD else 1.0
        return [1 / ring_period(band, code, scale) for band, code in points]

    monkeypatch.setattr(fit, "dco_run", dco_run)
    return runs


def test_dco_fit_finds_the_band_and_code_for_3p2_ghz(monkeypatch, tmp_path):
    runs = fake_dco(monkeypatch)
    periods, band, code = fit.dco_fit({}, tmp_path)
    assert ring_period(band, code, 1.003) == pytest.approx(fit.TARGET_S, rel=2e-3)
    assert 2 <= code <= 29
    assert runs == ["fit_map", f"fit_band{band}"]


def test_dco_map_carries_the_loop_load_to_every_band(monkeypatch, tmp_path):
    fake_dco(monkeypatch, loaded=1.01)
    periods, band, _ = fit.dco_fit({}, tmp_path)
    for (other, code), period in periods.items():
        assert period == pytest.approx(ring_period(other, code, 1.01), rel=1e-3)


def test_nearest_band_in_both_orders_of_distance():
    middle = np.array([ring_period(b, 16) for b in fit.MAP_BANDS])
    found = fit.nearest_band(middle)
    estimate = np.interp(np.arange(32), fit.MAP_BANDS, middle)
    assert abs(estimate[found] - fit.TARGET_S) <= min(abs(estimate[found - 1] - fit.TARGET_S),
                                                      abs(estimate[found + 1] - fit.TARGET_S))


def test_dco_fit_fails_when_band_order_is_reversed(monkeypatch, tmp_path):
    def dco_run(where, points, folder, name, load=fit.PH0_LOAD):
        return [1 / ring_period(31 - band, code) for band, code in points]

    monkeypatch.setattr(fit, "dco_run", dco_run)
    with pytest.raises(fit.FitError):
        fit.dco_fit({}, tmp_path)


# ---------------------------------------------------------------- DCO runs
def where_for_runs(tmp_path):
    return {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "process": "tt", "vdd": 0.7}


def test_dco_run_fails_on_a_collapse_without_a_rerun(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, end_time=None):
        decks.append(text)
        raise fit.ngspice.SimulationError("fit_band11.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small; "
                                          "time = 1.9e-09)")

    monkeypatch.setattr(fit.ngspice, "run", run)
    with pytest.raises(fit.FitError, match="fit_band11: the trap time step collapsed"):
        fit.dco_run(where_for_runs(tmp_path), [(11, 0), (11, 31)], tmp_path, "fit_band11")
    assert len(decks) == 1
    assert "method=trap" in decks[0] and "method=gear" not in decks[0]
    assert re.search(r"^\.tran \S+ \S+ 0 2\.000e-12$", decks[0], re.M)


def test_dco_run_passes_other_failures_on(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name, end_time=None):
        calls.append(name)
        raise fit.ngspice.SimulationError("fit_map.sp: ngspice failed (Error on line 12)")

    monkeypatch.setattr(fit.ngspice, "run", run)
    with pytest.raises(fit.ngspice.SimulationError, match="line 12"):
        fit.dco_run(where_for_runs(tmp_path), [(0, 16)], tmp_path, "fit_map")
    assert calls == ["fit_map"]


def fake_ring_run(monkeypatch, vdco, frequency=4.3e9, decks=None):
    """ngspice.run that writes the ring at frequency and vdco(time) into the deck's wrdata file."""
    def run(text, folder, name, end_time=None):
        if decks is not None:
            decks.append(text)
        line = next(line for line in text.split("\n") if line.startswith("wrdata "))
        time = np.arange(0, end_time, 2e-12)
        columns = {"v(ph0)": 0.285 + 0.285 * np.sin(2 * np.pi * frequency * time), "v(vdco)": vdco(time)}
        names = line.split()[2:]
        np.savetxt(Path(folder) / line.split()[1], np.column_stack([time] + [columns[n] for n in names]),
                   header=" ".join(["time"] + names), comments="")
        return f"reached = {end_time}\n"

    monkeypatch.setattr(fit.ngspice, "run", run)


def test_dco_run_reads_the_ring_once_vdco_has_settled(monkeypatch, tmp_path):
    decks = []
    fake_ring_run(monkeypatch, lambda time: 0.5688 + 2e-3 * np.exp(-time / 0.2e-9), decks=decks)
    found = fit.dco_run(where_for_runs(tmp_path), [(0, 16), (16, 16)], tmp_path, "fit_map")
    assert found == pytest.approx([4.3e9, 4.3e9], rel=1e-3)
    assert "wrdata fit_map.dat v(ph0) v(vdco)\n" in decks[0]
    assert any(line.startswith("xreg ") and line.endswith(" regulator") for line in decks[0].split("\n"))
    assert "\n.options method=trap rshunt=1e9 minbreak=1e-15\n" in decks[0]
    _, holds, _ = fit.dco.deck(where_for_runs(tmp_path), [(0, 16), (16, 16)], run_lead_s=fit.dco.settle_lead(where_for_runs(tmp_path).get("temp")))
    assert f"vrun runs 0 pwl(0 0 {fit.dco.RUN_RISE_S:.4e}" in decks[0]
    assert holds[0][0] == pytest.approx(fit.dco.RUN_RISE_S + fit.dco.settle_lead(where_for_runs(tmp_path).get("temp")))
    assert f"{holds[-1][2]:.6e}" in decks[0]


@pytest.mark.parametrize("hold_at", [0, 1])
def test_dco_run_fails_while_vdco_still_moves_in_a_hold(monkeypatch, tmp_path, hold_at):
    text, holds, _ = fit.dco.deck(where_for_runs(tmp_path), [(0, 16), (0, 31)], load=fit.PH0_LOAD,
                                  method=fit.METHOD, max_step=fit.MAX_STEP, run_lead_s=fit.dco.settle_lead(where_for_runs(tmp_path).get("temp")))
    _, begin, end = holds[hold_at]
    fake_ring_run(monkeypatch, lambda time: 0.5688 + 2e-3 * np.clip((time - begin) / (end - begin), 0, 1))
    with pytest.raises(fit.FitError, match="vdco moves"):
        fit.dco_run(where_for_runs(tmp_path), [(0, 16), (0, 31)], tmp_path, "fit_map")


# ---------------------------------------------------------------- flop offset
def test_flop_offset_is_searched_without_mismatch(monkeypatch, tmp_path):
    asked = {}

    def bisect_offsets(where, folder, seeds, sigma_vt):
        asked.update(seeds=seeds, sigma_vt=sigma_vt)
        return np.array([-1.3e-12])

    monkeypatch.setattr(fit.bbpd, "bisect_offsets", bisect_offsets)
    assert fit.flop_offset({}, tmp_path) == pytest.approx(-1.3e-12)
    assert asked == {"seeds": (1,), "sigma_vt": 0.0}


def test_flop_offset_fails_when_the_search_fails(monkeypatch, tmp_path):
    def bisect_offsets(where, folder, seeds, sigma_vt):
        raise fit.bbpd.OffsetError("sample 1 does not flip within 4e-12 s of 0 s")

    monkeypatch.setattr(fit.bbpd, "bisect_offsets", bisect_offsets)
    with pytest.raises(fit.FitError):
        fit.flop_offset({}, tmp_path)


# ---------------------------------------------------------------- arrival phase
def test_arrival_phase_of_a_delay():
    assert fit.arrival_phase(64e-12, 320e-12) == pytest.approx(0.2)
    assert fit.arrival_phase(384e-12, 320e-12) == pytest.approx(0.2)
    assert fit.arrival_phase(0.0, 320e-12) == 0.0


@pytest.mark.parametrize("delay, period", [(-1e-12, 320e-12), (64e-12, 0.0), (math.nan, 320e-12), (64e-12, "320p")])
def test_garbled_arrival_phase_fails(delay, period):
    with pytest.raises(fit.FitError):
        fit.arrival_phase(delay, period)


# ---------------------------------------------------------------- transfer at the arrival phase
def fake_transfer_at(monkeypatch, measured=None, error=None, asked=None):
    module = types.ModuleType("neetick.transfer")
    asked = [] if asked is None else asked

    class TransferError(Exception):
        pass

    def measure_at(where, folder, band, code, skews_s, phase_of, load=None, **settings):
        asked.append(settings | {"phase": phase_of(PERIOD)})
        if error:
            raise TransferError(error)
        return measured

    module.TransferError = TransferError
    module.measure_at = measure_at
    monkeypatch.setitem(sys.modules, "neetick.transfer", module)
    monkeypatch.setattr(neetick, "transfer", module, raising=False)


@pytest.mark.parametrize("scale", [1.0, 1.5])
def test_transfer_at_gives_the_measured_curve_and_both_gains(monkeypatch, tmp_path, scale):
    asked = []
    fake_transfer_at(monkeypatch, stand_in((scale,)), asked=asked)
    skews, curve, kp_up, kp_down, _ = fit.transfer_at({}, tmp_path, 11, 10, 62.5e-12)
    assert curve == pytest.approx(-scale * 0.13 * skews)
    assert kp_up == pytest.approx(scale * 0.13)
    assert kp_down == pytest.approx(scale * 0.13)
    assert asked == [{"method": "trap", "max_step": 2e-12, "phase": pytest.approx(0.2)}]


def test_transfer_at_passes_the_run_settings_on(monkeypatch, tmp_path):
    asked = []
    fake_transfer_at(monkeypatch, stand_in((1.0,)), asked=asked)
    fit.transfer_at({}, tmp_path, 11, 10, 375e-12, max_step=3e-12, options="rshunt=1e9 reltol=1e-3")
    assert asked == [{"method": "trap", "max_step": 3e-12, "options": "rshunt=1e9 reltol=1e-3",
                      "phase": pytest.approx(0.2)}]


def test_transfer_at_fails_on_another_method(monkeypatch, tmp_path):
    measured = stand_in((1.0,))
    measured.method = "gear"
    fake_transfer_at(monkeypatch, measured)
    with pytest.raises(fit.FitError, match="gear"):
        fit.transfer_at({}, tmp_path, 11, 10, 62.5e-12)


def test_transfer_at_fails_on_a_reversed_sign(monkeypatch, tmp_path):
    fake_transfer_at(monkeypatch, stand_in((-1.0,)))
    with pytest.raises(fit.FitError):
        fit.transfer_at({}, tmp_path, 11, 10, 62.5e-12)


def test_transfer_at_fails_on_a_failed_run(monkeypatch, tmp_path):
    fake_transfer_at(monkeypatch, error="events landed up to 0.050 of a period off")
    with pytest.raises(fit.FitError, match="landed"):
        fit.transfer_at({}, tmp_path, 11, 10, 62.5e-12)


@pytest.mark.parametrize("delay", [-1e-12, math.nan])
def test_transfer_at_fails_on_a_garbled_delay(monkeypatch, tmp_path, delay):
    fake_transfer_at(monkeypatch, stand_in((1.0,)))
    with pytest.raises(fit.FitError):
        fit.transfer_at({}, tmp_path, 11, 10, delay)


# ---------------------------------------------------------------- edge delays against vdd
EDGE_WHERE = {"name": "tt_0p70v_25c", "vdd": 0.7, "header": "h.sp", "netlist": "n.sp"}


def square(time, edges_rise, high, low=0.0, ramp=10e-12, start_high=False):
    """A wave that toggles at each edge time, with straight ramps."""
    level = np.full(time.size, high if start_high else low)
    state = start_high
    for edge in edges_rise:
        state = not state
        target, other = (high, low) if state else (low, high)
        fraction = np.clip((time - edge) / ramp + 0.5, 0, 1)
        level = np.where(time >= edge - ramp / 2, other + (target - other) * fraction, level)
    return level


def fake_edge_run(monkeypatch, delays, drop=None):
    """ngspice.run that writes edges.dat with each block's output delayed as delays[(block, side)] gives."""
    def run(text, folder, name, end_time=None, minutes=60):
        assert "vlow      vdd_low  0 0.69" in text and "vhigh     vdd_high 0 0.71" in text
        assert "pulse(0.5688 0 " in text
        time = np.arange(0, end_time, 0.25e-12)
        period = fit.EDGE_CLOCK_S
        toggles = fit.RELEASE + np.arange(0, 40) * period / 2
        toggles = toggles[toggles < end_time - 20e-12]
        columns = {"v(ph0)": square(time, toggles, 0.5688, start_high=True)}
        reference = np.array([0.55e-9, 1.8e-9, 3.05e-9, 4.3e-9, 5.55e-9])
        columns["v(ref_in)"] = square(time, reference, 0.7)
        for side, supply in (("low", 0.69), ("high", 0.71)):
            rises = toggles[1::2]
            fb = rises[7::8] + delays[("divider", side)]
            fb_edges = np.sort(np.concatenate([fb, fb + 4 * period]))
            columns[f"v(fb_{side})"] = square(time, fb_edges[fb_edges < end_time - 20e-12], supply)
            out_edges = toggles + delays[("output", side)]
            columns[f"v(out_{side})"] = square(time, out_edges[out_edges < end_time - 20e-12], supply, start_high=False)
            columns[f"v(ref_{side})"] = square(time, reference + delays[("reference", side)], supply)
        if drop:
            columns.pop(drop)
        folder.mkdir(parents=True, exist_ok=True)
        names = list(columns)
        np.savetxt(folder / "edges.dat", np.column_stack([time] + [columns[n] for n in names]),
                   header=" ".join(["time"] + names), comments="")
        return "reached = 1\n"

    monkeypatch.setattr(fit.ngspice, "run", run)


EDGE_DELAYS = {("divider", "low"): 46e-12, ("divider", "high"): 44e-12,
               ("output", "low"): 21e-12, ("output", "high"): 20e-12,
               ("reference", "low"): 30e-12, ("reference", "high"): 30.5e-12}


def test_edge_sensitivities_read_each_block_against_vdd(monkeypatch, tmp_path):
    fake_edge_run(monkeypatch, EDGE_DELAYS)
    found = fit.edge_sensitivities(EDGE_WHERE, tmp_path, 0.5688)
    assert found["divider"] == pytest.approx(-0.1e-12, rel=0.02)
    assert found["output"] == pytest.approx(-0.05e-12, rel=0.05)
    assert found["reference"] == pytest.approx(0.025e-12, rel=0.05)


def test_edge_sensitivities_keep_the_sign_of_a_swapped_supply(monkeypatch, tmp_path):
    swapped = {(block, side): EDGE_DELAYS[(block, "high" if side == "low" else "low")] for block, side in EDGE_DELAYS}
    fake_edge_run(monkeypatch, swapped)
    found = fit.edge_sensitivities(EDGE_WHERE, tmp_path, 0.5688)
    assert found["divider"] == pytest.approx(0.1e-12, rel=0.02)
    assert found["reference"] == pytest.approx(-0.025e-12, rel=0.05)


@pytest.mark.parametrize("drop", ["v(fb_low)", "v(ref_high)", "v(out_low)"])
def test_edge_sensitivities_fail_on_a_missing_wave(monkeypatch, tmp_path, drop):
    fake_edge_run(monkeypatch, EDGE_DELAYS, drop=drop)
    with pytest.raises((fit.FitError, fit.waves.WaveError)):
        fit.edge_sensitivities(EDGE_WHERE, tmp_path, 0.5688)


@pytest.mark.parametrize("swing", [0.0, 1.5, math.nan, "0.57"])
def test_edge_sensitivities_refuse_a_garbled_swing(tmp_path, swing):
    with pytest.raises(fit.FitError):
        fit.edge_sensitivities(EDGE_WHERE, tmp_path, swing)


def test_edge_delay_is_the_median_after_a_whole_cycle():
    inputs = np.arange(5) * 1e-9
    assert fit.edge_delay(inputs, inputs + 50e-12) == pytest.approx(50e-12)
    with pytest.raises(fit.FitError):
        fit.edge_delay(inputs, inputs + 0.95e-9)
    with pytest.raises(fit.FitError):
        fit.edge_delay(inputs[:1], inputs[:1] + 50e-12)


# ---------------------------------------------------------------- divider on the ring
HOLD = (2e-9, 4e-9, 4e-9 + (fit.RATIO * fit.DIVIDER_FB_RISES + 1) * PERIOD)


def fake_divider_run(monkeypatch, fb_after=8, delay=DELAY, asked=None, count=60, drop=None):
    """ring_run whose ph0 rises every PERIOD from 1 ns and whose fb rises delay after every fb_after-th of them."""
    def ring_run(where, points, folder, name, load=fit.PH0_LOAD, probes=(), **hold_cycles):
        if asked is not None:
            asked.append({"points": points, "name": name, "load": load, "probes": probes} | hold_cycles)
        time = np.arange(0, 1e-9 + count * PERIOD, 0.25e-12)
        ph0 = 1e-9 + np.arange(count) * PERIOD
        fb = ph0[fb_after - 1::fb_after] + delay
        wave = {"v(ph0)": square(time, np.sort(np.concatenate([ph0, ph0 + PERIOD / 2])), 0.57),
                "v(vdco)": np.full(time.size, 0.57),
                "v(fb)": square(time, np.sort(np.concatenate([fb, fb + 4 * PERIOD])), 0.7)}
        if drop:
            wave.pop(drop)
        return time, wave, [HOLD]

    monkeypatch.setattr(fit, "ring_run", ring_run)


# ph0 swings to vdco and is read at half vdd, as the loop bench's fits read it, so
# its 10 ps ramp crosses 0.35 V that much after its middle.
RING_LATE = (0.35 / 0.57 - 0.5) * 10e-12


def test_ring_divider_delay_is_read_after_the_ring_edge(monkeypatch, tmp_path):
    asked = []
    fake_divider_run(monkeypatch, asked=asked)
    found = fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 21.6)
    assert found == pytest.approx(DELAY - RING_LATE, abs=0.05e-12)
    (call,) = asked
    assert call["points"] == [(15, 22)] and call["load"] is fit.RING_DIVIDER_LOAD and call["probes"] == ("v(fb)",)
    assert call["measure_cycles"] >= fit.RATIO * fit.DIVIDER_FB_RISES and call["settle_cycles"] > fit.RATIO
    assert call["vdco_v"] == pytest.approx(0.570)


def test_ring_divider_delay_tells_one_delay_from_its_double(monkeypatch, tmp_path):
    fake_divider_run(monkeypatch, delay=2 * DELAY)
    assert fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 22) == pytest.approx(2 * DELAY - RING_LATE, abs=0.05e-12)


def test_the_divider_run_loads_fb_as_the_top_level_and_releases_with_run():
    load = "\n".join(fit.RING_DIVIDER_LOAD)
    assert "xfit_div  ph0 0 vdd fit_rst_n fb fbb vdd 0 divider" in load
    assert all(line in fit.RING_DIVIDER_LOAD for line in fit.FB_LOAD)
    assert "Nfit_ckan" not in load and "xfit_out  ph0" in load


@pytest.mark.parametrize("fb_after", [6, 7])
def test_ring_divider_delay_fails_at_the_wrong_ratio(monkeypatch, tmp_path, fb_after):
    fake_divider_run(monkeypatch, fb_after=fb_after)
    with pytest.raises(fit.FitError, match="ph0 rises"):
        fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 22)


def test_ring_divider_delay_fails_without_an_fb_before_the_hold(monkeypatch, tmp_path):
    fake_divider_run(monkeypatch, count=5)
    with pytest.raises(fit.FitError, match="before"):
        fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 22)


def test_ring_divider_delay_fails_on_too_few_fb_rises(monkeypatch, tmp_path):
    fake_divider_run(monkeypatch, count=20)
    with pytest.raises(fit.FitError, match="times in the divider run"):
        fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 22)


def test_ring_divider_delay_fails_without_fb(monkeypatch, tmp_path):
    fake_divider_run(monkeypatch, drop="v(fb)")
    with pytest.raises(KeyError):
        fit.ring_divider_delay({"vdd": 0.7}, tmp_path, 15, 22)


# ---------------------------------------------------------------- gain blocks
PERIODS = {(3, c): 320e-12 - 0.65e-12 * c for c in (0, 16, 31)} | {(16, c): 470e-12 - 0.9e-12 * c for c in (0, 16, 31)}
STEEP   = (4e-12, 0.4e-12, -0.4e-12, -5e-12)
AT_LOOP = (4e-12, 0.6e-12, 0.3e-12, -0.2e-12, -0.4e-12, -4e-12)


@dataclass
class Arrival:
    arrival_phase: float


def fake_blocks(monkeypatch, runs):
    def note(name, value):
        def run(*arguments, **settings):
            runs.append((name, arguments[3:5] if name == "arrival" else arguments[2:4]))
            return value
        return run

    monkeypatch.setattr(fit, "dco_fit", lambda where, folder: runs.append(("dco", ())) or (PERIODS, 3, 11.5))
    monkeypatch.setattr(fit, "transfer_fit", note("steepest", (fit.SKEWS_S, STEEP, 0.14, 0.11, "eight phases")))
    monkeypatch.setattr(fit, "transfer_at", note("arrival", (fit.ARRIVAL_SKEWS_S, AT_LOOP, 0.10, 0.09,
                                                              Arrival(0.16))))
    monkeypatch.setattr(fit, "ring_divider_delay", note("divider", 50e-12))
    monkeypatch.setattr(fit, "lock_band_fit", lambda where, folder, parameters, bands: (parameters, (3,)))
    monkeypatch.setattr(fit, "flop_offset", lambda where, folder: runs.append(("flop", ())) or -1.5e-12)


def test_gain_blocks_take_d_at_the_arrival_phase_of_the_ring_driven_divider(monkeypatch, tmp_path):
    runs, keep = [], {}
    fake_blocks(monkeypatch, runs)
    parameters = fit.measure_gain_blocks({"name": "tt_0p70v_25c"}, tmp_path, keep)
    assert [name for name, _ in runs] == ["dco", "divider", "arrival"]
    assert dict(runs)["divider"] == (3, 11.5) and dict(runs)["arrival"] == (12, 50e-12)
    assert parameters.transfer_shift_s == AT_LOOP and parameters.transfer_skews_s == fit.ARRIVAL_SKEWS_S
    assert parameters.kp_up == 0.10 and parameters.divider_delay_s == 50e-12
    assert keep["arrival"].arrival_phase == 0.16
    assert parameters.period_s(3, 16) == pytest.approx(PERIODS[(3, 16)])


def test_the_arrival_transfer_fires_the_smallest_pair_alone_first(monkeypatch, tmp_path):
    asked = []
    measured = StandIn(np.array(fit.ARRIVAL_SKEWS_S), 1, np.array([-0.13 * np.array(fit.ARRIVAL_SKEWS_S)]))
    measured.arrival_phase = 0.16
    fake_transfer_at(monkeypatch, measured, asked=asked)
    skews, curve, *_ = fit.arrival_transfer({}, tmp_path, 15, 21.6, 50e-12)
    assert list(skews) == list(fit.ARRIVAL_SKEWS_S)
    assert asked == [{"method": "trap", "max_step": 2e-12, "options": fit.TRANSFER_OPTIONS,
                      "drift_skew": fit.ARRIVAL_DRIFT_SKEW_S, "phase": pytest.approx(0.16)}]


def test_the_arrival_skews_resolve_the_slope_within_sigma_e():
    skews = np.abs(np.array(fit.ARRIVAL_SKEWS_S)) * 1e12
    assert {3.0, 6.0, 40.0} <= set(np.round(skews, 6)) and len(fit.ARRIVAL_SKEWS_S) == 6


def test_blocks_give_both_forms_of_d_with_every_other_fit_shared(monkeypatch, tmp_path):
    runs, keep = [], {}
    fake_blocks(monkeypatch, runs)
    steepest, arrival = fit.measure_blocks({"name": "tt_0p70v_25c"}, tmp_path, keep)
    assert [name for name, _ in runs] == ["dco", "steepest", "divider", "flop", "arrival"]
    assert steepest.transfer_shift_s == STEEP and arrival.transfer_shift_s == AT_LOOP
    assert (steepest.kp_up, arrival.kp_up) == (0.14, 0.10)
    for parameters in (steepest, arrival):
        assert parameters.divider_delay_s == 50e-12 and parameters.flop_offset_s == -1.5e-12
        assert parameters.period_points == steepest.period_points
    assert keep["transfer"] == "eight phases" and keep["arrival"].arrival_phase == 0.16 and keep["ring_bands"] == (3,)


# ---------------------------------------------------------------- lock bands
def steep_ring_period(band, code, loaded=1.0):
    """A ring whose fine step grows with band, as the transistor ring's does."""
    return 220e-12 * (1 + 0.04 * band) * (1 - (0.05 + 0.002 * band) * code / 31) * loaded


def fake_steep_dco(monkeypatch, frequency=None):
    runs = []

    def dco_run(where, points, folder, name, load=fit.PH0_LOAD):
        runs.append((name, list(points)))
        scale = 1.003 if load is fit.PH0_LOAD else 1.0
        found = [1 / steep_ring_period(band, code, scale) for band, code in points]
        return found if frequency is None else [frequency(band, code, value) for (band, code), value
                                                in zip(points, found)]

    monkeypatch.setattr(fit, "dco_run", dco_run)
    return runs


def steep_parameters(monkeypatch, tmp_path):
    fake_steep_dco(monkeypatch)
    periods, band, _ = fit.dco_fit({}, tmp_path)
    points = tuple((b, c, p) for (b, c), p in sorted(periods.items()))
    return model.Parameters("tt_0p70v_25c", period_points=points, transfer_skews_s=(-40e-12, 0.0, 40e-12),
                            transfer_shift_s=(5e-12, 0.0, -5e-12)), band


def test_every_lock_band_takes_the_ring_step(monkeypatch, tmp_path):
    parameters, band = steep_parameters(monkeypatch, tmp_path)
    bands = {model.lock_point(parameters, ratio)[0] for ratio in model.RATIOS}
    before = {b: parameters.period_s(b, 8) - parameters.period_s(b, 24) for b in bands}
    runs = fake_steep_dco(monkeypatch)
    fitted, ring_bands = fit.lock_band_fit({}, tmp_path, parameters, (band,))
    assert band not in {b for _, points in runs for b, _ in points}
    assert {code for _, points in runs for _, code in points} == set(fit.LOCK_BAND_CODES)
    for ratio in model.RATIOS:
        lock_band, _ = model.lock_point(fitted, ratio)
        assert {lock_band - 1, lock_band, lock_band + 1} <= set(ring_bands)
        ring_step = steep_ring_period(lock_band, 8, 1.003) - steep_ring_period(lock_band, 24, 1.003)
        assert fitted.period_s(lock_band, 8) - fitted.period_s(lock_band, 24) == pytest.approx(ring_step, rel=1e-9)
    # The fit band's staircase scaled by band is short of the ring's step away from the fit band
    assert any(before[b] < 0.97 * (steep_ring_period(b, 8, 1.003) - steep_ring_period(b, 24, 1.003))
               for b in bands if b != band)


def test_lock_bands_already_fitted_run_nothing(monkeypatch, tmp_path):
    parameters, _ = steep_parameters(monkeypatch, tmp_path)
    bands = tuple({model.lock_point(parameters, ratio)[0] + step for ratio in model.RATIOS for step in (-1, 0, 1)})
    runs = fake_steep_dco(monkeypatch)
    fitted, ring_bands = fit.lock_band_fit({}, tmp_path, parameters, bands)
    assert runs == [] and fitted is parameters and set(ring_bands) == set(bands)


@pytest.mark.parametrize("garble", [lambda band, code, value: math.nan,
                                    lambda band, code, value: 1 / steep_ring_period(band, 31 - code)])
def test_a_garbled_lock_band_run_fails(monkeypatch, tmp_path, garble):
    parameters, band = steep_parameters(monkeypatch, tmp_path)
    fake_steep_dco(monkeypatch, garble)
    with pytest.raises(fit.FitError):
        fit.lock_band_fit({}, tmp_path, parameters, (band,))


@pytest.mark.parametrize("line, accepted", [("wrdata ph0.dat v(ph0)", True), ("wrdata ph0.dat v(ph0) v(vdco)", True),
                                            ("wrdata other.dat v(ph0)", False), ("", False)])
def test_dco_run_writes_vdco_beside_ph0_whatever_the_deck_wrote(monkeypatch, tmp_path, line, accepted):
    holds = [(2.2e-9, 2.9e-9, 3.66e-9)]
    monkeypatch.setattr(fit.dco, "deck", lambda *arguments, **options: (
        f"* deck\n.options method=trap rshunt=1e9\n{line}\n.end\n", holds, 3.66e-9))
    decks = []
    fake_ring_run(monkeypatch, lambda time: np.full(time.size, 0.5688), decks=decks)
    if accepted:
        fit.dco_run(where_for_runs(tmp_path), [(0, 16)], tmp_path, "fit_map")
        assert decks[0].count("wrdata fit_map.dat v(ph0) v(vdco)\n") == 1
    else:
        with pytest.raises(fit.FitError):
            fit.dco_run(where_for_runs(tmp_path), [(0, 16)], tmp_path, "fit_map")


def test_dco_run_without_one_options_line_fails(monkeypatch, tmp_path):
    holds = [(2.2e-9, 2.9e-9, 3.66e-9)]
    monkeypatch.setattr(fit.dco, "deck", lambda *arguments, **options: (
        "* deck\nwrdata ph0.dat v(ph0)\n.end\n", holds, 3.66e-9))
    fake_ring_run(monkeypatch, lambda time: np.full(time.size, 0.5688))
    with pytest.raises(fit.FitError, match="options"):
        fit.dco_run(where_for_runs(tmp_path), [(0, 16)], tmp_path, "fit_map")
