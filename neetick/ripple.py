# ------------------------------------------------------------------------------
# ripple.py  Closed-loop phase error under supply ripple
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from neetick import model

# ---------------------------------------------------------------- ripple runs
# Every frequency has a whole number of periods in the 4000 judged cycles at
# 400 MHz, so the rms of a steady sine error comes out exact.
FREQUENCIES_HZ = tuple(f * 1e6 for f in (0.1, 0.2, 0.5, 0.8, 1.0, 1.6, 2.0, 3.2, 5.0, 8.0, 10.0, 20.0, 50.0, 100.0))
RIPPLES_MV     = (1.0, 10.0)
FIGURE_MV      = 10.0
SETTLE_CYCLES  = 1000
JUDGED_CYCLES  = 4000
RATIO          = 8


class RippleError(Exception):
    """A ripple setting or a run that gives no figure."""


@dataclass(frozen=True)
class Result:
    peak_ps: float
    rms_ps: float
    lol_events: int
    output_rms_ps: float = math.nan


@dataclass(frozen=True)
class Edges:
    """Delay change of the blocks on vdd that time an edge, in s a millivolt of vdd."""
    divider_s_per_mv: float = 0.0
    reference_s_per_mv: float = 0.0
    output_s_per_mv: float = 0.0

    def __post_init__(self):
        for name in ("divider_s_per_mv", "reference_s_per_mv", "output_s_per_mv"):
            value = _number(getattr(self, name), name)
            if abs(value) > 1e-12:
                raise RippleError(f"{name} of {value!r} s/mV is not a gate delay's supply sensitivity")


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise RippleError(f"{what} {value!r} is not a finite number")
    return float(value)


def _sensitivity(value):
    if isinstance(value, (complex, np.complexfloating)):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise RippleError(f"sensitivity {value!r} is not a finite number")
        return complex(value)
    return complex(_number(value, "sensitivity"))


def _settings(ripple_mv, frequency_hz, reference_hz, cycles):
    ripple = _number(ripple_mv, "ripple")
    frequency = _number(frequency_hz, "ripple frequency")
    reference = _number(reference_hz, "reference frequency")
    if not (reference > 0 and 0 < frequency < reference / 2):
        raise RippleError(f"ripple at {frequency!r} Hz is not between 0 and half of {reference!r} Hz")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise RippleError(f"cycles {cycles!r} is not a positive whole number")
    return ripple, 2 * math.pi * frequency / reference, int(cycles)


def period_scales(sensitivity_pct_per_mv, ripple_mv, frequency_hz, reference_hz, cycles):
    """{cycle: DCO period scale} for a sine ripple of ripple_mv peak on the supply.

    sensitivity_pct_per_mv is the ring's frequency change against the
    supply's sine, positive when the frequency rises with the supply. A
    complex sensitivity (a regulated ring) follows the sine with its own
    phase. The ripple is averaged over each reference cycle, because the
    plant holds one period a cycle and the phase it gains is the period's
    mean.
    """
    sensitivity = _sensitivity(sensitivity_pct_per_mv)
    ripple, omega, cycles = _settings(ripple_mv, frequency_hz, reference_hz, cycles)
    edges = np.arange(cycles + 1) * omega + math.atan2(sensitivity.imag, sensitivity.real)
    mean_sine = (np.cos(edges[:-1]) - np.cos(edges[1:])) / omega
    frequency_scale = 1 + abs(sensitivity) / 100 * ripple * mean_sine
    if np.any(frequency_scale <= 0.5) or np.any(frequency_scale >= 2.0):
        raise RippleError(f"{ripple} mV at {sensitivity} %/mV moves the ring by more than a factor of 2")
    return dict(enumerate((1 / frequency_scale).tolist()))


