"""CCAL gate simulation: stimulus, metrics, published figures, planted faults, the build's report.

The planted-fault test runs one short ngspice session of its own (ideal clocks, tt, the fastest
CCAL clock); the report tests read build/reports/ccal.json, rebuilt here (`python -m
obpcell.flows.ccal build`, about 5-10 minutes) if it is missing or older than the sources.
"""
from __future__ import annotations

import copy
import json
import math
import os
from pathlib import Path

import pytest

from obpcell import spec
from obpcell.flows.ccal import bench, energy, faults, published
from obpcell.flows.ccal.run import CCAL_GATES, CHAIN, REFERENCES, ccal_model

from conftest import BUILD, _fresh_report



# ------------------------------------------------------------------ stimulus and metrics
@pytest.mark.parametrize("inputs", [("A",), ("A", "B")])
def test_de_bruijn_holds_every_transition_once(inputs):
    seq = bench.vector_sequence(inputs)
    n = len(inputs)
    assert len(seq) == 2 ** (2 * n)
    pairs = {(tuple(seq[i].values()), tuple(seq[(i + 1) % len(seq)].values())) for i in range(len(seq))}
    assert len(pairs) == 2 ** (2 * n)


def test_de_bruijn_is_not_a_counter():
    # a plain binary count would miss transitions such as 11 -> 11; the check above must see it
    count = [{"A": v >> 1 & 1, "B": v & 1} for v in range(4)] * 4
    pairs = {(tuple(count[i].values()), tuple(count[(i + 1) % 16].values())) for i in range(16)}
    assert len(pairs) < 16


def test_stats_by_hand():
    s = energy.stats([-2.0, 1.0, 4.0, 1.0])
    assert (s.e_min_fj, s.e_max_fj, s.e_avg_fj) == (-2.0, 4.0, 1.0)
    assert s.ned == pytest.approx(1.5)                       # (4 - -2) / 4: above 1 with a negative Emin
    assert s.nsd == pytest.approx(math.sqrt((9 + 0 + 9 + 0) / 4))


def test_per_transition_averages_repeats():
    t = [({"A": 0}, {"A": 1}), ({"A": 1}, {"A": 1}), ({"A": 0}, {"A": 1})]
    got = energy.per_transition(t, [1.0, 5.0, 3.0], ("A",))
    assert got == {"0->1": 2.0, "1->1": 5.0}
    assert energy.repeat_spread(t, [1.0, 5.0, 3.0], ("A",)) == 2.0


def test_published_tables_recompute():
    """Each transcribed column's NED from its Emin and Emax (2 % of the printed value or 0.002
    points); the paper's own XOR 125 kHz CCAL NED (1.1023 %) disagrees with its Emin/Emax
    (1.02 %): that one entry is known, any other mismatch is a transcription error."""
    bad = []
    for gate, tab in published.TABLES.items():
        for f, fams in tab.items():
            for fam, (lo, hi, avg, ned, nsd) in fams.items():
                assert lo <= avg <= hi, (gate, f, fam)
                if abs((hi - lo) / hi * 100 - ned) > max(0.02 * ned, 0.002):
                    bad.append((gate, f, fam))
    assert bad == [("XOR (Table IV)", 125, "CCAL")]


def test_published_savings_match_tables():
    """Table III/V savings recomputed from the Eavg of Tables II/IV (within 0.1 points)."""
    for (g, tab), (_, sav) in zip(published.TABLES.items(), published.SAVINGS.items()):
        for fam, row in sav.items():
            for f, pct in row.items():
                ccal, base = tab[f]["CCAL"][2], tab[f][fam][2]
                assert (1 - ccal / base) * 100 == pytest.approx(pct, abs=0.1), (g, fam, f)


# ------------------------------------------------------------------ planted faults
def _model(name: str, path: Path):
    return ccal_model(name, path)


