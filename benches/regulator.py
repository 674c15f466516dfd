#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# regulator.py  DCO supply regulator: loop, rejection, noise, offset and settle
# ------------------------------------------------------------------------------
import argparse
import cmath
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, ngspice, regulator, supply  # noqa: E402

# Codes 0 and 31 at bands 0 and 31 draw the least and the most current, with
# the least and the most slope, running and stopped, at every corner.
POINTS          = ((0, 0), (31, 31))
SEEDS           = range(1, 33)
LOW_VDD_V       = 0.655            # the slow corner's supply in the trough of 10 mV of ripple
STATIC_HZ       = 1.0
BAND_HZ         = np.logspace(5, 8, 61)
NOISE_HZ        = (1e6, 10e6)
RIPPLE_HZ       = 10e6
RIPPLE_V        = 0.010
RIPPLE_CORNER   = "ss_0p665v_125c"
RIPPLE_PERIODS  = 2                # in the longer ripple runs


def note(text):
    print(text, file=sys.stderr)


def section(name, started):
    note(f"{name}: {ngspice.cpu_minutes() - started:.3f} CPU minutes")
    return ngspice.cpu_minutes()


# ---------------------------------------------------------------- loads and paths
def ring_loads(where, folder, vref_v):
    """{point: (Load, gain %/mV, direct path %/mV)} with vdco held at vref_v."""
    found = {}
    for band, code in POINTS:
        load, gain = regulator.ring_load(where, folder, band, code, vref_v)
        direct = regulator.direct_path_pct_per_mv(where, folder, band, code, vref_v)
        found[(band, code)] = (load, gain, direct)
        note(f"band {band}, code {code}: ring draws {load.current_a * 1e3:.4f} mA at {vref_v:.3f} V, "
             f"slope {load.slope_s * 1e3:.3f} mS, gain {gain:.4f} %/mV, direct path {direct:+.5f} %/mV")
    return found


# ---------------------------------------------------------------- loop gain
def margins(where, folder, cases, vref_v):
    """(least margin, its unity-gain frequency) over the cases, each printed on stderr."""
    found = []
    for label, load in cases:
        crossing, margin = regulator.phase_margin(where, folder, load, vref_v, where["vdd"])
        found.append((margin, crossing))
        note(f"{label}: unity gain {crossing / 1e6:.1f} MHz, phase_margin_deg = {margin:.2f}")
    return min(found)


def running_and_stopped(loads):
    cases = []
    for (band, code), (load, _, _) in loads.items():
        cases.append((f"band {band}, code {code}, run high", load))
        cases.append((f"band {band}, code {code}, run low", regulator.StoppedRing(band, code)))
    return cases


# ---------------------------------------------------------------- rejection
def sensitivity(where, folder, loads, directs, vref_v, vdd_v, label):
    """Worst |H| gain + |direct| over STATIC_HZ and BAND_HZ and over the points, with its parts on stderr."""
    frequencies = np.concatenate(([STATIC_HZ], BAND_HZ))
    worst, rejection = 0.0, -math.inf
    for point, (load, gain, _) in loads.items():
        transfer = regulator.supply_transfer(where, folder, load, vref_v, vdd_v, frequencies)
        found = regulator.regulated_sensitivity(transfer, gain, directs[point])
        index = int(np.argmax(found))
        at = "static" if index == 0 else f"{frequencies[index] / 1e6:.3g} MHz"
        largest = 20 * math.log10(float(np.max(np.abs(transfer))))
        note(f"{label}, band {point[0]}, code {point[1]}: {found[index]:.5f} %/mV at {at} "
             f"(|H| {20 * math.log10(abs(transfer[index])):.2f} dB x gain {gain:.4f} "
             f"+ direct {abs(directs[point]):.5f}), "
             f"|H| at most {largest:.2f} dB, static {20 * math.log10(abs(transfer[0])):.2f} dB")
        worst = max(worst, float(found[index]))
        rejection = max(rejection, largest)
    return worst, rejection


