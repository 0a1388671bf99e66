"""ORFS's gcd on the obpcell platform and on the kit (make gcd): acceptance from the report,
the platform's cell names, the test bench, and planted faults."""
from __future__ import annotations

import json
import shutil
import subprocess

import pytest

from obpcell.cells.library import CELLS
from obpcell.flows.block.flow import platform_config
from obpcell.flows.gcd import sim
from obpcell.flows.gcd.orfs import OrfsRun, run_orfs, stage_times
from obpcell.flows.gcd.platform import check_config, check_map, check_platform, check_post_route_fill
from obpcell.flows.gcd.run import ENGINES

from conftest import BUILD, ROOT


# ------------------------------------------------------------------ the platform
def test_platform_names_only_cells_and_pins_of_the_library():
    assert check_platform() == []
    cfg = platform_config()
    assert cfg["CTS_BUF_LIST"] == "obpcell__clkbuf_4"
    assert cfg["LATCH_MAP_FILE"].endswith("cells_latch.v")


def test_platform_check_catches_misspelt_cells_and_usable_physical_cells():
    cfg = platform_config()
    bad = dict(cfg, TIEHI_CELL_AND_PORT="obpcell__tiehi_1 H", CTS_BUF_LIST="obpcell__clkbuf_9 obpcell__inv_1",
               DONT_USE_CELLS=cfg["DONT_USE_CELLS"].replace("obpcell__decap_7", ""))
    problems = check_config(bad)
    assert "TIEHI_CELL_AND_PORT: obpcell__tiehi_1 has no pin H" in problems
    assert "CTS_BUF_LIST: no cell obpcell__clkbuf_9" in problems
    assert any(p.startswith("CTS_BUF_LIST: obpcell__inv_1 is not a buffer") for p in problems)
    assert "DONT_USE_CELLS: physical cell obpcell__decap_7 may be used for logic" in problems
    lef = (ROOT / "lib" / "obpcell.lef").read_text()
    assert check_post_route_fill(cfg, lef) == []
    assert check_post_route_fill(dict(cfg, FILL_CELLS="obpcell__decap_7 obpcell__fill_1"), lef) == \
        ["FILL_CELLS: obpcell__decap_7 has met1 besides its rails (ORFS fills after routing)"]
    latch = (ROOT / "flow" / "platform" / "obpcell" / "cells_latch.v").read_text()
    assert check_map(latch.replace(".GATE(E)", ".G(E)")) == ["map: obpcell__dlxtp_1 has no pin G"]


def test_preflight_refuses_a_liberty_without_flops(tmp_path):
    from obpcell.flows.gcd.run import preflight
    cfg = platform_config()
    lib = tmp_path / "noflops.lib"
    lib.write_text("library (x) {\n  cell (obpcell__inv_1) {\n  }\n}\n")
    gds = tmp_path / "cells.gds"
    gds.write_bytes(b"")
    problems = preflight(dict(cfg, LIB_FILES=str(lib), GDS_FILES=str(gds)))
    assert problems == [f"LIB_FILES: no flip-flop (ff group) in {lib}: characterise the flops first"]
    lib.write_text("library (x) {\n  cell (obpcell__dfxtp_1) {\n    ff (IQ, IQN) {\n    }\n  }\n}\n")
    assert preflight(dict(cfg, LIB_FILES=str(lib), GDS_FILES=str(gds))) == []
    assert preflight(dict(cfg, LIB_FILES=str(lib), GDS_FILES=str(tmp_path / "none.gds")))[0].startswith("GDS_FILES")


