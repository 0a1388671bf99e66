"""The specification (spec/obpcell.toml): what the flows use agrees with it, and the unmet list
shows exactly what is not met or not built.

Conformance: the committed SDC files, the SDC the flows write, the ORFS results' SDC of the build,
the Liberty limits and the corner-RC pair pass; planted copies with one value off fail, naming it.
Unmet list: a synthetic build that meets and builds everything gives an empty list; each target
moved just past its measured value, on each side, makes its row appear and disappear; one item of
a target over several items fails alone and is named; a cell the specification names but nobody
built, a missing report and a failing fault test are rows; `make release` (its command) refuses on a
non-empty list and cuts a release on a copy of the specification without its open rows. On the
real build the list holds today's open rows.
"""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

import pytest

from obpcell import spec
from obpcell.checks import spec_conformance as sc
from obpcell.flows.characterize import liberty
from obpcell.flows import unmet

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import spec_copy  # noqa: E402

from conftest import BUILD  # noqa: E402


# ------------------------------------------------------------------ conformance
def test_flows_conform_to_the_specification():
    build = BUILD if (BUILD / "gcd").is_dir() else None
    assert sc.check_all(build) == []


def test_every_sdc_the_flows_use_is_checked():
    labels = [s.label for s in sc.sdc_sources(BUILD)]
    for name in ("gcd", "block_orfs"):
        assert spec.value(f"sdc.{name}.file") in labels
    assert any("synth" in x for x in labels) and any("sta_netlist" in x for x in labels)
    written = [x for x in labels if x.endswith(".sdc") and "/results/" in x]
    if (BUILD / "gcd").is_dir():                      # make test builds gcd before pytest
        assert {"obpcell", "sky130hd"} <= {Path(x).parts[-4] for x in written}, labels


def _gcd_source(text: str) -> sc.SdcSource:
    return sc.SdcSource("planted constraint.sdc", text, spec.sdc_env("gcd"), "gcd")


GCD_SDC = (ROOT / "flow" / "gcd" / "constraint.sdc").read_text()


def _plant_sdc(kind: str) -> tuple[str, str]:
    """A copy of the gcd SDC with one value off; the words the problem must name."""
    if kind == "clock period":
        return GCD_SDC.replace("-period $clk_period", "-period 4.05"), "period 4.05 ns, the specification's 4 ns"
    if kind == "output delay only":
        return (GCD_SDC.replace("set_output_delay [expr $clk_period * $clk_io_pct]", "set_output_delay 0.81"),
                "set_output_delay 0.81 ns")
    if kind == "derate":
        return GCD_SDC + "set_timing_derate -late 1.05\n", "set_timing_derate -late 1.05"
    if kind == "load":
        return GCD_SDC + "set_load 0.005 [all_outputs]\n", "set_load 0.005 pF, the specification sets none"
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["clock period", "output delay only", "derate", "load"])
def test_planted_sdc_value_fails_conformance(kind):
    text, words = _plant_sdc(kind)
    problems = sc.check_sdc_source(_gcd_source(text))
    assert any(words in p for p in problems), problems
    if kind == "output delay only":                   # the input delay still agrees: only one item named
        assert not any("set_input_delay" in p for p in problems), problems


def test_committed_sdc_passes_and_the_specification_drives_it(tmp_path):
    assert sc.check_sdc_source(_gcd_source(GCD_SDC)) == []
    d = spec_copy.load()
    d["sdc"]["gcd"]["period_ns"] = 4.4                 # the flow passes the copy's value: the SDC follows it
    src = sc.SdcSource("gcd", GCD_SDC, spec.sdc_env("gcd", d), "gcd")
    assert sc.check_sdc_source(src, d) == []
    assert sc.sdc_values(sc.tcl_commands(GCD_SDC, spec.sdc_env("gcd", d))).clocks[0][1] == pytest.approx(4.4)


def test_sdc_without_its_environment_stops():
    with pytest.raises(sc.ConformanceError, match="OBP_SDC_CLOCK_PORT is not set"):
        sc.tcl_commands(GCD_SDC, {})


