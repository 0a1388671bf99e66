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

An internal node that an Euler path visits more than once (the pull-up of aoi21: A1 || A2
in series with B1) is contacted at each visit and joined by a li1 band along the row's
outer edge, between the diffusion and the rail (the row moves into the gap by one li1
width and spacing); the band passes under the met1 straps of rail nodes it crosses, whose
li1 stays inside the diffusion. An input may drive several fingers per row (`fingers`):
each transistor is repeated in parallel, the fingers of one input sit side by side and
one poly pad joins them. Where no order leaves a column for every input's contact (four
inputs in a row; aoi21 with the row's widest pfets), a spacer slot without a gate lets the
diffusion run on for one site and frees a column beside it. The planner cannot see the
gap's height, so candidates are drawn best first until one fits.
"""
from __future__ import annotations

import functools
import heapq
import itertools
from dataclasses import dataclass
from types import SimpleNamespace
from typing import Union

import klayout.db as db

from obpcell.geometry import Geometry
from obpcell.pcells.chain import chain_params, draw_chain
from obpcell.rules import ENCLOSURE, EXTENSION, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate
from obpcell.cells.row import CellFitError, edge_clearance, li_edge_keepout, rail_keepout
from obpcell.cells.stage import (DEVICE_IMPLANTS, fit_and_strap, StageGeom, _check_tracks, _device_li, _gate_contact,
                                 _track_column)

Expr = Union[str, tuple]
PADS_PER_ROUTE = 4        # contact choices kept per output route
MAX_TRIALS = 400          # candidate layouts drawn before giving up (the stages are small)


@dataclass(frozen=True)
class LogicStageSpec:
    pulldown: Expr                  # series ("s", ...) / parallel ("p", ...) expression over input names
    wn_um: float
    wp_um: float
    l_um: float = 0.15
    out: str = "Y"
    hvt: bool = False
    fingers: int = 1                # parallel transistors per input and row, side by side
    order: tuple[str, ...] | None = None   # the gate order, left to right, where the designer knows better
    rails: tuple[str, str] = ("VGND", "VPWR")   # the nets the pull-down and the pull-up end on: a net
    # other than VGND/VPWR (a clocked gate's virtual supplies VN/VP) is joined by a met1 bar
    # along the row's outer edge instead of a strap to the rail (`_virtual_rail_bar`)

    @property
    def gate(self) -> str:          # the first input: where a wire from a previous stage would land
        return inputs(self.pulldown)[0]

    def draw(self, rt: RuleTable, t: RowTemplate, cell: str, **kw) -> StageGeom:
        """The stage's geometry (`draw_logic_stage`); a clocked stage adds its header/footer."""
        return draw_logic_stage(rt, t, cell, self, **kw)

    def extra_devices(self, index: int) -> list[tuple[str, str, str, str, str, float]]:
        """Transistors beside the two networks, (name, d, g, s, polarity, w_um): none here."""
        return []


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
    """Nodes of each diffusion that takes the transistors in gate order (every start node,
    every choice among transistors of the same gate)."""
    out: dict[tuple[str, ...], None] = {}

    def walk(nodes: list[str], used: frozenset[int]) -> None:
        if len(nodes) == len(order) + 1:
            out[tuple(nodes)] = None
            return
        for i, (g, a, b) in enumerate(edges):
            if i not in used and g == order[len(nodes) - 1] and nodes[-1] in (a, b):
                walk(nodes + [b if nodes[-1] == a else a], used | {i})
        if order[len(nodes) - 1] is None:              # a spacer: the diffusion runs on, same node
            walk(nodes + [nodes[-1]], used)

    for start in dict.fromkeys(x for g, a, b in edges if g == order[0] for x in (a, b)):
        walk([start], frozenset())
    return [list(p) for p in out]


RAILS = ("VGND", "VPWR")


@dataclass(frozen=True)
class Layout:
    order: tuple[str | None, ...]   # gate slots left to right; None: a spacer (no gate, one site)
    n_nodes: tuple[str, ...]
    p_nodes: tuple[str, ...]
    out: str = "Y"
    rails: tuple[str, ...] = RAILS

    def flags(self, row: str) -> tuple[str, ...]:
        return contact_flags(self.n_nodes if row == "n" else self.p_nodes, self.out, self.rails)

    def bands(self, row: str) -> dict[str, tuple[int, int]]:
        """Internal nets visited more than once in the row: (first, last) node column."""
        return outer_bands(self.n_nodes if row == "n" else self.p_nodes, self.out, self.rails)

    @property
    def inputs(self) -> list[str]:
        return [g for g in dict.fromkeys(self.order) if g is not None]

    @property
    def spacers(self) -> tuple[int, ...]:
        return tuple(k for k, g in enumerate(self.order) if g is None)


