"""SKY130 layers and design rules: the one place where geometry numbers live.

The table is two-dimensional in the manner of glayout's `get_grule(layer1, layer2)`:
every rule is keyed by (kind, layer, other layer) and carries the kit's rule ID, so an
error message or a report can always name the rule it came from. Values are stored in
nm; `RuleTable.get` returns integer database units (1 dbu = 1 nm) with the project's
margin added to every spacing, enclosure and extension. Cut sizes, minimum widths and
areas are never widened: a cut is exact, and the margin is there to keep clear of edges.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from types import MappingProxyType
from typing import Mapping

DBU_UM = 0.001            # database unit in um: 1 dbu = 1 nm
GRID_NM = 5               # manufacturing grid
DEFAULT_MARGIN_NM = 10    # project-wide margin on every spacing/enclosure/extension


class RuleError(KeyError):
    """A rule or layer that the table does not have."""


# Kit layer name -> (GDS layer, datatype).  Names follow the kit (sky130_fd_pr docs).
LAYERS: Mapping[str, tuple[int, int]] = MappingProxyType({
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly.pin": (66, 16), "poly.label": (66, 5),
    "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
})


def layer(name: str) -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer name; unknown names raise a RuleError naming them."""
    try:
        return LAYERS[name]
    except KeyError:
        raise RuleError(f"unknown layer '{name}'; known layers: {', '.join(sorted(LAYERS))}") from None


# Kinds of rule.  Those in WIDENED get the margin.
WIDTH, SPACE, ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION, SIZE, AREA = (
    "width", "space", "enclosure", "enclosure_one_dir", "extension", "size", "area")
WIDENED = frozenset({SPACE, ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION})


@dataclass(frozen=True)
class Rule:
    rule_id: str
    kind: str
    layer: str
    other: str | None
    value_nm: int          # area rules: nm^2
    text: str


def _r(rule_id, kind, layer_name, other, value_nm, text):
    return Rule(rule_id, kind, layer_name, other, value_nm, text)


