"""What the check simulates: per cell and corner, copies of the extracted cell walking timed input
events, each event a measurement request. Everything here is derived from the Liberty's own
claims (pins, `function`, `ff`/`latch` groups, constraint values to probe) and the specification.

  combinational: per table point one copy walking an Euler circuit of the input hypercube, so
      every input edge in every state of the other inputs happens once (delay, slew, energy,
      the pin's charge, and the settled output at every vector)
  sequential: per clock-arc point one copy walking clock cycles over every (data vector, held
      state), the clear asserted and released, a latch transparent; the first point's copy also
      toggles every data pin alone in every state that leaves Q alone (pin energy)
  constraints: per constraint point one copy of consecutive cycles, three per probe: the push-out
      reference, the Liberty value plus the margin, and the value less the tolerance, for every
      side vector that makes the pin decide the state
  leakage: every state held, the mean supply power at its end
  limits: the largest input slew into max_capacitance and 1.2 x max_capacitance
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from obpcell import spec
from obpcell.flows.libcheck import lib_read as L
from obpcell.flows.libcheck.deck import Copy, Drive, ramp_ns


# ------------------------------------------------------------------ the specification's plan
@dataclass(frozen=True)
class Point:
    """A table point of a walk: the related edge's slew, the load on every output, and the
    quiet time after each edge (the energy window; doubled on a rerun if anything had not settled)."""
    slew_ns: float
    load_pf: float
    gap_ns: float


@dataclass(frozen=True)
class Settings:
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    arc_points: tuple[Point, ...]
    offgrid_points: tuple[Point, ...]
    offgrid_corners: tuple[str, ...]
    seq_points: tuple[Point, ...]
    seq_all_state_points: tuple[int, ...]
    full_state_corners: tuple[str, ...]
    capacitance_point: int
    data_slew_ns: float
    pin_gap_ns: float
    seq_lead_ns: float
    constraint_points: tuple[tuple[float, float], ...]
    scalar_setup_slews_ns: tuple[float, float]
    scalar_hold_slews_ns: tuple[float, float]
    pulse_slew_ns: float
    constraint_load_pf: float
    reference_offset_ns: float
    constraint_margin_ps: float
    constraint_rel: float
    constraint_step_ps: float
    limit_gap_ns: float
    limit_over: float
    leak_settle_ns: float
    leak_mean_ns: float
    full_side_corners: tuple[str, ...]


def settings(d: dict | None = None) -> Settings:
    """The [libcheck] section (cells with the library's prefix, corners by key)."""
    v = lambda k: spec.value(f"libcheck.{k}", d)
    c = lambda k: spec.value(f"characterisation.{k}", d)
    loads = c("loads_pf")
    grid = lambda k, slews: tuple(Point(float(slews[i]), float(loads[j]), float(g)) for i, j, g in v(k))
    cslew = c("constraint_slews_ns")
    pair = lambda ij: (float(cslew[ij[0]]), float(cslew[ij[1]]))
    return Settings(
        cells=tuple(f"{spec.CELL_PREFIX}{x}" for x in v("cells")), corners=tuple(v("corners")),
        arc_points=grid("arc_points", c("slews_ns")), offgrid_points=tuple(Point(*map(float, p)) for p in v("offgrid_points")),
        offgrid_corners=tuple(v("offgrid_corners")), seq_points=grid("seq_points", c("seq_slews_ns")),
        seq_all_state_points=tuple(v("seq_all_state_points")), full_state_corners=tuple(v("full_state_corners")),
        capacitance_point=int(v("capacitance_point")), data_slew_ns=v("data_slew_ns"), pin_gap_ns=v("pin_gap_ns"),
        seq_lead_ns=v("seq_lead_ns"), constraint_points=tuple(pair(p) for p in v("constraint_points")),
        scalar_setup_slews_ns=pair(v("scalar_setup_slews")), scalar_hold_slews_ns=pair(v("scalar_hold_slews")),
        pulse_slew_ns=float(c("seq_slews_ns")[v("pulse_slew")]), constraint_load_pf=spec.value("characterisation.constraint_load_pf", d),
        reference_offset_ns=v("reference_offset_ns"), constraint_margin_ps=v("constraint_margin_ps"),
        constraint_rel=v("constraint_rel"), constraint_step_ps=spec.value("characterisation.constraint_resolution_ps", d),
        limit_gap_ns=v("limit_gap_ns"), limit_over=v("limit_over"), leak_settle_ns=v("leak_settle_ns"),
        leak_mean_ns=v("leak_mean_ns"), full_side_corners=tuple(v("full_side_corners")))


# ------------------------------------------------------------------ a cell as its Liberty says
@dataclass(frozen=True)
class Seq:
    """An ff or latch group: kind, the clock (clocked_on / enable) pin, next_state / data_in,
    clear, and the state variable's name."""
    kind: str
    clock: str
    next_state: L.Expr
    enable: L.Expr
    clear: L.Expr | None
    state: str
    state_n: str


@dataclass(frozen=True)
class CellInfo:
    name: str
    inputs: tuple[str, ...]          # in the netlist's .subckt order
    outputs: tuple[str, ...]
    functions: dict                  # output -> Expr (in terms of inputs and the state variables)
    seq: Seq | None

    def data_pins(self) -> tuple[str, ...]:
        return tuple(p for p in self.inputs if self.seq is None or p != self.seq.clock)


def cell_info(lib_cell: L.Node, subckt_pins: list[str]) -> CellInfo:
    pins = L.pins(lib_cell)
    ins = tuple(p for p in subckt_pins if p in pins and pins[p].direction == "input")
    outs = tuple(p for p in subckt_pins if p in pins and pins[p].direction == "output")
    funcs = {o: L.expr(pins[o].node.attrs["function"]) for o in outs if "function" in pins[o].node.attrs}
    seq = None
    for kind in ("ff", "latch"):
        g = lib_cell.one(kind)
        if g is None:
            continue
        clk_attr, nxt_attr = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
        clk = L.expr(g.attrs[clk_attr])
        if len(clk.names) != 1:
            raise L.LibertyError(f"{lib_cell.name}: {clk_attr} of more than one pin is not checked")
        clear = L.expr(g.attrs["clear"]) if "clear" in g.attrs else None
        seq = Seq(kind, clk.names[0], L.expr(g.attrs[nxt_attr]), clk, clear, g.args[0], g.args[1] if len(g.args) > 1 else "")
    return CellInfo(lib_cell.name, ins, outs, funcs, seq)


def predict(info: CellInfo, before: dict, after: dict, q: int) -> int:
    """The state after the inputs move from `before` to `after`, as the Liberty's ff / latch
    group says: clear first; an ff loads next_state on its clock's rising edge (data as they
    were at the edge); a latch follows data_in while enabled."""
    s = info.seq
    if s.clear is not None and s.clear(after):
        return 0
    env = {**after, s.state: q, s.state_n: 1 - q}
    if s.kind == "ff":
        if before[s.clock] == 0 and after[s.clock] == 1:
            return int(s.next_state({**before, s.clock: 1, s.state: q, s.state_n: 1 - q}))
        return q
    return int(s.next_state(env)) if s.enable(after) else q


def outputs_of(info: CellInfo, levels: dict, q: int | None) -> dict[str, int]:
    env = dict(levels)
    if info.seq is not None:
        env[info.seq.state], env[info.seq.state_n] = q, 1 - q
    return {o: int(f(env)) for o, f in info.functions.items()}


def vectors(pins) -> list[dict]:
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def euler_walk(pins: tuple[str, ...], start: dict, allowed=lambda v: True) -> list[tuple[str, int]]:
    """(pin, new level) steps of a closed walk from `start` that crosses every edge of the
    pins' hypercube between allowed vectors once in each direction (Hierholzer; the edges
    taken in pin order, so the walk is the same every run)."""
    n = len(pins)
    key = lambda v: tuple(v[p] for p in pins)
    ok = {key(v) for v in vectors(pins) if allowed(v)}
    used: set = set()
    stack, path = [key(start)], []
    while stack:
        v = stack[-1]
        nxt = None
        for k in range(n):
            w = tuple(b ^ (i == k) for i, b in enumerate(v))
            if w in ok and (v, w) not in used:
                nxt = w
                break
        if nxt is None:
            path.append(stack.pop())
        else:
            used.add((v, nxt))
            stack.append(nxt)
    path.reverse()
    steps = []
    for a, b in zip(path, path[1:]):
        k = next(i for i in range(n) if a[i] != b[i])
        steps.append((pins[k], b[k]))
    return steps


# ------------------------------------------------------------------ sessions
@dataclass
class Edge:
    """A measurement request: an input edge (or a set of edges at once, `pins` longer than one),
    the window [t0, t1] its energy is integrated over, the inputs before it and the state the
    Liberty predicts before and after."""
    copy: str
    kind: str                        # arc, clock, data, clear, load, leak
    pins: tuple[str, ...]
    rising: bool
    t50: float
    slew: float
    t0: float
    t1: float
    before: dict
    q: int | None = None
    q_next: int | None = None
    point: int = 0
    load_pf: float = 0.0


@dataclass
class Probe:
    """One constraint cycle: the check, its offset (a width for a pulse), the reference edge's
    and the constrained edge's 50 % times, and where Q is watched."""
    copy: str
    check: dict
    role: str                        # ref, safe, tight
    offset_ns: float
    t_ref: float
    t_data: float
    watch0: float
    t_end: float


@dataclass
class Session:
    sid: str
    cell: str
    corner: str
    kind: str
    copies: list[Copy]
    stop_ns: float
    edges: list[Edge] = field(default_factory=list)
    probes: list[Probe] = field(default_factory=list)
    gap_scale: float = 1.0
    meta: dict = field(default_factory=dict)


class Walk:
    """A copy's input drives built event by event, with the Liberty's prediction of the state."""

    def __init__(self, tag: str, info: CellInfo, initial: dict, load_pf: float, t: float = 0.2):
        self.tag, self.info, self.load_pf = tag, info, load_pf
        self.drives = {p: Drive(int(initial[p])) for p in info.inputs}
        self.levels = {p: int(initial[p]) for p in info.inputs}
        self.q: int | None = None
        self.t = t
        self.edges: list[Edge] = []

    def copy(self) -> Copy:
        return Copy(self.tag, self.drives, self.load_pf)

    def move(self, levels: dict, slew: float, gap: float, kind: str, point: int = 0, record: bool = True) -> None:
        """The pins of `levels` that differ take their new levels together, 50 % at the walk's time
        plus half the ramp; the next event comes `gap` after the ramp."""
        moved = {p: v for p, v in levels.items() if self.levels[p] != v}
        if not moved:
            return
        h = ramp_ns(slew) / 2
        t50 = self.t + h + 0.05
        before = dict(self.levels)
        after = {**self.levels, **moved}
        q_next = None
        if self.info.seq is not None:       # an unknown state stays unknown unless the event sets it
            nxt = {predict(self.info, before, after, q) for q in ((self.q,) if self.q is not None else (0, 1))}
            q_next = nxt.pop() if len(nxt) == 1 else None
        for p, v in moved.items():
            self.drives[p].edges.append((round(t50, 4), v, slew))
        end = t50 + h + gap
        if record:
            pins = tuple(moved)
            self.edges.append(Edge(self.tag, kind, pins, bool(list(moved.values())[0]), round(t50, 4), slew,
                                   round(self.t, 4), round(end, 4), before, self.q, q_next, point, self.load_pf))
        self.levels = after
        self.q = q_next
        self.t = end


def comb_session(info: CellInfo, corner: str, point: Point, pi: int, tag: str, scale: float = 1.0) -> Session:
    """One copy at one table point walking every input edge in every state of the others."""
    start = {p: 0 for p in info.inputs}
    w = Walk(tag, info, start, point.load_pf)
    for pin, lvl in euler_walk(info.inputs, start):
        w.move({pin: lvl}, point.slew_ns, point.gap_ns * scale, "arc", pi)
    return Session(f"{corner}/{info.name}/arcs/{tag}", info.name, corner, "arcs", [w.copy()], w.t + 0.1, w.edges,
                   gap_scale=scale, meta={"point": pi, "slew_ns": point.slew_ns, "load_pf": point.load_pf})


def clear_levels(info: CellInfo) -> dict:
    """The levels of the clear's own pins that assert it (the first such vector of them)."""
    s = info.seq
    pins = [p for p in info.data_pins() if p in s.clear.names]
    idle = {p: 0 for p in info.data_pins()}
    for v in vectors(pins):
        if s.clear({**idle, **v, s.clock: 0}):
            return v
    raise L.LibertyError(f"{info.name}: no levels of {pins} assert the clear")


def preload(info: CellInfo, q: int) -> dict:
    """A data vector (clock at 0, clear inactive) whose clock edge loads q whatever the state."""
    s = info.seq
    for v in vectors(info.data_pins()):
        lv = {**v, s.clock: 0}
        if s.clear is not None and s.clear(lv):
            continue
        up = {**lv, s.clock: 1}
        if all(predict(info, lv, up, q0) == q for q0 in (0, 1)):
            return v
    raise L.LibertyError(f"{info.name}: no data vector loads {q}")


def _cycle(w: Walk, v: dict, clock_slew: float, set_: Settings, gap: float, pi: int, kind: str = "clock") -> None:
    """Data v (clock low), then a clock pulse: rising `seq_lead_ns` after the data, high `gap`."""
    clk = w.info.seq.clock
    w.move({**v, clk: 0}, set_.data_slew_ns, set_.seq_lead_ns, "data", pi)
    w.move({clk: 1}, clock_slew, gap, kind, pi)
    w.move({clk: 0}, clock_slew, gap, kind, pi)


def _state_key(v: dict, q) -> str:
    return " ".join(f"{k}={x}" for k, x in sorted(v.items())) + f" Q={q}"


def seq_session(info: CellInfo, corner: str, point: Point, pi: int, set_: Settings, tag: str,
                states: set | None = None, scale: float = 1.0) -> Session:
    """One copy at one clock-arc point: every (data vector, held state) that moves Q clocked; those
    that do not (the clock pin's own energy) too, at a point of seq_all_state_points, all of them
    or (states given) those named; the clear asserted and released with the clock low and high; a
    latch transparent with its data toggling at the point's slew."""
    s = info.seq
    clk = s.clock
    gap = point.gap_ns * scale
    v0 = preload(info, 0)
    w = Walk(tag, info, {clk: 0, **v0}, point.load_pf)
    _cycle(w, v0, point.slew_ns, set_, gap, pi, "load")
    for q0 in (0, 1):
        for v in vectors(info.data_pins()):
            if s.clear is not None and s.clear({**v, clk: 0}) and q0 == 1:
                continue
            lv = {**v, clk: 0}
            if predict(info, lv, {**lv, clk: 1}, q0) == q0 and (
                    pi not in set_.seq_all_state_points or states is not None and _state_key(v, q0) not in states):
                continue
            if w.q != q0:
                _cycle(w, preload(info, q0), point.slew_ns, set_, gap, pi)
            _cycle(w, v, point.slew_ns, set_, gap, pi)
    if s.clear is not None:
        idle = preload(info, 1)
        act = clear_levels(info)
        clear_pins = list(act)
        for clock_level in (0, 1):
            _cycle(w, idle, point.slew_ns, set_, gap, pi)
            if clock_level:
                w.move({clk: 1}, point.slew_ns, gap, "clock", pi)
            w.move({p: act[p] for p in clear_pins}, point.slew_ns, gap, "clear", pi)
            w.move({p: idle[p] for p in clear_pins}, point.slew_ns, gap, "clear", pi)
            if clock_level:
                w.move({clk: 0}, point.slew_ns, gap, "clock", pi)
    if s.kind == "latch":
        _cycle(w, preload(info, 0), point.slew_ns, set_, gap, pi)
        w.move({clk: 1}, point.slew_ns, gap, "clock", pi)
        for d in info.data_pins():
            for lvl in (1 - w.levels[d], w.levels[d]):
                w.move({d: lvl}, point.slew_ns, gap, "arc", pi)
        w.move({clk: 0}, point.slew_ns, gap, "clock", pi)
    return Session(f"{corner}/{info.name}/seq/{tag}", info.name, corner, "seq", [w.copy()], w.t + 0.1, w.edges,
                   gap_scale=scale, meta={"point": pi, "slew_ns": point.slew_ns, "load_pf": point.load_pf})


def pin_session(info: CellInfo, corner: str, set_: Settings, tag: str, states: list | None = None) -> Session:
    """Every data pin toggling alone at the data slew in every state that leaves Q alone: each held
    state, the clock low and (an ff) high, a clear asserting only on a held 0; or (states given)
    each named (pin, inputs, state) toggled there and back."""
    s = info.seq
    clk = s.clock
    w = Walk(tag, info, {clk: 0, **preload(info, 0)}, set_.seq_points[0].load_pf)
    gap = set_.pin_gap_ns
    blocks = [(q, c) for q in (0, 1) for c in ((0, 1) if s.kind == "ff" else (0,))]
    for q, clock_level in blocks:
        mine = []
        if states is not None:
            mine = [(p, b) for p, b, qq in states if qq == q and b[clk] == clock_level]
            if not mine:
                continue
        _cycle(w, preload(info, q), set_.data_slew_ns, set_, gap, 0, "load")
        if clock_level:
            w.move({clk: 1}, set_.data_slew_ns, gap, "clock", 0)
        if states is None:
            allowed = lambda v, q=q, c=clock_level: not (q == 1 and s.clear is not None and s.clear({**v, clk: c}))
            start = {p: w.levels[p] for p in info.data_pins()}
            for pin, lvl in euler_walk(info.data_pins(), start, allowed):
                w.move({pin: lvl}, set_.data_slew_ns, gap, "data", 0)
        else:
            for pin, before in mine:
                w.move({p: before[p] for p in info.data_pins()}, set_.data_slew_ns, gap, "load", 0, record=False)
                w.move({pin: 1 - before[pin]}, set_.data_slew_ns, gap, "data", 0)
                w.move({pin: before[pin]}, set_.data_slew_ns, gap, "data", 0)
        if clock_level:
            w.move({clk: 0}, set_.data_slew_ns, gap, "clock", 0)
    return Session(f"{corner}/{info.name}/pins/{tag}", info.name, corner, "seq", [w.copy()], w.t + 0.1, w.edges,
                   meta={"point": 0, "slew_ns": set_.data_slew_ns, "load_pf": set_.seq_points[0].load_pf})


def limit_session(info: CellInfo, corner: str, slew_ns: float, load_pf: float, set_: Settings, tag: str,
                  scale: float = 1.0, top_load_pf: float | None = None) -> Session:
    """The largest input slew into one load: a combinational cell's whole walk; a sequential
    cell's Q rising and falling from the clock, the clear, a latch's data. The quiet time after
    each edge is limit_gap_ns at the tables' largest load, in proportion below it (never under
    the pin walks'; an unsettled window reruns longer)."""
    gap = set_.limit_gap_ns if not top_load_pf else max(set_.pin_gap_ns, set_.limit_gap_ns * load_pf / top_load_pf)
    point = Point(slew_ns, load_pf, gap)
    if info.seq is None:
        s = comb_session(info, corner, point, -1, tag, scale)
    else:
        s = _seq_limit(info, corner, point, set_, tag, scale)
    s.kind = "limit"
    s.sid = f"{corner}/{info.name}/limit/{tag}"
    s.meta = {"point": -1, "slew_ns": slew_ns, "load_pf": load_pf}
    return s


def _seq_limit(info: CellInfo, corner: str, point: Point, set_: Settings, tag: str, scale: float) -> Session:
    s = info.seq
    clk = s.clock
    gap = point.gap_ns * scale
    w = Walk(tag, info, {clk: 0, **preload(info, 0)}, point.load_pf)
    _cycle(w, preload(info, 0), point.slew_ns, set_, gap, -1, "load")
    _cycle(w, preload(info, 1), point.slew_ns, set_, gap, -1)
    _cycle(w, preload(info, 0), point.slew_ns, set_, gap, -1)
    if s.clear is not None:
        idle = preload(info, 1)
        act = clear_levels(info)
        _cycle(w, idle, point.slew_ns, set_, gap, -1)
        w.move(act, point.slew_ns, gap, "clear", -1)
        w.move({p: idle[p] for p in act}, point.slew_ns, gap, "clear", -1)
    if s.kind == "latch":
        w.move({clk: 1}, point.slew_ns, gap, "clock", -1)
        for d in info.data_pins():
            for lvl in (1 - w.levels[d], w.levels[d]):
                w.move({d: lvl}, point.slew_ns, gap, "arc", -1)
        w.move({clk: 0}, point.slew_ns, gap, "clock", -1)
    return Session("", info.name, corner, "limit", [w.copy()], w.t + 0.1, w.edges, gap_scale=scale)


def leak_session(info: CellInfo, corner: str, set_: Settings, tag: str, whens: list | None = None) -> Session:
    """Every state held `leak_settle_ns`: a combinational cell, a copy per input vector on constant
    inputs (from its operating point); a sequential cell, one copy walking the (inputs, state)
    pairs that can hold (a clear holds 0, an open latch its data), each loaded by a clock pulse
    (whens given: only the pairs that satisfy one of these Liberty conditions)."""
    hold = set_.leak_settle_ns
    if info.seq is None:
        copies, edges = [], []
        for k, v in enumerate(vectors(info.inputs)):
            t = f"{tag}{k}"
            copies.append(Copy(t, {p: Drive(v[p]) for p in info.inputs}, 0.0))
            edges.append(Edge(t, "leak", (), False, hold, 0.0, 0.0, hold, dict(v)))
        return Session(f"{corner}/{info.name}/leak/{tag}", info.name, corner, "leak", copies, hold, edges,
                       meta={"hold_ns": hold})
    s = info.seq
    clk = s.clock
    w = Walk(tag, info, {clk: 0, **preload(info, 0)}, 0.0)
    for q in (0, 1):
        for clock_level in (0, 1):
            _cycle(w, preload(info, q), set_.data_slew_ns, set_, 1.2, -1, "load")
            if clock_level:
                w.move({clk: 1}, set_.data_slew_ns, 0.3, "load", -1, record=False)
            for v in vectors(info.data_pins()):
                lv = {**v, clk: clock_level}
                if s.clear is not None and s.clear(lv) and q == 1:
                    continue
                if s.kind == "latch" and clock_level == 1 and predict(info, lv, lv, q) != q:
                    continue
                env = {**lv, **outputs_of(info, lv, q)}
                if whens is not None and not any(wh(env) for wh in whens):
                    continue
                w.move(v, set_.data_slew_ns, 0.3, "load", -1, record=False)
                w.t += hold
                _leak_mark(w, {**w.levels}, q, hold)
            if clock_level:
                w.move({clk: 0}, set_.data_slew_ns, 0.3, "load", -1, record=False)
    return Session(f"{corner}/{info.name}/leak/{tag}", info.name, corner, "leak", [w.copy()], w.t + 0.1, w.edges,
                   meta={"hold_ns": hold})


def _leak_mark(w: Walk, levels: dict, q: int | None, hold: float) -> None:
    """A state held until the walk's time: its leakage is read over the window's last part."""
    w.edges.append(Edge(w.tag, "leak", (), False, w.t, 0.0, w.t - hold, w.t, dict(levels), q, q))


# ------------------------------------------------------------------ constraints
@dataclass(frozen=True)
class Check:
    """A constraint to probe: entry (timing type), the constrained pin, its sense, the related
    pin, the side levels, the state before (q0), the state the reference edge must leave (q1),
    and the criterion (capture: Q moves to q1 within the push-out; keep: Q stays q0)."""
    timing_type: str
    pin: str
    rising: bool
    related: str
    side: tuple
    q0: int
    q1: int
    criterion: str

    def as_dict(self) -> dict:
        return {"timing_type": self.timing_type, "pin": self.pin, "rising": self.rising, "related": self.related,
                "side": dict(self.side), "q0": self.q0, "q1": self.q1, "criterion": self.criterion}


def sensitisations(info: CellInfo, pin: str, rising: bool, kind: str) -> list[tuple[dict, int, int, str]]:
    """(side levels, q0, q1, criterion) where the pin's level at the reference edge decides the
    state: every capture pair; the keep pairs only where no capture exists. kind: setup or hold
    (ff), setup or hold (latch: transparent until the edge, so q0 is the data's)."""
    s = info.seq
    clk = s.clock
    others = [p for p in info.data_pins() if p != pin]
    before, after = (0, 1) if rising else (1, 0)
    caps, keeps = [], []
    for side in vectors(others):
        for q0 in (0, 1):
            if s.kind == "latch":
                lv = {**side, pin: before, clk: 1}
                if predict(info, lv, lv, q0) != q0:
                    continue
            good_lvl, bad_lvl = (after, before) if kind == "setup" else (before, after)
            idle = {**side, clk: 0}
            if s.clear is not None and (s.clear({**idle, pin: good_lvl}) or s.clear({**idle, pin: bad_lvl})):
                continue
            up = lambda lvl: predict(info, {**idle, pin: lvl}, {**idle, pin: lvl, clk: 1}, q0)
            if s.kind == "latch":       # the state when the enable closes: data_in as it then was
                up = lambda lvl: int(s.next_state({**side, pin: lvl, s.state: q0, s.state_n: 1 - q0}))
            good, bad = up(good_lvl), up(bad_lvl)
            if good == bad:
                continue
            if s.kind == "latch":
                (caps if kind == "setup" else keeps).append((side, q0, good, "capture" if kind == "setup" else "keep"))
            elif good != q0:
                caps.append((side, q0, good, "capture"))
            else:
                keeps.append((side, q0, good, "keep"))
    return caps or keeps


def constraint_checks(info: CellInfo, lib_cell: L.Node) -> list[Check]:
    """Every constraint the Liberty holds for the cell, for every sensitising side vector."""
    out = []
    s = info.seq
    for pname, pin in L.pins(lib_cell).items():
        for g in pin.timings():
            tt = g.attrs.get("timing_type", "")
            kind = {"setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold",
                    "hold_falling": "hold"}.get(tt)
            for c in g.groups:
                if c.kind not in ("rise_constraint", "fall_constraint"):
                    continue
                rising = c.kind == "rise_constraint"
                if kind is not None:
                    for side, q0, q1, crit in sensitisations(info, pname, rising, kind):
                        out.append(Check(tt, pname, rising, g.attrs["related_pin"], tuple(sorted(side.items())), q0, q1, crit))
                elif tt in ("recovery_rising", "removal_rising"):
                    act = clear_levels(info)
                    if act[pname] == (1 if rising else 0):
                        continue
                    load1 = preload(info, 1)
                    side = {**load1, pname: act[pname]}
                    crit, q1 = ("capture", 1) if tt == "recovery_rising" else ("keep", 0)
                    out.append(Check(tt, pname, rising, g.attrs["related_pin"],
                                     tuple(sorted((k, v) for k, v in side.items() if k != pname)), 0, q1, crit))
                elif tt == "min_pulse_width":
                    for q0 in (0, 1):
                        out.append(Check(tt, pname, rising, pname, (), q0, 1 - q0, "capture"))
    return out


def constraint_value(lib_cell: L.Node, temps: dict, ch: Check, clock_slew: float, data_slew: float) -> float:
    """The Liberty's value of the check at the slews."""
    pin = L.pins(lib_cell)[ch.pin]
    for g in pin.timings():
        if g.attrs.get("timing_type") == ch.timing_type and g.attrs.get("related_pin") == ch.related:
            t = L.table(g.one("rise_constraint" if ch.rising else "fall_constraint"), temps)
            return L.lookup(t, related_pin_transition=clock_slew, constrained_pin_transition=data_slew)
    raise L.LibertyError(f"{lib_cell.name}: no {ch.timing_type} of {ch.pin}")


def constraint_slews(lib_cell: L.Node, temps: dict, ch: Check, set_: Settings) -> list[tuple[float, float]]:
    """The (clock, data) slews a check is probed at: the 2 x 2 tables at the constraint points, a
    scalar at the slews where a static flop's constraint is largest, a pulse at the pulse slew."""
    if ch.timing_type == "min_pulse_width":
        return [(set_.pulse_slew_ns, set_.pulse_slew_ns)]
    pin = L.pins(lib_cell)[ch.pin]
    g = next(g for g in pin.timings() if g.attrs.get("timing_type") == ch.timing_type)
    t = g.one("rise_constraint" if ch.rising else "fall_constraint")
    if t.name != "scalar":
        return list(set_.constraint_points)
    late = ch.timing_type.startswith(("setup", "recovery"))
    return [tuple(set_.scalar_setup_slews_ns if late else set_.scalar_hold_slews_ns)]


def probe_offsets(v_ns: float, set_: Settings) -> dict[str, float]:
    """The offsets of a probe: the reference, the Liberty value plus the margin (must pass), and
    the value less the tolerance (must fail): the constraint is then never unsafe by more than the
    margin, nor pessimistic by more than max(constraint_rel, one search step and the margin)."""
    m = set_.constraint_margin_ps * 1e-3
    tol = max(set_.constraint_rel * abs(v_ns), (set_.constraint_step_ps + set_.constraint_margin_ps) * 1e-3)
    return {"ref": set_.reference_offset_ns, "safe": v_ns + m, "tight": v_ns - tol}


def ref_key(ch: Check, cs: float, ds: float) -> str:
    """Which push-out reference a check's cycles are measured against: an ff's setup and hold
    that capture the same level of the pin with the same side levels and state share one (the
    data settled at the edge either way)."""
    side = " ".join(f"{k}={v}" for k, v in ch.side)
    if ch.timing_type in ("setup_rising", "hold_rising"):
        level = int(ch.rising) if ch.timing_type == "setup_rising" else int(not ch.rising)
        return f"capture {ch.pin}={level} [{side}] Q{ch.q0} {cs:g}/{ds:g}"
    return f"{ch.timing_type} {ch.pin} {'rise' if ch.rising else 'fall'} [{side}] Q{ch.q0} {cs:g}/{ds:g}"


def constraint_session(info: CellInfo, corner: str, probes: list[tuple[Check, float, float, str, float, str]],
                       set_: Settings, tag: str) -> Session:
    """Consecutive cycles of one copy, one per (check, clock slew, data slew, role, offset, reference)."""
    s = info.seq
    clk = s.clock
    w = Walk(tag, info, {clk: 0, **preload(info, 0)}, set_.constraint_load_pf)
    out = []
    for ch, cs, ds, role, off, rk in probes:
        p = _probe_cycle(w, info, ch, cs, ds, role, off, set_)
        p.check["ref_key"] = rk
        out.append(p)
    return Session(f"{corner}/{info.name}/constraints/{tag}", info.name, corner, "constraints", [w.copy()],
                   w.t + 0.1, w.edges, out)


def _probe_cycle(w: Walk, info: CellInfo, ch: Check, cs: float, ds: float, role: str, off: float,
                 set_: Settings) -> Probe:
    """A constraint cycle. The preload: q0 loaded by a clock pulse (a latch: the enable high with
    the data). Then the side levels and the pin's level before; the reference edge (CLK rising,
    a latch's enable falling) `reference_offset_ns` plus the lead after them; the pin's edge at
    the offset before (setup, recovery) or after (hold, removal) it; a pulse check instead moves
    the clock. Q is watched from the side levels' settling to the cycle's end."""
    s = info.seq
    clk = s.clock
    fast = set_.data_slew_ns
    ref = set_.reference_offset_ns
    side = dict(ch.side)
    latch = s.kind == "latch"
    if ch.timing_type == "min_pulse_width":
        return _pulse_cycle(w, info, ch, cs, role, off, set_)
    before = 0 if ch.rising else 1
    if latch:
        data = {**side, ch.pin: before}
        w.move({**data, clk: 0}, fast, 0.3, "load", record=False)
        w.move({clk: 1}, fast, 1.0, "load", record=False)
    else:
        _preload(w, info, ch.q0, set_)
        w.move({clk: 0}, fast, 0.3, "load", record=False)
        w.move({**side, ch.pin: before}, fast, 1.0, "load", record=False)
    watch0 = w.t + 1.0
    t_ref = watch0 + ref + ramp_ns(ds) + 0.3
    late = ch.timing_type.startswith(("setup", "recovery"))
    t_data = t_ref - off if late else t_ref + off
    d = w.drives[ch.pin]
    d.edges.append((round(t_data, 4), 1 - before, ds))
    c = w.drives[clk]
    if latch:
        c.edges.append((round(t_ref, 4), 0, cs))
    else:
        c.edges.append((round(t_ref, 4), 1, cs))
        c.edges.append((round(t_ref + ref + 0.5, 4), 0, cs))
    t_end = t_ref + ref + 0.5 + ramp_ns(max(cs, ds)) + 3.0
    if not late:
        t_end = max(t_end, t_data + ramp_ns(ds) + 3.0)
    w.levels[ch.pin] = 1 - before
    w.levels[clk] = 0
    w.t = t_end
    w.q = None
    chd = {**ch.as_dict(), "clock_slew_ns": cs, "data_slew_ns": ds, "latch": latch}
    return Probe(w.tag, chd, role, off, round(t_ref, 4), round(t_data, 4), round(watch0, 4), round(t_end, 4))


def _preload(w: Walk, info: CellInfo, q: int, set_: Settings) -> None:
    """Q loaded with q whatever it was: the preload vector, the clock rising seq_lead_ns later
    (a latch: its enable opening) and staying high reference_offset_ns."""
    clk = info.seq.clock
    w.move({**preload(info, q), clk: 0}, set_.data_slew_ns, set_.seq_lead_ns, "load", record=False)
    w.move({clk: 1}, set_.data_slew_ns, set_.reference_offset_ns, "load", record=False)


def _pulse_cycle(w: Walk, info: CellInfo, ch: Check, cs: float, role: str, width: float, set_: Settings) -> Probe:
    """min_pulse_width: high (rise_constraint), the clock pulse whose rising edge captures is
    `width` wide (a latch: the enable open that long); low (fall_constraint), the clock low for
    `width` before a capturing edge, the data set while it was high. Q must move q0 -> q1 within
    the push-out of the reference width."""
    s = info.seq
    clk = s.clock
    fast = set_.data_slew_ns
    ref = set_.reference_offset_ns
    v1 = preload(info, ch.q1)
    _preload(w, info, ch.q0, set_)
    c = w.drives[clk]
    if ch.rising:               # high pulse
        w.move({clk: 0}, fast, 0.3, "load", record=False)
        w.move(v1, fast, 0.3, "load", record=False)
        watch0 = w.t + 1.0
        t_ref = w.t + set_.seq_lead_ns
        c.edges += [(round(t_ref, 4), 1, cs), (round(t_ref + width, 4), 0, cs)]
        t_end = t_ref + max(width, ref) + ramp_ns(cs) + 3.0
    else:                       # low pulse: data set while the clock is high
        w.move(v1, fast, 0.3, "load", record=False)
        watch0 = w.t + 1.0
        t_ref = watch0 + ref + ramp_ns(cs) + 0.3
        c.edges += [(round(t_ref - width, 4), 0, cs), (round(t_ref, 4), 1, cs), (round(t_ref + ref, 4), 0, cs)]
        t_end = t_ref + ref + ramp_ns(cs) + 3.0
    w.levels[clk] = 0
    w.t = t_end
    w.q = None
    chd = {**ch.as_dict(), "clock_slew_ns": cs, "data_slew_ns": cs, "latch": s.kind == "latch"}
    return Probe(w.tag, chd, role, width, round(t_ref, 4), round(t_ref, 4), round(watch0, 4), round(t_end, 4))


# ------------------------------------------------------------------ every session of a cell
SCALES = (1.0, 2.0, 4.0)        # the quiet times of a walk's first run and its reruns


def _scaled(build) -> list[Session]:
    return [build(k) for k in SCALES]


def max_capacitances(lib_cell: L.Node) -> dict[str, float]:
    return {n: float(p.node.attrs["max_capacitance"]) for n, p in L.pins(lib_cell).items()
            if p.direction == "output" and "max_capacitance" in p.node.attrs}


def largest_index(lib_cell: L.Node, temps: dict, out: str, variable: str) -> float:
    """The largest value of a variable in the output's delay tables (its arcs' largest slew or load)."""
    vals = []
    for g in L.pins(lib_cell)[out].timings():
        for t in g.groups:
            if t.kind in ("rise_transition", "fall_transition"):
                vals += list(dict(L.table(t, temps).axes).get(variable, ()))
    return max(vals)


def reference_corner(set_: Settings) -> str | None:
    """The corner walked in full (every state, every side vector) whose results name the states
    and side vectors the others walk."""
    return next((c for c in set_.corners if c in set_.full_state_corners and c in set_.full_side_corners), None)


def cell_sessions(corner: str, lib: L.Node, lib_cell: L.Node, pins: list[str], set_: Settings, phase: int,
                  hints: dict | None = None) -> tuple[list[list[Session]], list[dict]]:
    """(sessions, each with its reruns' variants; probes not simulated and why) of one cell at a
    corner. Phase 1: everything that needs nothing else. Phase 2, from the reference corner's
    results (hints: the worst clock and data-pin states, each constraint's binding side vector):
    the clock's own energy at the second all-state point of the reference corner, and at the
    other corners; the pin walk of the other corners; the constraints of the other corners (at a
    full_side_corner every side vector must pass at the value plus the margin, the binding one
    also fail at the value less the tolerance; elsewhere the binding one alone). Without hints
    phase 2 walks everything."""
    info = cell_info(lib_cell, pins)
    temps = L.templates(lib)
    out: list[list[Session]] = []
    skipped: list[dict] = []
    ref = corner == reference_corner(set_)
    states_full = corner in set_.full_state_corners
    h = (hints or {}).get(info.name)
    if info.seq is None:
        if phase == 2:
            return out, skipped
        pts = list(enumerate(set_.arc_points))
        if corner in set_.offgrid_corners:
            pts += [(len(set_.arc_points) + k, p) for k, p in enumerate(set_.offgrid_points)]
        for pi, p in pts:
            out.append(_scaled(lambda k, pi=pi, p=p: comb_session(info, corner, p, pi, f"p{pi}", k)))
        out.append([leak_session(info, corner, set_, "leak")])
    else:
        clock_states = None if h is None else set(h["clock_states"])
        first_all = set_.seq_all_state_points[0] if set_.seq_all_state_points else None
        for pi, p in enumerate(set_.seq_points):
            later = pi in set_.seq_all_state_points and not (ref and pi == first_all)
            if (phase == 2) == later:
                out.append(_scaled(lambda k, pi=pi, p=p: seq_session(info, corner, p, pi, set_, f"p{pi}",
                                                                     clock_states if later else None, k)))
        if (phase == 2) == (not ref):
            pstates = None if ref or h is None else [(p, b, q) for p, b, q in h["pin_states"]]
            out.append([pin_session(info, corner, set_, "walk", pstates)])
            binding = None if ref or h is None else h["binding"]
            out += constraint_sessions(info, corner, lib_cell, temps, set_, skipped, binding,
                                       all_safe=corner in set_.full_side_corners)
        if phase == 2:
            return out, skipped
        whens = None if states_full else [L.expr(g.attrs["when"]) for g in lib_cell.find("leakage_power") if "when" in g.attrs]
        out.append([leak_session(info, corner, set_, "leak", whens or None)])
    for load in sorted(set(limit_loads(info, lib_cell, temps, set_))):
        for o in info.outputs[:1]:
            slew = largest_index(lib_cell, temps, o, "input_net_transition")
            top = largest_index(lib_cell, temps, o, "total_output_net_capacitance")
            out.append(_scaled(lambda k, load=load, slew=slew, top=top: limit_session(
                info, corner, slew, load, set_, f"c{load * 1e3:.4g}fF", k, top)))
    return out, skipped


def limit_loads(info: CellInfo, lib_cell: L.Node, temps: dict, set_: Settings) -> list[float]:
    """The loads the limit probes use: each output's max_capacitance, and limit_over times it where
    that is within the tables' largest load; a load a walk already simulates at the largest
    slew is not repeated."""
    loads = []
    for o, cmax in max_capacitances(lib_cell).items():
        top = largest_index(lib_cell, temps, o, "total_output_net_capacitance")
        loads.append(round(cmax, 6))
        if cmax * set_.limit_over <= top * (1 + 1e-9):
            loads.append(round(cmax * set_.limit_over, 6))
    walked = {round(p.load_pf, 6) for p in (set_.arc_points if info.seq is None else set_.seq_points)
              if p.slew_ns >= max(q.slew_ns for q in (set_.arc_points if info.seq is None else set_.seq_points))}
    return [c for c in loads if c not in walked]


def entry_key(ch: Check, cs: float, ds: float) -> str:
    """A constraint entry at its slews (one Liberty value; its side vectors are its variants)."""
    return f"{ch.timing_type} {ch.pin} {'rise' if ch.rising else 'fall'} {ch.related} {cs:g}/{ds:g}"


def variant_key(ch: Check) -> str:
    return " ".join(f"{k}={v}" for k, v in ch.side) + f" Q{ch.q0}->{ch.q1} {ch.criterion}"


def constraint_sessions(info: CellInfo, corner: str, lib_cell: L.Node, temps: dict, set_: Settings,
                        skipped: list, binding: dict | None = None, all_safe: bool = True) -> list[list[Session]]:
    """Every probe of the cell's constraints, split in sessions of at most cycles_per_session
    cycles. binding given (the side vector(s) per entry that bind): the other side vectors only
    their reference and the value plus the margin (all_safe), or nothing."""
    probes = []
    checks = constraint_checks(info, lib_cell)
    refs: set = set()
    for ch in checks:
        for cs, ds in constraint_slews(lib_cell, temps, ch, set_):
            bound = binding is None or entry_key(ch, cs, ds) not in binding or variant_key(ch) in binding[entry_key(ch, cs, ds)]
            if not bound and not all_safe:
                continue
            v = constraint_value(lib_cell, temps, ch, cs, ds)
            rk = ref_key(ch, cs, ds)
            for role, off in probe_offsets(v, set_).items():
                if role == "ref" and (ch.criterion == "keep" or rk in refs) or role == "tight" and not bound:
                    continue
                if ch.timing_type == "min_pulse_width" and off < ramp_ns(cs) + 0.002:
                    skipped.append({"check": {**ch.as_dict(), "clock_slew_ns": cs, "data_slew_ns": ds},
                                    "role": role, "offset_ns": off,
                                    "why": f"a pulse narrower than the clock's whole ramp ({ramp_ns(cs):.4g} ns)"})
                    continue
                refs.add(rk) if role == "ref" else None
                probes.append((ch, cs, ds, role, off, rk))
    n = int(spec.value("libcheck.cycles_per_session"))
    out = []
    for k in range(0, len(probes), n):
        chunk = probes[k:k + n]
        out.append([constraint_session(info, corner, chunk, set_, f"k{k // n}")])
    return out
