# ------------------------------------------------------------------------------
# agreement.py  Step-response agreement of transistors and model
# ------------------------------------------------------------------------------
import numpy as np


class AgreementError(Exception):
    """A trajectory or step that can't be compared."""


def _trajectory(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"{what} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 3:
        raise AgreementError(f"{what} needs three points or more")
    if not np.all(np.isfinite(array)):
        raise AgreementError(f"{what} holds a value that is not finite")
    return array


def fit_decay(errors_s):
    """Least-squares (a, c) of e[n+1] = a e[n] + c over one trajectory."""
    errors = _trajectory(errors_s, "the trajectory")
    before, after = errors[:-1], errors[1:]
    if np.ptp(before) == 0:
        raise AgreementError("the trajectory does not move, so a and c can't be told apart")
    matrix = np.column_stack([before, np.ones_like(before)])
    (a, c), *_ = np.linalg.lstsq(matrix, after, rcond=None)
    return float(a), float(c)


def _step(step_s):
    try:
        step = float(step_s)
    except (TypeError, ValueError):
        raise AgreementError(f"step {step_s!r} is not a number") from None
    if not np.isfinite(step) or step == 0:
        raise AgreementError("the step is zero or not finite")
    return step


def trajectory_error_pct(transistor_s, model_s, step_s):
    """Largest |transistor - model| as a percentage of |step|."""
    transistor = _trajectory(transistor_s, "the transistor trajectory")
    modelled = _trajectory(model_s, "the model trajectory")
    if transistor.size != modelled.size:
        raise AgreementError(f"{transistor.size} transistor points against {modelled.size} model points")
    return float(np.max(np.abs(transistor - modelled)) / abs(_step(step_s)) * 100)


def gain_error_pct(transistor_s, model_s):
    """Difference of the fitted loop gain 1 - a, transistor against model, as a percentage of the model's."""
    transistor, _ = fit_decay(transistor_s)
    modelled, _ = fit_decay(model_s)
    if not 0 < 1 - modelled <= 2:
        raise AgreementError(f"the model trajectory's decay a = {modelled:.4g} is not that of a loop that settles")
    return abs(modelled - transistor) / (1 - modelled) * 100


def model_error_pct(transistor_s, model_s, step_s):
    """The larger of the trajectory difference and the loop-gain difference, in percent.

    Over a dozen cycles after a large step a weak proportional path stays
    close to the model's trajectory, so the fitted gain is compared as well.
    """
    return max(trajectory_error_pct(transistor_s, model_s, step_s), gain_error_pct(transistor_s, model_s))
