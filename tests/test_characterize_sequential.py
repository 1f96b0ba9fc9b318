# Flip-flop characteriser tests

import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ixora.models import characterize, liberty, liberty_writer, sequential, verilog
from ixora.models.ngspice import write_spiceinit
from spice_cases import signoff_extract, tt_setup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterize"
CONFIG = ROOT / "signoff" / "ixora.toml"
FLIP_FLOP = "ixora__dfxtp_1"

# the setup point of the swept curve: tt, D rising, the kit's least clock and data slews
SWEEP_POINT = ("setup", "rise", 0, 0)
SWEEP_HALF_SPAN = 15e-12
SWEEP_STEP = 0.5e-12
SWEEP_AGREEMENT = 1e-12

# the pulse cross-checked by a second simulation: low, Q rising, the kit's slowest clock slew
PULSE_POINT = ("low", 0, 2)
PULSE_MARGIN = 0.05

# the leakage state cross-checked against an operating point, and the states of design-review finding DR15
LEAK_STATE = (0, 1, 1)
DR15_STATES = {(0, 1, 0), (0, 1, 1)}
LEAK_AGREEMENT = 0.05

# stand-ins whose storage node m sits at 9 % and 11 % of VDD, each side of the 10 % limit
STORAGE_CASES = ["inside", "past"]


# set-up

@pytest.fixture(scope="module")
def kit():
    setup = tt_setup(CONFIG, ("ngspice", "signoff", "patch"))
    try:
        spec = setup["specs"][FLIP_FLOP]
        indices = characterize.flip_flop_indices(setup["kit_liberty"], spec)
        kit_timing = sequential.KitTiming(liberty.read_kit_delay(setup["kit_liberty"], spec.kit),
                                          tuple(liberty.read_kit_transitions(setup["kit_liberty"], spec.kit)))
    except (characterize.CharacterizeError, liberty.LibertyError) as error:
        pytest.fail(str(error))
    print(f"sequential: tt is {setup['corner']}, clock slews {indices.clock_slews} ns, data slews "
          f"{indices.data_slews} ns", flush=True)
    return dict(setup, spec=spec, indices=indices, kit_timing=kit_timing)


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    netlist = signoff_extract(CONFIG, [FLIP_FLOP], tmp_path_factory.mktemp("extract"), "sequential") / f"{FLIP_FLOP}.spice"
    ports = characterize.check_netlist(netlist, FLIP_FLOP,
                                       characterize.subckt_ports(ROOT / "cells" / f"{FLIP_FLOP}.spice", FLIP_FLOP))
    return netlist, ports


def run_deck(folder, text, spinit):
    """Standard output of one deck in its own folder on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spinit, folder)
    (folder / "deck.sp").write_text(text)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.out").write_text(completed.stdout + completed.stderr)
    return completed


def product_run(kit, netlist, ports, folder, selection, label):
    started = time.monotonic()
    result = characterize.characterize_flip_flop(kit["spec"], kit["corner"], netlist, ports, kit["lib"],
                                                 kit["spinit"], kit["kit_liberty"], kit["header"], folder,
                                                 options=kit["options"], selection=selection)
    print(f"sequential: {label} ran in {time.monotonic() - started:.1f} s", flush=True)
    return result


def sweep_deck(kit, netlist, ports):
    """The product's deck for one setup point, its bisection, and then a sweep of the same trial around it."""
    plan = sequential.make_plan(kit["corner"].vdd, kit["header"], kit["indices"], kit["kit_timing"])
    point = sequential.constraint_point(plan, kit["spec"], kit["header"], kit["indices"], *SWEEP_POINT)
    lines = sequential.deck_head(kit["spec"], kit["corner"], ports, netlist, kit["lib"], kit["options"])
    lines += point.preamble
    lines += sequential.bisection("C", point.tag, point.trial, point.reference, point.longest, point.shortest)
    count = round(2 * SWEEP_HALF_SPAN / SWEEP_STEP) + 1
    lines += ["let step = 0",
              f"while step < {count}",
              f"  let offset = $high - {SWEEP_HALF_SPAN:g} + step * {SWEEP_STEP:g}",
              '  set swept = "$&offset"',
              '  set counted = "$&step"']
    lines += ["  " + line for line in point.trial("$swept", f"{1 + sequential.PUSH_OUT:g} * $tref")]
    lines += ['  echo "W $trial $tdel $pass"',
              "  let step = $counted + 1",
              "end"]
    lines += sequential.deck_tail()
    return "\n".join(lines)


