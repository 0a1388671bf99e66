import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from obpcell.cells.library import CELLS, build_cell, spec
from obpcell.cells.row import CellFitError
from obpcell.cells.stage import StageSpec
from obpcell.rules import RuleTable
from obpcell.template import RowTemplate

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_cell_is_named():
    with pytest.raises(KeyError, match="unknown cell 'obpcell__nand9'"):
        spec("obpcell__nand9")


def test_unknown_cell_on_the_command_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "obpcell.flows.cell_signoff", str(tmp_path), "--cell", "obpcell__nand9"],
                       capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert p.returncode == 2 and "unknown cell 'obpcell__nand9'" in p.stderr


def test_devices_wider_than_the_cell():
    s = replace(CELLS["obpcell__inv_2"], sites=2)
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__inv_2" and "2 sites" in e.value.reason


def test_devices_taller_than_the_row():
    s = replace(CELLS["obpcell__inv_1"], name="obpcell__inv_big", stages=(StageSpec(2.5, 1.0),))
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__inv_big" and "do not fit the row" in e.value.reason


def test_logic_stage_taller_than_the_row_names_cell_and_device():
    from obpcell.cells.logic import LogicStageSpec
    s = replace(CELLS["obpcell__nand2_1"], name="obpcell__nand2_big",
                stages=(LogicStageSpec(("s", "A", "B"), 2.5, 1.0),))
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__nand2_big" and "nfet w=2.5" in e.value.reason
    assert "do not fit the row" in e.value.reason


def test_logic_stage_with_no_single_diffusion_layout_is_refused():
    # aoi221: no gate order lays both networks out as one diffusion each with one outer
    # band per row and a contact for every input
    from obpcell.cells.logic import LogicStageSpec
    s = replace(CELLS["obpcell__nand2_1"], name="obpcell__aoi221_x",
                stages=(LogicStageSpec(("p", ("s", "A1", "A2"), ("s", "B1", "B2"), "C1"), 0.65, 1.0),))
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__aoi221_x" and "no gate order" in e.value.reason


def test_link_li1_cannot_carry_goes_on_met1():
    # an output inverter this wide pulls the band towards the middle of the gap, onto the
    # nand2's B contact: the link n1 fits along neither edge of the gap, so it runs on met1
    base = CELLS["obpcell__and2_1"]
    s = replace(base, name="obpcell__and2_wide", stages=(base.stages[0], StageSpec(1.0, 1.2, gate="n1", out="X")))
    g, _ = build_cell(RuleTable(), RowTemplate(), s)
    assert g.net_boxes("n1", "met1") and g.cuts["n1"]["mcon"] == 2
    assert not build_cell(RuleTable(), RowTemplate(), base)[0].net_boxes("n1", "met1")   # and2_1 keeps its li1 link


def test_net_that_fits_neither_li1_nor_met1_names_cell_net_and_reason():
    # nand3(A, B, C) -> n1, then (A&B | C&n1) inverted: A, B and C reach both stages and n1
    # the second; four trunks do not fit the gap's met1 tracks beside each other
    from obpcell.cells.library import _multi
    from obpcell.cells.logic import LogicStageSpec as L
    s = _multi("four_nets_x", "ABC", {"X": "!((A&B)|(C&!(A&B&C)))"},
               (L(("s", "A", "B", "C"), 0.42, 0.42, out="n1"),
                L(("p", ("s", "A", "B"), ("s", "C", "n1")), 0.65, 1.3, out="X")))
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__four_nets_x"
    assert "net n1 cannot be routed on li1 or met1" in e.value.reason
    assert "li.3" in e.value.reason and "met1.2" in e.value.reason and "p-side" in e.value.reason


def test_link_clash_check_catches_li1_too_close_to_the_band():
    # planted fault: a li1 square of another net 5 nm inside li.3 of the link band of and2_1
    import klayout.db as db
    from obpcell.cells import library as lib
    from obpcell.rules import SPACE
    rt, t = RuleTable(), RowTemplate()
    g, _ = build_cell(rt, t, CELLS["obpcell__and2_1"])
    band = max((b for b in g.net_boxes("n1", "li1") if b.width() > b.height()), key=lambda b: b.width())
    assert lib._li_clash(rt, g, "n1", [band]) is None
    sp = rt.get(SPACE, "li1")
    x = band.center().x
    g.add("li1", db.Box(x, band.top + sp - 5, x + band.height(), band.top + sp - 5 + band.height()), net="planted")
    assert "li.3" in lib._li_clash(rt, g, "n1", [band])
    # and a same-net notch: two n1 bars 5 nm closer than li.3
    from obpcell.geometry import Geometry
    g2 = Geometry()
    w = band.height()
    bars = [db.Box(0, 0, 4 * sp, w), db.Box(0, w + sp - 5, 4 * sp, 2 * w + sp - 5)]
    for b in bars:
        g2.add("li1", b, net="n1")
    assert "narrower than li.3" in lib._li_clash(rt, g2, "n1", bars[:1])
    g3 = Geometry()
    for b in (bars[0], bars[1].moved(0, 5)):
        g3.add("li1", b, net="n1")
    assert lib._li_clash(rt, g3, "n1", bars[:1]) is None