# Every SKY130 value that the geometry code uses.  ENCLOSURE rows read "`layer` encloses
# `other` by"; EXTENSION rows read "`layer` extends past `other` by"; SPACE rows with an
# `other` are separations between two layers.  "licon1@poly"/"licon1@diff"/"licon1@tap"
# name a contact by what it lands on, as the rule deck does.
_RULES: tuple[Rule, ...] = (
    # diffusion and tap
    _r("difftap.1", WIDTH, "diff", None, 150, "diff/tap width"),
    _r("difftap.2", WIDTH, "gate", None, 420, "transistor width (diff under gate)"),
    _r("difftap.3", SPACE, "diff", None, 270, "diff/tap spacing"),
    _r("difftap.8", ENCLOSURE, "nwell", "pdiff", 180, "nwell enclosure of p+ diff"),
    _r("difftap.9", SPACE, "ndiff", "nwell", 340, "n+ diff to nwell spacing"),
    _r("difftap.10", ENCLOSURE, "nwell", "ntap", 180, "nwell enclosure of n+ tap"),
    _r("difftap.11", SPACE, "ptap", "nwell", 130, "p+ tap to nwell spacing"),
    _r("nsd.10b", AREA, "tap", None, 70110, "tap minimum area (nm^2)"),
    # poly
    _r("poly.1a", WIDTH, "poly", None, 150, "poly width = minimum gate length"),
    _r("poly.2", SPACE, "poly", None, 210, "poly spacing"),
    _r("poly.4", SPACE, "poly", "diff", 75, "poly (not gate) to diff spacing"),
    _r("poly.5", SPACE, "poly", "tap", 55, "poly to tap spacing"),
    _r("poly.7", EXTENSION, "diff", "gate", 250, "diff extension past the gate"),
    _r("poly.8", EXTENSION, "poly", "diff", 130, "poly end cap past diff"),
    # local interconnect contact
    _r("licon.1", SIZE, "licon1", None, 170, "licon is exactly 0.17 x 0.17"),
    _r("licon.2", SPACE, "licon1", None, 170, "licon spacing"),
    _r("licon.5a", ENCLOSURE, "diff", "licon1", 40, "diff enclosure of licon"),
    _r("licon.5c", ENCLOSURE_ONE_DIR, "diff", "licon1", 60, "diff enclosure of licon, one pair of sides"),
    _r("licon.7", ENCLOSURE_ONE_DIR, "tap", "licon1", 120, "tap enclosure of licon, one pair of sides"),
    _r("licon.5a", ENCLOSURE, "tap", "licon1", 40,
       "tap enclosure of licon on all sides: the kit gives only licon.7, so the diff value is used"),
    _r("licon.8", ENCLOSURE, "poly", "licon1", 50, "poly enclosure of licon"),
    _r("licon.8a", ENCLOSURE_ONE_DIR, "poly", "licon1", 80, "poly enclosure of licon, one pair of sides"),
    _r("licon.9", SPACE, "licon1@poly", "psdm", 110, "poly licon to psdm spacing"),
    _r("licon.11", SPACE, "licon1@diff", "gate", 55, "diff licon to gate spacing"),
    _r("licon.14", SPACE, "licon1@poly", "diff", 190, "poly licon to diff spacing"),
    _r("licon.15", ENCLOSURE, "npc", "licon1@poly", 100, "npc enclosure of poly licon"),
    _r("licon.4", SPACE, "licon1@diff", "npc", 90, "diff licon to npc spacing"),
    _r("npc.1", WIDTH, "npc", None, 270, "npc width"),
    _r("npc.2", SPACE, "npc", None, 270, "npc spacing"),
    # implants and threshold adjust
    _r("nsd.1", WIDTH, "nsdm", None, 380, "n/p select width"),
    _r("nsd.2", SPACE, "nsdm", None, 380, "n/p select spacing"),
    _r("nsd.5a", ENCLOSURE, "nsdm", "diff", 125, "select enclosure of diff/tap"),
    _r("hvtp.1", WIDTH, "hvtp", None, 380, "hvtp width"),
    _r("hvtp.2", SPACE, "hvtp", None, 380, "hvtp spacing"),
    _r("hvtp.3", ENCLOSURE, "hvtp", "gate", 180, "hvtp enclosure of the pfet (diff and gate)"),
    _r("nwell.1", WIDTH, "nwell", None, 840, "nwell width"),
    _r("nwell.2a", SPACE, "nwell", None, 1270, "nwell spacing"),
    # li1
    _r("li.1", WIDTH, "li1", None, 170, "li1 width"),
    _r("li.3", SPACE, "li1", None, 170, "li1 spacing"),
    _r("li.5", ENCLOSURE_ONE_DIR, "li1", "licon1", 80, "li1 enclosure of licon, one pair of sides"),
    _r("li.5", ENCLOSURE, "li1", "licon1", 0, "li1 enclosure of licon on the other pair of sides"),
    _r("li.6", AREA, "li1", None, 56100, "li1 minimum area (nm^2)"),
    # mcon, met1
    _r("ct.1", SIZE, "mcon", None, 170, "mcon is exactly 0.17 x 0.17"),
    _r("ct.2", SPACE, "mcon", None, 190, "mcon spacing"),
    _r("ct.4", ENCLOSURE, "li1", "mcon", 0, "li1 enclosure of mcon"),
    _r("met1.1", WIDTH, "met1", None, 140, "met1 width"),
    _r("met1.2", SPACE, "met1", None, 140, "met1 spacing"),
    _r("met1.4", ENCLOSURE, "met1", "mcon", 30, "met1 enclosure of mcon"),
    _r("met1.5", ENCLOSURE_ONE_DIR, "met1", "mcon", 60, "met1 enclosure of mcon, one pair of sides"),
    _r("met1.6", AREA, "met1", None, 83000, "met1 minimum area (nm^2)"),
    # via, met2
    _r("via.1a", SIZE, "via", None, 150, "via is exactly 0.15 x 0.15"),
    _r("via.2", SPACE, "via", None, 170, "via spacing"),
    _r("via.4a", ENCLOSURE, "met1", "via", 55, "met1 enclosure of via"),
    _r("via.5a", ENCLOSURE_ONE_DIR, "met1", "via", 85, "met1 enclosure of via, one pair of sides"),
    _r("met2.1", WIDTH, "met2", None, 140, "met2 width"),
    _r("met2.2", SPACE, "met2", None, 140, "met2 spacing"),
    _r("met2.4", ENCLOSURE, "met2", "via", 55, "met2 enclosure of via"),
    _r("met2.5", ENCLOSURE_ONE_DIR, "met2", "via", 85, "met2 enclosure of via, one pair of sides"),
    _r("met2.6", AREA, "met2", None, 67600, "met2 minimum area (nm^2)"),
    # via2, met3
    _r("via2.1a", SIZE, "via2", None, 200, "via2 is exactly 0.20 x 0.20"),
    _r("via2.2", SPACE, "via2", None, 200, "via2 spacing"),
    _r("via2.4", ENCLOSURE, "met2", "via2", 40, "met2 enclosure of via2"),
    _r("via2.5", ENCLOSURE_ONE_DIR, "met2", "via2", 85, "met2 enclosure of via2, one pair of sides"),
    _r("met3.1", WIDTH, "met3", None, 300, "met3 width"),
    _r("met3.2", SPACE, "met3", None, 300, "met3 spacing"),
    _r("met3.4", ENCLOSURE, "met3", "via2", 65, "met3 enclosure of via2"),
    _r("met3.6", AREA, "met3", None, 240000, "met3 minimum area (nm^2)"),
)


