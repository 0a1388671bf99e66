"""Acceptance of the characterisation: Liberty at every corner, OpenSTA, re-simulation, comparison."""
import re
from pathlib import Path

import pytest

from obpcell import spec as specification
from obpcell.cells.library import CELLS
from obpcell.flows.characterize.bench import CORNERS, LOADS_PF, SLEWS_NS, CellModel, CharacterizationError, characterize
from obpcell.flows.characterize.liberty import first_difference, parse, table
from obpcell.flows.characterize.models import write_fet_lib
from obpcell.flows.characterize.run import build_liberty, lib_path, resim_compare
from obpcell.flows.characterize.sta_netlist import all_cells_netlist, instance_name, sdc

ROOT = Path(__file__).resolve().parents[1]
CORNER_NAMES = list(specification.corner_names("characterisation.corners"))
TT = specification.corner("tt")       # the corner the single-corner tests run at
DIMS = f"{len(SLEWS_NS)}x{len(LOADS_PF)}"     # the tables' size, in their template names


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_liberty_equals_regenerated(char_report, corner):
    built = Path(char_report["libs"][corner])
    committed = ROOT / "lib" / built.name
    diff = first_difference(committed.read_text(), built.read_text())
    assert diff is None, f"{committed} is stale ({diff}): run `make liberty`"


