"""The obpcell row cells, each one description from which GDS, LEF, Verilog and CDL come.

A `CellSpec` says what the cell is (pins, function, LEF class) and how it is drawn
(a list of CMOS stages, or a special body: tap, fill, decap). `build_cell` turns a spec
into geometry in the row template; `devices` lists its transistors for the CDL view.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, fit_cuts
from obpcell.pcells.fet import draw_fet, fet_params
from obpcell.pcells.tap import li_over_cuts
from obpcell.rules import GRID_NM, ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate, frame, pclock_tracks
from obpcell.cells.row import CellFitError, check_clearances, edge_clearance, li_edge_keepout, place_in_frame, rail_keepout
from obpcell.cells.stage import DEVICE_IMPLANTS, StageGeom, StageSpec, draw_stage
from obpcell.cells import logic, route
from obpcell.cells.logic import LogicStageSpec
from obpcell.cells.flops import DRIVES as FLOP_DRIVES, FLOPS, Sequential

PREFIX = "obpcell__"
HVT_SUFFIX = "_hvt"       # low-leakage flavour of a CMOS cell (pfet_01v8_hvt pull-ups)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str      # INPUT, OUTPUT, INOUT
    use: str            # SIGNAL, POWER, GROUND


POWER_PINS = (Pin("VGND", "INOUT", "GROUND"), Pin("VNB", "INOUT", "GROUND"),
              Pin("VPB", "INOUT", "POWER"), Pin("VPWR", "INOUT", "POWER"))
RAIL_PINS = (Pin("VGND", "INOUT", "GROUND"), Pin("VPWR", "INOUT", "POWER"))
# a CCAL cell's power clocks, on the template's met2 tracks (`template.pclock_tracks`)
PCLOCK_PINS = (Pin("VPC", "INOUT", "POWER"), Pin("VPCB", "INOUT", "POWER"))


@dataclass(frozen=True)
class Device:
    """One transistor of the cell, as the CDL view lists it."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                               # "stages", "tap", "fill", "decap"
    lef_class: str                          # CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH ...
    signal_pins: tuple[Pin, ...] = ()
    function: dict[str, str] = field(default_factory=dict)   # output -> Liberty-style expression
    stages: tuple[StageSpec, ...] = ()
    sites: int | None = None                # fixed width; None = as narrow as the devices allow
    decap_w_um: float = 0.0
    decap_l_um: float = 0.0
    sequential: Sequential | None = None    # a flip-flop or latch: its state IQ drives the outputs
    family: str = "cmos"                    # "ccal": clocked adiabatic, on the power clocks VPC/VPCB

    @property
    def power_clocked(self) -> bool:
        return self.family == "ccal"

    @property
    def pins(self) -> tuple[Pin, ...]:
        if self.power_clocked:
            return self.signal_pins + POWER_PINS[:3] + PCLOCK_PINS + POWER_PINS[3:]
        return self.signal_pins + (RAIL_PINS if self.kind == "tap" else POWER_PINS)


def stage_devices(s: StageSpec | LogicStageSpec, index: int) -> list[Device]:
    out = []
    pmodel = "sky130_fd_pr__pfet_01v8_hvt" if s.hvt else "sky130_fd_pr__pfet_01v8"
    if isinstance(s, LogicStageSpec):
        devs = logic.stage_devices(s, index)
        extra = s.extra_devices(index)
        ren = _internal_names(s, index, {n for _, d, _, src, *_ in devs + extra for n in (d, src)})
        for name, d, g, src, pol, *w in devs + extra:
            out.append(Device(name, ren.get(d, d), g, ren.get(src, src), "VNB" if pol == "n" else "VPB",
                              "sky130_fd_pr__nfet_01v8" if pol == "n" else pmodel,
                              w[0] if w else s.wn_um if pol == "n" else s.wp_um, s.l_um))
        return out
    n_d = s.gate if s.tie == "hi" else s.out
    p_d = s.gate if s.tie == "lo" else s.out
    for f in range(s.nf):
        out.append(Device(f"MN{index}_{f}", n_d, s.gate, "VGND", "VNB", "sky130_fd_pr__nfet_01v8", s.wn_um, s.l_um))
        out.append(Device(f"MP{index}_{f}", p_d, s.gate, "VPWR", "VPB", pmodel, s.wp_um, s.l_um))
    return out


def devices(spec: CellSpec) -> list[Device]:
    if spec.kind == "stages":
        return [d for i, s in enumerate(spec.stages) for d in stage_devices(s, i)]
    if spec.kind == "decap":
        return [Device(f"MN0_{f}", "VGND", "VPWR", "VGND", "VNB", "sky130_fd_pr__nfet_01v8",
                       spec.decap_w_um, spec.decap_l_um) for f in range(2)]
    return []


# ------------------------------------------------------------------ builders
def body_labels(t: RowTemplate, g: Geometry, width: int) -> None:
    """VPB on the n-well and VNB on the p-substrate, as the kit labels them."""
    g.label("VPB", "nwell", db.Box(0, t.well_y, width, t.height))
    g.label("VNB", "pwell", db.Box(0, 0, width, t.well_y))


