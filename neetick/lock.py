# ------------------------------------------------------------------------------
# lock.py  Phase error and code settling of a closed-loop run
# ------------------------------------------------------------------------------
import numpy as np

from .waves import WaveError, crossings, phase_errors


def last_window(reference_edges, feedback_edges, lock_levels, count, window):
    """Phase errors at the last count reference edges, and whether lock was high at each.

    lock_levels holds the lock flag sampled at each reference edge (True or
    False). Returns (errors in seconds, held) where held is True only if lock
    was high at every edge of the window.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    lock_levels = np.asarray(lock_levels, dtype=bool)
    if reference_edges.size != lock_levels.size:
        raise WaveError("one lock sample is needed for each reference edge")
    if reference_edges.size < count:
        raise WaveError(f"the run has {reference_edges.size} reference edges, fewer than the {count} judged")
    chosen = reference_edges[-count:]
    errors = phase_errors(chosen, feedback_edges, window)
    return errors, bool(np.all(lock_levels[-count:]))


def lock_error(errors):
    """Largest phase error magnitude over the window."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise WaveError("no phase errors")
    return float(np.max(np.abs(errors)))


def static_error(errors, flop_offset):
    """Magnitude of the mean phase error plus the flop's mismatch offset (both seconds)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise WaveError("no phase errors")
    if not np.isfinite(flop_offset) or flop_offset < 0:
        raise WaveError(f"the flop's offset must be a magnitude, not {flop_offset!r}")
    return float(abs(np.mean(errors)) + flop_offset)


def code_residual(codes, target, preset):
    """Distance of the settled mean code from target, as a percentage of the preset's distance.

    0 % means the loop came exactly to target, 100 % that it never moved, and
    more than 100 % that it moved the wrong way.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise WaveError("no code samples")
    start = preset - target
    if abs(start) < 1e-6:
        raise WaveError("the preset equals the target, so settling can't be judged")
    return 100.0 * abs(float(np.mean(codes)) - target) / abs(start)


# ---------------------------------------------------------------- pin timing
def edge_times(time, signal, vdd, edge):
    """Half-supply crossing and 20 to 80 % time of every whole edge of one sense.

    Returns (crossings, transition times) in seconds, one pair per edge.
    """
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge is rise or fall, not {edge!r}")
    middle = crossings(time, signal, 0.5 * vdd, edge)
    low = crossings(time, signal, 0.2 * vdd, edge)
    high = crossings(time, signal, 0.8 * vdd, edge)
    first, last = (low, high) if edge == "rise" else (high, low)
    centres, spans = [], []
    for centre in middle:
        before = first[first <= centre]
        after = last[last >= centre]
        if before.size == 0 or after.size == 0:
            continue
        centres.append(centre)
        spans.append(after[0] - before[-1])
    if not centres:
        raise WaveError(f"no whole {edge} edge")
    return np.array(centres), np.array(spans)


def pin_figures(time, fb, fbb, vdd, start):
    """Median skew and edge times of fb and fbb at the flop's pins after start.

    skew is the fall of fbb minus the rise of fb at half supply, so a positive
    skew means fbb is late.
    """
    rises, rise_spans = edge_times(time, fb, vdd, "rise")
    falls, fall_spans = edge_times(time, fb, vdd, "fall")
    bar_falls, bar_fall_spans = edge_times(time, fbb, vdd, "fall")
    bar_rises, bar_rise_spans = edge_times(time, fbb, vdd, "rise")
    chosen = rises > start
    if not np.any(chosen):
        raise WaveError(f"no fb rise after {start:.4g} s")
    skews = []
    for rise in rises[chosen]:
        nearest = bar_falls[np.argmin(np.abs(bar_falls - rise))]
        if abs(nearest - rise) > 100e-12:
            raise WaveError(f"no fbb fall near the fb rise at {rise:.4g} s")
        skews.append(nearest - rise)
    return {"skew": float(np.median(skews)),
            "fb_rise": float(np.median(rise_spans[chosen])),
            "fb_fall": float(np.median(fall_spans[falls > start])),
            "fbb_fall": float(np.median(bar_fall_spans[bar_falls > start])),
            "fbb_rise": float(np.median(bar_rise_spans[bar_rises > start]))}


def divider_pins(time, ph0, fb, fbb, vdd, start):
    """pin_figures plus the delays from the ring's rising ph0 to fb rising and fbb falling."""
    found = pin_figures(time, fb, fbb, vdd, start)
    ring = crossings(time, ph0, 0.5 * vdd, "rise")
    rises = crossings(time, fb, 0.5 * vdd, "rise")
    bar_falls = crossings(time, fbb, 0.5 * vdd, "fall")
    delays, bar_delays = [], []
    for rise in rises[rises > start]:
        before = ring[ring < rise]
        nearest = bar_falls[np.argmin(np.abs(bar_falls - rise))]
        if before.size == 0:
            continue
        delays.append(rise - before[-1])
        bar_delays.append(nearest - before[-1])
    if not delays:
        raise WaveError(f"no ring edge before an fb rise after {start:.4g} s")
    found["fb_delay"] = float(np.median(delays))
    found["fbb_delay"] = float(np.median(bar_delays))
    return found


def line_charge(time, current, start, stop):
    """Charge (C) that a source delivers between start and stop, as a magnitude."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"fewer than three points between {start:.4g} s and {stop:.4g} s")
    return float(abs(np.trapezoid(current[inside], time[inside])))


# ---------------------------------------------------------------- transistor run checks
def ring_counts(ring_edges, feedback_edges):
    """Rising ring edges between each pair of successive rising fb edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise WaveError("fewer than two fb edges")
    return np.array([np.count_nonzero((ring_edges > begin) & (ring_edges <= end))
                     for begin, end in zip(feedback_edges[:-1], feedback_edges[1:])])


def check_correction(errors, step, cycles=3):
    """Raise unless the errors start on the side of step and shrink toward zero.

    errors are fb minus ref (s) from the first cycle after a step; step is the
    jump that the step puts on the error (s). Each of the first cycles must
    bring the error closer to zero without crossing it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1 or not np.all(np.isfinite(errors)):
        raise WaveError(f"a step needs {cycles + 1} finite errors")
    if step == 0:
        raise WaveError("a step of zero can't be judged")
    sign = np.sign(step)
    if sign * errors[0] < 0.5 * abs(step):
        raise WaveError(f"the error after a step of {step:.3g} s is {errors[0]:.3g} s")
    for now, following in zip(errors[:cycles], errors[1:cycles + 1]):
        if not 0 <= sign * following < sign * now:
            raise WaveError(f"the error went from {now:.3g} s to {following:.3g} s after a step of {step:.3g} s")
