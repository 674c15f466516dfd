#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Loop model fitted at one corner: bandwidth, peaking, lock time
# ------------------------------------------------------------------------------
import logging
import math
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, fit, jitter, model, ngspice, ripple, spur, supply, waves  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def note(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- figures
def loop_figures(parameters, sigma_e_s, steepest=None):
    """Bandwidth, peaking and the slope of D(e) near lock, from parameters and, where given, steepest.

    parameters carries D(e) at the loop's own arrival phase, and steepest
    that of the eight-phase transfer's phase steepest about zero skew.
    """
    figures = {"bandwidth_mhz": model.bandwidth_mhz(parameters, (sigma_e_s,)),
               "peaking_db": model.peaking_db(parameters, (sigma_e_s,)),
               "de_slope": parameters.proportional_gain(0.5e-12)}
    if steepest is not None:
        figures |= {"bandwidth_steepest_mhz": model.bandwidth_mhz(steepest, (sigma_e_s,)),
                    "peaking_steepest_db": model.peaking_db(steepest, (sigma_e_s,)),
                    "de_slope_steepest": steepest.proportional_gain(0.5e-12)}
    for sigma in model.SIGMA_SWEEP_S:
        note(f"sigma_e {sigma * 1e12:.2f} ps: proportional gain {parameters.proportional_gain(sigma):.4f}, "
             f"bandwidth {model.bandwidth_at(parameters, sigma, fit.RATIO) / 1e6:.3f} MHz, "
             f"peaking {model.peaking_at(parameters, sigma, fit.RATIO):.3f} dB")
    return figures


# Noise seeds of the logic runs and the stress level of the DCO's walk
SEEDS           = range(1, 17)
STRESS_JITTER_S = 1.5e-12
HALF_EDGE_S     = 0.5e-12
LOCK_LIMIT_US   = 3.0


def noise_sets(noise):
    """(label, ring walk, edge noise) of the lock runs and of the quiet TRACK runs.

    The lock time must hold with the edge blocks' noise at its bound and at
    zero, because their white noise would otherwise be what breaks up the
    modulator's rests.
    """
    lock = (("lock_bound", noise.walk_s, noise.edge_s), ("lock_zero", noise.walk_s, 0.0),
            ("stress", STRESS_JITTER_S, 0.0))
    track = (("track_zero", noise.walk_s, 0.0), ("track_half", noise.walk_s, HALF_EDGE_S),
             ("track_bound", noise.walk_s, noise.edge_s))
    return lock, track


def logic_cases(parameters, noise):
    """Lock runs and quiet TRACK runs at every noise set, for one Icarus session.

    noise is the corner's jitter.Noise: the ring's walk a reference cycle
    and the white noise of every fb edge.
    """
    from neetick import logic_loop

    lock_sets, track_sets = noise_sets(noise)
    cases = []
    for label, walk, edge in lock_sets:
        for ratio in model.RATIOS:
            for seed in SEEDS:
                cases.append(logic_loop.Case(f"{label}_ratio{ratio}_seed{seed}", parameters, ratio=ratio,
                                             seed=seed, period_jitter_s=walk, jitter_s=edge,
                                             cycles=logic_loop.LOCK_LIMIT_CYCLES,
                                             stop_after_hold=logic_loop.HOLD_CYCLES))

    # TRACK through PRESET at the lock point, with no write to GAIN
    band, code = model.lock_point(parameters, fit.RATIO)
    integer, fraction = divmod(round(code * 2 ** 14), 2 ** 14)
    for label, walk, edge in track_sets:
        for seed in SEEDS:
            cases.append(logic_loop.Case(f"{label}_seed{seed}", parameters, ratio=fit.RATIO, seed=seed,
                                         period_jitter_s=walk, jitter_s=edge,
                                         preset=(band, integer, fraction, 1),
                                         cycles=logic_loop.TRACK_CYCLES))
    return cases


def seed_values(traces, prefix, measure, problems):
    """{case: value} of every seed of one set, or None when a seed failed."""
    from neetick import logic_loop

    values = {}
    for seed in SEEDS:
        name = f"{prefix}_seed{seed}"
        try:
            values[name] = measure(traces.get(name))
        except logic_loop.LogicLoopError as error:
            problems.append(f"{name}: {error}")
    return values if len(values) == len(SEEDS) else None


# Figure names of the noise sets
LOCK_FIGURES  = {"lock_bound": "lock_time_edge_bound_us", "lock_zero": "lock_time_edge_zero_us",
                 "stress": "lock_time_stress_us"}
TRACK_FIGURES = {"track_zero": "", "track_half": "_half", "track_bound": "_bound"}


def logic_figures(traces):
    """Figures of the logic runs by case name, and the problems that stopped any of them."""
    from neetick import logic_loop

    figures = {}
    problems = []
    for label, figure in LOCK_FIGURES.items():
        worst_by_ratio = {}
        for ratio in model.RATIOS:
            times = seed_values(traces, f"{label}_ratio{ratio}", logic_loop.held_lock_us, problems)
            if times is None:
                continue
            name, value = logic_loop.worst(times)
            over = sum(1 for time_us in times.values() if time_us > LOCK_LIMIT_US)
            phases = ", ".join(f"{state} {cycles}" for state, cycles in logic_loop.phase_cycles(traces[name]).items())
            note(f"{label} at ratio {ratio}: worst {name}, lock holds after {value:.3f} us ({phases}); "
                 f"{over} of {len(SEEDS)} seeds over {LOCK_LIMIT_US:g} us")
            worst_by_ratio[name] = value
        if len(worst_by_ratio) == len(model.RATIOS):
            figures[figure] = logic_loop.worst(worst_by_ratio)[1]
    both = [figures.get(LOCK_FIGURES[label]) for label in ("lock_bound", "lock_zero")]
    if None not in both:
        figures["lock_time_us"] = max(both)

    rms = seed_values(traces, "track_bound", logic_loop.track_rms_ps, problems)
    if rms is not None:
        found = logic_loop.worst(rms)
        note(f"track_rms_ps: worst {found[0]}, {found[1]:.3f}")
        figures["track_rms_ps"] = found[1]
    for label, suffix in TRACK_FIGURES.items():
        shares = seed_values(traces, label, logic_loop.above_gear_pct, problems)
        shifts = seed_values(traces, label, logic_loop.highest_gear_shift, problems)
        if shares is None or shifts is None:
            continue
        above, highest = logic_loop.worst(shares), logic_loop.least(shifts)
        note(f"{label}: worst {above[0]}, {above[1]:.2f}% of cycles above the last gear; "
             f"highest gear 2^-{highest[1]} in {highest[0]}")
        figures[f"track_above_last_gear{suffix}_pct"] = above[1]
        figures[f"track_highest_gear{suffix}"] = highest[1]
    return figures, problems


def run_logic(parameters, noise, folder):
    from neetick import logic_loop

    started = cpu_minutes()
    cases = logic_cases(parameters, noise)
    traces = logic_loop.run_cases(cases, folder / "logic")
    note(f"logic runs: {len(cases)} cases in one session, {cpu_minutes() - started:.2f} CPU minutes")
    return logic_figures({case.name: trace for case, trace in zip(cases, traces)})


# ---------------------------------------------------------------- monitor
# Runs from reset at every ratio with MON_CODE at its reset value and the
# target placed at these fractions of a code in the lock band. One run a
# fraction is noiseless, and the seeded runs cycle through the fractions.
MONITOR_FRACTIONS = (0.03, 0.5, 0.97)
MONITOR_CODE      = 8
MONITOR_HOLD      = 256
MONITOR_CYCLES    = 20000


def monitor_noise_sets(noise):
    """(label, ring walk, edge noise) of the seeded monitor runs."""
    return (("monitor_bound", noise.walk_s, noise.edge_s), ("monitor_zero", noise.walk_s, 0.0))


def monitor_cases(parameters, noise):
    from neetick import logic_loop

    def case(name, ratio, band, code, fraction, **settings):
        scale = logic_loop.target_scale(parameters, ratio, band, math.floor(code) + fraction)
        return logic_loop.Case(name, parameters, ratio=ratio, period_scale=scale, monitor_after_hold=MONITOR_HOLD,
                               record_fb=True, cycles=MONITOR_CYCLES, stop_after_hold=logic_loop.HOLD_CYCLES,
                               **settings)

    cases = []
    for ratio in model.RATIOS:
        band, code = model.lock_point(parameters, ratio)
        for fraction in MONITOR_FRACTIONS:
            cases.append(case(f"monitor_ratio{ratio}_fraction{fraction:.2f}", ratio, band, code, fraction))
        for label, walk, edge in monitor_noise_sets(noise):
            for seed in SEEDS:
                fraction = MONITOR_FRACTIONS[(seed - 1) % len(MONITOR_FRACTIONS)]
                cases.append(case(f"{label}_ratio{ratio}_seed{seed}", ratio, band, code, fraction, seed=seed,
                                  period_jitter_s=walk, jitter_s=edge))
    return cases


def monitor_reading(case, trace, reference_hz):
    """(band, expected count, count held before the request, MON_COUNT, MON_GAIN) of one run."""
    from neetick import monitor

    if len(trace["requests"]) != 1 or len(trace["done_cycles"]) != 1:
        raise monitor.MonitorError(f"{case.name}: requests at {trace['requests']}, "
                                   f"counts done at {trace['done_cycles']}")
    request = trace["requests"][0]
    first, end = monitor.frequency_window(trace["state"], request)
    window_hz = monitor.mean_fb_hz(trace["fb_rises"], first, end)
    held_hz = monitor.mean_fb_hz(trace["fb_rises"], request - MONITOR_HOLD, request)
    return (trace["band"][request], monitor.expected_count(window_hz, reference_hz),
            monitor.expected_count(held_hz, reference_hz),
            monitor.count_of(monitor.read(trace, monitor.MON_COUNT)),
            monitor.gain_of(monitor.read(trace, monitor.MON_GAIN)))


def monitor_figures(where, parameters, noise, folder, ring_bands=()):
    """Worst frequency and gain errors of the monitor's readings over every run.

    The frequency reading is held against the mean fb frequency over its
    own counting window. The gain reading is held against the count
    difference that two transistor runs of the ring give at the band in
    use, codes MON_CODE and MON_CODE + 16, scaled as the case's plant is.
    """
    from neetick import logic_loop, monitor

    started = cpu_minutes()
    cases = monitor_cases(parameters, noise)
    traces = logic_loop.run_cases(cases, folder / "monitor")
    logic_minutes = cpu_minutes() - started
    readings = {case.name: (case, *monitor_reading(case, trace, parameters.reference_hz))
                for case, trace in zip(cases, traces)}

    # Ring runs at both gain codes of every band locked at
    points = sorted({(band, code) for _, band, *_ in readings.values()
                     for code in (MONITOR_CODE, MONITOR_CODE + monitor.GAIN_CODES)})
    frequencies = fit.dco_run(where, points, folder, "monitor_gain")
    periods = fit.check_periods(points, frequencies)
    locked = sorted({band for band, _ in points})
    note(f"monitor runs locked at bands {locked}; the plant holds ring rows at bands {list(ring_bands)}")

    frequency_errors = {}
    gain_errors = {}
    for name, (case, band, expected, held, count, gain) in readings.items():
        low, high = (periods[(band, code)] * case.period_scale
                     for code in (MONITOR_CODE, MONITOR_CODE + monitor.GAIN_CODES))
        expected_gain = monitor.expected_gain(low, high, case.ratio, parameters.reference_hz)
        frequency_errors[name] = abs(monitor.error_pct(count, expected))
        gain_errors[name] = abs(monitor.error_pct(gain, expected_gain))
        if "_fraction" in name:
            note(f"{name}: band {band}, MON_COUNT {count} against {expected:.2f} over its window "
                 f"({held:.2f} held before), MON_GAIN {gain} against {expected_gain:.2f} from the ring")

    for label, *_ in monitor_noise_sets(noise):
        for ratio in model.RATIOS:
            names = [f"{label}_ratio{ratio}_seed{seed}" for seed in SEEDS]
            frequency = logic_loop.worst({name: frequency_errors[name] for name in names})
            gain = logic_loop.worst({name: gain_errors[name] for name in names})
            shift = max(abs(readings[name][2] - readings[name][3]) for name in names)
            note(f"{label} at ratio {ratio}: frequency worst {frequency[0]} {frequency[1]:.4f}%, gain worst "
                 f"{gain[0]} {gain[1]:.3f}%; window and held counts differ by up to {shift:.2f}")

    worst_frequency = logic_loop.worst(frequency_errors)
    worst_gain = logic_loop.worst(gain_errors)
    note(f"monitor over {len(cases)} runs: frequency worst {worst_frequency[0]} {worst_frequency[1]:.4f}%, "
         f"gain worst {worst_gain[0]} {worst_gain[1]:.3f}%; {logic_minutes:.2f} CPU minutes in Icarus, "
         f"{cpu_minutes() - started:.2f} with the ring runs")
    return {"monitor_freq_err_pct": worst_frequency[1], "monitor_gain_err_pct": worst_gain[1]}


# ---------------------------------------------------------------- random jitter
# The ISF and .noise runs cost about 4.5 CPU minutes, so the bench makes them
# at the row's corner only and takes the other corners' noise from their
# recorded estimates (make jitter CORNER=...).
JITTER_CORNERS = ("ss_0p665v_125c",)


def jitter_figures(where, parameters, folder, nominal=None):
    """(figures, noise) of the corner: estimated here at JITTER_CORNERS, recorded elsewhere.

    nominal, the Setting of the regulated supply at nominal vdco, gives the
    ring's supply for the noise decks and the load of the regulator's noise
    run at JITTER_CORNERS.
    """
    if where["name"] not in JITTER_CORNERS:
        noise = jitter.recorded(where["name"])
        note(f"noise of {where['name']} as recorded: sigma_e {noise.sigma_e_s * 1e12:.3f} ps, "
             f"walk {noise.walk_s * 1e12:.3f} ps a cycle, fb edges {noise.edge_s * 1e12:.3f} ps")
        quantized = jitter.quantization(parameters)
        note(f"quantization worst at fraction {quantized.fraction:.2f}")
        return {"quantization_ps": quantized.in_band_s * 1e12, "sigma_e_ps": noise.sigma_e_s * 1e12}, noise

    if nominal is None:
        raise jitter.JitterError("the estimate needs the regulated supply's operating point")
    started = cpu_minutes()
    noise = regulator_noise(where, folder / "regulator_noise", nominal)
    note(f"regulator and vref noise at vdco: {noise_summary(noise)}; {cpu_minutes() - started:.2f} CPU minutes")
    estimate, table = jitter.estimate(where, parameters, folder / "jitter", nominal.vdco_v, noise)
    jitter.write_table(table, folder / "jitter" / "phase_noise.csv")
    report_estimate(estimate)
    note(f"jitter estimate: {cpu_minutes() - started:.2f} CPU minutes with the regulator's noise run")
    figures = {"jitter_ps": estimate.jitter_s * 1e12, "quantization_ps": estimate.quantization_s * 1e12,
               "sigma_e_ps": estimate.sigma_e_s * 1e12, "regulator_jitter_ps": estimate.regulator_s * 1e12}
    return figures, estimate.noise()


def report_estimate(estimate):
    """The estimate's parts on stderr, and the line for the recorded table of neetick.jitter."""
    note(f"random jitter estimate at {estimate.corner} (.noise and ISF), band {estimate.band}, code {estimate.code}")
    note(f"    ISF of ph0: gamma rms {estimate.gamma_rms:.4f}, gamma dc {estimate.gamma_dc:.4f}, "
         f"qmax {estimate.qmax_c * 1e15:.2f} fC")
    note("    gamma dc weighted by each group's flicker: "
         + ", ".join(f"{name} {value:.4f}" for name, value in estimate.gamma_dc_groups.items()))
    note(f"    free ring {estimate.ring_hz / 1e9:.4f} GHz, {estimate.ring_power_w * 1e6:.1f} uW from the ring's "
         f"own supply, {estimate.phase_noise_1mhz_dbc:.2f} dBc/Hz at 1 MHz, walk {estimate.walk_s * 1e12:.4f} ps "
         f"a reference cycle")
    note(f"    figure of merit at 1 MHz {estimate.figure_of_merit_db:.2f} dB, ideal ring's bound "
         f"{estimate.bound_db:.2f} dB")
    note("    fb edges: " + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in estimate.edge_s.items()))
    note(f"    sigma_e {estimate.sigma_e_s * 1e12:.4f} ps; quantization error {estimate.quantization_error_s * 1e12:.4f} ps")
    note(f"    1 to 200 MHz: DCO {estimate.dco_s * 1e12:.4f} ps (white {estimate.dco_white_s * 1e12:.4f}, "
         f"flicker {estimate.dco_flicker_s * 1e12:.4f}), "
         f"edges {estimate.edges_out_s * 1e12:.4f} ps, quantization {estimate.quantization_s * 1e12:.4f} ps "
         f"(fraction {estimate.quantization_fraction:.2f}), regulator and vref {estimate.regulator_s * 1e12:.4f} ps "
         f"through {estimate.supply_gain_pct_per_mv:.4f} %/mV, total {estimate.jitter_s * 1e12:.4f} ps")
    noise = estimate.noise()
    note(f"    recorded: {estimate.corner!r}: ({noise.sigma_e_s:.4e}, {noise.walk_s:.4e}, {noise.edge_s:.4e}),")