def _snap_up(v_nm: int, grid_nm: int = GRID_NM) -> int:
    return -(-v_nm // grid_nm) * grid_nm


@dataclass(frozen=True)
class RuleTable:
    """The rule table with one project-wide margin; read it only through `get`/`rule`."""

    margin_nm: int = DEFAULT_MARGIN_NM
    _by_key: Mapping[tuple[str, str, str | None], Rule] = field(
        default_factory=lambda: MappingProxyType({(r.kind, r.layer, r.other): r for r in _RULES}),
        repr=False, compare=False)

    def __post_init__(self):
        if self.margin_nm < 0 or self.margin_nm % GRID_NM:
            raise RuleError(f"margin {self.margin_nm} nm must be a non-negative multiple of the "
                            f"{GRID_NM} nm grid")

    def rule(self, kind: str, layer_name: str, other: str | None = None) -> Rule:
        try:
            return self._by_key[(kind, layer_name, other)]
        except KeyError:
            raise RuleError(f"no {kind} rule for ({layer_name}, {other})") from None

    def get(self, kind: str, layer_name: str, other: str | None = None) -> int:
        """Rule value in dbu (nm; nm^2 for areas), with the margin where it widens."""
        r = self.rule(kind, layer_name, other)
        if kind in WIDENED:
            return r.value_nm + self.margin_nm
        return r.value_nm

    def rule_id(self, kind: str, layer_name: str, other: str | None = None) -> str:
        return self.rule(kind, layer_name, other).rule_id

    def by_id(self, rule_id: str) -> Rule:
        for r in self._by_key.values():
            if r.rule_id == rule_id:
                return r
        raise RuleError(f"no rule with ID '{rule_id}'")

    def min_length_for_area(self, kind_layer: str, width_nm: int) -> int:
        """Shortest on-grid length that gives a `width_nm` wide shape its minimum area."""
        area = self.get(AREA, kind_layer)
        return _snap_up(-(-area // width_nm))

    def all_rules(self) -> tuple[Rule, ...]:
        return tuple(self._by_key.values())


def um_to_dbu(v_um: float) -> int:
    """Micrometres to dbu; the caller checks the grid."""
    return int(round(v_um / DBU_UM))