@pytest.fixture(scope="module")
def runs(kit, extracted, tmp_path_factory):
    """Every ngspice run of this module, three at a time."""
    netlist, ports = extracted
    folder = tmp_path_factory.mktemp("runs")
    jobs = {
        "sweep": lambda: run_deck(folder / "sweep", sweep_deck(kit, netlist, ports), kit["spinit"]),
        "leakage": lambda: product_run(kit, netlist, ports, folder / "leakage",
                                       sequential.Selection.only(leakage=DR15_STATES | {LEAK_STATE}),
                                       f"leakage states {sorted(DR15_STATES | {LEAK_STATE})}"),
        "pulse": lambda: product_run(kit, netlist, ports, folder / "pulse",
                                     sequential.Selection.only(pulses={PULSE_POINT}), f"pulse {PULSE_POINT}"),
        "lead_in": lambda: run_deck(folder / "lead_in", lead_in_deck(kit, netlist), kit["spinit"]),
        "short_end": lambda: planted_short_end(kit, netlist, ports, tmp_path_factory.mktemp("planted")),
    }
    for case in STORAGE_CASES:
        stand_in = CASES / f"storage_{case}" / f"{FLIP_FLOP}.spice"
        jobs[f"storage_{case}"] = (lambda stand_in=stand_in, case=case: product_run(
            kit, stand_in, ports, folder / f"storage_{case}", sequential.Selection.only(leakage={(0, 0, 0)}),
            f"stand-in with m {case} the storage limit"))
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done = {}
        for name, future in futures.items():
            try:
                done[name] = future.result()
            except characterize.CharacterizeError as error:
                done[name] = error
    print(f"sequential: {len(jobs)} runs in {time.monotonic() - started:.1f} s", flush=True)

    # the operating point needs the lead-in's levels, so it runs after it
    done["operating_point"] = run_deck(folder / "operating_point",
                                       operating_point_deck(kit, netlist, folder / "lead_in" / "levels.ic"),
                                       kit["spinit"])
    done["folder"] = folder
    return done


# setup against a swept push-out curve (design-review finding DR14)

def swept_crossing(points, limit):
    """Offset at which the swept delay first falls to the limit, by linear interpolation."""
    for (x0, d0), (x1, d1) in zip(points, points[1:]):
        if d0 > limit >= d1:
            return x0 + (d0 - limit) * (x1 - x0) / (d0 - d1)
    return None


def test_bisected_setup_meets_the_swept_curve(runs):
    completed = runs["sweep"]
    assert completed.returncode == 0, completed.stdout[-2000:]
    found = [line.split() for line in completed.stdout.splitlines() if line.startswith("C ")]
    assert len(found) == 1, f"no bisection result in {runs['folder'] / 'sweep' / 'run.out'}"
    bisected, reference = float(found[0][5]), float(found[0][6])
    swept = [(float(words[1]), float(words[2])) for words in
             (line.split() for line in completed.stdout.splitlines() if line.startswith("W "))]
    count = round(2 * SWEEP_HALF_SPAN / SWEEP_STEP) + 1
    assert len(swept) == count, f"{len(swept)} swept trials, {count} planned"
    assert all(b[0] - a[0] == pytest.approx(SWEEP_STEP, abs=0.02e-12) for a, b in zip(swept, swept[1:]))

    limit = (1 + sequential.PUSH_OUT) * reference
    crossing = swept_crossing(swept, limit)
    print(f"sequential: bisected setup {bisected * 1e12:.2f} ps, swept curve crosses {limit * 1e12:.2f} ps "
          f"(1.10 x {reference * 1e12:.2f} ps) at {crossing * 1e12 if crossing else float('nan'):.2f} ps; "
          f"delays {swept[0][1] * 1e12:.1f} ps at {swept[0][0] * 1e12:.1f} ps to "
          f"{swept[-1][1] * 1e12:.1f} ps at {swept[-1][0] * 1e12:.1f} ps", flush=True)
    assert swept[0][1] > limit and swept[-1][1] <= limit, "the sweep does not span the push-out limit"
    assert crossing is not None
    assert abs(bisected - crossing) <= SWEEP_AGREEMENT, f"{bisected} s against {crossing} s"


