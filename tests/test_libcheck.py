"""The independent check of the Liberty files (obpcell/flows/libcheck): it shares no code with the
characterisation; its reader, interpolation, grammar, waveform measurements and verdicts on small
hand-made inputs; and, on the build's own run, the committed Liberty passes while each planted
copy fails naming its entry (judged against the run's stored measurements, no new ngspice)."""
from __future__ import annotations

import ast
import json
import os
from pathlib import Path

import pytest

from conftest import BUILD, ROOT, _fresh_report
from obpcell import spec
from obpcell.flows.libcheck import judge as J
from obpcell.flows.libcheck import lib_read as L
from obpcell.flows.libcheck import plan as P
from obpcell.flows.libcheck import plant
from obpcell.flows.libcheck import waves as W

CASES = ROOT / "tests" / "cases" / "libcheck"
PKG = ROOT / "obpcell" / "flows" / "libcheck"
ALLOWED = ("obpcell.spec", "obpcell.signoff.tools", "obpcell.flows.libcheck")


# ------------------------------------------------------------------ independence
def imports_of(path: Path) -> list[str]:
    """Every module a file imports (absolute names; `from obpcell import spec` gives obpcell.spec)."""
    out = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            out += [f"{node.module}.{a.name}" for a in node.names]
    return out


def foreign_imports(files) -> list[str]:
    """Imports of the project that the check may not use: anything of obpcell but the
    specification, the tool paths, the repository root and its own package."""
    bad = []
    for f in files:
        for m in imports_of(f):
            if m.startswith("obpcell") and m != "obpcell.REPO_ROOT" and not m.startswith(ALLOWED):
                bad.append(f"{f.name}: {m}")
    return bad


def test_libcheck_shares_no_code_with_the_characterisation():
    files = sorted(PKG.glob("*.py"))
    assert len(files) >= 8
    assert foreign_imports(files) == []


def test_the_import_scan_sees_a_planted_import(tmp_path):
    f = tmp_path / "x.py"
    f.write_text("from obpcell.flows.characterize.bench import _ps\nimport obpcell.cells.library\n"
                 "from obpcell import spec\n")
    assert foreign_imports([f]) == ["x.py: obpcell.flows.characterize.bench._ps", "x.py: obpcell.cells.library"]


# ------------------------------------------------------------------ the reader
@pytest.fixture(scope="module")
def mini():
    lib = L.read_liberty((CASES / "mini.lib").read_text())
    return lib, L.templates(lib), L.cells(lib)["mini_nand2"]


def test_reader_groups_attributes_and_complex_attributes(mini):
    lib, temps, cell = mini
    assert lib.name == "mini" and lib.attrs["time_unit"] == "1ns"
    assert lib.cattr("capacitive_load_unit") == ["1", "pf"]
    assert set(temps) == {"slew_load", "load_slew", "slew_1d"}
    pins = L.pins(cell)
    assert pins["Y"].direction == "output" and pins["A"].node.attrs["capacitance"] == "0.002"
    assert [g.attrs["when"] for g in cell.find("leakage_power")] == ["A B"]
    assert L.group_label(pins["Y"].timings()[0]) == "timing(A)"


def test_tables_are_read_by_their_variable_names_not_their_position(mini):
    _, temps, cell = mini
    g = L.pins(cell)["Y"].timings()[0]
    rise, fall = L.table(g.one("cell_rise"), temps), L.table(g.one("cell_fall"), temps)
    assert rise.variables == ("input_net_transition", "total_output_net_capacitance")
    assert fall.variables == ("total_output_net_capacitance", "input_net_transition")
    for s, c, want in ((0.1, 0.01, 1.0), (0.3, 0.05, 4.0), (0.2, 0.03, 2.5), (0.1, 0.05, 2.0)):
        at = {"input_net_transition": s, "total_output_net_capacitance": c}
        assert L.lookup(rise, **at) == pytest.approx(want)
        assert L.lookup(fall, **at) == pytest.approx(want)


def test_lookup_extends_the_end_segments_linearly(mini):
    _, temps, cell = mini
    t = L.table(L.pins(cell)["Y"].timings()[0].one("cell_rise"), temps)
    assert L.lookup(t, input_net_transition=0.5, total_output_net_capacitance=0.01) == pytest.approx(5.0)
    assert L.lookup(t, input_net_transition=0.1, total_output_net_capacitance=-0.03) == pytest.approx(0.0)


