# Cross-checks of the characterised figures

import concurrent.futures
import dataclasses
import math
import re
import time
from pathlib import Path

import pytest

from ixora.models import characterize, liberty, liberty_writer
from spice_cases import signoff_extract, tt_setup

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ixora.toml"
INVERTER = "ixora__inv_1"
GDIF = "ixora__gdif1_1"
SLICE_CONFIG = "signoff/ixora_dp10.toml"
SLICE_INVERTER = "ixora_dp10__inv_1"

EPSILON_0 = 8.8541878128e-12

# A ratio strictly inside 1/sqrt(2) to sqrt(2) moves outside when the figure
# is doubled or halved, whatever the ratio was.
BAND = (1 / math.sqrt(2), math.sqrt(2))

# Doubling the DC delay or halving the lead-in delay puts the spread above
# 50 %, and halving the DC delay or doubling the lead-in delay makes it
# negative, for any spread below 50 %.
SPREAD = (0.01, 0.40)

ENERGY_POINT = (0, 2)
SPREAD_POINT = (2, 2)
LEAD_IN = 2e-9


class FigureError(Exception):
    pass


# kit model files

NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")
PAIRS = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# nominal values of the kit's statistical functions
FUNCTIONS = {
    "agauss": lambda mean, *rest: mean,
    "gauss": lambda mean, *rest: mean,
    "exp": math.exp,
    "sqrt": math.sqrt,
}


