"""Tests of the signoff wrappers against tiny layouts with known faults.

Every clean case has a faulty twin, and error boxes are checked against the place of
the fault, so a wrapper that reports nothing, or reports at the wrong place, fails here.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_cases as cases  # noqa: E402

from obpcell.signoff.drc_result import DrcError, DrcResult, boxes_touch, magic_rule_id  # noqa: E402
from obpcell.signoff.klayout_drc import KlayoutDrcError, feol_lydrc_text, run_klayout_drc  # noqa: E402
from obpcell.signoff.magic_drc import MagicError, parse_magic_drc, run_magic_drc  # noqa: E402
from obpcell.signoff.magic_ext import MagicExtError, extract  # noqa: E402
from obpcell.signoff.netgen_lvs import NetgenError, run_lvs, verdict  # noqa: E402

ENGINES = ("magic", "mr", "lydrc_feol")
# the rule name each engine gives to a met1 spacing error
MET1_SPACE = {"magic": "met1.2", "mr": "m1.2", "lydrc_feol": "m1.2"}
TOL = 0.1  # um: how far an error box may lie from its fault


def drc(engine: str, gds: Path, top: str, workdir: Path) -> DrcResult:
    if engine == "magic":
        return run_magic_drc(gds, top, workdir)
    return run_klayout_drc(gds, top, workdir, engine)


def distance(a, b) -> float:
    """Gap between two boxes (0 if they overlap or touch)."""
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


# ---------------------------------------------------------------- pure functions


def test_magic_rule_id():
    assert magic_rule_id("Metal1 spacing < 0.14um (met1.2)") == "met1.2"
    assert magic_rule_id("Via1 width < 0.26um (via.1a + 2*via.4a)") == "via.1a + 2*via.4a"
    assert magic_rule_id("no rule here") == "no rule here"


def test_errors_in_overlap_and_touch():
    e_in = DrcError("x", "r", "m", (1.0, 1.0, 2.0, 2.0))
    e_touch = DrcError("x", "r", "m", (3.0, 0.0, 3.5, 0.5))
    e_out = DrcError("x", "r", "m", (3.01, 0.0, 4.0, 1.0))
    r = DrcResult("x", Path("a.gds"), "t", [e_in, e_touch, e_out, e_in], Path("log"))
    assert r.errors_in((0.0, 0.0, 3.0, 3.0)) == [e_in, e_touch, e_in]
    assert r.errors_in((10.0, 10.0, 11.0, 11.0)) == []
    assert r.count == 4 and r.by_rule() == {"r": 4}
    assert boxes_touch((0, 0, 1, 1), (1, 1, 2, 2)) and not boxes_touch((0, 0, 1, 1), (1.001, 0, 2, 1))


def test_parse_magic_drc_converts_units():
    text = ("OBP_DRC_BOX\t127 0 128 200\tMetal1 spacing < 0.14um (met1.2)\n"
            "OBP_DRC_BOX\t127 0 128 200\tMetal1 spacing < 0.14um (met1.2)\n"
            "OBP_DRC_SCALE\t0.004999999888241291\n")
    (e,) = parse_magic_drc(text)
    assert e.box_um == (0.635, 0.0, 0.64, 1.0) and e.rule_id == "met1.2"
    with pytest.raises(MagicError):
        parse_magic_drc("OBP_DRC_BOX\t1 2 3 4\tx (y)\n")


def test_feol_patch_must_change_the_line():
    assert "FEOL    = true # x" in feol_lydrc_text("BEOL    = true\nFEOL    = false # x\n")
    with pytest.raises(KlayoutDrcError):
        feol_lydrc_text("FEOL = true\n")  # nothing to switch: must not pass silently


def test_verdict_from_json_alone():
    """The JSON is read even when the .out text claims a match."""
    text = "Final result: Circuits match uniquely.\n"
    good = [{"name": ["a", "a"], "devices": [[["n", 1]], [["n", 1]]], "nets": [4, 4],
             "badnets": [], "badelements": [], "pins": [["A", "B"], ["A", "B"]]}]
    assert verdict(text, good) == (True, "match")
    for key, val, why in (("badnets", [["x"]], "netlists do not match"),
                          ("nets", [4, 5], "netlists do not match"),
                          ("properties", [[["w"]]], "property errors"),
                          ("pins", [["A", "(no matching pin)"], ["A", "B"]], "pin mismatch")):
        assert verdict(text, [dict(good[0], **{key: val})]) == (False, why)
    assert verdict("Final result: Top level cell failed pin matching.\n", good) == (False, "pin mismatch")
    assert verdict(text + "Property errors were found.\n", good) == (False, "property errors")


# ---------------------------------------------------------------- DRC


@pytest.mark.parametrize("engine", ENGINES)
def test_drc_met1_sweep_attribution(engine, tmp_path):
    """met1 at 0.14 is clean (also rotated), at 0.135 fails met1.2 at the gap, and the
    errors are attributed to the faulty instance only."""
    gds, placed, fault = cases.met1_sweep(tmp_path / "sweep.gds", "sweep")
    r = drc(engine, gds, "sweep", tmp_path / "w")
    assert r.count > 0, r.log
    assert {e.rule_id for e in r.errors} == {MET1_SPACE[engine]}
    assert r.errors_in(placed["ok"]) == [] and r.errors_in(placed["ok_r90"]) == []
    assert r.errors_in(placed["bad"]) == r.errors
    for e in r.errors:
        assert distance(e.box_um, fault) <= TOL, e


@pytest.mark.parametrize("engine", ENGINES)
def test_drc_nfet_clean(engine, tmp_path):
    gds = cases.nfet(tmp_path / "nfet.gds", "nfet")
    r = drc(engine, gds, "nfet", tmp_path / "w")
    assert r.count == 0, (r.by_rule(), r.errors)


@pytest.mark.parametrize("engine", ENGINES)
def test_drc_nfet_narrow_gate(engine, tmp_path):
    """The twin of the clean nfet: a 0.145 gate strip fails poly.1a (0.15) in every engine."""
    gds = cases.nfet(tmp_path / "nfet_l.gds", "nfet_l", l=0.145)
    r = drc(engine, gds, "nfet_l", tmp_path / "w")
    assert set(r.by_rule()) == {"poly.1a"}, r.by_rule()
    strip = (0.0, -0.13, 0.145, cases.NFET_W + 0.26)
    for e in r.errors:
        assert distance(e.box_um, strip) <= TOL, e


def test_magic_missing_cell_fails_loudly(tmp_path):
    gds, _ = cases.met1_pair(tmp_path / "m1.gds", "m1", 0.14)
    with pytest.raises(MagicError, match=r"m1\.gds.*nosuch|nosuch.*m1\.gds"):
        run_magic_drc(gds, "nosuch", tmp_path / "w")


def test_magic_off_grid_fails_loudly(tmp_path):
    """Magic snaps a 1 nm offset onto its 5 nm grid and would check a moved layout."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("offgrid")
    top.shapes(ly.layer(*cases.MET1)).insert(kdb.DBox(0.001, 0, 0.501, 1))
    ly.write(str(tmp_path / "offgrid.gds"))
    with pytest.raises(MagicError, match="grid"):
        run_magic_drc(tmp_path / "offgrid.gds", "offgrid", tmp_path / "w")


