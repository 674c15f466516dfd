# ------------------------------------------------------------------------------
# fit.py  Block runs that give the loop model its parameters
# ------------------------------------------------------------------------------
import dataclasses
import logging
import math
import re
from pathlib import Path

import numpy as np

from neetick import bbpd, dco, model, ngspice, supply, waves

REFERENCE_HZ  = 400e6
RATIO         = 8
TARGET_S      = 1 / REFERENCE_HZ / RATIO
MAP_BANDS     = (0, 16, 31)
MAP_CODE      = 16
BAND_CODES    = (0, 31, 16)
BAND_TRIES    = 3
# The logic's band search can end a band either side of model.lock_point, so
# those bands are run too. The ring's staircase lies within 0.04 ps of a
# straight line at code 16 at tt and ss, so two codes a band are run.
LOCK_BAND_CODES = (0, 31)
# Each transfer event costs two DCO cycles, so four skews at eight phases
# are taken: 3 ps for the slope near lock and 40 ps for the large-signal
# gain. Events of 100 ps moved the ring so far that the arrival phases of
# one skew could no longer be resampled onto an even grid.
SKEWS_S       = tuple(s * 1e-12 for s in (-40, -3, 3, 40))
PHASES        = 8
# The loop meets the ring at one arrival phase alone, so that transfer has
# room for 3 and 6 ps, which resolve its slope within sigma_e (2.5 to 2.7
# ps), beside the large-signal 40 ps. Its first pulsed run holds -3 and +3
# ps alone. With the UP leg doubled each event kicked the ring by about 3
# ps, and -6 ps after both landed 0.022 of a period off its phase.
ARRIVAL_SKEWS_S      = tuple(s * 1e-12 for s in (-40, -6, -3, 3, 6, 40))
ARRIVAL_DRIFT_SKEW_S = 3e-12

# The DCO and transfer runs take the loop bench's trap at a 2 ps maximum step,
# and no run of the fit takes another method. At 6 ps the ff band run
# collapsed on node run, and its gear rerun read the period 0.6 ps long.
METHOD        = "trap"
MAX_STEP      = 2e-12
# The eight-phase transfer takes the loop bench's reltol. With the kit
# header's 1e-4 the ff run with doubled wires collapsed its step on the PFD
# supply at band 18, code 23.
TRANSFER_OPTIONS = "rshunt=1e9 reltol=1e-3"

# ph0 carries the loop's own load: the divider's clock buffer with the
# clocked fins it drives, the out_buffer with the PHY input, and 25 um of wire.
# The divider itself is left out of the DCO runs, because its switching
# nearly doubles their cost, and its delay is taken in a deck of its own.
# clk_s stands for the flops' clocked nodes. With 0.15 fF there the band
# run's time step collapsed at tt_0p70v_25c under trap and under gear.
PH0_LOAD = ["Nfit_ckan fit_clk_b ph0       0   0   nmos_lvt l=20n nfin=3",
            "Nfit_ckap fit_clk_b ph0       vdd vdd pmos_lvt l=20n nfin=3",
            "Nfit_ckbn fit_clk_i fit_clk_b 0   0   nmos_lvt l=20n nfin=4",
            "Nfit_ckbp fit_clk_i fit_clk_b vdd vdd pmos_lvt l=20n nfin=4",
            "Nfit_cksn fit_clk_s fit_clk_i 0   0   nmos_lvt l=20n nfin=10",
            "Nfit_cksp fit_clk_s fit_clk_i vdd vdd pmos_lvt l=20n nfin=10",
            "xfit_out  ph0 fit_clk_out vdd 0 out_buffer",
            "cfit_phy  fit_clk_out 0 {20f*cap_scale}",
            "cfit_wire ph0         0 {3.75f*wire_scale*cap_scale}",
            *(f"cfit_{net:<7} fit_{net} 0 {{0.15f*wire_scale*cap_scale}}" for net in ("clk_b", "clk_i")),
            "cfit_clk_s fit_clk_s 0 {2f*cap_scale}"]

