"""Guard ring: a closed ring of tap contacted all round.

`kind="p"` is a p+ ring for nfets in the substrate; `kind="n"` is an n+ ring whose
nwell fills the ring, for pfets. `inner_w_um` x `inner_h_um` is the clear opening inside
the ring diffusion, with its lower left corner at the origin.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, fit_1d, grid_floor
from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, RuleTable
from obpcell.pcells import params as P

KINDS = {"p": "psdm", "n": "nsdm"}
MAX_NM = 200_000
MAX_RING_W_NM = 10_000


@dataclass(frozen=True)
class GuardRingParams:
    kind: str
    inner_w: int
    inner_h: int
    ring_w: int
    net: str


def min_ring_width(rt: RuleTable) -> int:
    return rt.get(SIZE, "licon1") + 2 * rt.get(ENCLOSURE, "tap", "licon1")


def min_opening(rt: RuleTable) -> int:
    """Smallest opening whose implant hole still meets the select spacing."""
    return 2 * rt.get(ENCLOSURE, "nsdm", "diff") + rt.get(SPACE, "nsdm")


def guard_ring_params(rt: RuleTable, kind: str, inner_w_um: float, inner_h_um: float,
                      ring_w_um: float | None = None, net: str = "B") -> GuardRingParams:
    P.rule_table("guard_ring", rt)
    P.choice("guard_ring", "kind", kind, tuple(KINDS))
    lo = min_opening(rt)
    iw = P.length_dbu("guard_ring", "inner_w_um", inner_w_um, lo, MAX_NM, rt.rule_id(SPACE, "nsdm"))
    ih = P.length_dbu("guard_ring", "inner_h_um", inner_h_um, lo, MAX_NM, rt.rule_id(SPACE, "nsdm"))
    if ring_w_um is None:
        ring_w_um = min_ring_width(rt) / 1000
    rw = P.length_dbu("guard_ring", "ring_w_um", ring_w_um, min_ring_width(rt), MAX_RING_W_NM,
                      rt.rule_id(ENCLOSURE, "tap", "licon1"))
    if not isinstance(net, str) or not net:
        raise P.PCellParameterError("guard_ring", "net", net, "pcell", "a non-empty net name")
    return GuardRingParams(kind, iw, ih, rw, net)


def draw_guard_ring(rt: RuleTable, p: GuardRingParams) -> Geometry:
    g = Geometry()
    rw = p.ring_w
    x0, y0, x1, y1 = -rw, -rw, p.inner_w + rw, p.inner_h + rw
    segments = [db.Box(x0, y0, x1, 0), db.Box(x0, p.inner_h, x1, y1),          # bottom, top
                db.Box(x0, 0, 0, p.inner_h), db.Box(p.inner_w, 0, x1, p.inner_h)]  # left, right
    for s in segments:
        g.add("tap", s)
    cut, cs = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    e0, e1 = rt.get(ENCLOSURE, "tap", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "tap", "licon1")
    off = grid_floor((rw - cut) // 2)         # cut offset across the ring
    li_e, li_e1 = rt.get(ENCLOSURE, "li1", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    end = max(e1, off - li_e + li_e1)       # licon.7 in the tap and li.5 where the li band turns
    cuts = []
    for yb in (y0 + off, p.inner_h + off):                    # horizontal runs
        cuts += [db.Box(x, yb, x + cut, yb + cut) for x in fit_1d(x0, x1, cut, cs, end)]
    top_of_row = y0 + off + cut                               # vertical runs clear the rows by licon.2
    ys = fit_1d(top_of_row, p.inner_h + off, cut, cs, cs)
    for xb in (x0 + off, p.inner_w + off):
        cuts += [db.Box(xb, y, xb + cut, y + cut) for y in ys]
    g.add_cuts(p.net, "licon1", cuts)
    # li1 ring on the cut line
    a, b = off - li_e, off + cut + li_e                       # li band across the ring width
    lx0, ly0 = x0 + a, y0 + a
    lx1, ly1 = p.inner_w + b, p.inner_h + b
    lw = b - a
    li_boxes = [db.Box(lx0, ly0, lx1, ly0 + lw), db.Box(lx0, ly1 - lw, lx1, ly1),
                db.Box(lx0, ly0, lx0 + lw, ly1), db.Box(lx1 - lw, ly0, lx1, ly1)]
    for b_ in li_boxes:
        g.add("li1", b_)
    g.label(p.net, "li1", li_boxes[0])
    e = rt.get(ENCLOSURE, "nsdm", "diff")
    imp = KINDS[p.kind]
    g.add(imp, db.Box(x0 - e, y0 - e, x1 + e, e))
    g.add(imp, db.Box(x0 - e, p.inner_h - e, x1 + e, y1 + e))
    g.add(imp, db.Box(x0 - e, y0 - e, e, y1 + e))
    g.add(imp, db.Box(p.inner_w - e, y0 - e, x1 + e, y1 + e))
    if p.kind == "n":
        e = rt.get(ENCLOSURE, "nwell", "ntap")
        g.add("nwell", db.Box(x0 - e, y0 - e, x1 + e, y1 + e))
    return g
