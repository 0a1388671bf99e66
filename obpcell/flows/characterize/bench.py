"""ngspice benches: per cell and corner, one ngspice session per timing arc and input slew, one for
leakage and one for the functional check.

A deck holds many copies of the cell side by side, each with its own supply source, so
that one transient measures a whole table: for one timing arc, one copy per (input
slew, output load) point (one slew per session), driven by an input that rises and then falls. Measurement
procedures are kept in a registry in the manner of CharLib: each writes its part of the
deck and reads its results back. Splitting a cell's work into sessions lets a pool spread
it over cores (longest first), and keeps each transient as short as its own procedure
needs: the functional walk of a 3-input cell is 16.7 ns long, the arcs need 10.2 ns.

  arcs      cell_rise/fall, rise/fall_transition, internal energy, input charge (each edge)
  leakage   supply current in every input state
  function  the output levels across every input vector; `verilog_model` says what they
            should be, from the cells' Verilog view
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec
from obpcell.signoff.tools import executable, kit
from obpcell.flows.characterize.boolean import Arc, arcs as find_arcs, levels_after, switching, vectors

SLEWS_NS = tuple(spec.value("characterisation.slews_ns"))
LOADS_PF = tuple(spec.value("characterisation.loads_pf"))
T1_NS = 0.2          # first input edge
# Time from the first edge to the second, and from the second to the end: each edge's energy
# window. It closes only when every output has settled (within ENERGY_SETTLE of its rail, checked
# at the window's end; a session that misses it runs again with windows twice as long): with
# 5 ns, nor3_1 at ss (0.8 ns input edge, 0.1 pF) closed its rising window on an output still
# charging, -57.4 fJ of internal energy against +11.7 fJ settled.
HOLD_NS = 20.0
DELAY_HOLD_NS = 5.0  # the windows of a session that compares delays only (the re-simulation's fixed 2 ps steps)
LEAK_END_NS = 10.2   # the leakage deck's length (its average: the last 2 ns)
ENERGY_SETTLE = spec.value("characterisation.energy_settle_fraction")
FN_PERIOD_NS = 2.0   # functional check: one input vector per period
FN_EDGE_NS = 0.05
FN_LOAD_PF = spec.value("characterisation.function_load_pf")
SLEW_LO, SLEW_HI = spec.value("characterisation.slew_thresholds")    # Liberty slew thresholds (fraction of VDD)
TAIL_NS = 10.0                   # a session's second try (a procedure without longer windows): the transient this much longer


@dataclass(frozen=True)
class Stepping:
    """How ngspice picks its time steps: `.tran 2p <stop> 0 <max_step_ps>p` and the truncation
    error tolerances (None: ngspice's defaults)."""
    max_step_ps: float
    chgtol: float | None = None
    trtol: float | None = None

    def options(self) -> str:
        return "".join(f" {k}={v:g}" for k, v in (("chgtol", self.chgtol), ("trtol", self.trtol)) if v is not None)


# The tables: steps chosen by the local truncation error. ngspice's default charge tolerance
# (1e-14 C) is larger than the charge these femtofarad nodes move, which turns that control
# off; the step then sits at its cap and the former bench capped it at 2 ps everywhere (5100
# steps for 10.2 ns, nearly all of them on settled copies). With chgtol 1e-19 C and trtol 0.5
# the steps shrink on every edge and grow to 50 ps between them: against a 1 ps fixed-step
# reference it is as close as the 2 ps bench (largest delay difference 0.2 %, slew 0.4 %, on
# nand2_1 tt, inv_1 ff, buf_4 tt and nor3_1_hvt ss), at a fraction of the steps.
ADAPTIVE = Stepping(50.0, 1e-19, 0.5)
# the former fixed 2 ps step: the re-simulation (stage 6) uses it, an independent check of
# the tables the adaptive steps gave
FIXED_2PS = Stepping(2.0)


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    temp_c: float
    vdd: float


def bench_corners() -> dict[str, Corner]:
    """Every corner of the specification as the benches see it, keyed by its Liberty name."""
    return {n: Corner(n, c.process, c.temp_c, c.vdd_v) for n, c in spec.corners().items()}


CORNERS = bench_corners()


class CharacterizationError(RuntimeError):
    def __init__(self, cell: str, corner: str, what: str):
        self.cell, self.corner, self.what = cell, corner, what
        super().__init__(f"{cell} at {corner}: {what}")


@dataclass(frozen=True)
class CellModel:
    """What the benches need to know of a cell."""
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict
    netlist: Path            # R+C extracted (or, for the kit, its own SPICE) netlist
    ports: tuple[str, ...]   # the subckt's port order

    @property
    def arcs(self) -> list[Arc]:
        return find_arcs(list(self.inputs), self.functions)


@dataclass
class ArcResult:
    arc: Arc
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    cell_rise: list[list[float]] = field(default_factory=list)       # ns, [slew][load]
    cell_fall: list[list[float]] = field(default_factory=list)
    rise_transition: list[list[float]] = field(default_factory=list)
    fall_transition: list[list[float]] = field(default_factory=list)
    rise_energy: list[list[float]] = field(default_factory=list)     # pJ, internal (load energy removed)
    fall_energy: list[list[float]] = field(default_factory=list)
    rise_total_energy: list[list[float]] = field(default_factory=list)  # pJ drawn from VPWR
    fall_total_energy: list[list[float]] = field(default_factory=list)
    input_cap_pf: float = 0.0        # the pin's charge / VDD on its rising edge
    input_cap_fall_pf: float = 0.0   # and on its falling edge


@dataclass
class CellResult:
    cell: str
    corner: str
    arcs: list[ArcResult]
    leakage_nw: list[tuple[dict, float]]       # (input state, leakage power)
    functional: list[tuple[dict, str, float]]   # (inputs, output, simulated V)


# ------------------------------------------------------------------ deck pieces
def _node(tag: str, pin: str) -> str:
    return f"{tag}_{pin.lower()}"


def _instance(tag: str, cell: CellModel, drive: dict[str, str]) -> list[str]:
    """One copy of the cell on its own supply `vdd_<tag>`."""
    conn = []
    for p in cell.ports:
        if p in ("VPWR", "VPB"):
            conn.append(f"vdd_{tag}")
        elif p in ("VGND", "VNB"):
            conn.append("0")
        else:
            conn.append(drive.get(p, _node(tag, p)))
    return [f"Vdd_{tag} vdd_{tag} 0 {{vdd}}", f"X{tag} {' '.join(conn)} {cell.name}"]


def _ps(t_ns: float) -> str:
    """Time in ps, rounded to 0.1 ps so that source breakpoints never fall a hair apart; never
    in exponent form (ngspice reads "3e+06p" as 3e6 seconds, dropping the unit)."""
    v = round(t_ns * 1e4) / 10
    s = f"{v:g}"
    return f"{s if 'e' not in s else f'{v:.1f}'}p"


class ArcProcedure:
    """Delay, transition, energy and input charge over a slew x load grid, per arc.

    Energy (internal, of one input edge): VDD times the integral of VPWR's current (VPWR and VPB
    share the copy's supply source) from 0.1 ns before the input edge until every output has
    settled (the window: HOLD_NS), less C V^2 for each output that rises in that event (the
    energy its load stores, released to VGND when it falls). VGND's current is not counted, and
    leakage over the window (under 0.05 fJ in 20 ns) is not subtracted. Where an event moves more
    than one output (a full adder's A moving SUM and COUT) the internal energy is split evenly
    between the groups of the outputs that move, so that the groups that fire for one event sum
    to its energy once."""
    name = "arcs"

    def __init__(self, slews_ns=SLEWS_NS, loads_pf=LOADS_PF, arc_index: int | None = None,
                 slew_index: int | None = None, hold_ns: float = HOLD_NS):
        self.slews, self.loads = tuple(slews_ns), tuple(loads_pf)
        self.arc_index = arc_index      # one arc of the cell, or all of them
        self.slew_index = slew_index    # one row of the grid, or all of them
        self.hold_ns = hold_ns          # each edge's energy window

    def longer(self) -> "ArcProcedure":
        """The same procedure with energy windows twice as long (a session's second try)."""
        return ArcProcedure(self.slews, self.loads, self.arc_index, self.slew_index, 2 * self.hold_ns)

    def _arcs(self, cell: CellModel) -> list[tuple[int, Arc]]:
        """(index in cell.arcs, arc): the index names the deck's tags whichever session runs it."""
        return [(i, a) for i, a in enumerate(cell.arcs) if self.arc_index in (None, i)]

    def _slews(self) -> list[tuple[int, float]]:
        return [(i, s) for i, s in enumerate(self.slews) if self.slew_index in (None, i)]

    def copies(self, cell: CellModel) -> int:
        return len(self._arcs(cell)) * len(self._slews()) * len(self.loads)

    def stop_ns(self, cell: CellModel) -> float:
        return T1_NS + 2 * self.hold_ns

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        out = []
        vh = corner.vdd / 2
        lo, hi = SLEW_LO * corner.vdd, SLEW_HI * corner.vdd
        t1, t2 = T1_NS, T1_NS + self.hold_ns
        ends = {1: t2 - 0.1, 2: t2 + self.hold_ns - 0.1}      # each energy window's end
        for ai, arc in self._arcs(cell):
            for si, s in self._slews():
                ramp = s / (SLEW_HI - SLEW_LO)
                for li, c in enumerate(self.loads):
                    tag = f"a{ai}s{si}l{li}"
                    pin, o = _node(tag, arc.pin), _node(tag, arc.out)
                    out += _instance(tag, cell, {})
                    out.append(f"Vin_{tag} {pin} 0 PWL(0 0 {_ps(t1)} 0 {_ps(t1 + ramp)} {{vdd}} "
                               f"{_ps(t2)} {{vdd}} {_ps(t2 + ramp)} 0)")
                    for sp, sv in arc.side:
                        out.append(f"Vs_{tag}_{sp.lower()} {_node(tag, sp)} 0 {{{'vdd' if sv else 0}}}")
                    for op in cell.outputs:
                        out.append(f"Cl_{tag}_{op.lower()} {_node(tag, op)} 0 {c * 1e-12:g}")
                    first, second = ("rise", "fall") if arc.unate == "positive_unate" else ("fall", "rise")
                    out += [
                        f".meas tran {tag}_d{first[0]} trig v({pin}) val={vh} rise=1 targ v({o}) val={vh} {first}=1",
                        f".meas tran {tag}_d{second[0]} trig v({pin}) val={vh} fall=1 targ v({o}) val={vh} {second}=1",
                        f".meas tran {tag}_tr trig v({o}) val={lo} rise=1 targ v({o}) val={hi} rise=1",
                        f".meas tran {tag}_tf trig v({o}) val={hi} fall=1 targ v({o}) val={lo} fall=1",
                        f".meas tran {tag}_e1 integ i(Vdd_{tag}) from={_ps(t1 - 0.1)} to={_ps(ends[1])}",
                        f".meas tran {tag}_e2 integ i(Vdd_{tag}) from={_ps(t2 - 0.1)} to={_ps(ends[2])}",
                        f".meas tran {tag}_q integ i(Vin_{tag}) from={_ps(t1 - 0.05)} to={_ps(t2 - 0.1)}",
                        f".meas tran {tag}_qf integ i(Vin_{tag}) from={_ps(t2 - 0.05)} to={_ps(ends[2])}",
                    ]
                    out += [f".meas tran {tag}_v{e}_{op.lower()} find v({_node(tag, op)}) at={_ps(t)}"
                            for e, t in ends.items() for op in cell.outputs]
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict[str, float]) -> list[ArcResult]:
        res = []
        v = corner.vdd
        for ai, arc in self._arcs(cell):
            r = ArcResult(arc, self.slews, self.loads)
            # edge 1: the pin rises; edge 2: it falls. The arc's output rises at one of them.
            events = {e: switching(cell.functions, arc, e == 1) for e in (1, 2)}
            rise_edge = 1 if arc.unate == "positive_unate" else 2
            for si, _ in self._slews():
                rows = {k: [] for k in ("dr", "df", "tr", "tf", "e1", "e2")}
                for li, c in enumerate(self.loads):
                    tag = f"a{ai}s{si}l{li}"
                    for k in rows:
                        key = f"{tag}_{k}"
                        if key not in m:
                            what = {"dr": "cell_rise", "df": "cell_fall", "tr": "rise_transition",
                                    "tf": "fall_transition", "e1": "rising-input energy",
                                    "e2": "falling-input energy"}[k]
                            raise CharacterizationError(
                                cell.name, corner.name,
                                f"arc {arc.pin}->{arc.out} {what} at slew {self.slews[si]} ns, load "
                                f"{c} pF: the output never crossed its threshold (no {key})")
                        rows[k].append(m[key])
                    for e in (1, 2):
                        want = levels_after(cell.functions, arc, 1 if e == 1 else 0)
                        for op, lvl in want.items():
                            got = m.get(f"{tag}_v{e}_{op.lower()}")
                            if not settled(got, lvl, v):
                                raise CharacterizationError(
                                    cell.name, corner.name,
                                    f"arc {arc.pin}->{arc.out} at slew {self.slews[si]} ns, load {c} pF: {op} "
                                    f"{'unknown' if got is None else f'{got:.4f} V'} at the end of an energy "
                                    f"window, not within {ENERGY_SETTLE:g} VDD of {lvl * v:g} V")
                r.cell_rise.append([x * 1e9 for x in rows["dr"]])
                r.cell_fall.append([x * 1e9 for x in rows["df"]])
                r.rise_transition.append([x * 1e9 for x in rows["tr"]])
                r.fall_transition.append([x * 1e9 for x in rows["tf"]])
                total = {e: [-x * v * 1e12 for x in rows[f"e{e}"]] for e in (1, 2)}
                share = {e: [split_event_energy(t, c, v, *events[e]) for t, c in zip(total[e], self.loads)]
                         for e in (1, 2)}
                fall_edge = 3 - rise_edge
                r.rise_total_energy.append(total[rise_edge])
                r.fall_total_energy.append(total[fall_edge])
                r.rise_energy.append(share[rise_edge])
                r.fall_energy.append(share[fall_edge])
            mid = f"a{ai}s{len(self.slews) // 2}l{len(self.loads) // 2}"
            r.input_cap_pf = -m[f"{mid}_q"] / v * 1e12 if f"{mid}_q" in m else 0.0
            r.input_cap_fall_pf = m[f"{mid}_qf"] / v * 1e12 if f"{mid}_qf" in m else 0.0
            res.append(r)
        return res


