# Liberty reading and writing

import dataclasses
import math
import re
from pathlib import Path

HEADER_KEYS = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]

UNIT_KEYS = ["time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"]

EXPECTED_UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "leakage_power_unit": "1nW",
    "current_unit": "1mA",
    "capacitive_load_unit": "1pf",
}


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class KitHeader:
    thresholds: dict
    units: dict

    def slew_low(self, edge):
        return self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100

    def slew_high(self, edge):
        return self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100

    def input_threshold(self, edge):
        return self.thresholds[f"input_threshold_pct_{edge}"] / 100

    def output_threshold(self, edge):
        return self.thresholds[f"output_threshold_pct_{edge}"] / 100

    @property
    def derate(self):
        return self.thresholds["slew_derate_from_library"]


# kit header

def read_kit_header(path):
    """Thresholds, derate and units from the header of a kit Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    header = []
    with path.open() as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            header.append(line)
    text = "".join(header)

    thresholds = {}
    for key in HEADER_KEYS:
        match = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.MULTILINE)
        if not match:
            raise LibertyError(f"{path}: header has no {key}")
        thresholds[key] = float(match.group(1))

    units = {}
    for key in UNIT_KEYS:
        match = re.search(rf'^\s*{key}\s*:\s*"([^"]+)"\s*;', text, re.MULTILINE)
        if not match:
            raise LibertyError(f"{path}: header has no {key}")
        units[key] = match.group(1)
    match = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"(\w+)"\s*\)', text)
    if not match:
        raise LibertyError(f"{path}: header has no capacitive_load_unit")
    units["capacitive_load_unit"] = f"{float(match.group(1)):g}{match.group(2)}"

    # refuse units that the writer does not scale to
    for key, expected in EXPECTED_UNITS.items():
        if units[key] != expected:
            raise LibertyError(f"{path}: {key} is {units[key]}, the writer expects {expected}")
    return KitHeader(thresholds, units)


def read_kit_indices(path, cell):
    """index_1 (slew, ns) and index_2 (load, pF) of the first delay table of a kit cell."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"{path}: no cell {cell}")
    table = re.compile(r'cell_(?:rise|fall)\s*\(\s*"?\w+"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]+)"\s*\)\s*;'
                       r'\s*index_2\s*\(\s*"([^"]+)"\s*\)')
    match = table.search(text, start)
    following = text.find("\n    cell (", start + 1)
    if not match or (following > 0 and match.start() > following):
        raise LibertyError(f"{path}: cell {cell} has no delay table")
    index_1 = [float(value) for value in match.group(1).split(",")]
    index_2 = [float(value) for value in match.group(2).split(",")]
    return index_1, index_2


def cell_text(text, cell, source):
    """The group of one cell in a Liberty text, from its name to its closing brace."""
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"{source}: no cell {cell}")
    opening = text.find("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise LibertyError(f"{source}: cell {cell} is not closed")


def kit_cell(path, cell):
    """Group of one cell of a kit Liberty file, read on its own."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    library = parse(f"library (kit) {{\n{cell_text(path.read_text(), cell, path)}\n}}\n", f"{path} cell {cell}")
    return library.find("cell", cell)[0]


def index_of(group, name, source):
    try:
        return [float(value) for value in group.complex[name][0][0].split(",")]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"{source}: {group.kind} has no readable {name}") from error


def read_kit_constraint_indices(path, cell, clock="CLK", data="D"):
    """Clock slews (index_1) and data slews (index_2) of a kit flip-flop's setup and hold tables, in ns.

    Every setup and hold table and the clock's minimum pulse width must share them."""
    group = kit_cell(path, cell)
    source = f"{path} {cell}"
    found = []
    for pin, kinds in ((data, ("setup_rising", "hold_rising")), (clock, ("min_pulse_width",))):
        pins = group.find("pin", pin)
        if not pins:
            raise LibertyError(f"{source}: no pin {pin}")
        for kind in kinds:
            timings = [timing for timing in pins[0].find("timing") if timing.attributes.get("timing_type") == kind]
            if len(timings) != 1:
                raise LibertyError(f"{source}: pin {pin} has {len(timings)} {kind} groups, not one")
            for edge in ("rise_constraint", "fall_constraint"):
                tables = timings[0].find(edge)
                if len(tables) != 1:
                    raise LibertyError(f"{source}: {pin} {kind} has no {edge}")
                where = f"{source} {pin} {kind} {edge}"
                index_2 = index_of(tables[0], "index_2", where) if kind != "min_pulse_width" else None
                found.append((where, index_of(tables[0], "index_1", where), index_2))
    clock_index = found[0][1]
    data_index = found[0][2]
    for where, index_1, index_2 in found:
        if index_1 != clock_index or (index_2 is not None and index_2 != data_index):
            raise LibertyError(f"{where}: its index differs from the setup table's")
    return clock_index, data_index


def read_kit_transitions(path, cell, pin="Q"):
    """Greatest rise or fall transition of a kit cell's output at its first slew, at each load, in ns."""
    group = kit_cell(path, cell)
    pins = group.find("pin", pin)
    if not pins:
        raise LibertyError(f"{path} {cell}: no pin {pin}")
    rows = [table_of(table).values[0] for timing in pins[0].find("timing")
            for kind in ("rise_transition", "fall_transition") for table in timing.find(kind)]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"{path} {cell}: pin {pin} has no transition tables of one size")
    return [max(column) for column in zip(*rows)]