def _fault_plan(tmp: Path, extracted: Path):
    """The faults planted in copies of the drawn gates' R+C netlists (Magic's net names)."""
    from obpcell.flows.characterize.bench import CORNERS
    gates = {n: _model(n, (extracted / f"{n}.spice").resolve())
             for n in ("obpcell__ccal_inv_1", "obpcell__ccal_nand2_1", "obpcell__ccal_xor2_1")}
    planted = {}

    def plant(base: str, what: str, text: str):
        src = gates[base].netlist
        name = f"{base}_{what}"
        p = faults.write_copy(src, tmp / f"{name}.spice", text.replace(base, name))
        planted[name] = _model(name, p) if name in CCAL_GATES else type(gates[base])(
            name, gates[base].inputs, gates[base].outputs, gates[base].functions, p, gates[base].ports)
    t = {n: m.netlist.read_text() for n, m in gates.items()}
    plant("obpcell__ccal_inv_1", "vpcut", faults.cut_vp(t["obpcell__ccal_inv_1"], "obpcell__ccal_inv_1"))
    plant("obpcell__ccal_nand2_1", "vpcut", faults.cut_vp(t["obpcell__ccal_nand2_1"], "obpcell__ccal_nand2_1"))
    plant("obpcell__ccal_nand2_1", "clkswap", faults.swap_clocks(t["obpcell__ccal_nand2_1"], "obpcell__ccal_nand2_1"))
    plant("obpcell__ccal_nand2_1", "btoa", faults.rewire_gate(t["obpcell__ccal_nand2_1"], "obpcell__ccal_nand2_1", "B", "A"))
    plant("obpcell__ccal_xor2_1", "btoa", faults.rewire_gate(t["obpcell__ccal_xor2_1"], "obpcell__ccal_xor2_1", "B", "A"))
    plant("obpcell__ccal_xor2_1", "clkswap", faults.swap_clocks(t["obpcell__ccal_xor2_1"], "obpcell__ccal_xor2_1"))
    duts = [bench.single(f"t{i}", m, True) for i, m in enumerate([*gates.values(), *planted.values()])]
    f_hz = max(spec.value("ccal.frequencies_hz"))
    plan = bench.Plan(CORNERS[spec.corner("tt").name], f_hz, duts, 16, bench.WARMUP_PERIODS, step_div=1000)
    return plan, sorted({d.cells[0].netlist for d in duts}), set(gates), set(planted)


@pytest.fixture(scope="module")
def fault_run(tmp_path_factory, cell_build):
    from obpcell.flows.characterize.models import write_fet_lib
    tmp = tmp_path_factory.mktemp("ccal_faults")
    plan, nets, true, planted = _fault_plan(tmp, cell_build / "ext" / "rc")
    m, _ = bench.simulate(plan, write_fet_lib(tmp / "models"), nets, tmp / "sim", "faults")
    verdicts = {r.label: bench.judge(r, plan.corner.vdd) for r in bench.read(plan, m, "faults")}
    return verdicts, true, planted


def test_true_netlists_pass(fault_run):
    verdicts, true, _ = fault_run
    for n in true:
        assert verdicts[n].ok, f"{n}: {verdicts[n].first_failure}"


@pytest.mark.parametrize("fault", ["obpcell__ccal_inv_1_vpcut", "obpcell__ccal_nand2_1_vpcut",
                                   "obpcell__ccal_nand2_1_clkswap", "obpcell__ccal_nand2_1_btoa",
                                   "obpcell__ccal_xor2_1_btoa", "obpcell__ccal_xor2_1_clkswap"])
def test_planted_fault_fails_function(fault_run, fault):
    verdicts, _, planted = fault_run
    assert fault in planted
    assert not verdicts[fault].ok


