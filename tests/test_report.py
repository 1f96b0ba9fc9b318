# Comparison report tests

import contextlib
import itertools
import json
import math
import re
from pathlib import Path

import pytest

from ixora import report
from ixora.layout import pin_access
from ixora.models import characterize, liberty, sequential

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "report"
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "ixora" / "report.json"
INVERTER = "ixora__inv_1"

# a ratio strictly inside this band leaves it when the figure is doubled or halved
BAND = (1 / math.sqrt(2), math.sqrt(2))

# the hd row height in um, the height of every row cell and kit cell here
ROW_HEIGHT = 2.72
FLIP_FLOP = "ixora__dfxtp_1"
KIT_FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"

DELAY_ITEM = re.compile(r"the table gives [-0-9.]+ ps at slew ([0-9.]+) ps \(a straight ramp\), "
                        r"load ([0-9.]+) fF; ngspice ([-0-9.]+) ps")
LVS_ITEM = re.compile(r"^(\d+) devices and \d+ ports match$")


def own_cells():
    pairs = report.read_pairs(ROOT / "cells" / "library.toml")
    return [pair.own for pair in pairs] + [own for own, _, _ in report.SEQUENTIAL]


def signoff_items(check):
    # make check runs signoff before pytest; without its report the cross-checks cannot run
    assert SIGNOFF_REPORT.is_file(), f"{SIGNOFF_REPORT} is missing: run signoff first"
    return json.loads(SIGNOFF_REPORT.read_text())["checks"][check]["items"]


# transistor count

def test_parallel_fingers_count_once():
    count = report.transistor_count(CASES / "fingers.spice", "case_fingers")
    print(f"report: case_fingers counts {count} transistors", flush=True)
    assert count == 2


def test_unequal_fingers_count_apart():
    count = report.transistor_count(CASES / "fingers.spice", "case_unequal")
    print(f"report: case_unequal counts {count} transistors", flush=True)
    assert count == 3


@pytest.mark.parametrize("name", ["absent.spice", "fingers.spice"])
def test_missing_netlist_or_cell_fails(name):
    with pytest.raises(report.ReportError):
        report.transistor_count(CASES / name, "case_nothing")


def test_kit_nand2b_count():
    count = report.transistor_count(report.kit_root() / "spice" / "sky130_fd_sc_hd.spice",
                                    "sky130_fd_sc_hd__nand2b_1")
    print(f"report: sky130_fd_sc_hd__nand2b_1 counts {count} transistors", flush=True)
    assert count == 6


@pytest.mark.parametrize("cell", own_cells())
def test_transistor_count_matches_signoff_lvs(cell):
    items = {item["name"]: item["text"] for item in signoff_items("lvs")}
    match = LVS_ITEM.match(items.get(cell, ""))
    assert match, f"no device count for {cell} in signoff's lvs items"
    count = report.transistor_count(ROOT / "cells" / f"{cell}.spice", cell)
    print(f"report: {cell}: {count} transistors, signoff lvs {match.group(1)} devices", flush=True)
    assert count == int(match.group(1))


# delay against signoff's arcs figure and a hand estimate

@pytest.fixture(scope="module")
def kit():
    with contextlib.chdir(ROOT):
        corners = {corner.name: corner for corner in characterize.read_corners(ROOT / "signoff" / "ixora.toml")}
        options = characterize.read_spice_options(ROOT / "signoff" / "ixora.toml")
        specs = {spec.name: spec for spec in characterize.read_cells(ROOT / "cells" / "library.toml")}
    lib, spinit, kit_folder = characterize.kit_paths()
    return corners, options, specs, lib, spinit, kit_folder


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    with contextlib.chdir(ROOT):
        characterize.extract("signoff/ixora.toml", [INVERTER, "ixora__gdif1_1"], folder)
    return folder


def inverter_point(kit, extracted, slew_ns, load_pf, name):
    corners, options, specs, lib, spinit, kit_folder = kit
    corner = corners["tt"]
    kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib"
    header = liberty.read_kit_header(kit_liberty)
    netlist = extracted / "extracted" / f"{INVERTER}.spice"
    ports = characterize.check_netlist(netlist, INVERTER, characterize.subckt_ports(ROOT / "cells" /
                                                                                     f"{INVERTER}.spice", INVERTER))
    return characterize.characterize_cell(specs[INVERTER], corner, netlist, ports, lib, spinit, kit_liberty, header,
                                          extracted / name, options=options, indices=([slew_ns], [load_pf]))


def test_delay_matches_signoff_arcs(kit, extracted):
    items = {item["name"]: item["text"] for item in signoff_items("arcs")}
    text = items.get(f"{INVERTER}/tt/delay/A-Y/fall")
    match = DELAY_ITEM.match(text or "")
    assert match, f"no tt fall delay item for {INVERTER} in signoff's arcs items: {text}"
    slew, load, ngspice = (float(value) for value in match.groups())
    result = inverter_point(kit, extracted, slew / 1000, load / 1000, "signoff_point")
    arc = next(a for a, arc in enumerate(result.arcs) if arc.out_edge == "fall")
    mine = result.tables[arc][0][0][0].delay * 1e12
    difference = abs(mine - ngspice)
    print(f"report: {INVERTER} fall at slew {slew} ps, load {load} fF: {mine:.2f} ps here, "
          f"{ngspice:.2f} ps in signoff's arcs check", flush=True)
    assert difference <= max(0.05 * ngspice, 2.0), f"{mine:.2f} ps against {ngspice:.2f} ps"


