"""Synthesis onto a Liberty (obpcell/synth): the kit mapping of both test designs is proved
equal and simulates clean; a swapped cell fails both checks; a foreign cell stops with its
name; obpcell is mapped as soon as its Liberty holds enough cells, else skipped with a reason."""
import re
from pathlib import Path

import pytest

from obpcell.flows.synth import cells as C
from obpcell.flows.synth import faults, flow, library, report
from obpcell.flows.synth.netlist import NetlistError, check_cells, instances
from obpcell.flows.synth.run import DESIGNS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def kit():
    lib = library.kit_hd()
    return lib, C.read_cells(lib.liberty)


def liberty_subset(text: str, keep: set[str]) -> str:
    """The Liberty header and only the named cell groups (a run-time copy for tests)."""
    first = re.search(r"^\s*cell\s*\(", text, re.M).start()
    out = [text[:first]]
    for m in re.finditer(r"^\s*cell\s*\(\s*\"?([\w$]+)", text, re.M):
        if m.group(1) not in keep:
            continue
        depth = 0
        for b in re.finditer(r"[{}]", text[m.start():]):
            depth += 1 if b.group() == "{" else -1
            if depth == 0:
                out.append(text[m.start():m.start() + b.end()] + "\n")
                break
    return "".join(out) + "}\n"


def kit_subset(tmp_path: Path, kit_lib: library.CellLibrary, names: list[str]) -> library.CellLibrary:
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "subset.lib"
    path.write_text(liberty_subset(kit_lib.liberty.read_text(), {f"sky130_fd_sc_hd__{n}" for n in names}))
    return library.CellLibrary("kit_subset", path, kit_lib.sim_models, kit_lib.sim_defines,
                               kit_lib.sat_models, kit_lib.sat_defines)


# ------------------------------------------------------------------ the kit mapping
@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_kit_mapping_is_equal_and_simulates(kit, tmp_path, design):
    lib, cells = kit
    r = flow.run_design(DESIGNS[design], design, lib, cells, tmp_path)
    assert not r.error, r.error
    assert r.proof_ok is True and r.proof_detail == "SUCCESS"
    assert r.sim_mismatches == 0 and r.sim_exhaustive
    assert r.sim_vectors == {"addcmp8": 1 << 16, "mult4x4": 1 << 8}[design]
    assert r.cells > 10 and r.area_um2 > 0 and 0 < r.delay_ns < 10
    assert all(cells.cells[c].kind == "logic" for c in r.cells_by_type)
    text = (tmp_path / f"{design}_mapped.v").read_text()
    assert "assign" not in text and len(instances(text)) == r.cells


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_swapped_cell_fails_proof_and_simulation(kit, tmp_path, design):
    lib, cells = kit
    mapping = flow.synthesise(DESIGNS[design], design, lib, cells, tmp_path / "good")
    bad = tmp_path / f"{design}_swapped.v"
    inst, new = faults.swap_one_cell(mapping.netlist, bad, cells)
    assert new != inst.cell
    r = flow.run_design(DESIGNS[design], design, lib, cells, tmp_path / "bad", netlist=bad)
    assert not r.error, r.error
    assert r.proof_ok is False and "in_" in r.proof_detail      # a counterexample is shown
    assert r.sim_mismatches > 0 and r.sim_first[0].startswith("MISMATCH")
    assert not r.ok


def test_and_swapped_for_or(kit, tmp_path):
    """The multiplier's kit mapping holds an AND; the fault turns it into an OR."""
    lib, cells = kit
    mapping = flow.synthesise(DESIGNS["mult4x4"], "mult4x4", lib, cells, tmp_path)
    inst, new = faults.swap_candidate(mapping.netlist.read_text(), cells)
    assert "and2" in inst.cell and "or2" in new


def test_foreign_cell_stops_with_its_name(kit, tmp_path):
    lib, cells = kit
    mapping = flow.synthesise(DESIGNS["addcmp8"], "addcmp8", lib, cells, tmp_path / "good")
    bad = tmp_path / "foreign.v"
    inst = faults.foreign_cell(mapping.netlist, bad, "sky130_fd_sc_ls__nand2_1")
    r = flow.run_design(DESIGNS["addcmp8"], "addcmp8", lib, cells, tmp_path / "bad", netlist=bad)
    assert "cell sky130_fd_sc_ls__nand2_1" in r.error and inst.name in r.error and "not in the Liberty" in r.error
    assert r.proof_ok is None and r.sim_mismatches is None and not r.ok


def test_cell_without_verilog_model_is_named(kit, tmp_path):
    lib, cells = kit
    mapping = flow.synthesise(DESIGNS["mult4x4"], "mult4x4", lib, cells, tmp_path)
    used = sorted({i.cell for i in instances(mapping.netlist.read_text())})
    with pytest.raises(NetlistError, match=f"cell {used[0]} .*no Verilog model"):
        check_cells(mapping.netlist, cells, set(used[1:]))