# ---------------------------------------------------------------- extraction and LVS


@pytest.fixture(scope="module")
def nfet_lib(tmp_path_factory):
    """nfet and its twin without the drain licon, in one GDS, extracted in one session."""
    d = tmp_path_factory.mktemp("lvs")
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name, kw in (("nfet", {}), ("nfet_nod", {"drain_licon": False})):
        cases.draw_nfet(ly, ly.create_cell(name), **kw)
    gds = d / "lib.gds"
    ly.write(str(gds))
    refs = {n: cases.nfet_reference(d / "ref" / f"{n}.spice", n) for n in ("nfet", "nfet_nod")}
    return d, gds, refs


def test_extract_lvs_port_order(nfet_lib):
    d, gds, refs = nfet_lib
    out = extract(gds, ["nfet", "nfet_nod"], d / "ext", "lvs", ref_spice=refs)
    assert set(out) == {"nfet", "nfet_nod"}
    for cell, path in out.items():
        assert path == d / "ext" / "lvs" / f"{cell}.spice"
        # readspice of the reference puts the ports in its order (labels give D S G B)
        assert re.search(rf"^\.subckt {cell} D G S B$", path.read_text(), re.M), path.read_text()


def test_extract_rc_has_parasitics(nfet_lib):
    d, gds, refs = nfet_lib
    text = extract(gds, ["nfet"], d / "ext", "rc", ref_spice=refs)["nfet"].read_text()
    assert re.search(r"^\.subckt nfet D G S B$", text, re.M)
    assert re.search(r"^R\S* D D\.t0 [\d.]+", text, re.M), text
    assert re.search(r"^C\S* \S+ \S+ [\d.]+f", text, re.M), text
    assert "sky130_fd_pr__nfet_01v8" in text and "w=0.42 l=0.15" in text