@pytest.mark.parametrize("points, expected", [
    ([(0.0, 5.0), (1.0, 3.0), (2.0, 1.0)], 1.5),
    ([(0.0, 5.0), (1.0, 4.0), (2.0, 3.5)], None),
    ([(0.0, 2.0), (1.0, 1.0)], None),
], ids=["crosses", "stays_above", "starts_below"])
def test_swept_crossing_reader(points, expected):
    found = swept_crossing(points, 2.0)
    print(f"sequential: crossing of {points} at 2.0 is {found}", flush=True)
    assert found == expected


# lead-in (design-review finding DR15)

def test_clock_low_data_high_leaves_q_at_a_rail(runs, kit):
    result = runs["leakage"]
    assert not isinstance(result, Exception), str(result)
    text = (runs["folder"] / "leakage" / "run.out").read_text()
    vdd = kit["corner"].vdd
    for clock, data, q in sorted(DR15_STATES):
        words = next(line.split() for line in text.splitlines() if line.startswith(f"L {clock}{data}{q} "))
        level = float(words[5])
        print(f"sequential: CLK={clock} D={data}, Q stored as {q}: Q at {level:.4g} V after the lead-in", flush=True)
        assert abs(level - q * vdd) <= sequential.RAIL_SHARE * vdd, f"Q at {level} V"
    assert "S " not in {line[:2] for line in text.splitlines()}, "a storage node stood away from its rails"


def test_storage_node_inside_the_limit_passes(runs):
    result = runs["storage_inside"]
    print(f"sequential: m at 9 % of VDD gives {result if isinstance(result, Exception) else 'a result'}", flush=True)
    assert not isinstance(result, Exception), str(result)
    assert set(result.figures.leakage) == {"000"}


def test_storage_node_past_the_limit_stops_the_run(runs):
    error = runs["storage_past"]
    print(f"sequential: m at 11 % of VDD gives {error}", flush=True)
    assert isinstance(error, characterize.CharacterizeError), "a storage node past the limit gave a result"
    for part in (f"{FLIP_FLOP} at tt", "storage node m is at 0.198", "leakage 000"):
        assert part in str(error), f"'{part}' missing from: {error}"


# leakage against an operating point with .nodeset from the lead-in's levels

def lead_in_deck(kit, netlist):
    """A lead-in of its own: D high, one CLK pulse, then CLK low, with every node's level written at the end."""
    vdd = kit["corner"].vdd
    return "\n".join([
        "* lead-in to CLK = 0, D = 1, Q = 1",
        f".lib {kit['lib']} {kit['corner'].process}",
        f".include {netlist}",
        f".temp {kit['corner'].temp:g}",
        f".options {kit['options']}",
        f"vpwr vpwr 0 {vdd:g}",
        f"vclk clk 0 pwl(0 0 1n 0 1.05n {vdd:g} 3n {vdd:g} 3.05n 0)",
        f"vd d 0 {vdd:g}",
        f"xdut clk d 0 0 vpwr vpwr q {FLIP_FLOP}",
        "cload q 0 1f",
        ".control",
        "tran 10p 20n",
        "wrnodev levels.ic",
        ".endc",
        ".end",
        ""])


def operating_point_deck(kit, netlist, levels):
    """The state's operating point from the lead-in's levels, and the power of VPWR and D."""
    vdd = kit["corner"].vdd
    if not levels.is_file():
        pytest.fail(f"the lead-in wrote no levels to {levels}")
    nodesets = []
    for line in levels.read_text().splitlines():
        match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            nodesets.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not any("xdut." in line for line in nodesets):
        pytest.fail(f"{levels} holds no level of the cell's nodes")
    return "\n".join([
        "* operating point of CLK = 0, D = 1, Q = 1",
        f".lib {kit['lib']} {kit['corner'].process}",
        f".include {netlist}",
        f".temp {kit['corner'].temp:g}",
        f".options {kit['options']}",
        f"vpwr vpwr 0 {vdd:g}",
        "vclk clk 0 0",
        f"vd d 0 {vdd:g}",
        f"xdut clk d 0 0 vpwr vpwr q {FLIP_FLOP}",
        "cload q 0 1f",
        *nodesets,
        ".control",
        "op",
        f"let power = -{vdd:g} * (i(vpwr) + i(vd))",
        'echo "OP $&power"',
        "let level = v(q)",
        'echo "Q $&level"',
        ".endc",
        ".end",
        ""])


