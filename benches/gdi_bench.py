#!/usr/bin/env python3
# GDI bench corner runner

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

from ixora.models.characterize import CharacterizeError, subckt_ports
from ixora.models.ngspice import write_spiceinit

BENCH_DIR = pathlib.Path(__file__).resolve().parent
DEFAULT_DECK = BENCH_DIR / "gdi_bench.sp"

# the cell that the deck holds, and its schematic
ROW_CELL = "ixora__gdif1_1"
ROW_SCHEMATIC = BENCH_DIR / ".." / "cells" / f"{ROW_CELL}.spice"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    model: str
    temp: float
    vdd: float


CORNERS = [
    Corner("tt", "tt", 25, 1.80),
    Corner("ss", "ss", -40, 1.60),
    Corner("ss_hot", "ss", 100, 1.60),
    Corner("sf_cold", "sf", -40, 1.60),
    Corner("fs_cold", "fs", -40, 1.60),
    Corner("ff", "ff", -40, 1.95),
]

# figure tables: (title, [(figure, heading, unit)])
TABLES = [
    ("Restorer DC transfer", [
        ("vil", "vil", "V"),
        ("vih", "vih", "V"),
        ("trip", "trip", "V"),
    ]),
    ("Swing on the unrestored node", [
        ("weak0_1ns", "weak0_1ns", "V"),
        ("weak0_6ns", "weak0_6ns", "V"),
        ("strong1_1ns", "strong1_1ns", "V"),
        ("vil_margin", "vil_margin", "V"),
    ]),
    ("Restore times", [
        ("t_bfall_y90", "t_bfall_y90", "ns"),
        ("t_brise_y10", "t_brise_y10", "ns"),
        ("yhigh_1ns", "yhigh_1ns", "V"),
        ("ylow_1ns", "ylow_1ns", "V"),
    ]),
    ("Supply after the weak-0 edge", [
        ("i_vpwr_10ns", "i_vpwr_10ns", "nA"),
        ("i_vpwr_100ns", "i_vpwr_100ns", "nA"),
        ("i_vpwr_1us", "i_vpwr_1us", "nA"),
        ("e_tail", "e_tail", "fJ"),
    ]),
]

FIGURES = ["vdd"] + [figure for _, columns in TABLES for figure, _, _ in columns]

INCLUDE = re.compile(r"^\.include \.\./cells/(\S+\.spice)$", re.MULTILINE)

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\w+\s+(\w+)\s.*failed!?\s*$", re.MULTILINE)

NGSPICE_ERROR = re.compile(r"^\s*(Error\b.*?)\s*$", re.MULTILINE)


class DeckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    corner: Corner
    figures: dict
    errors: list
    seconds: float
    folder: pathlib.Path