# fb and fbb carry the flop, the PFD, the logic input and the dummies of the
# top level, so the divider delay is the one the loop sees.
FB_LOAD = ["xfit_flop   0 fb fbb fit_early vdd 0 bbpd",
           "xfit_pfd    0 fb 0 fit_up fit_upb fit_dn fit_dnb vdd 0 pfd",
           "xfit_logic  fb fit_fb_load vdd 0 line_driver",
           "xfit_dummy0 fbb fit_fbb_dummy0 vdd 0 line_driver",
           "xfit_dummy1 fbb fit_fbb_dummy1 vdd 0 line_driver",
           "xfit_dummy2 fbb fit_fbb_dummy2 vdd 0 line_driver",
           "cfit_fb     fb  0 {6f*wire_scale*cap_scale}",
           "cfit_fbb    fbb 0 {6f*wire_scale*cap_scale}",
           *(f"cfit_{net:<11} fit_{net} 0 {{0.15f*wire_scale*cap_scale}}"
             for net in ("early", "up", "upb", "dn", "dnb", "fb_load", "fbb_dummy0", "fbb_dummy1", "fbb_dummy2"))]

# The ring drives the divider in the divider run, as in the loop, with the
# loop's ph0 load and fb and fbb loaded as in the top level. The divider
# leaves reset through an inverting line driver as run rises. A clock
# source swinging the whole supply read the delay 2 to 6 ps short of the
# loop bench's fits (63.9, 89.4 and 47.9 ps against 67.7, 95.0 and 49.9 at
# tt, ss and ff), because ph0 swings to vdco. The ring runs on vdco held at
# vref's level, about 1 mV above its loaded value, because the regulator's
# settling wait doubled the run. The hold starts once fb has risen.
DIVIDER_FB_RISES  = 2
RING_DIVIDER_LOAD = ["xfit_div  ph0 0 vdd fit_rst_n fb fbb vdd 0 divider",
                     f"vfit_rst  fit_rst_src 0 pwl(0 {{vdd}} {dco.RUN_RISE_S:.4e} {{vdd}} {dco.RUN_RISE_S + dco.EDGE:.4e} 0)",
                     "xfit_drst fit_rst_src fit_rst_n vdd 0 line_driver",
                     "xfit_out  ph0 fit_clk_out vdd 0 out_buffer",
                     "cfit_phy  fit_clk_out 0 {20f*cap_scale}",
                     "cfit_wire ph0         0 {3.75f*wire_scale*cap_scale}",
                     "cfit_rst  fit_rst_n   0 {3f*wire_scale*cap_scale}",
                     *FB_LOAD]

# Clock of the edge deck, as in the divider testbench
CLOCK_EDGE    = 40e-12
RELEASE       = 0.3e-9

LOG = logging.getLogger(__name__)


class FitError(Exception):
    """A block run whose result can't be fitted."""