def _tt_lib() -> str:
    return (ROOT / "lib" / f"obpcell__{spec.corner('tt').name}.lib").read_text()


def _plant_max_cap(text: str, cell: str, value: str) -> str:
    i = text.index(f"cell ({cell})")
    j = text.index("max_capacitance", i)
    return text[:j] + re.sub(r"max_capacitance : [0-9.e-]+", f"max_capacitance : {value}", text[j:], count=1)


def test_planted_max_capacitance_of_one_pin_is_named():
    """Each output's max_capacitance is the load its own transition tables reach the max
    transition at (at most the specification's max_load_pf): nand2_1's Y reaches 0.8 ns under
    0.1 pF, so 0.11 (above the cap) and 0.1 (the former value of every pin) are both named."""
    text = _tt_lib()
    assert sc.check_liberty("tt", text) == []
    for value in ("0.11", "0.1"):
        problems = sc.check_liberty("planted tt", _plant_max_cap(text, "obpcell__nand2_1", value))
        assert len(problems) == 1 and f"obpcell__nand2_1 pin Y max_capacitance {value} pF" in problems[0], problems
    lib = liberty.parse(text)
    y = lib.find("cell", "obpcell__nand2_1")[0].find("pin", "Y")[0]
    assert float(y.attrs["max_capacitance"]) < spec.value("liberty.max_load_pf")
    inv1, inv8 = (float(lib.find("cell", f"obpcell__inv_{k}")[0].find("pin", "Y")[0].attrs["max_capacitance"])
                  for k in (1, 8))
    assert inv1 < inv8 == spec.value("liberty.max_load_pf")


def test_planted_default_max_transition_and_corner_are_named():
    text = _tt_lib()
    bad = re.sub(r"default_max_transition : [0-9.]+", "default_max_transition : 0.79", text, count=1)
    assert any("default_max_transition 0.79 ns" in p for p in sc.check_liberty("planted", bad))
    vbad = re.sub(r"nom_voltage : [0-9.]+", "nom_voltage : 1.6", text, count=1)
    assert any("nom_voltage 1.6" in p for p in sc.check_liberty("planted", vbad))


def _platform_copy(tmp_path: Path) -> Path:
    from obpcell.flows.block.flow import PLATFORM_DIR
    dst = tmp_path / "platform"
    shutil.copytree(PLATFORM_DIR, dst)
    return dst


def _check_platform(pdir: Path) -> list[str]:
    from obpcell.flows.block.flow import platform_config
    return sc.check_corner_rc(platform_config(pdir, ROOT), str(pdir / "config.mk"))


def test_platform_copy_passes(tmp_path):
    assert _check_platform(_platform_copy(tmp_path)) == []


def test_planted_flow_value_fails_conformance(tmp_path):
    """The RC corner paired with the wrong Liberty, an RC value off, the supply of another corner:
    each planted in a copy of the platform, each named."""
    tt, ss = spec.corner("tt").name, spec.corner("ss").name
    cases = {
        "liberty": (lambda t: t.replace(f"obpcell__{tt}.lib", f"obpcell__{ss}.lib"), "config.mk",
                    [f"LIB_FILES times with {ss}", f"{ss} is paired with no RC corner"]),
        "rc value": (lambda t: t.replace("-layer met2 -capacitance 1.36e-04", "-layer met2 -capacitance 1.46e-04"),
                     "setRC.tcl", ["layer met2 [0.000146"]),
        "signal layer": (lambda t: t.replace("set_wire_rc -signal -layer met1", "set_wire_rc -signal -layer met2"),
                         "setRC.tcl", ["signal_layer 'met2'"]),
        "supply": (lambda t: t.replace("PWR_NETS_VOLTAGES ?= VPWR 1.8", "PWR_NETS_VOLTAGES ?= VPWR 1.6"),
                   "config.mk", ["PWR_NETS_VOLTAGES VPWR 1.6"]),
    }
    for name, (edit, fname, words) in cases.items():
        pdir = _platform_copy(tmp_path / name.replace(" ", "_"))
        f = pdir / fname
        planted = edit(f.read_text())
        assert planted != f.read_text(), name
        f.write_text(planted)
        problems = _check_platform(pdir)
        for w in words:
            assert any(w in p for p in problems), (name, problems)
    # and the SDC and Liberty plants of the tests above, through the same entry point
    text, words = _plant_sdc("clock period")
    assert any(words in p for p in sc.check_sdc_source(_gcd_source(text)))


