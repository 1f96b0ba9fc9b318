# Draw stage tests of straps, split gates, contact levels, breaks, offsets and cut-outs

from pathlib import Path

import gdstk
import pytest

from ixora.layout import draw, rules, stick, template
from ixora.layout.draw import DrawError
from ixora.layout.stick import StickError

ROOT = Path(__file__).resolve().parent.parent
HD = template.load(ROOT / "templates" / "hd.toml")
TABLE = rules.load(ROOT / "rules" / "sky130.tsv")
CASES = ROOT / "tests" / "cases" / "sticks"
PLAN = draw.plan_row(TABLE, HD)

# descriptions that must be refused, and a piece of each message
REFUSED = {
    "offset_past_band.stick.toml": (DrawError, "an island in row p offset by 0.5 um reaches past its band on hd"),
    "width_without_break.stick.toml": (DrawError, "gates of one island in row n differ in width"),
    "high_contact_without_cutout.stick.toml": (DrawError, "at level high lies within licon.9 of psdm; it needs a psdm cut-out"),
    "split_gate_one_level.stick.toml": (DrawError, "poly of A and poly of B collide in slot split"),
    "strap_off_pin_tracks.stick.toml": (DrawError, "strap of inner on track 7, which is not a pin track"),
    "strap_without_li1.stick.toml": (DrawError, "strap of inner: no li1 of inner covers track 3 in slot rails_b"),
    "cutout_outside_band.stick.toml": (DrawError, "a psdm cut-out edge at 1.2 um lies outside its band"),
    "split_half_without_contact.stick.toml": (DrawError, "the p half of split gate split (B) has no gate contact"),
    "split_gate_with_pad.stick.toml": (StickError, "a split gate names n_gate and p_gate, with no gate, rows or pad"),
    "level_unknown.stick.toml": (StickError, "level must be one of ('pad', 'high')"),
    "cutout_unknown_layer.stick.toml": (StickError, "layer must be one of ('nsdm', 'psdm')"),
}


def drawn(name):
    return draw.layout(stick.load(CASES / name, HD), TABLE, HD)


def boxes(cell, layer, net=None):
    return sorted(shape[1:] for shape in cell.shapes.get(layer, []) if net is None or shape[0] == net)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_feature_misuse_is_refused(case):
    error, message = REFUSED[case]
    with pytest.raises(error) as caught:
        drawn(case)
    print(f"draw: {case}: {caught.value}", flush=True)
    assert message in str(caught.value)


def test_island_offset_moves_the_island_from_its_band_edge():
    cell = drawn("feature_offset.stick.toml")
    p_islands = [box for box in boxes(cell, "diff") if box[1] > PLAN.n_top]
    print(f"draw: p islands {p_islands}, band edge {PLAN.p_bottom}", flush=True)
    assert [round(box[1], 6) for box in p_islands] == [round(PLAN.p_bottom + 0.3, 6)]
    assert [round(box[3] - box[1], 6) for box in p_islands] == [0.65]


def test_break_ends_an_island_where_the_width_changes():
    cell = drawn("feature_break.stick.toml")
    n_islands = [box for box in boxes(cell, "diff") if box[3] <= PLAN.n_top + 1e-9]
    print(f"draw: n islands {n_islands}", flush=True)
    assert sorted(round(box[3] - box[1], 6) for box in n_islands) == [0.42, 0.65]
    (left, right) = sorted(n_islands)
    assert right[0] - left[2] >= TABLE.space("diff") - 1e-9


def test_high_contact_sits_at_the_second_level_in_its_cut_out():
    cell = drawn("feature_high_contact.stick.toml")
    level = PLAN.contact_levels["high"]
    pads = [box for box in boxes(cell, "licon1") if abs(box[1] - level.licon[0]) < 1e-9]
    psdm = boxes(cell, "psdm")
    print(f"draw: high contact {pads}, psdm {psdm}", flush=True)
    assert len(pads) == 1
    x0, _, x1, top = pads[0]
    space = TABLE.space("licon1", "psdm")

    # no psdm within licon.9 of the contact
    assert all(box[2] <= x0 - space + 1e-9 or box[0] >= x1 + space - 1e-9 or box[1] >= top + space - 1e-9
               for box in psdm)

    # and the two levels' poly keep poly.2 in one column
    assert level.poly[0] - PLAN.contact_levels["pad"].poly[1] == pytest.approx(TABLE.value("poly.2"))


