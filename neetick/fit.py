# ------------------------------------------------------------------------------
# fit.py  Block runs that give the loop model its parameters
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from neetick import bbpd, dco, model, ngspice, waves

REFERENCE_HZ  = 400e6
RATIO         = 8
TARGET_S      = 1 / REFERENCE_HZ / RATIO
MAP_BANDS     = (0, 4, 8, 12, 16, 20, 24, 28, 31)
MAP_CODES     = (0, 16, 31)
BAND_CODES    = (0, 8, 16, 24, 31)
DELAY_HOLDS   = 8               # holds of the fit code for the divider delay, about 30 DCO cycles
BAND_TRIES    = 3
SKEWS_S       = tuple(s * 1e-12 for s in (-150, -40, -10, -5, -2, 0, 2, 5, 10, 40, 150))
PHASES        = 8

# ph0 carries the loop's own load (divider, out_buffer, PHY input, 25 um of
# wire), and fb and fbb carry the flop, the PFD, the logic input and their
# dummies as in the top level, so the divider delay is taken as the loop sees it.
LOAD = ["xfit_divider ph0 0 vdd vdd fit_fb fit_fbb vdd 0 divider",
        "xfit_out     ph0 fit_clk_out vdd 0 out_buffer",
        "xfit_flop    0 fit_fb fit_fbb fit_early vdd 0 bbpd",
        "xfit_pfd     0 fit_fb 0 fit_up fit_upb fit_dn fit_dnb vdd 0 pfd",
        "xfit_logic   fit_fb fit_fb_load vdd 0 line_driver",
        "xfit_dummy0  fit_fbb fit_fbb_dummy0 vdd 0 line_driver",
        "xfit_dummy1  fit_fbb fit_fbb_dummy1 vdd 0 line_driver",
        "xfit_dummy2  fit_fbb fit_fbb_dummy2 vdd 0 line_driver",
        "cfit_phy     fit_clk_out 0 {20f*cap_scale}",
        "cfit_wire    ph0         0 {3.75f*wire_scale*cap_scale}",
        "cfit_fb      fit_fb      0 {6f*wire_scale*cap_scale}",
        "cfit_fbb     fit_fbb     0 {6f*wire_scale*cap_scale}",
        *(f"cfit_{net:<11} fit_{net} 0 {{0.15f*wire_scale*cap_scale}}"
          for net in ("early", "up", "upb", "dn", "dnb", "fb_load", "fbb_dummy0", "fbb_dummy1", "fbb_dummy2"))]


class FitError(Exception):
    """A block run whose result can't be fitted."""


