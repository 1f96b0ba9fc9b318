# Tiler and test array tests

import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, rules, template, tile
from ixora.layout.tile import Macro, Placed, TileError

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load(ROOT / "rules" / "sky130.tsv")
DP10 = template.load(ROOT / "templates" / "dp10.toml", TABLE)
CASES = ROOT / "tests" / "cases" / "tile"
TEMPLATES = ROOT / "tests" / "cases" / "templates"
ROW_CELLS = ("ixora__inv_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")
SLICE_CELLS = tuple(name.replace("ixora__", "ixora_dp10__") for name in ROW_CELLS)

# broken tile plans and a piece of the message each is refused with
PLANS = {
    "not_toml.toml": "Invalid value (at line 2",
    "no_bits.toml": "the plan has no [[bit]]",
    "bad_flip.toml": "'ixora_dp10__inv_1:MX' is not CELL or CELL:MY",
    "empty_bit.toml": "bit 1 needs exactly a non-empty list of cells",
    "unknown_key.toml": "unknown keys ['pitch']",
    "bad_name.toml": "name must be a cell name",
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("slice")
    sticks = [ROOT / "cells" / f"{name}.stick.toml" for name in ROW_CELLS]
    assert draw.main([*map(str, sticks), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(out / "hd")]) == 0
    command = [sys.executable, "-m", "ixora.layout.retarget",
               *(str(out / "hd" / "gds" / f"{name}.gds") for name in ROW_CELLS),
               "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in ROW_CELLS),
               "--out", str(out / "dp10")]
    assert subprocess.run(command, cwd=ROOT).returncode == 0
    plan = out / "dp10" / "array" / "plan.toml"
    command = [sys.executable, "-m", "ixora.layout.tile", str(plan), "--test-array", *SLICE_CELLS,
               "--cells", str(out / "dp10"), "--out", str(out / "dp10" / "array")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    return out / "dp10"


# plans
@pytest.mark.parametrize("case", sorted(PLANS))
def test_broken_plan_is_refused(case):
    with pytest.raises(TileError, match=re.escape(PLANS[case])):
        tile.read_plan(CASES / case)
    print(f"tile: {case} refused", flush=True)


def test_missing_plan_is_refused(tmp_path):
    with pytest.raises(TileError, match="tile plan not found"):
        tile.read_plan(tmp_path / "none.toml")
    print("tile: a missing plan refused", flush=True)


def test_plan_reads_cells_and_flips():
    name, bits = tile.read_plan(CASES / "two_bits.toml")
    print(f"tile: {name} {bits}", flush=True)
    assert name == "case_two_bits"
    assert bits == [[("ixora_dp10__inv_1", "R0"), ("ixora_dp10__nand2_1", "MY")], [("ixora_dp10__nand2_1", "R0")]]


# the test array's plan
WIDTHS = {"ixora_dp10__inv_1": 1.02, "ixora_dp10__nand2_1": 1.36, "ixora_dp10__nor2_1": 1.36,
          "ixora_dp10__a21oi_1": 2.04, "ixora_dp10__gdif1_1": 3.06}


NODES = tuple(itertools.product(SLICE_CELLS, tile.FLIPS))


@pytest.fixture(scope="module")
def plan():
    bits = tile.test_array_plan(SLICE_CELLS, WIDTHS, DP10.quantum)
    print(f"tile: test array plan of {sum(map(len, bits))} cells in {len(bits)} bits", flush=True)
    return bits


def test_test_array_puts_every_oriented_pair_side_by_side(plan):
    side_by_side = tile.side_pairs(plan)
    wanted = set(itertools.product(NODES, repeat=2))
    print(f"tile: {len(side_by_side & wanted)} of {len(wanted)} side-by-side pairs", flush=True)
    assert wanted <= side_by_side


def test_test_array_puts_every_pair_in_every_flip_across_both_rails(plan):
    stacked = tile.stacked_pairs(plan, WIDTHS)
    wanted = set(itertools.product(NODES, NODES, tile.SUPPLIES))
    for rail in tile.SUPPLIES:
        print(f"tile: {len({pair for pair in stacked if pair[2] == rail})} of {len(wanted) // 2} pairs across "
              f"{rail}", flush=True)
    assert wanted <= stacked
    assert (("ixora_dp10__gdif1_1", "MY"), ("ixora_dp10__gdif1_1", "MY"), "VPWR") in stacked


def test_rails_alternate_from_vpwr_over_the_first_bit():
    bits = [[("ixora_dp10__inv_1", "R0")], [("ixora_dp10__nand2_1", "MY")], [("ixora_dp10__nor2_1", "R0")]]
    stacked = tile.stacked_pairs(bits, WIDTHS)
    print(f"tile: {sorted(stacked)}", flush=True)
    assert stacked == {(("ixora_dp10__inv_1", "R0"), ("ixora_dp10__nand2_1", "MY"), "VPWR"),
                       (("ixora_dp10__nand2_1", "MY"), ("ixora_dp10__nor2_1", "R0"), "VGND")}


def test_plan_with_every_pair_across_the_rails_in_r0_alone_is_refused():
    _, bits = tile.read_plan(CASES / "r0_across_rails.toml")
    with pytest.raises(TileError, match="leaves 79 of 200 pairs across a rail open, such as ixora_dp10__a21oi_1:MY under "):
        tile.check_test_array(bits, SLICE_CELLS, WIDTHS)
    print("tile: the plan without flips across the rails refused", flush=True)


def test_plan_without_its_top_bit_is_refused(plan):
    with pytest.raises(TileError, match=r"leaves \d+ of (100 side-by-side|200) pairs"):
        tile.check_test_array(plan[:-1], SLICE_CELLS, WIDTHS)
    print("tile: the plan without its top bit refused", flush=True)


def test_plan_with_one_flip_changed_is_refused(plan):
    # Take the first cell whose other flip keeps every pair beside it but loses one across a rail.
    wanted = set(itertools.product(NODES, repeat=2))
    for bit, row in enumerate(plan):
        for column, (cell, flip) in enumerate(row):
            changed = [list(other) for other in plan]
            changed[bit][column] = (cell, "MY" if flip == "R0" else "R0")
            if wanted <= tile.side_pairs(changed) and len(tile.stacked_pairs(changed, WIDTHS)) < 200:
                with pytest.raises(TileError, match=r"leaves \d+ of 200 pairs across a rail open"):
                    tile.check_test_array(changed, SLICE_CELLS, WIDTHS)
                print(f"tile: {cell} of bit {bit}, column {column} in {changed[bit][column][1]} refused", flush=True)
                return
    pytest.fail("no single flip change loses a pair across a rail alone")


def test_plan_missing_a_pair_side_by_side_is_refused():
    with pytest.raises(TileError, match="leaves 91 of 100 side-by-side pairs open, such as "
                                        "ixora_dp10__a21oi_1:MY left of ixora_dp10__a21oi_1:MY"):
        tile.check_test_array([list(NODES)], SLICE_CELLS, WIDTHS)
    print("tile: a plan short of side-by-side pairs refused", flush=True)


def test_a_plan_that_misses_a_pair_across_a_rail_is_refused(monkeypatch):
    monkeypatch.setattr(tile, "stacked_pairs", lambda bits, widths: set())
    with pytest.raises(TileError, match="leaves 200 of 200 pairs across a rail open"):
        tile.test_array_plan(SLICE_CELLS, WIDTHS, DP10.quantum)
    print("tile: a plan short of pairs across a rail refused", flush=True)


@pytest.mark.parametrize("sizes", [(5, 4, 6), (6, 4, 5), (4, 5, 6), (6, 5, 4)],
                         ids=["least_between_rising", "least_between_falling", "least_first", "least_last"])
def test_fewest_cells_win_over_the_bit_widths(monkeypatch, sizes):
    counts = iter(sizes + (9,) * 100)
    monkeypatch.setattr(tile, "fill_plan", lambda cells, quanta, width: [[("c", "R0")] * next(counts)])
    monkeypatch.setattr(tile, "check_test_array", lambda bits, cells, widths: None)
    bits = tile.test_array_plan(SLICE_CELLS, WIDTHS, DP10.quantum)
    print(f"tile: {sizes} -> {len(bits[0])} cells", flush=True)
    assert len(bits[0]) == 4


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)], ids=["fewer_bits_first", "fewer_bits_second"])
def test_fewest_bits_break_a_tie(monkeypatch, first, second):
    plans = iter([[[("c", "R0")] * (6 // first)] * first, [[("c", "R0")] * (6 // second)] * second] +
                 [[[("c", "R0")] * 9]] * 100)
    monkeypatch.setattr(tile, "fill_plan", lambda cells, quanta, width: next(plans))
    monkeypatch.setattr(tile, "check_test_array", lambda bits, cells, widths: None)
    bits = tile.test_array_plan(SLICE_CELLS, WIDTHS, DP10.quantum)
    print(f"tile: {first} and {second} bits of 6 cells -> {len(bits)} bits", flush=True)
    assert len(bits) == 2


def test_bit_width_that_stalls_is_refused():
    quanta = {cell: round(WIDTHS[cell] / DP10.quantum) for cell in SLICE_CELLS}
    with pytest.raises(TileError, match="bits 9 quanta wide stops adding pairs"):
        tile.fill_plan(SLICE_CELLS, quanta, 9)
    print("tile: a bit width that stalls refused", flush=True)


def test_one_bit_that_adds_nothing_is_allowed():
    quanta = {cell: round(WIDTHS[cell] / DP10.quantum) for cell in SLICE_CELLS}
    bits = tile.fill_plan(SLICE_CELLS, quanta, 21)
    idle = [k for k in range(1, len(bits))
            if tile.side_pairs(bits[:k + 1]) == tile.side_pairs(bits[:k])
            and tile.stacked_pairs(bits[:k + 1], WIDTHS) == tile.stacked_pairs(bits[:k], WIDTHS)]
    print(f"tile: bits 21 quanta wide, {len(bits)} bits, bits {idle} add nothing", flush=True)
    assert idle
    assert all(later - earlier > 1 for earlier, later in zip(idle, idle[1:]))
    tile.check_test_array(bits, SLICE_CELLS, WIDTHS)


def test_no_bit_width_that_ends_is_refused(monkeypatch):
    def stall(cells, quanta, width):
        raise TileError(f"a test array of bits {width} quanta wide stops adding pairs at bit 3")
    monkeypatch.setattr(tile, "fill_plan", stall)
    with pytest.raises(TileError, match="no bit width gives a test array: .* 61 quanta wide"):
        tile.test_array_plan(SLICE_CELLS, WIDTHS, DP10.quantum)
    print("tile: no bit width refused", flush=True)


@pytest.mark.parametrize("width", [1.1, 1.020002, 1.019998])
def test_width_off_the_quantum_is_refused(width):
    widths = dict(WIDTHS, ixora_dp10__inv_1=width)
    with pytest.raises(TileError, match=f"ixora_dp10__inv_1 is {width} um wide, not a whole number of 0.34 um quanta"):
        tile.test_array_plan(SLICE_CELLS, widths, DP10.quantum)
    print(f"tile: an inv {width} um wide refused", flush=True)


def test_width_a_picometre_off_the_quantum_is_taken(monkeypatch):
    monkeypatch.setattr(tile, "fill_plan", lambda cells, quanta, width: [[("c", "R0")] * quanta["ixora_dp10__inv_1"]])
    monkeypatch.setattr(tile, "check_test_array", lambda bits, cells, widths: None)
    bits = tile.test_array_plan(SLICE_CELLS, dict(WIDTHS, ixora_dp10__inv_1=1.0200009), DP10.quantum)
    print(f"tile: an inv 1.0200009 um wide taken as {len(bits[0])} quanta", flush=True)
    assert len(bits[0]) == 3


# names and folders
@pytest.mark.parametrize("path, name, cells, out", [
    (ROOT / "templates" / "dp10.toml", "ixora_dp10__test_array", "build/dp10", "build/dp10/array"),
    (TEMPLATES / "dp11_name_only.toml", "ixora_dp11__test_array", "build/dp11", "build/dp11/array"),
], ids=["dp10", "dp11"])
def test_array_name_and_folders_follow_the_template(path, name, cells, out):
    tpl = template.load(path, TABLE)
    chosen = tile.array_defaults(tpl)
    print(f"tile: {tpl.name} -> {chosen}", flush=True)
    assert chosen == (name, Path(cells), Path(out))


def test_given_name_and_folders_override_the_template():
    tpl = template.load(TEMPLATES / "dp11_name_only.toml", TABLE)
    chosen = tile.array_defaults(tpl, "case_array", "cells_here", "out_here")
    print(f"tile: dp11 with overrides -> {chosen}", flush=True)
    assert chosen == ("case_array", Path("cells_here"), Path("out_here"))


@pytest.mark.parametrize("function, low, high", [
    ("!A", 1, 0), ("!(A & B)", 1, 0), ("!(A | B)", 1, 0), ("!((A1 & A2) | B1)", 1, 0), ("A | !B", 1, 1), ("A", 0, 1),
])
def test_function_at_one_level(function, low, high):
    assert (tile.evaluate(function, 0), tile.evaluate(function, 1)) == (low, high)


def test_garbled_function_is_refused():
    with pytest.raises(TileError, match="not in ! & | form"):
        tile.evaluate("A ^ B", 1)


# placement
def test_mirrored_cells_map_their_corners():
    macro = Macro("cell", 1.36, DP10.height, {}, [])
    cases = {
        (0, "R0"): ((0.1, 0.2), (2.1, 0.2)),
        (0, "MY"): ((0.1, 0.2), (2.0 + 1.36 - 0.1, 0.2)),
        (1, "R0"): ((0.1, 0.2), (2.1, 2 * DP10.height - 0.2)),
        (1, "MY"): ((0.1, 0.2), (2.0 + 1.36 - 0.1, 2 * DP10.height - 0.2)),
    }
    for (bit, flip), (point, expected) in cases.items():
        x, y = tile.transform(Placed(macro, bit, 2.0, flip, "b_c"), DP10, *point)
        print(f"tile: bit {bit} {flip}: {point} -> ({x:.3f}, {y:.3f})", flush=True)
        assert (round(x, 6), round(y, 6)) == pytest.approx(expected)


def test_rail_contacts_share_one_lattice_and_keep_ct2():
    macro = Macro("cell", 1.02, DP10.height, {}, [])
    placed = [Placed(macro, bit, x, "R0", f"b{bit}_{x}") for bit in (0, 1) for x in (0.0, 1.02, 2.04)]
    placed.append(Placed(Macro("wide", 2.04, DP10.height, {}, []), 2, 0.0, "R0", "b2"))
    contacts = tile.rail_contacts(placed, DP10, TABLE)
    rails = sorted({y for _, y in contacts})
    print(f"tile: rail mcons {contacts}", flush=True)
    assert rails == [0.0, DP10.height, 2 * DP10.height, 3 * DP10.height]
    for x, y in contacts:
        assert ((x - DP10.rail_mcon_offset) / DP10.rail_mcon_pitch) == pytest.approx(
            round((x - DP10.rail_mcon_offset) / DP10.rail_mcon_pitch))
    for (x0, y0), (x1, y1) in itertools.combinations(contacts, 2):
        if y0 == y1:
            assert abs(x1 - x0) - TABLE.value("ct.1") >= TABLE.value("ct.2") - 1e-9

    # the rail above the narrow top bit ends with it
    top = [x for x, y in contacts if y == 3 * DP10.height]
    assert max(top) + TABLE.value("ct.1") / 2 <= 2.04 - TABLE.value("m1.4") + 1e-9


def test_unknown_cell_in_a_plan_is_refused():
    with pytest.raises(TileError, match="bit 0: no slice cell ixora_dp10__xor2_1"):
        tile.place([[("ixora_dp10__xor2_1", "R0")]], {}, DP10)


def test_cell_of_another_height_is_refused():
    macro = Macro("ixora_dp10__inv_1", 1.02, 2.72, {}, [])
    with pytest.raises(TileError, match="2.72 um high, the bit pitch is 3.4 um"):
        tile.place([[("ixora_dp10__inv_1", "R0")]], {"ixora_dp10__inv_1": macro}, DP10)


def test_cell_without_met1_pins_is_refused(tmp_path):
    lef = ROOT / "lef" / "ixora__inv_1.lef"
    spice = tmp_path / "ixora__inv_1.spice"
    spice.write_text((ROOT / "cells" / "ixora__inv_1.spice").read_text())
    with pytest.raises(TileError, match="pin A of ixora__inv_1 is not a met1 pin"):
        tile.read_macro(lef, spice, "ixora__inv_1")


# the built test array
def test_array_schematic_comes_from_the_placement(built):
    text = (built / "array" / "spice" / "ixora_dp10__test_array.spice").read_text()
    plan = (built / "array" / "plan.toml").read_text()
    cells = re.findall(r'"(ixora_dp10__\w+):(?:R0|MY)"', plan)
    instances = re.findall(r"^X(\S+) (.*) (ixora_dp10__\w+)$", text, re.M)
    print(f"tile: {len(cells)} cells in the plan, {len(instances)} instances in the schematic", flush=True)
    assert [cell for _, _, cell in instances] == cells
    nets = [net for _, ports, _ in instances for net in ports.split() if net not in ("VGND", "VPWR")]
    assert len(nets) == len(set(nets))


def test_array_gds_holds_every_cell_once_and_labels_every_pin(built):
    library = gdstk.read_gds(str(built / "array" / "gds" / "ixora_dp10__test_array.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "ixora_dp10__test_array")
    spice = (built / "array" / "spice" / "ixora_dp10__test_array.spice").read_text()
    ports = re.search(r"^\.subckt \S+ (.*)$", spice, re.M).group(1).split()
    labels = {label.text for label in top.labels}
    print(f"tile: {len(top.references)} references, {len(labels)} label names", flush=True)
    assert len(top.references) == len(re.findall(r"^X", spice, re.M))
    assert set(ports) <= labels

    # no cell draws rail mcons of its own, and the array's keep ct.2 on every rail
    for name in SLICE_CELLS:
        cell = gdstk.read_gds(str(built / "gds" / f"{name}.gds")).top_level()[0]
        mcons = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (67, 44)]
        on_rails = [box for box in mcons if abs((box[0][1] + box[1][1]) / 2) < 1e-6
                    or abs((box[0][1] + box[1][1]) / 2 - DP10.height) < 1e-6]
        assert on_rails == [], name


def test_array_gds_draws_every_cell_in_its_bit_and_flip(built):
    _, bits = tile.read_plan(built / "array" / "plan.toml")
    wanted = []
    for bit, row in enumerate(bits):
        x = 0.0
        for cell, flip in row:
            wanted.append((bit, round(x, 3), cell, flip))
            x += WIDTHS[cell]
    library = gdstk.read_gds(str(built / "array" / "gds" / "ixora_dp10__test_array.gds"))
    top = next(cell for cell in library.top_level() if cell.name == "ixora_dp10__test_array")
    drawn = []
    for reference in top.references:
        flip = "MY" if abs(abs(reference.rotation) - math.pi) < 1e-9 else "R0"
        assert flip == "MY" or abs(reference.rotation) < 1e-9
        mirrored = reference.x_reflection != (flip == "MY")
        bit = round(reference.origin[1] / DP10.height) - int(mirrored)
        assert mirrored == (bit % 2 == 1)
        x = reference.origin[0] - (WIDTHS[reference.cell.name] if flip == "MY" else 0.0)
        drawn.append((bit, round(x, 3), reference.cell.name, flip))
    print(f"tile: {len(drawn)} references, {sum(flip == 'MY' for *_, flip in drawn)} in MY", flush=True)
    assert sorted(drawn) == sorted(wanted)


def test_garbled_cell_list_is_refused(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text("[[cell]\nname = \n")
    with pytest.raises(TileError, match="cannot read the cell list"):
        tile.read_functions(path, "ixora_dp10__")
    print("tile: a garbled cell list refused", flush=True)


def test_cell_with_no_function_is_refused():
    macro = Macro("ixora_dp10__xor2_1", 1.36, DP10.height, {}, ["A", "B", "VGND", "VPWR", "Y"])
    with pytest.raises(TileError, match="gives no function for ixora_dp10__xor2_1"):
        tile.verilog_text("case", [Placed(macro, 0, 0.0, "R0", "b0_c0")], {}, "test")
    print("tile: a cell with no function refused", flush=True)


def test_tiler_writes_under_the_template_name_by_default(built, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code = tile.main([str(tmp_path / "plan.toml"), "--test-array", *SLICE_CELLS,
                      "--template", str(ROOT / "templates" / "dp10.toml"), "--rules", str(ROOT / "rules" / "sky130.tsv"),
                      "--cells", str(built), "--functions", str(ROOT / "cells" / "library.toml")])
    assert code == 0
    out = tmp_path / "build" / "dp10" / "array"
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    print(f"tile: wrote {written}", flush=True)
    assert written == ["bench/ixora_dp10__test_array.sp", "gds/ixora_dp10__test_array.gds",
                       "lef/ixora_dp10__test_array.lef", "spice/ixora_dp10__test_array.spice",
                       "verilog/ixora_dp10__test_array.v"]
