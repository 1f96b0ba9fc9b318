# GDI bench tests

import importlib.util
import math
import re
from pathlib import Path

import pytest

from ixora.layout import retarget
from spice_cases import kit_paths, run_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gdi_bench"
CELL = ROOT / "cells" / "ixora__gdif1_1.spice"
SLICE_CELL = "ixora_dp10__gdif1_1"

spec = importlib.util.spec_from_file_location("gdi_bench", ROOT / "benches" / "gdi_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TT = bench.CORNERS[0]

# B's ramp and Y's load as the deck has them
RAMP = 0.1e-9
LOAD = 4e-15


def log_text(**overrides):
    values = {name: 0.5 for name in bench.FIGURES}
    values["vdd"] = TT.vdd
    values.update(overrides)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def run_figure(folder, lib, spinit, case, control, name, includes=()):
    """One figure that a case deck prints at tt."""
    stdout = run_case(folder, lib, spinit, [*includes, case], control)
    match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.MULTILINE)
    assert match, f"{case.name} printed no {name}"
    return float(match.group(1))


def crossing(times, values, level, start, rising):
    """First time after start at which values cross level in the given sense."""
    for i in range(1, len(times)):
        if times[i] <= start:
            continue
        before, after = values[i - 1], values[i]
        if (before < level <= after) if rising else (before > level >= after):
            return times[i - 1] + (level - before) / (after - before) * (times[i] - times[i - 1])
    pytest.fail(f"no {'rising' if rising else 'falling'} crossing of {level} V after {start} s")


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    """The bench at tt on the schematic, with B and Y written out."""
    lib, spinit = kit_paths()
    folder = tmp_path_factory.mktemp("gdi_bench_tt")

    # Run a copy of the deck that also writes B and Y. Its cells come from
    # cells/ through --netlists, because the copy's relative include no longer
    # points there.
    text = bench.DEFAULT_DECK.read_text()
    assert text.count("\n.endc") == 1
    copy = folder / "gdi_bench_wave.sp"
    copy.write_text(text.replace("\n.endc", "\nwrdata wave.txt v(b) v(y)\n.endc"))
    print("gdi_bench: running the deck at tt on the schematic")
    result = bench.run_deck(TT, copy, spinit, lib, folder / "run", ROOT / "cells")
    assert not result.errors, result.errors

    # read the waveform columns (time, v(b), time, v(y))
    times, b, y = [], [], []
    for line in (result.folder / "wave.txt").read_text().splitlines():
        fields = line.split()
        times.append(float(fields[0]))
        b.append(float(fields[1]))
        y.append(float(fields[3]))
    print(f"gdi_bench: {len(times)} time points")
    return result, times, b, y


# reading the figures a run printed
def test_complete_log_reads_clean():
    figures, errors = bench.read_figures(log_text(), TT.vdd, bench.FIGURES)
    print(f"gdi_bench: {len(figures)} figures read")
    assert not errors and set(figures) == set(bench.FIGURES)


@pytest.mark.parametrize("name", ["t_bfall_y90", "trip", "e_tail"])
def test_missing_figure_fails(name):
    _, errors = bench.read_figures(log_text(**{name: None}), TT.vdd, bench.FIGURES)
    print(f"gdi_bench: without {name}: {errors}")
    assert errors == [f"{name} missing"]


@pytest.mark.parametrize("text", ["0.5x", "nan", "inf", "--"])
def test_garbled_figure_fails(text):
    _, errors = bench.read_figures(log_text(trip=text), TT.vdd, bench.FIGURES)
    print(f"gdi_bench: trip = {text}: {errors}")
    assert len(errors) == 1 and errors[0].startswith("trip ")


def test_last_value_of_a_name_wins_in_both_orders():
    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        text = log_text() + f"\ntrip = {first}\ntrip = {second}\n"
        figures, errors = bench.read_figures(text, TT.vdd, bench.FIGURES)
        assert not errors and figures["trip"] == second
    print("gdi_bench: the last printed value is taken")


def test_supply_just_past_its_tolerance_fails():
    _, errors = bench.read_figures(log_text(vdd=TT.vdd + 2e-6), TT.vdd, bench.FIGURES)
    assert errors and errors[0].startswith("vdd is")
    _, errors = bench.read_figures(log_text(vdd=TT.vdd + 0.5e-6), TT.vdd, bench.FIGURES)
    assert not errors
    print("gdi_bench: supply tolerance holds at 1 uV")


