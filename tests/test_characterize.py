# Characteriser tests

import contextlib
import dataclasses
import re
import time
import tomllib
from pathlib import Path

import pytest

from ixora.layout import retarget
from ixora.models import characterize, liberty, liberty_writer, verilog
from spice_cases import kit_paths

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterize"
CONFIG = ROOT / "signoff" / "ixora.toml"
INVERTER = "ixora__inv_1"
SLICE_CONFIG = ROOT / "signoff" / "ixora_dp10.toml"
SLICE_PREFIX = "ixora_dp10__"
SLICE_INVERTER = "ixora_dp10__inv_1"


def cell_specs():
    specs = characterize.read_cells(ROOT / "cells" / "library.toml", str(ROOT / "cells" / "{cell}.spice"))
    return {spec.name: spec for spec in specs}


def write_slice_schematics(folder):
    """Schematics of the slice cells, as the retargeter writes them from the row cells'."""
    names, _, _ = characterize.read_library(SLICE_CONFIG)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        row = characterize.ROW_PREFIX + name[len(SLICE_PREFIX):]
        text = (ROOT / "cells" / f"{row}.spice").read_text()
        (folder / f"{name}.spice").write_text(retarget.slice_schematic(text, row, name))
    return names


def slice_specs(folder):
    names = write_slice_schematics(folder)
    specs = characterize.read_cells(ROOT / "cells" / "library.toml", str(folder / "{cell}.spice"), names,
                                    SLICE_PREFIX)
    return {spec.name: spec for spec in specs}


def corners():
    # read from the work tree, which the configuration's include is relative to
    with contextlib.chdir(ROOT):
        return {corner.name: corner for corner in characterize.read_corners(CONFIG)}


def schematic_ports(cell):
    return characterize.subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)


def kit_liberty(corner):
    return characterize.kit_paths()[2] / f"sky130_fd_sc_hd__{corner.label}.lib"


def plant_stale_liberty(out):
    """Liberty files left by an earlier run, which a failed run must not keep."""
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners().values():
        (out / f"{characterize.library_name(corner)}.lib").write_text("/* stale */\n")


def leftover_liberty(out):
    return sorted(path.name for path in [*out.glob("*.lib"), *out.glob("*.partial")])


def run_main(arguments, monkeypatch, capsys):
    """Exit code and standard error of the characteriser's command line, run from the work tree."""
    monkeypatch.chdir(ROOT)
    code = characterize.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.err


# extracted netlist checks
NETLIST_CASES = [
    ("no_file", "not found"),
    ("missing_port", "lacks port Y"),
    ("unknown_device", "unknown device sky130_fd_pr__nfet_nokit"),
    ("garbled_line", "garbled line 'Cw5 VGND VNB'"),
]


def case_folder(case, tmp_path):
    # give the missing-file case an empty folder of its own
    if case == "no_file":
        folder = tmp_path / "netlists"
        folder.mkdir()
        return folder
    return CASES / case


def test_complete_netlist_passes_the_check():
    ports = characterize.check_netlist(CASES / "complete" / f"{INVERTER}.spice", INVERTER, schematic_ports(INVERTER))
    print(f"characterize: complete case netlist gives ports {ports}", flush=True)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ports


@pytest.mark.parametrize("case, message", NETLIST_CASES)
def test_broken_netlist_is_refused_by_the_check(case, message, tmp_path):
    netlist = case_folder(case, tmp_path) / f"{INVERTER}.spice"
    with pytest.raises(characterize.CharacterizeError) as caught:
        characterize.check_netlist(netlist, INVERTER, schematic_ports(INVERTER))
    text = str(caught.value)
    print(f"characterize: {case}: {text}", flush=True)
    assert text.startswith(f"{INVERTER}:"), text
    assert message in text, text


