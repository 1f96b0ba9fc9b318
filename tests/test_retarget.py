# Retargeter tests

import dataclasses
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, lef, read, retarget, rules, stick, template
from ixora.layout.draw import DrawError
from ixora.layout.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load(ROOT / "rules" / "sky130.tsv")
HD = template.load(ROOT / "templates" / "hd.toml")
DP10 = template.load(ROOT / "templates" / "dp10.toml", TABLE)
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ixora_dp10.limits.toml"
SLICE_CELLS = ("ixora__inv_1", "ixora__nand2_1", "ixora__nor2_1", "ixora__a21oi_1", "ixora__gdif1_1")

# template cases and a piece of the message each is refused with
TEMPLATES = {
    "plan_off_track.toml": (TemplateError, r"names tracks \[8\], which are not pin tracks"),
    "plan_twice.toml": (TemplateError, "names a track twice"),
    "plan_same_count.toml": (TemplateError, "two pin plans for cells of 2 pins"),
    "plan_not_numbers.toml": (TemplateError, "must be a list of track numbers"),
    "met1_without_plan.toml": (TemplateError, "met1 pins need a pin plan"),
    "wells_typed.toml": (TemplateError, "wells: a slice template states no well, implant or hvtp edge"),
    "nwell_short_of_ntap.toml": (TemplateError, "wells: a slice template states no well, implant or hvtp edge"),
    "nsdm_too_low.toml": (TemplateError, "wells: a slice template states no well, implant or hvtp edge"),
    "psdm_too_high.toml": (TemplateError, "wells: a slice template states no well, implant or hvtp edge"),
    "height_off_tracks.toml": (TemplateError, r"height 3\.6 um is not a whole number of 0\.34 um tracks \(10\.59\); "
                                              r"10 tracks are 3\.40 um and 11 tracks 3\.74 um"),
    "pin_under_rail.toml": (TemplateError, r"tracks\.pins: track 9 at y = 3\.230 um lies under the VPWR rail, which "
                                           r"its met1 pin overlaps by 0\.185 um; a pin or pad track of dp10 must be "
                                           r"from 1 to 8"),
    "pin_outside_bit.toml": (TemplateError, r"tracks\.pins: track 11 at y = 3\.910 um lies outside the bit "
                                            r"\(0 to 3\.4 um\); a pin or pad track of dp10 must be from 1 to 8"),
    "pad_under_rail.toml": (TemplateError, r"tracks\.pad: track 0 at y = 0\.170 um lies under the VGND rail, which "
                                           r"its met1 pin overlaps by 0\.185 um; a pin or pad track of dp10 must be "
                                           r"from 1 to 8"),
    "pad_outside_bit.toml": (TemplateError, r"tracks\.pad: track 10 at y = 3\.570 um lies outside the bit "
                                            r"\(0 to 3\.4 um\); a pin or pad track of dp10 must be from 1 to 8"),
    "pad_too_low.toml": (TemplateError, r"tracks\.pad: pad track 2 leaves the n band 0\.140 um high "
                                        r"\(0\.355 to 0\.495 um\), under difftap\.2 \(0\.42 um\); the pad track "
                                        r"must be 3 or higher"),
    "pad_too_high.toml": (TemplateError, r"tracks\.pad: pad track 7 leaves the p band 0\.240 um high "
                                         r"\(2\.805 to 3\.045 um\), under difftap\.2 \(0\.42 um\); the pad track "
                                         r"must be 6 or lower"),
}

# tap edges typed by hand before the loader computed them, each held to the band plan's own check
TYPED_TAP_EDGES = {
    "nwell_short_of_ntap.toml": "nwell ends at 3.660 um, too low to enclose the ntap",
    "nsdm_too_low.toml": "nsdm starts at 0.205 um, too low for the psdm around the ptap",
    "psdm_too_high.toml": "psdm ends at 3.195 um, too high for the nsdm around the ntap",
}


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("hd")
    sticks = [ROOT / "cells" / f"{name}.stick.toml" for name in SLICE_CELLS]
    assert draw.main([*map(str, sticks), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(out)]) == 0
    return out / "gds"


