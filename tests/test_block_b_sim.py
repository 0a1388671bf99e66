"""Block B on ngspice: how the bench reads a block, the Verilog model, the planted faults (a gate's
VP cut, its power clocks swapped, one row's feed swapped), and the build's report
(build/reports/block_b_sim.json, written by `make blockb-sim`, rebuilt here if missing or older than
the sources: a few minutes)."""
from __future__ import annotations

import dataclasses
import os
from pathlib import Path

import pytest

from obpcell import REPO_ROOT, spec
from obpcell.flows.block import block_b
from obpcell.flows.block.netlist import Instance, verilog
from obpcell.flows.ccal import block_sim as bs

from conftest import BUILD, _fresh_report

SCHEMATICS = REPO_ROOT / "schematics"
LIB_VIEWS = [REPO_ROOT / "lib" / "obpcell.v", REPO_ROOT / "lib" / "obpcell_ccal.v"]


def _vblock(n=None) -> bs.Block:
    return bs.verilog_block(verilog(n or block_b.build_netlist()), block_b.TOP)


def _rewire(n, inst: str, pin: str, net: str):
    return dataclasses.replace(n, instances=tuple(
        Instance(i.name, i.master, tuple((p, net if (i.name, p) == (inst, pin) else x) for p, x in i.pins))
        for i in n.instances))


# ------------------------------------------------------------------ reading the block
def test_roles_follow_the_scan_chain_of_block_b():
    r = bs.roles(_vblock())
    assert [f.name for f in r.chain] == list(block_b.scan_chain())
    assert [f.name for f in r.capture] == [block_b.capture_name(i) for i in range(block_b.N_BITS)]
    assert (r.clock, r.se, r.si) == (block_b.CLK, block_b.SE, block_b.SI)
    assert r.data_nets == list(block_b.D)


def test_roles_refuse_a_broken_scan_chain():
    n = _rewire(block_b.build_netlist(), block_b.capture_name(3), "SI", "si_loose")
    with pytest.raises(bs.BlockSimError, match="scan chain must start at one flop"):
        bs.roles(_vblock(n))


def test_roles_refuse_capture_flops_on_the_launch_clock_polarity():
    # the capture flop's clock taken from the launch buffer: both clocks then have the same polarity
    n = block_b.build_netlist()
    n = dataclasses.replace(n, instances=tuple(
        Instance(i.name, i.master, tuple((p, "clk_launch" if (p == "CLK" and x == "clk_capture") else x) for p, x in i.pins))
        for i in n.instances))
    with pytest.raises(bs.BlockSimError):
        bs.roles(_vblock(n))


def test_node_map_refuses_two_nets_on_one_node():
    blk = bs.Block("t", (bs.VInstance("m", "u1", {"A": "a/b", "Y": "a_b"}),), {"m": ["A", "Y"]}, "")
    with pytest.raises(bs.BlockSimError, match="both map to node"):
        bs.node_map(blk, {})


def test_composed_block_ties_power_pins_and_names_an_unconnected_pin(tmp_path):
    blk = bs.composed_block(verilog(block_b.build_netlist()), block_b.TOP, SCHEMATICS)
    g = next(i for i in blk.instances if i.name == block_b.gate_name(1, 0))
    assert (g.conns["VPC"], g.conns["VPCB"], g.conns["VPWR"]) == ("VPC", "VPCB", "VPWR")
    n = block_b.build_netlist()
    n = dataclasses.replace(n, instances=tuple(
        Instance(i.name, i.master, tuple((p, x) for p, x in i.pins if not (i.name == "launch2" and p == "SE")))
        for i in n.instances))
    with pytest.raises(bs.BlockSimError, match="launch2 .* pin SE"):
        bs.composed_block(verilog(n), block_b.TOP, SCHEMATICS)


