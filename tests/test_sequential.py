"""Flip-flops and latches: the benches derived from each cell's Sequential, the function check
against the Verilog model, the Liberty groups and what reads them (OpenSTA, Yosys dfflibmap,
OpenROAD CTS), the re-simulation, and planted faults for each."""
import os
import re
from pathlib import Path

import pytest

from obpcell import spec as specification
from obpcell.cells.library import CELLS, HVT_SUFFIX
from obpcell.flows.characterize import sequential as S
from obpcell.flows.characterize.bench import CORNERS, CellModel
from obpcell.flows.characterize.liberty import parse
from obpcell.views.abstract import verilog_library

ROOT = Path(__file__).resolve().parents[1]
CORNER_NAMES = list(specification.corner_names("characterisation.corners"))
TT = specification.corner("tt").name      # the corner the single-corner tests run at
SEQ = {n: s for n, s in CELLS.items() if s.sequential is not None}


def _cell(name: str, netlist: Path = Path("-"), ports: tuple = ()) -> S.SeqCell:
    s = CELLS[name]
    ins = tuple(p.name for p in s.signal_pins if p.direction == "INPUT")
    outs = tuple(p.name for p in s.signal_pins if p.direction == "OUTPUT")
    return S.SeqCell(CellModel(name, ins, outs, {}, netlist, ports), s.sequential)


# ------------------------------------------------------------------ modes, no simulation
def test_every_flop_and_latch_kind_is_in_the_library():
    kinds = {n.removeprefix("obpcell__").removesuffix(HVT_SUFFIX).rsplit("_", 1)[0] for n in SEQ}
    assert kinds == {"dfxtp", "dfrtp", "dlxtp", "sdfxtp", "edfxtp", "sedfxtp"}


@pytest.mark.parametrize("name", sorted(SEQ))
def test_checks_cover_every_data_pin_in_both_senses(name):
    sc = _cell(name)
    got = {(c.kind, c.pin, c.sense) for c in S.checks(sc)}
    want = {(k, p, s) for k in ("setup", "hold") for p in sc.data_pins for s in ("rise", "fall")}
    if sc.seq.clear:
        want |= {("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise")}
    assert got == want
    for c in S.checks(sc):       # capture moves Q, keep holds it
        assert (c.q1 != c.q0) == (c.criterion == "capture"), c


def test_enable_pin_falls_back_to_the_keep_criterion():
    """DE falling before the edge leaves the state: no capture exists, the check must keep."""
    by = {c.name: c for c in S.checks(_cell("obpcell__edfxtp_1"))}
    assert by["setup_DE_fall"].criterion == "keep" and by["hold_DE_rise"].criterion == "keep"
    assert by["setup_DE_rise"].criterion == "capture" and by["setup_D_rise"].criterion == "capture"


def _labelled(sc):
    seq = S.function_sequence(sc)
    return list(zip([w for _, w in seq.samples], S.reference_levels(sc)))


def test_function_sequence_exercises_every_mode():
    # every data vector after each state, both preloads
    for name in SEQ:
        sc = _cell(name)
        n = len(sc.data_pins)
        per_cycle = 4 if sc.seq.kind == "latch" else 2
        extra = 4 * per_cycle if sc.seq.clear else 0
        assert len(S.function_sequence(sc).samples) == 2 * 2 * 2 ** n * per_cycle + extra, name
    # enable off keeps 1 and 0; scan shift takes SI over D; the clear acts with the clock low,
    # holds through an edge and is released with the clock high without loading
    lv = dict(_labelled(_cell("obpcell__edfxtp_1")))
    assert lv["cycle 5 (D=1 DE=0 after 0): after the edge"] == 0
    assert lv["cycle 9 (D=0 DE=0 after 1): after the edge"] == 1
    lv = dict(_labelled(_cell("obpcell__sdfxtp_1")))
    assert lv["cycle 3 (D=0 SE=0 SI=1 after 0): after the edge"] == 0
    assert lv["cycle 13 (D=1 SE=1 SI=0 after 0): after the edge"] == 0
    assert lv["cycle 7 (D=0 SE=1 SI=1 after 0): after the edge"] == 1
    lv = _labelled(_cell("obpcell__dfrtp_1"))
    clear = [v for w, v in lv if "clear" in w]
    assert clear == [0, 0, 0, 0, 0, 1]          # asserted (before/after the edge), released, then a load
    assert [v for w, v in lv if w.startswith("cycle 8 (load 1)")] == [1, 1]     # the state the clear then drops
    lv = dict(_labelled(_cell("obpcell__dlxtp_1")))
    assert [lv[f"cycle 1 (D=0 after 0): {w}"] for w in
            ("opaque, data set", "transparent", "transparent, data flipped", "opaque after the close, data flipped")] \
        == [0, 0, 1, 0]
    assert lv["cycle 3 (D=1 after 0): opaque, data set"] == 0


