"""Tiler"""

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import pin_access
from . import rules as rule_table
from . import template as template_format
from .draw import LABEL, LAYER
from .files import read_text

FLIPS = ("R0", "MY")
SUPPLIES = ("VGND", "VPWR")


class TileError(Exception):
    """A tile plan that cannot be placed."""


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict                    # signal pin -> [(x0, y0, x1, y1)] on met1
    ports: list                   # the schematic's port order


@dataclass
class Placed:
    macro: Macro
    bit: int
    x: float
    flip: str                     # R0, or MY for a cell mirrored left to right
    name: str


def read_plan(path):
    """Name and bits of a tile plan: each bit a list of CELL or CELL:MY, from the bottom bit up."""
    text = read_text(path, "tile plan", TileError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TileError(f"{path}: {error}") from None
    unknown = set(data) - {"name", "bit"}
    if unknown:
        raise TileError(f"{path}: unknown keys {sorted(unknown)}")
    name = data.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", name):
        raise TileError(f"{path}: name must be a cell name")
    bits = data.get("bit")
    if not isinstance(bits, list) or not bits:
        raise TileError(f"{path}: the plan has no [[bit]]")
    placed = []
    for number, bit in enumerate(bits):
        cells = bit.get("cells") if isinstance(bit, dict) else None
        if not isinstance(cells, list) or not cells or set(bit) != {"cells"}:
            raise TileError(f"{path}: bit {number} needs exactly a non-empty list of cells")
        row = []
        for entry in cells:
            match = re.fullmatch(r"([A-Za-z_][A-Za-z_0-9]*)(?::(R0|MY))?", entry) if isinstance(entry, str) else None
            if not match:
                raise TileError(f"{path}: bit {number}: {entry!r} is not CELL or CELL:MY")
            row.append((match.group(1), match.group(2) or "R0"))
        placed.append(row)
    return name, placed


def read_macro(lef_path, spice_path, name):
    """Size and met1 signal pins of a slice cell's LEF, and the port order of its schematic."""
    try:
        macros = {macro.cell: macro for macro in pin_access.lef_macros(lef_path)}
    except pin_access.PinAccessError as error:
        raise TileError(str(error)) from None
    if name not in macros:
        raise TileError(f"{lef_path}: no MACRO {name}")
    macro = macros[name]
    if macro.size is None:
        raise TileError(f"{lef_path}: {name} has no SIZE")
    pins = {}
    for pin, shapes in macro.pins.items():
        if pin in SUPPLIES or macro.uses.get(pin) in ("POWER", "GROUND"):
            continue
        if not shapes or any(layer != "met1" for layer, _ in shapes):
            raise TileError(f"{lef_path}: pin {pin} of {name} is not a met1 pin")
        pins[pin] = [tuple(round(value, 6) for corner in polygon.bounding_box() for value in corner)
                     for _, polygon in shapes]
    schematic = read_text(spice_path, "schematic", TileError)
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", schematic, re.M | re.I)
    if not header:
        raise TileError(f"{spice_path}: no subcircuit {name}")
    ports = header.group(1).split()
    missing = sorted(set(ports) - set(pins) - set(SUPPLIES))
    if missing:
        raise TileError(f"{name}: ports {missing} of the schematic have no pin in {lef_path}")
    return Macro(name, float(macro.size[0]), float(macro.size[1]), pins, ports)


def place(plan, macros, tpl):
    """Cells left to right in each bit, bits from the bottom up; every other bit is mirrored top to bottom."""
    placed = []
    for bit, row in enumerate(plan):
        x = 0.0
        for column, (name, flip) in enumerate(row):
            if name not in macros:
                raise TileError(f"bit {bit}: no slice cell {name}")
            macro = macros[name]
            if abs(macro.height - tpl.height) > 1e-9:
                raise TileError(f"{name} is {macro.height} um high, the bit pitch is {tpl.height} um")
            placed.append(Placed(macro, bit, round(x, 6), flip, f"b{bit}_c{column}"))
            x += macro.width
    return placed


def transform(item, tpl, x, y):
    """A point of a placed cell, in the array's coordinates."""
    if item.flip == "MY":
        x = item.macro.width - x
    y0 = item.bit * tpl.height
    if item.bit % 2:
        return item.x + x, y0 + tpl.height - y
    return item.x + x, y0 + y


def rail_contacts(placed, tpl, rules):
    """Centres of the rail mcons on every shared rail, on one lattice for the whole array."""
    half = rules.value("ct.1") / 2
    margin = rules.enclosure("met1", "mcon")
    ends = {}
    for item in placed:
        for y in (item.bit * tpl.height, (item.bit + 1) * tpl.height):
            ends[round(y, 6)] = max(ends.get(round(y, 6), 0.0), item.x + item.macro.width)
    contacts = []
    for y, end in sorted(ends.items()):
        x = tpl.rail_mcon_offset
        while x + half <= end - margin + 1e-9:
            contacts.append((round(x, 6), y))
            x = round(x + tpl.rail_mcon_pitch, 6)
    return contacts


def array_gds(name, placed, cells, tpl, rules):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    for cell in cells.values():
        library.add(cell)
    for item in placed:
        mirrored = item.bit % 2 == 1
        rotation = 0.0
        x_reflection = mirrored
        origin_x = item.x + (item.macro.width if item.flip == "MY" else 0.0)
        origin_y = item.bit * tpl.height + (tpl.height if mirrored else 0.0)
        if item.flip == "MY":
            # a left-to-right mirror is a top-to-bottom mirror turned by half a turn
            rotation = math.pi
            x_reflection = not mirrored
        top.add(gdstk.Reference(cells[item.macro.name], (origin_x, origin_y), rotation, 1, x_reflection))

    # rail mcons, and the labels of the rails and of every cell's pins
    half = rules.value("ct.1") / 2
    for x, y in rail_contacts(placed, tpl, rules):
        top.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=LAYER["mcon"][0],
                                datatype=LAYER["mcon"][1]))
    rails = sorted({round(item.bit * tpl.height, 6) for item in placed} |
                   {round((item.bit + 1) * tpl.height, 6) for item in placed})
    for y in rails:
        net = rail_net(y, tpl)
        top.add(gdstk.Label(net, (tpl.rail_mcon_offset, y), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    for item in placed:
        for pin, rects in item.macro.pins.items():
            x0, y0, x1, y1 = rects[0]
            x, y = transform(item, tpl, (x0 + x1) / 2, (y0 + y1) / 2)
            top.add(gdstk.Label(f"{item.name}_{pin}", (round(x, 6), round(y, 6)), layer=LABEL["met1"][0],
                                texttype=LABEL["met1"][1]))
    return library


def rail_net(y, tpl):
    """VGND on even bit boundaries, VPWR on odd ones, as the bits alternate."""
    return "VGND" if round(y / tpl.height) % 2 == 0 else "VPWR"


def schematic_text(name, placed, generator):
    """The array's netlist, from the placement list alone: each cell's pins on nets of their own."""
    ports = ["VGND", "VPWR"] + [f"{item.name}_{port}" for item in placed for port in item.macro.ports
                                if port not in SUPPLIES]
    lines = [f"* {name}: generated by {generator} from the tile plan; do not edit",
             f".subckt {name} {' '.join(ports)}"]
    for item in placed:
        nets = [port if port in SUPPLIES else f"{item.name}_{port}" for port in item.macro.ports]
        lines.append(f"X{item.name} {' '.join(nets)} {item.macro.name}")
    lines += [".ends", ""]
    return "\n".join(lines)


def read_functions(path, prefix):
    """Function and output of each slice cell, from the row cells' list by the slice's name prefix."""
    text = read_text(path, "cell list", TileError)
    try:
        entries = tomllib.loads(text)["cell"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise TileError(f"{path}: cannot read the cell list ({error})") from None
    return {entry["name"].replace("ixora__", prefix, 1): (entry["function"], entry.get("output", "Y"))
            for entry in entries}


def verilog_text(name, placed, functions, generator):
    """A flat model of the array, each cell's function on its own nets, from the placement list."""
    ports = [f"{item.name}_{port}" for item in placed for port in item.macro.ports if port not in SUPPLIES]
    lines = [f"// Generated by {generator} from the tile plan; do not edit.", "`timescale 1ns / 1ps",
             "`default_nettype none", "", f"module {name} ({', '.join(ports)});"]
    for item in placed:
        if item.macro.name not in functions:
            raise TileError(f"the cell list gives no function for {item.macro.name}")
        function, output = functions[item.macro.name]
        for port in item.macro.ports:
            if port not in SUPPLIES:
                lines.append(f"  {'output' if port == output else 'input'} {item.name}_{port};")
        body = re.sub(r"[A-Za-z_][A-Za-z_0-9]*", lambda match: f"{item.name}_{match.group(0)}", function)
        lines.append(f"  assign {item.name}_{output} = {body};")
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def evaluate(function, level):
    """A cell function of ! & | with every input at one level."""
    if not re.fullmatch(r"[A-Za-z_0-9!&|() ]+", function):
        raise TileError(f"function {function!r} is not in ! & | form")
    text = re.sub(r"[A-Za-z_][A-Za-z_0-9]*", str(level), function)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {"__builtins__": {}}))


def bench_text(name, placed, functions, generator):
    """A deck for the array: every input low, then high, and the worst output's distance from its level."""
    low_until, high_until = 4.9, 9.9
    lines = [f"* {name} bench: generated by {generator} from the tile plan; do not edit",
             "* Every input of every cell is driven from one source, low and then high, and each output is",
             "* measured against its cell's function at the end of each half.",
             ".param vdd=1.8", "VPWR vpwr 0 {vdd}", "VIN in 0 PWL(0 0 5n 0 5.1n {vdd})"]
    ports = ["0", "vpwr"]
    outputs = []
    for item in placed:
        function, output = functions[item.macro.name]
        for port in item.macro.ports:
            if port in SUPPLIES:
                continue
            if port == output:
                node = f"{item.name}_{port}".lower()
                ports.append(node)
                outputs.append((node, evaluate(function, 0), evaluate(function, 1)))
            else:
                ports.append("in")
    lines.append(f"X1 {' '.join(ports)} {name}")
    lines += [".control", "tran 10p 10n", "let worst = 0", "let vdd = v(vpwr)[0]"]
    for node, low, high in outputs:
        for time, level in ((low_until, low), (high_until, high)):
            lines.append(f"meas tran v_{node}_{int(time)} find v({node}) at={time}n")
            lines.append(f"let miss = abs(v_{node}_{int(time)} - {level} * vdd)")
            lines.append("if miss > worst")
            lines.append("  let worst = miss")
            lines.append("end")
    lines += ["let worst_share = worst / vdd", "echo worst_output_share = $&worst_share", ".endc", ".end", ""]
    return "\n".join(lines)


def lef_text(name, placed, tpl, shapes, generator, source):
    """The array's LEF: every cell pin and both rails as pins, all li1 as obstruction."""
    width = max(item.x + item.macro.width for item in placed)
    height = (max(item.bit for item in placed) + 1) * tpl.height
    lines = [f"# Generated by {generator} from {source}; do not edit.", "VERSION 5.7 ;", f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        rects = [box for layer, owner, box in shapes if layer == "met1" and owner == net]
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
        lines += ["    END", f"  END {net}"]
    for item in placed:
        for pin, rects in item.macro.pins.items():
            lines += [f"  PIN {item.name}_{pin}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT",
                      "      LAYER met1 ;"]
            for x0, y0, x1, y1 in rects:
                (ax, ay), (bx, by) = transform(item, tpl, x0, y0), transform(item, tpl, x1, y1)
                lines.append(f"        RECT {min(ax, bx):.3f} {min(ay, by):.3f} {max(ax, bx):.3f} {max(ay, by):.3f} ;")
            lines += ["    END", f"  END {item.name}_{pin}"]
    lines += ["  OBS", "      LAYER li1 ;"]
    lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for layer, _, (x0, y0, x1, y1) in shapes
              if layer == "li1"]
    lines += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)