@pytest.mark.parametrize("case, message", NETLIST_CASES)
def test_broken_netlist_fails_the_run(case, message, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    plant_stale_liberty(out)
    code, error = run_main(["--netlists", case_folder(case, tmp_path), "--out", out, "--only", INVERTER],
                           monkeypatch, capsys)
    left = leftover_liberty(out)
    print(f"characterize: {case}: exit {code}, left {left}, stderr {error.strip()!r}", flush=True)
    assert code == 1, f"exit {code}: {error}"
    assert f"characterize: {INVERTER}:" in error and message in error, error
    assert left == [], f"Liberty left in the out folder: {left}"

    # the netlists are checked before any ngspice run
    assert not (out / "work").exists(), "an ngspice run started before the netlist check"


def test_only_naming_no_library_cell_fails(tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    out.mkdir()
    code, error = run_main(["--netlists", CASES / "complete", "--out", out, "--only", "ixora__nokit_1"],
                           monkeypatch, capsys)
    left = leftover_liberty(out)
    print(f"characterize: --only ixora__nokit_1: exit {code}, left {left}", flush=True)
    assert code == 1, f"exit {code}, wrote {left}"
    assert "ixora__nokit_1" in error, error
    assert left == [], left


# a measure that never crosses
@pytest.fixture(scope="module")
def never_crossing(tmp_path_factory):
    """The rising-output arc of the inverter without its pMOS, at one table point at tt."""
    lib, spinit = kit_paths()
    corner = corners()["tt"]
    liberty_path = kit_liberty(corner)
    header = liberty.read_kit_header(liberty_path)
    spec = cell_specs()[INVERTER]
    netlist = CASES / "no_pmos" / f"{INVERTER}.spice"
    ports = characterize.check_netlist(netlist, INVERTER, schematic_ports(INVERTER))
    index_1, index_2 = liberty.read_kit_indices(liberty_path, spec.kit)
    folder = tmp_path_factory.mktemp("never_crosses")
    print(f"characterize: running {INVERTER} without pMOS at tt, point (0, 0) of the Y rise arc", flush=True)

    started = time.monotonic()
    error = None
    try:
        characterize.characterize_cell(spec, corner, netlist, ports, lib, spinit, liberty_path, header, folder,
                                       points={(0, 0)}, arc_filter=lambda arc: arc.out_edge == "rise",
                                       options=characterize.read_spice_options(CONFIG))
    except characterize.CharacterizeError as caught:
        error = caught
    print(f"characterize: run took {time.monotonic() - started:.1f} s and raised {error}", flush=True)
    return error, folder, header, index_1, index_2


def test_never_crossing_point_is_refused(never_crossing):
    error = never_crossing[0]
    assert error is not None, "a point whose output never rises gave a result"
    assert str(error).startswith(f"{INVERTER} at tt"), str(error)


def test_never_crossing_error_names_the_arc_and_point(never_crossing):
    error, _, _, index_1, index_2 = never_crossing
    text = str(error)
    print(f"characterize: error text {text!r}", flush=True)
    for part in ("arc A fall", f"slew {index_1[0]:g} ns", f"load {index_2[0]:g} pF", "never crossed"):
        assert part in text, f"'{part}' missing from: {text}"


def result_line(folder):
    """Words of the point's result line and the stop times of its transient runs."""
    text = (folder / "run.out").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("R 0 0 0 0 ")]
    stops = [float(value) for value in re.findall(r"^qsupply\s*=.*\bto=\s*(\S+)", text, re.MULTILINE)]
    assert len(lines) == 1 and stops, f"no result line or transient run in {folder / 'run.out'}"
    return lines[0], stops


def first_window(header, slew):
    ramp = characterize.full_ramp(slew, header, "fall")
    return (characterize.START_DELAY + ramp + characterize.WINDOW_MARGIN
            + characterize.WINDOW_FACTOR * characterize.FIRST_GUESS)


def test_never_crossing_point_grows_its_window_by_count(never_crossing):
    _, folder, header, index_1, _ = never_crossing
    words, stops = result_line(folder)

    # compare the windows with the first guess grown by the retry factor
    expected = [first_window(header, index_1[0]) * characterize.RETRY_GROWTH ** k for k in range(characterize.TRIES)]
    print(f"characterize: windows {stops}, planned {expected}, tries {words[15]}", flush=True)
    assert words[5] == "0", f"point reported ok: {words}"
    assert len(stops) == characterize.TRIES, f"{len(stops)} windows run, {characterize.TRIES} planned"
    for run, plan in zip(stops, expected):
        assert run == pytest.approx(plan, rel=1e-3), f"window {run} s, planned {plan} s"
    assert float(words[15]) == characterize.TRIES, words


def test_never_crossing_point_reports_its_last_window(never_crossing):
    words, stops = result_line(never_crossing[1])
    reported = float(words[14])
    print(f"characterize: reported window {reported} s, last simulated {stops[-1]} s", flush=True)
    assert reported == pytest.approx(stops[-1], rel=1e-3), f"reported {reported} s, simulated {stops[-1]} s"


def test_never_crossing_fails_the_run(tmp_path, monkeypatch, capsys):
    # fail here, not inside the run, without the kit or ngspice
    kit_paths()
    out = tmp_path / "out"
    plant_stale_liberty(out)
    started = time.monotonic()
    code, error = run_main(["--netlists", CASES / "no_pmos", "--out", out, "--only", INVERTER, "--jobs", 2],
                           monkeypatch, capsys)
    left = leftover_liberty(out)
    print(f"characterize: no_pmos run: exit {code} after {time.monotonic() - started:.1f} s, left {left}, "
          f"stderr {error.strip()!r}", flush=True)
    assert code == 1, f"exit {code}: {error}"
    assert f"{INVERTER} at tt" in error and f"{INVERTER} at ss" in error, error
    assert left == [], f"Liberty left in the out folder: {left}"


# side-state picker
FIRST = [[1.0, 5.0], [3.0, 2.0]]
SECOND = [[2.0, 4.0], [3.5, 1.0]]


@pytest.mark.parametrize("tables, winners", [
    ([FIRST, SECOND], [[1, 0], [1, 0]]),
    ([SECOND, FIRST], [[0, 1], [0, 1]]),
], ids=["first_second", "second_first"])
def test_slowest_picks_the_greatest_value_and_its_state(tables, winners):
    picked, which = liberty_writer.slowest(tables)
    print(f"characterize: slowest gives {picked}, states {which}", flush=True)
    assert picked == [[2.0, 5.0], [3.5, 2.0]], picked
    assert which == winners, which


def test_slowest_of_no_state_fails():
    with pytest.raises(liberty.LibertyError, match="no side state"):
        liberty_writer.slowest([])
    print("characterize: slowest refuses an empty list", flush=True)


# table range
INDEX_1 = [0.05, 0.15, 0.3]
INDEX_2 = [0.001, 0.004, 0.01, 0.02]
VALUES = [[0.10, 0.14, 0.20, 0.40],
          [0.30, 0.36, 0.50, 0.90],
          [0.60, 0.70, 0.90, 1.50]]


def test_lookup_at_the_last_indices_passes():
    table = liberty.Table(INDEX_1, INDEX_2, VALUES)
    value = table.lookup(INDEX_1[-1], INDEX_2[-1])
    print(f"characterize: lookup at the last slew and load gives {value}", flush=True)
    assert value == pytest.approx(1.50, abs=1e-12), value


@pytest.mark.parametrize("slew, load", [
    (INDEX_1[-1] * 1.0001, INDEX_2[-1]),
    (INDEX_1[-1], INDEX_2[-1] * 1.0001),
    (INDEX_1[0] * 0.9999, INDEX_2[0]),
    (INDEX_1[0], INDEX_2[0] * 0.9999),
], ids=["slew_past_last", "load_past_last", "slew_below_first", "load_below_first"])
def test_lookup_outside_the_indices_is_refused(slew, load):
    table = liberty.Table(INDEX_1, INDEX_2, VALUES)
    with pytest.raises(liberty.LibertyError, match="outside the table's index") as caught:
        table.lookup(slew, load)
    print(f"characterize: lookup at slew {slew:g}, load {load:g}: {caught.value}", flush=True)


def test_lookup_interpolates_by_hand():
    # slew 0.2 lies a third of the way from 0.15 to 0.3, load 0.0055 a quarter from 0.004 to 0.01:
    # row 0.15 gives 0.36 * 0.75 + 0.50 * 0.25 = 0.395, row 0.3 gives 0.70 * 0.75 + 0.90 * 0.25 = 0.75,
    # and 0.395 * 2/3 + 0.75 * 1/3 = 0.513333
    value = liberty.Table(INDEX_1, INDEX_2, VALUES).lookup(0.2, 0.0055)
    print(f"characterize: lookup at (0.2, 0.0055) gives {value}, hand 0.513333", flush=True)
    assert value == pytest.approx(0.395 * 2 / 3 + 0.75 / 3, abs=1e-9), value


# Liberty reading
def test_small_library_parses():
    library = liberty.read(CASES / "small.lib")
    cells = [cell.name for cell in library.find("cell")]
    inverter = library.find("cell", INVERTER)[0]
    pins = {pin.name: pin.attributes["direction"] for pin in inverter.find("pin")}
    table = liberty.table_of(inverter.find("pin", "Y")[0].find("timing")[0].find("cell_rise")[0])
    print(f"characterize: small.lib has cells {cells}, {INVERTER} pins {pins}, "
          f"cell_rise {len(table.index_1)} x {len(table.index_2)}", flush=True)
    assert cells == [INVERTER, "ixora__nand2_1"], cells
    assert pins == {"A": "input", "Y": "output"}, pins
    assert inverter.find("pin", "A")[0].attributes["capacitance"] == "0.0017500"
    assert (table.index_1, table.index_2, table.values) == (INDEX_1, INDEX_2, VALUES), table


@pytest.mark.parametrize("case, message", [
    ("missing_closing_brace.lib", "ends early"),
    ("missing_opening_brace.lib", "expected ';' but found 'direction'"),
    ("unknown_token.lib", "expected ';' but found 'pf'"),
])
def test_garbled_liberty_fails(case, message):
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.read(CASES / case)
    print(f"characterize: {case}: {caught.value}", flush=True)
    assert message in str(caught.value), str(caught.value)


def test_kit_header_case_reads():
    header = liberty.read_kit_header(CASES / "kit_header.lib")
    print(f"characterize: kit_header.lib thresholds {header.thresholds}", flush=True)
    assert header.slew_high("fall") == 0.8 and header.input_threshold("rise") == 0.5, header.thresholds
    assert header.units["capacitive_load_unit"] == "1pf", header.units


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_headers_read(corner):
    header = liberty.read_kit_header(kit_liberty(corners()[corner]))
    print(f"characterize: kit header at {corner}: derate {header.derate}, units {header.units}", flush=True)
    assert header.derate == 1.0 and header.slew_low("rise") == 0.2, header.thresholds


def test_kit_header_without_a_threshold_fails(tmp_path):
    # edit a copy of the kit's own tt header as well as the case text
    kit_text = kit_liberty(corners()["tt"]).read_text()
    header = kit_text[:kit_text.index('\n    cell ("')]
    copy = tmp_path / "kit_header_copy.lib"
    copy.write_text("\n".join(line for line in header.splitlines() if "slew_upper_threshold_pct_fall" not in line))

    for path in (CASES / "kit_header_no_threshold.lib", copy):
        with pytest.raises(liberty.LibertyError, match="header has no slew_upper_threshold_pct_fall") as caught:
            liberty.read_kit_header(path)
        print(f"characterize: {path.name}: {caught.value}", flush=True)


def test_kit_header_in_picoseconds_fails():
    with pytest.raises(liberty.LibertyError, match="time_unit is 1ps") as caught:
        liberty.read_kit_header(CASES / "kit_header_time_ps.lib")
    print(f"characterize: kit_header_time_ps.lib: {caught.value}", flush=True)


# arcs from the function
def test_nand2_has_four_arcs_with_one_side_state():
    arcs = characterize.find_arcs(cell_specs()["ixora__nand2_1"])
    summary = [(arc.pin, arc.edge, arc.out_edge, arc.sense, arc.states) for arc in arcs]
    print(f"characterize: nand2 arcs {summary}", flush=True)
    assert [(arc.pin, arc.edge, arc.out_edge) for arc in arcs] == [
        ("A", "rise", "fall"), ("A", "fall", "rise"), ("B", "rise", "fall"), ("B", "fall", "rise")], summary
    assert all(arc.sense == "negative_unate" for arc in arcs), summary
    assert [arc.states for arc in arcs] == [[{"B": 1}], [{"B": 1}], [{"A": 1}], [{"A": 1}]], summary


def test_a21oi_b1_arcs_have_three_side_states():
    arcs = [arc for arc in characterize.find_arcs(cell_specs()["ixora__a21oi_1"]) if arc.pin == "B1"]
    print(f"characterize: a21oi B1 arcs {[(arc.edge, arc.states) for arc in arcs]}", flush=True)
    assert [arc.edge for arc in arcs] == ["rise", "fall"], arcs
    for arc in arcs:
        assert arc.states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}], arc.states


