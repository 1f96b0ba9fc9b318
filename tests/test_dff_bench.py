# D flip-flop bench tests

import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ixora.models.liberty import LibertyError, read_kit_constraint_indices
from spice_cases import kit_paths, run_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dff_bench"
LIBERTY_CASES = CASES / "liberty"
CELL = ROOT / "cells" / "ixora__dfxtp_1.spice"
LOAD_CELL = ROOT / "cells" / "ixora__inv_1.spice"
RUNNER = ROOT / "benches" / "dff_bench.py"

spec = importlib.util.spec_from_file_location("dff_bench", RUNNER)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TT = bench.CORNERS[0]
VDD = TT.vdd

# each planted fault and the checks that it must fail, by figure
BROKEN = {
    "slave_feedback_swapped": {"q_capture1", "s_d0_low", "s_d1_low"},
    "master_phase_swapped": {"race_rise_4ns", "race_fall_0p2ns", "race_rise_0p2ns", "race_fall_4ns"},
    "slave_gate_missing": {"q_capture1"},
}

FAILED_CHECK = re.compile(r"^tt: (\w+) is .*$", re.MULTILINE)

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def liberty_dir():
    kit_paths()
    return bench.kit_liberty_dir(os.environ["PDK_ROOT"])


def passing_figures():
    """A full set of figures that passes every check at tt."""
    figures = {"vdd": VDD, "slew_capture": 1.5, "slew_race": bench.RACE_SLEW}
    for name in bench.NODE_FIGURES:
        figures[name] = VDD if name.startswith(("m_d0", "mb_d1", "s_d1", "sb_d0")) else 0.0
    figures.update(q_capture1=VDD, q_capture0=0.0)
    figures.update({name: 0.2 for name in bench.DELAY_FIGURES})
    figures.update({name: 0.5 for name in bench.RACE_FIGURES})
    return figures


def failed_figures(figures):
    return [failure.split()[0] for failure in bench.judge(figures, VDD, 1.5)]


def run_figures(stdout, prefix):
    """Figures that a case deck printed, by name, for the names that begin with prefix."""
    return {match.group(1): float(match.group(2))
            for match in re.finditer(rf"^({prefix}\w*) = (\S+)$", stdout, re.MULTILINE)}


