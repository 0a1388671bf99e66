"""Via stacks from poly, li1, met1 or met2 up to li1 .. met3, two cuts per level by default.

Every level gets the same footprint, sized for the level that needs the most room, and
each cut level is then filled with as many cuts as the footprint holds.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, enclosure_options, fit_cuts, min_span
from obpcell.rules import AREA, ENCLOSURE, WIDTH, RuleTable
from obpcell.pcells import params as P

CONDUCTORS = ("poly", "li1", "met1", "met2", "met3")
# cut between CONDUCTORS[i] and CONDUCTORS[i+1], and the key its enclosure rules use
CUTS = (("licon1", "licon1"), ("mcon", "mcon"), ("via", "via"), ("via2", "via2"))
AREA_LAYERS = ("li1", "met1", "met2", "met3")
MAX_NM = 50_000
MAX_CUTS = 32


@dataclass(frozen=True)
class ViaStackParams:
    bottom: str
    top: str
    cuts_x: int
    cuts_y: int
    w: int | None
    h: int | None
    net: str

    @property
    def levels(self) -> list[tuple[str, str, str, str]]:
        """(lower, upper, cut layer, rule key) for each cut level of the stack."""
        i0, i1 = CONDUCTORS.index(self.bottom), CONDUCTORS.index(self.top)
        return [(CONDUCTORS[i], CONDUCTORS[i + 1], *CUTS[i]) for i in range(i0, i1)]


def via_stack_params(rt: RuleTable, bottom: str = "li1", top: str = "met2", cuts_x: int = 2,
                     cuts_y: int = 1, w_um: float | None = None, h_um: float | None = None,
                     net: str = "A") -> ViaStackParams:
    P.rule_table("via_stack", rt)
    P.choice("via_stack", "bottom", bottom, CONDUCTORS[:-1])
    P.choice("via_stack", "top", top, CONDUCTORS[CONDUCTORS.index(bottom) + 1:])
    P.count("via_stack", "cuts_x", cuts_x, 1, MAX_CUTS, "pcell")
    P.count("via_stack", "cuts_y", cuts_y, 1, MAX_CUTS, "pcell")
    w = h = None
    if w_um is not None:
        w = P.length_dbu("via_stack", "w_um", w_um, 1, MAX_NM, "pcell")
    if h_um is not None:
        h = P.length_dbu("via_stack", "h_um", h_um, 1, MAX_NM, "pcell")
    p = ViaStackParams(bottom, top, cuts_x, cuts_y, w, h, net)
    if w is not None or h is not None:
        fp = footprint(rt, p)
        for lower, upper, cut, key in p.levels:
            if not fit_cuts(rt, key, fp, (lower, upper)):
                raise P.PCellParameterError("via_stack", "w_um/h_um", (w_um, h_um),
                                            rt.rule_id(ENCLOSURE, upper, key), f"large enough for one {cut}")
    return p


def footprint(rt: RuleTable, p: ViaStackParams) -> db.Box:
    """The common footprint: given, or the smallest that holds cuts_x x cuts_y at every level."""
    need_w = need_h = 0
    for lower, upper, cut, key in p.levels:
        best = None
        for ex, ey in enclosure_options(rt, key, (lower, upper)):
            wd, ht = min_span(rt, key, p.cuts_x, ex), min_span(rt, key, p.cuts_y, ey)
            if best is None or wd * ht < best[0] * best[1]:
                best = (wd, ht)
        need_w, need_h = max(need_w, best[0]), max(need_h, best[1])
    conductors = [p.bottom] + [lv[1] for lv in p.levels]
    for c in conductors:
        need_w, need_h = max(need_w, rt.get(WIDTH, c)), max(need_h, rt.get(WIDTH, c))
    w = p.w if p.w is not None else need_w
    h = p.h if p.h is not None else need_h
    for c in conductors:
        if c in AREA_LAYERS and w * h < rt.get(AREA, c):
            if w >= h:
                w = rt.min_length_for_area(c, h)
            else:
                h = rt.min_length_for_area(c, w)
    return db.Box(0, 0, w, h)


def draw_via_stack(rt: RuleTable, p: ViaStackParams) -> Geometry:
    g = Geometry()
    fp = footprint(rt, p)
    g.add(p.bottom, fp)
    for lower, upper, cut, key in p.levels:
        g.add(upper, fp)
        cuts = fit_cuts(rt, key, fp, (lower, upper))
        g.add_cuts(p.net, cut, cuts)
        if lower == "poly":
            e = rt.get(ENCLOSURE, "npc", "licon1@poly")
            g.add("npc", bbox_of(cuts).enlarged(e, e))
    g.label(p.net, p.top, fp)
    return g
