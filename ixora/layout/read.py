"""Read stage"""

import argparse
import json
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import draw
from . import rules as rule_table
from . import stick as stick_format
from . import template as template_format
from .files import read_text
from .stick import CONTACTS, LEVELS, RAILS, ROWS, WELLS, Slot, Stick, Wire

LAYER_NAME = {number: name for name, number in draw.LAYER.items()}
LABEL_LAYER = {number: name for name, number in draw.LABEL.items()}

# first record of every GDS file: HEADER, two bytes of version
GDS_HEADER = b"\x00\x06\x00\x02"

# Draw puts lvtn over every lvt gate and hvtp over every other pFET, so the implant names the model
MODELS = {
    ("n", ""): "sky130_fd_pr__nfet_01v8",
    ("n", "lvtn"): "sky130_fd_pr__nfet_01v8_lvt",
    ("p", "hvtp"): "sky130_fd_pr__pfet_01v8_hvt",
    ("p", "lvtn"): "sky130_fd_pr__pfet_01v8_lvt",
}
POLARITY = {"nfet": "n", "pfet": "p"}

# the wells carry their port labels on layers of their own
WELL_LABELS = {"VPB": "nwell", "VNB": "pwell"}

# devices visited before the schematic match gives up
SEARCH_LIMIT = 200000