def simulate(corner, deck, spinit, lib, folder, netlists, title, params=""):
    """Run a deck at one corner in its own folder; the ngspice log and what went wrong."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spinit, folder)

    # take each cell from the chosen netlists where they hold it
    if netlists is not None:
        text = deck.read_text()
        cells = (deck.parent / ".." / "cells").resolve()

        def include(match):
            chosen = netlists / match.group(1)
            return f".include {chosen if chosen.is_file() else cells / match.group(1)}"

        text = INCLUDE.sub(include, text)
        deck = folder / "bench.sp"
        deck.write_text(text)

    # Place the vdd override after the include because ngspice keeps the
    # last .param definition of a name.
    wrapper = folder / "run.sp"
    wrapper.write_text(
        f"* {title} at {corner.name}\n"
        f".lib {lib} {corner.model}\n"
        f".temp {corner.temp}\n"
        f".include {deck}\n"
        f".param vdd={corner.vdd}\n"
        + (f".param {params}\n" if params else "")
        + ".end\n"
    )

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    errors = []
    with log.open("w") as stream:
        completed = subprocess.run(
            ["ngspice", "-b", wrapper.name],
            cwd=folder,
            env=environment,
            stdout=stream,
            stderr=subprocess.STDOUT,
        )
        if completed.returncode != 0:
            errors.append(f"ngspice exited with {completed.returncode}")
    return log.read_text(errors="replace"), errors


def run_deck(corner, deck, spinit, lib, folder, netlists, figures=None):
    started = time.monotonic()
    text, errors = simulate(corner, deck, spinit, lib, folder, netlists, "gdi bench")
    values, problems = read_figures(text, corner.vdd, FIGURES if figures is None else figures)
    errors += problems
    return Result(corner, values, errors, time.monotonic() - started, pathlib.Path(folder).resolve())


def read_figures(text, vdd, names):
    """Figures that a run printed, and what is wrong with them.

    vdd is always read and checked against the corner's supply, whether or not
    names holds it.
    """
    names = ["vdd"] + [name for name in names if name != "vdd"]

    # Take the last line of each name, because meas echoes its own result
    # before the deck prints the final figure.
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    # void the run on any failed measure or ngspice error
    errors = [f"measure {name} failed" for name in FAILED_MEASURE.findall(text)]
    errors += [f"ngspice: {line}" for line in NGSPICE_ERROR.findall(text)]

    figures = {}
    for name in names:
        if name not in found:
            errors.append(f"{name} missing")
            continue
        try:
            value = float(found[name])
        except ValueError:
            errors.append(f"{name} does not parse: {found[name]!r}")
            continue
        if not math.isfinite(value):
            errors.append(f"{name} is not finite: {found[name]!r}")
            continue
        figures[name] = value

    # check the supply override
    if "vdd" in figures and abs(figures["vdd"] - vdd) > 1e-6:
        errors.append(f"vdd is {figures['vdd']} V, expected {vdd} V")
    return figures, errors


def cell_deck(text, cell, ports, row_ports, include, source):
    """The deck for another cell with gdif1's function: its name, its own ports and its schematic."""
    lines = text.splitlines()

    # wire each port of the cell to the node of the row cell's port of that name
    instances = [k for k, line in enumerate(lines) if line[:1].upper() == "X" and line.split()[-1] == ROW_CELL]
    if len(instances) != 1:
        raise DeckError(f"{source}: {len(instances)} instances of {ROW_CELL}, not one")
    words = lines[instances[0]].split()
    if len(words) != len(row_ports) + 2:
        raise DeckError(f"{source}: the instance of {ROW_CELL} has {len(words) - 2} nodes for {len(row_ports)} ports")
    nodes = dict(zip(row_ports, words[1:-1]))
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise DeckError(f"{cell} has port {', '.join(unknown)}, which {ROW_CELL} lacks")
    lines[instances[0]] = " ".join([words[0], *(nodes[port] for port in ports), cell])

    # include the cell's own schematic
    includes = [k for k, line in enumerate(lines) if (match := INCLUDE.match(line))
                and match.group(1) == f"{ROW_CELL}.spice"]
    if len(includes) != 1:
        raise DeckError(f"{source}: {len(includes)} includes of {ROW_CELL}, not one")
    lines[includes[0]] = f".include {include}"

    lines[0] = f"* GDI bench for {cell}, written by benches/gdi_bench.py from {source}; do not edit"
    return "\n".join(lines).replace(ROW_CELL, cell) + "\n"


