"""Flip-flops and latches: the benches, the function check against the Verilog view, and their
Liberty groups, in numbered stages (after lctime), all derived from the cell's `Sequential`.

  S1. modes: from the Sequential, the data pins, the clear pin and its levels, a preload vector
      for each state (one that loads it whatever the state was), and for every constrained pin
      and sense the side values (other data pins, held state) that make the pin decide the state
  S2. function: a timed vector sequence (every data vector after each state: load 0/1, hold,
      scan shift, enable off; clear asserted with the clock low, held through an edge, released
      with the clock high; a latch opaque, transparent and following, opaque again), one copy on
      the R+C netlist in ngspice at every corner, and the cell's Verilog model in Icarus with the
      same events; every sample must agree (a 1 within FULL_SWING of VDD of VPWR, a 0 of VGND);
      it runs after S4, the data moving twice the cell's largest measured setup before the edge
  S3. the clock arc (CLK->Q, or GATE->Q and D->Q of a latch; RESET_B->Q): CLK slew x Q load,
      each event's energy window closing only when Q has settled; input charges, leakage per
      (clock, state); each input's internal energy (the clock's per clock slew) in every state
      in which its edges leave Q alone, the largest written (`power_states`)
  S4. setup / hold (recovery / removal of RESET_B) per data pin, sense and side vector (every
      vector of the other data pins and held state with which the pin decides the state, the
      largest value written): the first data pin (D) and the clear over clock slew x data slew
      (2 x 2, CONSTRAINT_SLEWS_NS), the scan and enable pins one value each at the slews where a
      static flop's constraint is largest (`table_points`), by the search below; the clock's min
      pulse width (high, and low for an ff), capturing a 1 and a 0, by the same search over pulse
      widths, checked against the benches' own clock
  S5. the Liberty text: ff / latch groups, pin functions IQ, timing and power groups
  S6. re-simulation (fixed 2 ps step): one clock arc off the grid within RESIM_TOLERANCE of its
      table, and the first data pin's rising setup at a table point over each of its side
      vectors: every one passes at the table value plus a margin, one fails the margin below it
  S7. Yosys `dfflibmap -liberty`: which internal flop / latch types map onto our cells
  S8. OpenROAD: a shift register of flops placed and given a clock tree of our clkbuf_4
  S9. the comparison with the kit's flops at one slew and load (run.py stage 7)

Setup / hold criterion (the one the tables hold). The cell is preloaded with the old state;
the constrained pin moves at `offset` before (setup, recovery) or after (hold, removal) the
reference edge (CLK rising; GATE falling for a latch), 50 % to 50 %, Q loaded with
CONSTRAINT_LOAD_PF. A cycle passes when

  capture (ff setup and hold where the pin's level decides a new state, recovery, latch setup):
      Q crosses 50 % once, to the value the Sequential says, and its delay from the reference
      (the clock edge; for a latch's setup the data edge) is at most (1 + PUSHOUT) times the delay
      of the same check at the largest offset (clock-to-Q push-out);
  keep (latch hold, removal, an enable pin whose late level would change the held state): Q
      never crosses 50 % and stays within KEEP_GLITCH of VDD of its held level (a storage node
      that crosses and recovers leaves a glitch on Q: dlxtp_1's hold, D falling, at tt showed a
      31 % glitch on Q 11 ps inside the offset that never crossed 50 %).

The constraint is the smallest passing offset, found by a bisection in rounds: round 1 tries
SEARCH_CYCLES offsets evenly over SEARCH_RANGE_NS (the largest is the push-out reference and
must pass), each later round SEARCH_CYCLES offsets evenly inside the last (failing, passing)
bracket, until the bracket is no wider than the specification's constraint resolution
(`resolution_ns()`, 5.9 ps: 5 rounds); the table holds the bracket's passing end, so it errs
late (safe) by less than that. Side vectors: the first (`Check.variant` 0) is searched so;
every other one then runs its own reference and the first one's value: passing there, its
boundary lies at or below it (dominated); failing, it is searched from the (value, reference]
bracket to the same resolution, and a side vector whose passing end lies at or below another's
failing end stops (`prune`). The entry is the largest passing end over its side vectors.
The offsets of one round run as consecutive cycles of ONE copy of the cell in one ngspice session
(each cycle: preload, side levels, reference edge): copies side by side in one deck would make
every copy take the small time steps of every other copy's edges (42 copies of dfxtp_1 ran for
minutes; 13 cycles of one copy take about a second). A range with no passing offset stops the
run naming cell, corner, check and slews; one with no failing offset keeps the range's lower end
(a safe bound).
"""
from __future__ import annotations

import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec
from obpcell.cells.flops import Sequential
from obpcell.flows.characterize.bench import (CORNERS, DELAY_HOLD_NS, ENERGY_SETTLE, HOLD_NS, LOADS_PF, SLEW_HI, SLEW_LO,
                                              CellModel, CharacterizationError, Corner, Session, Stepping, _instance,
                                              _node, _ps, settled)
from obpcell.flows.characterize.boolean import evaluate, vectors
from obpcell.flows.characterize.liberty import DEFAULT_MAX_TRANSITION_NS, g5, max_capacitance_pf
from obpcell.signoff.iverilog import compile_and_run

STATE = "IQ"
# Slews: two per axis (time: the whole sequential run of 18 cells x 3 corners is to stay near
# 8 minutes on 8 cores); the tables interpolate linearly between them as OpenSTA does.
SEQ_SLEWS_NS = tuple(spec.value("characterisation.seq_slews_ns"))     # clock-to-Q tables (x the Q loads)
CONSTRAINT_SLEWS_NS = tuple(spec.value("characterisation.constraint_slews_ns"))     # clock x data slews
SEQ_LOADS_PF = LOADS_PF               # Q loads of the clock-to-Q tables
DATA_SLEW_NS = 0.05                   # side and preload edges
FN_SLEW_NS = 0.03                     # the function sequence's edges
FN_LOAD_PF = spec.value("characterisation.function_load_pf")
CONSTRAINT_LOAD_PF = spec.value("characterisation.constraint_load_pf")
PUSHOUT = spec.value("characterisation.setup_pushout")     # setup / hold: clock-to-Q may grow by this fraction
# The range's upper end is the push-out reference, so the data must have settled there: on
# sedfxtp_2_hvt at ss (the longest data path, DE or D through the enable and scan muxes) Q's
# delay is flat (716-718 ps) from a 1.75 ns setup offset on, while at the former 1.25 ns it was
# still pushed out by 28 % (D falling, 0.4 ns data edge), which put that table 50 ps low.
SEARCH_RANGE_NS = (-0.75, 2.25)
SEARCH_CYCLES = 3                     # offsets per data slew and round
RESOLUTION_NS = spec.value("characterisation.constraint_resolution_ps") * 1e-3   # the last step at most this
KEEP_GLITCH = spec.value("characterisation.keep_glitch")     # keep: Q within this fraction of VDD of its level
FULL_SWING = spec.value("characterisation.function_swing")
# an energy window's ends: the supply current at most this (nodes settled, leakage only)
SETTLE_CURRENT_A = spec.value("characterisation.energy_settle_current_a")

# a constraint cycle's time line (ns from the cycle's start, 50 % points). The preload levels
# move with fast edges 1.2 ns before the preload edge: a scan flop's SE path (inverter, mux,
# inverter, n4) at ss with hvt pull-ups did not load a level set 0.5 ns before the edge.
C_INIT = 0.1             # the pins take the check's preload levels (DATA_SLEW_NS edges)
C_PRELOAD = 1.3          # the preload edge (a latch: GATE rises here and stays high until C_REF)
C_PRELOAD_END = 2.5      # its clock falls (ff)
C_SIDE = 2.9             # side pins and the constrained pin take their "before" levels
C_WATCH = 3.3            # from here on a crossing of Q counts
C_REF = C_WATCH + SEARCH_RANGE_NS[1] + 0.4      # the reference edge: CLK rising, GATE falling
C_HIGH = 1.2             # the clock's high time after the reference edge (ff): at ss with hvt pull-ups and a 0.4 ns clock edge, 0.6 ns did not let the scan and enable flops capture
CYCLE_NS = C_REF + SEARCH_RANGE_NS[1] + 0.4 + 2.0   # Q settles (ss, CONSTRAINT_LOAD_PF) before the next cycle
# Before the first cycle, a clock pulse in the levels a cycle ends with: the first cycle then
# follows a cycle's history as every other does. From the DC operating point, sdfxtp_1's SI
# falling (D = 1) at ss at a 0.7135 ns setup showed Q 18 ps later in the first cycle of a
# session than in a later one (622.8 against 605.1 ps: a fail against a pass at the push-out
# limit of 618 ps), so a search's verdict near its boundary depended on the cycle's place.
WARM_PULSE_NS = (0.3, 1.5)
WARM_NS = 3.0


# ------------------------------------------------------------------ S1: modes
@dataclass(frozen=True)
class SeqCell:
    model: CellModel
    seq: Sequential

    @property
    def name(self) -> str:
        return self.model.name

    @property
    def out(self) -> str:
        return self.model.outputs[0]

    @property
    def clear_pins(self) -> tuple[str, ...]:
        if self.seq.clear is None:
            return ()
        return tuple(p for p in self.model.inputs if re.search(rf"\b{p}\b", self.seq.clear))

    @property
    def data_pins(self) -> tuple[str, ...]:
        return tuple(p for p in self.model.inputs if p != self.seq.clock and p not in self.clear_pins)

    def clear_levels(self, active: bool) -> dict[str, int]:
        for v in vectors(list(self.clear_pins)):
            if bool(evaluate(self.seq.clear, v)) == active:
                return v
        raise CharacterizationError(self.name, "-", f"no levels of {self.clear_pins} make clear "
                                                    f"'{self.seq.clear}' {'true' if active else 'false'}")

    @property
    def idle(self) -> dict[str, int]:
        """The clear pins at their inactive levels (nothing, without a clear)."""
        return self.clear_levels(False) if self.seq.clear else {}

    def next_state(self, data: dict[str, int], iq: int) -> int:
        return evaluate(self.seq.next_state, {**data, STATE: iq})

    def preload(self, state: int) -> dict[str, int]:
        """A data vector that loads `state` whatever the state was (an enable flop's DE=1)."""
        for v in vectors(list(self.data_pins)):
            if all(self.next_state(v, q) == state for q in (0, 1)):
                return v
        raise CharacterizationError(self.name, "-", f"no data vector loads {state} regardless of {STATE} "
                                                    f"(next_state '{self.seq.next_state}')")

    def sensitisations(self, pin: str, before: int, when: str) -> list[tuple[dict[str, int], int, str]]:
        """Every (other data pins, held state q0, criterion) with which `pin` moving from `before`
        decides the state at the edge. Capture, preferred: the edge must move Q (setup: q0 is what
        `before` loads and the new level loads the other; hold: q0 is what the new level would
        load, the edge loads the other). Keep, where no capture exists (an enable's DE falling
        before the edge, rising after it): the edge must leave q0, which the wrong level would
        change. Each side vector is a path of its own into the core (sdfxtp_1's SI falling at ss
        needs 113 ps more setup with D = 1 than with D = 0), so every one is searched."""
        others = [p for p in self.data_pins if p != pin]
        found: dict[str, list] = {"capture": [], "keep": []}
        for side in vectors(others):
            for q0 in (0, 1):
                nb = self.next_state({**side, pin: before}, q0)
                na = self.next_state({**side, pin: 1 - before}, q0)
                edge, wrong = (nb, na) if when == "hold" else (na, nb)
                if edge != q0 and wrong == q0:
                    found["capture"].append((side, q0, "capture"))
                elif edge == q0 and wrong != q0:
                    found["keep"].append((side, q0, "keep"))
        got = found["capture"] or found["keep"]
        if not got:
            raise CharacterizationError(self.name, "-", f"no side values make {pin} decide the state")
        return got

    def sensitise(self, pin: str, before: int, when: str) -> tuple[dict[str, int], int, str]:
        """The first of `sensitisations` (the arcs' side vector; a check's variant 0)."""
        return self.sensitisations(pin, before, when)[0]


@dataclass(frozen=True)
class Check:
    """One constraint to search: `pin` moves before -> after at offset from the reference edge
    (a pulse check: the clock pulse, high or low, of width `offset` ends (starts) at it), with
    one side vector (`variant`); the Liberty entry is the largest over its variants."""
    kind: str            # setup, hold, recovery, removal, pulse_high, pulse_low
    pin: str
    before: int
    criterion: str       # capture or keep
    data: dict           # data pins' levels (pin's own at `before`) from T_SIDE
    initial: dict        # every input pin's level at t=0 (preload)
    q0: int              # Q before the reference edge
    q1: int              # Q the capture criterion expects
    variant: int = 0     # which side vector (pulses: 0 captures a 1, 1 a 0)
    preload_slew_ns: float | None = None     # the preload pulse's edges (None: the check's clock slew)

    @property
    def sense(self) -> str:
        return "rise" if self.before == 0 else "fall"

    @property
    def entry(self) -> str:
        """The Liberty entry the check bounds (its variants share it)."""
        return f"{self.kind}_{self.pin}" if self.pulse else f"{self.kind}_{self.pin}_{self.sense}"

    @property
    def name(self) -> str:
        return self.entry + (f"_v{self.variant}" if self.variant else "")

    @property
    def pulse(self) -> bool:
        return self.kind in PULSE_KINDS


