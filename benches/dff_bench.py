#!/usr/bin/env python3
# D flip-flop bench corner runner

import argparse
import concurrent.futures
import dataclasses
import datetime
import importlib.util
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time

from ixora.models.characterize import full_ramp
from ixora.models.liberty import LibertyError, read_kit_constraint_indices, read_kit_header
from ixora.models.ngspice import write_spiceinit

BENCH_DIR = pathlib.Path(__file__).resolve().parent
ROOT = BENCH_DIR.parent
DEFAULT_DECK = BENCH_DIR / "dff_bench.sp"
CELL = "ixora__dfxtp_1"
LOAD_CELL = "ixora__inv_1"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"


def load_gdi_bench(path=BENCH_DIR / "gdi_bench.py"):
    """The GDI bench's runner, whose corners and figure reader this bench shares."""
    spec = importlib.util.spec_from_file_location("gdi_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gdi_bench = load_gdi_bench()
CORNERS = gdi_bench.CORNERS

# The kit has no Liberty for the skewed processes. Their corners take the ss
# Liberty at the same temperature and supply, whose clock index (to 5.0 ns)
# is the slower of the kit's two.
STAND_IN = {"sf": "ss", "fs": "ss"}

# the falling clock edge of the race blocks, at every corner
RACE_SLEW = 1.5

# limits
# A sound cell moves Q by a millivolt or two through clock feedthrough and
# the overlap of the clock phases, and a race moves it by the full swing.
RAIL_FRACTION = 0.10
RACE_LIMIT_MV = 5.0
SLEW_TOLERANCE = 0.01

STATES = ["d0_low", "d0_high", "d1_high", "d1_low"]
STORAGE_NODES = ["m", "mb", "s", "sb"]
NODE_FIGURES = [f"{node}_{state}" for state in STATES for node in STORAGE_NODES]
CAPTURE_FIGURES = ["q_capture1", "q_capture0"]
DELAY_FIGURES = ["tcq_rise_slow", "tcq_fall_slow", "tcq_rise_fast", "tcq_fall_fast"]
RACE_FIGURES = ["race_rise_4ns", "race_fall_0p2ns", "race_rise_0p2ns", "race_fall_4ns"]
SLEW_FIGURES = ["slew_capture", "slew_race"]
FIGURES = ["vdd", *SLEW_FIGURES, *NODE_FIGURES, *CAPTURE_FIGURES, *DELAY_FIGURES, *RACE_FIGURES]

# what signoff sets for a command bench
SIGNOFF_VARIABLES = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                     "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


@dataclasses.dataclass(frozen=True)
class Plan:
    corner: object
    liberty: pathlib.Path
    stand_in: bool
    slew_fast: float
    slew_capture: float
    ramp_fast: float
    ramp_capture: float
    ramp_race: float


@dataclasses.dataclass
class Result:
    plan: Plan
    figures: dict
    errors: list
    failures: list
    seconds: float
    folder: pathlib.Path


# the kit's clock index

def liberty_name(corner):
    """The kit Liberty file of a corner, and whether it stands in for a process that the kit lacks."""
    process = STAND_IN.get(corner.model, corner.model)
    temp = f"n{-corner.temp:02g}" if corner.temp < 0 else f"{corner.temp:03g}"
    vdd = f"{corner.vdd:.2f}".replace(".", "v")
    return f"sky130_fd_sc_hd__{process}_{temp}C_{vdd}.lib", process != corner.model


def slew_pair(index):
    """The least and the greatest clock slew of an index, the fast and the capture slew."""
    return min(index), max(index)


def kit_liberty_dir(pdk_root):
    return pathlib.Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def plan_corner(corner, liberty_dir):
    """Clock slews and ramps of one corner from the kit's Liberty for it."""
    name, stand_in = liberty_name(corner)
    path = pathlib.Path(liberty_dir) / name
    index = read_kit_constraint_indices(path, KIT_CELL)[0]
    header = read_kit_header(path)
    slew_fast, slew_capture = slew_pair(index)
    return Plan(corner, path, stand_in, slew_fast, slew_capture,
                full_ramp(slew_fast, header, "rise"), full_ramp(slew_capture, header, "rise"),
                full_ramp(RACE_SLEW, header, "fall"))


# one corner

def ramp_parameters(plan):
    return (f"ramp_fast={plan.ramp_fast:.6g} ramp_capture={plan.ramp_capture:.6g} "
            f"ramp_race={plan.ramp_race:.6g}")


def run_deck(plan, deck, spinit, lib, folder, netlists=None, figures=None):
    started = time.monotonic()
    corner = plan.corner
    text, errors = gdi_bench.simulate(corner, deck, spinit, lib, folder, netlists, "D flip-flop bench",
                                      ramp_parameters(plan))
    folder = pathlib.Path(folder).resolve()

    names = FIGURES if figures is None else figures
    values, problems = gdi_bench.read_figures(text, corner.vdd, names)
    errors += problems
    failures = judge(values, corner.vdd, plan.slew_capture) if figures is None else []
    return Result(plan, values, errors, failures, time.monotonic() - started, folder)


# checks

def rail_gap(level, vdd):
    """Distance of a level from the nearer rail, as a fraction of VDD."""
    return min(abs(level), abs(vdd - level)) / vdd


def worst_node(figures, vdd):
    """The storage-node figure farthest from its nearer rail, and that distance as a fraction of VDD."""
    worst = None
    for name in NODE_FIGURES:
        gap = rail_gap(figures[name], vdd)
        if worst is None or gap > worst[1]:
            worst = (name, gap)
    return worst


def slew_failures(figures, slew_capture):
    """CLK's measured slews that miss the planned ones, as sentences."""
    failures = []
    for name, wanted in (("slew_capture", slew_capture), ("slew_race", RACE_SLEW)):
        if name in figures and abs(figures[name] - wanted) > SLEW_TOLERANCE * wanted:
            failures.append(f"{name} is {figures[name]:.4g} ns against {wanted:g} ns")
    return failures


def judge(figures, vdd, slew_capture):
    """What the figures of one corner miss, as sentences; none when they pass.

    A figure that is missing is left to the reader, which reports it as an
    error, so a broken run still shows which checks its other figures miss.
    """
    # clock edges as planned
    failures = slew_failures(figures, slew_capture)

    # Q at the right rail after each capture
    for name, rail in (("q_capture1", vdd), ("q_capture0", 0.0)):
        if name in figures and abs(figures[name] - rail) > RAIL_FRACTION * vdd:
            failures.append(f"{name} is {figures[name]:.4f} V, more than {RAIL_FRACTION:.0%} of VDD from {rail:g} V")

    # Q still through every race block
    for name in RACE_FIGURES:
        if name in figures and figures[name] > RACE_LIMIT_MV:
            failures.append(f"{name} is {figures[name]:.3f} mV, over {RACE_LIMIT_MV:g} mV")

    # every storage node near a rail
    for name in NODE_FIGURES:
        if name in figures and rail_gap(figures[name], vdd) > RAIL_FRACTION:
            failures.append(f"{name} is {figures[name]:.4f} V, {rail_gap(figures[name], vdd):.1%} of VDD from a rail")
    return failures


# sign-off mode

class SignoffError(Exception):
    pass


def signoff_corner(environment):
    """The corner, header, netlist and run folder that signoff hands a command bench."""
    missing = [name for name in SIGNOFF_VARIABLES if not environment.get(name)]
    if missing:
        raise SignoffError(f"{', '.join(missing)} not set, as signoff sets them for a command bench")
    try:
        corner = gdi_bench.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                                  float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"]))
    except ValueError as error:
        raise SignoffError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}") from None
    header, netlist, folder = (pathlib.Path(environment[name])
                               for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise SignoffError(f"{path} not found")
    if not folder.is_dir():
        raise SignoffError(f"{folder} is not a folder")
    return corner, header, netlist, folder


def holds_cell(netlist, cell):
    return re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", pathlib.Path(netlist).read_text()) is not None


def signoff_deck(text, corner, header, netlist, load, parameters, source):
    """The bench deck with the corner's header, the netlist in place of the schematic, and the load.

    load is None where the netlist holds the load cell itself.
    """
    lines = text.splitlines()
    includes = {}
    for k, line in enumerate(lines):
        if match := gdi_bench.INCLUDE.match(line):
            includes.setdefault(match.group(1), []).append(k)
    for name in (f"{CELL}.spice", f"{LOAD_CELL}.spice"):
        if len(includes.get(name, [])) != 1:
            raise gdi_bench.DeckError(f"{source}: {len(includes.get(name, []))} includes of ../cells/{name}, not one")
    lines[includes[f"{CELL}.spice"][0]] = f'.include "{netlist}"'
    lines[includes[f"{LOAD_CELL}.spice"][0]] = (f'.include "{load}"' if load
                                                else f"* {LOAD_CELL} is taken from the netlist above")

    # Set vdd and the ramps after the deck's defaults, because ngspice keeps
    # the last .param of a name.
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise gdi_bench.DeckError(f"{source}: no .end")
    lines[ends[-1]:ends[-1]] = [f".param vdd={corner.vdd:g} {parameters}"]

    lines[0] = f"* D flip-flop bench for {CELL} at {corner.name}, written by benches/dff_bench.py from {source}"
    lines[1:1] = [f'.include "{header}"']
    return "\n".join(lines) + "\n"


def run_signoff(deck, environment, pdk_root):
    """Run the deck once at signoff's corner on its netlist; the plan, the figures and the load's source."""
    corner, header, netlist, folder = signoff_corner(environment)
    if pdk_root is None:
        raise SignoffError("set PDK_ROOT or pass --pdk-root")
    spinit = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not spinit.is_file():
        raise SignoffError(f"{spinit} not found")
    plan = plan_corner(corner, kit_liberty_dir(pdk_root))

    # take the load from the netlist where signoff extracted it too
    load = None if holds_cell(netlist, LOAD_CELL) else ROOT / "cells" / f"{LOAD_CELL}.spice"
    source = os.path.relpath(deck, ROOT)
    text = signoff_deck(deck.read_text(), corner, header, netlist, load, ramp_parameters(plan), source)
    written = folder / "dff_bench.sp"
    written.write_text(text)

    # run on one thread
    write_spiceinit(spinit, folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        completed = subprocess.run(["ngspice", "-b", written.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, env=dict(environment, OMP_NUM_THREADS="1"))
    errors = [f"ngspice exited with {completed.returncode}"] if completed.returncode else []
    figures, problems = gdi_bench.read_figures(log.read_text(errors="replace"), corner.vdd, FIGURES)
    errors += problems + slew_failures(figures, plan.slew_capture)
    if errors:
        raise SignoffError("; ".join(errors) + f"; see {log}")
    return plan, figures, load or netlist


def signoff_figures(figures, vdd):
    """Figures that one limit holds at every corner: distances from a rail in % of VDD, Q's movement in mV."""
    _, gap = worst_node(figures, vdd)
    return {
        "q_capture1_gap_pct": 100 * abs(vdd - figures["q_capture1"]) / vdd,
        "q_capture0_gap_pct": 100 * abs(figures["q_capture0"]) / vdd,
        "node_gap_pct": 100 * gap,
        "race_mv": max(figures[name] for name in RACE_FIGURES),
    }


def signoff_main(deck, pdk_root):
    try:
        plan, figures, load = run_signoff(deck, os.environ, pdk_root)
    except (SignoffError, LibertyError, gdi_bench.DeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vdd = plan.corner.vdd
    source = plan.liberty.name + (" (stand-in)" if plan.stand_in else "")
    print(f"corner {plan.corner.name}: clock index from {source}, {LOAD_CELL} from {load}")
    print("\n".join(f"{name} = {figures[name]:.6g}" for name in FIGURES))
    name, _ = worst_node(figures, vdd)
    print(f"storage node farthest from a rail: {name}")
    print("\n".join(f"{name} = {value:.6g}" for name, value in signoff_figures(figures, vdd).items()))
    return 0


# report

def fixed(value, places=3):
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def figure_lines(result):
    plan = result.plan
    source = plan.liberty.name + (" (stand-in)" if plan.stand_in else "")
    lines = [f"corner {plan.corner.name}: clock index from {source}"]
    lines += [f"{name} = {result.figures[name]:.6g}" for name in FIGURES if name in result.figures]
    if all(name in result.figures for name in NODE_FIGURES):
        name, gap = worst_node(result.figures, plan.corner.vdd)
        lines.append(f"worst_node = {name}")
        lines.append(f"worst_node_gap_pct = {100 * gap:.4g}")
    lines.append(f"seconds = {result.seconds:.1f}")
    return lines


def markdown_table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join(["---"] * len(headings)) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def markdown(results, caption):
    parts = []

    rows = []
    for result in results:
        plan = result.plan
        source = plan.liberty.name + (" (stand-in)" if plan.stand_in else "")
        rows.append([plan.corner.name, source, f"{plan.slew_fast:g}", f"{plan.slew_capture:g}",
                     f"{RACE_SLEW:g}", f"{result.seconds:.1f}"])
    parts.append(("Clock slews and run times", markdown_table(
        ["Corner", "Kit Liberty read", "Fast slew (ns)", "Capture slew (ns)", "Race slew (ns)", "Run (s)"], rows)))

    rows = []
    for result in results:
        figures = result.figures
        rows.append([result.plan.corner.name, f"{result.plan.corner.vdd:.2f}",
                     *(fixed(figures[name]) for name in CAPTURE_FIGURES),
                     *(fixed(figures[name]) for name in DELAY_FIGURES)])
    parts.append(("Capture", markdown_table(
        ["Corner", "VDD (V)", "Q after D = 1 (V)", "Q after D = 0 (V)", "CLK to Q rise, capture slew (ns)",
         "CLK to Q fall, capture slew (ns)", "CLK to Q rise, fast slew (ns)", "CLK to Q fall, fast slew (ns)"],
        rows)))

    rows = []
    for result in results:
        rows.append([result.plan.corner.name, *(fixed(result.figures[name]) for name in RACE_FIGURES)])
    parts.append(("Movement of Q at the 1.5 ns falling clock edge (mV peak to peak)", markdown_table(
        ["Corner", "D rising 4 ns before", "D falling 0.2 ns before", "D rising 0.2 ns before",
         "D falling 4 ns before"], rows)))

    rows = []
    for result in results:
        vdd = result.plan.corner.vdd
        name, gap = worst_node(result.figures, vdd)
        rows.append([result.plan.corner.name, name, fixed(result.figures[name], 4), f"{100 * gap:.3f}"])
    parts.append(("Storage nodes after the lead-in, farthest from a rail", markdown_table(
        ["Corner", "Node and state", "Level (V)", "Distance from the rail (% of VDD)"], rows)))

    return "\n\n".join(f"**{title}**\n\n{caption}\n\n{table}" for title, table in parts) + "\n"


def run_caption(jobs):
    """Date, commit, parallel runs and command of this run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    python = os.path.relpath(sys.executable, ROOT)
    script = os.path.relpath(pathlib.Path(sys.argv[0]).resolve(), ROOT)
    command = shlex.join([python, script, *sys.argv[1:]])
    return (f"Made on {datetime.date.today().isoformat()} at commit {commit} with {jobs} runs at once "
            f"on a machine of {os.cpu_count()} CPUs by `{command}`.")


def parse_arguments():
    parser = argparse.ArgumentParser(description="Run the D flip-flop bench at its corners.")
    parser.add_argument("--deck", type=pathlib.Path, default=DEFAULT_DECK,
                        help="bench deck (default: dff_bench.sp next to this script)")
    parser.add_argument("--pdk-root", type=pathlib.Path, default=os.environ.get("PDK_ROOT"),
                        help="PDK root holding sky130A (default: $PDK_ROOT)")
    parser.add_argument("--corner", action="append", choices=[c.name for c in CORNERS],
                        help="run only this corner (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="corners run at once (default: 1)")
    parser.add_argument("--work", type=pathlib.Path,
                        help="folder for run folders (default: a new temporary folder)")
    parser.add_argument("--keep", action="store_true", help="keep the temporary run folders after a clean run")
    parser.add_argument("--netlists", type=pathlib.Path,
                        help=f"folder whose {CELL}.spice replaces the schematic in cells/, such as an extracted netlist")
    parser.add_argument("--out", type=pathlib.Path, help="write the markdown tables to this file")
    parser.add_argument("--signoff", action="store_true",
                        help="run once at the corner that signoff sets in SIGNOFF_*, on $SIGNOFF_NETLIST, "
                             "in $SIGNOFF_DIR, and print the sign-off figures")
    arguments = parser.parse_args()
    if arguments.signoff:
        given = [option for option, value in (("--corner", arguments.corner), ("--work", arguments.work),
                                              ("--keep", arguments.keep), ("--netlists", arguments.netlists),
                                              ("--out", arguments.out), ("-j", arguments.jobs != 1)) if value]
        if given:
            parser.error(f"--signoff takes its corner, netlist and folder from signoff, not {', '.join(given)}")
    return arguments


def main():
    arguments = parse_arguments()
    if arguments.signoff:
        return signoff_main(arguments.deck.resolve(), arguments.pdk_root)

    # check inputs
    if arguments.pdk_root is None:
        sys.exit("error: set PDK_ROOT or pass --pdk-root")
    combined = arguments.pdk_root / "sky130A" / "libs.tech" / "combined"
    lib = combined / "sky130.lib.spice"
    spinit = combined / "spinit"
    liberty_dir = kit_liberty_dir(arguments.pdk_root)
    deck = arguments.deck.resolve()
    for path in (lib, spinit, deck):
        if not path.is_file():
            sys.exit(f"error: {path} not found")
    if shutil.which("ngspice") is None:
        sys.exit("error: ngspice not on PATH")
    netlists = arguments.netlists.resolve() if arguments.netlists else None
    if netlists is not None and not (netlists / f"{CELL}.spice").is_file():
        sys.exit(f"error: {netlists / f'{CELL}.spice'} not found")
    if arguments.jobs < 1:
        sys.exit("error: --jobs must be at least 1")
    if arguments.out and arguments.out.exists():
        arguments.out.unlink()

    # clock slews from the kit's Liberty
    corners = [c for c in CORNERS if not arguments.corner or c.name in arguments.corner]
    try:
        plans = [plan_corner(corner, liberty_dir) for corner in corners]
    except LibertyError as error:
        sys.exit(f"error: {error}")
    for plan in plans:
        note = ", standing in for the kit's missing " + plan.corner.model + " Liberty" if plan.stand_in else ""
        print(f"{plan.corner.name}: capture slew {plan.slew_capture:g} ns, fast slew {plan.slew_fast:g} ns "
              f"from {plan.liberty.name}{note}")

    temporary = arguments.work is None
    work = pathlib.Path(tempfile.mkdtemp(prefix="dff_bench.")) if temporary else arguments.work
    work.mkdir(parents=True, exist_ok=True)
    print(f"deck {deck}, {CELL} from {netlists or 'cells/'}")
    print(f"run folders under {work}, {len(plans)} corners, {arguments.jobs} at once", flush=True)

    # run corners
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_deck, plan, deck, spinit, lib, work / plan.corner.name, netlists)
                   for plan in plans]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            result = future.result()
            results[result.plan.corner.name] = result
            problems = result.errors + result.failures
            status = "ok" if not problems else "FAILED: " + "; ".join(problems)
            print(f"[{done}/{len(plans)}] {result.plan.corner.name:8s} {result.seconds:5.1f} s  {status}", flush=True)

    # figures of every corner
    ordered = [results[plan.corner.name] for plan in plans]
    for result in ordered:
        print()
        print("\n".join(figure_lines(result)))

    failed = [result for result in ordered if result.errors or result.failures]
    if failed:
        print()
        for result in failed:
            for problem in result.errors + result.failures:
                print(f"{result.plan.corner.name}: {problem}", file=sys.stderr)
            print(f"{result.plan.corner.name}: see {result.folder / 'ngspice.log'}", file=sys.stderr)
        return 1

    print()
    print(f"every corner passes: Q within {RAIL_FRACTION:.0%} of VDD of its rail after each capture, "
          f"Q moving at most {RACE_LIMIT_MV:g} mV at the falling edge, every storage node within "
          f"{RAIL_FRACTION:.0%} of VDD of a rail")
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(markdown(ordered, run_caption(arguments.jobs)))
        print(f"wrote {arguments.out}")

    if temporary and not arguments.keep:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