def test_liberty_staleness_check_can_fail():
    """Planted faults: a 1 % table entry, a renamed cell and a changed integer are stale; the last digit is not."""
    text = (ROOT / "lib" / f"obpcell__{TT.name}.lib").read_text()
    m = re.search(r'"(0\.0\d{4,})', text)
    old = m.group(1)
    assert first_difference(text, text.replace(m.group(0), '"' + f"{float(old) * 1.01:.5g}", 1))
    last = old[:-1] + str((int(old[-1]) + 1) % 10)
    assert first_difference(text, text.replace(m.group(0), '"' + last, 1)) is None
    assert first_difference(text, text.replace("obpcell__nand2_1", "obpcell__nand2_9", 1))
    other = f"{len(SLEWS_NS) - 1}x{len(LOADS_PF)}"
    assert first_difference(text, text.replace(f"({DIMS}", f"({other}", 1).replace(f"_{DIMS}", f"_{other}", 1))
    assert first_difference(text, text + "\n")


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_content(char_report, corner):
    lib = parse(Path(char_report["libs"][corner]).read_text())
    assert lib.args == [f"obpcell__{corner}"]
    names = {c.args[0] for c in lib.find("cell")}
    assert names == set(CELLS)
    inv = lib.find("cell", "obpcell__inv_1")[0]
    assert inv.attrs["cell_footprint"] == "inv" and float(inv.attrs["area"]) > 0
    assert {g.args[0] for g in inv.find("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}
    assert len(inv.find("leakage_power")) == 2
    assert float(inv.find("pin", "A")[0].attrs["capacitance"]) > 0
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, rows = table(lib, "obpcell__inv_1", "Y", "A", name)
        assert len(i1) == len(SLEWS_NS) and len(i2) == len(LOADS_PF)
        assert len(rows) == len(SLEWS_NS) and all(len(r) == len(LOADS_PF) for r in rows)
        if "transition" in name:
            assert all(v > 0 for r in rows for v in r)
        else:   # at ff a 0.8 ns input edge into a tiny load is passed before it is half way: < 0
            assert all(v > 0 for v in rows[0])
        assert rows[0][0] < rows[0][-1] and rows[0][-1] < rows[-1][-1]   # slower with load and slew
    y = inv.find("pin", "Y")[0]
    assert y.attrs["function"] == "!A" and y.find("internal_power")


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_opensta_reads_times_and_evaluates_power_of_every_cell(char_report, corner):
    s = char_report["sta"][corner]
    assert s["read_problems"] == [] and s["check_problems"] == []
    assert s["arrival_ns"] and s["arrival_ns"] > 0
    assert s["total_power_w"] > 0
    switching = all_cells_netlist(list(CELLS.values())).switching
    assert switching and all(s["internal_power_w"][i] > 0 for i in switching)


def test_power_template_uses_the_axis_opensta_evaluates(char_report):
    lib = parse(Path(char_report["libs"][TT.name]).read_text())
    assert lib.find("power_lut_template")[0].attrs["variable_1"] == "input_transition_time"
    assert lib.find("lu_table_template")[0].attrs["variable_1"] == "input_net_transition"


def test_sta_netlist_instantiates_every_cell():
    net = all_cells_netlist(list(CELLS.values()))
    for name, spec in CELLS.items():
        assert f"    {name} {instance_name(spec)} (" in net.verilog
    timed = {instance_name(s) for s in CELLS.values()
             if {p.direction for p in s.signal_pins} == {"INPUT", "OUTPUT"}}
    assert net.switching == timed
    assert net.inputs[0] == "a" and "y" in net.outputs


def test_sta_netlist_gives_extra_inputs_and_outputs_ports():
    from obpcell.cells.library import CellSpec, Pin
    two = CellSpec("obpcell__nand2_1", "stages", "CORE", (Pin("A", "INPUT", "SIGNAL"), Pin("B", "INPUT", "SIGNAL"),
                                                          Pin("Y", "OUTPUT", "SIGNAL")), {"Y": "!(A&B)"})
    net = all_cells_netlist([CELLS["obpcell__inv_1"], two])
    assert net.inputs == ("a", "u_nand2_1_B") and net.outputs == ("y",)
    assert "obpcell__nand2_1 u_nand2_1 (.A(u_inv_1_Y), .B(u_nand2_1_B), .Y(y));" in net.verilog


def _check(text: str, tmp_path: Path):
    from obpcell.signoff import sta
    net = all_cells_netlist(list(CELLS.values()))
    tmp_path.mkdir(parents=True, exist_ok=True)
    lib = _write(tmp_path / "fault.lib", text)
    (tmp_path / "all_cells.v").write_text(net.verilog)
    return sta.check_library(lib, tmp_path / "all_cells.v", "all_cells", sdc(net), tmp_path / "sta", set(net.switching))


def test_sta_check_fails_on_the_old_power_axis(char_report, tmp_path):
    """Planted fault: the power template on `input_net_transition`, which read_liberty accepts
    and report_power refuses (STA-0226)."""
    from obpcell.signoff import sta
    text = Path(char_report["libs"][TT.name]).read_text()
    at = text.index(f"power_lut_template (pwr_{DIMS})")
    end = text.index("}", at)
    assert "input_transition_time" in text[at:end]
    bad = text[:at] + text[at:end].replace("input_transition_time", "input_net_transition") + text[end:]
    assert sta.read_liberty(_write(tmp_path / "read.lib", bad), tmp_path).problems == []   # invisible to the read
    r = _check(bad, tmp_path)
    assert r.problems and any("unsupported table axes" in p for p in r.problems)
    assert r.total_power_w is None
    assert _check(text, tmp_path / "good").problems == []


def test_sta_check_fails_on_zero_internal_power(char_report, tmp_path):
    """Planted fault: every power table of inv_2 zeroed; its internal power must show as missing."""
    text = Path(char_report["libs"][TT.name]).read_text()
    start = text.index("cell (obpcell__inv_2)")
    end = text.index("cell (", start + 1)
    block = re.sub(rf"((?:rise|fall)_power \(pwr_{DIMS}\) \{{\s*values \( \\\n)(.*?)(\);)",
                   lambda m: m.group(1) + re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", "0", m.group(2)) + m.group(3),
                   text[start:end], flags=re.S)
    assert block != text[start:end]
    r = _check(text[:start] + block + text[end:], tmp_path)
    assert any("u_inv_2" in p and "internal power" in p for p in r.problems)
    assert not any("u_inv_1" in p for p in r.problems)


def _write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_functional_check_covered_every_vector(char_report):
    for name, spec in CELLS.items():
        if not spec.function:
            continue
        for corner in CORNER_NAMES:
            rows = char_report["functional"][f"{name}/{corner}"]
            n_in = sum(1 for p in spec.signal_pins if p.direction == "INPUT")
            assert len(rows) == 2 ** n_in * len(spec.function)


def test_resimulation_within_tolerance(char_report):
    rs = char_report["resim"]
    timed = [n for n, s in CELLS.items() if any(p.direction == "INPUT" for p in s.signal_pins)
             and s.sequential is None]      # flip-flops and latches: test_sequential.py
    assert {(r["cell"], r["corner"]) for r in rs} == {(n, c) for n in timed for c in CORNER_NAMES}
    assert all(r["ok"] for r in rs), [r for r in rs if not r["ok"]]


def test_resimulation_catches_a_halved_delay_table(char_report):
    r = next(x for x in char_report["resim"] if x["cell"] == "obpcell__inv_1" and x["corner"] == TT.name)
    text = Path(char_report["libs"][TT.name]).read_text()
    _, ok = resim_compare(text, "obpcell__inv_1", "Y", "A", r["slew_ns"], r["load_pf"], r["simulated"])
    assert ok
    # halve the cell_rise table of inv_1 (the first one in its Y pin)
    start = text.index("cell (obpcell__inv_1)")
    at = text.index(f"cell_rise (del_{DIMS})", start)
    end = text.index("}", at)
    block = text[at:end]
    halved = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.5g}",
                    block.split("values", 1)[1])
    bad = text[:at] + block.split("values", 1)[0] + "values" + halved + text[end:]
    _, ok = resim_compare(bad, "obpcell__inv_1", "Y", "A", r["slew_ns"], r["load_pf"], r["simulated"])
    assert not ok