def statements(path):
    """SPICE statements of a file, with continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    joined = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise FigureError(f"{path}: continuation without a statement before it")
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


def evaluate(text, definitions, where, seen=()):
    """Value of a parameter expression, with the parameters it names."""
    pieces = []
    position = 0
    text = text.strip()
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        number = NUMBER.match(text, position)
        if number:
            position = number.end()
            if position < len(text) and (text[position].isalnum() or text[position] == "."):
                raise FigureError(f"{where}: cannot read '{text}'")
            pieces.append(number.group())
            continue
        name = NAME.match(text, position)
        if name:
            position = name.end()
            key = name.group().lower()
            if text[position:].lstrip().startswith("("):
                if key not in FUNCTIONS:
                    raise FigureError(f"{where}: unknown function {name.group()}")
                pieces.append(f"functions['{key}']")
            else:
                pieces.append(repr(parameter(key, definitions, where, seen)))
            continue
        symbol = text[position]
        if symbol not in "+-*/(),{}":
            raise FigureError(f"{where}: cannot read '{text}'")
        pieces.append({"{": "(", "}": ")"}.get(symbol, symbol))
        position += 1
    try:
        value = eval(" ".join(pieces), {"__builtins__": {}}, {"functions": FUNCTIONS})
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError, OverflowError) as error:
        raise FigureError(f"{where}: cannot evaluate '{text}'") from error
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' gives {value!r}")
    return float(value)


def parameter(key, definitions, where, seen=()):
    if key in seen:
        raise FigureError(f"{where}: parameter {key} refers to itself")
    expressions = definitions.get(key)
    if not expressions:
        raise FigureError(f"{where}: parameter {key} is not defined")
    if len(set(expressions)) > 1:
        raise FigureError(f"{where}: parameter {key} is defined differently in two places")
    return evaluate(expressions[0], definitions, f"{where} ({key})", (*seen, key))


@dataclasses.dataclass
class Card:
    name: str
    values: dict
    definitions: dict

    def get(self, *keys):
        """Value of the first of keys that the card gives."""
        for key in keys:
            if key in self.values:
                return evaluate(self.values[key], self.definitions, f"model {self.name} {key}")
        raise FigureError(f"model {self.name} has no {' or '.join(keys)}")


class KitModels:
    """Global parameters and model cards of one section of the kit's combined library."""

    def __init__(self, lib, section):
        lib = Path(lib)
        lines = statements(lib)
        starts = [k for k, line in enumerate(lines) if line.lower().split() == [".lib", section.lower()]]
        if len(starts) != 1:
            raise FigureError(f"{lib}: no single section {section}")
        body = []
        for line in lines[starts[0] + 1:]:
            if line.lower().startswith(".endl"):
                break
            body.append(line)
        else:
            raise FigureError(f"{lib}: section {section} has no end")

        # read the section and the files it includes, one level deep
        self.files = {}
        for line in body:
            words = line.split()
            if words[0].lower() == ".include" and len(words) == 2:
                path = lib.parent / words[1].strip("\"'")
                self.files[path] = statements(path)
        self.definitions = {}
        scales = set()
        for text in [body, *self.files.values()]:
            inside = False
            for line in text:
                head = line.split()[0].lower()
                if head == ".subckt":
                    inside = True
                elif head == ".ends":
                    inside = False
                elif head == ".param" and not inside:
                    self.add_definitions(line[len(".param"):])
                elif head in (".option", ".options") and not inside:
                    scales.update(re.findall(r"scale\s*=\s*(\S+)", line, re.IGNORECASE))
        if len(scales) != 1:
            raise FigureError(f"{lib}: section {section} sets {len(scales)} different scale options, not one")
        self.scale = spice_number(scales.pop(), f"{lib} scale")

    def add_definitions(self, text):
        names = list(re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", text))
        if not names or text[:names[0].start()].strip():
            raise FigureError(f"cannot read .param '{text.strip()}'")
        for k, match in enumerate(names):
            end = names[k + 1].start() if k + 1 < len(names) else len(text)
            expression = text[match.end():end].strip()
            if not expression:
                raise FigureError(f"parameter {match.group(1)} has no value")
            self.definitions.setdefault(match.group(1).lower(), []).append(expression)

    def card(self, device, length, width):
        """The binned model card that a device of this length and width (in netlist units) uses."""
        block = None
        for lines in self.files.values():
            for k, line in enumerate(lines):
                words = line.split()
                if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == device:
                    block = lines[k + 1:]
                    break
            if block is not None:
                break
        if block is None:
            raise FigureError(f"no subcircuit {device} in the kit's model files")
        block = block[:next((k for k, line in enumerate(block) if line.lower().startswith(".ends")), len(block))]
        transistors = [line.split() for line in block if line[0].lower() == "m"]
        if len(transistors) != 1 or len(transistors[0]) < 6:
            raise FigureError(f"{device}: no single transistor line in its subcircuit")
        base = transistors[0][5]

        # Pick the bin that holds the device, with its upper limits exclusive.
        # The limits get a part in 1e9 of slack, because 0.15 times the
        # 1e-6 scale falls just below 1.5e-7 in floating point.
        size = {"l": length * self.scale, "w": width * self.scale}
        found = []
        for line in block:
            words = line.split()
            if words[0].lower() != ".model" or len(words) < 3 or words[1].split(".")[0] != base:
                continue
            rest = line.split(None, 3)[3] if len(words) > 3 else ""
            if not re.fullmatch(rf"(?:{PAIRS.pattern})*\s*", rest):
                raise FigureError(f"model {words[1]}: cannot read its parameters")
            card = Card(words[1], {key.lower(): value for key, value in PAIRS.findall(rest)}, self.definitions)
            if all(card.get(f"{key}min") * (1 - 1e-9) <= size[key] < card.get(f"{key}max") * (1 - 1e-9)
                   for key in ("l", "w")):
                found.append(card)
        if len(found) != 1:
            raise FigureError(f"{device}: {len(found)} model bins hold l={length:g} w={width:g}, not one")
        return found[0]


def spice_number(text, where):
    match = re.fullmatch(rf"({NUMBER.pattern})(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise FigureError(f"{where}: cannot read '{text}'")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


# extracted netlist

@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: dict

    def size(self, key):
        if key not in self.sizes:
            raise FigureError(f"device {self.name} has no {key}")
        return self.sizes[key]


def read_extracted(path, cell, schematic=None):
    """Devices and wiring capacitors of an extracted netlist that the characteriser accepts."""
    expected = characterize.subckt_ports(schematic or ROOT / "cells" / f"{cell}.spice", cell)
    try:
        characterize.check_netlist(path, cell, expected)
    except characterize.CharacterizeError as error:
        raise FigureError(str(error)) from error
    devices, capacitors = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        where = f"{path} line {number}"
        if words[0][0].lower() == "c":
            capacitors.append((words[1], words[2], float(words[3])))
            continue
        if len(words) < 6 or "=" in "".join(words[:6]):
            raise FigureError(f"{where}: cannot read device line '{line.strip()}'")
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                sizes[key.lower()] = float(value)
            except ValueError as error:
                raise FigureError(f"{where}: garbled size '{word}'") from error
        devices.append(Device(words[0], *words[1:6], sizes))
    return devices, capacitors


def touching(capacitors, net):
    return [(b if a == net else a, value) for a, b, value in capacitors if net in (a, b) and a != b]


# hand estimates

def input_estimate(devices, capacitors, models, pin, output):
    """Parts of a pin's capacitance in F: gate area times oxide capacitance, and the wiring."""
    parts = {}
    for device in devices:
        if device.gate != pin:
            continue
        card = models.card(device.model, device.size("l"), device.size("w"))
        oxide = card.get("epsrox") * EPSILON_0 / card.get("toxe")
        area = device.size("w") * device.size("l") * models.scale ** 2
        parts[f"gate of {device.name} ({card.name}, {oxide * 1e3:.3f} fF/um2)"] = oxide * area
    if not parts:
        raise FigureError(f"no gate on {pin}")

    # count the coupling to the output twice, because the output swings the other way
    parts[f"wiring on {pin}"] = sum(value * (2 if other == output else 1) for other, value in touching(capacitors, pin))
    return parts


def output_estimate(devices, capacitors, models, output, pin):
    """Parts of the capacitance that the supply charges on the output in F, at zero junction bias."""
    # count the overlap and the coupling to the input twice, because the input swings the other way
    parts = {f"wiring on {output}": sum(value * (2 if other == pin else 1)
                                        for other, value in touching(capacitors, output))}
    for device in devices:
        for terminal, side in ((device.drain, "d"), (device.source, "s")):
            if terminal != output:
                continue
            card = models.card(device.model, device.size("l"), device.size("w"))
            width = device.size("w") * models.scale
            area = device.size(f"a{side}") * models.scale ** 2
            perimeter = device.size(f"p{side}") * models.scale
            keys = ("cjd", "cjswd", "cjswgd", "cgdo") if side == "d" else ("cjs", "cjsws", "cjswgs", "cgso")

            # With permod = 1 the perimeter includes the gate edge, which has its own sidewall capacitance.
            sidewall = perimeter - width if card.get("permod") == 1 else perimeter
            parts[f"junction of {device.name}"] = (card.get(keys[0], "cjs") * area
                                                   + card.get(keys[1], "cjsws") * sidewall
                                                   + card.get(keys[2], "cjswgs") * width)
            if device.gate == pin:
                parts[f"overlap of {device.name}, twice"] = 2 * card.get(keys[3]) * width
    return parts


def parts_text(parts):
    return ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in parts.items())


# verdicts

def band_verdict(measured, estimate):
    """Whether measured lies strictly inside BAND of estimate, and the ratio."""
    if not (math.isfinite(measured) and math.isfinite(estimate)) or estimate <= 0:
        raise FigureError(f"no ratio of {measured!r} to {estimate!r}")
    ratio = measured / estimate
    return BAND[0] < ratio < BAND[1], ratio


def spread_verdict(dc_delay, lead_delay):
    """Whether the DC start is the slower by a spread inside SPREAD, and the spread."""
    if not all(math.isfinite(value) and value > 0 for value in (dc_delay, lead_delay)):
        raise FigureError(f"no spread of {dc_delay!r} and {lead_delay!r}")
    spread = (dc_delay - lead_delay) / dc_delay
    return SPREAD[0] <= spread <= SPREAD[1], spread


def edge_verdict(rise, fall, load_energy):
    """Whether the output-rising arc has the larger energy, before and after the load's C V^2 is taken out."""
    return rise + load_energy > fall and rise > fall


# runs

@pytest.fixture(scope="module")
def kit():
    setup = tt_setup(CONFIG)
    print(f"figures: tt is {setup['corner']}, options '{setup['options']}'", flush=True)
    return setup


@pytest.fixture(scope="module")
def models(kit):
    started = time.monotonic()
    models = KitModels(kit["lib"], kit["corner"].process)
    print(f"figures: read {len(models.files)} kit model files in {time.monotonic() - started:.1f} s, "
          f"scale {models.scale:g}", flush=True)
    return models


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    return signoff_extract(CONFIG, [INVERTER, GDIF], tmp_path_factory.mktemp("extract"), "figures")


def run_cell(kit, extracted, folder, name, label, **options):
    netlist = extracted / f"{name}.spice"
    ports = characterize.check_netlist(netlist, name,
                                       characterize.subckt_ports(ROOT / "cells" / f"{name}.spice", name))
    started = time.monotonic()
    result = characterize.characterize_cell(kit["specs"][name], kit["corner"], netlist, ports, kit["lib"],
                                            kit["spinit"], kit["kit_liberty"], kit["header"], folder,
                                            options=kit["options"], **options)
    print(f"figures: {name} {label} ran in {time.monotonic() - started:.1f} s", flush=True)
    return result


def point(result, out_edge, where):
    """The point of the arc with this output edge, with its single side state."""
    found = [a for a, arc in enumerate(result.arcs) if arc.out_edge == out_edge]
    assert len(found) == 1 and len(result.arcs[found[0]].states) == 1, f"{result.spec.name}: arcs {result.arcs}"
    value = result.tables[found[0]][0][where[0]][where[1]]
    assert value is not None, f"{result.spec.name}: no point at {where}"
    return value


@pytest.fixture(scope="module")
def inverter(kit, extracted, tmp_path_factory):
    points = {liberty_writer.CAPACITANCE_POINT, ENERGY_POINT}
    return run_cell(kit, extracted, tmp_path_factory.mktemp("inverter"), INVERTER, f"at points {sorted(points)}",
                    points=points)


@pytest.fixture(scope="module")
def gdif_runs(kit, extracted, tmp_path_factory):
    """gdif1's B-rising arc from the DC point and after a lead-in, run side by side."""
    def b_rising(arc):
        return arc.pin == "B" and arc.edge == "rise"

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_cell, kit, extracted, tmp_path_factory.mktemp(folder), GDIF,
                               f"B rising at point {SPREAD_POINT} {label}", points={SPREAD_POINT},
                               arc_filter=b_rising, lead_in=lead_in)
                   for folder, label, lead_in in (("gdif_dc", "from the DC point", None),
                                                  ("gdif_lead_in", f"after a {LEAD_IN * 1e9:g} ns lead-in", LEAD_IN))]
        return [future.result() for future in futures]


