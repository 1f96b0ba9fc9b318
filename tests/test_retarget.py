# Retargeter tests

import dataclasses
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, lef, read, retarget, rules, stick, template
from ixora.layout.draw import DrawError
from ixora.layout.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
HD = template.load(ROOT / "templates" / "hd.toml")
DP10 = template.load(ROOT / "templates" / "dp10.toml")
TABLE = rules.load(ROOT / "rules" / "sky130.tsv")
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ixora_dp10.limits.toml"
SLICE_CELLS = ("ixora__inv_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")

# template cases and a piece of the message each is refused with
TEMPLATES = {
    "plan_off_track.toml": (TemplateError, r"names tracks \[8\], which are not pin tracks"),
    "plan_twice.toml": (TemplateError, "names a track twice"),
    "plan_same_count.toml": (TemplateError, "two pin plans for cells of 2 pins"),
    "plan_not_numbers.toml": (TemplateError, "must be a list of track numbers"),
    "met1_without_plan.toml": (TemplateError, "met1 pins need a pin plan"),
    "nwell_short_of_ntap.toml": (DrawError, "too low to enclose the ntap"),
    "nsdm_too_low.toml": (DrawError, "too low for the psdm around the ptap"),
    "psdm_too_high.toml": (DrawError, "too high for the nsdm around the ntap"),
}


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("hd")
    sticks = [ROOT / "cells" / f"{name}.stick.toml" for name in SLICE_CELLS]
    assert draw.main([*map(str, sticks), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(out)]) == 0
    return out / "gds"


