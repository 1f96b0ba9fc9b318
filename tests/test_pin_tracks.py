# Pin-track test

import contextlib
import io
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, pin_tracks, template
from ixora.layout import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_tracks"
DP10 = ROOT / "templates" / "dp10.toml"
RULES = ROOT / "rules" / "sky130.tsv"

SLICE_CELLS = ("ixora__inv_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")

# tracks of the slice cells' pins from the template's pin plans
SLICE_TRACKS = {
    "ixora_dp10__a21oi_1": "A1 2, A2 3, B1 4, Y 5",
    "ixora_dp10__gdif1_1": "A 5, B 4, Y 2",
    "ixora_dp10__inv_1": "A 4, Y 2",
    "ixora_dp10__nand2_1": "A 5, B 4, Y 2",
    "ixora_dp10__nor2_1": "A 5, B 4, Y 2",
}

# cells that must fail, with the findings on each
FAILING = {
    "off_half.lef": ("case_off_half", ["pin A is 0.170 um above track 4 (y 1.530 um)"]),
    "off_just.lef": ("case_off_just", ["pin A is 0.005 um above track 3 (y 1.190 um)",
                                       "pin Y is 0.005 um below track 5 (y 1.870 um)"]),
    "too_tall.lef": ("case_too_tall", ["pin A is 0.235 um across its track, taller than 0.230 um"]),
    "too_narrow.lef": ("case_too_narrow", ["pin A is 0.225 um across its track, narrower than 0.230 um"]),
    "two_tracks.lef": ("case_two_tracks", ["pin A is 0.170 um above track 2 (y 0.850 um)",
                                           "pin A is 0.570 um across its track, taller than 0.230 um"]),
    "short_along.lef": ("case_short_along", ["pin A is 0.365 um along its track, shorter than 0.370 um"]),
    "shared_track.lef": ("case_shared_track", ["pins A and B share track 4"]),
    "free_tracks.lef": ("case_free_tracks", ["pin A is on track 1, not a pin track (2 to 7)",
                                             "pin Y is on track 8, not a pin track (2 to 7)"]),
    "outside.lef": ("case_outside", ["pin A met1 (0.995 1.415 1.365 1.645) reaches outside the cell "
                                     "(0.000 0.000 1.360 3.400)"]),
    "wrong_height.lef": ("case_wrong_height", ["height 2.720 um is not the dp10 bit pitch 3.400 um"]),
    "not_rectangle.lef": ("case_not_rectangle", ["pin A met1 is not one rectangle"]),
}

# inputs that cannot be read, with the line that holds the fault and the message
GARBLED = {
    "garbled_number.lef": (21, "cell case_garbled pin B: '1.O75' is not a number"),
    "garbled_size.lef": (5, "cell case_garbled: cannot read 'SIZE 1.360 3.400 ;'"),
    "garbled_header.lef": (2, "statement ends without ';' before MACRO"),
    "no_met1.lef": (16, "cell case_garbled pin B: no met1 RECT"),
    "no_size.lef": (5, "cell case_garbled has no SIZE"),
    "no_signal.lef": (5, "cell case_garbled has no signal pin"),
    "unterminated_pin.lef": (21, "cell case_garbled pin B: END case_garbled does not close PIN B"),
    "unterminated_pin_next.lef": (21, "cell case_garbled pin B: PIN starts before END B"),
    "truncated.lef": (18, "cell case_garbled pin B: MACRO ends without END case_garbled"),
}

# met1 and its labels of case_good, the GDS that agrees with good.lef
GOOD_MET1 = [((0.1, 0.735), (0.47, 0.965)), ((0.8, 2.435), (1.17, 2.665)),
             ((0.0, -0.24), (1.36, 0.24)), ((0.0, 3.16), (1.36, 3.64))]
GOOD_LABELS = [("A", 0.285, 0.85), ("Y", 0.985, 2.55), ("VGND", 0.51, 0.0), ("VPWR", 0.51, 3.4)]


def run(*arguments, rules=RULES, tpl=DP10):
    """Exit code and printed lines of the pin-track test"""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = pin_tracks.main(["--template", str(tpl), "--rules", str(rules), *map(str, arguments)])
    lines = printed.getvalue().splitlines()
    for line in lines:
        print(f"  {line}")
    return code, lines


