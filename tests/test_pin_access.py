# Pin-access figure tests

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from ixora.layout import pin_access
from ixora.layout.pin_access import PinAccessError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__nand2_1.lef"
KIT_NAND2 = "sky130_fd_sc_hd__nand2_1"

OWN_CELLS = ("ixora__inv_1", "ixora__buf_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")

# kit cells compared, with the own cell beside each where there is one
KIT_CELLS = {
    "sky130_fd_sc_hd__inv_1": "ixora__inv_1",
    "sky130_fd_sc_hd__nand2_1": "ixora__nand2_1",
    "sky130_fd_sc_hd__nor2_1": "ixora__nor2_1",
    "sky130_fd_sc_hd__a21oi_1": "ixora__a21oi_1",
    "sky130_fd_sc_hd__o21ai_0": None,
    "sky130_fd_sc_hd__nand2b_1": "ixora__gdif1_1",
}

LIBRARY = ROOT / "cells" / "library.toml"

# each garbled case with the line that holds its fault
GARBLED = {"garbled_rect.lef": 18, "garbled_number.lef": 18, "garbled_semicolon.lef": 18, "garbled_outside_port.lef": 16,
           "garbled_end.lef": 20}


def kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's LEF cannot be read")
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not path.is_file():
        pytest.fail(f"kit LEF {path} is missing")
    return path


