# Comparison of the row cells with the kit's

import argparse
import concurrent.futures
import dataclasses
import datetime
import itertools
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ixora.layout import pin_access
from ixora.models import characterize, liberty, liberty_writer, sequential, verilog

GENERATOR = "ixora/report.py (make report)"

# the report point is the Verilog models' specify point
SLEW_NS = verilog.SPECIFY_SLEW_NS
FANOUT = verilog.SPECIFY_FANOUT
LOAD_CELL = verilog.LOAD_CELL

# kit cells compared that have no own cell yet, with the reason
KIT_ONLY = {"sky130_fd_sc_hd__o21ai_0": "ixora__o21ai_1 is not drawn yet"}

KIT = "sky130_fd_sc_hd"

# the slice cells, each beside the row cell it was retargeted from
SLICE_PREFIX = "ixora_dp10__"
SLICE_LOAD_CELL = "ixora_dp10__inv_1"
SLICE_TEMPLATE = "templates/dp10.toml"
ROW_PREFIX = characterize.ROW_PREFIX

RETARGET_LINE = re.compile(r"retarget: (\S+) width (\d+\.\d+) um, compaction bound (\d+\.\d+) um, (\d+\.\d+) s")

# LEF sizes are on the 0.005 um grid
SIZE_TOLERANCE = 0.0005

# sequential cells, each beside its kit cell by layout, schematic and timing at the report point
SEQUENTIAL = [("ixora__dfxtp_1", "sky130_fd_sc_hd__dfxtp_1", ("CLK", "D"))]
SPECIAL_MODEL = "sky130_fd_pr__special_nfet_01v8"

# Storage nodes of the kit's dfxtp_1 as they are named in the netlist that `signoff extract` writes for it:
# the master latch's node a_466_413 and its inverter's output a_634_159, and the slave latch's node a_891_413
# and its inverter's output a_1059_315, which drives Q's inverter.
KIT_STORAGE = {"sky130_fd_sc_hd__dfxtp_1": ("a_466_413", "a_634_159", "a_891_413", "a_1059_315")}