def test_failed_measure_voids_the_run():
    text = log_text() + "\n meas tran delay_fall trig v(b) val=vexprint9 fall=1 targ v(y) val=vexprint10 rise=1 failed!\n"
    _, errors = bench.read_figures(text, TT.vdd, bench.FIGURES)
    print(f"gdi_bench: failed measure: {errors}")
    assert errors == ["measure delay_fall failed"]


def test_ngspice_error_voids_the_run():
    text = log_text() + '\nError: RHS "-charge_tail * 1.8 * 1e15" invalid\n'
    _, errors = bench.read_figures(text, TT.vdd, bench.FIGURES)
    print(f"gdi_bench: ngspice error: {errors}")
    assert len(errors) == 1 and errors[0].startswith("ngspice: Error: RHS")


def test_chosen_names_are_read_with_the_supply():
    text = f"vdd = {TT.vdd}\nlevel = 0.25\n"
    figures, errors = bench.read_figures(text, TT.vdd, ["level"])
    assert not errors and figures == {"vdd": TT.vdd, "level": 0.25}
    _, errors = bench.read_figures("level = 0.25\n", TT.vdd, ["level"])
    assert errors == ["vdd missing"]
    print("gdi_bench: a caller's names are read, and vdd is always checked")


def test_measure_that_never_crosses_fails_in_ngspice(tmp_path):
    lib, spinit = kit_paths()
    result = bench.run_deck(TT, CASES / "never_crosses.sp", spinit, lib, tmp_path / "run", None,
                            figures=["level"])
    print(f"gdi_bench: measure that never crosses: {result.errors}")
    assert "measure t_cross failed" in result.errors
    assert "level missing" in result.errors


# second simulation of the restorer's trip point and VIL
def test_trip_and_vil_agree_with_a_second_simulation(bench_tt, tmp_path):
    lib, spinit = kit_paths()
    result = bench_tt[0]
    trip, vil = result.figures["trip"], result.figures["vil"]

    # tie the restorer's output to its input, which settles at the trip point
    loop = run_figure(tmp_path / "loop", lib, spinit, CASES / "restorer_loop.sp", "", "trip_loop")
    print(f"gdi_bench: trip {trip:.4f} V from the sweep, {loop:.4f} V from the loop")
    assert abs(loop - trip) < 0.005

    # the restorer's gain is -1 at VIL, read from two operating points 10 mV apart
    control = (f".control\ndc VIN {vil - 0.005:.4f} {vil + 0.005:.4f} 0.01\n"
               "let gain = (v(out)[1] - v(out)[0]) / 0.01\nprint gain\n.endc\n")
    gain = run_figure(tmp_path / "slope", lib, spinit, CASES / "restorer_slope.sp", control, "gain")
    print(f"gdi_bench: gain {gain:.3f} at VIL {vil:.4f} V")
    assert -1.1 < gain < -0.9


# hand estimate of the B-falling restore time
def test_restore_time_agrees_with_a_hand_estimate(bench_tt, tmp_path):
    lib, spinit = kit_paths()
    result = bench_tt[0]
    deck = bench.DEFAULT_DECK.read_text()
    assert "CY y 0 4f" in deck and "2n {vdd} 2.1n 0" in deck, "the deck's load or ramp changed"

    # assist current and the cell's own capacitance on Y, at Y = 0.45 VDD
    current = run_figure(tmp_path / "assist", lib, spinit, CASES / "assist_current.sp", "", "i_assist")
    capacitance = run_figure(tmp_path / "cap", lib, spinit, CASES / "y_capacitance.sp", "", "c_y",
                             includes=[CELL])

    # Start the assist's full current when B reaches 0, half the ramp after
    # B's 50 % point, and charge Y from 0 to 0.9 VDD with it.
    estimate = RAMP / 2 + (LOAD + capacitance) * 0.9 * TT.vdd / current
    measured = result.figures["t_bfall_y90"] * 1e-9
    ratio = measured / estimate
    print(f"gdi_bench: assist {current * 1e6:.1f} uA, cell {capacitance * 1e15:.3f} fF on Y, "
          f"estimate {estimate * 1e9:.4f} ns, bench {measured * 1e9:.4f} ns, ratio {ratio:.3f}")

    # The estimate leaves out the restorer pMOS, which helps, and the restorer
    # nMOS, which fights while N falls. At tt the bench is 13 % slower than the
    # estimate, so a 25 % bound holds it and a factor of 2 either way fails.
    assert 0.8 < ratio < 1.25