# ---------------------------------------------------------------- ring on the regulator
def regulated_point(where, folder, point, load, ripple_hz=None, periods=1):
    """Settle of vdco after run rises at point, then, with ripple_hz, periods of RIPPLE_V on vdd demodulated.

    Returns the ripple's Demodulated, or None without ripple.
    """
    band, code = point
    level = regulator.source_level(where, folder, regulator.StoppedRing(band, code), supply.VREF_V, where["vdd"])
    period = dco.estimated_period(where.get("process") or "ss", band, where["vdd"], where.get("temp"))
    begin = dco.RUN_RISE_S + regulator.SETTLE_AFTER_S
    end = begin + regulator.SETTLE_WINDOW * period
    stop = end + periods / ripple_hz if ripple_hz else end
    line = regulator.ripple_line(where["vdd"], RIPPLE_V, ripple_hz, end) if ripple_hz else None
    # The rippled run takes the step the period estimate gives, 17 ps at
    # band 31 at the slow corner, in place of 6 ps, which costs 2.4 times
    # as much and moved the demodulated amplitude by 0.3%.
    step = 1.0 if ripple_hz else dco.MAX_STEP
    time_s, _, vdco, edges = regulator.regulated_run(where, folder, band, code, level, stop, "regulated", line,
                                                     max_step=step)

    # The loaded value is the .op with the ring's load, because the mean of
    # a few cycles would hide a slow tail.
    loaded = regulator.loaded_vdco(where, folder, load, supply.VREF_V, where["vdd"])
    _, deviation, cycles = regulator.settle_deviation(time_s, vdco, edges, begin, end, loaded)
    mean, spread, _ = regulator.settle_deviation(time_s, vdco, edges, begin, end)
    print(f"regulator_settle_mv = {deviation * 1e3:.5f}")
    note(f"settle at band {band}, code {code}: {cycles} cycles from {begin * 1e9:.2f} to {end * 1e9:.2f} ns, "
         f"loaded vdco {loaded:.5f} V from the .op with the ring's load, cycle means {(mean - loaded) * 1e3:+.4f} mV "
         f"from it on average, {spread * 1e3:.4f} mV about their own mean")
    return regulator.demodulate(edges, ripple_hz, end, stop) if ripple_hz else None


def ripple_figures(where, folder, load, gain, direct, ripple_hz, measured, name):
    """Print the demodulated ripple beside the .ac prediction gain x H + direct; return the difference in dB."""
    transfer = regulator.supply_transfer(where, folder, load, supply.VREF_V, where["vdd"], [ripple_hz])[0]
    path = gain * transfer + direct
    measured_pct = measured.amplitude * 100 / (RIPPLE_V * 1e3)
    error = abs(20 * math.log10(measured_pct / abs(path)))
    print(f"{name}_measured_pct_per_mv = {measured_pct:.5f}")
    print(f"{name}_predicted_pct_per_mv = {abs(path):.5f}")
    note(f"ripple at {ripple_hz / 1e6:g} MHz: measured {measured_pct:.5f} %/mV at "
         f"{math.degrees(measured.phase_rad):+.1f} deg, predicted {abs(path):.5f} %/mV at "
         f"{math.degrees(cmath.phase(path)):+.1f} deg (gain x H {gain * transfer:.5f} and direct {direct:+.5f}), "
         f"bound |H| gain + |direct| {abs(gain * transfer) + abs(direct):.5f} %/mV")
    note(f"period modulation {measured.amplitude * measured.mean_period_s * 1e12:.4f} ps of "
         f"{measured.mean_period_s * 1e12:.3f} ps over {measured.cycles} cycles, fit residual "
         f"{measured.residual * measured.mean_period_s * 1e15:.2f} fs rms, standard error of the amplitude "
         f"{measured.residual * math.sqrt(2 / measured.cycles) / measured.amplitude * 100:.2f} %")
    return error


