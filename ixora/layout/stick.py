"""Stick descriptions"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_text

ROWS = ("n", "p")
CONTACTS = ("full", "low", "short", "high", "top", "none")
LEVELS = ("n_low", "n", "n_high", "pad", "pad_high", "p_low", "p_mid", "p", "p_high")
CONTACT_LEVELS = ("pad", "high")
IMPLANTS = ("nsdm", "psdm")
PAD_STYLES = ("wide", "tall")
RAILS = {"n": "VGND", "p": "VPWR"}
WELLS = ("VNB", "VPB")


# LEF symmetries a cell may declare
SYMMETRIES = {"X Y R90", "X Y", "Y"}


class StickError(Exception):
    """A stick description that cannot be drawn."""


@dataclass
class Slot:
    index: int
    name: str
    kind: str                      # diffusion, gate, pad or route
    nets: dict = field(default_factory=dict)       # row -> net (diffusion)
    contacts: dict = field(default_factory=dict)   # row -> contact option (diffusion)
    gate: str = ""                 # gate net (gate and pad)
    length: dict = field(default_factory=dict)     # row -> L
    width: dict = field(default_factory=dict)      # row -> W
    model: dict = field(default_factory=dict)      # row -> device name
    rows: tuple = ROWS             # rows a gate crosses
    own_pad: bool = False          # gate contact over the gate itself
    style: str = "wide"            # li1 of a gate contact: wide in x or tall in y
    tracks: tuple = ()             # met1 tracks that the li1 of a gate contact runs over
    level: str = "pad"             # named level of a gate contact
    gates: dict = field(default_factory=dict)      # row -> gate net, where the two rows differ
    offsets: dict = field(default_factory=dict)    # row -> offset of the island from its band edge
    breaks: tuple = ()             # rows whose island ends at this diffusion slot

    def gate_net(self, row):
        return self.gates.get(row, self.gate)


@dataclass
class Wire:
    net: str
    points: list                   # [(slot index, level)]


@dataclass
class Strap:
    net: str
    track: int
    slots: list                    # slot indices of its mcons


@dataclass
class Cutout:
    layer: str                     # nsdm or psdm
    left: int                      # slot indices it spans
    right: int
    edge: float                    # how far into the cell from the band's inner edge, in um


@dataclass
class Stick:
    cell: str
    path: str
    sites: int
    ports: list
    outputs: list
    slots: list
    wires: list
    row_width: dict
    row_length: dict
    row_model: dict
    symmetry: str = "X Y R90"
    straps: list = field(default_factory=list)
    cutouts: list = field(default_factory=list)

    def slot(self, name):
        for slot in self.slots:
            if slot.name == name:
                return slot
        raise StickError(f"{self.path}: no slot named {name!r}")


def _expect(condition, message):
    if not condition:
        raise StickError(message)


def _number(value, where, key):
    _expect(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0,
            f"{where}: {key} must be a positive number")
    return float(value)


def _tracks(entry, where):
    if "tracks" not in entry:
        return ()
    tracks = entry["tracks"]
    _expect(isinstance(tracks, list) and tracks and all(isinstance(k, int) and not isinstance(k, bool)
                                                        for k in tracks),
            f"{where}: tracks must be a list of track numbers")
    _expect(tracks == list(range(tracks[0], tracks[0] + len(tracks))),
            f"{where}: tracks must be consecutive and rising")
    return tuple(tracks)


def _level(entry, where):
    level = entry.get("level", "pad")
    _expect(level in CONTACT_LEVELS, f"{where}: level must be one of {CONTACT_LEVELS}")
    return level


def parse(text, path="<stick>", template=None):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StickError(f"{path}: {error}") from None

    known = {"cell", "sites", "ports", "outputs", "internal", "symmetry", "n", "p", "slot", "wire", "strap", "cutout"}
    unknown = set(data) - known
    _expect(not unknown, f"{path}: unknown keys {sorted(unknown)}")
    for key in ("cell", "ports", "n", "p", "slot"):
        _expect(key in data, f"{path}: missing {key}")
    cell = data["cell"]
    _expect(isinstance(cell, str) and cell, f"{path}: cell must be a name")
    sites = data.get("sites", 0)
    _expect(isinstance(sites, int) and sites >= 0, f"{path}: sites must be a whole number")
    ports = data["ports"]
    _expect(isinstance(ports, list) and all(isinstance(p, str) for p in ports), f"{path}: ports must be a list of names")
    for rail in (*RAILS.values(), *WELLS):
        _expect(rail in ports, f"{path}: ports must include {rail}")

    outputs = data.get("outputs", [])
    _expect(isinstance(outputs, list) and all(name in ports for name in outputs),
            f"{path}: outputs must be a list of ports")
    internal = data.get("internal", [])
    _expect(isinstance(internal, list) and all(isinstance(name, str) and name for name in internal),
            f"{path}: internal must be a list of net names")
    both = sorted(set(internal) & set(ports))
    _expect(not both, f"{path}: {both} listed as both ports and internal nets")
    symmetry = data.get("symmetry", "X Y R90")
    _expect(isinstance(symmetry, str) and symmetry in SYMMETRIES,
            f"{path}: symmetry must be one of {sorted(SYMMETRIES)}")

    # row defaults
    row_width, row_length, row_model = {}, {}, {}
    for row in ROWS:
        table = data[row]
        _expect(isinstance(table, dict), f"{path}: [{row}] must be a table")
        unknown = set(table) - {"w", "l", "model"}
        _expect(not unknown, f"{path}: [{row}] has unknown keys {sorted(unknown)}")
        row_width[row] = _number(table.get("w"), f"{path} [{row}]", "w")
        row_length[row] = _number(table.get("l"), f"{path} [{row}]", "l")
        default = None
        if template is not None:
            default = template.pull_down if row == "n" else template.pull_up
        row_model[row] = table.get("model", default)
        _expect(isinstance(row_model[row], str), f"{path}: [{row}] needs a model")

    # slots
    slots = []
    names = set()
    for index, entry in enumerate(data["slot"]):
        where = f"{path}: slot {index}"
        _expect(isinstance(entry, dict), f"{where} must be a table")
        name = entry.get("name", f"s{index}")
        _expect(name not in names, f"{where}: duplicate slot name {name!r}")
        names.add(name)
        kinds = [key for key in ("gate", "pad", "route") if key in entry]
        split = "n_gate" in entry or "p_gate" in entry
        if split and "gate" not in entry:
            kinds.append("gate")
        if ("gate" in entry or split) and "pad" in entry:
            kinds.remove("pad")
        if any(row in entry for row in ROWS):
            kinds.append("diffusion")
        _expect(len(kinds) == 1, f"{where}: a slot is exactly one of diffusion, gate, pad or route")
        kind = kinds[0]
        slot = Slot(index=index, name=name, kind=kind)
        if kind == "diffusion":
            allowed = {"name", "n", "p", "n_contact", "p_contact", "n_offset", "p_offset", "n_break", "p_break"}
            for row in ROWS:
                net = entry.get(row, "")
                _expect(isinstance(net, str), f"{where}: {row} must be a net name")
                contact = entry.get(f"{row}_contact", "full" if net else "none")
                _expect(contact in CONTACTS, f"{where}: {row}_contact must be one of {CONTACTS}")
                _expect(contact != "top" or row == "p", f"{where}: contact top is for the p row")
                _expect(net or contact == "none", f"{where}: row {row} has no diffusion to contact")
                if net:
                    slot.nets[row] = net
                    slot.contacts[row] = contact
                if f"{row}_offset" in entry:
                    _expect(net, f"{where}: row {row} has no diffusion to offset")
                    offset = entry[f"{row}_offset"]
                    _expect(isinstance(offset, (int, float)) and not isinstance(offset, bool) and offset >= 0,
                            f"{where}: {row}_offset must be a length in um, zero or more")
                    slot.offsets[row] = float(offset)
                if entry.get(f"{row}_break", False):
                    _expect(entry[f"{row}_break"] is True, f"{where}: {row}_break is true or false")
                    _expect(net, f"{where}: row {row} has no diffusion to break")
                    slot.breaks += (row,)
        elif kind == "gate":
            allowed = {"name", "gate", "n_gate", "p_gate", "rows", "pad", "style", "tracks", "level"}
            slot.own_pad = entry.get("pad", False)
            _expect(isinstance(slot.own_pad, bool), f"{where}: pad on a gate slot is true or false")
            slot.style = entry.get("style", "wide")
            _expect(slot.style in PAD_STYLES, f"{where}: style must be one of {PAD_STYLES}")
            _expect(slot.own_pad or "tracks" not in entry, f"{where}: tracks need a gate contact (pad = true)")
            slot.tracks = _tracks(entry, where)
            for row in ROWS:
                allowed |= {f"{row}_l", f"{row}_w", f"{row}_model"}
            if "n_gate" in entry or "p_gate" in entry:
                # a split column: an nMOS and a pMOS of different nets, each with a gate contact of its own
                _expect("gate" not in entry and "rows" not in entry and not slot.own_pad,
                        f"{where}: a split gate names n_gate and p_gate, with no gate, rows or pad")
                for row in ROWS:
                    net = entry.get(f"{row}_gate")
                    _expect(isinstance(net, str) and net, f"{where}: a split gate needs n_gate and p_gate")
                    slot.gates[row] = net
                _expect(slot.gates["n"] != slot.gates["p"], f"{where}: n_gate and p_gate are one net, so the gate is not split")
                slot.gate = ""
            else:
                slot.gate = entry["gate"]
                _expect(isinstance(slot.gate, str) and slot.gate, f"{where}: gate must be a net name")
            slot.level = _level(entry, where)
            _expect(slot.own_pad or "level" not in entry, f"{where}: level needs a gate contact (pad = true)")
            rows = entry.get("rows", list(ROWS))
            _expect(isinstance(rows, list) and rows and all(isinstance(row, str) and row in ROWS for row in rows),
                    f"{where}: rows must be a list naming n and/or p")
            rows = tuple(rows)
            slot.rows = rows
            for row in rows:
                slot.length[row] = _number(entry.get(f"{row}_l", row_length[row]), where, f"{row}_l")
                slot.width[row] = _number(entry.get(f"{row}_w", row_width[row]), where, f"{row}_w")
                slot.model[row] = entry.get(f"{row}_model", row_model[row])
                _expect(isinstance(slot.model[row], str), f"{where}: {row}_model must be a device name")
        elif kind == "pad":
            allowed = {"name", "pad", "style", "tracks", "level"}
            slot.level = _level(entry, where)
            slot.gate = entry["pad"]
            slot.style = entry.get("style", "wide")
            _expect(slot.style in PAD_STYLES, f"{where}: style must be one of {PAD_STYLES}")
            slot.tracks = _tracks(entry, where)
            _expect(isinstance(slot.gate, str) and slot.gate, f"{where}: pad must name a gate net")
        else:
            allowed = {"name", "route"}
            _expect(isinstance(entry["route"], str), f"{where}: route must be a net name")
            slot.gate = entry["route"]
        unknown = set(entry) - allowed
        _expect(not unknown, f"{where}: unknown keys {sorted(unknown)}")
        slots.append(slot)
    _expect(slots, f"{path}: no slots")

    # wires
    by_name = {slot.name: slot for slot in slots}
    wires = []
    for index, entry in enumerate(data.get("wire", [])):
        where = f"{path}: wire {index}"
        _expect(isinstance(entry, dict) and set(entry) == {"net", "path"}, f"{where} needs exactly net and path")
        points = []
        for point in entry["path"]:
            _expect(isinstance(point, list) and len(point) == 2, f"{where}: a point is [slot, level]")
            name, level = point
            _expect(isinstance(name, str) and name in by_name, f"{where}: unknown slot {name!r}")
            _expect(isinstance(level, str) and level in LEVELS, f"{where}: unknown level {level!r}")
            points.append((by_name[name].index, level))
        _expect(len(points) >= 2, f"{where}: a wire needs two points")
        for (a_slot, a_level), (b_slot, b_level) in zip(points, points[1:]):
            _expect((a_slot == b_slot) != (a_level == b_level), f"{where}: each segment is horizontal or vertical")
        wires.append(Wire(entry["net"], points))

    # met1 straps on tracks, and cut-outs in the implants
    straps = []
    for index, entry in enumerate(data.get("strap", [])):
        where = f"{path}: strap {index}"
        _expect(isinstance(entry, dict) and set(entry) == {"net", "track", "slots"}, f"{where} needs exactly net, track and slots")
        _expect(isinstance(entry["net"], str) and entry["net"], f"{where}: net must be a net name")
        _expect(isinstance(entry["track"], int) and not isinstance(entry["track"], bool), f"{where}: track must be a track number")
        names = entry["slots"]
        _expect(isinstance(names, list) and len(names) >= 2 and all(name in by_name for name in names),
                f"{where}: slots must name two or more slots of the cell")
        indices = [by_name[name].index for name in names]
        _expect(indices == sorted(set(indices)), f"{where}: slots must be named from left to right, once each")
        straps.append(Strap(entry["net"], entry["track"], indices))
    cutouts = []
    for index, entry in enumerate(data.get("cutout", [])):
        where = f"{path}: cutout {index}"
        _expect(isinstance(entry, dict) and set(entry) == {"layer", "from", "to", "edge"},
                f"{where} needs exactly layer, from, to and edge")
        _expect(entry["layer"] in IMPLANTS, f"{where}: layer must be one of {IMPLANTS}")
        _expect(entry["from"] in by_name and entry["to"] in by_name, f"{where}: from and to must name slots")
        left, right = by_name[entry["from"]].index, by_name[entry["to"]].index
        _expect(left <= right, f"{where}: from must not lie right of to")
        edge = entry["edge"]
        _expect(isinstance(edge, (int, float)) and not isinstance(edge, bool) and edge > 0,
                f"{where}: edge must be a height in um")
        cutouts.append(Cutout(entry["layer"], left, right, float(edge)))

    # pads name a gate of the cell
    gates = {slot.gate_net(row) for slot in slots if slot.kind == "gate" for row in slot.rows}
    for slot in slots:
        if slot.kind == "pad":
            _expect(slot.gate in gates, f"{path}: pad {slot.name} names no gate of the cell")

    # every net is a port or an internal net, and every port is drawn
    named = set()
    for slot in slots:
        named |= set(slot.nets.values()) | set(slot.gates.values())
        if slot.gate:
            named.add(slot.gate)
    named |= {wire.net for wire in wires} | {strap.net for strap in straps}
    unknown = sorted(named - set(ports) - set(internal))
    _expect(not unknown, f"{path}: nets {unknown} are neither ports nor internal nets")
    unused = sorted((set(ports) - set(RAILS.values()) - set(WELLS) - named) | (set(internal) - named))
    _expect(not unused, f"{path}: nets {unused} are listed but never drawn")

    return Stick(cell, str(path), sites, ports, outputs, slots, wires, row_width, row_length, row_model, symmetry,
                 straps, cutouts)


def load(path, template=None):
    return parse(read_text(path, "stick description", StickError), Path(path), template)