# ---------------------------------------------------------------- DCO
def dco_run(where, points, folder, name):
    """Frequency of each (band, code) point and the fb rises of one DCO transient.

    A trap run whose time step collapses is run again with gear, as the dco
    bench does, and the name is added to dco.GEAR_RERUNS.
    """
    folder = Path(folder)
    text, holds, stop = dco.deck(where, points, load=LOAD, title=f"model fit {name}")
    text = text.replace("wrdata ph0.dat v(ph0)", f"wrdata {name}.dat v(ph0) v(fit_fb)")
    try:
        ngspice.run(text, folder, name, end_time=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        dco.GEAR_RERUNS.append(name)
        ngspice.run(text.replace("method=trap", "method=gear"), folder, name, end_time=stop)
    time, wave = waves.read_wrdata(folder / f"{name}.dat", ["v(ph0)", "v(fit_fb)"])
    (folder / f"{name}.dat").unlink()
    half = where["vdd"] / 2
    found = dco.frequencies(time, wave["v(ph0)"], holds, half)
    ph0 = waves.crossings(time, wave["v(ph0)"], half, "rise")
    fb = waves.crossings(time, wave["v(fit_fb)"], half, "rise")
    return found, holds, ph0, fb


def check_periods(points, frequencies):
    """Periods of the points; fails where a band does not slow with code 0 or speed up with code."""
    periods = {point: 1 / f for point, f in zip(points, frequencies)}
    for band in sorted({band for band, _ in points}):
        row = sorted((code, periods[(b, code)]) for b, code in periods if b == band)
        if any(later >= earlier for (_, earlier), (_, later) in zip(row, row[1:])):
            raise FitError(f"band {band}: the period does not fall with the fine code ({row})")
    return periods


def divider_delay(ph0, fb, start, period):
    """Mean delay from the ph0 rise before each fb rise after start; fails on a bad count."""
    fb = fb[fb > start]
    if fb.size < 2:
        raise FitError(f"{fb.size} fb rises in the delay holds, two or more are needed")
    spacing = np.diff(fb)
    if np.any(np.abs(spacing / (RATIO * period) - 1) > 0.02):
        raise FitError(f"fb does not rise every {RATIO} DCO periods ({spacing * 1e12} ps)")
    delays = []
    for rise in fb:
        before = ph0[ph0 < rise]
        if before.size == 0:
            raise FitError("an fb rise has no ph0 rise before it")
        delays.append(rise - before[-1])
    delays = np.array(delays)
    if np.any(delays < 5e-12) or np.any(delays > 0.9 * period) or np.ptp(delays) > 2e-12:
        raise FitError(f"divider delays {delays * 1e12} ps are not one steady delay under a period")
    return float(np.mean(delays))


def dco_fit(where, folder):
    """Period points of the coarse map and the band for 3.2 GHz, and the divider delay there."""
    folder = Path(folder)
    coarse = [(band, code) for band in MAP_BANDS for code in MAP_CODES]
    frequencies, *_ = dco_run(where, coarse, folder, "fit_map")
    periods = check_periods(coarse, frequencies)

    band = _nearest_band(periods)
    for _ in range(BAND_TRIES):
        points = [(band, code) for code in BAND_CODES] + [(band, 16)] * DELAY_HOLDS
        frequencies, holds, ph0, fb = dco_run(where, points, folder, f"fit_band{band}")
        fine = check_periods(points[:len(BAND_CODES)], frequencies[:len(BAND_CODES)])
        slow, fast = fine[(band, 0)], fine[(band, 31)]
        code = (slow - TARGET_S) / (slow - fast) * 31
        if 2 <= code <= 29 or (band == 0 and code > 29) or (band == 31 and code < 2):
            periods = {point: value for point, value in periods.items() if point[0] != band} | fine
            delay = divider_delay(ph0, fb, holds[len(BAND_CODES)][1], 1 / frequencies[-1])
            return periods, band, code, delay
        band = min(31, max(0, band + (1 if code > 29 else -1)))
    raise FitError(f"no band puts 3.2 GHz between codes 2 and 29 (last band {band}, code {code:.2f})")


def _nearest_band(periods):
    points = tuple((band, code, period) for (band, code), period in periods.items())
    rough = model.Parameters("fit", period_points=points, transfer_skews_s=(-1.0, 0.0, 1.0),
                             transfer_shift_s=(0.0, 0.0, 0.0))
    band, _ = model.lock_point(rough, RATIO)
    return band


# ---------------------------------------------------------------- PFD and legs
def worst_phase_curve(transfer):
    """The shift of largest magnitude over the phases, at every skew, with its sign."""
    shifts = np.asarray(transfer.shift_s, dtype=float)
    skews = np.asarray(transfer.skews_s, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != skews.size or shifts.shape[0] < 1:
        raise FitError(f"transfer shifts of shape {shifts.shape} for {skews.size} skews")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(skews))):
        raise FitError("a transfer value is not finite")
    worst = shifts[np.argmax(np.abs(shifts), axis=0), np.arange(skews.size)]
    wrong = (np.sign(worst) == np.sign(skews)) & (skews != 0)
    if np.any(wrong):
        raise FitError(f"fb moves the wrong way at skews {skews[wrong] * 1e12} ps")
    return skews, worst


def transfer_fit(where, folder, band, code):
    try:
        from neetick import transfer
    except ImportError as error:
        raise FitError(f"the PFD transfer measurement is not available ({error})") from None
    try:
        measured = transfer.measure(where, Path(folder) / "transfer", band, code, list(SKEWS_S), phases=PHASES)
    except transfer.TransferError as error:
        raise FitError(f"PFD transfer: {error}") from None
    skews, curve = worst_phase_curve(measured)
    kp_up = measured.gain(float(skews[-1]))
    kp_down = measured.gain(float(skews[0]))
    for name, value in (("Kp up", kp_up), ("Kp down", kp_down)):
        if not (math.isfinite(value) and 0 < value < 1):
            raise FitError(f"{name} of {value!r} is not a gain between 0 and 1")
    return skews, curve, kp_up, kp_down, measured


# ---------------------------------------------------------------- flop
def flop_offset(where, folder):
    """Decision offset of the nominal flop: a coarse sweep, then a fine one around its flip."""
    folder = Path(folder)
    names = bbpd.devices(where["netlist"])
    none = np.zeros(len(names))
    coarse = bbpd.sweep_skews(bbpd.COARSE_SPAN, bbpd.COARSE_STEP, both_ways=False)
    try:
        pins, bits = bbpd.sweep(where, folder, "fit_flop_coarse", names, none, coarse)
        centre = bbpd.locate_flip(pins, bits)
        path = float(np.median(pins - coarse))
        fine = centre - path + bbpd.sweep_skews(bbpd.COARSE_STEP, bbpd.STEP, both_ways=False)
        pins, bits = bbpd.sweep(where, folder, "fit_flop_fine", names, none, fine)
        return bbpd.locate_flip(pins, bits)
    except bbpd.OffsetError as error:
        raise FitError(f"flop offset: {error}") from None


# ---------------------------------------------------------------- all blocks
def measure_blocks(where, folder):
    """Parameters of the loop model from block runs at the corner in where."""
    folder = Path(folder)
    periods, band, code, delay = dco_fit(where, folder / "dco")
    skews, curve, kp_up, kp_down, _ = transfer_fit(where, folder, band, int(round(code)))
    offset = flop_offset(where, folder / "flop")
    points = tuple((b, c, p) for (b, c), p in sorted(periods.items()))
    return model.Parameters(where["name"], reference_hz=REFERENCE_HZ, period_points=points,
                            transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve),
                            divider_delay_s=delay, flop_offset_s=offset, kp_up=kp_up, kp_down=kp_down)
