"""Draw stage"""

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import compact, lef
from . import rules as rule_table
from . import stick as stick_format
from . import template as template_format
from .compact import LVT, Feature
from .pin_tracks import pin_size

# kit layer and datatype numbers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4), "pwell.pin": (122, 16), "tap": (65, 44),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}


class DrawError(Exception):
    """A cell that cannot be drawn."""


@dataclass
class ContactLevel:
    """Heights of a gate contact at one named level."""
    licon: tuple
    li: tuple                     # li1 of a wide contact
    tall_li: tuple                # li1 of a tall contact
    poly: tuple
    npc: tuple


@dataclass
class Plan:
    """Heights of a cell, from the template and the rule table."""
    pad_licon: tuple
    pad_li: tuple
    tall_li: tuple
    pad_poly: tuple
    npc: tuple
    n_top: float
    p_bottom: float
    n_li: tuple
    p_li: tuple
    levels: dict
    n_floor: float                # lowest n diffusion
    p_ceiling: float              # highest p diffusion
    taps: dict = field(default_factory=dict)      # rail -> (tap strip, its implant band)
    contact_levels: dict = field(default_factory=dict)    # level name -> ContactLevel


@dataclass
class Drawn:
    cell: str
    width: float
    height: float
    shapes: dict = field(default_factory=dict)      # layer -> [(net, x0, y0, x1, y1)]
    labels: list = field(default_factory=list)      # (text, layer, x, y)
    devices: list = field(default_factory=list)     # (model, W, L)
    ports: list = field(default_factory=list)
    bound: float = 0.0            # right edge of the shapes before rounding to the width quantum

    def add(self, layer, net, x0, y0, x1, y1):
        self.shapes.setdefault(layer, []).append((net, x0, y0, x1, y1))


def plan_row(rules, tpl):
    if tpl.nwell is None:
        raise DrawError(f"{tpl.name}: the template was loaded without the rule table, which its edges come from")
    licon = rules.value("licon.1")
    wire = rules.value("li.1")
    li_space = rules.space("li1")
    track = tpl.track_y(tpl.pad_track)
    mcon_half = rules.value("ct.1") / 2

    # gate contacts sit on the pad track, as high as licon.9 lets them
    licon_top = tpl.psdm[0] - rules.space("licon1", "psdm")
    licon_bottom = licon_top - licon
    if licon_bottom > track - mcon_half:
        raise DrawError("gate contact lies above the pad track")
    pad_li = (licon_bottom, max(licon_top, track + mcon_half))
    li_end = rules.enclosure("li1", "licon1")
    tall_li = (licon_bottom - li_end, licon_top + li_end)
    poly_y = rules.value("licon.8a")
    pad_poly = (licon_bottom - poly_y, licon_top + poly_y)
    npc_enclosure = rules.enclosure("npc", "licon1")
    npc = (licon_bottom - npc_enclosure, licon_top + npc_enclosure)

    # diffusion bands
    n_top = min(licon_bottom - rules.space("licon1", "diff"), tpl.nsdm[1] - rules.enclosure("nsdm", "diff"),
                pad_poly[0] - rules.space("poly", "diff"), tpl.nwell[0] - rules.space("diff", "nwell"))
    p_bottom = max(tpl.psdm[0] + rules.enclosure("psdm", "diff"), tpl.nwell[0] + rules.enclosure("nwell", "diff"),
                   pad_poly[1] + rules.space("poly", "diff"))
    n_top, p_bottom = tpl.snap_down(n_top), tpl.snap_up(p_bottom)

    # li1 between the rails and the pads
    rail_li = tpl.rail_li_width / 2
    n_li = (rail_li + li_space, pad_li[0] - li_space)
    p_li = (max(pad_li[1], tall_li[1]) + li_space, tpl.height - rail_li - li_space)
    half = wire / 2
    levels = {
        "n_low": n_li[0] + half, "n": (n_li[0] + n_li[1]) / 2, "n_high": n_li[1] - half,
        "pad": (pad_li[0] + pad_li[1]) / 2,
        "p_low": p_li[0] + half, "p_mid": p_li[0] + 3 * half + li_space, "p": (p_li[0] + p_li[1]) / 2,
        "p_high": p_li[1] - half,
    }

    # A second contact level lies above the first by as much as lets the poly of both keep poly.2 in
    # one column, so that the two halves of a split gate can each have a contact.
    above = licon_top + 2 * poly_y + rules.space("poly")
    high = (above, above + licon)
    contact_levels = {
        "pad": ContactLevel((licon_bottom, licon_top), pad_li, tall_li, pad_poly, npc),
        "high": ContactLevel(high, high, (high[0] - li_end, high[1] + li_end), (high[0] - poly_y, high[1] + poly_y),
                             (high[0] - npc_enclosure, high[1] + npc_enclosure)),
    }
    levels["pad_high"] = (high[0] + high[1]) / 2
    levels = {name: tpl.snap(value) for name, value in levels.items()}

    # diffusion keeps half its spacing from a mirrored neighbour, or its spacing from the tap strips
    diff_space = rules.space("diff")
    n_floor, p_ceiling = diff_space / 2, tpl.height - diff_space / 2
    taps = {}
    if tpl.taps:
        taps = plan_taps(rules, tpl)
        tap_space = rules.space("diff", "tap")
        n_floor = max(taps["VGND"][0][1] + tap_space, tpl.nsdm[0] + rules.enclosure("nsdm", "diff"))
        p_ceiling = min(taps["VPWR"][0][0] - tap_space, tpl.psdm[1] - rules.enclosure("psdm", "diff"))
    return Plan((licon_bottom, licon_top), pad_li, tall_li, pad_poly, npc, n_top, p_bottom, n_li, p_li, levels,
                tpl.snap_up(n_floor), tpl.snap_down(p_ceiling), taps, contact_levels)