def test_comparison_report(char_report):
    from obpcell.flows.characterize.run import _KIT_TWINS
    rows = char_report["comparison"]
    # every cell of the logic set beside its kit twin, in both flavours
    logic_set = ("inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 buf_8 clkbuf_4 nand2_1 nand3_1 nor2_1 nor3_1 and2_1 and3_1 "
                 "or2_1 or3_1 xor2_1 xnor2_1 mux2_1 maj3_1 nand2_2 nor2_2 and2_2 or2_2 xor2_2 mux2_2 ha_1 fa_1").split()
    kit_names = {"aoi21_1": "a21oi_1", "oai21_1": "o21ai_1", "aoi22_1": "a22oi_1", "oai22_1": "o22ai_1"}
    for c in logic_set + list(kit_names):
        assert _KIT_TWINS.get(f"obpcell__{c}") == f"sky130_fd_sc_hd__{kit_names.get(c, c)}", c
    assert [(r["ours_name"], r["kit_name"]) for r in rows] == \
        [(o + fl, k) for fl in ("", "_hvt") for o, k in _KIT_TWINS.items()]
    for r in rows:
        for who in ("ours", "kit"):
            assert all(r[who][k] > 0 for k in ("area_um2", "delay_rise_ps", "delay_fall_ps", "energy_fj"))
    md = (ROOT / "build" / "reports" / "comparison.md").read_text()
    assert "obpcell__buf_4" in md and "x)" in md