# sense of each restore edge
def test_restore_edges_are_not_swapped(bench_tt):
    result, times, b, y = bench_tt
    figures, vdd = result.figures, TT.vdd

    # Y is high 1 ns after B falls and low 1 ns after B rises
    print(f"gdi_bench: Y {figures['yhigh_1ns']:.4f} V after B falls, {figures['ylow_1ns']:.4f} V after B rises")
    assert figures["yhigh_1ns"] > 0.9 * vdd
    assert abs(figures["ylow_1ns"]) < 0.1 * vdd

    # read both delays from the waveform, each from its own edge of B
    b_fall = crossing(times, b, 0.5 * vdd, 0, rising=False)
    b_rise = crossing(times, b, 0.5 * vdd, b_fall, rising=True)
    y_rise = crossing(times, y, 0.9 * vdd, b_fall, rising=True)
    y_fall = crossing(times, y, 0.1 * vdd, b_rise, rising=False)
    fall_delay = (y_rise - b_fall) * 1e9
    rise_delay = (y_fall - b_rise) * 1e9
    print(f"gdi_bench: B falling {fall_delay:.4f} ns from the waveform, {figures['t_bfall_y90']:.4f} ns from the deck")
    print(f"gdi_bench: B rising {rise_delay:.4f} ns from the waveform, {figures['t_brise_y10']:.4f} ns from the deck")
    assert b_rise - b_fall > 2e-6
    assert math.isclose(fall_delay, figures["t_bfall_y90"], rel_tol=0.01)
    assert math.isclose(rise_delay, figures["t_brise_y10"], rel_tol=0.01)

    # The two delays differ by more than the 1 % tolerance at tt, so a swap of
    # the printed names would fail above.
    assert abs(fall_delay - rise_delay) > 0.05 * fall_delay


# deck for the slice cell
def slice_deck(folder, text=None):
    """The deck written for the slice gdif1 from a schematic as the retargeter writes it."""
    schematic = folder / "spice" / f"{SLICE_CELL}.spice"
    schematic.parent.mkdir(parents=True)
    schematic.write_text(text or retarget.slice_schematic(CELL.read_text(), bench.ROW_CELL, SLICE_CELL))
    return bench.write_cell_deck(bench.DEFAULT_DECK, SLICE_CELL, schematic, folder / "bench" / "gdi_bench.sp")


def test_slice_deck_differs_only_in_the_cell(tmp_path):
    row = bench.DEFAULT_DECK.read_text().splitlines()
    written = slice_deck(tmp_path).read_text().splitlines()
    changed = [(old, new) for old, new in zip(row, written) if old != new]
    for old, new in changed:
        print(f"gdi_bench: {old!r} became {new!r}")
    assert len(row) == len(written)
    assert changed == [
        ("* GDI bench for ixora__gdif1_1",
         f"* GDI bench for {SLICE_CELL}, written by benches/gdi_bench.py from benches/gdi_bench.sp; do not edit"),
        (".include ../cells/ixora__gdif1_1.spice", f".include ../spice/{SLICE_CELL}.spice"),
        ("X1 a b 0 0 vpwr vpwr y ixora__gdif1_1", f"X1 a b 0 vpwr y {SLICE_CELL}"),
        ("* Keep wrp and wrn equal to the XRP and XRN widths in ixora__gdif1_1.",
         f"* Keep wrp and wrn equal to the XRP and XRN widths in {SLICE_CELL}."),
    ]


def test_slice_deck_for_a_port_the_row_cell_lacks_fails(tmp_path):
    text = retarget.slice_schematic(CELL.read_text(), bench.ROW_CELL, SLICE_CELL).replace(" VPWR Y", " VDD Y", 1)
    with pytest.raises(bench.DeckError, match=f"{SLICE_CELL} has port VDD, which ixora__gdif1_1 lacks") as caught:
        slice_deck(tmp_path, text)
    print(f"gdi_bench: {caught.value}")

