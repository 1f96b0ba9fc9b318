# Flip-flop constraint convergence tests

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


def corner_setup(name):
    lib, spinit, kit_folder = characterize.kit_paths()
    with contextlib.chdir(ROOT):
        corner = {corner.name: corner for corner in characterize.read_corners(CONFIG)}[name]
        options = characterize.read_spice_options(CONFIG)
        spec = {spec.name: spec for spec in characterize.read_cells(ROOT / "cells" / "library.toml")}[FLIP_FLOP]
    kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib"
    indices = characterize.flip_flop_indices(kit_liberty, spec)
    return dict(corner=corner, options=options, spec=spec, lib=lib, spinit=spinit, kit_liberty=kit_liberty,
                header=liberty.read_kit_header(kit_liberty), indices=indices)


def index_of(values, wanted, name):
    found = [k for k, value in enumerate(values) if value == pytest.approx(wanted, rel=1e-3)]
    assert len(found) == 1, f"the kit's {name} index {values} has no single {wanted:g} ns"
    return found[0]


def allowance(converged):
    return max(SHARE * abs(converged), TIME)


def extract_flip_flop(folder):
    netlist = signoff_extract(CONFIG, [FLIP_FLOP], folder, "convergence") / f"{FLIP_FLOP}.spice"
    ports = characterize.check_netlist(netlist, FLIP_FLOP,
                                       characterize.subckt_ports(ROOT / "cells" / f"{FLIP_FLOP}.spice", FLIP_FLOP))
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


def both_steps(setups, netlist, ports, keys, folder, jobs):
    """Every point at the product's trial step, then at a step FINER times finer, one set after the other."""
    product = run_set(setups, netlist, ports, keys, folder / "product", jobs)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sequential, "TRIAL_STEPS", sequential.TRIAL_STEPS * FINER)
        patch.setattr(sequential, "TRIAL_FINEST", sequential.TRIAL_FINEST / FINER)
        finer = run_set(setups, netlist, ports, keys, folder / "finer", jobs)
    return product, finer


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convergence")
    netlist, ports = extract_flip_flop(folder)
    setups = {name: corner_setup(name) for name in {point[0] for point in POINTS}}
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
    netlist, ports = extract_flip_flop(folder)
    setups = {name: corner_setup(name) for name in characterize.LIBERTY_CORNERS}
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


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Bisect every setup, hold and pulse width of the flip-flop at "
                                                 "each corner's slowest clock slew at the trial step and finer.")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    sys.exit(1 if sweep(arguments.out, arguments.jobs) else 0)
