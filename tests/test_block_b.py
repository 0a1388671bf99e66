"""Block B: the netlist's structure, the gate-level scan test, the routed block's report,
and planted faults (swapped array inputs, a wrong expected value, a cell the library lacks, a CCAL
gate off its power-clock rails)."""
from __future__ import annotations

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from obpcell.cells.ccal import CCAL_CELLS
from obpcell.cells.library import CELLS
from obpcell.checks import power_clocks
from obpcell.flows.block import block_b, scan_test
from obpcell.flows.block import run as block_run
from obpcell.flows.block.flow import FlowResult, parse_drt_report, parse_log
from obpcell.flows.block.lvs_netlist import parse_verilog
from obpcell.flows.block.netlist import Instance, NetlistError
from obpcell.flows.block.run import ENGINES

from conftest import BUILD, _fresh_report

WORK = BUILD / "block" / "block_b"


@pytest.fixture(scope="session")
def block_b_report(cell_signoff) -> dict:
    """build/reports/block_b.json (make blockb), rebuilt if older than the sources."""
    return _fresh_report(BUILD / "reports" / "block_b.json", lambda: block_b.run(BUILD, 4),
                         sources=("obpcell", "schematics", "flow", "lib"))


# ------------------------------------------------------------------ the netlist
def _by_name(n):
    return {i.name: dict(i.pins) for i in n.instances}, {i.name: i.master for i in n.instances}


def test_scan_chain_passes_through_every_flop_from_si_to_so():
    n = block_b.build_netlist()
    pins, master = _by_name(n)
    flops = [name for name, m in master.items() if m == block_b.FLOP]
    assert len(flops) == 16
    net, order = block_b.SI, []
    while True:
        nxt = [f for f in flops if pins[f]["SI"] == net]
        if not nxt:
            break
        assert len(nxt) == 1, nxt
        order.append(nxt[0])
        net = pins[nxt[0]]["Q"]
    assert order == list(block_b.scan_chain()) and sorted(order) == sorted(flops)
    # the last Q reaches port so through the scan-out buffer, and is port q7 itself
    assert net == "q7" and pins["so_buf"] == {"A": "q7", "X": block_b.SO}
    assert all(pins[f]["SE"] == block_b.SE for f in flops)


def test_launch_on_clk_and_capture_on_clk_through_an_inverter():
    n = block_b.build_netlist()
    pins, master = _by_name(n)
    drivers = {p["X" if "X" in p else "Y"]: name for name, p in pins.items() if name.startswith("ck_")}
    for i in range(8):
        lb, cb = drivers[pins[f"launch{i}"]["CLK"]], drivers[pins[f"capture{i}"]["CLK"]]
        assert master[lb] == "obpcell__clkbuf_4" and pins[lb]["A"] == block_b.CLK
        assert CELLS[master[cb]].function == {"Y": "!A"} and pins[cb]["A"] == block_b.CLK
        assert pins[f"launch{i}"]["D"] == f"d{i}" and pins[f"capture{i}"]["Q"] == f"q{i}"


def test_ccal_array_two_levels_of_xor_and_nand_driving_each_other():
    n = block_b.build_netlist()
    pins, master = _by_name(n)
    l1 = [g for g in pins if g.startswith("ccal1_")]
    l2 = [g for g in pins if g.startswith("ccal2_")]
    assert len(l1) == len(l2) == 8
    assert {master[g] for g in l1 + l2} == {"obpcell__ccal_xor2_1", "obpcell__ccal_nand2_1"}
    assert sum(master[g] == "obpcell__ccal_xor2_1" for g in l1 + l2) == 8
    lq = {pins[f"launch{i}"]["Q"] for i in range(8)}
    y1 = {pins[g]["Y"] for g in l1}
    assert all({pins[g]["A"], pins[g]["B"]} <= lq for g in l1)
    assert all({pins[g]["A"], pins[g]["B"]} <= y1 for g in l2)
    # every launch Q and every level-1 output is used; every level-2 output is a capture flop's D
    assert lq == {pins[g][p] for g in l1 for p in "AB"} and y1 == {pins[g][p] for g in l2 for p in "AB"}
    assert {pins[g]["Y"] for g in l2} == {pins[f"capture{i}"]["D"] for i in range(8)}
    assert all(m in CCAL_CELLS for g, m in master.items() if g.startswith("ccal"))