# ------------------------------------------------------------------ the unmet list, synthetic build
MEASURED = {"geomean_ratio": 1.0, "seq_ratio": 1.0, "ccal_energy_ratio": 0.1, "ci_minutes": 30.0}


def _world(tmp_path: Path, d: dict, overrides: dict | None = None) -> unmet.Sources:
    """Reports, views and a JUnit file of a build that meets every target of `d` (at the values of
    MEASURED, or `overrides` {target name: value}) and built everything it names."""
    rep, lib = tmp_path / "reports", tmp_path / "lib"
    rep.mkdir(parents=True, exist_ok=True)
    lib.mkdir(parents=True, exist_ok=True)
    overrides = overrides or {}
    cells = [f"{spec.CELL_PREFIX}{n}{s}" for fam in d["cells"] for s in fam["flavours"] for n in fam["names"]]
    (rep / "cells_summary.json").write_text(json.dumps({"cells": [{"name": c, "ok": True} for c in cells]}))
    for c in (spec.corner(k, d).name for k in d["characterisation"]["corners"]):
        (lib / f"obpcell__{c}.lib").write_text("".join(f"  cell ({c_}) {{\n  }}\n" for c_ in cells))
    row = next(r for r in d["rows"] if r["evidence"] == "lef_site")["args"]
    (lib / "obpcell.lef").write_text(f"SITE {row['site']}\n  SIZE {row['width_um']} BY {row['height_um']} ;\nEND\n")
    val = {t["name"]: overrides.get(t["name"], MEASURED[t["measure"]]) for t in d["targets"]}
    geo: dict = {}
    seq, ccal_rows, ci = [], [], {}
    for t in d["targets"]:
        a, v = t.get("args", {}), val[t["name"]]
        if t["measure"] == "geomean_ratio":
            geo.setdefault(a["flavour"], {})[a["column"]] = {"ratio": v, "cells": 33}
        elif t["measure"] == "seq_ratio":
            for f in ("dfxtp_1", "sdfxtp_1"):
                seq.append({"ours_name": f"obpcell__{f}", "kit_name": f"sky130_fd_sc_hd__{f}",
                            "ours": {c: 100.0 * v for c in a["columns"]}, "kit": {c: 100.0 for c in a["columns"]}})
        elif t["measure"] == "ccal_energy_ratio":
            for g in ("obpcell__ccal_inv_1", "obpcell__ccal_xor2_1"):
                for c in (spec.corner(k, d).name for k in d["ccal"]["corners"]):
                    r = next((x for x in ccal_rows if x["ccal"] == g and x["corner"] == c), None)
                    if r is None:
                        r = {"ccal": g, "corner": c}
                        ccal_rows.append(r)
                    r[a["column"]] = v
        elif t["measure"] == "ci_minutes":
            ci[a["kind"]] = v
    (rep / "characterization.json").write_text(json.dumps({"comparison_geomean": geo, "seq_comparison": seq}))
    gates = {c: {"fail": []} for c in cells if "ccal_" in c}
    (rep / "ccal.json").write_text(json.dumps({"summary": {"ok": True, "gates": gates, "targets": ccal_rows}}))
    (rep / "ci_time.json").write_text(json.dumps({"steps": {
        "build": {"wall_s": ci.get("wall", 0) * 60 - 60, "cpu_s": ci.get("cpu", 0) * 60 - 60},
        "pytest": {"wall_s": 60, "cpu_s": 60}}}))
    for key in ("rows", "blocks", "studies"):
        for item in d[key]:
            if item["evidence"] == "report":
                a = item["args"]
                f = rep / a["file"]
                data = json.loads(f.read_text()) if f.is_file() else {}
                node = data
                *path, last = a["key"].split(".")
                for k in path:
                    node = node.setdefault(k, {})
                node[last] = a["value"] if a["op"] == "==" else a["value"] + 1
                f.write_text(json.dumps(data))
    cases = []
    for f in d["faults"]:
        for t in f["tests"]:
            file, name = t.split("::")
            cases.append(f'<testcase classname="{file.removesuffix(".py").replace("/", ".")}" name="{name}[a]"/>')
    junit = tmp_path / "pytest.xml"
    junit.write_text(f'<testsuites><testsuite name="pytest">{"".join(cases)}</testsuite></testsuites>')
    return unmet.Sources(rep, d, lib=lib, junit=junit)


