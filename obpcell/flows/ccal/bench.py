"""ngspice benches of the CCAL gates: a deck holds one or more devices under test (DUTs) side by
side at one corner and power-clock frequency, each on its own power-clock ammeters (on ideal
sinusoids, or on its own 2N2P generator) or its own DC supply (the static CMOS references), and
one transient measures them all.

Timing (t mod T; ../shared/notes/ccal-study.md, sections 2 and 6):
  VPC = V/2 + V/2 sin(wt), VPCB its complement: the evaluation half is [0, T/2] (VPC > VPCB), the
  VPC peak at T/4; the hold half is [T/2, T].
  Inputs change once per period at 3T/4, the VPC minimum: that is where a flop clocked at the VPC
  minimum launches, and the study measured it the cheapest phase (launching in the evaluation half
  costs 3-6x, at the peak as much as static CMOS). The input edge inside the hold half also puts the
  charge sharing of changing inputs inside the hold check. The inputs of a 2-input DUT are 0.5 ns
  apart (simultaneous ideal edges stop ngspice on "timestep too small"), 1 ns edges behind 100 ohm.
  The vector applied at (p-1)T + 3T/4 is evaluated in period p: its output must be full rail at
  pT + T/4 and on the right side of mid-rail through [pT + T/2, (p+1)T], which holds the next edge.
  Energy of the transition v_p -> v_p+1: E = integral of V_P I_P over [pT + 3T/4, (p+1)T + 3T/4]
  (Single-Rail Adiabatic Logic ..., Sec. III-B, Eq. 5), one period that holds exactly one input
  change.
  Sequences: a de Bruijn sequence of the 2^n input vectors, so one cyclic pass holds each of the
  2^(2n) old -> new transitions once; shorter sequences repeat to the session's length.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec
from obpcell.flows.characterize.bench import CellModel, Corner
from obpcell.flows.characterize.boolean import evaluate
from obpcell.signoff.tools import executable, kit

FREQS_HZ = tuple(spec.value("ccal.frequencies_hz"))
LOAD_F = spec.value("ccal.load_f")
EDGE_S = 1e-9
STAGGER_S = 0.5e-9
R_SRC_OHM = 100.0
WARMUP_PERIODS = 6            # ideal clocks (3 left the XNOR2's first period 0.24 fJ off at 50 kHz); a generator asks for its own settling time
STEP_DIV = 2000               # max step T/2000; every run repeats some sessions at T/4000
# CCAL decks on ideal clocks: trapezoidal integration (ngspice's default), chgtol 1e-16 C
# (the default 1e-14 turns the truncation-error control off on femtofarad nodes) and reltol
# 1e-5: the XNOR2's per-period energies at 50 kHz are then within 0.02 fJ of the same deck at
# half the step (0.2 fJ at reltol 1e-4, whose 4-stage chain was within 0.04 fJ; 0.13 fJ at the
# default 1e-3). On ideal sinusoids the klu/gear/reltol=1e-5/chgtol=1e-17 set of
# ../shared/notes/sim-route-tools.md (8) took 7x the time steps and 50x the time. Decks with a
# 2N2P generator use the generator's own set (pcg.SPICE_OPTIONS, T/pcg.STEPS_PER_PERIOD): at the
# defaults its DC and time-base energies moved by up to 1.5 fJ per period when the step was halved.
OPTIONS = ".options chgtol=1e-16 reltol=1e-5"
# the static references (tens of fJ per transition, no step check) and the candidate screens
# (levels only): reltol 1e-4 at T/1000
SCREEN_OPTIONS = ".options chgtol=1e-16 reltol=1e-4"
SCREEN_STEP_DIV = 1000
# pass marks (volts from the rails / from mid-rail)
PEAK_MARGIN_V = spec.value("ccal.peak_margin_v")   # at the VPC peak: VOH >= V - this, VOL <= this
HOLD_MARGIN_V = spec.value("ccal.hold_margin_v")   # through the hold half: >= V/2 + this (1), <= V/2 - this (0)
CLOCK_PINS = ("VPC", "VPCB")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ stimulus
def de_bruijn(k: int, n: int) -> list[int]:
    """The lexicographically least de Bruijn sequence B(k, n): every length-n word over
    0..k-1 appears once as a cyclic window (Fredricksen-Maiorana)."""
    a = [0] * (k * n)
    seq: list[int] = []

    def db(t: int, p: int) -> None:
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def vector_sequence(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Input vectors in de Bruijn order: all 2^(2n) old -> new transitions once per cyclic pass
    (n inputs: 2^n symbols, words of two)."""
    n = len(inputs)
    out = []
    for s in de_bruijn(2 ** n, 2):
        out.append({p: (s >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)})
    return out


