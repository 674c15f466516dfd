# ------------------------------------------------------------------------------
# test_size_dco_legs.py  Tests of the fine half-leg picker
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from neetick import dco

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("size_dco_legs", ROOT / "tools" / "size_dco_legs.py")
legs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(legs)

BUILT = (ROOT / "circuits" / "dco_stage.sp").read_text()

# The picker writes two-device stacks, which the built stage no longer has
TWO_DEVICE = {("n", leg): (2, 1, 1 if leg < 6 else 2 if leg < 12 else 3) for leg in range(16)}
TWO_DEVICE.update({("p", leg): (2, 1, 1) for leg in range(16)})
STAGE = (BUILT[:BUILT.index("* " + "-" * 64 + " fine legs, pull-down")] + legs.render(TWO_DEVICE) + "\n"
         + BUILT[BUILT.index(".ends dco_stage"):])
T0 = 512e-12
TARGET = legs.STEP_SCALE * T0 / 512


# ---------------------------------------------------------------- helpers
def staircase(scale=None):
    """Frequencies whose step k is TARGET times scale[k] (1 where not given)."""
    steps = np.full(dco.FINE_CODES - 1, TARGET)
    for step, factor in (scale or {}).items():
        steps[step - 1] *= factor
    periods = T0 - np.concatenate(([0.0], np.cumsum(steps)))
    return list(1 / periods)


def menu():
    """Conductance proportional to the switch fins, which is all the picker compares."""
    return {side: {(1, switch): float(switch) for switch in legs.SWITCH_FINS} for side in legs.STACK}


def uniform(switch=2):
    return {(side, leg): (2, 1, switch) for side in legs.STACK for leg in range(legs.LEGS)}


# ---------------------------------------------------------------- netlist
def test_stage_is_read_and_rendered_back_unchanged():
    choice = legs.read_choice(STAGE)
    assert len(choice) == 32
    assert legs.with_choice(STAGE, choice) == STAGE


def test_new_switch_fins_reach_the_netlist():
    choice = legs.read_choice(STAGE)
    choice[("n", 3)] = (2, 1, 7)
    assert legs.read_choice(legs.with_choice(STAGE, choice))[("n", 3)] == (2, 1, 7)


def test_built_stage_with_parallel_data_devices_is_refused():
    with pytest.raises(ValueError, match="not one series stack"):
        legs.read_choice(BUILT)


def test_half_leg_without_a_switch_fails():
    text = "\n".join(line for line in STAGE.split("\n") if not line.startswith("Nfp9s"))
    with pytest.raises(ValueError, match="P9"):
        legs.read_choice(text)


# ---------------------------------------------------------------- picking
def test_legs_on_target_keep_their_switch():
    picked, rows = legs.pick(uniform(), staircase(), menu())
    assert picked == uniform()
    assert len(rows) == 31
    assert rows[0][4] == pytest.approx(TARGET)


def test_double_step_halves_the_switch_and_half_step_doubles_it():
    picked, _ = legs.pick(uniform(4), staircase({1: 2.0, 4: 0.5}), menu())
    assert picked[("n", 0)] == (2, 1, 2)
    assert picked[("p", 1)] == (2, 1, 8)
    assert picked[("n", 1)] == (2, 1, 4)


def test_unreached_last_pull_up_copies_the_one_before():
    choice = uniform()
    choice[("p", 14)] = (2, 1, 5)
    picked, _ = legs.pick(choice, staircase({30: 5 / 2}), menu())
    assert picked[("p", 14)] == (2, 1, 2)
    assert picked[("p", 15)] == picked[("p", 14)]


@pytest.mark.parametrize("frequencies", [staircase()[:31], staircase()[::-1], staircase()[:-1] + [float("nan")]],
                         ids=["short", "reversed", "nan"])
def test_garbled_staircase_fails(frequencies):
    with pytest.raises(ValueError):
        legs.pick(uniform(), frequencies, menu())


def test_other_stack_depth_fails():
    choice = uniform()
    choice[("n", 2)] = (3, 1, 2)
    with pytest.raises(ValueError, match="N2"):
        legs.pick(choice, staircase(), menu())