def write_gds(path, cell, met1, labels):
    """A one-cell GDS with met1 rectangles and (text, x, y) met1 labels"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for corner, opposite in met1:
        top.add(gdstk.rectangle(corner, opposite, layer=68, datatype=20))
    for text, x, y in labels:
        top.add(gdstk.Label(text, (x, y), layer=68, texttype=5))
    library.write_gds(str(path))
    return path


def draw_pin_size(table, tpl):
    """Height and length of the met1 pin that the Draw stage draws on track 4"""
    cell = draw.Layout.__new__(draw.Layout)
    cell.rules, cell.tpl = table, tpl
    met1 = next(feature for feature in cell.pin_shapes("A", 0, 4) if feature.layer == "met1")
    return round(met1.top - met1.bottom, 6), round(met1.right_offset - met1.left_offset, 6)


@pytest.fixture(scope="module")
def sliced(tmp_path_factory):
    hd = tmp_path_factory.mktemp("hd")
    sticks = [ROOT / "cells" / f"{name}.stick.toml" for name in SLICE_CELLS]
    assert draw.main([*map(str, sticks), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(RULES), "--out", str(hd)]) == 0
    out = tmp_path_factory.mktemp("dp10")
    command = [sys.executable, "-m", "ixora.layout.retarget", *(str(hd / "gds" / f"{name}.gds") for name in SLICE_CELLS),
               "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in SLICE_CELLS),
               "--template", str(DP10), "--rules", str(RULES), "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    return out


# pad size from the rule table
@pytest.mark.parametrize("table, expected", [(RULES, (0.23, 0.37)), (CASES / "rules_enclosure.tsv", (0.23, 0.41))],
                         ids=["area_sets_length", "enclosure_sets_length"])
def test_pin_size_follows_the_draw_stage(table, expected):
    rules, tpl = rule_table.load(table), template.load(DP10)
    size, drawn = pin_tracks.pin_size(rules, tpl), draw_pin_size(rules, tpl)
    print(f"pin_tracks: {Path(table).name} pad {size} um, Draw stage {drawn} um")
    assert size == expected
    assert drawn == expected


def test_longer_pad_rule_fails_the_limit_pins():
    code, lines = run(CASES / "good.lef", rules=CASES / "rules_enclosure.tsv")
    print(f"pin_tracks: pins of 0.370 um against a 0.410 um pad: exit {code}")
    assert code == 1
    assert "pin_tracks: case_good FAIL: pin A is 0.370 um along its track, shorter than 0.410 um; " \
           "pin Y is 0.370 um along its track, shorter than 0.410 um" in lines


def test_missing_rule_fails():
    code, lines = run(CASES / "good.lef", rules=CASES / "rules_no_area.tsv")
    print(f"pin_tracks: table without m1.6: exit {code}")
    assert code == 1
    assert lines[0] == f"pin_tracks: {CASES / 'rules_no_area.tsv'}: rule m1.6 is not in the table"


def test_row_template_fails():
    code, lines = run(CASES / "good.lef", tpl=ROOT / "templates" / "hd.toml")
    print(f"pin_tracks: hd template: exit {code}")
    assert code == 1 and "hd puts its pins on li1, not on met1 tracks" in lines[0]


# nearest track, on either side of the point halfway between tracks 4 and 5
@pytest.mark.parametrize("y, expected", [(1.53, (4, 0.0)), (1.695, (4, 0.165)), (1.705, (5, -0.165)),
                                         (1.70, (4, 0.17))])
def test_nearest_track(y, expected):
    found = pin_tracks.nearest_track(template.load(DP10), y)
    print(f"pin_tracks: y {y} um is nearest track {found[0]}, offset {found[1]:+.3f} um")
    assert found == expected


# cells
def test_limit_pins_pass():
    code, lines = run(CASES / "good.lef")
    print(f"pin_tracks: pins at the limits on tracks 2 and 7: exit {code}")
    assert code == 0
    assert lines[1:] == ["pin_tracks: case_good 1.360 x 3.400 um, pins on tracks A 2, Y 7",
                         "pin_tracks: PASS, 1 cell with 2 signal pins checked, every pin on its own pin track"]


@pytest.mark.parametrize("name", sorted(FAILING))
def test_misplaced_pin_fails(name):
    cell, findings = FAILING[name]
    code, lines = run(CASES / name)
    print(f"pin_tracks: {name} exit {code}, expecting {findings}")
    assert code == 1
    assert lines[1] == f"pin_tracks: {cell} FAIL: {'; '.join(findings)}"
    assert lines[-1].startswith("pin_tracks: FAIL, 1 cell")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_lef_fails(name):
    line, message = GARBLED[name]
    code, lines = run(CASES / name)
    print(f"pin_tracks: {name} exit {code}, expecting line {line}: {message}")
    assert code == 1
    assert lines[1] == f"pin_tracks: {CASES / name}:{line}: {message}"
    assert lines[-1].startswith("pin_tracks: FAIL")


@pytest.mark.parametrize("name, message", [("absent.lef", "LEF file missing"),
                                           ("no_macro.lef", "no MACRO in the LEF")])
def test_missing_lef_or_macro_fails(tmp_path, name, message):
    path = tmp_path / name if name == "absent.lef" else CASES / name
    code, lines = run(CASES / "good.lef", path)
    print(f"pin_tracks: good.lef with {name} exit {code}")
    assert code == 1
    assert f"pin_tracks: {path}: {message}" in lines
    assert lines[-1] == "pin_tracks: FAIL, 1 cell with 2 signal pins checked, 0 failed, 1 file unread"


def test_cell_in_two_lef_files_fails():
    code, lines = run(CASES / "good.lef", CASES / "good.lef")
    print(f"pin_tracks: good.lef twice exit {code}")
    assert code == 1 and any("cell case_good is in two LEF files" in line for line in lines)


# LEF against GDS
def test_gds_that_agrees_passes(tmp_path):
    gds = write_gds(tmp_path / "good.gds", "case_good", GOOD_MET1, GOOD_LABELS)
    code, lines = run(CASES / "good.lef", "--gds", gds)
    print(f"pin_tracks: good.lef with its GDS exit {code}")
    assert code == 0 and lines[-1].startswith("pin_tracks: PASS")


@pytest.mark.parametrize("change, finding", [
    ("left_edge", "pin A met1 in the LEF (0.100 0.735 0.470 0.965) differs from the GDS (0.095 0.735 0.470 0.965)"),
    ("top_edge", "pin A met1 in the LEF (0.100 0.735 0.470 0.965) differs from the GDS (0.100 0.735 0.470 0.970)"),
    ("unlabelled", "pin Y has no met1 label in the GDS"),
    ("astray", "pin A: its met1 label at (0.285, 1.200) lies on no met1 in case.gds"),
    ("extra", "pin B is labelled on met1 in the GDS but is no pin of the LEF"),
    ("joined", "pin A: its met1 in case.gds is not one rectangle"),
])
def test_gds_that_disagrees_fails(tmp_path, change, finding):
    met1, labels = list(GOOD_MET1), list(GOOD_LABELS)
    if change == "left_edge":
        met1[0] = ((0.095, 0.735), (0.47, 0.965))
    if change == "top_edge":
        met1[0] = ((0.1, 0.735), (0.47, 0.97))
    if change == "unlabelled":
        labels = [label for label in labels if label[0] != "Y"]
    if change == "astray":
        labels[0] = ("A", 0.285, 1.2)
    if change == "extra":
        met1.append(((0.6, 1.415), (0.97, 1.645)))
        labels.append(("B", 0.785, 1.53))
    if change == "joined":
        met1.append(((0.1, 0.965), (0.3, 1.2)))
    gds = write_gds(tmp_path / "case.gds", "case_good", met1, labels)
    code, lines = run(CASES / "good.lef", "--gds", gds)
    print(f"pin_tracks: GDS {change} exit {code}, expecting {finding}")
    assert code == 1
    assert lines[1] == f"pin_tracks: case_good FAIL: {finding}"


def test_gds_of_another_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "other.gds", "case_other", GOOD_MET1, GOOD_LABELS)
    code, lines = run(CASES / "good.lef", "--gds", gds)
    print(f"pin_tracks: GDS of another cell exit {code}")
    assert code == 1
    assert "pin_tracks: case_good FAIL: no cell case_good in the GDS files" in lines
    assert "pin_tracks: case_other FAIL: in the GDS but in no LEF file" in lines


def test_missing_or_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    for path, message in ((tmp_path / "absent.gds", "GDS file missing"), (garbled, "cannot read GDS")):
        code, lines = run(CASES / "good.lef", "--gds", path)
        print(f"pin_tracks: {path.name} exit {code}")
        assert code == 1
        assert lines[1].startswith(f"pin_tracks: {path}: {message}")


# built slice cells
def test_built_slice_cells_pass(sliced):
    lefs, gds = sorted((sliced / "lef").glob("*.lef")), sorted((sliced / "gds").glob("*.gds"))
    code, lines = run(*lefs, "--gds", *gds)
    print(f"pin_tracks: {len(lefs)} built slice cells exit {code}")
    assert code == 0
    for cell, tracks in SLICE_TRACKS.items():
        assert any(line.startswith(f"pin_tracks: {cell} ") and line.endswith(f"pins on tracks {tracks}")
                   for line in lines), f"{cell} not on tracks {tracks}"
    assert lines[-1] == "pin_tracks: PASS, 5 cells with 15 signal pins checked, every pin on its own pin track"


# command line
@pytest.mark.parametrize("arguments, code", [(["good.lef"], 0), (["off_half.lef"], 1), ([], 1)],
                         ids=["passing", "failing", "no_lef"])
def test_command_line_exit_code(arguments, code):
    command = [sys.executable, "-m", "ixora.layout.pin_tracks", "--template", str(DP10),
               *(str(CASES / name) for name in arguments)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    last = (result.stdout or result.stderr).strip().splitlines()[-1]
    print(f"pin_tracks: command line {arguments} exit {result.returncode}: {last}")
    assert result.returncode == code