# ------------------------------------------------------------------ devices under test
@dataclass(frozen=True)
class Stage:
    """One cell instance of a DUT: its input pins wired to DUT nets (primary inputs or the
    outputs of earlier stages, named o1, o2, ...)."""
    cell: CellModel
    pins: tuple[tuple[str, str], ...]


@dataclass(frozen=True)
class Dut:
    tag: str                      # deck-unique, lower case
    label: str                    # what the report calls it
    inputs: tuple[str, ...]       # primary inputs
    stages: tuple[Stage, ...]
    clocked: bool                 # CCAL on VPC/VPCB, else static CMOS on its own DC supply
    load_every_stage: bool = False   # LOAD_F on every stage output, else on the last only

    @property
    def cells(self) -> list[CellModel]:
        return [s.cell for s in self.stages]

    def sequence(self) -> list[dict[str, int]]:
        return vector_sequence(self.inputs)

    def expected(self, vec: dict[str, int]) -> list[int]:
        """The level of every stage output for a primary input vector."""
        nets = dict(vec)
        out = []
        for i, st in enumerate(self.stages):
            vals = {pin: nets[net] for pin, net in st.pins}
            fn = st.cell.functions[st.cell.outputs[0]]
            nets[f"o{i + 1}"] = evaluate(fn, vals)
            out.append(nets[f"o{i + 1}"])
        return out


def single(tag: str, cell: CellModel, clocked: bool) -> Dut:
    return Dut(tag, cell.name, tuple(cell.inputs), (Stage(cell, tuple((p, p) for p in cell.inputs)),), clocked)


def chain(tag: str, cells: list[CellModel], load_every_stage: bool = True) -> Dut:
    """Stages on one VPC/VPCB pair; stage 1 reads the primary inputs A (B), stage k its first
    input from stage k-1 and any second input from a primary input (B, then A, alternately),
    so every stage switches. load_every_stage: the bench's LOAD_F on every stage output (each
    stage as loaded as a gate alone, plus the next gate), else on the last one only (inner held
    nodes as small as a fanout of one makes them)."""
    prim = ("A", "B")
    stages = []
    for i, c in enumerate(cells):
        if i == 0:
            pins = tuple((p, p) for p in c.inputs)
        else:
            pins = ((c.inputs[0], f"o{i}"),) + tuple((p, prim[(i + j) % 2]) for j, p in enumerate(c.inputs[1:]))
        stages.append(Stage(c, pins))
    used = sorted({net for s in stages for _, net in s.pins if net in prim})
    label = " -> ".join(c.name for c in cells) + ("" if load_every_stage else " (fanout only)")
    return Dut(tag, label, tuple(used), tuple(stages), True, load_every_stage)


# ------------------------------------------------------------------ the deck
NOLOAD = "noload"             # the generator tag with nothing attached


@dataclass
class Plan:
    """One session: corner, frequency, DUTs, clocks ("ideal" sinusoids, or "pcg": a 2N2P
    generator per clocked DUT, `generators` tag -> design, NOLOAD for one with nothing on it)."""
    corner: Corner
    f_hz: float
    duts: list[Dut]
    periods: int                  # measured periods (transitions)
    warmup: int
    step_div: int = STEP_DIV
    clock: str = "ideal"
    generators: dict[str, object] = field(default_factory=dict)
    options: str = OPTIONS

    @property
    def period_s(self) -> float:
        return 1.0 / self.f_hz

    @property
    def stop_s(self) -> float:
        return (self.warmup + self.periods + 1) * self.period_s

    def windows(self) -> list[tuple[float, float]]:
        """Energy windows: transition k from (warmup + k)T + 3T/4, one period long."""
        T = self.period_s
        return [((self.warmup + k + 0.75) * T, (self.warmup + k + 1.75) * T) for k in range(self.periods)]


def _t(x: float) -> str:
    """A time in ngspice units, rounded to 0.1 ps so breakpoints never fall a hair apart."""
    return f"{round(x * 1e13) / 10:.1f}p"


def _pwl(node: str, name: str, values: list[int], vdd: float, t_period: float, offset_s: float) -> list[str]:
    """values[p] applies from (p-1)T + 3T/4 (+ offset) on; values[0] from t = 0."""
    pts = [f"0 {vdd * values[0]:g}"]
    prev = values[0]
    for j in range(1, len(values)):
        if values[j] != prev:
            t = (j - 1) * t_period + 0.75 * t_period + offset_s
            pts += [f"{_t(t)} {vdd * prev:g}", f"{_t(t + EDGE_S)} {vdd * values[j]:g}"]
            prev = values[j]
    return [f"V{name} {name}_s 0 PWL({' '.join(pts)})", f"R{name} {name}_s {node} {R_SRC_OHM:g}"]


