# Time-step convergence tests of the characteriser

import argparse
import concurrent.futures
import contextlib
import sys
import time
from pathlib import Path

import pytest

from ixora.models import characterize, liberty, sequential
from spice_cases import signoff_extract

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ixora.toml"
FLIP_FLOP = "ixora__dfxtp_1"

# points bisected at the product's trial step and at a step this many times finer: corner, kind, D's edge,
# clock slew and data slew (ns)
POINTS = [("ss", "hold", "rise", 5.0, 2.5), ("tt", "setup", "rise", 1.5, 0.01)]
FINER = 10

# the specification's agreement between Liberty and simulation: 5 % or 2 ps, whichever is larger
SHARE = 0.05
TIME = 2e-12


def corner_setup(name, config=CONFIG, row_cell=FLIP_FLOP):
    """Corner, options, kit files and the spec of a row cell, or of its copy in the configuration's library."""
    lib, spinit, kit_folder = characterize.kit_paths()
    with contextlib.chdir(ROOT):
        corner = {corner.name: corner for corner in characterize.read_corners(config)}[name]
        options = characterize.read_spice_options(config)
        names, schematic, lef = characterize.read_library(config)
    suffix = row_cell[len(characterize.ROW_PREFIX):]
    found = [cell for cell in names if cell.endswith("__" + suffix)]
    assert len(found) == 1, f"{config} lists {found} for {row_cell}"
    (spec,) = characterize.read_cells(ROOT / "cells" / "library.toml", str(ROOT / schematic), found,
                                      found[0][:-len(suffix)], str(ROOT / lef))
    kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib"
    indices = characterize.flip_flop_indices(kit_liberty, spec) if spec.sequential else None
    return dict(corner=corner, options=options, spec=spec, lib=lib, spinit=spinit, kit_liberty=kit_liberty,
                header=liberty.read_kit_header(kit_liberty), indices=indices)


def index_of(values, wanted, name):
    found = [k for k, value in enumerate(values) if value == pytest.approx(wanted, rel=1e-3)]
    assert len(found) == 1, f"the kit's {name} index {values} has no single {wanted:g} ns"
    return found[0]


def allowance(converged):
    return max(SHARE * abs(converged), TIME)


def extract_cell(config, spec, folder):
    """The cell's extracted netlist and its ports, with its driver's netlist beside it."""
    cells = [spec.name] + ([spec.driver] if spec.driver else [])
    netlist = signoff_extract(config, cells, folder, "convergence") / f"{spec.name}.spice"
    ports = characterize.check_netlist(netlist, spec.name, characterize.subckt_ports(spec.schematic, spec.name))
    return netlist, ports


def run_selected(setup, netlist, ports, part, key, folder):
    """One setup, hold or pulse-width point alone: its value, its trials and its time."""
    started = time.monotonic()
    result = characterize.characterize_flip_flop(setup["spec"], setup["corner"], netlist, ports, setup["lib"],
                                                 setup["spinit"], setup["kit_liberty"], setup["header"], folder,
                                                 options=setup["options"],
                                                 selection=sequential.Selection.only(**{part: {key}}))
    return getattr(result.figures, part)[key], result.figures.trials, time.monotonic() - started


def run_set(setups, netlist, ports, keys, folder, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_selected, setups[corner], netlist, ports, part, key,
                               folder / f"{corner}_{'_'.join(map(str, key))}"): (corner, key)
                   for corner, part, key in keys}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            corner, key = futures[future]
            print(f"convergence: {folder.name} {done}/{len(keys)}: {corner} {' '.join(map(str, key))} "
                  f"{future.result()[0] * 1e12:.2f} ps", flush=True)
        return [future.result() for future in futures]


def at_both_steps(run, scales):
    """run(label) at the product's step, then with each (module, constant, factor) scaled, one after the other."""
    product = run("product")
    with pytest.MonkeyPatch.context() as patch:
        for module, name, factor in scales:
            patch.setattr(module, name, getattr(module, name) * factor)
        finer = run("finer")
    return product, finer