# inverter input capacitance

def test_inverter_input_capacitance(kit, models, extracted, inverter):
    devices, capacitors = read_extracted(extracted / f"{INVERTER}.spice", INVERTER)
    parts = input_estimate(devices, capacitors, models, "A", "Y")
    estimate = sum(parts.values())
    print(f"figures: inv_1 A estimate {estimate * 1e15:.3f} fF ({parts_text(parts)})", flush=True)

    i, j = liberty_writer.CAPACITANCE_POINT
    vdd = kit["corner"].vdd
    for arc, table in zip(inverter.arcs, inverter.tables):
        charge = table[0][i][j].charge
        assert (charge > 0) == (arc.edge == "rise"), f"inv_1 A {arc.edge}: input charge {charge:g} C has the wrong sign"
        measured = abs(charge) / vdd
        passed, ratio = band_verdict(measured, estimate)
        message = (f"inv_1 A {arc.edge}_capacitance {measured * 1e15:.3f} fF at slew {inverter.index_1[i]:g} ns, "
                   f"load {inverter.index_2[j]:g} pF, against {estimate * 1e15:.3f} fF: ratio {ratio:.3f}, "
                   f"bound {BAND[0]:.3f} to {BAND[1]:.3f} (doubled {2 * ratio:.3f}, halved {ratio / 2:.3f})")
        print(f"figures: {message}", flush=True)
        assert passed, message
        assert not band_verdict(2 * measured, estimate)[0] and not band_verdict(measured / 2, estimate)[0]