def test_gdif1_senses():
    arcs = characterize.find_arcs(cell_specs()["ixora__gdif1_1"])
    senses = {arc.pin: arc.sense for arc in arcs}
    edges = {(arc.pin, arc.edge): arc.out_edge for arc in arcs}
    print(f"characterize: gdif1 senses {senses}, output edges {edges}", flush=True)
    assert senses == {"A": "positive_unate", "B": "negative_unate"}, senses
    assert edges == {("A", "rise"): "rise", ("A", "fall"): "fall", ("B", "rise"): "fall", ("B", "fall"): "rise"}
    assert {arc.pin: arc.states[0] for arc in arcs} == {"A": {"B": 1}, "B": {"A": 0}}


@pytest.mark.parametrize("function, message", [
    ("!(A & C)", "names C, which is not an input"),
    ("A & !B | !A & B", "A is not unate"),
    ("!(A & B", "does not parse"),
])
def test_bad_function_fails(function, message):
    spec = dataclasses.replace(cell_specs()["ixora__gdif1_1"], function=function)
    with pytest.raises(characterize.CharacterizeError) as caught:
        characterize.find_arcs(spec)
    print(f"characterize: function '{function}': {caught.value}", flush=True)
    assert message in str(caught.value), str(caught.value)


# Verilog models
def test_specify_delay_matches_hand_lookup(tmp_path):
    written = verilog.write_models(CASES / "small.lib", tmp_path)
    text = (tmp_path / f"{INVERTER}.v").read_text()
    match = re.search(r"^\s*\(A => Y\) = \(([-\d.]+), ([-\d.]+)\);", text, re.MULTILINE)
    assert match, f"no specify line for A in:\n{text}"
    rise, fall = float(match.group(1)), float(match.group(2))

    # load 4 x 0.00175 pF = 0.007 pF lies halfway from 0.004 to 0.01 and slew 0.1 ns halfway from 0.05 to
    # 0.15, so each delay is the mean of four table values
    hand_rise = (0.14 + 0.20 + 0.36 + 0.50) / 4
    hand_fall = (0.07 + 0.11 + 0.12 + 0.18) / 4
    print(f"characterize: specify ({rise}, {fall}) ns, hand ({hand_rise:.3f}, {hand_fall:.3f}) ns", flush=True)
    assert abs(rise - hand_rise) <= 0.001 and abs(fall - hand_fall) <= 0.001, (rise, fall, hand_rise, hand_fall)
    assert text.startswith("// Generated by ixora/models/verilog.py"), text.splitlines()[0]
    assert sorted(path.name for path in written) == [f"{INVERTER}.v", "ixora__nand2_1.v"], written
    assert len(re.findall(r"=> Y\)", (tmp_path / "ixora__nand2_1.v").read_text())) == 2