def rail_rects(placed, tpl):
    """The met1 rails and the li1 under them, as the placed cells draw them."""
    shapes = []
    half_met1, half_li1 = tpl.rail_width / 2, tpl.rail_li_width / 2
    for item in placed:
        for y in (item.bit * tpl.height, (item.bit + 1) * tpl.height):
            net = rail_net(y, tpl)
            shapes.append(("met1", net, (item.x, y - half_met1, item.x + item.macro.width, y + half_met1)))
    for item in placed:
        for y in (item.bit * tpl.height, (item.bit + 1) * tpl.height):
            shapes.append(("li1", rail_net(y, tpl), (item.x, y - half_li1, item.x + item.macro.width, y + half_li1)))
    return shapes


def li1_rects(placed, cells, tpl):
    """Every li1 rectangle of the placed cells, in the array's coordinates."""
    shapes = []
    for item in placed:
        for polygon in cells[item.macro.name].polygons:
            if (polygon.layer, polygon.datatype) != LAYER["li1"]:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            (ax, ay), (bx, by) = transform(item, tpl, x0, y0), transform(item, tpl, x1, y1)
            shapes.append(("li1", "", (round(min(ax, bx), 6), round(min(ay, by), 6),
                                        round(max(ax, bx), 6), round(max(ay, by), 6))))
    return shapes


