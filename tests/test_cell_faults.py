"""Planted faults on copies of row cells: each must be caught by the check it targets."""
import re

import klayout.db as db
import pytest

from obpcell.checks import kitxor

from obpcell.checks import lefcheck

from obpcell.views import abstract as views
from obpcell.cells.library import build_cell, spec
from obpcell.flows.cell_signoff import SCHEMATICS
from obpcell.checks.faults import delete_cuts_under_label, narrow_spacing, strap_over_pin
from obpcell.rules import RuleTable
from obpcell.signoff.pin_access import MIN_ON_GRID, run_pin_access
from obpcell.signoff.tools import kit
from obpcell.template import RowTemplate
from obpcell.signoff.drc_result import boxes_touch
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs


@pytest.fixture(scope="module")
def li_fault(cell_build, tmp_path_factory):
    # buf_2: bring the input pin column and the next li1 column to 5 nm below li.3
    # (met1 outside the rails is only the source straps, merged with the rails)
    out = tmp_path_factory.mktemp("cellfault") / "li.gds"
    return narrow_spacing(cell_build / "obpcell.gds", "obpcell__buf_2", "li1", RuleTable(), out)


@pytest.mark.parametrize("engine", ["magic", "mr", "lydrc_feol"])
def test_cell_spacing_fault_caught(li_fault, engine, tmp_path):
    res = run_magic_drc(li_fault.gds, li_fault.cell, tmp_path) if engine == "magic" else \
        run_klayout_drc(li_fault.gds, li_fault.cell, tmp_path, engine)
    rule = {"magic": "li.3", "mr": "li.3", "lydrc_feol": "li.3"}[engine]
    assert any(e.rule_id == rule and boxes_touch(e.box_um, li_fault.box_um) for e in res.errors), res.by_rule()


def test_deleting_the_only_contact_of_a_diffusion_node_fails_lvs(cell_build, tmp_path):
    # tiehi: the nfet source is the cell's one VGND diffusion node and has one licon
    cell = "obpcell__tiehi_1"
    f = delete_cuts_under_label(cell_build / "obpcell.gds", cell, "VGND", "licon1", tmp_path / "open.gds")
    ref = SCHEMATICS / f"{cell}.spice"
    nets = extract(f.gds, [cell], tmp_path / "ext", "lvs", {cell: ref})
    r = run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs")
    assert not r.ok, r
    # and the undamaged cell passes the same route
    nets = extract(cell_build / "obpcell.gds", [cell], tmp_path / "ext0", "lvs", {cell: ref})
    assert run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs0").ok


def test_moved_lef_pin_fails_the_lef_check(cell_build):
    lef = (cell_build / "views" / "obpcell.lef").read_text()
    layout = db.Layout()
    layout.read(str(cell_build / "obpcell.gds"))
    assert lefcheck.check(lef, layout) == []
    # move the first RECT of pin A of inv_1 up by 1 um, off its li1 shape
    m = re.search(r"(MACRO obpcell__inv_1.*?PIN A.*?RECT )(\S+) (\S+) (\S+) (\S+)", lef, re.S)
    moved = lef[:m.start(2)] + f"{m.group(2)} {float(m.group(3)) + 1:.3f} {m.group(4)} {float(m.group(5)) + 1:.3f}" \
        + lef[m.end(5):]
    problems = lefcheck.check(moved, layout)
    assert len(problems) == 1 and problems[0].startswith("obpcell__inv_1/A")


def test_kit_xor_finds_a_copied_kit_cell():
    gds, _ = kitxor.kit_paths()
    kit = db.Layout()
    kit.read(str(gds))
    ours = db.Layout()
    ours.dbu = kit.dbu
    c = ours.create_cell("looks_like_inv_1")
    c.copy_tree(kit.cell("sky130_fd_sc_hd__inv_1"))
    (v,) = kitxor.compare(ours, {"looks_like_inv_1": 1380})
    assert not v.ok and "sky130_fd_sc_hd__inv_1" in v.equal


def test_strap_over_the_output_pin_fails_pin_access(tmp_path):
    # inv_1 with a met1 box over its whole Y li1 shape (the old output strap), beside the real inv_1
    rt, t = RuleTable(), RowTemplate()
    good = (spec("obpcell__inv_1"), *build_cell(rt, t, spec("obpcell__inv_1")))
    fault = strap_over_pin(rt, t, "obpcell__inv_1", "Y")
    lef = tmp_path / "fault.lef"
    lef.write_text(views.lef_library([good, fault], t))
    cells = [good[0].name, fault[0].name]
    res = run_pin_access(kit().tech_lef, lef, cells, tmp_path / "pa")
    bad = {(r.orient, r.pin): r for r in res if r.cell == "obpcell__inv_1_fault"}
    assert set(bad) == {(o, p) for o in ("R0", "MX") for p in ("A", "Y")}
    for orient in ("R0", "MX"):
        y = bad[(orient, "Y")]
        assert not y.ok and (y.error.startswith("DRT-0073") or y.on_grid < MIN_ON_GRID), y
        assert y.problem().startswith(f"obpcell__inv_1_fault {orient} pin Y:")
    # and the undamaged cell passes in the same run
    assert [r.problem() for r in res if r.cell == "obpcell__inv_1" and not r.ok] == []