def settled(volts: float | None, level: int, vdd: float, fraction: float = ENERGY_SETTLE) -> bool:
    """Is a node within `fraction` of VDD of the rail of `level` (an energy window may close)?"""
    return volts is not None and abs(volts - level * vdd) <= fraction * vdd


def split_event_energy(e_total_pj: float, c_pf: float, vdd: float, rising: tuple, falling: tuple) -> float:
    """One output group's internal energy (pJ) of an event whose supply energy is `e_total_pj`:
    the event's internal energy (the total less C V^2 for every output that rises, each loaded
    with `c_pf`) shared evenly by the outputs that switch, so the groups that fire for the event
    sum to its energy once."""
    n = len(rising) + len(falling)
    if n == 0:
        raise ValueError("an event that switches no output has no output group to carry its energy")
    return (e_total_pj - len(rising) * c_pf * vdd * vdd) / n


class LeakageProcedure:
    name = "leakage"

    def copies(self, cell: CellModel) -> int:
        return 2 ** len(cell.inputs)

    def stop_ns(self, cell: CellModel) -> float:
        return LEAK_END_NS

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        out = []
        t_end = LEAK_END_NS
        for j, vec in enumerate(vectors(list(cell.inputs))):
            tag = f"lk{j}"
            out += _instance(tag, cell, {})
            for p, val in vec.items():
                out.append(f"Vs_{tag}_{p.lower()} {_node(tag, p)} 0 {{{'vdd' if val else 0}}}")
            out.append(f".meas tran {tag}_i avg i(Vdd_{tag}) from={_ps(t_end - 2)} to={_ps(t_end)}")
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict[str, float]):
        out = []
        for j, vec in enumerate(vectors(list(cell.inputs))):
            key = f"lk{j}_i"
            if key not in m:
                raise CharacterizationError(cell.name, corner.name, f"no leakage result for state {vec}")
            out.append((vec, -m[key] * corner.vdd * 1e9))
        return out