# test array
def rail_over(bit):
    """The rail between a bit and the bit above it: VPWR over the upright bits, VGND over the mirrored ones."""
    return "VPWR" if bit % 2 == 0 else "VGND"


def side_pairs(bits):
    """(left, right) for every two cells that abut in a bit, each as (cell, flip)."""
    return {(left, right) for row in bits for left, right in zip(row, row[1:])}


def stacked_pairs(bits, widths):
    """(below, above, rail) for every two cells that overlap across a shared rail, each as (cell, flip)."""
    pairs = set()
    spans = []
    for row in bits:
        x, span = 0.0, []
        for cell, flip in row:
            span.append(((cell, flip), x, x + widths[cell]))
            x += widths[cell]
        spans.append(span)
    for bit in range(len(bits) - 1):
        for below, b0, b1 in spans[bit]:
            for above, a0, a1 in spans[bit + 1]:
                if min(b1, a1) - max(b0, a0) > 1e-9:
                    pairs.add((below, above, rail_over(bit)))
    return pairs


def check_test_array(bits, cells, widths):
    """Refuse a plan that leaves any two cells, in any two flips, apart beside each other or across a rail."""
    nodes = [(cell, flip) for cell in cells for flip in FLIPS]
    name = lambda node: f"{node[0]}:{node[1]}"
    wanted = set(itertools.product(nodes, repeat=2))
    missing = sorted(wanted - side_pairs(bits))
    if missing:
        left, right = missing[0]
        raise TileError(f"the test array leaves {len(missing)} of {len(wanted)} side-by-side pairs open, such as "
                        f"{name(left)} left of {name(right)}")
    wanted = {(below, above, rail) for below in nodes for above in nodes for rail in SUPPLIES}
    missing = sorted(wanted - stacked_pairs(bits, widths))
    if missing:
        below, above, rail = missing[0]
        raise TileError(f"the test array leaves {len(missing)} of {len(wanted)} pairs across a rail open, such as "
                        f"{name(below)} under {name(above)} across {rail}")