def test_function_lead_is_twice_the_largest_measured_setup():
    """The function sequence's data-to-edge time follows the cell's measured setup (never below
    the former fixed leads); a longer lead moves the times and nothing else."""
    sc = _cell("obpcell__sedfxtp_2_hvt")
    assert S.function_lead_ns(sc) == S.FN_LEAD_MIN_NS["ff"] == S.function_lead_ns(sc, 0.3)
    assert S.function_lead_ns(sc, 1.28) == pytest.approx(2.56)
    assert S.function_lead_ns(_cell("obpcell__dlxtp_1"), 0.2) == S.FN_LEAD_MIN_NS["latch"]
    for name in ("obpcell__sedfxtp_2_hvt", "obpcell__dfrtp_1", "obpcell__dlxtp_1"):
        sc = _cell(name)
        short, long_ = S.function_sequence(sc), S.function_sequence(sc, 2.56)
        assert [w for _, w in short.samples] == [w for _, w in long_.samples]
        assert long_.stop_ns > short.stop_ns
        # the events keep their order: the same levels at every sample
        assert S.reference_levels(sc) == S.reference_levels(sc, 2.56)
        edge = sc.seq.clock
        ev = sorted(long_.wave.events)
        if sc.seq.kind == "ff":     # every rising clock edge lies the lead after the data moved
            rises = [t for t, p, v, _ in ev if p == edge and v == 1]
            data = sorted({t for t, p, _, _ in ev if p in sc.data_pins})
            for t in rises:
                before = [d for d in data if d < t]
                assert before and t - max(before) == pytest.approx(2.56)


def test_every_side_vector_is_a_check_of_its_own():
    """Setup / hold per side vector: sdfxtp_1's D with SI = 0 and 1, sedfxtp_1's SE rising in all
    six vectors that make it decide the state; a latch keeps one (its only data pin); each
    variant's levels sensitise the pin (capture: the two levels load different states)."""
    def entries(name):
        out = {}
        for c in S.checks(_cell(name)):
            out.setdefault(c.entry, []).append(c)
        return out
    sd = entries("obpcell__sdfxtp_1")
    assert [c.data["SI"] for c in sd["setup_D_rise"]] == [0, 1]
    assert [c.name for c in sd["setup_D_rise"]] == ["setup_D_rise", "setup_D_rise_v1"]
    assert sorted((c.data["D"], c.data["SI"]) for c in sd["setup_SE_rise"]) == [(0, 1), (1, 0)]
    sed = entries("obpcell__sedfxtp_1")
    assert len(sed["setup_SE_rise"]) == 6
    assert len({tuple(sorted(c.data.items())) + (c.q0,) for c in sed["setup_SE_rise"]}) == 6
    assert all(len(v) == 1 for v in entries("obpcell__dlxtp_1").values())
    sc = _cell("obpcell__sedfxtp_1")
    for c in S.checks(sc):
        if c.criterion == "capture" and c.kind == "setup":
            assert sc.next_state({**c.data, c.pin: 1 - c.before}, c.q0) == c.q1 != c.q0
            assert sc.next_state(c.data, c.q0) == c.q0


def test_pulse_width_is_searched_capturing_a_1_and_a_0():
    """min_pulse_width: both captures for each pulse (sdfxtp_1 at tt loads a 1 with a 0.166 ns
    high pulse but a 0 only from 0.233 ns); the latch has the high pulse only."""
    got = {(c.kind, c.q0, c.q1, c.variant) for c in S.pulse_checks(_cell("obpcell__sdfxtp_1"))}
    assert got == {("pulse_high", 0, 1, 0), ("pulse_high", 1, 0, 1), ("pulse_low", 0, 1, 0), ("pulse_low", 1, 0, 1)}
    latch = S.pulse_checks(_cell("obpcell__dlxtp_1"))
    assert [(c.kind, c.q1) for c in latch] == [("pulse_high", 1), ("pulse_high", 0)]
    assert {c.entry for c in latch} == {"pulse_high_GATE"}
    sc = _cell("obpcell__sdfxtp_1")
    for c in S.pulse_checks(sc):        # the preload loads q0, the data q1
        assert all(sc.next_state(c.data, q) == c.q1 for q in (0, 1))
        assert all(sc.next_state({p: c.initial[p] for p in sc.data_pins}, q) == c.q0 for q in (0, 1))


def _fabricated(proc, boundary: float) -> dict:
    """A constraint session's measurements: Q crosses once, 0.3 ns after the edge, at every
    offset at or above `boundary`, and never below it."""
    return {f"k{k}_x1": (proc.t0(k) + S.C_REF + 0.3) * 1e-9
            for k, (_, _, o) in enumerate(proc.cycles()) if o >= boundary}


