"""Planted fault: two inputs of an asymmetric cell swapped in the layout (aoi21's
A1 with B1, mux2's S with A0) must fail the extracted-netlist simulation against the Verilog
model; the true layout must pass the same route. tt only, one ngspice run each (a few seconds)."""
import klayout.db as db
import pytest

from obpcell import spec as specification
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

CORNER = specification.corner("tt").name
# cell, the two pins swapped, an input vector where the swap must show
CASES = [("obpcell__aoi21_1", "A1", "B1", "A1=1 A2=0 B1=0: Y: the Verilog model expects 1"),
         # A0=1 A1=0 S=0 selects A0 (1); swapped, S sees 1 and A0 sees 0: X follows A1 (0)
         ("obpcell__mux2_1", "S", "A0", "A0=1 A1=0 S=0: X: the Verilog model expects 1")]


@pytest.fixture(scope="module", params=CASES, ids=[c[0] for c in CASES])
def case(request, tmp_path_factory):
    cell = request.param[0]
    work = tmp_path_factory.mktemp("fnfault")
    s = spec(cell)
    g, _ = build_cell(RuleTable(), RowTemplate(), s)
    ly = db.Layout()
    ly.dbu = 0.001
    emit(ly, cell, g)
    ly.write(str(work / "true.gds"))
    (work / "obpcell.v").write_text(views.verilog_library([s]))
    return request.param, work


def function_check(cell, gds, work):
    """Extract (R+C), simulate every input vector at tt, compare with the Verilog model."""
    s = spec(cell)
    net = extract(gds, [cell], work / "ext", "rc")[cell]
    m = cell_model(s, net)
    corner = bench.CORNERS[CORNER]
    proc = bench.FunctionProcedure()
    levels = proc.collect(m, corner, bench.simulate(m, corner, write_fet_lib(work / "fetlib"), [proc], work / "sim"))
    expected = verilog_model.simulate(work.parent / "obpcell.v", model_ports([m]), work / "verilog")
    return verilog_model.mismatches(model_ports([m])[0], CORNER, corner.vdd, levels, expected)


def test_true_layout_passes_the_function_check(case):
    (cell, _, _, _), work = case
    assert function_check(cell, work / "true.gds", work / "true") == []


def test_swapped_inputs_fail_the_function_check(case):
    (cell, a, b, vector), work = case
    f = swap_pin_labels(work / "true.gds", cell, a, b, work / "swapped.gds")
    bad = function_check(cell, f.gds, work / "swapped")
    assert bad and all(x.startswith(f"{cell} at {CORNER}") for x in bad), bad
    assert any(vector in x for x in bad), bad