@pytest.mark.parametrize("case, message", [
    ("no_inverter.lib", "no cell ixora__inv_1"),
    ("no_function.lib", "output Y has no function"),
])
def test_verilog_from_a_bad_liberty_fails(case, message, tmp_path, capsys):
    with pytest.raises(liberty.LibertyError, match=message):
        verilog.write_models(CASES / case, tmp_path / "direct")
    code = verilog.main([str(CASES / case), "--out", str(tmp_path / "main")])
    error = capsys.readouterr().err
    print(f"characterize: verilog from {case}: exit {code}, {error.strip()!r}", flush=True)
    assert code == 1 and message in error, (code, error)


# committed Liberty and Verilog
TABLES = {"timing": ["cell_rise", "cell_fall", "rise_transition", "fall_transition"],
          "internal_power": ["rise_power", "fall_power"]}


@pytest.mark.parametrize("prefix", [characterize.ROW_PREFIX, SLICE_PREFIX], ids=["row", "slice"])
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_committed_liberty(corner_name, prefix, tmp_path):
    corner = corners()[corner_name]
    path = ROOT / "lib" / f"{characterize.library_name(corner, prefix)}.lib"
    first = path.read_text().splitlines()[0]
    assert "Generated by ixora/models/characterize.py" in first, first
    library = liberty.read(path)
    specs = cell_specs() if prefix == characterize.ROW_PREFIX else slice_specs(tmp_path / "spice")
    names = [cell.name for cell in library.find("cell")]
    assert names == list(specs), f"{path.name} holds {names}"

    checked = 0
    for spec in specs.values():
        cells = library.find("cell", spec.name)
        assert len(cells) == 1, f"{path.name}: {len(cells)} cells named {spec.name}"
        supplies = sorted(pin.name for pin in cells[0].find("pg_pin"))
        assert supplies == sorted(spec.supplies), f"{path.name} {spec.name} supply pins {supplies}"
        index_1, index_2 = liberty.read_kit_indices(kit_liberty(corner), spec.kit)
        output = cells[0].find("pin", spec.output)[0]
        if spec.sequential:
            checked += check_flip_flop_tables(path, spec, cells[0], corner)

        # every input has each table, on the kit cell's indices; a flip-flop's output tables are the clock's
        for kind, names in TABLES.items():
            related = sorted(group.attributes.get("related_pin") for group in output.find(kind))
            expected = [spec.clock] if spec.sequential else sorted(spec.inputs)
            assert related == expected, f"{spec.name} {kind} groups for {related}"
            for group in output.find(kind):
                for name in names:
                    table = liberty.table_of(group.find(name)[0])
                    where = f"{path.name} {spec.name} {group.attributes['related_pin']} {name}"
                    assert len(table.values) == 7 and len(table.values[0]) == 7, where
                    assert table.index_1 == pytest.approx(index_1, abs=5.1e-8), f"{where}: {table.index_1}"
                    assert table.index_2 == pytest.approx(index_2, abs=5.1e-8), f"{where}: {table.index_2}"
                    checked += 1
    print(f"characterize: {path.name}: {len(specs)} cells, {checked} tables on the kit indices", flush=True)


