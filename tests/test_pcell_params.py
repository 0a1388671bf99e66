"""Bad PCell input: each error names the PCell, the parameter, the rule ID and the legal range."""
import subprocess
import sys

import pytest

from obpcell.pcells import (PCellParameterError, draw_fet, fet_params, guard_ring_params, tap_params,
                            via_stack_params)
from obpcell.rules import RuleError, RuleTable

RT = RuleTable()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"])
def test_w_below_minimum(device):
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, device, w_um=0.415, l_um=0.15)
    assert (e.value.pcell, e.value.param, e.value.rule_id) == (device, "w_um", "difftap.2")
    assert "0.420 .. 100.000 um" in str(e.value)


def test_l_below_minimum():
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_01v8", w_um=0.42, l_um=0.145)
    assert (e.value.param, e.value.rule_id) == ("l_um", "poly.1a")
    assert "0.150" in e.value.legal


@pytest.mark.parametrize("kw,param", [(dict(w_um=0.423, l_um=0.15), "w_um"),
                                      (dict(w_um=0.42, l_um=0.1501), "l_um")])
def test_off_grid(kw, param):
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_01v8", **kw)
    assert e.value.param == param and e.value.rule_id == "grid" and "5 nm grid" in e.value.legal


@pytest.mark.parametrize("nf", [0, -1, 1.5, True])
def test_zero_or_bad_fingers(nf):
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_01v8", w_um=0.42, l_um=0.15, nf=nf)
    assert e.value.param == "nf" and "1 .. 64" in e.value.legal


def test_contact_rows_that_do_not_fit():
    # 0.65 um holds two licon rows at margin 10 (0.17+0.17+0.17+2*0.05 = 0.61); three do not
    assert fet_params(RT, "nfet_01v8", w_um=0.65, l_um=0.15, sd_rows=2).sd_rows == 2
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_01v8", w_um=0.65, l_um=0.15, sd_rows=3)
    assert e.value.param == "sd_rows" and "licon.5a" in e.value.rule_id and "1 .. 2" in e.value.legal


def test_unknown_device_and_layer_names():
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_05v0", w_um=0.42, l_um=0.15)
    assert e.value.param == "device"
    with pytest.raises(PCellParameterError) as e:
        via_stack_params(RT, bottom="li1", top="met7")
    assert (e.value.pcell, e.value.param) == ("via_stack", "top") and "met3" in e.value.legal
    with pytest.raises(RuleError, match="unknown layer 'li2'"):
        from obpcell.geometry import Geometry
        import klayout.db as db
        Geometry().add("li2", db.Box(0, 0, 10, 10))


def test_tap_too_small_for_a_contact():
    with pytest.raises(PCellParameterError) as e:
        tap_params(RT, "ptap", w_um=0.3, h_um=0.3)
    assert e.value.rule_id == "licon.7"


def test_guard_ring_opening_too_small():
    with pytest.raises(PCellParameterError) as e:
        guard_ring_params(RT, "p", inner_w_um=0.5, inner_h_um=1.0)
    assert e.value.param == "inner_w_um" and e.value.rule_id == "nsd.2"


def test_via_stack_footprint_too_small():
    with pytest.raises(PCellParameterError) as e:
        via_stack_params(RT, bottom="li1", top="met2", w_um=0.2, h_um=0.2)
    assert e.value.param == "w_um/h_um"


def test_good_parameters_draw():
    g = draw_fet(RT, fet_params(RT, "nfet_01v8", w_um=0.65, l_um=0.15, nf=2))
    assert g.cuts["S"]["licon1"] == 4 and g.cuts["D"]["licon1"] == 2 and g.cuts["G"]["licon1"] >= 2


def test_cli_bad_parameter_writes_nothing(tmp_path):
    out = tmp_path / "x.gds"
    p = subprocess.run([sys.executable, "-m", "obpcell.pcells.cli", "nfet_01v8", "w_um=0.3", "l_um=0.15",
                        "-o", str(out)], capture_output=True, text=True, cwd=tmp_path.parent,
                       env={"PYTHONPATH": str(__import__("pathlib").Path(__file__).resolve().parents[1])})
    assert p.returncode == 2
    assert "nfet_01v8" in p.stderr and "w_um" in p.stderr and "difftap.2" in p.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_cli_good_parameters_write_a_gds(tmp_path):
    out = tmp_path / "x.gds"
    p = subprocess.run([sys.executable, "-m", "obpcell.pcells.cli", "pfet_01v8_hvt", "w_um=1.0", "l_um=0.15",
                        "nf=2", "-o", str(out)], capture_output=True, text=True,
                       env={"PYTHONPATH": str(__import__("pathlib").Path(__file__).resolve().parents[1])})
    assert p.returncode == 0, p.stderr
    assert out.is_file() and "S: " in p.stdout


def test_chain_spacer_joins_only_one_net():
    # a gate slot left empty keeps the diffusion running: both its nodes must be one net
    from obpcell.pcells.chain import chain_params, draw_chain
    nodes, flags = ("Y", "n1", "n1", "VGND"), ("li1", "none", "none", "met1")
    g = draw_chain(RT, chain_params(RT, "nfet_01v8", 0.65, 0.15, 0.46, nodes, flags, spacers=(1,)))
    assert sorted(n for n in g.nets if n.startswith("G")) == ["G0", "G2"]
    for bad, spacers in (((("Y", "n1", "n2", "VGND")), (1,)), (nodes, (0,))):
        with pytest.raises(PCellParameterError) as e:
            chain_params(RT, "nfet_01v8", 0.65, 0.15, 0.46, bad, flags, spacers=spacers)
        assert (e.value.pcell, e.value.param) == ("diff_chain", "spacers")


def test_bare_drains_with_many_fingers_only_for_a_row_cell():
    """Drain strips left apart on li1 (nf > 2) are legal only when the caller also contacts
    the gate (gate_contact='external'), i.e. a row stage that joins them itself."""
    with pytest.raises(PCellParameterError) as e:
        fet_params(RT, "nfet_01v8", 0.65, 0.15, nf=3, drain_metal=False)
    assert e.value.param == "drain_metal" and "external" in str(e.value)
    g = draw_fet(RT, fet_params(RT, "nfet_01v8", 0.65, 0.15, nf=3, drain_metal=False, gate_contact="external"))
    assert len(g.net_boxes("D", "li1")) == 2 and g.net_boxes("D", "met1") == []