class ReadError(Exception):
    """A cell that cannot be read back into a stick description."""


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000, 6)


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def center_x(self):
        return (self.x0 + self.x1) // 2

    @property
    def center_y(self):
        return (self.y0 + self.y1) // 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def touches(self, other):
        """True where the two share area or an edge of some length, as extraction joins them."""
        x = min(self.x1, other.x1) - max(self.x0, other.x0)
        y = min(self.y1, other.y1) - max(self.y0, other.y0)
        return x >= 0 and y >= 0 and (x > 0 or y > 0)

    def overlaps(self, other):
        return min(self.x1, other.x1) > max(self.x0, other.x0) and min(self.y1, other.y1) > max(self.y0, other.y0)

    def contains(self, other):
        return self.x0 <= other.x0 and other.x1 <= self.x1 and self.y0 <= other.y0 and other.y1 <= self.y1

    def holds(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


def describe(layer, rect):
    """A shape by layer name, layer/datatype and corners in um."""
    number, datatype = draw.LAYER[layer] if isinstance(layer, str) else layer
    if (number, datatype) in LAYER_NAME:
        name = f"{LAYER_NAME[(number, datatype)]} ({number}/{datatype})"
    else:
        name = f"layer {number}/{datatype}"
    return f"{name} at ({um(rect.x0):.3f}, {um(rect.y0):.3f}) to ({um(rect.x1):.3f}, {um(rect.y1):.3f}) um"


def unmade(where, layer, rect):
    return ReadError(f"{where}: {describe(layer, rect)} is a shape that Draw could not have made")


# schematic
@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


@dataclass
class Schematic:
    path: str
    cell: str
    ports: list
    devices: list


def read_schematic(path):
    """The one subcircuit of a hand-written schematic, with its transistors."""
    text = read_text(path, "schematic", ReadError)

    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    cell, ports, devices, ended = None, None, [], False
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        where = f"{path} line {number}"
        if head == ".subckt":
            if cell is not None:
                raise ReadError(f"{where}: a second subcircuit; the schematic holds one cell")
            if len(words) < 3:
                raise ReadError(f"{where}: a subcircuit needs a name and ports")
            cell, ports = words[1], words[2:]
        elif head == ".ends":
            if cell is None or ended:
                raise ReadError(f"{where}: .ends outside a subcircuit")
            ended = True
        elif head.startswith(".end"):
            continue
        elif cell is None or ended:
            raise ReadError(f"{where}: line outside the subcircuit")
        elif head.startswith("x"):
            devices.append(_device(words, where))
        else:
            raise ReadError(f"{where}: not a transistor line: {line}")
    if cell is None or not ended:
        raise ReadError(f"{path}: no complete subcircuit")
    if not devices:
        raise ReadError(f"{path}: subcircuit {cell} has no transistor")
    if len(set(ports)) != len(ports):
        raise ReadError(f"{path}: subcircuit {cell} names a port twice")
    return Schematic(str(path), cell, ports, devices)


def _device(words, where):
    if len(words) < 6:
        raise ReadError(f"{where}: a transistor needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if not any(kind in model for kind in POLARITY):
        raise ReadError(f"{where}: {name}: model {model} is not a FET of the kit")
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in ("w", "l") or not value:
            raise ReadError(f"{where}: {name}: parameter {word} is not read; give w= and l= only")
        try:
            sizes[key] = float(value)
        except ValueError:
            raise ReadError(f"{where}: {name}: {key} {value!r} is not a length in um") from None
    if set(sizes) != {"w", "l"}:
        raise ReadError(f"{where}: {name} needs both w= and l=")
    return Device(name, drain, gate, source, bulk, model, sizes["w"], sizes["l"])


def polarity(model):
    return next(row for kind, row in POLARITY.items() if kind in model)


# GDS
@dataclass
class GdsCell:
    cell: str
    shapes: dict                  # (layer, datatype) -> [Rect]
    labels: list                  # (text, (layer, texttype), x, y) in nm


def load_gds(path):
    """Rectangles and labels of the one cell of a GDS file, in nm."""
    path = Path(path)
    if not path.exists():
        raise ReadError(f"{path}: GDS not found")
    if not path.is_file():
        raise ReadError(f"{path}: GDS is a folder")
    with open(path, "rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise ReadError(f"{path}: not a GDS file (no GDS header)")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise ReadError(f"{path}: garbled GDS ({error})") from None

    tops = library.top_level()
    if len(tops) != 1:
        raise ReadError(f"{path}: holds {len(tops)} top cells; Draw writes one")
    cell = tops[0]
    if cell.references or cell.paths:
        raise ReadError(f"{path}: cell {cell.name} holds references or paths; Draw writes rectangles only")

    shapes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        rect = Rect(nm(x0), nm(y0), nm(x1), nm(y1))
        layer = (polygon.layer, polygon.datatype)
        rectangle = len(polygon.points) == 4 and abs(polygon.area() - (x1 - x0) * (y1 - y0)) < 1e-9
        if layer not in LAYER_NAME or not rectangle:
            raise unmade(path, layer, rect)
        shapes.setdefault(layer, []).append(rect)

    labels = []
    for label in cell.labels:
        layer = (label.layer, label.texttype)
        x, y = label.origin
        if layer not in LABEL_LAYER:
            raise ReadError(f"{path}: label {label.text} on {layer[0]}/{layer[1]} at ({x:.3f}, {y:.3f}) um "
                            f"is on no label layer that Draw writes")
        labels.append((label.text, layer, nm(x), nm(y)))
    return GdsCell(cell.name, shapes, labels)


# union-find over conductors
class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


@dataclass
class Island:
    number: int
    row: str
    rect: Rect
    first: int                    # x of the first and last slot
    last: int
    gates: list = field(default_factory=list)     # Gate, left to right
    stacks: dict = field(default_factory=dict)    # x -> [Rect]

    def region(self, x):
        return sum(1 for gate in self.gates if gate.x < x)


@dataclass
class Gate:
    row: str
    x: int
    length: int
    width: int
    model: str
    rect: Rect
    island: Island


@dataclass
class Contact:
    row: str
    x: int
    option: str
    li: int                       # index of its li1 rectangle
    island: Island


@dataclass
class Pad:
    x: int
    style: str
    tracks: tuple
    li: int


@dataclass
class Segment:
    rect: int                     # index of its li1 rectangle
    a: tuple                      # (x, level)
    b: tuple


class Reader:
    """One cell read back from its GDS into a stick description."""

    def __init__(self, gds_path, schematic, tpl, rules):
        self.where = str(gds_path)
        self.schematic, self.tpl, self.rules = schematic, tpl, rules
        self.plan = draw.plan_row(rules, tpl)
        self.layout = load_gds(gds_path)
        self.shapes = self.layout.shapes
        self.nets = Nets()

        licon = rules.value("licon.1")
        self.half_licon = nm(licon / 2)
        self.wire_half = nm(rules.value("li.1") / 2)
        self.diff_end = nm(licon / 2 + rules.value("licon.5a"))
        self.poly_end = nm(rules.value("poly.8"))
        self.li_end = rules.enclosure("li1", "licon1")
        self.pad_li_half = nm(licon / 2 + self.li_end)
        self.levels = {name: nm(y) for name, y in self.plan.levels.items()}

    def rects(self, layer):
        return self.shapes.get(draw.LAYER[layer], [])

    def run(self):
        self.refuse_unmapped()
        if self.layout.cell != self.schematic.cell:
            raise ReadError(f"{self.where}: holds cell {self.layout.cell}, the schematic {self.schematic.path} "
                            f"describes {self.schematic.cell}")
        self.read_boundary()
        self.read_islands()
        self.read_gates()
        self.read_licon()
        self.classify_li()
        self.place_slots()
        self.connect()
        self.name_ports()
        self.match_devices()

    # features of the stick format that Read does not map, in the order they are looked for
    def refuse_unmapped(self):
        for finding in (self.split_gate(), self.strap(), self.second_level(), self.offset_island(), self.cutout()):
            if finding:
                raise ReadError(f"{self.where}: {finding}, which Read does not map")

    def split_gate(self):
        gates = {"n": [], "p": []}
        for rect in self.rects("poly"):
            for diff in self.rects("diff"):
                if rect.overlaps(diff):
                    gates["n" if diff.y1 <= nm(self.plan.n_top) else "p"].append(rect)
        for n_gate in gates["n"]:
            for p_gate in gates["p"]:
                if n_gate.center_x != p_gate.center_x:
                    continue
                spans = sorted((rect.y0, rect.y1) for rect in self.rects("poly")
                               if rect.x0 <= n_gate.center_x <= rect.x1)
                reach = n_gate.y1
                for y0, y1 in spans:
                    if y0 <= reach:
                        reach = max(reach, y1)
                if reach < p_gate.y0:
                    return f"a split gate at x = {um(n_gate.center_x):.3f} um, its halves not joined by poly"
        return None

    def strap(self):
        height, half = nm(self.tpl.height), nm(self.tpl.rail_width / 2)
        for rect in self.rects("met1"):
            if (rect.y0, rect.y1) not in ((-half, half), (height - half, height + half)):
                return f"a met1 strap, {describe('met1', rect)}"
        return None

    def second_level(self):
        pad = tuple(nm(y) for y in self.plan.pad_licon)
        for rect in self.rects("licon1"):
            on_diff = any(diff.contains(rect) for diff in self.rects("diff"))
            if not on_diff and (rect.y0, rect.y1) != pad and any(rect.overlaps(poly) for poly in self.rects("poly")):
                return f"a gate contact at a second level, {describe('licon1', rect)}"
        return None

    def offset_island(self):
        n_top, p_bottom = nm(self.plan.n_top), nm(self.plan.p_bottom)
        for rect in self.rects("diff"):
            if rect.y1 <= n_top and rect.y1 != n_top or rect.y0 >= p_bottom and rect.y0 != p_bottom:
                return f"a diffusion island offset from its band edge, {describe('diff', rect)}"
        return None

    def cutout(self):
        for layer, band in (("nsdm", self.tpl.nsdm), ("psdm", self.tpl.psdm)):
            for rect in self.rects(layer):
                if (rect.y0, rect.y1) != (nm(band[0]), nm(band[1])):
                    return f"a cut-out in {layer}, {describe(layer, rect)}"
        return None

    # outline
    def read_boundary(self):
        boxes = self.rects("prBoundary")
        if len(boxes) != 1:
            raise ReadError(f"{self.where}: {len(boxes)} prBoundary shapes; Draw writes one")
        box = boxes[0]
        height = nm(self.tpl.height)
        site = nm(self.tpl.site_width)
        if (box.x0, box.y0, box.y1) != (0, 0, height) or box.x1 <= 0 or box.x1 % site:
            raise unmade(self.where, "prBoundary", box)
        self.width = box.x1
        self.sites = box.x1 // site

    # diffusion islands, by their implant
    def read_islands(self):
        self.islands = []
        n_top, p_bottom = nm(self.plan.n_top), nm(self.plan.p_bottom)
        for rect in self.rects("diff"):
            rows = [row for row, implant in (("n", "nsdm"), ("p", "psdm"))
                    if any(box.contains(rect) for box in self.rects(implant))]
            if len(rows) != 1:
                raise unmade(self.where, "diff", rect)
            row = rows[0]
            if (row == "n" and rect.y1 != n_top) or (row == "p" and rect.y0 != p_bottom):
                raise unmade(self.where, "diff", rect)
            self.islands.append(Island(0, row, rect, rect.x0 + self.diff_end, rect.x1 - self.diff_end))
        self.islands.sort(key=lambda island: (ROWS.index(island.row), island.rect.x0))
        for number, island in enumerate(self.islands):
            island.number = number

    # gates: poly across an island, ending poly.8 beyond it
    def read_gates(self):
        self.gates = []
        for rect in self.rects("poly"):
            over = [island for island in self.islands if rect.overlaps(island.rect)]
            if not over:
                continue
            island = over[0]
            fits = (len(over) == 1 and rect.y0 == island.rect.y0 - self.poly_end
                    and rect.y1 == island.rect.y1 + self.poly_end
                    and island.rect.x0 < rect.x0 and rect.x1 < island.rect.x1 and rect.width % 2 == 0)
            if not fits:
                raise unmade(self.where, "poly", rect)
            gate = Gate(island.row, rect.center_x, rect.width, island.rect.height, self.model(island.row, rect),
                        rect, island)
            island.gates.append(gate)
            self.gates.append(gate)
        for island in self.islands:
            island.gates.sort(key=lambda gate: gate.x)

    def model(self, row, rect):
        implant = ""
        if any(box.overlaps(rect) for box in self.rects("lvtn")):
            implant = "lvtn"
        elif row == "p" and any(box.contains(rect) for box in self.rects("hvtp")):
            implant = "hvtp"
        if (row, implant) not in MODELS:
            raise ReadError(f"{self.where}: the gate {describe('poly', rect)} lies in neither hvtp nor lvtn, "
                            f"which Draw could not have made")
        return MODELS[(row, implant)]

    # contacts: licon on diffusion, and gate contacts at the pad level
    def read_licon(self):
        pad_licon = (nm(self.plan.pad_licon[0]), nm(self.plan.pad_licon[1]))
        self.pad_licon = {}
        for rect in self.rects("licon1"):
            if rect.width != 2 * self.half_licon:
                raise unmade(self.where, "licon1", rect)
            if (rect.y0, rect.y1) == pad_licon:
                if rect.center_x in self.pad_licon:
                    raise unmade(self.where, "licon1", rect)
                self.pad_licon[rect.center_x] = rect
                continue
            island = next((island for island in self.islands if island.rect.contains(rect)), None)
            if island is None:
                raise unmade(self.where, "licon1", rect)
            island.stacks.setdefault(rect.center_x, []).append(rect)
        for island in self.islands:
            for x, stack in island.stacks.items():
                stack.sort(key=lambda rect: rect.y0)
            for end in (island.first, island.last):
                if end not in island.stacks:
                    raise ReadError(f"{self.where}: {describe('diff', island.rect)} ends on no contact, "
                                    f"which Draw could not have made")

    # li1: rails, diffusion contacts, gate contacts, then wires
    def classify_li(self):
        self.li = self.rects("li1")
        free = {}
        for i, rect in enumerate(self.li):
            free.setdefault(rect, []).append(i)

        # take one of the identical rectangles, if any is left
        def take(rect):
            left = free.get(rect)
            return left.pop(0) if left else None

        # rails
        rail = nm(self.tpl.rail_li_width / 2)
        height = nm(self.tpl.height)
        self.rail_li = []
        for y in (0, height):
            found = take(Rect(0, y - rail, self.width, y + rail))
            if found is None:
                raise ReadError(f"{self.where}: no li1 rail at y = {um(y):.3f} um, which Draw always draws")
            self.rail_li.append(found)

        self.contacts = []
        for island in self.islands:
            for x, stack in sorted(island.stacks.items()):
                self.contacts.append(self.read_contact(island, x, stack, take))

        self.pads = {}
        for x, rect in sorted(self.pad_licon.items()):
            self.pads[x] = self.read_pad(x, take)

        self.segments = []
        by_height = {}
        for name in LEVELS:
            by_height.setdefault(self.levels[name], name)
        for i in sorted(i for left in free.values() for i in left):
            self.segments.append(self.read_segment(i, self.li[i], by_height))

    def read_contact(self, island, x, stack, take):
        """The contact option that draws this licon stack and an li1 shape of the cell."""
        plan, tpl, rules = self.plan, self.tpl, self.rules
        row = island.row
        observed = [(rect.y0, rect.y1) for rect in stack]
        if any(rect.x0 != x - self.half_licon for rect in stack):
            raise unmade(self.where, "licon1", stack[0])
        bottom, top = um(island.rect.y0), um(island.rect.y1)
        rail = RAILS[row]
        for net in (rail, ""):
            for option in CONTACTS:
                if option == "none" or (option == "top" and row != "p"):
                    continue
                found, window = draw.contact_window(rules, tpl, plan, row, net, option, bottom, top)
                if [(nm(a), nm(b)) for a, b in found] != observed:
                    continue
                li_bottom, li_top = window[0] - self.li_end, window[1] + self.li_end
                if net == rail:
                    if row == "n":
                        li_bottom = -tpl.rail_li_width / 2
                    else:
                        li_top = tpl.height + tpl.rail_li_width / 2
                i = take(Rect(x - self.half_licon, nm(li_bottom), x + self.half_licon, nm(li_top)))
                if i is not None:
                    return Contact(row, x, option, i, island)
        raise ReadError(f"{self.where}: the licon1 stack at x = {um(x):.3f} um in row {row} is drawn by "
                        f"no contact option of Draw")

    def read_pad(self, x, take):
        """Style and tracks of the gate contact at x, by drawing each candidate."""
        plan, tpl = self.plan, self.tpl
        styles = {
            "wide": (Rect(x - self.pad_li_half, nm(plan.pad_li[0]), x + self.pad_li_half, nm(plan.pad_li[1])),
                     plan.pad_li),
            "tall": (Rect(x - self.half_licon, nm(plan.tall_li[0]), x + self.half_licon, nm(plan.tall_li[1])),
                     plan.tall_li),
        }
        for style, (rect, pad_li) in styles.items():
            li = take(rect)
            if li is None:
                continue
            for tracks in self.track_choices():
                column = self.pad_column(style, tracks, pad_li)
                if take(Rect(x + column[0], column[1], x + column[2], column[3])) is not None:
                    return Pad(x, style, tracks, li)
            return Pad(x, style, (), li)
        raise ReadError(f"{self.where}: the gate contact at x = {um(x):.3f} um has no li1 pad of either style")

    def track_choices(self):
        tracks = self.tpl.pin_tracks
        choices = []
        for first in tracks:
            for last in tracks:
                run = tuple(range(first, last + 1))
                if first <= self.tpl.pad_track <= last and set(run) <= set(tracks):
                    choices.append(run)
        return choices

    def pad_column(self, style, tracks, pad_li):
        # let Draw size the column, so that Read follows any change to it
        scratch = draw.Layout(None, self.rules, self.tpl)
        scratch.pad_column(Slot(index=0, name="pad", kind="pad", style=style, tracks=tracks), pad_li)
        feature = scratch.features[-1]
        return nm(feature.left_offset), nm(feature.bottom), nm(feature.right_offset), nm(feature.top)

    def read_segment(self, i, rect, by_height):
        """A wire segment between two named levels, or a stray shape."""
        stray = ReadError(f"{self.where}: {describe('li1', rect)} lies on no level of template {self.tpl.name}")
        half = self.wire_half
        if rect.width == 2 * half and rect.height > 2 * half:
            low, high = by_height.get(rect.y0 + half), by_height.get(rect.y1 - half)
            if low is None or high is None or low == high:
                raise stray
            return Segment(i, (rect.center_x, low), (rect.center_x, high))
        if rect.height == 2 * half and rect.width > 2 * half:
            level = by_height.get(rect.center_y)
            if level is None:
                raise stray
            return Segment(i, (rect.x0 + half, level), (rect.x1 - half, level))
        raise stray

    # slots by x
    def place_slots(self):
        kinds = {}

        def claim(x, kind, what):
            if x in kinds and kinds[x] != kind:
                raise ReadError(f"{self.where}: {what} at x = {um(x):.3f} um shares its x with a {kinds[x]} slot, "
                                f"which Draw could not have made")
            kinds[x] = kind

        for gate in self.gates:
            claim(gate.x, "gate", "a gate")
        for contact in self.contacts:
            claim(contact.x, "diffusion", "a diffusion contact")
        for x in self.pads:
            if kinds.get(x) != "gate":
                claim(x, "pad", "a gate contact")
        for segment in self.segments:
            for x, _ in (segment.a, segment.b):
                kinds.setdefault(x, "route")
        self.kinds = kinds
        self.xs = sorted(kinds)

    # connectivity and port names
    def connect(self):
        nets = self.nets
        poly = self.rects("poly")
        met1 = self.rects("met1")

        def join_touching(layer, rects):
            for i, a in enumerate(rects):
                for j in range(i + 1, len(rects)):
                    if a.touches(rects[j]):
                        nets.join((layer, i), (layer, j))
                nets.find((layer, i))

        join_touching("li1", self.li)
        join_touching("poly", poly)
        join_touching("met1", met1)

        # mcon joins li1 to met1
        for cut in self.rects("mcon"):
            for i, a in enumerate(self.li):
                for j, b in enumerate(met1):
                    if a.overlaps(cut) and b.overlaps(cut):
                        nets.join(("li1", i), ("met1", j))

        # licon joins li1 to a diffusion region or to poly
        for contact in self.contacts:
            island = contact.island
            nets.join(("li1", contact.li), ("region", island.number, island.region(contact.x)))
        for x, pad in self.pads.items():
            cut = self.pad_licon[x]
            under = [j for j, rect in enumerate(poly) if rect.overlaps(cut)]
            if not under:
                raise ReadError(f"{self.where}: the gate contact {describe('licon1', cut)} lands on no poly, "
                                f"which Draw could not have made")
            for j in under:
                nets.join(("li1", pad.li), ("poly", j))
        self.poly_index = {rect: j for j, rect in enumerate(poly)}

    def name_ports(self):
        """Net names from the labels, and every port of the schematic labelled."""
        named = {}
        wells = set()
        conductors = {"li1": self.li, "met1": self.rects("met1")}
        for text, layer, x, y in self.layout.labels:
            kind = LABEL_LAYER[layer]
            where = f"label {text} on {kind} at ({um(x):.3f}, {um(y):.3f}) um"
            if text not in self.schematic.ports:
                raise ReadError(f"{self.where}: {where} names no port of the schematic")
            if kind in ("nwell", "pwell"):
                if WELL_LABELS.get(text) != kind:
                    raise ReadError(f"{self.where}: {where} is not where Draw labels {text}")
                wells.add(text)
                continue
            under = [i for i, rect in enumerate(conductors[kind]) if rect.holds(x, y)]
            if not under:
                raise ReadError(f"{self.where}: {where} lies on no {kind} shape")
            node = self.nets.find((kind, under[0]))
            if named.get(node, text) != text:
                raise ReadError(f"{self.where}: {kind} joins ports {named[node]} and {text}")
            named[node] = text
        found = set(named.values()) | wells
        for port in self.schematic.ports:
            if port not in found:
                raise ReadError(f"{self.where}: port {port} of the schematic has no label on the layout")
        self.names = named

    # devices
    def layout_devices(self):
        """Transistors of the layout, with parallel fingers merged."""
        merged = {}
        for gate in self.gates:
            island = gate.island
            k = island.gates.index(gate)
            gate_node = self.nets.find(("poly", self.poly_index[gate.rect]))
            left = self.nets.find(("region", island.number, k))
            right = self.nets.find(("region", island.number, k + 1))
            key = (gate.row, gate.model, gate.length, gate_node, frozenset((left, right)))
            entry = merged.setdefault(key, {"width": 0, "gates": [], "ends": (left, right)})
            entry["width"] += gate.width
            entry["gates"].append(gate)
        return [(key, entry) for key, entry in merged.items()]

    def schematic_devices(self):
        merged = {}
        for device in self.schematic.devices:
            key = (polarity(device.model), device.model, device.length, device.gate,
                   frozenset((device.drain, device.source)))
            entry = merged.setdefault(key, {"width": 0.0, "names": [], "ends": (device.drain, device.source)})
            entry["width"] = round(entry["width"] + device.width, 6)
            entry["names"].append(device.name)
        return [(key, entry) for key, entry in merged.items()]

    def match_devices(self):
        """Names of the unlabelled nets, from the one match of layout and schematic devices."""
        layout = self.layout_devices()
        schematic = self.schematic_devices()
        if len(layout) != len(schematic):
            names = ", ".join("+".join(entry["names"]) for _, entry in schematic)
            raise ReadError(f"{self.where}: the layout has {len(layout)} transistors and the schematic "
                            f"{len(schematic)} ({names}), with parallel fingers merged")

        binding = dict(self.names)
        used = set(binding.values())
        best = {"differences": None, "binding": None, "depth": 0}
        visits = [0]

        def bind(node, name, undo):
            if node in binding:
                return binding[node] == name
            if name in used:
                return False
            binding[node] = name
            used.add(name)
            undo.append(node)
            return True

        def differences(layout_entry, schematic_entry):
            (_, layout_model, length, _, _), found = layout_entry
            (_, model, schematic_length, _, _), wanted = schematic_entry
            names = "+".join(wanted["names"])
            out = []
            width = um(found["width"])
            if abs(width - wanted["width"]) > 1e-6:
                out.append(f"{names}: W {wanted['width']!r} in the schematic, {width!r} in the layout")
            if abs(um(length) - schematic_length) > 1e-6:
                out.append(f"{names}: L {schematic_length!r} in the schematic, {um(length)!r} in the layout")
            if model != layout_model:
                out.append(f"{names}: model {model} in the schematic, {layout_model} in the layout")
            return out

        taken = [False] * len(schematic)

        def search(i, found):
            visits[0] += 1
            if visits[0] > SEARCH_LIMIT:
                return True
            best["depth"] = max(best["depth"], i)
            if best["differences"] is not None and len(found) >= len(best["differences"]):
                return False
            if i == len(layout):
                best["differences"], best["binding"] = list(found), dict(binding)
                return not found
            (row, _, _, gate_node, _), entry = layout[i]
            left, right = entry["ends"]
            for j, candidate in enumerate(schematic):
                (kind, _, _, gate_name, _), wanted = candidate
                if taken[j] or kind != row:
                    continue
                drain, source = wanted["ends"]
                for ends in ((drain, source), (source, drain)):
                    undo = []
                    if bind(gate_node, gate_name, undo) and bind(left, ends[0], undo) and bind(right, ends[1], undo):
                        taken[j] = True
                        if search(i + 1, found + differences(layout[i], candidate)):
                            return True
                        taken[j] = False
                    for node in undo:
                        used.discard(binding.pop(node))
            return False

        search(0, [])
        if visits[0] > SEARCH_LIMIT and best["differences"] != []:
            raise ReadError(f"{self.where}: the match of layout and schematic devices gave up after "
                            f"{SEARCH_LIMIT} steps")
        if best["binding"] is None:
            self.explain_mismatch(layout, layout[min(best["depth"], len(layout) - 1)])
        if best["differences"]:
            raise ReadError(f"{self.where}: {'; '.join(best['differences'])}")
        self.binding = best["binding"]

    def explain_mismatch(self, layout, failed):
        """Refuse a layout that no binding of its nets makes the schematic."""
        # more unlabelled nets than internal nets means a net in pieces
        unnamed = []
        for (_, _, _, gate, ends), _ in layout:
            for node in (gate, *sorted(ends)):
                if node not in self.names and node not in unnamed:
                    unnamed.append(node)
        ports = set(self.schematic.ports)
        internal = sorted({net for device in self.schematic.devices
                           for net in (device.drain, device.gate, device.source)} - ports)
        if len(unnamed) > len(internal):
            pieces = [rect for i, rect in enumerate(self.li) if self.nets.find(("li1", i)) in unnamed]
            example = f", among them {describe('li1', pieces[0])}" if pieces else ""
            raise ReadError(f"{self.where}: the layout has {len(unnamed)} unlabelled nets and the schematic "
                            f"{len(internal)} internal nets {internal}, so a net is drawn in pieces{example}")

        (row, model, length, gate_node, _), entry = failed
        gate = entry["gates"][0]
        net = self.names.get(gate_node)
        on = f", gate {net}" if net else ""
        raise ReadError(f"{self.where}: the {row} transistor at x = {um(gate.x):.3f} um ({model}, "
                        f"L {um(length)!r}{on}) is connected like no transistor of the schematic")

    def net(self, item, what):
        node = self.nets.find(item)
        if node not in self.binding:
            raise ReadError(f"{self.where}: {what} joins no transistor and carries no label, so its net has "
                            f"no name in the schematic")
        return self.binding[node]

    # stick description
    def build_stick(self, split=False, spacers=()):
        """The stick description, with a route slot before each x in spacers."""
        self.order = []
        for x in self.xs:
            if x in spacers:
                self.order.append(None)
            self.order.append(x)
        position = {x: k for k, x in enumerate(self.order) if x is not None}
        slots = [self.slot(k, x) for k, x in enumerate(self.order)]

        # gate slots: rows, sizes and models
        for gate in self.gates:
            slot = slots[position[gate.x]]
            slot.rows = tuple(row for row in ROWS if row in slot.rows or row == gate.row)
            slot.length[gate.row] = um(gate.length)
            slot.width[gate.row] = um(gate.width)
            slot.model[gate.row] = gate.model
            slot.gate = self.net(("poly", self.poly_index[gate.rect]), describe("poly", gate.rect))

        # diffusion slots: contacted rows, then rows that the slot crosses uncontacted
        for contact in self.contacts:
            slot = slots[position[contact.x]]
            slot.nets[contact.row] = self.net(("li1", contact.li), describe("li1", self.li[contact.li]))
            slot.contacts[contact.row] = contact.option
        for slot, x in zip(slots, self.order):
            if slot.kind != "diffusion":
                continue
            for island in self.islands:
                if island.row not in slot.nets and island.first < x < island.last:
                    slot.nets[island.row] = self.net(("region", island.number, island.region(x)),
                                                     f"diffusion in row {island.row} at x = {um(x):.3f} um")
                    slot.contacts[island.row] = "none"

        # gate contacts
        for x, pad in self.pads.items():
            slot = slots[position[x]]
            slot.style, slot.tracks = pad.style, pad.tracks
            net = self.net(("li1", pad.li), describe("li1", self.li[pad.li]))
            if slot.kind == "gate":
                slot.own_pad = True
                if net != slot.gate:
                    raise ReadError(f"{self.where}: the gate contact at x = {um(x):.3f} um joins {net} to the "
                                    f"gate of {slot.gate}")
            else:
                slot.gate = net

        # route slots take the net of their wires
        for segment in self.segments:
            net = self.net(("li1", segment.rect), describe("li1", self.li[segment.rect]))
            for x, _ in (segment.a, segment.b):
                slot = slots[position[x]]
                if slot.kind == "route":
                    slot.gate = net

        # a spacer takes a net of the slot after it, which Draw never shows
        for k in reversed(range(len(slots))):
            if self.order[k] is None:
                after = slots[k + 1]
                slot = slots[k]
                slot.gate = after.gate or next(iter(after.nets.values()))

        self.name_slots(slots)
        wires = self.chain(position, split)
        row_width, row_length, row_model = self.row_defaults()
        ports = list(self.schematic.ports)
        gates = {device.gate for device in self.schematic.devices}
        outputs = [port for port in ports if port not in (*RAILS.values(), *WELLS) and port not in gates]

        # A GDS holds no LEF symmetry, so the stick keeps the default and a caller sets it where it matters.
        return Stick(self.layout.cell, self.where, self.sites, ports, outputs, slots, wires, row_width, row_length,
                     row_model)

    def slot(self, k, x):
        kind = "route" if x is None else self.kinds[x]
        slot = Slot(index=k, name="", kind=kind)
        if kind == "gate":
            slot.rows = ()
        return slot

    def name_slots(self, slots):
        """Diffusion columns d0, d1, ... and the other slots by kind and net, numbered where repeated."""
        names = []
        columns = 0
        for slot, x in zip(slots, self.order):
            if x is None:
                names.append("spacer")
            elif slot.kind == "diffusion":
                names.append(f"d{columns}")
                columns += 1
            else:
                names.append(f"{slot.kind}_{slot.gate.lower()}")
        repeated = Counter(names)
        seen = Counter()
        for slot, name in zip(slots, names):
            if repeated[name] > 1:
                seen[name] += 1
                name = f"{name}_{seen[name]}"
            slot.name = name

    def short_gap(self, stick, rules):
        """The first x before which Draw of the stick places a slot closer to its neighbour than the GDS."""
        cell = draw.Layout(stick, rules, self.tpl)
        cell.find_islands()
        cell.build_features()
        cell.solve()
        seen = [(nm(cell.position[k]), x) for k, x in enumerate(self.order) if x is not None]
        for (drawn_left, left), (drawn_right, right) in zip(seen, seen[1:]):
            if drawn_right - drawn_left < right - left:
                return right
        return None

    def chain(self, position, split):
        """Wires as paths, those that carry a port's label first; with split, each labelled segment opens one."""
        labelled = set()
        for text, layer, x, y in self.layout.labels:
            if LABEL_LAYER[layer] != "li1":
                continue
            for k, segment in enumerate(self.segments):
                rect = self.li[segment.rect]
                if (self.tpl.snap(um(rect.x0 + rect.x1) / 2) == um(x)
                        and self.tpl.snap(um(rect.y0 + rect.y1) / 2) == um(y)):
                    labelled.add(k)

        points = [((position[segment.a[0]], segment.a[1]), (position[segment.b[0]], segment.b[1]))
                  for segment in self.segments]
        nets = [self.binding[self.nets.find(("li1", segment.rect))] for segment in self.segments]
        unused = set(range(len(points)))

        def degree(point, net):
            return sum(1 for k in unused if nets[k] == net and point in points[k])

        def walk(start, point):
            path, taken = [point], []
            k = start
            while k is not None:
                unused.discard(k)
                taken.append(k)
                a, b = points[k]
                point = b if a == point else a
                path.append(point)
                k = next((j for j in sorted(unused) if nets[j] == nets[start] and point in points[j]), None)
            return Wire(nets[start], path), taken

        walks = []
        if split:
            for k in sorted(labelled):
                walks.append(walk(k, points[k][0]))
        while unused:
            # start at a loose end where there is one
            k = min(unused)
            start = points[k][0]
            for j in sorted(unused):
                ends = [point for point in points[j] if degree(point, nets[j]) % 2]
                if ends:
                    k, start = j, ends[0]
                    break
            walks.append(walk(k, start))
        walks.sort(key=lambda item: not labelled & set(item[1]))
        return [wire for wire, _ in walks]

    def row_defaults(self):
        """Row W, L and model: those of most gates of the row, and W of an island without gates."""
        if not self.gates:
            raise ReadError(f"{self.where}: the layout holds no transistor")
        width, length, model = {}, {}, {}
        for row in ROWS:
            gates = [gate for gate in self.gates if gate.row == row]
            bare = {island.rect.height for island in self.islands if island.row == row and not island.gates}
            if len(bare) > 1:
                raise ReadError(f"{self.where}: islands without gates in row {row} differ in height, "
                                f"which Draw could not have made")

            # a row without gates takes the other row's sizes and the template's model
            common = gates or self.gates
            width[row] = um(bare.pop() if bare else Counter(g.width for g in common).most_common(1)[0][0])
            length[row] = um(Counter(g.length for g in common).most_common(1)[0][0])
            if gates:
                model[row] = Counter(g.model for g in gates).most_common(1)[0][0]
            else:
                model[row] = self.tpl.pull_down if row == "n" else self.tpl.pull_up
        return width, length, model


# stick text
def _string(value):
    return json.dumps(value)


def _number(value):
    return repr(float(value))


def stick_text(stick):
    """Stick TOML that stick.parse reads back to an equal description."""
    named = []
    for slot in stick.slots:
        named += list(slot.nets.values())
        if slot.gate:
            named.append(slot.gate)
    named += [wire.net for wire in stick.wires]
    internal = sorted(set(named) - set(stick.ports))

    lines = [f"# {stick.cell} stick description, read from its GDS",
             f"cell = {_string(stick.cell)}",
             f"sites = {stick.sites}",
             f"ports = [{', '.join(map(_string, stick.ports))}]",
             f"outputs = [{', '.join(map(_string, stick.outputs))}]"]
    if internal:
        lines.append(f"internal = [{', '.join(map(_string, internal))}]")
    if stick.symmetry != "X Y R90":
        lines.append(f"symmetry = {_string(stick.symmetry)}")

    for row in ROWS:
        lines += ["", f"[{row}]", f"w = {_number(stick.row_width[row])}", f"l = {_number(stick.row_length[row])}",
                  f"model = {_string(stick.row_model[row])}"]

    for slot in stick.slots:
        lines += ["", "[[slot]]", f"name = {_string(slot.name)}"]
        if slot.kind == "diffusion":
            for row in ROWS:
                if row in slot.nets:
                    lines.append(f"{row} = {_string(slot.nets[row])}")
                    if slot.contacts[row] != "full":
                        lines.append(f"{row}_contact = {_string(slot.contacts[row])}")
        elif slot.kind == "gate":
            lines.append(f"gate = {_string(slot.gate)}")
            if slot.rows != ROWS:
                lines.append(f"rows = [{', '.join(map(_string, slot.rows))}]")
            for row in slot.rows:
                if slot.length[row] != stick.row_length[row]:
                    lines.append(f"{row}_l = {_number(slot.length[row])}")
                if slot.width[row] != stick.row_width[row]:
                    lines.append(f"{row}_w = {_number(slot.width[row])}")
                if slot.model[row] != stick.row_model[row]:
                    lines.append(f"{row}_model = {_string(slot.model[row])}")
            if slot.own_pad:
                lines.append("pad = true")
            lines += _pad_lines(slot)
        elif slot.kind == "pad":
            lines.append(f"pad = {_string(slot.gate)}")
            lines += _pad_lines(slot)
        else:
            lines.append(f"route = {_string(slot.gate)}")

    for wire in stick.wires:
        path = ", ".join(f"[{_string(stick.slots[index].name)}, {_string(level)}]" for index, level in wire.points)
        lines += ["", "[[wire]]", f"net = {_string(wire.net)}", f"path = [{path}]"]
    return "\n".join(lines) + "\n"


def _pad_lines(slot):
    lines = []
    if slot.style != "wide":
        lines.append(f"style = {_string(slot.style)}")
    if slot.tracks:
        lines.append(f"tracks = [{', '.join(str(k) for k in slot.tracks)}]")
    return lines


# final check
def drawn_shapes(drawn):
    shapes = Counter()
    for layer, items in drawn.shapes.items():
        for _, x0, y0, x1, y1 in items:
            shapes[(draw.LAYER[layer], Rect(nm(x0), nm(y0), nm(x1), nm(y1)))] += 1
    labels = Counter((text, draw.LABEL[layer], nm(x), nm(y)) for text, layer, x, y in drawn.labels)
    return shapes, labels


def compare(where, layout, drawn):
    """Refuse the first shape or label that the GDS and Draw of the recovered stick do not share."""
    shapes = Counter((layer, rect) for layer, rects in layout.shapes.items() for rect in rects)
    labels = Counter(layout.labels)
    expected, expected_labels = drawn_shapes(drawn)
    extra = sorted((shapes - expected).elements(), key=lambda item: (item[0], item[1].x0, item[1].y0))
    if extra:
        layer, rect = extra[0]
        raise unmade(where, layer, rect)
    missing = sorted((expected - shapes).elements(), key=lambda item: (item[0], item[1].x0, item[1].y0))
    if missing:
        layer, rect = missing[0]
        raise ReadError(f"{where}: the GDS lacks {describe(layer, rect)}, which Draw draws for what Read saw, "
                        f"so its shapes are not ones that Draw could have made")
    extra = sorted((labels - expected_labels).elements())
    if extra:
        text, layer, x, y = extra[0]
        raise ReadError(f"{where}: label {text} on {layer[0]}/{layer[1]} at ({um(x):.3f}, {um(y):.3f}) um "
                        f"is not where Draw would put it")
    missing = sorted((expected_labels - labels).elements())
    if missing:
        text, layer, x, y = missing[0]
        raise ReadError(f"{where}: the GDS lacks the label {text} that Draw puts at ({um(x):.3f}, {um(y):.3f}) um")


def read_cell(gds_path, schematic_path, tpl, rules):
    """Stick description of a cell that Draw drew on tpl, checked by drawing it again."""
    schematic = read_schematic(schematic_path)
    reader = Reader(gds_path, schematic, tpl, rules)
    reader.run()

    # A slot that draws nothing, such as a route slot without wires, still keeps its neighbours one grid
    # step apart, so add a spacer wherever Draw of the stick closes a gap that the GDS holds open.
    spacers = set()
    while True:
        stick, drawn = redraw(reader.where, reader.build_stick(spacers=spacers), tpl, rules)
        gap = reader.short_gap(stick, rules)
        if gap is None or gap in spacers:
            break
        spacers.add(gap)

    # Draw labels a port on the first of its largest li1 shapes, so the order of the wire segments can
    # move a label between shapes of equal area; split the wires at the labelled segments only if it does.
    if drawn_shapes(drawn)[1] != Counter(reader.layout.labels):
        stick, drawn = redraw(reader.where, reader.build_stick(True, spacers), tpl, rules)
    compare(reader.where, reader.layout, drawn)
    return stick


def redraw(where, recovered, tpl, rules):
    """The recovered description as Draw's own reader takes it, and Draw of it."""
    try:
        stick = stick_format.parse(stick_text(recovered), where, tpl)
    except stick_format.StickError as error:
        raise ReadError(f"{where}: the recovered stick is not a valid description: {error}") from None
    try:
        drawn = draw.layout(stick, rules, tpl)
    except draw.DrawError as error:
        raise ReadError(f"{where}: Draw refuses the recovered stick: {error}") from None
    return stick, drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixora.layout.read",
                                     description="Read row cells back from GDS into stick descriptions.")
    parser.add_argument("gds", nargs="+", help="NAME.gds drawn by ixora.layout.draw")
    parser.add_argument("--schematic", action="append", required=True,
                        help="cells/NAME.spice, once for every GDS and in the same order")
    parser.add_argument("--template", default="templates/hd.toml")
    parser.add_argument("--rules", default="rules/sky130.tsv")
    parser.add_argument("--out", default="build/hd/read")
    options = parser.parse_args(argv)
    if len(options.schematic) != len(options.gds):
        parser.error(f"{len(options.gds)} GDS files need as many --schematic, not {len(options.schematic)}")

    try:
        rules = rule_table.load(options.rules)
        tpl = template_format.load(options.template, rules)
    except (template_format.TemplateError, rule_table.RuleError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1

    failed = 0
    for gds, schematic in zip(options.gds, options.schematic):
        try:
            stick = read_cell(gds, schematic, tpl, rules)
        except (ReadError, draw.DrawError, rule_table.RuleError) as error:
            print(f"read: {error}", file=sys.stderr)
            failed += 1
            continue
        out = Path(options.out) / f"{stick.cell}.stick.toml"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(stick_text(stick))
        devices = sum(len(slot.rows) for slot in stick.slots if slot.kind == "gate")
        print(f"read: {stick.cell} {stick.sites} sites, {len(stick.slots)} slots, {devices} transistors, "
              f"{len(stick.wires)} wires -> {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