# slice inverter input capacitance, as the committed slice Liberty gives it

def test_slice_inverter_liberty_capacitance(kit, models, tmp_path):
    # the dp10 configuration names the slice schematic that signoff extract matches
    schematic = ROOT / "build" / "dp10" / "spice" / f"{SLICE_INVERTER}.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} not found: run make slice")
    netlist = signoff_extract(SLICE_CONFIG, [SLICE_INVERTER], tmp_path, "figures") / f"{SLICE_INVERTER}.spice"
    devices, capacitors = read_extracted(netlist, SLICE_INVERTER, schematic)
    parts = input_estimate(devices, capacitors, models, "A", "Y")
    estimate = sum(parts.values())
    print(f"figures: dp10 inv_1 A estimate {estimate * 1e15:.3f} fF ({parts_text(parts)})", flush=True)

    path = ROOT / "lib" / f"{characterize.library_name(kit['corner'], 'ixora_dp10__')}.lib"
    pin = liberty.read(path).find("cell", SLICE_INVERTER)[0].find("pin", "A")[0]
    for key in ("rise_capacitance", "fall_capacitance"):
        measured = float(pin.attributes[key]) * 1e-12
        passed, ratio = band_verdict(measured, estimate)
        message = (f"{path.name} {SLICE_INVERTER} A {key} {measured * 1e15:.3f} fF against {estimate * 1e15:.3f} fF: "
                   f"ratio {ratio:.3f}, bound {BAND[0]:.3f} to {BAND[1]:.3f} (doubled {2 * ratio:.3f}, halved "
                   f"{ratio / 2:.3f})")
        print(f"figures: {message}", flush=True)
        assert passed, message
        assert not band_verdict(2 * measured, estimate)[0] and not band_verdict(measured / 2, estimate)[0]