def jitter_main():
    """make jitter: the estimate alone, on the corner's typed-in fits."""
    started = time.time()
    try:
        where = ngspice.corner()
        folder = Path(where["folder"])
        folder.mkdir(parents=True, exist_ok=True)
        parameters = model.parameters_for(where["name"])
        band, code = model.lock_point(parameters, fit.RATIO)
        nominal = operating_point(where, folder / "regulated", band, round(code))
        noise = regulator_noise(where, folder / "regulator_noise", nominal)
        estimate, table = jitter.estimate(where, parameters, folder / "jitter", nominal.vdco_v, noise)
        jitter.write_table(table, folder / "jitter" / "phase_noise.csv")
    except (ngspice.SimulationError, waves.WaveError, model.ModelError, jitter.JitterError, ImportError) as error:
        note(f"jitter estimate failed: {error}")
        return 1
    except Exception as error:  # the regulator's runs raise their own errors
        note(f"jitter estimate failed: {type(error).__name__}: {error}")
        return 1
    report_estimate(estimate)
    for name, value in (("jitter_ps", estimate.jitter_s), ("quantization_ps", estimate.quantization_s),
                        ("sigma_e_ps", estimate.sigma_e_s), ("walk_ps", estimate.walk_s)):
        print(f"{name} = {value * 1e12:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    note(f"wall time {time.time() - started:.0f} s")
    return 0


# ---------------------------------------------------------------- regulated supply
# Every run of the regulator goes through neetick.regulator, and every call
# of it is made here. The ring's load and gain are taken at the model's lock
# band and whole code, with vdco held at vref's level, which lies within a
# few millivolts of the loaded level.
OFFSET_SEEDS  = tuple(range(1, 33))
OFFSET_SIGMAS = 3
LOW_SUPPLY_V  = 0.655
NOISE_HZ      = tuple(float(f) for f in np.geomspace(1e3, 200e6, 54))


@dataclass
class Setting:
    """The regulated supply at one vref and vdd: the ring's load and gains and the regulator's transfer."""
    label: str
    vref_v: float
    vdd_v: float
    vdco_v: float
    load: object
    gain_pct_per_mv: float
    direct_pct_per_mv: float = math.nan
    transfer: np.ndarray = None

    def sensitivity(self):
        """Complex sensitivity of the ring's frequency to vdd, %/mV, at each of ripple.FREQUENCIES_HZ."""
        return self.gain_pct_per_mv * np.asarray(self.transfer, dtype=complex) + self.direct_pct_per_mv


def operating_point(where, folder, band, code, vref_v=supply.VREF_V, vdd_v=None, label="nominal"):
    """Setting with the ring's load and gain against vdco and the loaded vdco, without transfers."""
    from neetick import regulator

    vdd_v = where["vdd"] if vdd_v is None else vdd_v
    load, gain = regulator.ring_load(where, Path(folder) / "load", band, code, vref_v)
    vdco = float(regulator.loaded_vdco(where, Path(folder) / "loaded", load, vref_v, vdd_v))
    return Setting(label, vref_v, vdd_v, vdco, load, float(gain))


def transfers(where, folder, setting, band, code):
    """setting with the direct path at its vdco and the vdd-to-vdco transfer at every ripple frequency."""
    from neetick import regulator

    setting.direct_pct_per_mv = float(regulator.direct_path_pct_per_mv(where, Path(folder) / "direct", band, code,
                                                                       setting.vdco_v))
    setting.transfer = np.asarray(regulator.supply_transfer(where, Path(folder) / "transfer", setting.load,
                                                            setting.vref_v, setting.vdd_v,
                                                            list(ripple.FREQUENCIES_HZ)), dtype=complex)
    if setting.transfer.shape != (len(ripple.FREQUENCIES_HZ),) or not np.all(np.isfinite(setting.transfer)):
        raise ripple.RippleError(f"the supply transfer has {setting.transfer.size} finite values "
                                 f"for {len(ripple.FREQUENCIES_HZ)} frequencies")
    return setting


def low_supply(where, folder, vdd_v):
    """where with its header's vdd set to vdd_v, in a header of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(dco.with_supply(Path(where["header"]).read_text(), vdd_v))
    return dict(where, header=header, vdd=vdd_v)


def regulated_supply(where, folder, band, code):
    """(nominal Setting, +3 sigma Setting, offset sigma in V) at the lock band and whole code.

    The raised setting puts vref 3 sigma of vdco's offset high, with vdd at
    LOW_SUPPLY_V, where the pass device has least headroom.
    """
    from neetick import regulator

    folder = Path(folder)
    nominal = transfers(where, folder / "nominal", operating_point(where, folder / "nominal", band, code), band, code)
    sigma = float(regulator.offset_sigma_v(where, folder / "offset", nominal.load, OFFSET_SEEDS))
    if not (math.isfinite(sigma) and 0 < sigma < 0.05):
        raise ripple.RippleError(f"an offset sigma of {sigma!r} V is not a regulator's")
    low = low_supply(where, folder / "raised", LOW_SUPPLY_V)
    raised = operating_point(low, folder / "raised", band, code, supply.VREF_V + OFFSET_SIGMAS * sigma,
                             LOW_SUPPLY_V, f"+{OFFSET_SIGMAS} sigma")
    return nominal, transfers(low, folder / "raised", raised, band, code), sigma


def regulator_noise(where, folder, setting):
    """jitter.SupplyNoise of vdco at the setting's load, vref driven through its source resistance."""
    from neetick import regulator

    density = regulator.output_noise(where, Path(folder), setting.load, list(NOISE_HZ))
    return jitter.SupplyNoise(np.array(NOISE_HZ), np.asarray(density, dtype=float), setting.gain_pct_per_mv)


def noise_summary(noise):
    at = [1e6, 10e6, 100e6]
    values = np.exp(np.interp(np.log(at), np.log(noise.frequency_hz), np.log(np.maximum(noise.density_v, 1e-30))))
    return ", ".join(f"{value * 1e9:.3f} nV/rtHz at {frequency / 1e6:g} MHz" for frequency, value in zip(at, values))


def supply_settings_figures(settings, sigma):
    figures = {"regulator_offset_sigma_mv": sigma * 1e3}
    for setting in settings:
        magnitude = np.abs(setting.sensitivity())
        suffix = "" if setting is settings[0] else "_3sigma"
        figures |= {f"vdco{suffix}_v": setting.vdco_v, f"ring_vdco{suffix}_pct_per_mv": setting.gain_pct_per_mv,
                    f"direct{suffix}_pct_per_mv": setting.direct_pct_per_mv,
                    f"regulated{suffix}_pct_per_mv": float(np.max(magnitude))}
        note(f"regulated supply, {setting.label}: vref {setting.vref_v:.5f} V, vdd {setting.vdd_v:.3f} V, vdco "
             f"{setting.vdco_v:.5f} V, ring {setting.gain_pct_per_mv:.4f} %/mV against vdco, direct "
             f"{setting.direct_pct_per_mv:.5f} %/mV")
        for frequency, transfer, value in zip(ripple.FREQUENCIES_HZ, setting.transfer, setting.sensitivity()):
            note(f"    {frequency / 1e6:g} MHz: vdd to vdco {20 * math.log10(max(abs(transfer), 1e-12)):.2f} dB "
                 f"at {math.degrees(np.angle(transfer)):.1f} deg, ring {abs(value):.5f} %/mV "
                 f"at {math.degrees(np.angle(value)):.1f} deg")
    return figures


def edge_figures(where, folder, vdco_v):
    """(figures, ripple.Edges) of the divider, reference buffer and out_buffer delays against vdd."""
    found = fit.edge_sensitivities(where, folder, vdco_v)
    edges = ripple.Edges(divider_s_per_mv=found["divider"], reference_s_per_mv=found["reference"],
                         output_s_per_mv=found["output"])
    figures = {f"{name}_ps_per_mv": value * 1e12 for name, value in
               (("divider", found["divider"]), ("ref_buffer", found["reference"]), ("out_buffer", found["output"]))}
    return figures, edges


# ---------------------------------------------------------------- supply ripple
def ripple_cases(noise):
    """{name: (seed, fb-edge noise, ring walk)}: noiseless, and 16 seeds with the corner's noise."""
    cases = {"zero": (1, 0.0, 0.0)}
    cases |= {f"noise_seed{seed}": (seed, noise.edge_s, noise.walk_s) for seed in SEEDS}
    return cases


def supply_figures(parameters, noise, settings, edges):
    """supply_jitter_ps, its output twin and ripple_lol_events from the loop model with the regulated ring rippled.

    Every setting's sensitivity moves the ring's period, and edges move the
    fb, ref and output edges, at each ripple frequency and amplitude.
    """
    started = cpu_minutes()
    band, code = model.lock_point(parameters, fit.RATIO)
    cases = ripple_cases(noise)
    figure = {}
    for setting in settings:
        for ripple_mv in ripple.RIPPLES_MV:
            for frequency, sensitivity in zip(ripple.FREQUENCIES_HZ, setting.sensitivity()):
                results = {name: ripple.run(parameters, band, code, sensitivity, ripple_mv, frequency, *case,
                                            edges=edges)
                           for name, case in cases.items()}
                name, found = ripple.worst(results)
                note(f"ripple {ripple_mv:g} mV at {frequency / 1e6:g} MHz, {setting.label}: peak {found.peak_ps:.1f} ps, "
                     f"rms {found.rms_ps:.2f} ps ({name}), output rms {found.output_rms_ps:.2f} ps, lol events "
                     f"{found.lol_events}, noiseless rms {results['zero'].rms_ps:.2f} ps")
                if ripple_mv == ripple.FIGURE_MV:
                    figure[(setting.label, frequency)] = found
        lol = ripple.lol_band({frequency: found for (label, frequency), found in figure.items()
                               if label == setting.label})
        note(f"lol at {ripple.FIGURE_MV:g} mV, {setting.label}: "
             + (f"{lol[0] / 1e6:g} to {lol[1] / 1e6:g} MHz" if lol else "none"))
    note(f"supply ripple runs: {cpu_minutes() - started:.2f} CPU minutes")
    return {"supply_jitter_ps": max(found.rms_ps for found in figure.values()),
            "supply_output_jitter_ps": max(found.output_rms_ps for found in figure.values()),
            "ripple_lol_events": max(found.lol_events for found in figure.values())}


# ---------------------------------------------------------------- bench frame
BENCH_ERRORS = (ngspice.SimulationError, waves.WaveError, dco.DcoError, fit.FitError, model.ModelError,
                jitter.JitterError, ripple.RippleError)


def corner_folder():
    where = ngspice.corner()
    folder = Path(where["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    return where, folder


def finish(figures, started, status):
    """Every figure as name = value, then the bench's CPU time; returns status."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    note(f"wall time {time.time() - started:.0f} s")
    return status


# ---------------------------------------------------------------- bandwidth bench
def bandwidth_main():
    """The bandwidth bench: DCO and transfer fits and the jitter transfer at the corner's recorded sigma_e."""
    logging.basicConfig(stream=sys.stderr, level=logging.INFO, format="%(message)s")
    started = time.time()
    figures = {}
    status = 0
    try:
        where, folder = corner_folder()
        parameters = fit.measure_gain_blocks(where, folder, keep=(blocks := {}))
        band, code = model.lock_point(parameters, fit.RATIO)
        noise = jitter.recorded(where["name"])
        note(f"3.2 GHz at band {band}, code {code:.3f}; recorded sigma_e {noise.sigma_e_s * 1e12:.3f} ps")
        figures = {"kp_up": parameters.kp_up, "kp_down": parameters.kp_down,
                   "arrival_phase": blocks["arrival"].arrival_phase,
                   "divider_delay_ps": parameters.divider_delay_s * 1e12}
        figures |= loop_figures(parameters, noise.sigma_e_s)
    except BENCH_ERRORS as error:
        note(f"bandwidth bench failed: {error}")
        status = 1
    return finish(figures, started, status)


def record(parameters):
    """The fitted parameters as Python, for the typed-in table of neetick.model."""
    # signoff reads every 'name = number' line of the log, so none is written here
    note("fitted parameters (period points, transfer skews and shifts, divider delay, Kp up and down):")
    note(f"    {tuple((b, c, float(f'{p:.6e}')) for b, c, p in parameters.period_points)!r}")
    note(f"    {tuple(float(f'{s:.4e}') for s in parameters.transfer_skews_s)!r}")
    note(f"    {tuple(float(f'{s:.4e}') for s in parameters.transfer_shift_s)!r}")
    note(f"    {parameters.divider_delay_s:.4e} {parameters.kp_up:.4f} {parameters.kp_down:.4f}")


# ---------------------------------------------------------------- reference spur
def spur_figures(transfer, parameters):
    """Reference spur of the kick that the PFD's pulses leave at lock.

    The kick is taken at zero skew and at the flop offset, where the model
    holds the loop, at every arrival phase of the transfer.
    """
    kick = spur.lock_kick_s(transfer, (0.0, parameters.flop_offset_s))
    level = spur.sideband_dbc(kick, fit.RATIO * fit.REFERENCE_HZ)
    at_zero = spur.lock_kick_s(transfer, (0.0,))
    note(f"kick at lock {kick * 1e12:+.3f} ps (zero skew {at_zero * 1e12:+.3f} ps, flop offset "
         f"{parameters.flop_offset_s * 1e12:+.2f} ps), reference spur {level:.2f} dBc")
    return {"ref_spur_dbc": level}


# ---------------------------------------------------------------- main
def main():
    logging.basicConfig(stream=sys.stderr, level=logging.INFO, format="%(message)s")
    started = time.time()
    figures = {}
    status = 0
    try:
        where, folder = corner_folder()
        parameters, arrival = fit.measure_blocks(where, folder, keep=(blocks := {}))
        note(f"block fits: {cpu_minutes():.2f} CPU minutes")
        record(parameters)
        for ratio in model.RATIOS:
            band, code = model.lock_point(parameters, ratio)
            note(f"ratio {ratio}: lock point at band {band}, code {code:.3f}, code step "
                 f"{parameters.code_step_s(band, code) * 1e12:.4f} ps; ring rows at bands {list(blocks['ring_bands'])}")
        band, code = model.lock_point(parameters, fit.RATIO)
        note(f"3.2 GHz at band {band}, code {code:.3f}; code step {parameters.code_step_s(band, code) * 1e12:.4f} ps; "
             f"divider delay {parameters.divider_delay_s * 1e12:.2f} ps; flop offset {parameters.flop_offset_s * 1e12:.2f} ps")
        figures |= {"kp_up": parameters.kp_up, "kp_down": parameters.kp_down,
                    "kp_up_arrival": arrival.kp_up, "kp_down_arrival": arrival.kp_down,
                    "arrival_phase": blocks["arrival"].arrival_phase,
                    "divider_delay_ps": parameters.divider_delay_s * 1e12}
        started = cpu_minutes()
        settings = regulated_supply(where, folder / "regulated", band, round(code))
        figures |= supply_settings_figures(settings[:2], settings[2])
        note(f"regulated supply runs: {cpu_minutes() - started:.2f} CPU minutes")
        noise_figures, noise = jitter_figures(where, parameters, folder, settings[0])
        figures |= noise_figures
        figures |= loop_figures(arrival, noise.sigma_e_s, steepest=parameters)
        started = cpu_minutes()
        found, edges = edge_figures(where, folder / "edges", settings[0].vdco_v)
        figures |= found
        note(f"edge delay runs: {cpu_minutes() - started:.2f} CPU minutes")
        figures |= supply_figures(parameters, noise, settings[:2], edges)
        logic, problems = run_logic(parameters, noise, folder)
        figures |= logic
        figures |= monitor_figures(where, parameters, noise, folder, blocks["ring_bands"])
        figures |= spur_figures(blocks["transfer"], parameters)
        for problem in problems:
            note(f"model bench failed: {problem}")
        status = 1 if problems else 0
    except BENCH_ERRORS as error:
        note(f"model bench failed: {error}")
        status = 1
    except ImportError as error:
        note(f"model bench failed: a measurement it needs is missing ({error})")
        status = 1
    except Exception as error:  # the logic harness raises its own errors
        note(f"model bench failed: {type(error).__name__}: {error}")
        status = 1

    return finish(figures, started, status)


if __name__ == "__main__":
    MAINS = {"--jitter": jitter_main, "--fits": bandwidth_main}
    sys.exit(next((MAINS[flag] for flag in sys.argv[1:] if flag in MAINS), main)())