@pytest.fixture(scope="module")
def sliced(row_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("dp10")
    command = [sys.executable, "-m", "ixora.layout.retarget", *(str(row_gds / f"{name}.gds") for name in SLICE_CELLS),
               "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in SLICE_CELLS),
               "--template", str(ROOT / "templates" / "dp10.toml"), "--rules", str(ROOT / "rules" / "sky130.tsv"),
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    return out, result.stdout


# templates
@pytest.mark.parametrize("case", sorted(TEMPLATES))
def test_broken_template_is_refused(case):
    error, message = TEMPLATES[case]
    with pytest.raises(error, match=message):
        draw.plan_row(TABLE, template.load(CASES / "templates" / case, TABLE))
    print(f"retarget: {case} refused", flush=True)


def dp10_with(tmp_path, old, new):
    text = (ROOT / "templates" / "dp10.toml").read_text()
    assert old in text
    path = tmp_path / "dp10_case.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("height = 3.40", "height = 3.405", r"height 3\.405 um is not a whole number of 0\.34 um tracks"),
    ("pins = [2, 3, 4, 5, 6, 7]", "pins = [1, 2, 3, 4, 5, 6, 7, 8, 9]", r"tracks\.pins: track 9 at y = 3\.230 um"),
    ("pad = 4", "pad = 2", r"tracks\.pad: pad track 2 leaves the n band"),
    ("pad = 4", "pad = 7", r"tracks\.pad: pad track 7 leaves the p band"),
], ids=["height_5nm_off", "track_9", "pad_2", "pad_7"])
def test_just_past_a_limit_is_refused(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        template.load(dp10_with(tmp_path, old, new), TABLE)
    print(f"retarget: {new} refused", flush=True)


@pytest.mark.parametrize("old, new", [
    ("pins = [2, 3, 4, 5, 6, 7]", "pins = [1, 2, 3, 4, 5, 6, 7, 8]"),
    ("pad = 4", "pad = 3"),
    ("pad = 4", "pad = 6"),
], ids=["tracks_1_to_8", "pad_3", "pad_6"])
def test_at_a_limit_loads(tmp_path, old, new):
    tpl = template.load(dp10_with(tmp_path, old, new), TABLE)
    plan = draw.plan_row(TABLE, tpl)
    print(f"retarget: {new} loads, n band {plan.n_floor} to {plan.n_top}, p band {plan.p_bottom} to "
          f"{plan.p_ceiling}", flush=True)
    assert min(plan.n_top - plan.n_floor, plan.p_ceiling - plan.p_bottom) >= 0.42 - 1e-9


def typed_edges(case):
    wells = tomllib.loads((CASES / "templates" / case).read_text())["wells"]
    return dataclasses.replace(DP10, **{key: tuple(wells[key]) for key in ("nwell", "nsdm", "psdm", "hvtp")})


@pytest.mark.parametrize("case", sorted(TYPED_TAP_EDGES))
def test_typed_tap_edge_is_refused_by_the_band_plan(case):
    with pytest.raises(DrawError, match=TYPED_TAP_EDGES[case]):
        draw.plan_row(TABLE, typed_edges(case))
    print(f"retarget: the edges of {case} refused by the band plan", flush=True)


def test_tap_edge_at_its_limit_is_planned():
    tpl = typed_edges("nsdm_at_limit.toml")
    plan = draw.plan_row(TABLE, tpl)
    print(f"retarget: nsdm at {tpl.nsdm[0]} um and nwell at {tpl.nwell[1]} um accepted", flush=True)
    assert plan.taps["VGND"][1] == (-0.21, 0.21)


def test_slice_template_without_the_rule_table_draws_nothing():
    tpl = template.load(ROOT / "templates" / "dp10.toml")
    print(f"retarget: dp10 without the rule table has pin tracks {tpl.pin_tracks} and nwell {tpl.nwell}", flush=True)
    assert tpl.nwell is None and tpl.pin_tracks == DP10.pin_tracks
    with pytest.raises(DrawError, match="loaded without the rule table"):
        draw.plan_row(TABLE, tpl)


def test_tap_implant_edge_that_meets_no_rule_is_refused():
    with pytest.raises(TemplateError, match=r"the nsdm bottom must lie at 0\.285 um or above \(psd\.5b\) and at "
                                            r"0\.230 um or below \(nsd\.5a\); no edge meets both"):
        template.load(ROOT / "templates" / "dp10.toml", CASES / "rules" / "ptap_implant_wide.tsv")
    print("retarget: psd.5b of 0.2 um leaves no nsdm edge, refused", flush=True)


def test_dp10_edges_from_the_rule_table():
    # By hand from the pad track (4, y = 1.53 um): the mcon's li1 reaches 1.615, so the p band starts li.3
    # higher at 1.785; the gate contact tops out under the same li1 less li.5 at 1.535 (1.365 to 1.535),
    # psdm starts licon.9 above it at 1.645, nwell and hvtp difftap.8 under the p band at 1.605, the n band
    # ends licon.14 under the contact at 1.175 and nsdm nsd.5a above that at 1.30. The tap implants split
    # midway between psd.5b around the ptap (0.21) and nsd.5a under the n band (0.355 - 0.125 = 0.23), and
    # nwell ends difftap.10 above the ntap (3.40 + 0.085 + 0.18).
    edges = {key: getattr(DP10, key) for key in template.EDGES}
    print(f"retarget: dp10 edges {edges}", flush=True)
    assert edges == {"nwell": (1.605, 3.665), "nwell_overhang": 0.18, "nsdm": (0.22, 1.3), "psdm": (1.645, 3.18),
                     "hvtp": (1.605, 3.4)}
    plan = draw.plan_row(TABLE, DP10)
    assert (plan.n_top, plan.p_bottom, plan.pad_licon) == (1.175, 1.785, (1.365, 1.535))


@pytest.mark.parametrize("name, height, pins", [("dp11", 3.74, (2, 3, 4, 5, 6, 7, 8)),
                                                ("dp12", 4.08, (2, 3, 4, 5, 6, 7, 8, 9))])
def test_taller_pitch_keeps_the_band_plan_below_the_p_band(name, height, pins):
    tpl = template.load(CASES / "templates" / f"{name}.toml", TABLE)
    plan = draw.plan_row(TABLE, tpl)
    print(f"retarget: {name} nwell {tpl.nwell}, psdm {tpl.psdm}, p band {plan.p_bottom} to {plan.p_ceiling}",
          flush=True)
    assert (tpl.height, tpl.pin_tracks) == (height, pins)
    assert (tpl.nsdm, tpl.psdm[0], tpl.nwell[0]) == (DP10.nsdm, DP10.psdm[0], DP10.nwell[0])
    assert tpl.nwell[1] == round(height + 0.265, 6) and plan.p_ceiling == round(height - 0.355, 6)


def test_dp10_plan_from_the_rule_table():
    plan = draw.plan_row(TABLE, DP10)
    print(f"retarget: dp10 n band {plan.n_floor} to {plan.n_top}, p band {plan.p_bottom} to {plan.p_ceiling}, "
          f"pad licon {plan.pad_licon}", flush=True)

    # the band plan of the review of the retargeter: n diffusion from 0.355 um, p diffusion to 3.045 um
    assert (plan.n_floor, plan.p_ceiling) == (0.355, 3.045)
    assert plan.taps["VGND"][0] == (-0.085, 0.085) and plan.taps["VPWR"][0] == (3.315, 3.485)

    # the gate contact holds an mcon on the pad track
    track = DP10.track_y(DP10.pad_track)
    assert plan.pad_li[0] <= track - 0.085 and plan.pad_li[1] >= track + 0.085


# pins
def nand2():
    return stick.load(ROOT / "cells" / "ixora__nand2_1.stick.toml", HD)


def test_pin_plan_by_position():
    tracks = draw.pin_tracks(nand2(), DP10)
    print(f"retarget: nand2 pins {tracks}", flush=True)
    assert tracks == {"A": 5, "B": 4, "Y": 2}
    assert draw.pin_tracks(nand2(), DP10, {"Y": 7}) == {"A": 5, "B": 4, "Y": 7}


@pytest.mark.parametrize("pins, message", [
    ({"C": 3}, "no signal pin C"),
    ({"Y": 8}, "not a pin track of dp10"),
    ({"Y": 1}, "not a pin track of dp10"),
    ({"Y": 4}, "two pins on one track"),
], ids=["unknown_pin", "track_above", "track_below", "shared_track"])
def test_bad_pin_override_is_refused(pins, message):
    with pytest.raises(DrawError, match=message):
        draw.pin_tracks(nand2(), DP10, pins)
    print(f"retarget: {pins} refused", flush=True)


def test_cell_with_no_pin_plan_is_refused():
    inv = stick.load(ROOT / "cells" / "ixora__inv_1.stick.toml", HD)
    three_pins_only = dataclasses.replace(DP10, pin_plans=((5, 4, 2),))
    with pytest.raises(DrawError, match="no pin plan for a cell of 2 pins"):
        draw.pin_tracks(inv, three_pins_only)
    print("retarget: a pin count without a plan refused", flush=True)


@pytest.mark.parametrize("text, message", [
    ("A=4,B", "'B' is not PIN=TRACK"),
    ("A=x", "'A=x' is not PIN=TRACK"),
], ids=["no_track", "garbled_track"])
def test_garbled_pins_option_is_refused(text, message):
    with pytest.raises(retarget.RetargetError, match=message):
        retarget.parse_pins(text)
    print(f"retarget: --pins {text} refused", flush=True)


@pytest.mark.parametrize("widths", [(1.36, 1.02), (1.02, 1.36)], ids=["second_narrower", "first_narrower"])
def test_pin_goes_to_the_column_of_the_narrowest_cell(widths, monkeypatch):
    # Y of this case reaches track 2 in two columns; the cell width that each would give is made up here
    two_columns = stick.load(CASES / "sticks" / "two_output_columns.stick.toml", HD)
    tracks = draw.pin_tracks(two_columns, DP10)
    cell = retarget.slice_stick(two_columns, DP10, tracks)
    layout = draw.Layout(cell, TABLE, DP10)
    layout.find_islands()
    layout.build_features()
    columns = layout.pin_columns("Y", tracks["Y"])
    assert len(columns) == 2
    width_of = dict(zip(columns, widths))
    solve = layout.compact

    def made_up(features):
        placement = solve(features)
        pin = [feature.left for feature in features if feature.kind == "pin" and feature.net == "Y"]
        if pin:
            placement.bound = width_of[pin[0]]
        return placement

    monkeypatch.setattr(layout, "compact", made_up)
    layout.place_pins(tracks)
    chosen = layout.pins["Y"][0]
    print(f"retarget: columns {width_of}, Y placed on {chosen}", flush=True)
    assert width_of[chosen] == min(widths)


def test_device_wider_than_its_band_is_refused():
    # the p band of dp10 runs from 1.785 to 3.045 um, 1.26 um
    cell = retarget.slice_stick(nand2(), DP10, draw.pin_tracks(nand2(), DP10))
    for slot in cell.slots:
        if slot.kind == "gate":
            slot.width["p"] = 1.265
    with pytest.raises(DrawError, match=r"ixora_dp10__nand2_1 .*each W 1\.265 um, are wider than the p band of dp10, "
                                        r"1\.260 um high \(1\.785 to 3\.045 um\); folding into fingers is not built"):
        draw.layout(cell, TABLE, DP10, draw.pin_tracks(cell, DP10))
    for slot in cell.slots:
        if slot.kind == "gate":
            slot.width["p"] = 1.26
    draw.layout(cell, TABLE, DP10, draw.pin_tracks(cell, DP10))
    print("retarget: a 1.265 um pMOS refused on dp10, 1.26 um drawn", flush=True)


def gdif1_slice(tpl, lvt_width=None, hvt_width=None):
    gdif1 = stick.load(ROOT / "cells" / "ixora__gdif1_1.stick.toml", HD)
    cell = retarget.slice_stick(gdif1, tpl, draw.pin_tracks(gdif1, tpl))
    for slot in cell.slots:
        if slot.kind == "gate" and "p" in slot.rows:
            lvt = slot.model["p"].endswith("_lvt")
            width = lvt_width if lvt else hvt_width
            if width is not None:
                slot.width["p"] = width
    return cell


def test_hvtp_band_under_hvtp1_above_the_lvt_cut_is_refused():
    # On dp10 the cut above gdif1's lvtn tops out at p band 1.785 + W + lvtn.4b 0.18 + lvtn.9 0.38, so an
    # lvt W of 0.675 um leaves exactly hvtp.1 (0.38 um) of band under the 3.40 um rail and 0.68 um leaves 0.375 um.
    drawn = draw.layout(gdif1_slice(DP10, lvt_width=0.675), TABLE, DP10)
    bands = sorted((y0, y1) for _, x0, y0, x1, y1 in drawn.shapes["hvtp"] if x0 == 0.0 and x1 == drawn.width)
    print(f"retarget: gdif1 with a 0.675 um lvt pMOS, whole hvtp bands {bands}", flush=True)
    assert (3.02, 3.4) in bands
    cell = gdif1_slice(DP10, lvt_width=0.68)
    with pytest.raises(DrawError, match=r"ixora_dp10__gdif1_1 .*the hvtp band above the lvtn keep-out runs from "
                                        r"3\.025 um \(lvtn\.9 above the lvtn\) to 3\.400 um, 0\.375 um high, under "
                                        r"hvtp\.1 \(0\.38 um\) on dp10"):
        draw.layout(cell, TABLE, DP10)
    print("retarget: a 0.68 um lvt pMOS refused on dp10", flush=True)


def test_hvtp_band_is_still_cut_through_on_the_row():
    drawn = draw.layout(stick.load(ROOT / "cells" / "ixora__gdif1_1.stick.toml", HD), TABLE, HD)
    whole = [shape for shape in drawn.shapes["hvtp"] if shape[1] == 0.0 and shape[3] == drawn.width]
    print(f"retarget: hd gdif1 hvtp {drawn.shapes['hvtp']}", flush=True)
    assert not whole


def test_nine_tracks_refuse_gdif1():
    # At 9 tracks the p band is 0.92 um, under gdif1's 1.0 um hvt pMOS; with those narrowed to fit, the
    # hvtp band above the lvt cut is refused instead of cut through.
    dp9 = template.load(CASES / "templates" / "dp9.toml", TABLE)
    with pytest.raises(DrawError, match=r"ixora_dp9__gdif1_1 .*sky130_fd_pr__pfet_01v8_hvt of gate B in slot gate_b, "
                                        r".*each W 1 um, are wider than the p band of dp9, 0\.920 um high "
                                        r"\(1\.785 to 2\.705 um\)"):
        draw.layout(gdif1_slice(dp9), TABLE, dp9)
    with pytest.raises(DrawError, match=r"ixora_dp9__gdif1_1 .*the hvtp band above the lvtn keep-out runs from "
                                        r"2\.995 um \(lvtn\.9 above the lvtn\) to 3\.060 um, 0\.065 um high, under "
                                        r"hvtp\.1 \(0\.38 um\) on dp9"):
        draw.layout(gdif1_slice(dp9, hvt_width=0.9), TABLE, dp9)
    print("retarget: gdif1 refused at 9 tracks, for its band and for its hvtp", flush=True)


def test_lower_p_band_names_what_binds_the_contact():
    # a p band 15 nm lower than dp10's (nwell and hvtp from 1.59 um) leaves a21oi's top contact in d2 5 nm short
    lower = dataclasses.replace(DP10, nwell=(1.59, 3.665), hvtp=(1.59, 3.40))
    a21oi = stick.load(ROOT / "cells" / "ixora__a21oi_1.stick.toml", HD)
    cell = retarget.slice_stick(a21oi, lower, draw.pin_tracks(a21oi, lower))
    assert draw.plan_row(TABLE, lower).p_bottom == 1.77
    with pytest.raises(DrawError, match=r"ixora_dp10__a21oi_1 .*no licon fits in slot d2, row p, contact top: its "
                                        r"window runs from 2\.545 um \(li\.3 from the p_mid wire at 2\.210 um\) to "
                                        r"2\.710 um \(licon\.5c below the island's top at 2\.770 um\), 0\.165 um "
                                        r"against licon\.1 \(0\.17 um\)"):
        draw.layout(cell, TABLE, lower)
    print("retarget: a21oi on a p band from 1.77 um refused, naming the p_mid wire and licon.5c", flush=True)


# schematic of a slice cell
def test_slice_schematic_ties_the_bulks_to_the_rails():
    text = (ROOT / "cells" / "ixora__nand2_1.spice").read_text()
    sliced = retarget.slice_schematic(text, "ixora__nand2_1", "ixora_dp10__nand2_1")
    print(sliced, flush=True)
    assert ".subckt ixora_dp10__nand2_1 A B VGND VPWR Y" in sliced
    assert "VNB" not in sliced and "VPB" not in sliced
    assert "XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in sliced


@pytest.mark.parametrize("text, message", [
    (".subckt ixora__nor2_1 A B VGND VNB VPB VPWR Y\n.ends\n", r"subcircuit is \['ixora__nor2_1'\]"),
    ("* no subcircuit\n", "holds no subcircuit ixora__nand2_1"),
], ids=["other_cell", "no_subckt"])
def test_wrong_schematic_is_refused(text, message):
    with pytest.raises(retarget.RetargetError, match=message):
        retarget.slice_schematic(text, "ixora__nand2_1", "ixora_dp10__nand2_1")
    print("retarget: wrong schematic refused", flush=True)


# the command on the slice's cells
def lef_size(path, cell):
    text = path.read_text()
    match = re.search(rf"MACRO {cell}\n.*?SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.S)
    assert match, f"{path}: no SIZE"
    return float(match.group(1)), float(match.group(2))


def test_retarget_prints_width_bound_and_time(sliced):
    _, output = sliced
    lines = [line for line in output.splitlines() if line.startswith("retarget: ")]
    assert len(lines) == len(SLICE_CELLS)
    for line in lines:
        match = re.fullmatch(r"retarget: (\S+) width ([0-9.]+) um, compaction bound ([0-9.]+) um, ([0-9.]+) s", line)
        assert match, line
        assert float(match.group(3)) <= float(match.group(2)) + 1e-9


@pytest.mark.parametrize("name", [
    *SLICE_CELLS[:4],
    pytest.param("ixora__gdif1_1", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "gdif1's lvt pass pMOS is at the left edge of its slot order and its lvtn keeps lvtn.9 from that edge, "
        "so the compaction bound is 2.735 um against the 2.72 um goal"))),
])
def test_slice_cells_meet_the_locked_area_on_their_lef_size(sliced, name):
    # Stands in for signoff's goals check, which measures a block by the bounding box of all its layers,
    # rails and nwell shared with the neighbours included.
    out, _ = sliced
    goals = {goal["figure"]: goal["max"] for goal in tomllib.loads(LIMITS.read_text())["goal"]}
    cell = retarget.slice_name(name, DP10)
    width, height = lef_size(out / "lef" / f"{cell}.lef", cell)
    area = round(width * height, 6)
    print(f"retarget: {cell} {width:.3f} x {height:.3f} um = {area:.4f} um2, goal {goals[cell + '.area_um2']}",
          flush=True)
    assert height == DP10.height
    assert area <= goals[f"{cell}.area_um2"] + 1e-9


