"""Pin-track test"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

from . import pin_access
from . import rules as rule_table
from . import template as template_format
from .pin_access import PinAccessError

POWER_PINS = ("VGND", "VPWR")
POWER_USES = ("POWER", "GROUND")

MET1_DRAWING = (68, 20)
MET1_LABEL = (68, 5)

# LEF coordinates are written to 1 nm; a difference under half of that is rounding
TOLERANCE = 0.0005

# gdstk booleans snap to this grid (um), well under the tolerance
PRECISION = 1e-8


class PinTrackError(Exception):
    """An input that the pin-track test cannot read."""


def pin_size(rules, tpl):
    """Height and length of a met1 pin pad in um, as the Draw stage sizes it"""
    mcon = rules.value("ct.1") / 2

    # met1 encloses the mcon (m1.4 across, m1.5 along) and holds the area of m1.6
    across = tpl.snap_up(mcon + rules.value("m1.4"))
    along = tpl.snap_up(max(mcon + rules.value("m1.5"), rules.value("m1.6") / (4 * across)))
    return round(2 * across, 6), round(2 * along, 6)


def nearest_track(tpl, y):
    """Track nearest to a height, the lower one where two are equally near, and the offset from it"""
    position = round((y - tpl.track_offset) / tpl.track_pitch, 6)
    k = math.ceil(position - 0.5)
    return k, round(y - tpl.track_y(k), 6)


def _rectangle(polygons):
    """Box of polygons that merge into one rectangle, or None"""
    merged = gdstk.boolean(polygons, [], "or", precision=PRECISION)
    if len(merged) != 1:
        return None
    (x0, y0), (x1, y1) = merged[0].bounding_box()
    if abs(merged[0].area() - (x1 - x0) * (y1 - y0)) > TOLERANCE ** 2:
        return None
    return (round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))


def _box_text(box):
    return " ".join(f"{value:.3f}" for value in box)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _track_list(tracks):
    tracks = sorted(tracks)
    if tracks == list(range(tracks[0], tracks[-1] + 1)):
        return f"{tracks[0]} to {tracks[-1]}"
    return ", ".join(str(k) for k in tracks)


# LEF
def signal_pins(macro):
    """Signal pins of a MACRO, with the box of each pin's met1"""
    pins = {}
    for pin, shapes in macro.pins.items():
        if pin in POWER_PINS or macro.uses.get(pin) in POWER_USES:
            continue
        met1 = [polygon for layer, polygon in shapes if layer == "met1"]
        where = f"{macro.path}:{macro.pin_lines[pin]}: cell {macro.cell} pin {pin}"
        if not met1 or not gdstk.boolean(met1, [], "or", precision=PRECISION):
            raise PinTrackError(f"{where}: no met1 RECT")
        pins[pin] = _rectangle(met1)
    if not pins:
        raise PinTrackError(f"{macro.path}:{macro.line}: cell {macro.cell} has no signal pin")
    if macro.size is None:
        raise PinTrackError(f"{macro.path}:{macro.line}: cell {macro.cell} has no SIZE")
    return pins


# GDS
def gds_pins(path):
    """Box of the met1 under each signal pin's met1 label, by top cell, or a finding where there is none"""
    path = Path(path)
    if not path.is_file():
        raise PinTrackError(f"{path}: GDS file missing")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise PinTrackError(f"{path}: cannot read GDS: {error}") from None
    cells = {}
    for top in library.top_level():
        met1 = top.get_polygons(depth=None, layer=MET1_DRAWING[0], datatype=MET1_DRAWING[1])
        merged = gdstk.boolean(met1, [], "or", precision=PRECISION)

        # gather the merged met1 that each label of a pin lies on
        touched, astray = {}, {}
        for label in top.get_labels(depth=0):
            if (label.layer, label.texttype) != MET1_LABEL or label.text in POWER_PINS:
                continue
            x, y = label.origin
            hits = [polygon for polygon in merged if gdstk.inside([(x, y)], [polygon])[0]]
            touched.setdefault(label.text, []).extend(hits)
            if not hits:
                astray[label.text] = f"its met1 label at ({x:.3f}, {y:.3f}) lies on no met1 in {path.name}"

        pins = {}
        for pin, hits in touched.items():
            box = None if pin in astray else _rectangle(hits)
            pins[pin] = box or astray.get(pin, f"its met1 in {path.name} is not one rectangle")
        cells[top.name] = pins
    if not cells:
        raise PinTrackError(f"{path}: no cell in the GDS")
    return cells