def test_output_that_never_crosses_50_percent_stops_with_cell_corner_and_arc(tmp_path):
    net = (ROOT / "tests" / "cases" / "broken_inv.spice").resolve()
    model = CellModel("broken_inv", ("A",), ("Y",), {"Y": "!A"}, net, ("A", "Y", "VGND", "VNB", "VPB", "VPWR"))
    lib = write_fet_lib(tmp_path / "fetlib")
    with pytest.raises(CharacterizationError) as e:
        characterize(model, CORNERS[TT.name], lib, tmp_path / "sim", slews_ns=(0.05,), loads_pf=(0.01,))
    msg = str(e.value)
    assert "broken_inv" in msg and TT.name in msg and "A->Y" in msg
    # through the Liberty stage: nothing is written
    out = tmp_path / "lib"
    with pytest.raises(CharacterizationError):
        build_liberty([model], {"broken_inv": CELLS["obpcell__inv_1"]}, {"broken_inv": 1380},
                      [TT.name], lib, tmp_path / "sim2", out, 2, verilog=ROOT / "lib" / "obpcell.v")
    assert not lib_path(out, TT.name).exists() and not (out.exists() and any(out.iterdir()))


def test_sta_lint_sees_a_short_table_row(char_report, tmp_path):
    from obpcell.signoff import sta
    text = Path(char_report["libs"][TT.name]).read_text()
    at = text.index(f"cell_rise (del_{DIMS})")
    row = text.index('"', text.index("values", at))
    end = text.index(",", row)
    bad = text[:row + 1] + text[end + 1:].lstrip()          # drop the first number of the first row
    lib = tmp_path / "short_row.lib"
    lib.write_text(bad)
    assert sta.read_liberty(lib, tmp_path).problems


def test_hvt_flavour_leaks_less(char_report):
    """The low-leakage flavour must earn its name: every hvt twin leaks less than its svt cell."""
    rows = {r["ours_name"]: r["ours"] for r in char_report["comparison"]}
    for name, ours in rows.items():
        if name.endswith("_hvt"):
            assert ours["leakage_nw"] < rows[name.removesuffix("_hvt")]["leakage_nw"] / 5, name


def _conducts(expr, v):
    """Does a series/parallel network conduct for input values v (nfet sense)."""
    if isinstance(expr, str):
        return bool(v[expr])
    parts = [_conducts(c, v) for c in expr[1:]]
    return all(parts) if expr[0] == "s" else any(parts)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_liberty_function_of_each_logic_stage_cell_equals_its_description(char_report, corner):
    """Every multi-input cell: the Liberty function, the CellSpec function and the pull-down
    network (output low exactly when it conducts) agree on every input vector."""
    import itertools
    from obpcell.cells.logic import LogicStageSpec, inputs
    from obpcell.flows.characterize.boolean import evaluate
    lib = parse(Path(char_report["libs"][corner]).read_text())
    logic = {n: s for n, s in CELLS.items() if len(s.stages) == 1 and isinstance(s.stages[0], LogicStageSpec)}
    assert {"obpcell__nand2_1", "obpcell__nor2_1", "obpcell__nand2_1_hvt", "obpcell__nor2_1_hvt"} <= set(logic)
    for name, s in logic.items():
        st = s.stages[0]
        f = lib.find("cell", name)[0].find("pin", st.out)[0].attrs["function"].strip('"')
        ins = inputs(st.pulldown)
        for bits in itertools.product((0, 1), repeat=len(ins)):
            v = dict(zip(ins, bits))
            want = 0 if _conducts(st.pulldown, v) else 1
            assert evaluate(f, v) == evaluate(s.function[st.out], v) == want, (name, v, f)


# ------------------------------------------------ function check against the Verilog model
def _levels(char_report) -> dict:
    """The simulated levels of the last run, as CellResults: the check re-runs without ngspice."""
    from obpcell.flows.characterize.bench import CellResult
    return {tuple(k.split("/")): CellResult(*k.split("/"), [], [], [(v, o, got) for v, o, _, got in rows])
            for k, rows in char_report["functional"].items()}


def _models() -> list[CellModel]:
    """The cells' pins and functions; no netlist needed to check levels already simulated."""
    return [CellModel(n, tuple(p.name for p in s.signal_pins if p.direction == "INPUT"),
                  tuple(p.name for p in s.signal_pins if p.direction == "OUTPUT"), dict(s.function), Path("-"), ())
        for n, s in CELLS.items()]