# ---------------------------------------------------------------- DCO
def ring_run(where, points, folder, name, load=PH0_LOAD, probes=(), vdco_v=None, **hold_cycles):
    """(time, waves, holds) of one DCO transient through the points, on the regulator or on vdco held at vdco_v.

    The run takes METHOD at MAX_STEP and nothing else, so a collapsed time
    step fails the fit, and vdco must lie within supply.SETTLE_TOLERANCE_V
    of its mean over the measuring part of every hold. The waves hold
    v(ph0), v(vdco) and the probes. hold_cycles (settle_cycles,
    measure_cycles) go to dco.deck.
    """
    folder = Path(folder)
    lead = dco.settle_lead(where.get("temp")) if vdco_v is None else None
    text, holds, stop = dco.deck(where, points, load=load, title=f"model fit {name}", method=METHOD,
                                 max_step=MAX_STEP, run_lead_s=lead, vdco_v=vdco_v, **hold_cycles)
    names = ["v(ph0)", "v(vdco)", *probes]
    text, count = re.subn(r"^wrdata ph0\.dat v\(ph0\)( v\(vdco\))?$", f"wrdata {name}.dat {' '.join(names)}", text,
                          flags=re.M)
    if count != 1:
        raise FitError(f"DCO run {name}: the deck does not write ph0 in one wrdata line")
    # With the regulator in the deck, trap collapsed at the corners of the PWL code lines (fit_map at tt,
    # fit_lock_band at ss), and both decks ran through with minbreak at 1 fs.
    text, count = re.subn(r"^(\.options method=\w+ rshunt=1e9)$", r"\1 minbreak=1e-15", text, flags=re.M)
    if count != 1:
        raise FitError(f"DCO run {name}: the deck has no single options line")
    try:
        ngspice.run(text, folder, name, end_time=stop)
    except ngspice.SimulationError as error:
        if "timestep too small" in str(error).lower():
            raise FitError(f"DCO run {name}: the {METHOD} time step collapsed, and the fit takes no other "
                           f"method ({error})") from None
        raise
    time, wave = waves.read_wrdata(folder / f"{name}.dat", names)
    (folder / f"{name}.dat").unlink()
    edges = waves.crossings(time, wave["v(ph0)"], where["vdd"] / 2, "rise")
    try:
        moved = max(supply.settled(time, wave["v(vdco)"], edges, measure_from, end)[1]
                    for _, measure_from, end in holds)
    except supply.SupplyError as error:
        raise FitError(f"DCO run {name}: {error}") from None
    LOG.info("%s: vdco within %.3f mV of its mean in every hold", name, moved * 1e3)
    return time, wave, holds


