"""The CCAL gate family: registration, views, planted faults, bad input, and the schematic-level
hold check of the chosen topologies.

The sign-off itself (3 DRC engines in both contexts, LVS, LEF, redundancy, kit XOR, pin access,
pictures) runs for these cells in `tests/test_cells_signoff.py` with every other cell.
"""
import re
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from obpcell import spec
from obpcell.cells.ccal import CCAL_CELLS, CcalStageSpec
from obpcell.cells.library import CELLS, build_cell, devices, liberty_cells, signoff_cells
from obpcell.cells.row import CellFitError
from obpcell.checks.faults import cut_layer
from obpcell.checks.lefcheck import parse_lef_pins
from obpcell.flows.block.netlist import build_netlist
from obpcell.flows.cell_signoff import CCAL_VIEWS, SCHEMATICS
from obpcell.geometry import emit
from obpcell.rules import RuleTable
from obpcell.signoff import openroad_lef
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs
from obpcell.template import RowTemplate

ROOT = Path(__file__).resolve().parents[1]
NAMES = sorted(CCAL_CELLS)
FIRST = ("obpcell__ccal_inv_1", "obpcell__ccal_nand2_1", "obpcell__ccal_nor2_1", "obpcell__ccal_buf_1")
PORTS_TAIL = ["Y", "VGND", "VNB", "VPB", "VPC", "VPCB", "VPWR"]


@pytest.fixture(scope="module")
def ccal_gds(tmp_path_factory):
    """The six CCAL cells in one GDS, built here (no sign-off run needed)."""
    rt, t = RuleTable(), RowTemplate()
    ly = db.Layout()
    ly.dbu = 0.001
    geoms = {}
    for n in NAMES:
        g, w = build_cell(rt, t, CCAL_CELLS[n])
        emit(ly, n, g)
        geoms[n] = (g, w)
    path = tmp_path_factory.mktemp("ccal") / "ccal.gds"
    ly.write(str(path))
    return path, geoms


# ------------------------------------------------------------------ registration
def test_signed_off_with_the_library_but_in_no_liberty_flow():
    assert set(CCAL_CELLS) == {f"obpcell__ccal_{g}_1" for g in ("inv", "buf", "nand2", "nor2", "xor2", "xnor2")}
    assert set(CCAL_CELLS) <= set(signoff_cells()) and not set(CCAL_CELLS) & set(CELLS)
    everything = {**CELLS, **CCAL_CELLS}
    # the flows' own filter drops them even when handed a library that holds them
    assert not set(liberty_cells(everything)) & set(CCAL_CELLS)
    assert set(liberty_cells(everything)) == set(CELLS)
    masters = {i.master for i in build_netlist(everything).instances}
    assert not masters & set(CCAL_CELLS) and "obpcell__inv_1" in masters
    # ... which is what keeps them out: unfiltered, the block's cell list would take them
    assert {n for n, s in everything.items() if s.function} & set(CCAL_CELLS)


def test_characterisation_refuses_a_ccal_cell(tmp_path):
    from obpcell.flows.characterize.run import CharacterizationError, run_cells
    with pytest.raises(CharacterizationError, match="obpcell__ccal_inv_1"):
        run_cells(tmp_path, 1, ["obpcell__ccal_inv_1"])


def test_committed_liberty_lef_verilog_and_platform_hold_no_ccal_cell():
    for p in sorted((ROOT / "lib").glob("obpcell__*.lib")) + [ROOT / "lib" / f for f in ("obpcell.lef", "obpcell.v",
                                                                                            "obpcell.cdl")]:
        assert "ccal" not in p.read_text(), p
    for p in (ROOT / "flow").rglob("*"):
        if p.is_file() and p.suffix in (".mk", ".tcl", ".v", ".sdc"):
            assert "obpcell__ccal" not in p.read_text(), p


