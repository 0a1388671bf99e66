"""MOSFET PCell: sky130_fd_pr__nfet_01v8, __pfet_01v8 and __pfet_01v8_hvt.

Gates are vertical poly fingers over one horizontal diffusion (x along the channel,
y along W, diffusion from y=0 to y=W). Source/drain regions alternate S, D, S ... from
the left. Every contacted S/D region gets a li1 strip and a met1 strip with as many
licon and mcon cuts as fit; regions of one terminal are strapped on met1 (S below the
diffusion, D above). Gate fingers are joined by a poly bar carrying a row of poly
licons (at least `gate_cuts`) under a li1 bar. A shared end (`share_left/right`) is left
uncontacted at the poly.7 minimum so that a neighbour can continue the diffusion.
`drain_metal=False` stops the drain at li1 (a row cell joins its drains there and keeps
met1 free for the router); with more than two fingers only together with
`gate_contact="external"`, since the drain strips are then left apart for the cell to join. `gate_contact="external"` leaves the fingers bare at the end caps for a cell that
joins and contacts them itself (a shared n/p gate in a row cell).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, centred_1d, fit_1d, fit_cuts, grid_floor, grow_to_width
from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION, SIZE, SPACE, WIDTH, RuleTable
from obpcell.pcells import params as P

DEVICES = {
    "nfet_01v8": ("n", False),
    "pfet_01v8": ("p", False),
    "pfet_01v8_hvt": ("p", True),
}
MAX_W_NM = 100_000
MAX_L_NM = 20_000
MAX_NF = 64
MAX_SD_COLS = 8
MAX_GATE_CUTS = 64
GATE_CONTACTS = ("top", "bottom", "both", "none", "external")


class DeviceKind:
    """Polarity and threshold flavour of a PCell's `device` (a DEVICES key), shared by the
    single-FET and the diffusion-chain parameters."""
    device: str

    @property
    def polarity(self) -> str:
        return DEVICES[self.device][0]

    @property
    def hvt(self) -> bool:
        return DEVICES[self.device][1]


@dataclass(frozen=True)
class FetParams(DeviceKind):
    """Checked parameters, in dbu."""
    device: str
    w: int
    l: int
    nf: int
    share_left: bool
    share_right: bool
    sd_cols: int
    sd_rows: int
    gate_contact: str
    gate_cuts: int
    drain_metal: bool = True

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.device}"


def sd_rows_that_fit(rt: RuleTable, w_nm: int) -> int:
    cut, space = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    return len(fit_1d(0, w_nm, cut, space, rt.get(ENCLOSURE, "diff", "licon1")))


def fet_params(rt: RuleTable, device: str, w_um: float, l_um: float, nf: int = 1,
               share_left: bool = False, share_right: bool = False, sd_cols: int = 1,
               sd_rows: int | None = None, gate_contact: str = "top", gate_cuts: int = 2,
               drain_metal: bool = True) -> FetParams:
    """Check every parameter against the rules; raise PCellParameterError before any drawing."""
    pc = device if device in DEVICES else "fet"
    P.rule_table(pc, rt)
    P.choice("fet", "device", device, tuple(DEVICES))
    w = P.length_dbu(pc, "w_um", w_um, rt.get(WIDTH, "gate"), MAX_W_NM, rt.rule_id(WIDTH, "gate"))
    l = P.length_dbu(pc, "l_um", l_um, rt.get(WIDTH, "poly"), MAX_L_NM, rt.rule_id(WIDTH, "poly"))
    nf = P.count(pc, "nf", nf, 1, MAX_NF, "pcell")
    sd_cols = P.count(pc, "sd_cols", sd_cols, 1, MAX_SD_COLS, "pcell")
    fit = sd_rows_that_fit(rt, w)
    if sd_rows is None:
        sd_rows = fit
    P.count(pc, "sd_rows", sd_rows, 1, fit, f"{rt.rule_id(ENCLOSURE, 'diff', 'licon1')}/"
            f"{rt.rule_id(SPACE, 'licon1')} (rows that fit in w={w / 1000:.3f} um)")
    P.choice(pc, "gate_contact", gate_contact, GATE_CONTACTS)
    if gate_contact == "none" and nf > 1:
        raise P.PCellParameterError(pc, "gate_contact", gate_contact, "pcell",
                                    "'none' only with nf=1 (fingers must be joined)")
    gate_cuts = P.count(pc, "gate_cuts", gate_cuts, 1, MAX_GATE_CUTS, "pcell")
    for name, v in (("share_left", share_left), ("share_right", share_right), ("drain_metal", drain_metal)):
        if not isinstance(v, bool):
            raise P.PCellParameterError(pc, name, v, "pcell", "True or False")
    if nf == 1 and share_left and share_right:
        raise P.PCellParameterError(pc, "share_right", share_right, "pcell",
                                    "a single finger keeps at least one contacted side")
    if not drain_metal and nf > 2 and gate_contact != "external":
        raise P.PCellParameterError(pc, "drain_metal", drain_metal, "pcell",
                                    "False with nf > 2 only for gate_contact='external' (the row cell "
                                    "joins the drain strips itself)")
    return FetParams(device, w, l, nf, share_left, share_right, sd_cols, sd_rows, gate_contact, gate_cuts,
                     drain_metal)


def node_terminal(k: int) -> str:
    return "S" if k % 2 == 0 else "D"


def draw_fet(rt: RuleTable, p: FetParams) -> Geometry:
    """Geometry of a checked FET; labels S, D, G on its conductors (shared ends unlabelled)."""
    g = Geometry()
    cut, cs = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    colw = p.sd_cols * cut + (p.sd_cols - 1) * cs
    to_gate = rt.get(SPACE, "licon1@diff", "gate")
    sd_inner = max(colw + 2 * to_gate, rt.get(SPACE, "poly"))
    sd_end = max(to_gate + colw + rt.get(ENCLOSURE_ONE_DIR, "diff", "licon1"), rt.get(EXTENSION, "diff", "gate"))
    sd_shared = rt.get(EXTENSION, "diff", "gate")

    # x of each S/D region (lo, hi) and gate (lo, hi), left to right
    widths = []
    for k in range(p.nf + 1):
        if k == 0:
            widths.append(sd_shared if p.share_left else sd_end)
        elif k == p.nf:
            widths.append(sd_shared if p.share_right else sd_end)
        else:
            widths.append(sd_inner)
    regions, gates, x = [], [], 0
    for k, wd in enumerate(widths):
        regions.append((x, x + wd))
        x += wd
        if k < p.nf:
            gates.append((x, x + p.l))
            x += p.l
    diff = db.Box(0, 0, x, p.w)
    g.add("diff", diff)

    # S/D contacts: licon column(s) centred in each contacted region, rows centred in W
    rows_y = centred_1d(0, p.w, p.sd_rows, cut, cs)
    contacted = [k for k in range(p.nf + 1)
                 if not ((k == 0 and p.share_left) or (k == p.nf and p.share_right))]
    li_strips, m1_strips = {}, {}
    li_en = rt.get(ENCLOSURE, "li1", "licon1")
    li_en1 = rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    li_w = rt.get(WIDTH, "li1")
    for k in contacted:
        lo, hi = regions[k]
        if k == 0 and not p.share_left:
            x0 = hi - to_gate - colw
        elif k == p.nf and not p.share_right:
            x0 = lo + to_gate
        else:
            x0 = lo + grid_floor(((hi - lo) - colw) // 2)
        cols_x = [x0 + i * (cut + cs) for i in range(p.sd_cols)]
        cuts = [db.Box(cx, cy, cx + cut, cy + cut) for cy in rows_y for cx in cols_x]
        term = node_terminal(k)
        g.add_cuts(term, "licon1", cuts)
        arr = bbox_of(cuts)
        li = db.Box(arr.left - li_en, arr.bottom - li_en1, arr.right + li_en, arr.top + li_en1)
        li = grow_to_width(li, li_w, rt.min_length_for_area("li1", max(li.width(), li_w)))
        li_strips[k] = g.add("li1", li, net=term)
        if term == "D" and not p.drain_metal:
            continue
        # mcon + met1 on the strip
        mcons = fit_cuts(rt, "mcon", li, ("li1",))
        g.add_cuts(term, "mcon", mcons)
        ma = bbox_of(mcons)
        e4, e5 = rt.get(ENCLOSURE, "met1", "mcon"), rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
        m1 = db.Box(ma.left - e4, ma.bottom - e5, ma.right + e4, ma.top + e5)
        m1 = grow_to_width(m1, rt.get(WIDTH, "met1"), rt.min_length_for_area("met1", m1.width()))
        m1_strips[k] = m1

    # met1 straps where a terminal has more than one strip: S below, D above
    m1_sp = rt.get(SPACE, "met1")
    strap_w = rt.get(SIZE, "mcon") + 2 * rt.get(ENCLOSURE, "met1", "mcon")
    lo_all = min((b.bottom for b in m1_strips.values()), default=0)
    hi_all = max((b.top for b in m1_strips.values()), default=p.w)
    term_boxes: dict[str, list[db.Box]] = {}
    for term, ks in (("S", [k for k in contacted if k % 2 == 0]),
                     ("D", [k for k in contacted if k % 2 == 1 and k in m1_strips])):
        if not ks:
            continue
        if len(ks) == 1:
            b = m1_strips[ks[0]]
            g.add("met1", b, net=term)
            term_boxes[term] = [b]
            continue
        xl = min(m1_strips[k].left for k in ks)
        xr = max(m1_strips[k].right for k in ks)
        if term == "S":
            strap = db.Box(xl, lo_all - m1_sp - strap_w, xr, lo_all - m1_sp)
            for k in ks:
                g.add("met1", db.Box(m1_strips[k].left, strap.top, m1_strips[k].right, m1_strips[k].top), net=term)
        else:
            strap = db.Box(xl, hi_all + m1_sp, xr, hi_all + m1_sp + strap_w)
            for k in ks:
                g.add("met1", db.Box(m1_strips[k].left, m1_strips[k].bottom, m1_strips[k].right, strap.bottom),
                      net=term)
        g.add("met1", strap, net=term)
        term_boxes[term] = [strap]
    for term, boxes in term_boxes.items():
        g.label(term, "met1", boxes[0])
    d_li = [li_strips[k] for k in contacted if k % 2 == 1]
    if not p.drain_metal and d_li:
        g.label("D", "li1", min(d_li, key=lambda b: b.left))

    # gate poly and contacts
    ends = {"top": ("top",), "bottom": ("bottom",), "both": ("top", "bottom"), "none": (),
            "external": ()}[p.gate_contact]
    endcap = rt.get(EXTENSION, "poly", "diff")
    sd_li_top = max((b.top for b in li_strips.values()), default=p.w)
    sd_li_bot = min((b.bottom for b in li_strips.values()), default=0)
    sd_licon_top = rows_y[-1] + cut if contacted else p.w
    sd_licon_bot = rows_y[0] if contacted else 0
    bar = {}
    for side in ends:
        bar[side] = _gate_bar(rt, p, gates, side, g,
                              li_clear=(sd_li_top if side == "top" else p.w - sd_li_bot),
                              licon_clear=(sd_licon_top if side == "top" else p.w - sd_licon_bot))
    for glo, ghi in gates:
        y0 = bar["bottom"].top if "bottom" in bar else -endcap
        y1 = bar["top"].bottom if "top" in bar else p.w + endcap
        g.add("poly", db.Box(glo, min(y0, -endcap), ghi, max(y1, p.w + endcap)), net="G")
    if p.gate_contact == "none":  # an uncontacted gate is pinned on its end cap
        g.label("G", "poly", db.Box(gates[0][0], p.w, gates[0][1], p.w + endcap))

    # implants and wells
    imp = diff.enlarged(rt.get(ENCLOSURE, "nsdm", "diff"), rt.get(ENCLOSURE, "nsdm", "diff"))
    imp = grow_to_width(imp, rt.get(WIDTH, "nsdm"), rt.get(WIDTH, "nsdm"))
    g.add("nsdm" if p.polarity == "n" else "psdm", imp)
    if p.polarity == "p":
        nw = diff.enlarged(rt.get(ENCLOSURE, "nwell", "pdiff"), rt.get(ENCLOSURE, "nwell", "pdiff"))
        g.add("nwell", grow_to_width(nw, rt.get(WIDTH, "nwell"), rt.get(WIDTH, "nwell")))
    if p.hvt:
        core = bbox_of([diff] + [db.Box(a, 0, b, p.w) for a, b in gates])
        e = rt.get(ENCLOSURE, "hvtp", "gate")
        g.add("hvtp", grow_to_width(core.enlarged(e, e), rt.get(WIDTH, "hvtp"), rt.get(WIDTH, "hvtp")))
    return g


def _gate_bar(rt: RuleTable, p: FetParams, gates, side: str, g: Geometry,
              li_clear: int, licon_clear: int) -> db.Box:
    """Poly bar joining the fingers above (side='top') or below the diffusion, with its
    licon row, npc and li1 bar. Built above y=w and mirrored for the bottom."""
    cut = rt.get(SIZE, "licon1")
    e8, e8a = rt.get(ENCLOSURE, "poly", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "poly", "licon1")
    npc_en = rt.get(ENCLOSURE, "npc", "licon1@poly")
    # lowest licon bottom above the diffusion
    y = max(p.w + rt.get(SPACE, "licon1@poly", "diff"),
            li_clear + rt.get(SPACE, "li1"),
            licon_clear + rt.get(SPACE, "licon1@diff", "npc") + npc_en)
    if p.polarity == "p":
        y = max(y, p.w + rt.get(ENCLOSURE, "nsdm", "diff") + rt.get(SPACE, "licon1@poly", "psdm"))
    xl, xr = gates[0][0], gates[-1][1]
    need = p.gate_cuts * cut + (p.gate_cuts - 1) * rt.get(SPACE, "licon1") + 2 * e8
    if xr - xl < need:
        grow = need - (xr - xl)
        xl -= grid_floor(grow // 2)
        xr = xl + max(need, gates[-1][1] - xl)
    poly_bar = db.Box(xl, y - e8a, xr, y + cut + e8a)
    cuts = fit_cuts(rt, "licon1", poly_bar, ("poly", "li1"))
    if not cuts:  # pragma: no cover - the bar is sized for gate_cuts
        raise AssertionError("gate bar holds no cut")
    arr = bbox_of(cuts)
    li_en1 = rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    li_en = rt.get(ENCLOSURE, "li1", "licon1")
    li = db.Box(arr.left - li_en1, arr.bottom - li_en, arr.right + li_en1, arr.top + li_en)
    li = grow_to_width(li, rt.min_length_for_area("li1", li.height()), rt.get(WIDTH, "li1"))
    npc = grow_to_width(arr.enlarged(npc_en, npc_en), rt.get(WIDTH, "npc"), rt.get(WIDTH, "npc"))
    flip = db.Trans(db.Trans.M0, 0, p.w) if side == "bottom" else db.Trans()
    part = Geometry()
    part.add("poly", poly_bar)
    part.add_cuts("G", "licon1", cuts)
    part.add("li1", li, net="G")
    part.add("npc", npc)
    if side == "top" or p.gate_contact == "bottom":
        part.label("G", "li1", li)
    g.merge(part, flip)
    return poly_bar.transformed(flip)