def dco_run(where, points, folder, name, load=PH0_LOAD, **hold_cycles):
    """Frequency of each (band, code) point from one DCO transient on the regulator (ring_run)."""
    time, wave, holds = ring_run(where, points, folder, name, load=load, **hold_cycles)
    return dco.frequencies(time, wave["v(ph0)"], holds, where["vdd"] / 2)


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

    ph0 holds the clock rises after the divider left reset, so fb must
    first rise after exactly RATIO of them and then every RATIO rises, with
    one steady delay shorter than the clock period.
    """
    if fb.size < 1:
        raise FitError("fb never rises")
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


def ring_divider_delay(where, folder, band, code):
    """Delay from the ring's rising ph0 to fb rising, with the ring driving the divider at band and code.

    fb must follow every RATIO-th ph0 rise over the measured divided cycles
    with one steady delay (divider_delay), edges taken at half vdd as the
    loop bench's fits take them.
    """
    points = [(int(band), int(round(float(code))))]
    time, wave, holds = ring_run(where, points, folder, "divider", load=RING_DIVIDER_LOAD, probes=("v(fb)",),
                                 vdco_v=supply.VREF_V, settle_cycles=RATIO + 1,
                                 measure_cycles=RATIO * DIVIDER_FB_RISES + 1)
    level = where["vdd"] / 2
    ph0 = waves.crossings(time, wave["v(ph0)"], level, "rise")
    fb = waves.crossings(time, wave["v(fb)"], level, "rise")
    _, measure_from, end = holds[0]
    before = fb[fb < measure_from]
    if before.size == 0:
        raise FitError(f"fb never rose before the divider run's hold at {measure_from:.4g} s")
    measured = fb[(fb >= measure_from) & (fb <= end)]
    if measured.size < DIVIDER_FB_RISES:
        raise FitError(f"fb rose {measured.size} times in the divider run's hold, not {DIVIDER_FB_RISES}")
    return divider_delay(ph0[ph0 > before[-1]], measured)


def dco_fit(where, folder):
    """Period points over every band, and the band and code for 3.2 GHz.

    The ring's period is the product of a band term (the node capacitance)
    and a code term (the stage resistance). Code 16 is taken at a few bands
    with the dco bench's light ph0 load, and the band nearest 3.2 GHz is run
    at codes 0, 31 and 16 with the loop's own load. Its staircase, scaled by
    each band's code-16 period, fills in the other bands, and the whole map is
    scaled by the load's effect at that band.
    """
    folder = Path(folder)
    coarse = [(band, MAP_CODE) for band in MAP_BANDS]
    frequencies = dco_run(where, coarse, folder, "fit_map", load=None)
    middle = np.array([1 / f for f in frequencies])
    if np.any(np.diff(middle) <= 0):
        raise FitError(f"the code-16 period does not rise with band ({middle * 1e12} ps)")

    band = nearest_band(middle)
    for _ in range(BAND_TRIES):
        points = [(band, code) for code in BAND_CODES]
        frequencies = dco_run(where, points, folder, f"fit_band{band}")
        fine = check_periods(points, frequencies)
        codes = sorted(BAND_CODES)
        row = np.array([fine[(band, code)] for code in codes])
        code = float(np.interp(TARGET_S, row[::-1], np.array(codes)[::-1]))
        inside = 2 <= code <= 29 and row[-1] <= TARGET_S <= row[0]
        if inside or (band == 0 and row[-1] > TARGET_S) or (band == 31 and row[0] < TARGET_S):
            loaded = fine[(band, MAP_CODE)] / np.interp(band, MAP_BANDS, middle)
            periods = {}
            for other, value in zip(MAP_BANDS, middle):
                if other != band:
                    periods |= {(other, c): value * loaded * fine[(band, c)] / fine[(band, MAP_CODE)] for c in codes}
            periods |= fine
            return periods, band, code
        band = min(31, max(0, band + (1 if row[0] < TARGET_S else -1)))
    raise FitError(f"no band puts 3.2 GHz between codes 2 and 29 (last band {band}, code {code:.2f})")


def nearest_band(middle):
    """Band whose interpolated code-16 period is nearest the target."""
    bands = np.arange(32)
    estimate = np.interp(bands, MAP_BANDS, middle)
    return int(bands[np.argmin(np.abs(estimate - TARGET_S))])


def lock_band_fit(where, folder, parameters, fitted_bands):
    """(parameters, bands with ring rows) whose map holds the ring's own staircase about every ratio's lock band.

    The map's other bands carry the fit band's staircase, while the ring's
    step grows with band. Every band within one of a lock band and not in
    fitted_bands is run at LOCK_BAND_CODES with the loop's ph0 load, and its
    points replace the map's there.
    """
    folder = Path(folder)
    periods = {(band, code): period for band, code, period in parameters.period_points}
    fitted = set(fitted_bands)

    def unfitted():
        locks = {model.lock_point(parameters, ratio)[0] for ratio in model.RATIOS}
        near = {band + step for band in locks for step in (-1, 0, 1)}
        return sorted({band for band in near if 0 <= band < model.BANDS} - fitted)

    # New rows can move a lock point by a band, so the bands are taken again
    for _ in range(BAND_TRIES):
        bands = unfitted()
        if not bands:
            break
        points = [(band, code) for band in bands for code in LOCK_BAND_CODES]
        frequencies = dco_run(where, points, folder, "fit_lock_band" + "_".join(str(band) for band in bands))
        if len(frequencies) != len(points) or not all(math.isfinite(f) and f > 0 for f in frequencies):
            raise FitError(f"lock band run at bands {bands}: frequencies {list(frequencies)} for {len(points)} points")
        measured = check_periods(points, frequencies)
        LOG.info("lock bands %s run: %s", bands,
                 " ".join(f"({b}, {c}, {p * 1e12:.3f})" for (b, c), p in sorted(measured.items())))
        periods = {point: period for point, period in periods.items() if point[0] not in bands} | measured
        fitted |= set(bands)
        parameters = dataclasses.replace(parameters, period_points=tuple(
            (band, code, period) for (band, code), period in sorted(periods.items())))

    if unfitted():
        raise FitError(f"the lock bands still move after {BAND_TRIES} runs (bands {unfitted()} not run)")
    return parameters, tuple(sorted(fitted))


# ---------------------------------------------------------------- PFD and legs
def worst_phase_curve(transfer):
    """Skews and the shift curve of the phase whose slope about zero skew is steepest.

    One whole phase is taken, so the curve stays one the ring can make. Fails
    unless that phase moves fb earlier as the skew grows through zero. The
    ends are kept as measured, so a leg that loses to the other leg's common
    pulse at large skews reaches the model as it is.
    """
    shifts = np.asarray(transfer.shift_s, dtype=float)
    skews = np.asarray(transfer.skews_s, dtype=float)
    if shifts.ndim != 2 or skews.ndim != 1 or shifts.shape[1] != skews.size or shifts.shape[0] < 1:
        raise FitError(f"transfer shifts of shape {shifts.shape} for {skews.size} skews")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(skews))):
        raise FitError("a transfer value is not finite")
    if skews.size < 3 or not (skews[0] < 0 < skews[-1]) or np.any(np.diff(skews) <= 0):
        raise FitError("the transfer skews must rise through zero, three or more of them")

    below = int(np.nonzero(skews < 0)[0][-1])
    above = int(np.nonzero(skews > 0)[0][0])
    slopes = (shifts[:, above] - shifts[:, below]) / (skews[above] - skews[below])
    worst = int(np.argmin(slopes))
    if slopes[worst] >= 0:
        raise FitError(f"fb does not move against the skew near zero at any phase (slopes {slopes})")
    return skews, shifts[worst]


def arrival_phase(delay_s, period_s):
    """Phase of the DCO, in periods from 0 to 1, at which an input edge delay_s after a ph0 rise arrives."""
    for name, value in (("delay", delay_s), ("period", period_s)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise FitError(f"the {name} {value!r} is not a number")
    if period_s <= 0 or delay_s < 0:
        raise FitError(f"a delay of {delay_s!r} s on a period of {period_s!r} s gives no arrival phase")
    return float((delay_s / period_s) % 1.0)


def leg_gains(measured):
    """(skews, worst-phase curve, Kp up, Kp down, measured) of a transfer run."""
    skews, curve = worst_phase_curve(measured)
    kp_up = measured.gain(float(skews[-1]))
    kp_down = measured.gain(float(skews[0]))
    for name, value in (("Kp up", kp_up), ("Kp down", kp_down)):
        if not (math.isfinite(value) and value < 1):
            raise FitError(f"{name} of {value!r} is not a finite gain below 1")
    return skews, curve, kp_up, kp_down, measured


def transfer_fit(where, folder, band, code, **settings):
    """Worst-phase transfer curve and both leg gains; settings go to neetick.transfer.measure."""
    try:
        from neetick import transfer
    except ImportError as error:
        raise FitError(f"the PFD transfer measurement is not available ({error})") from None
    settings = {"methods": (METHOD,), "max_step": MAX_STEP, "options": TRANSFER_OPTIONS} | settings
    try:
        measured = transfer.measure(where, Path(folder) / "transfer", band, code, list(SKEWS_S), phases=PHASES,
                                    load=PH0_LOAD, **settings)
    except transfer.TransferError as error:
        raise FitError(f"PFD transfer: {error}") from None
    method = getattr(measured, "method", None)
    if method not in settings["methods"][:1]:
        raise FitError(f"PFD transfer: the run took {method!r} where {settings['methods'][0]} was asked for")
    LOG.info("transfer run with %s", method)
    return leg_gains(measured)


def transfer_at(where, folder, band, code, delay_s, skews_s=SKEWS_S, **settings):
    """Transfer curve and both leg gains at the arrival phase of an input delay_s after a ph0 rise.

    The gains are those at the ends of skews_s. settings go to
    neetick.transfer.measure_at, which takes one method and never falls
    back to another.
    """
    try:
        from neetick import transfer
    except ImportError as error:
        raise FitError(f"the PFD transfer measurement is not available ({error})") from None
    settings = {"method": METHOD, "max_step": MAX_STEP} | settings
    try:
        measured = transfer.measure_at(where, Path(folder) / "transfer", band, code, list(skews_s),
                                       lambda period: arrival_phase(delay_s, period), load=PH0_LOAD, **settings)
    except transfer.TransferError as error:
        raise FitError(f"PFD transfer: {error}") from None
    if getattr(measured, "method", None) != settings["method"]:
        raise FitError(f"PFD transfer: the run took {getattr(measured, 'method', None)!r} "
                       f"where {settings['method']} was asked for")
    return leg_gains(measured)


# ---------------------------------------------------------------- flop
def flop_offset(where, folder):
    """Systematic decision offset of the flop, searched without mismatch."""
    try:
        return float(bbpd.bisect_offsets(where, folder, seeds=(1,), sigma_vt=0.0)[0])
    except (ngspice.SimulationError, waves.WaveError, bbpd.OffsetError) as error:
        raise FitError(f"flop offset: {error}") from None


# ---------------------------------------------------------------- edge delays against vdd
# The divider, reference buffer and output buffer stay on vdd, so ripple
# moves their edges. Each is run twice in one deck, on the corner's vdd less
# and plus EDGE_STEP_V, from one input, with the loads of its block bench on
# the corner's vdd. ph0 swings to vdco, since the ring runs there.
EDGE_STEP_V    = 0.010
EDGE_CLOCK_S   = 1 / 3.2e9
EDGE_MAX_STEP  = 1e-12
EDGE_SIDES     = ("low", "high")
EDGE_LOAD_FB   = [("a", "fb"), ("b", "fb"), ("c", "fbb")]
EDGE_LOAD_REF  = [("bbpd", 8), ("logic", 2), ("pfd", 2)]


def edge_deck(where, ph0_high_v, stop):
    """Divider, reference buffer and out_buffer, each on vdd less and plus EDGE_STEP_V."""
    vdd = where["vdd"]
    lines = ["* edge delays against vdd", *ngspice.preamble(where), "",
             "vdd       vdd      0 {vdd}",
             f"vlow      vdd_low  0 {vdd - EDGE_STEP_V:.6g}",
             f"vhigh     vdd_high 0 {vdd + EDGE_STEP_V:.6g}", "",
             "* ph0 at the ring's swing, 40 ps ramps through 400 ohm",
             f"vck       ck_src   0 pulse({ph0_high_v:.6g} 0 {RELEASE:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{EDGE_CLOCK_S / 2 - CLOCK_EDGE:.6e} {EDGE_CLOCK_S:.6e})",
             "rck       ck_src   ph0 {400*res_scale}",
             "cwck      ph0      0 {0.5f*wire_scale*cap_scale}",
             f"vrst      rst_src  0 pwl(0 {{vdd}} {RELEASE - 0.1e-9:.4e} {{vdd}} {RELEASE - 0.08e-9:.4e} 0)",
             "xdrst     rst_src  rst_n vdd 0 line_driver", "",
             "* 400 MHz reference from 50 ohm with 100 ps edges",
             "vrefs     ref_src  0 pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)",
             "rrefs     ref_src  ref_in {50*res_scale}",
             "cwin      ref_in   0 {0.5f*wire_scale*cap_scale}", ""]
    for side in EDGE_SIDES:
        supply = f"vdd_{side}"
        lines += [f"xdiv_{side}  ph0 0 vdd rst_n fb_{side} fbb_{side} {supply} 0 divider",
                  f"xout_{side}  ph0 out_{side} {supply} 0 out_buffer",
                  f"xref_{side}  ref_in ref_{side} {supply} 0 ref_buffer",
                  f"cphy_{side}  out_{side} 0 {{20f*cap_scale}}",
                  f"cwfb_{side}  fb_{side}  0 {{0.5f*wire_scale*cap_scale}}",
                  f"cwfbb_{side} fbb_{side} 0 {{0.5f*wire_scale*cap_scale}}",
                  f"cwref_{side} ref_{side} 0 {{3f*wire_scale*cap_scale}}"]
        for name, node in EDGE_LOAD_FB:
            load = f"load_{name}_{side}"
            lines += [f"Nl{name}n_{side} {load} {node}_{side} 0 0 nmos_lvt l=20n nfin=2",
                      f"Nl{name}p_{side} {load} {node}_{side} vdd vdd pmos_lvt l=20n nfin=2",
                      f"c{load} {load} 0 {{0.15f*wire_scale*cap_scale}}"]
        for name, fins in EDGE_LOAD_REF:
            load = f"load_{name}_{side}"
            lines += [f"Nl{name}n_{side} {load} ref_{side} 0 0 nmos_lvt l=20n nfin={fins}",
                      f"Nl{name}p_{side} {load} ref_{side} vdd vdd pmos_lvt l=20n nfin={fins}",
                      f"c{load} {load} 0 {{0.15f*wire_scale*cap_scale}}"]
        lines.append("")
    probes = ["v(ph0)", "v(ref_in)"] + [f"v({node}_{side})" for side in EDGE_SIDES for node in ("fb", "out", "ref")]
    lines += [".options method=trap rshunt=1e9", "",
              f".tran {EDGE_MAX_STEP / 5:.3e} {stop:.6e} 0 {EDGE_MAX_STEP:.3e}",
              ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata edges.dat " + " ".join(probes),
              "let reached = time[length(time) - 1]", "print reached",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def edge_delay(inputs, outputs):
    """Median delay from the last input edge before each output edge that follows a whole input cycle.

    Fails unless there is one such edge or more, and every delay is under a period.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    delays = []
    for edge in outputs:
        before = inputs[inputs < edge]
        if before.size >= 2:
            delays.append((edge - before[-1], before[-1] - before[-2]))
    if not delays:
        raise FitError(f"{inputs.size} input and {outputs.size} output edges give no delay")
    delays, periods = np.array(delays).T
    if np.any(delays <= 0) or np.any(delays > 0.9 * periods):
        raise FitError(f"delays {delays * 1e12} ps are not under a period")
    return float(np.median(delays))


