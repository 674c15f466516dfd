# ------------------------------------------------------------------------------
# test_agreement.py  Agreement measure on synthetic step trajectories
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from neetick import agreement, model

DRIFT_S = -2.45e-12                     # half a code off, at 3.2 GHz
STEPS_S = {4: 150e-12, 16: -150e-12}
CYCLES  = 30


def transistor_run(leg_scale):
    """A loop whose legs act leg_scale times as strongly as the model's."""
    typed = model.parameters_for("tt_0p70v_25c")
    scaled = model.Parameters(typed.corner, period_points=typed.period_points,
                              transfer_skews_s=typed.transfer_skews_s,
                              transfer_shift_s=tuple(leg_scale * value for value in typed.transfer_shift_s),
                              divider_delay_s=typed.divider_delay_s)
    return model.step_response(scaled, STEPS_S, CYCLES, DRIFT_S)


def worst_difference(trajectory):
    """Each step's trajectory against the model with its own fitted drift, the worst."""
    parameters = model.parameters_for("tt_0p70v_25c")
    bounds = ((4, 16), (16, CYCLES))
    worst = 0.0
    for first, last in bounds:
        piece = trajectory[first:last]
        _, drift = agreement.fit_decay(piece)
        modelled = model.step_response(parameters, {}, len(piece), drift, start_error_s=piece[0])
        worst = max(worst, agreement.model_error_pct(piece, modelled, STEPS_S[first]))
    return worst


# ---------------------------------------------------------------- decay fit
def test_fit_decay_recovers_a_and_c():
    errors = [40e-12]
    for _ in range(12):
        errors.append(0.87 * errors[-1] - 2e-12)
    a, c = agreement.fit_decay(errors)
    assert a == pytest.approx(0.87, rel=1e-9)
    assert c == pytest.approx(-2e-12, rel=1e-6)


def test_fit_decay_sees_a_reversed_sign():
    errors = [10e-12]
    for _ in range(8):
        errors.append(1.13 * errors[-1])
    assert agreement.fit_decay(errors)[0] == pytest.approx(1.13, rel=1e-9)


# ---------------------------------------------------------------- model error
def test_matching_trajectory_with_drift_passes():
    assert worst_difference(transistor_run(1.0)) < 10


def test_dead_proportional_path_fails():
    assert worst_difference(transistor_run(0.0)) > 20


def test_legs_at_sixty_percent_fail():
    assert worst_difference(transistor_run(0.6)) > 20


def test_legs_at_one_and_a_half_fail():
    assert worst_difference(transistor_run(1.5)) > 20


def test_trajectory_error_is_a_share_of_the_step():
    assert agreement.trajectory_error_pct([0, 10e-12, 5e-12], [0, 0, 5e-12], -100e-12) == pytest.approx(10)
    assert agreement.trajectory_error_pct([0, 0, 5e-12], [0, 10e-12, 5e-12], 100e-12) == pytest.approx(10)


def decaying(a, start=150e-12, drift=-2e-12, cycles=12):
    errors = [start]
    for _ in range(cycles - 1):
        errors.append(a * errors[-1] + drift)
    return errors


def test_gain_error_is_a_share_of_the_model_gain():
    assert agreement.gain_error_pct(decaying(0.94), decaying(0.88)) == pytest.approx(50)
    assert agreement.gain_error_pct(decaying(0.82), decaying(0.88)) == pytest.approx(50)
    assert agreement.gain_error_pct(decaying(0.88), decaying(0.94)) == pytest.approx(100)


def test_model_error_takes_the_larger_part():
    slow, model_trajectory = decaying(0.94), decaying(0.88)
    trajectory = agreement.trajectory_error_pct(slow, model_trajectory, 150e-12)
    assert trajectory < 50
    assert agreement.model_error_pct(slow, model_trajectory, 150e-12) == pytest.approx(50)
    shifted = [value + 45e-12 for value in model_trajectory]
    assert agreement.model_error_pct(shifted, model_trajectory, 150e-12) == pytest.approx(30)


def test_a_model_that_does_not_settle_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.gain_error_pct(decaying(0.88), decaying(1.05))


# ---------------------------------------------------------------- garbled input
@pytest.mark.parametrize("transistor, modelled, step", [
    ([0, 1e-12, 2e-12], [0, 1e-12], 1e-10),
    ([0, 1e-12], [0, 1e-12], 1e-10),
    ([0, math.nan, 2e-12], [0, 1e-12, 2e-12], 1e-10),
    ([0, 1e-12, 2e-12], [0, math.inf, 2e-12], 1e-10),
    ([0, 1e-12, 2e-12], [0, 1e-12, 2e-12], 0.0),
    ([0, 1e-12, 2e-12], [0, 1e-12, 2e-12], math.nan),
    ([0, 1e-12, 2e-12], [0, 1e-12, 2e-12], "step"),
    ("abc", [0, 1e-12, 2e-12], 1e-10),
])
def test_garbled_comparison_fails(transistor, modelled, step):
    with pytest.raises(agreement.AgreementError):
        agreement.model_error_pct(transistor, modelled, step)
    with pytest.raises(agreement.AgreementError):
        agreement.trajectory_error_pct(transistor, modelled, step)


@pytest.mark.parametrize("errors", [[], [1e-12, 2e-12], [1e-12, math.nan, 2e-12], [[1e-12, 2e-12, 3e-12]],
                                    [5e-12, 5e-12, 5e-12]])
def test_garbled_trajectory_fails(errors):
    with pytest.raises(agreement.AgreementError):
        agreement.fit_decay(errors)
