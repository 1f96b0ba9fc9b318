#!/usr/bin/env python3
# gdif1 A arc behind real drivers

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ixora.models import liberty  # noqa: E402
from ixora.models.characterize import LIBERTY_CORNERS, CharacterizeError, Corner, subckt_ports  # noqa: E402
from ixora.models.ngspice import write_spiceinit  # noqa: E402

# slew (ns) at the input of the inverter that drives A, and the inverters on Y
DRIVER_SLEW_NS = 0.1
LOADS = 4

# the specification's agreement between Liberty and simulation: this share or this time, whichever is larger
SHARE = 0.05
TIME_PS = 2.0

FIGURES = ["a_fall_ps", "a_slew_ps", "b_least_v"]


def load_bench(name):
    """Another bench's runner, as the flip-flop bench loads the GDI bench's."""
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the flip-flop bench reads what signoff hands a command bench
dff_bench = load_bench("dff_bench")


class BenchError(Exception):
    pass


def instance(name, cell, ports, nodes):
    """An instance line, its ports by name; supplies and bulks go to their rails."""
    rails = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
    unknown = [port for port in ports if port not in rails and port not in nodes]
    if unknown:
        raise BenchError(f"{cell} has the port {', '.join(unknown)}, which the bench does not connect")
    return f"{name} {' '.join(nodes.get(port) or rails[port] for port in ports)} {cell}"


def deck_text(corner, header, netlist, cell, driver, thresholds):
    """A falls behind the driver, B is held at 1 by another, Y drives the A inputs of four more."""
    vdd = corner.vdd
    cell_ports, driver_ports = subckt_ports(netlist, cell), subckt_ports(netlist, driver)
    ramp = DRIVER_SLEW_NS * 1e-9 / (thresholds["high"] - thresholds["low"])
    half, low, high = (vdd * thresholds[name] for name in ("half", "low", "high"))
    lines = [f"* {cell}: A falling behind {driver}, B held at 1 by {driver}, at {corner.name}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"vpwr vpwr 0 {vdd:g}",
             f"vin ain 0 pulse(0 {vdd:g} 0.5n {ramp:.6g} {ramp:.6g} 4n 10n)",
             instance("xa", driver, driver_ports, {"A": "ain", "Y": "a"}),
             "vbin bin 0 0",
             instance("xb", driver, driver_ports, {"A": "bin", "Y": "b"}),
             instance("xdut", cell, cell_ports, {"A": "a", "B": "b", "Y": "y"})]
    lines += [instance(f"xl{k}", driver, driver_ports, {"A": "y", "Y": f"l{k}"}) for k in range(LOADS)]
    lines += [".control",
              "tran 1p 3n",
              f"meas tran delay trig v(a) val={half:.6g} fall=1 targ v(y) val={half:.6g} fall=1",
              f"meas tran slew trig v(a) val={high:.6g} fall=1 targ v(a) val={low:.6g} fall=1",
              "meas tran least min v(b) from=0.5n to=3n",
              "let a_fall_ps = delay * 1e12",
              f"let a_slew_ps = slew * 1e12 / {thresholds['derate']:.6g}",
              "let b_least_v = least",
              *[f"print {name}" for name in FIGURES],
              ".endc", ".end", ""]
    return "\n".join(lines)


def library_thresholds(library):
    """Delay and slew thresholds (shares of VDD) of a Liberty's falling edges, and its slew derate."""
    header = liberty.read_kit_header(library)
    return {"half": header.input_threshold("fall"), "low": header.slew_low("fall"),
            "high": header.slew_high("fall"), "derate": header.derate}


def read_figures(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {found[0]}, not a number") from None
    return figures


def table_delay(library, cell, driver, slew_ps):
    """The Liberty's A to Y fall delay (ps) at the A slew and the load of the driver inverters' A pins."""
    tree = liberty.read(library)
    cells = {group.name: group for group in tree.find("cell")}
    for name in (cell, driver):
        if name not in cells:
            raise BenchError(f"{library} has no cell {name}")
    pins = cells[driver].find("pin", "A")
    if not pins or "fall_capacitance" not in pins[0].attributes:
        raise BenchError(f"{library}: {driver} has no fall_capacitance on A")
    load = LOADS * float(pins[0].attributes["fall_capacitance"])
    outputs = cells[cell].find("pin", "Y")
    timings = [group for group in (outputs[0].find("timing") if outputs else [])
               if group.attributes.get("related_pin") == "A"]
    if len(timings) != 1 or len(timings[0].find("cell_fall")) != 1:
        raise BenchError(f"{library}: {cell} has no single A to Y cell_fall table")
    table = liberty.table_of(timings[0].find("cell_fall")[0])
    return table.lookup(slew_ps * 1e-3, load) * 1e3, load * 1e3


def allowance_ps(table_ps):
    return table_ps + max(SHARE * table_ps, TIME_PS)


def run(arguments, environment):
    try:
        given, header, netlist, folder = dff_bench.signoff_corner(environment)
    except dff_bench.SignoffError as error:
        raise BenchError(str(error)) from None
    corner = Corner(given.name, given.model, given.temp, given.vdd)
    library = Path(arguments.liberty.format(label=corner.label))
    if corner.name not in LIBERTY_CORNERS:
        raise BenchError(f"corner {corner.name}: the library has Liberty at {' and '.join(LIBERTY_CORNERS)} only")
    if not library.is_file():
        raise BenchError(f"{library} not found")
    thresholds = library_thresholds(library)

    # run on one thread
    deck = folder / "gdi_driven.sp"
    deck.write_text(deck_text(corner, header, netlist, arguments.cell, arguments.driver, thresholds))
    write_spiceinit(Path(arguments.pdk_root) / "sky130A" / "libs.tech" / "combined" / "spinit", folder)
    log = folder / "ngspice.log"
    with log.open("w") as stream:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=dict(environment, OMP_NUM_THREADS="1"))
    if completed.returncode:
        raise BenchError(f"ngspice exited with {completed.returncode}; see {log}")
    figures = read_figures(log.read_text(errors="replace"))

    table_ps, load_ff = table_delay(library, arguments.cell, arguments.driver, figures["a_slew_ps"])
    print(f"corner {corner.name}: {arguments.cell} A falling behind {arguments.driver}, B held by {arguments.driver}; "
          f"{library} read at A's slew and {LOADS} {arguments.driver} A pins")
    figures.update(load_ff=load_ff, table_ps=table_ps,
                   a_fall_share=figures["a_fall_ps"] / allowance_ps(table_ps))
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="gdif1's A to Y fall delay behind real drivers against its "
                                                 "Liberty, at the corner that signoff sets.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--driver", required=True, help="the inverter that drives A and B and loads Y")
    parser.add_argument("--liberty", required=True, help="Liberty path, with {label} for the corner's name")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)
    try:
        run(arguments, os.environ)
    except (BenchError, CharacterizeError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