def test_fault_helpers_on_extracted_names():
    """Magic names the pieces of a net NET.t0, NET.n1: the fault functions find VPC/VPCB/B through them."""
    text = (".subckt g A B Y VGND VNB VPB VPC VPCB VPWR\n"
            "X0 VP.t1 VPCB.t0 VPC.t2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15\n"
            "X1 Y.t0 B.t1 a_1_2# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert "VP.t1_cut" in faults.cut_vp(text, "g")
    assert "X1 Y.t0 A a_1_2#" in faults.rewire_gate(text, "g", "B", "A")
    assert faults.swap_clocks(text, "g").splitlines()[0].endswith("VNB VPB VPCB VPC VPWR")
    with pytest.raises(faults.FaultError):
        faults.rewire_gate(text, "g", "C", "A")


# ------------------------------------------------------------------ the build's report
@pytest.fixture(scope="module")
def report(cell_build) -> dict:
    """`make ccal`'s report on the drawn gates (their R+C netlists from the cell sign-off)."""
    from obpcell.flows.ccal import run
    return _fresh_report(BUILD / "reports" / "ccal.json",
                         lambda: run.run(BUILD, os.cpu_count() or 2, ccal_source="extracted"),
                         sources=("obpcell", "schematics", "tests/cases"))


def test_the_report_judges_the_drawn_gates(report):
    assert report["ccal_source"] == "extracted"
    for n, path in report["netlists"].items():
        assert Path(path).parts[-3:] == ("ext", "rc", f"{n}.spice"), (n, path)


def _ccal_runs(res: dict):
    for label, s in res["sessions"].items():
        if s["kind"] == "ccal":
            yield label, s


def test_report_every_ccal_gate_and_the_chain_pass(report):
    seen = set()
    for label, s in _ccal_runs(report):
        for d in s["duts"].values():
            seen.add((d["label"], s["corner"], s["f_hz"]))
            if s["corner"] in spec.corner_names("ccal.corners"):
                assert d["verdict"]["ok"], f"{label} {d['label']}: {d['verdict']['first_failure']}"
                assert d["verdict"]["worst_margin_v"] >= spec.value("ccal.hold_margin_v")
    chain_label = " -> ".join(CHAIN)
    for c in spec.corner_names("ccal.corners"):
        for f in spec.value("ccal.frequencies_hz"):
            for g in [*CCAL_GATES, chain_label]:
                assert (g, c, f) in seen, f"{g} not simulated at {c} {f / 1e3:g} kHz"
    assert not report["errors"]


def test_report_static_references_function(report):
    for s in report["sessions"].values():
        if s["kind"] == "static":
            for d in s["duts"].values():
                assert d["verdict"]["ok"], f"{d['label']} at {s['corner']}: {d['verdict']['first_failure']}"


def check_energies(res: dict) -> list[str]:
    """Every table figure recomputed from the per-transition energies; all 2^(2n) present."""
    bad = []
    for label, s in res["sessions"].items():
        for d in s["duts"].values():
            n = len(d["inputs"])
            for key, per in (("pin", "per_transition_pin_fj"), ("pcg", "per_transition_pcg_fj")):
                if key not in d:
                    continue
                vals = list(d[per].values())
                if len(vals) != 2 ** (2 * n):
                    bad.append(f"{label} {d['label']}: {len(vals)} transitions")
                got = energy.stats(vals).as_dict()
                for k, v in got.items():
                    if not math.isclose(v, d[key][k], rel_tol=1e-9, abs_tol=1e-12):
                        bad.append(f"{label} {d['label']} {key} {k}: {d[key][k]} vs {v}")
    return bad


def test_report_energy_tables_recompute(report):
    assert check_energies(report) == []


def test_report_energy_check_catches_a_changed_figure(report):
    bad = copy.deepcopy(report)
    s = next(s for _, s in _ccal_runs(bad))
    d = next(iter(s["duts"].values()))
    k = next(iter(d["per_transition_pin_fj"]))
    d["per_transition_pin_fj"][k] += 0.5
    assert check_energies(bad)


def test_report_generator_integrated_energy(report):
    """Every CCAL gate has the PCG-integrated measure at every corner and frequency, or the
    report names the generator that did not lock."""
    for label, s in _ccal_runs(report):
        for tag, d in s["duts"].items():
            key = f"{s['corner']}/{s['f_hz'] / 1e3:g}k/{tag}"
            assert "pcg" in d or "error" in report["generators"].get(key, {}), f"{label} {d['label']}"


def test_report_step_check(report):
    assert report["step_check"], "no time-step check in the run"
    for k, v in report["step_check"].items():
        assert v["max_change_fj"] < spec.value("ccal.step_check_fj"), k


def test_report_targets_listed(report):
    got = {(t["corner"], t["kit"]) for t in report["summary"]["targets"]}
    for kit_cell, _ in REFERENCES.values():
        assert (spec.corner("tt").name, kit_cell) in got