def outer_bands(nodes: tuple[str, ...], out: str, rails: tuple[str, ...] = RAILS) -> dict[str, tuple[int, int]]:
    cols: dict[str, list[int]] = {}
    for k, x in enumerate(nodes):
        if x not in rails and x != out:
            cols.setdefault(x, []).append(k)
    # neighbouring columns of one net have a spacer between them: the diffusion joins them
    return {x: (c[0], c[-1]) for x, c in cols.items() if sum(k - 1 not in c for k in c) > 1}


def bands_fit(bands: dict[str, tuple[int, int]]) -> bool:
    """Bands of one row share its one outer li1 track: spans apart by a free column."""
    spans = sorted(bands.values())
    return all(b[0] - a[1] >= 2 for a, b in zip(spans, spans[1:]))


def gate_orders(ins: list[str], fingers: int, spacers: int = 0) -> list[tuple[str | None, ...]]:
    """Every order of the inputs, each input's fingers side by side (one pad joins them);
    with a spacer (one site, no gate) between two inputs when asked: it frees a column for
    the pads of its neighbours (four gates in a row leave no room for four pads)."""
    out = []
    for perm in itertools.permutations(ins):
        blocks = [tuple([i] * fingers) for i in perm]
        if spacers == 0:
            out.append(sum(blocks, ()))
        else:
            out += [sum(blocks[:k], ()) + (None,) + sum(blocks[k:], ()) for k in range(1, len(blocks))]
    return out


def candidates(cell: str, s: LogicStageSpec, spacers: int = 0) -> list[tuple[tuple, Layout, Plan]]:
    """(score, layout, plan) of every gate order for which both networks are one diffusion
    each, best first: fewest outer bands (each narrows the gap), then the plan's score."""
    ins = inputs(s.pulldown)
    if len(set(ins)) != len(ins):
        raise CellFitError(cell, f"stage {s.pulldown}: each input may appear once in the expression")
    if s.order is not None and sorted(s.order) != sorted(ins):
        raise CellFitError(cell, f"stage {s.pulldown}: the given gate order {', '.join(s.order)} is not an order "
                                 f"of its inputs {', '.join(ins)}")
    try:
        return _candidates(s.pulldown, s.out, s.fingers, spacers, s.order, s.rails)
    except _NoOrder:
        if s.order is not None:
            raise CellFitError(cell, f"stage {s.pulldown}: the given gate order {', '.join(s.order)} has no Euler "
                                     f"path: the nfets or the pfets in that order are not one diffusion with "
                                     f"the internal nodes on one outer li1 band per row") from None
        raise CellFitError(cell, f"stage {s.pulldown}: no gate order lays the nfets and the pfets out as one "
                                 f"diffusion each with the internal nodes on one outer li1 band per row, the "
                                 f"output on one li1 column and a free pin column beside every gate") from None


class _NoOrder(Exception):
    pass


@functools.lru_cache(maxsize=None)
def _candidates(pulldown: Expr, out_net: str, fingers: int, spacers: int,
                given: tuple[str, ...] | None = None,
                rails: tuple[str, str] = RAILS) -> list[tuple[tuple, Layout, Plan]]:
    """The topology alone decides the candidates (not the widths or the flavour); `given`
    keeps only the orders that take the gates in that order."""
    n_edges = [e for e in network_edges(pulldown, out_net, rails[0], "nn") for _ in range(fingers)]
    p_edges = [e for e in network_edges(dual(pulldown), out_net, rails[1], "pn") for _ in range(fingers)]
    out = []
    for order in gate_orders(inputs(pulldown), fingers, spacers):
        if given is not None and tuple(dict.fromkeys(g for g in order if g is not None)) != tuple(given):
            continue
        for n, p in itertools.product(paths_for(n_edges, order), paths_for(p_edges, order)):
            lay = Layout(order, tuple(n), tuple(p), out_net, tuple(rails))
            if not (bands_fit(lay.bands("n")) and bands_fit(lay.bands("p"))):
                continue
            n_bands = len(lay.bands("n")) + len(lay.bands("p"))
            out += [((n_bands,) + score, lay, plan) for score, plan in _plans(lay, out_net)]
    if not out:
        raise _NoOrder()
    return sorted(out, key=lambda c: c[0])


