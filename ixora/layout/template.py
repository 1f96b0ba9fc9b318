"""Cell templates"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .files import read_text


PIN_LAYERS = ("li1", "met1")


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
    nwell: tuple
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


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "template", TemplateError))
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    try:
        rails, tracks = data["rails"], data["tracks"]
        vertical, wells = data["vertical_tracks"], data["wells"]
        pins = data.get("pins", {})
        row = data.get("row", True)
        taps = data.get("taps", False)
        rail_contacts = rails.get("contacts", True)
        if not all(isinstance(flag, bool) for flag in (row, taps, rail_contacts)):
            raise TemplateError(f"{path}: row, taps and rails.contacts are true or false")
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
        return Template(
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
            nwell=_pair(wells, "nwell", path),
            nwell_overhang=float(wells["nwell_overhang"]),
            nsdm=_pair(wells, "nsdm", path),
            psdm=_pair(wells, "psdm", path),
            hvtp=_pair(wells, "hvtp", path),
            row=row,
            rail_contacts=rail_contacts,
            taps=taps,
            pin_layer=pin_layer,
            pin_plans=tuple(tuple(plan) for plan in plans),
        )
    except KeyError as error:
        raise TemplateError(f"{path}: missing key {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise TemplateError(f"{path}: {error}") from None