def _search_all(searches: dict, boundaries: dict) -> list[int]:
    """The orchestration of run_searches on fabricated sessions: sessions per round."""
    rounds = []
    while True:
        S.release(searches)
        todo = [(k, s.session()) for k, s in searches.items() if s.active()]
        if not todo:
            return rounds
        rounds.append(len(todo))
        for k, sess in todo:
            searches[k].update(sess.procs[0], _fabricated(sess.procs[0], boundaries[k[2]]))
        S.prune(searches)


def test_search_reaches_the_resolution_and_takes_the_worst_side_vector():
    """Every search ends with a bracket no wider than the specification's resolution around its
    boundary; a side vector that passes at the first one's value stops after its verify round;
    one that fails is searched on, and the entry is the largest."""
    res = specification.value("characterisation.constraint_resolution_ps") * 1e-3
    assert S.RESOLUTION_NS == res and S.resolution_ns() <= res < 0.0234
    sc = _cell("obpcell__sdfxtp_1")
    corner = CORNERS[TT]
    chs = [c for c in S.checks(sc) if c.entry in ("setup_SI_fall", "setup_SE_rise")]
    srch = S.make_searches(sc, corner, chs, lambda ch: {0: [1]})
    bounds = {"setup_SI_fall": 0.609, "setup_SI_fall_v1": 0.722,     # the second side vector binds
              "setup_SE_rise": 0.5, "setup_SE_rise_v1": 0.3}         # dominated: passes at the first's value
    _search_all(srch, bounds)
    by = {k[2]: s for k, s in srch.items()}
    for name, s in by.items():
        fail, ok = s.brackets[1]
        assert bounds[name] <= ok, name                                  # never unsafe
        assert ok - fail <= res * (1 + 1e-9) or fail == ok, name
    assert by["setup_SI_fall_v1"].brackets[1][0] < 0.722                # the binding one's own boundary
    assert by["setup_SE_rise_v1"].rounds == 1                           # its verify round only
    assert by["setup_SI_fall_v1"].rounds == 4          # 113 ps above the first: a 288 ps bracket, 3 more rounds
    vals = S.entry_values(srch)
    assert vals[(sc.name, corner.name, "setup_SI_fall", 0)] == by["setup_SI_fall_v1"].values()
    assert vals[(sc.name, corner.name, "setup_SE_rise", 0)] == by["setup_SE_rise"].values()
    assert S.worst_variants(srch)[(sc.name, corner.name, "setup_SI_fall", 0)] == [1]


def test_prune_stops_a_side_vector_below_another_ones_failing_end():
    sc = _cell("obpcell__sedfxtp_1")
    chs = [c for c in S.checks(sc) if c.entry == "setup_SE_rise"][:3]
    srch = S.make_searches(sc, CORNERS[TT], chs, lambda ch: {0: [0]})
    a, b, c = srch.values()
    for s, br in ((a, (0.30, 0.30)), (b, (0.50, 0.60)), (c, (0.10, 0.45))):
        s.rounds, s.brackets, s.start = 3, {0: br}, {}
    S.prune(srch)
    assert c.stopped == {0} and not b.stopped and a.finished()      # c passes (0.45) below b's fail (0.5)


def test_keep_criterion_holds_q_within_the_glitch_limit():
    """A keep cycle fails when Q crosses 50 %, and also when it glitches past the keep limit
    without crossing (dlxtp_1's hold at tt: Q down to 1.25 V, 31 %, at the former table value)."""
    vdd = 1.8
    assert S.KEEP_GLITCH == specification.value("characterisation.keep_glitch")
    assert S.keep_ok({"k0_qmin": 0.95 * vdd, "k0_qmax": vdd}, 0, 1, vdd)
    assert not S.keep_ok({"k0_qmin": 0.7 * vdd, "k0_qmax": vdd}, 0, 1, vdd)
    assert not S.keep_ok({"k0_x1": 1e-9, "k0_qmin": 0.0, "k0_qmax": vdd}, 0, 1, vdd)
    assert S.keep_ok({"k0_qmin": 0.0, "k0_qmax": 0.05 * vdd}, 0, 0, vdd)
    assert not S.keep_ok({"k0_qmin": 0.0, "k0_qmax": 0.2 * vdd}, 0, 0, vdd)
    assert not S.keep_ok({}, 0, 1, vdd)                                 # no level measured: no pass
    sc = _cell("obpcell__dlxtp_1")
    ch = next(c for c in S.checks(sc) if c.entry == "hold_D_fall")
    model = CellModel(sc.name, ("D", "GATE"), ("Q",), {}, Path("-"), ("D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"))
    deck = "\n".join(S.ConstraintProcedure(sc, ch, 0, {0: (0.1, 0.2)}).deck(model, CORNERS[TT]))
    assert "k1_qmin min v(cs_q)" in deck and "k1_qmax max v(cs_q)" in deck