def _instance(name: str, cell: CellModel, nets: dict[str, str]) -> str:
    missing = [p for p in cell.ports if p not in nets]
    if missing:
        raise BenchError(f"{cell.name}: subckt port(s) {', '.join(missing)} not wired by the bench "
                         f"(ports {' '.join(cell.ports)})")
    return f"X{name} {' '.join(nets[p] for p in cell.ports)} {cell.name}"


def input_values(dut: Dut, periods: int, warmup: int) -> dict[str, list[int]]:
    """Per primary input, its value in every period 0 .. warmup + periods: the measured periods
    start with the sequence's first vector; the warm-up runs the end of the cyclic sequence."""
    seq = dut.sequence()
    n = warmup + periods + 1
    vecs = [seq[(p - warmup) % len(seq)] for p in range(n)]
    return {i: [v[i] for v in vecs] for i in dut.inputs}


def generator_nodes(tag: str) -> tuple[str, str, str]:
    """VPC, VPCB and DC supply node of the generator that drives DUT `tag`."""
    return f"{tag}_gpc", f"{tag}_gpcb", f"{tag}_pcgs"


def generator_lines(pcg, tag: str, d) -> tuple[list[str], str, str]:
    """The generator's netlist lines and the control-block expressions of its DC power and of
    its four time-base sources' power."""
    vpc, vpcb, sup = generator_nodes(tag)
    tb = pcg.timebase_energy_expr(vpc) if hasattr(pcg, "timebase_energy_expr") else "0"
    return pcg.spice_lines(d, vpc=vpc, vpcb=vpcb, supply=sup), pcg.dc_energy_expr(sup), tb


def dut_lines(plan: Plan, dut: Dut) -> tuple[list[str], list[str], list[str]]:
    """(netlist lines, control-block `let`s, measurements) of one DUT."""
    c, T, tag = plan.corner, plan.period_s, dut.tag
    vdd = c.vdd
    lines, lets, meas = [], [], []
    if dut.clocked:
        # its own generator if it has one (one that does not lock leaves the DUT on the ideal clocks)
        src = generator_nodes(tag)[:2] if tag in plan.generators else ("vpc", "vpcb")
        pw = {"VPC": f"{tag}_vpc", "VPCB": f"{tag}_vpcb", "VPWR": "vbody", "VPB": "vbody", "VGND": "0", "VNB": "0"}
        lines += [f"Vam_{tag}_pc {src[0]} {pw['VPC']} 0", f"Vam_{tag}_pcb {src[1]} {pw['VPCB']} 0"]
        lets.append(f"let p_{tag} = v({pw['VPC']})*i(vam_{tag}_pc) + v({pw['VPCB']})*i(vam_{tag}_pcb)")
    else:
        pw = {"VPWR": f"{tag}_vdd", "VPB": f"{tag}_vdd", "VGND": "0", "VNB": "0"}
        lines.append(f"Vdd_{tag} {tag}_vdd 0 {vdd}")
        lets.append(f"let p_{tag} = -v({tag}_vdd)*i(vdd_{tag})")
    vals = input_values(dut, plan.periods, plan.warmup)
    for k, pin in enumerate(dut.inputs):
        lines += _pwl(f"{tag}_{pin.lower()}", f"in_{tag}_{pin.lower()}", vals[pin], vdd, T, k * STAGGER_S)
    for i, st in enumerate(dut.stages):
        nets = dict(pw)
        for pin, net in st.pins:
            nets[pin] = f"{tag}_{net.lower()}"
        nets[st.cell.outputs[0]] = f"{tag}_o{i + 1}"
        lines.append(_instance(f"{tag}_{i}", st.cell, nets))
    for i in range(len(dut.stages)) if dut.load_every_stage else [len(dut.stages) - 1]:
        lines.append(f"Cl_{tag}_{i + 1} {tag}_o{i + 1} 0 {LOAD_F:g}")
    for k, (a, b) in enumerate(plan.windows()):
        meas.append(f"meas tran e_{tag}_{k} integ p_{tag} from={_t(a)} to={_t(b)}")
    for i in range(len(dut.stages)):
        node = f"v({tag}_o{i + 1})"
        for k in range(plan.periods):
            p = plan.warmup + 1 + k
            if dut.clocked:
                a, b = (p + 0.5) * T, (p + 1.0) * T
            else:
                a, b = p * T, (p + 0.75) * T - EDGE_S
            meas += [f"meas tran pk_{tag}_{i}_{k} find {node} at={_t((p + 0.25) * T)}",
                     f"meas tran lo_{tag}_{i}_{k} min {node} from={_t(a)} to={_t(b)}",
                     f"meas tran hi_{tag}_{i}_{k} max {node} from={_t(a)} to={_t(b)}"]
    return lines, lets, meas


