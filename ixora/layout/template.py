"""Cell templates"""

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import rules as rule_table
from .files import read_text


PIN_LAYERS = ("li1", "met1")
RAIL_LAYERS = ("met1",)

# edges that a row template types and a slice template has computed from the rule table
EDGES = ("nwell", "nwell_overhang", "nsdm", "psdm", "hvtp")


class TemplateError(Exception):
    """A template that cannot be read."""


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    site: str
    site_width: float
    grid: float
    pull_up: str
    pull_down: str
    rail_width: float
    rail_li_width: float
    rail_mcon_offset: float
    rail_mcon_pitch: float
    track_offset: float
    track_pitch: float
    pin_tracks: tuple
    pad_track: int
    vertical_offset: float
    vertical_pitch: float
    nwell: tuple                  # None on a slice template loaded without the rule table
    nwell_overhang: float
    nsdm: tuple
    psdm: tuple
    hvtp: tuple
    row: bool = True              # a row cell on a site; otherwise a block with its wells tied inside
    rail_contacts: bool = True    # the cell joins its li1 and met1 rails; otherwise the level above does
    taps: bool = False            # an ntap strip under VPWR and a ptap strip under VGND in every cell
    pin_layer: str = "li1"
    pin_plans: tuple = ()         # met1 track of each signal pin by its position in the port list, per pin count

    @property
    def quantum(self):
        return self.site_width

    @property
    def tracks(self):
        """Number of met1 tracks in the height."""
        return round(self.height / self.track_pitch)

    def track_y(self, index):
        return self.track_offset + self.track_pitch * index

    def snap_up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def snap_down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def _pair(table, key, where):
    value = table[key]
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
        raise TemplateError(f"{where}: {key} must be a pair of numbers")
    return (float(value[0]), float(value[1]))


def _rule(rules, kind, *layers):
    """Value and name of the binding rule of a constraint, or 0.0 and a note where the table has none."""
    found = rules.find(kind, *layers)
    if not found:
        return 0.0, f"no {kind} rule on {' '.join(layers)}"
    rule = max(found, key=lambda rule: rule.value)
    return rule.value, rule.name


def check_height(height, pitch, where):
    """Refuse a height that is not a whole number of met1 tracks."""
    count = height / pitch
    if abs(round(count) * pitch - height) > 1e-9:
        low = math.floor(count)
        raise TemplateError(f"{where}: height {height:g} um is not a whole number of {pitch:g} um tracks "
                            f"({count:.2f}); {low} tracks are {low * pitch:.2f} um and {low + 1} tracks "
                            f"{(low + 1) * pitch:.2f} um")


def pin_half(tpl, rules):
    """Half the height of a met1 pin across its track, as the Draw stage sizes it."""
    return tpl.snap_up(rules.value("ct.1") / 2 + rules.value("m1.4"))


def track_range(tpl, rules=None):
    """Lowest and highest track whose met1 pin keeps m1.2 from both rails, or whose centre is clear of them."""
    margin = tpl.rail_width / 2
    if rules is not None:
        margin += rules.space("met1") + pin_half(tpl, rules)
    low = math.ceil(round((margin - tpl.track_offset) / tpl.track_pitch, 6))
    high = math.floor(round((tpl.height - margin - tpl.track_offset) / tpl.track_pitch, 6))
    return low, high


def check_tracks(tpl, rules, where):
    """Refuse a pin or pad track outside the bit or under a rail."""
    low, high = track_range(tpl, rules)
    for key, tracks in (("tracks.pins", tpl.pin_tracks), ("tracks.pad", (tpl.pad_track,))):
        for k in tracks:
            y = tpl.track_y(k)
            rail = "VGND" if y < tpl.height / 2 else "VPWR"
            if y <= 0.0 or y >= tpl.height:
                place = f"outside the bit (0 to {tpl.height:g} um)"
            elif low <= k <= high:
                continue
            elif rules is None:
                place = f"under the {rail} rail"
            else:
                clear = round(min(y, tpl.height - y) - tpl.rail_width / 2 - pin_half(tpl, rules), 6)
                place = (f"under the {rail} rail, which its met1 pin overlaps by {-clear:.3f} um" if clear < 0 else
                         f"{clear:.3f} um from the {rail} rail with its met1 pin, under m1.2 "
                         f"({rules.space('met1'):g} um)")
            raise TemplateError(f"{where}: {key}: track {k} at y = {y:.3f} um lies {place}; a pin or pad track "
                                f"of {tpl.name} must be from {low} to {high}")


