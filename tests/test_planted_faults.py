"""Planted faults: each damaged copy must be caught by the check it targets."""
import json

import klayout.db as db
import pytest

from obpcell.checks.faults import delete_cuts_under_label, delete_one_cut_of_pair, narrow_spacing
from obpcell.flows.pcell_signoff import check_devices
from obpcell.pcells import PCELLS
from obpcell.checks.redundancy import check_cell
from obpcell.pcells.reference import fet_reference_spice
from obpcell.rules import RuleTable
from obpcell.signoff.drc_result import boxes_touch
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs


def case(sweep_dir, pcell, index, margin=0):
    meta = json.loads((sweep_dir / f"{pcell}.json").read_text())
    name = f"{pcell}_m{margin}_{index:02d}"
    return next(c for c in meta["cases"] if c["name"] == name)


@pytest.fixture(scope="module")
def li_fault(sweep_dir, tmp_path_factory):
    # nfet nf=2: the li1 strips of S and D sit side by side; bring one to 0.165 um of the next
    c = case(sweep_dir, "nfet_01v8", 4)
    out = tmp_path_factory.mktemp("fault") / "li_gap.gds"
    return narrow_spacing(sweep_dir / "nfet_01v8.gds", c["name"], "li1", RuleTable(), out)


@pytest.mark.parametrize("engine,rule", [("magic", "li.3"), ("mr", "li.3"), ("lydrc_feol", "li.3")])
def test_spacing_5nm_below_rule_is_caught(li_fault, engine, rule, tmp_path):
    if engine == "magic":
        res = run_magic_drc(li_fault.gds, li_fault.cell, tmp_path)
    else:
        res = run_klayout_drc(li_fault.gds, li_fault.cell, tmp_path, engine)
    hits = [e for e in res.errors if e.rule_id == rule and boxes_touch(e.box_um, li_fault.box_um)]
    assert hits, (li_fault, res.by_rule())


def test_unfaulted_copy_is_clean(sweep_dir, tmp_path):
    # the same copy route without the damage: the fault, not the copying, makes the errors
    c = case(sweep_dir, "nfet_01v8", 4)
    res = run_magic_drc(sweep_dir / "nfet_01v8.gds", c["name"], tmp_path)
    assert res.count == 0


def test_redundancy_flags_a_deleted_cut(sweep_dir, tmp_path):
    c = case(sweep_dir, "nfet_01v8", 5)          # W=0.65: two licons on S and on D
    rt = RuleTable(margin_nm=0)
    layout = db.Layout()
    layout.read(str(sweep_dir / "nfet_01v8.gds"))
    assert check_cell(layout, c["name"], rt).flags == []
    f = delete_one_cut_of_pair(sweep_dir / "nfet_01v8.gds", c["name"], "licon1", tmp_path / "d.gds")
    damaged = db.Layout()
    damaged.read(str(f.gds))
    flags = check_cell(damaged, c["name"], rt).flags
    assert len(flags) == 1 and flags[0].cut == "licon1" and flags[0].net in ("S", "D")
    assert f.box_um[0] <= flags[0].x_um <= f.box_um[2]


def test_lvs_fails_when_the_drain_loses_its_contacts(sweep_dir, tmp_path):
    c = case(sweep_dir, "nfet_01v8", 0)
    rt = RuleTable(margin_nm=0)
    p = PCELLS["nfet_01v8"][0](rt, **c["params"])
    ref = tmp_path / "ref.spice"
    ref.write_text(fet_reference_spice(c["name"], p))
    f = delete_cuts_under_label(sweep_dir / "nfet_01v8.gds", c["name"], "D", "licon1", tmp_path / "nod.gds")
    nets = extract(f.gds, [c["name"]], tmp_path / "ext", "lvs", {c["name"]: ref})
    r = run_lvs(nets[c["name"]], c["name"], ref, c["name"], tmp_path / "lvs")
    assert not r.ok, r


def test_device_check_sees_a_wrong_finger_count(sweep_dir, tmp_path):
    c = case(sweep_dir, "nfet_01v8", 4)          # nf=2
    rt = RuleTable(margin_nm=0)
    p = PCELLS["nfet_01v8"][0](rt, **c["params"])
    spice = tmp_path / "x.spice"
    spice.write_text(f".subckt {c['name']} D G S B\n"
                     f"X0 D G S B sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\n.ends\n")
    assert check_devices(spice, p) != "ok"
