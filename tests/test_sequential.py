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


def test_pin_power_deck_toggles_every_input_but_the_clock_alone_and_back():
    """Each non-clock input rises and falls once, one pin at a time, the clock low throughout
    after the preload edge; the energies of a pin that starts high are read as (rise, fall)."""
    sc = _cell("obpcell__sedfxtp_1")
    p = S.PinPowerProcedure(sc)
    w = p.wave()
    assert p.toggled() == ["D", "DE", "SE", "SI"]
    moves = [(t, pin, v) for t, pin, v, _ in sorted(w.events) if pin != "CLK" and t >= p.T_START]
    assert [pin for _, pin, _ in moves] == [x for x in p.toggled() for _ in (0, 1)]
    assert all(w.level_at("CLK", t) == 0 for t, _, _ in moves)
    m = {f"pe{e}_{x.lower()}": -v for x in p.toggled() for e, v in ((1, 1e-15), (2, 2e-15))}
    got = p.collect(sc.model, CORNERS[TT], m)
    hi = [x for x in p.toggled() if w.initial[x]]
    assert hi == ["SE"] and got["SE"][0] > got["SE"][1] and got["D"][0] < got["D"][1]
    with pytest.raises(S.CharacterizationError):       # a missing measurement stops the run
        p.collect(sc.model, CORNERS[TT], {k: v for k, v in m.items() if k != "pe2_si"})


def test_pulse_checks_shape_the_clock_and_the_benches_pulses_are_checked():
    """min pulse width: a high pulse of the searched width from the reference edge, or (ff) a
    low gap of that width before it; the latch has the high one only. A measured width above a
    bench's own pulse stops the run (planted: 1.25 ns high against C_HIGH 1.2 ns)."""
    sc = _cell("obpcell__dfxtp_1")
    pc = {c.kind: c for c in S.pulse_checks(sc)}
    assert set(pc) == {"pulse_high", "pulse_low"} and [c.kind for c in S.pulse_checks(_cell("obpcell__dlxtp_1"))] == ["pulse_high"]
    for kind, c in pc.items():
        w = S.ConstraintProcedure(sc, c, 0, {0: (0.3,)}).wave()
        clk = sorted((t, v) for t, p, v, _ in w.events if p == "CLK")
        i = [t for t, _ in clk].index(S.C_REF)
        width = clk[i + 1][0] - S.C_REF if kind == "pulse_high" else S.C_REF - clk[i - 1][0]
        assert width == pytest.approx(0.3) and clk[i][1] == 1
        assert w.level_at("D", S.C_REF) == 1 and c.q0 == 0 and c.q1 == 1
    assert S.round_offsets(None, S.PULSE_RANGE_NS)[0] == S.PULSE_RANGE_NS[0] > 0

    class Fixed:
        def __init__(self, v):
            self.v = v

        def values(self):
            return [self.v]
    ok = {("c", "ss", "pulse_high_CLK", 0): Fixed(0.5), ("c", "ss", "pulse_low_CLK", 0): Fixed(0.6),
          ("c", "ss", "setup_D_rise", 0): Fixed(2.0)}
    assert S.bench_pulse_problems(ok) == []
    bad = S.bench_pulse_problems({**ok, ("c", "ss", "pulse_high_CLK", 0): Fixed(1.25)})
    assert len(bad) == 1 and bad[0][:2] == ("c", "ss") and "pulse high" in bad[0][2]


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