def contact_flags(nodes: tuple[str, ...], out: str, rails: tuple[str, ...] = RAILS) -> tuple[str, ...]:
    """Rails on met1; the output, internal nodes joined by a band and chain ends on li1;
    a series node visited once stays bare."""
    bands = outer_bands(nodes, out, rails)
    last = len(nodes) - 1
    return tuple("met1" if x in rails else "li1" if x == out or x in bands or k in (0, last) else "none"
                 for k, x in enumerate(nodes))


def stage_devices(s: LogicStageSpec, index: int):
    """(name, d, g, s, polarity) of every transistor, in the order of the drawn layout."""
    lay = chosen(RuleTable(), RowTemplate(), "", s)[0]
    out = []
    for polarity, nodes in (("n", lay.n_nodes), ("p", lay.p_nodes)):
        for k, gate in enumerate(lay.order):
            if gate is None:
                continue
            out.append((f"M{polarity.upper()}{index}_{k}", nodes[k + 1], gate, nodes[k], polarity))
    return out


Span = tuple[int, int]


@dataclass(frozen=True)
class Plan:
    """Where the output runs and where each input is contacted, in half-pitch units
    (node columns even, gate fingers odd)."""
    straight: tuple[int, ...]                       # node columns with the output in both rows
    jogs: tuple[tuple[int, str, int], ...]          # (column, "n"/"p": bare row crossed, or "gap-n"/"gap-p": band at that row's gap edge, target column)
    pads: tuple[tuple[int, int], ...]               # per input in gate order: (pad unit, pin unit)

    @property
    def full_units(self) -> frozenset[int]:
        """Units where an output column crosses the whole gap."""
        return frozenset(2 * k for k in self.straight) | frozenset(2 * k for k, r, _ in self.jogs if r in ("n", "p"))

    @property
    def main(self) -> int:
        return (self.straight or tuple(k for k, r, _ in self.jogs if r in ("n", "p")))[0]

    @property
    def gap_bands(self) -> dict[str, list[Span]]:
        """Output bands along the gap's edges, per row, in units."""
        out: dict[str, list[Span]] = {}
        for k, r, c in self.jogs:
            if r.startswith("gap"):
                out.setdefault(r[-1], []).append((min(2 * k, 2 * c), max(2 * k, 2 * c)))
        return out


def _pad_options(order: tuple[str | None, ...], name: str) -> list[tuple[int, int]]:
    """(pad unit, pin unit) for input `name`, whose fingers sit side by side in `order`: on a
    finger with the pin on either side, on a node column between two of its own fingers,
    or beside its end fingers where no other finger is within reach of the pad's poly (a
    chain end: the node column and one further out; a spacer: the node column and the
    spacer's own column, with the pin on either side)."""
    n = len(order)
    ks = [k for k, g in enumerate(order) if g == name]
    first, last = ks[0], ks[-1]
    out = [(2 * k + 1, 2 * k + 1 + d) for k in ks for d in (-1, 1)]
    out += [(2 * k, 2 * k) for k in range(first + 1, last + 1)]
    if first == 0:
        out += [(0, 0), (-2, -2)]
    elif order[first - 1] is None:
        out += [(2 * first, 2 * first), (2 * first - 1, 2 * first), (2 * first - 1, 2 * first - 2)]
    if last == n - 1:
        out += [(2 * n, 2 * n), (2 * n + 2, 2 * n + 2)]
    elif order[last + 1] is None:
        out += [(2 * last + 2, 2 * last + 2), (2 * last + 3, 2 * last + 2), (2 * last + 3, 2 * last + 4)]
    return out


def _pad_pair_ok(a: tuple[int, int], b: tuple[int, int]) -> bool:
    (pa, ia), (pb, ib) = a, b
    (l1, h1), (l2, h2) = sorted((pa, ia)), sorted((pb, ib))
    return ia != ib and abs(pa - pb) >= 3 and not (l2 - h1 < 2 and l1 - h2 < 2)
    # poly pads 0.29 um wide: poly.2 needs 0.69 um between centres; li1 of two inputs not on neighbouring units