def deck(plan: Plan, fet_lib: Path, netlists: list[Path], pcg=None) -> str:
    c = plan.corner
    vh = c.vdd / 2
    lines = [f"* CCAL bench {c.name} {plan.f_hz / 1e3:g} kHz, {plan.clock} clocks, max step T/{plan.step_div}",
             f".lib {fet_lib} {c.models}"]
    lines += [f".include {p}" for p in netlists]
    lines += [f".temp {c.temp_c}", plan.options, f"Vbody vbody 0 {c.vdd}"]
    if any(d.clocked and d.tag not in plan.generators for d in plan.duts):
        lines += [f"Vvpc vpc 0 SIN({vh} {vh} {plan.f_hz:g})", f"Vvpcb vpcb 0 SIN({vh} {-vh} {plan.f_hz:g})"]
    lets, meas = [], []
    for dut in plan.duts:
        dl, dlet, dm = dut_lines(plan, dut)
        lines += dl
        lets += dlet
        meas += dm
    for tag, d in plan.generators.items():
        gl, gdc, gtb = generator_lines(pcg, tag, d)
        lines += gl
        lets += [f"let pg_{tag} = {gdc}", f"let pt_{tag} = {gtb}"]
        for k, (a, b) in enumerate(plan.windows()):
            meas += [f"meas tran g_{tag}_{k} integ pg_{tag} from={_t(a)} to={_t(b)}",
                     f"meas tran t_{tag}_{k} integ pt_{tag} from={_t(a)} to={_t(b)}"]
    step = plan.period_s / plan.step_div
    lines += [f".tran {_t(step / 10)} {_t(plan.stop_s)} 0 {_t(step)}" + (" uic" if plan.generators else ""),
              ".control", "set num_threads=1", "run"] + lets + meas + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ running
_MEAS = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)


def simulate(plan: Plan, fet_lib: Path, netlists: list[Path], workdir: Path, label: str, pcg=None,
             timeout_s: float = 1500) -> tuple[dict[str, float], float]:
    """One ngspice session of a plan; returns the measurements and the session's wall time."""
    return simulate_deck(deck(plan, fet_lib, netlists, pcg), workdir, label, timeout_s)