# inverter energy

def test_inverter_energy(kit, models, extracted, inverter):
    devices, capacitors = read_extracted(extracted / f"{INVERTER}.spice", INVERTER)
    parts = output_estimate(devices, capacitors, models, "Y", "A")
    own = sum(parts.values())
    vdd = kit["corner"].vdd
    load = inverter.index_2[ENERGY_POINT[1]] * 1e-12
    print(f"figures: inv_1 Y own capacitance {own * 1e15:.3f} fF ({parts_text(parts)}), load {load * 1e15:.3f} fF",
          flush=True)

    rise = point(inverter, "rise", ENERGY_POINT).energy
    fall = point(inverter, "fall", ENERGY_POINT).energy
    load_energy = load * vdd ** 2

    # The estimate leaves out short-circuit energy and the channel charge
    # that a turning-off transistor gives to Y, which raise the measured
    # energy, and takes the junctions at zero bias, which raises the estimate.
    internal_passed, internal_ratio = band_verdict(rise + fall, own * vdd ** 2)
    total_passed, total_ratio = band_verdict(rise + fall + load_energy, (load + own) * vdd ** 2)
    message = (f"inv_1 at slew {inverter.index_1[ENERGY_POINT[0]]:g} ns, load {load * 1e12:g} pF: internal energy "
               f"rise {rise * 1e15:.3f} fJ + fall {fall * 1e15:.3f} fJ = {(rise + fall) * 1e15:.3f} fJ against "
               f"C_own V^2 {own * vdd ** 2 * 1e15:.3f} fJ (ratio {internal_ratio:.3f}); with the load's C V^2 "
               f"{load_energy * 1e15:.3f} fJ, {(rise + fall + load_energy) * 1e15:.3f} fJ against "
               f"{(load + own) * vdd ** 2 * 1e15:.3f} fJ (ratio {total_ratio:.3f}); bound {BAND[0]:.3f} to "
               f"{BAND[1]:.3f} (internal energy doubled {2 * internal_ratio:.3f}, halved {internal_ratio / 2:.3f})")
    print(f"figures: {message}", flush=True)
    assert internal_passed and total_passed, message
    assert not band_verdict(2 * (rise + fall), own * vdd ** 2)[0]
    assert not band_verdict((rise + fall) / 2, own * vdd ** 2)[0]

    # the output-rising arc charges the load from VPWR
    edge_message = (f"inv_1 energy before the load's C V^2 is taken out: output rising "
                    f"{(rise + load_energy) * 1e15:.3f} fJ, output falling {fall * 1e15:.3f} fJ")
    print(f"figures: {edge_message}", flush=True)
    assert edge_verdict(rise, fall, load_energy), edge_message
    assert not edge_verdict(fall, rise, load_energy)


