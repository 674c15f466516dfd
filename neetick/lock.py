# ------------------------------------------------------------------------------
# lock.py  Phase error and code settling of a closed-loop run
# ------------------------------------------------------------------------------
import numpy as np

from .waves import WaveError, phase_errors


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