def test_function_expectations_come_from_the_verilog_view(char_report):
    assert char_report["function_verilog"].endswith("cells/views/obpcell.v")
    rows = [r for v in char_report["functional"].values() for r in v]
    assert rows and all(want in ("0", "1") for _, _, want, _ in rows)


def test_planted_verilog_fault_fails_the_function_check(char_report, tmp_path):
    """Planted fault: inv_1's Verilog model made a buffer; the extracted netlist's levels (from the
    last characterisation, no new ngspice run) must then fail for inv_1 alone, at every corner."""
    from obpcell.flows.characterize import verilog_model
    from obpcell.flows.characterize.run import function_failures, model_ports
    good = Path(char_report["function_verilog"]).read_text()
    start = good.index("module obpcell__inv_1 (")
    end = good.index("endmodule", start)
    assert "assign Y = ~A;" in good[start:end]
    bad = tmp_path / "bad" / "obpcell.v"
    bad.parent.mkdir()
    bad.write_text(good[:start] + good[start:end].replace("assign Y = ~A;", "assign Y = A;") + good[end:])
    models, levels = _models(), _levels(char_report)
    ok = verilog_model.simulate(Path(char_report["function_verilog"]), model_ports(models), tmp_path / "good")
    assert function_failures(models, levels, ok) == []
    fails = function_failures(models, levels, verilog_model.simulate(bad, model_ports(models), tmp_path / "bad"))
    assert {(c, k) for c, k, _ in fails} == {("obpcell__inv_1", k) for k in CORNER_NAMES}
    assert len(fails) == 2 * len(CORNER_NAMES)
    msg = next(m for c, k, m in fails if k == TT.name and "A=0" in m)
    assert f"obpcell__inv_1 at {TT.name}, inputs A=0: Y" in msg and "expects 0" in msg and f"{TT.vdd_v:.3f} V" in msg


def test_verilog_testbench_walks_every_vector_of_multi_input_cells(tmp_path):
    """Generic in the number of inputs: a 2- and a 3-input model, all 2^n vectors, one run."""
    from obpcell.flows.characterize import verilog_model
    from obpcell.flows.characterize.boolean import evaluate, vectors
    src = tmp_path / "cells.v"
    src.write_text("module t_nand2 (A, B, Y); input A; input B; output Y; assign Y = ~(A & B); endmodule\n"
                   "module t_aoi21 (A1, A2, B1, Y); input A1; input A2; input B1; output Y;\n"
                   "    assign Y = ~((A1 & A2) | B1); endmodule\n")
    cells = [verilog_model.Ports("t_nand2", ("A", "B"), ("Y",)),
             verilog_model.Ports("t_aoi21", ("A1", "A2", "B1"), ("Y",))]
    fn = {"t_nand2": "!(A&B)", "t_aoi21": "!((A1&A2)|B1)"}
    got = verilog_model.simulate(src, cells, tmp_path / "iv")
    assert len(got) == 4 + 8
    for c in cells:
        vecs = list(vectors(list(c.inputs)))
        assert all(got[(c.cell, j, "Y")] == str(evaluate(fn[c.cell], v)) for j, v in enumerate(vecs))
        vdd = TT.vdd_v
        right = [(v, "Y", vdd * evaluate(fn[c.cell], v)) for v in vecs]
        assert verilog_model.mismatches(c, TT.name, vdd, right, got) == []
        wrong = right[:-1] + [(vecs[-1], "Y", vdd - right[-1][2])]      # last vector's level flipped
        bad = verilog_model.mismatches(c, TT.name, vdd, wrong, got)
        assert len(bad) == 1 and c.cell in bad[0] and "A" in bad[0]
        assert verilog_model.mismatches(c, TT.name, vdd, right[:-1], got)   # a missing vector fails too


# ------------------------------------------------ geometric means of the comparison
_RATIO = re.compile(r"\(([0-9.]+)x\)")