def plan_taps(rules, tpl):
    """Tap strips centred on the rails, one licon high, with their implants out to the device bands."""
    half = rules.value("licon.1") / 2
    ptap = (-half, half)
    ntap = (tpl.height - half, tpl.height + half)

    # each tap implant meets the device implant of the other type and is mirrored across its rail
    ptap_implant = (-tpl.nsdm[0], tpl.nsdm[0])
    ntap_implant = (tpl.psdm[1], 2 * tpl.height - tpl.psdm[1])
    if ptap_implant[1] < ptap[1] + rules.enclosure("psdm", "tap") - 1e-9:
        raise DrawError(f"{tpl.name}: nsdm starts at {tpl.nsdm[0]:.3f} um, too low for the psdm around the ptap")
    if ntap_implant[0] > ntap[0] - rules.enclosure("nsdm", "tap") + 1e-9:
        raise DrawError(f"{tpl.name}: psdm ends at {tpl.psdm[1]:.3f} um, too high for the nsdm around the ntap")
    if tpl.nwell[1] < ntap[1] + rules.enclosure("nwell", "tap") - 1e-9:
        raise DrawError(f"{tpl.name}: nwell ends at {tpl.nwell[1]:.3f} um, too low to enclose the ntap")
    return {"VGND": (ptap, ptap_implant, "psdm"), "VPWR": (ntap, ntap_implant, "nsdm")}


def tap_inset(rules, tpl):
    """How far each tap strip ends inside the side edges, where its implant ends.

    The implant encloses the strip by nsd.5b or psd.5b at the side edge, and the strips of two cells side
    by side keep difftap.3 between them.
    """
    return tpl.snap_up(max(rules.enclosure("nsdm", "tap"), rules.enclosure("psdm", "tap"), rules.space("tap") / 2))


def contact_limits(rules, tpl, plan, row, net, option, bottom, top):
    """Lowest and highest licon edge of a diffusion contact, each with the rule or edge that sets it."""
    end, end_rule = max((rules.value("licon.5c"), "licon.5c"), (rules.value("licon.5a"), "licon.5a"))
    li_end = rules.enclosure("li1", "licon1")
    half = rules.value("li.1") / 2
    li_space = rules.space("li1")
    lows = [(bottom + end, f"{end_rule} above the island's bottom at {bottom:.3f} um")]
    highs = [(top - end, f"{end_rule} below the island's top at {top:.3f} um")]
    rail = stick_format.RAILS[row]
    if row == "n":
        highs.append((plan.n_li[1] - li_end, f"li.5 inside the n li1, which ends li.3 under the gate contact's "
                                              f"li1 at {plan.n_li[1]:.3f} um"))
        if net != rail:
            lows.append((plan.n_li[0] + li_end, f"li.5 inside the n li1, which starts li.3 above the VGND rail's "
                                                f"li1 at {plan.n_li[0]:.3f} um"))
    else:
        lows.append((plan.p_li[0] + li_end, f"li.5 inside the p li1, which starts li.3 above the gate contact's "
                                            f"li1 at {plan.p_li[0]:.3f} um"))
        if net != rail:
            highs.append((plan.p_li[1] - li_end, f"li.5 inside the p li1, which ends li.3 under the VPWR rail's "
                                                 f"li1 at {plan.p_li[1]:.3f} um"))
    levels = plan.levels

    # keep clear of the wire or pad that the option names
    def wire(level):
        return f"li.3 from the {level} wire at {levels[level]:.3f} um"

    if option == "low":
        highs.append((levels[f"{row}_high"] - half - li_space - li_end, wire(f"{row}_high")))
    if option == "short" and row == "n":
        highs.append((plan.tall_li[0] - li_space - li_end,
                      f"li.3 under a tall gate contact's li1 at {plan.tall_li[0]:.3f} um"))
    if option == "short" and row == "p":
        lows.append((plan.tall_li[1] + li_space + li_end,
                     f"li.3 above a tall gate contact's li1 at {plan.tall_li[1]:.3f} um"))
    if option == "high":
        lows.append((levels[f"{row}_low"] + half + li_space + li_end, wire(f"{row}_low")))
    if option == "top":
        lows.append((levels["p_mid"] + half + li_space + li_end, wire("p_mid")))
    low, low_reason = max(lows, key=lambda item: item[0])
    high, high_reason = min(highs, key=lambda item: item[0])
    return tpl.snap_up(low), low_reason, tpl.snap_down(high), high_reason


def contact_window(rules, tpl, plan, row, net, option, bottom, top):
    """Licon stack of a diffusion contact, empty where none fits, and its window."""
    licon = rules.value("licon.1")
    low, _, high, _ = contact_limits(rules, tpl, plan, row, net, option, bottom, top)
    if high - low < licon - 1e-9:
        return [], (low, high)
    pitch = licon + rules.space("licon1")
    count = int(math.floor((high - low - licon) / pitch + 1e-9)) + 1
    span = licon + pitch * (count - 1)
    start = tpl.snap_down(low + (high - low - span) / 2)
    stack = [(round(start + pitch * k, 6), round(start + pitch * k + licon, 6)) for k in range(count)]
    return stack, (low, high)


