"""Acceptance of the row cells: the eight sign-off steps and the DC checks, every cell."""
import pytest

from obpcell import spec as specification
from obpcell.cells.library import signoff_cells
from obpcell.flows.cell_signoff import CONTEXTS, DRC_ERRORS_MAX, ENGINES, LVS_VERDICT, SINGLE_CUTS_MAX
from obpcell.flows.characterize.dc import LEAKAGE_LIMIT_A, TIE_TOLERANCE_V
from obpcell.signoff.pin_access import MIN_ON_GRID, ORIENTS

CELLS = signoff_cells()     # the CCAL family too: signed off like every cell
NAMES = sorted(CELLS)


def result(data, name):
    return next(c for c in data["cells"] if c["name"] == name)


def test_every_cell_is_reported(cell_signoff):
    assert sorted(c["name"] for c in cell_signoff["cells"]) == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean_between_taps_and_in_the_array(cell_signoff, name):
    r = result(cell_signoff, name)
    keys = {f"{c}/{e}" for c in CONTEXTS for e in ENGINES}
    assert set(r["drc"]) == keys
    assert {k: v for k, v in r["drc"].items() if sum(v.values()) > DRC_ERRORS_MAX} == {}


@pytest.mark.parametrize("name", NAMES)
def test_lvs_against_hand_written_schematic(cell_signoff, name):
    assert result(cell_signoff, name)["lvs"].startswith(LVS_VERDICT)


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_on_labelled_shapes_redundancy_and_kit_xor(cell_signoff, name):
    r = result(cell_signoff, name)
    assert r["lef"] == []
    assert r["single_cuts"] <= SINGLE_CUTS_MAX
    assert r["kit_xor_ok"] and r["kit_xor"].startswith("distinct from")


@pytest.mark.parametrize("name", NAMES)
def test_every_signal_pin_has_enough_on_grid_access_points_in_r0_and_mx(cell_signoff, name):
    r = result(cell_signoff, name)
    assert r["pin_access_problems"] == []
    for pin in CELLS[name].signal_pins:
        for orient in ORIENTS:
            n_aps, on_grid = r["access_by_pin"][orient][pin.name]
            assert on_grid >= MIN_ON_GRID, (name, orient, pin.name, n_aps, on_grid)


def test_every_cell_has_a_picture(cell_signoff, cell_build):
    for name in NAMES:
        png = cell_build.parent / "reports" / "cells" / f"{name}.png"
        assert png.is_file() and png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("name,rail", [("obpcell__tiehi_1", "VPWR"), ("obpcell__tielo_1", "VGND")])
def test_tie_output_at_its_rail_at_every_dc_corner(cell_signoff, name, rail):
    dcs = result(cell_signoff, name)["dc"]
    assert {d["corner"] for d in dcs} == set(specification.corner_names("characterisation.dc_corners"))
    for d in dcs:
        assert abs(d["v_out"] - d["rail_v"]) < TIE_TOLERANCE_V, d
        assert d["rail_v"] == (0.0 if rail == "VGND" else specification.corner(d["corner"]).vdd_v)


@pytest.mark.parametrize("name", [n for n in NAMES if CELLS[n].kind in ("fill", "decap")])
def test_fill_and_decap_conduct_only_leakage(cell_signoff, name):
    for d in result(cell_signoff, name)["dc"]:
        assert d["ok"] and d["i_supply"] < LEAKAGE_LIMIT_A
        if CELLS[name].kind == "decap":
            assert 1.0 < d["c_ff"] < 100.0


def test_summary_table_written(cell_signoff, cell_build):
    md = (cell_build.parent / "reports" / "cells_summary.md").read_text()
    assert "| cell | sites | area um2 | transistors |" in md and "| access points per pin |" in md
    assert all(n in md for n in NAMES)


def test_dc_verdicts_can_fail():
    from obpcell.flows.characterize.dc import DcResult
    tt = specification.corner("tt")
    v, tol = tt.vdd_v, TIE_TOLERANCE_V
    assert not DcResult("t", tt.name, "tie", v - 1.5 * tol, v, 0.0, None).ok      # 1.5 tolerances off the rail
    assert DcResult("t", tt.name, "tie", v - 0.5 * tol, v, 0.0, None).ok
    assert DcResult("f", tt.name, "fill", None, None, 0.5 * LEAKAGE_LIMIT_A, None).ok
    assert not DcResult("f", tt.name, "fill", None, None, 2 * LEAKAGE_LIMIT_A, None).ok    # conducts
    assert not DcResult("d", tt.name, "decap", None, None, 0.0, None).ok    # no capacitance measured