def geomean_row_problems(md: str) -> list[str]:
    """Each 'geometric mean' row of comparison.md against the geomean of its flavour's printed
    ratios (2 decimals each, hence the 0.011 tolerance); the combinational table only (the flop
    tables below it have other columns and no geomean rows)."""
    import math
    md = md.split("\n## Flip-flops and latches")[0]
    rows = [l for l in md.splitlines() if l.startswith("| `obpcell__")]
    out = []
    for which, pick in (("standard", lambda l: "_hvt`" not in l), ("hvt", lambda l: "_hvt`" in l)):
        geo = next((l for l in md.splitlines() if l.startswith(f"| geometric mean, {which} ")), None)
        mine = [[float(x) for x in _RATIO.findall(l)] for l in rows if pick(l)]
        if geo is None or not mine:
            out.append(f"{which}: no geomean row or no cells")
            continue
        printed = [float(x) for x in _RATIO.findall(geo)]
        for col, g in enumerate(printed):
            want = math.exp(sum(math.log(r[col]) for r in mine) / len(mine))
            if abs(want - g) > 0.011:
                out.append(f"{which} column {col}: printed {g}, rows give {want:.3f}")
    return out


def test_comparison_geomean_rows(char_report):
    import math
    from obpcell.flows.characterize.run import COMPARE_COLUMNS
    rows = char_report["comparison"]
    for which in ("standard", "hvt"):
        mine = [r for r in rows if r["ours_name"].endswith("_hvt") == (which == "hvt")]
        assert len(mine) == len(rows) // 2 >= 4
        for k, _ in COMPARE_COLUMNS:
            g = char_report["comparison_geomean"][which][k]
            want = math.exp(sum(math.log(r["ours"][k] / r["kit"][k]) for r in mine) / len(mine))
            assert g["cells"] == len(mine) and g["ratio"] == pytest.approx(want, rel=1e-9), (which, k)
    md = (ROOT / "build" / "reports" / "comparison.md").read_text()
    assert geomean_row_problems(md) == []
    # planted fault: one cell's area ratio changed in the table; its geomean row no longer fits
    line = next(l for l in md.splitlines() if l.startswith("| `obpcell__inv_1_hvt`"))
    bad = md.replace(line, _RATIO.sub("(9.00x)", line, count=1))
    problems = geomean_row_problems(bad)
    assert len(problems) == 1 and problems[0].startswith("hvt column 0")


def test_partial_run_of_one_cell_writes_only_its_own_folder(char_report):
    """`--cell`: one cell's sessions and a Liberty of that cell alone under build/char/partial/;
    the full run's Liberty files are left as they were."""
    from obpcell.flows.characterize.run import PARTIAL, main
    full = {c: Path(p).read_bytes() for c, p in char_report["libs"].items()}
    assert main([str(ROOT / "build"), "--jobs", "2", "--cell", "obpcell__inv_1", "--corner", TT.name]) == 0
    part = ROOT / "build" / "char" / PARTIAL / "lib" / f"obpcell__{TT.name}.lib"
    assert {c.args[0] for c in parse(part.read_text()).find("cell")} == {"obpcell__inv_1"}
    assert {c: Path(p).read_bytes() for c, p in char_report["libs"].items()} == full
    with pytest.raises(SystemExit):
        main([str(ROOT / "build"), "--corner", TT.name])      # --corner alone would be a partial Liberty
    assert main([str(ROOT / "build"), "--cell", "obpcell__no_such_cell"]) == 1