class Layout:
    def __init__(self, stick, rules, tpl):
        self.stick, self.rules, self.tpl = stick, rules, tpl
        self.plan = plan_row(rules, tpl)
        self.features = []
        self.islands = {}        # (row, id) -> dict
        self.contacts = {}       # (slot, row) -> (licon stack, li y range)
        self.gate_slots = {}     # gate net -> [slot index]
        self.pins = {}           # port -> (slot, track) of its met1 pin
        self.gate_island = {}    # (gate slot, row) -> y of its island

    def feature(self, *args, **kwargs):
        self.features.append(Feature(*args, **kwargs))

    # diffusion islands and devices
    def find_islands(self):
        stick = self.stick
        for row in stick_format.ROWS:
            current = None
            count = 0
            for slot in stick.slots:
                if slot.kind == "diffusion":
                    if row in slot.nets:
                        # adjacent contacts of different nets start a new island
                        if current is not None and current["last"] == "diffusion":
                            previous = stick.slots[current["slots"][-1]].nets[row]
                            if previous != slot.nets[row]:
                                self.close_island(current)
                                current = None
                        if current is None:
                            current = {"row": row, "slots": [], "gates": [], "id": f"{row}{count}"}
                            count += 1
                        current["slots"].append(slot.index)
                        current["last"] = "diffusion"
                        if row in slot.breaks:
                            self.close_island(current)
                            current = None
                    elif current is not None:
                        self.close_island(current)
                        current = None
                elif slot.kind == "gate" and row in slot.rows:
                    if current is None:
                        raise DrawError(f"{stick.path}: gate {slot.name} in row {row} has no diffusion on its left")
                    current["gates"].append(slot.index)
                    current["last"] = "gate"
            if current is not None:
                self.close_island(current)

    def close_island(self, island):
        stick = self.stick
        slots = island["slots"]
        row = island["row"]
        first, last = stick.slots[slots[0]], stick.slots[slots[-1]]
        if island["gates"] and max(island["gates"]) > slots[-1]:
            raise DrawError(f"{stick.path}: a gate in row {row} has no diffusion on its right")
        for end in (first, last):
            if end.contacts[row] == "none":
                raise DrawError(f"{stick.path}: island in row {row} ends on uncontacted slot {end.name}")
        widths = {stick.slots[g].width[row] for g in island["gates"]} or {stick.row_width[row]}
        if len(widths) != 1:
            raise DrawError(f"{stick.path}: gates of one island in row {row} differ in width")
        width = widths.pop()
        offsets = {stick.slots[index].offsets[row] for index in slots if row in stick.slots[index].offsets}
        if len(offsets) > 1:
            raise DrawError(f"{stick.path}: slots of one island in row {row} give offsets {sorted(offsets)}")
        offset = offsets.pop() if offsets else 0.0
        if abs(self.tpl.snap(offset) - offset) > 1e-9:
            raise DrawError(f"{stick.path}: offset {offset} of an island in row {row} is off the {self.tpl.grid} um grid")
        if row == "n":
            top = round(self.plan.n_top - offset, 6)
            island["y"] = (round(top - width, 6), top)
        else:
            bottom = round(self.plan.p_bottom + offset, 6)
            island["y"] = (bottom, round(bottom + width, 6))
        for index in island["gates"]:
            self.gate_island[(index, row)] = island["y"]
        if island["y"][0] < self.plan.n_floor - 1e-9 or island["y"][1] > self.plan.p_ceiling + 1e-9:
            if offset:
                raise DrawError(f"{stick.path}: an island in row {row} offset by {offset:g} um reaches past its band "
                                f"on {self.tpl.name}")
            plan = self.plan
            low, high = (plan.n_floor, plan.n_top) if row == "n" else (plan.p_bottom, plan.p_ceiling)
            devices = [f"the {stick.slots[g].model[row]} of gate {stick.slots[g].gate_net(row)} in slot "
                       f"{stick.slots[g].name}" for g in island["gates"]] or [f"the {row} diffusion"]
            size = f"W {width:g} um, is" if len(devices) == 1 else f"each W {width:g} um, are"
            raise DrawError(f"{stick.cell} ({stick.path}): {', '.join(devices)}, {size} wider than the {row} band "
                            f"of {self.tpl.name}, {high - low:.3f} um high ({low:.3f} to {high:.3f} um); "
                            f"folding into fingers is not built")
        self.islands[(row, island["id"])] = island

    def build_features(self):
        rules, plan, stick = self.rules, self.plan, self.stick
        licon = rules.value("licon.1")
        half_licon = licon / 2
        wire_half = rules.value("li.1") / 2
        diff_end = half_licon + rules.value("licon.5a")
        poly_end = rules.value("poly.8")
        pad_half = half_licon + rules.value("licon.8")
        pad_li_half = half_licon + rules.enclosure("li1", "licon1")

        for (row, name), island in self.islands.items():
            bottom, top = island["y"]
            self.feature("diff", f"island:{name}", island["slots"][0], -diff_end, island["slots"][-1], diff_end,
                         bottom, top, kind="diff", island=name)
            for index in island["gates"]:
                slot = stick.slots[index]
                half = slot.length[row] / 2
                self.feature("poly", slot.gate_net(row), index, -half, index, half, bottom - poly_end,
                             top + poly_end, kind="gate", island=name, model=slot.model[row])
                self.feature("gate", f"gate:{index}:{row}", index, -half, index, half, bottom, top,
                             kind=slot.model[row], island=name)
                if slot.model[row] in LVT:
                    enclosure = rules.enclosure("lvtn", "gate")
                    self.feature("lvtn", "lvtn", index, -half - enclosure, index, half + enclosure,
                                 bottom - enclosure, top + enclosure, kind="lvtn")
                elif row == "p":
                    enclosure = rules.enclosure("hvtp", "gate")
                    self.feature("hvtp", "hvtp", index, -half - enclosure, index, half + enclosure,
                                 bottom - enclosure, top + enclosure, kind="hvtp")
            for index in island["slots"]:
                slot = stick.slots[index]
                net = slot.nets[row]
                option = slot.contacts[row]
                if option == "none":
                    continue
                stack, window = contact_window(rules, self.tpl, plan, row, net, option, bottom, top)
                if not stack:
                    low, low_reason, high, high_reason = contact_limits(rules, self.tpl, plan, row, net, option,
                                                                         bottom, top)
                    raise DrawError(f"{stick.cell} ({stick.path}): no licon fits in slot {slot.name}, row {row}, "
                                    f"contact {option}: its window runs from {low:.3f} um ({low_reason}) to "
                                    f"{high:.3f} um ({high_reason}), {max(high - low, 0.0):.3f} um against licon.1 ({licon:g} um)")
                li_end = rules.enclosure("li1", "licon1")
                li_bottom, li_top = window[0] - li_end, window[1] + li_end
                if net == stick_format.RAILS[row]:
                    if row == "n":
                        li_bottom = -self.tpl.rail_li_width / 2
                    else:
                        li_top = self.tpl.height + self.tpl.rail_li_width / 2
                self.contacts[(index, row)] = (stack, (li_bottom, li_top))
                self.feature("licon1", f"contact:{index}:{row}", index, -half_licon, index, half_licon,
                             stack[0][0], stack[-1][1], kind="contact")
                self.feature("li1", net, index, -half_licon, index, half_licon, li_bottom, li_top, kind="contact")

        # gate strips through the channel
        for slot in stick.slots:
            if slot.kind != "gate":
                continue
            if slot.gates:
                for row in slot.rows:
                    self.gate_slots.setdefault(slot.gates[row], []).append((slot.index, (row,)))
                continue
            self.gate_slots.setdefault(slot.gate, []).append((slot.index, slot.rows))
            if len(slot.rows) == 2:
                # keep the channel strip as wide as the widest gate, to leave no notch
                half = max(slot.length.values()) / 2
                bottom = self.gate_island[(slot.index, "n")][1] + poly_end
                top = self.gate_island[(slot.index, "p")][0] - poly_end
                self.feature("poly", slot.gate, slot.index, -half, slot.index, half, bottom, top, kind="strip")

        # gate contacts
        reached = set()
        for slot in stick.slots:
            if not (slot.kind == "pad" or (slot.kind == "gate" and slot.own_pad)):
                continue
            level = plan.contact_levels[slot.level]
            gates = self.gate_slots.get(slot.gate, [])
            target, rows = min(gates, key=lambda g: abs(g[0] - slot.index))
            gate = stick.slots[target]
            self.feature("poly", slot.gate, slot.index, -pad_half, slot.index, pad_half, *level.poly, kind="pad")
            if len(rows) == 1 and (target, rows[0]) not in reached:
                reached.add((target, rows[0]))
                self.reach_pad(gate, rows[0], level, poly_end)
            if target != slot.index:
                left, right = min(slot.index, target), max(slot.index, target)
                gate_half = max(gate.length.values()) / 2
                self.feature("poly", slot.gate, left, 0.0 if left == slot.index else -gate_half,
                             right, 0.0 if right == slot.index else gate_half, *level.poly, kind="pad")
            self.feature("licon1", f"pad:{slot.index}", slot.index, -half_licon, slot.index, half_licon,
                         *level.licon, kind="pad", island=slot.level)
            if slot.level != "pad":
                # the first level's nitride opening is a band across the cell; others get a box each
                npc = half_licon + rules.enclosure("npc", "licon1")
                self.feature("npc", "npc", slot.index, -npc, slot.index, npc, *level.npc, kind="pad")
            if slot.style == "tall":
                pad_li = level.tall_li
                self.feature("li1", slot.gate, slot.index, -half_licon, slot.index, half_licon, *pad_li, kind="pad")
            else:
                pad_li = level.li
                self.feature("li1", slot.gate, slot.index, -pad_li_half, slot.index, pad_li_half, *pad_li,
                             kind="pad")
            # the column adds to the pad's li1, which keeps the licon's li.5 enclosure
            if slot.tracks:
                self.pad_column(slot, pad_li)

        # each half of a split gate needs a contact of its own
        for slot in stick.slots:
            for row in slot.gates:
                if (slot.index, row) not in reached:
                    raise DrawError(f"{stick.path}: the {row} half of split gate {slot.name} ({slot.gates[row]}) "
                                    f"has no gate contact")

        # wires
        for wire in stick.wires:
            for (a_slot, a_level), (b_slot, b_level) in zip(wire.points, wire.points[1:]):
                ya, yb = plan.levels[a_level], plan.levels[b_level]
                left, right = min(a_slot, b_slot), max(a_slot, b_slot)
                self.feature("li1", wire.net, left, -wire_half, right, wire_half,
                             min(ya, yb) - wire_half, max(ya, yb) + wire_half, kind="wire")

    def cutout_features(self):
        """A box a cut-out takes out of its implant band, kept from that implant's diffusion."""
        rules, tpl, stick = self.rules, self.tpl, self.stick
        margin = rules.value("licon.1") / 2 + rules.space("licon1", "psdm")
        for cut in stick.cutouts:
            band = tpl.psdm if cut.layer == "psdm" else tpl.nsdm
            if cut.layer == "psdm":
                bottom, top = band[0], cut.edge
            else:
                bottom, top = cut.edge, band[1]
            if not (band[0] < cut.edge < band[1]):
                raise DrawError(f"{stick.path}: a {cut.layer} cut-out edge at {cut.edge} um lies outside its band "
                                f"{band[0]} to {band[1]} um")
            rest = band[1] - top if cut.layer == "psdm" else bottom - band[0]
            if rest < rules.width(cut.layer) - 1e-9:
                raise DrawError(f"{stick.path}: a {cut.layer} cut-out to {cut.edge} um leaves {rest:.3f} um of the "
                                f"band, under {cut.layer}'s width of {rules.width(cut.layer)} um")
            self.feature("cutout", cut.layer, cut.left, -margin, cut.right, margin, bottom, top, kind="cutout",
                         island=cut.layer[0])

    def strap_features(self):
        """Met1 straps on pin tracks, an mcon on the li1 of their net in each slot they name."""
        rules, tpl, stick = self.rules, self.tpl, self.stick
        mcon = rules.value("ct.1") / 2
        across, _ = (round(size / 2, 6) for size in pin_size(rules, tpl))
        end = mcon + rules.value("m1.5")
        rail = tpl.rail_width / 2
        for strap in stick.straps:
            if strap.track not in tpl.pin_tracks:
                raise DrawError(f"{stick.path}: strap of {strap.net} on track {strap.track}, which is not a pin track "
                                f"{list(tpl.pin_tracks)} of the template")
            y = tpl.track_y(strap.track)
            clear = min(y - across - rail, tpl.height - rail - (y + across))
            if clear < rules.space("met1") - 1e-9:
                raise DrawError(f"{stick.path}: strap of {strap.net} on track {strap.track} comes {clear:.3f} um from "
                                f"a rail, under m1.2")
            for index in strap.slots:
                if not self.li1_covers(strap.net, index, y, mcon):
                    raise DrawError(f"{stick.path}: strap of {strap.net}: no li1 of {strap.net} covers track "
                                    f"{strap.track} in slot {stick.slots[index].name}")
                self.feature("mcon", strap.net, index, -mcon, index, mcon, round(y - mcon, 6), round(y + mcon, 6),
                             kind="strap")
            self.feature("met1", strap.net, strap.slots[0], -end, strap.slots[-1], end, round(y - across, 6),
                         round(y + across, 6), kind="strap")

    def li1_covers(self, net, index, y, half):
        """Whether li1 of a net covers a square of this half size centred on a slot at height y."""
        return any(feature.layer == "li1" and feature.net == net and feature.left <= index <= feature.right
                   and (feature.left < index or feature.left_offset <= -half + 1e-9)
                   and (feature.right > index or feature.right_offset >= half - 1e-9)
                   and feature.bottom <= y - half + 1e-9 and feature.top >= y + half - 1e-9
                   for feature in self.features)

    def pad_column(self, slot, pad_li):
        """Li1 of a gate contact up and down its column, over the met1 tracks that the slot names."""
        rules, tpl, stick = self.rules, self.tpl, self.stick
        outside = sorted(set(slot.tracks) - set(tpl.pin_tracks))
        if outside:
            raise DrawError(f"{stick.path}: pad {slot.name} names tracks {outside}, which are not pin tracks "
                            f"{list(tpl.pin_tracks)} of the template")

        # A first-level contact lies on the pad track, so its list holds that track. A second-level contact
        # lies between tracks, and the column joins it from whichever tracks the list names.
        if slot.level == "pad" and tpl.pad_track not in slot.tracks:
            raise DrawError(f"{stick.path}: pad {slot.name} tracks {list(slot.tracks)} leave out "
                            f"the pad track {tpl.pad_track}")
        reach = rules.value("ct.1") / 2 + rules.enclosure("li1", "mcon")

        # cover an mcon centred on the first and the last track
        half = max(rules.value("li.1") / 2, reach)
        bottom = min(tpl.snap_down(tpl.track_y(slot.tracks[0]) - reach), pad_li[0])
        top = max(tpl.snap_up(tpl.track_y(slot.tracks[-1]) + reach), pad_li[1])
        self.feature("li1", slot.gate, slot.index, -half, slot.index, half, bottom, top, kind="pad")

    def reach_pad(self, gate, row, level, poly_end):
        """Poly from a contact level to a gate that crosses one row, or to one half of a split gate."""
        half = gate.length[row] / 2
        island = self.gate_island[(gate.index, row)]
        if row == "p":
            bottom, top = level.poly[0], island[0] - poly_end
        else:
            bottom, top = island[1] + poly_end, level.poly[1]
        if top <= bottom:
            raise DrawError(f"{self.stick.path}: the {row} gate of {gate.name} reaches past its contact level; "
                            f"offset its island")
        self.feature("poly", gate.gate_net(row), gate.index, -half, gate.index, half, bottom, top, kind="strip")

    # met1 pins of a slice cell
    def pin_shapes(self, port, slot, track):
        across, along = (round(size / 2, 6) for size in pin_size(self.rules, self.tpl))
        mcon = self.rules.value("ct.1") / 2
        y = self.tpl.track_y(track)
        return [Feature("met1", port, slot, -along, slot, along, round(y - across, 6), round(y + across, 6), kind="pin"),
                Feature("mcon", port, slot, -mcon, slot, mcon, round(y - mcon, 6), round(y + mcon, 6), kind="pin")]

    def pin_columns(self, port, track):
        """Slots where an li1 column of the port covers an mcon centred on the track."""
        mcon = self.rules.value("ct.1") / 2
        y = self.tpl.track_y(track)
        slots = []
        for feature in self.features:
            if feature.layer != "li1" or feature.net != port or feature.left != feature.right:
                continue
            if feature.left_offset > -mcon + 1e-9 or feature.right_offset < mcon - 1e-9:
                continue
            if feature.bottom <= y - mcon + 1e-9 and feature.top >= y + mcon - 1e-9 and feature.left not in slots:
                slots.append(feature.left)
        return slots

    def place_pins(self, tracks):
        """Put each met1 pin on the column of its net that gives the narrowest cell."""
        self.pins = {}
        for port, track in tracks.items():
            best = None
            for slot in self.pin_columns(port, track):
                shapes = self.pin_shapes(port, slot, track)
                try:
                    bound = self.compact(self.features + shapes).bound
                except compact.CompactError:
                    continue
                if best is None or bound < best[0] - 1e-9:
                    best = (bound, slot, shapes)
            if best is None:
                raise DrawError(f"{self.stick.path}: pin {port} has no li1 column that reaches track {track}")
            self.features += best[2]
            self.pins[port] = (best[1], track)

    def compact(self, features):
        names = [slot.name for slot in self.stick.slots]
        try:
            return compact.solve(features, names, self.rules, self.tpl, self.stick.sites)
        except compact.CompactError as error:
            raise DrawError(f"{self.stick.path}: {error}") from None

    def solve(self):
        placement = self.compact(self.features)
        self.position = placement.position
        self.width = placement.width
        self.bound = placement.bound

    def x(self, slot, offset):
        return round(self.position[slot] + offset, 6)

    # polygons
    def draw(self):
        tpl, rules, plan, stick = self.tpl, self.rules, self.plan, self.stick
        drawn = Drawn(stick.cell, self.width, tpl.height, ports=list(stick.ports), bound=self.bound)
        width, height = self.width, tpl.height

        for feature in self.features:
            if feature.layer in ("gate", "lvtn", "hvtp", "cutout", "npc"):
                continue
            drawn.add(feature.layer, feature.net, self.x(feature.left, feature.left_offset), feature.bottom,
                      self.x(feature.right, feature.right_offset), feature.top)

        # licon stacks
        for (index, row), (stack, _) in self.contacts.items():
            for bottom, top in stack:
                drawn.add("licon1", stick.slots[index].nets[row], self.x(index, -rules.value("licon.1") / 2), bottom,
                          self.x(index, rules.value("licon.1") / 2), top)
        drawn.shapes["licon1"] = [s for s in drawn.shapes["licon1"] if not s[0].startswith("contact:")]

        # devices
        for (row, _), island in self.islands.items():
            for index in island["gates"]:
                slot = stick.slots[index]
                drawn.devices.append((slot.model[row], slot.width[row], slot.length[row]))

        # rails
        mcon = rules.value("ct.1") / 2
        rail = tpl.rail_width / 2
        li_rail = tpl.rail_li_width / 2
        for net, y in (("VGND", 0.0), ("VPWR", height)):
            drawn.add("met1", net, 0.0, y - rail, width, y + rail)
            drawn.add("li1", net, 0.0, y - li_rail, width, y + li_rail)
            if not tpl.rail_contacts:
                continue
            for x in self.rail_contacts(rules.value("ct.1") / 2, rules.space("mcon") / 2):
                drawn.add("mcon", net, round(x - mcon, 6), y - mcon, round(x + mcon, 6), y + mcon)

        # wells, implants and markers
        overhang = tpl.nwell_overhang
        drawn.add("nwell", "VPB", -overhang, tpl.nwell[0], width + overhang, tpl.nwell[1])
        self.draw_implants(drawn)
        if any(slot.level == "pad" for slot in stick.slots
               if slot.kind == "pad" or (slot.kind == "gate" and slot.own_pad)):
            drawn.add("npc", "", 0.0, plan.npc[0], width, plan.npc[1])
        self.draw_contact_npc(drawn)
        self.draw_threshold_implants(drawn)
        drawn.add("areaid.sc", "", 0.0, 0.0, width, height)
        drawn.add("prBoundary", "", 0.0, 0.0, width, height)

        labels = [("VGND", "met1", tpl.rail_mcon_offset, 0.0), ("VPWR", "met1", tpl.rail_mcon_offset, height)]
        if not tpl.rail_contacts:
            # the li1 rail is a piece of its own until the level above joins it to the met1 rail
            labels += [("VGND", "li1", tpl.rail_mcon_offset, 0.0), ("VPWR", "li1", tpl.rail_mcon_offset, height)]
        if plan.taps:
            # the wells are tied inside, so VNB and VPB are the rails
            self.draw_taps(drawn)
            drawn.ports = [port for port in drawn.ports if port not in stick_format.WELLS]
        else:
            # pwell pin under the VGND rail, as the kit marks its cells
            drawn.add("pwell.pin", "VNB", tpl.rail_mcon_offset - mcon, -mcon, tpl.rail_mcon_offset + mcon, mcon)
            labels += [("VPB", "nwell", tpl.rail_mcon_offset, height), ("VNB", "pwell", tpl.rail_mcon_offset, 0.0)]

        # labels
        drawn.labels += labels
        for port in stick.ports:
            if port in ("VGND", "VPWR", "VPB", "VNB"):
                continue
            if port in self.pins:
                slot, track = self.pins[port]
                drawn.labels.append((port, "met1", self.x(slot, 0.0), tpl.track_y(track)))
                continue
            shapes = [s for s in drawn.shapes.get("li1", []) if s[0] == port]
            if not shapes:
                raise DrawError(f"{stick.path}: port {port} has no li1 shape to carry its label")
            _, x0, y0, x1, y1 = max(shapes, key=lambda s: (s[3] - s[1]) * (s[4] - s[2]))
            drawn.labels.append((port, "li1", tpl.snap((x0 + x1) / 2), tpl.snap((y0 + y1) / 2)))
        return drawn

    def cutouts(self, layer):
        """x range and inner edge of every cut-out of an implant, as placed.

        A cut-out that would leave a piece of its band narrower than the implant's width rule at a side edge
        of the cell takes that piece in too.
        """
        narrow = self.rules.width(layer)
        cuts = sorted([self.x(f.left, f.left_offset), self.x(f.right, f.right_offset),
                       f.top if layer == "psdm" else f.bottom]
                      for f in self.features if f.layer == "cutout" and f.net == layer)
        for cut in cuts:
            if cut[0] < narrow - 1e-9:
                cut[0] = 0.0
            if self.width - cut[1] < narrow - 1e-9:
                cut[1] = self.width
        for first, second in zip(cuts, cuts[1:]):
            if second[0] - first[1] < narrow - 1e-9:
                raise DrawError(f"{self.stick.path}: two {layer} cut-outs leave {max(second[0] - first[1], 0):.3f} um "
                                f"of {layer} between them, under its width of {narrow} um; join them into one")
        return [tuple(cut) for cut in cuts]

    def draw_implants(self, drawn):
        """nsdm and psdm bands, each less its cut-outs, as rectangles side by side."""
        tpl, width = self.tpl, self.width
        for layer, band in (("nsdm", tpl.nsdm), ("psdm", tpl.psdm)):
            cuts = self.cutouts(layer)
            edges = sorted({0.0, width, *(x for x0, x1, _ in cuts for x in (max(x0, 0.0), min(x1, width)))})
            for x0, x1 in zip(edges, edges[1:]):
                inner = [edge for c0, c1, edge in cuts if c0 < x1 - 1e-9 and c1 > x0 + 1e-9]
                if layer == "psdm":
                    drawn.add(layer, "", x0, max([band[0], *inner]), x1, band[1])
                else:
                    drawn.add(layer, "", x0, band[0], x1, min([band[1], *inner]))

        # a contact above the first level needs psdm kept licon.9 away, which only a cut-out gives
        psdm = self.cutouts("psdm")
        space = self.rules.space("licon1", "psdm")
        for feature in self.features:
            if feature.layer != "licon1" or feature.kind != "pad" or feature.island == "pad":
                continue
            x0, x1 = self.x(feature.left, feature.left_offset), self.x(feature.right, feature.right_offset)
            if feature.top + space <= tpl.psdm[0] + 1e-9:
                continue
            if not any(c0 <= x0 - space + 1e-9 and c1 >= x1 + space - 1e-9 and edge >= feature.top + space - 1e-9
                       for c0, c1, edge in psdm):
                raise DrawError(f"{self.stick.path}: the gate contact in slot {self.stick.slots[feature.left].name} "
                                f"at level {feature.island} lies within licon.9 of psdm; it needs a psdm cut-out")

    def draw_contact_npc(self, drawn):
        """npc boxes of the contacts above the first level, merged where they would leave a gap under npc.2."""
        boxes = sorted((self.x(f.left, f.left_offset), f.bottom, self.x(f.right, f.right_offset), f.top)
                       for f in self.features if f.layer == "npc")

        # reach down to the first level's band where the gap would be under npc.2
        band = self.plan.npc
        if any(shape[0] == "" for shape in drawn.shapes.get("npc", [])):
            boxes = [(x0, band[1] if y0 - band[1] < self.rules.space("npc") - 1e-9 else y0, x1, y1)
                     for x0, y0, x1, y1 in boxes]
        merged = []
        for box in boxes:
            if merged and box[1] == merged[-1][1] and box[0] - merged[-1][2] < self.rules.space("npc") - 1e-9:
                merged[-1] = (merged[-1][0], box[1], max(merged[-1][2], box[2]), box[3])
            else:
                merged.append(box)
        for x0, y0, x1, y1 in merged:
            drawn.add("npc", "", x0, y0, x1, y1)

    def rail_contacts(self, half, margin, offset=None, pitch=None):
        """Contact centres along a rail, each at least the margin inside the side edges."""
        tpl = self.tpl
        offset = tpl.rail_mcon_offset if offset is None else offset
        pitch = tpl.rail_mcon_pitch if pitch is None else pitch
        centres = []
        x = offset
        while x + half <= self.width - margin + 1e-9:
            if x - half >= margin - 1e-9:
                centres.append(x)
            x = round(x + pitch, 6)
        return centres

    def draw_taps(self, drawn):
        """Tap strips under both rails, each contacted to its rail's li1 along the vertical tracks."""
        rules, width = self.rules, self.width
        licon = rules.value("licon.1") / 2
        inset = tap_inset(rules, self.tpl)
        for net, (strip, implant, implant_layer) in self.plan.taps.items():
            drawn.add("tap", net, inset, strip[0], round(width - inset, 6), strip[1])
            drawn.add(implant_layer, "", 0.0, implant[0], width, implant[1])
            # licons on the vertical tracks, licon.7 inside the strip's ends, so that the licons of two
            # neighbours keep licon.2
            centres = self.rail_contacts(licon, inset + rules.enclosure("tap", "licon1"), self.tpl.vertical_offset,
                                         self.tpl.vertical_pitch)
            if not centres:
                raise DrawError(f"{self.stick.cell} ({self.stick.path}): the {net} tap strip, {width - 2 * inset:.3f} um "
                                f"long, holds no licon on a vertical track with licon.7 at its ends")
            for x in centres:
                drawn.add("licon1", net, round(x - licon, 6), strip[0], round(x + licon, 6), strip[1])

    def draw_threshold_implants(self, drawn):
        tpl, rules = self.tpl, self.rules
        lvtn = [f for f in self.features if f.layer == "lvtn"]
        band = tpl.hvtp
        if not lvtn:
            drawn.add("hvtp", "", 0.0, band[0], self.width, band[1])
            return
        keep_out, cut_top = [], band[0]
        for feature in lvtn:
            x0, x1 = self.x(feature.left, feature.left_offset), self.x(feature.right, feature.right_offset)
            if feature.top > tpl.height - rules.space("lvtn", "hvtp") + 1e-9:
                raise DrawError(f"{self.stick.path}: lvtn reaches {feature.top:.3f} um, closer than lvtn.9 "
                                f"to the hvtp of a mirrored row")
            if feature.bottom < tpl.nwell[0] - 1e-9:
                raise DrawError(f"{self.stick.path}: lvtn reaches below the nwell")
            drawn.add("lvtn", "", x0, feature.bottom, x1, feature.top)
            space = rules.space("lvtn", "hvtp")
            keep_out.append((x0 - space, x1 + space))
            cut_top = max(cut_top, tpl.snap_up(feature.top + space))

        # Where the band above the cut is at least hvtp.1 high, keep it whole across the cell, so that
        # the cell's hvtp meets its mirror image across the rail with no gap. A row cell cuts a lower band
        # through; a slice cell is refused, because bits are mirrored across VPWR in every placement.
        if band[1] - cut_top >= rules.width("hvtp") - 1e-9:
            drawn.add("hvtp", "", 0.0, cut_top, self.width, band[1])
            band = (band[0], cut_top)
        elif tpl.taps:
            raise DrawError(f"{self.stick.cell} ({self.stick.path}): the hvtp band above the lvtn keep-out runs from "
                            f"{cut_top:.3f} um (lvtn.9 above the lvtn) to {band[1]:.3f} um, "
                            f"{max(band[1] - cut_top, 0.0):.3f} um high, under hvtp.1 ({rules.width('hvtp'):g} um) "
                            f"on {tpl.name}; cut through, it would break the hvtp of two bits mirrored across VPWR")
        keep_out.sort()
        pieces, start = [], 0.0
        for x0, x1 in keep_out:
            if x0 > start:
                pieces.append((start, x0))
            start = max(start, x1)
        if start < self.width:
            pieces.append((start, self.width))
        hvt_gates = [f for f in self.features if f.layer == "hvtp"]
        for x0, x1 in pieces:
            covers = [g for g in hvt_gates if x0 - 1e-9 <= self.x(g.left, g.left_offset)
                      and self.x(g.right, g.right_offset) <= x1 + 1e-9]
            if x1 - x0 < rules.width("hvtp") - 1e-9:
                if covers:
                    raise DrawError(f"{self.stick.path}: hvtp beside the lvtn is narrower than hvtp.1")
                continue
            drawn.add("hvtp", "", tpl.snap(x0), band[0], tpl.snap(x1), band[1])
        for gate in hvt_gates:
            gx0, gx1 = self.x(gate.left, gate.left_offset), self.x(gate.right, gate.right_offset)
            if not any(x0 - 1e-9 <= gx0 and gx1 <= x1 + 1e-9 for x0, x1 in pieces):
                raise DrawError(f"{self.stick.path}: an hvt pFET lies within lvtn.9 of the lvtn")