def test_area_check_fails_just_past_the_goal():
    goal = 4.624
    assert round(1.36 * 3.40, 6) <= goal + 1e-9
    assert round(1.365 * 3.40, 6) > goal + 1e-9
    print("retarget: 1.360 um meets 4.624 um2 and 1.365 um does not", flush=True)


def test_slice_cell_has_taps_pins_and_no_well_ports(sliced):
    out, _ = sliced
    cell = gdstk.read_gds(str(out / "gds" / "ixora_dp10__nand2_1.gds")).top_level()[0]
    labels = sorted(label.text for label in cell.labels)
    taps = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (65, 44)]
    pins = [label for label in cell.labels if (label.layer, label.texttype) == (68, 5)]
    print(f"retarget: labels {labels}, {len(taps)} tap strips", flush=True)
    # the rails carry a label on li1 and one on met1, two pieces that the slice joins
    assert labels == ["A", "B", "VGND", "VGND", "VPWR", "VPWR", "Y"]
    assert len(taps) == 2
    for label in pins:
        if label.text in ("A", "B", "Y"):
            track = (label.origin[1] - DP10.track_offset) / DP10.track_pitch
            assert abs(track - round(track)) < 1e-6 and round(track) in DP10.pin_tracks
    text = (out / "lef" / "ixora_dp10__nand2_1.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text and "PIN VNB" not in text


def test_recovered_stick_is_written(sliced):
    out, _ = sliced
    for name in SLICE_CELLS:
        recovered = stick.load(out / "read" / f"{name}.stick.toml", HD)
        assert recovered.cell == name


def test_missing_gds_fails_the_command(tmp_path):
    command = [sys.executable, "-m", "ixora.layout.retarget", str(tmp_path / "nothing.gds"),
               "--schematic", str(ROOT / "cells" / "ixora__inv_1.spice"), "--out", str(tmp_path / "out")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr, flush=True)
    assert result.returncode == 1
    assert "GDS not found" in result.stderr
    assert not (tmp_path / "out" / "gds").exists()



# other pitches by the command
def retarget_command(row_gds, names, *options):
    return [sys.executable, "-m", "ixora.layout.retarget", *(str(row_gds / f"{name}.gds") for name in names),
            "--schematic", *(str(ROOT / "cells" / f"{name}.spice") for name in names),
            "--rules", str(ROOT / "rules" / "sky130.tsv"), "--row-template", str(ROOT / "templates" / "hd.toml"),
            *options]


@pytest.mark.parametrize("name", ["dp11", "dp12"])
def test_taller_pitch_retargets_the_slice_cells(row_gds, tmp_path, name):
    # the case is dp10 with its name, height and pin tracks changed, and the folder follows its name
    command = retarget_command(row_gds, SLICE_CELLS, "--template", str(CASES / "templates" / f"{name}.toml"))
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    tpl = template.load(CASES / "templates" / f"{name}.toml", TABLE)
    for cell in SLICE_CELLS:
        sliced = retarget.slice_name(cell, tpl)
        assert f"retarget: {sliced} width " in result.stdout
        assert (tmp_path / "build" / name / "gds" / f"{sliced}.gds").is_file()
        assert lef_size(tmp_path / "build" / name / "lef" / f"{sliced}.lef", sliced)[1] == tpl.height


def test_eight_tracks_refuse_the_inverter_by_name(row_gds, tmp_path):
    command = retarget_command(row_gds, ["ixora__inv_1"], "--template", str(CASES / "templates" / "dp8.toml"),
                               "--out", str(tmp_path / "dp8"))
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr, flush=True)
    assert result.returncode == 1
    assert re.search(r"retarget: ixora_dp8__inv_1 \(.*\): the sky130_fd_pr__pfet_01v8_hvt of gate A in slot gate_a, "
                     r"W 1 um, is wider than the p band of dp8, 0\.580 um high \(1\.785 to 2\.365 um\)", result.stderr)
    assert not (tmp_path / "dp8" / "gds").exists()