def fill_plan(cells, quanta, width):
    """Bits of at least the given width in quanta, each cell chosen for the pairs it adds.

    Each cell is scored by the pairs it adds beside the cell to its left and across the rail from the
    cells under it, then by half the best score of the cell after it, and last by the pairs it leaves
    open across the rail above. A tie goes to the narrower cell, then to the first in the cell list.
    """
    nodes = [(cell, flip) for cell in cells for flip in FLIPS]
    beside = set(itertools.product(nodes, repeat=2))
    across = {rail: set(itertools.product(nodes, repeat=2)) for rail in SUPPLIES}
    bits, below, idle = [], [], 0

    def under(x0, x1):
        return [node for node, b0, b1 in below if min(b1, x1) - max(b0, x0) > 0]

    def gain(node, left, x, rail):
        added = int(left is not None and (left, node) in beside)
        if rail:
            added += sum((other, node) in across[rail] for other in set(under(x, x + quanta[node[0]])))
        return added

    while beside or any(across.values()):
        rail = rail_over(len(bits) - 1) if bits else None
        row, x, added = [], 0, 0
        while x < width:
            left = row[-1][0] if row else None
            best = None
            for node in nodes:
                step = quanta[node[0]]
                score = 20 * gain(node, left, x, rail)
                if x + step < width:
                    score += 10 * max(gain(after, node, x + step, rail) for after in nodes)
                score += sum((node, other) in across[rail_over(len(bits))] for other in nodes)
                if best is None or (score, -step) > best[0]:
                    best = ((score, -step), node)
            node = best[1]
            added += gain(node, left, x, rail)

            # take the pairs that the chosen cell adds
            beside.discard((left, node))
            if rail:
                for other in under(x, x + quanta[node[0]]):
                    across[rail].discard((other, node))
            row.append((node, x, x + quanta[node[0]]))
            x += quanta[node[0]]
        # A bit may add nothing and still set up the rail above it, but two such bits in a row never end.
        idle = idle + 1 if not added else 0
        if idle == 2:
            raise TileError(f"a test array of bits {width} quanta wide stops adding pairs at bit {len(bits)}")
        bits.append([node for node, _, _ in row])
        below = row
    return bits


def test_array_plan(cells, widths, quantum):
    """The plan with the fewest cells, then the fewest bits, that the fill finds over a range of bit widths.

    The widths tried run from two of the widest cell to the width of every cell in both flips and one more
    of the widest.
    """
    quanta = {}
    for cell in cells:
        quanta[cell] = round(widths[cell] / quantum)
        if abs(quanta[cell] * quantum - widths[cell]) > 1e-6:
            raise TileError(f"{cell} is {widths[cell]} um wide, not a whole number of {quantum} um quanta")
    widest = max(quanta.values())
    best, stalled = None, []
    for width in range(2 * widest, 2 * sum(quanta.values()) + widest + 1):
        try:
            bits = fill_plan(cells, quanta, width)
        except TileError as error:
            stalled.append(str(error))
            continue
        size = (sum(len(row) for row in bits), len(bits))
        if best is None or size < best[0]:
            best = (size, bits)
    if best is None:
        raise TileError(f"no bit width gives a test array: {stalled[-1]}")
    bits = best[1]
    check_test_array(bits, cells, widths)
    return bits


