"""Design-rule table"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .files import read_text

KINDS = ("width", "space", "enclosure", "extension", "area")

# kit layer names; gate is poly over diff, and difftap is diff or tap, as the periphery rules use them
LAYERS = (
    "diff", "tap", "difftap", "poly", "gate", "licon1", "li1", "mcon", "met1", "via", "met2",
    "nwell", "pwell", "nsdm", "psdm", "npc", "hvtp", "lvtn",
)

# a rule on a union layer holds for each of its parts
UNIONS = {"difftap": ("diff", "tap")}

# layers a rule of each kind names
LAYER_COUNTS = {
    "width": (1,),
    "space": (1, 2),
    "enclosure": (2,),
    "extension": (2,),
    "area": (1,),
}

COLUMNS = 5

# a length in um as the kit writes it: digits, an optional fraction, no exponent
NUMBER = re.compile(r"[0-9]+(\.[0-9]+)?")


class RuleError(Exception):
    """A rule table that cannot be read."""


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layers: tuple
    value: float
    section: str
    line: int


class RuleTable:
    def __init__(self, rules, path="<table>"):
        self.path = str(path)
        self.rules = {rule.name: rule for rule in rules}

    def __contains__(self, name):
        return name in self.rules

    def __len__(self):
        return len(self.rules)

    def value(self, name):
        """Value of a named rule that a drawing cannot do without."""
        if name not in self.rules:
            raise RuleError(f"{self.path}: rule {name} is not in the table")
        return self.rules[name].value

    def find(self, kind, *layers):
        """Rules of one kind on these layers, in table order."""
        wanted = tuple(layers)
        found = []
        for rule in self.rules.values():
            if rule.kind != kind:
                continue
            same = _covers(rule.layers, wanted)
            if kind == "space" and len(wanted) == 2:
                same = same or _covers(rule.layers, wanted[::-1])
                # a one-layer spacing on a union holds between two of its parts
                same = same or (len(rule.layers) == 1 and _covers(rule.layers * 2, wanted))
            if kind == "space" and len(wanted) == 1:
                same = _covers(rule.layers, wanted) or _covers(rule.layers, wanted * 2)
            if same:
                found.append(rule)
        return found

    def constraint(self, kind, *layers):
        """The largest value of a constraint, or 0.0 where the table has none."""
        return max((rule.value for rule in self.find(kind, *layers)), default=0.0)

    def space(self, first, second=None):
        layers = (first,) if second is None or second == first else (first, second)
        return self.constraint("space", *layers)

    def width(self, layer):
        return self.constraint("width", layer)

    def enclosure(self, outer, inner):
        return self.constraint("enclosure", outer, inner)


def _covers(rule_layers, wanted):
    """True where each layer of a rule is the wanted layer or a union holding it."""
    if len(rule_layers) != len(wanted):
        return False
    return all(ours == theirs or theirs in UNIONS.get(ours, ()) for ours, theirs in zip(rule_layers, wanted))


def parse(text, path="<table>"):
    rules = []
    names = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip("\n")
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = line.split("\t")
        if len(fields) != COLUMNS:
            raise RuleError(f"{where}: expected {COLUMNS} tab-separated columns, found {len(fields)}")
        name, kind, layer_text, value_text, section = (field.strip() for field in fields)
        if not name:
            raise RuleError(f"{where}: rule name is empty")
        if name in names:
            raise RuleError(f"{where}: duplicate rule {name} (first on line {names[name]})")
        if kind not in KINDS:
            raise RuleError(f"{where}: unknown kind {kind!r} for rule {name}")
        layers = tuple(layer_text.split())
        for layer in layers:
            if layer not in LAYERS:
                raise RuleError(f"{where}: unknown layer {layer!r} in rule {name}")
        if len(layers) not in LAYER_COUNTS[kind]:
            raise RuleError(f"{where}: a {kind} rule names {LAYER_COUNTS[kind]} layers, {name} names {len(layers)}")
        if not NUMBER.fullmatch(value_text):
            raise RuleError(f"{where}: value {value_text!r} of rule {name} is not a length in um")
        value = float(value_text)
        if not math.isfinite(value):
            raise RuleError(f"{where}: value of rule {name} is out of range")
        if not section:
            raise RuleError(f"{where}: rule {name} has no section")
        names[name] = number
        rules.append(Rule(name, kind, layers, value, section, number))
    if not rules:
        raise RuleError(f"{path}: the table holds no rule")
    return RuleTable(rules, path)


def load(path):
    return parse(read_text(path, "rule table", RuleError), Path(path))
