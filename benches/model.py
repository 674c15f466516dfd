#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Loop model fitted at one corner: bandwidth, peaking, lock time
# ------------------------------------------------------------------------------
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from neetick import dco, fit, model, ngspice, waves  # noqa: E402


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def note(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- figures
def loop_figures(parameters):
    figures = {"bandwidth_mhz": model.bandwidth_mhz(parameters), "peaking_db": model.peaking_db(parameters)}
    for sigma in model.SIGMA_SWEEP_S:
        note(f"sigma_e {sigma * 1e12:.2f} ps: proportional gain {parameters.proportional_gain(sigma):.4f}, "
             f"bandwidth {model._bandwidth_at(parameters, sigma, fit.RATIO) / 1e6:.3f} MHz, "
             f"peaking {model._peaking_at(parameters, sigma, fit.RATIO):.3f} dB")
    return figures


def lock_time(parameters, folder):
    """Worst lock time over the three ratios, from the logic driving the model."""
    from neetick import logic_loop

    times = {}
    for ratio in model.RATIOS:
        times[ratio] = logic_loop.lock_time_us(parameters, ratio, folder / f"logic_ratio{ratio}", seed=1)
        note(f"ratio {ratio}: lock holds after {times[ratio]:.3f} us")
    return max(times.values())


def record(parameters):
    """The fitted parameters as Python, for the typed-in table of neetick.model."""
    note("fitted parameters:")
    note(f"    period_points={tuple((b, c, float(f'{p:.6e}')) for b, c, p in parameters.period_points)!r},")
    note(f"    transfer_skews_s={tuple(float(f'{s:.4e}') for s in parameters.transfer_skews_s)!r},")
    note(f"    transfer_shift_s={tuple(float(f'{s:.4e}') for s in parameters.transfer_shift_s)!r},")
    note(f"    divider_delay_s={parameters.divider_delay_s:.4e}, flop_offset_s={parameters.flop_offset_s:.4e},")
    note(f"    kp_up={parameters.kp_up:.4f}, kp_down={parameters.kp_down:.4f},")


# ---------------------------------------------------------------- main
def main():
    started = time.time()
    figures = {}
    status = 0
    try:
        where = ngspice.corner()
        folder = Path(where["folder"])
        folder.mkdir(parents=True, exist_ok=True)
        parameters = fit.measure_blocks(where, folder)
        record(parameters)
        band, code = model.lock_point(parameters, fit.RATIO)
        note(f"3.2 GHz at band {band}, code {code:.3f}; code step {parameters.code_step_s(band, code) * 1e12:.4f} ps; "
             f"divider delay {parameters.divider_delay_s * 1e12:.2f} ps; flop offset {parameters.flop_offset_s * 1e12:.2f} ps")
        figures["kp_up"] = parameters.kp_up
        figures["kp_down"] = parameters.kp_down
        figures["de_slope"] = parameters.proportional_gain(0.5e-12)
        figures |= loop_figures(parameters)
        figures["lock_time_us"] = lock_time(parameters, folder)
    except (ngspice.SimulationError, waves.WaveError, dco.DcoError, fit.FitError, model.ModelError) as error:
        note(f"model bench failed: {error}")
        status = 1
    except ImportError as error:
        note(f"model bench failed: a measurement it needs is missing ({error})")
        status = 1
    except Exception as error:  # the logic harness raises its own errors
        note(f"model bench failed: {type(error).__name__}: {error}")
        status = 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if dco.GEAR_RERUNS:
        note(f"rerun with gear: {', '.join(dco.GEAR_RERUNS)}")
    note(f"wall time {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
