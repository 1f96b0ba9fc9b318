# Driven input tests of the characteriser

from pathlib import Path

import pytest

from ixora.models import characterize, liberty
from spice_cases import signoff_extract, tt_setup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterize"
CONFIG = ROOT / "signoff" / "ixora.toml"
CELL = "ixora__gdif1_1"
DRIVER = "ixora__inv_1"

ENTRY = """
[[cell]]
name = "ixora__inv_1"
function = "!A"
kit = "sky130_fd_sc_hd__inv_1"

[[cell]]
name = "ixora__buf_1"
function = "A"
kit = "sky130_fd_sc_hd__buf_1"
output = "X"

[[cell]]
name = "ixora__gdif1_1"
function = "A | !B"
kit = "sky130_fd_sc_hd__nand2b_1"
{keys}
"""


def library(tmp_path, keys):
    path = tmp_path / "library.toml"
    path.write_text(ENTRY.format(keys=keys))
    return path


def gdif1(tmp_path=None, keys='driver = "ixora__inv_1"\ndriven = ["B"]'):
    path = library(tmp_path, keys) if tmp_path else ROOT / "cells" / "library.toml"
    specs = characterize.read_cells(path, str(ROOT / "cells" / "{cell}.spice"), [CELL])
    return specs[0]


def driver():
    return characterize.Driver(DRIVER, characterize.subckt_ports(ROOT / "cells" / f"{DRIVER}.spice", DRIVER),
                               Path("driver.spice"))


def test_gdif1_takes_its_driver_from_the_library():
    spec = gdif1()
    print(f"characterize: {spec.name} driven {spec.driven} by {spec.driver}", flush=True)
    assert spec.driver == DRIVER and spec.driven == ("B",)


@pytest.mark.parametrize("keys, message", [
    ('driven = ["B"]', "names its driver and lists the inputs"),
    ('driver = "ixora__inv_1"', "names its driver and lists the inputs"),
    ('driver = "ixora__inv_1"\ndriven = ["C"]', "driven C is not an input"),
    ('driver = "ixora__inv_2"\ndriven = ["B"]', "driver ixora__inv_2 is not a row cell"),
    ('driver = "ixora__buf_1"\ndriven = ["B"]', r"driver ixora__buf_1 is not an inverter"),
], ids=["no_driver", "no_inputs", "not_an_input", "unknown_driver", "buffer"])
def test_bad_driven_entry_is_refused(keys, message, tmp_path):
    with pytest.raises(characterize.CharacterizeError, match=message) as caught:
        gdif1(tmp_path, keys)
    print(f"characterize: {caught.value}", flush=True)


