"""Pin access"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")

# met1 tracks y = 0.17 + 0.34 k um
TRACK_OFFSET = 0.17
TRACK_PITCH = 0.34
TRACKS = range(1, 7)

MCON = 0.17
TOLERANCE = 1e-6

# gdstk booleans snap to this grid (um), well under the tolerance
PRECISION = 1e-8

LI1_DRAWING = (67, 20)
LI1_LABEL = (67, 5)

# label purposes of met1 to met5, where a signal pin off li1 would be named
METAL_LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}

# statements of a PIN block outside its PORTs, each ended by a semicolon
PIN_STATEMENTS = {
    "DIRECTION", "USE", "SHAPE", "TAPERRULE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY",
    "GROUNDSENSITIVITY", "PROPERTY", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL",
    "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
    "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR",
}

# words that start a block or end one, never an argument
BLOCK_WORDS = {"MACRO", "PIN", "PORT", "OBS", "END"}

# statements of a LEF file outside its MACROs, each ended by a semicolon
LIBRARY_STATEMENTS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE"}

TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


class PinAccessError(Exception):
    """A pin, cell or file that gives no pin-access figure."""


def track_y(k):
    return TRACK_OFFSET + TRACK_PITCH * k


def _box(polygons):
    points = [point for polygon in polygons for point in polygon.points]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def _covered_intervals(shape, y, half):
    """x intervals over which the shape covers the whole band y - half to y + half"""
    left, _, right, _ = _box(shape)
    left, right = left - 1.0, right + 1.0
    band = gdstk.rectangle((left, y - half), (right, y + half))
    uncovered = gdstk.boolean(band, shape, "not", precision=PRECISION)

    # remove the x extent of every uncovered piece from the band
    blocked = sorted(_box([piece])[0::2] for piece in uncovered)
    intervals, start = [], left
    for low, high in blocked:
        if low > start:
            intervals.append((start, low))
        start = max(start, high)
    if start < right:
        intervals.append((start, right))
    return intervals


def _fits(shape, y):
    """True if an mcon centred on y fits inside the shape at some x"""
    # Shrink the square by the tolerance so that a pin of exactly the mcon's size is not lost to rounding.
    half = MCON / 2 - TOLERANCE
    for low, high in _covered_intervals(shape, y, half):
        if high - low < 2 * half:
            continue

        # confirm at the interval's centre
        x = (low + high) / 2
        square = gdstk.rectangle((x - half, y - half), (x + half, y + half))
        if not gdstk.boolean(square, shape, "not", precision=PRECISION):
            return True
    return False


def tracks_reached(polygons):
    """Track numbers k on which an mcon fits inside the merged polygons"""
    shape = gdstk.boolean(polygons, [], "or", precision=PRECISION)
    if not shape:
        return ()
    return tuple(k for k in TRACKS if _fits(shape, track_y(k)))


# LEF reading
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PinAccessError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PinAccessError(f"{where}: {text!r} is not a finite number")
    return value


class _Tokens:
    def __init__(self, lines, first_line, path, cell):
        self.items = []
        for number, line in enumerate(lines, start=first_line):
            line = line.split("#", 1)[0]
            self.items += [(token, number) for token in TOKEN.findall(line)]
        self.index = 0
        self.path = path
        self.cell = cell

    def line(self):
        """Line of the token read last"""
        return self.items[max(self.index - 1, 0)][1] if self.items else "?"

    def where(self, pin=None, line=None):
        place = f"{self.path}:{line or self.line()}"
        if self.cell:
            place += f": cell {self.cell}"
        return f"{place} pin {pin}" if pin else place

    def more(self):
        return self.index < len(self.items)

    def next(self, pin=None):
        if self.index >= len(self.items):
            if not self.cell:
                raise PinAccessError(f"{self.where()}: LEF ends inside a statement")
            raise PinAccessError(f"{self.where(pin)}: MACRO ends without END {self.cell}")
        token = self.items[self.index][0]
        self.index += 1
        return token

    def statement(self, pin=None):
        """Arguments up to the semicolon that ends a statement"""
        start = self.line()
        arguments = []
        while True:
            token = self.next(pin)
            if token == ";":
                return arguments
            if token in BLOCK_WORDS:
                raise PinAccessError(f"{self.where(pin, start)}: statement ends without ';' before {token}")
            arguments.append(token)


def _lef_text(path, note=""):
    """Text of a LEF file, or the error that names it."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PinAccessError(f"{path}: LEF file missing{note}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"{path}: cannot read LEF{note}: {error}") from None