def check_flip_flop_tables(path, spec, cell, corner):
    """A flip-flop's constraint tables lie on the kit cell's constraint index, clock slew first."""
    clock_index, data_index = liberty.read_kit_constraint_indices(kit_liberty(corner), spec.kit)
    checked = 0
    groups = [(spec.next_state, "setup_rising"), (spec.next_state, "hold_rising"), (spec.clock, "min_pulse_width")]
    for pin, kind in groups:
        timings = [timing for timing in cell.find("pin", pin)[0].find("timing")
                   if timing.attributes.get("timing_type") == kind]
        assert len(timings) == 1, f"{path.name} {spec.name} {pin}: {len(timings)} {kind} groups"
        for name in ("rise_constraint", "fall_constraint"):
            table = timings[0].find(name)[0]
            where = f"{path.name} {spec.name} {pin} {kind} {name}"
            index_1 = [float(value) for value in table.complex["index_1"][0][0].split(",")]
            assert index_1 == pytest.approx(clock_index, abs=5.1e-8), f"{where}: {index_1}"
            if kind != "min_pulse_width":
                assert liberty.table_of(table).index_2 == pytest.approx(data_index, abs=5.1e-8), where
            checked += 1
    assert cell.find("ff", "IQ"), f"{path.name} {spec.name} has no ff group"
    return checked