def stage_inputs(s: StageSpec | LogicStageSpec) -> list[str]:
    if isinstance(s, LogicStageSpec):
        return logic.inputs(s.pulldown)
    return [] if s.tie else [s.gate]


@dataclass(frozen=True)
class Wiring:
    """Which stage draws each input pin (the first that uses it) and which input of a stage
    the previous stage's output reaches (`fed`)."""
    pins: tuple[frozenset[str], ...]
    fed: tuple[str | None, ...]


def wiring(spec: CellSpec, moved: dict[str, int] | None = None) -> Wiring:
    """Each input pin drawn in the first stage that uses it, or in the stage `moved` names."""
    ins = {p.name for p in spec.signal_pins if p.direction == "INPUT"}
    first: dict[str, int] = {}
    for i, s in enumerate(spec.stages):
        for net in stage_inputs(s):
            if net in ins:
                first.setdefault(net, i)
    first.update(moved or {})
    pins = tuple(frozenset(n for n, j in first.items() if j == i) for i in range(len(spec.stages)))
    fed = tuple(spec.stages[i - 1].out if i and spec.stages[i - 1].out in stage_inputs(s) else None
                for i, s in enumerate(spec.stages))
    return Wiring(pins, fed)


def wirings(spec: CellSpec) -> list[Wiring]:
    """The default wiring first, then one input pin at a time moved to each later stage that
    uses it: a pin column under the trunks of several nets can lose its router access tracks
    where the same pin drawn in a stage fewer trunks cross keeps them (the full adder's CIN)."""
    ins = [p.name for p in spec.signal_pins if p.direction == "INPUT"]
    users = {n: [i for i, s in enumerate(spec.stages) if n in stage_inputs(s)] for n in ins}
    return [wiring(spec)] + [wiring(spec, {n: i}) for n in ins for i in users[n][1:]]


def _internal_names(s: StageSpec | LogicStageSpec, i: int, nets) -> dict[str, str]:
    """A logic stage's internal nodes are named by its topology (nn_0 ...): a later stage's
    get its index appended, so that two stages never share one."""
    if i == 0 or not isinstance(s, LogicStageSpec):
        return {}
    own = set(logic.inputs(s.pulldown)) | {s.out, "VGND", "VPWR", "VNB", "VPB", "VPC", "VPCB"}
    return {n: f"{n}_s{i}" for n in nets if n not in own}


def build_stages(rt: RuleTable, t: RowTemplate, spec: CellSpec) -> tuple[Geometry, int]:
    """The stages drawn with the first wiring (`wirings`) that fits; none: the default
    wiring's CellFitError."""
    first = None
    for w in wirings(spec):
        try:
            return _build_wired(rt, t, spec, w)
        except CellFitError as e:
            first = first or e
    raise first


def _build_wired(rt: RuleTable, t: RowTemplate, spec: CellSpec, w: Wiring) -> tuple[Geometry, int]:
    """Stages left to right, every pin column on the pin grid of the first stage's (a later
    stage with a pin or an output pin is moved onto it, one with neither packs against its
    left neighbour, or an inverting stage with only an output pin is drawn
    with its output column on it). A stage's output reaches the next stage's
    input on li1 through the gap between the devices (`_link`, `_logic_link`); every other
    stage-to-stage net (a shared input pin, an output that skips a stage, a link li1 cannot
    carry) is a met1 trunk (`obpcell.cells.route`)."""
    drawn = [_draw(rt, t, spec, s, i, w) for i, s in enumerate(spec.stages)]
    gap = max(rt.get(SPACE, l) for l in ("diff", "poly", "li1", "met1", "npc"))
    placed: list[StageGeom] = []
    x = 0
    outs = {p.name for p in spec.signal_pins if p.direction == "OUTPUT"}
    for i, (s, sg) in enumerate(zip(spec.stages, drawn)):
        bb = sg.geom.bbox("diff", "poly", "li1", "met1", "npc")
        dx = x - bb.left
        if placed and (isinstance(s, LogicStageSpec) and (w.pins[i] or s.out in outs) or s.gate in w.pins[i]):
            dx += -(sg.drain_x + dx - placed[0].drain_x) % t.site_w    # its columns on the first stage's grid
        elif placed and s.out in outs:   # its output column on the first stage's grid (bb.left stays)
            sg = draw_stage(rt, t, spec.name, s, out_pin=True, grid_x=placed[0].drain_x - dx)
        placed.append(_moved(sg, dx))
        x = placed[-1].geom.bbox("diff", "poly", "li1", "met1", "npc").right + gap
    links: dict[int, list[db.Box]] = {}
    li1_why: dict[str, str] = {}
    for i in range(len(spec.stages) - 1):
        if w.fed[i + 1] is None:
            continue
        try:
            if isinstance(spec.stages[i], LogicStageSpec):
                placed[i], links[i] = _logic_link(rt, t, spec, i, placed, w)
            else:
                links[i] = _link(rt, spec, i, placed)
        except CellFitError as e:
            li1_why[spec.stages[i].out] = e.reason      # the net goes on met1 below
    body = Geometry()
    for i, s in enumerate(spec.stages):
        g = placed[i].geom
        body.merge(g, rename=_internal_names(s, i, g.nets))
        if placed[i].pin_li is not None:
            body.label(s.gate, "li1", placed[i].pin_li)
        for b in links.get(i, []):
            body.add("li1", b, net=s.out)
    for i, link in links.items():
        _check_link(rt, spec.name, body, spec.stages[i].out, link)
    for i, s in enumerate(spec.stages):
        if s.out in outs:
            body.label(s.out, "li1", placed[i].out_li)
    route.route(rt, t, spec.name, body, _trunks(spec, w, placed, links, li1_why),
                {l.text: _pin_box(body, l) for l in body.labels if l.layer == "li1"})
    if body.shapes.get("hvtp"):   # one hvtp band over every pfet: no hvtp gap narrower than hvtp.2
        body.shapes["hvtp"] = [bbox_of(body.shapes["hvtp"])]
    if isinstance(spec.stages[0], StageSpec):
        anchor = placed[0].drain_x
    else:
        anchor = min(body.net_boxes(spec.stages[0].out, "li1"), key=lambda b: b.bottom).center().x
    g, width = place_in_frame(rt, t, spec.name, body, spec.sites, anchor_x=anchor)
    body_labels(t, g, width)
    return g, width