def test_driver_without_a_schematic_is_refused(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text((ROOT / "cells" / f"{CELL}.spice").read_text())
    with pytest.raises(characterize.CharacterizeError, match=f"schematic .*{DRIVER}.spice of the driver") as caught:
        characterize.read_cells(ROOT / "cells" / "library.toml", str(folder / "{cell}.spice"), [CELL])
    print(f"characterize: {caught.value}", flush=True)


def deck_lines(spec, index_1=(0.1,), ramps=None, **keywords):
    """The deck of every arc, each driven edge with a 0.2 ns driver ramp unless ramps are given."""
    corner = characterize.Corner("tt", "tt", 25.0, 1.8)
    header = liberty.read_kit_header(CASES / "kit_header.lib")
    arcs = characterize.find_arcs(spec)
    ports = characterize.subckt_ports(ROOT / "cells" / f"{CELL}.spice", CELL)
    if ramps is None:
        ramps = {(arc.pin, arc.edge): [2e-10] * len(index_1) for arc in arcs if arc.pin in spec.driven}
    deck = characterize.write_deck(spec, corner, ports, Path("netlist.spice"), Path("models.lib"), arcs,
                                   list(index_1), [0.01], header, ramps=ramps, **keywords)
    return arcs, deck.splitlines()


def test_driven_input_sits_behind_the_driver_at_the_opposite_level():
    spec = gdif1()
    _, lines = deck_lines(spec, driver=driver())
    print("characterize: " + " | ".join(line for line in lines if line.startswith(("v", "x", ".include"))),
          flush=True)
    assert "vb b_drive 0 pulse(1.8 1.8 0 1e-12 1e-12 1 2)" in lines
    assert f"xb_driver b_drive 0 0 vdrive vdrive b_driven {DRIVER}" in lines
    assert "vb_pin b b_driven 0" in lines
    assert "va a 0 pulse(0 0 0 1e-12 1e-12 1 2)" in lines
    assert "vdrive vdrive 0 1.8" in lines and ".include driver.spice" in lines


def test_a_arcs_hold_b_high_through_the_driver():
    spec = gdif1()
    arcs, lines = deck_lines(spec, driver=driver())
    start = lines.index("* arc 0: A rise, side state 0")
    print(f"characterize: {lines[start:start + 2]}", flush=True)
    assert arcs[0].states == [{"B": 1}]
    assert lines[start + 1] == "alter @vb[pulse] = [ 0 0 0 1e-12 1e-12 1 2 ]"


def test_b_arcs_ramp_the_driver_input_the_other_way():
    spec = gdif1()
    _, lines = deck_lines(spec, driver=driver())
    start = lines.index("* arc 2: B rise, side state 0")
    ramp = next(line for line in lines[start:] if line.startswith("alter @vb[pulse]"))
    print(f"characterize: {ramp}", flush=True)
    assert ramp == "alter @vb[pulse] = [ 1.8 0 1e-11 2e-10 2e-10 1 2 ]"
    block = lines[start:lines.index("* arc 3: B fall, side state 0")]
    assert any("integ i(vb_pin)" in line for line in block) and not any("i(vb)" in line for line in block)


def test_leakage_reads_the_driven_pin_through_its_sense():
    spec = gdif1()
    _, lines = deck_lines(spec, driver=driver())
    assert "let ib = i(vb_pin)" in lines and "let ia = i(va)" in lines


def test_driven_cell_without_a_driver_fails():
    with pytest.raises(characterize.CharacterizeError, match="no driver netlist") as caught:
        deck_lines(gdif1())
    print(f"characterize: {caught.value}", flush=True)


def test_driven_arc_without_its_ramps_fails():
    with pytest.raises(characterize.CharacterizeError, match="no driver ramps for B rise") as caught:
        deck_lines(gdif1(), index_1=(0.1, 0.2), ramps={("B", "rise"): [1e-10]}, driver=driver())
    print(f"characterize: {caught.value}", flush=True)


def test_driver_with_an_unknown_port_fails():
    spec = gdif1()
    odd = characterize.Driver(DRIVER, ["A", "EN", "VGND", "VPWR", "Y"], Path("driver.spice"))
    with pytest.raises(characterize.CharacterizeError, match="has ports A EN") as caught:
        deck_lines(spec, driver=odd)
    print(f"characterize: {caught.value}", flush=True)


# time step of a point

def step_lines(lines, title):
    """The step lines of the arc block with this title."""
    start = lines.index(title)
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("* arc ")), len(lines))
    return [line.strip() for line in lines[start:end] if line.strip().startswith("let tmax")]


def test_source_point_steps_over_its_whole_window():
    _, lines = deck_lines(gdif1(), driver=driver())
    steps = step_lines(lines, "* arc 0: A rise, side state 0")
    print(f"characterize: {steps}", flush=True)
    assert steps == [f"let tmax = (tstop - 0) / {characterize.STEPS_PER_WINDOW}"]


@pytest.mark.parametrize("ramp, lead_in, edges", [(2e-10, None, 1), (1e-12, None, 1), (2e-10, 1e-9, 2)],
                         ids=["longer_ramp", "shorter_ramp", "longer_ramp_after_lead_in"])
def test_driven_point_leaves_the_driver_s_extra_ramp_out_of_its_step(ramp, lead_in, edges):
    spec = gdif1()
    header = liberty.read_kit_header(CASES / "kit_header.lib")
    ramps = {("B", "rise"): [ramp], ("B", "fall"): [ramp]}
    _, lines = deck_lines(spec, ramps=ramps, driver=driver(), lead_in=lead_in)
    steps = step_lines(lines, "* arc 2: B rise, side state 0")
    spare = max(0.0, edges * (ramp - characterize.full_ramp(0.1, header, "rise")))
    print(f"characterize: driver ramp {ramp:g} s, lead-in {lead_in}: {steps}", flush=True)
    assert steps == [f"let tmax = (tstop - {spare:.6g}) / {characterize.STEPS_PER_WINDOW}"]