def test_expected_function_is_the_two_levels_by_hand():
    # launch 0x01: level 1 = xor(1,0)=1, nand(0,0)=1, xor 0, nand 1, xor 0, nand 1, xor 0, nand(0,1)=1
    #   y1 = 1,1,0,1,0,1,0,1 ; level 2 gate i on (y1[i], y1[i+3]): nand(1,1)=0, xor(1,0)=1, nand(0,1)=1,
    #   xor(1,0)=1, nand(0,1)=1, xor(1,1)=0, nand(0,1)=1, xor(y1[7]=1, y1[2]=0)=1 -> bits 0..7 = 0,1,1,1,1,0,1,1
    assert block_b.expected(0x01) == 0b11011110
    assert len({block_b.expected(p) for p in range(256)}) > 64


# ------------------------------------------------------------------ gate-level scan test
def test_scan_test_passes_on_block_b(tmp_path):
    r = scan_test.run(block_b.build_netlist(), tmp_path)
    assert r.ok, r.mismatches[:5]
    assert r.scan_captures_checked == 256 and r.shift_outs_checked == 257 and r.functional_checked == 12


def test_scan_test_fails_with_two_array_inputs_swapped(tmp_path):
    """Planted: launch Q0 and Q3 exchanged between the first level-1 XOR and its neighbour's input."""
    bad = block_b.swap_pins(block_b.build_netlist(), ("ccal1_0", "A"), ("ccal1_2", "B"))
    r = scan_test.run(bad, tmp_path)
    assert not r.ok and any(m.startswith("CAP") for m in r.mismatches) and \
        any(m.startswith("shift-out") for m in r.mismatches), r.mismatches[:3]
    scan_test.write_report(r, tmp_path / "scan.json")
    assert "Verdict: **FAIL**" in (tmp_path / "scan.md").read_text()


def test_scan_test_fails_with_a_broken_scan_link(tmp_path):
    """Planted: capture3's SI from capture1 instead of capture2: q reads right, the shift-out does not."""
    n = block_b.build_netlist()
    insts = tuple(Instance(i.name, i.master, tuple((p, "q1" if (i.name, p) == ("capture3", "SI") else net)
                                                   for p, net in i.pins)) for i in n.instances)
    r = scan_test.run(dataclasses.replace(n, instances=insts), tmp_path)
    assert not r.ok and r.mismatches and all(m.startswith("shift-out") for m in r.mismatches), r.mismatches[:3]


def test_scan_compare_fails_on_a_wrong_expected_value(tmp_path):
    """The bench's own log against an expected function with one bit flipped for one pattern."""
    scan_test.run(block_b.build_netlist(), tmp_path)
    log = (tmp_path / "scan.sim.log").read_text()
    assert scan_test.compare(log, block_b.TOP).mismatches == []
    wrong = lambda p: block_b.expected(p) ^ (0x10 if p == 0xA5 else 0)
    bad = scan_test.compare(log, block_b.TOP, wrong)
    assert len(bad.mismatches) == 2 and all("10100101" in m for m in bad.mismatches), bad.mismatches
    # a log cut short (no DONE) is no pass either
    cut = scan_test.compare(log.replace("DONE", ""), block_b.TOP)
    cut.scan_patterns, cut.functional_patterns = 256, 12
    assert not cut.ok


