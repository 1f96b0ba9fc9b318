# GDI study tests

import importlib.util
import os
import re
from pathlib import Path

import pytest

from spice_cases import kit_paths, run_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gdi_study"

spec = importlib.util.spec_from_file_location("gdi_study", ROOT / "benches" / "gdi_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def bench():
    try:
        return study.load_bench()
    except study.StudyError as error:
        pytest.fail(str(error))


# transistor count
@pytest.mark.parametrize("netlist, count", [
    ("tests/cases/gdi_study/folded.spice", 5),
    ("tests/cases/gdi_study/m_and_x_lines.spice", 4),
    ("tests/cases/gdi_study/nested_cell.spice", 4),
    ("cells/ixora__gdif1_1.spice", 5),
    ("benches/candidates/gdif1_plain/ixora__gdif1_1.spice", 4),
    ("benches/candidates/gdif1_tg/ixora__gdif1_1.spice", 7),
    ("benches/candidates/nand2b_ref/ixora__gdif1_1.spice", 6),
])
def test_count(netlist, count):
    found = study.count_transistors(ROOT / netlist)
    print(f"gdi_study: {netlist} holds {found} transistors")
    assert found == count


def test_count_of_the_kit_cell():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    found = study.count_transistors(kit, study.KIT_CELL, ports=None)
    print(f"gdi_study: {study.KIT_CELL} holds {found} transistors")
    assert found == 6


@pytest.mark.parametrize("case, message", [
    ("undefined_cell.spice", "subcircuit ixora__inv_1 not defined"),
    ("no_ends.spice", "has no .ends"),
    ("short_device.spice", "without drain, gate, source and bulk"),
    ("swapped_ports.spice", "ports B A"),
    ("binary.spice", "no subcircuit ixora__gdif1_1"),
    ("absent.spice", "not found"),
])
def test_count_of_a_broken_netlist_fails(case, message):
    with pytest.raises(study.StudyError, match=re.escape(message)) as caught:
        study.count_transistors(CASES / case)
    print(f"gdi_study: {case}: {caught.value}")


def test_node_probe_is_found_only_where_the_netlist_has_n():
    assert study.has_node(ROOT / "cells" / "ixora__gdif1_1.spice", "N")
    assert not study.has_node(ROOT / "benches" / "candidates" / "nand2b_ref" / "ixora__gdif1_1.spice", "N")
    print("gdi_study: N found in the library cell and not in nand2b_ref")


# bench deck without the unrestored node
def test_deck_without_node_drops_only_the_node_figures(tmp_path):
    module = bench()
    reference = study.candidates()[-1]
    deck = study.deck_without_node(module, reference, tmp_path)
    text = deck.read_text().lower()
    original = module.DEFAULT_DECK.read_text().lower()
    dropped = len(original.splitlines()) - len(text.splitlines())
    print(f"gdi_study: {dropped} lines dropped from {module.DEFAULT_DECK.name}")
    assert study.NODE_PROBE not in text
    for name in study.NODE_FIGURES:
        assert not re.search(rf"\b{name}\b", text), name
    for name in study.EDGE_FIGURES[1:]:
        assert re.search(rf"^print {name}$", text, re.MULTILINE), name
    assert str(reference.netlist).lower() in text


def test_deck_without_a_node_probe_fails(tmp_path):
    module = bench()
    deck = tmp_path / "plain.sp"
    deck.write_text("* a deck that never probes N\n.include ../cells/ixora__gdif1_1.spice\n.end\n")
    original = module.DEFAULT_DECK
    module.DEFAULT_DECK = deck
    try:
        with pytest.raises(study.StudyError, match="probes no") as caught:
            study.deck_without_node(module, study.candidates()[-1], tmp_path / "run")
    finally:
        module.DEFAULT_DECK = original
    print(f"gdi_study: {caught.value}")


# LEF sizes
def test_size_of_the_named_macro():
    size = study.lef_size(CASES / "two_macros.lef", "ixora__gdif1_1")
    print(f"gdi_study: ixora__gdif1_1 is {size[0]} x {size[1]} um")
    assert size == (2.76, 2.72)


@pytest.mark.parametrize("case, message", [
    ("no_size.lef", "no SIZE"),
    ("garbled_size.lef", "garbled SIZE"),
    ("absent.lef", "not found"),
])
def test_size_of_a_broken_lef_fails(case, message):
    with pytest.raises(study.StudyError, match=message) as caught:
        study.lef_size(CASES / case, "ixora__gdif1_1")
    print(f"gdi_study: {case}: {caught.value}")


# DR12 spread
def b_arc_log(lead, dc, vdd=1.8):
    lines = [f"vdd = {vdd}"]
    if lead is not None:
        lines.append(f"b_rise_lead = {lead}")
    if dc is not None:
        lines.append(f"b_rise_dc = {dc}")
    return "\n".join(lines) + "\n"


def test_spread_in_both_orders():
    module = bench()
    _, _, forward = study.read_b_arc(module, b_arc_log(66.3, 74.1), 1.8)
    _, _, backward = study.read_b_arc(module, b_arc_log(74.1, 66.3), 1.8)
    print(f"gdi_study: spread {forward:.2f} % and {backward:.2f} %")
    assert forward == pytest.approx(11.765, abs=0.001)
    assert backward == forward


@pytest.mark.parametrize("lead, dc", [(None, 74.1), (66.3, None), (66.3, "-"), (0.0, 74.1), (66.3, -1e-3)])
def test_spread_with_a_missing_delay_fails(lead, dc):
    with pytest.raises(study.StudyError) as caught:
        study.read_b_arc(bench(), b_arc_log(lead, dc), 1.8)
    print(f"gdi_study: lead {lead}, dc {dc}: {caught.value}")


def test_spread_of_a_measure_that_never_crosses_fails(tmp_path):
    module = bench()
    lib, spinit = kit_paths()
    tt = module.CORNERS[0]
    result = module.run_deck(tt, study.B_ARC_DECK, spinit, lib, tmp_path / "run", CASES / "stuck_high",
                             figures=study.B_ARC_FIGURES)
    log = (tmp_path / "run" / "ngspice.log").read_text(errors="replace")
    with pytest.raises(study.StudyError) as caught:
        study.read_b_arc(module, log, tt.vdd)
    print(f"gdi_study: Y stuck high: {caught.value}")
    assert result.errors


# leakage against the off devices alone
def test_leakage_of_a_state_equals_its_off_devices(tmp_path):
    module = bench()
    lib, spinit = kit_paths()
    tt = module.CORNERS[0]
    library = study.candidates()[0]
    run = study.simulate(module, (library, tt, "leakage"), spinit, lib, tmp_path)
    assert not run.errors, run.errors
    leakage = run.figures["leak_11"]

    # A = 1, B = 1: the pass pMOS leaks from B into N, the restorer nMOS from VPWR into VGND
    stdout = run_case(tmp_path / "alone", lib, spinit, [CASES / "off_devices.sp"])
    match = re.search(r"^off_sum\s*=\s*(\S+)", stdout, re.MULTILINE)
    assert match, "the off-device deck printed no off_sum"
    alone = float(match.group(1))
    print(f"gdi_study: leakage with A = 1, B = 1 is {leakage:.4e} A, off devices alone {alone:.4e} A")
    assert alone > 0
    assert abs(leakage - alone) < 0.02 * alone


# B-arc delay against crossings found in Python
def crossing(times, values, level, rising, after=0.0):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def test_b_arc_delay_agrees_with_a_second_simulation(tmp_path):
    module = bench()
    lib, spinit = kit_paths()
    tt = module.CORNERS[0]
    library = study.candidates()[0]
    run = study.simulate(module, (library, tt, "b_arc"), spinit, lib, tmp_path)
    assert not run.errors, run.errors
    delay = run.figures["b_rise_dc"]
    assert run.figures["spread"] == pytest.approx(study.spread_percent(run.figures["b_rise_lead"], delay))

    # the library cell alone, B rising from the DC point, crossings read from the written waveform
    folder = tmp_path / "alone"
    run_case(folder, lib, spinit, [ROOT / "cells" / "ixora__gdif1_1.spice", CASES / "b_arc_alone.sp"])
    rows = [[float(word) for word in line.split()]
            for line in (folder / "b_arc_alone.txt").read_text().splitlines() if line.strip()]
    times, b, y = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    half = tt.vdd / 2
    b_rises = crossing(times, b, half, rising=True)
    y_falls = crossing(times, y, half, rising=False, after=b_rises)
    second = (y_falls - b_rises) * 1e12
    print(f"gdi_study: B rising to Y falling from the DC point, {delay:.2f} ps from the deck, "
          f"{second:.2f} ps from the waveform")
    assert second > 0
    assert abs(delay - second) < 0.02 * second