def both_steps(setups, netlist, ports, keys, folder, jobs):
    """Every point at the product's trial step, then at a step FINER times finer."""
    return at_both_steps(lambda label: run_set(setups, netlist, ports, keys, folder / label, jobs),
                         [(sequential, "TRIAL_STEPS", FINER), (sequential, "TRIAL_FINEST", 1 / FINER)])


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convergence")
    setups = {name: corner_setup(name) for name in {point[0] for point in POINTS}}
    netlist, ports = extract_cell(CONFIG, next(iter(setups.values()))["spec"], folder)
    keys = []
    for corner, kind, edge, clock, data in POINTS:
        indices = setups[corner]["indices"]
        keys.append((corner, "constraints", (kind, edge, index_of(indices.clock_slews, clock, "clock slew"),
                                             index_of(indices.data_slews, data, "data slew"))))
    product, finer = both_steps(setups, netlist, ports, keys, folder, len(keys))
    return dict(zip(POINTS, zip(product, finer)))


@pytest.mark.parametrize("point", POINTS, ids=[f"{p[0]}_{p[1]}_{p[2]}_{p[3]:g}_{p[4]:g}" for p in POINTS])
def test_constraint_is_converged_at_the_trial_step(point, bisected):
    (value, trials, seconds), (converged, finer_trials, finer_seconds) = bisected[point]
    allowed = allowance(converged)
    print(f"convergence: {point}: {value * 1e12:.2f} ps at the trial step ({trials} trials, {seconds:.0f} s), "
          f"{converged * 1e12:.2f} ps at a step {FINER} times finer ({finer_trials} trials, {finer_seconds:.0f} s), "
          f"allowed {allowed * 1e12:.2f} ps", flush=True)
    assert abs(value - converged) <= allowed


# every constraint at each corner's slowest clock slew, when run as a script

def slowest_keys(setups):
    """Setup, hold and pulse width points at each corner's slowest clock slew, as (corner, part, key)."""
    keys = []
    for corner, setup in setups.items():
        indices = setup["indices"]
        i = len(indices.clock_slews) - 1
        keys += [(corner, "constraints", (kind, edge, i, j)) for kind in sequential.KINDS for edge in sequential.EDGES
                 for j in range(len(indices.data_slews))]
        keys += [(corner, "pulses", (phase, q_old, i)) for phase in sequential.PHASES for q_old in (0, 1)]
    return keys


def sweep(folder, jobs):
    started = time.monotonic()
    setups = {name: corner_setup(name) for name in characterize.LIBERTY_CORNERS}
    netlist, ports = extract_cell(CONFIG, setups["tt"]["spec"], folder)
    keys = slowest_keys(setups)
    product, finer = both_steps(setups, netlist, ports, keys, folder, jobs)
    print(f"| Corner | Point | Trial step (ps) | {FINER} times finer (ps) | Difference (ps) | Allowed (ps) |")
    print("|---|---|---|---|---|---|")
    misses = 0
    for (corner, _, key), (value, _, _), (converged, _, _) in zip(keys, product, finer):
        allowed = allowance(converged)
        misses += abs(value - converged) > allowed
        print(f"| {corner} | {' '.join(map(str, key))} | {value * 1e12:.2f} | {converged * 1e12:.2f} | "
              f"{(value - converged) * 1e12:.2f} | {allowed * 1e12:.2f} |", flush=True)
    print(f"convergence: {len(keys)} points, {misses} outside the allowance, {time.monotonic() - started:.0f} s")
    return misses


# gdif1's points with B behind its driver

DRIVEN_CELL = "ixora__gdif1_1"

# points run at the product's step and at a step FINER times finer: corner, B's edge, slew index, load index
DRIVEN_POINTS = [("ss", "fall", 6, 0)]
FIGURES = ("delay", "transition")


def run_driven(setup, netlist, ports, edge, points, folder):
    """Delay and output slew (s) of each side state and point of the driven arc with this edge, and the time."""
    started = time.monotonic()
    spec = setup["spec"]

    def wanted(arc):
        return arc.pin in spec.driven and arc.edge == edge

    result = characterize.characterize_cell(spec, setup["corner"], netlist, ports, setup["lib"], setup["spinit"],
                                            setup["kit_liberty"], setup["header"], folder, points=set(points),
                                            arc_filter=wanted, options=setup["options"])
    assert len(result.arcs) == 1, f"{spec.name}: driven arcs {result.arcs} with edge {edge}"
    values = {}
    for s, table in enumerate(result.tables[0]):
        for i, j in points:
            values[(s, i, j)] = (table[i][j].delay, table[i][j].slew)
    return values, time.monotonic() - started