@pytest.mark.parametrize("prefix", [characterize.ROW_PREFIX, SLICE_PREFIX], ids=["row", "slice"])
def test_committed_verilog(prefix, tmp_path):
    specs = cell_specs() if prefix == characterize.ROW_PREFIX else slice_specs(tmp_path / "spice")
    paths = sorted((ROOT / "verilog").glob(f"{prefix}*.v"))
    names = sorted(path.stem for path in paths)
    print(f"characterize: verilog models {names}", flush=True)
    assert names == sorted(specs), names
    load_cell = f"{prefix}inv_1"
    for path in paths:
        lines = path.read_text().splitlines()
        assert lines[0].startswith("// Generated by ixora/models/verilog.py"), f"{path.name}: {lines[0]}"
        assert f"4 {load_cell} inputs" in lines[1], f"{path.name}: {lines[1]}"
        paths_in_specify = [line for line in lines if "=>" in line]
        spec = specs[path.stem]
        expected = 1 if spec.sequential else len(spec.inputs)
        assert len(paths_in_specify) == expected, f"{path.name}: {paths_in_specify}"
        if spec.sequential:
            checks = [line.split("(")[0].strip() for line in lines if line.strip().startswith("$")]
            assert checks == ["$setup", "$hold"], f"{path.name}: timing checks {checks}"


# slice cells
def test_slice_cells_take_their_row_cells_function_kit_and_pins(tmp_path):
    rows = cell_specs()
    specs = slice_specs(tmp_path / "spice")
    for name, spec in specs.items():
        row = rows[characterize.ROW_PREFIX + name[len(SLICE_PREFIX):]]
        print(f"characterize: {name} from {row.name}: {spec.function!r}, {spec.kit}, inputs {spec.inputs}, "
              f"output {spec.output}, supplies {spec.supplies}", flush=True)
        assert (spec.function, spec.kit, spec.inputs, spec.output) == (row.function, row.kit, row.inputs, row.output)
        assert spec.supplies == ("VGND", "VPWR"), spec.supplies
        assert row.supplies == ("VGND", "VNB", "VPB", "VPWR"), row.supplies
        assert spec.lef == Path(f"lef/{name}.lef"), spec.lef
    assert list(specs) == characterize.read_library(SLICE_CONFIG)[0]


def test_slice_netlist_passes_the_check_against_its_schematic(tmp_path):
    slice_specs(tmp_path / "spice")
    netlist = CASES / "slice" / f"{SLICE_INVERTER}.spice"
    expected = characterize.subckt_ports(tmp_path / "spice" / f"{SLICE_INVERTER}.spice", SLICE_INVERTER)
    ports = characterize.check_netlist(netlist, SLICE_INVERTER, expected)
    print(f"characterize: slice case netlist gives ports {ports}", flush=True)
    assert ports == ["A", "VGND", "VPWR", "Y"], ports

    # the row cell's bulk ports are not asked of the slice cell
    with pytest.raises(characterize.CharacterizeError, match="lacks port VNB, VPB"):
        characterize.check_netlist(netlist, SLICE_INVERTER, schematic_ports(INVERTER))