def test_sessions_split_a_cell_by_arc_and_slew_whatever_the_workers():
    from obpcell.flows.characterize.bench import ADAPTIVE, FIXED_2PS, HOLD_NS, SLEWS_NS, T1_NS, deck, sessions
    model = CellModel("obpcell__nand3_1", ("A", "B", "C"), ("Y",), {"Y": "!(A&B&C)"}, Path("-"), ("A", "B", "C", "Y"))
    ss = sessions(model, CORNERS[TT.name])
    assert [s.label for s in ss] == [f"arc{a}s{j}" for a in range(3) for j in range(len(SLEWS_NS))] + ["leakage", "function"]
    text = deck(model, CORNERS[TT.name], Path("lib"), list(ss[0].procs))
    stop = f"{(T1_NS + 2 * HOLD_NS) * 1e3:g}p"
    assert text.count("\nVin_") == 7 and f".tran 2p {stop} 0 50p" in text and "chgtol=1e-19" in text
    ref = deck(model, CORNERS[TT.name], Path("lib"), list(ss[0].procs), stepping=FIXED_2PS)
    assert f".tran 2p {stop} 0 2p" in ref and "chgtol" not in ref and ADAPTIVE != FIXED_2PS


# ------------------------------------------------ energy windows and the split of an event's energy
def _arc_measurements(model: CellModel, proc, total_pj, vdd: float, unsettled: tuple = ()) -> dict:
    """Fabricated measurements of an ArcProcedure: delays and slews of 0.1 ns, each edge's supply
    energy total_pj(arc, edge, load), every output at its new rail when the windows close
    (except the (arc index, edge, output) in `unsettled`, left half way)."""
    from obpcell.flows.characterize.boolean import levels_after
    m = {}
    for ai, arc in proc._arcs(model):
        for si, _ in proc._slews():
            for li, c in enumerate(proc.loads):
                tag = f"a{ai}s{si}l{li}"
                for k in ("dr", "df", "tr", "tf"):
                    m[f"{tag}_{k}"] = 1e-10
                for e in (1, 2):
                    m[f"{tag}_e{e}"] = -total_pj(arc, e, c) / vdd * 1e-12
                    for o, lvl in levels_after(model.functions, arc, 1 if e == 1 else 0).items():
                        half = (ai, e, o) in unsettled
                        m[f"{tag}_v{e}_{o.lower()}"] = vdd / 2 if half else lvl * vdd
    return m


def test_energy_window_closes_only_when_every_output_has_settled():
    """An arc whose output is not at its rail when an energy window closes stops (a session then
    runs again with windows twice as long: `longer`); the windows are HOLD_NS long."""
    from obpcell.flows.characterize.bench import HOLD_NS, ArcProcedure, ENERGY_SETTLE, settled
    model = CellModel("inv", ("A",), ("Y",), {"Y": "!A"}, Path("-"), ("A", "Y"))
    proc = ArcProcedure((0.1,), (0.01,))
    vdd = TT.vdd_v
    ok = _arc_measurements(model, proc, lambda a, e, c: 0.02, vdd)
    r = proc.collect(model, CORNERS[TT.name], ok)[0]
    assert r.rise_energy[0][0] == pytest.approx(0.02 - 0.01 * vdd * vdd) and r.fall_energy[0][0] == pytest.approx(0.02)
    bad = _arc_measurements(model, proc, lambda a, e, c: 0.02, vdd, unsettled=((0, 2, "Y"),))
    with pytest.raises(CharacterizationError, match="energy window"):
        proc.collect(model, CORNERS[TT.name], bad)
    assert proc.longer().hold_ns == 2 * proc.hold_ns == 2 * HOLD_NS
    assert settled(vdd * (1 - ENERGY_SETTLE / 2), 1, vdd) and not settled(vdd * (1 - 2 * ENERGY_SETTLE), 1, vdd)


def test_a_session_whose_windows_close_early_runs_again_with_longer_windows(monkeypatch, tmp_path):
    from obpcell.flows.characterize import bench
    model = CellModel("inv", ("A",), ("Y",), {"Y": "!A"}, tmp_path / "none.spice", ("A", "Y"))
    proc = bench.ArcProcedure((0.1,), (0.01,))
    vdd = TT.vdd_v
    holds = []

    def fake(cell, corner, fet_lib, procs, workdir, label=None, tail_ns=0.0, stepping=None):
        holds.append(procs[0].hold_ns)
        return _arc_measurements(model, proc, lambda a, e, c: 0.02, vdd,
                                 unsettled=((0, 1, "Y"),) if len(holds) == 1 else ())
    monkeypatch.setattr(bench, "simulate", fake)
    s = bench.Session(model, CORNERS[TT.name], "arc0s0", (proc,))
    m = s.run(tmp_path, tmp_path)
    assert holds == [bench.HOLD_NS, 2 * bench.HOLD_NS] and s.complete(m)