def _pads_ok(pads, full: frozenset[int]) -> bool:
    spans = [(min(a, b), max(a, b)) for a, b in pads]
    if not all(_pad_pair_ok(a, b) for a, b in itertools.combinations(pads, 2)):
        return False
    return all(u - h >= 2 or l - u >= 2 for l, h in spans for u in full)


def _pad_sets(opts: list[list[tuple[int, int]]], chosen: tuple = ()):
    """Every choice of one option per input, pairwise clear (depth-first, pruned)."""
    if len(chosen) == len(opts):
        yield chosen
        return
    for o in opts[len(chosen)]:
        if all(_pad_pair_ok(o, c) for c in chosen):
            yield from _pad_sets(opts, chosen + (o,))


def _route_options(lay: Layout, out: str) -> list[tuple[tuple[int, ...], tuple]]:
    """Every way to join the output nodes: (straight columns, jogs), fewest band jogs first."""
    rows = {"n": lay.n_nodes, "p": lay.p_nodes}
    flags = {"n": lay.flags("n"), "p": lay.flags("p")}
    ids = sorted({("n", k) for k, x in enumerate(lay.n_nodes) if x == out} |
                 {("p", k) for k, x in enumerate(lay.p_nodes) if x == out})
    straight = tuple(sorted({k for s, k in ids if (("p" if s == "n" else "n"), k) in ids}))
    extras = [(s, k) for s, k in ids if k not in straight]
    per = []
    for side, k in extras:
        other = "p" if side == "n" else "n"
        nodes, bare = rows[other], (lambda c, f=flags[other]: f[c] == "none")
        opts = [None]
        if bare(k):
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
        for k in lay.spacers:                               # the diffusion joins a spacer's two nodes
            for side in ("n", "p"):
                if rows[side][k] == out:
                    parent[find((side, k))] = find((side, k + 1))
        for k, r, c in jogs:
            side = r[-1] if r.startswith("gap") else ("p" if r == "n" else "n")
            target = ("n", c) if r.startswith("gap") else (r, c)   # a band ends on a straight column
            parent[find((side, k))] = find(target)
        if len({find(i) for i in ids}) == 1 and (straight or any(r in ("n", "p") for _, r, _ in jogs)):
            out_opts.append((straight, jogs))
    return sorted(out_opts, key=lambda o: (sum(r.startswith("gap") for _, r, _ in o[1]), len(o[1])))



def _plans(lay: Layout, out: str):
    """(score, plan) of every route and its best contact choices: the fewest gap bands, the
    fewest pads outside the diffusion (each costs a site), the fewest pads on fingers."""
    n = len(lay.order)
    pad_opts = [_pad_options(lay.order, i) for i in lay.inputs]
    routes = [Plan(st, jogs, ()) for st, jogs in _route_options(lay, out)]
    for r in routes:
        full = r.full_units
        clear = [[o for o in opts if _pads_ok([o], full)] for opts in pad_opts]   # each pad alone first
        route_score = (sum(map(len, r.gap_bands.values())),)
        pad_score = lambda pads: (sum(p < 0 or p > 2 * n for p, _ in pads), sum(p % 2 for p, _ in pads))
        # the best few contact choices per route: enough to fall back on when one does not draw
        for pads in heapq.nsmallest(PADS_PER_ROUTE, _pad_sets(clear), key=pad_score):
            yield route_score + pad_score(pads), Plan(r.straight, r.jogs, pads)


def _near(pad: tuple[int, int], spans: list[Span]) -> bool:
    """A pad's li1 (pad to pin) within a unit of one of the bands: it must stay clear of it."""
    lo_u, hi_u = sorted(pad)
    return any(l - hi_u < 2 and lo_u - h < 2 for l, h in spans)




_CHOSEN: dict = {}