def simulate_deck(text: str, workdir: Path, label: str, timeout_s: float = 1500) -> tuple[dict[str, float], float]:
    """One ngspice session of a deck in its own folder (a shared .spiceinit can be read
    half-written); returns the measurements (`meas` results by lower-case name) and the
    session's wall time. A non-zero exit or "timestep too small" raises BenchError."""
    import time
    workdir = (Path(workdir) / label).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{label}.sp"
    sp.write_text(text)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    t0 = time.perf_counter()
    try:
        p = subprocess.run([executable("ngspice"), "-b", str(sp)], capture_output=True, text=True,
                           cwd=workdir, env=kit().env(), timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{label}: ngspice did not finish in {timeout_s:g} s (deck {sp})") from e
    wall = time.perf_counter() - t0
    log = workdir / f"{label}.log"
    log.write_text(p.stdout + p.stderr)
    text = p.stdout + p.stderr
    if "timestep too small" in text.lower() or p.returncode != 0:
        raise BenchError(f"{label}: ngspice failed (exit {p.returncode}"
                         f"{', timestep too small' if 'timestep too small' in text.lower() else ''}; log {log})")
    m = {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}
    return m, wall


# ------------------------------------------------------------------ reading back
@dataclass
class Level:
    """One stage output in one measured period."""
    period: int
    vector: dict[str, int]
    expected: int
    peak_v: float
    hold_lo_v: float
    hold_hi_v: float


@dataclass
class DutResult:
    tag: str
    label: str
    clocked: bool
    inputs: tuple[str, ...]
    transitions: list[tuple[dict, dict]]        # (old vector, new vector) per measured period
    e_pin_fj: list[float]                       # per measured period, gate pins / DC supply
    e_pcg_fj: list[float]                       # per measured period, generator DC (clocked, pcg only)
    e_tb_fj: list[float]                        # per measured period, its four time-base sources
    levels: list[list[Level]]                   # per stage, per measured period


def read(plan: Plan, m: dict[str, float], label: str) -> list[DutResult]:
    out = []
    for dut in plan.duts:
        tag = dut.tag
        vals = input_values(dut, plan.periods, plan.warmup)
        vec = [{i: vals[i][p] for i in dut.inputs} for p in range(plan.warmup + plan.periods + 1)]

        def get(key: str) -> float:
            if key not in m:
                raise BenchError(f"{label}: {dut.label}: no measurement {key} (the transient ended early?)")
            return m[key]
        trans = [(vec[plan.warmup + k], vec[plan.warmup + k + 1]) for k in range(plan.periods)]
        e = [get(f"e_{tag}_{k}") * 1e15 for k in range(plan.periods)]
        gen = tag in plan.generators
        g = [get(f"g_{tag}_{k}") * 1e15 for k in range(plan.periods)] if gen else []
        tb = [get(f"t_{tag}_{k}") * 1e15 for k in range(plan.periods)] if gen else []
        levels = []
        for i in range(len(dut.stages)):
            row = []
            for k in range(plan.periods):
                v = vec[plan.warmup + 1 + k]
                row.append(Level(k, v, dut.expected(v)[i], get(f"pk_{tag}_{i}_{k}"),
                                 get(f"lo_{tag}_{i}_{k}"), get(f"hi_{tag}_{i}_{k}")))
            levels.append(row)
        out.append(DutResult(tag, dut.label, dut.clocked, dut.inputs, trans, e, g, tb, levels))
    return out


def noload_energy(plan: Plan, m: dict[str, float]) -> tuple[list[float], list[float]] | None:
    """(DC, time-base) energy per measured period of the generator with nothing attached."""
    if NOLOAD not in plan.generators:
        return None
    try:
        return ([m[f"g_{NOLOAD}_{k}"] * 1e15 for k in range(plan.periods)],
                [m[f"t_{NOLOAD}_{k}"] * 1e15 for k in range(plan.periods)])
    except KeyError as e:
        raise BenchError(f"no-load generator: no measurement {e}") from e


# ------------------------------------------------------------------ pass marks
@dataclass
class Verdict:
    ok: bool
    peak_fail: int
    hold_fail: int
    worst_voh_peak: float | None
    worst_vol_peak: float | None
    worst_voh_hold: float | None       # lowest level held for a 1
    worst_vol_hold: float | None       # highest level held for a 0
    worst_margin_v: float | None       # smallest distance on the right side of mid-rail
    first_failure: str


def judge(r: DutResult, vdd: float) -> Verdict:
    """Full rail at the VPC peak and the right side of mid-rail with HOLD_MARGIN_V through the
    hold half (static CMOS: the settled level, same marks), for every stage and period."""
    peak_fail = hold_fail = 0
    voh_pk = vol_pk = voh_h = vol_h = None
    margin = None
    first = ""
    for si, row in enumerate(r.levels):
        for lv in row:
            if lv.expected:
                bad_pk = lv.peak_v < vdd - PEAK_MARGIN_V
                m = lv.hold_lo_v - vdd / 2
                voh_pk = lv.peak_v if voh_pk is None else min(voh_pk, lv.peak_v)
                voh_h = lv.hold_lo_v if voh_h is None else min(voh_h, lv.hold_lo_v)
            else:
                bad_pk = lv.peak_v > PEAK_MARGIN_V
                m = vdd / 2 - lv.hold_hi_v
                vol_pk = lv.peak_v if vol_pk is None else max(vol_pk, lv.peak_v)
                vol_h = lv.hold_hi_v if vol_h is None else max(vol_h, lv.hold_hi_v)
            bad_h = m < HOLD_MARGIN_V
            margin = m if margin is None else min(margin, m)
            peak_fail += bad_pk
            hold_fail += bad_h
            if (bad_pk or bad_h) and not first:
                vec = "".join(str(lv.vector[i]) for i in r.inputs)
                first = (f"stage {si + 1}, period {lv.period}, inputs {','.join(r.inputs)}={vec}: expected "
                         f"{lv.expected}, {lv.peak_v:.3f} V at the peak, held {lv.hold_lo_v:.3f}-"
                         f"{lv.hold_hi_v:.3f} V")
    return Verdict(peak_fail == 0 and hold_fail == 0, peak_fail, hold_fail, voh_pk, vol_pk, voh_h, vol_h,
                   margin, first)