def test_slice_deck_ties_no_absent_bulk(tmp_path):
    spec = slice_specs(tmp_path / "spice")[SLICE_INVERTER]
    row = cell_specs()[INVERTER]
    corner = corners()["tt"]
    header = liberty.read_kit_header(CASES / "kit_header.lib")
    texts = {}
    for cell, ports in ((spec, ["A", "VGND", "VPWR", "Y"]), (row, schematic_ports(INVERTER))):
        deck = characterize.write_deck(cell, corner, ports, Path("netlist.spice"), Path("models.lib"),
                                       characterize.find_arcs(cell), [0.1], [0.01], header)
        texts[cell.name] = next(line for line in deck.splitlines() if line.startswith("xdut "))
    print(f"characterize: instances {texts}", flush=True)
    assert texts[SLICE_INVERTER] == f"xdut a 0 vpwr y {SLICE_INVERTER}", texts
    assert texts[INVERTER] == f"xdut a 0 0 vpwr vpwr y {INVERTER}", texts


def writer_result(spec):
    """A one-arc-pair result of an inverter-like cell, with every point alike."""
    corner = characterize.Corner("tt", "tt", 25.0, 1.8)
    index = [0.01 * 2 ** k for k in range(7)]
    arcs, tables = [], []
    for in_edge, out_edge, sign in (("rise", "fall", 1), ("fall", "rise", -1)):
        point = characterize.Point(1e-10, 1e-10, 1e-15, sign * 4e-15, 1e-9, 0)
        arcs.append(characterize.Arc("A", in_edge, out_edge, "negative_unate", [{}]))
        tables.append([[[point for _ in index] for _ in index]])
    leakage = {"0": [-1e-13, 0.0], "1": [-1e-12, -1e-14]}
    return characterize.CellResult(spec, corner, arcs, tables, leakage, index, index, 0.0)


def test_slice_liberty_has_the_rails_alone(tmp_path):
    header = liberty.read_kit_header(CASES / "kit_header.lib")
    spec = slice_specs(tmp_path / "spice")[SLICE_INVERTER]
    row = cell_specs()[INVERTER]

    # a slice library, and a library that holds a row cell beside the slice cell
    texts = {}
    for label, specs in (("slice", [spec]), ("both", [spec, row])):
        results = [writer_result(cell) for cell in specs]
        text = liberty_writer.library_text(f"probe_{label}", results[0].corner, header, results,
                                           {cell.name: 1.0 for cell in specs}, "make probe")
        path = tmp_path / f"{label}.lib"
        path.write_text(text)
        texts[label] = liberty.read(path)

    library = texts["slice"]
    maps = re.findall(r'voltage_map \("(\w+)"', (tmp_path / "slice.lib").read_text())
    pins = library.find("cell", SLICE_INVERTER)[0].find("pg_pin")
    print(f"characterize: slice library voltage maps {maps}, supply pins "
          f"{[(pin.name, pin.attributes) for pin in pins]}", flush=True)
    assert maps == ["VPWR", "VGND"], maps
    assert [pin.name for pin in pins] == ["VGND", "VPWR"]
    assert all("related_bias_pin" not in pin.attributes and "physical_connection" not in pin.attributes
               for pin in pins), pins

    # the row cell keeps its wells and its rails' bias pins
    maps = re.findall(r'voltage_map \("(\w+)"', (tmp_path / "both.lib").read_text())
    pins = {pin.name: pin.attributes for pin in texts["both"].find("cell", INVERTER)[0].find("pg_pin")}
    print(f"characterize: mixed library voltage maps {maps}, row cell supply pins {pins}", flush=True)
    assert maps == ["VPWR", "VPB", "VGND", "VNB"], maps
    assert list(pins) == ["VGND", "VNB", "VPB", "VPWR"]
    assert pins["VGND"]["related_bias_pin"] == "VNB" and pins["VPWR"]["related_bias_pin"] == "VPB", pins
    assert (tmp_path / "slice.lib").read_text().startswith(
        "/* Generated by ixora/models/characterize.py (make probe) from ngspice runs")


