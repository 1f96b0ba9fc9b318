# Cell characteriser

import argparse
import concurrent.futures
import dataclasses
import itertools
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ixora.models import liberty, liberty_writer, sequential
from ixora.models.ngspice import deck_head, node, write_spiceinit

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]

# Every cell has these rails. A slice cell ties its bulks inside and has no VNB or VPB.
RAILS = ["VGND", "VPWR"]

# prefix of the row cells in cells/library.toml, and of the row library
ROW_PREFIX = "ixora__"

KNOWN_DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
}

# corners of the locked specification that get Liberty
LIBERTY_CORNERS = ["tt", "ss"]

# window control: first guess, growth on a retry, tries by count
FIRST_GUESS = 0.2e-9
START_DELAY = 10e-12
WINDOW_FACTOR = 3.0
WINDOW_MARGIN = 20e-12
RETRY_GROWTH = 3.0
TRIES = 4
STEPS_PER_WINDOW = 500

# settled output: within this share of the supply of its rail
SETTLED = 0.02

# driven input: the driver's input ramp is doubled and bisected until the pin's slew is within this share
# of the index, from the fastest ramp (s), in at most this many runs, each with this many steps per index slew
DRIVEN_TOLERANCE = 0.005
DRIVEN_FASTEST = 1e-12
DRIVEN_RUNS = 40
DRIVEN_RESOLUTION = 40

FUNCTION_TOKENS = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


class CharacterizeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def label(self):
        """Kit-style corner name, as in tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


@dataclasses.dataclass
class CellSpec:
    name: str
    function: str
    kit: str
    inputs: list
    output: str = "Y"
    supplies: tuple = tuple(SUPPLIES)
    schematic: Path = None
    lef: Path = None
    clock: str = None           # a flip-flop's clocked_on pin
    next_state: str = None      # and its data pin
    storage: tuple = ()         # and its storage nodes, by their schematic names
    driver: str = None          # the cell that drives the driven inputs, an inverter of the library
    driven: tuple = ()          # inputs held and switched through the driver, not by a source
    driver_schematic: Path = None

    @property
    def sequential(self):
        return self.clock is not None


@dataclasses.dataclass
class Arc:
    pin: str
    edge: str            # input edge: rise or fall
    out_edge: str        # output edge
    sense: str           # positive_unate or negative_unate
    states: list         # side states: dicts of the other inputs


@dataclasses.dataclass
class Point:
    delay: float
    slew: float
    energy: float
    charge: float
    window: float
    tries: int


# boolean function

def compile_function(text, inputs):
    """Evaluator of a function written with ! & | and parentheses."""
    pieces = []
    position = 0
    while position < len(text):
        match = FUNCTION_TOKENS.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise CharacterizeError(f"function '{text}' has an unknown symbol at '{text[position:]}'")
        name, symbol = match.groups()
        if name:
            if name not in inputs:
                raise CharacterizeError(f"function '{text}' names {name}, which is not an input")
            pieces.append(f"values['{name}']")
        else:
            pieces.append({"!": " not ", "&": " and ", "|": " or "}.get(symbol, symbol))
        position = match.end()
    expression = "".join(pieces).strip()
    try:
        code = compile(expression, "<function>", "eval")
    except SyntaxError as error:
        raise CharacterizeError(f"function '{text}' does not parse") from error
    return lambda values: bool(eval(code, {"__builtins__": {}}, {"values": values}))


def find_arcs(spec):
    """Every input edge that moves the output, with the side states that let it."""
    evaluate = compile_function(spec.function, spec.inputs)
    arcs = []
    for pin in spec.inputs:
        others = [name for name in spec.inputs if name != pin]
        sensitizing = []
        senses = set()
        for bits in itertools.product([0, 1], repeat=len(others)):
            state = dict(zip(others, bits))
            low = evaluate({**state, pin: 0})
            high = evaluate({**state, pin: 1})
            if low != high:
                sensitizing.append(state)
                senses.add("positive_unate" if high else "negative_unate")
        if not sensitizing:
            continue
        if len(senses) != 1:
            raise CharacterizeError(f"{spec.name}: {pin} is not unate")
        sense = senses.pop()
        for edge in ("rise", "fall"):
            out_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            arcs.append(Arc(pin, edge, out_edge, sense, sensitizing))
    return arcs


# inputs of the run

def read_cells(path, schematic_pattern="cells/{cell}.spice", names=None, prefix=ROW_PREFIX,
               lef_pattern="lef/{cell}.lef"):
    """Cells named prefix + X, each with the function, kit cell and pins of the row cell ixora__X in the list."""
    rows = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("cell", [])}
    if names is None:
        strays = [row for row in rows if not row.startswith(ROW_PREFIX)]
        if strays:
            raise CharacterizeError(f"{path}: cell {', '.join(strays)} does not start with {ROW_PREFIX}")
        names = [prefix + row[len(ROW_PREFIX):] for row in rows]

    specs = []
    for name in names:
        if not name.startswith(prefix):
            raise CharacterizeError(f"{name} does not start with the library's prefix {prefix}")
        row = ROW_PREFIX + name[len(prefix):]
        if row not in rows:
            raise CharacterizeError(f"{name}: {path} has no row cell {row}")
        entry = rows[row]

        # take the ports from the cell's own schematic, where the supplies may differ from the row cell's
        schematic = Path(schematic_pattern.format(cell=name))
        if not schematic.is_file():
            raise CharacterizeError(f"{name}: schematic {schematic} not found")
        ports = subckt_ports(schematic, name)
        output = entry.get("output", "Y")
        missing = [port for port in [*RAILS, output] if port not in ports]
        if missing:
            raise CharacterizeError(f"{name}: schematic {schematic} has no port {', '.join(missing)}")
        inputs = [port for port in ports if port not in SUPPLIES and port != output]
        supplies = tuple(port for port in SUPPLIES if port in ports)
        spec = CellSpec(name, entry["function"], entry["kit"], inputs, output, supplies, schematic,
                        Path(lef_pattern.format(cell=name)))
        if "clocked_on" in entry or "next_state" in entry:
            spec = flip_flop_spec(spec, entry, path)
        if "driver" in entry or "driven" in entry:
            spec = driven_spec(spec, entry, path, rows, schematic_pattern, prefix)
        specs.append(spec)
    return specs


def driven_spec(spec, entry, path, rows, schematic_pattern, prefix):
    """A cell entry with driven inputs: each is held and switched through the library's own inverter."""
    where = f"{spec.name}: {path}"
    driver, driven = entry.get("driver"), entry.get("driven")
    if not driven or not isinstance(driven, list) or not driver:
        raise CharacterizeError(f"{where}: a cell with driven inputs names its driver and lists the inputs")
    strays = [pin for pin in driven if pin not in spec.inputs]
    if strays:
        raise CharacterizeError(f"{where}: driven {', '.join(map(str, strays))} is not an input of "
                                f"{', '.join(spec.inputs)}")
    if spec.sequential:
        raise CharacterizeError(f"{where}: a flip-flop's inputs are not driven through a cell")
    row = rows.get(driver)
    if row is None or not driver.startswith(ROW_PREFIX):
        raise CharacterizeError(f"{where}: driver {driver} is not a row cell of {path}")
    if row.get("function", "").replace(" ", "") != "!A" or row.get("output", "Y") != "Y":
        raise CharacterizeError(f"{where}: driver {driver} is not an inverter (Y = !A)")

    # the driver of a slice cell is the slice library's own inverter
    name = prefix + driver[len(ROW_PREFIX):]
    schematic = Path(schematic_pattern.format(cell=name))
    if not schematic.is_file():
        raise CharacterizeError(f"{where}: schematic {schematic} of the driver {name} not found")
    return dataclasses.replace(spec, driver=name, driven=tuple(driven), driver_schematic=schematic)