# driver runs

def driver_output(lines):
    spec = gdif1()
    arcs = characterize.find_arcs(spec)
    corner = characterize.Corner("tt", "tt", 25.0, 1.8)
    return characterize.parse_driver_output("\n".join(lines), spec, corner, arcs, [0.01, 0.1])


GOOD = ["K B rise 0 2 1E-12 6.2e-11 1", "K B rise 1 1 4.4E-10 1.0004e-10 9",
        "K B fall 0 2 1E-12 2.0e-11 1", "K B fall 1 1 1.1E-09 0.9998e-10 11"]


def test_driver_runs_give_ramps_slews_and_reach():
    ramps, slews, reached = driver_output(GOOD)
    print(f"characterize: ramps {ramps}, slews {slews}, reached {reached}", flush=True)
    assert ramps[("B", "rise")] == [1e-12, 4.4e-10]
    assert slews[("B", "fall")] == [2.0e-11, 0.9998e-10]
    assert reached[("B", "rise")] == [False, True]


@pytest.mark.parametrize("slew", [0.99510e-10, 1.00490e-10], ids=["low", "high"])
def test_converged_slew_just_inside_the_tolerance_passes(slew):
    _, slews, _ = driver_output(GOOD[:-1] + [f"K B fall 1 1 1.1E-09 {slew:.6e} 11"])
    assert slews[("B", "fall")][1] == pytest.approx(slew)


@pytest.mark.parametrize("lines, message", [
    (GOOD[:-1] + ["K B fall 1 1 1.1E-09 0.99449e-10 11"], "slew 0.099449 ns as the index"),
    (GOOD[:-1] + ["K B fall 1 1 1.1E-09 1.00551e-10 11"], "slew 0.100551 ns as the index"),
    (GOOD[:-1] + ["K B fall 1 2 1E-12 0.99e-10 1"], "slew 0.099 ns as slower than the index"),
    (GOOD[:-1], "B fall behind ixora__inv_1 at slew 0.1 ns: ngspice gave no driver ramp"),
    (GOOD[:-1] + ["K B fall 1 1 1.1E-09 garbled 11"], "unparsed driver ramp"),
    (GOOD[:-1] + ["K B fall 1 3 1.1E-09 0.9e-10 40"], "no driver ramp gave the pin that slew in 40 runs"),
    (GOOD[:-1] + ["K B fall 1 2 1E-12 1e+30 1"], "no driver ramp gave the pin that slew in 1 runs"),
], ids=["past_low", "past_high", "fastest_not_slower", "missing", "garbled", "unconverged", "never_crossed"])
def test_bad_driver_runs_fail(lines, message):
    with pytest.raises(characterize.CharacterizeError, match=message) as caught:
        driver_output(lines)
    print(f"characterize: {caught.value}", flush=True)


# one corner of gdif1 on its extracted netlist

@pytest.fixture(scope="module")
def driven_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driven")
    setup = tt_setup(CONFIG)
    netlists = signoff_extract(CONFIG, [CELL, DRIVER], folder, "characterize")
    spec = setup["specs"][CELL]
    netlist = netlists / f"{CELL}.spice"
    ports = characterize.check_netlist(netlist, CELL, characterize.subckt_ports(spec.schematic, CELL))
    return characterize.characterize_cell(spec, setup["corner"], netlist, ports, setup["lib"], setup["spinit"],
                                          setup["kit_liberty"], setup["header"], folder / "run",
                                          options=setup["options"])


def test_every_reached_slew_is_the_index_and_the_others_are_slower(driven_tt):
    result = driven_tt
    for key, slews in result.driven_slews.items():
        for slew, index, reached in zip(slews, result.index_1, result.driven_reached[key]):
            print(f"characterize: {key} index {index:g} ns, pin slew {slew * 1e9:.5f} ns, reached {reached}",
                  flush=True)
            if reached:
                assert abs(slew - index * 1e-9) <= characterize.DRIVEN_TOLERANCE * index * 1e-9
            else:
                assert slew > index * 1e-9
    # the library's inverter can't make the fastest index edge on B
    assert not result.driven_reached[("B", "rise")][0] and result.driven_reached[("B", "rise")][-1]
