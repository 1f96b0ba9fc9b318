# Implant enclosure check tests

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sky130.tsv"
ROW_STICKS = sorted((ROOT / "cells").glob("*.stick.toml"))
SLICE_ROWS = ("ixora__inv_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")
SLICE_CELLS = tuple(name.replace("ixora__", "ixora_dp10__") for name in SLICE_ROWS)

LAYER = draw.LAYER

# A made-up cell: an n and a p diffusion, an ntap and a ptap, each under its own implant box, which
# encloses it by exactly 0.125 um on every side. Boxes are (x0, y0, x1, y1) in um.
N_DIFF, P_DIFF, N_TAP, P_TAP = (1.0, 1.0, 2.0, 1.5), (1.0, 3.0, 2.0, 3.5), (3.0, 3.0, 3.5, 3.17), (3.0, 1.0, 3.5, 1.17)
GOOD = {
    "diff": [N_DIFF, P_DIFF],
    "tap": [N_TAP, P_TAP],
    "nsdm": [(0.875, 0.875, 2.125, 1.625), (2.875, 2.875, 3.625, 3.295)],
    "psdm": [(0.875, 2.875, 2.125, 3.625), (2.875, 0.875, 3.625, 1.295)],
}


def write_gds(path, shapes, cell="case_cell", extra_top=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for layer, boxes in shapes.items():
        for x0, y0, x1, y1 in boxes:
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    if extra_top:
        library.new_cell(f"{cell}_other").add(gdstk.rectangle((0, 0), (1, 1), layer=65, datatype=20))
    library.write_gds(str(path))
    return path


def run(*paths, rules=RULES):
    command = [sys.executable, "-m", "ixora.layout.implants", *map(str, paths), "--rules", str(rules)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    return result.returncode, result.stdout.splitlines()


def shrink(shapes, layer, index, side, by):
    """The shapes with one side of one implant box moved in by a distance"""
    boxes = [list(box) for box in shapes[layer]]
    position = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    boxes[index][position] += by if position < 2 else -by
    return {**shapes, layer: [tuple(round(v, 6) for v in box) for box in boxes]}


def test_enclosure_at_the_rules_passes(tmp_path):
    code, lines = run(write_gds(tmp_path / "good.gds", GOOD))
    assert code == 0
    assert lines[-2:] == ["implants: case_cell 4 diffusion and tap shapes, each enclosed by its implant's rule",
                          "implants: PASS, 1 cell with 4 shapes checked"]


# one side of each implant a grid step in from its rule: 0.120 um against 0.125 um
@pytest.mark.parametrize("layer, index, side, rule, shape, centre, place", [
    ("nsdm", 0, "left", "nsd.5a", "diff", "(1.500, 1.250)", "(1.000, 1.250)"),
    ("psdm", 0, "top", "psd.5a", "diff", "(1.500, 3.250)", "(1.500, 3.500)"),
    ("nsdm", 1, "right", "nsd.5b", "tap", "(3.250, 3.085)", "(3.500, 3.085)"),
    ("psdm", 1, "bottom", "psd.5b", "tap", "(3.250, 1.085)", "(3.250, 1.000)"),
], ids=["nsd.5a", "psd.5a", "nsd.5b", "psd.5b"])
def test_enclosure_just_under_each_rule_fails(tmp_path, layer, index, side, rule, shape, centre, place):
    code, lines = run(write_gds(tmp_path / "case.gds", shrink(GOOD, layer, index, side, 0.005)))
    assert code == 1
    assert f"implants: case_cell FAIL: 1 of 4 shapes: {rule}: {shape} at {centre} enclosed by 0.120 um of " \
           f"{layer}, under 0.125 um, at {place}" in lines
    assert lines[-1] == "implants: FAIL, 1 cell with 4 shapes checked, 1 failed, 0 files unread"


def test_tap_strip_to_the_side_edges_fails_at_both(tmp_path):
    # an ntap strip whose tap and nsdm both end at the cell's side edges, as tests/faults/tap_to_side_edge.patch draws it
    shapes = {"tap": [(0.0, 3.315, 1.02, 3.485)], "nsdm": [(0.0, 3.18, 1.02, 3.62)], "diff": [], "psdm": []}
    code, lines = run(write_gds(tmp_path / "edge.gds", shapes, cell="case_edge"))
    assert code == 1
    assert "implants: case_edge FAIL: 1 of 1 shapes: nsd.5b: tap at (0.510, 3.400) enclosed by 0.000 um of nsdm, " \
           "under 0.125 um, at (0.000, 3.400), (1.020, 3.400)" in lines


def test_shape_reaching_outside_its_implant_gives_a_negative_figure(tmp_path):
    code, lines = run(write_gds(tmp_path / "out.gds", shrink(GOOD, "nsdm", 0, "left", 0.175)))
    assert code == 1
    assert any("nsd.5a: diff at (1.500, 1.250) enclosed by -0.050 um of nsdm" in line for line in lines)


def test_shape_under_no_implant_fails(tmp_path):
    shapes = {**GOOD, "diff": [*GOOD["diff"], (5.0, 5.0, 6.0, 5.5)]}
    code, lines = run(write_gds(tmp_path / "bare.gds", shapes))
    assert code == 1
    assert "implants: case_cell FAIL: 1 of 5 shapes: diff at (5.500, 5.250) lies under neither nsdm nor psdm" in lines


def test_butted_shape_is_held_to_the_union(tmp_path):
    # a diffusion half under nsdm and half under psdm, both 0.125 um around it
    shapes = {"diff": [(1.0, 1.0, 2.0, 1.5)], "tap": [], "nsdm": [(0.875, 0.875, 1.5, 1.625)],
              "psdm": [(1.5, 0.875, 2.125, 1.625)]}
    code, lines = run(write_gds(tmp_path / "butted.gds", shapes, cell="case_butted"))
    assert code == 0
    code, lines = run(write_gds(tmp_path / "butted_short.gds", shrink(shapes, "psdm", 0, "right", 0.005),
                                cell="case_butted"))
    assert code == 1
    assert "implants: case_butted FAIL: 1 of 1 shapes: nsd.5a/psd.5a: diff at (1.500, 1.250) enclosed by 0.120 um " \
           "of nsdm and psdm, under 0.125 um, at (2.000, 1.250)" in lines


# the least enclosure comes first whichever shape is drawn first
@pytest.mark.parametrize("order", ["deeper_first", "shallower_first"])
def test_worst_finding_comes_first_in_both_orders(tmp_path, order):
    deeper = shrink(GOOD, "nsdm", 0, "left", 0.025)                 # 0.100 um around the n diffusion
    both = shrink(deeper, "psdm", 1, "right", 0.075)                # 0.050 um around the ptap
    if order == "shallower_first":
        both = {**both, "diff": both["diff"][::-1], "tap": both["tap"][::-1]}
    code, lines = run(write_gds(tmp_path / f"{order}.gds", both))
    assert code == 1
    line = next(line for line in lines if line.startswith("implants: case_cell FAIL"))
    first, second = line.split(": ", 3)[3].split("; ")
    assert first.startswith("psd.5b: tap at (3.250, 1.085) enclosed by 0.050 um")
    assert second.startswith("nsd.5a: diff at (1.500, 1.250) enclosed by 0.100 um")


def test_rule_value_comes_from_the_table(tmp_path):
    table = tmp_path / "wider_nsd5b.tsv"
    table.write_text(RULES.read_text().replace("nsd.5b\tenclosure\tnsdm tap\t0.125", "nsd.5b\tenclosure\tnsdm tap\t0.13"))
    code, lines = run(write_gds(tmp_path / "good.gds", GOOD), rules=table)
    assert code == 1
    assert "implants: case_cell FAIL: 1 of 4 shapes: nsd.5b: tap at (3.250, 3.085) enclosed by 0.125 um of nsdm, " \
           "under 0.13 um, at (3.000, 3.085), (3.250, 3.000), (3.250, 3.170), (3.500, 3.085)" in lines


def test_table_without_a_rule_fails(tmp_path):
    table = tmp_path / "no_nsd5b.tsv"
    table.write_text("".join(line for line in RULES.read_text().splitlines(keepends=True)
                             if not line.startswith("nsd.5b\t")))
    code, lines = run(write_gds(tmp_path / "good.gds", GOOD), rules=table)
    assert code == 1
    assert lines == [f"implants: {table}: the table has no enclosure of tap by nsdm",
                     "implants: FAIL, nothing checked"]


def test_missing_garbled_and_unsuitable_gds_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream\n")
    two_tops = write_gds(tmp_path / "two_tops.gds", GOOD, extra_top=True)
    empty = write_gds(tmp_path / "empty.gds", {"nsdm": [(0, 0, 1, 1)]}, cell="case_empty")
    good = write_gds(tmp_path / "good.gds", GOOD)
    same = write_gds(tmp_path / "same.gds", GOOD)
    code, lines = run(tmp_path / "missing.gds", garbled, two_tops, empty, good, same)
    assert code == 1
    assert lines[1].startswith(f"implants: {tmp_path / 'missing.gds'}: cannot read the GDS")
    assert lines[2].startswith(f"implants: {garbled}: cannot read the GDS")
    assert lines[3] == f"implants: {two_tops}: 2 top cells, where the check takes one"
    assert lines[4] == "implants: case_empty FAIL: no diffusion or tap shape to check"
    assert lines[6] == f"implants: {same}: cell case_cell is in two GDS files"
    assert lines[-1] == "implants: FAIL, 2 cells with 4 shapes checked, 2 failed, 3 files unread"


def test_no_gds_is_a_usage_error():
    code, _ = run()
    assert code == 2


# every cell that the project draws, built afresh
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("implants")
    assert draw.main([*map(str, ROW_STICKS), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(RULES), "--out", str(out / "hd")]) == 0
    command = [sys.executable, "-m", "ixora.layout.retarget", *(str(out / "hd" / "gds" / f"{name}.gds") for name in SLICE_ROWS),
               "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in SLICE_ROWS),
               "--template", str(ROOT / "templates" / "dp10.toml"), "--rules", str(RULES), "--out", str(out / "dp10")]
    assert subprocess.run(command, cwd=ROOT).returncode == 0
    command = [sys.executable, "-m", "ixora.layout.tile", str(out / "dp10" / "array" / "plan.toml"), "--test-array",
               *SLICE_CELLS, "--cells", str(out / "dp10"), "--out", str(out / "dp10" / "array")]
    assert subprocess.run(command, cwd=ROOT).returncode == 0
    return out


def test_every_drawn_cell_meets_the_implant_rules(built):
    row = sorted((built / "hd" / "gds").glob("*.gds"))
    slice_cells = [built / "dp10" / "gds" / f"{name}.gds" for name in SLICE_CELLS]
    array = built / "dp10" / "array" / "gds" / "ixora_dp10__test_array.gds"
    assert len(row) == len(ROW_STICKS)
    code, lines = run(*row, *slice_cells, array)
    assert code == 0
    assert lines[-1] == f"implants: PASS, {len(row) + len(slice_cells) + 1} cells with " \
                        f"{lines[-1].split(' with ')[1].split(' ')[0]} shapes checked"


def test_slice_tap_strips_end_inside_the_side_edges(built):
    # the strips end 0.135 um in: half of difftap.3, over nsd.5b and psd.5b
    library = gdstk.read_gds(str(built / "dp10" / "gds" / "ixora_dp10__inv_1.gds"))
    taps = sorted(tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
                  for polygon in library.top_level()[0].get_polygons(layer=65, datatype=44))
    print(f"implants: inv_1 tap strips {taps}", flush=True)
    assert taps == [(0.135, -0.085, 0.885, 0.085), (0.135, 3.315, 0.885, 3.485)]


def test_tap_strip_with_no_room_for_a_licon_is_refused(tmp_path):
    # licon.7 of 0.5 um leaves no vertical track of the 1.02 um inverter inside the strip's ends
    table = tmp_path / "wide_licon7.tsv"
    table.write_text(RULES.read_text().replace("licon.7\tenclosure\ttap licon1\t0.12", "licon.7\tenclosure\ttap licon1\t0.5"))
    hd = tmp_path / "hd"
    assert draw.main([str(ROOT / "cells" / "ixora__inv_1.stick.toml"), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(RULES), "--out", str(hd)]) == 0
    command = [sys.executable, "-m", "ixora.layout.retarget", str(hd / "gds" / "ixora__inv_1.gds"),
               "--schematic", str(ROOT / "cells" / "ixora__inv_1.spice"),
               "--template", str(ROOT / "templates" / "dp10.toml"), "--rules", str(table), "--out", str(tmp_path / "dp10")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode != 0
    assert "the VGND tap strip, 0.750 um long, holds no licon on a vertical track with licon.7 at its ends" \
        in result.stdout + result.stderr
