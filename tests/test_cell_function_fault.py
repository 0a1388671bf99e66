"""Planted fault of the issue: two inputs of an asymmetric cell swapped in the layout (aoi21's
A1 with B1) must fail the extracted-netlist simulation against the Verilog model; the true
layout must pass the same route. tt only, one ngspice run each (a few seconds)."""
import klayout.db as db
import pytest

from obpcell.cells.library import build_cell, spec
from obpcell.checks.faults import swap_pin_labels
from obpcell.flows.characterize import bench, verilog_model
from obpcell.flows.characterize.models import write_fet_lib
from obpcell.flows.characterize.run import cell_model, model_ports
from obpcell.geometry import emit
from obpcell.rules import RuleTable
from obpcell.signoff.magic_ext import extract
from obpcell.template import RowTemplate
from obpcell.views import abstract as views

CELL = "obpcell__aoi21_1"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def true_layout(tmp_path_factory):
    work = tmp_path_factory.mktemp("fnfault")
    s = spec(CELL)
    g, _ = build_cell(RuleTable(), RowTemplate(), s)
    ly = db.Layout()
    ly.dbu = 0.001
    emit(ly, CELL, g)
    ly.write(str(work / "true.gds"))
    (work / "obpcell.v").write_text(views.verilog_library([s]))
    return work


def function_check(gds, work):
    """Extract (R+C), simulate every input vector at tt, compare with the Verilog model."""
    s = spec(CELL)
    net = extract(gds, [CELL], work / "ext", "rc")[CELL]
    m = cell_model(s, net)
    corner = bench.CORNERS[CORNER]
    proc = bench.FunctionProcedure()
    levels = proc.collect(m, corner, bench.simulate(m, corner, write_fet_lib(work / "fetlib"), [proc], work / "sim"))
    expected = verilog_model.simulate(work.parent / "obpcell.v", model_ports([m]), work / "verilog")
    return verilog_model.mismatches(model_ports([m])[0], CORNER, corner.vdd, levels, expected)


def test_true_aoi21_passes_the_function_check(true_layout):
    assert function_check(true_layout / "true.gds", true_layout / "true") == []


def test_swapped_inputs_fail_the_function_check(true_layout):
    f = swap_pin_labels(true_layout / "true.gds", CELL, "A1", "B1", true_layout / "swapped.gds")
    bad = function_check(f.gds, true_layout / "swapped")
    assert bad and all(b.startswith(f"{CELL} at {CORNER}") for b in bad), bad
    # A1=1 A2=0 B1=0: the true cell holds Y at 1; with A1 and B1 swapped it pulls Y to 0
    assert any("A1=1 A2=0 B1=0: Y: the Verilog model expects 1" in b for b in bad), bad