class FunctionProcedure:
    name = "function"

    def copies(self, cell: CellModel) -> int:
        return 1

    def stop_ns(self, cell: CellModel) -> float:
        return (2 ** len(cell.inputs)) * FN_PERIOD_NS + T1_NS + 0.5

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        tag = "fn"
        out = _instance(tag, cell, {})
        vecs = list(vectors(list(cell.inputs)))
        for p in cell.inputs:
            pts = ["0 0"]
            prev = 0
            for j, vec in enumerate(vecs):
                t = j * FN_PERIOD_NS + T1_NS
                if vec[p] != prev:
                    pts += [f"{_ps(t)} {{{'vdd' if prev else 0}}}", f"{_ps(t + FN_EDGE_NS)} {{{'vdd' if vec[p] else 0}}}"]
                    prev = vec[p]
            out.append(f"Vf_{p.lower()} {_node(tag, p)} 0 PWL({' '.join(pts)})")
        for o in cell.outputs:
            out.append(f"Cl_fn_{o.lower()} {_node(tag, o)} 0 {FN_LOAD_PF * 1e-12:g}")
            for j in range(len(vecs)):
                out.append(f".meas tran fn{j}_{o.lower()} find v({_node(tag, o)}) "
                           f"at={_ps((j + 1) * FN_PERIOD_NS + T1_NS - 0.2)}")
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict[str, float]):
        out = []
        for j, vec in enumerate(vectors(list(cell.inputs))):
            for o in cell.outputs:
                key = f"fn{j}_{o.lower()}"
                if key not in m:
                    raise CharacterizationError(cell.name, corner.name, f"no functional result for {o} at {vec}")
                out.append((vec, o, m[key]))
        return out


