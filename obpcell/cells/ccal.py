"""The CCAL gate family: single-rail clocked CMOS adiabatic logic on the power clocks VPC/VPCB.

Reading of the published topology (Single-Rail Adiabatic Logic for Energy-Efficient and
CPA-Resistant Cryptographic Circuit in Low-Frequency Medical Devices, Sec. III-A, Fig. 6, and
../shared/notes/ccal-study.md, candidate A): the ordinary CMOS pull-up network runs from the
virtual supply VP to the output and the pull-down network from the output to the virtual
ground VN; the header M1 (pfet, VPC -> VP, gate VPCB) and the footer M2 (nfet, VN -> VPCB,
gate VPC) are both on only while VPC - VPCB exceeds a threshold (the evaluation half), so the
output follows the logic then and is held on its load for the rest of the period. Bodies sit
on the DC wells (pfets VPB, nfets VNB, through the tap cells); no device source touches
VPWR or VGND, whose met1 rails stay for abutment.

Each stage is a logic stage of `obpcell.cells.logic` whose rails are VN/VP (their nodes on met1,
joined by a met1 bar along the row's outer edge) and a header/footer block beside it, on the
stage's left (`side`) or right: M1 in the p row and M2 in the n row, each one gate of the
diffusion-chain PCell, their drains joined to VP and VN by the bars. Each device's gate is the
other's source net, so the two gate contacts are split (never one poly across the gap): M1's
poly runs along the p row's gap edge to a pad beyond M2's source, M2's along the n row's edge to
a pad beyond M1's source; each source climbs (VPCB) or drops (VPC) on a li1 column to its pad,
where a via stack (two mcons, two vias) lands on the template's met2 track. The met2 tracks
cross the whole cell (`obpcell.template.pclock_tracks`), so abutted CCAL cells join them.

A gate of several stages puts every stage on the same VPC/VPCB pair (same phase: stages ripple
within the evaluation half, the study's section 5.3), each with its own header and footer: no
virtual supply is shared or left floating between stages. The first stage's block stands on
its left, the last one's on its right, so that the nets between stages never cross a block.

These cells have no Liberty (no NLDM arc describes an output that follows the power clock):
they are signed off with the library (`signoff_cells`) but are not in `CELLS`, which the
characterisation, synthesis, gcd and the routed block's CMOS chains read. The routed block
takes them from here, LEF only, into rows of their own (flow/platform/obpcell/pclock.tcl).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.cells.library import PREFIX, CellSpec, Pin
from obpcell.cells.logic import LogicStageSpec, draw_logic_stage, virtual_rail_bar
from obpcell.cells.row import CellFitError, edge_clearance, li_edge_keepout, rail_keepout
from obpcell.cells.stage import DEVICE_IMPLANTS, StageGeom
from obpcell.geometry import Geometry, bbox_of, grid_floor
from obpcell.pcells.chain import chain_params, draw_chain
from obpcell.pcells.via_stack import draw_via_stack, via_stack_params
from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION, SIZE, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate

FAMILY = "ccal"
SIDES = ("left", "right")


@dataclass(frozen=True)
class CcalStageSpec(LogicStageSpec):
    """A logic stage between the virtual rails VN/VP with its header M1 and footer M2 beside it."""
    rails: tuple[str, str] = ("VN", "VP")
    # pfet_01v8_hvt pull-ups and header: with pfet_01v8 the leakage through the off pfets into
    # the falling VPC eats the held '1' (nand2 kept 0.121 V of margin at ss, 50 kHz, on its 2N2P
    # generator, under the specification's ccal.hold_margin_v); hvt keeps 0.24 V (`make ccal`)
    hvt: bool = True
    side: str = "left"              # where the header/footer block stands
    w_header_um: float = 1.0        # M1, pfet VPC -> VP, gate VPCB
    w_footer_um: float = 0.65       # M2, nfet VN -> VPCB, gate VPC

    def draw(self, rt: RuleTable, t: RowTemplate, cell: str, **kw) -> StageGeom:
        return draw_ccal_stage(rt, t, cell, self, **kw)

    def extra_devices(self, index: int) -> list[tuple[str, str, str, str, str, float]]:
        """(name, drain, gate, source, polarity, w_um) of the header and the footer."""
        vn, vp = self.rails
        return [(f"MH{index}", vp, "VPCB", "VPC", "p", self.w_header_um),
                (f"MF{index}", vn, "VPC", "VPCB", "n", self.w_footer_um)]


def draw_ccal_stage(rt: RuleTable, t: RowTemplate, cell: str, s: CcalStageSpec, **kw) -> StageGeom:
    """The logic stage (as `draw_logic_stage` draws it, with the same keywords) and its
    header/footer block a stage gap to its `side`, the block's drains joined to the stage's
    VP and VN bars."""
    if s.side not in SIDES:
        raise CellFitError(cell, f"CCAL stage {s.pulldown}: side {s.side!r} is not one of {SIDES}")
    sg = draw_logic_stage(rt, t, cell, s, **kw)
    g = sg.geom
    blk = clock_block(rt, t, cell, s)
    layers = ("diff", "poly", "li1", "met1", "npc")
    gap = max(rt.get(SPACE, l) for l in layers)
    lb = g.bbox(*layers)
    if s.side == "left":
        dx = lb.left - gap - blk.bbox(*layers).right
        blk = blk.transformed(db.Trans(dx, 0))
    else:
        m = blk.transformed(db.Trans(db.Trans.M90, 0, 0))
        blk = m.transformed(db.Trans(lb.right + gap - m.bbox(*layers).left, 0))
    g.merge(blk, labels=False)
    lo_m1, hi_m1 = rail_keepout(rt, t)
    w = rt.get(WIDTH, "met1")
    for net, (y0, y1) in ((s.rails[0], (lo_m1, lo_m1 + w)), (s.rails[1], (hi_m1 - w, hi_m1))):
        bars = [b for b in g.net_boxes(net, "met1") if b.bottom == y0 and b.top == y1]
        own = next(b for b in bars if b.left >= lb.left and b.right <= lb.right)   # the logic stage's bar
        g.add("met1", db.Box(min(b.left for b in bars), y0, max(b.right for b in bars), y1), net=net)
        # the net's name on the logic stage's side (a text, no port): a cut between the block
        # and the networks leaves the named part on the networks
        g.label(net, "met1", own, pin=False)
    return StageGeom(g, sg.gate_li, sg.pin_li, sg.out_li, sg.drain_x)


def clock_block(rt: RuleTable, t: RowTemplate, cell: str, s: CcalStageSpec) -> Geometry:
    """M1 and M2 drawn for a block on the stage's left (mirrored for the right), x = 0 at
    M1's source. Columns on the site pitch: p row VPC (c0) -M1- VP (c1); n row VN (c1) -M2-
    VPCB (c2). VPC's li1 column drops from c0 and VPCB's climbs from c2; M2's gate pad sits
    left of c0 near the VPC track, M1's right of c2 near the VPCB track, each a poly spacing
    clear of the other device's gate, so their straps (along the n and the p row's gap edge)
    never meet."""
    vn, vp = s.rails
    pitch = t.site_w
    li_keep = li_edge_keepout(rt)
    lo_m1, hi_m1 = rail_keepout(rt, t)
    n = draw_chain(rt, chain_params(rt, "nfet_01v8", s.w_footer_um, s.l_um, pitch / 1000, (vn, "VPCB"),
                                    ("met1", "li1")))
    p = draw_chain(rt, chain_params(rt, "pfet_01v8_hvt" if s.hvt else "pfet_01v8", s.w_header_um, s.l_um,
                                    pitch / 1000, ("VPC", vp), ("li1", "met1")))
    pm = p.transformed(db.Trans(db.Trans.M0, 0, 0))
    dev_keep = max(edge_clearance(rt, "diff"), rt.get(ENCLOSURE, "nsdm", "diff"),
                   edge_clearance(rt, "poly") + rt.get(EXTENSION, "poly", "diff"))
    yn = max([li_keep - b.bottom for b in n.shapes["li1"]] + [dev_keep] +
             [lo_m1 - b.bottom for b in n.net_boxes(vn, "met1")])
    if s.hvt:   # hvtp keeps half its spacing from the row edge, as the logic stage's
        dev_keep = max(dev_keep, edge_clearance(rt, "hvtp") + rt.get(ENCLOSURE, "hvtp", "gate"))
    yp = min([t.height - li_keep - b.top for b in pm.shapes["li1"]] + [t.height - dev_keep] +
             [hi_m1 - b.top for b in pm.net_boxes(vp, "met1")])
    g = Geometry()
    g.merge(n, db.Trans(pitch, yn), rename={"G0": "VPC"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    g.merge(pm, db.Trans(0, yp), rename={"G0": "VPCB"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    n_top = yn + n.bbox("diff").height()
    p_bot = yp - p.bbox("diff").height()
    if n_top > t.well_y - rt.get(SPACE, "ndiff", "nwell") or p_bot < t.well_y + rt.get(ENCLOSURE, "nwell", "pdiff"):
        raise CellFitError(cell, f"CCAL header w={s.w_header_um} um / footer w={s.w_footer_um} um: "
                                 f"the devices do not fit the row beside the well edge")
    virtual_rail_bar(rt, g, vn, lo_m1)
    virtual_rail_bar(rt, g, vp, hi_m1 - rt.get(WIDTH, "met1"))

    poly_sp, poly_diff = rt.get(SPACE, "poly"), rt.get(SPACE, "poly", "diff")
    strap = rt.get(WIDTH, "poly")
    g_m1 = g.net_boxes("VPCB", "poly")[0]        # M1's gate (p row)
    g_m2 = g.net_boxes("VPC", "poly")[0]         # M2's gate (n row)
    pad_half = rt.get(SIZE, "licon1") // 2 + rt.get(ENCLOSURE, "poly", "licon1")
    # M2's pad left of c0, M1's right of c2, each a poly spacing from the other gate
    x_m2 = grid_floor(g_m1.left - poly_sp - pad_half)
    x_m1 = -grid_floor(-(g_m2.right + poly_sp + pad_half))
    x_m1 = max(x_m1, 2 * pitch)
    y_vpc, y_vpcb = t.track_y(t.vpc_track), t.track_y(t.vpcb_track)
    # straps along the gap's edges: M2's above the n row, M1's below the p row
    s2 = db.Box(x_m2 - pad_half, n_top + poly_diff, g_m2.right, n_top + poly_diff + strap)
    s1 = db.Box(g_m1.left, p_bot - poly_diff - strap, x_m1 + pad_half, p_bot - poly_diff)
    if s1.bottom - s2.top < poly_sp:
        raise CellFitError(cell, f"CCAL header/footer: the gate straps are {(s1.bottom - s2.top) / 1000:.3f} um "
                                 f"apart, {rt.rule_id(SPACE, 'poly')} needs {poly_sp / 1000:.3f} um")
    for box, gate in ((s2, g_m2), (s1, g_m1)):
        net = "VPC" if gate is g_m2 else "VPCB"
        g.add("poly", box, net=net)
        g.add("poly", db.Box(gate.left, min(gate.bottom, box.bottom), gate.right, max(gate.top, box.top)), net=net)
    src_vpc = g.net_boxes("VPC", "li1")[0]      # M1's source strip (c0)
    src_vpcb = g.net_boxes("VPCB", "li1")[0]    # M2's source strip (c2)
    _pad(rt, g, "VPC", x_m2, y_vpc, s2, src_vpc, n_top, p_bot)
    _pad(rt, g, "VPCB", x_m1, y_vpcb, s1, src_vpcb, n_top, p_bot)
    return g


def _pad(rt: RuleTable, g: Geometry, net: str, x: int, y: int, strap: db.Box, src_li: db.Box,
         n_top: int, p_bot: int) -> None:
    """A gate pad at (x, near y): two licons stacked on a poly pad joined to the strap; a
    li1 column from the source strip `src_li` to it; a via stack li1 -> met2 (two mcons,
    two vias) centred on y, the power-clock track."""
    cut, c_sp = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    e8, e8a = rt.get(ENCLOSURE, "poly", "licon1"), rt.get(ENCLOSURE_ONE_DIR, "poly", "licon1")
    li_e1 = rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1")
    npc_en = rt.get(ENCLOSURE, "npc", "licon1@poly")
    pair = 2 * cut + c_sp
    # the licon pair centred on the track (the pad's poly reaches the strap)
    y0 = grid_floor(y - pair // 2)
    cuts = [db.Box(x - cut // 2, yy, x - cut // 2 + cut, yy + cut) for yy in (y0, y0 + cut + c_sp)]
    arr = bbox_of(cuts)
    pad = db.Box(arr.left - e8, arr.bottom - e8a, arr.right + e8, arr.top + e8a)
    g.add("poly", db.Box(pad.left, min(pad.bottom, strap.bottom), pad.right, max(pad.top, strap.top)), net=net)
    g.add_cuts(net, "licon1", cuts)
    g.add("npc", arr.enlarged(npc_en, npc_en))
    li_pad = g.add("li1", db.Box(arr.left, arr.bottom - li_e1, arr.right, arr.top + li_e1), net=net)
    # the via stack centred on the pad in x and on the track in y
    vs = draw_via_stack(rt, via_stack_params(rt, "li1", "met2", cuts_x=2, cuts_y=1, net=net))
    fp = vs.bbox("li1")
    vx = grid_floor(x - fp.width() // 2) - fp.left
    vy = grid_floor(y - fp.height() // 2) - fp.bottom
    stack = vs.transformed(db.Trans(vx, vy))
    g.merge(stack, labels=False)
    for lname, boxes in stack.shapes.items():
        if lname in ("li1", "met1", "met2"):
            for b in boxes:
                g.nets.setdefault(net, []).append((lname, b))
    # li1 from the source strip to the pad and the stack
    col_lo = min(src_li.bottom, li_pad.bottom)
    col_hi = max(src_li.top, li_pad.top)
    g.add("li1", db.Box(src_li.left, col_lo, src_li.right, col_hi), net=net)
    g.add("li1", db.Box(min(src_li.left, li_pad.left), li_pad.bottom, max(src_li.right, li_pad.right), li_pad.top),
          net=net)


# ------------------------------------------------------------------ the family
WN, WP = 0.65, 1.0        # logic nfet / pfet: two licons per node (the CMOS inv_1's pair)
W_XOR = (0.42, 0.42)      # xor2/xnor2: every device, header and footer included (hold margin)


def _ccal(name: str, ins: str, function: str, stages) -> CellSpec:
    pins = tuple(Pin(i, "INPUT", "SIGNAL") for i in ins) + (Pin("Y", "OUTPUT", "SIGNAL"),)
    return CellSpec(f"{PREFIX}ccal_{name}", "stages", "CORE", pins, {"Y": function}, tuple(stages), family=FAMILY)


C = CcalStageSpec
CCAL_CELLS: dict[str, CellSpec] = {s.name: s for s in (
    _ccal("inv_1", "A", "!A", (C("A", WN, WP),)),
    # two inverters on the same VPC/VPCB, each with its own header and footer
    _ccal("buf_1", "A", "A", (C("A", WN, WP, out="n1"), C("n1", WN, WP, side="right"))),
    _ccal("nand2_1", "AB", "!(A&B)", (C(("s", "A", "B"), WN, WP),)),
    _ccal("nor2_1", "AB", "!(A|B)", (C(("p", "A", "B"), WN, WP),)),
    # xor2 = aoi21(A, B, nor2(A, B)); xnor2 = oai21(A, B, nand2(A, B)): the inner stage has its
    # own header and footer, so no supply node is shared between the two levels. A and B change
    # in the hold half while n1 (gate capacitance only) and the second stage's floating VP/VN and
    # series nodes share charge with the held output, and n1's held levels (0.6 / 1.1 V) leave the
    # second stage's n1 devices weakly on: every device at 0.42 um keeps those nodes small (at
    # 0.65/1.0 um the held '0' of xor2 rose to 0.767 V at tt, 125 kHz); the pfets are hvt as in
    # every CCAL stage (with svt the held '1' of xnor2 fell to 1.048 V at tt, 50 kHz, header
    # leakage into VPC; tests/cases/ccal_hold_check.py)
    _ccal("xor2_1", "AB", "(A&!B)|(!A&B)",
          (C(("p", "A", "B"), *W_XOR, out="n1", w_header_um=W_XOR[1], w_footer_um=W_XOR[0]),
           C(("p", ("s", "A", "B"), "n1"), *W_XOR, side="right", w_header_um=W_XOR[1], w_footer_um=W_XOR[0]))),
    _ccal("xnor2_1", "AB", "(A&B)|(!A&!B)",
          (C(("s", "A", "B"), *W_XOR, out="n1", w_header_um=W_XOR[1], w_footer_um=W_XOR[0]),
           C(("s", ("p", "A", "B"), "n1"), *W_XOR, side="right", w_header_um=W_XOR[1], w_footer_um=W_XOR[0]))),
)}