def _macro_lines(path, cell):
    path = Path(path)
    text = _lef_text(path, f" (cell {cell})")

    # find the one MACRO line of the cell
    header = re.compile(rf"^[ \t]*MACRO[ \t]+{re.escape(cell)}[ \t]*(#.*)?$", re.MULTILINE)
    found = list(header.finditer(text))
    if not found:
        raise PinAccessError(f"{path}: no MACRO {cell}")
    if len(found) > 1:
        raise PinAccessError(f"{path}: MACRO {cell} is defined {len(found)} times")
    start = found[0].start()
    first_line = text.count("\n", 0, start) + 1

    # stop at the END line of the cell, or read on to the end of the file if it has none
    footer = re.compile(rf"^[ \t]*END[ \t]+{re.escape(cell)}[ \t]*(#.*)?$", re.MULTILINE)
    end = footer.search(text, start)
    stop = end.end() if end else len(text)
    return text[start:stop].splitlines(), first_line


def _read_port(tokens, pin):
    shapes, layer = [], None
    while True:
        keyword = tokens.next(pin)
        if keyword == "END":
            return shapes
        arguments = tokens.statement(pin)
        if keyword == "LAYER" and len(arguments) == 1:
            layer = arguments[0]
        elif keyword == "CLASS" and len(arguments) == 1:
            continue
        elif keyword == "RECT" and len(arguments) == 4 and layer:
            x0, y0, x1, y1 = (_number(value, tokens.where(pin)) for value in arguments)
            shapes.append((layer, gdstk.rectangle((x0, y0), (x1, y1))))
        elif keyword == "POLYGON" and len(arguments) >= 6 and len(arguments) % 2 == 0 and layer:
            values = [_number(value, tokens.where(pin)) for value in arguments]
            shapes.append((layer, gdstk.Polygon(list(zip(values[0::2], values[1::2])))))
        else:
            statement = " ".join([keyword] + arguments)
            raise PinAccessError(f"{tokens.where(pin)}: cannot read PORT statement '{statement} ;'")


def _read_pin(tokens, pin, statements=None):
    shapes = []
    while True:
        keyword = tokens.next(pin)
        if keyword == "END":
            name = tokens.next(pin)
            if name != pin:
                raise PinAccessError(f"{tokens.where(pin)}: END {name} does not close PIN {pin}")
            return shapes
        if keyword == "PORT":
            shapes += _read_port(tokens, pin)
        elif keyword in PIN_STATEMENTS:
            arguments = tokens.statement(pin)
            if not arguments:
                raise PinAccessError(f"{tokens.where(pin)}: {keyword} has no value")
            if statements is not None:
                statements[keyword] = arguments
        elif keyword in ("PIN", "OBS", "MACRO"):
            raise PinAccessError(f"{tokens.where(pin)}: {keyword} starts before END {pin}")
        else:
            raise PinAccessError(f"{tokens.where(pin)}: cannot read PIN statement starting {keyword!r}")


def _skip_obstructions(tokens):
    while True:
        keyword = tokens.next()
        if keyword == "END":
            return
        tokens.statement()


@dataclass
class Macro:
    """One MACRO of a LEF file"""
    cell: str
    path: str
    line: int                                           # line of its MACRO statement
    size: tuple = None                                  # (width, height) from SIZE
    pins: dict = field(default_factory=dict)            # pin -> [(layer, polygon)]
    uses: dict = field(default_factory=dict)            # pin -> its USE, where given
    pin_lines: dict = field(default_factory=dict)       # pin -> line of its PIN statement


def _read_macro(tokens, cell, line):
    """Statements of a MACRO after its name, up to its END"""
    macro = Macro(cell, str(tokens.path), line)
    while True:
        keyword = tokens.next()
        if keyword == "END":
            name = tokens.next()
            if name != cell:
                raise PinAccessError(f"{tokens.where()}: END {name} inside MACRO {cell}")
            return macro
        if keyword == "PIN":
            pin = tokens.next()
            if pin in BLOCK_WORDS or pin == ";":
                raise PinAccessError(f"{tokens.where()}: PIN without a name")
            if pin in macro.pins:
                raise PinAccessError(f"{tokens.where(pin)}: PIN {pin} given twice")
            macro.pin_lines[pin] = tokens.line()
            statements = {}
            macro.pins[pin] = _read_pin(tokens, pin, statements)
            if "USE" in statements:
                macro.uses[pin] = " ".join(statements["USE"])
        elif keyword == "OBS":
            _skip_obstructions(tokens)
        elif keyword == "SIZE":
            arguments = tokens.statement()
            if len(arguments) != 3 or arguments[1] != "BY":
                raise PinAccessError(f"{tokens.where()}: cannot read '{' '.join(['SIZE'] + arguments)} ;'")
            if macro.size is not None:
                raise PinAccessError(f"{tokens.where()}: SIZE given twice")
            macro.size = (_number(arguments[0], tokens.where()), _number(arguments[2], tokens.where()))
        elif keyword in BLOCK_WORDS or keyword == ";":
            raise PinAccessError(f"{tokens.where()}: unexpected {keyword} inside MACRO {cell}")
        else:
            tokens.statement()