def test_physical_cell_in_netlist_is_named(kit, tmp_path):
    lib, cells = kit
    mapping = flow.synthesise(DESIGNS["mult4x4"], "mult4x4", lib, cells, tmp_path)
    bad = tmp_path / "iso.v"
    faults.foreign_cell(mapping.netlist, bad, "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    with pytest.raises(NetlistError, match="lpflow_isobufsrc_1 .*special cell"):
        check_cells(bad, cells, {"sky130_fd_sc_hd__lpflow_isobufsrc_1"} | set(mapping.cells_by_type))


def test_sequential_rtl_is_refused(kit, tmp_path):
    lib, cells = kit
    rtl = tmp_path / "reg8.v"
    rtl.write_text("module reg8(input clk, input [7:0] d, output reg [7:0] q);\n"
                   "  always @(posedge clk) q <= d;\nendmodule\n")
    with pytest.raises(flow.SynthError, match=r"reg8 on sky130_fd_sc_hd: step map: .*\$_DFF"):
        flow.synthesise(rtl, "reg8", lib, cells, tmp_path / "w")


# ------------------------------------------------------------------ the library's cells
def test_dont_use_is_computed(kit):
    _, cells = kit
    kinds = {c.name.split("__")[1]: c.kind for c in cells.cells.values()}
    assert kinds["conb_1"] == "tie" and kinds["decap_3"] == "physical" and kinds["diode_2"] == "physical"
    assert kinds["lpflow_isobufsrc_1"] == "special" and kinds["lpflow_clkinvkapwr_1"] == "special"
    assert kinds["nand2_1"] == "logic" and kinds["dfxtp_1"] == "sequential"
    assert cells.tie("1") == ("sky130_fd_sc_hd__conb_1", "HI") and cells.tie("0") == ("sky130_fd_sc_hd__conb_1", "LO")
    obp = C.read_cells(library.obpcell().liberty)
    dont = {c.name for c in obp.dont_use}
    assert {"obpcell__tap_2", "obpcell__fill_1", "obpcell__decap_7", "obpcell__tiehi_1"} <= dont
    assert not dont & {c.name for c in obp.of_kind("logic")}


def test_post_classes():
    tt = lambda f, ins: C.post_classes(C.truth_table(f, ins), len(ins))
    assert tt("!(A&B)", ("A", "B")) == set()
    assert tt("(A&B)", ("A", "B")) == {"0-preserving", "1-preserving", "monotone"}
    assert tt("!A", ("A",)) == {"self-dual", "affine"}
    assert tt("(A^B)", ("A", "B")) == {"0-preserving", "affine"}


def test_enough_cells_decision(kit, tmp_path):
    """Inverters and buffers are not enough (a clean reason); without a buffer ABC would die;
    inv + buf + nand2 + tie is enough, and the tiny library maps, proves and simulates."""
    kit_lib, _ = kit
    small = kit_subset(tmp_path / "a", kit_lib, ["inv_1", "buf_1", "conb_1"])
    why = C.why_not_enough(C.read_cells(small.liberty))
    assert why and "not functionally complete" in why and "sky130_fd_sc_hd__inv_1" in why
    nobuf = kit_subset(tmp_path / "b", kit_lib, ["inv_1", "nand2_1"])
    assert "no buffer" in C.why_not_enough(C.read_cells(nobuf.liberty))
    enough = kit_subset(tmp_path / "c", kit_lib, ["inv_1", "buf_1", "nand2_1", "conb_1", "decap_3"])
    cells = C.read_cells(enough.liberty)
    assert C.why_not_enough(cells) is None
    r = flow.run_design(DESIGNS["mult4x4"], "mult4x4", enough, cells, tmp_path / "c" / "w")
    assert r.ok, r.error
    assert set(r.cells_by_type) <= {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"}


def test_obpcell_maps_once_it_has_enough_cells(tmp_path):
    """Skipped with a reason while the logic set is incomplete; mapped and checked once it is."""
    lib = library.obpcell()
    cells = C.read_cells(lib.liberty)
    why = C.why_not_enough(cells)
    if why:
        assert lib.liberty.name in why and ("not functionally complete" in why or "no buffer" in why)
        return
    for design, rtl in DESIGNS.items():
        r = flow.run_design(rtl, design, lib, cells, tmp_path / design)
        assert r.ok, r.error or r.proof_detail


def test_report_ratio_columns():
    kit_r = flow.DesignResult("addcmp8", "sky130_fd_sc_hd", cells=40, area_um2=300.0, delay_ns=2.0, proof_ok=True,
                              sim_mismatches=0)
    ours = flow.DesignResult("addcmp8", "obpcell", cells=50, area_um2=450.0, delay_ns=2.2, proof_ok=True,
                             sim_mismatches=0)
    rows = report.comparison_table([kit_r, ours], "obpcell", "sky130_fd_sc_hd", None)
    assert "| 1.50x | 1.10x |" in rows[-1]
    rows = report.comparison_table([kit_r], "obpcell", "sky130_fd_sc_hd", "not enough cells")
    assert "skipped" in rows[-1]


def test_timing_stops_on_a_cell_the_liberty_lacks(kit, tmp_path):
    """OpenSTA only warns when a netlist cell is missing from its Liberty; the step stops."""
    kit_lib, cells = kit
    mapping = flow.synthesise(DESIGNS["mult4x4"], "mult4x4", kit_lib, cells, tmp_path / "w")
    small = kit_subset(tmp_path / "s", kit_lib, ["inv_1", "buf_1", "nand2_1"])
    with pytest.raises(flow.SynthError, match="mult4x4 on kit_subset: step timing: .*Warning"):
        flow.critical_path(mapping, small, tmp_path / "t")
