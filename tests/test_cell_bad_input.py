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


@pytest.mark.parametrize("stage, words", [
    (StageSpec(1.6, 1.0, nf=6), ("nfet w=1.6", "do not fit the row")),
    (StageSpec(0.96, 1.7, nf=6), ("pfet w=1.7", "do not fit the row")),
    (StageSpec(1.44, 1.3, nf=4), ("nfet w=1.44 um / pfet w=1.3 um (nf=4)", "fewer than 2 met1 tracks for pin A")),
    (StageSpec(0.96, 1.465, nf=0), ("nf=0",)),
])
def test_multi_finger_stage_that_does_not_fit_names_cell_and_device(stage, words, tmp_path):
    """A multi-finger inverter whose fingers are too wide for the row (or leave the gap too
    short for the pin columns) is refused with the cell, the device and the reason."""
    s = replace(CELLS["obpcell__inv_8"], name="obpcell__inv_x", stages=(stage,))
    with pytest.raises(CellFitError) as e:
        build_cell(RuleTable(), RowTemplate(), s)
    assert e.value.cell == "obpcell__inv_x"
    for w in words:
        assert w in e.value.reason


def test_widest_fingers_fit_in_both_flavours():
    """The library's wide pfet finger is the row's limit: it builds in both flavours, and 5 nm
    more on the hvt pfet crosses difftap.8 at the well edge."""
    from obpcell.cells.library import WIDE, hvt_flavour
    base = CELLS["obpcell__inv_4"]
    for sp in (base, hvt_flavour(base)):
        build_cell(RuleTable(), RowTemplate(), sp)
    st = StageSpec(WIDE[0], WIDE[1] + 0.005, nf=3, hvt=True)
    with pytest.raises(CellFitError, match="pfet w=1.47 um.*do not fit the row"):
        build_cell(RuleTable(), RowTemplate(), replace(base, name="obpcell__inv_x", stages=(st,)))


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
    from obpcell.geometry import Geometry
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


def test_off_grid_shape_stops_the_cell_with_layer_and_shape():
    # planted fault: a met1 box 2 nm off the 5 nm grid in a copy of inv_1's geometry
    import klayout.db as db
    from obpcell.cells.library import check_grid
    g, _ = build_cell(RuleTable(), RowTemplate(), CELLS["obpcell__inv_1"])
    check_grid("obpcell__inv_1", g)
    g.add("met1", db.Box(302, 1460, 902, 1600))
    with pytest.raises(CellFitError) as e:
        check_grid("obpcell__inv_1", g)
    assert e.value.cell == "obpcell__inv_1" and "met1" in e.value.reason and "off the 5 nm grid" in e.value.reason


def test_pin_moved_to_a_later_stage_when_the_first_loses_its_access_tracks():
    """fa_1 with CIN drawn in its first stage (the default wiring) leaves CIN one router access
    track; `wirings` moves it to a later stage that uses it, where the cell fits."""
    from obpcell.cells.library import _build_wired, wiring, wirings
    s = CELLS["obpcell__fa_1"]
    with pytest.raises(CellFitError) as e:
        _build_wired(RuleTable(), RowTemplate(), s, wiring(s))
    assert e.value.cell == "obpcell__fa_1" and "pin CIN 1 router access track" in e.value.reason
    ws = wirings(s)
    assert ws[0] == wiring(s) and len(ws) > 1
    build_cell(RuleTable(), RowTemplate(), s)


def test_backward_li1_link_falls_back_to_met1():
    """A logic stage whose fed input's landing lies left of the previous stage's output (g =
    nor2(n1, p) in fa_1) has no gap edge to run a li1 link along: the net goes on met1, no crash."""
    from obpcell.cells.library import _row_li_edges
    with pytest.raises(CellFitError) as e:
        _row_li_edges(RuleTable(), RowTemplate(), "obpcell__x", "n1", _fa_stage_geom(), 10_000, 10_001)
    assert e.value.cell == "obpcell__x" and "net n1" in e.value.reason
    b = CELLS["obpcell__fa_1"]
    st = list(b.stages)
    st[2] = replace(st[2], pulldown=("p", "n1", "p"))
    build_cell(RuleTable(), RowTemplate(), replace(b, stages=tuple(st)))


def _fa_stage_geom():
    from obpcell.cells.library import _draw, wiring
    s = CELLS["obpcell__fa_1"]
    return _draw(RuleTable(), RowTemplate(), s, s.stages[0], 0, wiring(s)).geom


def test_given_gate_order_is_kept_or_refused_when_it_has_no_euler_path():
    # aoi21's pull-up is (A1|A2) in series with B1: with B1 between A1 and A2 the pfets are
    # not one diffusion; A2, A1, B1 (with a spacer) is the order the planner draws
    from obpcell.cells import logic
    from obpcell.cells.logic import LogicStageSpec
    base = CELLS["obpcell__aoi21_1"]
    st = base.stages[0]
    good = replace(st, order=("A2", "A1", "B1"))
    lay, _, _ = logic.chosen(RuleTable(), RowTemplate(), "obpcell__aoi21_g", good)
    assert [g for g in lay.order if g is not None] == ["A2", "A1", "B1"]
    for order, words in ((("A1", "B1", "A2"), ("given gate order A1, B1, A2", "no Euler path")),
                         (("A1", "B1"), ("not an order of its inputs",))):
        s = replace(base, name="obpcell__aoi21_x", stages=(replace(st, order=order),))
        with pytest.raises(CellFitError) as e:
            build_cell(RuleTable(), RowTemplate(), s)
        assert e.value.cell == "obpcell__aoi21_x"
        for w in words:
            assert w in e.value.reason
