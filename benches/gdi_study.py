#!/usr/bin/env python3
# GDI study runner

import argparse
import concurrent.futures
import dataclasses
import datetime
import importlib.util
import inspect
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches"
CANDIDATE_DIR = BENCH_DIR / "candidates"
WORK = ROOT / "build" / "work" / "study"

CELL = "ixora__gdif1_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
KIT_CELL = "sky130_fd_sc_hd__nand2b_1"

LEAKAGE_DECK = BENCH_DIR / "gdi_leakage.sp"
B_ARC_DECK = BENCH_DIR / "gdi_b_arc.sp"
B_ARC_CORNERS = ["tt", "ss"]
B_ARC_CANDIDATES = ["library", "extracted"]

STATES = ["00", "01", "10", "11"]
LEAKAGE_FIGURES = ["vdd"] + [f"leak_{state}" for state in STATES]
B_ARC_FIGURES = ["vdd", "b_rise_lead", "b_rise_dc"]

# figures of the GDI bench deck that the study reports
NODE_FIGURES = ["weak0_1ns", "weak0_6ns", "strong1_1ns", "vil_margin"]
EDGE_FIGURES = ["vdd", "vil", "t_bfall_y90", "t_brise_y10", "yhigh_1ns", "ylow_1ns",
                "i_vpwr_10ns", "i_vpwr_100ns", "i_vpwr_1us", "e_tail"]
NODE_PROBE = "x1.n"

# kit device names that count as transistors on an X line
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PASSIVE = re.compile(r"^sky130_fd_pr__(res|cap|diode|ind)\w*$", re.IGNORECASE)


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    netlists: pathlib.Path
    nodes: bool = True

    @property
    def netlist(self):
        return self.netlists / f"{CELL}.spice"


def candidates(extracted=None):
    chosen = [
        Candidate("library", f"{CELL} (schematic)", ROOT / "cells"),
    ]
    if extracted is not None:
        chosen.append(Candidate("extracted", f"{CELL} (extracted)", extracted))
    chosen += [
        Candidate("gdif1_plain", "gdif1_plain", CANDIDATE_DIR / "gdif1_plain"),
        Candidate("gdif1_tg", "gdif1_tg", CANDIDATE_DIR / "gdif1_tg"),
        Candidate("nand2b_ref", "nand2b_ref", CANDIDATE_DIR / "nand2b_ref", nodes=False),
    ]
    return chosen


