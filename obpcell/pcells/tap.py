"""Substrate tap (p+ in p-substrate) and well tap (n+ in nwell), contacted up to li1.

The tap diffusion is given by its size; it carries as many licons as fit (licon.7 puts
0.12 um on one pair of sides), under one li1 pad labelled with the body net.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, fit_cuts, grow_to_width
from obpcell.rules import AREA, ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, WIDTH, RuleTable
from obpcell.pcells import params as P

KINDS = {"ptap": ("psdm", False), "ntap": ("nsdm", True)}
MAX_NM = 100_000
UM2_PER_NM2 = 1e-6


@dataclass(frozen=True)
class TapParams:
    kind: str
    w: int
    h: int
    net: str


def tap_params(rt: RuleTable, kind: str, w_um: float | None = None, h_um: float | None = None,
               net: str = "B") -> TapParams:
    """Sizes default to the smallest tap that holds one licon under this rule table."""
    P.rule_table("tap", rt)
    P.choice("tap", "kind", kind, tuple(KINDS))
    cut = rt.get(SIZE, "licon1")
    if w_um is None:
        w_um = (cut + 2 * rt.get(ENCLOSURE_ONE_DIR, "tap", "licon1")) / 1000
    if h_um is None:
        h_um = max(cut + 2 * rt.get(ENCLOSURE, "tap", "licon1"),
                   rt.min_length_for_area("tap", round(w_um * 1000))) / 1000
    w = P.length_dbu(kind, "w_um", w_um, rt.get(WIDTH, "diff"), MAX_NM, rt.rule_id(WIDTH, "diff"))
    h = P.length_dbu(kind, "h_um", h_um, rt.get(WIDTH, "diff"), MAX_NM, rt.rule_id(WIDTH, "diff"))
    if w * h < rt.get(AREA, "tap"):
        raise P.PCellParameterError(kind, "w_um*h_um", f"{w * h * UM2_PER_NM2:.4f} um^2",
                                    rt.rule_id(AREA, "tap"), f">= {rt.get(AREA, 'tap') * UM2_PER_NM2:.5f} um^2")
    if not fit_cuts(rt, "licon1", db.Box(0, 0, w, h), ("tap",)):
        raise P.PCellParameterError(kind, "w_um/h_um", (w_um, h_um), rt.rule_id(ENCLOSURE_ONE_DIR, "tap", "licon1"),
                                    "large enough for one licon: 0.17 um plus 0.12 um on one pair of sides"
                                    " and 0.04 um on the other, plus the margin")
    if not isinstance(net, str) or not net:
        raise P.PCellParameterError(kind, "net", net, "pcell", "a non-empty net name")
    return TapParams(kind, w, h, net)


def draw_tap(rt: RuleTable, p: TapParams) -> Geometry:
    g = Geometry()
    tap = g.add("tap", db.Box(0, 0, p.w, p.h))
    cuts = fit_cuts(rt, "licon1", tap, ("tap",))
    g.add_cuts(p.net, "licon1", cuts)
    g.label(p.net, "li1", g.add("li1", li_over_cuts(rt, cuts)))
    implant, in_nwell = KINDS[p.kind]
    add_tap_implant(rt, g, tap, implant, in_nwell)
    return g


def li_over_cuts(rt: RuleTable, cuts: list[db.Box]) -> db.Box:
    """li1 over a licon array, its 0.08 one-direction enclosure on the longer side."""
    arr = bbox_of(cuts)
    e0, e1 = rt.get(ENCLOSURE, "li1", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    if arr.width() >= arr.height():
        li = db.Box(arr.left - e1, arr.bottom - e0, arr.right + e1, arr.top + e0)
        return grow_to_width(li, rt.min_length_for_area("li1", li.height()), rt.get(WIDTH, "li1"))
    li = db.Box(arr.left - e0, arr.bottom - e1, arr.right + e0, arr.top + e1)
    return grow_to_width(li, rt.get(WIDTH, "li1"), rt.min_length_for_area("li1", li.width()))


def add_tap_implant(rt: RuleTable, g: Geometry, tap: db.Box, implant: str, in_nwell: bool) -> None:
    e = rt.get(ENCLOSURE, "nsdm", "diff")
    g.add(implant, grow_to_width(tap.enlarged(e, e), rt.get(WIDTH, "nsdm"), rt.get(WIDTH, "nsdm")))
    if in_nwell:
        e = rt.get(ENCLOSURE, "nwell", "ntap")
        g.add("nwell", grow_to_width(tap.enlarged(e, e), rt.get(WIDTH, "nwell"), rt.get(WIDTH, "nwell")))