def lef_pins(path, cell):
    """Shapes of every PIN of a MACRO as {pin: [(layer, polygon)]}"""
    lines, first_line = _macro_lines(path, cell)
    tokens = _Tokens(lines, first_line, path, cell)
    tokens.next()
    tokens.next()
    return _read_macro(tokens, cell, first_line).pins


def lef_macros(path):
    """Every MACRO of a LEF file, in file order, with the library statements around them read too"""
    path = Path(path)
    text = _lef_text(path)
    tokens = _Tokens(text.splitlines(), 1, path, None)

    macros = {}
    while tokens.more():
        keyword = tokens.next()
        if keyword == "MACRO":
            line = tokens.line()
            cell = tokens.next()
            if cell in BLOCK_WORDS or cell == ";":
                raise PinAccessError(f"{tokens.where()}: MACRO without a name")
            if cell in macros:
                raise PinAccessError(f"{tokens.where()}: MACRO {cell} is defined twice")
            tokens.cell = cell
            macros[cell] = _read_macro(tokens, cell, line)
            tokens.cell = None
        elif keyword == "END":
            name = tokens.next()
            if name != "LIBRARY":
                raise PinAccessError(f"{tokens.where()}: END {name} outside a MACRO")
            if tokens.more():
                tokens.next()
                raise PinAccessError(f"{tokens.where()}: text after END LIBRARY")
        elif keyword in LIBRARY_STATEMENTS:
            tokens.statement()
        else:
            raise PinAccessError(f"{tokens.where()}: cannot read LEF statement starting {keyword!r}")
    if not macros:
        raise PinAccessError(f"{path}: no MACRO in the LEF")
    return list(macros.values())


def lef_tracks(path, cell):
    """Track numbers reached by each signal pin of a LEF MACRO"""
    pins = lef_pins(path, cell)
    signals = sorted(pin for pin in pins if pin not in POWER_PINS)
    if not signals:
        raise PinAccessError(f"{path}: cell {cell} has no signal pin")

    reached = {}
    for pin in signals:
        li1 = [polygon for layer, polygon in pins[pin] if layer == "li1"]
        if not gdstk.boolean(li1, [], "or", precision=PRECISION):
            raise PinAccessError(f"{path}: cell {cell} pin {pin} has no li1 shape")
        reached[pin] = tracks_reached(li1)
    return reached


def from_lef(path, cell):
    """Pin-access count of each signal pin of a LEF MACRO"""
    return {pin: len(tracks) for pin, tracks in lef_tracks(path, cell).items()}


# GDS reading
def _gds_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: GDS file missing (cell {cell})")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise PinAccessError(f"{path}: cannot read GDS (cell {cell}): {error}") from None
    for candidate in library.cells:
        if candidate.name == cell:
            return candidate
    raise PinAccessError(f"{path}: no cell {cell} in the GDS")


def gds_tracks(path, cell):
    """Track numbers reached by each signal pin of a GDS cell, found by its li1 labels"""
    top = _gds_cell(path, cell)
    li1 = top.get_polygons(depth=None, layer=LI1_DRAWING[0], datatype=LI1_DRAWING[1])
    merged = gdstk.boolean(li1, [], "or", precision=PRECISION)

    # gather the merged li1 polygons that each pin label touches
    touched = {}
    for label in top.get_labels(depth=0):
        pin, purpose = label.text, (label.layer, label.texttype)
        if pin in POWER_PINS:
            continue
        if purpose in METAL_LABELS:
            raise PinAccessError(f"{path}: cell {cell} pin {pin} is labelled on {METAL_LABELS[purpose]}, not li1")
        if purpose != LI1_LABEL:
            continue
        x, y = label.origin
        spot = gdstk.rectangle((x - TOLERANCE, y - TOLERANCE), (x + TOLERANCE, y + TOLERANCE))
        hits = [polygon for polygon in merged if gdstk.boolean(spot, polygon, "and", precision=PRECISION)]
        if not hits:
            raise PinAccessError(f"{path}: cell {cell} pin {pin} label at ({x:.3f}, {y:.3f}) is on no li1 shape")
        touched.setdefault(pin, []).extend(hits)
    if not touched:
        raise PinAccessError(f"{path}: cell {cell} has no signal pin label on li1")

    return {pin: tracks_reached(touched[pin]) for pin in sorted(touched)}


def from_gds(path, cell):
    """Pin-access count of each signal pin of a GDS cell"""
    return {pin: len(tracks) for pin, tracks in gds_tracks(path, cell).items()}


# command line
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"pin_access: error: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = _Parser(description="Count the met1 tracks on which an mcon fits inside each signal pin's li1.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--lef", help="LEF file holding the MACRO")
    source.add_argument("--gds", help="GDS file holding the cell")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        if args.lef:
            reached = lef_tracks(args.lef, args.cell)
        else:
            reached = gds_tracks(args.gds, args.cell)
    except PinAccessError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 1
    for pin, tracks in reached.items():
        listed = " ".join(str(k) for k in tracks) or "none"
        print(f"{pin} {len(tracks)} tracks {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