def edge_sensitivities(where, folder, ph0_high_v):
    """{block: delay change in s a millivolt of vdd} of the divider (fb), reference buffer (ref) and out_buffer.

    The out_buffer's figure is that of its edge, rising or falling, that
    moves most.
    """
    folder = Path(folder)
    if not (isinstance(ph0_high_v, (int, float)) and 0.3 < ph0_high_v < 1.0):
        raise FitError(f"ph0 swing of {ph0_high_v!r} V")
    stop = RELEASE + (2 * RATIO + 1.5) * EDGE_CLOCK_S
    text, probes = edge_deck(where, ph0_high_v, stop)
    ngspice.run(text, folder, "edges", end_time=stop)
    time, wave = waves.read_wrdata(folder / "edges.dat", probes)
    (folder / "edges.dat").unlink()
    clock = {kind: waves.crossings(time, wave["v(ph0)"], ph0_high_v / 2, kind) for kind in ("rise", "fall")}
    clock = {kind: edges[edges > RELEASE] for kind, edges in clock.items()}
    reference = waves.crossings(time, wave["v(ref_in)"], where["vdd"] / 2, "rise")
    delays = {}
    for side, supply in zip(EDGE_SIDES, (where["vdd"] - EDGE_STEP_V, where["vdd"] + EDGE_STEP_V)):
        level = supply / 2
        fb = waves.crossings(time, wave[f"v(fb_{side})"], level, "rise")
        delays[("divider", side)] = divider_delay(clock["rise"], fb)
        delays[("reference", side)] = edge_delay(reference, waves.crossings(time, wave[f"v(ref_{side})"], level, "rise"))
        out = wave[f"v(out_{side})"]
        delays[("output_rise", side)] = edge_delay(clock["fall"], waves.crossings(time, out, level, "rise"))
        delays[("output_fall", side)] = edge_delay(clock["rise"], waves.crossings(time, out, level, "fall"))
    step_mv = 2 * EDGE_STEP_V * 1e3
    found = {name: (delays[(name, "high")] - delays[(name, "low")]) / step_mv
             for name in ("divider", "reference", "output_rise", "output_fall")}
    for name, value in found.items():
        LOG.info("%s delay %.3f ps at %.3f V, %.3f ps at %.3f V, %+.4f ps/mV", name, delays[(name, "low")] * 1e12,
                 where["vdd"] - EDGE_STEP_V, delays[(name, "high")] * 1e12, where["vdd"] + EDGE_STEP_V, value * 1e12)
    output = max((found["output_rise"], found["output_fall"]), key=abs)
    return {"divider": found["divider"], "reference": found["reference"], "output": output}