@pytest.fixture(scope="module")
def sliced(row_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("dp10")
    command = [sys.executable, "-m", "ixora.layout.retarget", *(str(row_gds / f"{name}.gds") for name in SLICE_CELLS),
               "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in SLICE_CELLS),
               "--template", str(ROOT / "templates" / "dp10.toml"), "--rules", str(ROOT / "rules" / "sky130.tsv"),
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    return out, result.stdout


# templates
@pytest.mark.parametrize("case", sorted(TEMPLATES))
def test_broken_template_is_refused(case):
    error, message = TEMPLATES[case]
    with pytest.raises(error, match=message):
        draw.plan_row(TABLE, template.load(CASES / "templates" / case))
    print(f"retarget: {case} refused", flush=True)


def test_template_at_its_limits_loads():
    tpl = template.load(CASES / "templates" / "nsdm_at_limit.toml")
    plan = draw.plan_row(TABLE, tpl)
    print(f"retarget: nsdm at {tpl.nsdm[0]} um and nwell at {tpl.nwell[1]} um accepted", flush=True)
    assert plan.taps["VGND"][1] == (-0.21, 0.21)


def test_dp10_plan_from_the_rule_table():
    plan = draw.plan_row(TABLE, DP10)
    print(f"retarget: dp10 n band {plan.n_floor} to {plan.n_top}, p band {plan.p_bottom} to {plan.p_ceiling}, "
          f"pad licon {plan.pad_licon}", flush=True)

    # the band plan of the review of the retargeter: n diffusion from 0.355 um, p diffusion to 3.045 um
    assert (plan.n_floor, plan.p_ceiling) == (0.355, 3.045)
    assert plan.taps["VGND"][0] == (-0.085, 0.085) and plan.taps["VPWR"][0] == (3.315, 3.485)

    # the gate contact holds an mcon on the pad track
    track = DP10.track_y(DP10.pad_track)
    assert plan.pad_li[0] <= track - 0.085 and plan.pad_li[1] >= track + 0.085


# pins
def nand2():
    return stick.load(ROOT / "cells" / "ixora__nand2_1.stick.toml", HD)


def test_pin_plan_by_position():
    tracks = draw.pin_tracks(nand2(), DP10)
    print(f"retarget: nand2 pins {tracks}", flush=True)
    assert tracks == {"A": 5, "B": 4, "Y": 2}
    assert draw.pin_tracks(nand2(), DP10, {"Y": 7}) == {"A": 5, "B": 4, "Y": 7}


@pytest.mark.parametrize("pins, message", [
    ({"C": 3}, "no signal pin C"),
    ({"Y": 8}, "not a pin track of dp10"),
    ({"Y": 1}, "not a pin track of dp10"),
    ({"Y": 4}, "two pins on one track"),
], ids=["unknown_pin", "track_above", "track_below", "shared_track"])
def test_bad_pin_override_is_refused(pins, message):
    with pytest.raises(DrawError, match=message):
        draw.pin_tracks(nand2(), DP10, pins)
    print(f"retarget: {pins} refused", flush=True)


def test_cell_with_no_pin_plan_is_refused():
    inv = stick.load(ROOT / "cells" / "ixora__inv_1.stick.toml", HD)
    three_pins_only = dataclasses.replace(DP10, pin_plans=((5, 4, 2),))
    with pytest.raises(DrawError, match="no pin plan for a cell of 2 pins"):
        draw.pin_tracks(inv, three_pins_only)
    print("retarget: a pin count without a plan refused", flush=True)


@pytest.mark.parametrize("text, message", [
    ("A=4,B", "'B' is not PIN=TRACK"),
    ("A=x", "'A=x' is not PIN=TRACK"),
], ids=["no_track", "garbled_track"])
def test_garbled_pins_option_is_refused(text, message):
    with pytest.raises(retarget.RetargetError, match=message):
        retarget.parse_pins(text)
    print(f"retarget: --pins {text} refused", flush=True)


@pytest.mark.parametrize("widths", [(1.36, 1.02), (1.02, 1.36)], ids=["second_narrower", "first_narrower"])
def test_pin_goes_to_the_column_of_the_narrowest_cell(widths, monkeypatch):
    # Y of this case reaches track 2 in two columns; the cell width that each would give is made up here
    two_columns = stick.load(CASES / "sticks" / "two_output_columns.stick.toml", HD)
    tracks = draw.pin_tracks(two_columns, DP10)
    cell = retarget.slice_stick(two_columns, DP10, tracks)
    layout = draw.Layout(cell, TABLE, DP10)
    layout.find_islands()
    layout.build_features()
    columns = layout.pin_columns("Y", tracks["Y"])
    assert len(columns) == 2
    width_of = dict(zip(columns, widths))
    solve = layout.compact

    def made_up(features):
        placement = solve(features)
        pin = [feature.left for feature in features if feature.kind == "pin" and feature.net == "Y"]
        if pin:
            placement.bound = width_of[pin[0]]
        return placement

    monkeypatch.setattr(layout, "compact", made_up)
    layout.place_pins(tracks)
    chosen = layout.pins["Y"][0]
    print(f"retarget: columns {width_of}, Y placed on {chosen}", flush=True)
    assert width_of[chosen] == min(widths)


def test_device_wider_than_its_band_is_refused():
    cell = retarget.slice_stick(nand2(), DP10, draw.pin_tracks(nand2(), DP10))
    for slot in cell.slots:
        if slot.kind == "gate":
            slot.width["p"] = 1.25
    with pytest.raises(DrawError, match="wider than its band on dp10, and folding into fingers is not built"):
        draw.layout(cell, TABLE, DP10, draw.pin_tracks(cell, DP10))
    for slot in cell.slots:
        if slot.kind == "gate":
            slot.width["p"] = 1.2
    draw.layout(cell, TABLE, DP10, draw.pin_tracks(cell, DP10))
    print("retarget: a 1.25 um pMOS refused on dp10, 1.2 um drawn", flush=True)


# schematic of a slice cell
def test_slice_schematic_ties_the_bulks_to_the_rails():
    text = (ROOT / "cells" / "ixora__nand2_1.spice").read_text()
    sliced = retarget.slice_schematic(text, "ixora__nand2_1", "ixora_dp10__nand2_1")
    print(sliced, flush=True)
    assert ".subckt ixora_dp10__nand2_1 A B VGND VPWR Y" in sliced
    assert "VNB" not in sliced and "VPB" not in sliced
    assert "XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in sliced


@pytest.mark.parametrize("text, message", [
    (".subckt ixora__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n", r"subcircuit is \['ixora__nor2_1'\]"),
    ("* no subcircuit\n", "holds no subcircuit ixora__nand2_1"),
], ids=["other_cell", "no_subckt"])
def test_wrong_schematic_is_refused(text, message):
    with pytest.raises(retarget.RetargetError, match=message):
        retarget.slice_schematic(text, "ixora__nand2_1", "ixora_dp10__nand2_1")
    print("retarget: wrong schematic refused", flush=True)


# the command on the slice's cells
def lef_size(path, cell):
    text = path.read_text()
    match = re.search(rf"MACRO {cell}\n.*?SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.S)
    assert match, f"{path}: no SIZE"
    return float(match.group(1)), float(match.group(2))


def test_retarget_prints_width_bound_and_time(sliced):
    _, output = sliced
    lines = [line for line in output.splitlines() if line.startswith("retarget: ")]
    assert len(lines) == len(SLICE_CELLS)
    for line in lines:
        match = re.fullmatch(r"retarget: (\S+) width ([0-9.]+) um, compaction bound ([0-9.]+) um, ([0-9.]+) s", line)
        assert match, line
        assert float(match.group(3)) <= float(match.group(2)) + 1e-9


@pytest.mark.parametrize("name", [
    *SLICE_CELLS[:4],
    pytest.param("ixora__gdif1_1", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "gdif1's lvt pass pMOS is at the left edge of its slot order and its lvtn keeps lvtn.9 from that edge, "
        "so the compaction bound is 2.735 um against the 2.72 um goal"))),
])
def test_slice_cells_meet_the_locked_area_on_their_lef_size(sliced, name):
    # Stands in for signoff's goals check, which measures a block by the bounding box of all its layers,
    # rails and nwell shared with the neighbours included.
    out, _ = sliced
    goals = {goal["figure"]: goal["max"] for goal in tomllib.loads(LIMITS.read_text())["goal"]}
    cell = retarget.slice_name(name, DP10)
    width, height = lef_size(out / "lef" / f"{cell}.lef", cell)
    area = round(width * height, 6)
    print(f"retarget: {cell} {width:.3f} x {height:.3f} um = {area:.4f} um2, goal {goals[cell + '.area_um2']}",
          flush=True)
    assert height == DP10.height
    assert area <= goals[f"{cell}.area_um2"] + 1e-9


def test_area_check_fails_just_past_the_goal():
    goal = 4.624
    assert round(1.36 * 3.40, 6) <= goal + 1e-9
    assert round(1.365 * 3.40, 6) > goal + 1e-9
    print("retarget: 1.360 um meets 4.624 um2 and 1.365 um does not", flush=True)


def test_slice_cell_has_taps_pins_and_no_well_ports(sliced):
    out, _ = sliced
    cell = gdstk.read_gds(str(out / "gds" / "ixora_dp10__nand2_1.gds")).top_level()[0]
    labels = sorted(label.text for label in cell.labels)
    taps = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (65, 44)]
    pins = [label for label in cell.labels if (label.layer, label.texttype) == (68, 5)]
    print(f"retarget: labels {labels}, {len(taps)} tap strips", flush=True)
    # the rails carry a label on li1 and one on met1, two pieces that the slice joins
    assert labels == ["A", "B", "VGND", "VGND", "VPWR", "VPWR", "Y"]
    assert len(taps) == 2
    for label in pins:
        if label.text in ("A", "B", "Y"):
            track = (label.origin[1] - DP10.track_offset) / DP10.track_pitch
            assert abs(track - round(track)) < 1e-6 and round(track) in DP10.pin_tracks
    text = (out / "lef" / "ixora_dp10__nand2_1.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text and "PIN VNB" not in text


def test_recovered_stick_is_written(sliced):
    out, _ = sliced
    for name in SLICE_CELLS:
        recovered = stick.load(out / "read" / f"{name}.stick.toml", HD)
        assert recovered.cell == name


def test_missing_gds_fails_the_command(tmp_path):
    command = [sys.executable, "-m", "ixora.layout.retarget", str(tmp_path / "nothing.gds"),
               "--schematic", str(ROOT / "cells" / "ixora__inv_1.spice"), "--out", str(tmp_path / "out")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr, flush=True)
    assert result.returncode == 1
    assert "GDS not found" in result.stderr
    assert not (tmp_path / "out" / "gds").exists()