def flip_flop_spec(spec, entry, path):
    """A cell entry with clocked_on, next_state and storage: a positive-edge D flip-flop."""
    where = f"{spec.name}: {path}"
    clock, data, storage = entry.get("clocked_on"), entry.get("next_state"), entry.get("storage")
    if clock not in spec.inputs or data not in spec.inputs:
        raise CharacterizeError(f"{where} names clocked_on {clock} and next_state {data}, "
                                f"which must be inputs of {', '.join(spec.inputs)}")
    if sorted(spec.inputs) != sorted([clock, data]):
        raise CharacterizeError(f"{where}: a flip-flop has the inputs {clock} and {data} alone, "
                                f"not {', '.join(spec.inputs)}")
    if not storage or not all(isinstance(node, str) and node for node in storage):
        raise CharacterizeError(f"{where}: a flip-flop lists its storage nodes")
    return dataclasses.replace(spec, clock=clock, next_state=data, storage=tuple(storage))


def read_library(config):
    """Cell list, schematic pattern and LEF pattern of the configuration's [library]."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    library = data.get("library", {})
    names = library.get("cells")
    if not names:
        raise CharacterizeError(f"{config}: [library] lists no cells")
    schematic = library.get("schematic")
    if not schematic or "{cell}" not in schematic:
        raise CharacterizeError(f"{config}: [library] has no schematic pattern with {{cell}}")
    lefs = [pattern for pattern in library.get("lef", []) if "{cell}" in pattern]
    if len(lefs) != 1:
        raise CharacterizeError(f"{config}: [library] has {len(lefs)} LEF patterns with {{cell}}, not one")

    # refuse a listed cell's own views, which the patterns would not give; other [[cell]] entries,
    # such as a test array, are not characterised
    for entry in data.get("cell", []):
        if entry.get("name") not in names:
            continue
        for key in ("schematic", "lef"):
            if key in entry:
                raise CharacterizeError(f"{config}: cell {entry.get('name')} sets its own {key}, "
                                        f"which the characteriser does not read")
    return names, schematic, lefs[0]


def read_spice_options(config):
    """The [spice] options of the configuration, which its checks simulate with too."""
    data = tomllib.loads(Path(config).read_text())
    return data.get("spice", {}).get("options", "")


def read_corners(config):
    """tt and ss of the configuration, from its locked limits."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    include = data.get("include")
    if include:
        corners = tomllib.loads((Path(include)).read_text()).get("corner", []) + corners
    found = {}
    for entry in corners:
        if "process" in entry:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]))
    missing = [name for name in LIBERTY_CORNERS if name not in found]
    if missing:
        raise CharacterizeError(f"{config}: no corner {', '.join(missing)}")
    return [found[name] for name in LIBERTY_CORNERS]


def subckt_ports(path, cell):
    if not path.is_file():
        raise CharacterizeError(f"{cell}: netlist {path} not found")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacterizeError(f"{cell}: {path} has no subcircuit {cell}")