def test_leakage_of_one_state_meets_its_operating_point(runs, kit):
    result = runs["leakage"]
    assert not isinstance(result, Exception), str(result)
    completed = runs["operating_point"]
    values = dict(line.split()[:2] for line in completed.stdout.splitlines() if line.startswith(("OP ", "Q ")))
    assert completed.returncode == 0 and "OP" in values and "Q" in values, completed.stdout[-2000:]
    vdd = kit["corner"].vdd
    label = "".join(str(bit) for bit in LEAK_STATE)
    supply, _, data = result.figures.leakage[label]
    characterised = -vdd * (supply + data)
    operating, level = float(values["OP"]), float(values["Q"])
    print(f"sequential: CLK=0 D=1 Q=1 leaks {characterised * 1e12:.3f} pW after the lead-in, "
          f"{operating * 1e12:.3f} pW at the operating point with Q at {level:.4g} V", flush=True)
    assert abs(level - vdd) <= sequential.RAIL_SHARE * vdd, f"the operating point left Q at {level} V"
    assert abs(characterised - operating) <= LEAK_AGREEMENT * operating


# minimum pulse width against a second simulation just above and just below it

def pulse_deck(kit, netlist, widths):
    """Low CLK pulses of the given widths (s) at the point's slew, each after a lead-in that stores Q = 0."""
    vdd = kit["corner"].vdd
    slew = kit["indices"].clock_slews[PULSE_POINT[2]]
    header = kit["header"]
    ramp = slew * 1e-9 * header.derate / (header.slew_high("fall") - header.slew_low("fall"))
    middle = 6e-9 + ramp / 2
    lines = ["* second simulation of a low CLK pulse",
             f".lib {kit['lib']} {kit['corner'].process}",
             f".include {netlist}",
             f".temp {kit['corner'].temp:g}",
             f".options {kit['options']}",
             f"vpwr vpwr 0 {vdd:g}",
             "vclk clk 0 pwl(0 0 1 0)",
             f"vd d 0 pwl(0 0 3n 0 3.02n {vdd:g})",
             f"xdut clk d 0 0 vpwr vpwr q {FLIP_FLOP}",
             f"cload q 0 {kit['indices'].loads[0] * 1e-12:g}",
             ".control"]
    for name, width in widths.items():
        # a pulse narrower than its ramp turns back before it reaches the rail
        depth = min(1.0, (ramp + width) / (2 * ramp))
        bottom = middle - ramp / 2 + depth * ramp
        flat = max(0.0, width - ramp)
        points = [(0, 0), (1e-9, 0), (1.02e-9, vdd), (middle - ramp / 2, vdd), (bottom, vdd * (1 - depth)),
                  (bottom + flat + 1e-15, vdd * (1 - depth)), (bottom + flat + 1e-15 + depth * ramp, vdd), (1, vdd)]
        text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        lines += [f"alter @vclk[pwl] = [ {text} ]",
                  f"tran 2p {middle + width + ramp + 6e-9:.6g}",
                  "let delay = 1e30",
                  f"meas tran delay trig v(clk) val={vdd / 2:g} rise=2 targ v(q) val={vdd / 2:g} rise=1 td=5n",
                  f"meas tran first when v(clk)={vdd / 2:g} fall=1",
                  f"meas tran second when v(clk)={vdd / 2:g} rise=2",
                  "let width = second - first",
                  "let level = v(q)[length(v(q)) - 1]",
                  f'echo "{name} $&delay $&width $&level"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_pulse_width_meets_a_second_simulation(runs, kit, extracted, tmp_path):
    result = runs["pulse"]
    assert not isinstance(result, Exception), str(result)
    width = result.figures.pulses[PULSE_POINT]
    widths = {"reference": width + 4e-9, "above": width * (1 + PULSE_MARGIN), "below": width * (1 - PULSE_MARGIN)}
    completed = run_deck(tmp_path / "pulse_check", pulse_deck(kit, extracted[0], widths), kit["spinit"])
    found = {words[0]: [float(word) for word in words[1:]] for words in
             (line.split() for line in completed.stdout.splitlines()) if words and words[0] in widths}
    assert completed.returncode == 0 and set(found) == set(widths), completed.stdout[-2000:]
    vdd = kit["corner"].vdd
    reference = found["reference"][0]
    limit = (1 + sequential.PUSH_OUT) * reference
    for name, (delay, measured, level) in found.items():
        print(f"sequential: low pulse {name}: width {measured * 1e12:.1f} ps (planned {widths[name] * 1e12:.1f} ps), "
              f"CLK to Q {delay * 1e12 if delay < 1e29 else float('inf'):.1f} ps against {limit * 1e12:.1f} ps, "
              f"Q ends at {level:.3g} V", flush=True)
        assert measured == pytest.approx(widths[name], abs=1e-12), f"{name} pulse is {measured} s wide"
    delay, _, level = found["above"]
    assert delay <= limit and abs(level - vdd) <= sequential.RAIL_SHARE * vdd, "the cell fails just above the width"
    delay, _, level = found["below"]
    assert delay > limit or abs(level - vdd) > sequential.RAIL_SHARE * vdd, "the cell works just below the width"


# a bracket that does not fail at its short end

def planted_short_end(kit, netlist, ports, folder):
    """Run one setup point with a copy of the package in which the bracket's short end equals its long end."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "ixora", copy / "ixora", ignore=shutil.ignore_patterns("__pycache__"))
    patch = CASES / "bracket_short_end.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if applied.returncode != 0:
        raise AssertionError(f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}")
    spec = kit["spec"]
    script = "\n".join([
        "import sys",
        "from pathlib import Path",
        "from ixora.models import characterize, liberty, sequential",
        "assert Path(sequential.__file__).resolve().is_relative_to(Path.cwd()), sequential.__file__",
        f"corner = characterize.Corner{dataclasses.astuple(kit['corner'])!r}",
        f"spec = characterize.CellSpec({spec.name!r}, {spec.function!r}, {spec.kit!r}, {spec.inputs!r}, "
        f"{spec.output!r}, {spec.supplies!r}, clock={spec.clock!r}, next_state={spec.next_state!r}, "
        f"storage={spec.storage!r})",
        f"header = liberty.read_kit_header({str(kit['kit_liberty'])!r})",
        "try:",
        f"    characterize.characterize_flip_flop(spec, corner, {str(netlist)!r}, {ports!r}, {str(kit['lib'])!r},",
        f"        {str(kit['spinit'])!r}, {str(kit['kit_liberty'])!r}, header, Path('run'), options={kit['options']!r},",
        f"        selection=sequential.Selection.only(constraints={{{SWEEP_POINT!r}}}))",
        "except characterize.CharacterizeError as error:",
        "    print(f'ERROR {error}')",
        "    sys.exit(1)",
        "print('NO ERROR')",
        ""])
    completed = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    (folder / "run.txt").write_text(completed.stdout + completed.stderr)
    return completed


def test_bracket_that_passes_at_its_short_end_stops_the_run(runs, kit):
    completed = runs["short_end"]
    text = completed.stdout.strip()
    print(f"sequential: planted short end: exit {completed.returncode}, {text!r}", flush=True)
    assert completed.returncode == 1 and text.startswith("ERROR "), completed.stdout + completed.stderr
    clock, data = kit["indices"].clock_slews[0], kit["indices"].data_slews[0]
    for part in (f"{FLIP_FLOP} at tt", "setup of D rise", f"clock slew {clock:g} ns", f"data slew {data:g} ns",
                 "passes at its short end"):
        assert part in text, f"'{part}' missing from: {text}"


def test_short_end_patch_says_it_is_a_test_bug():
    first = (CASES / "bracket_short_end.patch").read_text().splitlines()[0]
    assert "deliberate test bug" in first, first


# cell list

FLIP_FLOP_ENTRY = """[[cell]]
name = "ixora__dfxtp_1"
function = "IQ"
kit = "sky130_fd_sc_hd__dfxtp_1"
output = "Q"
clocked_on = "CLK"
next_state = "D"
storage = ["m", "mb", "s", "sb"]
"""


@pytest.mark.parametrize("old, new, message", [
    ('storage = ["m", "mb", "s", "sb"]\n', "", "lists its storage nodes"),
    ('clocked_on = "CLK"', 'clocked_on = "CK"', "names clocked_on CK"),
    ('next_state = "D"', 'next_state = "Q"', "next_state Q"),
], ids=["no_storage", "unknown_clock", "output_as_data"])
def test_incomplete_flip_flop_entry_is_refused(old, new, message, tmp_path):
    assert old in FLIP_FLOP_ENTRY
    path = tmp_path / "library.toml"
    path.write_text(FLIP_FLOP_ENTRY.replace(old, new))
    with pytest.raises(characterize.CharacterizeError, match=message) as caught:
        characterize.read_cells(path, str(ROOT / "cells" / "{cell}.spice"))
    print(f"sequential: {caught.value}", flush=True)


def test_complete_flip_flop_entry_reads(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(FLIP_FLOP_ENTRY)
    spec = characterize.read_cells(path, str(ROOT / "cells" / "{cell}.spice"))[0]
    print(f"sequential: {spec.name} clocked on {spec.clock}, next state {spec.next_state}, storage {spec.storage}",
          flush=True)
    assert (spec.sequential, spec.clock, spec.next_state, spec.storage) == (True, "CLK", "D", ("m", "mb", "s", "sb"))


def test_storage_node_missing_from_the_netlist_is_refused(kit, tmp_path):
    spec = dataclasses.replace(kit["spec"], storage=("m", "mb", "s", "sb", "nokit"))
    netlist = CASES / "storage_inside" / f"{FLIP_FLOP}.spice"
    with pytest.raises(characterize.CharacterizeError, match="has no storage node nokit") as caught:
        characterize.characterize_flip_flop(spec, kit["corner"], netlist, [], kit["lib"], kit["spinit"],
                                            kit["kit_liberty"], kit["header"], tmp_path)
    print(f"sequential: {caught.value}", flush=True)
    assert not (tmp_path / "deck.sp").exists(), "a deck was written before the netlist check"


# table range

def test_kit_constraint_index_is_accepted(kit):
    indices = characterize.flip_flop_indices(kit["kit_liberty"], kit["spec"], kit["indices"])
    print(f"sequential: the kit's own index {indices.clock_slews}, {indices.data_slews} is accepted", flush=True)
    assert indices == kit["indices"]


@pytest.mark.parametrize("name, factor", [
    ("clock_slews", 1.0001), ("data_slews", 1.0001), ("clock_slews", 0.9999), ("data_slews", 0.9999),
], ids=["clock_past_last", "data_past_last", "clock_below_first", "data_below_first"])
def test_constraint_point_past_the_kit_index_is_refused(kit, name, factor):
    values = list(getattr(kit["indices"], name))
    position = -1 if factor > 1 else 0
    values[position] *= factor
    indices = dataclasses.replace(kit["indices"], **{name: values})
    with pytest.raises(characterize.CharacterizeError, match="outside the kit index") as caught:
        characterize.flip_flop_indices(kit["kit_liberty"], kit["spec"], indices)
    print(f"sequential: {name} {values}: {caught.value}", flush=True)
    assert f"{values[position]:g}" in str(caught.value)


@pytest.mark.parametrize("at, expected", [(0.1, 1.0), (0.4, 6.0), (0.3, 4.0)], ids=["first", "last", "between"])
def test_kit_transition_at_a_given_load(at, expected):
    # the kit's transition at a load of an index given in place of the kit's, linear between its loads
    value = characterize.between([0.1, 0.2, 0.4], [1.0, 2.0, 6.0], at)
    print(f"sequential: transition at {at} is {value}", flush=True)
    assert value == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("at", [0.0999, 0.4001], ids=["below_first", "past_last"])
def test_kit_transition_outside_its_loads_is_refused(at):
    with pytest.raises(characterize.CharacterizeError, match="outside the index"):
        characterize.between([0.1, 0.2, 0.4], [1.0, 2.0, 6.0], at)


# worst of two states or sides

@pytest.mark.parametrize("values", [[0.12, 0.16], [0.16, 0.12]], ids=["rise_first", "fall_first"])
def test_worst_constraint_is_the_greatest(values):
    assert verilog.worst_constraint(values) == 0.16
    assert liberty_writer.greatest(values, "case") == 0.16
    print(f"sequential: worst of {values} is 0.16", flush=True)


def test_worst_of_nothing_fails():
    with pytest.raises(liberty.LibertyError):
        verilog.worst_constraint([])
    with pytest.raises(liberty.LibertyError):
        liberty_writer.greatest([], "case")


def swap_edges(text):
    return text.replace("rise_constraint", "SWAPPED").replace("fall_constraint", "rise_constraint").replace(
        "SWAPPED", "fall_constraint")


@pytest.mark.parametrize("swap", [False, True], ids=["as_written", "swapped"])
def test_model_takes_the_greater_setup_and_hold(swap, tmp_path):
    # both constraints lie halfway between the first two indices, so each is the mean of four values:
    # setup rise (0.10 + 0.20 + 0.06 + 0.12) / 4 = 0.12 and fall (0.14 + 0.24 + 0.08 + 0.18) / 4 = 0.16,
    # hold rise (-0.02 - 0.10 + 0.02 - 0.04) / 4 = -0.035 and fall (0.04 + 0 + 0.06 + 0.02) / 4 = 0.03
    text = (CASES / "flip_flop.lib").read_text()
    path = tmp_path / "case.lib"
    path.write_text(swap_edges(text) if swap else text)
    verilog.write_models(path, tmp_path / "verilog")
    model = (tmp_path / "verilog" / f"{FLIP_FLOP}.v").read_text()
    setup = re.search(r"\$setup\(D, posedge CLK, ([-\d.]+)\);", model)
    hold = re.search(r"\$hold\(posedge CLK, D, ([-\d.]+)\);", model)
    delays = re.search(r"\(CLK => Q\) = \(([-\d.]+), ([-\d.]+)\);", model)
    print(f"sequential: {'swapped' if swap else 'as written'}: {setup and setup.group(0)} {hold and hold.group(0)} "
          f"{delays and delays.group(0)}", flush=True)
    assert setup and float(setup.group(1)) == pytest.approx(0.16, abs=1e-9)
    assert hold and float(hold.group(1)) == pytest.approx(0.03, abs=1e-9)

    # the delays at 0.1 ns into four 1.75 fF inputs are each the mean of four values too
    assert delays and float(delays.group(1)) == pytest.approx((0.34 + 0.40 + 0.36 + 0.44) / 4, abs=1e-9)
    assert float(delays.group(2)) == pytest.approx((0.30 + 0.36 + 0.34 + 0.38) / 4, abs=1e-9)


def test_model_writes_a_negative_hold_as_zero(tmp_path):
    # hold fall becomes (-0.04 - 0.08 - 0.02 - 0.06) / 4 = -0.05, and hold rise stays -0.035
    text = (CASES / "flip_flop.lib").read_text()
    for old, new in (('"0.0400000, 0.0000000, -0.1000000"', '"-0.0400000, -0.0800000, -0.1000000"'),
                     ('"0.0600000, 0.0200000, -0.0500000"', '"-0.0200000, -0.0600000, -0.0500000"')):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.lib"
    path.write_text(text)
    verilog.write_models(path, tmp_path / "verilog")
    model = (tmp_path / "verilog" / f"{FLIP_FLOP}.v").read_text()
    hold = re.search(r"\$hold\(posedge CLK, D, ([-\d.]+)\);", model)
    print(f"sequential: negative hold case: {hold and hold.group(0)}", flush=True)
    assert hold and hold.group(1) == "0.000"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first_wins", "second_wins"])
def test_pulse_width_table_takes_the_greater_side(order):
    widths = {("high", 0, 0): 0.2e-9, ("high", 1, 0): 0.3e-9}
    swapped = {("high", q, 0): widths[("high", order[q], 0)] for q in (0, 1)}
    picked = liberty_writer.greatest([swapped[("high", q, 0)] for q in (0, 1)], "case")
    print(f"sequential: high pulse widths {swapped} give {picked}", flush=True)
    assert picked == 0.3e-9


# result lines

def output_case():
    return (CASES / "flip_flop_output.txt").read_text()


def case_selection():
    return sequential.Selection.only(leakage=None, delays={("rise", 0, 0), ("fall", 0, 0)},
                                     clock_power={(0, 3), (1, 3)}, data_power={(c, q, 3) for c in (0, 1)
                                                                               for q in (0, 1)},
                                     pulses={("high", 0, 0)}, constraints={("setup", "rise", 0, 0)})


def parse_case(kit, text):
    return sequential.parse_output(text, kit["spec"], kit["corner"].vdd, kit["header"], kit["indices"],
                                   kit["kit_timing"], case_selection())


def test_complete_output_case_reads(kit):
    result = parse_case(kit, output_case())
    print(f"sequential: output case gives setup {result.constraints}, pulse {result.pulses}", flush=True)
    assert result.constraints[("setup", "rise", 0, 0)] == pytest.approx(7.61e-11)
    assert result.pulses[("high", 0, 0)] == pytest.approx(1.79e-10)
    assert result.trials == 30
    assert len(result.leakage) == 8 and len(result.delays) == 2


@pytest.mark.parametrize("prefix, message", [
    ("L 101 ", "no result"), ("D fall 0 0 ", "no result"), ("K 1 3 ", "no result"), ("E 1 0 3 ", "no result"),
    ("P high 0 0 ", "no result"), ("C setup rise 0 0 ", "no result"), ("END", "stopped before the end"),
], ids=["leakage", "delay", "clock_power", "data_power", "pulse", "constraint", "end"])
def test_missing_result_line_fails(kit, prefix, message):
    text = "\n".join(line for line in output_case().splitlines() if not line.startswith(prefix))
    with pytest.raises(sequential.SequentialError, match=message) as caught:
        parse_case(kit, text)
    print(f"sequential: without '{prefix.strip()}': {caught.value}", flush=True)


@pytest.mark.parametrize("old, new, message", [
    ("C setup rise 0 0 7.61E-11", "C setup rise 0 0 7.61E-1l", "unparsed"),
    ("P high 0 0 1.79E-10 3.42E-10 15", "P high 0 0 1.79E-10 3.42E-10", "garbled"),
    ("L 011 -8.5e-12", "L 011 $&isupply", "unparsed"),
    ("K 0 3 -1.1e-14", "K zero 3 -1.1e-14", "garbled"),
], ids=["letter_in_number", "short_line", "unset_vector", "word_for_index"])
def test_garbled_result_line_fails(kit, old, new, message):
    text = output_case()
    assert old in text
    with pytest.raises(sequential.SequentialError, match=message) as caught:
        parse_case(kit, text.replace(old, new))
    print(f"sequential: '{new}': {caught.value}", flush=True)


@pytest.mark.parametrize("line, message", [
    ("S setup rise 0 0 mb 0.95", "storage node mb is at 0.95 V"),
    ("B C setup rise 0 0 short 3.5E-10 3.41E-10 1e30 1.8", "passes at its short end"),
    ("B C hold fall 2 1 long 1e30 3.41E-10 1e30 0.0", "fails at its long end"),
    ("F P low 1 2 1e30 1e30 0.9", "reference clock-to-Q failed"),
    ("U delay fall 0 6 1.43", "Q is at 1.43 V, more than 2 % of VDD from its rail, before the measurement 'delay fall"),
], ids=["storage", "short_end", "long_end", "reference", "q_unsettled"])
def test_stop_line_names_the_point(kit, line, message):
    text = output_case().replace("END", line)
    with pytest.raises(sequential.SequentialError, match=message) as caught:
        parse_case(kit, text)
    print(f"sequential: '{line}': {caught.value}", flush=True)
    if line.startswith("B C hold"):
        assert "hold of D fall at clock slew 1.5 ns, data slew 0.5 ns" in str(caught.value)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_output_fails_the_cell_run(kit, damage, monkeypatch, tmp_path):
    text = output_case()
    if damage == "missing":
        text = text.replace("C setup rise 0 0 7.61E-11 3.41E-10 15\n", "")
    else:
        text = text.replace("C setup rise 0 0 7.61E-11", "C setup rise 0 0 7.61E-11x")

    def fake_ngspice(folder, deck, spinit):
        return subprocess.CompletedProcess(["ngspice"], 0, text, "")

    monkeypatch.setattr(characterize, "run_ngspice", fake_ngspice)
    netlist = CASES / "storage_inside" / f"{FLIP_FLOP}.spice"
    with pytest.raises(characterize.CharacterizeError) as caught:
        characterize.characterize_flip_flop(kit["spec"], kit["corner"], netlist, [], kit["lib"], kit["spinit"],
                                            kit["kit_liberty"], kit["header"], tmp_path, selection=case_selection())
    print(f"sequential: {damage} setup line: {caught.value}", flush=True)
    assert str(caught.value).startswith(f"{FLIP_FLOP} at tt: setup of D rise at clock slew 0.01 ns")


def test_q_off_its_rail_in_a_leakage_state_fails(kit):
    text = output_case().replace("L 111 -1.2e-11 -1.6e-17 -6.4e-18 1.8", "L 111 -1.2e-11 -1.6e-17 -6.4e-18 1.5")
    with pytest.raises(sequential.SequentialError, match="Q is at 1.5 V") as caught:
        parse_case(kit, text)
    print(f"sequential: {caught.value}", flush=True)
