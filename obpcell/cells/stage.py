"""A CMOS stage: an nfet below the well edge and a pfet above it sharing one gate.

Both FETs come from the PCell with `gate_contact="external"`; the pfet is mirrored so
that its source strap faces VPWR. Sources run to the rails on met1. The fingers are
joined by a poly strap in the gap between the devices, carrying a licon row under a li1
bar (the gate net). The drain column is joined from nfet to pfet on met1, unless the
stage is a tie, whose one drain is tied to the gate on li1 instead.
Only nf = 1 or 2 is offered: the drain is then one column and the gap stays free.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..geometry import Geometry, bbox_of, fit_cuts, grid_floor
from ..pcells.fet import draw_fet, fet_params
from ..rules import ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, RuleTable
from ..template import RowTemplate
from .row import CellFitError, li_edge_keepout, rail_keepout

DEVICE_IMPLANTS = ("nsdm", "psdm", "nwell")   # drawn by the frame instead


@dataclass(frozen=True)
class StageSpec:
    wn_um: float
    wp_um: float
    l_um: float = 0.15
    nf: int = 1
    gate: str = "A"              # net of the shared gate
    out: str | None = "Y"        # net of the joined drains (None for a tie)
    tie: str | None = None       # "hi": pfet drain is `out_p`, nfet drain tied to gate; "lo": mirror
    gate_pad: bool = False       # met1 pad on the gate bar, for a connection from the left
    hvt: bool = False


@dataclass
class StageGeom:
    geom: Geometry
    gate_li: db.Box
    gate_pad_m1: db.Box | None
    out_m1: db.Box | None        # the met1 column of the output


def draw_stage(rt: RuleTable, t: RowTemplate, cell: str, s: StageSpec) -> StageGeom:
    if s.nf not in (1, 2):
        raise CellFitError(cell, f"stage nf={s.nf}: row stages take nf 1 or 2")
    n = draw_fet(rt, fet_params(rt, "nfet_01v8", s.wn_um, s.l_um, nf=s.nf, gate_contact="external"))
    pdev = "pfet_01v8_hvt" if s.hvt else "pfet_01v8"
    p = draw_fet(rt, fet_params(rt, pdev, s.wp_um, s.l_um, nf=s.nf, gate_contact="external"))
    wn, wp = n.bbox("diff").height(), p.bbox("diff").height()
    lo_m1, hi_m1 = rail_keepout(rt, t)
    li_keep = li_edge_keepout(rt)

    # nfet as low as the rail spacing allows (its drain and li stay clear of VGND)
    yn = max([lo_m1 - b.bottom for b in n.net_boxes("D", "met1")] +
             [li_keep - b.bottom for b in n.shapes["li1"]])
    # pfet mirrored (M0 puts y = -y), its diffusion top as high as VPWR allows
    pm = p.transformed(db.Trans(db.Trans.M0, 0, 0))
    yp = min([hi_m1 - b.top for b in pm.net_boxes("D", "met1")] +
             [t.height - li_keep - b.top for b in pm.shapes["li1"]])
    g = Geometry()
    g.merge(n, db.Trans(0, yn), rename={"S": "VGND", "D": "_nd", "G": s.gate}, labels=False,
            skip_layers=DEVICE_IMPLANTS)
    g.merge(pm, db.Trans(0, yp), rename={"S": "VPWR", "D": "_pd", "G": s.gate}, labels=False,
            skip_layers=DEVICE_IMPLANTS)
    n_top, p_bot = yn + wn, yp - wp
    if n_top > t.well_y - rt.get(SPACE, "ndiff", "nwell"):
        raise CellFitError(cell, f"nfet w={s.wn_um} um: its diffusion top {n_top / 1000:.3f} um passes "
                                 f"{rt.rule_id(SPACE, 'ndiff', 'nwell')} below the well edge at "
                                 f"{t.well_y / 1000:.2f} um; the devices do not fit the row")
    if p_bot < t.well_y + rt.get(ENCLOSURE, "nwell", "pdiff"):
        raise CellFitError(cell, f"pfet w={s.wp_um} um: its diffusion bottom {p_bot / 1000:.3f} um is "
                                 f"inside {rt.rule_id(ENCLOSURE, 'nwell', 'pdiff')} of the well edge; "
                                 f"the devices do not fit the row")

    # sources to the rails
    for b in list(g.net_boxes("VGND", "met1")):
        g.add("met1", db.Box(b.left, 0, b.right, b.top), net="VGND")
    for b in list(g.net_boxes("VPWR", "met1")):
        g.add("met1", db.Box(b.left, b.bottom, b.right, t.height), net="VPWR")

    # gate strap between the devices
    cut = rt.get(SIZE, "licon1")
    npc_en = rt.get(ENCLOSURE, "npc", "licon1@poly")
    m1_y = rt.get(ENCLOSURE, "met1", "mcon")
    n_li_top = max(b.top for b in g.shapes["li1"] if b.top <= n_top + cut * 2)
    n_licon_top = max(b.top for b in g.shapes["licon1"] if b.top <= n_top)
    p_li_bot = min(b.bottom for b in g.shapes["li1"] if b.bottom >= p_bot - cut * 2)
    p_licon_bot = min(b.bottom for b in g.shapes["licon1"] if b.bottom >= p_bot)
    lo = max(n_top + rt.get(SPACE, "licon1@poly", "diff"), n_li_top + rt.get(SPACE, "li1"),
             n_licon_top + rt.get(SPACE, "licon1@diff", "npc") + npc_en)
    hi = min(p_bot - max(rt.get(SPACE, "licon1@poly", "diff"),
                         rt.get(ENCLOSURE, "nsdm", "diff") + rt.get(SPACE, "licon1@poly", "psdm")),
             p_li_bot - rt.get(SPACE, "li1"), p_licon_bot - rt.get(SPACE, "licon1@diff", "npc") - npc_en)
    if s.gate_pad:
        lo = max(lo, max(b.top for b in g.shapes["met1"] if b.top < t.well_y) + rt.get(SPACE, "met1") + m1_y)
        hi = min(hi, min(b.bottom for b in g.shapes["met1"] if b.bottom > t.well_y) - rt.get(SPACE, "met1") - m1_y)
    if hi - lo < cut:
        raise CellFitError(cell, f"no room for the gate contact between the devices "
                                 f"({(hi - lo) / 1000:.3f} um, need {cut / 1000:.3f} um)")
    y0 = lo + grid_floor((hi - lo - cut) // 2)
    e8a = rt.get(ENCLOSURE_ONE_DIR, "poly", "licon1")
    gates = sorted(g.net_boxes(s.gate, "poly"), key=lambda b: b.left)
    xl, xr = gates[0].left, gates[-1].right
    need = 2 * cut + rt.get(SPACE, "licon1") + 2 * rt.get(ENCLOSURE, "poly", "licon1")
    if xr - xl < need:
        xl -= grid_floor((need - (xr - xl)) // 2)
        xr = xl + need
    strap = g.add("poly", db.Box(xl, y0 - e8a, xr, y0 + cut + e8a), net=s.gate)
    for gb in gates:
        g.add("poly", db.Box(gb.left, n_top, gb.right, p_bot), net=s.gate)
    cuts = fit_cuts(rt, "licon1", strap, ("poly", "li1"))
    g.add_cuts(s.gate, "licon1", cuts)
    arr = bbox_of(cuts)
    g.add("npc", arr.enlarged(npc_en, npc_en))
    li_e1, li_e0 = rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1"), rt.get(ENCLOSURE, "li1", "licon1")
    li_bar = db.Box(arr.left - li_e1, arr.bottom - li_e0, arr.right + li_e1, arr.top + li_e0)
    pad_m1 = None
    if s.gate_pad:
        # mcon over the leftmost source column, on a li1 extension of the gate bar
        col = min(g.net_boxes("VGND", "li1"), key=lambda b: b.left)
        mc = rt.get(SIZE, "mcon")
        mx = col.center().x - mc // 2
        mcon = db.Box(mx, y0, mx + mc, y0 + mc)
        g.add_cuts(s.gate, "mcon", [mcon])
        li_bar = db.Box(min(li_bar.left, mcon.left), li_bar.bottom, li_bar.right, li_bar.top)
        e1 = rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
        pad_m1 = g.add("met1", db.Box(mcon.left - e1, mcon.bottom - m1_y, mcon.right + e1, mcon.top + m1_y),
                       net=s.gate)
    g.add("li1", li_bar, net=s.gate)

    out_m1 = None
    nd_li, pd_li = g.net_boxes("_nd", "li1")[0], g.net_boxes("_pd", "li1")[0]
    if s.tie is None:
        nd, pd = g.net_boxes("_nd", "met1")[0], g.net_boxes("_pd", "met1")[0]
        out_m1 = g.add("met1", db.Box(nd.left, nd.bottom, nd.right, pd.top), net="_nd")
        _rename(g, "_pd", s.out)
        _rename(g, "_nd", s.out)
    elif s.tie == "hi":   # nfet drain to the gate (diode), pfet drain is the output
        g.add("li1", db.Box(nd_li.left, nd_li.bottom, nd_li.right, li_bar.top), net="_nd")
        _rename(g, "_nd", s.gate)
        _rename(g, "_pd", s.out)
    else:                 # "lo": pfet drain to the gate, nfet drain is the output
        g.add("li1", db.Box(pd_li.left, li_bar.bottom, pd_li.right, pd_li.top), net="_pd")
        _rename(g, "_pd", s.gate)
        _rename(g, "_nd", s.out)
    return StageGeom(g, li_bar, pad_m1, out_m1)


def _rename(g: Geometry, old: str, new: str) -> None:
    g.nets.setdefault(new, []).extend(g.nets.pop(old, []))
    if old in g.cuts:
        per = g.cuts.setdefault(new, {})
        for k, v in g.cuts.pop(old).items():
            per[k] = per.get(k, 0) + v