@pytest.mark.parametrize("names, prefix, message", [
    (["ixora__inv_1"], SLICE_PREFIX, "ixora__inv_1 does not start with the library's prefix ixora_dp10__"),
    (["ixora_dp10__xor2_1"], SLICE_PREFIX, "ixora_dp10__xor2_1: .*library.toml has no row cell ixora__xor2_1"),
    (["ixora_dp10__buf_1"], SLICE_PREFIX, r"ixora_dp10__buf_1: schematic .*ixora_dp10__buf_1.spice not found"),
], ids=["other_prefix", "no_row_cell", "no_schematic"])
def test_slice_cell_without_its_row_cell_or_schematic_fails(names, prefix, message, tmp_path):
    write_slice_schematics(tmp_path / "spice")
    with pytest.raises(characterize.CharacterizeError, match=message) as caught:
        characterize.read_cells(ROOT / "cells" / "library.toml", str(tmp_path / "spice" / "{cell}.spice"), names,
                                prefix)
    print(f"characterize: {names}: {caught.value}", flush=True)


@pytest.mark.parametrize("rail", ["VPWR", "VGND"])
def test_slice_schematic_without_a_rail_fails(rail, tmp_path):
    write_slice_schematics(tmp_path / "spice")
    path = tmp_path / "spice" / f"{SLICE_INVERTER}.spice"
    path.write_text(path.read_text().replace(f" {rail} ", " VDD ", 1))
    with pytest.raises(characterize.CharacterizeError, match=f"has no port {rail}") as caught:
        characterize.read_cells(ROOT / "cells" / "library.toml", str(tmp_path / "spice" / "{cell}.spice"),
                                [SLICE_INVERTER], SLICE_PREFIX)
    print(f"characterize: {caught.value}", flush=True)


def slice_config(tmp_path, schematic, lef):
    """The dp10 configuration with other schematic and LEF patterns."""
    text = SLICE_CONFIG.read_text()
    for key, value in (("schematic", schematic), ("lef", lef)):
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.MULTILINE)
        assert count == 1, f"{SLICE_CONFIG.name} has no {key} line"
    path = tmp_path / "ixora_dp10.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("view, message", [
    ("lef", "no such LEF file"),
    ("schematic", f"{SLICE_INVERTER}: schematic .* not found"),
])
def test_slice_run_without_a_view_fails(view, message, tmp_path, monkeypatch, capsys):
    write_slice_schematics(tmp_path / "spice")
    schematic = f'"{tmp_path / "spice" / "{cell}.spice"}"'
    lef = '["lef/{cell}.lef"]'
    if view == "lef":
        lef = f'["{tmp_path / "lef" / "{cell}.lef"}"]'
    else:
        (tmp_path / "spice" / f"{SLICE_INVERTER}.spice").unlink()
    config = slice_config(tmp_path, schematic, lef)

    out = tmp_path / "out"
    out.mkdir()
    for corner in corners().values():
        (out / f"{characterize.library_name(corner, SLICE_PREFIX)}.lib").write_text("/* stale */\n")
    code, error = run_main(["--config", config, "--prefix", SLICE_PREFIX, "--netlists", CASES / "slice",
                            "--out", out, "--only", SLICE_INVERTER], monkeypatch, capsys)
    left = leftover_liberty(out)
    print(f"characterize: slice run without its {view}: exit {code}, left {left}, stderr {error.strip()!r}",
          flush=True)
    assert code == 1, f"exit {code}: {error}"
    assert re.search(message, error), error
    assert left == [], f"Liberty left in the out folder: {left}"
    assert not (out / "work").exists(), "an ngspice run started before the views were checked"


def test_cell_with_its_own_views_is_refused(tmp_path):
    text = SLICE_CONFIG.read_text().replace('ports = "A VGND VPWR Y"', 'ports = "A VGND VPWR Y"\nlef = ["lef/other.lef"]')
    assert text != SLICE_CONFIG.read_text()
    path = tmp_path / "ixora_dp10.toml"
    path.write_text(text)
    with pytest.raises(characterize.CharacterizeError, match="ixora_dp10__inv_1 sets its own lef") as caught:
        characterize.read_library(path)
    print(f"characterize: {caught.value}", flush=True)


def test_unlisted_cell_with_its_own_views_is_not_characterised():
    # the test array of the slice configuration names its own schematic and LEF
    assert 'name = "ixora_dp10__test_array"' in SLICE_CONFIG.read_text()
    names, _, _ = characterize.read_library(SLICE_CONFIG)
    print(f"characterize: slice configuration lists {names}", flush=True)
    assert "ixora_dp10__test_array" not in names