def pin_tracks(stick, tpl, overrides=None):
    """Track of each signal pin: the template's plan by position in the port list, then the overrides."""
    signals = [port for port in stick.ports if port not in (*stick_format.RAILS.values(), *stick_format.WELLS)]
    plans = [plan for plan in tpl.pin_plans if len(plan) == len(signals)]
    if not plans:
        raise DrawError(f"{stick.path}: {tpl.name} has no pin plan for a cell of {len(signals)} pins")
    tracks = dict(zip(signals, plans[0]))
    for port, track in (overrides or {}).items():
        if port not in tracks:
            raise DrawError(f"{stick.path}: no signal pin {port}")
        if track not in tpl.pin_tracks:
            raise DrawError(f"{stick.path}: pin {port} on track {track}, which is not a pin track of {tpl.name}")
        tracks[port] = track
    taken = sorted(track for track in tracks.values())
    if len(set(taken)) != len(taken):
        raise DrawError(f"{stick.path}: two pins on one track ({tracks})")
    return tracks


def layout(stick, rules, tpl, pins=None):
    cell = Layout(stick, rules, tpl)
    cell.find_islands()
    cell.build_features()
    cell.cutout_features()
    cell.strap_features()
    if tpl.pin_layer == "met1":
        cell.place_pins(pins if pins is not None else pin_tracks(stick, tpl))
    cell.solve()
    return cell.draw()