def _names(rows: list[unmet.Row]) -> set[tuple[str, str]]:
    return {(r.kind, r.name) for r in rows}


def test_a_build_that_meets_everything_has_an_empty_list(tmp_path):
    assert unmet.unmet(_world(tmp_path, spec_copy.load())) == []


@pytest.mark.parametrize("target", [t["name"] for t in spec.targets()])
def test_target_just_past_its_measured_value_on_each_side(tmp_path, target):
    """Limit just under the measured value: the row appears; just over: it goes (every target is an
    upper limit, "<="); the measured value at the limit itself meets it."""
    d = spec_copy.load()
    t = next(x for x in d["targets"] if x["name"] == target)
    assert t["op"] == "<="
    m = MEASURED[t["measure"]]
    for limit, listed in ((m * 0.999, True), (m * 1.001, False), (m, False)):
        t["limit"] = limit
        rows = unmet.unmet(_world(tmp_path / f"{limit:g}", d))
        assert (("target", target) in _names(rows)) is listed, (limit, rows)
        assert {r.name for r in rows} <= {target}, rows


@pytest.mark.parametrize("target, item", [("clk_to_q", "obpcell__sdfxtp_1 clk_q_fall_ps"),
                                          ("ccal_energy_pins", "obpcell__ccal_xor2_1 ss_100C_1v60")])
def test_one_item_past_its_limit_is_named_alone(tmp_path, target, item):
    d = spec_copy.load()
    src = _world(tmp_path, d)
    t = spec.target(target, d)
    if target == "clk_to_q":
        rep = json.loads((src.reports / "characterization.json").read_text())
        row = next(r for r in rep["seq_comparison"] if r["ours_name"] == item.split()[0])
        row["ours"][item.split()[1]] = row["kit"][item.split()[1]] * t["limit"] * 1.001
        (src.reports / "characterization.json").write_text(json.dumps(rep))
    else:
        rep = json.loads((src.reports / "ccal.json").read_text())
        row = next(r for r in rep["summary"]["targets"] if f"{r['ccal']} {r['corner']}" == item)
        row[t["args"]["column"]] = t["limit"] * 1.001
        (src.reports / "ccal.json").write_text(json.dumps(rep))
    rows = unmet.unmet(src)
    assert len(rows) == 1 and rows[0].name == target and rows[0].state.startswith(item + ":"), rows


def test_a_cell_nobody_built_is_listed(tmp_path):
    d = spec_copy.load()
    src = _world(tmp_path, d)
    d["cells"][0]["names"].append("ghost_1")           # the specification names it; the build has none
    rows = unmet.unmet(src)
    assert _names(rows) == {("cell", "obpcell__ghost_1"), ("cell", "obpcell__ghost_1_hvt")}, rows
    assert "not in cells_summary.json" in rows[0].state and "not in the Liberty" in rows[0].state


def test_missing_report_failed_fault_test_and_failed_cell_are_rows(tmp_path):
    d = spec_copy.load()
    src = _world(tmp_path, d)
    (src.reports / "ccal.json").unlink()
    junit = src.junit.read_text().replace('name="test_swapping_vpc_and_vpcb_fails_lvs[a]"/>',
                                          'name="test_swapping_vpc_and_vpcb_fails_lvs[a]"><failure/></testcase>')
    src.junit.write_text(junit)
    cs = json.loads((src.reports / "cells_summary.json").read_text())
    cs["cells"][3]["ok"] = False
    (src.reports / "cells_summary.json").write_text(json.dumps(cs))
    names = _names(unmet.unmet(src))
    assert ("target", "ccal_energy_pins") in names and ("study", "ccal_energy") in names
    assert ("cell", "obpcell__ccal_inv_1") in names                 # its ccal evidence is gone too
    assert ("fault", "ccal_clocks_swapped") in names
    assert ("cell", cs["cells"][3]["name"]) in names