def _pin_box(g: Geometry, lab) -> db.Box:
    """The li1 column under a pin label: the tallest li1 box of the net that holds the label."""
    c = lab.box.center()
    return max((b for b in g.net_boxes(lab.text, "li1") if b.contains(c)), key=lambda b: b.height())


def _trunks(spec: CellSpec, w: Wiring, placed: list[StageGeom], links: dict[int, list[db.Box]],
            li1_why: dict[str, str]) -> list[route.Trunk]:
    """Every net that reaches a stage no li1 link serves: its li1 in each stage (the output
    column, else the tallest li1 of the net there: a pin column or a landing), joined by a
    met1 trunk."""
    terms: dict[str, list[db.Box]] = {}
    for i, s in enumerate(spec.stages):
        for net in stage_inputs(s):
            if not (w.fed[i] == net and (i - 1) in links):
                terms.setdefault(net, []).append(max(placed[i].geom.net_boxes(net, "li1"), key=lambda b: b.height()))
        if s.out is not None:
            terms.setdefault(s.out, []).insert(0, placed[i].out_li)
    return [route.Trunk(n, tuple(b), li1_why.get(n, "")) for n, b in terms.items() if len(b) > 1]


def _draw(rt: RuleTable, t: RowTemplate, spec: CellSpec, s, i: int, w: Wiring,
          link_band: tuple[int, int] | None = None) -> StageGeom:
    if isinstance(s, LogicStageSpec):
        return s.draw(rt, t, spec.name, link_band=link_band, pins=w.pins[i], fed=w.fed[i])
    outs = {p.name for p in spec.signal_pins if p.direction == "OUTPUT"}
    gate_pin = s.gate in w.pins[i]
    return draw_stage(rt, t, spec.name, s, gate_pin=gate_pin, out_pin=s.out in outs and (i == 0 or gate_pin))


def _link(rt: RuleTable, spec: CellSpec, i: int, placed: list[StageGeom]) -> list[db.Box]:
    """An inverter's output to the next stage's fed input: a li1 bar from its drain column at
    the height of the landing; refused (the net then goes on met1) where it clashes."""
    g = placed[i + 1].gate_li
    link = [db.Box(placed[i].out_li.left, g.bottom, g.right, g.top)]
    trial = Geometry()
    trial.merge(placed[i].geom)
    trial.merge(placed[i + 1].geom)
    net = spec.stages[i].out
    for b in link:
        trial.add("li1", b, net=net)
    why = _li_clash(rt, trial, net, link)
    if why is not None:
        raise CellFitError(spec.name, f"net {net} from stage {i} to stage {i + 1} cannot be routed on li1: {why}")
    return link


def _row_li_edges(rt: RuleTable, t: RowTemplate, cell: str, net: str, g: Geometry, x_lo: int,
                  x_hi: int) -> tuple[int, int]:
    """Top of the nfet row's li1 and bottom of the pfet row's li1 between x_lo and x_hi: the
    strips over the diffusions (everything in the gap keeps a li1 spacing inside the diffusion
    edges, so a strip is li1 that reaches within that of its row's diffusion)."""
    sp = rt.get(SPACE, "li1")
    diff = [b for b in g.shapes.get("diff", [])]
    n_top = max(b.top for b in diff if b.top <= t.well_y)
    p_bot = min(b.bottom for b in diff if b.bottom >= t.well_y)
    li = [b for b in g.shapes.get("li1", []) if b.right > x_lo and b.left < x_hi]
    n_li = [b.top for b in li if b.top <= n_top + sp and b.bottom < n_top]
    p_li = [b.bottom for b in li if b.bottom >= p_bot - sp and b.top > p_bot]
    if not n_li or not p_li:     # the link's x range runs backwards (its landing left of the output)
        raise CellFitError(cell, f"net {net}: no {'nfet' if not n_li else 'pfet'} row li1 between x "
                                 f"{x_lo / 1000:.3f} and {x_hi / 1000:.3f} um to run a li1 link along")
    return max(n_li), min(p_li)


