# Rule table tests

import os
import re
from pathlib import Path

import pytest

from ixora.layout import rules
from ixora.layout.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sky130.tsv"
CASES = ROOT / "tests" / "cases" / "rules"

# rules the Draw stage asks for by name or by layer pair
DRAW_RULES = (
    "poly.2", "licon.1", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.11", "licon.14", "licon.9",
    "li.1", "li.3", "li.5", "ct.1", "m1.4", "m1.5", "m1.6", "hvtp.1", "hvtp.2", "lvtn.4b", "lvtn.9",
    "nsd.5a", "psd.5a", "difftap.8",
)

# rules whose deck message states the same check as the table row; the deck's
# difftap.2 is the areaid:ce width, so it is left out
DECK_RULES = ("poly.2", "licon.2", "li.1", "li.3", "li.5", "m1.5", "m1.6", "hvtp.1", "hvtp.2", "lvtn.2", "nwell.1")

DECK_MESSAGE = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"[^"]*:\s*([0-9.]+)\s*um')

# garbled tables and the line each should be refused on
GARBLED = {
    "wrong_columns.tsv": 3,
    "spaces_not_tabs.tsv": 3,
    "unknown_kind.tsv": 3,
    "unknown_layer.tsv": 3,
    "duplicate_rule.tsv": 4,
    "value_garbled.tsv": 3,
    "value_nan.tsv": 3,
    "value_inf.tsv": 3,
    "value_negative.tsv": 3,
    "width_two_layers.tsv": 3,
}

def deck_values():
    """Values the kit's KLayout deck gives in its rule messages"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the KLayout deck cannot be read")
    deck = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        pytest.fail(f"KLayout deck {deck} is missing")
    values = {}
    for name, value in DECK_MESSAGE.findall(deck.read_text()):
        values.setdefault(name, set()).add(float(value))
    return values


# project table
def test_project_table_holds_draw_rules():
    table = rules.load(TABLE)
    print(f"rules: {TABLE.name} holds {len(table)} rules")
    missing = [name for name in DRAW_RULES if name not in table]
    assert not missing, f"rules the Draw stage needs are missing: {missing}"


def test_project_table_agrees_with_deck():
    table = rules.load(TABLE)
    deck = deck_values()
    for name in DECK_RULES:
        assert name in deck, f"the deck states no value for {name}"
        print(f"rules: {name} table {table.value(name)} deck {sorted(deck[name])}")
        assert deck[name] == {table.value(name)}, f"{name}: table {table.value(name)}, deck {sorted(deck[name])}"


# garbled tables
def test_missing_table_is_refused():
    path = CASES / "absent.tsv"
    with pytest.raises(RuleError, match=re.escape(str(path))):
        rules.load(path)
    print("rules: missing table refused")


@pytest.mark.parametrize("name, line", GARBLED.items())
def test_garbled_table_is_refused_at_its_line(name, line):
    path = CASES / name
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    message = str(caught.value)
    print(f"rules: {name}: {message}")
    assert message.startswith(f"{path}:{line}:")


@pytest.mark.parametrize("name", ["value_underscore.tsv", "value_overflow.tsv", "value_long.tsv"])
def test_unreadable_value_is_refused(name):
    path = CASES / name
    print(f"rules: {name}")
    with pytest.raises(RuleError, match=re.escape(f"{path}:3:")):
        rules.load(path)


def test_duplicate_names_both_lines():
    path = CASES / "duplicate_rule.tsv"
    with pytest.raises(RuleError, match=r":4: duplicate rule poly\.2 \(first on line 2\)"):
        rules.load(path)
    print("rules: duplicate names lines 2 and 4")


def test_empty_table_is_refused():
    path = CASES / "empty.tsv"
    with pytest.raises(RuleError, match=re.escape(f"{path}: the table holds no rule")):
        rules.load(path)
    print("rules: empty table refused")


# absent rules and limit values
def test_absent_space_is_no_constraint():
    table = rules.load(CASES / "no_poly_space.tsv")
    assert table.space("poly") == 0.0
    with pytest.raises(RuleError, match=r"poly\.2"):
        table.value("poly.2")
    print("rules: absent poly.2 reads as no constraint")


def test_zero_value_loads():
    table = rules.load(CASES / "zero_value.tsv")
    assert table.value("ct.4") == 0.0
    assert table.enclosure("li1", "mcon") == 0.0
    print("rules: zero enclosure loads")


def test_padded_value_loads():
    table = rules.load(CASES / "padded_value.tsv")
    assert table.value("poly.1a") == 0.005
    print("rules: 0.0050 loads as 0.005")


# largest of several rows
@pytest.mark.parametrize("name", ["enclosure_small_first.tsv", "enclosure_large_first.tsv"])
def test_enclosure_takes_largest_row(name):
    table = rules.load(CASES / name)
    print(f"rules: {name}: diff over licon1 {table.enclosure('diff', 'licon1')}")
    assert table.enclosure("diff", "licon1") == 0.06
    assert table.constraint("enclosure", "diff", "licon1") == 0.06


def test_space_is_symmetric():
    table = rules.load(CASES / "space_pair_both_orders.tsv")
    assert table.space("poly", "diff") == table.space("diff", "poly") == 0.1

    project = rules.load(TABLE)
    for first, second in (("licon1", "gate"), ("licon1", "diff"), ("licon1", "psdm"), ("lvtn", "hvtp")):
        assert project.space(first, second) == project.space(second, first) > 0.0
    print("rules: space(a, b) equals space(b, a)")