def test_latch_map_puts_both_latch_polarities_on_dlxtp(tmp_path):
    """Yosys maps a positive and a negative latch with the platform's LATCH_MAP_FILE."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.skip("yosys not on PATH")
    rtl = ("module lat(input d, e, output reg q, output reg qn);\n"
           "always @* if (e) q = d;\nalways @* if (!e) qn = d;\nendmodule\n")
    (tmp_path / "lat.v").write_text(rtl)
    latch_map = ROOT / "flow" / "platform" / "obpcell" / "cells_latch.v"
    script = f"read_verilog {tmp_path / 'lat.v'}; synth -top lat; techmap -map {latch_map}; opt_clean; stat"
    p = subprocess.run([yosys, "-p", script], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    stat = p.stdout.split("Printing statistics")[-1]
    assert "2   obpcell__dlxtp_1" in stat and "1   obpcell__inv_1" in stat, stat
    assert "$_DLATCH" not in stat
    assert "obpcell__dlxtp_1" in CELLS


# ------------------------------------------------------------------ the netlist edits and the bench
def test_orfs_stage_table_and_cell_area_exclude_fill_and_taps():
    log = ("Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)\n"
           "1_2_yosys                          2             42 22e3fc99f6324526ccf5\n"
           "5_2_route                         22            558 b21aaab9daf518460da7\n"
           "Total                             45            558                     \n")
    assert stage_times(log) == {"1_2_yosys": 2.0, "5_2_route": 22.0, "Total": 45.0}
    r = OrfsRun("x", "/nonexistent", instances_by_class={"fill_cell": 100.0, "tap_cell": 10.0,
                                                           "sequential_cell": 5.0, "inverter": 1.5})
    assert r.cell_area_um2 == 6.5


def test_orfs_runs_as_a_make_of_its_own(tmp_path, monkeypatch):
    """Under `make test` (-j4) the parent's job server and flags reach the flow's subprocesses;
    ORFS given them ran its floorplan steps out of order and stopped at once (a CI run)."""
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("all:\n\t@echo \"flags=[$$MAKEFLAGS] level=[$$MAKELEVEL]\" > $(WORK_HOME)/seen.txt\n")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    monkeypatch.setenv("MAKEFLAGS", "-j4 --jobserver-auth=fifo:/nonexistent")
    monkeypatch.setenv("MAKELEVEL", "3")
    work = tmp_path / "work"
    run_orfs("x", tmp_path / "config.mk", work, {}, {}, cores=1)
    seen = (work / "seen.txt").read_text()
    assert "jobserver" not in seen and "-j4" not in seen, seen
    assert "level=[1]" in seen, seen  # a top-level make's recipe, not level 4


def test_bench_passes_the_rtl_and_fails_a_broken_copy(tmp_path):
    """The bench checks the RTL against its own gcd; a copy of the RTL whose subtraction is
    an addition fails it (the copy lives in tmp_path only)."""
    ok = sim.simulate(None, [], tmp_path, "rtl")
    assert ok.ok, ok.verdict
    text = sim.rtl().read_text()
    assert text.count("out = (in0-in1);") == 1
    bad_rtl = tmp_path / "gcd_bad.v"
    broken = text.replace("out = (in0-in1);", "out = (in0+in1);")
    bad_rtl.write_text(broken)
    orig = sim.rtl
    try:
        sim.rtl = lambda: bad_rtl
        bad = sim.simulate(None, [], tmp_path, "rtl_bad")
    finally:
        sim.rtl = orig
    assert not bad.ok and bad.verdict.startswith("GCD_TB FAIL"), bad.verdict


def test_swap_flop_inputs_and_rename_top():
    v = ("module gcd (a, b, c, clk);\n"
         " obpcell__dfxtp_1 \\x[0]$_DFF_P_  (.CLK(clk),\n    .D(a),\n    .Q(q0));\n"
         " obpcell__inv_1 u (.A(b), .Y(c));\n"
         " obpcell__dfxtp_1 \\x[1]$_DFFE_PP_  (.CLK(clk),\n    .D(b),\n    .Q(q1));\n"
         "endmodule\n")
    out, names = sim.swap_flop_inputs(v)
    assert names == ("\\x[0]$_DFF_P_", "\\x[1]$_DFFE_PP_")
    assert ".D(b),\n    .Q(q0)" in out and ".D(a),\n    .Q(q1)" in out and ".A(b), .Y(c)" in out
    assert sim.rename_top(v).startswith("module gcd_gl (")
    with pytest.raises(sim.SimError):
        sim.rename_top("module other (a);\nendmodule\n")


# ------------------------------------------------------------------ make gcd
@pytest.fixture(scope="session")
def gcd_report() -> dict:
    from conftest import _fresh_report
    from obpcell.flows.gcd.run import run_gcd
    return _fresh_report(BUILD / "reports" / "gcd.json", lambda: run_gcd(BUILD),
                         sources=("obpcell", "schematics", "flow", "lib", "tests/cases"))


def test_gcd_routes_drc_clean_and_simulates(gcd_report):
    o = gcd_report["obpcell"]
    assert o["ok"], o["error"]
    assert o["drt_violations"] == 0
    assert set(gcd_report["drc"]) == set(ENGINES)
    assert {e: r for e, r in gcd_report["drc"].items() if r} == {}
    assert gcd_report["sim"] == {"obpcell": gcd_report["sim"]["obpcell"], "sky130hd": gcd_report["sim"]["sky130hd"]}
    assert all(v.startswith("GCD_TB PASS") for v in gcd_report["sim"].values()), gcd_report["sim"]
    assert gcd_report["sky130hd"]["ok"], gcd_report["sky130hd"]["error"]


def test_gcd_report_has_the_figures_and_ratios(gcd_report):
    for run in ("obpcell", "sky130hd"):
        r = gcd_report[run]
        assert r["cell_area_um2"] > 0 and r["core_area_um2"] > r["cell_area_um2"]
        assert r["worst_setup_slack_ns"] is not None and r["total_power_w"] > 0 and r["wall_s"] > 0
        assert r["instances_by_class"].get("sequential_cell", 0) > 0
    md = (BUILD / "reports" / "gcd.md").read_text()
    ratio = gcd_report["obpcell"]["cell_area_um2"] / gcd_report["sky130hd"]["cell_area_um2"]
    assert f"| {ratio:.2f} |" in md


def test_routed_obpcell_netlist_uses_our_flops_and_no_kit_cell(gcd_report):
    v = (OrfsRun("obpcell", gcd_report["obpcell"]["work_home"]).dir("results") / "6_final.v").read_text()
    assert "sky130_fd_sc_hd__" not in v
    flops = {n for n, s in CELLS.items() if s.sequential is not None}
    assert any(f"{n} " in v for n in flops)


def test_swapped_flop_input_fails_the_gate_level_simulation(gcd_report, tmp_path):
    gl = OrfsRun("obpcell", gcd_report["obpcell"]["work_home"]).dir("results") / "6_final.v"
    bad_text, names = sim.swap_flop_inputs(gl.read_text())
    bad = tmp_path / "swapped.v"
    bad.write_text(bad_text)
    r = sim.simulate(bad, [sim.OBP_MODELS], tmp_path, "swapped")
    assert not r.ok and r.verdict.startswith("GCD_TB FAIL"), (names, r.verdict)
    good = sim.simulate(gl, [sim.OBP_MODELS], tmp_path, "control")
    assert good.ok, good.verdict
