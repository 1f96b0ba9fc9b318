# Cells of the routed block's netlist

import argparse
import collections
import re
import sys
import tomllib
from pathlib import Path

# kit cells that hold no logic the row library replaces; flip-flops and latches are not among them
KIT_ALLOWED = re.compile(
    r"^sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds|conb|diode|tapvpwrvgnd"
    r"|fill|decap)_\d+$")
KIT_PREFIX = "sky130_fd_sc_hd__"
FLIP_FLOP = "ixora__dfxtp_1"

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$\[\]]*)\s*\(")
MODULE = re.compile(r"^\s*module\s+([A-Za-z_][\w$]*)")


class BlockError(Exception):
    pass


def read_cells(netlist, top):
    """Count of each cell in the top module of a structural Verilog netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    counts = collections.Counter()
    module = None
    found = False
    for line in path.read_text().splitlines():
        match = MODULE.match(line)
        if match:
            module = match.group(1)
            found = found or module == top
            continue
        if line.strip().startswith("endmodule"):
            module = None
            continue
        if module != top:
            continue
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            counts[match.group(1)] += 1
    if not found:
        raise BlockError(f"{path}: no module {top}")
    if not counts:
        raise BlockError(f"{path}: module {top} holds no cell")
    return counts


def problems(counts, own_cells):
    """Kit logic cells, cells of no known library, and own cells that the netlist lacks."""
    found = []
    for cell in sorted(counts):
        if cell in own_cells:
            continue
        if not cell.startswith(KIT_PREFIX):
            found.append(f"{cell} is neither a row cell nor a kit cell")
        elif not KIT_ALLOWED.match(cell):
            found.append(f"{cell} is a kit logic cell ({counts[cell]} instances)")
    for cell in own_cells:
        if counts[cell] == 0:
            found.append(f"{cell} is missing")
    return found


def own_cell_names(library):
    data = tomllib.loads(Path(library).read_text())
    return [entry["name"] for entry in data.get("cell", [])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a block's netlist uses the row cells and no kit logic.")
    parser.add_argument("netlist")
    parser.add_argument("--top", default="ixora_block")
    parser.add_argument("--cells", default="cells/library.toml")
    parser.add_argument("--registers", type=int, help="register bits of the RTL, each an ixora__dfxtp_1")
    args = parser.parse_args(argv)
    try:
        counts = read_cells(args.netlist, args.top)
        own = own_cell_names(args.cells)
    except (BlockError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"block_cells: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(counts.items()):
        print(f"block_cells: {count:5d} {cell}")
    found = problems(counts, own)
    if args.registers is not None and counts[FLIP_FLOP] != args.registers:
        found.append(f"{counts[FLIP_FLOP]} {FLIP_FLOP} for {args.registers} register bits")
    for problem in found:
        print(f"block_cells: {problem}", file=sys.stderr)
    print(f"block_cells: {sum(counts.values())} cells, {'FAIL' if found else 'pass'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
