"""Retargeter"""

import argparse
import copy
import re
import sys
import time
from pathlib import Path

from . import draw, lef, read
from . import rules as rule_table
from . import stick as stick_format
from . import template as template_format
from .files import read_text

ROW_PREFIX = "ixora__"


class RetargetError(Exception):
    """A cell that cannot be moved to the slice template."""


def slice_name(cell, tpl):
    if not cell.startswith(ROW_PREFIX):
        raise RetargetError(f"{cell}: a row cell's name starts with {ROW_PREFIX}")
    return f"ixora_{tpl.name}__{cell[len(ROW_PREFIX):]}"


def parse_pins(text):
    """Pin tracks from A=4,B=6,Y=5."""
    pins = {}
    for item in filter(None, (part.strip() for part in (text or "").split(","))):
        match = re.fullmatch(r"([A-Za-z_][A-Za-z_0-9]*)=([0-9]+)", item)
        if not match:
            raise RetargetError(f"--pins: {item!r} is not PIN=TRACK")
        pins[match.group(1)] = int(match.group(2))
    return pins


def slice_stick(stick, tpl, pins):
    """The recovered row stick, renamed and set up for the slice template's tracks and pins."""
    cell = copy.deepcopy(stick)
    cell.cell = slice_name(stick.cell, tpl)
    cell.sites = 0

    # Track numbers of the row template mean nothing here: each input's first gate contact runs from
    # the pad track to the input's pin track, and every other gate contact keeps to its pad.
    for slot in cell.slots:
        slot.tracks = ()
    for port, track in pins.items():
        contacts = [slot for slot in cell.slots if slot.gate == port
                    and (slot.kind == "pad" or (slot.kind == "gate" and slot.own_pad))]
        if contacts:
            low, high = sorted((tpl.pad_track, track))
            contacts[0].tracks = tuple(range(low, high + 1))
    return cell


def slice_schematic(text, row_cell, cell):
    """The row schematic with the slice cell's name and its bulks on the rails, which the taps tie."""
    lines = []
    found = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != row_cell:
                raise RetargetError(f"the schematic's subcircuit is {words[1:2]}, not {row_cell}")
            found = True
            ports = [word for word in words[2:] if word not in stick_format.WELLS]
            line = " ".join([".subckt", cell, *ports])
        elif words and words[0][:1].upper() in ("X", "M"):
            words = [{"VNB": "VGND", "VPB": "VPWR"}.get(word, word) for word in words]
            line = " ".join(words)
        elif words and words[0].startswith("*"):
            line = line.replace(row_cell, cell)
        lines.append(line)
    if not found:
        raise RetargetError(f"the schematic holds no subcircuit {row_cell}")
    return "\n".join(lines) + "\n"


def gate_areas(stick):
    areas = {}
    for slot in stick.slots:
        if slot.kind == "gate":
            for row in slot.rows:
                areas[slot.gate] = areas.get(slot.gate, 0.0) + slot.width[row] * slot.length[row]
    return areas


def retarget(gds, schematic, template_path, rules_path, out, row_template_path, pins_text=""):
    started = time.monotonic()
    rules = rule_table.load(rules_path)
    tpl = template_format.load(template_path, rules)
    row_tpl = template_format.load(row_template_path, rules)
    out = Path(out if out is not None else f"build/{tpl.name}")

    # read the row cell back into a stick description, and keep it for the reader
    stick = read.read_cell(gds, schematic, row_tpl, rules)
    recovered = out / "read" / f"{stick.cell}.stick.toml"
    recovered.parent.mkdir(parents=True, exist_ok=True)
    recovered.write_text(read.stick_text(stick))

    # draw it on the slice template
    tracks = draw.pin_tracks(stick, tpl, parse_pins(pins_text))
    cell = slice_stick(stick, tpl, tracks)
    drawn = draw.layout(cell, rules, tpl, tracks)
    draw.write_gds(drawn, out / "gds" / f"{drawn.cell}.gds")
    lef.write(drawn, tpl, out / "lef" / f"{drawn.cell}.lef", source=str(gds), outputs=cell.outputs,
              gate_area=gate_areas(cell), symmetry="X Y", generator="ixora.layout.retarget")
    spice = out / "spice" / f"{drawn.cell}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(slice_schematic(read_text(schematic, "schematic", RetargetError), stick.cell, drawn.cell))
    return drawn, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixora.layout.retarget",
                                     description="Move row cells into a slice template.")
    parser.add_argument("gds", nargs="+", help="row cell GDS, build/hd/gds/NAME.gds")
    parser.add_argument("--schematic", nargs="+", required=True, help="cells/NAME.spice, one for each GDS")
    parser.add_argument("--template", default="templates/dp10.toml")
    parser.add_argument("--row-template", default="templates/hd.toml", help="the template the GDS was drawn on")
    parser.add_argument("--rules", default="rules/sky130.tsv")
    parser.add_argument("--out", help="output folder, build/NAME after the template's name if not given")
    parser.add_argument("--pins", default="", help="pin tracks for one cell, as A=4,B=6,Y=5")
    options = parser.parse_args(argv)
    if len(options.schematic) != len(options.gds):
        parser.error("give one schematic for each GDS")
    if options.pins and len(options.gds) != 1:
        parser.error("--pins is for one cell")

    failed = 0
    for gds, schematic in zip(options.gds, options.schematic):
        try:
            drawn, seconds = retarget(gds, schematic, options.template, options.rules, options.out,
                                      options.row_template, options.pins)
        except (RetargetError, read.ReadError, draw.DrawError, stick_format.StickError, rule_table.RuleError,
                template_format.TemplateError) as error:
            print(f"retarget: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"retarget: {drawn.cell} width {drawn.width:.3f} um, compaction bound {drawn.bound:.3f} um, "
              f"{seconds:.2f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