PROCEDURES = {p.name: p for p in (ArcProcedure, LeakageProcedure, FunctionProcedure)}


def stop_ns(cell: CellModel, procs: list) -> float:
    return max(p.stop_ns(cell) for p in procs)


def deck(cell: CellModel, corner: Corner, fet_lib: Path, procs: list, tail_ns: float = 0.0,
         stepping: Stepping = ADAPTIVE) -> str:
    lines = [f"* {cell.name} at {corner.name}: {', '.join(p.name for p in procs)}",
             f".lib {fet_lib} {corner.models}",
             f".include {cell.netlist}",
             f".param vdd={corner.vdd}",
             f".temp {corner.temp_c}",
             ".options klu noacct" + stepping.options()]
    for p in procs:
        lines += p.deck(cell, corner)
    lines += [f".tran 2p {_ps(stop_ns(cell, procs) + tail_ns)} 0 {stepping.max_step_ps:g}p", ".end", ""]
    return "\n".join(lines)


_MEAS = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)


def simulate(cell: CellModel, corner: Corner, fet_lib: Path, procs: list, workdir: Path,
             label: str | None = None, tail_ns: float = 0.0, stepping: Stepping = ADAPTIVE) -> dict[str, float]:
    """Run the deck in one ngspice session (its transient `tail_ns` longer than the
    procedures ask); return every measurement by name."""
    stem = f"{cell.name}_{corner.name}_{label or '_'.join(p.name for p in procs)}"
    if tail_ns:
        stem += f"_tail{tail_ns:g}ns"
    # a folder per session: ngspice reads .spiceinit from its working folder, and a file
    # shared by parallel sessions can be read half-written
    workdir = (Path(workdir) / stem).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{stem}.sp"
    sp.write_text(deck(cell, corner, fet_lib, procs, tail_ns, stepping))
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    p = subprocess.run([executable("ngspice"), "-b", str(sp)], capture_output=True, text=True,
                       cwd=workdir, env=kit().env(), timeout=1800)
    log = workdir / f"{stem}.log"
    log.write_text(p.stdout + p.stderr)
    if "Timestep too small" in p.stdout + p.stderr or p.returncode != 0:
        raise CharacterizationError(cell.name, corner.name, f"ngspice failed (exit {p.returncode}, log {log})")
    return {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}


