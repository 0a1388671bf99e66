"""A CMOS stage: an nfet below the well edge and a pfet above it sharing one gate.

Both FETs come from the PCell with `gate_contact="external"` and `drain_metal=False`;
the pfet is mirrored so that its source strap faces VPWR. Sources run to the rails on
met1, which is the only met1 a stage draws: the router needs the rest (the pin style of
docs/template.md). Every drain strip gets a li1 column from the nfet drain to the pfet drain
through the gap; the gate is contacted in the gap a li1 spacing left of the first drain
column (any number of fingers). A first stage's gate gets a li1 pin column on the pin grid
over the met1 tracks of the gap, as far left as the cell edge allows; an output that is a
pin gets its own column on the same grid, on the first grid column right of the gate's li1,
and a li1 bar at the gate contact's height joins it to every drain column (the drain
strips of a multi-finger device lie on the finger pitch, not on the pin grid). A tie stage
(nf 1 or 2) ties one drain to the gate on li1 and runs the other into the gap as its output.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, grid_floor, grow_to_width
from obpcell.pcells.fet import draw_fet, fet_params
from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION, SIZE, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate
from obpcell.cells.row import EDGE_LAYERS, CellFitError, edge_clearance, li_edge_keepout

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
    hvt: bool = False


@dataclass
class StageGeom:
    geom: Geometry
    gate_li: db.Box              # li1 over the gate licons, where a wire from the left lands
    pin_li: db.Box | None        # the gate's pin column (gate_pin stages)
    out_li: db.Box               # the output column (its pin column, if it has one)
    drain_x: int                 # centre of the stage's column on the pin grid: the output pin
                                 # column, else the gate pin column, else the first drain column


def draw_stage(rt: RuleTable, t: RowTemplate, cell: str, s: StageSpec, gate_pin: bool = False,
               out_pin: bool = False, grid_x: int | None = None) -> StageGeom:
    """The stage drawn from x = 0. `gate_pin`: its gate gets a pin column on the pin grid.
    `out_pin`: its output gets a pin column on the grid through `grid_x` (stage coordinates),
    or through the gate pin column when the stage has one."""
    if s.nf < 1 or (s.tie is not None and s.nf > 2):
        raise CellFitError(cell, f"stage nf={s.nf}: a row stage takes nf >= 1, a tie stage nf 1 or 2")
    n = draw_fet(rt, fet_params(rt, "nfet_01v8", s.wn_um, s.l_um, nf=s.nf, gate_contact="external",
                                drain_metal=False))
    pdev = "pfet_01v8_hvt" if s.hvt else "pfet_01v8"
    p = draw_fet(rt, fet_params(rt, pdev, s.wp_um, s.l_um, nf=s.nf, gate_contact="external",
                                drain_metal=False))
    wn, wp = n.bbox("diff").height(), p.bbox("diff").height()
    li_keep = li_edge_keepout(rt)

    # nfet as low as its li1, its diffusion (abutment with the row flipped about VGND, and
    # the select that ends at the row edge) and its poly end caps allow; the pfet mirrored
    # (M0 puts y = -y) and as high as the same rules allow under VPWR
    dev_keep = max(edge_clearance(rt, "diff"), rt.get(ENCLOSURE, "nsdm", "diff"),
                   edge_clearance(rt, "poly") + rt.get(EXTENSION, "poly", "diff"))
    yn = max([li_keep - b.bottom for b in n.shapes["li1"]] + [dev_keep])
    pm = p.transformed(db.Trans(db.Trans.M0, 0, 0))
    if s.hvt:
        _hvtp_over_gates(rt, pm)
    if s.hvt:   # hvtp keeps half its spacing from the row edge (the flipped row may be svt or hvt)
        dev_keep = max(dev_keep, edge_clearance(rt, "hvtp") + rt.get(ENCLOSURE, "hvtp", "gate"))
    yp = min([t.height - li_keep - b.top for b in pm.shapes["li1"]] + [t.height - dev_keep])
    g = Geometry()
    g.merge(n, db.Trans(0, yn), rename={"S": "VGND", "D": "_nd", "G": s.gate}, labels=False,
            skip_layers=DEVICE_IMPLANTS)
    g.merge(pm, db.Trans(0, yp), rename={"S": "VPWR", "D": "_pd", "G": s.gate}, labels=False,
            skip_layers=DEVICE_IMPLANTS)
    n_top, p_bot = yn + wn, yp - wp
    fit_and_strap(rt, t, cell, s, g, n_top, p_bot)

    if s.tie is None:
        return _inverter_stage(rt, t, cell, s, g, n_top, p_bot, gate_pin, out_pin, grid_x)
    gate_li = _gate_contact(rt, t, cell, s, g, x_gate=_drain_x(g) - t.site_w, n_top=n_top, p_bot=p_bot)
    li_sp = rt.get(SPACE, "li1")
    nd_li, pd_li = g.net_boxes("_nd", "li1")[0], g.net_boxes("_pd", "li1")[0]
    pin_li = None
    if gate_pin:
        n_li_top, p_li_bot = _device_li(g, n_top, p_bot)
        col = _track_column(rt, t, cell, s.gate, gate_li.center().x, n_li_top + li_sp, p_li_bot - li_sp)
        pin_li = g.add("li1", col + gate_li, net=s.gate)
    if s.tie == "hi":        # nfet drain to the gate (diode), pfet drain down into the gap is the output
        g.add("li1", db.Box(nd_li.left, nd_li.bottom, nd_li.right, gate_li.top), net="_nd")
        g.add("li1", db.Box(gate_li.left, gate_li.bottom, nd_li.right, gate_li.top), net="_nd")
        out_li = g.add("li1", db.Box(pd_li.left, gate_li.top + li_sp, pd_li.right, pd_li.top), net="_pd")
        _rename(g, "_nd", s.gate)
    else:                    # "lo": pfet drain to the gate, nfet drain up into the gap is the output
        g.add("li1", db.Box(pd_li.left, gate_li.bottom, pd_li.right, pd_li.top), net="_pd")
        g.add("li1", db.Box(gate_li.left, gate_li.bottom, pd_li.right, gate_li.top), net="_pd")
        out_li = g.add("li1", db.Box(nd_li.left, nd_li.bottom, nd_li.right, gate_li.bottom - li_sp), net="_nd")
        _rename(g, "_pd", s.gate)
    _rename(g, "_nd" if s.tie != "hi" else "_pd", s.out)
    _check_tracks(rt, t, cell, s.out, out_li)
    return StageGeom(g, gate_li, pin_li, out_li, _drain_x(g, s.out))


def _inverter_stage(rt: RuleTable, t: RowTemplate, cell: str, s: StageSpec, g: Geometry, n_top: int,
                    p_bot: int, gate_pin: bool, out_pin: bool, grid_x: int | None) -> StageGeom:
    """Gate contact, pin columns and drain columns of an inverting stage. The gate contact
    sits as far right as the first drain column allows (a li1 spacing short of it), so that
    it sticks out of the devices no more than it must; the gate pin column lies on the grid
    as far left as the cell edge allows; the output pin column on the first grid column
    right of the gate's li1. Every drain strip gets a column from the nfet to the pfet, and
    a li1 bar at the gate contact's height joins them and the output pin column."""
    li_sp = rt.get(SPACE, "li1")
    hw = rt.get(WIDTH, "li1") // 2 + rt.get(ENCLOSURE, "li1", "mcon")
    nd_all = sorted(g.net_boxes("_nd", "li1"), key=lambda b: b.left)
    pd_all = sorted(g.net_boxes("_pd", "li1"), key=lambda b: b.left)
    d_left = min(b.left for b in nd_all + pd_all)
    x_try = d_left - t.site_w
    trial = _gate_contact(rt, t, cell, s, g.transformed(db.Trans()), x_gate=x_try, n_top=n_top, p_bot=p_bot)
    gate_li = _gate_contact(rt, t, cell, s, g, x_gate=x_try + d_left - li_sp - trial.right,
                            n_top=n_top, p_bot=p_bot)
    n_li_top, p_li_bot = _device_li(g, n_top, p_bot)
    gap_lo, gap_hi = n_li_top + li_sp, p_li_bot - li_sp
    pin_li, x_pin = None, None
    if gate_pin:
        edge = min(b.left - edge_clearance(rt, lname) for lname in EDGE_LAYERS for b in g.shapes.get(lname, []))
        x_pin = min(edge + t.pin_x0, d_left - li_sp - hw)
        col = _gap_column(rt, t, cell, s, s.gate, x_pin, gap_lo, gap_hi)
        pin_li = g.add("li1", col + gate_li, net=s.gate)
    cols = [g.add("li1", db.Box(nb.left, nb.bottom, pb.right, pb.top), net="_nd")
            for nb, pb in zip(nd_all, pd_all)]
    out_li, x_out = cols[0], (x_pin if gate_pin else cols[0].center().x)
    if out_pin:
        grid = x_pin if gate_pin else grid_x
        if grid is None:
            raise CellFitError(cell, f"stage {s.gate}->{s.out}: an output pin column needs the pin grid")
        lo = max(b.right for b in ([gate_li] + ([pin_li] if pin_li else []))) + li_sp + hw
        x_out = grid + -(-(lo - grid) // t.site_w) * t.site_w
        col = _gap_column(rt, t, cell, s, s.out, x_out, gap_lo, gap_hi)
        for c in cols:        # a drain column closer than li.3: one shape, no notch between
            if 0 < col.left - c.right < li_sp or 0 < c.left - col.right < li_sp:
                col = db.Box(min(col.left, c.left), col.bottom, max(col.right, c.right), col.top)
        out_li = g.add("li1", col, net="_nd")
    joined = cols + ([out_li] if out_pin else [])
    if len(joined) > 1:
        g.add("li1", db.Box(min(b.left for b in joined), gate_li.bottom, max(b.right for b in joined),
                            gate_li.top), net="_nd")
    _rename(g, "_pd", s.out)
    _rename(g, "_nd", s.out)
    _check_tracks(rt, t, cell, s.out, out_li)
    return StageGeom(g, gate_li, pin_li, out_li, x_out)


def fit_and_strap(rt: RuleTable, t: RowTemplate, cell: str, s, g: Geometry, n_top: int, p_bot: int) -> None:
    """Refuse devices that cross the well edge's rules; run the source straps to the rails.
    Shared by the inverter stage and the multi-input logic stage."""
    if n_top > t.well_y - rt.get(SPACE, "ndiff", "nwell"):
        raise CellFitError(cell, f"nfet w={s.wn_um} um: its diffusion top {n_top / 1000:.3f} um passes "
                                 f"{rt.rule_id(SPACE, 'ndiff', 'nwell')} below the well edge at "
                                 f"{t.well_y / 1000:.2f} um; the devices do not fit the row")
    if p_bot < t.well_y + rt.get(ENCLOSURE, "nwell", "pdiff"):
        raise CellFitError(cell, f"pfet w={s.wp_um} um: its diffusion bottom {p_bot / 1000:.3f} um is "
                                 f"inside {rt.rule_id(ENCLOSURE, 'nwell', 'pdiff')} of the well edge; "
                                 f"the devices do not fit the row")
    for b in list(g.net_boxes("VGND", "met1")):
        g.add("met1", db.Box(b.left, 0, b.right, b.top), net="VGND")
    for b in list(g.net_boxes("VPWR", "met1")):
        g.add("met1", db.Box(b.left, b.bottom, b.right, t.height), net="VPWR")


def _gap_column(rt: RuleTable, t: RowTemplate, cell: str, s: StageSpec, net: str, x: int, lo: int,
                hi: int) -> db.Box:
    """A pin column in the gap; too wide devices are named if the gap is too short for it."""
    half = rt.get(SIZE, "mcon") // 2
    if len([y for y in t.pin_ys() if y - half >= lo and y + half <= hi]) < 2:
        raise CellFitError(cell, f"stage {s.gate}->{s.out} nfet w={s.wn_um} um / pfet w={s.wp_um} um (nf={s.nf}): "
                                 f"the gap between the devices, {lo / 1000:.3f}..{hi / 1000:.3f} um clear of "
                                 f"their li1, holds fewer than 2 met1 tracks for pin {net}; the pin style needs 2")
    return _track_column(rt, t, cell, net, x, lo, hi)


def _hvtp_over_gates(rt: RuleTable, p: Geometry) -> None:
    """hvtp.3 asks hvtp to enclose the pfet's gates, not its source/drain ends: trimming the
    band to the gates in x keeps it off the cell edges' hvtp clearance, so the hvt twin is no
    wider than its svt cell. Its extent in y (over the diffusion) stays as the PCell drew it."""
    e = rt.get(ENCLOSURE, "hvtp", "gate")
    gates = p.net_boxes("G", "poly")
    band = bbox_of(p.shapes["hvtp"])
    p.shapes["hvtp"] = [grow_to_width(db.Box(min(b.left for b in gates) - e, band.bottom,
                                             max(b.right for b in gates) + e, band.top),
                                      rt.get(WIDTH, "hvtp"), rt.get(WIDTH, "hvtp"))]


def _drain_x(g: Geometry, net: str = "_nd") -> int:
    """Centre of the pin's drain column: the leftmost nfet drain strip (the lowest li1 of the net)."""
    return min(g.net_boxes(net, "li1"), key=lambda b: (b.bottom, b.left)).center().x


def _device_li(g: Geometry, n_top: int, p_bot: int) -> tuple[int, int]:
    """Top of the nfet's li1 strips and bottom of the pfet's: the edges of the gap."""
    n_li_top = max(b.top for b in g.shapes["li1"] if b.bottom < n_top)
    p_li_bot = min(b.bottom for b in g.shapes["li1"] if b.top > p_bot)
    return n_li_top, p_li_bot


def _track_column(rt: RuleTable, t: RowTemplate, cell: str, net: str, x: int, lo: int, hi: int) -> db.Box:
    """A li1 column at x over every met1 track whose landing (an mcon-sized li1 square)
    fits in [lo, hi]: the router's access points on the pin."""
    half = rt.get(SIZE, "mcon") // 2
    ys = [y for y in t.pin_ys() if y - half >= lo and y + half <= hi]
    if len(ys) < 2:
        raise CellFitError(cell, f"pin {net}: the gap between the devices holds {len(ys)} met1 track(s) "
                                 f"at x {x / 1000:.3f} um; the pin style needs 2")
    hw = rt.get(WIDTH, "li1") // 2 + rt.get(ENCLOSURE, "li1", "mcon")
    return db.Box(x - hw, ys[0] - half, x + hw, ys[-1] + half)


def _check_tracks(rt: RuleTable, t: RowTemplate, cell: str, net: str, box: db.Box, need: int = 2) -> None:
    half = rt.get(SIZE, "mcon") // 2
    ys = [y for y in t.pin_ys() if box.bottom <= y - half and y + half <= box.top]
    if len(ys) < need:
        raise CellFitError(cell, f"pin {net}: its li1 column {box.bottom / 1000:.3f}..{box.top / 1000:.3f} um "
                                 f"covers {len(ys)} met1 track(s); the pin style needs {need}")


def _gate_contact(rt: RuleTable, t: RowTemplate, cell: str, s: StageSpec, g: Geometry, x_gate: int,
                  n_top: int, p_bot: int, li_limits: tuple[int, int] | None = None) -> db.Box:
    """Two poly licons in the gap, centred on the pin column x_gate one pin pitch left of the
    drain: stacked if the gap allows, else side by side towards the left (never under the
    drain column). A poly strap joins them to every finger. `li_limits` replaces the li1
    edges of the gap (another net's li1 band runs along it there). Returns the li1 over the cuts."""
    cut, c_sp = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    npc_en = rt.get(ENCLOSURE, "npc", "licon1@poly")
    li_e0, li_e1 = rt.get(ENCLOSURE, "li1", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    e8, e8a = rt.get(ENCLOSURE, "poly", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "poly", "licon1")
    li_sp = rt.get(SPACE, "li1")
    n_li_top, p_li_bot = li_limits or _device_li(g, n_top, p_bot)
    n_licon_top = max(b.top for b in g.shapes["licon1"] if b.top <= n_top)
    p_licon_bot = min(b.bottom for b in g.shapes["licon1"] if b.bottom >= p_bot)

    def bounds(li_ey: int) -> tuple[int, int]:
        lo = max(n_top + rt.get(SPACE, "licon1@poly", "diff"), n_li_top + li_sp + li_ey,
                 n_licon_top + rt.get(SPACE, "licon1@diff", "npc") + npc_en)
        hi = min(p_bot - max(rt.get(SPACE, "licon1@poly", "diff"),
                             rt.get(ENCLOSURE, "nsdm", "diff") + rt.get(SPACE, "licon1@poly", "psdm")),
                 p_li_bot - li_sp - li_ey, p_licon_bot - rt.get(SPACE, "licon1@diff", "npc") - npc_en)
        return lo, hi

    x0 = x_gate - cut // 2
    lo, hi = bounds(li_e1)
    pair = 2 * cut + c_sp
    if hi - lo >= pair:                       # stacked, li1 and poly long in y
        y0 = lo + grid_floor((hi - lo - pair) // 2)
        cuts = [db.Box(x0, y, x0 + cut, y + cut) for y in (y0, y0 + cut + c_sp)]
        (px, py), (lx, ly) = (e8, e8a), (li_e0, li_e1)
    else:                                     # side by side, long in x
        lo, hi = bounds(li_e0)
        if hi - lo < cut:
            raise CellFitError(cell, f"no room for the gate contact between the devices "
                                     f"({(hi - lo) / 1000:.3f} um, need {cut / 1000:.3f} um)")
        y0 = lo + grid_floor((hi - lo - cut) // 2)
        cuts = [db.Box(x, y0, x + cut, y0 + cut) for x in (x0 - cut - c_sp, x0)]
        (px, py), (lx, ly) = (e8a, e8), (li_e1, li_e0)
    arr = bbox_of(cuts)
    pad = db.Box(arr.left - px, arr.bottom - py, arr.right + px, arr.top + py)
    gates = sorted(g.net_boxes(s.gate, "poly"), key=lambda b: b.left)
    g.add("poly", db.Box(min(pad.left, gates[0].left), pad.bottom, max(pad.right, gates[-1].right), pad.top),
          net=s.gate)
    for gb in gates:
        g.add("poly", db.Box(gb.left, n_top, gb.right, p_bot), net=s.gate)
    g.add_cuts(s.gate, "licon1", cuts)
    g.add("npc", grow_to_width(arr.enlarged(npc_en, npc_en), rt.get(WIDTH, "npc"), rt.get(WIDTH, "npc")))
    li = grow_to_width(db.Box(arr.left - lx, arr.bottom - ly, arr.right + lx, arr.top + ly),
                       rt.get(WIDTH, "li1"), rt.get(WIDTH, "li1"))
    return g.add("li1", li, net=s.gate)


def _rename(g: Geometry, old: str, new: str) -> None:
    g.nets.setdefault(new, []).extend(g.nets.pop(old, []))
    if old in g.cuts:
        per = g.cuts.setdefault(new, {})
        for k, v in g.cuts.pop(old).items():
            per[k] = per.get(k, 0) + v
