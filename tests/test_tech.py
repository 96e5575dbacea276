# ----------------------------------------------------------------------------
# test_tech.py            Rule values against the kit's decks
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from sislay import tech

TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / tech.PROCESS / "libs.tech"
KLAYOUT_DECKS = [TECH / "klayout" / "drc" / name for name in ("sky130A_mr.drc", "sky130A.lydrc")]
MAGIC_TECH = TECH / "magic" / "sky130A.tech"


def klayout_values(name: str) -> set:
    text = "\n".join(deck.read_text() for deck in KLAYOUT_DECKS)
    found = re.findall(r'output\("' + re.escape(name) + r'",\s*"[^"]*?([0-9.]+)\s*um\S*"\)', text)
    return {float(value) for value in found}


def magic_values(name: str) -> set:
    lines = MAGIC_TECH.read_text().splitlines()
    values = set()
    for index, line in enumerate(lines):
        if f"({name})" not in line:
            continue
        start = index
        while start > 0 and lines[start - 1].rstrip().endswith("\\"):
            start -= 1
        statement = " ".join(lines[start:index + 1]).split('"')[0]
        values |= {int(number) / 1000 for number in re.findall(r"\b\d+\b", statement)}
    return values


@pytest.mark.parametrize("key", sorted(tech.RULES))
def test_rule_matches_its_deck(key):
    rule = tech.RULES[key]
    values = klayout_values(rule.name) if rule.deck == "klayout" else magic_values(rule.name)
    assert values, f"{rule.name} not found in the {rule.deck} deck"
    assert any(abs(value - rule.value_um) < 1e-9 for value in values), \
        f"{key}: {rule.value_um} um, the {rule.deck} deck gives {sorted(values)} for {rule.name}"


def test_reader_fails_on_an_unknown_rule():
    assert not klayout_values("nosuch.rule")
    assert not magic_values("nosuch.rule")


def test_reader_sees_a_wrong_value():
    values = klayout_values("poly.2")
    assert 0.21 in values and 0.2 not in values
