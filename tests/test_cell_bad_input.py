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
    assert list(tmp_path.iterdir()) == []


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