def chosen(rt: RuleTable, t: RowTemplate, cell: str, s: LogicStageSpec) -> tuple[Layout, Plan, StageGeom]:
    """The best candidate that draws: the planner does not know the gap's height, so a
    plan whose pins under bands lose their tracks falls through to the next one. The
    first (best) candidate's error is the one reported. Remembered per rule margin,
    template and stage (the drawing is a pure function of them)."""
    key = (rt.margin_nm, t, s)
    if key not in _CHOSEN:
        _CHOSEN[key] = _choose(rt, t, cell, s)
    lay, plan, sg = _CHOSEN[key]
    return lay, plan, StageGeom(sg.geom.transformed(db.Trans()), sg.gate_li, sg.pin_li, sg.out_li, sg.drain_x)


def _choose(rt: RuleTable, t: RowTemplate, cell: str, s: LogicStageSpec) -> tuple[Layout, Plan, StageGeom]:
    first = None
    for spacers in (0, 1):
        try:
            cands = candidates(cell, s, spacers)
        except CellFitError as e:
            first = first or e
            continue
        for _, lay, plan in cands[:MAX_TRIALS]:
            try:
                return lay, plan, _draw(rt, t, cell, s, lay, plan)
            except CellFitError as e:
                first = first or e
    raise first


def draw_logic_stage(rt: RuleTable, t: RowTemplate, cell: str, s: LogicStageSpec,
                     link_band: tuple[int, int] | None = None, pins: frozenset[str] | None = None,
                     fed: str | None = None) -> StageGeom:
    """link_band: the y range of a li1 band that carries the output from the main column to a
    later stage on the right (drawn by the cell); pins right of the main column stop a li1
    spacing short of it, so the band crosses them on li1. The plan is the stage's own.
    pins: the inputs drawn as pin columns (None: all); the others get a landing, the li1 over
    their gate contact only, where the cell's route arrives. fed: the input whose landing is
    returned as `gate_li` (a wire from the previous stage arrives there)."""
    lay, plan, sg = chosen(rt, t, cell, s)
    if link_band is None and pins is None and fed is None:
        return sg
    return _draw(rt, t, cell, s, lay, plan, link_band, pins, fed)


