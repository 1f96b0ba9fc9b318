# GDI restorer bench tests

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gdi_restore"

spec = importlib.util.spec_from_file_location("gdi_restore", ROOT / "benches" / "gdi_restore.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TT = bench.CORNERS[0]


def log_text(**overrides):
    values = {name: 0.5 for name in bench.FIGURES}
    values["vdd"] = TT.vdd
    values.update(overrides)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return combined / "sky130.lib.spice", combined / "spinit"


def run_figure(folder, lib, spinit, case, control, name):
    """One figure that a case deck prints at tt."""
    folder.mkdir()
    shutil.copyfile(spinit, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(f"* {case.stem}\n.lib {lib} tt\n.temp 25\n.include {case}\n{control}.end\n")
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert completed.returncode == 0, completed.stdout[-2000:]
    match = re.search(rf"^{name}\s*=\s*(\S+)", completed.stdout, re.MULTILINE)
    assert match, f"{case.name} printed no {name}"
    return float(match.group(1))


# reading the figures a run printed
def test_complete_log_reads_clean():
    figures, errors = bench.read_figures(log_text(), TT.vdd)
    print(f"gdi_restore: {len(figures)} figures read")
    assert not errors and set(figures) == set(bench.FIGURES)


@pytest.mark.parametrize("name", ["t_restore", "trip", "weak0_6ns_inv"])
def test_missing_figure_fails(name):
    _, errors = bench.read_figures(log_text(**{name: None}), TT.vdd)
    print(f"gdi_restore: without {name}: {errors}")
    assert errors == [f"{name} missing"]


@pytest.mark.parametrize("text", ["0.5x", "nan", "inf", "--"])
def test_garbled_figure_fails(text):
    _, errors = bench.read_figures(log_text(trip=text), TT.vdd)
    print(f"gdi_restore: trip = {text}: {errors}")
    assert len(errors) == 1 and errors[0].startswith("trip ")


def test_last_value_of_a_name_wins_in_both_orders():
    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        text = log_text() + f"\ntrip = {first}\ntrip = {second}\n"
        figures, errors = bench.read_figures(text, TT.vdd)
        assert not errors and figures["trip"] == second
    print("gdi_restore: the last printed value is taken")


def test_supply_just_past_its_tolerance_fails():
    _, errors = bench.read_figures(log_text(vdd=TT.vdd + 2e-6), TT.vdd)
    assert errors and errors[0].startswith("vdd is")
    _, errors = bench.read_figures(log_text(vdd=TT.vdd + 0.5e-6), TT.vdd)
    assert not errors
    print("gdi_restore: supply tolerance holds at 1 uV")


def test_restore_window_marker():
    assert bench.format_value(bench.NOT_REACHED, "ns") == "not reached"
    assert bench.format_value(199.99, "ns") == "199.99"
    print("gdi_restore: 1e9 ns reads as not reached")


# second simulation of the restorer's trip point and VIL
def test_trip_and_vil_agree_with_a_second_simulation(tmp_path):
    lib, spinit = kit_paths()
    result = bench.run_deck(TT, bench.DEFAULT_DECK, spinit, lib, tmp_path / "bench", None)
    assert not result.errors, result.errors
    trip, vil = result.figures["trip"], result.figures["vil"]

    # tie the restorer's output to its input, which settles at the trip point
    loop = run_figure(tmp_path / "loop", lib, spinit, CASES / "restorer_loop.sp", "", "trip_loop")
    print(f"gdi_restore: trip {trip:.4f} V from the sweep, {loop:.4f} V from the loop")
    assert abs(loop - trip) < 0.005

    # the restorer's gain is -1 at VIL, read from two operating points 10 mV apart
    control = (f".control\ndc VIN {vil - 0.005:.4f} {vil + 0.005:.4f} 0.01\n"
               "let gain = (v(out)[1] - v(out)[0]) / 0.01\nprint gain\n.endc\n")
    gain = run_figure(tmp_path / "slope", lib, spinit, CASES / "restorer_slope.sp", control, "gain")
    print(f"gdi_restore: gain {gain:.3f} at VIL {vil:.4f} V")
    assert -1.1 < gain < -0.9