def test_one_axis_and_scalar_tables(mini):
    _, temps, cell = mini
    g = L.pins(cell)["A"].powers()[0]
    one = L.table(g.one("rise_power"), temps)
    assert one.variables == ("input_transition_time",)
    assert L.lookup(one, input_transition_time=0.3) == pytest.approx(3.0)
    assert L.lookup(L.table(g.one("fall_power"), temps)) == pytest.approx(0.25)


@pytest.mark.parametrize("text, truth", [
    ("(A * B)'", lambda a, b, c: not (a and b)),
    ("!A B + C", lambda a, b, c: (not a and b) or c),
    ("A ^ B & C", lambda a, b, c: (a != b) and c),           # ^ before &
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("!(A|B|C)", lambda a, b, c: not (a or b or c)),
    ("A' + 0 + (B & 1)", lambda a, b, c: not a or b),
])
def test_boolean_grammar(text, truth):
    e = L.expr(text)
    for v in P.vectors(("A", "B", "C")):
        assert e(v) == bool(truth(v["A"], v["B"], v["C"])), (text, v)


def test_a_liberty_without_a_body_is_refused():
    with pytest.raises(L.LibertyError):
        L.read_liberty("library (x) ;")


# ------------------------------------------------------------------ waveforms and walks
def _ramp():
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    y = [0.0, 0.0, 1.8, 1.8, 0.0]
    return t, y


def test_crossing_slew_integral_and_settling_on_a_synthetic_wave():
    t, y = _ramp()
    assert W.cross(t, y, 0.9, True, 0) == pytest.approx(1.5e-9)
    assert W.cross(t, y, 0.9, False, 0) == pytest.approx(3.5e-9)
    assert W.slew(t, y, 0.36, 1.44, True, 0, 3e-9) == pytest.approx(0.6e-9)
    assert W.integrate(t, y, 0.0, 4e-9) == pytest.approx(1.8 * 2e-9)
    assert W.integrate(t, y, 1.5e-9, 2.5e-9) == pytest.approx(0.5e-9 * (0.9 + 1.8) / 2 + 0.5e-9 * 1.8)
    assert W.extreme(t, y, 0, 1.2e-9) == pytest.approx((0.0, 0.36))
    assert W.settled_at(t, y, 1.8, 0.01, 0, 3e-9) == pytest.approx(2e-9)
    assert W.settled_at(t, y, 1.8, 0.01, 0, 3.5e-9) is None


def test_wrdata_is_read_by_its_header(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" time v(x_a) i(vp_x)\n 0.0 0.0 -1e-12\n 1e-9 1.8 -2e-12\n")
    t, cols = W.read_wrdata(f)
    assert t == [0.0, 1e-9] and cols["v(x_a)"] == [0.0, 1.8] and cols["i(vp_x)"][1] == -2e-12


@pytest.mark.parametrize("n", [1, 2, 3])
def test_the_euler_walk_crosses_every_edge_once_each_way(n):
    pins = tuple("ABC"[:n])
    start = {p: 0 for p in pins}
    steps = P.euler_walk(pins, start)
    assert len(steps) == n * 2 ** n
    cur, seen = dict(start), set()
    for p, lvl in steps:
        a = tuple(cur[q] for q in pins)
        cur[p] = lvl
        seen.add((a, tuple(cur[q] for q in pins)))
    assert len(seen) == n * 2 ** n and cur == start


def test_the_walk_keeps_out_of_forbidden_states():
    steps = P.euler_walk(("D", "R"), {"D": 0, "R": 1}, lambda v: v["R"] == 1)
    assert steps == [("D", 1), ("D", 0)]


# ------------------------------------------------------------------ sequential semantics
def _info(ff_attrs: dict, inputs: tuple) -> P.CellInfo:
    kind = "ff" if "clocked_on" in ff_attrs else "latch"
    clk_attr, nxt = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    clear = L.expr(ff_attrs["clear"]) if "clear" in ff_attrs else None
    seq = P.Seq(kind, ff_attrs[clk_attr], L.expr(ff_attrs[nxt]), L.expr(ff_attrs[clk_attr]), clear, "IQ", "IQN")
    return P.CellInfo("x", inputs, ("Q",), {"Q": L.expr("IQ")}, seq)


