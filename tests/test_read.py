# Read stage tests

import tomllib
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, read, stick, template
from ixora.layout import rules as rule_table
from ixora.layout.read import ReadError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "templates" / "hd.toml"
RULES = ROOT / "rules" / "sky130.tsv"
CASES = ROOT / "tests" / "cases" / "read"
CELLS = ["inv", "buf", "nand2", "nor2", "a21oi", "gdif1"]

# GDS damage, schematic variants and a piece of the refusal each brings
DAMAGED = {
    "nand2_no_b_label.toml": ("ixora__nand2_1", "port B of the schematic has no label on the layout"),
    "nand2_stray_li1.toml": ("ixora__nand2_1", "li1 (67/20) at (0.900, 1.400) to (1.070, 1.700) um lies on no "
                                               "level of template hd"),
    "inv_extra_poly.toml": ("ixora__inv_1", "poly (66/20) at (0.200, 2.000) to (0.350, 2.300) um is a shape "
                                            "that Draw could not have made"),
    "inv_met2.toml": ("ixora__inv_1", "layer 69/20 at (0.200, 1.000) to (0.500, 1.300) um is a shape "
                                      "that Draw could not have made"),
    "inv_missing_mcon.toml": ("ixora__inv_1", "the GDS lacks mcon (67/44) at (0.145, -0.085) to (0.315, 0.085) um, "
                                              "which Draw draws for what Read saw, so its shapes are not ones "
                                              "that Draw could have made"),
    "nand2_cut_y.toml": ("ixora__nand2_1", "the layout has 2 unlabelled nets and the schematic 1 internal nets "
                                           "['sna'], so a net is drawn in pieces, among them li1 (67/20) at "
                                           "(0.185, 0.255) to (0.355, 0.905) um"),
}
VARIANTS = {
    "nand2_narrow_pa.spice": ("ixora__nand2_1", "XMPA: W 0.65 in the schematic, 1.0 in the layout"),
    "inv_long_n.spice": ("ixora__inv_1", "XMN: L 0.18 in the schematic, 0.15 in the layout"),
    "inv_plain_p.spice": ("ixora__inv_1", "XMP: model sky130_fd_pr__pfet_01v8 in the schematic, "
                                          "sky130_fd_pr__pfet_01v8_hvt in the layout"),
    "nand2_swapped_stack.spice": ("ixora__nand2_1", "is connected like no transistor of the schematic"),
    "inv_resistor.spice": ("ixora__inv_1", "inv_resistor.spice line 5: not a transistor line: R1 Y VGND 1k"),
}


@pytest.fixture(scope="module")
def setup():
    return template.load(TEMPLATE), rule_table.load(RULES)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("hd")
    sticks = [ROOT / "cells" / f"ixora__{name}_1.stick.toml" for name in CELLS]
    assert draw.main([*map(str, sticks), "--template", str(TEMPLATE), "--rules", str(RULES), "--out", str(out)]) == 0
    return out / "gds"


def schematic(cell):
    return ROOT / "cells" / f"{cell}.spice"


def layers(cell):
    found = {}
    for polygon in cell.polygons:
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return found


def labels(cell):
    return sorted((label.text, label.layer, label.texttype, round(label.origin[0], 4), round(label.origin[1], 4))
                  for label in cell.labels)


def assert_same_gds(first, second):
    """An empty XOR on every layer, and the same labels."""
    a, b = gdstk.read_gds(str(first)).top_level()[0], gdstk.read_gds(str(second)).top_level()[0]
    shapes_a, shapes_b = layers(a), layers(b)
    for layer in sorted(set(shapes_a) | set(shapes_b)):
        left = gdstk.boolean(shapes_a.get(layer, []), shapes_b.get(layer, []), "xor", precision=1e-4)
        assert not left, f"{a.name}: layer {layer[0]}/{layer[1]} differs in {len(left)} pieces"
    assert labels(a) == labels(b)
    return len(shapes_a), len(a.labels)