def test_constraint_cycles_follow_a_warm_up():
    """The first cycle of a session starts after a clock pulse in a cycle's end levels, not
    from the DC operating point (18 ps of Q delay apart on sdfxtp_1 at ss)."""
    sc = _cell("obpcell__sdfxtp_1")
    ch = next(c for c in S.checks(sc) if c.name == "setup_SI_fall_v1")
    p = S.ConstraintProcedure(sc, ch, 0, {1: (0.7, 0.8)})
    w = p.wave()
    clk = sorted(t for t, pin, v, _ in w.events if pin == "CLK" and v == 1)
    assert clk[0] == S.WARM_PULSE_NS[0] < p.t0(0) and p.t0(1) - p.t0(0) == S.CYCLE_NS
    assert w.initial["SI"] == 1 - ch.before and w.level_at("SI", p.t0(0) + S.C_SIDE) == ch.before


def _replay(sc, w, t_at):
    """(Q, input levels) at t_at by the Sequential's own semantics over the wave's events."""
    from obpcell.flows.characterize.boolean import evaluate
    lv, iq = dict(w.initial), None
    for t, p, v, _ in sorted(w.events):
        if t > t_at:
            break
        rising = p == sc.seq.clock and lv[p] == 0 and v == 1
        lv[p] = v
        data = {d: lv[d] for d in sc.data_pins}
        if sc.seq.clear and evaluate(sc.seq.clear, lv):
            iq = 0
        elif sc.seq.kind == "latch":
            if lv[sc.seq.clock]:
                iq = sc.next_state(data, iq or 0)
        elif rising:
            iq = sc.next_state(data, iq or 0)
    return iq, lv


def test_pin_power_states_leave_q_alone_and_cover_every_state():
    """The states each input's energy is measured in: dfxtp's CLK with (D, Q) = (0, 0) and (1, 1);
    sdfxtp's SE with D != SI among them (23 fJ at tt against -0.4 fJ with D = SI); no clear
    asserted on a held 1, no latch data pin while it is open. The walk reaches each state (the
    Sequential's own semantics replay its events) and Q stays; the energies read back as
    (rise, fall), the largest over states per pin."""
    st = S.power_states(_cell("obpcell__dfxtp_1"))
    assert {(dict(s.levels)["D"], s.q) for s in st if s.pin == "CLK" and not s.fall_only} == {(0, 0), (1, 1)}
    # the clock falling with D != Q, set while it was high (the master opens on new data)
    assert {(dict(s.levels)["D"], dict(s.levels)["CLK"], s.q) for s in st if s.fall_only} == {(1, 1, 0), (0, 1, 1)}
    assert len(st) == 8
    sd = [s for s in S.power_states(_cell("obpcell__sdfxtp_1")) if s.pin == "SE"]
    assert any(dict(s.levels)["D"] != dict(s.levels)["SI"] for s in sd) and len(sd) == 16
    assert not [s for s in S.power_states(_cell("obpcell__dfrtp_1")) if s.pin == "RESET_B" and s.q == 1]
    assert not [s for s in S.power_states(_cell("obpcell__dlxtp_1")) if s.pin == "D" and dict(s.levels)["GATE"]]
    for name in ("obpcell__dfxtp_1", "obpcell__dfrtp_1", "obpcell__dlxtp_1", "obpcell__sedfxtp_1"):
        sc = _cell(name)
        for si in (0, 1):
            p = S.StatePowerProcedure(sc, si)
            w, edges = p.walk()
            states = p.states()
            assert {e[0] for e in edges} == set(range(len(states)))
            assert si == 0 or {s.pin for s in states} == {sc.seq.clock}
            for k, e, a, b in edges:
                if e == 1:
                    q, lv = _replay(sc, w, a)
                    assert q == states[k].q and all(lv[x] == y for x, y in states[k].levels), (name, states[k])
                assert _replay(sc, w, b)[0] == states[k].q, (name, states[k])
    sc = _cell("obpcell__dfrtp_1")
    p = S.StatePowerProcedure(sc, 0)
    m = {}
    for k, s in enumerate(p.states()):
        m[f"sp{k}e1"], m[f"sp{k}e2"], m[f"sp{k}q"] = -(k + 1) * 1e-15, -2 * (k + 1) * 1e-15, s.q * 1.8
        m[f"sp{k}c1"], m[f"sp{k}c2"] = -(k + 1) * 1.8e-15, 2 * (k + 1) * 1.8e-15
        for e in (1, 2):
            m[f"sp{k}i{e}a"], m[f"sp{k}i{e}b"] = -1e-9, -1e-9          # leakage only
    got = p.collect(sc.model, CORNERS[TT], m)
    k_rb = max(k for k, s in enumerate(p.states()) if s.pin == "RESET_B")     # RESET_B starts high: falls first
    assert got["pins"]["RESET_B"] == pytest.approx((2 * (k_rb + 1) * 1.8e-3, (k_rb + 1) * 1.8e-3))
    k_d = max(k for k, s in enumerate(p.states()) if s.pin == "D")          # D starts low: rises first
    assert got["caps"]["D"] == pytest.approx(((k_d + 1) * 1e-3, 2 * (k_d + 1) * 1e-3))
    k_fall = max(k for k, s in enumerate(p.states()) if s.fall_only)        # the clock falls in it, alone
    assert got["pins"]["CLK"][1] >= (k_fall + 1) * 1.8e-3
    with pytest.raises(S.CharacterizationError):       # Q moved in a state: the walk is wrong
        p.collect(sc.model, CORNERS[TT], {**m, "sp0q": 0.9})
    with pytest.raises(S.CharacterizationError, match="had not settled"):     # current still flowing at a window's end
        p.collect(sc.model, CORNERS[TT], {**m, "sp0i1a": -2e-6})
    # the kit's cells in the comparison are not checked (its dfrtp_1 rings by +-1.2 uA)
    S.StatePowerProcedure(sc, 0, settled=False).collect(sc.model, CORNERS[TT], {**m, "sp0i1a": -2e-6})