def test_inverter_delay_against_hand_estimate(kit, extracted, tmp_path):
    corners, options, specs, lib, spinit, kit_folder = kit
    corner = corners["tt"]
    load = report.report_load(ROOT / "lib" / f"ixora__{corner.label}.lib")

    # own capacitance on Y: the extracted wiring that touches Y
    wiring = 0.0
    for line in (extracted / "extracted" / f"{INVERTER}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and "Y" in words[1:3]:
            wiring += float(words[3])

    # drive: the nMOS on with its gate and drain at VDD, from an operating point
    deck = "\n".join([
        "* inverter pull-down current",
        f".lib {lib} {corner.process}",
        f".temp {corner.temp:g}",
        f".options {options}",
        f"vd d 0 {corner.vdd:g}",
        f"xn d d 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ".control", "op", 'echo "I $&i(vd)"', ".endc", ".end", ""])
    completed = characterize.run_ngspice(tmp_path / "drive", deck, spinit)
    match = re.search(r"^I (\S+)$", completed.stdout, re.MULTILINE)
    assert match, completed.stdout[-2000:]
    current = abs(float(match.group(1)))

    # hand estimate: 0.69 R C with R = 3/4 VDD / I, combined with half the input ramp
    capacitance = load * 1e-12 + wiring
    step = 0.69 * 0.75 * corner.vdd / current * capacitance
    ramp = report.SLEW_NS * 1e-9 / 0.6
    estimate = math.sqrt(step ** 2 + (ramp / 2) ** 2)

    result = inverter_point(kit, extracted, report.SLEW_NS, load, "report_point")
    arc = next(a for a, arc in enumerate(result.arcs) if arc.out_edge == "fall")
    measured = result.tables[arc][0][0][0].delay
    ratio = measured / estimate
    print(f"report: {INVERTER} fall at {report.SLEW_NS} ns into {capacitance * 1e15:.2f} fF "
          f"(load {load * 1e3:.2f} fF, wiring {wiring * 1e15:.2f} fF), I {current * 1e6:.1f} uA: "
          f"estimate {estimate * 1e12:.1f} ps (step {step * 1e12:.1f} ps), measured {measured * 1e12:.1f} ps, "
          f"ratio {ratio:.3f}, bound {BAND[0]:.3f} to {BAND[1]:.3f}", flush=True)
    assert BAND[0] < ratio < BAND[1], f"ratio {ratio:.3f}"


# picks of the greatest and the shortfalls

def point(delay, energy):
    return characterize.Point(delay, 1e-11, energy, 0.0, 1e-9, 0)


def one_point_result(values):
    """A CellResult of an inverter whose one arc has a side state per (delay, energy) pair."""
    spec = characterize.CellSpec("case_inv", "!A", "case_kit", ["A"])
    corner = characterize.Corner("tt", "tt", 25.0, 1.8)
    arcs = [characterize.Arc("A", "rise", "fall", "negative_unate", [{} for _ in values])]
    tables = [[[[point(delay, energy)]] for delay, energy in values]]
    leakage = {"0": [-1e-12, 0.0], "1": [-3e-12, -1e-12]}
    return characterize.CellResult(spec, corner, arcs, tables, leakage, [0.1], [0.01], 0.0)


@pytest.mark.parametrize("values", [[(1e-10, 2e-15), (2e-10, 1e-15)], [(2e-10, 1e-15), (1e-10, 2e-15)]])
def test_figures_take_the_slowest_state_and_greatest_energy(values):
    delays, energy, leakage = report.figures_of(one_point_result(values))
    print(f"report: states {values}: delay {delays}, energy {energy}, leakage {leakage}", flush=True)
    assert delays[("A", "fall")] == 2e-10
    assert energy["A"] == 2e-15
    # mean of 1.8 pW (inputs low) and 5.4 + 1.8 pW (A high draws from VPWR and A)
    assert leakage == pytest.approx((1.8e-12 + 7.2e-12) / 2)


def figures(cell, delay, area=3.75, tracks=1):
    return report.Figures(cell, area, 2, {"A": tracks, "Y": 6}, {("A", "rise"): delay, ("A", "fall"): delay / 2},
                          {"A": 1e-15}, 1e-12)


@pytest.mark.parametrize("own, kit, short", [(2e-10, 1e-10, True), (1e-10, 2e-10, False)])
def test_slower_cell_is_listed_short(own, kit, short):
    pair = report.Pair("case_own", "case_kit", {})
    table = {("case_own", "tt"): figures("case_own", own), ("case_kit", "tt"): figures("case_kit", kit)}
    found = report.shortfalls([pair], table, ["tt"])
    print(f"report: own {own}, kit {kit}: {found}", flush=True)
    assert bool(found) == short
    assert all("delay" in item for item in found)


@pytest.mark.parametrize("own_area, own_tracks, expected", [
    (3.75, 1, []),
    (3.7501, 1, ["area"]),
    (3.75, 0, ["tracks"]),
])
def test_larger_or_less_reachable_cell_is_listed_short(own_area, own_tracks, expected):
    pair = report.Pair("case_own", "case_kit", {})
    table = {("case_own", "tt"): figures("case_own", 1e-10, own_area, own_tracks),
             ("case_kit", "tt"): figures("case_kit", 1e-10)}
    found = report.shortfalls([pair], table, ["tt"])
    print(f"report: area {own_area}, tracks {own_tracks}: {found}", flush=True)
    assert len(found) == len(expected) and all(word in item for word, item in zip(expected, found))


def test_b_driven_delay_against_the_liberty_arc(kit, extracted, tmp_path):
    # the driven B edge has its own slew; the B arc of the tt Liberty at that slew is a second simulation
    corners, options, specs, lib, spinit, kit_folder = kit
    corner = corners["tt"]
    header = liberty.read_kit_header(kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib")
    load = report.report_load(ROOT / "lib" / f"ixora__{corner.label}.lib")
    driven = report.b_driven(corner, lib, spinit, extracted / "extracted", load, header, options, tmp_path / "run")

    cell = liberty.read(ROOT / "lib" / f"ixora__{corner.label}.lib").find("cell", "ixora__gdif1_1")[0]
    timing = next(group for group in cell.find("pin", "Y")[0].find("timing") if group.attributes["related_pin"] == "B")
    # the tables are taken with B behind the same inverter, so they agree within the specification's 5 % or 2 ps
    for out_edge, slew in (("fall", driven["b_rise_slew"]), ("rise", driven["b_fall_slew"])):
        table = liberty.table_of(timing.find(f"cell_{out_edge}")[0]).lookup(slew * 1e9, load) * 1e-9
        allowed = max(0.05 * table, 2e-12)
        print(f"report: gdif1 Y {out_edge} with B driven by {INVERTER}: {driven[out_edge] * 1e12:.1f} ps at a B slew "
              f"of {slew * 1e12:.1f} ps; the Liberty arc gives {table * 1e12:.1f} ps, "
              f"allowed {allowed * 1e12:.1f} ps either way", flush=True)
        assert abs(driven[out_edge] - table) <= allowed, f"{driven[out_edge] * 1e12:.1f} ps"


# the slice table

SLICE_LINES = """draw: ixora__inv_1 1.380 x 2.720 um, 2 devices
stage cells: 0.4 s
retarget: ixora_dp10__inv_1 width 1.020 um, compaction bound 0.940 um, 0.05 s
retarget: ixora_dp10__gdif1_1 width 3.060 um, compaction bound 2.735 um, 0.24 s
stage slice: 1.3 s
"""
SLICE_NAMES = ["ixora_dp10__inv_1", "ixora_dp10__gdif1_1"]


def test_retarget_lines_give_width_bound_and_time():
    lines = report.read_retarget_lines(SLICE_LINES, SLICE_NAMES, "case log")
    for line in lines.values():
        print(f"report: {line.cell} width {line.width} um, bound {line.bound} um, {line.seconds} s", flush=True)
    assert list(lines) == SLICE_NAMES
    assert (lines["ixora_dp10__inv_1"].width, lines["ixora_dp10__inv_1"].bound) == (1.02, 0.94)
    assert (lines["ixora_dp10__gdif1_1"].width, lines["ixora_dp10__gdif1_1"].seconds) == (3.06, 0.24)


@pytest.mark.parametrize("change", [
    ("retarget: ixora_dp10__gdif1_1 width 3.060 um, compaction bound 2.735 um, 0.24 s\n", ""),
    ("width 3.060 um", "width 3.06O um"),
    ("0.24 s", "0.24"),
    ("compaction bound 2.735 um", "bound 2.735 um"),
    ("stage slice", "retarget: ixora_dp10__gdif1_1 width 3.060 um, compaction bound 2.735 um, 0.24 s\nstage slice"),
], ids=["missing", "letter in width", "no unit", "words", "twice"])
def test_missing_or_garbled_retarget_line_fails(change):
    text = SLICE_LINES.replace(*change)
    assert text != SLICE_LINES
    with pytest.raises(report.ReportError) as error:
        report.read_retarget_lines(text, SLICE_NAMES, "case log")
    print(f"report: {change[0].strip()!r} as {change[1].strip()!r} is refused: {error.value}", flush=True)


def test_missing_retarget_log_fails(tmp_path):
    with pytest.raises(report.ReportError) as error:
        report.read_retarget_log(tmp_path / "slice.log", SLICE_NAMES)
    print(f"report: a missing log is refused: {error.value}", flush=True)


def slice_cell(name="ixora_dp10__inv_1", width=1.02, goal=4.624):
    line = report.Retargeted(name, width, 0.94, 0.05)
    row = report.row_of(name)
    return report.SliceCell(name, row, width, round(width * 3.40, 6), 1.38, round(1.38 * 2.72, 6), goal, 3.40, line)


def slice_figures(cell, delays, energies):
    """Figures whose two arcs and two pins carry the given delays and energies, in that order."""
    return report.Figures(cell, 0.0, 2, {}, {("A", "rise"): delays[0], ("A", "fall"): delays[1]},
                          {"A": energies[0], "B": energies[1]}, 1e-12)


@pytest.mark.parametrize("own, row, at_tt, at_ss", [
    ((1.5e-10, 0.5e-10), (1e-10, 0.2e-10), "150.0 / 100.0 (1.50)", "300.0 / 200.0 (1.50)"),
    ((0.5e-10, 1.5e-10), (0.2e-10, 1e-10), "150.0 / 100.0 (1.50)", "300.0 / 200.0 (1.50)"),
    ((0.4e-10, 0.8e-10), (1e-10, 0.6e-10), "80.0 / 100.0 (0.80)", "160.0 / 200.0 (0.80)"),
    ((0.8e-10, 0.4e-10), (0.6e-10, 1e-10), "80.0 / 100.0 (0.80)", "160.0 / 200.0 (0.80)"),
], ids=["worse, rise worst", "worse, fall worst", "better, fall worst", "better, rise worst"])
def test_slice_row_from_made_up_figures(own, row, at_tt, at_ss):
    cell = slice_cell()
    table = {}
    for corner, scale in (("tt", 1.0), ("ss", 2.0)):
        table[(cell.cell, corner)] = slice_figures(cell.cell, [d * scale for d in own], (3e-15, 6e-15))
        table[(cell.row, corner)] = slice_figures(cell.row, [d * scale for d in row], (8e-15, 4e-15))
    rows = report.slice_rows([cell], table, ["tt", "ss"])
    for line in rows:
        print(f"report: {line}", flush=True)
    header = [item.strip() for item in rows[0].strip("|").split("|")]
    items = dict(zip(header, (item.strip() for item in rows[2].strip("|").split("|"))))
    assert len(rows) == 3 and len(items) == len(header) == 10
    assert items["Cell"] == "ixora_dp10__inv_1"
    assert items["Width (um)"] == "1.020 / 1.380"
    assert items["Area (um2)"] == "3.468 / 3.754 (0.92)"
    assert items["Goal area (um2)"] == "4.624 (1.36 um wide)"
    assert items["Compaction bound (um)"] == "0.940"
    assert items["Retarget time (s)"] == "0.05"
    assert items["Worst delay at tt (ps)"] == at_tt
    assert items["Worst delay at ss (ps)"] == at_ss
    assert items["Rise + fall energy at tt (fJ)"] == "6.00 / 8.00 (0.75)"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_only_the_slice_cell_over_its_goal_is_listed(order):
    cells = [slice_cell("ixora_dp10__nand2_1", 1.36), slice_cell("ixora_dp10__gdif1_1", 3.06, 9.248)]
    found = report.over_goal([cells[k] for k in order])
    print(f"report: cells in order {order}: {found}", flush=True)
    assert found == ["ixora_dp10__gdif1_1: 10.404 um2 against its goal of 9.248 um2 "
                     "(3.060 um wide against 2.720 um)"]


def lef_case(folder, cell, width, height):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.lef").write_text(f"VERSION 5.8 ;\nMACRO {cell}\n  CLASS BLOCK ;\n  SIZE {width} BY {height} ;\n"
                                        f"END {cell}\nEND LIBRARY\n")


@pytest.mark.parametrize("width, height, refused", [
    ("1.020", "3.400", False),
    ("1.360", "3.400", True),
    ("1.020", "2.720", True),
    ("1.0.2", "3.400", True),
], ids=["as logged", "wider than logged", "not the bit pitch", "garbled"])
def test_slice_lef_must_match_the_logged_width(tmp_path, width, height, refused):
    cell = "ixora_dp10__inv_1"
    lef_case(tmp_path / "slice", cell, width, height)
    lef_case(tmp_path / "row", "ixora__inv_1", "1.380", "2.720")
    lines = report.read_retarget_lines(SLICE_LINES, [cell], "case log")
    goals = {cell: 4.624}
    try:
        cells = report.slice_cells([cell], lines, goals, 3.40, tmp_path / "slice", tmp_path / "row")
    except report.ReportError as error:
        print(f"report: LEF {width} x {height} is refused: {error}", flush=True)
        assert refused
        return
    print(f"report: LEF {width} x {height} gives {cells[0]}", flush=True)
    assert not refused
    assert (cells[0].width, cells[0].area, cells[0].row_area) == (1.02, 3.468, 3.7536)


def test_locked_goals_of_the_slice_cells():
    with contextlib.chdir(ROOT):
        goals = report.read_goals("signoff/ixora_dp10.toml")
        names, _, _ = characterize.read_library("signoff/ixora_dp10.toml")
    print(f"report: goals {goals}", flush=True)
    assert set(names) <= set(goals)

    # a goal locked before its cell is drawn stands in signoff/pending as a plan row
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    for cell in sorted(set(goals) - set(names)):
        rows = [line for line in pending if line.startswith(f"ixora_dp10:goals:{cell}.area_um2 ")]
        print(f"report: goal of {cell} without a cell, pending {rows}", flush=True)
        assert len(rows) == 1 and rows[0].split(None, 1)[1].startswith("plan:")
    assert goals["ixora_dp10__inv_1"] == 4.624 and goals["ixora_dp10__gdif1_1"] == 9.248


def test_slice_inverter_delay_against_its_liberty(tmp_path):
    # the Liberty's table, interpolated at the report point, is a second simulation over a grid
    cell = "ixora_dp10__inv_1"
    with contextlib.chdir(ROOT):
        corners = characterize.read_corners("signoff/ixora_dp10.toml")
        figures, loads = report.measure_slice([cell], corners, tmp_path, 2, "signoff/ixora_dp10.toml", ROOT / "lib",
                                              ROOT / "lef")
    for corner in corners:
        timing = liberty.read(ROOT / "lib" / f"ixora_dp10__{corner.label}.lib").find("cell", cell)[0] \
            .find("pin", "Y")[0].find("timing")[0]
        for edge in ("rise", "fall"):
            table = liberty.table_of(timing.find(f"cell_{edge}")[0]).lookup(report.SLEW_NS, loads[corner.name]) * 1e-9
            mine = figures[(cell, corner.name)].delays[("A", edge)]
            ratio = mine / table
            print(f"report: {cell} Y {edge} at {corner.name}, {report.SLEW_NS} ns into {loads[corner.name] * 1e3:.2f} fF: "
                  f"{mine * 1e12:.1f} ps here, {table * 1e12:.1f} ps in the Liberty, ratio {ratio:.3f}", flush=True)
            assert abs(ratio - 1) < 0.05, f"ratio {ratio:.3f}"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_slice_section_names_its_run_and_the_cell_over_its_goal(order):
    cells = [slice_cell("ixora_dp10__inv_1", 1.02), slice_cell("ixora_dp10__gdif1_1", 3.06, 9.248)]
    cells = [cells[k] for k in order]
    corners = [characterize.Corner("tt", "tt", 25.0, 1.8), characterize.Corner("ss", "ss", -40.0, 1.6)]
    table = {}
    for cell in cells:
        for corner in corners:
            table[(cell.cell, corner.name)] = slice_figures(cell.cell, (1e-10, 2e-10), (3e-15, 6e-15))
            table[(cell.row, corner.name)] = slice_figures(cell.row, (1e-10, 2e-10), (3e-15, 6e-15))
    lines = report.slice_section(cells, table, {"tt": 0.00987, "ss": 0.00915}, "build/report/slice.log", corners)
    text = "\n".join(lines)
    print(f"report: cells in order {order}:\n{text}", flush=True)
    assert sum(line.startswith("| ixora_dp10__") for line in lines) == 2
    assert "`make slice` run within this `make report` (kept in build/report/slice.log)" in text
    assert "layout's bounding box" in text and "9.87 fF at tt, 9.15 fF at ss" in text
    assert [line for line in lines if line.startswith("- ")] == [
        "- ixora_dp10__gdif1_1: 10.404 um2 against its goal of 9.248 um2 (3.060 um wide against 2.720 um)"]


# the flip-flop beside the kit's

@pytest.mark.parametrize("model, expected", [(report.SPECIAL_MODEL, 1), ("sky130_fd_pr__nfet_01v8", 3)])
def test_devices_are_counted_by_model(model, expected):
    count = report.model_count(CASES / "models.spice", "case_models", model)
    print(f"report: case_models counts {count} of {model}", flush=True)
    assert count == expected


@pytest.mark.parametrize("name", ["absent.spice", "models.spice"])
def test_model_count_of_a_missing_netlist_or_cell_fails(name):
    with pytest.raises(report.ReportError) as error:
        report.model_count(CASES / name, "case_nothing", report.SPECIAL_MODEL)
    print(f"report: {name} is refused: {error.value}", flush=True)


def test_kit_flip_flop_counts():
    spice = report.kit_root() / "spice" / "sky130_fd_sc_hd.spice"
    count = report.transistor_count(spice, KIT_FLIP_FLOP)
    special = report.model_count(spice, KIT_FLIP_FLOP, report.SPECIAL_MODEL)
    print(f"report: {KIT_FLIP_FLOP} counts {count} transistors, {special} of {report.SPECIAL_MODEL}", flush=True)
    assert (count, special) == (24, 4)


def flip_flop_paths():
    """Own LEF, GDS and schematic of the flip-flop and the kit's LEF and netlist, each checked to exist."""
    kit = report.kit_root()
    paths = {"own_lef": ROOT / "build" / "hd" / "lef" / f"{FLIP_FLOP}.lef",
             "own_gds": ROOT / "build" / "hd" / "gds" / f"{FLIP_FLOP}.gds",
             "own_spice": ROOT / "cells" / f"{FLIP_FLOP}.spice",
             "kit_lef": kit / "lef" / "sky130_fd_sc_hd.lef",
             "kit_spice": kit / "spice" / "sky130_fd_sc_hd.spice"}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    assert not missing, f"missing {', '.join(missing)}: run make cells first"
    return paths


def flip_flop_figures(**paths):
    return report.sequential_figures(FLIP_FLOP, KIT_FLIP_FLOP, ("CLK", "D"), **paths)


def test_flip_flop_area_against_width_by_hand():
    # a second LEF reader gives the width, and the area is that width times the row height
    paths = flip_flop_paths()
    cell = flip_flop_figures(**paths)
    for side, path, name, area in (("own", paths["own_lef"], FLIP_FLOP, cell.areas[0]),
                                   ("kit", paths["kit_lef"], KIT_FLIP_FLOP, cell.areas[1])):
        macro = next(macro for macro in pin_access.lef_macros(path) if macro.cell == name)
        width = macro.size[0]
        print(f"report: {name} {width:.3f} um x {ROW_HEIGHT} um = {width * ROW_HEIGHT:.4f} um2 by hand, "
              f"{area:.4f} um2 in the report", flush=True)
        assert area == pytest.approx(width * ROW_HEIGHT, abs=1e-6), side


@pytest.mark.parametrize("which, replacement", [
    ("kit_lef", "absent.lef"),
    ("kit_spice", "absent.spice"),
    ("kit_lef", "own_lef"),
    ("kit_spice", "own_spice"),
], ids=["no kit LEF", "no kit netlist", "kit LEF without the cell", "kit netlist without the cell"])
def test_missing_kit_netlist_or_lef_fails(tmp_path, which, replacement):
    paths = flip_flop_paths()
    paths[which] = paths[replacement] if replacement in paths else tmp_path / replacement
    with pytest.raises(report.ReportError) as error:
        flip_flop_figures(**paths)
    print(f"report: {which} as {paths[which]} is refused: {error.value}", flush=True)
    assert str(paths[which]) in str(error.value)


def test_lef_pins_that_differ_from_the_gds_fail(tmp_path):
    paths = flip_flop_paths()
    text = paths["own_lef"].read_text()

    # keep only the CLK rectangle that crosses the pad track
    lines = text.splitlines(keepends=True)
    start = lines.index("  PIN CLK\n")
    rects = [k for k in range(start, lines.index("  END CLK\n", start)) if lines[k].strip().startswith("RECT")]
    assert len(rects) > 1, "CLK has one rectangle only"
    changed = "".join(line for k, line in enumerate(lines) if k not in rects[1:])
    paths["own_lef"] = tmp_path / f"{FLIP_FLOP}.lef"
    paths["own_lef"].write_text(changed)
    with pytest.raises(report.ReportError) as error:
        flip_flop_figures(**paths)
    print(f"report: a LEF with one CLK rectangle of {len(rects)} is refused: {error.value}", flush=True)
    assert "CLK" in str(error.value)


def sequential_case(own_area=31.28, own_tracks=(3, 3)):
    return report.Sequential(FLIP_FLOP, KIT_FLIP_FLOP, (own_area / ROW_HEIGHT, 7.36), (own_area, 20.0192), (24, 24),
                             (0, 4), {"CLK": (own_tracks[0], 2), "D": (own_tracks[1], 3)})


def test_flip_flop_row_from_made_up_figures():
    rows = report.sequential_rows([sequential_case()])
    for line in rows:
        print(f"report: {line}", flush=True)
    header = [item.strip() for item in rows[0].strip("|").split("|")]
    items = dict(zip(header, (item.strip() for item in rows[2].strip("|").split("|"))))
    assert len(rows) == 3 and len(items) == len(header) == 7
    assert items["Cell"] == FLIP_FLOP and items["Kit cell"] == KIT_FLIP_FLOP
    assert items["Width (um)"] == "11.500 / 7.360"
    assert items["Area (um2)"] == "31.28 / 20.02 (1.56)"
    assert items["Transistors"] == "24 / 24"
    assert items["special_nfet_01v8 devices"] == "0 / 4"
    assert items["Input pin access (tracks)"] == "CLK 3 / 2, D 3 / 3"


@pytest.mark.parametrize("own_area, own_tracks, expected", [
    (31.28, (3, 3), ["area"]),
    (20.0192, (3, 3), []),
    (20.0, (3, 3), []),
    (20.0192, (1, 3), ["pin CLK"]),
    (20.0192, (3, 2), ["pin D"]),
    (20.0193, (2, 4), ["area"]),
])
def test_larger_or_less_reachable_flip_flop_is_listed_short(own_area, own_tracks, expected):
    found = report.sequential_shortfalls([sequential_case(own_area, own_tracks)])
    print(f"report: area {own_area}, tracks {own_tracks}: {found}", flush=True)
    assert len(found) == len(expected) and all(word in item for word, item in zip(expected, found))


def timing_case(delays=(310e-12, 300e-12), setup=(70e-12, 110e-12), hold=(-30e-12, -35e-12)):
    """Made-up timing of one cell: CLK to Q by Q's edge, setup and hold by D's edge, in s."""
    return {("delay", "rise"): delays[0], ("delay", "fall"): delays[1], ("setup", "rise"): setup[0],
            ("setup", "fall"): setup[1], ("hold", "rise"): hold[0], ("hold", "fall"): hold[1]}


def timing_table():
    return {(FLIP_FLOP, "tt"): timing_case(),
            (KIT_FLIP_FLOP, "tt"): timing_case((290e-12, 320e-12), (50e-12, 103e-12), (-28e-12, -47e-12)),
            (FLIP_FLOP, "ss"): timing_case((620e-12, 580e-12), (150e-12, 210e-12), (-60e-12, -70e-12)),
            (KIT_FLIP_FLOP, "ss"): timing_case((600e-12, 600e-12), (150e-12, 200e-12), (-50e-12, -80e-12))}


def test_flip_flop_timing_rows_from_made_up_figures():
    rows = report.timing_rows([sequential_case()], timing_table(), ["tt", "ss"])
    for line in rows:
        print(f"report: {line}", flush=True)
    header = [item.strip() for item in rows[0].strip("|").split("|")]
    tt, ss = ({name: item.strip() for name, item in zip(header, row.strip("|").split("|"))} for row in rows[2:])
    assert len(rows) == 4 and len(header) == 9
    assert (tt["Cell"], tt["Kit cell"], tt["Corner"], ss["Corner"]) == (FLIP_FLOP, KIT_FLIP_FLOP, "tt", "ss")
    assert tt["CLK to Q, Q rise (ps)"] == "310.0 / 290.0 (1.07)"
    assert tt["CLK to Q, Q fall (ps)"] == "300.0 / 320.0 (0.94)"
    assert tt["Setup, D rise (ps)"] == "70.0 / 50.0"
    assert tt["Setup, D fall (ps)"] == "110.0 / 103.0"
    assert tt["Hold, D rise (ps)"] == "-30.0 / -28.0"
    assert tt["Hold, D fall (ps)"] == "-35.0 / -47.0"
    assert ss["CLK to Q, Q fall (ps)"] == "580.0 / 600.0 (0.97)"
    assert ss["Hold, D fall (ps)"] == "-70.0 / -80.0"


@pytest.mark.parametrize("figure", report.TIMING_FIGURES, ids=lambda figure: " ".join(figure))
@pytest.mark.parametrize("step, listed", [(1e-15, True), (0.0, False), (-1e-15, False)],
                         ids=["own just slower", "equal", "kit just slower"])
def test_flip_flop_timing_just_past_the_kit_is_listed_short(figure, step, listed):
    # every figure equal but one, which stands a step from the kit's at ss
    kit = timing_case((600e-12, 580e-12), (150e-12, 200e-12), (-50e-12, -80e-12))
    own = dict(kit)
    own[figure] = kit[figure] + step
    table = {(FLIP_FLOP, "tt"): timing_case(), (KIT_FLIP_FLOP, "tt"): timing_case(),
             (FLIP_FLOP, "ss"): own, (KIT_FLIP_FLOP, "ss"): kit}
    found = report.timing_shortfalls([sequential_case()], table, ["tt", "ss"])
    print(f"report: {figure} own {own[figure]!r} against kit {kit[figure]!r}: {found}", flush=True)
    expected = [f"{FLIP_FLOP}: {report.figure_text(*figure)}, {kit[figure] * 1e12:.1f} ps against "
                f"{kit[figure] * 1e12:.1f} ps of {KIT_FLIP_FLOP} at ss"] if listed else []
    assert found == expected


@pytest.mark.parametrize("own_first", [True, False], ids=["own slower", "kit slower"])
def test_flip_flop_timing_shortfall_in_both_orders(own_first):
    slow, fast = timing_case((320e-12, 330e-12), (90e-12, 130e-12), (-10e-12, -20e-12)), timing_case()
    own, kit = (slow, fast) if own_first else (fast, slow)
    table = {(FLIP_FLOP, "tt"): own, (KIT_FLIP_FLOP, "tt"): kit}
    found = report.timing_shortfalls([sequential_case()], table, ["tt"])
    print(f"report: own slower {own_first}: {found}", flush=True)
    assert len(found) == (6 if own_first else 0)
    assert all(item.endswith(f"of {KIT_FLIP_FLOP} at tt") for item in found)


def reference_point(difference_ps, kit_ps=50.0, kind="setup", edge="rise", clock=0.01, data=0.01):
    return report.ReferencePoint(kind, edge, clock, data, (kit_ps + difference_ps) * 1e-12, kit_ps * 1e-12)


@pytest.mark.parametrize("differences, within", [
    ([20.0, -20.0, 19.9, 0.0], 4),
    ([20.1, -20.1, 20.05, 5.0], 1),
    ([20.0, 20.1], 1),
    ([20.1, 20.0], 1),
], ids=["at the bound", "just past", "in order", "reversed"])
def test_reference_count_within_20_ps(differences, within):
    # each figure on a kit value that makes the difference inexact in binary
    points = [reference_point(difference, kit) for difference, kit in zip(differences, [50.8, 103.3, -46.8, 141.0])]
    count, _ = report.agreement(points)
    print(f"report: differences {[f'{point.difference * 1e12:.4f}' for point in points]} ps: {count} within "
          f"{report.REFERENCE_WITHIN_PS:g} ps", flush=True)
    assert count == within


@pytest.mark.parametrize("differences, largest", [
    ([30.0, -50.0], -50.0),
    ([-50.0, 30.0], -50.0),
    ([50.0, -30.0], 50.0),
    ([-30.0, 50.0], 50.0),
    ([-12.0, -71.0, 3.0], -71.0),
], ids=["negative last", "negative first", "positive first", "positive last", "all negative"])
def test_reference_largest_difference_in_both_orders(differences, largest):
    points = [reference_point(difference, clock=0.01 * (k + 1)) for k, difference in enumerate(differences)]
    _, point = report.agreement(points)
    print(f"report: differences {differences} ps: largest {point.difference * 1e12:+.1f} ps at clock slew "
          f"{point.clock_slew:g} ns", flush=True)
    assert point.difference * 1e12 == pytest.approx(largest)
    assert point.clock_slew == pytest.approx(0.01 * (differences.index(largest) + 1))


def test_no_reference_point_fails():
    with pytest.raises(report.ReportError) as error:
        report.agreement([])
    print(f"report: no point is refused: {error.value}", flush=True)


CONSTRAINT_CASES = CASES / "constraints.lib"


def case_measured(tables, shift=1e-12):
    """A measured value shift away from each point of the tables, keyed as the report keys them."""
    return {(kind, edge, clock, data): table.values[i][j] * 1e-9 + shift
            for (kind, edge), table in tables.items()
            for i, clock in enumerate(table.index_1) for j, data in enumerate(table.index_2)}


def test_reference_points_from_a_case_table():
    tables = report.kit_constraint_tables(CONSTRAINT_CASES, "case_dff")
    points = report.reference_points(case_measured(tables), tables)
    for point in points:
        print(f"report: {point}", flush=True)
    assert len(points) == 16
    assert [(point.kind, point.edge) for point in points[::4]] == [("setup", "rise"), ("setup", "fall"),
                                                                   ("hold", "rise"), ("hold", "fall")]
    hold = next(point for point in points if (point.kind, point.edge, point.clock_slew, point.data_slew)
                == ("hold", "fall", 0.5, 1.5))
    assert hold.kit == pytest.approx(-0.14e-9) and hold.difference == pytest.approx(1e-12)


@pytest.mark.parametrize("cell", ["case_no_hold", "case_no_fall", "case_short_row", "case_absent"])
def test_missing_or_garbled_kit_table_fails(cell):
    with pytest.raises(report.ReportError) as error:
        report.kit_constraint_tables(CONSTRAINT_CASES, cell)
    print(f"report: {cell} is refused: {error.value}", flush=True)


@pytest.mark.parametrize("key", [("setup", "rise", 0.01, 0.01), ("hold", "fall", 0.5, 1.5)])
def test_missing_reference_point_fails(key):
    tables = report.kit_constraint_tables(CONSTRAINT_CASES, "case_dff")
    measured = case_measured(tables)
    del measured[key]
    with pytest.raises(report.ReportError) as error:
        report.reference_points(measured, tables)
    print(f"report: without {key} the reference is refused: {error.value}", flush=True)


def test_reference_selections_share_every_point_once():
    indices = sequential.Indices([0.1], [0.0005], [0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    selections = report.reference_selections(indices)
    parts = [selection.constraints for selection in selections]
    for part in parts:
        print(f"report: part of {len(part)} points: {sorted(part)}", flush=True)
    everything = set(itertools.product(sequential.KINDS, sequential.EDGES, range(3), range(3)))
    assert len(parts) == report.REFERENCE_PROCESSES and sum(len(part) for part in parts) == 36
    assert set().union(*parts) == everything
    assert all({i for _, _, i, _ in part} == {j for _, _, _, j in part} == {0, 1, 2} for part in parts)
    assert all(not selection.delays and not selection.leakage and not selection.pulses for selection in selections)


def reference_case(differences):
    points = [reference_point(difference, kind=kind, edge=edge)
              for difference, (kind, edge) in zip(differences, itertools.cycle(itertools.product(
                  sequential.KINDS, sequential.EDGES)))]
    return report.Reference(KIT_FLIP_FLOP, "tt", 0.0005, points, 3, 21.4)


def test_reference_section_counts_and_names_its_run():
    lines = report.reference_section(reference_case([12.0, -71.0, 25.0, 3.5]), "make report", "2026-12-21",
                                     "abc1234")
    text = "\n".join(lines)
    print(f"report:\n{text}", flush=True)
    assert lines[0] == "## Setup and hold of the kit's dfxtp_1 by this method"
    assert sum(line.startswith("| setup |") or line.startswith("| hold |") for line in lines) == 4
    assert "| setup | fall | 0.01 | 0.01 | -21.0 | 50.0 | -71.0 |" in lines
    assert "2 of 4 points lie within 20 ps of the kit's table, and the largest difference is -71.0 ps" in text
    assert "3 ngspice processes" in text and "took 21 s of wall time" in text
    assert "by `make report` on 2026-12-21 at commit abc1234" in text
    assert "does not fail on its size" in text


def point_case(values, constraints):
    delays = {(edge, 0, report.DELAY_LOAD): (value, 3e-11, 1e-15) for edge, value in values.items()}
    return sequential.Result(delays, {}, {}, {}, {}, constraints, {}, 0)


@pytest.mark.parametrize("drop", [("delay", "fall"), ("hold", "rise")], ids=lambda figure: " ".join(figure))
def test_report_point_without_a_figure_fails(drop):
    values = {"rise": 3.1e-10, "fall": 3.0e-10}
    constraints = {(kind, edge, 0, 0): 5e-11 for kind in sequential.KINDS for edge in sequential.EDGES}
    assert report.point_timing(point_case(values, constraints), "case")[("delay", "fall")] == 3.0e-10
    if drop[0] == "delay":
        del values[drop[1]]
    else:
        del constraints[(*drop, 0, 0)]
    with pytest.raises(report.ReportError) as error:
        report.point_timing(point_case(values, constraints), "case")
    print(f"report: without {drop} the point is refused: {error.value}", flush=True)


def test_flip_flop_section_gives_timing_and_names_its_run():
    loads = {"tt": (0.0005, 0.0101), "ss": (0.0005, 0.00938)}
    lines = report.sequential_section([sequential_case()], "build/hd/lef", "build/hd/gds", timing_table(), loads,
                                      "make report", "2026-12-21", "abc1234")
    text = "\n".join(lines)
    print(f"report:\n{text}", flush=True)
    assert sum(line.startswith(f"| {FLIP_FLOP} ") for line in lines) == 3
    assert "10.10 fF at tt, 9.38 fF at ss" in text and "0.50 fF at tt, 0.50 fF at ss" in text
    assert "a_466_413, a_634_159, a_891_413, a_1059_315" in text
    assert "no Liberty" not in text
    assert "made by `make report` on 2026-12-21 at commit abc1234" in text


def test_pairs_leave_out_the_flip_flop():
    pairs = report.read_pairs(ROOT / "cells" / "library.toml")
    print(f"report: pairs {[pair.own for pair in pairs]}", flush=True)
    assert FLIP_FLOP not in [pair.own for pair in pairs] and len(pairs) == 6


# the flip-flops simulated

@pytest.fixture(scope="module")
def flip_flops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dff")
    with contextlib.chdir(ROOT):
        netlists = characterize.extract("signoff/ixora.toml", [FLIP_FLOP, KIT_FLIP_FLOP], folder)
    return netlists


def test_kit_storage_nodes_are_its_latch_inverters(flip_flops):
    # each named pair is an inverter in the extracted netlist, and the last node drives Q's inverter
    devices = report.devices_of(flip_flops / f"{KIT_FLIP_FLOP}.spice", KIT_FLIP_FLOP)
    nodes = report.KIT_STORAGE[KIT_FLIP_FLOP]

    def inverter(gate, out):
        found = {model.split("__")[1][:4] for model, device_gate, _, ends, _ in devices
                 if device_gate == gate and out in ends and ({"VPWR", "VGND"} & set(ends))}
        return found == {"nfet", "pfet"}

    pairs = [(nodes[0], nodes[1]), (nodes[2], nodes[3]), (nodes[3], "Q")]
    for gate, out in pairs:
        print(f"report: {KIT_FLIP_FLOP} {gate} drives {out} through an inverter: {inverter(gate, out)}", flush=True)
    assert all(inverter(gate, out) for gate, out in pairs)


def test_kit_flip_flop_ports_must_be_the_kits(flip_flops, tmp_path):
    kit_spice = report.kit_root() / "spice" / f"{report.KIT}.spice"
    netlist = flip_flops / f"{KIT_FLIP_FLOP}.spice"
    ports = report.kit_flip_flop_ports(netlist, KIT_FLIP_FLOP, kit_spice)
    print(f"report: {KIT_FLIP_FLOP} extracted with ports {ports}", flush=True)
    assert ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(netlist.read_text().replace(" CLK D VGND", " D CLK VGND", 1))
    with pytest.raises(report.ReportError) as error:
        report.kit_flip_flop_ports(swapped, KIT_FLIP_FLOP, kit_spice)
    print(f"report: swapped CLK and D are refused: {error.value}", flush=True)


def test_flip_flop_delay_against_its_liberty(kit, flip_flops, tmp_path):
    # the committed Liberty's CLK to Q table, interpolated at the report point, is a second simulation over a grid
    corners, options, specs, lib, spinit, kit_folder = kit
    corner = corners["tt"]
    liberty_path = ROOT / "lib" / f"ixora__{corner.label}.lib"
    load = report.report_load(liberty_path)
    headers = report.kit_headers([corner], kit_folder)
    netlist = flip_flops / f"{FLIP_FLOP}.spice"
    ports = characterize.check_netlist(netlist, FLIP_FLOP, characterize.subckt_ports(specs[FLIP_FLOP].schematic,
                                                                                     FLIP_FLOP))
    result = report.flip_flop_point(specs[FLIP_FLOP], corner, netlist, ports, load, headers, lib, spinit, options,
                                    tmp_path / "run", constraints=False)
    assert result.indices.loads[report.DELAY_LOAD] == load
    timing = next(group for group in liberty.read(liberty_path).find("cell", FLIP_FLOP)[0].find("pin", "Q")[0]
                  .find("timing") if group.attributes.get("related_pin") == "CLK")
    for edge in ("rise", "fall"):
        table = liberty.table_of(timing.find(f"cell_{edge}")[0]).lookup(report.SLEW_NS, load) * 1e-9
        mine = result.figures.delays[(edge, 0, report.DELAY_LOAD)][0]
        ratio = mine / table
        print(f"report: {FLIP_FLOP} CLK to Q {edge} at tt, {report.SLEW_NS} ns into {load * 1e3:.2f} fF: "
              f"{mine * 1e12:.1f} ps here, {table * 1e12:.1f} ps in the Liberty, ratio {ratio:.3f}", flush=True)
        assert abs(ratio - 1) < 0.05, f"ratio {ratio:.3f}"


def test_report_point_indices(kit):
    corners, options, specs, lib, spinit, kit_folder = kit
    kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corners['tt'].label}.lib"
    _, loads = liberty.read_kit_indices(kit_liberty, KIT_FLIP_FLOP)
    indices = report.point_indices(kit_liberty, KIT_FLIP_FLOP, 0.0101)
    print(f"report: report point indices {indices}", flush=True)
    assert indices.loads[report.CONSTRAINT_LOAD] == loads[0] and indices.loads[report.DELAY_LOAD] == 0.0101
    assert indices.delay_slews == indices.clock_slews == indices.data_slews == [report.SLEW_NS]
    selection = report.point_selection()
    assert selection.delays == {("rise", 0, report.DELAY_LOAD), ("fall", 0, report.DELAY_LOAD)}
    assert selection.constraints == {(kind, edge, 0, 0) for kind in sequential.KINDS for edge in sequential.EDGES}
    assert selection.leakage is None and not selection.pulses


def test_pending_rows_by_key_and_a_missing_list(tmp_path):
    rows = report.pending_rows(ROOT / "tests" / "cases" / "report" / "pending", "goal:report:ixora__gdif1_1/")
    print(f"report: {len(rows)} goal:report rows of ixora__gdif1_1 in the case list: {rows}", flush=True)
    assert [row.split()[0] for row in rows] == ["goal:report:ixora__gdif1_1/B-Y/fall",
                                                "goal:report:ixora__gdif1_1/B-Y/rise"]
    with pytest.raises(report.ReportError) as error:
        report.pending_rows(tmp_path / "pending", "goal:report:")
    print(f"report: a missing pending list is refused: {error.value}", flush=True)