# ---------------------------------------------------------------- benches
def regulator_bench(where):
    folder = where["folder"]
    vref = supply.VREF_V
    started = ngspice.cpu_minutes()

    loads = ring_loads(where, folder, vref)
    started = section("ring runs", started)

    largest = max(loads, key=lambda point: loads[point][0].current_a)
    sigma = regulator.offset_sigma_v(where, folder, loads[largest][0], SEEDS)
    print(f"vdco_sigma_mv = {sigma * 1e3:.3f}")
    print(f"vdco_3sigma_mv = {3 * sigma * 1e3:.3f}")
    high = vref + 3 * sigma
    started = section("offset", started)

    # The load lines are straight, so the nominal Load holds at +3 sigma.
    # The gain is the nominal pair's, which spans vref +- 10 mV and errs
    # high at +3 sigma, where the ring's gain is lower.
    low = regulator.at_supply(where, folder, LOW_VDD_V, "low_supply")
    directs_high = {point: regulator.direct_path_pct_per_mv(low, folder, *point, high) for point in POINTS}
    for point, direct in directs_high.items():
        note(f"band {point[0]}, code {point[1]}: direct path {direct:+.5f} %/mV at {LOW_VDD_V} V, "
             f"vdco held at {high:.4f} V")
    outside = regulator.outside_grid([load for load, _, _ in loads.values()], where["process"], vref)
    outside += regulator.outside_grid([load for load, _, _ in loads.values()], where["process"], high)
    print(f"ring_loads_outside_grid = {outside}")
    started = section("direct paths at +3 sigma", started)

    margin, crossing = margins(where, folder, running_and_stopped(loads), vref)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.1f}")
    started = section("loop gain", started)

    nominal, rejection = sensitivity(where, folder, loads, {p: loads[p][2] for p in loads}, vref, where["vdd"],
                                     "nominal")
    shifted, rejection_high = sensitivity(where, folder, loads, directs_high, high, LOW_VDD_V, "+3 sigma")
    print(f"regulated_sensitivity_pct_per_mv = {max(nominal, shifted):.5f}")
    print(f"regulated_sensitivity_nominal_pct_per_mv = {nominal:.5f}")
    print(f"regulated_sensitivity_3sigma_pct_per_mv = {shifted:.5f}")
    print(f"supply_rejection_db = {-max(rejection, rejection_high):.2f}")

    noise = np.max([regulator.output_noise(where, folder, load, NOISE_HZ) for load, _, _ in loads.values()], axis=0)
    print(f"vdco_noise_1mhz_nv = {noise[0] * 1e9:.3f}")
    print(f"vdco_noise_10mhz_nv = {noise[1] * 1e9:.3f}")

    vdco, own = regulator.regulator_current(where, folder, loads[largest][0], vref, where["vdd"])
    print(f"vdco_v = {vdco:.5f}")
    print(f"regulator_current_ma = {own * 1e3:.4f}")
    worst_vdco = regulator.loaded_vdco(where, folder, loads[largest][0], high, LOW_VDD_V)
    print(f"dropout_mv = {(LOW_VDD_V - worst_vdco) * 1e3:.2f}")
    headroom = 0.665 - 0.065 - (vdco + 3 * sigma + supply.VREF_TOLERANCE_V + RIPPLE_V)
    note(f"headroom: vdco {vdco:.4f} + 3 sigma {3 * sigma:.4f} + vref tolerance {supply.VREF_TOLERANCE_V:.4f} "
         f"+ ripple {RIPPLE_V:.3f} V is {headroom * 1e3:.2f} mV under 0.600 V")
    capacitance, fins = regulator.decap_capacitance(where, folder, vdco)
    print(f"output_capacitance_pf = {capacitance * 1e12:.1f}")
    note(f"output capacitance from {fins} fins")
    started = section("transfer, noise and operating points", started)

    load, gain, direct = loads[largest]
    if where["name"] == RIPPLE_CORNER:
        measured = regulated_point(where, folder, largest, load, RIPPLE_HZ)
        error = ripple_figures(where, folder, load, gain, direct, RIPPLE_HZ, measured, "ripple")
        print(f"ripple_check_db = {error:.3f}")
    else:
        regulated_point(where, folder, largest, load)
    section("ring on the regulator", started)


def ripple_bench(where, ripple_hz):
    """The ripple check at ripple_hz, RIPPLE_PERIODS long, at the point with the most current."""
    folder = where["folder"]
    point = POINTS[-1]
    load, gain = regulator.ring_load(where, folder, *point, supply.VREF_V)
    direct = regulator.direct_path_pct_per_mv(where, folder, *point, supply.VREF_V)
    note(f"band {point[0]}, code {point[1]}: ring draws {load.current_a * 1e3:.4f} mA, slope "
         f"{load.slope_s * 1e3:.3f} mS, gain {gain:.4f} %/mV, direct path {direct:+.5f} %/mV")
    measured = regulated_point(where, folder, point, load, ripple_hz, RIPPLE_PERIODS)
    error = ripple_figures(where, folder, load, gain, direct, ripple_hz, measured, "ripple")
    print(f"ripple_error_db = {error:.3f}")


def phase_margin_bench(where):
    folder = where["folder"]
    cases = [(f"band {band}, code {code}, run low", regulator.StoppedRing(band, code)) for band, code in POINTS]
    cases += [(f"grid load {load.current_a * 1e3:.2f} mA, {load.slope_s * 1e3:.1f} mS", load)
              for load in regulator.grid_loads(where["process"])]
    margin, crossing = margins(where, folder, cases, supply.VREF_V)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.1f}")


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="regulator benches, run by signoff at one corner")
    parser.add_argument("--ac", action="store_true", help="the phase margin alone, from .op and .ac over a load grid")
    parser.add_argument("--ripple", type=float, metavar="HZ",
                        help=f"the ripple check alone at HZ, {RIPPLE_PERIODS} ripple periods long")
    arguments = parser.parse_args()
    started = time.time()
    try:
        where = ngspice.corner()
        where["folder"].mkdir(parents=True, exist_ok=True)
        if arguments.ac:
            phase_margin_bench(where)
        elif arguments.ripple:
            ripple_bench(where, arguments.ripple)
        else:
            regulator_bench(where)
    except (ngspice.SimulationError, regulator.RegulatorError, supply.SupplyError, dco.DcoError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {ngspice.cpu_minutes():.2f}")
    note(f"wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
