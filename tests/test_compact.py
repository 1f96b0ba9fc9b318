# Compact stage tests

from pathlib import Path

import pytest

from ixora.layout import compact, draw, rules, stick, template
from ixora.layout.compact import Feature

ROOT = Path(__file__).resolve().parent.parent
HD = template.load(ROOT / "templates" / "hd.toml")
TABLE = rules.load(ROOT / "rules" / "sky130.tsv")
STACK = ROOT / "tests" / "cases" / "sticks" / "two_gate_stack.stick.toml"
WITHOUT_POLY2 = ROOT / "tests" / "cases" / "rules" / "table_without_poly2.tsv"


def gate_gap(table):
    cell = draw.Layout(stick.load(STACK, HD), table, HD)
    cell.find_islands()
    cell.build_features()
    cell.solve()
    centres = [cell.position[slot.index] for slot in cell.stick.slots if slot.kind == "gate"]
    return round(centres[1] - centres[0] - 0.15, 6)


def test_two_gate_stack_keeps_poly2():
    gap = gate_gap(TABLE)
    print(f"compact: two-gate stack with poly.2, gates {gap:.3f} um apart", flush=True)
    assert gap == pytest.approx(TABLE.value("poly.2"))


def test_two_gate_stack_without_poly2_keeps_one_grid_step():
    table = rules.load(WITHOUT_POLY2)
    assert "poly.2" not in table
    gap = gate_gap(table)
    print(f"compact: two-gate stack without poly.2, gates {gap:.3f} um apart", flush=True)
    assert gap == pytest.approx(HD.grid)


def poly(net, slot, half=0.075, bottom=0.0, top=1.0):
    return Feature("poly", net, slot, -half, slot, half, bottom, top)


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_the_greatest_constraint_between_two_slots_wins(order):
    # two pairs of poly shapes between slots 0 and 1, one pair wider apart than the other
    narrow = [poly("A", 0), poly("B", 1)]
    wide = [poly("C", 0, half=0.2, bottom=2.0, top=3.0), poly("D", 1, half=0.2, bottom=2.0, top=3.0)]
    features = wide + narrow if order == "wide_first" else narrow + wide
    placement = compact.solve(features, ["left", "right"], TABLE, HD)
    distance = placement.position[1] - placement.position[0]
    print(f"compact: {order}, slots {distance:.3f} um apart", flush=True)
    assert distance == pytest.approx(0.2 + 0.2 + TABLE.value("poly.2"))


def test_shapes_of_one_slot_that_collide_are_refused():
    with pytest.raises(compact.CompactError, match="collide in slot middle"):
        compact.solve([poly("A", 0), poly("B", 0)], ["middle"], TABLE, HD)
    print("compact: two nets' poly in one slot refused", flush=True)


def test_a_cell_past_its_sites_is_refused():
    features = [poly("A", 0), poly("B", 1, half=1.0)]
    with pytest.raises(compact.CompactError, match="needs 6 sites"):
        compact.solve(features, ["left", "right"], TABLE, HD, quanta=5)
    placement = compact.solve(features, ["left", "right"], TABLE, HD, quanta=6)
    print(f"compact: {placement.bound:.3f} um needs 6 sites, 5 refused", flush=True)
    assert placement.quanta == 6 and placement.bound > 5 * HD.site_width