def checks(sc: SeqCell) -> list[Check]:
    """Every constraint of the cell: setup and hold of each data pin in both senses, one check per
    side vector; for a clear, recovery and removal of its release."""
    out = []
    latch = sc.seq.kind == "latch"
    clock_idle = {sc.seq.clock: 0}
    for pin in sc.data_pins:
        for kind in ("setup", "hold"):
            for before in (0, 1):
                found = sc.sensitisations(pin, before, kind)
                for variant, (side, q0, crit) in enumerate(found[:1] if latch else found):
                    data = {**side, pin: before}
                    if latch:       # transparent until the reference edge: the state is the data's
                        q0, crit = sc.next_state(data, q0), ("keep" if kind == "hold" else "capture")
                    pre = data if latch else sc.preload(q0)
                    if crit == "keep":
                        q1 = q0
                    else:
                        q1 = sc.next_state(data if kind == "hold" else {**data, pin: 1 - before}, q0)
                    out.append(Check(kind, pin, before, crit, data, {**clock_idle, **sc.idle, **pre}, q0, q1, variant))
    if sc.seq.clear and not latch:
        act = sc.clear_levels(True)
        if len(act) != 1:
            raise CharacterizationError(sc.name, "-", "recovery / removal need a one-pin clear")
        (cpin, cval), = act.items()
        w = sc.preload(1)
        out.append(Check("recovery", cpin, cval, "capture", dict(w), {**clock_idle, cpin: cval, **w}, 0, 1))
        # removal: Q loaded 0 by a fast clock pulse with the clear inactive, then the clear asserted
        # and the data moving to 1 together, 3 ns before the edge (the cycle's side levels): the
        # nodes left floating while the clear is asserted remember how they were set, and this
        # history gives the latest boundary found. dfrtp_1 at ss, clock and clear at 0.4 ns: Q kept
        # from -29 ps on with the clear held from the cycle's start and the data at 1 throughout,
        # from -25 ps with the clear asserted as the data move, from -19 ps with that and a fast
        # preload pulse (tt -8, -4, -4 ps; ff -5, +2, +2 ps).
        idle = {**sc.clear_levels(False), **sc.preload(0)}
        out.append(Check("removal", cpin, cval, "keep", dict(w), {**clock_idle, **idle}, 0, 0,
                         preload_slew_ns=DATA_SLEW_NS))
    return out


PULSE_KINDS = ("pulse_high", "pulse_low")
# Widths searched for the clock's min pulse width; the narrowest is longer than the fastest clock
# edge's whole ramp (0.083 ns), the widest (the push-out reference) is C_HIGH and more.
PULSE_RANGE_NS = (0.1, 2.2)


def pulse_checks(sc: SeqCell) -> list[Check]:
    """The clock's (a latch's enable's) narrowest pulse with which the cell still loads the
    state its data gives, Q within the push-out of the widest pulse: high, the pulse whose rising
    edge captures; low (ff), the gap between the clock falling and the capturing edge, data set
    while the clock was high. Each captures a 1 (variant 0) and a 0 (variant 1): on sdfxtp_1 at
    tt a 0.166 ns high pulse loads a 1 and Q never falls with a 0 below 0.233 ns."""
    kinds = PULSE_KINDS if sc.seq.kind == "ff" else PULSE_KINDS[:1]
    out = []
    for k in kinds:
        for variant, (q0, q1) in enumerate(((0, 1), (1, 0))):
            init = {sc.seq.clock: 0, **sc.idle, **sc.preload(q0)}
            out.append(Check(k, sc.seq.clock, q0, "capture", dict(sc.preload(q1)), init, q0, q1, variant))
    return out


# ------------------------------------------------------------------ waves
@dataclass
class Wave:
    """Levels of a copy's input pins: initial levels, then (50 % time, pin, level, 20-80 % slew)."""
    initial: dict[str, int]
    events: list[tuple[float, str, int, float]] = field(default_factory=list)

    def add(self, t: float, pin: str, level: int, slew: float) -> None:
        self.events.append((round(t, 4), pin, level, slew))

    def set(self, t: float, levels: dict[str, int], slew: float = DATA_SLEW_NS) -> None:
        for p, v in levels.items():
            self.add(t, p, v, slew)

    def pwl(self, pin: str) -> str:
        """The pin's source: a PWL of linear ramps whose 20-80 % time is the slew (level changes only)."""
        lvl = self.initial[pin]
        pts = [f"0 {{{'vdd' if lvl else 0}}}"]
        for t, p, v, s in sorted(e for e in self.events if e[1] == pin):
            if v == lvl:
                continue
            ramp = s / (SLEW_HI - SLEW_LO)
            pts += [f"{_ps(t - ramp / 2)} {{{'vdd' if lvl else 0}}}", f"{_ps(t + ramp / 2)} {{{'vdd' if v else 0}}}"]
            lvl = v
        return f"PWL({' '.join(pts)})"

    def level_at(self, pin: str, t: float) -> int:
        lvl = self.initial[pin]
        for te, p, v, _ in sorted(self.events):
            if p == pin and te <= t:
                lvl = v
        return lvl


def copy_lines(tag: str, cell: CellModel, wave: Wave, load_pf: float) -> list[str]:
    out = _instance(tag, cell, {})
    for p in cell.inputs:
        out.append(f"V{p.lower()}_{tag} {_node(tag, p)} 0 {wave.pwl(p)}")
    for o in cell.outputs:
        out.append(f"Cl_{tag}_{o.lower()} {_node(tag, o)} 0 {load_pf * 1e-12:g}")
    return out


def _clock_edge(w: Wave, sc: SeqCell, t_rise: float, t_fall: float, slew: float) -> None:
    w.add(t_rise, sc.seq.clock, 1, slew)
    w.add(t_fall, sc.seq.clock, 0, slew)


# ------------------------------------------------------------------ S2: function
# A flop's cycle: inputs at +0.2, CLK rises `lead` later and stays high C_HIGH (the high time
# every constraint bench captures with), Q sampled 0.1 ns before the edge and 0.7 ns after the
# clock falls, the next cycle 0.1 ns later. A latch's: inputs +0.2 (opaque), GATE rises +1.0,
# data flipped +2.0 and back +3.0, GATE falls `lead` later, data flipped again 0.3 ns after
# (opaque: the state stays the vector's), sampled 0.9 ns after each event.
# The lead is the cell's own (`function_lead_ns`): the sequence runs after the constraint
# searches and gives the data FN_LEAD_FACTOR times the largest setup measured for the cell at
# that corner, and never less than the former fixed leads below. Why twice: the tables hold one
# pin moving with the other pins settled at one side vector, at the PUSHOUT boundary; the
# sequence moves up to every data pin at once, at every side vector, and wants Q's delay settled.
# Measured on sedfxtp_2_hvt at ss: DE rising with SE falling and SI = 1 (the scan mux's pull-up
# then through one pfet, not two) reached the core 123 ps later than with SI = 0, the side value
# DE's table is measured with; and with D falling (0.4 ns edge) Q's delay is 1.2 % above its
# settled value at 1.5 ns and 0.3 % at 1.75 ns, against a boundary of 1.29 ns. With the former
# fixed 1.2 ns lead (and 0.8 ns clock high) that flop kept Q = 1 where its model loads 0.
FN_LEAD_MIN_NS = {"ff": 1.2, "latch": 0.9}
FN_LEAD_FACTOR = 2.0


@dataclass(frozen=True)
class Sequence:
    wave: Wave
    samples: tuple[tuple[float, str], ...]      # (time, what the sample checks)
    stop_ns: float


def _ramp_half(slew: float) -> float:
    return slew / (SLEW_HI - SLEW_LO) / 2


def function_lead_ns(sc: SeqCell, largest_setup_ns: float | None = None) -> float:
    """The time the function sequence leaves between the data and the edge that takes it (a
    latch: GATE falling) for a cell whose largest measured setup (recovery) is given."""
    floor = FN_LEAD_MIN_NS[sc.seq.kind]
    return floor if largest_setup_ns is None else max(floor, round(FN_LEAD_FACTOR * largest_setup_ns, 3))


def function_sequence(sc: SeqCell, lead_ns: float | None = None) -> Sequence:
    """Every data vector after each held state (a preload cycle, then the vector), then for a clear:
    asserted with the clock low, held through an edge, released with the clock high, and a load.
    The order of events and samples is the same for every lead: only their times move."""
    latch = sc.seq.kind == "latch"
    lead = function_lead_ns(sc) if lead_ns is None else lead_ns
    edge = 0.2 + lead                           # ff: CLK rises; latch: data back at +3.0, GATE falls
    close = 3.0 + lead
    period = close + 1.1 if latch else edge + C_HIGH + 0.8
    clk = sc.seq.clock
    w = Wave({clk: 0, **sc.idle, **sc.preload(0)})
    samples: list[tuple[float, str]] = []
    cycles: list[tuple[dict, str, list]] = []      # (data vector, label, extra events (dt, pin, level))
    for q in (0, 1):
        for v in vectors(list(sc.data_pins)):
            cycles.append((sc.preload(q), f"load {q}", []))
            cycles.append((v, f"{_fmt(v)} after {q}", []))
    if sc.seq.clear and not latch:
        act, idle, one = sc.clear_levels(True), sc.idle, sc.preload(1)
        cycles += [(one, "load 1", []),
                   (one, "clear asserted, clock low; held through an edge", [(0.3, act)]),
                   (one, "clear released, clock high", [(edge + C_HIGH / 2, idle)]),
                   (one, "load 1 after the clear", [])]
    t = 0.0
    # an unsampled first cycle: the state is defined from then on in both simulators
    w.set(t + 0.2, sc.preload(0), FN_SLEW_NS)
    _clock_edge(w, sc, t + (1.0 if latch else edge), t + (close if latch else edge + C_HIGH), FN_SLEW_NS)
    t += period
    for k, (v, label, extra) in enumerate(cycles):
        w.set(t + 0.2, v, FN_SLEW_NS)
        for dt, lv in extra:
            w.set(t + dt, lv, FN_SLEW_NS)
        if latch:
            flipped = {p: 1 - x for p, x in v.items()}
            samples.append((t + 0.9, f"cycle {k} ({label}): opaque, data set"))
            w.add(t + 1.0, clk, 1, FN_SLEW_NS)
            samples.append((t + 1.9, f"cycle {k} ({label}): transparent"))
            w.set(t + 2.0, flipped, FN_SLEW_NS)
            samples.append((t + 2.9, f"cycle {k} ({label}): transparent, data flipped"))
            w.set(t + 3.0, v, FN_SLEW_NS)
            w.add(t + close, clk, 0, FN_SLEW_NS)
            w.set(t + close + 0.3, flipped, FN_SLEW_NS)
            samples.append((t + close + 1.0, f"cycle {k} ({label}): opaque after the close, data flipped"))
        else:
            samples.append((t + edge - 0.1, f"cycle {k} ({label}): before the edge"))
            _clock_edge(w, sc, t + edge, t + edge + C_HIGH, FN_SLEW_NS)
            samples.append((t + edge + C_HIGH + 0.7, f"cycle {k} ({label}): after the edge"))
        t += period
    return Sequence(w, tuple(samples), t + 0.2)


def _fmt(v: dict) -> str:
    return " ".join(f"{p}={x}" for p, x in v.items()) or "-"


class SeqFunctionProcedure:
    """S2: one copy walking the function sequence; Q sampled at each sample time."""
    name = "seqfunction"

    def __init__(self, sc: SeqCell, lead_ns: float | None = None):
        self.sc = sc
        self.lead_ns = function_lead_ns(sc) if lead_ns is None else lead_ns
        self.s = function_sequence(sc, self.lead_ns)

    def copies(self, cell: CellModel) -> int:
        return 1

    def stop_ns(self, cell: CellModel) -> float:
        return self.s.stop_ns

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        out = copy_lines("sf", cell, self.s.wave, FN_LOAD_PF)
        q = _node("sf", self.sc.out)
        out += [f".meas tran sf{k} find v({q}) at={_ps(t)}" for k, (t, _) in enumerate(self.s.samples)]
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> list[float]:
        missing = [k for k in range(len(self.s.samples)) if f"sf{k}" not in m]
        if missing:
            raise CharacterizationError(cell.name, corner.name, f"no Q sample {missing[0]} in the function sequence")
        return [m[f"sf{k}"] for k in range(len(self.s.samples))]


SEQ_TB_TOP = "obpcell_sequential_tb"


def verilog_testbench(cells: list[SeqCell]) -> str:
    """One Icarus bench: each cell's module driven by its own function sequence (the events at
    their 50 % times, in ps), Q printed at each sample time as `SQ <cell> <sample> <level>`."""
    decl, inst, procs = [], [], []
    for i, sc in enumerate(cells):
        s = function_sequence(sc)
        w = s.wave
        pins = list(sc.model.inputs)
        decl += [f"    reg c{i}_{p};" for p in pins] + [f"    wire c{i}_{sc.out};"]
        inst.append(f"    {sc.name} u{i} (" + ", ".join(f".{p}(c{i}_{p})" for p in pins + [sc.out]) + ");")
        acts = [(round(t * 1000), 0, f"c{i}_{p} = 1'b{v};") for t, p, v, _ in w.events]
        acts += [(round(t * 1000), 1, f'$display("SQ {sc.name} {k} %b", c{i}_{sc.out});')
                 for k, (t, _) in enumerate(s.samples)]
        body = [f"        c{i}_{p} = 1'b{w.initial[p]};" for p in pins]
        now = 0
        for t_ps, _, a in sorted(acts):
            if t_ps > now:
                body.append(f"        #{t_ps - now};")
                now = t_ps
            body.append(f"        {a}")
        procs += ["    initial begin", *body, "    end"]
    return "\n".join(["`timescale 1ps / 1ps", f"module {SEQ_TB_TOP};", *decl, *inst, *procs, "endmodule", ""])


_SQ = re.compile(r"^SQ (\S+) (\d+) ([01xzXZ])$", re.M)