def driven_steps(setup, netlist, ports, runs, folder, jobs):
    """Each (edge, points) run at the product's step, then at a step FINER times finer."""
    def run_all(label):
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_driven, setup, netlist, ports, edge, points, folder / label / edge)
                       for edge, points in runs]
            for future, (edge, points) in zip(futures, runs):
                print(f"convergence: {setup['spec'].name} {setup['corner'].name} {label} B {edge}, "
                      f"{len(points)} points, {future.result()[1]:.0f} s", flush=True)
            return [future.result()[0] for future in futures]

    return at_both_steps(run_all, [(characterize, "STEPS_PER_WINDOW", FINER)])


@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driven")
    setups = {name: corner_setup(name, row_cell=DRIVEN_CELL) for name in {point[0] for point in DRIVEN_POINTS}}
    netlist, ports = extract_cell(CONFIG, next(iter(setups.values()))["spec"], folder)
    found = {}
    for corner, edge, i, j in DRIVEN_POINTS:
        product, finer = driven_steps(setups[corner], netlist, ports, [(edge, [(i, j)])],
                                      folder / f"{corner}_{edge}_{i}_{j}", 1)
        found[(corner, edge, i, j)] = (product[0][(0, i, j)], finer[0][(0, i, j)])
    return found


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("point", DRIVEN_POINTS, ids=[f"{p[0]}_B_{p[1]}_{p[2]}_{p[3]}" for p in DRIVEN_POINTS])
def test_driven_point_is_converged_at_the_step(point, figure, driven):
    product, finer = driven[point]
    k = FIGURES.index(figure)
    value, converged = product[k], finer[k]
    allowed = allowance(converged)
    print(f"convergence: {DRIVEN_CELL} {point} {figure}: {value * 1e12:.2f} ps at the product's step, "
          f"{converged * 1e12:.2f} ps at a step {FINER} times finer, allowed {allowed * 1e12:.2f} ps", flush=True)
    assert abs(value - converged) <= allowed


def driven_sweep(config, folder, jobs):
    """Every point of gdif1's driven arcs at tt and ss, at the product's step and finer; the count of misses."""
    started = time.monotonic()
    setups = {name: corner_setup(name, config, DRIVEN_CELL) for name in characterize.LIBERTY_CORNERS}
    spec = setups["tt"]["spec"]
    netlist, ports = extract_cell(config, spec, folder)
    print(f"| Cell | Corner | B | State | Point | Figure | Product (ps) | {FINER} times finer (ps) | "
          f"Difference (ps) | Allowed (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    misses = count = 0
    for corner, setup in setups.items():
        slews, loads = liberty.read_kit_indices(setup["kit_liberty"], spec.kit)
        runs = [(edge, [(i, j) for i in range(len(slews)) for j in range(len(loads))]) for edge in ("rise", "fall")]
        product, finer = driven_steps(setup, netlist, ports, runs, folder / corner, jobs)
        for (edge, _), values, converged in zip(runs, product, finer):
            for key in sorted(values):
                for k, figure in enumerate(FIGURES):
                    value, reference = values[key][k], converged[key][k]
                    allowed = allowance(reference)
                    count += 1
                    misses += abs(value - reference) > allowed
                    print(f"| {spec.name} | {corner} | {edge} | {key[0]} | {key[1]} {key[2]} | {figure} | "
                          f"{value * 1e12:.2f} | {reference * 1e12:.2f} | {(value - reference) * 1e12:.2f} | "
                          f"{allowed * 1e12:.2f} |", flush=True)
    print(f"convergence: {count} figures, {misses} outside the allowance, {time.monotonic() - started:.0f} s")
    return misses


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Run every setup, hold and pulse width of the flip-flop at each "
                                                 "corner's slowest clock slew, or every driven point of gdif1, at "
                                                 "the product's step and finer.")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--driven", type=Path, metavar="CONFIG",
                        help="sweep gdif1's driven points in this sign-off configuration, not the flip-flop")
    arguments = parser.parse_args()
    if arguments.driven:
        sys.exit(1 if driven_sweep(arguments.driven, arguments.out, arguments.jobs) else 0)
    sys.exit(1 if sweep(arguments.out, arguments.jobs) else 0)