def test_event_energy_is_split_with_the_pin_that_causes_it():
    """Q's clock-arc energy is the event's less the clock pin's written rise and fall (they fire
    for the same event); a side arc's less the written energy of the pin's edge that moves Q."""
    rows = [(0.3, 0.3, 0.04, 0.04, 0.045, 0.043)]
    assert S.split_clock_rows(rows, 0.004, 0.021)[0][4:] == pytest.approx((0.020, 0.018))
    side = [(1, 0.3, 0.04, 0.031, 0.33, 0.03, 0.038)]
    assert S.split_side_rows(side, (-0.0014, 0.0024))[0][3::3] == pytest.approx((0.0324, 0.0356))
    assert S.pin_edge_energy({"D": (0.001, 0.002)}, "D", 0) == 0.002


def test_pulse_checks_shape_the_clock_and_the_benches_pulses_are_checked():
    """min pulse width: a high pulse of the searched width from the reference edge, or (ff) a
    low gap of that width before it. A measured width above a bench's own pulse stops the run
    (planted: 1.25 ns high against C_HIGH 1.2 ns), the larger of the two captures counting."""
    sc = _cell("obpcell__dfxtp_1")
    for c in S.pulse_checks(sc):
        p = S.ConstraintProcedure(sc, c, 0, {0: (0.3,)})
        w = p.wave()
        t_ref = p.t0(0) + S.C_REF
        clk = sorted((t, v) for t, pin, v, _ in w.events if pin == "CLK")
        i = [t for t, _ in clk].index(t_ref)
        width = clk[i + 1][0] - t_ref if c.kind == "pulse_high" else t_ref - clk[i - 1][0]
        assert width == pytest.approx(0.3) and clk[i][1] == 1
        assert w.level_at("D", t_ref) == c.q1
    assert S.round_offsets(None, S.PULSE_RANGE_NS)[0] == S.PULSE_RANGE_NS[0] > 0
    ok = {("c", "ss", "pulse_high_CLK", 0): [0.5], ("c", "ss", "pulse_low_CLK", 0): [0.6],
          ("c", "ss", "setup_D_rise", 0): [2.0]}
    assert S.bench_pulse_problems(ok) == []
    bad = S.bench_pulse_problems({**ok, ("c", "ss", "pulse_high_CLK", 0): [1.25]})
    assert len(bad) == 1 and bad[0][:2] == ("c", "ss") and "pulse high" in bad[0][2]


def test_sequential_max_capacitance_comes_from_q_s_transition_tables():
    """Q's max_capacitance: where its transition (every arc, rise and fall, the clock-slew axis
    extended to the max transition) reaches default_max_transition."""
    loads, slews = S.SEQ_LOADS_PF, S.SEQ_SLEWS_NS
    row = [0.1 + 8.0 * c for c in loads]              # 0.8 ns at 87.5 fF
    arc = S.ArcTables("CLK", "rising_edge", slews, loads, rise_transition=[row, row], fall_transition=[row, row])
    r = S.SeqResult("c", TT, arc, [], [], {}, [], {})
    assert S.seq_max_capacitance_pf(r) == pytest.approx(0.0875)
    arc.rise_transition = [row, [0.15 + 8.0 * c for c in loads]]      # slower with the clock's slew
    f = (max(specification.value("characterisation.slews_ns")) - slews[0]) / (slews[1] - slews[0])
    assert S.seq_max_capacitance_pf(r) == pytest.approx((0.8 - 0.1 - 0.05 * f) / 8.0)


# ------------------------------------------------------------------ the Verilog models (Icarus)
def test_verilog_models_agree_with_the_sequential(tmp_path):
    """Every flop's and latch's Verilog model (as the view writes it) against the Sequential it is
    written from, sample by sample over the function sequence."""
    cells = [_cell(n) for n in SEQ]
    v = tmp_path / "seq.v"
    v.write_text(verilog_library(list(SEQ.values())))
    got = S.simulate_verilog(v, cells, tmp_path / "iv")
    for sc in cells:
        ref = S.reference_levels(sc)
        assert [got.get((sc.name, k)) for k in range(len(ref))] == [str(x) for x in ref], sc.name