def test_split_gate_has_two_nets_in_one_column_each_contacted():
    cell = drawn("feature_split_gate.stick.toml")
    poly_a, poly_b = boxes(cell, "poly", "A"), boxes(cell, "poly", "B")
    print(f"draw: poly of A {poly_a}, poly of B {poly_b}", flush=True)
    top_a = max(box[3] for box in poly_a)
    bottom_b = min(box[1] for box in poly_b)
    assert bottom_b - top_a >= TABLE.value("poly.2") - 1e-9
    levels = {round(box[1], 6) for box in boxes(cell, "licon1") if box[1] > PLAN.n_top and box[3] < PLAN.p_bottom + 0.5}
    assert {round(level.licon[0], 6) for level in PLAN.contact_levels.values()} <= levels
    assert sorted(device[0] for device in cell.devices) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_strap_runs_on_its_track_with_an_mcon_at_each_slot(tmp_path):
    cell = drawn("feature_strap.stick.toml")
    y = HD.track_y(3)
    straps = boxes(cell, "met1", "inner")
    mcons = boxes(cell, "mcon", "inner")
    print(f"draw: strap {straps}, mcons {mcons}", flush=True)
    assert len(straps) == 1 and straps[0][1] < y < straps[0][3]
    assert len(mcons) == 2 and all(box[1] < y < box[3] for box in mcons)
    assert straps[0][1] - HD.rail_width / 2 >= TABLE.space("met1") - 1e-9

    # the LEF keeps the strap as an obstruction
    assert draw.main([str(CASES / "feature_strap.stick.toml"), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "lef" / "case_feature_strap.lef").read_text()
    assert "      LAYER met1 ;" in text.split("  OBS")[1]


def test_nsdm_cut_out_leaves_the_band_around_it():
    cell = drawn("feature_nsdm_cutout.stick.toml")
    nsdm = boxes(cell, "nsdm")
    print(f"draw: nsdm {nsdm}", flush=True)
    assert min(box[3] for box in nsdm) == pytest.approx(0.6)
    assert max(box[3] for box in nsdm) == pytest.approx(HD.nsdm[1])
    assert all(box[2] - box[0] >= TABLE.width("nsdm") - 1e-9 for box in nsdm)


# the flip-flop is the one row cell drawn with these features
FEATURED = {"ixora__dfxtp_1.stick.toml"}


def test_features_draw_nothing_new_for_the_combinational_cells():
    paths = sorted((ROOT / "cells").glob("*.stick.toml"))
    assert FEATURED <= {path.name for path in paths}
    for path in paths:
        if path.name in FEATURED:
            continue
        description = stick.load(path, HD)
        assert not description.straps and not description.cutouts
        assert all(slot.level == "pad" and not slot.gates and not slot.offsets and not slot.breaks
                   for slot in description.slots)


# Read refuses what it does not map, naming the first feature it meets
UNMAPPED = {
    "feature_split_gate.stick.toml": "a split gate at x = ",
    "feature_strap.stick.toml": "a met1 strap, met1 (68/20)",
    "feature_high_contact.stick.toml": "a gate contact at a second level, licon1 (66/44)",
    "feature_offset.stick.toml": "a diffusion island offset from its band edge, diff (65/20)",
    "feature_nsdm_cutout.stick.toml": "a cut-out in nsdm, nsdm (93/44)",
}


@pytest.mark.parametrize("case", sorted(UNMAPPED))
def test_read_refuses_a_feature_it_does_not_map(case, tmp_path):
    from ixora.layout import read

    assert draw.main([str(CASES / case), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(tmp_path)]) == 0
    gds = next((tmp_path / "gds").glob("*.gds"))
    with pytest.raises(read.ReadError) as caught:
        read.read_cell(gds, ROOT / "cells" / "ixora__inv_1.spice", HD, TABLE)
    print(f"read: {caught.value}", flush=True)
    assert UNMAPPED[case] in str(caught.value) and "which Read does not map" in str(caught.value)


def test_trial_master_latch_draws():
    cell = drawn("trial_master_latch.stick.toml")
    sites = round(cell.width / HD.site_width)
    print(f"draw: trial master latch {cell.width:.3f} um, {sites} sites, {len(cell.devices)} devices "
          f"(bound {cell.bound:.3f} um)", flush=True)
    assert len(cell.devices) == 8
    assert sorted(label[0] for label in cell.labels if label[1] == "li1") == ["D", "clkn", "clkp", "mb"]
    assert len(boxes(cell, "met1")) == 2 + 4


def test_read_refuses_the_flip_flop(tmp_path):
    from ixora.layout import read

    assert draw.main([str(ROOT / "cells" / "ixora__dfxtp_1.stick.toml"), "--template", str(ROOT / "templates" / "hd.toml"),
                      "--rules", str(ROOT / "rules" / "sky130.tsv"), "--out", str(tmp_path)]) == 0
    with pytest.raises(read.ReadError) as caught:
        read.read_cell(tmp_path / "gds" / "ixora__dfxtp_1.gds", ROOT / "cells" / "ixora__dfxtp_1.spice", HD, TABLE)
    print(f"read: {caught.value}", flush=True)
    assert "which Read does not map" in str(caught.value)
