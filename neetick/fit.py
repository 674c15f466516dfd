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
MAP_BANDS     = (0, 10, 20, 31)
MAP_CODE      = 16
BAND_CODES    = (0, 31, 16)
BAND_TRIES    = 3
SKEWS_S       = tuple(s * 1e-12 for s in (-150, -40, -10, -5, -2, 0, 2, 5, 10, 40, 150))
PHASES        = 8

# A flop cycle costs about 2.5 s of CPU, so the offset is read to 0.25 ps
# from six cycles across the -1.0 to -1.55 ps of the bbpd bench.
FLOP_SKEWS_S  = tuple(s * 1e-12 for s in (-2.5, -2.0, -1.5, -1.0, -0.5, 0.0))

# ph0 carries the loop's own load (divider, out_buffer, PHY input, 25 um of
# wire), and fb and fbb carry the flop, the PFD, the logic input and their
# dummies as in the top level, so the divider delay is taken as the loop sees it.
# The divider's reset follows run, as div_rst_n does in the loop.
LOAD = ["xfit_divider ph0 0 vdd run fit_fb fit_fbb vdd 0 divider",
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
def dco_run(where, points, folder, name, load=LOAD, measure_cycles=3.2):
    """Frequency of each (band, code) point and the ph0 and fb rises of one DCO transient.

    A trap run whose time step collapses is run again with gear, as the dco
    bench does, and the name is added to dco.GEAR_RERUNS.
    """
    folder = Path(folder)
    text, holds, stop = dco.deck(where, points, load=load, measure_cycles=measure_cycles, title=f"model fit {name}")
    probes = "v(ph0) v(fit_fb)" if load is LOAD else "v(ph0)"
    text = text.replace("wrdata ph0.dat v(ph0)", f"wrdata {name}.dat {probes}")
    try:
        ngspice.run(text, folder, name, end_time=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        dco.GEAR_RERUNS.append(name)
        ngspice.run(text.replace("method=trap", "method=gear"), folder, name, end_time=stop)
    time, wave = waves.read_wrdata(folder / f"{name}.dat", probes.split())
    (folder / f"{name}.dat").unlink()
    half = where["vdd"] / 2
    found = dco.frequencies(time, wave["v(ph0)"], holds, half)
    ph0 = waves.crossings(time, wave["v(ph0)"], half, "rise")
    fb = waves.crossings(time, wave["v(fit_fb)"], half, "rise") if load is LOAD else np.array([])
    return found, holds, ph0, fb


def check_periods(points, frequencies):
    """Periods of the points; fails where a band's period does not fall as its code rises."""
    periods = {point: 1 / f for point, f in zip(points, frequencies)}
    for band in sorted({band for band, _ in points}):
        row = sorted((code, periods[(b, code)]) for b, code in periods if b == band)
        if any(later >= earlier for (_, earlier), (_, later) in zip(row, row[1:])):
            raise FitError(f"band {band}: the period does not fall with the fine code ({row})")
    return periods


def divider_delay(ph0, fb):
    """Mean delay from the ph0 rise before each fb rise.

    The divider leaves reset before the ring starts, so fb must first rise
    after exactly RATIO ph0 rises and then every RATIO rises, with one
    steady delay shorter than the ph0 period.
    """
    if fb.size < 1:
        raise FitError("fb never rises in the band run")
    counts = [int(np.count_nonzero(ph0 <= fb[0]))]
    counts += [int(np.count_nonzero((ph0 > first) & (ph0 <= second))) for first, second in zip(fb, fb[1:])]
    if any(count != RATIO for count in counts):
        raise FitError(f"fb rises after {counts} ph0 rises, not {RATIO}")
    delays = []
    for rise in fb:
        before = ph0[ph0 < rise]
        delays.append((rise - before[-1], before[-1] - before[-2]))
    delays, periods = np.array(delays).T
    if np.any(delays < 5e-12) or np.any(delays > 0.9 * periods) or np.ptp(delays) > 2e-12:
        raise FitError(f"divider delays {delays * 1e12} ps are not one steady delay under a period")
    return float(np.mean(delays))


def dco_fit(where, folder):
    """Period points over every band, the band and code for 3.2 GHz, and the divider delay.

    The ring's period is the product of a band term (the node capacitance)
    and a code term (the stage resistance). Code 16 is taken at a few bands
    with the dco bench's light ph0 load, and the band nearest 3.2 GHz is run
    at codes 0, 31 and 16 with the loop's own load. Its staircase, scaled by
    each band's code-16 period, fills in the other bands, and the whole map is
    scaled by the load's effect at that band.
    """
    folder = Path(folder)
    coarse = [(band, MAP_CODE) for band in MAP_BANDS]
    frequencies, *_ = dco_run(where, coarse, folder, "fit_map", load=None)
    middle = np.array([1 / f for f in frequencies])
    if np.any(np.diff(middle) <= 0):
        raise FitError(f"the code-16 period does not rise with band ({middle * 1e12} ps)")

    band = nearest_band(middle)
    for _ in range(BAND_TRIES):
        points = [(band, code) for code in BAND_CODES]
        frequencies, holds, ph0, fb = dco_run(where, points, folder, f"fit_band{band}")
        fine = check_periods(points, frequencies)
        codes = sorted(BAND_CODES)
        row = np.array([fine[(band, code)] for code in codes])
        code = float(np.interp(TARGET_S, row[::-1], np.array(codes)[::-1]))
        inside = 2 <= code <= 29 and row[-1] <= TARGET_S <= row[0]
        if inside or (band == 0 and row[-1] > TARGET_S) or (band == 31 and row[0] < TARGET_S):
            delay = divider_delay(ph0, fb)
            loaded = fine[(band, MAP_CODE)] / np.interp(band, MAP_BANDS, middle)
            periods = {}
            for other, value in zip(MAP_BANDS, middle):
                if other != band:
                    periods |= {(other, c): value * loaded * fine[(band, c)] / fine[(band, MAP_CODE)] for c in codes}
            periods |= fine
            return periods, band, code, delay
        band = min(31, max(0, band + (1 if row[0] < TARGET_S else -1)))
    raise FitError(f"no band puts 3.2 GHz between codes 2 and 29 (last band {band}, code {code:.2f})")


def nearest_band(middle):
    """Band whose interpolated code-16 period is nearest the target."""
    bands = np.arange(32)
    estimate = np.interp(bands, MAP_BANDS, middle)
    return int(bands[np.argmin(np.abs(estimate - TARGET_S))])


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
    """Decision offset of the nominal flop, from one sweep of FLOP_SKEWS_S."""
    names = bbpd.devices(where["netlist"])
    try:
        pins, bits = bbpd.sweep(where, Path(folder), "fit_flop", names, np.zeros(len(names)), np.array(FLOP_SKEWS_S))
        return bbpd.locate_flip(pins, bits)
    except bbpd.OffsetError as error:
        raise FitError(f"flop offset: {error}") from None


# ---------------------------------------------------------------- all blocks
def measure_blocks(where, folder):
    """Parameters of the loop model from block runs at the corner in where."""
    folder = Path(folder)
    periods, band, code, delay = dco_fit(where, folder / "dco")
    offset = flop_offset(where, folder / "flop")
    skews, curve, kp_up, kp_down, _ = transfer_fit(where, folder, band, int(round(code)))
    points = tuple((b, c, p) for (b, c), p in sorted(periods.items()))
    return model.Parameters(where["name"], reference_hz=REFERENCE_HZ, period_points=points,
                            transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve),
                            divider_delay_s=delay, flop_offset_s=offset, kp_up=kp_up, kp_down=kp_down)