def simulate_verilog(verilog: Path, cells: list[SeqCell], work: Path) -> dict[tuple[str, int], str]:
    """(cell, sample) -> the Verilog model's Q (0, 1, x or z)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"{SEQ_TB_TOP}.v"
    tb.write_text(verilog_testbench(cells))
    out = compile_and_run([verilog, tb], (), work, SEQ_TB_TOP)
    return {(c, int(k)): v.lower() for c, k, v in _SQ.findall(out)}


def reference_levels(sc: SeqCell, lead_ns: float | None = None) -> list[int]:
    """What the Sequential itself says Q is at each sample (events in time order; an ff loads
    on the clock's rising level change, a latch follows while enabled, a clear forces 0): an
    independent check of the Verilog model, not of the layout."""
    s = function_sequence(sc, lead_ns)
    lv = dict(s.wave.initial)
    iq = None
    acts = sorted([(t, 0, p, v) for t, p, v, _ in s.wave.events] + [(t, 1, k, None) for k, (t, _) in enumerate(s.samples)])
    out = []
    for t, is_sample, p, v in acts:
        if is_sample:
            out.append(iq)
            continue
        rising = p == sc.seq.clock and lv[p] == 0 and v == 1
        lv[p] = v
        data = {d: lv[d] for d in sc.data_pins}
        if sc.seq.clear and evaluate(sc.seq.clear, lv):
            iq = 0
        elif sc.seq.kind == "latch":
            if lv[sc.seq.clock]:
                iq = sc.next_state(data, iq if iq is not None else 0)
        elif rising:
            iq = sc.next_state(data, iq if iq is not None else 0)
    return out


def function_mismatches(sc: SeqCell, corner: Corner, volts: list[float], expected: dict,
                        lead_ns: float | None = None) -> list[str]:
    s = function_sequence(sc, lead_ns)
    bad = []
    for k, ((t, what), got) in enumerate(zip(s.samples, volts)):
        want = expected.get((sc.name, k))
        where = f"{sc.name} at {corner.name}, sample {k} at {t:g} ns, {what}: {sc.out}"
        if want not in ("0", "1"):
            bad.append(f"{where}: the Verilog model gives {want or 'nothing'}, ngspice {got:.3f} V")
        elif (want == "1" and got < (1 - FULL_SWING) * corner.vdd) or (want == "0" and got > FULL_SWING * corner.vdd):
            bad.append(f"{where}: the Verilog model gives {want}, ngspice {got:.3f} V")
    if len(volts) != len(s.samples):
        bad.append(f"{sc.name} at {corner.name}: {len(volts)} samples simulated, {len(s.samples)} in the sequence")
    return bad


# ------------------------------------------------------------------ S3: clock arcs, leakage
# clock arc deck: the 1st edge preloads 0, Q rises at the 2nd and falls at the 3rd; each edge's
# energy window (HOLD_NS, the combinational arcs' own) ends 1 ns before the data moves for the
# next edge, or at the end
ARC_HIGH_NS = 1.2
ARC_DATA_LEAD_NS = 1.0                    # the data vector changes this long before edges 2 and 3


def arc_times(window_ns: float = HOLD_NS) -> tuple[tuple, tuple, float]:
    """(clock edges, data changes before them (None: none), end) of the clock arc's deck (ns)."""
    edges = (0.5, 3.0, 3.0 + window_ns)
    return edges, (None, edges[1] - ARC_DATA_LEAD_NS, edges[2] - ARC_DATA_LEAD_NS), edges[2] + window_ns


@dataclass
class ArcTables:
    """One (related pin, Q) arc over slew x load: ns, pJ."""
    related: str
    kind: str                                   # rising_edge, combinational, clear
    slews: tuple
    loads: tuple
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_energy: list = field(default_factory=list)
    fall_energy: list = field(default_factory=list)


def _q_settled(cell: CellModel, corner: Corner, m: dict, key: str, level: int, what: str) -> None:
    """Raise unless Q was within ENERGY_SETTLE of its rail when an energy window closed."""
    got = m.get(key)
    if not settled(got, level, corner.vdd):
        raise CharacterizationError(cell.name, corner.name, f"{what}: Q {'unknown' if got is None else f'{got:.4f} V'} "
                                    f"at the end of its energy window, not within {ENERGY_SETTLE:g} VDD of "
                                    f"{level * corner.vdd:g} V")


class ClockArcProcedure:
    """S3: one clock (enable) slew, a copy per Q load. Edge 2 loads 1, edge 3 loads 0. The
    supply energy of each clock cycle (the clock's rise and fall, Q switching) from just before
    its edge until Q has settled, less C V^2 when Q rises, is the event's internal energy; the
    clock pin's own (written on the clock pin, `StatePowerProcedure`) is subtracted when the
    cell is assembled, so that the clock pin's groups and Q's sum to the event once."""
    name = "clockarc"

    def __init__(self, sc: SeqCell, slew_index: int, slews=SEQ_SLEWS_NS, loads=SEQ_LOADS_PF,
                 window_ns: float = HOLD_NS):
        self.sc, self.si, self.slews, self.loads = sc, slew_index, tuple(slews), tuple(loads)
        self.window_ns = window_ns

    def longer(self) -> "ClockArcProcedure":
        return ClockArcProcedure(self.sc, self.si, self.slews, self.loads, 2 * self.window_ns)

    @property
    def slew(self) -> float:
        return self.slews[self.si]

    def wave(self) -> Wave:
        sc = self.sc
        v0, v1 = sc.preload(0), sc.preload(1)
        edges, data, _ = arc_times(self.window_ns)
        w = Wave({sc.seq.clock: 0, **sc.idle, **v0})
        for k, t in enumerate(edges):
            if data[k] is not None:
                w.set(data[k], v1 if k == 1 else v0)
            _clock_edge(w, sc, t, t + ARC_HIGH_NS, self.slew)
        return w

    def copies(self, cell: CellModel) -> int:
        return len(self.loads)

    def stop_ns(self, cell: CellModel) -> float:
        return arc_times(self.window_ns)[2]

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        sc, out = self.sc, []
        vh, lo, hi = corner.vdd / 2, SLEW_LO * corner.vdd, SLEW_HI * corner.vdd
        w = self.wave()
        half = _ramp_half(self.slew)
        e, data, end = arc_times(self.window_ns)
        # windows from just before one edge to just before the next event: an edge, the clock's
        # fall after it and Q settling, whatever Q's load makes it last
        windows = {"er": (e[1] - half - 0.05, data[2] - 0.15), "ef": (e[2] - half - 0.05, end - 0.1)}
        for li, c in enumerate(self.loads):
            tag = f"ck{self.si}l{li}"
            q = _node(tag, sc.out)
            out += copy_lines(tag, cell, w, c)
            out += [f".meas tran {tag}_tqr when v({q})={vh} rise=1 td={_ps(e[1] - half)}",
                    f".meas tran {tag}_tqf when v({q})={vh} fall=1 td={_ps(e[2] - half)}",
                    f".meas tran {tag}_tr trig v({q}) val={lo} rise=1 td={_ps(e[1] - half)} "
                    f"targ v({q}) val={hi} rise=1 td={_ps(e[1] - half)}",
                    f".meas tran {tag}_tf trig v({q}) val={hi} fall=1 td={_ps(e[2] - half)} "
                    f"targ v({q}) val={lo} fall=1 td={_ps(e[2] - half)}"]
            for k, (a, b) in windows.items():
                out += [f".meas tran {tag}_{k} integ i(Vdd_{tag}) from={_ps(a)} to={_ps(b)}",
                        f".meas tran {tag}_{k}q find v({q}) at={_ps(b)}"]
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> dict:
        """{'rows': per load (rise delay, fall delay, rise slew, fall slew ns, rise / fall internal
        pJ of the whole event, the clock pin's energy included)}."""
        v = corner.vdd
        e = arc_times(self.window_ns)[0]
        rows = []
        for li, c in enumerate(self.loads):
            tag = f"ck{self.si}l{li}"
            need = [f"{tag}_{k}" for k in ("tqr", "tqf", "tr", "tf", "er", "ef")]
            miss = [k for k in need if k not in m]
            what = f"{self.sc.seq.clock}->{self.sc.out} at slew {self.slew} ns, load {c} pF"
            if miss:
                raise CharacterizationError(cell.name, corner.name, f"{what}: no {miss[0]} (Q never switched)")
            _q_settled(cell, corner, m, f"{tag}_erq", 1, what + ", Q rising")
            _q_settled(cell, corner, m, f"{tag}_efq", 0, what + ", Q falling")
            rows.append((m[f"{tag}_tqr"] * 1e9 - e[1], m[f"{tag}_tqf"] * 1e9 - e[2],
                         m[f"{tag}_tr"] * 1e9, m[f"{tag}_tf"] * 1e9,
                         -m[f"{tag}_er"] * v * 1e12 - c * v * v, -m[f"{tag}_ef"] * v * 1e12))
        return {"rows": rows}


class SideArcProcedure:
    """S3: an arc from a non-clock pin, one slew, a copy per Q load: a latch's D->Q while
    transparent (rises at T_ON, falls at T_OFF), or the clear's RESET_B->Q (Q preloaded to 1 by a
    clock edge, the clear asserted at T_ON and released at T_OFF: Q falls only). Each event's
    window (HOLD_NS) closes with Q settled; the pin's own energy (written on the pin) is
    subtracted when the cell is assembled."""
    name = "sidearc"
    T_PRE, T_ON = 0.5, 5.0

    def __init__(self, sc: SeqCell, pin: str, kind: str, slew_index: int, slews=SEQ_SLEWS_NS, loads=SEQ_LOADS_PF,
                 window_ns: float = HOLD_NS):
        self.sc, self.pin, self.kind, self.si = sc, pin, kind, slew_index
        self.slews, self.loads = tuple(slews), tuple(loads)
        self.window_ns = window_ns

    def longer(self) -> "SideArcProcedure":
        return SideArcProcedure(self.sc, self.pin, self.kind, self.si, self.slews, self.loads, 2 * self.window_ns)

    @property
    def t_off(self) -> float:
        return self.T_ON + self.window_ns

    @property
    def t_end(self) -> float:
        return self.t_off + (self.window_ns if self.kind == "combinational" else 0.5)

    def wave(self) -> tuple[Wave, int]:
        """(wave, Q's first move: 1 rise, 0 fall)."""
        sc, s = self.sc, self.slews[self.si]
        if self.kind == "combinational":          # latch transparent: GATE high from T_PRE
            side, _, _ = sc.sensitise(self.pin, 0, "setup")
            w = Wave({sc.seq.clock: 0, **sc.idle, **side, self.pin: 0})
            w.add(self.T_PRE, sc.seq.clock, 1, DATA_SLEW_NS)
            first = sc.next_state({**side, self.pin: 1}, 0)
            w.add(self.T_ON, self.pin, 1, s)
            w.add(self.t_off, self.pin, 0, s)
            return w, first
        one, act = sc.preload(1), sc.clear_levels(True)
        w = Wave({sc.seq.clock: 0, **sc.idle, **one})
        _clock_edge(w, sc, self.T_PRE, self.T_PRE + ARC_HIGH_NS, DATA_SLEW_NS)
        w.set(self.T_ON, act, s)
        w.set(self.t_off, sc.idle, s)
        return w, 0

    def copies(self, cell: CellModel) -> int:
        return len(self.loads)

    def stop_ns(self, cell: CellModel) -> float:
        return self.t_end

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        vh, lo, hi = corner.vdd / 2, SLEW_LO * corner.vdd, SLEW_HI * corner.vdd
        w, first = self.wave()
        half = _ramp_half(self.slews[self.si])
        t_on, t_off = self.T_ON, self.t_off
        out = []
        for li, c in enumerate(self.loads):
            tag = f"sa{self.si}l{li}"
            q = _node(tag, self.sc.out)
            out += copy_lines(tag, cell, w, c)
            d1, d2 = ("rise", "fall") if first else ("fall", "rise")
            out += [f".meas tran {tag}_t1 when v({q})={vh} {d1}=1 td={_ps(t_on - half)}",
                    f".meas tran {tag}_s1 trig v({q}) val={lo if first else hi} {d1}=1 td={_ps(t_on - half)} "
                    f"targ v({q}) val={hi if first else lo} {d1}=1 td={_ps(t_on - half)}",
                    f".meas tran {tag}_e1 integ i(Vdd_{tag}) from={_ps(t_on - half - 0.05)} "
                    f"to={_ps(t_off - half - 0.05)}",
                    f".meas tran {tag}_e1q find v({q}) at={_ps(t_off - half - 0.05)}"]
            if self.kind == "combinational":
                src = f"V{self.pin.lower()}_{tag}"
                out += [f".meas tran {tag}_c1 integ i({src}) from={_ps(t_on - half - 0.05)} to={_ps(t_off - half - 0.05)}",
                        f".meas tran {tag}_c2 integ i({src}) from={_ps(t_off - half - 0.05)} to={_ps(self.t_end - 0.05)}"]
                out += [f".meas tran {tag}_t2 when v({q})={vh} {d2}=1 td={_ps(t_off - half)}",
                        f".meas tran {tag}_s2 trig v({q}) val={hi if first else lo} {d2}=1 td={_ps(t_off - half)} "
                        f"targ v({q}) val={lo if first else hi} {d2}=1 td={_ps(t_off - half)}",
                        f".meas tran {tag}_e2 integ i(Vdd_{tag}) from={_ps(t_off - half - 0.05)} "
                        f"to={_ps(self.t_end - 0.05)}",
                        f".meas tran {tag}_e2q find v({q}) at={_ps(self.t_end - 0.05)}"]
        return out

    def caps(self, corner: Corner, m: dict) -> tuple[float, float] | None:
        """A latch data pin's (rise, fall) input capacitance (pF) while Q follows it, at the
        middle load: the pin's charge / VDD (the Miller charge of the nodes that move with it
        included: dlxtp_1's D 2.29 fF here, 1.87-1.93 fF with the latch closed)."""
        if self.kind != "combinational":
            return None
        tag = f"sa{self.si}l{len(self.loads) // 2}"
        _, first = self.wave()
        if f"{tag}_c1" not in m or f"{tag}_c2" not in m:
            raise CharacterizationError(self.sc.name, corner.name, f"no input charge of {self.pin} ({tag})")
        up, down = -m[f"{tag}_c1"], m[f"{tag}_c2"]      # the pin rises first
        return up / corner.vdd * 1e12, down / corner.vdd * 1e12

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> list[tuple]:
        """Per load: (delay, transition, internal pJ) of Q's first move, then of its second (None
        for a clear); the energies are the whole events', the pin's own included."""
        v = corner.vdd
        _, first = self.wave()
        rows = []
        for li, c in enumerate(self.loads):
            tag = f"sa{self.si}l{li}"
            keys = ("t1", "s1", "e1") + (("t2", "s2", "e2") if self.kind == "combinational" else ())
            miss = [k for k in keys if f"{tag}_{k}" not in m]
            what = f"{self.pin}->{self.sc.out} at slew {self.slews[self.si]} ns, load {c} pF"
            if miss:
                raise CharacterizationError(cell.name, corner.name, f"{what}: no {miss[0]}")
            _q_settled(cell, corner, m, f"{tag}_e1q", first, what)
            e1 = -m[f"{tag}_e1"] * v * 1e12 - (c * v * v if first else 0)
            row = [m[f"{tag}_t1"] * 1e9 - self.T_ON, m[f"{tag}_s1"] * 1e9, e1]
            if self.kind == "combinational":
                _q_settled(cell, corner, m, f"{tag}_e2q", 1 - first, what)
                e2 = -m[f"{tag}_e2"] * v * 1e12 - (0 if first else c * v * v)
                row += [m[f"{tag}_t2"] * 1e9 - self.t_off, m[f"{tag}_s2"] * 1e9, e2]
            rows.append((first, *row))
        return rows


class SeqLeakageProcedure:
    """S3: leakage with the state loaded and held, the clock low and high (a latch's enable high
    makes it transparent: the state is then the data's). The input charges are StatePowerProcedure's:
    with this deck's 100 ns steps a pin's edge charge came out 2.1-2.3x too large (the current's
    integral over a step that ends long after the edge)."""
    name = "seqleakage"
    # Leakage after the state is loaded: the stacked internal nodes settle through leakage
    # currents for microseconds (dfxtp_1, CLK low, Q 1: 4.5 nA averaged 2.5-4.5 ns after the
    # edge, 80 pA 2-3 us after it, 75 pA at 20-30 us), so the deck runs 3 us with steps up to
    # LEAK_STEPPING's 100 ns and averages the last microsecond.
    T_END = 3000.0

    def __init__(self, sc: SeqCell):
        self.sc = sc

    def states(self) -> list[tuple[int, int]]:
        return [(ck, q) for ck in (0, 1) for q in (0, 1)]

    def copies(self, cell: CellModel) -> int:
        return len(self.states())

    def stop_ns(self, cell: CellModel) -> float:
        return self.T_END

    def when(self, ck: int, q: int) -> dict:
        return {**self.sc.idle, **self.sc.preload(q), self.sc.seq.clock: ck, self.sc.out: q}

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        sc, out = self.sc, []
        for j, (ck, q) in enumerate(self.states()):
            tag = f"lk{j}"
            w = Wave({sc.seq.clock: 0, **sc.idle, **sc.preload(q)})
            _clock_edge(w, sc, 0.5, 1.5, DATA_SLEW_NS)
            if ck:
                w.add(2.5, sc.seq.clock, 1, DATA_SLEW_NS)
            out += copy_lines(tag, cell, w, FN_LOAD_PF)
            out.append(f".meas tran {tag}_i avg i(Vdd_{tag}) from={_ps(self.T_END - 1000)} to={_ps(self.T_END)}")
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> list[tuple[dict, float]]:
        out = []
        for j, (ck, q) in enumerate(self.states()):
            if f"lk{j}_i" not in m:
                raise CharacterizationError(cell.name, corner.name, f"no leakage for clock {ck}, state {q}")
            out.append((self.when(ck, q), -m[f"lk{j}_i"] * corner.vdd * 1e9))
        return out


@dataclass(frozen=True)
class PinState:
    """One state in which `pin`'s edges (to the other level and back) leave Q alone: every
    input's level before the first edge (the pin's own at its start), and the held state.
    fall_only: a flip-flop's clock high with data that the next rising edge would load (set while
    the clock was high): only its falling edge is measured."""
    pin: str
    levels: tuple            # ((input, level), ...), sorted
    q: int
    fall_only: bool = False

    @property
    def start(self) -> int:
        return dict(self.levels)[self.pin]


def _data(sc: SeqCell, levels: dict) -> dict:
    return {p: levels[p] for p in sc.data_pins}


def clear_active(sc: SeqCell, levels: dict) -> bool:
    return bool(sc.seq.clear) and bool(evaluate(sc.seq.clear, levels))


def holds(sc: SeqCell, levels: dict, q: int) -> bool:
    """Is q what the cell holds with these input levels standing (a clear forces 0, an open
    latch follows its data; an ff keeps any state between clock edges)?"""
    if clear_active(sc, levels):
        return q == 0
    if sc.seq.kind == "latch" and levels[sc.seq.clock]:
        return sc.next_state(_data(sc, levels), q) == q
    return True


def power_states(sc: SeqCell) -> list[PinState]:
    """Every state in which an input's edges leave Q alone, per input: each level of the other
    inputs (the clock's too) and each held state that the levels keep, where the input moving
    to its other level and back keeps it as well. The clock: each data vector and state with
    next_state = state (its rise loads what is held). Excluded because Q moves: a clear asserted
    on a held 1, a latch's data pin while it is open. The pins start low, a clear at its
    inactive level. The energies differ by state (dfxtp_1's CLK at tt: 2.9 fJ with Q = 0, up to
    4.7 fJ with Q = 1; sdfxtp_1's SE rising 23 fJ with D != SI, -0.4 fJ with D = SI), and the
    Liberty, which has one value per pin and edge, takes the largest. A flip-flop's clock also
    falls with data that differ from the state, set while it was high (the master then opens on
    new data: dfrtp_1's CLK fall at tt 35 fJ with D = 1 and Q = 0, 21 fJ with D = Q): those
    states are fall-only."""
    out = []
    clk = sc.seq.clock
    for p in sc.model.inputs:
        others = [x for x in sc.model.inputs if x != p]
        start = 0 if p == clk else sc.idle.get(p, 0)
        for vec in vectors(others):
            for q in (0, 1):
                lv, moved = {**vec, p: start}, {**vec, p: 1 - start}
                if not (holds(sc, lv, q) and holds(sc, moved, q)):
                    continue
                if (p == clk and sc.seq.kind == "ff" and not clear_active(sc, moved)
                        and sc.next_state(_data(sc, moved), q) != q):
                    high = {**vec, p: 1}
                    if holds(sc, high, q):
                        out.append(PinState(p, tuple(sorted(high.items())), q, True))
                    continue
                out.append(PinState(p, tuple(sorted(lv.items())), q))
    return out


class StatePowerProcedure:
    """S3: the internal energy of each input's edges in every state of `power_states` (the data
    and clear pins in the session of the first clock slew, the clock's at its own slew): one copy
    walks the states, loading each held state once by a clock pulse, moving the other inputs
    between states (edges not measured), then the pin up and back. The supply energy (VPWR and
    VPB) of each edge, from just before it to just before the next event, is the pin's internal
    energy in that state (its own charge comes from its source, not from VPWR: a pin that only
    couples to VPWR gives a negative rise and a positive fall). Q's level is checked after every
    toggle. POWER_STEPPING steps."""
    name = "statepower"
    T_START = 0.5
    # other inputs move (not measured) and every node settles: with 0.8 ns, sedfxtp_1 at ss after
    # D, DE, SE and SI moved together still drew current when the clock rose, 20.3 fJ written
    # against 2.95 fJ settled; every window's ends are checked (SETTLE_CURRENT_A)
    SET_NS = 2.0
    STEP_NS = 1.0             # a data pin's edge and the time its energy window lasts
    LOAD_LEAD_NS = 2.5        # a state's preload vector before its loading clock edge (setup at ss: up to 1.3 ns)
    LOAD_AFTER_NS = 1.5       # after the loading pulse's fall

    def __init__(self, sc: SeqCell, clock_slew_index: int, slews=SEQ_SLEWS_NS, with_data: bool | None = None,
                 scale: float = 1.0, settled: bool = True):
        self.sc, self.si, self.slews = sc, clock_slew_index, tuple(slews)
        self.with_data = clock_slew_index == 0 if with_data is None else with_data     # the other pins' states too
        self.scale = scale          # every time of the walk (a session's second try: 2)
        # the windows' ends checked (the kit's cells in the comparison are not: its dfrtp_1 rings
        # by +-1.2 uA 2.4 ns after the clock falls with D = 0 and Q = 1)
        self.settled = settled

    def longer(self) -> "StatePowerProcedure":
        """The same walk with every time twice as long (a window whose ends were not quiet)."""
        return StatePowerProcedure(self.sc, self.si, self.slews, self.with_data, 2 * self.scale, self.settled)

    @property
    def clock_slew(self) -> float:
        return self.slews[self.si]

    def states(self) -> list[PinState]:
        """The states this procedure walks, held state first, then the clock level, in input order."""
        clk = self.sc.seq.clock
        order = {p: k for k, p in enumerate(self.sc.model.inputs)}
        got = [st for st in power_states(self.sc) if self.with_data or st.pin == clk]
        return sorted(got, key=lambda st: (st.q, dict(st.levels)[clk], order[st.pin], st.levels))

    def walk(self) -> tuple[Wave, list[tuple[int, int, float, float]]]:
        """The copy's wave and its measured edges: (state index, edge 1 or 2, window start, end)."""
        sc, clk = self.sc, self.sc.seq.clock
        cur = {clk: 0, **sc.idle, **sc.preload(0)}
        w = Wave(dict(cur))
        t, q_now, edges = self.T_START, None, []

        def put(at: float, levels: dict, slew: float = DATA_SLEW_NS) -> None:
            for p, v in levels.items():
                if cur[p] != v:
                    w.add(at, p, v, slew)
                    cur[p] = v

        x = self.scale
        for k, st in enumerate(self.states()):
            lv = dict(st.levels)
            if st.q != q_now:           # load the state: clock low, the preload vector, a pulse
                if cur[clk]:
                    put(t, {clk: 0})
                    t += self.SET_NS * x
                put(t, {**sc.idle, **sc.preload(st.q)})
                t += self.LOAD_LEAD_NS * x
                put(t, {clk: 1})
                put(t + ARC_HIGH_NS, {clk: 0})
                t += ARC_HIGH_NS + self.LOAD_AFTER_NS * x
                q_now = st.q
            if lv[clk] != cur[clk]:     # an ff's clock raised on its preload vector (it loads what is held)
                if lv[clk]:
                    put(t, {**sc.idle, **sc.preload(st.q)})
                    t += self.SET_NS * x
                put(t, {clk: lv[clk]})
                t += self.SET_NS * x
            rest = {p: v for p, v in lv.items() if p != clk and cur[p] != v}
            if rest:
                put(t, rest)
                t += self.SET_NS * x
            if st.pin == clk:
                slew, step = self.clock_slew, ARC_HIGH_NS * x
            else:
                slew, step = DATA_SLEW_NS, self.STEP_NS * x
            half = _ramp_half(slew)
            put(t, {st.pin: 1 - st.start}, slew)
            edges.append((k, 1, t - half - 0.05, t + step - half - 0.05))
            if not st.fall_only:        # and back
                put(t + step, {st.pin: st.start}, slew)
                edges.append((k, 2, t + step - half - 0.05, t + 2 * step - half - 0.05))
                t += step
            t += step
        self._stop = t
        return w, edges

    def copies(self, cell: CellModel) -> int:
        return 1

    def stop_ns(self, cell: CellModel) -> float:
        self.walk()
        return self._stop

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        w, edges = self.walk()
        out = copy_lines("sp", cell, w, FN_LOAD_PF)
        q = _node("sp", self.sc.out)
        sts = self.states()
        for k, e, a, b in edges:
            out.append(f".meas tran sp{k}e{e} integ i(Vdd_sp) from={_ps(a)} to={_ps(b)}")
            out.append(f".meas tran sp{k}c{e} integ i(V{sts[k].pin.lower()}_sp) from={_ps(a)} to={_ps(b)}")
            out += [f".meas tran sp{k}i{e}{end} find i(Vdd_sp) at={_ps(t)}" for end, t in (("a", a), ("b", b))]
            if e == (1 if sts[k].fall_only else 2):
                out.append(f".meas tran sp{k}q find v({q}) at={_ps(b)}")
        return out

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> dict:
        """{'states': [(state, rise pJ, fall pJ)], 'pins': input -> (rise, fall) the largest over its
        states, 'caps': input -> (rise, fall) pF, the pin's charge / VDD on its rising and on its
        falling edge, the largest over its states}."""
        v = corner.vdd
        rows = []
        caps: dict[str, tuple[float, float]] = {}
        for k, st in enumerate(self.states()):
            es = (1,) if st.fall_only else (1, 2)
            keys = [f"sp{k}{x}{e}{end}" for e in es for x, end in (("e", ""), ("c", ""), ("i", "a"), ("i", "b"))]
            miss = [x for x in keys + [f"sp{k}q"] if x not in m]
            what = f"{st.pin} in state {_fmt(dict(st.levels))} Q={st.q}"
            if miss:
                raise CharacterizationError(cell.name, corner.name, f"no {miss[0]} (internal energy of {what})")
            if abs(m[f"sp{k}q"] - st.q * v) > FULL_SWING * v:
                raise CharacterizationError(cell.name, corner.name, f"{what}: Q {m[f'sp{k}q']:.3f} V after the "
                                            f"toggle, not the held {st.q}")
            loud = [x for x in keys if self.settled and x.startswith(f"sp{k}i") and abs(m[x]) > SETTLE_CURRENT_A]
            if loud:
                raise CharacterizationError(cell.name, corner.name, f"{what}: supply current {abs(m[loud[0]]):.3g} A "
                                            f"at an end of its energy window ({loud[0]}), over {SETTLE_CURRENT_A:g} A: "
                                            f"the nodes had not settled")
            energy = {e: -m[f"sp{k}e{e}"] * v * 1e12 for e in es}
            charge = {e: m[f"sp{k}c{e}"] / v * 1e12 for e in es}   # the source's current is negative while it charges
            up_e, down_e = (2, 1) if st.start else (1, 2)
            rise, fall = energy.get(up_e), energy.get(down_e)
            rows.append((st, rise, fall))
            r0, f0 = caps.get(st.pin, (0.0, 0.0))
            caps[st.pin] = (max(r0, -charge.get(up_e, 0.0)), max(f0, charge.get(down_e, 0.0)))
        pins: dict[str, tuple[float, float]] = {}
        for st, rise, fall in rows:
            if st.fall_only:
                continue
            r0, f0 = pins.get(st.pin, (rise, fall))
            pins[st.pin] = (max(r0, rise), max(f0, fall))
        new = [fall for st, _, fall in rows if st.fall_only]
        return {"states": rows, "pins": pins, "caps": caps, "fall_only": max(new) if new else None}


# ------------------------------------------------------------------ S4: constraints
def round_offsets(bracket: tuple[float, float] | None, rng: tuple[float, float] | None = None) -> tuple[float, ...]:
    """Round 1: SEARCH_CYCLES offsets evenly over the range (SEARCH_RANGE_NS), both ends included (the
    upper end is the push-out reference); later rounds: SEARCH_CYCLES strictly inside the bracket."""
    if bracket is None:
        lo, hi = rng or SEARCH_RANGE_NS
        return tuple(round(lo + (hi - lo) * k / (SEARCH_CYCLES - 1), 6) for k in range(SEARCH_CYCLES))
    fail, ok = bracket
    return tuple(round(fail + (ok - fail) * k / (SEARCH_CYCLES + 1), 6) for k in range(1, SEARCH_CYCLES + 1))


def rounds_needed(width_ns: float, resolution: float = RESOLUTION_NS) -> int:
    """Rounds after round 1 (its offsets `width_ns` apart) until the step is at most `resolution`."""
    n = 0
    while width_ns > resolution * (1 + 1e-9):
        width_ns /= SEARCH_CYCLES + 1
        n += 1
    return n


def resolution_ns() -> float:
    """The searches' last step over SEARCH_RANGE_NS (at most the specification's resolution):
    1.5 ns apart in round 1, then 375, 94, 23.4 and 5.9 ps."""
    lo, hi = SEARCH_RANGE_NS
    first = (hi - lo) / (SEARCH_CYCLES - 1)
    return first / (SEARCH_CYCLES + 1) ** rounds_needed(first)


def keep_ok(m: dict, k: int, q0: int, vdd: float, glitch: float = KEEP_GLITCH) -> bool:
    """The keep criterion of cycle k: Q never crossed 50 % and stayed within `glitch` of VDD of
    its held level q0 (a storage node that crosses and recovers shows on Q before it crosses)."""
    if f"k{k}_x1" in m:
        return False
    if q0:
        low = m.get(f"k{k}_qmin")
        return low is not None and low >= (1 - glitch) * vdd
    high = m.get(f"k{k}_qmax")
    return high is not None and high <= glitch * vdd


class ConstraintProcedure:
    """S4: one check at one clock slew, one round of the search: a single copy of the cell that
    runs one cycle per (data slew, offset), one after the other (copies side by side would make
    every copy take the small steps of every other copy's edges). Each cycle: the pins take
    the check's preload levels, a preload edge, the side and "before" levels, then the reference
    edge with the constrained pin moving at the offset."""
    name = "constraint"

    def __init__(self, sc: SeqCell, check: Check, clock_slew_index: int, offsets: dict[int, tuple],
                 ref_delay: dict[int, float] | None = None, slews=CONSTRAINT_SLEWS_NS):
        self.sc, self.check, self.ci, self.slews = sc, check, clock_slew_index, tuple(slews)
        self.offsets = offsets                   # data slew index -> offsets (ns) of this round
        self.ref_delay = ref_delay               # data slew index -> push-out reference (round 1 finds it)

    @property
    def latch(self) -> bool:
        return self.sc.seq.kind == "latch"

    def cycles(self) -> list[tuple[int, int, float]]:
        return [(di, oi, o) for di, offs in sorted(self.offsets.items()) for oi, o in enumerate(offs)]

    def event_ns(self, t0: float, offset: float) -> float:
        early = self.check.kind in ("setup", "recovery")
        return t0 + (C_REF - offset if early else C_REF + offset)

    def t0(self, k: int) -> float:
        """Cycle k's start: after the warm-up."""
        return WARM_NS + k * CYCLE_NS

    def wave(self) -> Wave:
        sc, ch = self.sc, self.check
        cs = self.slews[self.ci]
        # the warm-up: the levels a cycle ends with, and a clock pulse in them, so that the
        # first cycle follows the same history as every other (not the DC operating point)
        end = {**ch.initial, **ch.data} if ch.pulse else {**ch.initial, **ch.data, ch.pin: 1 - ch.before}
        w = Wave(end)
        _clock_edge(w, sc, WARM_PULSE_NS[0], WARM_PULSE_NS[1], cs)
        for k, (di, _, o) in enumerate(self.cycles()):
            t0 = self.t0(k)
            ds = self.slews[di]
            w.set(t0 + C_INIT, {p: v for p, v in ch.initial.items() if p != sc.seq.clock})
            if ch.pulse:
                self._pulse(w, t0, o, cs)
                continue
            if self.latch:
                w.add(t0 + C_PRELOAD, sc.seq.clock, 1, cs)
                w.add(t0 + C_REF, sc.seq.clock, 0, cs)
            else:
                _clock_edge(w, sc, t0 + C_PRELOAD, t0 + C_PRELOAD_END, ch.preload_slew_ns or cs)
                _clock_edge(w, sc, t0 + C_REF, t0 + C_REF + C_HIGH, cs)
            w.set(t0 + C_SIDE, {p: v for p, v in ch.data.items() if p != ch.pin})
            w.add(t0 + C_SIDE, ch.pin, ch.before, ds)
            w.add(self.event_ns(t0, o), ch.pin, 1 - ch.before, ds)
        return w

    def _pulse(self, w: Wave, t0: float, width: float, cs: float) -> None:
        """A pulse check's cycle: the preload pulse (q0), the data that loads q1 at C_SIDE, then
        a high pulse of `width` from C_REF, or (low) the clock high from the preload edge on,
        falling `width` before the capturing edge at C_REF."""
        sc, ch = self.sc, self.check
        if ch.kind == "pulse_high":
            _clock_edge(w, sc, t0 + C_PRELOAD, t0 + C_PRELOAD_END, cs)
            _clock_edge(w, sc, t0 + C_REF, t0 + C_REF + width, cs)
        else:
            _clock_edge(w, sc, t0 + C_PRELOAD, t0 + C_REF - width, cs)
            _clock_edge(w, sc, t0 + C_REF, t0 + C_REF + C_HIGH, cs)
        w.set(t0 + C_SIDE, ch.data)

    def copies(self, cell: CellModel) -> int:
        return 1

    def stop_ns(self, cell: CellModel) -> float:
        return self.t0(len(self.cycles()))

    def deck(self, cell: CellModel, corner: Corner) -> list[str]:
        vh = corner.vdd / 2
        q = _node("cs", self.sc.out)
        out = copy_lines("cs", cell, self.wave(), CONSTRAINT_LOAD_PF)
        for k, _ in enumerate(self.cycles()):
            a, b = self.t0(k) + C_WATCH, self.t0(k + 1)
            out += [f".meas tran k{k}_x1 when v({q})={vh} cross=1 from={_ps(a)} to={_ps(b)}",
                    f".meas tran k{k}_x2 when v({q})={vh} cross=2 from={_ps(a)} to={_ps(b)}"]
            if self.check.criterion == "keep":
                out += [f".meas tran k{k}_qmin min v({q}) from={_ps(a)} to={_ps(b)}",
                        f".meas tran k{k}_qmax max v({q}) from={_ps(a)} to={_ps(b)}"]
        return out

    def _delay(self, m: dict, k: int, offset: float) -> float | None:
        """Q's crossing after the reference (the clock edge; a latch's data edge for its setup)."""
        if f"k{k}_x1" not in m:
            return None
        t0 = self.t0(k)
        t_ref = self.event_ns(t0, offset) if (self.latch and self.check.kind == "setup") else t0 + C_REF
        return m[f"k{k}_x1"] * 1e9 - t_ref

    def references(self, cell: CellModel, corner: Corner, m: dict) -> dict[int, float | None]:
        """The push-out references: given (rounds 2..), or in round 1 the largest offset's cycle,
        which must pass (capture: Q settles at the expected state; keep: Q never crosses)."""
        if self.ref_delay is not None:
            return self.ref_delay
        ch, refs = self.check, {}
        for k, (di, oi, o) in enumerate(self.cycles()):
            if oi != len(self.offsets[di]) - 1:
                continue
            d = self._delay(m, k, o)
            if ch.criterion == "capture" and (d is None or f"k{k}_x2" in m):
                raise CharacterizationError(cell.name, corner.name, f"{ch.name}: at the reference offset {o} ns "
                                            f"(clock slew {self.slews[self.ci]} ns, data slew {self.slews[di]} ns) "
                                            f"Q does not settle to {ch.q1}")
            if ch.criterion == "keep" and not keep_ok(m, k, ch.q0, corner.vdd):
                raise CharacterizationError(cell.name, corner.name, f"{ch.name}: at the reference offset {o} ns "
                                            f"(clock slew {self.slews[self.ci]} ns, data slew {self.slews[di]} ns) "
                                            f"Q loses its state (or glitches past {KEEP_GLITCH:g} VDD)")
            refs[di] = d
        return refs

    def collect(self, cell: CellModel, corner: Corner, m: dict) -> dict[int, list[tuple[float, bool]]]:
        """Per data slew: (offset, passes) in offset order."""
        ch = self.check
        refs = self.references(cell, corner, m)
        out: dict[int, list] = {}
        for k, (di, oi, o) in enumerate(self.cycles()):
            if ch.criterion == "keep":
                ok = keep_ok(m, k, ch.q0, corner.vdd)
            else:
                d = self._delay(m, k, o)
                ok = d is not None and f"k{k}_x2" not in m and d <= (1 + PUSHOUT) * refs[di]
            out.setdefault(di, []).append((o, ok))
        return {di: sorted(v) for di, v in out.items()}


def boundary(cell: str, corner: str, what: str, verdicts: list[tuple[float, bool]],
             bracket: tuple[float, float] | None) -> tuple[float, float]:
    """The new (failing, passing) bracket: the last failing offset and the first passing one
    above it (a pass below a fail does not count: conservative). Round 1 must see a pass; where
    every offset passes (a hold or removal far below zero: the scan-enable flop's DE path at ss),
    the range's lower end is kept, later rounds leave it alone, and the table errs safe."""
    fail, ok = bracket if bracket else (None, None)
    fails = [o for o, good in verdicts if not good]
    if fails:
        fail = max(fails)
    elif bracket is None:       # the window lies below the range: its lower end is a safe bound
        return verdicts[0][0], verdicts[0][0]
    above = [o for o, good in verdicts if good and o > fail]
    if above:
        ok = min(above)
    elif bracket is None:
        raise CharacterizationError(cell, corner, f"{what}: no offset up to {fail} ns passes")
    return fail, ok


# ------------------------------------------------------------------ results and Liberty
@dataclass
class SeqResult:
    cell: str
    corner: str
    clock_arc: ArcTables
    side_arcs: list[ArcTables]
    clock_energy: list[tuple[float, float]]           # per clock slew: (rise, fall) pJ, Q not switching
    caps: dict[str, tuple[float, float]]             # input -> (rise, fall) pF, the largest over its states
    leakage_nw: list[tuple[dict, float]]
    constraints: dict[str, list[list[float]]]         # entry -> [clock slew][data slew] ns, the largest over its side vectors
    functional: list[float] = field(default_factory=list)
    fn_lead_ns: float | None = None                   # the function sequence's data-to-edge time
    pin_energy: dict = field(default_factory=dict)    # non-clock input -> (rise, fall) internal pJ, the largest over its states
    worst_variant: dict = field(default_factory=dict)  # entry -> [clock slew][data slew] the side vector that binds
    power_states: int = 0                             # states the pin energies were measured in
    clock_fall_new: list = field(default_factory=list)  # per clock slew: the clock's fall pJ with data that differ from Q (ff)


def arc_from_clock(sc: SeqCell, slews, loads, per_slew: list[dict]) -> ArcTables:
    kind = "rising_edge"
    a = ArcTables(sc.seq.clock, kind, tuple(slews), tuple(loads))
    for r in per_slew:
        rows = r["rows"]
        a.cell_rise.append([x[0] for x in rows])
        a.cell_fall.append([x[1] for x in rows])
        a.rise_transition.append([x[2] for x in rows])
        a.fall_transition.append([x[3] for x in rows])
        a.rise_energy.append([x[4] for x in rows])
        a.fall_energy.append([x[5] for x in rows])
    return a


def arc_from_side(pin: str, kind: str, slews, loads, per_slew: list[list[tuple]]) -> ArcTables:
    a = ArcTables(pin, kind, tuple(slews), tuple(loads))
    for rows in per_slew:
        first = rows[0][0]
        one = [(r[1], r[2], r[3]) for r in rows]
        two = [(r[4], r[5], r[6]) for r in rows] if len(rows[0]) > 4 else None
        rise, fall = (one, two) if first else (two, one)
        if rise:
            a.cell_rise.append([x[0] for x in rise])
            a.rise_transition.append([x[1] for x in rise])
            a.rise_energy.append([x[2] for x in rise])
        if fall:
            a.cell_fall.append([x[0] for x in fall])
            a.fall_transition.append([x[1] for x in fall])
            a.fall_energy.append([x[2] for x in fall])
    return a


TEMPLATES = ("  lu_table_template (seq_del) {", "    variable_1 : input_net_transition ;",
             "    variable_2 : total_output_net_capacitance ;", "    index_1 (\"{s}\") ;", "    index_2 (\"{l}\") ;", "  }",
             "  power_lut_template (seq_pwr) {", "    variable_1 : input_transition_time ;",
             "    variable_2 : total_output_net_capacitance ;", "    index_1 (\"{s}\") ;", "    index_2 (\"{l}\") ;", "  }",
             "  power_lut_template (seq_pwr_1d) {", "    variable_1 : input_transition_time ;",
             "    index_1 (\"{s}\") ;", "  }",
             "  lu_table_template (seq_con) {", "    variable_1 : related_pin_transition ;",
             "    variable_2 : constrained_pin_transition ;", "    index_1 (\"{c}\") ;", "    index_2 (\"{c}\") ;", "  }")


def templates(slews=SEQ_SLEWS_NS, loads=SEQ_LOADS_PF) -> list[str]:
    s = ", ".join(g5(x) for x in slews)
    l_ = ", ".join(g5(x) for x in loads)
    c = ", ".join(g5(x) for x in CONSTRAINT_SLEWS_NS)
    return [t.replace("{s}", s).replace("{l}", l_).replace("{c}", c) for t in TEMPLATES]


def _tab(name: str, tmpl: str, rows: list[list[float]], ind: str) -> list[str]:
    vals = ", \\\n".join(f'{ind}    "{", ".join(g5(x) for x in row)}"' for row in rows)
    return [f"{ind}{name} ({tmpl}) {{", f"{ind}  values ( \\", vals + " );", f"{ind}}}"]


def _when(state: dict) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in sorted(state.items()))


