# Driven gdif1 bench tests

import importlib.util
import re
from pathlib import Path

import pytest

from ixora.models import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "ixora__tt_025C_1v80.lib"
CELL = "ixora__gdif1_1"
DRIVER = "ixora__inv_1"

spec = importlib.util.spec_from_file_location("gdi_driven", ROOT / "benches" / "gdi_driven.py")
gdi_driven = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gdi_driven)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text((ROOT / "cells" / f"{CELL}.spice").read_text() + (ROOT / "cells" / f"{DRIVER}.spice").read_text())
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
              "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def arc_table():
    cell = liberty.read(LIBERTY).find("cell", CELL)[0]
    timing = next(group for group in cell.find("pin", "Y")[0].find("timing")
                  if group.attributes.get("related_pin") == "A")
    return liberty.table_of(timing.find("cell_fall")[0])


def driver_load_ff():
    pin = liberty.read(LIBERTY).find("cell", DRIVER)[0].find("pin", "A")[0]
    return gdi_driven.LOADS * float(pin.attributes["fall_capacitance"]) * 1e3


@pytest.mark.parametrize("table, allowed", [(30.0, 32.0), (100.0, 105.0)], ids=["time_wins", "share_wins"])
def test_allowance_is_the_larger_of_share_and_time(table, allowed):
    print(f"gdi_driven: table {table} ps, allowance {gdi_driven.allowance_ps(table)} ps", flush=True)
    assert gdi_driven.allowance_ps(table) == pytest.approx(allowed)


def test_share_just_past_the_limit_misses():
    table = 100.0
    inside = 105.0 / gdi_driven.allowance_ps(table)
    past = 105.2 / gdi_driven.allowance_ps(table)
    print(f"gdi_driven: shares {inside:.4f} and {past:.4f}", flush=True)
    assert inside <= 1 < past


def test_table_delay_at_a_grid_point_and_between():
    table = arc_table()
    load_ff = driver_load_ff()

    # a grid point of slew gives the bilinear value along the load index alone
    j = next(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= load_ff * 1e-3 <= table.index_2[k + 1])
    share = (load_ff * 1e-3 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    by_hand = (table.values[1][j] * (1 - share) + table.values[1][j + 1] * share) * 1e3
    delay, load = gdi_driven.table_delay(LIBERTY, CELL, DRIVER, table.index_1[1] * 1e3)
    print(f"gdi_driven: load {load:.4f} fF, table {delay:.3f} ps, by hand {by_hand:.3f} ps", flush=True)
    assert load == pytest.approx(load_ff)
    assert delay == pytest.approx(by_hand, rel=1e-9)

    # half way between two slews, the mean of the two rows
    middle = (table.index_1[1] + table.index_1[2]) / 2 * 1e3
    upper = (table.values[2][j] * (1 - share) + table.values[2][j + 1] * share) * 1e3
    delay, _ = gdi_driven.table_delay(LIBERTY, CELL, DRIVER, middle)
    assert delay == pytest.approx((by_hand + upper) / 2, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(f'cell ("{DRIVER}")', 'cell ("other_inv")'), f"has no cell {DRIVER}"),
    (lambda text: re.sub(r'(cell \("ixora__gdif1_1"\).*?timing \(\) \{\s*)related_pin : "A"',
                         r'\1related_pin : "C"', text, count=1, flags=re.DOTALL), "no single A to Y cell_fall table"),
    (lambda text: text[:len(text) // 2], "ends early"),
], ids=["no_driver", "no_arc", "cut"])
def test_garbled_liberty_fails(edit, message, tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(edit(LIBERTY.read_text()))
    with pytest.raises((gdi_driven.BenchError, liberty.LibertyError), match=message) as caught:
        gdi_driven.table_delay(path, CELL, DRIVER, 30.0)
    print(f"gdi_driven: {caught.value}", flush=True)


@pytest.mark.parametrize("text, message", [
    ("a_fall_ps = 1.6e+02\na_slew_ps = 3.2e+01\n", "b_least_v 0 times"),
    ("a_fall_ps = 1.6e+02\na_fall_ps = 1.6e+02\na_slew_ps = 3.2e+01\nb_least_v = 1.5\n", "a_fall_ps 2 times"),
    ("a_fall_ps = nan-ish\na_slew_ps = 3.2e+01\nb_least_v = 1.5\n", "not a number"),
], ids=["missing", "twice", "garbled"])
def test_bad_ngspice_output_fails(text, message):
    with pytest.raises(gdi_driven.BenchError, match=message) as caught:
        gdi_driven.read_figures(text)
    print(f"gdi_driven: {caught.value}", flush=True)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
    ({"SIGNOFF_CORNER": "ff", "SIGNOFF_PROCESS": "ff"}, "Liberty at tt and ss only"),
], ids=["no_netlist", "garbled_vdd", "other_corner"])
def test_bad_signoff_environment_fails(changes, message, tmp_path):
    arguments = gdi_driven.argparse.Namespace(cell=CELL, driver=DRIVER, liberty=str(ROOT / "lib" / "ixora__{label}.lib"),
                                              pdk_root="/opt/pdk")
    with pytest.raises(gdi_driven.BenchError, match=message) as caught:
        gdi_driven.run(arguments, environment(tmp_path, **changes))
    print(f"gdi_driven: {caught.value}", flush=True)


def test_missing_liberty_fails(tmp_path):
    arguments = gdi_driven.argparse.Namespace(cell=CELL, driver=DRIVER, liberty=str(tmp_path / "none_{label}.lib"),
                                              pdk_root="/opt/pdk")
    with pytest.raises(gdi_driven.BenchError, match="not found") as caught:
        gdi_driven.run(arguments, environment(tmp_path))
    print(f"gdi_driven: {caught.value}", flush=True)


def test_a_cell_port_the_bench_does_not_know_fails():
    with pytest.raises(gdi_driven.BenchError, match="port C") as caught:
        gdi_driven.instance("x1", "probe", ["A", "C", "VGND", "VPWR", "Y"], {"A": "a", "Y": "y"})
    print(f"gdi_driven: {caught.value}", flush=True)
