# Pull-up threshold check

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pull_up"
PULL_UP = "sky130_fd_pr__pfet_01v8_hvt"


class SpiceError(Exception):
    """A schematic line that cannot be read."""


def devices(path):
    """Subcircuit instances of a schematic as (name, nodes, model)"""
    # join continuation lines and drop comments
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.sub(r"\s[$;].*", "", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number}: continuation without a line before it")
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([number, text])

    # read X lines inside .subckt blocks
    found, inside = [], False
    for number, text in lines:
        fields = text.split()
        head = fields[0].lower()
        if head in (".subckt", ".ends"):
            inside = head == ".subckt"
            continue
        if not inside or not head.startswith("x"):
            continue
        terminals, params = fields[:6], fields[6:]
        if len(terminals) < 6 or any("=" in field for field in terminals) or not all("=" in p for p in params):
            raise SpiceError(f"{path}:{number}: cannot read device line {text!r}")
        found.append((fields[0], fields[1:5], fields[5]))
    return found


def bad_pull_ups(path):
    """pMOS with a source or drain on VPWR that are not the hvt device"""
    bad = []
    for name, (drain, _, source, _), model in devices(path):
        if "pfet" in model and "VPWR" in (drain, source) and model != PULL_UP:
            bad.append(f"{name} {model}")
    return bad


# project schematics
@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda p: p.name)
def test_cell_pull_ups_are_hvt(path):
    count = len(devices(path))
    bad = bad_pull_ups(path)
    print(f"pull_up: {path.name}: {count} devices, {len(bad)} not hvt on VPWR")
    assert count > 0
    assert not bad, f"{path.name}: {bad}"


def test_cells_have_schematics():
    assert list((ROOT / "cells").glob("*.spice")), "no schematic in cells/"


# checker cases
def test_lvt_pull_up_is_flagged():
    bad = bad_pull_ups(CASES / "lvt_pull_up.spice")
    print(f"pull_up: lvt_pull_up.spice flags {bad}")
    assert bad == ["XMP sky130_fd_pr__pfet_01v8_lvt"]


def test_hvt_pull_up_passes():
    path = CASES / "hvt_pull_up.spice"
    assert len(devices(path)) == 4
    assert bad_pull_ups(path) == []
    print("pull_up: hvt_pull_up.spice passes")


def test_garbled_device_line_raises():
    path = CASES / "garbled_device.spice"
    with pytest.raises(SpiceError, match=re.escape(f"{path}:4:")):
        devices(path)
    print("pull_up: garbled device line refused")