def slice_edges(tpl, rules, where):
    """Well, implant and hvtp edges of a slice template from its pitch, its pad track and the rule table.

    Where the rules leave a choice, an edge lies as far from what it must clear as the rules ask and no
    farther, and the edge between a tap implant and a device implant lies midway in the range they leave.
    """
    height, snap = tpl.height, tpl.snap
    licon = rules.value("licon.1")
    licon_8a = rules.value("licon.8a")
    difftap_2 = rules.value("difftap.2")
    tap_space, tap_space_rule = _rule(rules, "space", "diff", "tap")
    nsd_diff, nsd_diff_rule = _rule(rules, "enclosure", "nsdm", "diff")
    psd_diff, psd_diff_rule = _rule(rules, "enclosure", "psdm", "diff")
    nsd_tap, nsd_tap_rule = _rule(rules, "enclosure", "nsdm", "tap")
    psd_tap, psd_tap_rule = _rule(rules, "enclosure", "psdm", "tap")
    nwell_tap = rules.enclosure("nwell", "tap")

    # tap strips centred on the rails, one licon high, and the device bands clear of them
    ptap_top = licon / 2
    ntap = (height - licon / 2, height + licon / 2)
    n_floor, p_ceiling = ptap_top + tap_space, ntap[0] - tap_space

    # Put each edge between a tap implant and a device implant midway in its range, so that both
    # enclosures keep the same margin; the tap implant meets its mirror image across the rail.
    edges = {}
    for name, low, high, low_rule, high_rule in (
            ("nsdm bottom", ptap_top + psd_tap, n_floor - nsd_diff, psd_tap_rule, nsd_diff_rule),
            ("psdm top", p_ceiling + psd_diff, ntap[0] - nsd_tap, psd_diff_rule, nsd_tap_rule)):
        if low > high + 1e-9:
            raise TemplateError(f"{where}: the {name} must lie at {low:.3f} um or above ({low_rule}) and at "
                                f"{high:.3f} um or below ({high_rule}); no edge meets both")
        edges[name] = snap((low + high) / 2)
        if not low - 1e-9 <= edges[name] <= high + 1e-9:
            raise TemplateError(f"{where}: the {name} range {low:.3f} to {high:.3f} um holds no point of the "
                                f"{tpl.grid:g} um grid")
    for layer, band in (("psdm", 2 * edges["nsdm bottom"]), ("nsdm", 2 * (height - edges["psdm top"]))):
        if band < rules.width(layer) - 1e-9:
            raise TemplateError(f"{where}: the {layer} around a tap is {band:.3f} um high across its rail, "
                                f"under its width of {rules.width(layer):g} um")
    n_floor = max(n_floor, edges["nsdm bottom"] + nsd_diff)
    p_ceiling = min(p_ceiling, edges["psdm top"] - psd_diff)

    # The mcon on the pad track sets the lowest li1 of the p row, li.3 above the li1 that holds it, and
    # the p band starts there, because a p contact could not reach diffusion below it.
    track = tpl.track_y(tpl.pad_track)
    pad_li_top = track + rules.value("ct.1") / 2 + rules.enclosure("li1", "mcon")
    p_bottom = tpl.snap_up(pad_li_top + rules.space("li1"))

    # raise the gate contact as high as the p band and the pad's li1 let it, to leave the n band the most room
    licon_top = tpl.snap_down(min(
        pad_li_top - rules.enclosure("li1", "licon1"),
        p_bottom - psd_diff - rules.space("licon1", "psdm"),
        p_bottom - rules.space("licon1", "diff"),
        p_bottom - rules.space("poly", "diff") - licon_8a))
    licon_bottom = round(licon_top - licon, 6)
    psdm_bottom = round(licon_top + rules.space("licon1", "psdm"), 6)

    # nwell and hvtp from their enclosure of the p band
    nwell_bottom = round(p_bottom - max(rules.enclosure("nwell", "diff"), rules.enclosure("hvtp", "gate"),
                                        rules.enclosure("lvtn", "gate")), 6)
    nwell_top = round(ntap[1] + nwell_tap, 6)

    # n band under the gate contact and clear of the nwell
    n_top = tpl.snap_down(min(licon_bottom - rules.space("licon1", "diff"),
                              licon_bottom - licon_8a - rules.space("poly", "diff"),
                              nwell_bottom - rules.space("diff", "nwell")))
    nsdm_top = round(n_top + nsd_diff, 6)

    # each band holds a device of the least diffusion width
    low, high = track_range(tpl, rules)
    for row, bottom, top, move in (("n", n_floor, n_top, 1), ("p", p_bottom, p_ceiling, -1)):
        band = round(top - bottom, 6)
        if band >= difftap_2 - 1e-9:
            continue
        needed = tpl.pad_track + move * math.ceil(round((difftap_2 - band) / tpl.track_pitch, 6))
        hint = (f"the pad track must be {needed} or {'higher' if move > 0 else 'lower'}" if low <= needed <= high
                else f"no pad track of {tpl.name} leaves room for both bands, so the height must grow")
        raise TemplateError(f"{where}: tracks.pad: pad track {tpl.pad_track} leaves the {row} band {band:.3f} um high "
                            f"({bottom:.3f} to {top:.3f} um), under difftap.2 ({difftap_2:g} um); {hint}")

    # wells and implants against their own rules, with their mirror images across the rails
    checks = (
        ("nwell", nwell_top - nwell_bottom, "nwell.1", rules.width("nwell")),
        ("nwell across VGND", 2 * nwell_bottom, "nwell.2a", rules.space("nwell")),
        ("nwell above the ptap", nwell_bottom - ptap_top, "difftap.11", rules.space("tap", "nwell")),
        ("hvtp", height - nwell_bottom, "hvtp.1", rules.width("hvtp")),
        ("hvtp across VGND", 2 * nwell_bottom, "hvtp.2", rules.space("hvtp")),
        ("nsdm", nsdm_top - edges["nsdm bottom"], "nsdm.2", rules.width("nsdm")),
        ("psdm", edges["psdm top"] - psdm_bottom, "psdm.2", rules.width("psdm")),
        ("nsdm below psdm", psdm_bottom - nsdm_top, "no overlap", 0.0),
    )
    for what, value, rule, least in checks:
        if value < least - 1e-9:
            raise TemplateError(f"{where}: height {height:g} um and pad track {tpl.pad_track} give {what} "
                                f"{value:.3f} um, under {rule} ({least:g} um)")
    return {
        "nwell": (nwell_bottom, nwell_top),
        # difftap.10 past the side edges, more than the tap strips and p diffusions inside them need
        "nwell_overhang": nwell_tap,
        "nsdm": (edges["nsdm bottom"], nsdm_top),
        "psdm": (psdm_bottom, edges["psdm top"]),
        "hvtp": (nwell_bottom, height),
    }


