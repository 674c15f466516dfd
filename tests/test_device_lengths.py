# ------------------------------------------------------------------------------
# test_device_lengths.py  Gate length, fins and multipliers of every circuit
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits" / "behavioural").glob("*.sp"))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


# ---------------------------------------------------------------- parser
def logical_lines(text):
    """(first line number, text) of every card, with continuations joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line.strip()))
    return cards


def value(text):
    """A SPICE number such as 20n or 2e-8, or None when it is not a plain number."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        return None
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def parameters(card):
    return {key.lower(): item for key, item in re.findall(r"(\w+)\s*=\s*(\S+)", card)}


def subcircuits(texts):
    names = set()
    for text in texts:
        for _, card in logical_lines(text):
            if card.lower().startswith(".subckt"):
                names.add(card.split()[1].lower())
    return names


def faults(text, own):
    """Every device rule broken in one circuit text, as readable strings."""
    found = []
    for number, card in logical_lines(text):
        name = card.split()[0]
        given = parameters(card)
        if name[0] in "Nn":
            length = value(given["l"]) if "l" in given else None
            if length is None or abs(length - 20e-9) > 1e-15:
                found.append(f"line {number}: {name} has l={given.get('l', 'missing')}, not 20n")
            fins = value(given["nfin"]) if "nfin" in given else None
            if fins is None or fins < 1 or fins != int(fins):
                found.append(f"line {number}: {name} has nfin={given.get('nfin', 'missing')}, not a whole number")
        elif name[0] in "Xx" and "m" in given:
            words = [word for word in card.split() if "=" not in word]
            if words[-1].lower() in own:
                found.append(f"line {number}: {name} puts m= on the project's subcircuit {words[-1]}")
    return found


# ---------------------------------------------------------------- the circuits
def test_there_are_circuits_to_read():
    assert len(CIRCUITS) >= 10


# Listed misses: none at present. A circuit named here is expected to fail.
LONG_DEVICES = set()


def listed(path):
    if path.name in LONG_DEVICES:
        return pytest.param(path, marks=pytest.mark.xfail(strict=True, reason="listed miss: devices longer than 20 nm"))
    return path


@pytest.mark.parametrize("path", [listed(path) for path in CIRCUITS], ids=lambda path: path.name)
def test_every_device_is_20nm_with_whole_fins(path):
    own = subcircuits(circuit.read_text() for circuit in CIRCUITS)
    assert faults(path.read_text(), own) == []


# ---------------------------------------------------------------- the parser on planted texts
OWN = {"cell"}


def test_20nm_device_passes():
    assert faults("N1 d g s b nmos_lvt l=20n nfin=3\n", OWN) == []


def test_40nm_device_fails():
    assert len(faults("N1 d g s b nmos_lvt l=40n nfin=3\n", OWN)) == 1


def test_length_given_in_metres_is_read():
    assert faults("N1 d g s b nmos_lvt l=2e-8 nfin=3\n", OWN) == []
    assert len(faults("N1 d g s b nmos_lvt l=2.1e-8 nfin=3\n", OWN)) == 1


def test_missing_length_fails():
    assert len(faults("N1 d g s b nmos_lvt nfin=3\n", OWN)) == 1


def test_length_from_a_parameter_fails():
    assert len(faults("N1 d g s b nmos_lvt l={len} nfin=3\n", OWN)) == 1


@pytest.mark.parametrize("fins", ["nfin=2.5", "nfin=0", "", "nfin={n}"])
def test_bad_or_missing_fins_fail(fins):
    assert len(faults(f"N1 d g s b pmos_lvt l=20n {fins}\n", OWN)) == 1


def test_multiplier_on_own_subcircuit_fails():
    assert len(faults("X1 a b cell m=2\n", OWN)) == 1


def test_multiplier_on_other_subcircuit_is_not_judged():
    assert faults("X1 a b vendor_cell m=2\n", OWN) == []


def test_continuation_line_is_read():
    text = "N1 d g s b nmos_lvt\n+ l=40n\n+ nfin=1\nX2 a b\n+ cell m=4\n"
    assert len(faults(text, OWN)) == 2


def test_comments_are_not_read_as_parameters():
    assert faults("* N9 d g s b nmos_lvt l=40n\nN1 d g s b nmos_lvt l=20n nfin=1  $ not l=40n\n", OWN) == []


def test_subcircuit_names_are_collected():
    assert subcircuits([".subckt cell a b\n.ends cell\n", ".SUBCKT Other x\n.ends\n"]) == {"cell", "other"}


def test_continuation_without_a_card_fails():
    with pytest.raises(ValueError):
        logical_lines("+ l=20n\n")