def test_scan_flop_predictions_and_side_vectors():
    info = _info({"clocked_on": "CLK", "next_state": "(SE&SI)|(!SE&D)"}, ("CLK", "D", "SE", "SI"))
    lv = {"CLK": 0, "D": 0, "SE": 1, "SI": 1}
    assert P.predict(info, lv, {**lv, "CLK": 1}, 0) == 1          # SE=1 captures SI
    assert P.predict(info, lv, {**lv, "D": 1}, 0) == 0            # data with the clock low: nothing
    pre = {**P.preload(info, 1), "CLK": 0}
    assert all(P.predict(info, pre, {**pre, "CLK": 1}, q) == 1 for q in (0, 1))
    sides = P.sensitisations(info, "SI", True, "setup")
    assert {(tuple(sorted(s.items())), q0, q1, c) for s, q0, q1, c in sides} == {
        ((("D", 0), ("SE", 1)), 0, 1, "capture"), ((("D", 1), ("SE", 1)), 0, 1, "capture")}
    # D decides the state with SE=0, whatever SI is: two side vectors
    assert len(P.sensitisations(info, "D", True, "setup")) == 2


def test_enable_flop_keeps_where_no_capture_exists():
    info = _info({"clocked_on": "CLK", "next_state": "(DE&D)|(!DE&IQ)"}, ("CLK", "D", "DE"))
    # DE rising before the edge loads D: a capture; DE falling before it, or rising after it,
    # can only keep the state (a late or early level would load D)
    assert {c for *_, c in P.sensitisations(info, "DE", True, "setup")} == {"capture"}
    assert {c for *_, c in P.sensitisations(info, "DE", False, "setup")} == {"keep"}
    assert {c for *_, c in P.sensitisations(info, "DE", True, "hold")} == {"keep"}
    assert {c for *_, c in P.sensitisations(info, "DE", False, "hold")} == {"capture"}