# a flip-flop's timing figures: CLK to Q by Q's edge, setup and hold by D's edge
TIMING_FIGURES = [("delay", "rise"), ("delay", "fall"), ("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
                  ("hold", "fall")]

# the report point's loads: the characteriser runs every setup and hold at the first, and CLK to Q runs
# into the second
CONSTRAINT_LOAD, DELAY_LOAD = 0, 1

# the kit reference of the constraint method, at this corner, split over this many ngspice processes
REFERENCE_CORNER = "tt"
REFERENCE_PROCESSES = 3

# a kit table point agrees with the method when the printed difference is at most this
REFERENCE_WITHIN_PS = 20.0


class ReportError(Exception):
    pass


@dataclasses.dataclass
class Pair:
    own: str
    kit: str
    pins: dict              # own pin -> kit pin


@dataclasses.dataclass
class Figures:
    cell: str
    area: float
    transistors: int
    access: dict            # pin -> tracks
    delays: dict            # (pin, output edge) -> s
    energy: dict            # pin -> rise plus fall internal energy, J
    leakage: float          # mean over input states, W


@dataclasses.dataclass
class Sequential:
    own: str
    kit: str
    widths: tuple           # own, kit LEF SIZE width, um
    areas: tuple            # own, kit LEF SIZE area, um2
    transistors: tuple      # own, kit
    special: tuple          # own, kit devices of SPECIAL_MODEL
    access: dict            # input pin -> (own, kit) tracks


@dataclasses.dataclass
class ReferencePoint:
    kind: str               # setup or hold
    edge: str               # D's edge
    clock_slew: float       # ns
    data_slew: float        # ns
    measured: float         # s
    kit: float              # s, the kit's table

    @property
    def difference(self):
        return self.measured - self.kit


@dataclasses.dataclass
class Reference:
    cell: str
    corner: str
    load: float             # pF, at which the constraints ran
    points: list            # ReferencePoint, in the kit table's order
    processes: int
    seconds: float          # wall time of the processes


@dataclasses.dataclass
class Retargeted:
    cell: str
    width: float            # um
    bound: float            # um
    seconds: float


@dataclasses.dataclass
class SliceCell:
    cell: str
    row: str
    width: float            # LEF SIZE, um
    area: float             # um2
    row_width: float
    row_area: float
    goal: float             # locked area, um2
    pitch: float            # bit pitch, um
    retargeted: Retargeted


# inputs

def kit_root():
    return characterize.kit_paths()[2].parent


def read_pairs(library):
    """The combinational cells and their kit cells; the flip-flops have a section of their own."""
    pairs = []
    for entry in tomllib.loads(Path(library).read_text()).get("cell", []):
        if "clocked_on" in entry:
            continue
        pairs.append(Pair(entry["name"], entry["kit"], entry.get("kit_pins", {})))
    return pairs


def kit_spec(liberty_text, cell, spice):
    """CellSpec of a kit cell from its Liberty function and its SPICE ports."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise ReportError(f"kit Liberty has no cell {cell}")
    following = liberty_text.find('\n    cell ("', start + 1)
    block = liberty_text[start:following if following > 0 else len(liberty_text)]
    outputs = re.findall(r'pin \("(\w+)"\) \{[^{}]*?direction : "output";', block, re.DOTALL)
    functions = re.findall(r'function : "([^"]+)";', block)
    if len(outputs) != 1 or not functions:
        raise ReportError(f"{cell}: expected one output with a function in the kit Liberty")
    ports = characterize.subckt_ports(spice, cell)
    inputs = [port for port in ports if port not in characterize.SUPPLIES and port != outputs[0]]
    return characterize.CellSpec(cell, functions[0], cell, inputs, outputs[0])


def devices_of(spice, cell):
    """Devices of a subcircuit as (model, gate, bulk, drain and source, sizes), parallel fingers once."""
    devices = set()
    inside = False
    if not Path(spice).is_file():
        raise ReportError(f"{spice}: no such netlist")
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].upper().startswith("X"):
            drain, gate, source, bulk, model = words[1:6]
            sizes = tuple(word.lower() for word in words[6:] if word.lower().startswith(("w=", "l=")))
            devices.add((model, gate, bulk, tuple(sorted((drain, source))), sizes))
    if not devices:
        raise ReportError(f"{spice}: no device in {cell}")
    return devices


def transistor_count(spice, cell):
    """Devices of a subcircuit, with parallel fingers of one transistor counted once."""
    return len(devices_of(spice, cell))


def model_count(spice, cell, model):
    """Devices of one model in a subcircuit, counted as transistor_count counts them."""
    return sum(1 for device in devices_of(spice, cell) if device[0] == model)


def report_load(liberty_path, load_cell=LOAD_CELL):
    return verilog.specify_load(liberty.read(liberty_path), load_cell)


def lef_size(path, cell):
    """Width and height in um of a MACRO's SIZE."""
    try:
        return liberty_writer.lef_size(path, cell)
    except liberty.LibertyError as error:
        raise ReportError(str(error)) from None


def row_of(cell):
    if not cell.startswith(SLICE_PREFIX):
        raise ReportError(f"{cell} does not start with {SLICE_PREFIX}")
    return ROW_PREFIX + cell[len(SLICE_PREFIX):]


def read_retarget_lines(text, cells, source):
    """The retargeter's line for each cell: width, compaction bound and time."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("retarget: "):
            continue
        match = RETARGET_LINE.fullmatch(line.rstrip())
        if not match:
            raise ReportError(f"{source} line {number}: garbled retarget line '{line.strip()}'")
        cell = match.group(1)
        if cell in found:
            raise ReportError(f"{source} line {number}: a second retarget line for {cell}")
        found[cell] = Retargeted(cell, float(match.group(2)), float(match.group(3)), float(match.group(4)))
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ReportError(f"{source}: no retarget line for {', '.join(missing)}")
    return {cell: found[cell] for cell in cells}


def read_retarget_log(path, cells):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no log of make slice")
    return read_retarget_lines(path.read_text(), cells, path)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from error


def read_pitch(template):
    """Bit pitch in um, the slice template's height."""
    height = read_toml(template).get("height")
    if not isinstance(height, (int, float)) or height <= 0:
        raise ReportError(f"{template}: no height")
    return float(height)


def read_goals(config):
    """Locked area goals in um2 of the configuration's limits, by cell."""
    include = read_toml(config).get("include")
    if not include:
        raise ReportError(f"{config}: no included limits")
    goals = {}
    for goal in read_toml(include).get("goal", []):
        cell, _, figure = str(goal.get("figure", "")).rpartition(".")
        if figure != "area_um2":
            continue
        if not isinstance(goal.get("max"), (int, float)):
            raise ReportError(f"{include}: goal {goal.get('figure')} has no maximum")
        goals[cell] = float(goal["max"])
    return goals


def slice_cells(names, retargeted, goals, pitch, slice_lef, row_lef):
    """Each slice cell's size beside its row cell's and its goal, after checking the LEF against the log."""
    cells = []
    for name in names:
        row = row_of(name)
        width, height = lef_size(Path(slice_lef) / f"{name}.lef", name)
        if abs(width - retargeted[name].width) > SIZE_TOLERANCE:
            raise ReportError(f"{name}: LEF width {width:.3f} um, but the retargeter printed "
                              f"{retargeted[name].width:.3f} um")
        if abs(height - pitch) > SIZE_TOLERANCE:
            raise ReportError(f"{name}: LEF height {height:.3f} um is not the bit pitch {pitch:.2f} um")
        if name not in goals:
            raise ReportError(f"{name}: no locked area goal")
        row_width, row_height = lef_size(Path(row_lef) / f"{row}.lef", row)
        cells.append(SliceCell(name, row, width, round(width * height, 6), row_width,
                               round(row_width * row_height, 6), goals[name], pitch, retargeted[name]))
    return cells


# the flip-flop beside the kit's, from layout and schematic

def sequential_figures(own, kit, inputs, own_lef, own_gds, own_spice, kit_lef, kit_spice):
    """Size, transistors and input pin access of an own sequential cell and its kit cell."""
    try:
        own_width, own_height = lef_size(own_lef, own)
        kit_width, kit_height = lef_size(kit_lef, kit)
        own_access = pin_access.from_lef(own_lef, own)
        drawn_access = pin_access.from_gds(own_gds, own)
        kit_access = pin_access.from_lef(kit_lef, kit)
    except pin_access.PinAccessError as error:
        raise ReportError(str(error)) from None

    # refuse a LEF whose pins reach other tracks than the drawn li1, so that one count holds for both
    if own_access != drawn_access:
        raise ReportError(f"{own}: pin access {own_access} in {own_lef} but {drawn_access} in {own_gds}")
    access = {}
    for pin in inputs:
        if pin not in own_access or pin not in kit_access:
            raise ReportError(f"{own} or {kit}: no input pin {pin} in the LEF")
        access[pin] = (own_access[pin], kit_access[pin])

    return Sequential(own, kit, (own_width, kit_width),
                      (round(own_width * own_height, 6), round(kit_width * kit_height, 6)),
                      (transistor_count(own_spice, own), transistor_count(kit_spice, kit)),
                      (model_count(own_spice, own, SPECIAL_MODEL), model_count(kit_spice, kit, SPECIAL_MODEL)),
                      access)


def sequential_rows(cells):
    rows = ["| Cell | Kit cell | Width (um) | Area (um2) | Transistors | special_nfet_01v8 devices "
            "| Input pin access (tracks) |",
            "|---|---|---|---|---|---|---|"]
    for cell in cells:
        access = ", ".join(f"{pin} {own} / {kit}" for pin, (own, kit) in cell.access.items())
        rows.append(f"| {cell.own} | {cell.kit} | {cell.widths[0]:.3f} / {cell.widths[1]:.3f} "
                    f"| {cell.areas[0]:.2f} / {cell.areas[1]:.2f} ({ratio(*cell.areas)}) "
                    f"| {cell.transistors[0]} / {cell.transistors[1]} | {cell.special[0]} / {cell.special[1]} "
                    f"| {access} |")
    return rows


def sequential_shortfalls(cells):
    """Each figure in which an own sequential cell is larger or reaches fewer tracks than its kit cell."""
    found = []
    for cell in cells:
        if cell.areas[0] > cell.areas[1] + 1e-9:
            found.append(f"{cell.own}: area {cell.areas[0]:.4f} um2 against {cell.areas[1]:.4f} um2 of {cell.kit}")
        for pin, (own, kit) in cell.access.items():
            if own < kit:
                found.append(f"{cell.own}: pin {pin} reaches {own} tracks against {kit} of {cell.kit} {pin}")
    return found


def figure_text(kind, edge):
    if kind == "delay":
        return f"CLK to Q {edge}"
    return f"{kind} of D {edge}"


def timing_rows(cells, timing, corners):
    """Own / kit timing of each flip-flop at each corner; CLK to Q with its ratio."""
    header = ["Cell", "Kit cell", "Corner", "CLK to Q, Q rise (ps)", "CLK to Q, Q fall (ps)", "Setup, D rise (ps)",
              "Setup, D fall (ps)", "Hold, D rise (ps)", "Hold, D fall (ps)"]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in cells:
        for corner in corners:
            own, kit = timing[(cell.own, corner)], timing[(cell.kit, corner)]
            items = [cell.own, cell.kit, corner]
            for figure in TIMING_FIGURES:
                text = f"{own[figure] * 1e12:.1f} / {kit[figure] * 1e12:.1f}"

                # Setup and hold have no ratio, because either can be negative.
                if figure[0] == "delay":
                    text += f" ({ratio(own[figure], kit[figure])})"
                items.append(text)
            rows.append("| " + " | ".join(items) + " |")
    return rows


def timing_shortfalls(cells, timing, corners):
    """Each timing figure in which an own flip-flop is slower than its kit cell.

    A longer setup or hold asks more of the path into D, so for them too the greater value is the slower."""
    found = []
    for cell in cells:
        for corner in corners:
            own, kit = timing[(cell.own, corner)], timing[(cell.kit, corner)]
            for figure in TIMING_FIGURES:
                if own[figure] > kit[figure]:
                    found.append(f"{cell.own}: {figure_text(*figure)}, {own[figure] * 1e12:.1f} ps against "
                                 f"{kit[figure] * 1e12:.1f} ps of {cell.kit} at {corner}")
    return found


def sequential_section(cells, own_lef, own_gds, timing, loads, command, today, commit):
    """The flip-flops' size and timing beside the kit's; loads give each corner's (constraint, delay) load in pF."""
    corners = list(loads)
    storage = ", ".join(f"{cell.kit}: {', '.join(KIT_STORAGE[cell.kit])}" for cell in cells)
    lines = ["## Flip-flop beside the kit's", "",
             f"{', '.join(cell.own for cell in cells)} is compared with the kit's cell by its layout and schematic "
             f"and by its timing at the report point. Figures are own / kit, with the ratio own / kit in "
             f"parentheses.", ""]
    lines += sequential_rows(cells)
    lines += ["",
              f"Width and area are the LEF's SIZE, read for the own cell from {own_lef}, which the `make cells` "
              f"of this run drew. Transistors are counted as in the summaries, in the own schematic and in the "
              f"kit's netlist, and the special_nfet_01v8 column gives how many of them are of the model "
              f"{SPECIAL_MODEL}. Pin access follows the definition of the summaries and is given for each input. "
              f"It counts li1 only, and the flip-flop's own met1 straps cover some of those tracks, as its "
              f"datasheet states. "
              f"The own cell's pins are counted in both its LEF and its GDS ({own_gds}), and the report refuses "
              f"the cell when the two counts differ.", ""]
    lines += timing_rows(cells, timing, corners)
    constraint_loads = ", ".join(f"{loads[corner][0] * 1e3:.2f} fF at {corner}" for corner in corners)
    delay_loads = ", ".join(f"{loads[corner][1] * 1e3:.2f} fF at {corner}" for corner in corners)
    lines += ["",
              f"Both cells are extracted by `signoff extract` and simulated by the flip-flop characteriser, one "
              f"ngspice run per cell and corner. CLK to Q runs from CLK's rising 50 % point to Q's, at a clock "
              f"slew of {SLEW_NS:g} ns into the A inputs of {FANOUT} {LOAD_CELL} ({delay_loads}), the load of the "
              f"summaries. Setup and hold of D, for a rising and a falling D, are the shortest offsets of D's 50 % "
              f"point from CLK's at which Q's delay is at most {sequential.PUSH_OUT * 100:g} % longer than with D "
              f"long settled (the kit's violation_delay_degrade_pct), bisected at a clock and data slew of "
              f"{SLEW_NS:g} ns. Their load is the one at which the characteriser runs every setup and hold, the "
              f"first load of the kit's index ({constraint_loads}). The kit cell's storage nodes, which the "
              f"characteriser holds at a rail before each measurement, are named as in its extracted netlist "
              f"({storage}). The characteriser's netlist check refuses the model {SPECIAL_MODEL}, so the kit "
              f"cell's extracted netlist is held to the ports of the kit's netlist only. "
              f"The tables were made by `{command}` on {today} at commit {commit}.", ""]
    return lines


def reference_rows(reference):
    rows = ["| Constraint | D edge | Clock slew (ns) | Data slew (ns) | This method (ps) | Kit table (ps) "
            "| Difference (ps) |",
            "|---|---|---|---|---|---|---|"]
    for point in reference.points:
        rows.append(f"| {point.kind} | {point.edge} | {point.clock_slew:g} | {point.data_slew:g} "
                    f"| {point.measured * 1e12:.1f} | {point.kit * 1e12:.1f} | {point.difference * 1e12:+.1f} |")
    return rows


def agreement(points, within_ps=REFERENCE_WITHIN_PS):
    """How many points differ by at most within_ps, and the point of the largest difference in size.

    Count on the difference as printed, to 0.1 ps, so that the count agrees with the table."""
    if not points:
        raise ReportError("no reference point to compare")
    count = sum(1 for point in points if round(abs(point.difference) * 1e12, 1) <= within_ps)
    largest = max(points, key=lambda point: abs(point.difference))
    return count, largest


def reference_section(reference, command, today, commit):
    count, largest = agreement(reference.points)
    lines = [f"## Setup and hold of the kit's {reference.cell.removeprefix(KIT + '__')} by this method", "",
             f"The characteriser that gives the flip-flop's setup and hold was also run on {reference.cell}, "
             f"extracted by `signoff extract`, at every point of the kit's {reference.corner} setup and hold "
             f"tables (clock slew by data slew) at the load of {reference.load * 1e3:.2f} fF. Each value stands "
             f"beside the kit's own Liberty value, and the difference is this method's less the kit's. It is a "
             f"figure for reading the method by, and the report does not fail on its size.", ""]
    lines += reference_rows(reference)
    lines += ["",
              f"{count} of {len(reference.points)} points lie within {REFERENCE_WITHIN_PS:g} ps of the kit's table, "
              f"and the largest difference is {largest.difference * 1e12:+.1f} ps ({largest.kind} of D "
              f"{largest.edge} at a clock slew of {largest.clock_slew:g} ns and a data slew of "
              f"{largest.data_slew:g} ns).",
              "",
              f"The {len(reference.points)} points ran in {reference.processes} ngspice processes at once, each "
              f"with a share of them, and took {reference.seconds:.0f} s of wall time. They were run by "
              f"`{command}` on {today} at commit {commit}.", ""]
    return lines


# simulation at the report point

def figures_of(result):
    delays = {}
    energy = {}
    for arc, tables in zip(result.arcs, result.tables):
        delays[(arc.pin, arc.out_edge)] = max(table[0][0].delay for table in tables)
        energy[arc.pin] = energy.get(arc.pin, 0.0) + max(table[0][0].energy for table in tables)
    powers = liberty_writer.leakage_powers(result)
    return delays, energy, sum(powers.values()) / len(powers)


def b_driven_deck(corner, lib, netlists, load, header, options):
    """gdif1 with B driven by ixora__inv_1, A low, both B edges."""
    vdd = corner.vdd
    ramp = characterize.full_ramp(SLEW_NS, header, "rise")
    half = vdd * header.input_threshold("rise")
    lower = vdd * header.slew_low("rise")
    upper = vdd * header.slew_high("rise")
    lines = [f"* gdif1 B driven by {LOAD_CELL} at {corner.name}",
             f".lib {lib} {corner.process}",
             f".include {Path(netlists, LOAD_CELL + '.spice').resolve()}",
             f".include {Path(netlists, 'ixora__gdif1_1.spice').resolve()}",
             f".temp {corner.temp:g}",
             f"vpwr vpwr 0 {vdd:g}"]
    if options:
        lines.append(f".options {options}")
    lines += [f"vin in 0 pulse({vdd:g} 0 10p {ramp:.6g} {ramp:.6g} 5n 20n)",
              "va a 0 0",
              "xdrive in 0 0 vpwr vpwr b ixora__inv_1",
              "xdut a b 0 0 vpwr vpwr y ixora__gdif1_1",
              f"cload y 0 {load * 1e-12:.6g}",
              ".control",
              "tran 1p 12n",
              f"meas tran fall_y trig v(b) val={half:.6g} rise=1 targ v(y) val={half:.6g} fall=1",
              f"meas tran rise_y trig v(b) val={half:.6g} fall=1 targ v(y) val={half:.6g} rise=1",
              f"meas tran rise_b trig v(b) val={lower:.6g} rise=1 targ v(b) val={upper:.6g} rise=1",
              f"meas tran fall_b trig v(b) val={upper:.6g} fall=1 targ v(b) val={lower:.6g} fall=1",
              'echo "B fall_y $&fall_y rise_y $&rise_y rise_b $&rise_b fall_b $&fall_b"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def b_driven(corner, lib, spinit, netlists, load, header, options, folder):
    deck = b_driven_deck(corner, lib, netlists, load, header, options)
    completed = characterize.run_ngspice(folder, deck, spinit)
    match = re.search(r"^B fall_y (\S+) rise_y (\S+) rise_b (\S+) fall_b (\S+)$", completed.stdout, re.MULTILINE)
    try:
        values = {"fall": float(match.group(1)), "rise": float(match.group(2)),
                  "b_rise_slew": float(match.group(3)), "b_fall_slew": float(match.group(4))}
    except (AttributeError, ValueError) as error:
        raise ReportError(f"gdif1 with B driven by {LOAD_CELL} at {corner.name}: no delay in {folder}") from error
    return values


# tables

def ratio(own, kit):
    return f"{own / kit:.2f}" if kit else "n/a"


def worst(delays):
    return max(delays.values())


def summary_rows(pairs, figures, corner):
    rows = ["| Cell | Kit cell | Area (um2) | Transistors | Worst delay (ps) | Rise + fall energy (fJ) "
            "| Leakage (pW) | Input pin access (tracks) |",
            "|---|---|---|---|---|---|---|---|"]
    for pair in pairs:
        own = figures[(pair.own, corner)]
        kit = figures[(pair.kit, corner)]
        rows.append(
            f"| {pair.own} | {pair.kit} "
            f"| {own.area:.2f} / {kit.area:.2f} ({ratio(own.area, kit.area)}) "
            f"| {own.transistors} / {kit.transistors} "
            f"| {worst(own.delays) * 1e12:.1f} / {worst(kit.delays) * 1e12:.1f} "
            f"({ratio(worst(own.delays), worst(kit.delays))}) "
            f"| {max(own.energy.values()) * 1e15:.2f} / {max(kit.energy.values()) * 1e15:.2f} "
            f"({ratio(max(own.energy.values()), max(kit.energy.values()))}) "
            f"| {own.leakage * 1e12:.2f} / {kit.leakage * 1e12:.2f} ({ratio(own.leakage, kit.leakage)}) "
            f"| {input_access(pair, own, kit)} |")
    return rows


def input_access(pair, own, kit):
    pins = sorted(pin for pin, _ in own.delays)
    return ", ".join(f"{pin} {own.access[pin]} / {kit.access[pair.pins.get(pin, pin)]}" for pin in dict.fromkeys(pins))


def kit_only_rows(figures, corners):
    rows = ["| Kit cell | Corner | Area (um2) | Transistors | Worst delay (ps) | Rise + fall energy (fJ) "
            "| Leakage (pW) | Input pin access (tracks) |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in sorted(KIT_ONLY):
        for corner in corners:
            kit = figures[(cell, corner)]
            access = ", ".join(f"{pin} {kit.access[pin]}" for pin in sorted(dict.fromkeys(p for p, _ in kit.delays)))
            rows.append(f"| {cell} | {corner} | {kit.area:.2f} | {kit.transistors} | {worst(kit.delays) * 1e12:.1f} "
                        f"| {max(kit.energy.values()) * 1e15:.2f} | {kit.leakage * 1e12:.2f} | {access} |")
    return rows


def arc_rows(pairs, figures, corner):
    rows = ["| Cell | Pin (kit pin) | Output rise, own / kit (ps) | Ratio | Output fall, own / kit (ps) | Ratio |",
            "|---|---|---|---|---|---|"]
    for pair in pairs:
        own = figures[(pair.own, corner)]
        kit = figures[(pair.kit, corner)]
        for pin in sorted({pin for pin, _ in own.delays}):
            kit_pin = pair.pins.get(pin, pin)
            cells = []
            for edge in ("rise", "fall"):
                mine = own.delays.get((pin, edge))
                theirs = kit.delays.get((kit_pin, edge))
                if mine is None or theirs is None:
                    raise ReportError(f"{pair.own} {pin} or {pair.kit} {kit_pin}: no {edge} arc")
                cells.append(f"{mine * 1e12:.1f} / {theirs * 1e12:.1f} | {ratio(mine, theirs)}")
            rows.append(f"| {pair.own} | {pin} ({kit_pin}) | {cells[0]} | {cells[1]} |")
    return rows


def access_rows(pairs, figures):
    rows = ["| Cell | Pin (kit pin) | Tracks, own | Tracks, kit |", "|---|---|---|---|"]
    for pair in pairs:
        own = figures[(pair.own, "tt")]
        kit = figures[(pair.kit, "tt")]
        for pin in sorted(own.access):
            kit_pin = pair.pins.get(pin, pin)
            rows.append(f"| {pair.own} | {pin} ({kit_pin}) | {own.access[pin]} | {kit.access.get(kit_pin, 'n/a')} |")
    return rows


def shortfalls(pairs, figures, corners):
    """Each figure in which an own cell is slower, larger or reaches fewer tracks than its kit cell."""
    found = []
    for pair in pairs:
        own_tt = figures[(pair.own, "tt")]
        kit_tt = figures[(pair.kit, "tt")]
        if own_tt.area > kit_tt.area + 1e-9:
            found.append(f"{pair.own}: area {own_tt.area:.4f} um2 against {kit_tt.area:.4f} um2 of {pair.kit}")
        for pin in sorted(own_tt.access):
            kit_pin = pair.pins.get(pin, pin)
            if own_tt.access[pin] < kit_tt.access.get(kit_pin, 0):
                found.append(f"{pair.own}: pin {pin} reaches {own_tt.access[pin]} tracks against "
                             f"{kit_tt.access[kit_pin]} of {pair.kit} {kit_pin}")
        for corner in corners:
            own = figures[(pair.own, corner)].delays
            kit = figures[(pair.kit, corner)].delays
            if worst(own) > worst(kit):
                found.append(f"{pair.own}: worst delay {worst(own) * 1e12:.1f} ps against "
                             f"{worst(kit) * 1e12:.1f} ps of {pair.kit} at {corner}")
            for (pin, edge), delay in sorted(own.items()):
                theirs = kit[(pair.pins.get(pin, pin), edge)]
                if delay > theirs:
                    found.append(f"{pair.own}: {pin} to output {edge}, delay {delay * 1e12:.1f} ps against "
                                 f"{theirs * 1e12:.1f} ps of {pair.kit} at {corner}")
    return found


# the run

def kit_headers(corners, kit_folder):
    """The kit's Liberty and its header at each corner."""
    headers = {}
    for corner in corners:
        kit_liberty = kit_folder / f"{KIT}__{corner.label}.lib"
        headers[corner.name] = (kit_liberty, liberty.read_kit_header(kit_liberty))
    return headers


def submit_points(pool, runs, netlists, headers, loads, lib, spinit, options, out):
    """Start the report point of each (spec, corner, ports) in the pool."""
    futures = {}
    for spec, corner, ports in runs:
        kit_liberty, header = headers[corner.name]
        folder = out / "work" / corner.name / spec.name
        future = pool.submit(characterize.characterize_cell, spec, corner, netlists / f"{spec.name}.spice", ports,
                             lib, spinit, kit_liberty, header, folder, options=options,
                             indices=([SLEW_NS], [loads[corner.name]]))
        futures[future] = (spec, corner)
    return futures


def collect_points(futures):
    results = {}
    for future in concurrent.futures.as_completed(futures):
        spec, corner = futures[future]
        results[(spec.name, corner.name)] = future.result()
        print(f"report: {spec.name} at {corner.name} done", flush=True)
    return results


def measure(pairs, corners, out, jobs, config, library_folder):
    lib, spinit, kit_folder = characterize.kit_paths()
    kit = kit_root()
    kit_spice = kit / "spice" / f"{KIT}.spice"
    kit_lef = kit / "lef" / f"{KIT}.lef"
    options = characterize.read_spice_options(config)
    own_specs = {spec.name: spec for spec in characterize.read_cells("cells/library.toml")}

    # extract the own and kit cells alike
    names = [pair.own for pair in pairs] + [pair.kit for pair in pairs] + sorted(KIT_ONLY)
    netlists = characterize.extract(config, names, out)

    headers = kit_headers(corners, kit_folder)
    loads = {corner.name: report_load(Path(library_folder) / f"ixora__{corner.label}.lib") for corner in corners}
    kit_texts = {corner.name: headers[corner.name][0].read_text() for corner in corners}

    jobs_list = []
    for corner in corners:
        for name in names:
            if name in own_specs:
                spec = own_specs[name]
                schematic = Path("cells") / f"{name}.spice"
            else:
                spec = kit_spec(kit_texts[corner.name], name, kit_spice)
                schematic = kit_spice
            expected = characterize.subckt_ports(schematic, name)
            ports = characterize.check_netlist(netlists / f"{name}.spice", name, expected)
            jobs_list.append((spec, corner, ports))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = submit_points(pool, jobs_list, netlists, headers, loads, lib, spinit, options, out)
        b_futures = {}
        for corner in corners:
            kit_liberty, header = headers[corner.name]
            b_futures[corner.name] = pool.submit(b_driven, corner, lib, spinit, netlists, loads[corner.name],
                                                 header, options, out / "work" / corner.name / "gdif1_b_driven")
        results = collect_points(futures)
        driven = {name: future.result() for name, future in b_futures.items()}

    # the ramp-driven B arc of the Liberty at each driven edge's slew
    for corner in corners:
        cell = liberty.read(Path(library_folder) / f"ixora__{corner.label}.lib").find("cell", "ixora__gdif1_1")[0]
        timing = next(group for group in cell.find("pin", "Y")[0].find("timing")
                      if group.attributes.get("related_pin") == "B")
        values = driven[corner.name]
        for out_edge, slew in (("fall", values["b_rise_slew"]), ("rise", values["b_fall_slew"])):
            table = liberty.table_of(timing.find(f"cell_{out_edge}")[0])
            values[f"table_{out_edge}"] = table.lookup(slew * 1e9, loads[corner.name]) * 1e-9

    figures = {}
    for (name, corner_name), result in results.items():
        delays, energy, leakage = figures_of(result)
        if name in own_specs:
            area = liberty_writer.lef_area(Path("lef") / f"{name}.lef", name)
            transistors = transistor_count(Path("cells") / f"{name}.spice", name)
            access = pin_access.from_lef(Path("lef") / f"{name}.lef", name)
        else:
            area = liberty_writer.lef_area(kit_lef, name)
            transistors = transistor_count(kit_spice, name)
            access = pin_access.from_lef(kit_lef, name)
        figures[(name, corner_name)] = Figures(name, area, transistors, access, delays, energy, leakage)
    return figures, loads, driven


def measure_slice(names, corners, out, jobs, config, liberty_folder, lef_folder, library="cells/library.toml"):
    """Figures of the slice cells at each corner, by the row cells' bench into the slice's own inverters."""
    lib, spinit, kit_folder = characterize.kit_paths()
    options = characterize.read_spice_options(config)
    _, schematic_pattern, _ = characterize.read_library(config)
    specs = characterize.read_cells(library, schematic_pattern, names, SLICE_PREFIX)

    # extract the slice cells from the layout that make slice drew
    netlists = characterize.extract(config, names, out)
    ports = {}
    for spec in specs:
        expected = characterize.subckt_ports(spec.schematic, spec.name)
        ports[spec.name] = characterize.check_netlist(netlists / f"{spec.name}.spice", spec.name, expected)

    headers = kit_headers(corners, kit_folder)
    loads = {corner.name: report_load(Path(liberty_folder) / f"{SLICE_PREFIX}{corner.label}.lib", SLICE_LOAD_CELL)
             for corner in corners}
    runs = [(spec, corner, ports[spec.name]) for corner in corners for spec in specs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = collect_points(submit_points(pool, runs, netlists, headers, loads, lib, spinit, options, out))

    figures = {}
    for (name, corner_name), result in results.items():
        delays, energy, leakage = figures_of(result)
        spec = next(spec for spec in specs if spec.name == name)
        area = liberty_writer.lef_area(Path(lef_folder) / f"{name}.lef", name)
        transistors = transistor_count(spec.schematic, name)
        figures[(name, corner_name)] = Figures(name, area, transistors, {}, delays, energy, leakage)
    return figures, loads


# flip-flops at the report point, and the kit reference of the constraint method

def flip_flop_specs(library, kit_spice):
    """The own flip-flops of SEQUENTIAL from the cell list, each with a spec of its kit cell."""
    own = {spec.name: spec for spec in characterize.read_cells(library)}
    pairs = []
    for name, kit, _ in SEQUENTIAL:
        spec = own.get(name)
        if spec is None or not spec.sequential:
            raise ReportError(f"{library} has no flip-flop {name}")
        if spec.kit != kit:
            raise ReportError(f"{library} compares {name} with {spec.kit}, not {kit}")
        if kit not in KIT_STORAGE:
            raise ReportError(f"{kit}: no storage nodes named for the kit cell")
        kit_spec = dataclasses.replace(spec, name=kit, kit=kit, storage=KIT_STORAGE[kit], schematic=Path(kit_spice),
                                       lef=None)
        pairs.append((spec, kit_spec))
    return pairs


def kit_flip_flop_ports(netlist, cell, kit_spice):
    """Ports of a kit flip-flop's extracted netlist, which must be those of the kit's netlist.

    The characteriser's netlist check refuses the model special_nfet_01v8, which four devices of the kit's
    dfxtp_1 use, so only the ports are checked here."""
    ports = characterize.subckt_ports(Path(netlist), cell)
    expected = characterize.subckt_ports(Path(kit_spice), cell)
    if ports != expected:
        raise ReportError(f"{cell}: extracted netlist {netlist} has the ports {' '.join(ports)}, "
                          f"not {' '.join(expected)}")
    return ports


def point_indices(kit_liberty, kit, load):
    """Indices of a flip-flop's report point: the kit's first load, then the report's load in pF."""
    _, loads = liberty.read_kit_indices(kit_liberty, kit)
    return sequential.Indices([SLEW_NS], [loads[0], load], [SLEW_NS], [SLEW_NS])


def point_selection(constraints=True):
    """CLK to Q into the report's load, and setup and hold at the first slews; every leakage state, which
    the delay points' energy reads."""
    delays = {(edge, 0, DELAY_LOAD) for edge in sequential.EDGES}
    kept = {(kind, edge, 0, 0) for kind in sequential.KINDS for edge in sequential.EDGES} if constraints else set()
    return sequential.Selection.only(leakage=None, delays=delays, constraints=kept)


def point_timing(figures, where):
    """The figures of TIMING_FIGURES from a report point's run, in s."""
    timing = {}
    for kind, edge in TIMING_FIGURES:
        if kind == "delay":
            value = figures.delays.get((edge, 0, DELAY_LOAD))
            value = value[0] if value is not None else None
        else:
            value = figures.constraints.get((kind, edge, 0, 0))
        if value is None:
            raise ReportError(f"{where}: the run gave no {figure_text(kind, edge)}")
        timing[(kind, edge)] = value
    return timing


def flip_flop_point(spec, corner, netlist, ports, load, headers, lib, spinit, options, folder, constraints=True):
    """One flip-flop at one corner at the report point, in one ngspice run."""
    kit_liberty, header = headers[corner.name]
    return characterize.characterize_flip_flop(spec, corner, netlist, ports, lib, spinit, kit_liberty, header,
                                               folder, options=options, selection=point_selection(constraints),
                                               indices=point_indices(kit_liberty, spec.kit, load))


def kit_constraint_tables(path, cell, data="D"):
    """The kit cell's setup and hold tables of D against CLK rising, by (kind, D edge), in ns."""
    try:
        group = liberty.kit_cell(path, cell)
    except liberty.LibertyError as error:
        raise ReportError(str(error)) from None
    pins = group.find("pin", data)
    if not pins:
        raise ReportError(f"{path} {cell}: no pin {data}")
    tables = {}
    for kind in sequential.KINDS:
        timings = [timing for timing in pins[0].find("timing") if timing.attributes.get("timing_type") == f"{kind}_rising"]
        if len(timings) != 1:
            raise ReportError(f"{path} {cell}: pin {data} has {len(timings)} {kind}_rising groups, not one")
        for edge in sequential.EDGES:
            found = timings[0].find(f"{edge}_constraint")
            if len(found) != 1:
                raise ReportError(f"{path} {cell}: {kind}_rising of {data} has no {edge}_constraint")
            try:
                tables[(kind, edge)] = liberty.table_of(found[0])
            except liberty.LibertyError as error:
                raise ReportError(f"{path} {cell}: {kind}_rising {edge}_constraint: {error}") from None
    return tables


def reference_points(measured, tables):
    """Every point of the kit's tables beside the value measured there; measured is keyed by
    (kind, D edge, clock slew, data slew) in ns and holds seconds."""
    points = []
    for (kind, edge), table in tables.items():
        for i, clock_slew in enumerate(table.index_1):
            for j, data_slew in enumerate(table.index_2):
                value = measured.get((kind, edge, clock_slew, data_slew))
                if value is None:
                    raise ReportError(f"no measured {kind} of D {edge} at a clock slew of {clock_slew:g} ns and a "
                                      f"data slew of {data_slew:g} ns, a point of the kit's table")
                points.append(ReferencePoint(kind, edge, clock_slew, data_slew, value, table.values[i][j] * 1e-9))
    return points


def reference_selections(indices, count=REFERENCE_PROCESSES):
    """Every setup and hold point of the indices over count selections, dealt by the sum of its slew
    positions, so that each process gets a share of the slow clock and data slews."""
    parts = [set() for _ in range(count)]
    for kind, edge, i, j in itertools.product(sequential.KINDS, sequential.EDGES, range(len(indices.clock_slews)),
                                              range(len(indices.data_slews))):
        parts[(i + j) % count].add((kind, edge, i, j))
    return [sequential.Selection.only(constraints=part) for part in parts]


def measure_reference(spec, corner, netlist, ports, headers, lib, spinit, options, folder, jobs):
    """The kit flip-flop's setup and hold at every point of its constraint tables, over a few processes."""
    kit_liberty, header = headers[corner.name]
    indices = characterize.flip_flop_indices(kit_liberty, spec)
    selections = reference_selections(indices)
    started = time.monotonic()
    measured = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(selections))) as pool:
        futures = [pool.submit(characterize.characterize_flip_flop, spec, corner, netlist, ports, lib, spinit,
                               kit_liberty, header, folder / f"part{k}", options=options, selection=selection)
                   for k, selection in enumerate(selections)]
        for k, future in enumerate(futures):
            result = future.result()
            for (kind, edge, i, j), value in result.figures.constraints.items():
                measured[(kind, edge, result.indices.clock_slews[i], result.indices.data_slews[j])] = value
            print(f"report: {spec.name} reference part {k} at {corner.name}: {len(result.figures.constraints)} "
                  f"points in {result.figures.trials} trials, {result.seconds:.1f} s", flush=True)
    seconds = time.monotonic() - started
    points = reference_points(measured, kit_constraint_tables(kit_liberty, spec.kit))
    return Reference(spec.name, corner.name, indices.loads[0], points, len(selections), seconds)


def measure_flip_flops(corners, out, jobs, config, loads, library="cells/library.toml"):
    """Each flip-flop and its kit cell at the report point at every corner, and the kit reference."""
    lib, spinit, kit_folder = characterize.kit_paths()
    kit_spice = kit_root() / "spice" / f"{KIT}.spice"
    options = characterize.read_spice_options(config)
    pairs = flip_flop_specs(library, kit_spice)

    # extract the own and kit flip-flops alike, and check their ports before any simulation
    netlists = characterize.extract(config, [spec.name for pair in pairs for spec in pair], out)
    ports = {}
    for own, kit in pairs:
        ports[own.name] = characterize.check_netlist(netlists / f"{own.name}.spice", own.name,
                                                     characterize.subckt_ports(own.schematic, own.name))
        ports[kit.name] = kit_flip_flop_ports(netlists / f"{kit.name}.spice", kit.name, kit_spice)
    headers = kit_headers(corners, kit_folder)

    # the report point of every cell at every corner
    timing = {}
    point_loads = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for corner in corners:
            for spec in (spec for pair in pairs for spec in pair):
                future = pool.submit(flip_flop_point, spec, corner, netlists / f"{spec.name}.spice", ports[spec.name],
                                     loads[corner.name], headers, lib, spinit, options,
                                     out / "work" / corner.name / spec.name)
                futures[future] = (spec, corner)
        for future in concurrent.futures.as_completed(futures):
            spec, corner = futures[future]
            result = future.result()
            where = f"{spec.name} at {corner.name}"
            timing[(spec.name, corner.name)] = point_timing(result.figures, where)
            point_loads[corner.name] = (result.indices.loads[CONSTRAINT_LOAD], result.indices.loads[DELAY_LOAD])
            print(f"report: {where} done, {result.figures.trials} trials, {result.seconds:.1f} s", flush=True)

    # the kit reference, once the report points have freed the processes
    corner = next((corner for corner in corners if corner.name == REFERENCE_CORNER), None)
    if corner is None:
        raise ReportError(f"no corner {REFERENCE_CORNER} for the kit reference")
    references = [measure_reference(kit, corner, netlists / f"{kit.name}.spice", ports[kit.name], headers, lib, spinit,
                                     options, out / "work" / corner.name / f"{kit.name}_reference", jobs)
                  for _, kit in pairs]
    return timing, {corner.name: point_loads[corner.name] for corner in corners}, references


def slice_rows(cells, figures, corners):
    """Slice / row figures of each slice cell, with the ratio slice / row."""
    header = ["Cell", "Width (um)", "Area (um2)", "Goal area (um2)", "Compaction bound (um)", "Retarget time (s)"]
    for corner in corners:
        header += [f"Worst delay at {corner} (ps)", f"Rise + fall energy at {corner} (fJ)"]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in cells:
        items = [cell.cell,
                 f"{cell.width:.3f} / {cell.row_width:.3f}",
                 f"{cell.area:.3f} / {cell.row_area:.3f} ({ratio(cell.area, cell.row_area)})",
                 f"{cell.goal:.3f} ({cell.goal / cell.pitch:.2f} um wide)",
                 f"{cell.retargeted.bound:.3f}",
                 f"{cell.retargeted.seconds:.2f}"]
        for corner in corners:
            own = figures[(cell.cell, corner)]
            row = figures[(cell.row, corner)]
            items.append(f"{worst(own.delays) * 1e12:.1f} / {worst(row.delays) * 1e12:.1f} "
                         f"({ratio(worst(own.delays), worst(row.delays))})")
            items.append(f"{max(own.energy.values()) * 1e15:.2f} / {max(row.energy.values()) * 1e15:.2f} "
                         f"({ratio(max(own.energy.values()), max(row.energy.values()))})")
        rows.append("| " + " | ".join(items) + " |")
    return rows


def over_goal(cells):
    """Each slice cell whose LEF area is over its locked goal."""
    return [f"{cell.cell}: {cell.area:.3f} um2 against its goal of {cell.goal:.3f} um2 "
            f"({cell.width:.3f} um wide against {cell.goal / cell.pitch:.3f} um)"
            for cell in cells if cell.area > cell.goal + 1e-9]


def slice_section(cells, figures, loads, log, corners):
    names = [corner.name for corner in corners]
    lines = ["## Slice cells beside their row cells", "",
             f"Each slice cell is compared with the row cell that it was retargeted from (ixora__ in place of "
             f"{SLICE_PREFIX}) and with its locked goal in signoff/ixora_dp10.limits.toml, an area at the "
             f"{cells[0].pitch:.2f} um bit pitch whose width is given in parentheses. Figures are slice / row, with "
             f"the ratio slice / row in parentheses.", ""]
    lines += slice_rows(cells, figures, names)
    missed = over_goal(cells)
    lines += ["",
              f"Width and area are the LEF's SIZE. The area that signoff itself gives a block is its layout's "
              f"bounding box, which takes in the shared halves of the rails, taps and nwell, so it is not the figure "
              f"here. "
              f"The width, compaction bound (the right edge of the cell's shapes before rounding to the 0.34 um "
              f"quantum) and retarget time are the retargeter's own lines from the `make slice` run within this "
              f"`make report` (kept in {log}). That run drew the layout, LEF and slice Liberty used here, and the "
              f"report refuses a LEF whose width differs from the retargeter's line.",
              "",
              f"The slice cells are extracted by `signoff extract signoff/ixora_dp10.toml` and simulated by the "
              f"bench of the row cells above, at an input slew of {SLEW_NS:g} ns into the A inputs of {FANOUT} "
              f"{SLICE_LOAD_CELL} ({loads['tt'] * 1e3:.2f} fF at tt, {loads['ss'] * 1e3:.2f} fF at ss, from the "
              f"freshly built slice Liberty), the specify point of the slice cells' Verilog models. The row cells' "
              f"figures are those of the summaries above, at their own load of {FANOUT} {LOAD_CELL}.", ""]
    if missed:
        lines += ["Slice cells over their goal:", ""] + [f"- {item}" for item in missed]
    else:
        lines.append("Every slice cell is within its goal.")
    lines.append("")
    return lines


def pending_rows(path, prefix):
    """Rows of a pending list whose key starts with prefix."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no pending list")
    return [line for line in path.read_text().splitlines() if line.startswith(prefix)]


def document(pairs, figures, loads, driven, corners, command, commit, slice_parts, sequential_parts,
             pending="signoff/pending"):
    today = datetime.date.today().isoformat()
    first = corners[0]
    lines = [f"<!-- Generated by {GENERATOR}; do not edit. -->",
             "# Row cells beside the kit's, slice cells beside the row cells",
             "",
             f"## Summary at {first.name} ({first.process}, {first.temp:g} C, {first.vdd:.2f} V)",
             ""]
    lines += summary_rows(pairs, figures, first.name)
    lines += ["",
             f"Each row cell is compared with the kit cell it replaces, simulated the same way on both sides: the "
             f"netlist that `signoff extract` writes, one ngspice run per cell and corner with the characteriser's "
             f"deck, at an input slew of {SLEW_NS:g} ns into the A inputs of {FANOUT} {LOAD_CELL} "
             f"({loads['tt'] * 1e3:.2f} fF at tt, {loads['ss'] * 1e3:.2f} fF at ss). Figures are own / kit, "
             f"with the ratio own / kit in parentheses. The tables were made by `{command}` on {today} at commit "
             f"{commit}.",
             ""]
    for corner in corners[1:]:
        lines += [f"## Summary at {corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:.2f} V)", ""]
        lines += summary_rows(pairs, figures, corner.name)
        lines.append("")
    lines += ["Area is the LEF's SIZE. Transistors are counted in each schematic, with parallel fingers of one "
              "transistor counted once. Worst delay is the slowest arc, each at its slowest side state. Energy is "
              "the greatest over input pins of the rise plus fall internal energy (supply energy less leakage "
              "and the load's C V^2). Leakage is the mean over input states of the power from every source. Pin "
              "access is the number of met1 tracks y = 0.17 + 0.34 k um (k = 1 to 6) on "
              "which an mcon fits inside the pin's li1, given for each input as own / kit.", ""]
    for corner in corners:
        lines += [f"## Arc delays at {corner.name}", ""]
        lines += arc_rows(pairs, figures, corner.name)
        lines.append("")
    lines += ["## gdif1's B driven by an inverter", "",
              f"B of ixora__gdif1_1 drives the pass device's source, so its delay also depends on what drives it. "
              f"With B driven by {LOAD_CELL} (whose input has a {SLEW_NS:g} ns slew), A low and the same load, "
              f"the delay from B to Y is:", "",
              "| Corner | B rising, Y falling (ps) | B rise slew (ps) | Liberty arc at that slew (ps) "
              "| B falling, Y rising (ps) | B fall slew (ps) | Liberty arc at that slew (ps) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        values = driven[corner.name]
        lines.append(f"| {corner.name} | {values['fall'] * 1e12:.1f} | {values['b_rise_slew'] * 1e12:.1f} "
                     f"| {values['table_fall'] * 1e12:.1f} | {values['rise'] * 1e12:.1f} "
                     f"| {values['b_fall_slew'] * 1e12:.1f} | {values['table_rise'] * 1e12:.1f} |")
    lines += ["", "The Liberty columns read the B arc of the freshly built Liberty at the driven edge's slew. Its "
              f"tables are taken with B behind {LOAD_CELL} too, because the inverter also charges the unrestored "
              "node through the pass device."]
    lines += ["", "## Pin access", ""]
    lines += access_rows(pairs, figures)
    lines += ["", "## Kit cells with no own cell yet", ""]
    lines += kit_only_rows(figures, [corner.name for corner in corners])
    lines += [""]
    cells, own_lef, own_gds, timing, point_loads, references = sequential_parts
    lines += sequential_section(cells, own_lef, own_gds, timing, point_loads, command, today, commit)
    for reference in references:
        lines += reference_section(reference, command, today, commit)
    found = shortfalls(pairs, figures, [corner.name for corner in corners])
    found += sequential_shortfalls(cells)
    late = timing_shortfalls(cells, timing, list(point_loads))
    lines += ["## Where the row cells fall short", ""]
    lines += [f"- {item}" for item in found + late] or ["- none"]
    lines += ["", "Each shortfall of area or of a cell's timing stands in signoff/pending as a goal not met."]
    unlisted = [cell.own for cell in cells if not pending_rows(pending, f"goal:report:{cell.own}/")]
    if late and unlisted:
        lines[-1] += f" The timing of {', '.join(unlisted)} has no goal:report row there."
    lines.append("")
    lines += slice_section(*slice_parts, corners)
    lines += ["## What was not run", "",
              "Only the tt and ss corners are compared. " +
              " ".join(f"{kit} is characterised but has no own cell beside it ({reason})."
                       for kit, reason in KIT_ONLY.items()) +
              " The flip-flops are compared by CLK to Q, setup and hold at one point, not by energy, leakage or "
              "pulse width, and the kit reference of the setup and hold method is run at "
              f"{REFERENCE_CORNER} only."
              " Delays are read at one point, not over the tables, and energy is not split by side state. Pin "
              "access is counted by the stated definition only; OpenROAD's own pin-access analysis was not run on "
              "the cells. The slice cells are compared with their row cells only, not with the kit's cells, their "
              "pin access is not counted here, and gdif1's driven-B bench is run on the row cell only.", ""]
    return "\n".join(lines), found + late


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the row cells with the kit's, and the slice cells with "
                                                 "the row cells.")
    parser.add_argument("--config", default="signoff/ixora.toml")
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--liberty", default="build/lib", help="folder of the freshly built Liberty")
    parser.add_argument("--slice-config", default="signoff/ixora_dp10.toml")
    parser.add_argument("--slice-log", default="build/report/slice.log",
                        help="what make slice printed in the run that drew the slice cells")
    parser.add_argument("--slice-lef", default="build/dp10/lef", help="folder of that run's slice LEF")
    parser.add_argument("--slice-liberty", default="build/dp10/lib", help="folder of that run's slice Liberty")
    parser.add_argument("--row-lef", default="build/hd/lef", help="folder of the LEF that make cells wrote")
    parser.add_argument("--row-gds", default="build/hd/gds", help="folder of the GDS that make cells wrote")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--doc", default="doc/results.md")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.library)
        corners = characterize.read_corners(args.config)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)

        # check the slice cells' log, LEF and goals before any simulation
        names, _, _ = characterize.read_library(args.slice_config)
        retargeted = read_retarget_log(args.slice_log, names)
        cells = slice_cells(names, retargeted, read_goals(args.slice_config), read_pitch(SLICE_TEMPLATE),
                            args.slice_lef, "lef")
        strays = [cell.row for cell in cells if cell.row not in {pair.own for pair in pairs}]
        if strays:
            raise ReportError(f"{args.library} has no row cell {', '.join(strays)} to set beside its slice cell")
        if characterize.read_corners(args.slice_config) != corners:
            raise ReportError(f"{args.slice_config} and {args.config} differ in their tt or ss corner")
        for cell in cells:
            line = retargeted[cell.cell]
            print(f"report: {cell.cell} width {line.width:.3f} um, compaction bound {line.bound:.3f} um, "
                  f"{line.seconds:.2f} s, from {args.slice_log}", flush=True)

        # read the flip-flop's layout and schematic figures before any simulation
        kit = kit_root()
        sequential = [sequential_figures(own, kit_cell, inputs, Path(args.row_lef) / f"{own}.lef",
                                         Path(args.row_gds) / f"{own}.gds", Path("cells") / f"{own}.spice",
                                         kit / "lef" / f"{KIT}.lef", kit / "spice" / f"{KIT}.spice")
                      for own, kit_cell, inputs in SEQUENTIAL]
        for cell in sequential:
            print(f"report: {cell.own} {cell.widths[0]:.3f} um wide, {cell.transistors[0]} transistors, "
                  f"{cell.kit} {cell.widths[1]:.3f} um, {cell.transistors[1]} transistors of which "
                  f"{cell.special[1]} {SPECIAL_MODEL}", flush=True)

        figures, loads, driven = measure(pairs, corners, out, args.jobs, args.config, args.liberty)
        timing, point_loads, references = measure_flip_flops(corners, out / "dff", args.jobs, args.config, loads,
                                                             args.library)
        for reference in references:
            count, largest = agreement(reference.points)
            print(f"report: {reference.cell} reference at {reference.corner}: {count} of {len(reference.points)} "
                  f"points within {REFERENCE_WITHIN_PS:g} ps of the kit's table, largest difference "
                  f"{largest.difference * 1e12:+.1f} ps, {reference.processes} processes, {reference.seconds:.1f} s",
                  flush=True)
        slice_figures, slice_loads = measure_slice(names, corners, out / "dp10", args.jobs, args.slice_config,
                                                   args.slice_liberty, args.slice_lef, args.library)
        figures.update(slice_figures)

        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        text, found = document(pairs, figures, loads, driven, corners, "make report", commit,
                               (cells, figures, slice_loads, args.slice_log),
                               (sequential, args.row_lef, args.row_gds, timing, point_loads, references))
    except (ReportError, characterize.CharacterizeError, liberty.LibertyError, pin_access.PinAccessError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    for item in found:
        print(f"report: short of the kit: {item}")
    print(f"report: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
