"""Implant enclosure check

Every diffusion and tap shape of a GDS must lie under nsdm or psdm, enclosed by it by the rule table's
nsd.5a, nsd.5b, psd.5a or psd.5b. signoff's drc passes a cell whose tap strip runs to its side edges
with its implant, which these rules refuse, and the kit's KLayout decks have none of the four, so this
check stands in for them on the project's own cells. It measures enclosure as a Euclidean distance: a
shape grown by the rule's value, with round corners, must lie wholly inside its implant. A shape under
both implants (a butted junction) is held to the larger of the two rules against their union; no cell of
the project has one.
"""

import argparse
import sys

import gdstk

from . import rules as rule_table
from .draw import LAYER

IMPLANTS = ("nsdm", "psdm")
SHAPES = ("diff", "tap")

# gdstk booleans and offsets work to this grid (um), under the 0.005 um grid of the cells
PRECISION = 1e-4

# a difference of less area (um2) is rounding; a strip one grid step wide along the shortest
# shape edge (0.15 um) holds 7.5e-4 um2
AREA = 1e-5

# the least enclosure is bisected to this (um)
RESOLUTION = 0.0005

# the chord of a round corner stays within this of the arc (um)
TOLERANCE = 1e-4


class ImplantError(Exception):
    """An input that the implant check cannot read."""


def enclosure_rules(rules):
    """The rule of each implant around each shape kind, as (name, value), from the rule table."""
    found = {}
    for implant in IMPLANTS:
        for shape in SHAPES:
            matches = rules.find("enclosure", implant, shape)
            if not matches:
                raise ImplantError(f"{rules.path}: the table has no enclosure of {shape} by {implant}")
            rule = max(matches, key=lambda r: r.value)
            found[implant, shape] = (rule.name, rule.value)
    return found


def read_cell(path):
    """Name of the GDS's one top cell and its merged shapes on each layer, flattened."""
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as error:
        raise ImplantError(f"{path}: cannot read the GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise ImplantError(f"{path}: {len(tops)} top cells, where the check takes one")
    top = tops[0]
    shapes = {}
    for name in (*IMPLANTS, *SHAPES):
        layer, datatype = LAYER[name]
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        shapes[name] = gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []
    return top.name, shapes


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def uncovered(shape, implant, distance):
    """What of the shape grown by the distance lies outside the implant"""
    grown = gdstk.offset(shape, distance, join="round", tolerance=TOLERANCE, precision=PRECISION) \
        if distance > 0 else [shape]
    return gdstk.boolean(grown, implant, "not", precision=PRECISION)


def _enclosed_by(shape, implant, distance):
    """True where the implant encloses the shape by the distance; a negative distance lets the shape
    reach that far out of the implant."""
    if distance >= 0:
        return _area(uncovered(shape, implant, distance)) <= AREA
    grown = gdstk.offset(implant, -distance, join="round", tolerance=TOLERANCE, precision=PRECISION)
    return _area(gdstk.boolean(shape, grown, "not", precision=PRECISION)) <= AREA


def least_enclosure(shape, implant, limit):
    """The enclosure of a shape by an implant where it is under the limit, or None where it is not.

    A shape that reaches outside the implant gives a negative figure, how far it reaches out, down to
    minus the limit.
    """
    if _enclosed_by(shape, implant, limit):
        return None
    low, high = -limit, limit
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if _enclosed_by(shape, implant, middle):
            low = middle
        else:
            high = middle
    return low


def _centre(polygon, within=None):
    """Centre of a polygon's box, or the point of another polygon's box nearest to it"""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    if within is not None:
        (a0, b0), (a1, b1) = within.bounding_box()
        x, y = min(max(x, a0), a1), min(max(y, b0), b1)
    return x, y


def check_shapes(shapes, rules_by_pair):
    """Findings of one cell, worst first, and the number of diffusion and tap shapes checked"""
    findings, count = [], 0
    for kind in SHAPES:
        for shape in shapes[kind]:
            count += 1
            x, y = _centre(shape)
            under = [implant for implant in IMPLANTS
                     if _area(gdstk.boolean(shape, shapes[implant], "and", precision=PRECISION)) > AREA]
            if not under:
                findings.append((-1.0, f"{kind} at ({x:.3f}, {y:.3f}) lies under neither nsdm nor psdm"))
                continue
            outer = gdstk.boolean([p for implant in under for p in shapes[implant]], [], "or", precision=PRECISION)
            name = "/".join(rules_by_pair[implant, kind][0] for implant in under)
            limit = max(rules_by_pair[implant, kind][1] for implant in under)
            least = least_enclosure(shape, outer, limit)
            if least is None:
                continue
            # each place where the grown shape leaves the implant, as the nearest point of the shape's box
            places = sorted({tuple(round(value, 3) + 0.0 for value in _centre(piece, shape))
                             for piece in uncovered(shape, outer, limit) if piece.area() > AREA})
            where = ", ".join(f"({px:.3f}, {py:.3f})" for px, py in places)
            implant = " and ".join(under)
            findings.append((least, f"{name}: {kind} at ({x:.3f}, {y:.3f}) enclosed by {least:.3f} um of {implant}, "
                                    f"under {limit:g} um, at {where}"))
    findings.sort(key=lambda finding: finding[0])
    return [text for _, text in findings], count


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# command line; a usage error exits with argparse's 2
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixora.layout.implants",
                                     description="Check that nsdm or psdm encloses every diffusion and tap shape "
                                                 "by its rule.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--rules", default="rules/sky130.tsv")
    options = parser.parse_args(argv)

    try:
        rules_by_pair = enclosure_rules(rule_table.load(options.rules))
    except (rule_table.RuleError, ImplantError) as error:
        print(f"implants: {error}")
        print("implants: FAIL, nothing checked")
        return 1
    names = ", ".join(f"{name} {value:g} um" for name, value in rules_by_pair.values())
    print(f"implants: enclosure rules {names}")

    cells, shapes_checked, failed, unread, seen = 0, 0, 0, 0, set()
    for path in options.gds:
        try:
            cell, shapes = read_cell(path)
        except ImplantError as error:
            print(f"implants: {error}")
            unread += 1
            continue
        if cell in seen:
            print(f"implants: {path}: cell {cell} is in two GDS files")
            failed += 1
            continue
        seen.add(cell)
        cells += 1
        findings, count = check_shapes(shapes, rules_by_pair)
        shapes_checked += count
        if not count:
            print(f"implants: {cell} FAIL: no diffusion or tap shape to check")
            failed += 1
        elif findings:
            print(f"implants: {cell} FAIL: {len(findings)} of {count} shapes: {'; '.join(findings)}")
            failed += 1
        else:
            print(f"implants: {cell} {count} diffusion and tap shapes, each enclosed by its implant's rule")

    checked = f"{_count(cells, 'cell')} with {_count(shapes_checked, 'shape')} checked"
    if failed or unread or not cells:
        print(f"implants: FAIL, {checked}, {failed} failed, {_count(unread, 'file')} unread")
        return 1
    print(f"implants: PASS, {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