# gdif1 lead-in spread

def test_gdif1_lead_in_spread(gdif_runs):
    dc, lead = (point(result, "fall", SPREAD_POINT).delay for result in gdif_runs)
    passed, spread = spread_verdict(dc, lead)
    message = (f"gdif1 B rising, A = 0, at slew {gdif_runs[0].index_1[SPREAD_POINT[0]]:g} ns, load "
               f"{gdif_runs[0].index_2[SPREAD_POINT[1]]:g} pF: {dc * 1e12:.1f} ps from the DC point, "
               f"{lead * 1e12:.1f} ps after a {LEAD_IN * 1e9:g} ns lead-in, spread {spread:.1%} of the DC delay, "
               f"bound {SPREAD[0]:.0%} to {SPREAD[1]:.0%}")
    print(f"figures: {message}", flush=True)
    assert dc > lead, message
    assert passed, message

    # show that either delay off by 2 either way fails
    for wrong in ((2 * dc, lead), (dc / 2, lead), (dc, 2 * lead), (dc, lead / 2)):
        wrong_passed, wrong_spread = spread_verdict(*wrong)
        print(f"figures: {wrong[0] * 1e12:.1f} ps and {wrong[1] * 1e12:.1f} ps give {wrong_spread:.1%}", flush=True)
        assert not wrong_passed


def test_lead_in_point_keeps_its_input_charge(gdif_runs):
    dc, lead = (point(result, "fall", SPREAD_POINT).charge for result in gdif_runs)
    passed, ratio = band_verdict(lead, dc)
    message = (f"gdif1 B input charge {dc * 1e15:.3f} fC from the DC point, {lead * 1e15:.3f} fC after the "
               f"lead-in, ratio {ratio:.3f}, bound {BAND[0]:.3f} to {BAND[1]:.3f}")
    print(f"figures: {message}", flush=True)
    assert passed, message


# verdicts at their limits

@pytest.mark.parametrize("ratio, expected", [
    (BAND[1] * 0.999, True), (BAND[1] * 1.001, False), (BAND[0] * 1.001, True), (BAND[0] * 0.999, False),
    (0.0, False)])
def test_band_limits(ratio, expected):
    print(f"figures: ratio {ratio:.4f} gives {band_verdict(ratio * 1e-15, 1e-15)[0]}", flush=True)
    assert band_verdict(ratio * 1e-15, 1e-15)[0] is expected


@pytest.mark.parametrize("estimate", [0.0, -1e-15, math.nan])
def test_band_refuses_a_void_estimate(estimate):
    with pytest.raises(FigureError, match="no ratio"):
        band_verdict(1e-15, estimate)
    print(f"figures: estimate {estimate} refused", flush=True)


@pytest.mark.parametrize("dc, lead, expected", [
    (100.0, 90.0, True), (90.0, 100.0, False),
    (100.0, 99.1, False), (100.0, 98.9, True), (100.0, 60.1, True), (100.0, 59.9, False)])
def test_spread_limits_and_order(dc, lead, expected):
    passed, spread = spread_verdict(dc, lead)
    print(f"figures: DC {dc} ps, lead-in {lead} ps: spread {spread:.1%}, {passed}", flush=True)
    assert passed is expected


