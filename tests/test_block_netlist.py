# Routed block netlist tests

from pathlib import Path

import pytest

from ixora import block_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
RESULTS = ROOT / "build" / "block" / "results" / "sky130hd" / "ixora_block" / "base"
OWN = block_cells.own_cell_names(ROOT / "cells" / "library.toml")


def check(netlist):
    counts = block_cells.read_cells(netlist, "ixora_block")
    found = block_cells.problems(counts, OWN)
    print(f"block: {Path(netlist).name}: {sum(counts.values())} cells, problems {found}", flush=True)
    return counts, found


def test_every_row_cell_with_allowed_kit_cells_passes():
    counts, found = check(CASES / "all_cells.v")
    assert found == [], found
    assert counts["ixora__dfxtp_1"] == 1 and counts["ixora__gdif1_1"] == 1, counts


def test_kit_flip_flop_fails():
    _, found = check(CASES / "kit_dff.v")
    assert found == ["sky130_fd_sc_hd__dfxtp_1 is a kit logic cell (1 instances)"], found


@pytest.mark.parametrize("registers, code", [(1, 0), (2, 1), (0, 1)])
def test_command_line_counts_the_flip_flops(registers, code, capsys):
    result = block_cells.main([str(CASES / "all_cells.v"), "--cells", str(ROOT / "cells" / "library.toml"),
                               "--registers", str(registers)])
    captured = capsys.readouterr()
    print(f"block: all_cells.v with {registers} register bits exits {result}", flush=True)
    assert result == code, captured.err
    if code:
        assert f"1 ixora__dfxtp_1 for {registers} register bits" in captured.err, captured.err


def test_kit_nand2_fails():
    _, found = check(CASES / "kit_nand2.v")
    assert found == ["sky130_fd_sc_hd__nand2_1 is a kit logic cell (1 instances)"], found


def test_missing_row_cell_fails():
    _, found = check(CASES / "no_a21oi.v")
    assert found == ["ixora__a21oi_1 is missing"], found


@pytest.mark.parametrize("case, message", [
    ("absent.v", "no such netlist"),
    ("empty.v", "no module ixora_block"),
    ("no_cells.v", "holds no cell"),
])
def test_missing_or_empty_netlist_fails(case, message):
    with pytest.raises(block_cells.BlockError) as caught:
        block_cells.read_cells(CASES / case, "ixora_block")
    print(f"block: {case}: {caught.value}", flush=True)
    assert message in str(caught.value), str(caught.value)


def test_command_line_fails_on_a_kit_logic_cell(capsys):
    code = block_cells.main([str(CASES / "kit_nand2.v"), "--cells", str(ROOT / "cells" / "library.toml")])
    captured = capsys.readouterr()
    print(f"block: command line on kit_nand2.v exits {code}", flush=True)
    assert code == 1, captured.out
    assert "sky130_fd_sc_hd__nand2_1 is a kit logic cell" in captured.err, captured.err


# register bits of block/ixora_block.v: a_q, b_q, cin_q, sum, cout, parity and mix
REGISTERS = 16


@pytest.mark.parametrize("name", ["1_2_yosys.v", "6_final.v"])
def test_routed_block_netlist_passes(name):
    # make block writes these; without them the test fails rather than skips
    counts, found = check(RESULTS / name)
    assert found == [], found
    assert counts["ixora__dfxtp_1"] == REGISTERS, counts
    for cell in OWN:
        print(f"block: {name}: {counts[cell]} x {cell}", flush=True)