CONSTRAINT_TYPES = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal"}


def seq_max_capacitance_pf(r: SeqResult) -> float:
    """Q's max_capacitance from the cell's own transition tables (every arc, rise and fall), the
    clock-slew axis extended linearly to the Liberty's max transition as STA reads it (the arcs
    are measured at SEQ_SLEWS_NS only)."""
    tabs = []
    for a in [r.clock_arc] + r.side_arcs:
        for t in (a.rise_transition, a.fall_transition):
            if t:
                tabs.append(t + [_extend(a.slews, t, DEFAULT_MAX_TRANSITION_NS)] if a.slews[-1] < DEFAULT_MAX_TRANSITION_NS
                            else t)
    return max_capacitance_pf(tabs, r.clock_arc.loads, DEFAULT_MAX_TRANSITION_NS)


def _extend(slews: tuple, rows: list, at: float) -> list[float]:
    """The row at slew `at` beyond the table, linear in the last two rows."""
    a, b = slews[-2], slews[-1]
    f = (at - a) / (b - a)
    return [x + (y - x) * f for x, y in zip(rows[-2], rows[-1])]


def liberty_cell(sc: SeqCell, area_um2: float, footprint: str, pg_lines: list[str], r: SeqResult) -> list[str]:
    """S5: one cell group."""
    seq = sc.seq
    L = [f"  cell ({sc.name}) {{", f"    area : {g5(area_um2)} ;", f'    cell_footprint : "{footprint}" ;']
    avg = sum(x for _, x in r.leakage_nw) / len(r.leakage_nw)
    L.append(f"    cell_leakage_power : {g5(avg)} ;")
    for state, val in r.leakage_nw:
        L += ["    leakage_power () {", f'      when : "{_when(state)}" ;', f"      value : {g5(val)} ;",
              "      related_pg_pin : VPWR ;", "    }"]
    L += pg_lines
    if seq.kind == "ff":
        L += [f'    ff ({STATE}, {STATE}N) {{', f'      clocked_on : "{seq.clock}" ;',
              f'      next_state : "{seq.next_state}" ;']
        if seq.clear:
            L.append(f'      clear : "{seq.clear}" ;')
        L.append("    }")
    else:
        L += [f'    latch ({STATE}, {STATE}N) {{', f'      enable : "{seq.clock}" ;',
              f'      data_in : "{seq.next_state}" ;', "    }"]
    edge = "rising" if seq.kind == "ff" else "falling"
    for p in sc.model.inputs:
        rise, fall = r.caps.get(p, (0.0, 0.0))
        L += [f"    pin ({p}) {{", "      direction : input ;", f"      capacitance : {g5(max(rise, fall))} ;",
              f"      rise_capacitance : {g5(rise)} ;", f"      fall_capacitance : {g5(fall)} ;",
              "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
        if p == seq.clock:
            L.append("      clock : true ;")
            pulse = {k: r.constraints.get(f"{k}_{p}") for k in PULSE_KINDS}
            if any(pulse.values()):     # rise: the high pulse, fall: the low one (as the kit)
                L += ["      timing () {", f'        related_pin : "{p}" ;', "        timing_type : min_pulse_width ;"]
                for k, name in (("pulse_high", "rise_constraint"), ("pulse_low", "fall_constraint")):
                    if pulse[k]:
                        L += _tab(name, "scalar", pulse[k], "        ")
                L.append("      }")
            rise = [[e[0] for e in r.clock_energy]]
            groups = [(None, [[e[1] for e in r.clock_energy]])]
            if r.clock_fall_new:        # a flip-flop: the fall with data that equal Q, and with data that differ
                same, differ = clock_power_whens(sc)
                groups = [(same, groups[0][1]), (differ, [r.clock_fall_new])]
            for when, fall in groups:
                L += ["      internal_power () {"] + ([f'        when : "{when}" ;'] if when else [])
                L += ["        related_pg_pin : VPWR ;"]
                L += _tab("rise_power", "seq_pwr_1d", rise, "        ")
                L += _tab("fall_power", "seq_pwr_1d", fall, "        ")
                L.append("      }")
        elif p in r.pin_energy:         # the largest over the states in which its edges leave Q alone
            rise, fall = r.pin_energy[p]
            L += ["      internal_power () {", "        related_pg_pin : VPWR ;"]
            L += _tab("rise_power", "scalar", [[rise]], "        ")
            L += _tab("fall_power", "scalar", [[fall]], "        ")
            L.append("      }")
        for kind in ("setup", "hold", "recovery", "removal"):
            tabs = {s: r.constraints.get(f"{kind}_{p}_{s}") for s in ("rise", "fall")}
            if not any(tabs.values()):
                continue
            L += ["      timing () {", f'        related_pin : "{seq.clock}" ;',
                  f"        timing_type : {CONSTRAINT_TYPES[kind]}_{edge} ;"]
            for s, t in tabs.items():
                if t:
                    L += _tab(f"{s}_constraint", "seq_con" if len(t) > 1 else "scalar", t, "        ")
            L.append("      }")
        L.append("    }")
    L += [f"    pin ({sc.out}) {{", "      direction : output ;", f'      function : "{STATE}" ;',
          f"      max_capacitance : {g5(seq_max_capacitance_pf(r))} ;", "      related_power_pin : VPWR ;",
          "      related_ground_pin : VGND ;"]
    for a in [r.clock_arc] + r.side_arcs:
        sense = {"rising_edge": "non_unate", "combinational": "positive_unate", "clear": "positive_unate"}[a.kind]
        L += ["      timing () {", f'        related_pin : "{a.related}" ;', f"        timing_sense : {sense} ;",
              f"        timing_type : {a.kind} ;"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if getattr(a, name):
                L += _tab(name, "seq_del", getattr(a, name), "        ")
        L.append("      }")
        if a.rise_energy or a.fall_energy:
            L += ["      internal_power () {", f'        related_pin : "{a.related}" ;', "        related_pg_pin : VPWR ;"]
            # OpenSTA wants both senses: a clear moves Q one way only (the other gets zero)
            rise = a.rise_energy or [[0.0] * len(a.loads) for _ in a.slews]
            fall = a.fall_energy or [[0.0] * len(a.loads) for _ in a.slews]
            L += _tab("rise_power", "seq_pwr", rise, "        ")
            L += _tab("fall_power", "seq_pwr", fall, "        ")
            L.append("      }")
    L += ["    }", "  }"]
    return L


# ------------------------------------------------------------------ orchestration
# The search's steps: chgtol 1e-15 C and steps up to 200 ps between edges. On the R+C dfxtp_1
# (tt, 9 cycles) Q's crossings moved by 1.1 ps against 1e-16 C (8 ps at 1e-14 C), far inside the
# search's resolution (then 15.6 ps), in half the time (1.2 s against 2.4 s).
CONSTRAINT_STEPPING = Stepping(200.0, 1e-15, 1.0)
# The clock arcs, leakage and function sequence: chgtol 1e-15 C, steps up to 50 ps as the
# combinational tables. The tables' 1e-19 C took 35.6 s for one clock slew of dfxtp_1 (7 loads),
# 1e-16 C 11.6 s, 1e-15 C 6.9 s with clock-to-Q within 1.3 ps (0.3 %) of 1e-19 C and the
# smallest load's Q slew 1.6 ps (4.5 %) off; the re-simulation (fixed 2 ps step) checks the tables.
SEQ_STEPPING = Stepping(50.0, 1e-15, 1.0)
LEAK_STEPPING = Stepping(100000.0, 1e-15, 1.0)
# The pins' energies by state: chgtol 1e-16 C. On sdfxtp_1 at tt (56 states) every edge's energy
# was within 0.03 fJ of the tables' ADAPTIVE steps (1e-19 C, trtol 0.5) in a third of the time
# (7.9 s against 25 s); 1e-15 C was within 0.12 fJ in 5 s.
POWER_STEPPING = Stepping(50.0, 1e-16, 1.0)


def first_round(sc: SeqCell, corner: Corner) -> list:
    """The sessions of one cell at one corner that need nothing else: clock arcs, side arcs,
    leakage, the pins' energies by state (the constraint searches' first round runs in the same
    pool; the function sequence waits for the searches: its lead is derived from them)."""
    m = sc.model
    st = SEQ_STEPPING
    out = [Session(m, corner, f"clk{i}", (ClockArcProcedure(sc, i),), st) for i in range(len(SEQ_SLEWS_NS))]
    for pin, kind in side_arcs(sc):
        out += [Session(m, corner, f"{kind}_{pin}{i}", (SideArcProcedure(sc, pin, kind, i),), st)
                for i in range(len(SEQ_SLEWS_NS))]
    out.append(Session(m, corner, "seqleakage", (SeqLeakageProcedure(sc),), LEAK_STEPPING))
    out += [Session(m, corner, f"statepower{i}", (StatePowerProcedure(sc, i),), POWER_STEPPING)
            for i in range(len(SEQ_SLEWS_NS))]
    return out


def make_searches(sc: SeqCell, corner: Corner, checks_=None, points=None, slews=CONSTRAINT_SLEWS_NS) -> dict:
    """Every search of a cell at a corner, keyed (cell, corner, check name, clock slew index):
    each check (every side vector, both pulse captures) at each clock slew of its table points
    (`points`: check -> {clock slew index: data slew indices}, default `table_points`)."""
    out = {}
    for ch in (checks(sc) + pulse_checks(sc)) if checks_ is None else checks_:
        rng = PULSE_RANGE_NS if ch.pulse else SEARCH_RANGE_NS
        for ci, dis in (table_points(sc, ch) if points is None else points(ch)).items():
            out[(sc.name, corner.name, ch.name, ci)] = Search(sc, corner, ch, ci, tuple(dis), rng, slews=tuple(slews))
    return out


def full_table(sc: SeqCell, ch: Check) -> bool:
    """The first data pin (the flop's own D) and the clear get clock slew x data slew tables;
    the scan and enable pins one value (time: a 2 x 2 table per sense of sedfxtp's 4 data pins
    is 128 searches per corner)."""
    return ch.pin == sc.data_pins[0] or ch.pin in sc.clear_pins


def table_points(sc: SeqCell, ch: Check) -> dict[int, list[int]]:
    """Clock slew index -> data slew indices searched. A one-value check is searched where a
    static flop's constraint is largest over the slew range: setup (and recovery) with the
    fastest clock and slowest data edge, hold (and removal) with the slowest clock and fastest
    data edge; the Liberty gives it as a scalar, valid for every slew."""
    n = len(CONSTRAINT_SLEWS_NS)
    if ch.pulse:                # the fast clock edge: the widest pulse range
        return {0: [0]}
    if full_table(sc, ch):
        return {ci: list(range(n)) for ci in range(n)}
    return {0: [n - 1]} if ch.kind in ("setup", "recovery") else {n - 1: [0]}


def side_arcs(sc: SeqCell) -> list[tuple[str, str]]:
    """(pin, timing type) of the non-clock arcs: a latch's data pins, an ff's clear."""
    if sc.seq.kind == "latch":
        return [(p, "combinational") for p in sc.data_pins]
    return [(p, "clear") for p in sc.clear_pins]


def run_pool(todo: list, fet_lib: Path, work: Path, jobs: int, times: dict) -> list[dict]:
    """Every session in its own ngspice, in parallel, the longest first; measurements in input order."""
    order = sorted(range(len(todo)), key=lambda i: (-todo[i].cost(), i))

    def one(i):
        s = todo[i]
        t = time.perf_counter()
        m = s.run(fet_lib, work / s.corner.name)
        times[f"{s.cell.name}/{s.corner.name}/{s.label}"] = round(time.perf_counter() - t, 2)
        return m

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {i: pool.submit(one, i) for i in order}
        try:
            return [futs[i].result() for i in range(len(todo))]
        except BaseException:
            for f in futs.values():
                f.cancel()
            raise


@dataclass
class Search:
    """One constraint search (check with one side vector, clock slew): its bracket per data
    slew, round after round, until the bracket is no wider than RESOLUTION_NS. A side vector
    other than the first (`Check.variant` > 0) waits for the first one's values and starts from
    them (`start_from`)."""
    sc: SeqCell
    corner: Corner
    check: Check
    ci: int
    dis: tuple                                  # data slew indices searched
    rng: tuple = SEARCH_RANGE_NS
    ref_delay: dict | None = None
    brackets: dict = field(default_factory=dict)     # data slew -> (failing, passing) offset
    start: dict | None = None                   # data slew -> the first round's offsets (None: over rng)
    stopped: set = field(default_factory=set)   # data slews left: dominated by another side vector
    rounds: int = 0
    slews: tuple = CONSTRAINT_SLEWS_NS

    @property
    def key(self) -> tuple:
        return (self.sc.name, self.corner.name, self.check.name, self.ci)

    @property
    def group(self) -> tuple:
        """The entry and clock slew the search shares with its other side vectors."""
        return (self.sc.name, self.corner.name, self.check.entry, self.ci)

    @property
    def waiting(self) -> bool:
        return self.rounds == 0 and self.check.variant > 0 and self.start is None

    def active(self) -> list[int]:
        """The data slews the next round runs (none: finished, or waiting)."""
        if self.waiting:
            return []
        if self.rounds == 0:
            return [di for di in self.dis if di not in self.stopped]
        return [di for di in self.dis if di not in self.stopped
                and self.brackets[di][1] - self.brackets[di][0] > RESOLUTION_NS * (1 + 1e-9)]

    def finished(self) -> bool:
        return not self.waiting and not self.active()

    def start_from(self, values: dict[int, float]) -> None:
        """A further side vector's first round: its own push-out reference (the range's top), the
        first side vector's value v per data slew, and v + 4, 16 and 64 resolutions. Passing at
        v, its boundary lies at or below v (done: v stands for it); failing, it is searched from
        the bracket the other offsets give (a side vector that binds usually lies within 100 ps
        of the first: 1 or 2 more rounds instead of 5 from (v, top])."""
        top = self.rng[1]
        self.start = {di: tuple(sorted({round(o, 6) for o in [v] + [v + k * RESOLUTION_NS for k in (4, 16, 64)]
                                        if o < top - 1e-9} | {top}))
                      for di, v in values.items()}

    def offsets(self, di: int) -> tuple:
        if self.rounds == 0:
            return self.start[di] if self.start else round_offsets(None, self.rng)
        return round_offsets(self.brackets[di])

    def session(self):
        offs = {di: self.offsets(di) for di in self.active()}
        p = ConstraintProcedure(self.sc, self.check, self.ci, offs, dict(self.ref_delay) if self.ref_delay else None,
                                self.slews)
        return Session(self.sc.model, self.corner, f"{self.check.name}_c{self.ci}_r{self.rounds + 1}", (p,),
                       CONSTRAINT_STEPPING)

    def update(self, proc: ConstraintProcedure, m: dict) -> None:
        first = self.rounds == 0
        if first:
            self.ref_delay = proc.references(self.sc.model, self.corner, m)
        got = proc.collect(self.sc.model, self.corner, m)
        for di, verdicts in got.items():
            what = (f"{self.check.name} at clock slew {self.slews[self.ci]} ns, "
                    f"data slew {self.slews[di]} ns")
            self.brackets[di] = boundary(self.sc.name, self.corner.name, what, verdicts,
                                         None if first else self.brackets[di])
        self.rounds += 1

    def values(self) -> list[float]:
        """Per data slew: the bracket's passing end (errs late by under RESOLUTION_NS)."""
        return [self.brackets[di][1] for di in sorted(self.dis)]


def release(searches: dict) -> None:
    """Start every waiting side vector whose first side vector (same entry, clock slew) is done."""
    base = {s.group: s for s in searches.values() if s.check.variant == 0}
    for s in searches.values():
        b = base.get(s.group)
        if s.waiting and b is not None and b.finished():
            s.start_from(dict(zip(sorted(b.dis), b.values())))


def prune(searches: dict) -> None:
    """Stop a side vector's data slew once its passing end lies at or below another side
    vector's failing end: its boundary is then below that one's, which stays in the search
    (exact: the entry is their largest value)."""
    groups: dict = {}
    for s in searches.values():
        groups.setdefault(s.group, []).append(s)
    for members in groups.values():
        for s in members:
            for di in s.active() if s.rounds else []:
                ok = s.brackets[di][1]
                if any(o is not s and di in o.brackets and o.brackets[di][0] < o.brackets[di][1]
                       and o.brackets[di][0] >= ok for o in members):
                    s.stopped.add(di)


def run_searches(searches: dict, fet_lib: Path, work: Path, jobs: int, times: dict, extra: list = ()) -> list[dict]:
    """Every search to its resolution, each round of all of them one pool: the first side vectors
    first, the others (`release`) once theirs are done, `prune` after every round. `extra`
    sessions run in the first pool; their measurements are returned."""
    extra_m: list[dict] = []
    first = True
    while True:
        release(searches)
        todo = [(k, srch.session()) for k, srch in searches.items() if srch.active()]
        if not todo and not (first and extra):
            break
        got = run_pool(([s for s in extra] if first else []) + [s for _, s in todo], fet_lib, work, jobs, times)
        if first:
            extra_m, got = got[:len(extra)], got[len(extra):]
            first = False
        for (k, s), m in zip(todo, got):
            searches[k].update(s.procs[0], m)
        prune(searches)
    return extra_m


def entry_values(searches: dict) -> dict[tuple, list[float]]:
    """(cell, corner, entry, clock slew index) -> per data slew the largest value over the
    entry's side vectors (the binding one)."""
    out: dict = {}
    for s in searches.values():
        v = s.values()
        old = out.get(s.group)
        out[s.group] = v if old is None else [max(a, b) for a, b in zip(old, v)]
    return out


def worst_variants(searches: dict) -> dict[tuple, list[int]]:
    """(cell, corner, entry, clock slew index) -> per data slew the side vector that binds."""
    best: dict = {}
    for s in sorted(searches.values(), key=lambda x: x.check.variant):
        for j, v in enumerate(s.values()):
            cur = best.setdefault(s.group, {}).get(j)
            if cur is None or v > cur[0]:
                best[s.group][j] = (v, s.check.variant)
    return {g: [d[j][1] for j in sorted(d)] for g, d in best.items()}


def characterize_all(cells: list[SeqCell], corners: list[Corner], fet_lib: Path, work: Path, jobs: int,
                     verilog: Path | None) -> dict[tuple[str, str], SeqResult]:
    """S2-S4 for every sequential cell and corner: the arcs, leakage and pin energies with the
    searches' first round in one pool, then each further round of the searches in its own, then
    the function sequences (each with the lead its cell's searches give) in one more; then the
    function check of every sample against the Verilog model (raises naming the first failing
    cell)."""
    times: dict[str, float] = {}
    r1 = [(sc, c, s) for sc in cells for c in corners for s in first_round(sc, c)]
    searches = {k: v for sc in cells for c in corners for k, v in make_searches(sc, c).items()}
    got1 = run_searches(searches, fet_lib, work, jobs, times, [s for _, _, s in r1])
    by: dict = {}
    for (sc, c, s), m in zip(r1, got1):
        by.setdefault((sc.name, c.name), []).append((s, m))
    values = entry_values(searches)
    short = bench_pulse_problems(values)
    if short:
        raise CharacterizationError(short[0][0], short[0][1], short[0][2])
    leads = {(sc.name, c.name): function_lead_ns(sc, largest_setup_ns(sc, c, values)) for sc in cells for c in corners}
    fn = [(sc, c, Session(sc.model, c, "seqfunction", (SeqFunctionProcedure(sc, leads[(sc.name, c.name)]),),
                          SEQ_STEPPING)) for sc in cells for c in corners]
    for (sc, c, s), m in zip(fn, run_pool([s for _, _, s in fn], fet_lib, work, jobs, times)):
        by.setdefault((sc.name, c.name), []).append((s, m))
    work.mkdir(parents=True, exist_ok=True)
    (work / "seq_sessions.json").write_text(json.dumps(dict(sorted(times.items(), key=lambda kv: -kv[1])), indent=1))
    worst = worst_variants(searches)
    results = {(sc.name, c.name): assemble(sc, c, by[(sc.name, c.name)], values, worst) for sc in cells for c in corners}
    if verilog is not None:
        check_function(cells, corners, results, verilog, work / "verilog")
    return results


def bench_pulses_ns() -> dict[str, float]:
    """The narrowest clock pulses the benches themselves apply (high: the clock arc's and the
    constraint and function benches' C_HIGH; low: the clock arc's gap between its edges)."""
    edges = arc_times()[0]
    gaps = [b - a for a, b in zip(edges, edges[1:])]
    return {"pulse_high": min(ARC_HIGH_NS, C_HIGH), "pulse_low": min(gaps) - ARC_HIGH_NS}


def bench_pulse_problems(values: dict) -> list[tuple[str, str, str]]:
    """(cell, corner, message) where a bench's own clock pulse is narrower than the cell's
    measured min pulse width (`values`: entry_values, the larger of capturing a 1 and a 0): the
    benches would characterise the cell with a clock its own Liberty forbids. Their fixed clock
    shape is so checked in every run (the closest, measured: dfrtp_1_hvt at ss, low 0.707 ns
    against the clock arc's 1.3 ns gap)."""
    have = bench_pulses_ns()
    out = []
    for (name, cname, entry, _), vals in sorted(values.items()):
        kind = entry.rsplit("_", 1)[0]
        if kind in have and max(vals) > have[kind]:
            out.append((name, cname, f"the benches' narrowest {kind.replace('_', ' ')} ({have[kind]} ns) is under "
                                     f"the measured min pulse width {max(vals)} ns"))
    return out


def largest_setup_ns(sc: SeqCell, corner: Corner, values: dict) -> float | None:
    """The cell's largest setup or recovery at the corner, over every pin, sense, side vector
    and slew (each errs late by under RESOLUTION_NS); None for a cell without one."""
    vals = [v for (name, cname, entry, _), vs in values.items() for v in vs
            if name == sc.name and cname == corner.name and entry.startswith(("setup_", "recovery_"))]
    return max(vals) if vals else None


def check_function(cells: list[SeqCell], corners: list[Corner], results: dict, verilog: Path, work: Path) -> dict:
    """S2's comparison: every ngspice sample against the Verilog model's Q; raises on a mismatch."""
    expected = simulate_verilog(verilog, cells, work)
    bad = [(sc.name, c.name, msg) for sc in cells for c in corners
           for msg in function_mismatches(sc, c, results[(sc.name, c.name)].functional, expected,
                                          results[(sc.name, c.name)].fn_lead_ns)]
    if bad:
        raise CharacterizationError(bad[0][0], bad[0][1], f"sequential function check against {verilog} failed: "
                                    + "; ".join(m for _, _, m in bad[:8]) + (f" ... ({len(bad)} in all)" if len(bad) > 8 else ""))
    return expected


def clock_power_whens(sc: SeqCell) -> tuple[str, str]:
    """`when` of a flip-flop's two clock power groups: the state the next rising edge loads (the
    clear's 0 while it is active) equals Q, and differs from it (the master opens on new data
    when the clock falls). Written on Q, a port, as OpenSTA reads a `when`."""
    nxt = re.sub(rf"\b{STATE}\b", sc.out, sc.seq.next_state)
    e = f"!({sc.seq.clear}) & ({nxt})" if sc.seq.clear else nxt
    q = sc.out
    return f"(({e}) & {q}) | (!({e}) & !{q})", f"(({e}) & !{q}) | (!({e}) & {q})"


def pin_edge_energy(pin_e: dict, pin: str, to_level: int) -> float:
    """The written internal energy (pJ) of `pin`'s edge to `to_level` (rise to 1, fall to 0)."""
    rise, fall = pin_e.get(pin, (0.0, 0.0))
    return rise if to_level else fall


def split_clock_rows(rows: list[tuple], clock_rise_pj: float, clock_fall_pj: float) -> list[tuple]:
    """Q's internal energy per clock event: the event's (a clock rise and fall moving Q) less the
    clock pin's written rise and fall, which fire for the same event; the groups then sum to the
    event's energy once (each event's energy split, not copied)."""
    ck = clock_rise_pj + clock_fall_pj
    return [(*r[:4], r[4] - ck, r[5] - ck) for r in rows]


def split_side_rows(rows: list[tuple], edge_pj: tuple[float, float]) -> list[tuple]:
    """A side arc's rows (first, t1, s1, e1[, t2, s2, e2]) less the pin's written energy of the
    edge that causes each move (`edge_pj`: first edge, second edge)."""
    out = []
    for r in rows:
        r = list(r)
        r[3] -= edge_pj[0]
        if len(r) > 4:
            r[6] -= edge_pj[1]
        out.append(tuple(r))
    return out


def assemble(sc: SeqCell, c: Corner, done: list, values: dict, worst: dict | None = None) -> SeqResult:
    """One cell's SeqResult from its sessions' measurements and the searches' entry values."""
    clk, side, leak, fn, lead, states, side_caps = {}, {}, [], [], None, {}, {}
    for s, m in done:
        p = s.procs[0]
        if isinstance(p, ClockArcProcedure):
            clk[p.si] = p.collect(sc.model, c, m)
        elif isinstance(p, SideArcProcedure):
            side.setdefault((p.pin, p.kind), {})[p.si] = p.collect(sc.model, c, m)
            if p.si == len(SEQ_SLEWS_NS) // 2 and p.caps(c, m) is not None:
                side_caps[p.pin] = p.caps(c, m)
        elif isinstance(p, SeqLeakageProcedure):
            leak = p.collect(sc.model, c, m)
        elif isinstance(p, StatePowerProcedure):
            states[p.si] = p.collect(sc.model, c, m)
        elif isinstance(p, SeqFunctionProcedure):
            fn, lead = p.collect(sc.model, c, m), p.lead_ns
    n = len(SEQ_SLEWS_NS)
    clock = sc.seq.clock
    clock_e = [states[i]["pins"][clock] for i in range(n)]
    pin_e = {p: e for p, e in states[0]["pins"].items() if p != clock}
    arc = arc_from_clock(sc, SEQ_SLEWS_NS, SEQ_LOADS_PF,
                         [{"rows": split_clock_rows(clk[i]["rows"], *clock_e[i])} for i in range(n)])
    sides = []
    for (pin, kind), rows in side.items():
        if kind == "combinational":     # the pin rises, then falls
            edges = (pin_edge_energy(pin_e, pin, 1), pin_edge_energy(pin_e, pin, 0))
        else:                           # the clear asserted
            act = sc.clear_levels(True)[pin]
            edges = (pin_edge_energy(pin_e, pin, act), 0.0)
        sides.append(arc_from_side(pin, kind, SEQ_SLEWS_NS, SEQ_LOADS_PF,
                                   [split_side_rows(rows[i], edges) for i in range(n)]))
    caps: dict[str, tuple[float, float]] = {}
    for r in [*states.values(), {"caps": side_caps}]:
        for p, (up, down) in r["caps"].items():
            r0, f0 = caps.get(p, (0.0, 0.0))
            caps[p] = (max(r0, up), max(f0, down))
    cons, bind = {}, {}
    for ch in checks(sc) + pulse_checks(sc):
        if ch.variant:
            continue
        cis = sorted(table_points(sc, ch))
        cons[ch.entry] = [values[(sc.name, c.name, ch.entry, ci)] for ci in cis]
        if worst:
            bind[ch.entry] = [worst[(sc.name, c.name, ch.entry, ci)] for ci in cis]
    new = [states[i]["fall_only"] for i in range(n)]
    return SeqResult(sc.name, c.name, arc, sides, clock_e, caps, leak, cons, fn, lead, pin_e, bind,
                     sum(len(r["states"]) for r in states.values()), new if None not in new else [])


# ------------------------------------------------------------------ S6: re-simulation
RESIM_TOLERANCE = spec.value("characterisation.resim_tolerance")
RESIM_CONSTRAINT_POINT = (0, 1)      # (clock, data) slew index: fast clock, slow data, the largest setup


def constraint_table(lib, cell: str, pin: str, timing_type: str, name: str) -> list[list[float]]:
    """The values of one constraint table (rows: clock slew, columns: data slew) of a parsed Liberty."""
    from obpcell.flows.characterize.liberty import numbers
    c = lib.find("cell", cell)[0]
    for t in c.find("pin", pin)[0].find("timing"):
        if t.attrs.get("timing_type") == timing_type and t.find(name):
            return [numbers(r) for r in t.find(name)[0].attrs["values"][0]]
    raise KeyError(f"no {timing_type} {name} on {cell}/{pin}")


@dataclass
class SeqResim:
    cell: str
    corner: str
    what: str
    simulated: dict
    table: dict
    ok: bool


def resim_point() -> tuple[float, float]:
    """Clock slew and Q load between table points (geometric means of the 1st and 2nd slews, of
    the 3rd and 4th loads)."""
    s, l_ = SEQ_SLEWS_NS, SEQ_LOADS_PF
    return round((s[0] * s[1]) ** 0.5, 4), round((l_[2] * l_[3]) ** 0.5, 5)


def resim_margin_ns(value: float) -> float:
    """How far from the table the re-simulated boundary may lie: RESIM_TOLERANCE of the value, at least two
    of the specification's constraint resolutions (the table errs late by under one, and the
    re-simulation's own steps move the edge: at the table value itself dfrtp_1 at ff failed by a
    hair with 2 ps steps)."""
    return max(RESIM_TOLERANCE * abs(value), 2 * RESOLUTION_NS)


def resim_sessions(sc: SeqCell, corner: Corner, lib_text: str, stepping) -> tuple[list, dict]:
    """The clock arc at an off-grid slew and load, and the first data pin's rising setup at the
    table point RESIM_CONSTRAINT_POINT over each of its side vectors: every one must pass the
    margin above the table value, and one must fail the margin below it (the table is the
    largest over them)."""
    from obpcell.flows.characterize.liberty import parse
    lib = parse(lib_text)
    slew, load = resim_point()
    first = next(c for c in checks(sc) if c.kind == "setup")
    variants = [c for c in checks(sc) if c.entry == first.entry]
    typ = f"setup_{'rising' if sc.seq.kind == 'ff' else 'falling'}"
    ci, di = RESIM_CONSTRAINT_POINT
    v = constraint_table(lib, sc.name, first.pin, typ, f"{first.sense}_constraint")[ci][di]
    m = resim_margin_ns(v)
    offs = (round(v - m, 6), round(min(v + m, SEARCH_RANGE_NS[1]), 6), SEARCH_RANGE_NS[1])
    arc = Session(sc.model, corner, "resim_clk", (ClockArcProcedure(sc, 0, (slew,), (load,), DELAY_HOLD_NS),), stepping)
    cons = [Session(sc.model, corner, f"resim_{ch.name}", (ConstraintProcedure(sc, ch, ci, {di: offs}),), stepping)
            for ch in variants]
    return [arc, *cons], {"check": first, "value": v, "offsets": offs, "slew": slew, "load": load}


def resim_judge(sc: SeqCell, corner: Corner, lib_text: str, info: dict, m_arc: dict, m_cons: list[dict],
                arc_proc, con_procs: list) -> list[SeqResim]:
    """The clock arc's delays against the table, and the setup: passes above for every side
    vector, fails below for at least one."""
    from obpcell.flows.characterize.liberty import interpolate, parse, table
    lib = parse(lib_text)
    r = arc_proc.collect(sc.model, corner, m_arc)["rows"][0]
    sim = {"cell_rise": r[0], "cell_fall": r[1]}
    tab = {k: interpolate(*table(lib, sc.name, sc.out, sc.seq.clock, k), info["slew"], info["load"]) for k in sim}
    ok = all(abs(tab[k] - sim[k]) <= RESIM_TOLERANCE * abs(sim[k]) for k in sim)
    out = [SeqResim(sc.name, corner.name, f"{sc.seq.clock}->{sc.out} at {info['slew']} ns, {info['load']} pF",
                    sim, tab, ok)]
    verdicts = [dict(p.collect(sc.model, corner, m)[RESIM_CONSTRAINT_POINT[1]]) for p, m in zip(con_procs, m_cons)]
    v = info["value"]
    low, high = info["offsets"][0], info["offsets"][1]
    above = all(vd[high] for vd in verdicts)
    below = any(not vd[low] for vd in verdicts)
    out.append(SeqResim(sc.name, corner.name, f"{info['check'].entry} ({len(verdicts)} side vectors) at clock slew "
                        f"{CONSTRAINT_SLEWS_NS[RESIM_CONSTRAINT_POINT[0]]} ns, data slew "
                        f"{CONSTRAINT_SLEWS_NS[RESIM_CONSTRAINT_POINT[1]]} ns: table {v * 1e3:.1f} ps; "
                        f"passes at {high * 1e3:.1f} ps, fails at {low * 1e3:.1f} ps",
                        {"passes_above": above, "fails_below": below},
                        {"value_ns": v, "below_ns": low, "above_ns": high}, above and below))
    return out


def resimulate(cells: list[SeqCell], lib_texts: dict[str, str], fet_lib: Path, work: Path, jobs: int,
               stepping) -> list[SeqResim]:
    """S6: per cell and corner, one clock arc and one setup (every side vector) against the
    Liberty, with `stepping` (the fixed 2 ps step of the combinational re-simulation)."""
    plan = []
    for sc in cells:
        for c, text in lib_texts.items():
            ss, info = resim_sessions(sc, CORNERS[c], text, stepping)
            plan.append((sc, c, text, info, ss))
    got = run_pool([s for *_, ss in plan for s in ss], fet_lib, work, jobs, {})
    out, k = [], 0
    for sc, c, text, info, ss in plan:
        ms = got[k:k + len(ss)]
        k += len(ss)
        out += resim_judge(sc, CORNERS[c], text, info, ms[0], ms[1:], ss[0].procs[0], [s.procs[0] for s in ss[1:]])
    return out


# the report's clock slew and Q load: the kit comparison's (each a point of its table)
REPORT_POINT = (spec.value("characterisation.compare_slew_ns"), spec.value("characterisation.compare_load_pf"))


def summary(results: dict, cells: list[SeqCell]) -> dict:
    """For the report: per cell and corner, clock-to-Q at the comparison's clock slew and Q load
    (REPORT_POINT, table points), the constraints at their first table point (a scan or enable
    pin's single value), leakage and clock-pin energy."""
    mid = SEQ_SLEWS_NS.index(REPORT_POINT[0])
    li = SEQ_LOADS_PF.index(REPORT_POINT[1])
    out = {}
    for (name, c), r in sorted(results.items()):
        a = r.clock_arc
        out[f"{name}/{c}"] = {
            "clk_to_q_rise_ps": a.cell_rise[mid][li] * 1e3, "clk_to_q_fall_ps": a.cell_fall[mid][li] * 1e3,
            "constraints_ps": {k: v[0][0] * 1e3 for k, v in r.constraints.items()},
            "binding_side_vector": {k: v[0][0] for k, v in r.worst_variant.items()},
            "leakage_nw": sum(x for _, x in r.leakage_nw) / len(r.leakage_nw),
            "clock_energy_fj": [x * 1e3 for x in r.clock_energy[mid]],
            "pin_energy_fj": {p: [x * 1e3 for x in e] for p, e in r.pin_energy.items()},
            "power_states": r.power_states,
            "max_capacitance_pf": seq_max_capacitance_pf(r)}
    return out


# ------------------------------------------------------------------ S7: Yosys dfflibmap
DFFLIBMAP_RTL = """module seqmap (input clk, rst_n, d, en, g, output reg q_ff, q_rst, q_en, q_lat);
    always @(posedge clk) q_ff <= d;
    always @(posedge clk or negedge rst_n) if (!rst_n) q_rst <= 1'b0; else q_rst <= d;
    always @(posedge clk) if (en) q_en <= d;
    always @* if (g) q_lat = d;
endmodule
"""
_MATCH = re.compile(r"cell (\S+) \(.*?\) is a direct match for cell type \$(\S+)\.")


@dataclass(frozen=True)
class DfflibmapResult:
    direct: dict            # Yosys internal type -> our cell that matches it directly
    mapped: dict            # cell -> instances after mapping DFFLIBMAP_RTL
    left: list              # internal flip-flop / latch cells dfflibmap did not map


def dfflibmap(liberty: Path, work: Path) -> DfflibmapResult:
    """What `dfflibmap -liberty` makes of the Liberty: the cells it takes as direct matches of
    Yosys's internal types (`-info`), and the cells a small design of a plain flop, a flop with
    an active-low reset, an enable flop and a latch maps onto."""
    from obpcell.flows.synth.yosys import run_yosys
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lib = Path(liberty).resolve()
    info = run_yosys(f"dfflibmap -info -liberty {lib}\n", work, "dfflibmap_info")
    direct = {t: c for c, t in _MATCH.findall(info.text)}
    (work / "seqmap.v").write_text(DFFLIBMAP_RTL)
    out = work / "seqmap_mapped.v"
    run_yosys(f"read_verilog {work / 'seqmap.v'}\nsynth -top seqmap -noabc\ndfflibmap -liberty {lib}\n"
              f"opt_clean\nwrite_verilog -noattr {out}\n", work, "dfflibmap_map")
    text = out.read_text()
    mapped: dict[str, int] = {}
    for cell in re.findall(r"^\s*(\S+)\s+\S+\s*\(\s*$", text, re.M):     # `<cell> <instance> (`
        mapped[cell] = mapped.get(cell, 0) + 1
    left = sorted(c for c in mapped if c.startswith(("\\$_DFF", "\\$_DLATCH", "$_DFF", "$_DLATCH")))
    return DfflibmapResult(direct, {c: n for c, n in mapped.items() if c not in left}, left)


# ------------------------------------------------------------------ S8: OpenROAD clock tree synthesis
CTS_FLOPS = 48
CTS_PERIOD_NS = spec.value("sdc.cts_check.period_ns")
CTS_BUFFER = "obpcell__clkbuf_4"


def cts_netlist(flop: str, n: int = CTS_FLOPS) -> str:
    """A shift register of `n` flops on one clock: a fan-out CTS has to buffer."""
    body = [f"    {flop} r{i} (.CLK(clk), .D({'d' if i == 0 else f'q{i - 1}'}), .Q({'y' if i == n - 1 else f'q{i}'}));"
            for i in range(n)]
    wires = ", ".join(f"q{i}" for i in range(n - 1))
    return "\n".join(["module cts_top (clk, d, y);", "    input clk, d;", "    output y;", f"    wire {wires};",
                      *body, "endmodule", ""])


def cts_tcl(tech_lef: Path, sc_lef: Path, liberty: Path, verilog: Path, platform: Path, site: str) -> str:
    return "\n".join([
        f"read_lef {tech_lef}", f"read_lef {sc_lef}", f"read_liberty {liberty}", f"read_verilog {verilog}",
        "link_design cts_top", f"source {platform / 'setRC.tcl'}",
        f"create_clock -name clk -period {CTS_PERIOD_NS:g} [get_ports clk]",
        "set_input_delay 0 -clock clk [get_ports d]", "set_output_delay 0 -clock clk [get_ports y]",
        f"initialize_floorplan -site {site} -utilization 30 -aspect_ratio 1.0 -core_space {{4.08 4.08 4.14 4.14}}",
        f"source {platform / 'make_tracks.tcl'}",
        "place_pins -hor_layers met3 -ver_layers met2",
        "global_placement -density 0.5", "detailed_placement",
        f"clock_tree_synthesis -root_buf {CTS_BUFFER} -buf_list {CTS_BUFFER} -sink_clustering_enable",
        "set_propagated_clock [all_clocks]", "estimate_parasitics -placement",
        "report_clock_skew", "report_checks -path_delay min_max -digits 4",
        f'puts "OBP_CTS_BUFFERS [llength [get_cells -filter "ref_name == {CTS_BUFFER}"]]"', ""])


@dataclass(frozen=True)
class CtsResult:
    buffers: int | None          # clock buffers CTS inserted
    problems: list               # Error / Warning lines, a non-zero exit
    log: Path


def cts_check(tech_lef: Path, sc_lef: Path, liberty: Path, platform: Path, site: str, work: Path,
              flop: str = "obpcell__dfxtp_1") -> CtsResult:
    """OpenROAD reads the Liberty with its LEF, places a shift register of `flop` and runs
    clock_tree_synthesis with our clock buffer; then propagated-clock timing."""
    import subprocess
    from obpcell.signoff.tools import executable, kit
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    v = work / "cts_top.v"
    v.write_text(cts_netlist(flop))
    tcl = work / "cts.tcl"
    tcl.write_text(cts_tcl(Path(tech_lef).resolve(), Path(sc_lef).resolve(), Path(liberty).resolve(), v,
                           Path(platform).resolve(), site))
    p = subprocess.run([executable("openroad"), "-no_splash", "-no_init", "-exit", str(tcl)], capture_output=True,
                       text=True, cwd=work, env=kit().env(), timeout=600, stdin=subprocess.DEVNULL)
    log = work / "cts.log"
    log.write_text(p.stdout + p.stderr)
    problems = [l for l in (p.stdout + p.stderr).splitlines() if re.match(r"^\s*\[?(ERROR|Error|WARNING|Warning)", l)]
    if p.returncode:
        problems.append(f"openroad exited with {p.returncode}")
    m = re.search(r"^OBP_CTS_BUFFERS (\d+)", p.stdout, re.M)
    return CtsResult(int(m.group(1)) if m else None, problems, log)


# ------------------------------------------------------------------ S9: comparison at one point
COMPARE_CHECKS = ("setup", "hold")


def compare_point(cells: list[SeqCell], corner: Corner, slew: float, load: float, fet_lib: Path, work: Path,
                  jobs: int, others: frozenset = frozenset()) -> dict[str, dict]:
    """Every cell through the same benches at one clock / data slew and Q load: clock-to-Q,
    energy per clock cycle (Q toggling every cycle, and Q held: the clock's largest energy over
    the states that hold), leakage, and the first data pin's setup and hold (the worst of its
    senses and side vectors)."""
    todo, searches = [], {}
    for sc in cells:
        todo += [(sc, Session(sc.model, corner, "cmp_clk", (ClockArcProcedure(sc, 0, (slew,), (load,)),), SEQ_STEPPING)),
                 (sc, Session(sc.model, corner, "cmp_leak", (SeqLeakageProcedure(sc),), LEAK_STEPPING)),
                 (sc, Session(sc.model, corner, "cmp_clkpower",
                              (StatePowerProcedure(sc, 0, (slew,), with_data=False, settled=sc.name not in others),),
                              POWER_STEPPING))]
        pin = sc.data_pins[0]
        chs = [ch for ch in checks(sc) if ch.pin == pin and ch.kind in COMPARE_CHECKS]
        searches.update(make_searches(sc, corner, chs, lambda ch: {0: [0]}, (slew,)))
    got = run_searches(searches, fet_lib, work, jobs, {}, [s for _, s in todo])
    rows: dict[str, dict] = {sc.name: {} for sc in cells}
    v = corner.vdd
    for (sc, s), m in zip(todo, got):
        p = s.procs[0]
        if isinstance(p, ClockArcProcedure):
            row = p.collect(sc.model, corner, m)["rows"][0]
            rows[sc.name].update(clk_q_rise_ps=row[0] * 1e3, clk_q_fall_ps=row[1] * 1e3,
                                 energy_toggle_fj=((row[4] + load * v * v) + row[5]) / 2 * 1e3)
        elif isinstance(p, StatePowerProcedure):
            rows[sc.name]["energy_idle_fj"] = sum(p.collect(sc.model, corner, m)["pins"][sc.seq.clock]) * 1e3
        else:
            lk = p.collect(sc.model, corner, m)
            rows[sc.name]["leakage_nw"] = sum(x for _, x in lk) / len(lk)
    for (name, _, entry, _), vals in entry_values(searches).items():
        key = f"{entry.split('_')[0]}_ps"
        rows[name][key] = max(rows[name].get(key, -1e9), vals[0] * 1e3)
    return rows