# ------------------------------------------------------------------ bad input
def test_a_cell_the_library_lacks_stops_before_any_tool(tmp_path, monkeypatch):
    n = block_b.build_netlist()
    kit = tuple(Instance(i.name, "sky130_fd_sc_hd__buf_1" if i.name == "so_buf" else i.master, i.pins)
                for i in n.instances)
    monkeypatch.setattr(block_run, "run_flow", lambda *a, **k: pytest.fail("OpenROAD reached"))
    with pytest.raises(NetlistError, match=r"no cell sky130_fd_sc_hd__buf_1 \(instances so_buf\)"):
        block_b.run(tmp_path, 1, netlist=dataclasses.replace(n, instances=kit))
    assert not (tmp_path / "block").exists() and not (tmp_path / "reports").exists()
    # the command line says it in one line, exit 2
    monkeypatch.setattr(block_b, "build_netlist", lambda top=block_b.TOP: dataclasses.replace(n, instances=kit))
    assert block_b.main([str(tmp_path)]) == 2


def _planted_flow(src: Path, move_inst: str, dy_dbu: int):
    """A stand-in for run_flow: block B's routed results copied, with `move_inst`'s VPC/VPCB pins
    in the special-shape dump moved `dy_dbu` up (a CCAL gate placed in a row without rails)."""
    def fake(verilog, top, out_dir, **kw):
        out_dir = Path(out_dir)
        shutil.copytree(src, out_dir, dirs_exist_ok=True)
        lines = []
        for line in (src / "special_shapes.txt").read_text().splitlines():
            f = line.split()
            if f and f[0] == "PCPIN" and f[1] == move_inst:
                f[6], f[8] = str(int(f[6]) + dy_dbu), str(int(f[8]) + dy_dbu)
            lines.append(" ".join(f))
        (out_dir / "special_shapes.txt").write_text("\n".join(lines) + "\n")
        res = FlowResult(True, "", out_dir, out_dir / "openroad.log")
        parse_log((out_dir / "openroad.log").read_text(), res)
        res.drt_by_type = parse_drt_report((out_dir / "drt.rpt").read_text())
        res.drt_violations = sum(res.drt_by_type.values())
        return res
    return fake


def test_ccal_gate_in_a_row_without_rails_is_refused_by_name(block_b_report, tmp_path, monkeypatch):
    """Block B's own flow on its routed result with ccal2_5 moved 6 rows up in the dump: it stops
    before the merge, naming the instance; with the true dump (control) it goes on and passes."""
    src = WORK / "openroad"
    monkeypatch.setattr(block_run, "run_flow", _planted_flow(src, "ccal2_5", 6 * 4080))
    s, r = block_b.run(tmp_path, 1, name="block_b_refused")
    assert s.ok and not r.ok and not r.flow_ok
    assert r.flow_error.startswith("refused:") and "instance ccal2_5 (obpcell__ccal_" in r.flow_error
    assert "row without power-clock tracks" in r.flow_error and "ccal2_4" not in r.flow_error
    assert "merge" not in r.stages_s and r.gds == "" and r.lvs == "not run"
    rep = json.loads((tmp_path / "reports" / "block_b_refused.json").read_text())
    assert rep["ok"] is False and "ccal2_5" in rep["flow_error"]


# ------------------------------------------------------------------ the routed block (make blockb)
def test_block_b_routes_with_zero_violations(block_b_report):
    r = block_b_report
    assert r["flow_ok"], r["flow_error"]
    assert r["drt_violations"] == 0, r["drt_by_type"]


def test_block_b_drc_clean_in_every_engine(block_b_report):
    assert set(block_b_report["drc"]) == set(ENGINES)
    assert {e: v for e, v in block_b_report["drc"].items() if v} == {}, block_b_report["drc_where"]


def test_block_b_lvs_matches_routed_netlist(block_b_report):
    assert block_b_report["lvs"] == "match", block_b_report["lvs_report"]
    assert block_b_report["ok"]