def _logic_link(rt: RuleTable, t: RowTemplate, spec: CellSpec, i: int,
                placed: list[StageGeom], wr: Wiring) -> tuple[StageGeom, list[db.Box]]:
    """A logic stage's output to the next gate: its input pins may lie right of its output
    column, so the link runs as a li1 band along one edge of the gap (under the pfets' li1 or
    over the nfets'), across those pins, which the stage redraws stopping short of the band,
    then drops onto the next gate's contact. The side the stage's own output bands use is
    tried first; the first side whose pins keep their tracks wins."""
    s, nxt = spec.stages[i], placed[i + 1]
    cur = placed[i]
    sp, w = rt.get(SPACE, "li1"), rt.get(WIDTH, "li1")
    x0, x1 = cur.out_li.left, nxt.gate_li.right
    n_a, p_a = _row_li_edges(rt, t, spec.name, s.out, cur.geom, x0, x1)
    n_b, p_b = _row_li_edges(rt, t, spec.name, s.out, nxt.geom, x0, x1 + sp)
    plan = logic.chosen(rt, t, spec.name, s)[1]
    own = [r[-1] for _, r, _ in plan.jogs if r.startswith("gap-")]
    reasons = []
    for side in dict.fromkeys(own + ["p", "n"]):
        top = min(p_a, p_b) - sp if side == "p" else max(n_a, n_b) + sp + w
        band = (top - w, top)
        try:
            sg = _draw(rt, t, spec, s, i, wr, link_band=band)
        except CellFitError as e:
            reasons.append(f"along the {side}-side edge of the gap: {e.reason}")
            continue
        sg = _moved(sg, cur.drain_x - sg.drain_x)
        g = nxt.gate_li
        bar = db.Box(x0, band[0], x1, band[1])
        stub = db.Box(g.left, min(g.bottom, bar.bottom), g.right, max(g.top, bar.top))
        # the stage's own output bands in the gap: filled up to the bar (no li1 notch between)
        fills = [db.Box(max(b.left, x0), min(b.bottom, bar.bottom), b.right, max(b.top, bar.top))
                 for b in sg.geom.net_boxes(s.out, "li1")
                 if n_a < b.bottom and b.top < p_a and b.width() > b.height() and b.right > x0
                 and (b.bottom >= bar.top if side == "p" else b.top <= bar.bottom)]
        link = [bar, stub] + fills
        trial = Geometry()
        trial.merge(sg.geom)
        trial.merge(nxt.geom)
        for b in link:
            trial.add("li1", b, net=s.out)
        clash = _li_clash(rt, trial, s.out, link)
        if clash is None:
            return sg, link
        reasons.append(f"along the {side}-side edge of the gap: {clash}")
    raise CellFitError(spec.name, f"net {s.out} from stage {i} to stage {i + 1} cannot be routed on li1: "
                                  + "; ".join(reasons))


def _li_clash(rt: RuleTable, g: Geometry, net: str, link: list[db.Box]) -> str | None:
    """The first li.3 fault at the link: li1 of another net closer than li.3 to the net's li1
    (or touching it: a short), or a gap narrower than li.3 in the merged li1 next to the link."""
    sp = rt.get(SPACE, "li1")
    mine = g.net_boxes(net, "li1")
    um = lambda v: f"{v / 1000:.3f}"
    for b in g.shapes.get("li1", []):
        if b in mine:
            continue
        for m in mine:
            dx = max(0, b.left - m.right, m.left - b.right)
            dy = max(0, b.bottom - m.top, m.bottom - b.top)
            if dx * dx + dy * dy < sp * sp:
                return (f"li1 at x {um(b.left)}..{um(b.right)} um, y {um(b.bottom)}..{um(b.top)} um is "
                        f"{um((dx * dx + dy * dy) ** 0.5)} um from it ({rt.rule_id(SPACE, 'li1')} needs {um(sp)} um)")
    near = db.Region(link).sized(sp)
    for ep in db.Region(g.shapes.get("li1", [])).merged().space_check(sp).each():
        e = ep.bbox()
        if not (near & db.Region(e.enlarged(1, 1))).is_empty():
            return (f"a li1 gap at x {um(e.left)}..{um(e.right)} um, y {um(e.bottom)}..{um(e.top)} um is narrower "
                    f"than {rt.rule_id(SPACE, 'li1')} ({um(sp)} um)")
    return None


def _check_link(rt: RuleTable, cell: str, body: Geometry, net: str, link: list[db.Box]) -> None:
    clash = _li_clash(rt, body, net, link)
    if clash is not None:
        raise CellFitError(cell, f"net {net}: {clash}")



def _moved(sg: StageGeom, dx: int) -> StageGeom:
    pin = sg.pin_li.moved(dx, 0) if sg.pin_li is not None else None
    return StageGeom(sg.geom.transformed(db.Trans(dx, 0)), sg.gate_li.moved(dx, 0), pin,
                     sg.out_li.moved(dx, 0), sg.drain_x + dx)