# ------------------------------------------------------------------ views
def test_power_clock_pins_are_met2_tracks_across_the_cell(regenerated, ccal_gds):
    _, geoms = ccal_gds
    t = RowTemplate()
    text = (regenerated / f"{CCAL_VIEWS}.lef").read_text()
    pins = parse_lef_pins(text)
    for n in NAMES:
        width = geoms[n][1] / 1000
        for name, track in (("VPC", t.vpc_track), ("VPCB", t.vpcb_track)):
            (p,) = [p for p in pins if p.macro == n and p.pin == name]
            y = t.track_y(track)
            assert p.layer == "met2" and tuple(round(v * 1000) for v in p.rect_um) == \
                (0, y - t.pclock_w // 2, round(width * 1000), y + t.pclock_w // 2), p
        block = re.search(rf"MACRO {n}\n(.*?)END {n}\n", text, re.S).group(1)
        for name in ("VPC", "VPCB"):
            pin = re.search(rf"PIN {name}\n(.*?)END {name}\n", block, re.S).group(1)
            assert "USE POWER ;" in pin and "SHAPE ABUTMENT ;" in pin
        # met2 carries nothing but the two tracks
        g = geoms[n][0]
        tracks = db.Region([db.Box(0, t.track_y(k) - 240, geoms[n][1], t.track_y(k) + 240)
                            for k in (t.vpc_track, t.vpcb_track)])
        assert (g.region("met2").merged() ^ tracks).is_empty(), n


def test_openroad_reads_the_ccal_lef_without_a_warning(regenerated, tmp_path):
    r = openroad_lef.read_lef(regenerated / f"{CCAL_VIEWS}.lef", tmp_path)
    assert r.problems == []
    assert {k.split("/")[0] for k in r.antenna} == set(CCAL_CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_schematic_ports_and_devices(name):
    text = (SCHEMATICS / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    ins = [p.name for p in CCAL_CELLS[name].signal_pins if p.direction == "INPUT"]
    assert ports == ins + PORTS_TAIL == [p.name for p in CCAL_CELLS[name].pins]
    body = [l for l in text.splitlines() if l.startswith("X")]
    assert len(body) == len(devices(CCAL_CELLS[name]))
    # no device touches the DC rails: every source and drain is a signal, VP/VN or a power clock
    for l in body:
        d, g, s, b = l.split()[1:5]
        assert "VPWR" not in (d, s) and "VGND" not in (d, s), l


# ------------------------------------------------------------------ planted faults (LVS)
def _lvs(gds: Path, cell: str, work: Path) -> bool:
    ref = SCHEMATICS / f"{cell}.spice"
    nets = extract(gds, [cell], work / "ext", "lvs", {cell: ref})
    return run_lvs(nets[cell], cell, ref, cell, work / "lvs").ok


@pytest.mark.parametrize("cell", ["obpcell__ccal_inv_1", "obpcell__ccal_nand2_1"])
def test_undamaged_cell_passes_lvs(ccal_gds, cell, tmp_path):
    assert _lvs(ccal_gds[0], cell, tmp_path)


@pytest.mark.parametrize("cell", ["obpcell__ccal_inv_1", "obpcell__ccal_nand2_1"])
def test_deleting_every_contact_of_the_footer_source_node_fails_lvs(ccal_gds, cell, tmp_path):
    # M2's source: the VPCB diffusion node of the footer, two licons
    gds, geoms = ccal_gds
    g = geoms[cell][0]
    diff = g.region("diff")
    node = [b for b in g.shapes["licon1"] if not (diff & db.Region(b)).is_empty()
            and any(s.contains(b.center()) for s in g.net_boxes("VPCB", "li1"))]
    assert len(node) == 2
    box = node[0] + node[1]
    f = cut_layer(gds, cell, "licon1", tuple(v / 1000 for v in (box.left, box.bottom, box.right, box.top)),
                  tmp_path / "open.gds", "footer source contacts deleted")
    assert not _lvs(f.gds, cell, tmp_path)


@pytest.mark.parametrize("cell", ["obpcell__ccal_inv_1", "obpcell__ccal_nand2_1", "obpcell__ccal_xor2_1"])
def test_cutting_vp_between_header_and_pull_up_fails_lvs(ccal_gds, cell, tmp_path):
    # VP: the header's drain joined to the pull-up by a met1 bar along the top; cut the bar
    # between the header's drain strip and the first pull-up node
    gds, geoms = ccal_gds
    g = geoms[cell][0]
    vp = g.net_boxes("VP", "met1")
    bar = max(vp, key=lambda b: b.width())
    xs = sorted({b.center().x for b in vp if b.height() > bar.height()})
    xc = (xs[0] + xs[1]) // 2
    f = cut_layer(gds, cell, "met1", ((xc - 50) / 1000, bar.bottom / 1000, (xc + 50) / 1000, bar.top / 1000),
                  tmp_path / "cut.gds", "VP cut")
    assert not _lvs(f.gds, cell, tmp_path)


# ------------------------------------------------------------------ bad input
def test_a_ccal_gate_that_does_not_fit_names_the_cell():
    rt, t = RuleTable(), RowTemplate()
    base = CCAL_CELLS["obpcell__ccal_inv_1"]
    wide = replace(base, name="obpcell__ccal_inv_wide",
                   stages=(replace(base.stages[0], w_header_um=2.5),))
    with pytest.raises(CellFitError, match="obpcell__ccal_inv_wide") as e:
        build_cell(rt, t, wide)
    assert "header" in str(e.value)
    side = replace(base, name="obpcell__ccal_inv_up", stages=(replace(base.stages[0], side="up"),))
    with pytest.raises(CellFitError, match="obpcell__ccal_inv_up"):
        build_cell(rt, t, side)
    logic = replace(base, name="obpcell__ccal_inv_fat", stages=(CcalStageSpec("A", 2.0, 1.0),))
    with pytest.raises(CellFitError, match="obpcell__ccal_inv_fat"):
        build_cell(rt, t, logic)


# ------------------------------------------------------------------ hold check (design, not the bench)
@pytest.fixture(scope="module")
def hold():
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import ccal_hold_check
    return ccal_hold_check


def test_inverter_holds_its_level_and_a_cut_vp_is_caught(hold, tmp_path):
    from obpcell.flows.characterize.models import write_fet_lib
    lib = write_fet_lib(tmp_path / "models")
    tt, f_hz = spec.corner("tt").process, spec.value("ccal.hold_check_frequency_hz")
    margin_v = spec.value("ccal.hold_margin_v")
    ok = hold.check("obpcell__ccal_inv_1", tmp_path, lib, tt, f_hz)
    assert ok["ok"], ok
    assert ok["voh_hold_min"] >= hold.MID + margin_v and ok["vol_hold_max"] <= hold.MID - margin_v
    cut = hold.check("obpcell__ccal_inv_1", tmp_path, lib, tt, f_hz, cut="VP")
    assert not cut["ok"] and any("'1' falls" in f for f in cut["fails"]), cut


def test_openroad_ties_the_power_clocks_to_special_nets(regenerated, tmp_path):
    """Two abutted CCAL inverters placed by OpenROAD: `global_connect` ties their VPC/VPCB pins to
    special POWER nets (what pdngen and the router then treat as supply wiring)."""
    import subprocess
    from obpcell.signoff.tools import executable, kit
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a; output y; wire n;\n"
        "  obpcell__ccal_inv_1 u1 (.A(a), .Y(n));\n  obpcell__ccal_inv_1 u2 (.A(n), .Y(y));\nendmodule\n")
    w = build_cell(RuleTable(), RowTemplate(), CCAL_CELLS["obpcell__ccal_inv_1"])[1] / 1000
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_lef {openroad_lef.tech_lef()}", f"read_lef {regenerated / (CCAL_VIEWS + '.lef')}",
        "read_verilog top.v", "link_design top",
        "initialize_floorplan -site obpcell_site -die_area {0 0 30 12} -core_area {2.3 4.08 27.6 8.16}",
        "place_inst -name u1 -origin {4.6 4.08} -orient R0 -status FIRM",
        f"place_inst -name u2 -origin {{{4.6 + w:.3f} 4.08}} -orient R0 -status FIRM",
        "add_global_connection -net VPC -pin_pattern {^VPC$} -power",
        "add_global_connection -net VPCB -pin_pattern {^VPCB$} -power",
        "global_connect",
        "foreach n {VPC VPCB} {",
        "  set net [[ord::get_db_block] findNet $n]",
        '  puts "NET $n [$net isSpecial] [$net getSigType] [llength [$net getITerms]]"',
        "}", ""]))
    p = subprocess.run([executable("openroad"), "-no_splash", "-no_init", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, env=kit().env())
    nets = re.findall(r"^NET (\S+) (\S+) (\S+) (\S+)$", p.stdout, re.M)
    assert nets == [("VPC", "1", "POWER", "2"), ("VPCB", "1", "POWER", "2")], p.stdout + p.stderr
    assert not re.search(r"ERROR", p.stdout + p.stderr)


def test_swapping_vpc_and_vpcb_fails_lvs(ccal_gds, tmp_path):
    # the power-clock pin labels swapped: the header then sits on VPCB and the footer on VPC
    from obpcell.checks.faults import swap_pin_labels
    cell = "obpcell__ccal_inv_1"
    f = swap_pin_labels(ccal_gds[0], cell, "VPC", "VPCB", tmp_path / "swap.gds")
    assert not _lvs(f.gds, cell, tmp_path)


def test_every_gate_holds_at_the_hold_check_corners_at_the_slowest_clock(hold, tmp_path):
    # the slowest CCAL clock is the worst for the held levels (leakage through the hold half)
    from concurrent.futures import ThreadPoolExecutor
    from obpcell.flows.characterize.models import write_fet_lib
    lib = write_fet_lib(tmp_path / "models")
    f_hz = min(spec.value("ccal.frequencies_hz"))
    margin_v = spec.value("ccal.hold_margin_v")
    jobs = [(n, c) for n in NAMES for c in hold.CORNERS]
    with ThreadPoolExecutor(3) as pool:
        res = list(pool.map(lambda j: hold.check(j[0], tmp_path, lib, j[1], f_hz), jobs))
    assert [r for r in res if not r["ok"]] == []
    assert min(r["voh_hold_min"] for r in res) >= hold.MID + margin_v
    assert max(r["vol_hold_max"] for r in res) <= hold.MID - margin_v
