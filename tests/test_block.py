"""The routed block: acceptance from its report, the generators, and planted faults."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from obpcell.flows.block import faults, merge
from obpcell.flows.block.flow import PLATFORM_DIR, parse_drt_report, platform_config, read_config_mk
from obpcell.flows.block.lvs_netlist import LvsNetlistError, parse_verilog, spice_netlist
from obpcell.flows.block.netlist import (CLOCK_BUFFER, CLOCK_PORT, PC_IN, PC_OUT, build_netlist, logic_cells,
                                         sequential_cells, verilog)
from obpcell.flows.block.run import ENGINES, run_block
from obpcell.cells.ccal import CCAL_CELLS
from obpcell.cells.library import CELLS, Pin, signoff_cells
from obpcell.checks import power_clocks
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc

from conftest import BUILD, ROOT


# ------------------------------------------------------------------ the full block (make block)
def test_block_routes_with_zero_violations(block_report):
    assert block_report["flow_ok"], block_report["flow_error"]
    assert block_report["drt_violations"] == 0, block_report["drt_by_type"]


def test_block_drc_clean_in_every_engine(block_report):
    assert set(block_report["drc"]) == set(ENGINES)
    assert {e: r for e, r in block_report["drc"].items() if r} == {}, block_report["drc_where"]


def test_block_lvs_matches_routed_netlist(block_report):
    assert block_report["lvs"] == "match", block_report["lvs_report"]


def test_every_library_cell_in_the_block_at_least_twice(block_report):
    assert {n: block_report["cells"].get(n, 0) for n in CELLS if block_report["cells"].get(n, 0) < 2} == {}


def test_block_holds_every_ccal_gate_on_special_power_clock_nets(block_report):
    """Every CCAL gate at least twice; VPC/VPCB special POWER nets with one block pin each,
    connected (check_power_grid), no shape on a VPWR/VGND shape or on each other's, every CCAL
    pin on a met2 rail of its own net (read again from OpenROAD's dump, not only the report)."""
    cells = block_report["cells"]
    assert {n: cells.get(n, 0) for n in CCAL_CELLS if cells.get(n, 0) < 2} == {}
    pc = block_report["power_clocks"]
    assert pc["cells"] == sum(cells[n] for n in CCAL_CELLS) and set(pc["masters"]) == set(CCAL_CELLS)
    assert pc["problems"] == [] and pc["straps_met3"] == 2 and pc["rails_met2"] >= 4 and pc["via2"] >= 8
    assert all(block_report["power_grid"].get(n) for n in ("VPWR", "VGND", "VPC", "VPCB")), block_report["power_grid"]
    d = power_clocks.read_dump((BUILD / "block" / "block" / "openroad" / "special_shapes.txt").read_text())
    assert power_clocks.check(d) == []
    assert {n: d.nets[n][0] for n in ("VPC", "VPCB", "VPWR", "VGND")} == \
        {"VPC": "POWER", "VPCB": "POWER", "VPWR": "POWER", "VGND": "GROUND"}
    assert [d.nets[n][2] for n in ("VPC", "VPCB")] == [1, 1]
    # the routed netlist (the LVS reference's source) carries VPC/VPCB as block ports on every CCAL gate
    routed = parse_verilog((BUILD / "block" / "block" / "openroad" / "obpcell_block.routed.v").read_text(),
                           "obpcell_block")
    assert {"VPC", "VPCB"} <= set(routed.ports)
    for i in routed.instances:
        if i.master in CCAL_CELLS:
            assert (i.conns["VPC"], i.conns["VPCB"]) == ("VPC", "VPCB"), i.name
        else:
            assert "VPC" not in i.conns.values() and "VPCB" not in i.conns.values(), i.name


def test_power_clock_check_names_a_supply_shape_on_a_rail_and_a_gate_off_its_rail(block_report):
    """Planted in the dump: a VPWR met2 box on a VPC rail, a VPCB via beside a VPC strap's,
    a CCAL pin moved one row up (a row without tracks), a VPC pin on net VPCB."""
    d = power_clocks.read_dump((BUILD / "block" / "block" / "openroad" / "special_shapes.txt").read_text())
    rail = next(s for s in d.shapes if s.net == "VPC" and s.layer == "met2" and s.box[2] - s.box[0] > 5000)
    bad = dataclasses.replace(d, shapes=d.shapes + [power_clocks.Shape("VPWR", "met2", rail.box)])
    assert any("VPC met2" in p and "touches VPWR" in p for p in power_clocks.check(bad))
    strap = next(s for s in d.shapes if s.net == "VPC" and s.layer == "met3" and s.box[3] - s.box[1] > 5000)
    x1 = strap.box[2]
    bad = dataclasses.replace(d, shapes=d.shapes + [power_clocks.Shape("VPCB", "met3", (x1, 0, x1 + 300, 300))])
    assert any("touches VPCB met3" in p for p in power_clocks.check(bad))
    p0 = d.pins[0]
    up = dataclasses.replace(p0, box=(p0.box[0], p0.box[1] + 4 * 4080, p0.box[2], p0.box[3] + 4 * 4080))
    probs = power_clocks.check(dataclasses.replace(d, pins=[up] + d.pins[1:]))
    assert probs and all(p0.inst in p and "no VPC met2 rail" in p for p in probs), probs
    wrong = dataclasses.replace(p0, net="VPCB")
    assert any(p0.inst in p and "on net VPCB" in p for p in power_clocks.check(dataclasses.replace(d, pins=[wrong])))
    assert power_clocks.check(dataclasses.replace(d, nets={k: v for k, v in d.nets.items() if k != "VPCB"}))


def test_block_report_has_figures_and_picture(block_report):
    r = block_report
    assert 60 <= r["utilisation_pct"] <= 100 and r["core_area_um2"] > 0
    assert r["wire_length_um"] > 0 and r["vias"] > 0
    assert {"openroad", "merge", "drc", "extract", "lvs"} <= set(r["stages_s"])
    assert r["openroad_stages_s"]["detailed_route"] >= 0
    png = BUILD / "reports" / "block.png"
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert (BUILD / "reports" / "block.md").is_file()


# ------------------------------------------------------------------ generators
def test_netlist_uses_every_logic_cell_twice_and_picks_up_new_cells():
    counts = build_netlist().count_by_master()
    assert {s.name for s in logic_cells()} | {s.name for s in sequential_cells()} == set(counts)
    assert min(counts.values()) >= 2
    # a cell added later (two inputs) is chained like the others, without changes here
    nand = dataclasses.replace(CELLS["obpcell__inv_1"], name="obpcell__nand2_1",
                               signal_pins=(Pin("A", "INPUT", "SIGNAL"), Pin("B", "INPUT", "SIGNAL"),
                                            Pin("Y", "OUTPUT", "SIGNAL")), function={"Y": "!(A&B)"})
    n = build_netlist({**CELLS, nand.name: nand})
    assert n.count_by_master()[nand.name] >= 2
    for i in n.instances:
        if i.master == nand.name:
            assert {p for p, _ in i.pins} == {"A", "B", "Y"}
    # every net has a driver: an input port or exactly one cell output
    v = verilog(n)
    assert "module obpcell_block" in v and v.count("obpcell__nand2_1 ") >= 2


def _drivers_and_loads(n):
    """net -> driving (instance, pin) list, net -> loading (instance, pin) list."""
    outs = {s.name: {p.name for p in s.signal_pins if p.direction == "OUTPUT"} for s in signoff_cells().values()}
    drv, load = {}, {}
    for i in n.instances:
        for pin, net in i.pins:
            (drv if pin in outs[i.master] else load).setdefault(net, []).append((i.name, pin))
    return drv, load


def test_block_flops_are_clocked_by_the_buffer_tree_and_feed_the_chains():
    """Every flop and latch at least twice; its clock (enable) on a net driven by the clock
    buffer, the buffers fed from the clock port; its clear from an input port; its Q loaded;
    every net driven once (an input port or one output)."""
    from obpcell.flows.block.run import SIZES
    n = build_netlist(**SIZES["full"])
    counts = n.count_by_master()
    flops = sequential_cells()
    assert flops and all(counts.get(s.name, 0) >= 2 for s in flops)
    drv, load = _drivers_and_loads(n)
    by_name = {i.name: i for i in n.instances}
    assert all(len(d) == 1 and net not in n.inputs for net, d in drv.items())
    assert all(net in drv or net in n.inputs for net in load)
    for i in n.instances:
        s = signoff_cells()[i.master]
        if s.sequential is None:
            continue
        pins = dict(i.pins)
        (bname, _), = drv[pins[s.sequential.clock]]
        buf = by_name[bname]
        assert buf.master == CLOCK_BUFFER
        root = dict(buf.pins)["A"]
        assert root == CLOCK_PORT or by_name[drv[root][0][0]].master == CLOCK_BUFFER
        if s.sequential.clear:
            assert pins["RESET_B"] in n.inputs
        assert load.get(pins["Q"]) or pins["Q"] in n.outputs
    # no flop pin left open
    for i in n.instances:
        assert {p.name for p in signoff_cells()[i.master].signal_pins} == {p for p, _ in i.pins}, i.name
    # the leaf buffers drive at most the fan-out asked for
    sinks = [len(load.get(net, [])) for net in {dict(b.pins)["X"] for b in n.instances if b.name.startswith("ck_")}]
    assert max(sinks) <= 8


def test_block_netlist_refuses_a_library_without_its_clock_buffer():
    lib = {k: v for k, v in CELLS.items() if k != CLOCK_BUFFER}
    with pytest.raises(ValueError, match="clock buffer"):
        build_netlist(lib)
    assert not any(CELLS[i.master].sequential for i in build_netlist(lib, flop_copies=0).instances)


def test_lvs_reference_follows_schematic_port_order_and_refuses_open_pins(tmp_path):
    v = """module top (a, y, VPWR, VGND);
 input a; output y; inout VPWR; inout VGND;
 obpcell__inv_1 u1 (.A(a), .Y(y), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
 obpcell__fill_1 f1 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
"""
    sp = spice_netlist(parse_verilog(v, "top"), ROOT / "schematics")
    assert ".subckt top a y VPWR VGND" in sp
    assert "Xu1 a y VGND VGND VPWR VPWR obpcell__inv_1" in sp
    assert ".subckt obpcell__inv_1 A Y VGND VNB VPB VPWR" in sp
    with pytest.raises(LvsNetlistError, match="f1.*VPB"):
        spice_netlist(parse_verilog(v.replace(".VPB(VPWR), .VPWR(VPWR));\nendmodule", ".VPWR(VPWR));\nendmodule"),
                                    "top"), ROOT / "schematics")


def test_platform_config_reads_our_cells_and_the_kit_tech_lef():
    cfg = platform_config()
    assert cfg["PLACE_SITE"] == "obpcell_site" and cfg["TAP_CELL_NAME"] == "obpcell__tap_2"
    assert cfg["SC_LEF"] == str(ROOT / "lib" / "obpcell.lef")
    assert cfg["TECH_LEF"].endswith("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    assert set(cfg["BLOCK_FILL_CELLS"].split()) == {n for n, s in CELLS.items() if s.kind in ("fill", "decap")}
    assert set(cfg["FILL_CELLS"].split()) == {n for n, s in CELLS.items() if s.kind == "fill"}
    assert read_config_mk("A = x\nexport B ?= $(A)/y\nB ?= z\nC += 1\nC += 2\n", {}) == \
        {"A": "x", "B": "x/y", "C": "1 2"}


def test_committed_klayout_tech_is_the_merge_settings():
    assert (PLATFORM_DIR / "obpcell.lyt").read_text() == merge.lyt_text()


def test_drt_report_counts_violations_by_type():
    rpt = ("violation type: Short\n\tsrcs: a b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
           "violation type: Short\n\tsrcs: a c\nviolation type: Metal Spacing\n")
    assert parse_drt_report(rpt) == {"Metal Spacing": 1, "Short": 2}


def test_pclock_flow_refuses_a_ccal_gate_in_a_row_without_tracks(tmp_path):
    """pclock.tcl on a tiny design: obp_pc_place puts two CCAL inverters in the power-clock rows and
    obp_pc_check passes; one of them moved to a row above the region stops the flow with its name."""
    import subprocess
    from obpcell.signoff.openroad_lef import tech_lef
    from obpcell.signoff.tools import executable, kit
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a; output y; wire n;\n"
        "  obpcell__ccal_inv_1 u1 (.A(a), .Y(n));\n  obpcell__ccal_inv_1 u2 (.A(n), .Y(y));\nendmodule\n")
    base = [f"read_lef {tech_lef()}", f"read_lef {ROOT / 'lib' / 'obpcell.lef'}",
            f"read_lef {ROOT / 'lib' / 'obpcell_ccal.lef'}", "read_verilog top.v", "link_design top",
            "initialize_floorplan -site obpcell_site -die_area {0 0 40 30} -core_area {4.14 4.08 35.88 24.48}",
            f"source {PLATFORM_DIR / 'pclock.tcl'}",
            "obp_pc_place {obpcell__fill_2 obpcell__fill_1}", "obp_pc_check", 'puts "CHECK1 ok"']
    move = ["set i [[ord::get_db_block] findInst u2]", "$i setPlacementStatus PLACED",
            "$i setLocation [lindex [$i getLocation] 0] 16320", "$i setOrient R0", "obp_pc_check", 'puts "CHECK2 ok"']
    (tmp_path / "run.tcl").write_text("\n".join(base + move) + "\n")
    p = subprocess.run([executable("openroad"), "-no_splash", "-no_init", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, env=kit().env())
    out = p.stdout + p.stderr
    assert "obp_pc_place: 2 power-clocked cells in 2 rows" in out and "CHECK1 ok" in out, out
    assert "CHECK2 ok" not in out
    assert "placed in a row without power-clock tracks: u2 (obpcell__ccal_inv_1)" in out, out


def test_full_netlist_chains_every_ccal_gate_twice_apart_from_the_cmos_cells():
    from obpcell.flows.block.run import SIZES
    n = build_netlist(**SIZES["full"])
    counts = n.count_by_master()
    assert all(counts.get(c, 0) >= 2 for c in CCAL_CELLS), counts
    pc = [i for i in n.instances if i.master in CCAL_CELLS]
    pc_out = {net for i in pc for p, net in i.pins if p == "Y"}
    # CCAL inputs from the chain's port or another CCAL output; CCAL outputs drive only CCAL gates or pc_out
    for i in pc:
        assert all(net == PC_IN or net in pc_out for p, net in i.pins if p != "Y"), i
    others = {net for i in n.instances if i.master not in CCAL_CELLS for _, net in i.pins}
    assert not others & (pc_out | {PC_IN}) and PC_OUT in pc_out and PC_IN in n.inputs
    with pytest.raises(ValueError, match="obpcell__inv_1.*not a power-clocked"):
        build_netlist(ccal_copies=1, ccal_cells={"obpcell__inv_1": CELLS["obpcell__inv_1"]})


# ------------------------------------------------------------------ planted faults
def _output_pin(cell):
    return next(p.name for p in CELLS[cell].signal_pins if p.direction == "OUTPUT")


def test_moved_output_pin_in_the_lef_fails_the_block(tmp_path, cell_signoff):
    """Output pin of inv_1 shifted 1 um left in the LEF the router reads: the LEF check names
    it; the router connects to the false pin without complaint, and LVS of the block fails
    (the output net is open in the GDS)."""
    lef = (ROOT / "lib" / "obpcell.lef").read_text()
    bad = tmp_path / "moved.lef"
    bad.write_text(faults.move_lef_pin(lef, "obpcell__inv_1", _output_pin("obpcell__inv_1"), -1.0))
    r = run_block(tmp_path, "small", "block_moved_pin", bad, threads=2)
    assert any("obpcell__inv_1" in p and "Y" in p for p in r.lef_problems), r.lef_problems
    assert r.flow_ok and r.drt_violations == 0, (r.flow_error, r.drt_by_type)
    assert r.lvs not in ("match", "not run"), r.lvs
    assert not r.ok


@pytest.fixture(scope="module")
def small_block(tmp_path_factory, cell_signoff):
    d = tmp_path_factory.mktemp("small")
    return d, run_block(d, "small", "block_small", None, threads=2)


def test_small_block_passes_with_the_true_lef(small_block):
    """The control for the moved-pin and swapped-feed faults: the small block (every CCAL gate once,
    on its power clocks) with lib/obpcell.lef passes."""
    _, r = small_block
    assert r.ok, (r.flow_error, r.drt_violations, r.drc, r.drc_where[:5], r.lvs, r.power_clocks)
    assert r.power_clocks["cells"] == len(CCAL_CELLS) and r.power_clocks["problems"] == []


def test_swapped_power_clock_feed_fails_lvs(small_block, tmp_path):
    """VPC and VPCB swapped at the feed of one power-clock row in the small block's GDS (the via2
    of each strap moved onto the other net's rail of that row): no short, no DRC rule broken,
    and LVS fails: that row's CCAL gates get their clocks the wrong way round."""
    from obpcell.signoff.magic_ext import extract
    from obpcell.signoff.netgen_lvs import run_lvs
    d, r = small_block
    work = d / "block" / "block_small"
    dump = power_clocks.read_dump((work / "openroad" / "special_shapes.txt").read_text())
    gds = tmp_path / "swap.gds"
    faults.swap_pc_feed(Path(r.gds), "obpcell_block", gds, dump)
    ref = work / "obpcell_block.lvs_ref.spice"
    spice = extract(gds, ["obpcell_block"], tmp_path / "ext", "lvs", {"obpcell_block": ref})["obpcell_block"]
    lvs = run_lvs(spice, "obpcell_block", ref, "obpcell_block", tmp_path / "lvs")
    assert lvs.verdict not in ("match", "not run"), lvs.verdict


def test_met1_spacing_fault_in_the_block_gds_fails_drc(tmp_path, block_report):
    gds = tmp_path / "fault.gds"
    bar = faults.plant_met1_gap(block_report["gds"], "obpcell_block", gds)
    box = (bar.left, bar.bottom, bar.right, bar.top)
    m = run_magic_drc(gds, "obpcell_block", tmp_path / "magic")
    k = run_klayout_drc(gds, "obpcell_block", tmp_path / "mr", "mr")
    assert any(e.rule_id == "met1.2" for e in m.errors_in(box)), m.summary()
    assert any(e.rule_id == "m1.2" for e in k.errors_in(box)), k.summary()


def _grown_library(n_gates: int) -> dict:
    """The library with n_gates extra two-input cells (copies of nand2 under new names)."""
    base = CELLS["obpcell__nand2_1"]
    extra = {f"obpcell__x{k}_1": dataclasses.replace(base, name=f"obpcell__x{k}_1") for k in range(n_gates)}
    return {**CELLS, **extra}


def _pairs(n) -> set:
    """(driver master, load master) over the nets of a netlist."""
    drv = {net: i.master for i in n.instances for p, net in i.pins if p in ("Y", "X")}
    return {(drv[net], i.master) for i in n.instances for p, net in i.pins if p not in ("Y", "X") and net in drv}


def test_full_block_size_stays_bounded_as_the_library_grows():
    """About 70 cells (60 with inputs): the full block keeps to ~800 chained cells, each cell
    still several times in it, and the chains pair many different cells."""
    from obpcell.flows.block.run import SIZES
    today = build_netlist(**SIZES["full"])
    n_now = len([s for s in logic_cells() if any(p.direction == "INPUT" for p in s.signal_pins)])
    grown = build_netlist(_grown_library(60 - n_now), **SIZES["full"])
    gates = [m for m, k in grown.count_by_master().items() if k > 2]
    assert len(gates) >= 60
    assert len(grown.instances) <= len(today.instances) + 60 + 8, len(grown.instances)
    assert min(grown.count_by_master().values()) >= 2
    assert min(grown.count_by_master()[m] for m in gates) >= SIZES["full"]["chains"]
    # without max_gates the same library would be four times larger
    assert len(build_netlist(_grown_library(44), chains=12, passes=4, min_copies=2).instances) > 2900
    # the strides give each chain its own neighbours: far more distinct pairs than cells
    assert len(_pairs(grown)) > 5 * len(gates)
