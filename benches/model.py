#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Loop model fitted at one corner: bandwidth, peaking, lock time
# ------------------------------------------------------------------------------
import logging
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, fit, jitter, model, ngspice, ripple, spur, waves  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def note(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- figures
def loop_figures(parameters, sigma_e_s):
    figures = {"bandwidth_mhz": model.bandwidth_mhz(parameters, (sigma_e_s,)),
               "peaking_db": model.peaking_db(parameters, (sigma_e_s,))}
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


def jitter_figures(where, parameters, folder):
    """(figures, noise) of the corner: estimated here at JITTER_CORNERS, recorded elsewhere."""
    if where["name"] not in JITTER_CORNERS:
        noise = jitter.recorded(where["name"])
        note(f"noise of {where['name']} as recorded: sigma_e {noise.sigma_e_s * 1e12:.3f} ps, "
             f"walk {noise.walk_s * 1e12:.3f} ps a cycle, fb edges {noise.edge_s * 1e12:.3f} ps")
        quantized = jitter.quantization(parameters)
        note(f"quantization worst at fraction {quantized.fraction:.2f}")
        return {"quantization_ps": quantized.in_band_s * 1e12, "sigma_e_ps": noise.sigma_e_s * 1e12}, noise

    started = cpu_minutes()
    estimate, table = jitter.estimate(where, parameters, folder / "jitter")
    jitter.write_table(table, folder / "jitter" / "phase_noise.csv")
    report_estimate(estimate)
    note(f"jitter estimate: {cpu_minutes() - started:.2f} CPU minutes")
    figures = {"jitter_ps": estimate.jitter_s * 1e12, "quantization_ps": estimate.quantization_s * 1e12,
               "sigma_e_ps": estimate.sigma_e_s * 1e12}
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
         f"(fraction {estimate.quantization_fraction:.2f}), total {estimate.jitter_s * 1e12:.4f} ps")
    noise = estimate.noise()
    note(f"    recorded: {estimate.corner!r}: ({noise.sigma_e_s:.4e}, {noise.walk_s:.4e}, {noise.edge_s:.4e}),")


def jitter_main():
    """make jitter: the estimate alone, on the corner's typed-in fits."""
    started = time.time()
    try:
        where = ngspice.corner()
        folder = Path(where["folder"])
        folder.mkdir(parents=True, exist_ok=True)
        estimate, table = jitter.estimate(where, model.parameters_for(where["name"]), folder / "jitter")
        jitter.write_table(table, folder / "jitter" / "phase_noise.csv")
    except (ngspice.SimulationError, waves.WaveError, model.ModelError, jitter.JitterError) as error:
        note(f"jitter estimate failed: {error}")
        return 1
    report_estimate(estimate)
    for name, value in (("jitter_ps", estimate.jitter_s), ("quantization_ps", estimate.quantization_s),
                        ("sigma_e_ps", estimate.sigma_e_s), ("walk_ps", estimate.walk_s)):
        print(f"{name} = {value * 1e12:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    note(f"wall time {time.time() - started:.0f} s")
    return 0


# ---------------------------------------------------------------- supply ripple
def ripple_cases(noise):
    """{name: (seed, fb-edge noise, ring walk)}: noiseless, and 16 seeds with the corner's noise."""
    cases = {"zero": (1, 0.0, 0.0)}
    cases |= {f"noise_seed{seed}": (seed, noise.edge_s, noise.walk_s) for seed in SEEDS}
    return cases


def supply_figures(where, parameters, noise, folder):
    """supply_jitter_ps from the loop model with the ring's period rippled, and the ring's sensitivity."""
    started = cpu_minutes()
    band, code = model.lock_point(parameters, fit.RATIO)
    sensitivity = fit.supply_fit(where, folder / "supply", band, round(code))
    note(f"ring supply sensitivity at band {band}, code {round(code)}: {sensitivity:.4f} %/mV")

    cases = ripple_cases(noise)
    figure = {}
    for ripple_mv in ripple.RIPPLES_MV:
        for frequency in ripple.FREQUENCIES_HZ:
            results = {name: ripple.run(parameters, band, code, sensitivity, ripple_mv, frequency, *case)
                       for name, case in cases.items()}
            name, found = ripple.worst(results)
            note(f"ripple {ripple_mv:g} mV at {frequency / 1e6:g} MHz: peak {found.peak_ps:.1f} ps, "
                 f"rms {found.rms_ps:.2f} ps ({name}), lol events {found.lol_events}, noiseless rms "
                 f"{results['zero'].rms_ps:.2f} ps")
            if ripple_mv == ripple.FIGURE_MV:
                figure[frequency] = found
    lol = ripple.lol_band(figure)
    note(f"lol at {ripple.FIGURE_MV:g} mV: " + (f"{lol[0] / 1e6:g} to {lol[1] / 1e6:g} MHz" if lol else "none"))
    note(f"supply ripple runs: {cpu_minutes() - started:.2f} CPU minutes")
    return {"supply_pct_per_mv": sensitivity, "supply_jitter_ps": max(found.rms_ps for found in figure.values())}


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
        parameters = fit.measure_gain_blocks(where, folder)
        band, code = model.lock_point(parameters, fit.RATIO)
        noise = jitter.recorded(where["name"])
        note(f"3.2 GHz at band {band}, code {code:.3f}; recorded sigma_e {noise.sigma_e_s * 1e12:.3f} ps")
        figures = {"kp_up": parameters.kp_up, "kp_down": parameters.kp_down,
                   "de_slope": parameters.proportional_gain(0.5e-12)}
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
        parameters = fit.measure_blocks(where, folder, keep=(blocks := {}))
        record(parameters)
        for ratio in model.RATIOS:
            band, code = model.lock_point(parameters, ratio)
            note(f"ratio {ratio}: lock point at band {band}, code {code:.3f}, code step "
                 f"{parameters.code_step_s(band, code) * 1e12:.4f} ps; ring rows at bands {list(blocks['ring_bands'])}")
        band, code = model.lock_point(parameters, fit.RATIO)
        note(f"3.2 GHz at band {band}, code {code:.3f}; code step {parameters.code_step_s(band, code) * 1e12:.4f} ps; "
             f"divider delay {parameters.divider_delay_s * 1e12:.2f} ps; flop offset {parameters.flop_offset_s * 1e12:.2f} ps")
        figures["kp_up"] = parameters.kp_up
        figures["kp_down"] = parameters.kp_down
        figures["de_slope"] = parameters.proportional_gain(0.5e-12)
        noise_figures, noise = jitter_figures(where, parameters, folder)
        figures |= noise_figures
        figures |= loop_figures(parameters, noise.sigma_e_s)
        figures |= supply_figures(where, parameters, noise, folder)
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