def read_kit_delay(path, cell, pin="Q"):
    """Greatest cell_rise or cell_fall of a kit cell's output at its first slew and load, in ns."""
    group = kit_cell(path, cell)
    pins = group.find("pin", pin)
    if not pins:
        raise LibertyError(f"{path} {cell}: no pin {pin}")
    values = []
    for timing in pins[0].find("timing"):
        for kind in ("cell_rise", "cell_fall"):
            for table in timing.find(kind):
                values.append(table_of(table).values[0][0])
    if not values:
        raise LibertyError(f"{path} {cell}: pin {pin} has no delay table")
    return max(values)


# table lookup

@dataclasses.dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def lookup(self, slew, load):
        """Bilinear value at (slew, load); a point outside the indices is refused."""
        for name, value, index in (("slew", slew, self.index_1), ("load", load, self.index_2)):
            if not index[0] <= value <= index[-1]:
                raise LibertyError(f"{name} {value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
        i = _segment(self.index_1, slew)
        j = _segment(self.index_2, load)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        u = (slew - x0) / (x1 - x0)
        v = (load - y0) / (y1 - y0)
        row0 = self.values[i][j] * (1 - v) + self.values[i][j + 1] * v
        row1 = self.values[i + 1][j] * (1 - v) + self.values[i + 1][j + 1] * v
        return row0 * (1 - u) + row1 * u


def _segment(index, value):
    for k in range(len(index) - 1):
        if value <= index[k + 1]:
            return k
    return len(index) - 2


# reading

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z_][\w.\[\]]*|[-+]?\d[\d.eE+-]*|[-+]?\.\d[\d.eE+-]*|[{}();:,\\]|/\*.*?\*/|\S',
                   re.DOTALL)


@dataclasses.dataclass
class Group:
    kind: str
    name: str
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]


def parse(text, source="Liberty"):
    """Group tree of a Liberty text; anything unparsed is an error."""
    tokens = [token for token in TOKEN.findall(text) if not token.startswith("/*") and token != "\\"]
    position = 0

    def peek():
        if position >= len(tokens):
            raise LibertyError(f"{source}: ends early")
        return tokens[position]

    def take(expected=None):
        nonlocal position
        token = peek()
        if expected is not None and token != expected:
            raise LibertyError(f"{source}: expected '{expected}' but found '{token}' at token {position}")
        position += 1
        return token

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token != ",":
                values.append(token.strip('"'))
        take(")")
        return values

    def body(group):
        take("{")
        while peek() != "}":
            word = take()
            if peek() == ":":
                take(":")
                value = take()
                take(";")
                group.attributes[word] = value.strip('"')
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    child = Group(word, values[0] if values else "")
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex.setdefault(word, []).append(values)
            else:
                raise LibertyError(f"{source}: unexpected '{peek()}' after '{word}'")
        take("}")

    word = take()
    if word != "library":
        raise LibertyError(f"{source}: does not begin with a library group")
    values = arguments()
    library = Group("library", values[0] if values else "")
    body(library)
    if position != len(tokens):
        raise LibertyError(f"{source}: text after the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


def table_of(group):
    """Table from a Liberty table group (index_1, index_2, values)."""
    try:
        index_1 = [float(value) for value in group.complex["index_1"][0][0].split(",")]
        index_2 = [float(value) for value in group.complex["index_2"][0][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"table {group.kind} is garbled: {error}") from error
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"table {group.kind} does not match its indices")
    return Table(index_1, index_2, rows)


# writing

def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"value {value} cannot be written")
    text = f"{value:.7f}"
    return "0.0000000" if text == "-0.0000000" else text


def index_text(values):
    return ", ".join(number(value) for value in values)


def write_table(lines, indent, kind, template, index_1, index_2, rows):
    """A table group; with index_2 None, a one-dimensional table whose rows are one list of values."""
    pad = " " * indent
    lines.append(f'{pad}{kind} ("{template}") {{')
    lines.append(f'{pad}    index_1 ("{index_text(index_1)}");')
    if index_2 is None:
        lines.append(f'{pad}    values ("{index_text(rows)}");')
        lines.append(f"{pad}}}")
        return
    lines.append(f'{pad}    index_2 ("{index_text(index_2)}");')
    body = ", \\\n".join(f'{pad}        "{index_text(row)}"' for row in rows)
    lines.append(f"{pad}    values ( \\\n{body});")
    lines.append(f"{pad}}}")