def _drop_open_rows(d: dict, open_names: set[str]) -> None:
    """The specification without every target, cell family and item that the list names."""
    d["targets"] = [t for t in d["targets"] if t["name"] not in open_names]
    d["cells"] = [f for f in d["cells"] if not any(f"{spec.CELL_PREFIX}{n}{s}" in open_names
                                                 for n in f["names"] for s in f["flavours"])]
    for key in ("rows", "blocks", "studies", "faults"):
        d[key] = [x for x in d[key] if x["name"] not in open_names]


def test_release_refuses_on_rows_and_passes_without_the_open_rows(tmp_path):
    d = spec_copy.load()
    src = _world(tmp_path / "w", d, overrides={"area_standard": 2.0})
    d["cells"].append({"family": "future", "version": "0.2", "flavours": [""], "evidence": ["cell"],
                       "names": ["nokit_gate_1"]})
    build = tmp_path / "w"
    (build / "reports" / "pytest.xml").write_text(src.junit.read_text())
    (build / "lib").rename(build / "lib_views")
    args = ["--build", str(build), "--release", str(tmp_path / "rel")]
    spec_file = spec_copy.write(d, tmp_path / "spec.toml")
    # the release reads the committed views of lib/; the synthetic list only needs the reports
    assert unmet.main(args + ["--spec", str(spec_file)]) == 1
    assert not (tmp_path / "rel").exists()
    rows = unmet.unmet(unmet.Sources(build / "reports", d, lib=ROOT / "lib", junit=build / "reports" / "pytest.xml"))
    open_names = {r.name for r in rows}
    assert {"area_standard", "obpcell__nokit_gate_1"} <= open_names
    _drop_open_rows(d, open_names)
    clean = spec_copy.write(d, tmp_path / "spec_clean.toml")
    assert unmet.main(args + ["--spec", str(clean)]) == 0
    out = tmp_path / "rel" / f"obpcell-{d['version']}"
    assert (out / "obpcell.toml").read_text() == clean.read_text()
    assert sorted(p.name for p in (out / "lib").iterdir()) == sorted(p.name for p in (ROOT / "lib").iterdir())


# ------------------------------------------------------------------ the real build
def test_the_build_lists_the_open_targets_and_every_version_02_row():
    d = spec.load()
    src = unmet.Sources(BUILD / "reports", d, junit=BUILD / "reports" / "pytest.xml")
    names = _names(unmet.unmet(src))
    assert ("target", "area_standard") in names and ("target", "clk_to_q") in names, names
    for key, kind in (("cells", "cell"), ("blocks", "block"), ("studies", "study"), ("faults", "fault")):
        for item in d[key]:
            if item.get("version") == "0.2":
                want = ([(kind, f"{spec.CELL_PREFIX}{n}{s}") for n in item["names"] for s in item["flavours"]]
                        if key == "cells" else [(kind, item["name"])])
                assert set(want) <= names, (want, names)
    # and what is built is not listed: every signed-off cell of today's library
    from obpcell.cells.library import CELLS
    assert not {("cell", c) for c in CELLS} & names


# ------------------------------------------------------------------ the specification itself
def test_the_specification_names_every_cell_of_the_library():
    from obpcell.cells.library import CELLS
    from obpcell.cells.ccal import CCAL_CELLS
    names = set(spec.cell_names())
    assert set(CELLS) <= names and set(CCAL_CELLS) <= names


def test_every_measure_and_evidence_exists():
    d = spec.load()
    assert {t["measure"] for t in d["targets"]} <= set(unmet.MEASURES)
    assert {e for f in d["cells"] for e in f["evidence"]} <= set(unmet.EVIDENCE)
    assert {x["evidence"] for k in ("rows", "blocks", "studies") for x in d[k]} <= set(unmet.EVIDENCE)
    assert {t["op"] for t in d["targets"]} <= set(unmet.OPS)