def build_fill(rt: RuleTable, t: RowTemplate, spec: CellSpec) -> tuple[Geometry, int]:
    g, width = place_in_frame(rt, t, spec.name, Geometry(), spec.sites)
    body_labels(t, g, width)
    return g, width


def build_tap(rt: RuleTable, t: RowTemplate, spec: CellSpec) -> tuple[Geometry, int]:
    """A substrate tap on VGND and a well tap on VPWR, each contacted to its rail."""
    width = spec.sites * t.site_w
    g = frame(rt, t, width)
    cut = rt.get(SIZE, "licon1")
    clear = edge_clearance(rt, "diff")
    tap_w = width - 2 * clear              # as wide as abutment allows: two cuts where they fit
    tap_h = max(cut + 2 * rt.get(ENCLOSURE_ONE_DIR, "tap", "licon1"), rt.min_length_for_area("tap", tap_w))
    x0 = clear
    imp = rt.get(ENCLOSURE, "nsdm", "diff")
    mc, m_sp = rt.get(SIZE, "mcon"), rt.get(SPACE, "mcon")
    e0, e1 = rt.get(ENCLOSURE, "met1", "mcon"), rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
    # mcons half an mcon spacing from the edge (the flipped row's tap mirrors them), under a
    # met1 pad that grows out of the rail
    y_mc = -(-m_sp // 2 // 5) * 5
    for net, bottom_side in (("VGND", True), ("VPWR", False)):
        if bottom_side:
            tap = db.Box(x0, clear, x0 + tap_w, clear + tap_h)
        else:
            tap = db.Box(x0, t.height - clear - tap_h, x0 + tap_w, t.height - clear)
        g.add("tap", tap, net=net)
        cuts = fit_cuts(rt, "licon1", tap, ("tap",))
        g.add_cuts(net, "licon1", cuts)
        li = li_over_cuts(rt, cuts)
        e_li = rt.get(ENCLOSURE, "li1", "mcon")
        row = db.Box(li.left, y_mc - e_li, li.right, y_mc + mc + e_li) if bottom_side else \
            db.Box(li.left, t.height - y_mc - mc - e_li, li.right, t.height - y_mc + e_li)
        mcons = fit_cuts(rt, "mcon", row, ("li1",))
        if not mcons:
            raise CellFitError(spec.name, "no room for an mcon between the tap's li1 and its rail")
        g.add_cuts(net, "mcon", mcons)
        g.add("li1", li + row, net=net)
        arr = bbox_of(mcons)
        g.add("met1", db.Box(arr.left - e1, 0 if bottom_side else arr.bottom - e0, arr.right + e1,
                             arr.top + e0 if bottom_side else t.height), net=net)
    # implants: p+ select around the substrate tap, n+ around the well tap, the rest as every cell
    ptap, ntap = g.net_boxes("VGND", "tap")[0], g.net_boxes("VPWR", "tap")[0]
    p_top = max(ptap.top + imp, rt.get(WIDTH, "nsdm"))
    n_bot = min(ntap.bottom - imp, t.height - rt.get(WIDTH, "nsdm"))
    g.add("psdm", db.Box(0, 0, width, p_top))
    g.add("nsdm", db.Box(0, p_top, width, t.well_y))
    g.add("psdm", db.Box(0, t.well_y, width, n_bot))
    g.add("nsdm", db.Box(0, n_bot, width, t.height))
    for lo, hi in ((p_top, t.well_y), (t.well_y, n_bot)):
        if hi - lo < rt.get(WIDTH, "nsdm"):
            raise CellFitError(spec.name, f"select band {lo / 1000:.3f}..{hi / 1000:.3f} um narrower than "
                                          f"{rt.rule_id(WIDTH, 'nsdm')}")
    check_clearances(rt, t, spec.name, g, width, li_to_edge=True)
    return g, width


def build_decap(rt: RuleTable, t: RowTemplate, spec: CellSpec) -> tuple[Geometry, int]:
    """An nmos capacitor: two fingers, gate on VPWR, source and drain on VGND."""
    n = draw_fet(rt, fet_params(rt, "nfet_01v8", spec.decap_w_um, spec.decap_l_um, nf=2, gate_contact="top"))
    lo_m1, hi_m1 = rail_keepout(rt, t)
    yn = max(li_edge_keepout(rt) - min(b.bottom for b in n.shapes["li1"]),
             lo_m1 - min(b.bottom for b in n.net_boxes("D", "met1")))
    body = Geometry()
    body.merge(n, db.Trans(0, yn), rename={"S": "VGND", "D": "VGND", "G": "VPWR"}, labels=False,
               skip_layers=DEVICE_IMPLANTS)
    # sources and drain down to VGND
    for b in list(body.net_boxes("VGND", "met1")):
        body.add("met1", db.Box(b.left, 0, b.right, b.top), net="VGND")
    # gate bar: extend its li to the left of the device, mcon and met1 up to VPWR there
    bar = max(body.net_boxes("VPWR", "li1"), key=lambda b: b.top)
    diff = body.bbox("diff")
    mc = rt.get(SIZE, "mcon")
    e0, e1 = rt.get(ENCLOSURE, "met1", "mcon"), rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
    xm = diff.left - rt.get(SPACE, "met1") - e0 - mc - 2 * rt.get(SPACE, "li1")
    mcon = db.Box(xm, bar.top - mc, xm + mc, bar.top)
    body.add_cuts("VPWR", "mcon", [mcon])
    body.add("li1", db.Box(mcon.left, bar.bottom, bar.right, bar.top), net="VPWR")
    body.add("met1", db.Box(mcon.left - e0, mcon.bottom - e1, mcon.right + e0, t.height), net="VPWR")
    if yn + diff.height() > t.well_y - rt.get(SPACE, "ndiff", "nwell"):
        raise CellFitError(spec.name, "decap nfet does not fit below the well edge")
    g, width = place_in_frame(rt, t, spec.name, body, spec.sites)
    body_labels(t, g, width)
    return g, width


BUILDERS = {"stages": build_stages, "fill": build_fill, "tap": build_tap, "decap": build_decap}


def build_cell(rt: RuleTable, t: RowTemplate, spec: CellSpec) -> tuple[Geometry, int]:
    g, width = BUILDERS[spec.kind](rt, t, spec)
    if spec.power_clocked:      # the met2 tracks across the whole width: abutted cells join them
        g.merge(pclock_tracks(t, width))
    check_grid(spec.name, g)
    return g, width


def check_grid(cell: str, g: Geometry) -> None:
    """Every edge on the manufacturing grid: Magic would snap an off-grid edge silently and sign
    off a moved layout, so the cell stops here with the layer and the shape."""
    for lname, boxes in g.shapes.items():
        for b in boxes:
            if any(v % GRID_NM for v in (b.left, b.bottom, b.right, b.top)):
                raise CellFitError(cell, f"{lname} shape {b} (nm) is off the {GRID_NM} nm grid")


# ------------------------------------------------------------------ the library
def _inv(name, wn, wp, nf, out="Y"):
    return CellSpec(PREFIX + name, "stages", "CORE", (Pin("A", "INPUT", "SIGNAL"), Pin(out, "OUTPUT", "SIGNAL")),
                    {out: "!A"}, (StageSpec(wn, wp, nf=nf, gate="A", out=out),))


def _buf(name, first, second):
    return CellSpec(PREFIX + name, "stages", "CORE", (Pin("A", "INPUT", "SIGNAL"), Pin("X", "OUTPUT", "SIGNAL")),
                    {"X": "A"}, (StageSpec(*first[:2], nf=first[2], gate="A", out="n1"),
                                 StageSpec(*second[:2], nf=second[2], gate="n1", out="X")))


def _gate(name, pulldown, function, wn, wp, fingers=1):
    """A one-stage complementary gate: pins are the pull-down's inputs and Y."""
    ins = tuple(Pin(i, "INPUT", "SIGNAL") for i in logic.inputs(pulldown))
    return CellSpec(PREFIX + name, "stages", "CORE", ins + (Pin("Y", "OUTPUT", "SIGNAL"),), {"Y": function},
                    (LogicStageSpec(pulldown, wn, wp, fingers=fingers),))


def _and_or(name, pulldown, function, first, out):
    """A logic stage into n1 and an inverter onto X: and/or from nand/nor. first = (wn, wp)
    of the logic stage, out = (wn, wp, nf) of the output inverter."""
    ins = tuple(Pin(i, "INPUT", "SIGNAL") for i in logic.inputs(pulldown))
    return CellSpec(PREFIX + name, "stages", "CORE", ins + (Pin("X", "OUTPUT", "SIGNAL"),), {"X": function},
                    (LogicStageSpec(pulldown, *first, out="n1"),
                     StageSpec(*out[:2], nf=out[2], gate="n1", out="X")))


# the widest n/p pair per finger that the row holds with the gate contact stacked in the gap
# and two met1 tracks on each pin column, in both flavours (hvtp keeps the hvt pfet lower)
WIDE = (0.965, 1.465)
CLK_WN = 0.61          # clkbuf: nfet / pfet = 1 / 2.4 for equal rise and fall (the kit's ratio)


def _multi(name, ins, function, stages):
    """A cell of several stages whose nets are named in the stages: `ins` are the input
    pins, `function` maps each output pin to its expression (in pin order)."""
    pins = tuple(Pin(i, "INPUT", "SIGNAL") for i in ins) + tuple(Pin(o, "OUTPUT", "SIGNAL") for o in function)
    return CellSpec(PREFIX + name, "stages", "CORE", pins, dict(function), tuple(stages))


L = LogicStageSpec
MULTI = (
    # xor2 = aoi21(A, B, nor2(A, B)); xnor2 = oai21(A, B, nand2(A, B)): A and B reach both stages
    _multi("xor2_1", "AB", {"X": "(A&!B)|(!A&B)"},
           (L(("p", "A", "B"), 0.42, 0.65, out="n1"), L(("p", ("s", "A", "B"), "n1"), 0.65, 1.3, out="X"))),
    _multi("xnor2_1", "AB", {"Y": "(A&B)|(!A&!B)"},
           (L(("s", "A", "B"), 0.42, 0.42, out="n1"), L(("s", ("p", "A", "B"), "n1"), 0.65, 1.3, out="Y"))),
    # mux2: X = S ? A1 : A0 = !aoi22(A0 & !S, A1 & S); S reaches the inverter and the aoi22
    _multi("mux2_1", ("A0", "A1", "S"), {"X": "(A0&!S)|(A1&S)"},
           (StageSpec(0.42, 0.42, gate="S", out="sb"), L(("p", ("s", "A0", "sb"), ("s", "A1", "S")), 0.65, 1.3, out="n1"),
            StageSpec(0.65, 1.0, gate="n1", out="X"))),
    # maj3: X = nand2(nand2(A, B), oai21(A, B, C)); t1 skips the oai21 stage
    _multi("maj3_1", "ABC", {"X": "(A&B)|(A&C)|(B&C)"},
           (L(("s", "A", "B"), 0.42, 0.42, out="t1"), L(("s", ("p", "A", "B"), "C"), 0.42, 0.65, out="t2"),
            L(("s", "t1", "t2"), 0.65, 1.0, out="X"))),
    # half adder: n2 = nor2(A, B), SUM = aoi21(A, B, n2) (the xor2), COUT = nor2(SUM, n2) = A&B;
    # n2 reaches the next stage on li1 and the last on met1
    _multi("ha_1", "AB", {"COUT": "A&B", "SUM": "(A&!B)|(!A&B)"},
           (L(("p", "A", "B"), 0.42, 0.65, out="n2"), L(("p", ("s", "A", "B"), "n2"), 0.65, 1.3, out="SUM"),
            L(("p", "SUM", "n2"), 0.65, 1.3, out="COUT"))),
    # full adder: p = xor2(A, B) (nor2 + aoi21), g = nor2(p, n1) = A&B, COUT = !aoi21(p, CIN, g),
    # SUM = xor2(p, CIN) (nor2 + aoi21); the SUM stages last, where fewer trunks cross CIN's pin;
    # the nor2 pfets at 0.55 um leave B and CIN two access tracks in the hvt flavour
    _multi("fa_1", ("A", "B", "CIN"), {"COUT": "(A&B)|(CIN&(A|B))", "SUM": "(A&!B&!CIN)|(!A&B&!CIN)|(!A&!B&CIN)|(A&B&CIN)"},
           (L(("p", "A", "B"), 0.42, 0.55, out="n1"), L(("p", ("s", "A", "B"), "n1"), 0.42, 0.65, out="p"),
            L(("p", "p", "n1"), 0.42, 0.65, out="g"), L(("p", ("s", "p", "CIN"), "g"), 0.42, 0.65, out="cb"),
            StageSpec(0.65, 1.0, gate="cb", out="COUT"), L(("p", "p", "CIN"), 0.42, 0.55, out="n2"),
            L(("p", ("s", "p", "CIN"), "n2"), 0.65, 1.3, out="SUM"))),
    # drive 2: a two-finger output inverter; xor2_2 inverts the xnor2 (the planner cannot give
    # aoi21 two fingers per input: no single-diffusion order)
    _multi("xor2_2", "AB", {"X": "(A&!B)|(!A&B)"},
           (L(("s", "A", "B"), 0.42, 0.42, out="n1"), L(("s", ("p", "A", "B"), "n1"), 0.42, 0.65, out="xn"),
            StageSpec(0.65, 1.0, nf=2, gate="xn", out="X"))),
    _multi("mux2_2", ("A0", "A1", "S"), {"X": "(A0&!S)|(A1&S)"},
           (StageSpec(0.42, 0.42, gate="S", out="sb"), L(("p", ("s", "A0", "sb"), ("s", "A1", "S")), 0.65, 1.3, out="n1"),
            StageSpec(0.65, 1.0, nf=2, gate="n1", out="X"))),
)


def _flop(kind: str, drive: int) -> CellSpec:
    """A flip-flop or latch of `obpcell.cells.flops`: its input pins, Q = IQ."""
    ins, stages, seq = FLOPS[kind]
    pins = tuple(Pin(i, "INPUT", "SIGNAL") for i in ins) + (Pin("Q", "OUTPUT", "SIGNAL"),)
    return CellSpec(f"{PREFIX}{kind}_{drive}", "stages", "CORE", pins, {}, stages(drive), sequential=seq)


SEQUENTIAL = tuple(_flop(k, d) for k in FLOPS for d in FLOP_DRIVES[k])


CELLS: dict[str, CellSpec] = {s.name: s for s in (
    _inv("inv_1", 0.65, 1.0, 1),
    _inv("inv_2", 0.65, 1.0, 2),
    _inv("inv_4", *WIDE, 3),
    _inv("inv_8", *WIDE, 6),
    _buf("buf_1", (0.42, 0.65, 1), (0.65, 1.0, 1)),
    _buf("buf_2", (0.42, 0.65, 1), (0.65, 1.0, 2)),
    _buf("buf_4", (0.65, 1.0, 1), (1.0, 1.315, 2)),
    _buf("buf_8", (*WIDE, 2), (*WIDE, 6)),
    _buf("clkbuf_4", (0.42, 1.0, 1), (CLK_WN, WIDE[1], 3)),
    _gate("nand2_1", ("s", "A", "B"), "!(A&B)", 0.65, 1.0),
    _gate("nor2_1", ("p", "A", "B"), "!(A|B)", 0.65, 1.4),    # two pfets in series: wider
    _gate("nand3_1", ("s", "A", "B", "C"), "!(A&B&C)", 0.65, 1.0),
    _gate("nor3_1", ("p", "A", "B", "C"), "!(A|B|C)", 0.65, 1.0),
    _and_or("and2_1", ("s", "A", "B"), "A&B", (0.42, 0.42), (0.65, 1.0, 1)),
    _and_or("and3_1", ("s", "A", "B", "C"), "A&B&C", (0.42, 0.42), (0.65, 1.0, 1)),
    _and_or("or2_1", ("p", "A", "B"), "A|B", (0.42, 0.65), (0.65, 1.0, 1)),
    _and_or("or3_1", ("p", "A", "B", "C"), "A|B|C", (0.42, 0.65), (0.65, 1.0, 1)),
    _and_or("and2_2", ("s", "A", "B"), "A&B", (0.42, 0.42), (0.65, 1.0, 2)),
    _and_or("or2_2", ("p", "A", "B"), "A|B", (0.42, 0.65), (0.65, 1.0, 2)),
    # and-or-invert / or-and-invert: two pfets (nfets) in series at most, the pfets as wide as
    # the row allows with the outer li1 band that joins the internal pull-up (pull-down) node
    _gate("aoi21_1", ("p", ("s", "A1", "A2"), "B1"), "!((A1&A2)|B1)", 0.65, 1.3),
    _gate("oai21_1", ("s", ("p", "A1", "A2"), "B1"), "!((A1|A2)&B1)", 0.65, 1.3),
    _gate("aoi22_1", ("p", ("s", "A1", "A2"), ("s", "B1", "B2")), "!((A1&A2)|(B1&B2))", 0.65, 1.3),
    _gate("oai22_1", ("s", ("p", "A1", "A2"), ("p", "B1", "B2")), "!((A1|A2)&(B1|B2))", 0.65, 1.3),
    # drive 2: one finger cannot be twice as wide (nand2 stops at 0.9 / 1.4 um: the pins
    # need two met1 tracks in the gap), so two fingers per input
    _gate("nand2_2", ("s", "A", "B"), "!(A&B)", 0.65, 1.0, fingers=2),
    _gate("nor2_2", ("p", "A", "B"), "!(A|B)", 0.65, 1.3, fingers=2),
    CellSpec(PREFIX + "tiehi_1", "stages", "CORE TIEHIGH", (Pin("HI", "OUTPUT", "SIGNAL"),), {"HI": "1"},
             (StageSpec(0.42, 0.42, gate="lo_int", out="HI", tie="hi"),)),
    CellSpec(PREFIX + "tielo_1", "stages", "CORE TIELOW", (Pin("LO", "OUTPUT", "SIGNAL"),), {"LO": "0"},
             (StageSpec(0.42, 0.42, gate="hi_int", out="LO", tie="lo"),)),
    *MULTI,
    *SEQUENTIAL,
    CellSpec(PREFIX + "tap_2", "tap", "CORE WELLTAP", sites=2),
    CellSpec(PREFIX + "fill_1", "fill", "CORE SPACER", sites=1),
    CellSpec(PREFIX + "fill_2", "fill", "CORE SPACER", sites=2),
    CellSpec(PREFIX + "decap_7", "decap", "CORE SPACER", sites=7, decap_w_um=1.0, decap_l_um=0.5),
)}


def hvt_flavour(s: CellSpec) -> CellSpec:
    """The low-leakage twin of a CMOS cell: every pull-up a pfet_01v8_hvt, the same name with
    HVT_SUFFIX, the same footprint, so that a resizer can swap the two."""
    return replace(s, name=s.name + HVT_SUFFIX, stages=tuple(replace(st, hvt=True) for st in s.stages))


CELLS.update({h.name: h for h in (hvt_flavour(s) for s in list(CELLS.values()) if s.kind == "stages")})


def liberty_cells(cells: dict[str, CellSpec] | None = None) -> dict[str, CellSpec]:
    """The cells that characterisation, synthesis, the routed block and gcd take: every one but
    the power-clocked (CCAL) family, which has no Liberty yet. Those flows call this, so a
    CCAL cell that reaches their cell lists is dropped there, not only left out of `CELLS`."""
    return {n: s for n, s in (cells or CELLS).items() if not s.power_clocked}


def signoff_cells() -> dict[str, CellSpec]:
    """Every drawn cell: `CELLS` (the characterised library that synthesis, the routed block
    and gcd use) and the CCAL family (`obpcell.cells.ccal`: signed off, no Liberty yet)."""
    from obpcell.cells.ccal import CCAL_CELLS     # the family builds on this module
    return {**CELLS, **CCAL_CELLS}


def spec(name: str) -> CellSpec:
    cells = signoff_cells()
    if name not in cells:
        raise KeyError(f"unknown cell '{name}'; the library has: {', '.join(sorted(cells))}")
    return cells[name]