def test_a_wrong_verilog_model_is_caught(tmp_path):
    """Planted fault: sdfxtp_1's model with SE and SI swapped in its next state."""
    cells = [_cell("obpcell__sdfxtp_1")]
    text = verilog_library([CELLS["obpcell__sdfxtp_1"]])
    assert "(SE&SI)|(~SE&D)" in text
    v = tmp_path / "bad.v"
    v.write_text(text.replace("(SE&SI)|(~SE&D)", "(SI&SE)|(~SI&D)"))
    got = S.simulate_verilog(v, cells, tmp_path / "iv")
    ref = S.reference_levels(cells[0])
    assert [got[("obpcell__sdfxtp_1", k)] for k in range(len(ref))] != [str(x) for x in ref]


# ------------------------------------------------------------------ after `make char`
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_sequential_groups(char_report, corner):
    lib = parse(Path(char_report["libs"][corner]).read_text())
    for name, spec in SEQ.items():
        c = lib.find("cell", name)[0]
        seq = spec.sequential
        if seq.kind == "ff":
            g = c.find("ff")[0]
            assert g.attrs["clocked_on"] == seq.clock and g.attrs["next_state"] == seq.next_state
            assert g.attrs.get("clear") == seq.clear
        else:
            g = c.find("latch")[0]
            assert g.attrs["enable"] == seq.clock and g.attrs["data_in"] == seq.next_state
        assert c.find("pin", "Q")[0].attrs["function"] == "IQ"
        assert c.find("pin", seq.clock)[0].attrs["clock"] == "true"
        edge = "rising" if seq.kind == "ff" else "falling"
        sc = _cell(name)
        for p in sc.data_pins:
            types = {t.attrs["timing_type"] for t in c.find("pin", p)[0].find("timing")}
            assert {f"setup_{edge}", f"hold_{edge}"} <= types, (name, p)
        if seq.clear:
            types = {t.attrs["timing_type"] for t in c.find("pin", "RESET_B")[0].find("timing")}
            assert types == {"recovery_rising", "removal_rising"}
        mpw = [t for t in c.find("pin", seq.clock)[0].find("timing") if t.attrs["timing_type"] == "min_pulse_width"]
        assert len(mpw) == 1 and float(mpw[0].find("rise_constraint")[0].attrs["values"][0][0]) > 0, name
        assert bool(mpw[0].find("fall_constraint")) == (seq.kind == "ff"), name
        for p in sc.data_pins + sc.clear_pins:     # each input's internal energy, toggling alone
            pw = c.find("pin", p)[0].find("internal_power")
            assert pw and pw[0].find("rise_power") and pw[0].find("fall_power"), (name, p)
        q = {t.attrs["related_pin"]: t.attrs["timing_type"] for t in c.find("pin", "Q")[0].find("timing")}
        assert q[seq.clock] == "rising_edge"
        assert float(c.attrs["cell_leakage_power"]) > 0 and c.find("pin", seq.clock)[0].find("internal_power")


def test_sequential_function_check_ran_on_every_flop(char_report):
    for name in SEQ:
        n = len(S.function_sequence(_cell(name)).samples)
        for c in CORNER_NAMES:
            assert len(char_report["sequential_functional"][f"{name}/{c}"]) == n


@pytest.mark.parametrize("name", ["obpcell__sdfxtp_1", "obpcell__sedfxtp_1"])
def test_function_check_catches_d_and_si_swapped(char_report, tmp_path, name):
    """Planted fault: the scan flop's R+C netlist with D and SI swapped in its port order fails
    the comparison with the Verilog model; the netlist as extracted passes. Both scan flops:
    in sdfxtp D and SI meet in one mux, in sedfxtp D goes through the enable mux first."""
    net = ROOT / "build" / "cells" / "ext" / "rc" / f"{name}.spice"
    text = net.read_text()
    head = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    ports = head.group(1).split()
    swapped = [{"D": "SI", "SI": "D"}.get(p, p) for p in ports]
    bad = tmp_path / f"{name}_swapped.spice"
    bad.write_text(text.replace(head.group(0), f".subckt {name} " + " ".join(swapped)))
    verilog = ROOT / "build" / "cells" / "views" / "obpcell.v"
    from obpcell.flows.characterize.models import write_fet_lib
    fet = write_fet_lib(tmp_path / "fetlib")
    corner = CORNERS[TT]
    expected = S.simulate_verilog(verilog, [_cell(name)], tmp_path / "iv")
    for netlist, should_fail in ((net, False), (bad, True)):
        sc = _cell(name, netlist.resolve(), tuple(ports))
        p = S.SeqFunctionProcedure(sc)
        m = S.Session(sc.model, corner, "fn", (p,), S.SEQ_STEPPING).run(fet, tmp_path / netlist.stem)
        bad_rows = S.function_mismatches(sc, corner, p.collect(sc.model, corner, m), expected)
        assert bool(bad_rows) == should_fail, bad_rows[:3]