def plan_text(name, bits, generator):
    lines = [f"# {name}: generated by {generator}; do not edit", f'name = "{name}"', ""]
    for row in bits:
        cells = ", ".join(f'"{cell}:{flip}"' for cell, flip in row)
        lines += ["[[bit]]", f"cells = [{cells}]", ""]
    return "\n".join(lines)


def array_defaults(tpl, name=None, cells=None, out=None):
    """The test array's name, the slice cells' folder and the output folder, from the template's name unless given."""
    name = name or f"ixora_{tpl.name}__test_array"
    cells = Path(cells) if cells else Path("build") / tpl.name
    out = Path(out) if out else Path("build") / tpl.name / "array"
    return name, cells, out


def tile(plan_path, tpl, rules, folder, out, functions_path):
    name, plan = read_plan(plan_path)
    folder, out = Path(folder), Path(out)
    names = sorted({cell for row in plan for cell, _ in row})
    macros, cells = {}, {}
    for cell in names:
        macros[cell] = read_macro(folder / "lef" / f"{cell}.lef", folder / "spice" / f"{cell}.spice", cell)
        gds = folder / "gds" / f"{cell}.gds"
        if not gds.is_file():
            raise TileError(f"{gds}: GDS not found")
        tops = gdstk.read_gds(str(gds)).top_level()
        if len(tops) != 1 or tops[0].name != cell:
            raise TileError(f"{gds}: expected one top cell {cell}")
        cells[cell] = tops[0]
    placed = place(plan, macros, tpl)

    generator = "ixora.layout.tile"
    library = array_gds(name, placed, cells, tpl, rules)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    target = out / "gds" / f"{name}.gds"
    library.write_gds(str(target))
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(schematic_text(name, placed, generator))
    functions = read_functions(functions_path, f"ixora_{tpl.name}__")
    (out / "verilog").mkdir(parents=True, exist_ok=True)
    (out / "verilog" / f"{name}.v").write_text(verilog_text(name, placed, functions, generator))
    (out / "bench").mkdir(parents=True, exist_ok=True)
    (out / "bench" / f"{name}.sp").write_text(bench_text(name, placed, functions, generator))
    (out / "lef").mkdir(parents=True, exist_ok=True)
    shapes = rail_rects(placed, tpl) + li1_rects(placed, cells, tpl)
    (out / "lef" / f"{name}.lef").write_text(lef_text(name, placed, tpl, shapes, generator, plan_path))
    return name, placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixora.layout.tile", description="Tile slice cells from a plan.")
    parser.add_argument("plan", help="a tile plan; with --test-array, the plan to write")
    parser.add_argument("--template", default="templates/dp10.toml")
    parser.add_argument("--rules", default="rules/sky130.tsv")
    parser.add_argument("--cells", help="folder with the slice cells' gds, lef and spice (default build/NAME "
                                         "for the template's name)")
    parser.add_argument("--out", help="output folder (default build/NAME/array)")
    parser.add_argument("--functions", default="cells/library.toml", help="the cell list with each cell's function")
    parser.add_argument("--test-array", nargs="+", metavar="CELL",
                        help="write a plan that puts these cells beside and across the rails from each other")
    parser.add_argument("--name", help="the test array's cell name (default ixora_NAME__test_array)")
    options = parser.parse_args(argv)
    try:
        rules = rule_table.load(options.rules)
        tpl = template_format.load(options.template, rules)
        array_name, folder, out = array_defaults(tpl, options.name, options.cells, options.out)
        if options.test_array:
            widths = {cell: read_macro(folder / "lef" / f"{cell}.lef", folder / "spice" / f"{cell}.spice", cell).width
                      for cell in options.test_array}
            bits = test_array_plan(options.test_array, widths, tpl.quantum)
            Path(options.plan).parent.mkdir(parents=True, exist_ok=True)
            Path(options.plan).write_text(plan_text(array_name, bits, "ixora.layout.tile --test-array"))
        name, placed = tile(options.plan, tpl, rules, folder, out, options.functions)
    except (TileError, rule_table.RuleError, template_format.TemplateError) as error:
        print(f"tile: {error}", file=sys.stderr)
        return 1
    bits = max(item.bit for item in placed) + 1
    print(f"tile: {name}, {len(placed)} cells in {bits} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