def test_every_corner_of_the_flows_is_a_corner_of_the_specification():
    for key in ("characterisation.corners", "ccal.corners", "ccal.pcg_sweep_corners", "characterisation.dc_corners"):
        spec.corner_names(key)
    for key in ("flows.timing_corner", "characterisation.compare_corner", "ccal.step_check_corner",
                "ccal.block_b_corner"):
        spec.corner_name(key)
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.corner("nokit")


# the literal copies a flow must not hold: a corner's Liberty name, a power-clock frequency, the CCAL
# load; the platform's config.mk names its Liberty file, which the conformance check compares
LITERAL_EXEMPT = {"flow/platform/obpcell/config.mk"}


def literal_copies(files: list[Path], root: Path = ROOT) -> list[str]:
    d = spec.load()
    pats = [re.escape(c.name) for c in spec.corners(d).values()]
    pats += [rf"\b{f / 1e3:g}e3\b" for f in d["ccal"]["frequencies_hz"]]
    pats += [rf"\b{d['ccal']['load_f'] * 1e15:g}e-15\b"]
    rx = re.compile("|".join(pats))
    out = []
    for f in files:
        for n, line in enumerate(f.read_text().splitlines(), 1):
            m = rx.search(line)
            if m:
                out.append(f"{f.relative_to(root)}:{n}: {m.group(0)}")
    return out


def _flow_files() -> list[Path]:
    files = [p for p in (ROOT / "obpcell").rglob("*.py") if "__pycache__" not in p.parts]
    files += [p for p in (ROOT / "flow").rglob("*") if p.suffix in (".tcl", ".sdc", ".mk")]
    return [p for p in files if str(p.relative_to(ROOT)) not in LITERAL_EXEMPT]


def test_no_flow_holds_a_second_copy_of_a_corner_or_a_frequency():
    assert literal_copies(_flow_files()) == []


def test_the_literal_scan_sees_a_planted_copy(tmp_path):
    f = tmp_path / "bench.py"
    f.write_text(f'FREQS_HZ = (50e3, 125e3)\nCORNER = "{spec.corner("ss").name}"\nLOAD_F = 10e-15\n')
    got = literal_copies([f], tmp_path)
    assert [g.split(": ")[1] for g in got] == ["50e3", spec.corner("ss").name, "10e-15"], got


def _build_sources(d: dict) -> unmet.Sources:
    return unmet.Sources(BUILD / "reports", d, junit=BUILD / "reports" / "pytest.xml")


@pytest.mark.parametrize("target", ["area_standard", "ccal_energy_pins"])
def test_the_build_target_moved_just_past_its_measured_value(target):
    """On the build's own figures: the limit just under the worst measured item lists the target,
    just over it does not."""
    d = spec_copy.load()
    t = next(x for x in d["targets"] if x["name"] == target)
    items = unmet.MEASURES[t["measure"]](_build_sources(d), **t["args"])
    worst = max(v for _, v, _ in items)
    for limit, listed in ((worst * 0.999, True), (worst * 1.001, False)):
        t["limit"] = limit
        assert (("target", target) in _names(unmet.unmet(_build_sources(d)))) is listed, (limit, worst)


def test_the_build_lists_a_cell_that_does_not_exist_and_releases_without_the_open_rows(tmp_path):
    d = spec_copy.load()
    d["cells"].append({"family": "ghost", "flavours": [""], "evidence": ["cell", "liberty"], "names": ["nokit_inv_1"]})
    rows = unmet.unmet(_build_sources(d))
    assert ("cell", "obpcell__nokit_inv_1") in _names(rows)
    args = ["--build", str(BUILD), "--release", str(tmp_path / "rel")]
    assert unmet.main(args + ["--spec", str(spec_copy.write(d, tmp_path / "spec.toml"))]) == 1
    open_names = {r.name for r in rows}
    _drop_open_rows(d, open_names)
    assert unmet.main(args + ["--spec", str(spec_copy.write(d, tmp_path / "clean.toml"))]) == 0
    assert (tmp_path / "rel" / f"obpcell-{d['version']}" / "lib").is_dir()