# ------------------------------------------------------------------ the model and the fault
def test_verilog_model_captures_block_b_function(tmp_path):
    """The test bench and iverilog give block_b.expected (written independently of the views)."""
    path = tmp_path / "b.v"
    path.write_text(verilog(block_b.build_netlist()))
    words = bs.schedule_words(8, 2, 6)
    caps = bs.model_captures(path, block_b.TOP, words, LIB_VIEWS, tmp_path / "model")
    for w, c in zip(words, caps):
        assert c == list(block_b.bits(block_b.expected(w))), hex(w)


@pytest.mark.parametrize("kind, mark", [("cut_vp", "_cut"), ("swap_clocks", "VPCB VPC VPWR")])
def test_fault_changes_one_instance_only(kind, mark):
    blk = bs.composed_block(verilog(block_b.build_netlist()), block_b.TOP, SCHEMATICS)
    name = block_b.gate_name(2, 0)
    bad = bs.with_fault(blk, name, kind)
    changed = [i for i, j in zip(blk.instances, bad.instances) if i.master != j.master]
    assert [i.name for i in changed] == [name]
    new = next(i for i in bad.instances if i.name == name).master
    body = bad.subckts[bad.subckts.index(f".subckt {new} "):]
    body = body[:body.index(".ends")]
    assert mark in body and mark not in blk.subckts
    with pytest.raises(bs.BlockSimError, match="no CCAL gate instance"):
        bs.with_fault(blk, "launch0", kind)


def test_judge_flags_a_wrong_bit_and_a_reduced_swing():
    vdd, margin_v = spec.corner(bs.DEFAULT_CORNER).vdd_v, spec.value("ccal.peak_margin_v")
    exp = [[1, 0], [0, 1]]
    good = {"q_1_0": 0.0, "q_1_1": vdd, "d_1_0": margin_v / 5, "d_1_1": vdd - margin_v / 10}
    assert not bs.judge(good, exp, 1, 2, vdd)["mismatches"]
    assert not bs.judge(good, exp, 1, 2, vdd)["swing_failures"]
    bad = dict(good, q_1_1=0.0, d_1_0=5 * margin_v)     # a 0 captured for a 1; a D too far from its rail
    res = bs.judge(bad, exp, 1, 2, vdd)
    assert len(res["mismatches"]) == 1 and len(res["swing_failures"]) == 1


def test_window_finds_the_run_around_nominal():
    rows = [{"launch": 0.75, "capture": p, "correct": ok}
            for p, ok in ((0.0, False), (0.1, True), (0.25, True), (0.7, True), (0.76, False))]
    w = bs.window(rows, "capture", 0.25)
    # in launch-to-capture order 0.76 comes first (0.01 T after the launch at 0.75), then 0.0 ...
    assert (w["first_ok"], w["last_ok"], w["fail_before"], w["fail_after"]) == (0.1, 0.7, 0.0, None)
    rows[1]["correct"] = False
    assert bs.window(rows, "capture", 0.25)["fail_before"] == 0.1
    assert not bs.window([dict(r, correct=r["capture"] != 0.25) for r in rows], "capture", 0.25)["ok"]


# ------------------------------------------------------------------ the build's report
@pytest.fixture(scope="module")
def report() -> dict:
    def rebuild():
        from obpcell.flows.block.block_b import TOP
        rep = bs.run_stage(BUILD, BUILD / "block" / "block_b", TOP, "extracted", min(4, os.cpu_count() or 2))
        bs.write_reports(rep, BUILD / "reports")
    return _fresh_report(BUILD / "reports" / "block_b_sim.json", rebuild)


def test_report_extracted_block_matches_the_model(report):
    m = report["main"]
    assert report["source"] == "extracted" and m["source"].startswith("extracted")
    assert report["f_hz"] == spec.value("ccal.block_b_frequency_hz")
    assert report["corner"] == spec.corner_name("ccal.block_b_corner")
    assert len(m["rows"]) >= 4
    for row in m["rows"]:
        assert row["captured"] == row["expected"]
        # the model's expectation, against block B's own function
        assert row["expected"] == list(block_b.bits(block_b.expected(m["words"][row["vector"]])))
    assert not m["mismatches"] and not m["swing_failures"] and m["clocks_ok"]
    assert m["launch_flops"] == m["capture_flops"] == 8 and m["ccal_gates"] == 16
    assert report["ok"]