# GDI bench runner
def load_bench(path=BENCH_DIR / "gdi_bench.py"):
    if not path.is_file():
        raise StudyError(f"{path} not found")
    spec = importlib.util.spec_from_file_location("gdi_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("CORNERS", "Corner", "run_deck", "read_figures", "DEFAULT_DECK", "INCLUDE"):
        if not hasattr(module, name):
            raise StudyError(f"{path.name} has no {name}")
    if "figures" not in inspect.signature(module.run_deck).parameters:
        raise StudyError(f"{path.name}: run_deck takes no figures argument")
    return module


# transistor count
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Each subcircuit's ports and body lines, by lower-case name."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StudyError(f".subckt {current} has no .ends before {line!r}")
            if len(words) < 2:
                raise StudyError(f"unnamed subcircuit: {line!r}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StudyError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    if current is not None:
        raise StudyError(f".subckt {current} has no .ends")
    return subcircuits


def device_terminals(line):
    """The model or subcircuit that a device line names, and its nodes."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "m":
        if len(words) < 6:
            raise StudyError(f"transistor with too few terminals: {line!r}")
        return words[5], words[1:5]
    nodes, model = words[1:-1], words[-1]
    if not nodes:
        raise StudyError(f"instance with no nodes: {line!r}")
    return model, nodes


def count_in(subcircuits, name, seen=()):
    if name not in subcircuits:
        raise StudyError(f"subcircuit {name} not defined")
    if name in seen:
        raise StudyError(f"subcircuit {name} instantiates itself")
    folded, nested = set(), 0
    for line in subcircuits[name][1]:
        kind = line[0].lower()
        if kind == ".":
            continue
        if kind not in "mx":
            # capacitors, resistors and diodes are not transistors
            if kind in "crld":
                continue
            raise StudyError(f"unknown element line: {line!r}")
        model, nodes = device_terminals(line)
        if kind == "m" or TRANSISTOR.match(model):
            if len(nodes) != 4:
                raise StudyError(f"transistor without drain, gate, source and bulk: {line!r}")
            drain, gate, source, bulk = (node.lower() for node in nodes)

            # Count folded fingers once: same model, gate and bulk, same pair of diffusions.
            folded.add((model.lower(), gate, frozenset((drain, source)), bulk))
        elif PASSIVE.match(model):
            continue
        else:
            nested += count_in(subcircuits, model.lower(), seen + (name,))
    return len(folded) + nested


def count_transistors(path, cell=CELL, ports=PORTS):
    """Transistors of one cell in a netlist, folded fingers counted once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found")
    try:
        subcircuits = read_subcircuits(path.read_text(errors="replace"))
        if cell.lower() not in subcircuits:
            raise StudyError(f"no subcircuit {cell}")
        found = subcircuits[cell.lower()][0]
        if ports is not None and [port.upper() for port in found] != ports:
            raise StudyError(f"{cell} ports {' '.join(found)}, expected {' '.join(ports)}")
        count = count_in(subcircuits, cell.lower())
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    if count == 0:
        raise StudyError(f"{path}: {cell} holds no transistor")
    return count


def has_node(path, node, cell=CELL):
    subcircuits = read_subcircuits(pathlib.Path(path).read_text(errors="replace"))
    for line in subcircuits[cell.lower()][1]:
        if line[0].lower() in "mx" and node.lower() in (n.lower() for n in device_terminals(line)[1]):
            return True
    return False


# areas
def lef_size(path, macro):
    """Width and height of a macro from its LEF SIZE line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found")
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]), float(words[3])
            except ValueError:
                raise StudyError(f"{path}: garbled SIZE line {line.strip()!r}") from None
    raise StudyError(f"{path}: no SIZE for {macro}")


def draw_plain(out):
    """Draw the plain stage's stick description into out and return its LEF."""
    stick = CANDIDATE_DIR / "gdif1_plain" / f"{CELL}.stick.toml"
    command = [sys.executable, "-m", "ixora.layout.draw", str(stick),
               "--template", str(ROOT / "templates" / "hd.toml"),
               "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(out)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0:
        raise StudyError(f"drawing gdif1_plain failed: {completed.stderr.strip()}")
    return out / "lef" / f"{CELL}.lef"


def library_lef():
    """The library cell's drawn LEF, or None while it predates the schematic."""
    lef = ROOT / "build" / "hd" / "lef" / f"{CELL}.lef"
    schematic = ROOT / "cells" / f"{CELL}.spice"
    if lef.is_file() and lef.stat().st_mtime > schematic.stat().st_mtime:
        return lef
    return None


def areas(pdk_root, work):
    """Each compared layout's name and (width, height), or None where it is not drawn."""
    rows = []
    lef = library_lef()
    rows.append((f"{CELL} (library)", lef_size(lef, CELL) if lef else None))
    rows.append(("gdif1_plain", lef_size(draw_plain(work / "draw"), CELL)))
    rows.append(("gdif1_tg", None))
    rows.append(("nand2b_ref", None))
    kit_lef = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    rows.append((KIT_CELL, lef_size(kit_lef, KIT_CELL)))
    return rows


# extraction
def extract(work):
    """Extract the library cell with signoff into work."""
    if library_lef() is None:
        raise StudyError(f"build/hd/lef/{CELL}.lef is missing or older than the schematic")
    target = work / "extracted"
    command = ["signoff", "extract", "signoff/ixora.toml", CELL, "ixora__inv_1",
               "--to", str(target), "--out", str(work / "extract")]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if completed.returncode != 0:
        raise StudyError(f"signoff extract failed: {(completed.stdout + completed.stderr).strip()[-2000:]}")
    for name in (CELL, "ixora__inv_1"):
        if not (target / f"{name}.spice").is_file():
            raise StudyError(f"signoff extract wrote no {target / f'{name}.spice'}")
    return target


# DR12 spread
def spread_percent(first, second):
    """How much the larger of two delays exceeds the smaller, in percent."""
    low, high = sorted((first, second))
    if low <= 0:
        raise StudyError(f"delays {first} and {second} are not both positive")
    return (high - low) / low * 100


def read_b_arc(bench, text, vdd):
    figures, errors = bench.read_figures(text, vdd, B_ARC_FIGURES)
    if errors:
        raise StudyError("; ".join(errors))
    lead, dc = figures["b_rise_lead"], figures["b_rise_dc"]
    return lead, dc, spread_percent(lead, dc)


# simulation
@dataclasses.dataclass
class Run:
    candidate: Candidate
    corner: object
    kind: str
    figures: dict
    errors: list


def edge_figures(candidate):
    return EDGE_FIGURES + (NODE_FIGURES if candidate.nodes else [])


def deck_without_node(bench, candidate, folder):
    """A copy of the GDI bench deck without the figures of the unrestored node."""
    kept, dropped = [], []
    for line in bench.DEFAULT_DECK.read_text().splitlines():
        words = set(re.findall(r"[\w.]+", line.lower()))
        if NODE_PROBE in words or words & set(NODE_FIGURES):
            dropped.append(line)
        else:
            kept.append(line)
    if not dropped:
        raise StudyError(f"{bench.DEFAULT_DECK.name} probes no {NODE_PROBE}")

    # Take the cells from the candidate here, because the copy no longer sits beside cells/.
    def include(match):
        chosen = candidate.netlists / match.group(1)
        return f".include {chosen if chosen.is_file() else ROOT / 'cells' / match.group(1)}"

    text = bench.INCLUDE.sub(include, "\n".join(kept) + "\n")
    if "../cells/" in text:
        raise StudyError(f"{bench.DEFAULT_DECK.name} includes a cell that the study cannot place")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench_without_node.sp"
    deck.write_text(text)
    return deck


def simulate(bench, task, spinit, lib, work):
    candidate, corner, kind = task
    folder = work / "runs" / candidate.name / kind / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    netlists = None if candidate.name == "library" else candidate.netlists
    if kind == "edges" and not candidate.nodes:
        deck, names, netlists = deck_without_node(bench, candidate, folder), edge_figures(candidate), None
    elif kind == "edges":
        deck, names = bench.DEFAULT_DECK, edge_figures(candidate)
    elif kind == "leakage":
        deck, names = LEAKAGE_DECK, LEAKAGE_FIGURES
    else:
        deck, names = B_ARC_DECK, B_ARC_FIGURES
    result = bench.run_deck(corner, deck, spinit, lib, folder, netlists, figures=names)
    figures, errors = dict(result.figures), list(result.errors)

    # add the DR12 spread
    if kind == "b_arc" and not errors:
        try:
            _, _, figures["spread"] = read_b_arc(bench, (folder / "ngspice.log").read_text(errors="replace"),
                                                 corner.vdd)
        except StudyError as error:
            errors.append(str(error))
    return Run(candidate, corner, kind, figures, errors)


# tables
def fixed(value):
    """A value to 1 mV or 1 ps, with no sign on a rounded zero."""
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def engineering(value, unit, digits=3):
    """A value with an SI prefix, such as 1.07 uA."""
    prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]
    magnitude = abs(value)
    scale, prefix = prefixes[0]
    for candidate_scale, candidate_prefix in prefixes:
        if magnitude >= candidate_scale:
            scale, prefix = candidate_scale, candidate_prefix
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def markdown_table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join(["---"] * len(headings)) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(runs, chosen, corners, kind, figure, style):
    headings = ["Corner"] + [candidate.title for candidate in chosen]
    rows = []
    for corner in corners:
        row = [corner.name]
        for candidate in chosen:
            run = runs.get((candidate.name, corner.name, kind))
            if run is None or figure not in run.figures:
                row.append("no N" if figure in NODE_FIGURES and not candidate.nodes else "not run")
            else:
                row.append(style(run.figures[figure]))
        rows.append(row)
    return markdown_table(headings, rows)


def report(runs, chosen, corners, counts, area_rows, command, today):
    caption = f"Made on {today} by `{command}`."
    parts = []

    # restore, swing and tail
    def nanoamperes(value):
        return engineering(value * 1e-9, "A")

    def femtojoules(value):
        return engineering(value * 1e-15, "J")

    sections = [
        ("Restore time, B falling to Y at 90 % (ns)", "t_bfall_y90", fixed),
        ("Restore time, B rising to Y at 10 % (ns)", "t_brise_y10", fixed),
        ("Highest 0 on N, 1 ns after B falls (V)", "weak0_1ns", fixed),
        ("Highest 0 on N, 6 ns after B falls (V)", "weak0_6ns", fixed),
        ("Lowest 1 on N, 1 ns after B rises (V)", "strong1_1ns", fixed),
        ("Restorer VIL less the 0 on N at 6 ns (V)", "vil_margin", fixed),
        ("Y 1 ns after B falls (V)", "yhigh_1ns", fixed),
        ("Y 1 ns after B rises (V)", "ylow_1ns", fixed),
        ("Supply current 10 ns after B falls", "i_vpwr_10ns", nanoamperes),
        ("Supply current 100 ns after B falls", "i_vpwr_100ns", nanoamperes),
        ("Supply current 1 us after B falls", "i_vpwr_1us", nanoamperes),
        ("Tail energy from 1 ns to 2 us after B falls", "e_tail", femtojoules),
    ]
    for title, figure, style in sections:
        table = corner_table(runs, chosen, corners, "edges", figure, style)
        parts += [f"**{title}**", "", caption, "", table, ""]

    # leakage per state
    for candidate in chosen:
        headings = ["Corner"] + [f"A={state[0]} B={state[1]}" for state in STATES]
        rows = []
        for corner in corners:
            run = runs.get((candidate.name, corner.name, "leakage"))
            if run is None:
                rows.append([corner.name] + ["not run"] * len(STATES))
            else:
                rows.append([corner.name] + [engineering(run.figures[f"leak_{state}"], "A")
                                             for state in STATES])
        table = markdown_table(headings, rows)
        parts += [f"**Settled leakage of {candidate.title}**", "", caption, "", table, ""]

    # B-arc spread
    rows = []
    for candidate in chosen:
        for name in B_ARC_CORNERS:
            run = runs.get((candidate.name, name, "b_arc"))
            if run is None:
                continue
            lead, dc, spread = (run.figures[figure] for figure in ("b_rise_lead", "b_rise_dc", "spread"))
            rows.append([candidate.title, name, f"{lead:.1f}", f"{dc:.1f}", f"{spread:.1f}"])
    if rows:
        headings = ["Netlist", "Corner", "After a 2 ns lead-in (ps)", "From the DC point (ps)", "Spread (%)"]
        table = markdown_table(headings, rows)
        parts += ["**B rising to Y falling with A = 0, 50 % to 50 %**", "", caption, "", table, ""]

    # transistors and area
    headings = ["Netlist", "Transistors"]
    table = markdown_table(headings, [[name, str(count)] for name, count in counts])
    parts += ["**Transistors**", "", caption, "", table, ""]
    rows = []
    for name, size in area_rows:
        if size is None:
            rows.append([name, "not drawn", "not drawn", "not drawn"])
        else:
            width, height = size
            rows.append([name, f"{width:.3f}", f"{height:.3f}", f"{width * height:.3f}"])
    headings = ["Layout", "Width (um)", "Height (um)", "Area (um2)"]
    parts += ["**Area**", "", caption, "", markdown_table(headings, rows), ""]
    return "\n".join(parts)


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description="Run the GDI study of ixora__gdif1_1 and its candidates.")
    parser.add_argument("--pdk-root", type=pathlib.Path, default=os.environ.get("PDK_ROOT"),
                        help="PDK root holding sky130A (default: $PDK_ROOT)")
    parser.add_argument("--corner", action="append",
                        help="run only this corner (repeatable)")
    parser.add_argument("--candidate", action="append",
                        help="run only this candidate: library, extracted, gdif1_plain, gdif1_tg, nand2b_ref")
    parser.add_argument("--extract", action="store_true",
                        help="extract the library cell with signoff and add its extracted netlist")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                        help="simulations run at once (default: number of CPUs)")
    parser.add_argument("--work", type=pathlib.Path, default=WORK,
                        help=f"folder for run folders (default: {WORK.relative_to(ROOT)})")
    parser.add_argument("--out", type=pathlib.Path,
                        help="write the markdown tables to this file")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    command = "python3 benches/gdi_study.py " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    today = datetime.date.today().isoformat()

    # check inputs
    if arguments.pdk_root is None:
        sys.exit("error: set PDK_ROOT or pass --pdk-root")
    combined = arguments.pdk_root / "sky130A" / "libs.tech" / "combined"
    lib, spinit = combined / "sky130.lib.spice", combined / "spinit"
    for path in (lib, spinit, LEAKAGE_DECK, B_ARC_DECK):
        if not path.is_file():
            sys.exit(f"error: {path} not found")
    if shutil.which("ngspice") is None:
        sys.exit("error: ngspice not on PATH")
    if arguments.jobs < 1:
        sys.exit("error: --jobs must be at least 1")
    try:
        bench = load_bench()
    except StudyError as error:
        sys.exit(f"error: {error}")
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    corners = [c for c in bench.CORNERS if not arguments.corner or c.name in arguments.corner]
    if arguments.corner and len(corners) != len(set(arguments.corner)):
        sys.exit(f"error: unknown corner in {arguments.corner}")

    # extract the library cell
    extracted = None
    if arguments.extract:
        try:
            extracted = extract(work)
        except StudyError as error:
            sys.exit(f"error: {error}")
        print(f"extracted netlists copied to {extracted}")
    known = [c.name for c in candidates(work)]
    for name in arguments.candidate or []:
        if name not in known:
            sys.exit(f"error: unknown candidate {name}, expected one of {', '.join(known)}")
        if name == "extracted" and extracted is None:
            sys.exit("error: the extracted candidate needs --extract")
    chosen = [c for c in candidates(extracted) if not arguments.candidate or c.name in arguments.candidate]

    # count transistors and measure areas
    try:
        counts = [(candidate.title, count_transistors(candidate.netlist)) for candidate in chosen]
        kit = arguments.pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
        counts.append((KIT_CELL, count_transistors(kit / "spice" / "sky130_fd_sc_hd.spice", KIT_CELL, ports=None)))
        area_rows = areas(arguments.pdk_root, work)
    except StudyError as error:
        sys.exit(f"error: {error}")
    for name, count in counts:
        print(f"{name}: {count} transistors")
    for name, size in area_rows:
        print(f"{name}: " + (f"{size[0]:.3f} x {size[1]:.3f} um" if size else "not drawn"))
    if library_lef() is None:
        print(f"note: build/hd/lef/{CELL}.lef is missing or older than the schematic, so the library cell "
              "has no area yet")
    for candidate in chosen:
        candidate_nodes = has_node(candidate.netlist, "N")
        if candidate_nodes != candidate.nodes:
            sys.exit(f"error: {candidate.title} {'has' if candidate_nodes else 'lacks'} a node N")

    # run every deck
    tasks = [(candidate, corner, kind) for candidate in chosen for corner in corners
             for kind in ("edges", "leakage", "b_arc")
             if kind != "b_arc" or (corner.name in B_ARC_CORNERS and candidate.name in B_ARC_CANDIDATES)]
    print(f"{len(tasks)} simulations under {work / 'runs'}, {arguments.jobs} at once", flush=True)
    runs, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(simulate, bench, task, spinit, lib, work) for task in tasks]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            run = future.result()
            runs[(run.candidate.name, run.corner.name, run.kind)] = run
            status = "ok" if not run.errors else "FAILED: " + "; ".join(run.errors)
            print(f"[{done}/{len(tasks)}] {run.candidate.name:12s} {run.kind:8s} {run.corner.name:8s} {status}",
                  flush=True)
            if run.errors:
                failed.append(run)
    if failed:
        for run in failed:
            print(f"{run.candidate.name} {run.kind} {run.corner.name}: see "
                  f"{work / 'runs' / run.candidate.name / run.kind / run.corner.name / 'ngspice.log'}",
                  file=sys.stderr)
        return 1

    # report
    text = report(runs, chosen, corners, counts, area_rows, command, today)
    print()
    print(text)
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(f"<!-- Generated by benches/gdi_study.py; do not edit. -->\n\n{text}")
        print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