@pytest.mark.parametrize("lead", [0.0, math.nan])
def test_spread_refuses_a_missing_delay(lead):
    with pytest.raises(FigureError, match="no spread"):
        spread_verdict(100.0, lead)
    print(f"figures: lead-in delay {lead} refused", flush=True)


@pytest.mark.parametrize("rise, fall, expected", [(7.0, -0.5, True), (-0.5, 7.0, False), (3.0, 4.0, False)])
def test_edge_verdict_in_both_orders(rise, fall, expected):
    print(f"figures: rise {rise} fJ, fall {fall} fJ, load 11.5 fJ: {edge_verdict(rise, fall, 11.5)}", flush=True)
    assert edge_verdict(rise, fall, 11.5) is expected


# model files and netlists that cannot be read

MODEL_CARD = """.model probe_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
+ epsrox = 3.9 toxe = {TOXE} cjs = {sw_cj}
"""


def write_kit(folder, card=MODEL_CARD, toxe="{sw_tox}", scale=".option scale=1.0u"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(
        f"{scale}\n.param sw_tox = {{4.148e-09+corner_factor*0.0}} sw_cj = 1.35e-3\n"
        f".subckt sky130_fd_pr__probe d g s b\n"
        f"Mprobe d g s b probe_model l = {{l}} w = {{w}}\n{card.replace('{TOXE}', toxe)}.ends\n")
    lib = folder / "sky130.lib.spice"
    lib.write_text(".lib tt\n.param corner_factor=1\n.include models.spice\n.endl tt\n")
    return lib


def test_mini_kit_reads(tmp_path):
    card = KitModels(write_kit(tmp_path), "tt").card("sky130_fd_pr__probe", 0.15, 0.65)
    print(f"figures: mini kit card {card.name} toxe {card.get('toxe'):g} cjs {card.get('cjs'):g}", flush=True)
    assert card.get("toxe") == pytest.approx(4.148e-9) and card.get("cjs") == pytest.approx(1.35e-3)


@pytest.mark.parametrize("length, width, found", [
    (0.15, 0.65, True), (0.1499, 0.65, False), (0.18, 0.65, False), (0.1799, 0.65, True),
    (0.15, 0.5499, False), (0.15, 1.0, False), (0.15, 0.9999, True)])
def test_bin_limits(tmp_path, length, width, found):
    models = KitModels(write_kit(tmp_path), "tt")
    if found:
        models.card("sky130_fd_pr__probe", length, width)
    else:
        with pytest.raises(FigureError, match="0 model bins"):
            models.card("sky130_fd_pr__probe", length, width)
    print(f"figures: l={length} w={width}: bin found {found}", flush=True)


@pytest.mark.parametrize("change, match", [
    (dict(toxe="4.1x8e-9"), "cannot read"),
    (dict(toxe="{sw_nothing}"), "sw_nothing is not defined"),
    (dict(card=MODEL_CARD.replace(" toxe = {TOXE}", "")), "has no toxe"),
    (dict(card=MODEL_CARD.replace("epsrox = 3.9", "epsrox 3.9")), "cannot read its parameters"),
    (dict(scale=""), "0 different scale"),
])
def test_garbled_model_card_fails(tmp_path, change, match):
    with pytest.raises(FigureError, match=match) as error:
        card = KitModels(write_kit(tmp_path, **change), "tt").card("sky130_fd_pr__probe", 0.15, 0.65)
        card.get("epsrox") * card.get("toxe")
    print(f"figures: {change}: {error.value}", flush=True)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file") as error:
        KitModels(tmp_path / "nokit" / "sky130.lib.spice", "tt")
    print(f"figures: {error.value}", flush=True)


def test_missing_device_fails(tmp_path):
    models = KitModels(write_kit(tmp_path), "tt")
    with pytest.raises(FigureError, match="no subcircuit") as error:
        models.card("sky130_fd_pr__nfet_nokit", 0.15, 0.65)
    print(f"figures: {error.value}", flush=True)


INVERTER_NETLIST = """* ixora__inv_1, a test netlist
.subckt ixora__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A Y 4e-17
.ends ixora__inv_1
"""


def test_netlist_reads(tmp_path):
    path = tmp_path / "ixora__inv_1.spice"
    path.write_text(INVERTER_NETLIST)
    devices, capacitors = read_extracted(path, INVERTER)
    print(f"figures: {len(devices)} devices, {len(capacitors)} capacitors", flush=True)
    assert [device.model for device in devices] == ["sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"]
    assert devices[1].size("ad") == 0.169 and touching(capacitors, "Y") == [("A", 4e-17)]


@pytest.mark.parametrize("old, new, match", [
    ("w=0.65", "w=0.6x5", "garbled size"),
    ("Cw0 A Y 4e-17", "Cw0 A Y 4e-1x7", "garbled capacitor"),
    ("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8", "X1 Y A VGND VNB sky130_fd_pr__nfet_nokit", "unknown device"),
    ("X1 Y A VGND VNB sky130", "X1 Y A VGND VNB w=1 sky130", "cannot read device line"),
])
def test_garbled_netlist_fails(tmp_path, old, new, match):
    path = tmp_path / "ixora__inv_1.spice"
    path.write_text(INVERTER_NETLIST.replace(old, new))
    with pytest.raises(FigureError, match=match) as error:
        read_extracted(path, INVERTER)
    print(f"figures: {error.value}", flush=True)


def test_missing_size_fails(tmp_path):
    path = tmp_path / "ixora__inv_1.spice"
    path.write_text(INVERTER_NETLIST.replace("ad=0.26 ", ""))
    devices, _ = read_extracted(path, INVERTER)
    with pytest.raises(FigureError, match="X0 has no ad") as error:
        devices[0].size("ad")
    print(f"figures: {error.value}", flush=True)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FigureError, match="not found") as error:
        read_extracted(tmp_path / "ixora__inv_1.spice", INVERTER)
    print(f"figures: {error.value}", flush=True)


