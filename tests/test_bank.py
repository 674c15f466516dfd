# ------------------------------------------------------------------------------
# test_bank.py  Tests of the bank weight figures and the bank bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from neetick import bank

ROOT = Path(__file__).resolve().parent.parent
UNIT = 9.5e-15
FIXED = 400e-15
BINARY = UNIT * 2.0 ** np.arange(bank.BITS)


# ---------------------------------------------------------------- helpers
def table(bits, levels=len(bank.LEVELS)):
    """Node capacitance of every state at every level for bits switched on a fixed load."""
    row = np.concatenate([[FIXED], FIXED + np.asarray(bits, dtype=float)])
    return np.tile(row, (levels, 1))


def log_text(values):
    lines = ["Circuit: bank testbench", "Doing analysis at TEMP = 25"]
    for level, row in enumerate(values):
        for state, value in enumerate(row):
            lines.append(f"cap_{level}_{state} = {value:.8e}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- known answers
def test_binary_bank_reads_zero():
    rows = bank.switched(table(BINARY))
    assert rows == pytest.approx(np.tile(BINARY, (len(bank.LEVELS), 1)), rel=1e-12)
    assert bank.worst_weight_error(rows)[0] == pytest.approx(0, abs=1e-9)


def test_ten_percent_heavy_bit_reads_ten():
    bits = BINARY.copy()
    bits[2] *= 1.10
    errors = bank.weight_errors(bits)
    assert errors == pytest.approx([0, 0, 10, 0, 0], abs=1e-9)
    assert bank.worst_weight_error(bank.switched(table(bits))) == (pytest.approx(10), (0, 2))


def test_light_bit_reads_as_a_positive_deviation():
    bits = BINARY.copy()
    bits[3] *= 0.97
    assert bank.worst_weight_error(bank.switched(table(bits)))[0] == pytest.approx(3)


def test_msb_on_the_eight_unit_plate_reads_fifty():
    bits = BINARY.copy()
    bits[4] = BINARY[3]
    worst, (_, bit) = bank.worst_weight_error(bank.switched(table(bits)))
    assert worst == pytest.approx(50)
    assert bit == 4


def test_factor_of_two_in_the_lsb_shows_on_every_bit():
    bits = BINARY.copy()
    bits[0] *= 2
    assert bank.weight_errors(bits) == pytest.approx([0, -50, -50, -50, -50])


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1), (3, 4), (4, 3)])
def test_swapped_bits_fail_in_both_orders(first, second):
    bits = BINARY.copy()
    bits[first], bits[second] = bits[second], bits[first]
    worst, (_, bit) = bank.worst_weight_error(bank.switched(table(bits)))
    assert worst == pytest.approx(100)
    assert bit == min(first, second)


@pytest.mark.parametrize("bad_level", [0, len(bank.LEVELS) - 1])
def test_worst_level_is_found_in_either_order(bad_level):
    values = table(BINARY)
    values[bad_level, 1 + 3] += 0.03 * BINARY[3]
    values[len(bank.LEVELS) - 1 - bad_level, 1 + 2] += 0.02 * BINARY[2]
    worst, (level, bit) = bank.worst_weight_error(bank.switched(values))
    assert worst == pytest.approx(3)
    assert (level, bit) == (bad_level, 3)


def test_swing_mean_averages_the_levels():
    values = table(BINARY)
    values[0, 1:] += BINARY
    assert bank.swing_mean(bank.switched(values)) == pytest.approx(BINARY * (1 + 1 / len(bank.LEVELS)))


def test_band_dnl_of_a_heavy_msb():
    bits = BINARY.copy()
    bits[4] *= 1.05
    assert bank.band_dnl(bank.switched(table(bits))) == pytest.approx(0.8)
    assert bank.band_dnl(bank.switched(table(BINARY))) == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------- log reading
def test_log_reads_back_as_written():
    values = table(BINARY)
    values[2, 3] *= 1.01
    assert bank.capacitances(log_text(values)) == pytest.approx(values, rel=1e-7)


def test_missing_line_fails():
    text = log_text(table(BINARY)).replace("cap_3_5 =", "cap_3_x =")
    with pytest.raises(bank.BankError, match="cap_3_5"):
        bank.capacitances(text)


@pytest.mark.parametrize("garbled", ["nan", "-1.0e-14", "0", "1.0e-14fF"])
def test_garbled_value_fails(garbled):
    text = log_text(table(BINARY)).replace("cap_1_2 = " + f"{FIXED + BINARY[1]:.8e}", f"cap_1_2 = {garbled}")
    assert f"cap_1_2 = {garbled}" in text
    with pytest.raises(bank.BankError):
        bank.capacitances(text)


def test_empty_log_fails():
    with pytest.raises(bank.BankError):
        bank.capacitances("")


@pytest.mark.parametrize("bits", [
    [UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT],
    [0.0, 2 * UNIT, 4 * UNIT, 8 * UNIT, 16 * UNIT],
    [-UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT, 16 * UNIT],
    [UNIT, np.nan, 4 * UNIT, 8 * UNIT, 16 * UNIT],
])
def test_bad_bits_fail(bits):
    with pytest.raises(bank.BankError):
        bank.weight_errors(bits)


def test_bad_tables_fail():
    with pytest.raises(bank.BankError):
        bank.switched(np.ones((5, bank.STATES - 1)))
    with pytest.raises(bank.BankError):
        bank.worst_weight_error(np.empty((0, bank.BITS)))


# ---------------------------------------------------------------- deck and bench
def test_deck_turns_on_one_bit_a_bank():
    where = {"header": Path("h.spice"), "netlist": Path("n.spice"), "vdd": 0.7}
    text = bank.deck(where)
    banks = [line.split() for line in text.split("\n") if line.startswith("x")]
    assert len(banks) == bank.STATES
    for state, words in enumerate(banks):
        assert words[2:2 + bank.BITS] == ["high" if state == bit + 1 else "0" for bit in range(bank.BITS)]
        assert words[-1] == "cap_bank"
    assert "set num_threads=1" in text
    assert "rshunt=1e9" in text
    assert text.count("\nac lin") == len(bank.LEVELS)
    assert "alter vbias dc = 0.285\n" in text
    assert "vsupply vdco 0 0.57\n" in text and "vhigh   high 0 {vdd}\n" in text
    assert all(words[-3] == "vdco" for words in banks)


@pytest.mark.parametrize("vdco", [0.0, 1.2, "0.57", None])
def test_deck_off_a_ring_supply_fails(vdco):
    with pytest.raises(bank.BankError):
        bank.deck({"header": Path("h.spice"), "netlist": Path("n.spice"), "vdd": 0.7}, vdco)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, str(ROOT / "benches/bank.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "weight_error_pct" not in done.stdout