def test_full_adder_groups_that_fire_for_an_event_sum_to_its_energy_once():
    """fa_1: A rising with B != CIN moves SUM and COUT; each group holds half of the event's
    internal energy (its supply energy less C V^2 for COUT, the output that rises), not the
    whole. Through the Liberty writer and reader: for every input edge at every side vector,
    the groups whose output moves and whose `when` holds sum to the event's internal energy."""
    from obpcell.flows.characterize.bench import ArcProcedure, CellResult
    from obpcell.flows.characterize.boolean import evaluate, vectors
    from obpcell.flows.characterize.liberty import LibCell, write_liberty
    spec = CELLS["obpcell__fa_1"]
    ins = tuple(p.name for p in spec.signal_pins if p.direction == "INPUT")
    outs = tuple(p.name for p in spec.signal_pins if p.direction == "OUTPUT")
    fn = dict(spec.function)
    model = CellModel("fa", ins, outs, fn, Path("-"), ins + outs)
    slews, loads, vdd = (0.01, 0.8), (0.0005, 0.1), TT.vdd_v

    def total(pin, side, rising, c):
        """The supply energy of one event: the same whichever arc's session simulates it."""
        k = sum(v << i for i, (_, v) in enumerate(sorted(side.items())))
        moved = [o for o in outs if evaluate(fn[o], {**side, pin: 1}) != evaluate(fn[o], {**side, pin: 0})]
        rises = [o for o in moved if evaluate(fn[o], {**side, pin: int(rising)}) == 1]
        return 0.03 + 0.001 * k + 0.002 * ins.index(pin) + 0.004 * rising + len(rises) * c * vdd * vdd

    proc = ArcProcedure(slews, loads)
    m = _arc_measurements(model, proc, lambda a, e, c: total(a.pin, dict(a.side), e == 1, c), vdd)
    res = CellResult("fa", TT.name, proc.collect(model, CORNERS[TT.name], m), [({}, 1.0)], [])
    text = write_liberty("l", CORNERS[TT.name], slews, loads,
                         [LibCell("fa", 1.0, "fa", ("VPWR", "VGND"), ins, outs, fn, res)])
    cell = parse(text).find("cell", "fa")[0]
    simulated = {(a.pin, a.side) for a in model.arcs}
    for pin in ins:
        others = [x for x in ins if x != pin]
        for side in vectors(others):
            for rising in (True, False):
                got = 0.0
                internal = total(pin, side, rising, loads[-1])
                for o in outs:
                    before = evaluate(fn[o], {**side, pin: int(not rising)})
                    after = evaluate(fn[o], {**side, pin: int(rising)})
                    if before == after:
                        continue
                    internal -= loads[-1] * vdd * vdd * after
                    fired = [g for g in cell.find("pin", o)[0].find("internal_power")
                             if g.attrs["related_pin"] == pin and evaluate(g.attrs.get("when", "1"), side)]
                    assert len(fired) == 1, (pin, side, o)
                    tab = fired[0].find("rise_power" if after else "fall_power")[0]
                    got += float(tab.attrs["values"][0][-1].split(",")[-1])
                if not got:
                    continue
                if (pin, tuple(sorted(side.items()))) in simulated:
                    assert got == pytest.approx(internal, rel=1e-4), (pin, side, rising)
                else:                               # a vector of the same sense stands for it
                    assert got == pytest.approx(internal, abs=0.01), (pin, side, rising)
