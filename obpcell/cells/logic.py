"""A complementary static CMOS stage with several inputs (nand, nor, ...).

The pull-down network is a series/parallel expression over the inputs, e.g. nand2 =
("s", "A", "B"), nor2 = ("p", "A", "B"); the pull-up is its dual. Both networks are laid
along one diffusion each (the diffusion-chain PCell), gates in one order shared by the n
and the p row (found by trying every order: the stages are small), gates on the site
pitch so that every S/D node sits on a li1 pin column. Rail nodes go to the rails on
met1 like an inverter's sources; series-internal nodes stay bare; the output nodes are
joined on li1 (through a bare node of the other row when they sit on different columns).
Each input is contacted in the gap on a pin column next to its gate, no two pads on
neighbouring columns (their poly would be closer than poly.2).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from types import SimpleNamespace
from typing import Union

import klayout.db as db

from obpcell.geometry import Geometry
from obpcell.pcells.chain import chain_params, draw_chain
from obpcell.rules import ENCLOSURE, EXTENSION, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate
from obpcell.cells.row import CellFitError, edge_clearance, li_edge_keepout
from obpcell.cells.stage import (DEVICE_IMPLANTS, fit_and_strap, StageGeom, _check_tracks, _device_li, _gate_contact,
                                 _track_column)

Expr = Union[str, tuple]


@dataclass(frozen=True)
class LogicStageSpec:
    pulldown: Expr                  # series ("s", ...) / parallel ("p", ...) expression over input names
    wn_um: float
    wp_um: float
    l_um: float = 0.15
    out: str = "Y"
    hvt: bool = False

    @property
    def gate(self) -> str:          # the first input: where a wire from a previous stage would land
        return inputs(self.pulldown)[0]


def inputs(e: Expr) -> list[str]:
    return [e] if isinstance(e, str) else [i for c in e[1:] for i in inputs(c)]


def dual(e: Expr) -> Expr:
    if isinstance(e, str):
        return e
    return ("p" if e[0] == "s" else "s",) + tuple(dual(c) for c in e[1:])


def network_edges(e: Expr, top: str, bot: str, prefix: str) -> list[tuple[str, str, str]]:
    """Transistors (gate, node, node) of expression e between nets top and bot."""
    if isinstance(e, str):
        return [(e, top, bot)]
    if e[0] == "p":
        return [x for i, c in enumerate(e[1:]) for x in network_edges(c, top, bot, f"{prefix}{i}")]
    nets = [top] + [f"{prefix}_{i}" for i in range(len(e) - 2)] + [bot]
    return [x for i, c in enumerate(e[1:]) for x in network_edges(c, nets[i], nets[i + 1], f"{prefix}_{i}")]


def paths_for(edges: list[tuple[str, str, str]], order: tuple[str, ...]) -> list[list[str]]:
    """Nodes of each diffusion that takes the transistors in gate order (one per start node)."""
    by_gate = {g: (a, b) for g, a, b in edges}
    out = []
    for start in dict.fromkeys(by_gate[order[0]]):
        nodes = [start]
        for g in order:
            a, b = by_gate[g]
            if nodes[-1] not in (a, b):
                break
            nodes.append(b if nodes[-1] == a else a)
        else:
            out.append(nodes)
    return out


@dataclass(frozen=True)
class Layout:
    order: tuple[str, ...]
    n_nodes: tuple[str, ...]
    p_nodes: tuple[str, ...]


def stage_layout(cell: str, s: LogicStageSpec) -> Layout:
    """The first gate order for which both networks are one diffusion each and every node
    that is not a rail or the output appears once (a bare series node)."""
    n_edges = network_edges(s.pulldown, s.out, "VGND", "nn")
    p_edges = network_edges(dual(s.pulldown), s.out, "VPWR", "pn")
    ins = inputs(s.pulldown)
    if len(set(ins)) != len(ins):
        raise CellFitError(cell, f"stage {s.pulldown}: each input may drive one transistor per row")
    best = None
    for order in itertools.permutations(ins):
        for n, p in itertools.product(paths_for(n_edges, order), paths_for(p_edges, order)):
            internal = [x for x in n + p if x not in (s.out, "VGND", "VPWR")]
            if len(internal) != len(set(internal)):
                continue
            lay = Layout(order, tuple(n), tuple(p))
            try:
                score, _ = _best_plan(cell, lay, s.out)
            except CellFitError:
                continue
            if best is None or score < best[0]:
                best = (score, lay)
    if best is not None:
        return best[1]
    raise CellFitError(cell, f"stage {s.pulldown}: no gate order lays the nfets and the pfets out as one "
                             f"diffusion each with single internal nodes, the output on one li1 column "
                             f"and a free pin column beside every gate")


def contact_flags(nodes: tuple[str, ...], out: str) -> tuple[str, ...]:
    return tuple("met1" if x in ("VGND", "VPWR") else "li1" if x == out else "none" for x in nodes)


def stage_devices(s: LogicStageSpec, index: int):
    """(name, d, g, s, polarity) of every transistor, in layout order."""
    lay = stage_layout("", s)
    out = []
    for polarity, nodes in (("n", lay.n_nodes), ("p", lay.p_nodes)):
        for k, gate in enumerate(lay.order):
            out.append((f"M{polarity.upper()}{index}_{k}", nodes[k + 1], gate, nodes[k], polarity))
    return out


@dataclass(frozen=True)
class Plan:
    """Where the output runs and where each input is contacted, in half-pitch units
    (node columns even, gate fingers odd)."""
    straight: tuple[int, ...]                       # node columns with the output in both rows
    jogs: tuple[tuple[int, str, int], ...]          # (column, "n"/"p": bare row crossed, or "gap-n"/"gap-p": band at that row's gap edge, target column)
    pads: tuple[tuple[int, int], ...]               # per gate in order: (pad unit, pin unit)

    @property
    def full_units(self) -> frozenset[int]:
        """Units where an output column crosses the whole gap."""
        return frozenset(2 * k for k in self.straight) | frozenset(2 * k for k, r, _ in self.jogs if r in ("n", "p"))

    @property
    def main(self) -> int:
        return (self.straight or tuple(k for k, r, _ in self.jogs if r in ("n", "p")))[0]


def _pad_options(k: int, n: int) -> list[tuple[int, int]]:
    """(pad unit, pin unit) for gate k of n: on its finger with the pin on either side, or on a
    node column beside an end gate (no other finger within reach of the pad's poly)."""
    f = 2 * k + 1
    out = [(f, f - 1), (f, f + 1)]
    if k == 0:
        out += [(0, 0), (-2, -2)]
    if k == n - 1:
        out += [(2 * n, 2 * n), (2 * n + 2, 2 * n + 2)]
    return out


def _pads_ok(pads, full: frozenset[int]) -> bool:
    spans = [(min(a, b), max(a, b)) for a, b in pads]
    if len({b for _, b in pads}) != len(pads):
        return False
    for (pa, _), (pb, _) in itertools.combinations(pads, 2):
        if abs(pa - pb) < 3:                        # poly pads 0.29 um wide: poly.2 needs 0.69 um between centres
            return False
    for (l1, h1), (l2, h2) in itertools.combinations(spans, 2):
        if l2 - h1 < 2 and l1 - h2 < 2:            # li1 of two inputs on neighbouring units
            return False
    return all(u - h >= 2 or l - u >= 2 for l, h in spans for u in full)


def _route_options(lay: Layout, out: str) -> list[tuple[tuple[int, ...], tuple]]:
    """Every way to join the output nodes: (straight columns, jogs), fewest band jogs first."""
    rows = {"n": lay.n_nodes, "p": lay.p_nodes}
    rails = {"n": "VGND", "p": "VPWR"}
    ids = sorted({("n", k) for k, x in enumerate(lay.n_nodes) if x == out} |
                 {("p", k) for k, x in enumerate(lay.p_nodes) if x == out})
    straight = tuple(sorted({k for s, k in ids if (("p" if s == "n" else "n"), k) in ids}))
    extras = [(s, k) for s, k in ids if k not in straight]
    per = []
    for side, k in extras:
        other = "p" if side == "n" else "n"
        nodes = rows[other]
        opts = [None]
        if nodes[k] not in (out, rails[other]):
            bare = lambda c: nodes[c] not in (out, rails[other])
            opts += [(k, other, c) for c, x in enumerate(nodes)
                     if x == out and all(bare(j) for j in range(min(c, k) + 1, max(c, k)))]
        opts += [(k, "gap-" + side, c) for c in straight]
        per.append(opts)
    out_opts = []
    for combo in itertools.product(*per):
        jogs = tuple(j for j in combo if j is not None)
        parent = {i: i for i in ids}

        def find(i):
            while parent[i] != i:
                i = parent[i]
            return i

        for k in straight:
            parent[find(("n", k))] = find(("p", k))
        for k, r, c in jogs:
            side = r[-1] if r.startswith("gap") else ("p" if r == "n" else "n")
            target = ("n", c) if r.startswith("gap") else (r, c)   # a band ends on a straight column
            parent[find((side, k))] = find(target)
        if len({find(i) for i in ids}) == 1 and (straight or any(r in ("n", "p") for _, r, _ in jogs)):
            out_opts.append((straight, jogs))
    return sorted(out_opts, key=lambda o: (sum(r.startswith("gap") for _, r, _ in o[1]), len(o[1])))


def plan_stage(cell: str, lay: Layout, out: str) -> Plan:
    return _best_plan(cell, lay, out)[1]


def _best_plan(cell: str, lay: Layout, out: str) -> tuple[tuple, Plan]:
    """The plan with the fewest band jogs, then the fewest pads outside the diffusion
    (each costs a site), then the fewest pads on fingers."""
    n = len(lay.order)
    best = None
    for straight, jogs in _route_options(lay, out):
        full = Plan(straight, jogs, ()).full_units
        for pads in itertools.product(*[_pad_options(k, n) for k in range(n)]):
            if not _pads_ok(pads, full):
                continue
            score = (sum(r.startswith("gap") for _, r, _ in jogs), sum(p < 0 or p > 2 * n for p, _ in pads),
                     sum(p % 2 for p, _ in pads))
            if best is None or score < best[0]:
                best = (score, Plan(straight, jogs, pads))
    if best is None:
        raise CellFitError(cell, f"output {out}, inputs {', '.join(lay.order)}: no li1 route joins the output "
                                 f"nodes with a contact for every input clear of it (poly.2, li.3)")
    return best


def draw_logic_stage(rt: RuleTable, t: RowTemplate, cell: str, s: LogicStageSpec,
                     link_band: tuple[int, int] | None = None) -> StageGeom:
    """link_band: the y range of a li1 band that carries the output from the main column to a
    later stage on the right (drawn by the cell); pins right of the main column stop a li1
    spacing short of it, so the band crosses them on li1."""
    lay = stage_layout(cell, s)
    pitch_um = t.site_w / 1000
    pdev = "pfet_01v8_hvt" if s.hvt else "pfet_01v8"
    n = draw_chain(rt, chain_params(rt, "nfet_01v8", s.wn_um, s.l_um, pitch_um, lay.n_nodes,
                                    contact_flags(lay.n_nodes, s.out)))
    p = draw_chain(rt, chain_params(rt, pdev, s.wp_um, s.l_um, pitch_um, lay.p_nodes,
                                    contact_flags(lay.p_nodes, s.out)))
    wn, wp = n.bbox("diff").height(), p.bbox("diff").height()
    li_keep = li_edge_keepout(rt)
    dev_keep = max(edge_clearance(rt, "diff"), rt.get(ENCLOSURE, "nsdm", "diff"),
                   edge_clearance(rt, "poly") + rt.get(EXTENSION, "poly", "diff"))
    yn = max([li_keep - b.bottom for b in n.shapes["li1"]] + [dev_keep])
    pm = p.transformed(db.Trans(db.Trans.M0, 0, 0))
    if s.hvt:
        dev_keep = max(dev_keep, edge_clearance(rt, "hvtp") + rt.get(ENCLOSURE, "hvtp", "gate"))
    yp = min([t.height - li_keep - b.top for b in pm.shapes["li1"]] + [t.height - dev_keep])
    g = Geometry()
    gates = {f"G{k}": name for k, name in enumerate(lay.order)}
    g.merge(n, db.Trans(0, yn), rename={**gates, s.out: "_nd"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    g.merge(pm, db.Trans(0, yp), rename={**gates, s.out: "_pd"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    n_top, p_bot = yn + wn, yp - wp
    fit_and_strap(rt, t, cell, s, g, n_top, p_bot)

    plan = plan_stage(cell, lay, s.out)
    li_sp, li_w = rt.get(SPACE, "li1"), rt.get(WIDTH, "li1")
    n_li_top, p_li_bot = _device_li(g, n_top, p_bot)
    half = t.site_w // 2
    # bands: output jogs along the gap's edge, under the p strips or over the n strips
    bands = {}
    for k, r, c in plan.jogs:
        if r == "gap-p":
            bands.setdefault("p", []).append((min(2 * k, 2 * c), max(2 * k, 2 * c)))
        elif r == "gap-n":
            bands.setdefault("n", []).append((min(2 * k, 2 * c), max(2 * k, 2 * c)))
    first_li = None
    for name, (pad_u, pin_u) in zip(lay.order, plan.pads):
        gate_li = _gate_contact(rt, t, cell, SimpleNamespace(gate=name), g, x_gate=pad_u * half,
                                n_top=n_top, p_bot=p_bot)
        lo_u, hi_u = min(pad_u, pin_u), max(pad_u, pin_u)
        under = lambda side: any(l - hi_u < 2 and lo_u - h < 2 for l, h in bands.get(side, []))
        lo = n_li_top + li_sp + (li_w + li_sp if under("n") else 0)
        hi = p_li_bot - li_sp - (li_w + li_sp if under("p") else 0)
        if link_band is not None and lo_u > 2 * plan.main:
            if 2 * link_band[0] > lo + hi:
                hi = min(hi, link_band[0] - li_sp)
            else:
                lo = max(lo, link_band[1] + li_sp)
        col = _track_column(rt, t, cell, name, pin_u * half, lo, hi)
        pin = g.add("li1", col + gate_li, net=name)
        g.label(name, "li1", pin)
        if name == s.gate:
            first_li = gate_li
    # output: li1 columns from strip to strip, or through a bare node / along a band to the next one
    nd = {b.center().x: b for b in g.net_boxes("_nd", "li1")}
    pd = {b.center().x: b for b in g.net_boxes("_pd", "li1")}
    hw = li_w // 2
    cols_li = {}
    for k in plan.straight:
        x = k * t.site_w
        cols_li[k] = g.add("li1", db.Box(x - hw, nd[x].bottom, x + hw, pd[x].top), net="_nd")
    for k, row, c in plan.jogs:
        x, xt = k * t.site_w, c * t.site_w
        if row == "n":
            strip = nd[xt]
            cols_li[k] = g.add("li1", db.Box(x - hw, strip.top - 2 * hw, x + hw, pd[x].top), net="_nd")
            g.add("li1", db.Box(min(x, xt) - hw, strip.top - 2 * hw, max(x, xt) + hw, strip.top), net="_nd")
        elif row == "p":
            strip = pd[xt]
            cols_li[k] = g.add("li1", db.Box(x - hw, nd[x].bottom, x + hw, strip.bottom + 2 * hw), net="_nd")
            g.add("li1", db.Box(min(x, xt) - hw, strip.bottom, max(x, xt) + hw, strip.bottom + 2 * hw), net="_nd")
        elif row == "gap-p":
            top = p_li_bot - li_sp
            g.add("li1", db.Box(x - hw, top - li_w, x + hw, pd[x].top), net="_nd")
            g.add("li1", db.Box(min(x, xt) - hw, top - li_w, max(x, xt) + hw, top), net="_nd")
        else:
            bot = n_li_top + li_sp
            g.add("li1", db.Box(x - hw, nd[x].bottom, x + hw, bot + li_w), net="_nd")
            g.add("li1", db.Box(min(x, xt) - hw, bot, max(x, xt) + hw, bot + li_w), net="_nd")
    out_li = cols_li[plan.main]
    x = plan.main * t.site_w
    for old in ("_nd", "_pd"):
        g.nets.setdefault(s.out, []).extend(g.nets.pop(old, []))
        per = g.cuts.setdefault(s.out, {})
        for k, v in g.cuts.pop(old, {}).items():
            per[k] = per.get(k, 0) + v
    _check_tracks(rt, t, cell, s.out, out_li)
    return StageGeom(g, first_li, None, out_li, x)