@dataclass(frozen=True)
class Session:
    """One ngspice run of one cell at one corner: its procedures, and a label naming its folder."""
    cell: CellModel
    corner: Corner
    label: str
    procs: tuple
    stepping: Stepping = ADAPTIVE

    def cost(self) -> float:
        """Relative run time, to start the longest sessions first: copies x transient length x
        netlist size (a cell's R+C netlist lines stand for its nodes and elements)."""
        size = len(self.cell.netlist.read_text().splitlines()) if self.cell.netlist.is_file() else 1
        return sum(p.copies(self.cell) for p in self.procs) * stop_ns(self.cell, self.procs) * size

    def run(self, fet_lib: Path, workdir: Path) -> dict[str, float]:
        """The session's measurements. If a measurement is missing or an energy window closed
        before every output settled (a weak cell into the largest load at ss), the session runs
        once more: procedures with energy windows (`longer()`) with windows twice as long, the
        others with the transient TAIL_NS longer; a second miss stops the run when collected."""
        m = simulate(self.cell, self.corner, fet_lib, list(self.procs), workdir, self.label, 0.0, self.stepping)
        if self.complete(m):
            return m
        procs = [p.longer() if hasattr(p, "longer") else p for p in self.procs]
        tail = 0.0 if all(hasattr(p, "longer") for p in self.procs) else TAIL_NS
        return simulate(self.cell, self.corner, fet_lib, procs, workdir, f"{self.label}_longer", tail, self.stepping)

    def complete(self, m: dict[str, float]) -> bool:
        try:
            for p in self.procs:
                p.collect(self.cell, self.corner, m)
        except CharacterizationError:
            return False
        return True