def test_clear_wins_over_the_clock_and_a_latch_follows_while_open():
    ff = _info({"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, ("CLK", "D", "RESET_B"))
    lv = {"CLK": 0, "D": 1, "RESET_B": 0}
    assert P.predict(ff, lv, {**lv, "CLK": 1}, 1) == 0
    la = _info({"enable": "GATE", "data_in": "D"}, ("D", "GATE"))
    assert P.predict(la, {"D": 0, "GATE": 1}, {"D": 1, "GATE": 1}, 0) == 1
    assert P.predict(la, {"D": 0, "GATE": 0}, {"D": 1, "GATE": 0}, 0) == 0


# ------------------------------------------------------------------ verdicts
def _probe(crossings, q_start, q_end, q_min, q_max, crit="capture", q0=0, q1=1, off=0.1):
    return {"check": {"q0": q0, "q1": q1, "criterion": crit, "timing_type": "setup_rising", "latch": False},
            "crossings": crossings, "q_start_v": q_start, "q_end_v": q_end, "q_min_v": q_min, "q_max_v": q_max,
            "t_ref": 10.0, "t_data": 9.9, "offset_ns": off}


def test_capture_push_out_and_keep_glitch_verdicts():
    tol = J.tolerances()
    ref = _probe([(10.30, True)], 0.0, 1.8, 0.0, 1.8)
    assert J.probe_verdict(ref, None, tol, 1.8)[0]
    assert J.probe_verdict(_probe([(10.32, True)], 0.0, 1.8, 0.0, 1.8), ref, tol, 1.8)[0]        # +6.7 %
    assert not J.probe_verdict(_probe([(10.34, True)], 0.0, 1.8, 0.0, 1.8), ref, tol, 1.8)[0]    # +13 %
    assert not J.probe_verdict(_probe([], 0.0, 0.0, 0.0, 0.0), ref, tol, 1.8)[0]                 # no capture
    held = dict(crit="keep", q0=1, q1=1)
    assert J.probe_verdict(_probe([], 1.8, 1.8, 1.75, 1.8, **held), None, tol, 1.8)[0]
    # a 31 % glitch that never crosses 50 %: a keep check fails it (the latch's hold)
    assert not J.probe_verdict(_probe([], 1.8, 1.8, 1.25, 1.8, **held), None, tol, 1.8)[0]


def test_a_value_between_simulated_cycles_is_decided_by_those_that_bracket_it():
    cyc = [(0.10, False), (0.15, True)]
    assert J._bound(cyc, 0.16, True) is True           # passes at or below the value + margin
    assert J._bound(cyc, 0.12, True) is None           # nothing simulated between 0.10 and 0.15
    assert J._bound(cyc, 0.05, True) is False          # fails above it: unsafe
    assert J._bound(cyc, 0.08, False) is True          # fails at or above the value - tolerance
    assert J._bound(cyc, 0.20, False) is False         # passes below it: pessimistic


def test_probe_offsets_pass_above_and_fail_below_by_the_tolerances():
    s = P.settings()
    o = P.probe_offsets(0.2, s)
    assert o["safe"] == pytest.approx(0.2 + s.constraint_margin_ps * 1e-3)
    assert o["tight"] == pytest.approx(0.2 * (1 - s.constraint_rel))
    small = P.probe_offsets(-0.01, s)
    assert small["tight"] == pytest.approx(-0.01 - (s.constraint_step_ps + s.constraint_margin_ps) * 1e-3)


def test_planted_text_edits_change_only_their_entry():
    text = (CASES / "mini.lib").read_text()
    sp = plant.table_span(text, "mini_nand2", "Y", "timing", "A", "cell_rise")
    out = text[:sp[0]] + plant.map_values(text[sp[0]:sp[1]], lambda x: 2 * x) + text[sp[1]:]
    lib = L.read_liberty(out)
    temps = L.templates(lib)
    g = L.pins(L.cells(lib)["mini_nand2"])["Y"].timings()[0]
    at = {"input_net_transition": 0.3, "total_output_net_capacitance": 0.05}
    assert L.lookup(L.table(g.one("cell_rise"), temps), **at) == pytest.approx(8.0)
    assert L.lookup(L.table(g.one("cell_fall"), temps), **at) == pytest.approx(4.0)


# ------------------------------------------------------------------ the build's run
@pytest.fixture(scope="session")
def liberty_check(cell_signoff) -> dict:
    """The check's report on the committed Liberty (rebuilt if older than the sources)."""
    from obpcell.flows.libcheck.run import run
    return _fresh_report(BUILD / "reports" / "liberty_check.json",
                         lambda: run(BUILD, ROOT / "lib", os.cpu_count() or 2))


@pytest.fixture(scope="session")
def independent(liberty_check) -> dict:
    return json.loads((BUILD / "libcheck" / "independent.json").read_text())


@pytest.fixture(scope="session")
def committed() -> dict:
    from obpcell.flows.libcheck.run import read_libs
    return read_libs(ROOT / "lib", P.settings().corners)


def test_committed_liberty_passes_the_independent_check(liberty_check):
    bad = [f"{r['corner']} {r['cell']} {r['entry']} [{r['point']}]: {r['why'][:160]}"
           for r in liberty_check["rows"] if not r["ok"]]
    assert bad == [], f"{len(bad)} failing rows:\n" + "\n".join(bad[:60])


def test_every_entry_type_is_compared_twice_at_every_corner(liberty_check):
    cov = [r for r in liberty_check["rows"] if r["cell"] == "(coverage)"]
    assert {r["corner"] for r in cov} == set(P.settings().corners)
    assert [f"{r['corner']} {r['entry']}: {r['independent']}" for r in cov if not r["ok"]] == []


def test_the_run_stays_within_its_counts(liberty_check):
    c = liberty_check["counts"]
    lim = {k: spec.value(f"libcheck.{k}") for k in ("max_sessions", "max_edges", "max_cycles")}
    assert c["sessions"] <= lim["max_sessions"]
    assert c["edges"] <= lim["max_edges"]
    assert c["cycles"] <= lim["max_cycles"]


def _planted(committed, independent, which) -> tuple[plant.Plant, list[J.Row]]:
    from obpcell.flows.libcheck.run import check
    plants = {p.name: p for p in plant.all_plants(committed, P.settings().corners)}
    p = plants[which]
    return p, check(p.texts, independent)


@pytest.fixture(scope="session")
def base_rows(committed, independent) -> dict:
    from obpcell.flows.libcheck.run import check
    return {(r.corner, r.cell, r.entry, r.point): r for r in check(committed, independent)}


def _named(p: plant.Plant, rows: list[J.Row], base: dict) -> list[J.Row]:
    """Failing rows of the planted corner and cell that name the entry, and that the plant made
    fail (they pass on the committed files, or their Liberty value is the planted one)."""
    out = []
    for r in rows:
        if r.ok or r.corner != p.corner or r.cell != p.cell or p.entry not in r.entry:
            continue
        b = base.get((r.corner, r.cell, r.entry, r.point))
        if b is None or b.ok or b.liberty != r.liberty:
            out.append(r)
    return out


def _far(r: J.Row, rel: float) -> bool:
    """The premise: the planted value is off the independent one by more than twice the tolerance."""
    if r.ratio is not None:
        return abs(r.ratio - 1) > 2 * rel or r.ratio < 0
    return True


def test_planted_table_scaled_by_two_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "scale_table")
    hit = _named(p, rows, base_rows)
    assert hit and all(_far(r, J.tolerances().delay_rel) for r in hit)


def test_planted_rise_and_fall_swapped_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "swap_rise_fall")
    hit = _named(p, rows, base_rows)
    assert {r.entry.split()[-1] for r in hit} == {"cell_rise", "cell_fall"}
    assert any(_far(r, J.tolerances().delay_rel) for r in hit)