def test_extract_missing_cell_named(nfet_lib):
    d, gds, _ = nfet_lib
    with pytest.raises(MagicExtError, match="nosuch"):
        extract(gds, ["nfet", "nosuch"], d / "ext_bad", "lvs")


def test_lvs_match_and_failing_twins(nfet_lib):
    d, gds, refs = nfet_lib
    out = extract(gds, ["nfet", "nfet_nod"], d / "ext_lvs", "lvs", ref_spice=refs)
    w = d / "lvsrun"
    ok = run_lvs(out["nfet"], "nfet", refs["nfet"], "nfet", w / "ok")
    assert (ok.ok, ok.verdict) == (True, "match"), ok.out
    assert "Circuits match uniquely." in ok.out.read_text()

    nod = run_lvs(out["nfet_nod"], "nfet_nod", refs["nfet_nod"], "nfet_nod", w / "nod")
    assert (nod.ok, nod.verdict) == (False, "pin mismatch"), nod.out

    w_ref = cases.nfet_reference(d / "ref_w" / "nfet.spice", "nfet", w=0.5)
    wr = run_lvs(out["nfet"], "nfet", w_ref, "nfet", w / "w")
    assert (wr.ok, wr.verdict) == (False, "property errors"), wr.out
    assert "Circuits match uniquely." in wr.out.read_text()  # the trap: only properties differ

    two = d / "ref_two" / "nfet.spice"
    two.parent.mkdir()
    two.write_text(".subckt nfet D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                   "XM2 S G X B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")  # not parallel: no merging
    tr = run_lvs(out["nfet"], "nfet", two, "nfet", w / "two")
    assert (tr.ok, tr.verdict) == (False, "netlists do not match"), tr.out

    with pytest.raises(NetgenError, match="nosuch"):
        run_lvs(out["nfet"], "nosuch", refs["nfet"], "nfet", w / "none")


def test_rc_extraction_of_the_library_is_repeatable(cell_build, tmp_path, monkeypatch):
    """The library's R+C extraction, repeated from a copy of the GDS in another, longer
    folder with a larger environment, gives the sign-off's netlists byte for byte: Magic
    runs with address randomisation off, in a staging folder and an environment that do
    not depend on the caller (a fresh clone's Liberty rests on it)."""
    import shutil
    from obpcell.cells.library import signoff_cells
    from obpcell.signoff.magic_ext import extract, fixed_addresses
    assert fixed_addresses()[-1] == "-R"
    names = list(signoff_cells())   # the sign-off's cells in its order: Magic's heap follows both
    refs = {n: Path(__file__).resolve().parents[1] / "schematics" / f"{n}.spice" for n in names}
    elsewhere = tmp_path / ("a-folder-name-longer-than-any-checkout-" * 3)
    elsewhere.mkdir()
    shutil.copyfile(cell_build / "obpcell.gds", elsewhere / "copy.gds")
    monkeypatch.setenv("OBPCELL_UNRELATED_VARIABLE", "x" * 4096)
    again = extract(elsewhere / "copy.gds", names, elsewhere, "rc", refs)
    signed = {n: cell_build / "ext" / "rc" / f"{n}.spice" for n in names}
    assert [n for n in names if again[n].read_text() != signed[n].read_text()] == []


def test_twin_extractions_share_one_staging_folder_in_turn(tmp_path):
    """Two runs of the same extraction (parallel test workers) take the staging folder in
    turn: the second, waiting on the lock, must still find its folder (it once found it
    deleted by the first and failed)."""
    import threading
    import time
    from obpcell.signoff.magic_ext import _fixed_stage
    gds = tmp_path / "in.gds"
    gds.write_bytes(b"not a real layout, only hashed " + str(tmp_path).encode())
    errors, order = [], []

    def run(tag):
        try:
            with _fixed_stage(gds, ["c"], "lvs", {}) as (stage, _):
                order.append(tag)
                assert (stage / "out" / "in.gds").is_file()
                time.sleep(0.3)
        except Exception as e:       # noqa: BLE001 - the failure is the test's verdict
            errors.append(repr(e))
    threads = [threading.Thread(target=run, args=(i,)) for i in range(2)]
    for t in threads:
        t.start()
        time.sleep(0.05)
    for t in threads:
        t.join()
    assert not errors, errors
    assert sorted(order) == [0, 1]