def test_report_planted_fault_fails_the_simulation(report):
    """The planted fault: VPC and VPCB swapped at one row's feed in a copy of the routed GDS."""
    f = report["fault"]
    assert f["kind"] == bs.ROW_FAULT and f["instance"]
    assert f["detected"] and not f["result"]["ok"]
    assert f["result"]["mismatches"] or f["result"]["swing_failures"]
    assert f["result"]["source"].endswith(f"planted fault: {f['kind']} in {f['instance']}")


def test_report_timing_window_and_energy(report):
    sw = report["sweep"]
    w = sw["capture_window"]
    assert w["ok"] and w["first_ok"] <= 0.25 <= w["last_ok"]
    assert w["fail_before"] is not None          # the sweep reaches the early edge
    late = {x["capture"]: x["correct"] for x in sw["capture"]}
    assert late[0.74] and not late[0.76]         # and the late one: the next launch edge (0.75 T)
    n = sw["nominal"]
    assert n["correct"] and n["full_rail"]
    assert n["e_capture_flop_fj"] > n["e_ideal_flop_fj"] > 0


def test_row_feed_fault_swaps_the_clocks_of_every_gate_of_one_row_and_no_other(report):
    """Read back from the extraction of the faulty GDS: the CCAL gates of the row named in the
    report (OpenROAD's dump: the gates whose VPC pin is centred on that rail) have VPC and VPCB
    the other way round (each pin on the other clock net, not on a signal: no short), every other
    gate keeps them; the row holds a gate that drives a capture flop."""
    import re
    from obpcell.checks import power_clocks
    from obpcell.flows.block.block_b import TOP
    src = report["fault"]["result"]["source"]
    net = Path(src.split(";")[0].removeprefix("extracted: "))
    blk = bs.extracted_block(net.read_text(), TOP, str(net))
    gates = bs.ccal_instances(blk)
    swapped = [g.name for g in gates if (g.conns["VPC"], g.conns["VPCB"]) == ("VPCB", "VPC")]
    kept = [g.name for g in gates if (g.conns["VPC"], g.conns["VPCB"]) == ("VPC", "VPCB")]
    dump = power_clocks.read_dump((BUILD / "block" / "block_b" / "openroad" / "special_shapes.txt").read_text())
    y_um = float(re.search(r"VPC rail at y = ([0-9.]+) um", report["fault"]["instance"]).group(1))
    row = {p.inst for p in dump.pins if p.pin == "VPC" and abs((p.box[1] + p.box[3]) / 2 / dump.dbu - y_um) < 0.01}
    assert row & {f"ccal2_{i}" for i in range(block_b.N_BITS)}      # a level-2 gate: it drives a capture flop
    assert len(swapped) == len(row) >= 2 and len(swapped) + len(kept) == len(gates) == 16


def test_c_extraction_keeps_devices_and_adds_capacitances(cell_build, tmp_path):
    """magic_ext mode "c": the lvs netlist (same devices) plus capacitors; "lvs" has none."""
    from obpcell.signoff.magic_ext import extract
    cell = "obpcell__ccal_nand2_1"
    gds, ref = cell_build / "obpcell.gds", SCHEMATICS / f"{cell}.spice"
    got = {mode: extract(gds, [cell], tmp_path / mode, mode, {cell: ref})[cell].read_text() for mode in ("lvs", "c")}
    import re
    dev = {m: sorted(" ".join(x for x in l.split() if x.startswith(("sky130_fd_pr__", "w=", "l=")))
                     for l in t.splitlines() if l.startswith("X")) for m, t in got.items()}
    caps = {m: [l for l in t.splitlines() if re.match(r"^C\d", l)] for m, t in got.items()}
    assert dev["c"] == dev["lvs"] and len(dev["c"]) == 6
    assert caps["c"] and not caps["lvs"]
    assert "**FLOATING" not in got["c"]