def edge_ripple(ripple_mv, frequency_hz, reference_hz, cycles):
    """Supply ripple in mV at the reference edge that closes each cycle, edge n + 1 for cycle n."""
    ripple, omega, cycles = _settings(ripple_mv, frequency_hz, reference_hz, cycles)
    return ripple * np.sin(omega * (np.arange(cycles) + 1))


def error_figures(errors_s, lol_cycles, judged_from, output_s=None):
    """Result of the errors from cycle judged_from on, and the lol events there.

    output_s, where given, is the output edge's error each cycle, whose rms
    over the same cycles is the Result's output_rms_ps.
    """
    if errors_s is None:
        raise RippleError("no phase errors")
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or isinstance(judged_from, bool) or int(judged_from) != judged_from \
            or not 0 <= judged_from <= errors.size - 2:
        raise RippleError(f"{errors.size} errors do not hold two judged cycles from cycle {judged_from!r}")
    judged = errors[int(judged_from):]
    if not np.all(np.isfinite(judged)):
        raise RippleError("a judged phase error is not a number")
    events = [_number(cycle, "lol cycle") for cycle in lol_cycles]
    output_rms = math.nan
    if output_s is not None:
        output = np.asarray(output_s, dtype=float)
        if output.shape != errors.shape or not np.all(np.isfinite(output[int(judged_from):])):
            raise RippleError("the output errors do not match the phase errors")
        output_rms = float(np.sqrt(np.mean(output[int(judged_from):] ** 2))) * 1e12
    return Result(peak_ps=float(np.max(np.abs(judged))) * 1e12,
                  rms_ps=float(np.sqrt(np.mean(judged ** 2))) * 1e12,
                  lol_events=sum(1 for cycle in events if cycle >= judged_from), output_rms_ps=output_rms)


def worst(results):
    """(name of the largest rms, Result of the largest peak, rms, lol count and output rms, each over every run)."""
    results = dict(results)
    if not results:
        raise RippleError("no ripple runs to choose from")
    for name, result in results.items():
        if not isinstance(result, Result) or not (math.isfinite(result.peak_ps) and math.isfinite(result.rms_ps)):
            raise RippleError(f"run {name!r} has no finite result")
    name = max(results, key=lambda key: results[key].rms_ps)
    return name, Result(peak_ps=max(r.peak_ps for r in results.values()), rms_ps=results[name].rms_ps,
                        lol_events=max(r.lol_events for r in results.values()),
                        output_rms_ps=max(r.output_rms_ps for r in results.values()))


def run(parameters, band, code, sensitivity_pct_per_mv, ripple_mv, frequency_hz, seed=1, edge_s=0.0, walk_s=0.0,
        edges=None):
    """Result of one closed-loop run in TRACK at GAIN's reset gears with the ring's period rippled.

    edges, an Edges, moves the fb and ref edges at the flop by their
    blocks' delay change at each reference edge, and the output edge by
    the output buffer's. The output error is the ring's own error against
    the reference plus that move.
    """
    edges = Edges() if edges is None else edges
    cycles = SETTLE_CYCLES + JUDGED_CYCLES
    scales = period_scales(sensitivity_pct_per_mv, ripple_mv, frequency_hz, parameters.reference_hz, cycles)
    supply = edge_ripple(ripple_mv, frequency_hz, parameters.reference_hz, cycles)
    offsets = (edges.divider_s_per_mv - edges.reference_s_per_mv) * supply
    loop = model.run_loop(parameters, cycles, band, code, ratio=RATIO, seed=seed, jitter_s=edge_s,
                          period_jitter_s=walk_s, period_steps=scales,
                          error_offsets_s=dict(enumerate(offsets.tolist())))
    output = loop.errors - offsets + edges.output_s_per_mv * supply
    return error_figures(loop.errors, loop.lol_cycles, SETTLE_CYCLES, output)


def lol_band(found):
    """(lowest, highest) ripple frequency whose runs set lol, or None where none did."""
    hit = [frequency for frequency, result in found.items() if result.lol_events > 0]
    return (min(hit), max(hit)) if hit else None
