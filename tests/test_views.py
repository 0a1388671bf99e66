"""The committed views equal the regenerated ones, and the tools read them."""
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from obpcell.views import abstract as views
from obpcell.cells.library import CELLS, build_cell, devices
from obpcell.flows.cell_signoff import CCAL_VIEWS
from obpcell.rules import RuleTable
from obpcell.signoff import openroad_lef
from obpcell.template import RowTemplate
from obpcell.checks.lefcheck import parse_lef_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", [f"{stem}.{ext}" for stem in ("obpcell", CCAL_VIEWS) for ext in ("lef", "v", "cdl")])
def test_committed_view_equals_regenerated(regenerated, name):
    assert (ROOT / "lib" / name).read_text() == (regenerated / name).read_text(), \
        f"lib/{name} is stale: run `make views`"


def test_lef_has_site_and_every_pin(regenerated):
    text = (regenerated / "obpcell.lef").read_text()
    assert "SITE obpcell_site" in text and "SIZE 0.460 BY 4.080" in text
    pins = {(p.macro, p.pin) for p in parse_lef_pins(text)}
    assert ("obpcell__inv_1", "A") in pins and ("obpcell__tap_2", "VPWR") in pins
    assert ("obpcell__tap_2", "VPB") not in pins


@pytest.mark.parametrize("defs", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_compiles(regenerated, defs, tmp_path):
    p = subprocess.run(["iverilog", *defs, "-o", str(tmp_path / "a.out"), str(regenerated / "obpcell.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


# ------------------------------------------------------------------ antenna data
def lef_antenna(text: str) -> dict:
    """"macro/pin" -> {"gate_um2", "diff_um2"} for every SIGNAL pin of the LEF text."""
    out, macro, pin, use, vals = {}, None, None, None, {}
    for line in (l.strip() for l in text.splitlines()):
        if m := re.match(r"MACRO\s+(\S+)", line):
            macro = m.group(1)
        elif m := re.match(r"PIN\s+(\S+)", line):
            pin, use, vals = m.group(1), None, {"gate_um2": None, "diff_um2": None}
        elif m := re.match(r"USE\s+(\S+)\s*;", line):
            use = m.group(1)
        elif (m := re.match(r"ANTENNA(GATE|DIFF)AREA\s+(\S+)\s*;", line)) and pin:
            vals[f"{m.group(1).lower()}_um2"] = float(m.group(2))
        elif pin and line == f"END {pin}":
            if use == "SIGNAL":
                out[f"{macro}/{pin}"] = vals
            pin = None
    return out


def test_every_signal_pin_has_its_antenna_figure(regenerated):
    ant = lef_antenna((regenerated / "obpcell.lef").read_text())
    want = {f"{n}/{p.name}": p.direction for n, s in CELLS.items() for p in s.signal_pins}
    assert set(ant) == set(want)
    for key, direction in want.items():
        gate, diff = ant[key]["gate_um2"], ant[key]["diff_um2"]
        if direction == "INPUT":
            assert gate and gate > 0 and diff is None, key
        else:
            assert diff and diff > 0 and gate is None, key


def test_gate_area_is_the_sum_of_w_times_l_of_the_pins_gates(regenerated):
    ant = lef_antenna((regenerated / "obpcell.lef").read_text())
    for n, s in CELLS.items():
        for p in s.signal_pins:
            if p.direction == "INPUT":
                wl = sum(d.w_um * d.l_um for d in devices(s) if d.g == p.name)
                assert ant[f"{n}/{p.name}"]["gate_um2"] == pytest.approx(wl, abs=1e-6), (n, p.name)


def test_diff_area_lies_within_the_cells_diffusion():
    rt, t = RuleTable(), RowTemplate()
    for n, s in CELLS.items():
        g, _ = build_cell(rt, t, s)
        total = g.region("diff").merged().area() * 1e-6
        for p in s.signal_pins:
            if p.direction == "OUTPUT":
                assert 0 < views.diff_area_um2(g, p.name) < total, (n, p.name)


def test_antenna_area_is_measured_from_the_layout():
    """Planted fault: inv_1's diffusion drawn 0.1 um wider under its gate; the figure follows the layout."""
    rt, t = RuleTable(), RowTemplate()
    s = CELLS["obpcell__inv_1"]
    g, _ = build_cell(rt, t, s)
    wl = sum(d.w_um * d.l_um for d in devices(s) if d.g == "A")
    assert views.gate_area_um2(g, "A") == pytest.approx(wl, abs=1e-6)
    d0 = g.shapes["diff"][0]
    g.shapes["diff"][0] = db.Box(d0.left, d0.bottom - 100, d0.right, d0.top)
    assert views.gate_area_um2(g, "A") == pytest.approx(wl + 0.1 * 0.15, abs=1e-6)


def test_openroad_reads_the_lef_and_keeps_every_antenna_figure(regenerated, tmp_path):
    lef = regenerated / "obpcell.lef"
    r = openroad_lef.read_lef(lef, tmp_path)
    assert r.problems == []
    mine = {k: v for k, v in r.antenna.items() if k.startswith("obpcell__")}
    assert openroad_lef.antenna_problems(mine, lef_antenna(lef.read_text())) == []


def test_openroad_lef_check_fails_on_a_bad_or_missing_antenna_figure(regenerated, tmp_path):
    """Planted faults: a garbled ANTENNAGATEAREA (OpenROAD drops the file), a deleted ANTENNADIFFAREA."""
    text = (regenerated / "obpcell.lef").read_text()
    want = lef_antenna(text)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(re.sub(r"ANTENNAGATEAREA \S+ ;", "ANTENNAGATEAREA area ;", text, count=1))
    r = openroad_lef.read_lef(garbled, tmp_path / "garbled")
    assert any("LEFPARS" in p or "ERROR" in p for p in r.problems)
    missing = tmp_path / "missing.lef"
    missing.write_text(re.sub(r"\n\s*ANTENNADIFFAREA \S+ ;", "", text, count=1))
    r = openroad_lef.read_lef(missing, tmp_path / "missing")
    assert r.problems == []
    bad = openroad_lef.antenna_problems({k: v for k, v in r.antenna.items() if k.startswith("obpcell__")}, want)
    assert bad == ["obpcell__inv_1/Y: diff_um2 read by OpenROAD None, expected 0.50325"]