def test_function_lead_from_the_setup_is_needed_by_the_scan_enable_flop_at_ss(char_report, tmp_path, monkeypatch):
    """sedfxtp_2_hvt at ss (the longest data path: DE and SE change together, SI = 1) loads its
    vector with the lead this run derived from its measured setup; with the former fixed bench
    (data 1.2 ns before the edge, clock high 0.8 ns) it kept Q at 1 where the model loads 0."""
    name, corner = "obpcell__sedfxtp_2_hvt", CORNERS[specification.corner("ss").name]
    lead = char_report["sequential_fn_lead_ns"][f"{name}/{corner.name}"]
    assert lead > S.FN_LEAD_MIN_NS["ff"]
    net = (ROOT / "build" / "cells" / "ext" / "rc" / f"{name}.spice").resolve()
    from obpcell.flows.characterize.dc import subckt_ports
    from obpcell.flows.characterize.models import write_fet_lib
    sc = _cell(name, net, tuple(subckt_ports(net.read_text(), name)))
    fet = write_fet_lib(tmp_path / "fetlib")
    expected = S.simulate_verilog(ROOT / "build" / "cells" / "views" / "obpcell.v", [sc], tmp_path / "iv")

    def mismatches(lead_ns, tag):
        p = S.SeqFunctionProcedure(sc, lead_ns)
        m = S.Session(sc.model, corner, tag, (p,), S.SEQ_STEPPING).run(fet, tmp_path / tag)
        return S.function_mismatches(sc, corner, p.collect(sc.model, corner, m), expected, lead_ns)

    assert mismatches(lead, "derived") == []
    monkeypatch.setattr(S, "C_HIGH", 0.8)
    bad = mismatches(S.FN_LEAD_MIN_NS["ff"], "former")
    assert bad and "D=0 DE=1 SE=0 SI=1 after 1" in bad[0], bad


def test_sequential_resimulation_within_tolerance(char_report):
    rs = char_report["seq_resim"]
    assert {(r["cell"], r["corner"]) for r in rs} == {(n, c) for n in SEQ for c in CORNER_NAMES}
    assert len(rs) == 2 * len(SEQ) * len(CORNER_NAMES)
    assert all(r["ok"] for r in rs), [r for r in rs if not r["ok"]]


def _halve_setup(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    at = text.index("timing_type : setup_rising", start)
    at = text.index("rise_constraint", at)
    v0 = text.index("values", at)
    end = text.index(");", v0)
    halved = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.5g}", text[v0 + 6:end])
    return text[:v0 + 6] + halved + text[end:]


def test_sequential_resimulation_catches_a_halved_setup_table(char_report, tmp_path):
    from obpcell.flows.characterize.bench import FIXED_2PS
    from obpcell.flows.characterize.models import write_fet_lib
    name = "obpcell__dfxtp_1"
    text = Path(char_report["libs"][TT]).read_text()
    net = (ROOT / "build" / "cells" / "ext" / "rc" / f"{name}.spice").resolve()
    from obpcell.flows.characterize.dc import subckt_ports
    sc = _cell(name, net, tuple(subckt_ports(net.read_text(), name)))
    fet = write_fet_lib(tmp_path / "fetlib")
    got = S.resimulate([sc], {TT: _halve_setup(text, name)}, fet, tmp_path / "resim", 2, FIXED_2PS)
    setup = [r for r in got if "setup" in r.what]
    assert setup and not setup[0].ok
    assert all(r.ok for r in got if "setup" not in r.what)       # the clock arc was not touched


def test_dfflibmap_maps_plain_reset_enable_flops_and_the_latch(char_report, tmp_path):
    lib = Path(char_report["libs"][TT])
    r = S.dfflibmap(lib, tmp_path / "ok")
    assert r.left == []
    assert {t: c.removesuffix(HVT_SUFFIX) for t, c in r.direct.items()} == {
        "_DFF_P_": "obpcell__dfxtp_1", "_DFF_PN0_": "obpcell__dfrtp_1",
        "_DFFE_PP_": "obpcell__edfxtp_1", "_DLATCH_P_": "obpcell__dlxtp_1"}
    assert sorted(c.removesuffix(HVT_SUFFIX) for c in r.mapped) == sorted(
        ["obpcell__dfxtp_1", "obpcell__dfrtp_1", "obpcell__edfxtp_1", "obpcell__dlxtp_1"])
    # scan flops are never a direct match (their next state is a mux): no DFF is mapped onto them
    assert not any("sdfxtp" in c or "sedfxtp" in c for c in list(r.direct.values()) + list(r.mapped))
    # planted fault: the plain flops' ff groups renamed away -> $_DFF_P_ has no direct match
    text = lib.read_text()
    bad = tmp_path / "no_plain_ff.lib"
    out, cell = [], None
    for line in text.splitlines():
        m = re.match(r"  cell \((\S+)\)", line)
        cell = m.group(1) if m else cell
        if cell and cell.removesuffix(HVT_SUFFIX) == "obpcell__dfxtp_1" and line.strip().startswith("ff ("):
            line = line.replace("ff (", "statetable_removed (")
        out.append(line)
    bad.write_text("\n".join(out) + "\n")
    assert "_DFF_P_" not in S.dfflibmap(bad, tmp_path / "bad").direct