def signoff_environment(folder, **changes):
    """The variables that signoff sets for a command bench at tt, with a header of the kit's models.

    A change to None leaves that variable out.
    """
    lib, _ = kit_paths()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {lib} tt\n.temp 25\n.param vdd={VDD}\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="25",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CELL), SIGNOFF_DIR=str(folder))
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def run_signoff_mode(environment):
    return subprocess.run([sys.executable, str(RUNNER), "--signoff"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def crossings(times, values, level, rising):
    """Every time at which values cross level in the given sense."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(times[i - 1] + (level - before) / (after - before) * (times[i] - times[i - 1]))
    return found


def first_after(times, start):
    later = [time for time in times if time > start]
    assert later, f"no crossing after {start:.4g} s"
    return later[0]


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """The bench at tt on the schematic with its second simulation, and the runner on every failing case."""
    lib, spinit = kit_paths()
    plan = bench.plan_corner(TT, liberty_dir())
    folder = tmp_path_factory.mktemp("dff_bench_tt")

    def schematic():
        # Run a copy of the deck that also writes CLK, D and Q. Its cells come
        # from cells/ through the netlists folder, because the copy's relative
        # includes no longer point there.
        text = bench.DEFAULT_DECK.read_text()
        assert text.count("\n.endc") == 1
        copy = folder / "dff_bench_wave.sp"
        copy.write_text(text.replace("\n.endc", "\nwrdata wave.txt v(clk) v(d) v(q)\n.endc"))
        print("dff_bench: running the deck at tt on the schematic", flush=True)
        result = bench.run_deck(plan, copy, spinit, lib, folder / "schematic", ROOT / "cells")
        assert not result.errors, result.errors

        # start the operating points from the levels that the lead-in left
        nodeset = []
        for state, instance in (("d0_low", "x0"), ("d1_low", "x1")):
            nodeset += [f"v({instance}.{node})={result.figures[f'{node}_{state}']:.6g}"
                        for node in bench.STORAGE_NODES]
        print("dff_bench: running the second simulation", flush=True)
        stdout = run_case(folder / "second", lib, spinit, [CELL, LOAD_CELL, CASES / "second_simulation.sp"],
                          ".nodeset " + " ".join(nodeset) + "\n")
        return result, stdout

    def runner(name, *arguments):
        print(f"dff_bench: running the runner on {name}", flush=True)
        out = folder / name / "table.md"
        completed = subprocess.run([sys.executable, str(RUNNER), "--corner", "tt", "--work", str(folder / name),
                                    "--out", str(out), *arguments], cwd=ROOT, capture_output=True, text=True)
        return completed, out.exists()

    def signoff_mode():
        print("dff_bench: running the sign-off mode at tt on the schematic", flush=True)
        environment = signoff_environment(folder / "signoff_mode")
        return run_signoff_mode(environment), environment

    # at most three ngspice runs at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        first = pool.submit(schematic)
        cases = {name: pool.submit(runner, name, "--netlists", str(CASES / name)) for name in BROKEN}
        never = pool.submit(runner, "never_crosses", "--deck", str(CASES / "never_crosses.sp"))
        mode = pool.submit(signoff_mode)
        result, second = first.result()
        broken = {name: future.result() for name, future in cases.items()}
        never_crosses = never.result()
        signoff_run = mode.result()

    # read the waveform columns (time, v(clk), time, v(d), time, v(q))
    times, clk, q = [], [], []
    for line in (result.folder / "wave.txt").read_text().splitlines():
        fields = line.split()
        times.append(float(fields[0]))
        clk.append(float(fields[1]))
        q.append(float(fields[5]))
    print(f"dff_bench: {len(times)} time points, run {result.seconds:.1f} s")
    return {"result": result, "second": second, "broken": broken, "never_crosses": never_crosses,
            "wave": (times, clk, q), "signoff": signoff_run}


# the schematic at tt
def test_tt_figures_hold_the_limits(tt_runs):
    result = tt_runs["result"]
    figures = result.figures
    print("\n".join(bench.figure_lines(result)))
    assert result.failures == []

    # Q at the right rail after each capture at the capture slew
    assert abs(figures["q_capture1"] - VDD) <= 0.1 * VDD
    assert abs(figures["q_capture0"]) <= 0.1 * VDD

    # Q still at the 1.5 ns falling edge
    for name in bench.RACE_FIGURES:
        assert 0 <= figures[name] < 5.0, name

    # every storage node within 10 % of VDD of a rail after the lead-in
    for name in bench.NODE_FIGURES:
        assert min(abs(figures[name]), abs(VDD - figures[name])) <= 0.1 * VDD, name

    # the kit's slowest clock slew at tt
    assert math.isclose(figures["slew_capture"], 1.5, rel_tol=0.01)
    assert math.isclose(figures["slew_race"], 1.5, rel_tol=0.01)


# planted faults and a failing measure
@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_netlist_fails_the_checks(tt_runs, name):
    completed, wrote_table = tt_runs["broken"][name]
    failed = set(FAILED_CHECK.findall(completed.stderr))
    print(f"dff_bench: {name}: exit {completed.returncode}, checks failed on {sorted(failed)}")
    assert completed.returncode == 1
    assert failed == BROKEN[name]
    assert not wrote_table


def test_race_figure_of_a_flow_through_latch_is_the_full_swing(tt_runs):
    completed, _ = tt_runs["broken"]["master_phase_swapped"]

    # With both latches transparent while CLK is high, Q follows D from rail
    # to rail, so each race figure is VDD in mV, give or take the overshoot.
    for name in bench.RACE_FIGURES:
        value = float(re.search(rf"^tt: {name} is (\S+) mV", completed.stderr, re.MULTILINE).group(1))
        print(f"dff_bench: master_phase_swapped: {name} {value:.1f} mV against VDD {VDD * 1e3:.0f} mV")
        assert abs(value - VDD * 1e3) < 0.1 * VDD * 1e3


def test_failed_measure_fails_the_runner(tt_runs):
    completed, wrote_table = tt_runs["never_crosses"]
    print(f"dff_bench: never_crosses: exit {completed.returncode}")
    assert completed.returncode == 1
    assert "tt: measure t_cross failed" in completed.stderr
    assert "tt: q_capture1 missing" in completed.stderr
    assert not wrote_table


# checks, at and just past each limit
def test_passing_figures_pass():
    assert bench.judge(passing_figures(), VDD, 1.5) == []
    print("dff_bench: a full passing set passes")


@pytest.mark.parametrize("name, rail", [("q_capture1", VDD), ("q_capture0", 0.0)])
def test_q_just_past_its_rail_limit_fails(name, rail):
    for sign in (1, -1):
        figures = passing_figures()
        figures[name] = rail + sign * (0.1 * VDD - 1e-6)
        assert failed_figures(figures) == []
        figures[name] = rail + sign * (0.1 * VDD + 1e-6)
        assert failed_figures(figures) == [name]
    print(f"dff_bench: {name} holds within 10 % of VDD of {rail:g} V and fails just past it on either side")


@pytest.mark.parametrize("name", bench.RACE_FIGURES)
def test_race_just_past_its_limit_fails(name):
    figures = passing_figures()
    figures[name] = bench.RACE_LIMIT_MV - 1e-6
    assert failed_figures(figures) == []
    figures[name] = bench.RACE_LIMIT_MV + 1e-6
    assert failed_figures(figures) == [name]
    print(f"dff_bench: {name} fails just past {bench.RACE_LIMIT_MV} mV")


@pytest.mark.parametrize("past, inside", [
    (0.1 * VDD + 1e-6, 0.1 * VDD - 1e-6),
    (0.9 * VDD - 1e-6, 0.9 * VDD + 1e-6),
    (-0.1 * VDD - 1e-6, -0.1 * VDD + 1e-6),
    (1.1 * VDD + 1e-6, 1.1 * VDD - 1e-6),
])
def test_storage_node_just_past_its_limit_fails(past, inside):
    for name in ("m_d0_low", "sb_d1_high"):
        figures = passing_figures()
        figures[name] = past
        assert failed_figures(figures) == [name]
        figures[name] = inside
        assert failed_figures(figures) == []
    print(f"dff_bench: a storage node at {past:.6f} V fails and at {inside:.6f} V passes")


@pytest.mark.parametrize("name, wanted", [("slew_capture", 1.5), ("slew_race", bench.RACE_SLEW)])
def test_clock_slew_just_past_its_tolerance_fails(name, wanted):
    figures = passing_figures()
    figures[name] = wanted * 1.01 - 1e-6
    assert failed_figures(figures) == []
    figures[name] = wanted * 1.01 + 1e-6
    assert failed_figures(figures) == [name]
    figures[name] = wanted * 0.99 - 1e-6
    assert failed_figures(figures) == [name]
    print(f"dff_bench: {name} holds within 1 % of {wanted} ns")


def test_worst_node_is_picked_in_both_orders():
    for far, near in (("m_d0_low", "sb_d1_high"), ("sb_d1_high", "m_d0_low")):
        figures = passing_figures()
        figures[far] = 0.05 * VDD if far == "m_d0_low" else 0.95 * VDD
        figures[near] = 0.02 * VDD if near == "m_d0_low" else 0.98 * VDD
        name, gap = bench.worst_node(figures, VDD)
        assert name == far and math.isclose(gap, 0.05)
    print("dff_bench: the storage node farthest from a rail is picked in both orders")


def test_missing_or_garbled_figure_fails():
    lines = {name: value for name, value in passing_figures().items()}
    text = "\n".join(f"{name} = {value}" for name, value in lines.items() if name != "race_fall_4ns")
    _, errors = bench.gdi_bench.read_figures(text, VDD, bench.FIGURES)
    assert errors == ["race_fall_4ns missing"]
    _, errors = bench.gdi_bench.read_figures(text + "\nrace_fall_4ns = 0.5x\n", VDD, bench.FIGURES)
    assert errors == ["race_fall_4ns does not parse: '0.5x'"]
    print("dff_bench: a missing or garbled figure is an error")


# the kit's clock index
@pytest.mark.parametrize("case", ["ascending.lib", "descending.lib"])
def test_clock_slews_are_picked_in_both_orders(case):
    index = read_kit_constraint_indices(LIBERTY_CASES / case, bench.KIT_CELL)[0]
    assert bench.slew_pair(index) == (0.01, 1.5)
    print(f"dff_bench: {case}: fast 0.01 ns, capture 1.5 ns")


@pytest.mark.parametrize("case, message", [
    ("tables_differ.lib", "its index differs from the setup table's"),
    ("garbled_index.lib", "hold_rising rise_constraint: rise_constraint has no readable index_1"),
    ("no_constraint.lib", "has 0 setup_rising groups, not one"),
    ("not_closed.lib", "is not closed"),
    ("missing.lib", "no such Liberty file"),
])
def test_unreadable_clock_index_fails(case, message):
    with pytest.raises(LibertyError, match=message) as caught:
        read_kit_constraint_indices(LIBERTY_CASES / case, bench.KIT_CELL)
    print(f"dff_bench: {caught.value}")


def test_cell_that_the_liberty_lacks_fails():
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__dfxtp_2"):
        read_kit_constraint_indices(LIBERTY_CASES / "ascending.lib", "sky130_fd_sc_hd__dfxtp_2")


def test_liberty_of_every_corner():
    names = {corner.name: bench.liberty_name(corner) for corner in bench.CORNERS}
    assert names == {
        "tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", False),
        "ss": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", False),
        "ss_hot": ("sky130_fd_sc_hd__ss_100C_1v60.lib", False),
        "sf_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", True),
        "fs_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", True),
        "ff": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", False),
    }
    print("dff_bench: every corner names its kit Liberty")


def test_kit_clock_slews_and_ramps():
    plans = {corner.name: bench.plan_corner(corner, liberty_dir()) for corner in bench.CORNERS}
    for name, plan in plans.items():
        print(f"dff_bench: {name}: fast {plan.slew_fast} ns, capture {plan.slew_capture} ns, "
              f"ramp {plan.ramp_capture * 1e9:.4f} ns")
    assert {name: plan.slew_capture for name, plan in plans.items()} == {
        "tt": 1.5, "ss": 5.0, "ss_hot": 5.0, "sf_cold": 5.0, "fs_cold": 5.0, "ff": 1.5}
    assert all(plan.slew_fast == 0.01 for plan in plans.values())

    # The kit's slews run from 20 % to 80 %, so a straight edge takes 1 / 0.6
    # of the slew from rail to rail.
    assert math.isclose(plans["tt"].ramp_capture, 2.5e-9, rel_tol=1e-9)
    assert math.isclose(plans["ss"].ramp_capture, 5.0e-9 / 0.6, rel_tol=1e-9)
    assert all(math.isclose(plan.ramp_race, 2.5e-9, rel_tol=1e-9) for plan in plans.values())


# second simulation of the levels
def test_levels_agree_with_the_operating_point(tt_runs):
    figures = tt_runs["result"].figures
    levels = run_figures(tt_runs["second"], "op_")
    pairs = [(name, f"op_{name}") for name in bench.NODE_FIGURES]
    pairs += [("q_capture1", "op_q_d1_high"), ("q_capture0", "op_q_d0_high")]
    for name, op in pairs:
        print(f"dff_bench: {name} {figures[name]:.5f} V in the bench, {levels[op]:.5f} V at the operating point")
        assert abs(figures[name] - levels[op]) < 0.01


# hand estimate of the clock-to-Q delay
def gate_widths(path):
    """Gate width (um) on each net of a schematic, and each device's width."""
    nets, devices = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        width = float(next(word for word in words if word.startswith("w="))[2:])
        nets[words[2]] = nets.get(words[2], 0.0) + width
        devices[words[0]] = width
    return nets, devices


def test_clock_to_q_agrees_with_a_hand_estimate(tt_runs):
    figures = tt_runs["result"].figures
    fo1 = run_figures(tt_runs["second"], "fo1_delay")["fo1_delay"]
    nets, devices = gate_widths(CELL)
    load = sum(gate_widths(LOAD_CELL)[1].values())

    # CLK rising to Q rising: the clock inverter opens the slave gate's pMOS,
    # the master's inverter charges s through it, and the slave and output
    # inverters follow. Each stage counts (1 + fanout) / 2 FO1 delays, and the
    # gate in series doubles the master inverter's stage.
    stages = [
        (("XCNN", "XCNP"), nets["clkn"], 1),
        (("XMIN", "XMIP"), nets["s"], 2),
        (("XSIN", "XSIP"), nets["sb"], 1),
        (("XQN", "XQP"), load, 1),
    ]
    weight = 0.0
    for names, fanout_width, factor in stages:
        fanout = fanout_width / sum(devices[name] for name in names)
        weight += factor * (1 + fanout) / 2
        print(f"dff_bench: stage {'/'.join(names)}: fanout {fanout:.2f}")
    estimate = weight * fo1
    measured = figures["tcq_rise_fast"]
    ratio = measured / estimate
    print(f"dff_bench: FO1 {fo1 * 1e3:.2f} ps x {weight:.2f} = {estimate:.4f} ns, bench {measured:.4f} ns, "
          f"ratio {ratio:.3f}")

    # At tt the bench is 17 % under the estimate, so these bounds hold it and
    # a factor of 2 either way fails.
    assert 0.7 < ratio < 1.4


# the figures read again from the waveform
def test_delays_and_slews_from_the_waveform(tt_runs):
    figures = tt_runs["result"].figures
    times, clk, q = tt_runs["wave"]
    half, low, high = 0.5 * VDD, 0.2 * VDD, 0.8 * VDD

    # CLK's edges in the order of the schedule: lead-in rises 1 to 3, the
    # two capture edges 4 and 5, the race blocks' openers 6 to 8
    rises = crossings(times, clk, half, rising=True)
    falls = crossings(times, clk, half, rising=False)
    assert len(rises) == 8 and len(falls) == 8

    # each delay from its own clock edge to the first Q edge of its sense after it
    q_rises = crossings(times, q, half, rising=True)
    q_falls = crossings(times, q, half, rising=False)
    read = {
        "tcq_rise_slow": first_after(q_rises, rises[3]) - rises[3],
        "tcq_fall_slow": first_after(q_falls, rises[4]) - rises[4],
        "tcq_rise_fast": first_after(q_rises, rises[5]) - rises[5],
        "tcq_fall_fast": first_after(q_falls, rises[6]) - rises[6],
    }
    for name, value in read.items():
        print(f"dff_bench: {name} {value * 1e9:.4f} ns from the waveform, {figures[name]:.4f} ns from the deck")
        assert math.isclose(value * 1e9, figures[name], rel_tol=0.01)

    # 20 % to 80 % of the capture edge and of the first race edge
    capture = first_after(crossings(times, clk, high, rising=True), rises[3] - 2e-9) - \
        first_after(crossings(times, clk, low, rising=True), rises[3] - 2e-9)
    race = first_after(crossings(times, clk, low, rising=False), falls[4] - 2e-9) - \
        first_after(crossings(times, clk, high, rising=False), falls[4] - 2e-9)
    print(f"dff_bench: capture slew {capture * 1e9:.4f} ns, race slew {race * 1e9:.4f} ns from the waveform")
    assert math.isclose(capture * 1e9, 1.5, rel_tol=0.01)
    assert math.isclose(race * 1e9, 1.5, rel_tol=0.01)


# Since the input, master and slave inverters' pMOS went to 0.42 um and the
# clock inverters were resized, the slow delays at tt differ by 2.3 %, under
# the 3 % by which they must differ for a swap of their printed names to fail
# the waveform check.
@pytest.mark.xfail(strict=True, reason="the slow rise and fall delays at tt differ by 2.3 %, under the 3 % that "
                   "shows a swap of their names to the waveform check")
def test_slow_delays_differ_past_the_waveform_tolerance(tt_runs):
    figures = tt_runs["result"].figures
    difference = abs(figures["tcq_rise_slow"] - figures["tcq_fall_slow"]) / figures["tcq_rise_slow"]
    print(f"dff_bench: the slow delays differ by {difference:.1%}")
    assert difference > 0.03


def test_race_movement_from_the_waveform(tt_runs):
    figures = tt_runs["result"].figures
    times, clk, q = tt_runs["wave"]

    # Q's peak-to-peak from 4.5 ns before each race edge's 50 % point to 5 ns after it
    falls = crossings(times, clk, 0.5 * VDD, rising=False)
    for name, middle in zip(bench.RACE_FIGURES, falls[4:]):
        window = [level for time, level in zip(times, q) if middle - 4.5e-9 <= time <= middle + 5e-9]
        swing = (max(window) - min(window)) * 1e3
        print(f"dff_bench: {name} {swing:.4f} mV from the waveform, {figures[name]:.4f} mV from the deck")
        assert abs(swing - figures[name]) < 0.05 * figures[name] + 0.01

    # the D-rising and D-falling blocks differ by far more than the tolerance
    assert figures["race_fall_4ns"] > 2 * figures["race_rise_4ns"]


# sign-off mode
@pytest.mark.parametrize("name", bench.SIGNOFF_VARIABLES)
def test_signoff_mode_fails_without_a_variable(tmp_path, name):
    completed = run_signoff_mode(signoff_environment(tmp_path, **{name: None}))
    print(f"dff_bench: --signoff without {name}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert name in completed.stderr
    assert not FIGURE_LINE.search(completed.stdout)


def test_signoff_mode_fails_without_its_netlist(tmp_path):
    missing = tmp_path / "missing.spice"
    completed = run_signoff_mode(signoff_environment(tmp_path, SIGNOFF_NETLIST=str(missing)))
    print(f"dff_bench: --signoff on a missing netlist: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert f"{missing} not found" in completed.stderr
    assert not FIGURE_LINE.search(completed.stdout)


def test_signoff_mode_fails_at_a_corner_with_no_kit_liberty(tmp_path):
    # The kit has no Liberty for tt at -40 C.
    completed = run_signoff_mode(signoff_environment(tmp_path, SIGNOFF_TEMP="-40"))
    print(f"dff_bench: --signoff at tt, -40 C: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert "sky130_fd_sc_hd__tt_n40C_1v80.lib: no such Liberty file" in completed.stderr
    assert not FIGURE_LINE.search(completed.stdout)


def test_signoff_deck_includes_the_header_and_the_netlist():
    corner = bench.gdi_bench.Corner("ss", "ss", -40, 1.6)
    header, netlist = Path("/run/header.spice"), Path("/run/cells.spice")
    load = ROOT / "cells" / "ixora__inv_1.spice"
    text = bench.DEFAULT_DECK.read_text()
    lines = bench.signoff_deck(text, corner, header, netlist, load, "ramp_fast=1p", "dff_bench.sp").splitlines()

    # the header right after the title, the netlist and load where the schematics were
    assert lines[1] == '.include "/run/header.spice"'
    assert '.include "/run/cells.spice"' in lines
    assert f'.include "{load}"' in lines
    assert not [line for line in lines if "../cells/" in line or line.lower().startswith((".lib", ".temp"))]

    # the corner's supply and the ramps after the deck's defaults, before .end
    assert lines[-2:] == [".param vdd=1.6 ramp_fast=1p", ".end"]

    # no include of the load where the netlist holds it
    lines = bench.signoff_deck(text, corner, header, netlist, None, "ramp_fast=1p", "dff_bench.sp").splitlines()
    assert not [line for line in lines if "ixora__inv_1.spice" in line]
    print("dff_bench: the sign-off deck includes the header, the netlist and the load")


def test_signoff_deck_refuses_a_deck_without_the_cell():
    text = (CASES / "never_crosses.sp").read_text()
    corner = bench.gdi_bench.Corner("tt", "tt", 25, 1.8)
    with pytest.raises(bench.gdi_bench.DeckError, match="0 includes of ../cells/ixora__dfxtp_1.spice"):
        bench.signoff_deck(text, corner, Path("h"), Path("n"), None, "", "never_crosses.sp")


def test_signoff_mode_at_tt(tt_runs):
    completed, environment = tt_runs["signoff"]
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(completed.stdout)}
    assert list(figures) == bench.FIGURES + list(bench.signoff_figures(tt_runs["result"].figures, VDD))

    # the deck that it ran reads signoff's header and netlist
    deck = (Path(environment["SIGNOFF_DIR"]) / "dff_bench.sp").read_text().splitlines()
    assert f'.include "{environment["SIGNOFF_HEADER"]}"' in deck
    assert f'.include "{environment["SIGNOFF_NETLIST"]}"' in deck


def test_signoff_figures_agree_with_the_runner(tt_runs):
    # the same netlist, the schematic, through the sign-off mode and through the runner
    completed, _ = tt_runs["signoff"]
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(completed.stdout)}
    runner = tt_runs["result"].figures
    race = max(runner[name] for name in bench.RACE_FIGURES)
    _, gap = bench.worst_node(runner, VDD)
    print(f"dff_bench: race {figures['race_mv']:.4f} mV in the sign-off mode, {race:.4f} mV from the runner")
    print(f"dff_bench: worst node {figures['node_gap_pct']:.5f} % in the sign-off mode, "
          f"{100 * gap:.5f} % from the runner")
    assert math.isclose(figures["race_mv"], race, rel_tol=0.01)
    assert math.isclose(figures["node_gap_pct"], 100 * gap, rel_tol=0.01)