def damage(case, built, tmp_path, setup):
    """A freshly drawn row GDS with the damage that a case describes."""
    spec = tomllib.loads(case.read_text())
    if "stick" in spec:
        tpl, rules = setup
        described = stick.load(CASES / spec["stick"], tpl)
        source = tmp_path / "source.gds"
        draw.write_gds(draw.layout(described, rules, tpl), source)
    else:
        source = built / f"{spec['cell']}.gds"
    library = gdstk.read_gds(str(source))
    cell = library.top_level()[0]
    for shape in spec.get("add", []):
        x0, y0, x1, y1 = shape["rect"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=shape["layer"], datatype=shape["datatype"]))
    for shape in spec.get("delete", []):
        doomed = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) ==
                  (shape["layer"], shape["datatype"]) and
                  [round(v, 4) for v in polygon.bounding_box()[0] + polygon.bounding_box()[1]] == shape["rect"]]
        assert len(doomed) == 1, f"{case.name}: no shape {shape}"
        cell.remove(*doomed)
    if "delete_label" in spec:
        doomed = [label for label in cell.labels if label.text == spec["delete_label"]]
        assert doomed, f"{case.name}: no label {spec['delete_label']}"
        cell.remove(*doomed)
    if spec.get("reverse"):
        polygons = list(cell.polygons)
        cell.remove(*polygons)
        cell.add(*polygons[::-1])
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(str(path))
    return path, cell.name


# round trip
@pytest.mark.parametrize("name", CELLS)
def test_round_trip(built, tmp_path, setup, name):
    tpl, rules = setup
    cell = f"ixora__{name}_1"
    original = built / f"{cell}.gds"
    recovered = read.read_cell(original, schematic(cell), tpl, rules)

    # draw what Read saw and compare every layer
    again = tmp_path / f"{cell}.gds"
    draw.write_gds(draw.layout(recovered, rules, tpl), again)
    count, named = assert_same_gds(original, again)
    print(f"read: {cell}: {len(recovered.slots)} slots, {len(recovered.wires)} wires, empty XOR on {count} layers, "
          f"{named} labels alike")

    # the writer gives back the same description
    text = read.stick_text(recovered)
    assert stick.parse(text, recovered.path, tpl) == recovered
    assert stick.parse(text, recovered.path) == recovered


@pytest.mark.parametrize("name", CELLS)
def test_round_trip_keeps_devices(built, setup, name):
    tpl, rules = setup
    cell = f"ixora__{name}_1"
    original = stick.load(ROOT / "cells" / f"{cell}.stick.toml", tpl)
    recovered = read.read_cell(built / f"{cell}.gds", schematic(cell), tpl, rules)
    devices = sorted(draw.layout(recovered, rules, tpl).devices)
    print(f"read: {cell}: devices {devices}")
    assert devices == sorted(draw.layout(original, rules, tpl).devices)
    assert recovered.ports == read.read_schematic(schematic(cell)).ports
    assert recovered.outputs == original.outputs
    assert recovered.sites == original.sites


@pytest.mark.parametrize("name", CELLS)
def test_writer_keeps_source_sticks(setup, name):
    # the committed descriptions carry what Read never sets, such as symmetry
    tpl, _ = setup
    path = ROOT / "cells" / f"ixora__{name}_1.stick.toml"
    source = stick.load(path, tpl)
    print(f"read: writer on {path.name}, symmetry {source.symmetry}")
    assert stick.parse(read.stick_text(source), path, tpl) == source


def test_labelled_segment_opens_its_wire(built, tmp_path, setup):
    # with the polygons reversed, whole paths would put the Y label on the other of two equal columns
    tpl, rules = setup
    path, cell = damage(CASES / "inv_u_wire_reversed.toml", built, tmp_path, setup)
    recovered = read.read_cell(path, schematic(cell), tpl, rules)
    again = tmp_path / "again.gds"
    draw.write_gds(draw.layout(recovered, rules, tpl), again)
    assert_same_gds(path, again)
    first = recovered.wires[0]
    print(f"read: U-wire inverter: first wire {first.net} {first.points}")
    assert first.net == "Y" and len(first.points) == 2