# ---------------------------------------------------------------- all blocks
def period_map(where, folder):
    """(period points, band, code) of dco_fit, logged."""
    periods, band, code = dco_fit(where, Path(folder))
    LOG.info("3.2 GHz at band %d, code %.3f", band, code)
    LOG.info("period points (band, code, ps): %s",
             " ".join(f"({b}, {c}, {p * 1e12:.3f})" for (b, c), p in sorted(periods.items())))
    return tuple((b, c, p) for (b, c), p in sorted(periods.items())), band, code


def arrival_transfer(where, folder, band, code, delay_s):
    """transfer_at's result at the loop's own arrival phase, fb delay_s after a ph0 rise, over ARRIVAL_SKEWS_S."""
    found = transfer_at(where, Path(folder) / "arrival", band, int(round(code)), delay_s, ARRIVAL_SKEWS_S,
                        options=TRANSFER_OPTIONS, drift_skew=ARRIVAL_DRIFT_SKEW_S)
    measured = found[-1]
    LOG.info("transfer at the arrival phase %.3f (fb delay %.2f ps), band %d, code %d: shifts %s ps",
             measured.arrival_phase, delay_s * 1e12, band, int(round(code)),
             " ".join(f"{value * 1e12:+.3f}" for value in found[1]))
    return found