def check_netlist(path, cell, expected_ports):
    """Ports of an extracted netlist, after checking its lines and devices."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{cell}: extracted netlist {path} not found")
    ports = None
    ended = False
    devices = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{cell}: {path} line {number}"
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise CharacterizeError(f"{where}: unexpected subcircuit '{' '.join(words[:2])}'")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise CharacterizeError(f"{where}: line outside the subcircuit")
        elif head.startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130")), None)
            if model is None or model not in KNOWN_DEVICES:
                raise CharacterizeError(f"{where}: unknown device {model or words[0]}")
            devices += 1
        elif head.startswith("c") and len(words) == 4:
            try:
                float(words[3])
            except ValueError as error:
                raise CharacterizeError(f"{where}: garbled capacitor value '{words[3]}'") from error
        else:
            raise CharacterizeError(f"{where}: garbled line '{line.strip()}'")
    if ports is None or not ended:
        raise CharacterizeError(f"{cell}: {path} has no complete subcircuit {cell}")
    missing = [port for port in expected_ports if port not in ports]
    if missing:
        raise CharacterizeError(f"{cell}: extracted netlist lacks port {', '.join(missing)}")
    extra = [port for port in ports if port not in expected_ports]
    if extra:
        raise CharacterizeError(f"{cell}: extracted netlist has unknown port {', '.join(extra)}")
    if devices == 0:
        raise CharacterizeError(f"{cell}: extracted netlist has no device")
    return ports


# deck

def full_ramp(slew, header, edge):
    """0 to 100 % time in seconds of a straight ramp whose thresholds span slew (ns)."""
    return slew * 1e-9 * header.derate / (header.slew_high(edge) - header.slew_low(edge))


def source_line(pin, level, vdd):
    value = vdd if level else 0.0
    return f"v{pin.lower()} {pin.lower()} 0 pulse({value:g} {value:g} 0 1e-12 1e-12 1 2)"


@dataclasses.dataclass(frozen=True)
class Driver:
    cell: str
    ports: list
    netlist: Path


def driven_lines(pin, level, vdd, driver):
    """A pin behind the driver: its source on the driver's input, at the opposite level, and a current sense."""
    name = pin.lower()
    nodes = {"A": f"{name}_drive", "Y": f"{name}_driven", "VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
    if any(port not in nodes for port in driver.ports):
        raise CharacterizeError(f"driver {driver.cell} has ports {' '.join(driver.ports)}, not A, Y and supplies")
    instance = " ".join(nodes[port] for port in driver.ports)
    value = 0.0 if level else vdd
    return [f"v{name} {name}_drive 0 pulse({value:g} {value:g} 0 1e-12 1e-12 1 2)",
            f"x{name}_driver {instance} {driver.cell}",
            f"v{name}_pin {name} {name}_driven 0"]


def input_lines(spec, vdd, driver):
    """Every input at 0: a source, or a source behind the driver for a driven input."""
    lines = []
    if spec.driven:
        if driver is None:
            raise CharacterizeError(f"{spec.name}: driven {', '.join(spec.driven)} but no driver netlist")
        lines += [f".include {driver.netlist}", f"vdrive vdrive 0 {vdd:g}"]
    for pin in spec.inputs:
        lines += driven_lines(pin, 0, vdd, driver) if pin in spec.driven else [source_line(pin, 0, vdd)]
    return lines


def source_level(spec, pin, level, vdd):
    """The voltage of an input's source that puts the input at level."""
    if pin in spec.driven:
        level = not level
    return vdd if level else 0.0


def pin_current(spec, pin):
    """The current out of an input pin: its source's, or its sense's behind a driver."""
    return f"i(v{pin.lower()}_pin)" if pin in spec.driven else f"i(v{pin.lower()})"


def pulse(start, end, delay, ramp, width=1.0, period=2.0):
    return f"[ {start:.6g} {end:.6g} {delay:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g} ]"


def circuit_lines(spec, corner, ports, netlist, lib, options, driver, load):
    """Deck head, inputs, the cell and its load (F), up to the opening of the control block."""
    lines = deck_head(spec.name, corner, netlist, lib, options)
    lines += input_lines(spec, corner.vdd, driver)
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {spec.name}")
    lines.append(f"cload {spec.output.lower()} 0 {load:.6g}")
    return lines + [".control", "set noaskquit"]


def write_deck(spec, corner, ports, netlist, lib, arcs, index_1, index_2, header, lead_in=None, points=None,
               options="", driver=None, ramps=None):
    """ngspice deck with one control loop over arcs, side states and table points.

    ramps gives a driven input's driver ramp (s) for each (pin, edge) and slew index.
    """
    vdd = corner.vdd
    lines = circuit_lines(spec, corner, ports, netlist, lib, options, driver, 1e-15)

    out = spec.output.lower()
    for a, arc in enumerate(arcs):
        pin = arc.pin.lower()
        for s, state in enumerate(arc.states):
            lines.append(f"* arc {a}: {arc.pin} {arc.edge}, side state {s}")
            lines += side_commands(spec, state, vdd)
            for j in range(len(index_2)):
                lines.append(f"set est{j} = {FIRST_GUESS:g}")
            for i, slew in enumerate(index_1):
                start, end = (source_level(spec, arc.pin, level, vdd) for level in
                              ((0, 1) if arc.edge == "rise" else (1, 0)))
                ramp = source_ramp = full_ramp(slew, header, arc.edge)
                if arc.pin in spec.driven:
                    if ramps is None or len(ramps.get((arc.pin, arc.edge), [])) != len(index_1):
                        raise CharacterizeError(f"{spec.name}: no driver ramps for {arc.pin} {arc.edge}")
                    ramp = ramps[(arc.pin, arc.edge)][i]
                # Step a driven point as finely as the same point from a source. The driver's input ramp
                # can be twenty times the pin's edge, and a step taken from the whole window misses the output's.
                spare = max(0.0, edge_start(ramp, lead_in) + ramp - edge_start(source_ramp, lead_in) - source_ramp)
                if lead_in is None:
                    wave = pulse(start, end, START_DELAY, ramp)
                else:
                    # hold the opposite level first, then the initial one for lead_in
                    wave = pulse(end, start, START_DELAY, ramp, width=lead_in, period=1.0)
                lines.append(f"alter @v{pin}[pulse] = {wave}")
                for j, load in enumerate(index_2):
                    if points is not None and (i, j) not in points:
                        continue
                    lines += point_commands(a, s, i, j, arc, pin, out, load, index_2, vdd, header, ramp,
                                            edge_start(ramp, lead_in), pin_current(spec, arc.pin), spare)
    lines += leakage_commands(spec, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def side_commands(spec, state, vdd):
    lines = []
    for name, level in state.items():
        value = source_level(spec, name, level, vdd)
        lines.append(f"alter @v{name.lower()}[pulse] = {pulse(value, value, 0, 1e-12)}")
    return lines


def write_driver_deck(spec, corner, ports, netlist, lib, arcs, index_1, index_2, header, driver, options=""):
    """ngspice deck that finds, for each driven edge and index slew, the driver ramp that gives the pin that slew.

    The pin's slew is set at the arc's first side state and the first load. Where even the fastest ramp
    gives a slower edge than the index, the run keeps the fastest ramp.
    """
    vdd = corner.vdd
    lines = circuit_lines(spec, corner, ports, netlist, lib, options, driver, index_2[0] * 1e-12)
    for arc in arcs:
        if arc.pin not in spec.driven:
            continue
        pin = arc.pin.lower()
        start, end = (source_level(spec, arc.pin, level, vdd) for level in ((0, 1) if arc.edge == "rise" else (1, 0)))
        low, high = vdd * header.slew_low(arc.edge), vdd * header.slew_high(arc.edge)
        first, second = (low, high) if arc.edge == "rise" else (high, low)
        for i, slew in enumerate(index_1):
            target = slew * 1e-9
            wave = f"[ {start:.6g} {end:.6g} {START_DELAY:.6g} $&ramp $&ramp 1 2 ]"
            lines += [f"* {arc.pin} {arc.edge} at slew {slew:g} ns", *side_commands(spec, arc.states[0], vdd),
                      f"let target = {target:.6g}",
                      f"let ramp = {DRIVEN_FASTEST:.6g}",
                      "let fastest = 1",
                      "let slower = 0",
                      "let faster = 0",
                      "let runs = 0",
                      "let done = 0",
                      "while done = 0",
                      f"  alter @v{pin}[pulse] = {wave}",
                      f"  let tstop = {START_DELAY:.6g} + ramp + 4 * target + 1e-9",
                      f"  let tmax = target / {DRIVEN_RESOLUTION}",
                      "  tran $&tmax $&tstop 0 $&tmax",
                      "  let measured = 1e30",
                      f"  meas tran measured trig v({pin}) val={first:.6g} {arc.edge}=1 "
                      f"targ v({pin}) val={second:.6g} {arc.edge}=1",
                      f"  let measured = measured / {header.derate:.6g}",
                      '  set slew = "$&measured"',
                      "  let runs = runs + 1",
                      f"  if abs(measured - target) <= {DRIVEN_TOLERANCE:g} * target",
                      "    let done = 1",
                      "  else",
                      "    if measured > target",
                      "      if fastest = 1",
                      "        let done = 2",
                      "      else",
                      "        let slower = ramp",
                      "        let ramp = (faster + slower) / 2",
                      "      end",
                      "    else",
                      "      let faster = ramp",
                      "      if fastest = 1",
                      f"        let ramp = {full_ramp(slew, header, arc.edge):.6g}",
                      "      else",
                      "        if slower = 0",
                      "          let ramp = 2 * ramp",
                      "        else",
                      "          let ramp = (faster + slower) / 2",
                      "        end",
                      "      end",
                      "    end",
                      "  end",
                      "  let fastest = 0",
                      f"  if done = 0 & runs >= {DRIVEN_RUNS}",
                      "    let done = 3",
                      "  end",
                      "  destroy all",
                      "end",
                      f'echo "K {arc.pin} {arc.edge} {i} $&done $&ramp $slew $&runs"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_driver_output(text, spec, corner, arcs, index_1):
    """Driver ramps and pin slews (s) for each driven (pin, edge), from the standard output of one run."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "K" and len(words) == 8:
            found[(words[1], words[2], words[3])] = words[4:]
    ramps, slews, reached = {}, {}, {}
    for arc in arcs:
        if arc.pin not in spec.driven:
            continue
        key = (arc.pin, arc.edge)
        ramps[key], slews[key], reached[key] = [], [], []
        for i, slew in enumerate(index_1):
            where = f"{spec.name} at {corner.name}: {arc.pin} {arc.edge} behind {spec.driver} at slew {slew:g} ns"
            words = found.get((arc.pin, arc.edge, str(i)))
            if words is None:
                raise CharacterizeError(f"{where}: ngspice gave no driver ramp")
            try:
                done, ramp, measured, runs = (float(word) for word in words)
            except ValueError as error:
                raise CharacterizeError(f"{where}: unparsed driver ramp '{' '.join(words)}'") from error
            if done not in (1, 2) or measured >= 1e29:
                raise CharacterizeError(f"{where}: no driver ramp gave the pin that slew in {int(runs)} runs")
            target = slew * 1e-9
            if (done == 1 and abs(measured - target) > DRIVEN_TOLERANCE * target) or (done == 2 and measured <= target):
                raise CharacterizeError(f"{where}: ngspice reports the pin's slew {measured * 1e9:.6g} ns "
                                        f"{'as' if done == 1 else 'as slower than'} the index")
            ramps[key].append(ramp)
            slews[key].append(measured)
            reached[key].append(done == 1)
    return ramps, slews, reached


def edge_start(ramp, lead_in):
    """Time at which the measured input edge begins."""
    return START_DELAY if lead_in is None else START_DELAY + ramp + lead_in


def point_commands(a, s, i, j, arc, pin, out, load, index_2, vdd, header, ramp, begin, current, spare):
    """Control lines of one table point; spare (s) is the time of the window left out of its step."""
    # size the window from the point one slew lower, or in the first row from the point one load lower
    if i == 0 and j > 0:
        scale, previous = load / index_2[j - 1], f"$est{j - 1}"
    else:
        scale, previous = 1.0, f"$est{j}"
    trig, targ = arc.edge, arc.out_edge
    in_level = vdd * header.input_threshold(arc.edge)
    out_level = vdd * header.output_threshold(arc.out_edge)
    low = vdd * header.slew_low(arc.out_edge)
    high = vdd * header.slew_high(arc.out_edge)
    first, second = (low, high) if arc.out_edge == "rise" else (high, low)
    rail = vdd if arc.out_edge == "rise" else 0.0
    return [
        f"alter @cload[capacitance] = {load * 1e-12:.6g}",
        f"let tstop = {begin + ramp + WINDOW_MARGIN:.6g} + {WINDOW_FACTOR * scale:.6g} * {previous}",
        "let tries = 0",
        "let ok = 0",
        "while ok = 0",
        f"  let tmax = (tstop - {spare:.6g}) / {STEPS_PER_WINDOW}",
        "  tran $&tmax $&tstop 0 $&tmax",
        "  let tdel = 1e30",
        "  let tslew = 1e30",
        f"  meas tran tdel trig v({pin}) val={in_level:.6g} {trig}=1 targ v({out}) val={out_level:.6g} {targ}=1",
        f"  meas tran tslew trig v({out}) val={first:.6g} {targ}=1 targ v({out}) val={second:.6g} {targ}=1",
        f"  meas tran qsupply integ i(vpwr) from={begin:.6g}",
        f"  meas tran qinput integ {current} from={begin:.6g}",
        f"  meas tran vstart find v({out}) at={begin:.6g}",
        f"  let vend = v({out})[length(v({out})) - 1]",
        f"  meas tran istart find i(vpwr) at={begin:.6g}",
        f"  meas tran jstart find {current} at={begin:.6g}",
        f"  if tdel < 1e29 & tslew < 1e29 & abs(vend - {rail:.6g}) < {SETTLED * vdd:.6g}",
        "    let ok = 1",
        "  else",
        "    let tries = tries + 1",
        f"    if tries >= {TRIES}",
        "      break",
        "    end",
        f"    let tstop = tstop * {RETRY_GROWTH:g}",
        "  end",
        "end",
        f'echo "R {a} {s} {i} {j} $&ok $&tdel $&tslew $&qsupply $&qinput $&istart $&jstart $&vstart $&vend $&tstop $&tries"',
        "if ok = 1",
        "  let next = abs(tdel) + tslew",
        f'  set est{j} = "$&next"',
        "else",
        "  quit",
        "end",
        "destroy all",
    ]


def leakage_commands(spec, vdd):
    lines = []
    for bits in itertools.product([0, 1], repeat=len(spec.inputs)):
        label = "".join(str(bit) for bit in bits)
        lines += side_commands(spec, dict(zip(spec.inputs, bits)), vdd)
        lines.append("op")
        lines.append("let isupply = i(vpwr)")
        names = []
        for pin in spec.inputs:
            lines.append(f"let i{pin.lower()} = {pin_current(spec, pin)}")
            names.append(f"$&i{pin.lower()}")
        lines.append(f'echo "L {label} $&isupply {" ".join(names)}"')
        lines.append("destroy all")
    return lines


# results

def parse_output(text, spec, corner, arcs, index_1, index_2, header, points=None, lead_in=None, ramps=None):
    """Per-state point tables and leakage from the standard output of one run."""
    vdd = corner.vdd
    found = {}
    leakage = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "R" and len(words) == 16:
            a, s, i, j = (int(word) for word in words[1:5])
            found[(a, s, i, j)] = words[5:]
        elif words[0] == "L" and len(words) == 3 + len(spec.inputs):
            try:
                leakage[words[1]] = [float(word) for word in words[2:]]
            except ValueError as error:
                raise CharacterizeError(f"{spec.name} at {corner.name}: unparsed leakage line '{line}'") from error

    tables = []
    for a, arc in enumerate(arcs):
        per_state = []
        for s, state in enumerate(arc.states):
            # static currents after the edge, from the operating point of the final inputs
            final = {**state, arc.pin: 1 if arc.edge == "rise" else 0}
            currents = leakage.get("".join(str(final[pin]) for pin in spec.inputs))
            static = None if currents is None else (currents[0], currents[1 + spec.inputs.index(arc.pin)])
            table = [[None] * len(index_2) for _ in index_1]
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    if points is not None and (i, j) not in points:
                        continue
                    where = (f"{spec.name} at {corner.name}: arc {arc.pin} {arc.edge} "
                             f"(side state {state_text(state)}) at slew {slew:g} ns, load {load:g} pF")
                    words = found.get((a, s, i, j))
                    if words is None:
                        raise CharacterizeError(f"{where}: ngspice gave no result")
                    if arc.pin in spec.driven:
                        ramp = ramps[(arc.pin, arc.edge)][i]
                    else:
                        ramp = full_ramp(slew, header, arc.edge)
                    table[i][j] = point_of(words, where, arc, ramp, vdd, lead_in, static, load)
            per_state.append(table)
        tables.append(per_state)

    for bits in itertools.product([0, 1], repeat=len(spec.inputs)):
        label = "".join(str(bit) for bit in bits)
        if label not in leakage:
            raise CharacterizeError(f"{spec.name} at {corner.name}: no leakage for inputs {label}")
    return tables, leakage


def point_of(words, where, arc, ramp, vdd, lead_in, static, load):
    try:
        ok, delay, slew_out, q_supply, q_input, i_start, j_start, v_start, v_end, window, tries = (
            float(word) for word in words)
    except ValueError as error:
        raise CharacterizeError(f"{where}: unparsed result '{' '.join(words)}'") from error
    if ok != 1:
        if delay >= 1e29 or slew_out >= 1e29:
            raise CharacterizeError(f"{where}: the output never crossed its thresholds in {int(tries)} windows "
                                    f"up to {window * 1e9:.3g} ns")
        raise CharacterizeError(f"{where}: the output did not settle at its rail in {int(tries)} windows "
                                f"up to {window * 1e9:.3g} ns")

    if static is None:
        raise CharacterizeError(f"{where}: ngspice gave no operating point for the final inputs")

    # take leakage out: the start current up to the input's midpoint, the final state's after it
    # (the current at the window's last time point is not used: it carries the solver's step noise)
    begin = edge_start(ramp, lead_in)
    middle = begin + ramp / 2
    static_supply = i_start * (middle - begin) + static[0] * (window - middle)
    static_input = j_start * (middle - begin) + static[1] * (window - middle)
    energy = -vdd * (q_supply - static_supply)
    # take out the charge that the supply put on the load
    if arc.out_edge == "rise":
        energy -= load * 1e-12 * vdd * (v_end - v_start)
    charge = -(q_input - static_input)
    return Point(delay, slew_out, energy, charge, window, int(tries))


def state_text(state):
    return " ".join(f"{name}={level}" for name, level in state.items()) or "none"


# one cell at one corner

@dataclasses.dataclass
class CellResult:
    spec: CellSpec
    corner: Corner
    arcs: list
    tables: list
    leakage: dict
    index_1: list
    index_2: list
    seconds: float
    driven_slews: dict = dataclasses.field(default_factory=dict)   # (pin, edge): pin slews (s) by slew index
    driven_reached: dict = dataclasses.field(default_factory=dict)  # (pin, edge): index slew met, by slew index


def run_ngspice(folder, deck_text, spinit):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(spinit, folder)
    (folder / "deck.sp").write_text(deck_text)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.out").write_text(completed.stdout + completed.stderr)
    return completed


def characterize_cell(spec, corner, netlist, ports, lib, spinit, kit_liberty, header, folder,
                      lead_in=None, points=None, arc_filter=None, options="", indices=None):
    """One cell at one corner; indices (slews in ns, loads in pF) replace the kit cell's."""
    started = time.monotonic()
    index_1, index_2 = indices or liberty.read_kit_indices(kit_liberty, spec.kit)
    arcs = find_arcs(spec)
    if arc_filter is not None:
        arcs = [arc for arc in arcs if arc_filter(arc)]

    # find the driver ramp of each driven edge first, in a run of its own
    driver, ramps, slews, reached = None, None, {}, {}
    if spec.driven:
        driver = driver_of(spec, netlist)
        deck = write_driver_deck(spec, corner, ports, Path(netlist).resolve(), lib, arcs, index_1, index_2,
                                 header, driver, options=options)
        completed = run_ngspice(Path(folder) / "driver", deck, spinit)
        try:
            ramps, slews, reached = parse_driver_output(completed.stdout, spec, corner, arcs, index_1)
        except CharacterizeError as error:
            tail = "\n".join(completed.stdout.splitlines()[-20:])
            raise CharacterizeError(f"{error} (ngspice exited with {completed.returncode})\n{tail}") from error

    deck = write_deck(spec, corner, ports, Path(netlist).resolve(), lib, arcs, index_1, index_2, header,
                      lead_in=lead_in, points=points, options=options, driver=driver, ramps=ramps)
    completed = run_ngspice(folder, deck, spinit)

    # a failed point ends the run, and parsing names it
    tail = "\n".join(completed.stdout.splitlines()[-20:])
    try:
        tables, leakage = parse_output(completed.stdout, spec, corner, arcs, index_1, index_2, header,
                                       points=points, lead_in=lead_in, ramps=ramps)
    except CharacterizeError as error:
        if completed.returncode != 0 and "\nR " not in completed.stdout:
            raise CharacterizeError(f"{spec.name} at {corner.name}: ngspice exited with {completed.returncode}"
                                    f"\n{tail}") from error
        raise
    if completed.returncode != 0:
        raise CharacterizeError(f"{spec.name} at {corner.name}: ngspice exited with {completed.returncode}\n{tail}")
    return CellResult(spec, corner, arcs, tables, leakage, index_1, index_2, time.monotonic() - started,
                      slews, reached)


def driver_of(spec, netlist):
    """The driver of a cell's driven inputs, extracted beside the cell's own netlist."""
    path = Path(netlist).parent / f"{spec.driver}.spice"
    ports = check_netlist(path, spec.driver, subckt_ports(spec.driver_schematic, spec.driver))
    return Driver(spec.driver, ports, path.resolve())


# flip-flops

@dataclasses.dataclass
class FlipFlopResult:
    spec: CellSpec
    corner: Corner
    figures: sequential.Result
    indices: sequential.Indices
    seconds: float


def flip_flop_indices(kit_liberty, spec, indices=None):
    """The kit cell's delay and constraint indices; indices given in their place must lie within them."""
    slews, loads = liberty.read_kit_indices(kit_liberty, spec.kit)
    clock_slews, data_slews = liberty.read_kit_constraint_indices(kit_liberty, spec.kit)
    kit = sequential.Indices(slews, loads, clock_slews, data_slews)
    if indices is None:
        return kit
    for name in ("delay_slews", "loads", "clock_slews", "data_slews"):
        values, bounds = getattr(indices, name), getattr(kit, name)
        outside = [value for value in values if not bounds[0] <= value <= bounds[-1]]
        if outside or not values:
            raise CharacterizeError(f"{spec.name}: {name.replace('_', ' ')} {', '.join(f'{v:g}' for v in outside)} "
                                    f"outside the kit index of {spec.kit}, {bounds[0]:g} to {bounds[-1]:g}")
    return indices


def between(index, values, at):
    """Value at a point within an index, linear between its neighbours."""
    if at in index:
        return values[index.index(at)]
    for k in range(len(index) - 1):
        if index[k] <= at <= index[k + 1]:
            share = (at - index[k]) / (index[k + 1] - index[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise CharacterizeError(f"{at:g} lies outside the index {index[0]:g} to {index[-1]:g}")


def netlist_nets(path):
    """Every word of a netlist's element lines but parameters, a superset of its nets."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"netlist {path} not found")
    nets = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrcmv":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def characterize_flip_flop(spec, corner, netlist, ports, lib, spinit, kit_liberty, header, folder, options="",
                           selection=None, indices=None):
    """One flip-flop at one corner in one ngspice run; indices replace the kit cell's, within them."""
    started = time.monotonic()
    indices = flip_flop_indices(kit_liberty, spec, indices)
    _, kit_loads = liberty.read_kit_indices(kit_liberty, spec.kit)
    transitions = liberty.read_kit_transitions(kit_liberty, spec.kit, spec.output)
    kit = sequential.KitTiming(liberty.read_kit_delay(kit_liberty, spec.kit, spec.output),
                               tuple(between(kit_loads, transitions, load) for load in indices.loads))
    missing = [node for node in spec.storage if node not in netlist_nets(netlist)]
    if missing:
        raise CharacterizeError(f"{spec.name}: netlist {netlist} has no storage node {', '.join(missing)}")
    try:
        deck = sequential.write_deck(spec, corner, ports, Path(netlist).resolve(), lib, header, indices, kit,
                                     options=options, selection=selection)
    except sequential.SequentialError as error:
        raise CharacterizeError(f"{spec.name} at {corner.name}: {error}") from error
    completed = run_ngspice(folder, deck, spinit)
    tail = "\n".join(completed.stdout.splitlines()[-20:])
    try:
        figures = sequential.parse_output(completed.stdout, spec, corner.vdd, header, indices, kit, selection)
    except sequential.SequentialError as error:
        message = f"{spec.name} at {corner.name}: {error}"
        if completed.returncode != 0:
            message += f" (ngspice exited with {completed.returncode})\n{tail}"
        raise CharacterizeError(message) from error
    if completed.returncode != 0:
        raise CharacterizeError(f"{spec.name} at {corner.name}: ngspice exited with {completed.returncode}\n{tail}")
    return FlipFlopResult(spec, corner, figures, indices, time.monotonic() - started)


# the whole library

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterizeError("PDK_ROOT is not set")
    root = Path(pdk_root) / "sky130A"
    combined = root / "libs.tech" / "combined"
    return combined / "sky130.lib.spice", combined / "spinit", root / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def extract(config, cells, folder, signoff="signoff"):
    folder = Path(folder)
    command = [signoff, "extract", str(config), *cells, "--to", str(folder / "extracted"),
               "--out", str(folder / "extract")]
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0:
        raise CharacterizeError(f"signoff extract failed:\n{completed.stdout[-2000:]}{completed.stderr[-2000:]}")
    return folder / "extracted"


def library_name(corner, prefix=ROW_PREFIX):
    return f"{prefix}{corner.label}"


def clear_liberty(out, corners, prefix=ROW_PREFIX):
    """Delete the Liberty of an earlier run, and any partial file; give the paths of this run's Liberty."""
    targets = [Path(out) / f"{library_name(corner, prefix)}.lib" for corner in corners]
    for path in targets:
        path.unlink(missing_ok=True)
        path.with_suffix(".lib.partial").unlink(missing_ok=True)
    return targets


def characterize(specs, corners, netlists, out, jobs, options="", prefix=ROW_PREFIX, target="make lib"):
    """Liberty for every corner, written only when every cell and corner has run."""
    out = Path(out)
    lib, spinit, kit_folder = kit_paths()
    targets = clear_liberty(out, corners, prefix)

    # check every LEF and netlist before any simulation
    areas = {spec.name: liberty_writer.lef_area(spec.lef, spec.name) for spec in specs}
    ports = {}
    for spec in specs:
        expected = subckt_ports(spec.schematic, spec.name)
        ports[spec.name] = check_netlist(Path(netlists) / f"{spec.name}.spice", spec.name, expected)
        if spec.driven:
            driver_of(spec, Path(netlists) / f"{spec.name}.spice")

    headers = {}
    for corner in corners:
        kit_liberty = kit_folder / f"sky130_fd_sc_hd__{corner.label}.lib"
        headers[corner.name] = (kit_liberty, liberty.read_kit_header(kit_liberty))

    started = time.monotonic()
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        # start the flip-flops first, whose runs are the longest
        for spec in sorted(specs, key=lambda spec: not spec.sequential):
            for corner in corners:
                kit_liberty, header = headers[corner.name]
                folder = out / "work" / corner.name / spec.name
                runner = characterize_flip_flop if spec.sequential else characterize_cell
                future = pool.submit(runner, spec, corner, Path(netlists) / f"{spec.name}.spice",
                                     ports[spec.name], lib, spinit, kit_liberty, header, folder,
                                     options=options)
                futures[future] = (spec, corner)
        for future in concurrent.futures.as_completed(futures):
            spec, corner = futures[future]
            try:
                result = future.result()
            except (CharacterizeError, liberty.LibertyError) as error:
                failures.append(str(error))
                print(f"characterize: {spec.name} at {corner.name}: FAILED", flush=True)
                continue
            results[(spec.name, corner.name)] = result
            print(f"characterize: {spec.name} at {corner.name}: {run_summary(result)}, {result.seconds:.1f} s",
                  flush=True)
    print(f"characterize: {len(futures)} ngspice starts, wall time {time.monotonic() - started:.1f} s", flush=True)
    if failures:
        raise CharacterizeError("\n".join(failures))

    # make every library's text before any is written, then move each into place whole
    texts = []
    for corner in corners:
        kit_liberty, header = headers[corner.name]
        cells = [results[(spec.name, corner.name)] for spec in specs]
        texts.append(liberty_writer.library_text(library_name(corner, prefix), corner, header, cells, areas,
                                                 target))
    for path, text in zip(targets, texts):
        partial = path.with_suffix(".lib.partial")
        partial.write_text(text)
        partial.replace(path)
        print(f"characterize: wrote {path}", flush=True)
    return targets


def run_summary(result):
    if isinstance(result, FlipFlopResult):
        figures = result.figures
        return (f"{len(figures.delays)} delay points, {len(figures.constraints)} setup and hold points and "
                f"{len(figures.pulses)} pulse widths in {figures.trials} trials")
    points = sum(len(arc.states) for arc in result.arcs) * len(result.index_1) * len(result.index_2)
    return f"{len(result.arcs)} arcs, {points} points"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the cells of a sign-off configuration into Liberty "
                                                 "at tt and ss.")
    parser.add_argument("--config", default="signoff/ixora.toml",
                        help="configuration whose [library] gives the cells, schematics and LEF")
    parser.add_argument("--cells", default="cells/library.toml", help="functions and kit cells of the row cells")
    parser.add_argument("--prefix", default=ROW_PREFIX, help="prefix of the library's name and of its cells' names")
    parser.add_argument("--target", default="make lib", help="make target named in the Liberty's first line")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--netlists", help="folder of extracted netlists; without it, signoff extract runs")
    parser.add_argument("--only", nargs="*", help="cells to characterise")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    try:
        # a run that fails from here on leaves no Liberty of these names behind
        corners = read_corners(args.config)
        out = Path(args.out)
        clear_liberty(out, corners, args.prefix)

        names, schematic_pattern, lef_pattern = read_library(args.config)
        if args.only:
            unknown = [name for name in args.only if name not in names]
            if unknown:
                raise CharacterizeError(f"{args.config} has no cell {', '.join(unknown)}")
            names = [name for name in names if name in args.only]
        specs = read_cells(args.cells, schematic_pattern, names, args.prefix, lef_pattern)
        out.mkdir(parents=True, exist_ok=True)
        netlists = args.netlists
        if netlists is None:
            cells = [spec.name for spec in specs]
            cells += sorted({spec.driver for spec in specs if spec.driver and spec.driver not in cells})
            print(f"characterize: extracting {len(cells)} cells", flush=True)
            netlists = extract(args.config, cells, out, args.signoff)
        characterize(specs, corners, netlists, out, args.jobs, options=read_spice_options(args.config),
                     prefix=args.prefix, target=args.target)
    except (CharacterizeError, liberty.LibertyError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