def test_spacer_keeps_hidden_gap(built, tmp_path, setup):
    # a route slot without wires draws nothing, yet moves the B contact one grid step
    tpl, rules = setup
    described = stick.load(CASES / "nand2_spacer.stick.toml", tpl)
    path = tmp_path / "ixora__nand2_1.gds"
    draw.write_gds(draw.layout(described, rules, tpl), path)
    recovered = read.read_cell(path, schematic("ixora__nand2_1"), tpl, rules)
    again = tmp_path / "again.gds"
    draw.write_gds(draw.layout(recovered, rules, tpl), again)
    assert_same_gds(path, again)
    names = [slot.name for slot in recovered.slots]
    print(f"read: nand2 with a hidden route slot: {names}")
    assert names.index("spacer") == names.index("pad_b") - 1


def test_command_line_writes_stick(built, tmp_path, capsys):
    out = tmp_path / "read"
    code = read.main([str(built / "ixora__nand2_1.gds"), "--schematic", str(schematic("ixora__nand2_1")),
                      "--template", str(TEMPLATE), "--rules", str(RULES), "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed, end="")
    assert code == 0
    assert printed.startswith("read: ixora__nand2_1 3 sites")
    assert stick.load(out / "ixora__nand2_1.stick.toml", template.load(TEMPLATE)).cell == "ixora__nand2_1"


# refusals
def refused(path, spice, setup):
    tpl, rules = setup
    with pytest.raises(ReadError) as caught:
        read.read_cell(path, spice, tpl, rules)
    return str(caught.value)


def test_missing_gds_refused(setup):
    path = CASES / "absent.gds"
    message = refused(path, schematic("ixora__inv_1"), setup)
    print(f"read: {message}")
    assert message == f"{path}: GDS not found"


def test_garbled_gds_refused(setup):
    path = CASES / "garbled_gds.bin"
    message = refused(path, schematic("ixora__inv_1"), setup)
    print(f"read: {message}")
    assert message == f"{path}: not a GDS file (no GDS header)"


def test_truncated_gds_refused(built, tmp_path, setup):
    path = tmp_path / "truncated.gds"
    path.write_bytes((built / "ixora__inv_1.gds").read_bytes()[:200])
    message = refused(path, schematic("ixora__inv_1"), setup)
    print(f"read: {message}")
    assert message.startswith(f"{path}: garbled GDS")


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_gds_refused(built, tmp_path, setup, name):
    cell, piece = DAMAGED[name]
    path, drawn = damage(CASES / name, built, tmp_path, setup)
    assert drawn == cell
    message = refused(path, schematic(cell), setup)
    print(f"read: {name}: {message}")
    assert message == f"{path}: {piece}"


@pytest.mark.parametrize("name", VARIANTS)
def test_schematic_variant_refused(built, setup, name):
    cell, piece = VARIANTS[name]
    message = refused(built / f"{cell}.gds", CASES / name, setup)
    print(f"read: {name}: {message}")
    assert piece in message


def test_missing_schematic_refused(built, setup):
    path = CASES / "absent.spice"
    message = refused(built / "ixora__inv_1.gds", path, setup)
    print(f"read: {message}")
    assert message == f"{path}: schematic not found"


def test_schematic_of_another_cell_refused(built, setup):
    path = built / "ixora__inv_1.gds"
    message = refused(path, schematic("ixora__buf_1"), setup)
    print(f"read: {message}")
    assert message == f"{path}: holds cell ixora__inv_1, the schematic {schematic('ixora__buf_1')} describes ixora__buf_1"


def test_command_line_refusal(built, tmp_path, capsys):
    out = tmp_path / "read"
    code = read.main([str(CASES / "garbled_gds.bin"), "--schematic", str(schematic("ixora__inv_1")),
                      "--template", str(TEMPLATE), "--rules", str(RULES), "--out", str(out)])
    error = capsys.readouterr().err
    print(error, end="")
    assert code == 1
    assert error.startswith("read: ") and "not a GDS file" in error
    assert not out.exists()