def measure_gain_blocks(where, folder, keep=None):
    """Parameters of the jitter transfer from the DCO, divider and arrival-phase transfer runs alone.

    D(e) is taken at the loop's own arrival phase. The flop offset keeps
    the model's default, so the result serves the jitter transfer and
    nothing that times the flop. keep, where given, is a dict that takes
    the arrival-phase transfer under "arrival".
    """
    folder = Path(folder)
    keep = {} if keep is None else keep
    points, band, code = period_map(where, folder / "dco")
    delay = ring_divider_delay(where, folder / "divider", band, code)
    LOG.info("divider delay %.2f ps", delay * 1e12)
    skews, curve, kp_up, kp_down, keep["arrival"] = arrival_transfer(where, folder, band, code, delay)
    return model.Parameters(where["name"], reference_hz=REFERENCE_HZ, period_points=points,
                            transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve), divider_delay_s=delay,
                            kp_up=kp_up, kp_down=kp_down)


def measure_blocks(where, folder, keep=None):
    """Loop model parameters from block runs at the corner in where, with D(e) in two forms.

    Returns (steepest, arrival). steepest takes D(e) and both gains from
    the steepest of the eight phases of transfer_fit, and arrival from the
    loop's own arrival phase (arrival_transfer). Both share every other
    fit. keep, where given, is a dict that takes the eight-phase transfer
    under "transfer", the arrival-phase transfer under "arrival", and the
    bands with ring rows under "ring_bands".
    """
    folder = Path(folder)
    keep = {} if keep is None else keep
    points, band, code = period_map(where, folder / "dco")
    LOG.info("transfer at band %d, code %d", band, int(round(code)))
    skews, curve, kp_up, kp_down, keep["transfer"] = transfer_fit(where, folder, band, int(round(code)))
    steepest = model.Parameters(where["name"], reference_hz=REFERENCE_HZ, period_points=points,
                                transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve), kp_up=kp_up,
                                kp_down=kp_down)
    steepest, keep["ring_bands"] = lock_band_fit(where, folder / "dco", steepest, (band,))
    delay = ring_divider_delay(where, folder / "divider", band, code)
    LOG.info("divider delay %.2f ps", delay * 1e12)
    offset = flop_offset(where, folder / "flop")
    LOG.info("flop offset %.2f ps", offset * 1e12)
    steepest = dataclasses.replace(steepest, divider_delay_s=delay, flop_offset_s=offset)
    skews, curve, kp_up, kp_down, keep["arrival"] = arrival_transfer(where, folder, band, code, delay)
    arrival = dataclasses.replace(steepest, transfer_skews_s=tuple(skews), transfer_shift_s=tuple(curve),
                                  kp_up=kp_up, kp_down=kp_down)
    return steepest, arrival