def load(path, rules=None):
    """A template; a slice template's edges are computed from the rule table (a table or its path) if given."""
    path = Path(path)
    if rules is not None and not isinstance(rules, rule_table.RuleTable):
        rules = rule_table.load(rules)
    try:
        data = tomllib.loads(read_text(path, "template", TemplateError))
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    try:
        rails, tracks = data["rails"], data["tracks"]
        vertical = data["vertical_tracks"]
        pins = data.get("pins", {})
        row = data.get("row", True)
        taps = data.get("taps", False)
        rail_contacts = rails.get("contacts", True)
        if not all(isinstance(flag, bool) for flag in (row, taps, rail_contacts)):
            raise TemplateError(f"{path}: row, taps and rails.contacts are true or false")
        if rails.get("layer", "met1") not in RAIL_LAYERS:
            raise TemplateError(f"{path}: rails.layer must be one of {list(RAIL_LAYERS)}")

        # a slice template states no edge; a row template types the kit's
        if taps:
            if "wells" in data:
                raise TemplateError(f"{path}: wells: a slice template states no well, implant or hvtp edge "
                                    f"({', '.join(sorted(data['wells']))}); they are computed from its height, "
                                    f"its pad track and the rule table")
            edges = dict.fromkeys(EDGES)
        else:
            wells = data["wells"]
            edges = {"nwell": _pair(wells, "nwell", path), "nwell_overhang": float(wells["nwell_overhang"]),
                     "nsdm": _pair(wells, "nsdm", path), "psdm": _pair(wells, "psdm", path),
                     "hvtp": _pair(wells, "hvtp", path)}
        pin_layer = pins.get("layer", "li1")
        if pin_layer not in PIN_LAYERS:
            raise TemplateError(f"{path}: pin layer must be one of {list(PIN_LAYERS)}")
        plans = pins.get("plans", [])
        pin_tracks = tuple(int(k) for k in tracks["pins"])
        if not isinstance(plans, list) or not all(isinstance(plan, list) for plan in plans):
            raise TemplateError(f"{path}: pin plans must be a list of lists of track numbers")
        counts = set()
        for plan in plans:
            if not plan or any(isinstance(k, bool) or not isinstance(k, int) for k in plan):
                raise TemplateError(f"{path}: a pin plan must be a list of track numbers")
            outside = sorted(set(plan) - set(pin_tracks))
            if outside:
                raise TemplateError(f"{path}: a pin plan names tracks {outside}, which are not pin tracks")
            if len(set(plan)) != len(plan):
                raise TemplateError(f"{path}: a pin plan names a track twice")
            if len(plan) in counts:
                raise TemplateError(f"{path}: two pin plans for cells of {len(plan)} pins")
            counts.add(len(plan))
        if pin_layer == "met1" and not plans:
            raise TemplateError(f"{path}: met1 pins need a pin plan")
        tpl = Template(
            name=str(data["name"]),
            height=float(data["height"]),
            site=str(data["site"]),
            site_width=float(data["site_width"]),
            grid=float(data["grid"]),
            pull_up=str(data["pull_up"]),
            pull_down=str(data["pull_down"]),
            rail_width=float(rails["width"]),
            rail_li_width=float(rails["li_width"]),
            rail_mcon_offset=float(rails["mcon_offset"]),
            rail_mcon_pitch=float(rails["mcon_pitch"]),
            track_offset=float(tracks["offset"]),
            track_pitch=float(tracks["pitch"]),
            pin_tracks=pin_tracks,
            pad_track=int(tracks["pad"]),
            vertical_offset=float(vertical["offset"]),
            vertical_pitch=float(vertical["pitch"]),
            row=row,
            rail_contacts=rail_contacts,
            taps=taps,
            pin_layer=pin_layer,
            pin_plans=tuple(tuple(plan) for plan in plans),
            **edges,
        )
        if tpl.track_pitch <= 0 or tpl.grid <= 0:
            raise TemplateError(f"{path}: tracks.pitch and grid must be above zero")
        check_height(tpl.height, tpl.track_pitch, path)
    except KeyError as error:
        raise TemplateError(f"{path}: missing key {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise TemplateError(f"{path}: {error}") from None

    # the tracks of a slice template, and its edges where the rule table is given
    if taps:
        check_tracks(tpl, rules, path)
        if rules is not None:
            tpl = dataclasses.replace(tpl, **slice_edges(tpl, rules, path))
    return tpl