# Liberty writer: pin capacitance over side states

def writer_result(edge, charges):
    """An inverter-like result whose arc on edge has one point per side state with these charges."""
    corner = characterize.Corner("tt", "tt", 25.0, 1.8)
    spec = characterize.CellSpec("ixora__probe", "!A", "sky130_fd_sc_hd__inv_1", ["A"])
    index = [0.01 * 2 ** k for k in range(7)]

    def table(charge):
        return [[characterize.Point(1e-10, 1e-10, 1e-15, charge, 1e-9, 0) for _ in index] for _ in index]

    arcs, tables = [], []
    for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        sign = 1 if in_edge == "rise" else -1
        values = charges if in_edge == edge else (sign * 2e-15 * corner.vdd,) * len(charges)
        arcs.append(characterize.Arc("A", in_edge, out_edge, "negative_unate", [{} for _ in values]))
        tables.append([table(value) for value in values])
    leakage = {"0": [-1e-13, 0.0], "1": [-1e-12, 0.0]}
    return characterize.CellResult(spec, corner, arcs, tables, leakage, index, index, 0.0)


@pytest.mark.parametrize("edge, femtofarads", [
    ("rise", (2.0, 3.0)), ("rise", (3.0, 2.0)), ("fall", (2.0, 3.0)), ("fall", (3.0, 2.0))])
def test_writer_takes_greatest_pin_capacitance(edge, femtofarads):
    sign = 1 if edge == "rise" else -1
    result = writer_result(edge, [sign * value * 1e-15 * 1.8 for value in femtofarads])
    text = "\n".join(liberty_writer.cell_lines(result, 1.0))
    written = float(re.search(rf"{edge}_capacitance : ([-0-9.]+);", text).group(1))
    print(f"figures: {edge} side states {femtofarads} fF: written {written * 1e3:.3f} fF", flush=True)
    assert written == pytest.approx(max(femtofarads) * 1e-3), f"{edge}: {written} pF for states {femtofarads} fF"