def write_gds(path, cell, rectangles, labels):
    """A one-cell GDS with li1 rectangles and (text, x, y, layer, texttype) labels"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for corner, opposite in rectangles:
        top.add(gdstk.rectangle(corner, opposite, layer=67, datatype=20))
    for text, x, y, layer, texttype in labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    library.write_gds(str(path))
    return path


# kit nand2_1, the hand count of the definition
def test_kit_nand2_fixture():
    reached = pin_access.lef_tracks(FIXTURE, KIT_NAND2)
    print(f"pin_access: kit nand2_1 fixture tracks {reached}")
    assert pin_access.from_lef(FIXTURE, KIT_NAND2) == {"A": 1, "B": 1, "Y": 6}
    assert reached == {"A": (3,), "B": (3,), "Y": (1, 2, 3, 4, 5, 6)}


def test_kit_nand2_gds_agrees():
    gds = Path(kit_lef()).parents[1] / "gds" / "sky130_fd_sc_hd.gds"
    if not gds.is_file():
        pytest.fail(f"kit GDS {gds} is missing")
    reached = pin_access.gds_tracks(gds, KIT_NAND2)
    print(f"pin_access: kit nand2_1 GDS tracks {reached}")
    assert reached == pin_access.lef_tracks(FIXTURE, KIT_NAND2)


# limits of the mcon square
def test_just_short_loses_track():
    reached = pin_access.lef_tracks(CASES / "just_short.lef", "case_just_short")
    print(f"pin_access: 0.005 um short {reached}")
    assert reached == {"A": (), "B": (), "C": ()}


def test_exact_size_keeps_track():
    reached = pin_access.lef_tracks(CASES / "exact_size.lef", "case_exact_size")
    print(f"pin_access: exact size {reached}")
    assert reached == {"A": (3,), "B": (1, 2, 3, 4, 5, 6), "C": (3,)}


def test_touching_rectangles_merge():
    reached = pin_access.lef_tracks(CASES / "touching.lef", "case_touching")
    print(f"pin_access: touching rectangles {reached}")
    assert reached == {"A": (3,), "B": (3,), "C": (3,), "Y": ()}


def test_gds_touching_rectangles_merge(tmp_path):
    path = write_gds(tmp_path / "touching.gds", "case_touching",
                     [((0.1, 1.105), (0.2, 1.275)), ((0.2, 1.105), (0.3, 1.275)),
                      ((0.6, 1.105), (0.7, 1.275)), ((0.705, 1.105), (0.805, 1.275))],
                     [("A", 0.15, 1.19, 67, 5), ("Y", 0.65, 1.19, 67, 5), ("VGND", 0.0, 0.0, 68, 5)])
    reached = pin_access.gds_tracks(path, "case_touching")
    print(f"pin_access: GDS touching rectangles {reached}")
    assert reached == {"A": (3,), "Y": ()}


# inputs that must fail
@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_lef_fails(name):
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_lef(CASES / name, "case_garbled")
    print(f"pin_access: {name} refused: {caught.value}")
    message = str(caught.value)
    assert "pin B" in message and "case_garbled" in message and f"{name}:{GARBLED[name]}:" in message


def test_missing_lef_fails(tmp_path):
    path = tmp_path / "absent.lef"
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_lef(path, KIT_NAND2)
    print(f"pin_access: missing LEF refused: {caught.value}")
    assert str(path) in str(caught.value) and KIT_NAND2 in str(caught.value)


def test_missing_macro_fails():
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_lef(FIXTURE, "nokit__nand2_1")
    print(f"pin_access: missing MACRO refused: {caught.value}")
    assert "nokit__nand2_1" in str(caught.value)


@pytest.mark.parametrize("name, cell", [("no_li1.lef", "case_no_li1"), ("zero_area.lef", "case_zero_area")])
def test_signal_pin_without_li1_fails(name, cell):
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_lef(CASES / name, cell)
    print(f"pin_access: {name} refused: {caught.value}")
    assert "pin B" in str(caught.value) and cell in str(caught.value)


def test_gds_label_off_li1_fails(tmp_path):
    path = write_gds(tmp_path / "off.gds", "case_off", [((0.1, 1.075), (0.43, 1.325))],
                     [("A", 0.2, 1.2, 67, 5), ("B", 1.0, 1.2, 67, 5)])
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_gds(path, "case_off")
    print(f"pin_access: label off li1 refused: {caught.value}")
    assert "pin B" in str(caught.value) and "case_off" in str(caught.value)


def test_gds_label_on_met1_fails(tmp_path):
    path = write_gds(tmp_path / "met1.gds", "case_met1", [((0.1, 1.075), (0.43, 1.325))],
                     [("A", 0.2, 1.2, 67, 5), ("B", 1.0, 1.2, 68, 5)])
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_gds(path, "case_met1")
    print(f"pin_access: label on met1 refused: {caught.value}")
    assert "pin B" in str(caught.value)


def test_gds_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", "case_other", [((0.1, 1.075), (0.43, 1.325))], [("A", 0.2, 1.2, 67, 5)])
    with pytest.raises(PinAccessError) as caught:
        pin_access.from_gds(path, "nokit__nand2_1")
    print(f"pin_access: missing GDS cell refused: {caught.value}")
    assert "nokit__nand2_1" in str(caught.value)


def test_gds_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    for path in (tmp_path / "absent.gds", garbled):
        with pytest.raises(PinAccessError) as caught:
            pin_access.from_gds(path, "case_any")
        print(f"pin_access: {path.name} refused: {caught.value}")
        assert path.name in str(caught.value)


# command line
def test_command_line():
    command = [sys.executable, "-m", "ixora.layout.pin_access", "--lef", str(FIXTURE), "--cell", KIT_NAND2]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(f"pin_access: command line printed {result.stdout.splitlines()}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["A 1 tracks 3", "B 1 tracks 3", "Y 6 tracks 1 2 3 4 5 6"]


def test_command_line_gds(tmp_path):
    path = write_gds(tmp_path / "pins.gds", "case_pins", [((0.1, 1.105), (0.3, 1.275)), ((0.6, 0.3), (0.77, 2.4))],
                     [("A", 0.2, 1.19, 67, 5), ("Y", 0.7, 2.0, 67, 5)])
    command = [sys.executable, "-m", "ixora.layout.pin_access", "--gds", str(path), "--cell", "case_pins"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(f"pin_access: command line on GDS printed {result.stdout.splitlines()}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["A 1 tracks 3", "Y 6 tracks 1 2 3 4 5 6"]


@pytest.mark.parametrize("arguments", [["--lef", "absent.lef", "--cell", KIT_NAND2],
                                       ["--lef", str(FIXTURE), "--cell", "nokit__nand2_1"],
                                       ["--cell", KIT_NAND2]],
                         ids=["missing_file", "missing_cell", "no_source"])
def test_command_line_errors_exit_1(arguments):
    result = subprocess.run([sys.executable, "-m", "ixora.layout.pin_access", *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    print(f"pin_access: {arguments} exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 1 and not result.stdout


# own cells, LEF against GDS
@pytest.mark.parametrize("cell", OWN_CELLS)
def test_own_cell_lef_and_gds_agree(cell):
    lef = ROOT / "build" / "hd" / "lef" / f"{cell}.lef"
    gds = ROOT / "build" / "hd" / "gds" / f"{cell}.gds"
    for path in (lef, gds):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make cells first")
    from_lef, from_gds = pin_access.lef_tracks(lef, cell), pin_access.gds_tracks(gds, cell)
    for pin, tracks in from_lef.items():
        print(f"pin_access: {cell} {pin} LEF {len(tracks)} {tracks} GDS "
              f"{len(from_gds.get(pin, ()))} {from_gds.get(pin)}")
    assert pin_access.from_lef(lef, cell) == pin_access.from_gds(gds, cell)
    assert from_lef == from_gds


def test_print_kit_beside_own():
    kit = kit_lef()
    for kit_cell, own_cell in KIT_CELLS.items():
        print(f"pin_access: {kit_cell} {pin_access.from_lef(kit, kit_cell)}")
        if own_cell:
            own = pin_access.from_lef(ROOT / "build" / "hd" / "lef" / f"{own_cell}.lef", own_cell)
            print(f"pin_access:   beside {own_cell} {own}")


# own cells against the kit cells they are compared with
PAIRS = [(entry["name"], entry["kit"], entry.get("kit_pins", {}))
         for entry in tomllib.loads(LIBRARY.read_text())["cell"]]


@pytest.mark.parametrize("cell, kit_cell, kit_pins", PAIRS, ids=[cell for cell, _, _ in PAIRS])
def test_own_pins_reach_kit_count(cell, kit_cell, kit_pins):
    lef = ROOT / "build" / "hd" / "lef" / f"{cell}.lef"
    if not lef.is_file():
        pytest.fail(f"{lef} is missing; run make cells first")
    own, kit = pin_access.from_lef(lef, cell), pin_access.from_lef(kit_lef(), kit_cell)

    # match every own pin to the kit's pin of the same role
    mapped = {kit_pins.get(pin, pin): pin for pin in own}
    assert sorted(mapped) == sorted(kit), f"{cell} pins {sorted(own)} do not map onto {kit_cell} pins {sorted(kit)}"
    for kit_pin, pin in sorted(mapped.items()):
        print(f"pin_access: {cell} {pin} {own[pin]} tracks, {kit_cell} {kit_pin} {kit[kit_pin]}")
    short = {pin: (own[pin], kit[kit_pin]) for kit_pin, pin in mapped.items() if own[pin] < kit[kit_pin]}
    assert not short, f"{cell} reaches fewer tracks than {kit_cell} on {short}"