def test_cts_builds_a_clock_tree_with_our_buffer(char_report, tmp_path):
    from obpcell.flows.block.flow import PLATFORM_DIR, platform_config
    cfg = platform_config(PLATFORM_DIR)
    lef = ROOT / "build" / "cells" / "views" / "obpcell.lef"
    lib = Path(char_report["libs"][TT])
    r = S.cts_check(cfg["TECH_LEF"], lef, lib, PLATFORM_DIR, cfg["PLACE_SITE"], tmp_path / "ok")
    assert r.problems == [] and r.buffers and r.buffers > 0, r
    # planted fault: the clock buffer's LEF macro gone -> OpenROAD cannot build the tree
    text = lef.read_text()
    m = re.search(rf"^MACRO {S.CTS_BUFFER}\n.*?^END {S.CTS_BUFFER}\n", text, re.M | re.S)
    bad = tmp_path / "no_clkbuf.lef"
    bad.write_text(text[:m.start()] + text[m.end():])
    r = S.cts_check(cfg["TECH_LEF"], bad, lib, PLATFORM_DIR, cfg["PLACE_SITE"], tmp_path / "bad")
    assert r.problems or not r.buffers


def test_sequential_comparison_with_the_kit(char_report):
    from obpcell.flows.characterize.run import _SEQ_KIT_TWINS
    rows = char_report["seq_comparison"]
    assert [(r["ours_name"], r["kit_name"]) for r in rows] == [(o, k) for o, k in _SEQ_KIT_TWINS.items() if o in CELLS]
    for r in rows:
        for who in ("ours", "kit"):
            v = r[who]
            assert v["area_um2"] > 0 and v["clk_q_rise_ps"] > 0 and v["clk_q_fall_ps"] > 0
            assert v["energy_toggle_fj"] > v["energy_idle_fj"] > 0 and v["setup_ps"] > -1000
    md = (ROOT / "build" / "reports" / "comparison.md").read_text()
    assert "## Flip-flops and latches" in md and "`obpcell__dfxtp_1` / `sky130_fd_sc_hd__dfxtp_1`" in md


def test_hvt_flops_leak_less(char_report):
    s = char_report["sequential"]
    for key, h in s.items():
        name, c = key.split("/")
        if name.endswith(HVT_SUFFIX):
            assert h["leakage_nw"] < s[f"{name.removesuffix(HVT_SUFFIX)}/{c}"]["leakage_nw"], key


def test_clock_power_whens_split_every_state_in_two():
    """A flip-flop's clock has two power groups: the data the next edge loads equal Q, and differ
    from it (the clock falling with new data opens the master on them: dfrtp_1 at tt 35 fJ against
    21 fJ). Exactly one `when` holds in every state, and the second holds where a clock edge would
    move Q; a `when` written without the clear misses the cleared states."""
    from obpcell.flows.characterize.boolean import evaluate, vectors
    for name in ("obpcell__dfxtp_1", "obpcell__dfrtp_1", "obpcell__sdfxtp_1", "obpcell__sedfxtp_1"):
        sc = _cell(name)
        same, differ = S.clock_power_whens(sc)
        for vec in vectors([p for p in sc.model.inputs if p != sc.seq.clock]):
            for q in (0, 1):
                if not S.holds(sc, {**vec, sc.seq.clock: 0}, q):      # a clear asserted on a held 1
                    continue
                env = {**vec, sc.out: q}
                moves = not S.clear_active(sc, vec) and sc.next_state(vec, q) != q
                assert (evaluate(same, env), evaluate(differ, env)) == (int(not moves), int(moves)), (name, env)
    sc = _cell("obpcell__dfrtp_1")
    nxt = sc.seq.next_state.replace(S.STATE, sc.out)
    planted = f"(({nxt}) & {sc.out}) | (!({nxt}) & !{sc.out})"      # the clear left out
    assert evaluate(planted, {"D": 1, "RESET_B": 0, sc.out: 0}) != evaluate(S.clock_power_whens(sc)[0],
                                                                          {"D": 1, "RESET_B": 0, sc.out: 0})