def test_planted_inverted_timing_sense_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "invert_sense")
    hit = _named(p, rows, base_rows)
    assert [(r.liberty, r.independent) for r in hit] == [("positive_unate", "negative_unate")]


def test_planted_setup_taken_from_hold_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "setup_from_hold")
    hit = _named(p, rows, base_rows)
    assert hit and any(r.why.startswith("unsafe") for r in hit)


def test_planted_corner_carrying_another_corners_values_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "corner_swap")
    hit = _named(p, rows, base_rows)
    assert len(hit) >= 4 and any(_far(r, J.tolerances().delay_rel) for r in hit)


def test_planted_internal_power_sign_flip_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "flip_power")
    hit = _named(p, rows, base_rows)
    # the event's groups (COUT's flipped share and SUM's) now sum to about nothing
    assert hit and all(r.liberty is not None and _far(r, J.tolerances().power_rel) for r in hit)


def test_planted_leakage_state_moved_to_another_when_is_named(committed, independent, base_rows):
    p, rows = _planted(committed, independent, "move_leakage")
    hit = _named(p, rows, base_rows)
    assert hit and all(_far(r, J.tolerances().leakage_rel) for r in hit)


# ------------------------------------------------------------------ the verdicts on synthetic events
def _edge(rising_in: bool, delay: float, energy_fj: float, charge_fc: float, vdd=1.8, load=0.01, slew=0.1):
    out_rises = not rising_in
    return {"kind": "arc", "pins": ["A"], "rising": rising_in, "slew_ns": slew, "load_pf": load, "point": 1,
            "before": {"A": 0 if rising_in else 1}, "q": None, "q_next": None, "t0": 0.0, "t1": 5.0,
            "energy_fj": energy_fj, "charge_fc": charge_fc,
            "outputs": {"Y": {"v0": 0.0 if out_rises else vdd, "v1": vdd if out_rises else 0.0, "n_cross": 1,
                              "rising": out_rises, "delay_ns": delay, "transition_ns": delay, "settled_ns": 2.0}}}


def _inv_rows(edges, leak=(1.0, 3.0)):
    lib = L.read_liberty((CASES / "inv.lib").read_text())
    cell = L.cells(lib)["x_inv"]
    info = P.cell_info(cell, ["A", "Y"])
    tol = J.tolerances()
    temps, u = L.templates(lib), J.Units(lib)
    ctx = ("tt", "x_inv")
    rows = J.timing_rows(ctx, info, cell, edges, temps, u, tol, 1.8)
    rows += J.power_rows(ctx, info, cell, edges, temps, u, tol, 1.8)
    leaks = [{"before": {"A": a}, "q": None, "leak_nw": x} for a, x in zip((0, 1), leak)]
    rows += J.leakage_rows(ctx, info, cell, leaks, u, tol, 1.8)
    return {r.entry: r for r in rows}


def test_a_matching_inverter_passes_every_verdict():
    # A rising: Y falls after 0.05 ns (table), its event 2 fJ; A falling: Y rises after 0.1 ns and
    # the event takes 10 fJ plus the load's C V^2 (10 fF x 1.8^2 = 32.4 fJ)
    rows = _inv_rows([_edge(True, 0.05, 2.0, 3.6), _edge(False, 0.1, 42.4, -3.6)])
    assert all(r.ok for r in rows.values()), [r for r in rows.values() if not r.ok]
    assert rows["pin(Y) timing(A) timing_sense"].independent == "negative_unate"
    assert rows["pin(Y) internal_power(A) rise_power"].independent == pytest.approx(10.0)


def test_each_wrong_number_of_the_inverter_is_named():
    # cell_rise 30 % longer, the rise event without the load's C V^2 (its energy counted twice),
    # and one leakage state 2x (so the mean over the states too)
    rows = _inv_rows([_edge(True, 0.05, 2.0, 3.6), _edge(False, 0.13, 74.8, -3.6)], leak=(1.0, 6.0))
    bad = sorted(e for e, r in rows.items() if not r.ok)
    assert bad == ["cell_leakage_power", "leakage_power(when A)", "pin(Y) internal_power(A) rise_power",
                   "pin(Y) timing(A) cell_rise", "pin(Y) timing(A) rise_transition"]