# checks of one cell
def check_cell(macro, tpl, size, gds=None):
    """Findings on a MACRO's signal pins, and the track of each pin (None for a pin that is not one rectangle)"""
    across, along = size
    pins = signal_pins(macro)
    width, height = macro.size
    findings, tracks = [], {}

    # cell height against the bit pitch
    if abs(height - tpl.height) > TOLERANCE:
        findings.append(f"height {height:.3f} um is not the {tpl.name} bit pitch {tpl.height:.3f} um")

    for pin, box in sorted(pins.items()):
        if box is None:
            findings.append(f"pin {pin} met1 is not one rectangle")
            tracks[pin] = None
            continue
        x0, y0, x1, y1 = box

        # centre on a pin track
        k, offset = nearest_track(tpl, (y0 + y1) / 2)
        tracks[pin] = k
        if abs(offset) > TOLERANCE:
            side = "above" if offset > 0 else "below"
            findings.append(f"pin {pin} is {abs(offset):.3f} um {side} track {k} (y {tpl.track_y(k):.3f} um)")
        if k not in tpl.pin_tracks:
            findings.append(f"pin {pin} is on track {k}, not a pin track ({_track_list(tpl.pin_tracks)})")

        # pad size from the rule table
        if y1 - y0 < across - TOLERANCE:
            findings.append(f"pin {pin} is {y1 - y0:.3f} um across its track, narrower than {across:.3f} um")
        if y1 - y0 > across + TOLERANCE:
            findings.append(f"pin {pin} is {y1 - y0:.3f} um across its track, taller than {across:.3f} um")
        if x1 - x0 < along - TOLERANCE:
            findings.append(f"pin {pin} is {x1 - x0:.3f} um along its track, shorter than {along:.3f} um")

        # inside the cell
        if x0 < -TOLERANCE or y0 < -TOLERANCE or x1 > width + TOLERANCE or y1 > height + TOLERANCE:
            findings.append(f"pin {pin} met1 ({_box_text(box)}) reaches outside the cell "
                            f"({_box_text((0.0, 0.0, width, height))})")

    # one pin a track
    by_track = {}
    for pin, k in sorted(tracks.items()):
        if k is not None:
            by_track.setdefault(k, []).append(pin)
    for k, names in sorted(by_track.items()):
        if len(names) > 1:
            findings.append(f"pins {' and '.join(names)} share track {k}")

    # LEF against GDS
    if gds is not None:
        for pin, box in sorted(pins.items()):
            if pin not in gds:
                findings.append(f"pin {pin} has no met1 label in the GDS")
            elif isinstance(gds[pin], str):
                findings.append(f"pin {pin}: {gds[pin]}")
            elif box is not None and max(abs(a - b) for a, b in zip(box, gds[pin])) > TOLERANCE:
                findings.append(f"pin {pin} met1 in the LEF ({_box_text(box)}) differs from the GDS "
                                f"({_box_text(gds[pin])})")
        for pin in sorted(set(gds) - set(macro.pins)):
            findings.append(f"pin {pin} is labelled on met1 in the GDS but is no pin of the LEF")
    return findings, tracks


# command line
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"pin_tracks: error: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = _Parser(prog="python3 -m ixora.layout.pin_tracks",
                     description="Check that every signal pin of a slice cell is a met1 pad on its own pin track.")
    parser.add_argument("lef", nargs="+", help="LEF files of the slice cells")
    parser.add_argument("--gds", nargs="+", default=[], help="GDS files of the same cells")
    parser.add_argument("--template", required=True)
    parser.add_argument("--rules", default="rules/sky130.tsv")
    options = parser.parse_args(argv)

    # template and pad size
    try:
        tpl = template_format.load(options.template)
        if tpl.pin_layer != "met1":
            raise PinTrackError(f"{options.template}: {tpl.name} puts its pins on {tpl.pin_layer}, not on met1 tracks")
        size = pin_size(rule_table.load(options.rules), tpl)
    except (template_format.TemplateError, rule_table.RuleError, PinTrackError) as error:
        print(f"pin_tracks: {error}")
        print("pin_tracks: FAIL, nothing checked")
        return 1
    print(f"pin_tracks: {tpl.name} pin tracks {_track_list(tpl.pin_tracks)}, pads {size[0]:.3f} um across "
          f"and at least {size[1]:.3f} um along")

    # GDS cells by name
    unread, gds = 0, {}
    for path in options.gds:
        try:
            for cell, pins in gds_pins(path).items():
                if cell in gds:
                    raise PinTrackError(f"{path}: cell {cell} is in two GDS files")
                gds[cell] = pins
        except PinTrackError as error:
            print(f"pin_tracks: {error}")
            unread += 1

    # every MACRO of every LEF
    cells, pins, failed, seen = 0, 0, 0, set()
    for path in options.lef:
        try:
            macros = pin_access.lef_macros(path)
        except PinAccessError as error:
            print(f"pin_tracks: {error}")
            unread += 1
            continue
        for macro in macros:
            if macro.cell in seen:
                print(f"pin_tracks: {path}:{macro.line}: cell {macro.cell} is in two LEF files")
                failed += 1
                continue
            seen.add(macro.cell)
            cells += 1
            if options.gds and macro.cell not in gds:
                print(f"pin_tracks: {macro.cell} FAIL: no cell {macro.cell} in the GDS files")
                failed += 1
                continue
            try:
                findings, tracks = check_cell(macro, tpl, size, gds.get(macro.cell) if options.gds else None)
            except PinTrackError as error:
                print(f"pin_tracks: {error}")
                failed += 1
                continue
            pins += len(tracks)
            if findings:
                print(f"pin_tracks: {macro.cell} FAIL: {'; '.join(findings)}")
                failed += 1
            else:
                placed = ", ".join(f"{pin} {k}" for pin, k in sorted(tracks.items()))
                print(f"pin_tracks: {macro.cell} {macro.size[0]:.3f} x {macro.size[1]:.3f} um, pins on tracks {placed}")

    # GDS cells that no LEF describes
    for cell in sorted(set(gds) - seen):
        print(f"pin_tracks: {cell} FAIL: in the GDS but in no LEF file")
        failed += 1

    checked = f"{_count(cells, 'cell')} with {_count(pins, 'signal pin')} checked"
    if failed or unread or not cells:
        print(f"pin_tracks: FAIL, {checked}, {failed} failed, {_count(unread, 'file')} unread")
        return 1
    print(f"pin_tracks: PASS, {checked}, every pin on its own pin track")
    return 0


if __name__ == "__main__":
    sys.exit(main())