def test_block_b_holds_every_netlist_cell_and_its_ccal_gates_on_power_clock_rails(block_b_report):
    r = block_b_report
    want = block_b.build_netlist().count_by_master()
    assert r["netlist_cells"] == want and {m: r["cells"].get(m) for m in want} == want
    pc = r["power_clocks"]
    assert pc["cells"] == 16 and pc["problems"] == [] and pc["straps_met3"] == 2 and pc["via2"] >= 8
    assert all(r["power_grid"].get(n) for n in ("VPWR", "VGND", "VPC", "VPCB")), r["power_grid"]
    routed = parse_verilog((WORK / "openroad" / f"{block_b.TOP}.routed.v").read_text(), block_b.TOP)
    for i in routed.instances:
        on_pc = {"VPC", "VPCB"} & set(i.conns.values())
        if i.master in CCAL_CELLS:
            assert (i.conns["VPC"], i.conns["VPCB"]) == ("VPC", "VPCB"), i.name
        else:
            assert not on_pc, i.name


def test_block_b_report_has_figures_picture_and_scan_verdict(block_b_report):
    r = block_b_report
    assert 40 <= r["utilisation_pct"] <= 100 and r["core_area_um2"] > 0
    assert r["wire_length_um"] > 0 and r["vias"] > 0 and r["total_s"] > 0
    assert {"openroad", "merge", "drc", "extract", "lvs"} <= set(r["stages_s"])
    assert (BUILD / "reports" / "block_b.png").read_bytes()[:4] == b"\x89PNG"
    scan = json.loads((BUILD / "reports" / "block_b_scan.json").read_text())
    assert scan["ok"] and scan["scan_captures_checked"] == 256 and scan["mismatches"] == []
    assert "Verdict: **PASS**" in (BUILD / "reports" / "block_b_scan.md").read_text()


def test_block_b_with_power_clocks_swapped_at_one_row_feed_fails_lvs(block_b_report, tmp_path):
    """Planted in a copy of block B's merged GDS: VPC and VPCB swapped at the feed of the lowest
    power-clock row (faults.swap_pc_feed: each strap's via2 moved onto the other net's rail of that
    row; nothing shorted, no rule broken). The report's own LVS of the true GDS (match) is the control."""
    from obpcell.flows.block import faults
    from obpcell.signoff.magic_ext import extract
    from obpcell.signoff.netgen_lvs import run_lvs
    assert block_b_report["lvs"] == "match"
    dump = power_clocks.read_dump((WORK / "openroad" / "special_shapes.txt").read_text())
    gds = tmp_path / "swap.gds"
    faults.swap_pc_feed(Path(block_b_report["gds"]), block_b.TOP, gds, dump)
    ref = WORK / f"{block_b.TOP}.lvs_ref.spice"
    spice = extract(gds, [block_b.TOP], tmp_path / "ext", "lvs", {block_b.TOP: ref})[block_b.TOP]
    lvs = run_lvs(spice, block_b.TOP, ref, block_b.TOP, tmp_path / "lvs")
    assert lvs.verdict not in ("match", "not run"), lvs.verdict


def test_routed_netlist_is_the_simulated_netlist(block_b_report):
    """The routed Verilog (LVS reference's source) has every instance of the scan test's netlist with
    the same master and the same nets on its signal pins, and no other logic: what LVS matched to the
    layout is what the scan test simulated."""
    routed = parse_verilog((WORK / "openroad" / f"{block_b.TOP}.routed.v").read_text(), block_b.TOP)
    power = {"VPWR", "VGND", "VPB", "VNB", "VPC", "VPCB"}
    got = {i.name: (i.master, {p: n for p, n in i.conns.items() if p not in power}) for i in routed.instances
           if i.master in CCAL_CELLS or CELLS.get(i.master) is not None and CELLS[i.master].kind not in
           ("tap", "fill", "decap")}
    want = {i.name: (i.master, dict(i.pins)) for i in block_b.build_netlist().instances}
    assert got == want
    # planted: the netlist with two array inputs swapped is not what was routed
    swapped = block_b.swap_pins(block_b.build_netlist(), ("ccal1_0", "A"), ("ccal1_2", "B"))
    assert got != {i.name: (i.master, dict(i.pins)) for i in swapped.instances}