@pytest.mark.parametrize("cell", ["obpcell__nand2_1", "obpcell__nor2_1", "obpcell__nand3_1"])
def test_cutting_the_inner_node_of_a_series_stack_fails_lvs(cell_build, cell, tmp_path):
    from obpcell.checks.faults import cut_series_node
    f = cut_series_node(cell_build / "obpcell.gds", cell, tmp_path / "cut.gds")
    ref = SCHEMATICS / f"{cell}.spice"
    nets = extract(f.gds, [cell], tmp_path / "ext", "lvs", {cell: ref})
    assert not run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs").ok
    nets = extract(cell_build / "obpcell.gds", [cell], tmp_path / "ext0", "lvs", {cell: ref})
    assert run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs0").ok


@pytest.mark.parametrize("cell, net", [("obpcell__aoi21_1", "pn_0"), ("obpcell__nand2_2", "nn_0")])
def test_cutting_the_outer_band_of_an_internal_node_fails_lvs(cell_build, cell, net, tmp_path):
    # the li1 band outside the diffusion joins the visits of one internal node (aoi21: the
    # pull-up node between A1 || A2 and B1; nand2_2: the node between the A and B fingers);
    # cut between its first two visits, the node splits in two
    from obpcell.checks.faults import cut_layer
    g, _ = build_cell(RuleTable(), RowTemplate(), spec(cell))
    boxes = g.net_boxes(net, "li1")
    band = max(boxes, key=lambda b: b.width())
    xs = sorted({b.center().x for b in boxes if b is not band})
    assert len(xs) >= 2 and band.width() > xs[1] - xs[0]
    xc, half = (xs[0] + xs[1]) // 2, 50
    f = cut_layer(cell_build / "obpcell.gds", cell, "li1",
                  ((xc - half) / 1000, band.bottom / 1000, (xc + half) / 1000, band.top / 1000),
                  tmp_path / "cut.gds", "outer band cut")
    ref = SCHEMATICS / f"{cell}.spice"
    nets = extract(f.gds, [cell], tmp_path / "ext", "lvs", {cell: ref})
    assert not run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs").ok
    nets = extract(cell_build / "obpcell.gds", [cell], tmp_path / "ext0", "lvs", {cell: ref})
    assert run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs0").ok


@pytest.mark.parametrize("cell, net, gap", [
    ("obpcell__dfxtp_1", "qb", -1),     # the store: qb back to the qs stage
    ("obpcell__dfxtp_1", "n2", -1),     # the n1/n2 pair: n2 back to the n1 (and n3) stage
    ("obpcell__dlxtp_1", "qs", -1),     # the latch's store: qs back to the qb stage
])
def test_cutting_a_storage_loop_wire_of_a_flop_fails_lvs(cell_build, cell, net, gap, tmp_path):
    # the met1 trunk that closes a cross-coupled pair, cut between two of its mcon pads
    # (`gap` indexes the gaps between neighbouring pads, -1 the rightmost): the driver and the gate it feeds
    # back part, which LVS must see
    from obpcell.checks.faults import cut_layer
    g, _ = build_cell(RuleTable(), RowTemplate(), spec(cell))
    boxes = g.net_boxes(net, "met1")
    trunk = max(boxes, key=lambda b: b.width())
    xs = sorted(b.center().x for b in boxes if b is not trunk)
    assert len(xs) >= 2 and trunk.left <= xs[0] and xs[-1] <= trunk.right
    a, b = list(zip(xs, xs[1:]))[gap]
    xc, half = (a + b) // 2, 50
    f = cut_layer(cell_build / "obpcell.gds", cell, "met1",
                  ((xc - half) / 1000, trunk.bottom / 1000, (xc + half) / 1000, trunk.top / 1000),
                  tmp_path / "cut.gds", f"{net} trunk cut")
    ref = SCHEMATICS / f"{cell}.spice"
    nets = extract(f.gds, [cell], tmp_path / "ext", "lvs", {cell: ref})
    assert not run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs").ok
    nets = extract(cell_build / "obpcell.gds", [cell], tmp_path / "ext0", "lvs", {cell: ref})
    assert run_lvs(nets[cell], cell, ref, cell, tmp_path / "lvs0").ok