def _draw(rt: RuleTable, t: RowTemplate, cell: str, s: LogicStageSpec, lay: Layout, plan: Plan,
          link_band: tuple[int, int] | None = None, pins: frozenset[str] | None = None,
          fed: str | None = None) -> StageGeom:
    pitch_um = t.site_w / 1000
    pdev = "pfet_01v8_hvt" if s.hvt else "pfet_01v8"
    n = draw_chain(rt, chain_params(rt, "nfet_01v8", s.wn_um, s.l_um, pitch_um, lay.n_nodes, lay.flags("n"),
                                    lay.spacers))
    p = draw_chain(rt, chain_params(rt, pdev, s.wp_um, s.l_um, pitch_um, lay.p_nodes, lay.flags("p"),
                                    lay.spacers))
    wn, wp = n.bbox("diff").height(), p.bbox("diff").height()
    li_keep = li_edge_keepout(rt)
    li_sp, li_w = rt.get(SPACE, "li1"), rt.get(WIDTH, "li1")
    band_track = li_w + li_sp               # what an outer band takes from the gap
    n_keep = li_keep + (band_track if lay.bands("n") else 0)
    p_keep = li_keep + (band_track if lay.bands("p") else 0)
    dev_keep = max(edge_clearance(rt, "diff"), rt.get(ENCLOSURE, "nsdm", "diff"),
                   edge_clearance(rt, "poly") + rt.get(EXTENSION, "poly", "diff"))
    lo_m1, hi_m1 = rail_keepout(rt, t)
    virtual = [r not in RAILS for r in s.rails]
    # a virtual rail's met1 keeps a met1 spacing from the real rail (its bar runs along it)
    yn = max([n_keep - b.bottom for b in n.shapes["li1"]] + [dev_keep] +
             [lo_m1 - b.bottom for b in n.net_boxes(s.rails[0], "met1") if virtual[0]])
    pm = p.transformed(db.Trans(db.Trans.M0, 0, 0))
    if s.hvt:
        dev_keep = max(dev_keep, edge_clearance(rt, "hvtp") + rt.get(ENCLOSURE, "hvtp", "gate"))
    yp = min([t.height - p_keep - b.top for b in pm.shapes["li1"]] + [t.height - dev_keep] +
             [hi_m1 - b.top for b in pm.net_boxes(s.rails[1], "met1") if virtual[1]])
    g = Geometry()
    gates = {f"G{k}": name for k, name in enumerate(lay.order) if name is not None}
    g.merge(n, db.Trans(0, yn), rename={**gates, s.out: "_nd"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    g.merge(pm, db.Trans(0, yp), rename={**gates, s.out: "_pd"}, labels=False, skip_layers=DEVICE_IMPLANTS)
    n_top, p_bot = yn + wn, yp - wp
    fit_and_strap(rt, t, cell, s, g, n_top, p_bot)
    if virtual[0]:
        virtual_rail_bar(rt, g, s.rails[0], lo_m1)
    if virtual[1]:
        virtual_rail_bar(rt, g, s.rails[1], hi_m1 - rt.get(WIDTH, "met1"))
    _outer_bands(g, lay.bands("n"), (li_keep, li_keep + li_w), t.site_w)
    _outer_bands(g, lay.bands("p"), (t.height - li_keep - li_w, t.height - li_keep), t.site_w)

    n_li_top, p_li_bot = _device_li(g, n_top, p_bot)
    half = t.site_w // 2
    # bands: output jogs along the gap's edge, under the p strips or over the n strips
    bands = plan.gap_bands
    first_li = None
    for name, (pad_u, pin_u) in zip(lay.inputs, plan.pads):
        lo_u, hi_u = min(pad_u, pin_u), max(pad_u, pin_u)
        under = lambda side: _near((pad_u, pin_u), bands.get(side, []))
        edges = (n_li_top + (li_w + li_sp if under("n") else 0), p_li_bot - (li_w + li_sp if under("p") else 0))
        # the pad centred in the gap, or between the bands where that would touch one
        trial = _gate_contact(rt, t, cell, SimpleNamespace(gate=name), g.transformed(db.Trans()),
                              x_gate=pad_u * half, n_top=n_top, p_bot=p_bot)
        clear = trial.bottom >= edges[0] + li_sp and trial.top <= edges[1] - li_sp
        gate_li = _gate_contact(rt, t, cell, SimpleNamespace(gate=name), g, x_gate=pad_u * half,
                                n_top=n_top, p_bot=p_bot, li_limits=None if clear else edges)
        if name == (fed or s.gate):
            first_li = gate_li
        if pins is not None and name not in pins:
            continue                        # a landing: the cell routes the net to gate_li
        lo, hi = edges[0] + li_sp, edges[1] - li_sp
        if link_band is not None and lo_u > 2 * plan.main:
            if 2 * link_band[0] > lo + hi:
                hi = min(hi, link_band[0] - li_sp)
            else:
                lo = max(lo, link_band[1] + li_sp)
        col = _track_column(rt, t, cell, name, pin_u * half, lo, hi)
        pin = g.add("li1", col + gate_li, net=name)
        g.label(name, "li1", pin)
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


def _outer_bands(g: Geometry, bands: dict[str, tuple[int, int]], band_y: tuple[int, int], pitch: int) -> None:
    """Join each band net's node strips by a li1 band at band_y, outside the diffusion: the
    strips run out to it, other nodes' li1 stops inside the diffusion (a rail strap's met1
    crosses over the band)."""
    lo_y, hi_y = band_y
    for net, (c0, c1) in bands.items():
        strips = [b for b in g.net_boxes(net, "li1") if c0 * pitch <= b.center().x <= c1 * pitch]
        for b in strips:
            g.add("li1", db.Box(b.left, min(b.bottom, lo_y), b.right, max(b.top, hi_y)), net=net)
        g.add("li1", db.Box(min(b.left for b in strips), lo_y, max(b.right for b in strips), hi_y), net=net)


def virtual_rail_bar(rt: RuleTable, g: Geometry, net: str, y0: int) -> db.Box:
    """Join the met1 strips of a virtual rail's nodes by a met1 bar a met1 width tall from
    y0, along the row's outer edge (a met1 spacing off the real rail): the strips run out to
    it. Returns the bar (a cell extends it to the devices that feed the virtual rail)."""
    w = rt.get(WIDTH, "met1")
    strips = list(g.net_boxes(net, "met1"))
    for b in strips:
        g.add("met1", db.Box(b.left, min(b.bottom, y0), b.right, max(b.top, y0 + w)), net=net)
    return g.add("met1", db.Box(min(b.left for b in strips), y0, max(b.right for b in strips), y0 + w), net=net)