def sessions(cell: CellModel, corner: Corner, slews_ns=SLEWS_NS, loads_pf=LOADS_PF,
             with_function: bool = True, stepping: Stepping = ADAPTIVE,
             arc_indices: tuple[int, ...] | None = None, hold_ns: float = HOLD_NS) -> list[Session]:
    """A cell's work at one corner: a session per timing arc and input slew (one row of the
    tables: the loads' copies), one for leakage, one for the functional check. With steps
    that follow the edges, a deck holding only copies that switch together takes few steps:
    nand2_1's A->Y at tt took 3.4 s of CPU in 7 row sessions, 8.3 s as one 49-copy deck, and
    11 s as 49 one-copy decks. The split depends only on the cell, never on the number of
    workers, so the results are the same whatever the parallelism."""
    arcs = range(len(cell.arcs)) if arc_indices is None else arc_indices
    out = [Session(cell, corner, f"arc{i}s{j}", (ArcProcedure(slews_ns, loads_pf, i, j, hold_ns),), stepping)
           for i in arcs for j in range(len(slews_ns))]
    out.append(Session(cell, corner, "leakage", (LeakageProcedure(),), stepping))
    if with_function and cell.outputs:
        out.append(Session(cell, corner, "function", (FunctionProcedure(),), stepping))
    return out


def collect(cell: CellModel, corner: Corner, done: list[tuple[Session, dict[str, float]]]) -> CellResult:
    """One CellResult from the measurements of a cell's sessions: their names are unique over
    the cell (a{arc}s{slew}l{load}_..., lk.., fn..), so the union is read as one deck's."""
    m: dict[str, float] = {}
    for _, got in done:
        m.update(got)
    procs = {p.name: p for s, _ in done for p in s.procs}
    grid = procs.get("arcs")
    ran = {p.arc_index for s, _ in done for p in s.procs if p.name == "arcs"}     # None: every arc
    if not grid:
        arcs = []
    elif None in ran:
        arcs = ArcProcedure(grid.slews, grid.loads).collect(cell, corner, m)
    else:       # the arcs the sessions ran (sessions(arc_indices=...)), in the cell's order
        arcs = [r for i in sorted(ran) for r in ArcProcedure(grid.slews, grid.loads, i).collect(cell, corner, m)]
    leak = procs["leakage"].collect(cell, corner, m) if "leakage" in procs else []
    fn = procs["function"].collect(cell, corner, m) if "function" in procs else []
    return CellResult(cell.name, corner.name, arcs, leak, fn)


def characterize(cell: CellModel, corner: Corner, fet_lib: Path, workdir: Path,
                 slews_ns=SLEWS_NS, loads_pf=LOADS_PF, with_function: bool = True,
                 stepping: Stepping = ADAPTIVE) -> CellResult:
    """Every session of one cell at one corner, one after the other (collect raises, naming
    the arc, if a session's second try still misses a measurement)."""
    todo = sessions(cell, corner, slews_ns, loads_pf, with_function, stepping)
    return collect(cell, corner, [(s, s.run(fet_lib, workdir)) for s in todo])