def write_gds(drawn, path):
    # Write in the kit's database unit of 1 nm: a flow that merges these cells into a block takes
    # one unit for the whole GDS, and a 5 nm unit there scaled the block fivefold.
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(drawn.cell)
    for layer, items in drawn.shapes.items():
        number, datatype = LAYER[layer]
        for _, x0, y0, x1, y1 in items:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for text, layer, x, y in drawn.labels:
        number, texttype = LABEL[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    try:
        library.write_gds(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def build(stick_path, template_path, rules_path, out):
    rules = rule_table.load(rules_path)
    tpl = template_format.load(template_path, rules)
    stick = stick_format.load(stick_path, tpl)
    drawn = layout(stick, rules, tpl)
    out = Path(out)
    write_gds(drawn, out / "gds" / f"{drawn.cell}.gds")
    gate_area = {}
    for slot in stick.slots:
        if slot.kind == "gate":
            for row in slot.rows:
                gate_area[slot.gate] = gate_area.get(slot.gate, 0.0) + slot.width[row] * slot.length[row]
    lef.write(drawn, tpl, out / "lef" / f"{drawn.cell}.lef", source=f"cells/{Path(stick_path).name}",
              outputs=stick.outputs, gate_area=gate_area, symmetry=stick.symmetry)
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixora.layout.draw", description="Draw row cells from stick descriptions.")
    parser.add_argument("sticks", nargs="+", help="cells/NAME.stick.toml")
    parser.add_argument("--template", default="templates/hd.toml")
    parser.add_argument("--rules", default="rules/sky130.tsv")
    parser.add_argument("--out", default="build/hd")
    options = parser.parse_args(argv)
    failed = 0
    for path in options.sticks:
        try:
            drawn = build(path, options.template, options.rules, options.out)
        except (DrawError, stick_format.StickError, rule_table.RuleError, template_format.TemplateError) as error:
            print(f"draw: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"draw: {drawn.cell} {drawn.width:.3f} x {drawn.height:.3f} um, {len(drawn.devices)} devices")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