def write_cell_deck(deck, cell, schematic, out):
    """Write the deck for cell, whose schematic is the row cell's with other ports."""
    try:
        ports = subckt_ports(pathlib.Path(schematic), cell)
        row_ports = subckt_ports(ROW_SCHEMATIC.resolve(), ROW_CELL)
    except CharacterizeError as error:
        raise DeckError(str(error)) from None
    out = pathlib.Path(out)
    include = os.path.relpath(pathlib.Path(schematic).resolve(), out.parent.resolve())
    text = cell_deck(deck.read_text(), cell, ports, row_ports, include, f"benches/{deck.name}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def format_value(value, unit):
    if unit in ("nA", "fJ"):
        return f"{value:.3g}"
    return f"{value:.3f}"


def corner_cells(corner):
    return [corner.name, corner.model, f"{corner.temp:g}", f"{corner.vdd:.2f}"]


def text_tables(results):
    lines = []
    for title, columns in TABLES:
        headings = ["corner", "model", "temp", "vdd"]
        headings += [f"{heading} ({unit})" for _, heading, unit in columns]
        rows = []
        for result in results:
            row = corner_cells(result.corner)
            row += [format_value(result.figures[figure], unit)
                    for figure, _, unit in columns]
            rows.append(row)
        widths = [max(len(cell) for cell in column)
                  for column in zip(headings, *rows)]
        lines.append(title)
        lines.append("  ".join(h.ljust(w) for h, w in zip(headings, widths)))
        for row in rows:
            lines.append("  ".join(c.ljust(w) for c, w in zip(row, widths)))
        lines.append("")
    return "\n".join(lines)


def markdown_tables(results):
    lines = []
    for title, columns in TABLES:
        headings = ["Corner", "Model", "Temp (C)", "VDD (V)"]
        headings += [f"{heading} ({unit})" for _, heading, unit in columns]
        lines.append(f"**{title}**")
        lines.append("")
        lines.append("| " + " | ".join(headings) + " |")
        lines.append("|" + "|".join(["---"] * len(headings)) + "|")
        for result in results:
            row = corner_cells(result.corner)
            row += [format_value(result.figures[figure], unit)
                    for figure, _, unit in columns]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    return "\n".join(lines)


def parse_arguments():
    parser = argparse.ArgumentParser(description="Run the GDI bench at its corners.")
    parser.add_argument("--deck", type=pathlib.Path, default=DEFAULT_DECK,
                        help="bench deck (default: gdi_bench.sp next to this script)")
    parser.add_argument("--pdk-root", type=pathlib.Path, default=os.environ.get("PDK_ROOT"),
                        help="PDK root holding sky130A (default: $PDK_ROOT)")
    parser.add_argument("--corner", action="append", choices=[c.name for c in CORNERS],
                        help="run only this corner (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="corners run at once (default: number of CPUs)")
    parser.add_argument("--work", type=pathlib.Path,
                        help="folder for run folders (default: a new temporary folder)")
    parser.add_argument("--keep", action="store_true",
                        help="keep the temporary run folders after a clean run")
    parser.add_argument("--netlists", type=pathlib.Path,
                        help="folder of cell netlists that replace those in cells/, "
                             "such as extracted netlists or benches/candidates/gdif1_tg")
    parser.add_argument("--out", type=pathlib.Path,
                        help="write the markdown tables to this file")
    parser.add_argument("--write-deck", type=pathlib.Path, metavar="DECK",
                        help="write the deck for --cell, whose schematic --schematic gives, and run nothing")
    parser.add_argument("--cell", help="cell of the written deck")
    parser.add_argument("--schematic", type=pathlib.Path, help="schematic of the written deck's cell")
    return parser.parse_args()


def main():
    arguments = parse_arguments()

    # write a deck for another cell and stop
    if arguments.write_deck:
        if not (arguments.cell and arguments.schematic):
            sys.exit("error: --write-deck needs --cell and --schematic")
        try:
            written = write_cell_deck(arguments.deck.resolve(), arguments.cell, arguments.schematic,
                                      arguments.write_deck)
        except DeckError as error:
            sys.exit(f"error: {error}")
        print(f"wrote {written} for {arguments.cell}")
        return 0

    # check inputs
    if arguments.pdk_root is None:
        sys.exit("error: set PDK_ROOT or pass --pdk-root")
    combined = arguments.pdk_root / "sky130A" / "libs.tech" / "combined"
    lib = combined / "sky130.lib.spice"
    spinit = combined / "spinit"
    deck = arguments.deck.resolve()
    for path in (lib, spinit, deck):
        if not path.is_file():
            sys.exit(f"error: {path} not found")
    if shutil.which("ngspice") is None:
        sys.exit("error: ngspice not on PATH")
    netlists = arguments.netlists.resolve() if arguments.netlists else None
    if netlists is not None and not (netlists / "ixora__gdif1_1.spice").is_file():
        sys.exit(f"error: {netlists / 'ixora__gdif1_1.spice'} not found")
    if arguments.jobs < 1:
        sys.exit("error: --jobs must be at least 1")

    corners = [c for c in CORNERS if not arguments.corner or c.name in arguments.corner]
    temporary = arguments.work is None
    work = pathlib.Path(tempfile.mkdtemp(prefix="gdi_bench.")) if temporary else arguments.work
    work.mkdir(parents=True, exist_ok=True)
    print(f"deck {deck}, cells from {netlists or 'cells/'}")
    print(f"run folders under {work}, {len(corners)} corners, {arguments.jobs} at once")

    # run corners
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {
            pool.submit(run_deck, corner, deck, spinit, lib, work / corner.name,
                        netlists): corner
            for corner in corners
        }
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            result = future.result()
            results[result.corner.name] = result
            status = "ok" if not result.errors else "FAILED: " + "; ".join(result.errors)
            print(f"[{done}/{len(corners)}] {result.corner.name:8s} "
                  f"{result.seconds:5.1f} s  {status}", flush=True)

    ordered = [results[c.name] for c in corners]
    failed = [r for r in ordered if r.errors]
    if failed:
        for result in failed:
            print(f"{result.corner.name}: see {result.folder / 'ngspice.log'}", file=sys.stderr)
        return 1

    # report
    print()
    print(text_tables(ordered), end="")
    print("t_bfall_y90 runs from B's falling 50% point to Y at 0.9 VDD, t_brise_y10 from "
          "B's rising 50% point to Y at 0.1 VDD; e_tail is drawn from VPWR between 1 ns "
          "and 2 us after B's falling 50% point.")
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(markdown_tables(ordered))
        print(f"wrote {arguments.out}")

    if temporary and not arguments.keep:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
