"""Compact stage"""

import math
from dataclasses import dataclass

LVT = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt")


class CompactError(Exception):
    """Slots that cannot be placed."""


@dataclass
class Feature:
    layer: str
    net: str
    left: int                     # slot of the left edge
    left_offset: float
    right: int                    # slot of the right edge
    right_offset: float
    bottom: float
    top: float
    kind: str = ""
    island: str = ""
    model: str = ""


@dataclass
class Placement:
    position: list                # x of every slot
    width: float                  # cell width, a whole number of quanta
    bound: float                  # right edge of the shapes before rounding to the quantum
    quanta: int


def spacing(rules, first, second):
    """Least spacing that the rule table asks between two features, or None."""
    a, b = first, second
    if a.layer == b.layer:
        if a.net == b.net:
            return None
        if a.layer in ("lvtn", "hvtp"):
            return None
        if a.layer == "gate":
            return None
        return rules.space(a.layer)
    pair = {a.layer, b.layer}
    if pair == {"licon1", "poly"}:
        contact, poly = (a, b) if a.layer == "licon1" else (b, a)
        if contact.kind != "contact":
            return None
        # standard-cell FETs inside areaid.sc take licon.11a, lvt ones licon.11
        if poly.kind == "gate" and poly.model not in LVT:
            return rules.value("licon.11a")
        return rules.value("licon.11")
    if pair == {"licon1", "diff"}:
        contact = a if a.layer == "licon1" else b
        return rules.space("licon1", "diff") if contact.kind == "pad" else None
    if pair == {"poly", "diff"}:
        poly = a if a.layer == "poly" else b
        diff = b if poly is a else a
        if poly.kind == "gate" and poly.island == diff.island:
            return None
        return rules.space("poly", "diff")
    if pair == {"lvtn", "hvtp"}:
        return rules.space("lvtn", "hvtp")
    if pair == {"npc", "licon1"}:
        contact = a if a.layer == "licon1" else b
        return rules.space("licon1", "npc") if contact.kind == "contact" else None
    if pair == {"npc", "gate"}:
        return rules.space("npc", "gate")
    if pair == {"cutout", "diff"}:
        # a cut-out in an implant keeps that implant's enclosure from the diffusion that it dopes
        cut, diff = (a, b) if a.layer == "cutout" else (b, a)
        if diff.island[:1] != cut.island:
            return None
        return rules.enclosure("psdm" if cut.island == "p" else "nsdm", "diff")
    if pair == {"lvtn", "gate"}:
        gate = a if a.layer == "gate" else b
        return None if gate.kind in LVT else rules.space("lvtn", "gate")
    return None


def constraints(features, names, rules, grid):
    """Edges (left slot, right slot, least distance) of the constraint graph."""
    edges = []
    for i, a in enumerate(features):
        for b in features[i + 1:]:
            space = spacing(rules, a, b)
            if space is None:
                continue

            # Keep at least one grid step between shapes that a rule separates, even where the table
            # lacks the rule, so that they never touch and merge: a gap below the rule is what drc sees.
            space = max(space, grid)
            gap = max(b.bottom - a.top, a.bottom - b.top)
            if gap >= space - 1e-9:
                continue
            if a.right < b.left:
                edges.append((a.right, b.left, a.right_offset - b.left_offset + space))
            elif b.right < a.left:
                edges.append((b.right, a.left, b.right_offset - a.left_offset + space))
            elif a.left == a.right == b.left == b.right:
                overlap = min(a.right_offset, b.right_offset) - max(a.left_offset, b.left_offset)
                if overlap > -space + 1e-9:
                    raise CompactError(f"{a.layer} of {a.net} and {b.layer} of {b.net} collide in slot "
                                       f"{names[a.left]}")
            else:
                raise CompactError(f"{a.layer} of {a.net} ({names[a.left]} to {names[a.right]}) crosses "
                                   f"{b.layer} of {b.net} ({names[b.left]} to {names[b.right]})")

    # a floor of one grid step keeps distinct slots apart
    for index in range(len(names) - 1):
        edges.append((index, index + 1, grid))
    return edges


def edge_margin(rules, feature):
    """Distance that a feature keeps from the cell's side edge: half its own spacing."""
    if feature.layer == "lvtn":
        return rules.space("lvtn", "hvtp")
    if feature.layer in ("hvtp", "gate", "cutout"):
        return 0.0
    return rules.space(feature.layer) / 2


def solve(features, names, rules, tpl, quanta=0):
    """Slot positions by the longest path, on a cell of whole quanta of the template."""
    count = len(names)
    edges = constraints(features, names, rules, tpl.grid)

    position = [-math.inf] * count
    for feature in features:
        need = edge_margin(rules, feature) - feature.left_offset
        position[feature.left] = max(position[feature.left], need)
    position = [0.0 if p == -math.inf else p for p in position]
    for _ in range(count + 1):
        changed = False
        for source, target, distance in edges:
            if position[source] + distance > position[target] + 1e-9:
                position[target] = position[source] + distance
                changed = True
        if not changed:
            break
    else:
        raise CompactError("constraints cannot be met together")

    # round up to the grid and to whole quanta, then centre the shapes
    position = [tpl.snap_up(p) for p in position]
    bound = max(position[f.right] + f.right_offset + edge_margin(rules, f) for f in features)
    quantum = tpl.site_width
    needed = int(math.ceil(round(bound / quantum, 6)))
    if quanta:
        if needed > quanta:
            raise CompactError(f"needs {needed} sites ({bound:.3f} um), the description allows {quanta}")
        needed = quanta
    width = round(needed * quantum, 6)
    shift = tpl.snap_down((width - bound) / 2)
    return Placement([round(p + shift, 6) for p in position], width, round(bound, 6), needed)
