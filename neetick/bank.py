# ------------------------------------------------------------------------------
# bank.py  Switched capacitance and binary weights of the bank
# ------------------------------------------------------------------------------
import numpy as np

from neetick import ngspice, supply

BITS = 5
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
FREQUENCY = 100e6
STATES = BITS + 1


class BankError(Exception):
    """A bank reading that the weights can't be taken from."""


# ---------------------------------------------------------------- deck
def deck(where, vdco_v=supply.VREF_V):
    """One .ac run at each bias level over six banks: every bit off, then each bit alone on.

    Every bank node hangs on its own zero-volt source from one bias source,
    so the imaginary part of that source's current is the node's capacitance.
    The banks sit on vdco_v, as in the ring, and their bits are driven to
    vdd. The levels are the middles of five equal parts of the ring's swing
    from 0 to vdco_v, so their mean is the charge over the swing divided by
    vdco_v.
    """
    if not (isinstance(vdco_v, (int, float)) and 0.3 < vdco_v < 0.8):
        raise BankError(f"vdco of {vdco_v!r} V is not a ring supply")
    lines = ["* bank testbench: switched capacitance of every bit", *ngspice.preamble(where), "",
             f"vsupply vdco 0 {vdco_v:.6g}",
             "vhigh   high 0 {vdd}",
             f"vbias   bias 0 dc {LEVELS[0] * vdco_v:.6g} ac 1", ""]
    for state in range(STATES):
        bits = ["high" if state == bit + 1 else "0" for bit in range(BITS)]
        lines.append(f"vm{state} bias n{state} 0")
        lines.append(f"x{state} n{state} {' '.join(bits)} vdco 0 cap_bank")
    lines += ["", ".options rshunt=1e9", "", ".control", "set num_threads=1", "option numdgt=8"]
    for level, share in enumerate(LEVELS):
        lines += [f"alter vbias dc = {share * vdco_v:.6g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for state in range(STATES):
            name = f"cap_{level}_{state}"
            lines += [f"let {name} = imag(i(vm{state}))/(2*pi*{FREQUENCY:g})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading
def capacitances(log):
    """Node capacitance in F of every state at every level, read from the run's log, as [level, state]."""
    found = ngspice.values(log)
    table = np.empty((len(LEVELS), STATES))
    for level in range(len(LEVELS)):
        for state in range(STATES):
            name = f"cap_{level}_{state}"
            if name not in found:
                raise BankError(f"{name} is missing from the log")
            table[level, state] = found[name]
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BankError("a node capacitance is not finite or not positive")
    return table


def switched(table):
    """Each bit's capacitance on minus every bit off, as [level, bit]."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != STATES or table.shape[0] < 1:
        raise BankError(f"needs a table of {STATES} states a level, got shape {table.shape}")
    return table[:, 1:] - table[:, :1]


# ---------------------------------------------------------------- weights
def weight_errors(bits):
    """Deviation in % of each bit from 2^i times the LSB, at one level."""
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (BITS,):
        raise BankError(f"needs {BITS} bit capacitances, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)) or bits[0] <= 0:
        raise BankError("a bit capacitance is not finite, or the LSB is not positive")
    return 100 * (bits / (bits[0] * 2.0 ** np.arange(BITS)) - 1)


def worst_weight_error(rows):
    """Largest deviation in % of any bit from its weight over the levels, and its (level, bit)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 1:
        raise BankError(f"needs a row of bits at each level, got shape {rows.shape}")
    errors = np.abs(np.array([weight_errors(row) for row in rows]))
    level, bit = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return float(errors[level, bit]), (int(level), int(bit))


def swing_mean(rows):
    """Each bit's capacitance averaged over the levels, which is its charge over the swing per volt."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != BITS or not np.all(np.isfinite(rows)):
        raise BankError(f"needs finite rows of {BITS} bits, got shape {rows.shape}")
    return rows.mean(axis=0)


def band_dnl(rows):
    """Largest departure in LSBs of a band step from the LSB's own, from the swing mean of each bit."""
    mean = swing_mean(rows)
    if not mean[0] > 0:
        raise BankError("the LSB is not positive")
    bands = np.array([sum(mean[bit] for bit in range(BITS) if (band >> bit) & 1) for band in range(2 ** BITS)])
    steps = np.diff(bands) / mean[0]
    return float(np.max(np.abs(steps - 1)))

