"""The verdicts: every entry of the Liberty files for the sample cells against the measured
events (no ngspice here), one row per compared value.

The energy of an event (every internal_power comparison) is VDD times the integral of the VPWR
and VPB currents from 50 ps before the input's ramp begins until 50 ps before the next event's
ramp begins, every output having settled within settle_fraction x VDD of its rail by then; less
C V^2 for every output that rises in the event (the load's share, which a timer counts as
switching power). Leakage over the window is not subtracted (under 0.1 fJ for the sample's
windows at its corners). A Liberty describes the same event as the sum of the groups that fire:
the input pin's own internal_power (its `when` holding), and for every output that toggles, each of
its internal_power groups related to that pin whose `when` holds (rise_power if the output rises,
fall_power if it falls). For a clock edge that moves Q the event is the whole pulse: the rising
and the falling clock edge together, against the clock pin's rise and fall power and Q's group.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import asdict, dataclass

from obpcell import spec
from obpcell.flows.libcheck import lib_read as L
from obpcell.flows.libcheck import plan as P
from obpcell.flows.libcheck.deck import SLEW_HI, SLEW_LO


@dataclass
class Row:
    corner: str
    cell: str
    entry: str
    point: str
    liberty: object
    independent: object
    ratio: float | None
    tol: str
    ok: bool
    why: str = ""

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class Tol:
    delay_rel: float
    delay_floor_ns: float
    power_rel: float
    power_floor_fj: float
    power_cv2_fraction: float
    constraint_rel: float
    constraint_margin_ns: float
    constraint_step_ns: float
    leakage_rel: float
    capacitance_rel: float
    pushout: float
    keep_glitch: float
    swing: float
    settle: float
    limit_over: float


def tolerances(d: dict | None = None) -> Tol:
    v = lambda k: spec.value(k, d)
    return Tol(v("libcheck.delay_rel"), v("libcheck.delay_floor_ps") * 1e-3, v("libcheck.power_rel"),
               v("libcheck.power_floor_fj"), v("libcheck.power_cv2_fraction"), v("libcheck.constraint_rel"),
               v("libcheck.constraint_margin_ps") * 1e-3, v("characterisation.constraint_resolution_ps") * 1e-3,
               v("libcheck.leakage_rel"), v("libcheck.capacitance_rel"), v("characterisation.setup_pushout"),
               v("characterisation.keep_glitch"), v("characterisation.function_swing"), v("libcheck.settle_fraction"),
               v("libcheck.limit_over"))


def _ratio(a, b) -> float | None:
    try:
        return None if b == 0 else a / b
    except TypeError:
        return None


def _pt(slew, load) -> str:
    return f"slew {slew:g} ns, load {load * 1e3:g} fF"


class Units:
    """The Liberty's units as factors to the check's own (ns, pF, fJ, nW)."""

    def __init__(self, lib: L.Node):
        a = lib.attrs
        self.time_ns = _unit(a.get("time_unit", "1ns"), {"ns": 1.0, "ps": 1e-3, "us": 1e3})
        self.leak_nw = _unit(a.get("leakage_power_unit", "1nW"), {"nw": 1.0, "pw": 1e-3, "uw": 1e3, "mw": 1e6})
        cl = lib.cattr("capacitive_load_unit") or ["1", "pf"]
        self.cap_pf = float(cl[0]) * {"pf": 1.0, "ff": 1e-3}[cl[1].strip().lower()]
        vu = _unit(a.get("voltage_unit", "1V"), {"v": 1.0, "mv": 1e-3})
        self.energy_fj = self.cap_pf * vu * vu * 1e3      # C x V^2: pF V^2 = pJ


def _unit(text: str, table: dict) -> float:
    t = text.strip().lower()
    num = "".join(ch for ch in t if ch in "0123456789.e-+") or "1"
    return float(num) * table[t[len(num):]]


# ------------------------------------------------------------------ functions over the events
def _edges(results: list[dict]) -> list[dict]:
    return [e for r in results for e in r["edges"]]


def _env(info: P.CellInfo, levels: dict, q) -> dict:
    env = dict(levels)
    if info.seq is not None and q is not None:
        env[info.seq.state], env[info.seq.state_n] = q, 1 - q
        env.update(P.outputs_of(info, levels, q))
    elif info.seq is None:
        env.update(P.outputs_of(info, levels, None))
    return env


def _holds(g: L.Node, env: dict) -> bool:
    w = g.attrs.get("when")
    if w is None:
        return True
    try:
        return bool(L.expr(w)(env))
    except KeyError:
        return False


def _q_before(e: dict, info: P.CellInfo, vdd: float) -> int | None:
    """The state before an event as measured (Q's level at the window's start)."""
    if info.seq is None:
        return None
    o = next(iter(info.outputs))
    return int(e["outputs"][o]["v0"] > vdd / 2)


def _toggled(e: dict) -> dict[str, bool]:
    """Outputs that toggled in the event: name -> rising."""
    return {o: r["rising"] for o, r in e["outputs"].items() if "rising" in r}


def _single(e: dict) -> str | None:
    return e["pins"][0] if len(e["pins"]) == 1 else None


def _table_value(g: L.Node, kind: str, temps, units: Units, slew: float, load: float) -> float | None:
    t = g.one(kind)
    if t is None:
        return None
    tab = L.table(t, temps)
    at = {}
    for var, _ in tab.axes:
        if var in ("input_net_transition", "input_transition_time", "related_pin_transition"):
            at[var] = slew / units.time_ns
        elif var == "total_output_net_capacitance":
            at[var] = load / units.cap_pf
        else:
            raise L.LibertyError(f"line {t.line}: axis {var} is not compared")
    return L.lookup(tab, **at)


# ------------------------------------------------------------------ the judge
def judge(libs: dict[str, L.Node], results: list[dict], tol: Tol, set_: P.Settings) -> list[Row]:
    """Every row for every sample cell at every corner that has results."""
    rows: list[Row] = []
    by = defaultdict(list)
    for r in results:
        by[(r["corner"], r["cell"])].append(r)
    for corner in set_.corners:
        lib = libs[corner]
        rows += header_rows(corner, lib, tol)
        cells = L.cells(lib)
        for cell in set_.cells:
            res = by.get((corner, cell), [])
            if cell not in cells:
                rows.append(Row(corner, cell, "cell", "", None, None, None, "", False, "not in the Liberty"))
                continue
            if not res:
                rows.append(Row(corner, cell, "cell", "", "present", None, None, "", False, "no simulation results"))
                continue
            rows += cell_rows(corner, lib, cells[cell], res, tol, set_)
    return rows


def header_rows(corner: str, lib: L.Node, tol: Tol) -> list[Row]:
    c = spec.corner(corner)
    a = lib.attrs
    oc = lib.one("operating_conditions")
    vm = {x[0]: float(x[1]) for n, x in lib.complex if n == "voltage_map"}
    want = [("nom_voltage", a.get("nom_voltage"), c.vdd_v), ("nom_temperature", a.get("nom_temperature"), c.temp_c),
            ("operating_conditions voltage", oc and oc.attrs.get("voltage"), c.vdd_v),
            ("operating_conditions temperature", oc and oc.attrs.get("temperature"), c.temp_c),
            ("voltage_map VPWR", vm.get("VPWR"), c.vdd_v), ("voltage_map VPB", vm.get("VPB"), c.vdd_v)]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall"):
        want.append((k, a.get(k), 50.0))
    for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        want.append((k, a.get(k), SLEW_LO * 100))
    for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        want.append((k, a.get(k), SLEW_HI * 100))
    out = []
    for name, got, exp in want:
        ok = got is not None and abs(float(got) - exp) <= 1e-9 * max(1.0, abs(exp))
        out.append(Row(corner, "(library)", name, "", None if got is None else float(got), exp, None, "exact", ok,
                       "" if ok else f"the specification's corner {c.name} has {exp:g}"))
    return out


def cell_rows(corner: str, lib: L.Node, lib_cell: L.Node, res: list[dict], tol: Tol, set_: P.Settings) -> list[Row]:
    pins = list(L.pins(lib_cell))
    info = P.cell_info(lib_cell, pins)
    vdd = spec.corner(corner).vdd_v
    temps = L.templates(lib)
    u = Units(lib)
    ctx = (corner, lib_cell.name)
    edges = _edges([r for r in res if r["kind"] in ("arcs", "seq", "limit")])
    rows = []
    rows += timing_rows(ctx, info, lib_cell, edges, temps, u, tol, vdd)
    rows += power_rows(ctx, info, lib_cell, edges, temps, u, tol, vdd)
    rows += capacitance_rows(ctx, info, lib_cell, edges, u, tol, vdd, set_)
    leaks = [e for e in _edges([r for r in res if r["kind"] == "leak"]) if e["kind"] == "leak"]
    rows += leakage_rows(ctx, info, lib_cell, leaks, u, tol, vdd)
    rows += constraint_rows(ctx, info, lib_cell, [p for r in res for p in r["probes"]],
                            [s for r in res for s in r.get("skipped", [])], temps, u, tol, vdd, set_)
    rows += limit_rows(ctx, info, lib, lib_cell, edges, temps, u, tol, vdd)
    rows += function_rows(ctx, info, lib_cell, edges, tol, vdd, set_)
    for r in res:
        if r.get("error"):
            rows.append(Row(corner, lib_cell.name, "simulation", r["sid"], None, None, None, "", False, r["error"]))
        if r.get("unsettled"):
            rows.append(Row(corner, lib_cell.name, "energy window", r["sid"], None, None, None,
                            f"{tol.settle:g} x VDD", False, "not settled: " + "; ".join(r["unsettled"][:3])))
    return rows


# ------------------------------------------------------------------ timing
_KIND_OF = {"combinational": ("arc",), "rising_edge": ("clock",), "falling_edge": ("clock",),
            "clear": ("clear",), "preset": ("clear",)}


def _arc_events(info, g: L.Node, out: str, edges: list[dict], vdd: float) -> list[dict]:
    """Events of the group's related pin that toggle `out` (its `when` holding before the edge)."""
    rel = g.attrs.get("related_pin")
    tt = g.attrs.get("timing_type", "combinational")
    kinds = _KIND_OF.get(tt, ())
    out_ev = []
    for e in edges:
        if _single(e) != rel or e["kind"] not in kinds or out not in _toggled(e):
            continue
        if tt == "rising_edge" and not e["rising"] or tt == "falling_edge" and e["rising"]:
            continue
        if not _holds(g, _env(info, e["before"], _q_before(e, info, vdd))):
            continue
        out_ev.append(e)
    return out_ev


def timing_rows(ctx, info, lib_cell, edges, temps, u: Units, tol: Tol, vdd) -> list[Row]:
    corner, cell = ctx
    rows = []
    for oname, pin in L.pins(lib_cell).items():
        if pin.direction != "output":
            continue
        for g in pin.timings():
            tt = g.attrs.get("timing_type", "combinational")
            if tt not in _KIND_OF:
                continue
            label = f"pin({oname}) {L.group_label(g)}"
            ev = _arc_events(info, g, oname, edges, vdd)
            rows.append(_sense_row(ctx, label, g, ev, oname, info, edges, vdd))
            if tt != "combinational":
                rows.append(_type_row(ctx, label, g, info, edges, oname, vdd))
            pts = sorted({(e["slew_ns"], e["load_pf"]) for e in ev if e["point"] >= 0})
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if g.one(kind) is None:
                    continue
                rising = kind in ("cell_rise", "rise_transition")
                field = "delay_ns" if kind.startswith("cell") else "transition_ns"
                seen = 0
                for slew, load in pts:
                    vals = [e["outputs"][oname][field] for e in ev if e["slew_ns"] == slew and e["load_pf"] == load
                            and e["outputs"][oname]["rising"] == rising]
                    if not vals:
                        continue
                    seen += 1
                    if any(v is None for v in vals):
                        rows.append(Row(corner, cell, f"{label} {kind}", _pt(slew, load), None, None, None, "", False,
                                        "an output edge without its measurement"))
                        continue
                    m = max(vals)
                    lv = _table_value(g, kind, temps, u, slew, load) * u.time_ns
                    lim = max(tol.delay_rel * abs(m), tol.delay_floor_ns)
                    ok = abs(lv - m) <= lim
                    rows.append(Row(corner, cell, f"{label} {kind}", _pt(slew, load), lv, m, _ratio(lv, m),
                                    f"{tol.delay_rel:.0%}", ok, "" if ok else
                                    f"{len(vals)} side vector(s), worst {m * 1e3:.1f} ps; the table {lv * 1e3:.1f} ps"))
                if not seen:
                    rows.append(Row(corner, cell, f"{label} {kind}", "", None, None, None, "", False,
                                    f"no simulated event where {oname} {'rises' if rising else 'falls'} from this arc"))
    return rows


def _sense_row(ctx, label, g, ev, oname, info, edges, vdd) -> Row:
    corner, cell = ctx
    pairs = {(e["rising"], e["outputs"][oname]["rising"]) for e in ev}
    same = any(a == b for a, b in pairs)
    opp = any(a != b for a, b in pairs)
    seen = "non_unate" if same and opp else "positive_unate" if same else "negative_unate" if opp else "none"
    lv = g.attrs.get("timing_sense", "")
    if not lv:
        return Row(corner, cell, f"{label} timing_sense", "", None, seen, None, "exact", True, "no timing_sense written")
    ok = lv == seen
    return Row(corner, cell, f"{label} timing_sense", "", lv, seen, None, "exact", ok,
               "" if ok else f"the output moved {'with' if same else 'against'} the input in every simulated event"
               if seen != "non_unate" else "" if ok else "the output moved both ways")


def _type_row(ctx, label, g, info, edges, oname, vdd) -> Row:
    """rising_edge: the output moves on the related pin's rising edges and on no other edge of it
    (nor on any data edge with the clock still); clear: on the pin's edges that assert it."""
    corner, cell = ctx
    tt = g.attrs.get("timing_type")
    rel = g.attrs.get("related_pin")
    moves = defaultdict(int)
    for e in edges:
        if oname in _toggled(e) and e["kind"] != "load":
            who = _single(e) or "several pins"
            moves[(who, e["rising"] if who == rel else None, e["kind"])] += 1
    if tt == "rising_edge":
        bad = {k: n for k, n in moves.items() if k[0] == rel and not k[1]}
    else:
        bad = {}
    got = sorted(f"{w}{'' if r is None else ' rising' if r else ' falling'} ({k}) x{n}" for (w, r, k), n in moves.items())
    return Row(corner, cell, f"{label} timing_type", "", tt, "; ".join(got), None, "exact", not bad,
               "" if not bad else f"{oname} also moved on {rel} falling")


# ------------------------------------------------------------------ internal power
def _pin_group(pin: L.Pin, env: dict) -> L.Node | None:
    """The input pin's own internal_power group whose `when` holds."""
    for g in pin.powers():
        if "related_pin" not in g.attrs and _holds(g, env):
            return g
    return None


def _event_terms(info, lib_cell, e: dict, env: dict, temps, u: Units) -> tuple[list[tuple[str, float]], list[str]]:
    """(the Liberty terms of the event with their values in fJ, outputs that toggled with no group)."""
    pins = L.pins(lib_cell)
    p = _single(e)
    slew, load = e["slew_ns"], e["load_pf"]
    terms, missing = [], []
    g = _pin_group(pins[p], env)
    kind = "rise_power" if e["rising"] else "fall_power"
    if g is not None and g.one(kind) is not None:
        terms.append((f"pin({p}) {L.group_label(g)} {kind}", _table_value(g, kind, temps, u, slew, load) * u.energy_fj))
    for o, rising in sorted(_toggled(e).items()):
        hit = False
        for g in pins[o].powers():
            if g.attrs.get("related_pin") != p or not _holds(g, env):
                continue
            k = "rise_power" if rising else "fall_power"
            if g.one(k) is not None:
                terms.append((f"pin({o}) {L.group_label(g)} {k}", _table_value(g, k, temps, u, slew, load) * u.energy_fj))
                hit = True
        if not hit:
            missing.append(o)
    return terms, missing


def _measured_energy(e: dict, vdd: float) -> float:
    """The event's internal energy, fJ: the window's supply energy less C V^2 per rising output."""
    rising = [o for o, r in _toggled(e).items() if r]
    return e["energy_fj"] - len(rising) * e["load_pf"] * 1e3 * vdd * vdd


def _state_label(e: dict, q) -> str:
    s = " ".join(f"{k}={v}" for k, v in sorted(e["before"].items()))
    return s + ("" if q is None else f" Q={q}")


def power_rows(ctx, info, lib_cell, edges, temps, u: Units, tol: Tol, vdd) -> list[Row]:
    """Event sums (an output toggles) and pin energies (no output toggles: the pin's group
    against the worst state it covers)."""
    corner, cell = ctx
    rows = []
    families = defaultdict(list)         # (terms key, slew, load) -> [(measured, state, missing)]
    pin_states = defaultdict(list)       # (term, slew) -> [(measured, state)]
    pins = L.pins(lib_cell)
    seq_edges = [e for e in edges if e["kind"] != "load"]
    for i, e in enumerate(seq_edges):
        p = _single(e)
        if p is None or e["kind"] not in ("arc", "clock", "data", "clear"):
            continue
        q = _q_before(e, info, vdd)
        env = _env(info, e["before"], q)
        tog = _toggled(e)
        if info.seq is not None and e["kind"] == "clock" and not e["rising"] and _pulse_partner(seq_edges, i, p):
            continue            # counted with its rising edge
        if tog:
            terms, missing = _event_terms(info, lib_cell, e, env, temps, u)
            m = _measured_energy(e, vdd)
            if info.seq is not None and e["kind"] == "clock" and e["rising"]:
                fall = _next_clock_fall(seq_edges, i, p)
                if fall is None:
                    continue
                fenv = _env(info, fall["before"], _q_before(fall, info, vdd))
                g = _pin_group(pins[p], fenv)
                if g is not None and g.one("fall_power") is not None:
                    terms.append((f"pin({p}) {L.group_label(g)} fall_power",
                                  _table_value(g, "fall_power", temps, u, fall["slew_ns"], fall["load_pf"]) * u.energy_fj))
                m += fall["energy_fj"]
            key = tuple(sorted([t for t, _ in terms] + [f"pin({o}) internal_power({p}) none for this state" for o in missing]))
            families[(key, e["slew_ns"], e["load_pf"])].append((m, sum(v for _, v in terms), _state_label(e, q), missing, e))
        else:
            g = _pin_group(pins[p], env)
            kind = "rise_power" if e["rising"] else "fall_power"
            if g is None or g.one(kind) is None:
                continue
            term = f"pin({p}) {L.group_label(g)} {kind}"
            pin_states[(term, e["slew_ns"], g.one(kind).name == "scalar")].append(
                (e["energy_fj"], _table_value(g, kind, temps, u, e["slew_ns"], e["load_pf"]) * u.energy_fj, _state_label(e, q)))
    for (key, slew, load), evs in sorted(families.items(), key=lambda x: (x[0][0], x[0][1], x[0][2])):
        ms = [m for m, *_ in evs]
        lv = evs[0][1]
        cv2 = load * 1e3 * vdd * vdd
        lo, hi = min(ms), max(ms)
        floor = max(tol.power_floor_fj, tol.power_cv2_fraction * cv2)
        lo_lim, hi_lim = lo - max(tol.power_rel * abs(lo), floor), hi + max(tol.power_rel * abs(hi), floor)
        missing = sorted({o for *_, miss, _ in evs for o in miss})
        ok = lo_lim <= lv <= hi_lim
        entry = " + ".join(key)
        ind = hi if lo == hi else [lo, hi]
        why = f"{', '.join(missing)} toggled with no internal_power group of this pin whose when holds; " if missing else ""
        if not ok:
            why += (f"{len(evs)} event(s) {lo:.3f}..{hi:.3f} fJ (" + "; ".join(s for *_, s, _, _ in evs[:4]) +
                    f"), the Liberty's sum {lv:.3f} fJ")
        rows.append(Row(corner, cell, entry, _pt(slew, load), lv, ind, _ratio(lv, hi if lv > 0 else lo),
                        f"{tol.power_rel:.0%} or {floor:.3g} fJ", ok, why))
    for (term, slew, scalar), sts in sorted(pin_states.items()):
        ms = [m for m, _, _ in sts]
        worst = max(ms)
        lv = sts[0][1]
        lim = max(tol.power_rel * abs(worst), tol.power_floor_fj)
        ok = abs(lv - worst) <= lim
        arg = max(range(len(ms)), key=lambda k: ms[k])
        rows.append(Row(corner, cell, term, f"slew {slew:g} ns" + (" (scalar)" if scalar else ""), lv, worst,
                        _ratio(lv, worst), f"{tol.power_rel:.0%} or {tol.power_floor_fj:g} fJ", ok,
                        f"the worst of {len(ms)} states ({sts[arg][2]}: {worst:.3f} fJ; least {min(ms):.3f} fJ)"
                        + ("" if ok else f"; the Liberty {lv:.3f} fJ")))
    return rows


def _next_clock_fall(edges, i, pin):
    for e in edges[i + 1:]:
        if _single(e) == pin:
            return e if not e["rising"] else None
    return None


def _pulse_partner(edges, i, pin) -> bool:
    """A falling clock edge whose rising edge moved Q (its energy is counted with that pulse)."""
    for e in reversed(edges[:i]):
        if _single(e) == pin:
            return bool(e["rising"] and _toggled(e) and e["kind"] == "clock")
    return False


# ------------------------------------------------------------------ capacitance
def capacitance_rows(ctx, info, lib_cell, edges, u: Units, tol: Tol, vdd, set_: P.Settings) -> list[Row]:
    """Each input's charge per full edge / VDD, the worst over its edges at the capacitance point
    (the data pins of a sequential cell: their pin walk)."""
    corner, cell = ctx
    rows = []
    for pname, pin in L.pins(lib_cell).items():
        if pin.direction != "input":
            continue
        ev = [e for e in edges if _single(e) == pname and "charge_fc" in e and e["kind"] in ("arc", "clock", "data", "clear")
              and (e["point"] == set_.capacitance_point or (info.seq is not None and e["kind"] == "data"))]
        caps = {True: [e["charge_fc"] / vdd * 1e-3 for e in ev if e["rising"]],
                False: [-e["charge_fc"] / vdd * 1e-3 for e in ev if not e["rising"]]}
        for attr, which in (("capacitance", (True, False)), ("rise_capacitance", (True,)), ("fall_capacitance", (False,))):
            lv = L.number(pin.node, attr)
            if lv is None:
                continue
            vals = [c for w in which for c in caps[w]]
            if not vals:
                rows.append(Row(corner, cell, f"pin({pname}) {attr}", "", lv * u.cap_pf, None, None, "", False,
                                "no simulated edge of this pin"))
                continue
            m = max(vals)
            lvp = lv * u.cap_pf
            ok = abs(lvp - m) <= tol.capacitance_rel * m
            rows.append(Row(corner, cell, f"pin({pname}) {attr}", f"{len(vals)} edges", lvp, m, _ratio(lvp, m),
                            f"{tol.capacitance_rel:.0%}", ok, f"least {min(vals) * 1e3:.3f} fF" if ok else
                            f"the worst edge {m * 1e3:.3f} fF (least {min(vals) * 1e3:.3f}), the Liberty {lvp * 1e3:.3f} fF"))
    return rows


# ------------------------------------------------------------------ leakage
def leakage_rows(ctx, info, lib_cell, leaks: list[dict], u: Units, tol: Tol, vdd) -> list[Row]:
    corner, cell = ctx
    rows = []
    states = []
    for e in leaks:
        env = _env(info, e["before"], e["q"])
        states.append((env, e["leak_nw"], _state_label(e, e["q"])))
    if not states:
        return [Row(corner, cell, "cell_leakage_power", "", None, None, None, "", False, "no leakage simulated")]
    for g in lib_cell.find("leakage_power"):
        lv = float(g.attrs["value"]) * u.leak_nw
        w = g.attrs.get("when")
        match = [s for s in states if w is None or L.expr(w)(s[0])]
        entry = f"leakage_power(when {w})" if w else "leakage_power()"
        if not match:
            rows.append(Row(corner, cell, entry, "", lv, None, None, "", False, "no simulated state satisfies the when"))
            continue
        m = sum(x for _, x, _ in match) / len(match)
        ok = abs(lv - m) <= tol.leakage_rel * abs(m)
        rows.append(Row(corner, cell, entry, f"{len(match)} state(s)", lv, m, _ratio(lv, m), f"{tol.leakage_rel:.0%}", ok,
                        "" if ok else f"mean of {', '.join(s for _, _, s in match[:3])}"))
    lv = L.number(lib_cell, "cell_leakage_power")
    if lv is not None:
        m = sum(x for _, x, _ in states) / len(states)
        lv *= u.leak_nw
        ok = abs(lv - m) <= tol.leakage_rel * abs(m)
        rows.append(Row(corner, cell, "cell_leakage_power", f"mean of {len(states)} states", lv, m, _ratio(lv, m),
                        f"{tol.leakage_rel:.0%}", ok, "" if ok else "the mean over every state the cell can hold"))
    return rows


# ------------------------------------------------------------------ constraints
def probe_verdict(p: dict, ref: dict | None, tol: Tol, vdd: float, latch: bool | None = None) -> tuple[bool, str]:
    """Whether a constraint cycle passed: capture, Q crossed 50 % once to q1, ends there, and its
    delay from the reference edge (a latch's setup: from the data edge) is within the push-out of
    the reference cycle's; keep, Q never crossed and stayed within keep_glitch x VDD of q0."""
    c = p["check"]
    latch = c.get("latch", False) if latch is None else latch
    q0, q1 = c["q0"], c["q1"]
    if abs(p["q_start_v"] - q0 * vdd) > tol.keep_glitch * vdd:
        return False, f"Q was not {q0} before the edge ({p['q_start_v']:.3f} V)"
    if c["criterion"] == "keep":
        held = p["q_min_v"] >= (1 - tol.keep_glitch) * vdd if q0 else p["q_max_v"] <= tol.keep_glitch * vdd
        if p["crossings"]:
            return False, f"Q crossed 50 % ({len(p['crossings'])}x)"
        return (True, "") if held else (False, f"Q glitched to {p['q_min_v' if q0 else 'q_max_v']:.3f} V")
    xs = p["crossings"]
    if len(xs) != 1 or xs[0][1] != bool(q1):
        return False, f"Q crossed 50 % {len(xs)}x"
    if abs(p["q_end_v"] - q1 * vdd) > tol.keep_glitch * vdd:
        return False, f"Q ended at {p['q_end_v']:.3f} V"
    t_from = p["t_data"] if (latch and c["timing_type"].startswith("setup")) else p["t_ref"]
    d = xs[0][0] - t_from
    if ref is None:
        return True, f"delay {d * 1e3:.1f} ps"
    rd = ref["crossings"][0][0] - (ref["t_data"] if (latch and c["timing_type"].startswith("setup")) else ref["t_ref"])
    ok = d <= (1 + tol.pushout) * rd
    return ok, f"delay {d * 1e3:.1f} ps against {rd * 1e3:.1f} ps"


def _entry_key(c: dict) -> tuple:
    return (c["timing_type"], c["pin"], c["rising"], c["related"], c["clock_slew_ns"], c["data_slew_ns"])


def _variant_key(c: dict) -> tuple:
    return (tuple(sorted(c["side"].items())), c["q0"], c["q1"], c["criterion"])


def _bound(cycles: list[tuple[float, bool]], at: float, want_pass: bool) -> bool | None:
    """Whether the boundary is at or below `at` (want_pass: a cycle at or below it passed) or
    above it (a cycle at or above it failed), assuming a later edge (a wider pulse) passes
    whenever an earlier one does; None if no simulated cycle decides."""
    eps = 1e-6
    if want_pass:
        if any(ok and o <= at + eps for o, ok in cycles):
            return True
        if any(not ok and o >= at - eps for o, ok in cycles):
            return False
    else:
        if any(not ok and o >= at - eps for o, ok in cycles):
            return True
        if any(ok and o <= at + eps for o, ok in cycles):
            return False
    return None


def constraint_rows(ctx, info, lib_cell, probes, skipped, temps, u: Units, tol: Tol, vdd, set_: P.Settings) -> list[Row]:
    """Per constraint entry and slews: the Liberty value must pass at +margin for every side
    vector that makes the pin decide the state (never unsafe by more than the margin) and fail at
    -max(constraint_rel, one search step and the margin) for one of them, the binding one (never
    more pessimistic), judged from the simulated cycles; a value between simulated cycles is
    decided by those that bracket it, and is not decided (a failing row) if none do."""
    corner, cell = ctx
    latch = info.seq is not None and info.seq.kind == "latch"
    refs = {p["check"]["ref_key"]: p for p in probes if p["role"] == "ref"}
    entries = defaultdict(lambda: defaultdict(list))
    for p in probes:
        if p["role"] != "ref":
            entries[_entry_key(p["check"])][_variant_key(p["check"])].append(p)
    for s in skipped:
        entries[_entry_key(s["check"])][_variant_key(s["check"])]
    unprobed = {(_entry_key(s["check"]), _variant_key(s["check"])): s["why"] for s in skipped if s["role"] == "tight"}
    rows = []
    m = tol.constraint_margin_ns
    for ek, variants in sorted(entries.items(), key=lambda x: str(x[0])):
        tt, pin, rising, related, cs, ds = ek
        kind = "rise_constraint" if rising else "fall_constraint"
        entry = f"pin({pin}) timing({related} {tt}) {kind}"
        where = f"clock {cs:g} / data {ds:g} ns"
        ch = P.Check(tt, pin, rising, related, (), 0, 0, "")
        try:
            v = P.constraint_value(lib_cell, temps, ch, cs, ds) * u.time_ns
        except (L.LibertyError, AttributeError, StopIteration, KeyError):
            rows.append(Row(corner, cell, entry, where, None, None, None, "", False, "the Liberty has no such entry"))
            continue
        band = max(tol.constraint_rel * abs(v), tol.constraint_step_ns + m)
        safes, tights, notes, brackets = [], [], [], []
        for vk, ps in sorted(variants.items(), key=lambda x: str(x[0])):
            side, q0, q1, crit = vk
            label = (" ".join(f"{k}={x}" for k, x in side) + f" Q{q0}->{q1}").strip()
            ref = refs.get(ps[0]["check"]["ref_key"]) if ps else None
            if crit == "capture":
                ok_ref, why_ref = probe_verdict(ref, None, tol, vdd, latch) if ref else (False, "no reference cycle")
                if not ok_ref:
                    safes.append(False)
                    tights.append(False)
                    notes.append(f"[{label}] the reference cycle failed: {why_ref}")
                    continue
            cyc = sorted((p["offset_ns"], probe_verdict(p, ref, tol, vdd, latch)) for p in ps)
            verdicts = [(o, ok) for o, (ok, _) in cyc] + ([(ref["offset_ns"], True)] if ref else [])
            safe = _bound(verdicts, v + m, True)
            tight = _bound(verdicts, v - band, False)
            if tight is None and (ek, vk) in unprobed:
                tight = True
            safes.append(safe)
            tights.append(tight)
            lo = max((o for o, ok in verdicts if not ok), default=None)
            hi = min((o for o, ok in verdicts if ok), default=None)
            brackets.append((lo, hi))
            notes.append(f"[{label}, {crit}] " + ", ".join(f"{o * 1e3:+.1f} ps {'pass' if ok else 'fail'}"
                                                            f"{'' if ok else ' (' + w + ')'}" for o, (ok, w) in cyc)
                         + (f"; {unprobed[(ek, vk)]}: not probed below" if (ek, vk) in unprobed else ""))
        safe = False if False in safes else None if None in safes else True
        tight = True if True in tights else None if None in tights else False
        ok = bool(safe) and bool(tight)
        lo = max((b[0] for b in brackets if b[0] is not None), default=None)
        hi = max((b[1] for b in brackets if b[1] is not None), default=None)
        head = ("unsafe: a side vector fails at the value + " + f"{m * 1e3:g} ps; " if safe is False else
                "pessimistic: every side vector passes at the value - " + f"{band * 1e3:.1f} ps; " if tight is False else
                "pessimistic where probed: the binding side vector passes at the value - " + f"{band * 1e3:.1f} ps, "
                "the others were not probed there; " if tight is None and False in tights else
                "the value lies where no simulated cycle decides; " if not ok else "")
        rows.append(Row(corner, cell, entry, where, v, [lo, hi], None, f"+{m * 1e3:g} / -{band * 1e3:.1f} ps", ok,
                        head + "; ".join(notes)))
    return rows


# ------------------------------------------------------------------ limits
def limit_rows(ctx, info, lib, lib_cell, edges, temps, u: Units, tol: Tol, vdd) -> list[Row]:
    """max_capacitance: with the arcs' largest input slew into it every output transition is within
    default_max_transition (+ delay_rel); at limit_over times it (within the tables) one exceeds it."""
    corner, cell = ctx
    rows = []
    dmt = L.number(lib, "default_max_transition")
    for oname, pin in L.pins(lib_cell).items():
        if pin.direction != "output" or "max_capacitance" not in pin.node.attrs:
            continue
        cmax = float(pin.node.attrs["max_capacitance"]) * u.cap_pf
        mt = (L.number(pin.node, "max_transition") or dmt) * u.time_ns
        slew = P.largest_index(lib_cell, temps, oname, "input_net_transition") * u.time_ns
        top = P.largest_index(lib_cell, temps, oname, "total_output_net_capacitance") * u.cap_pf
        def worst(load):
            vals = [r["transition_ns"] for e in edges for o, r in e["outputs"].items()
                    if o == oname and "rising" in r and r["transition_ns"] is not None and e["kind"] in ("arc", "clock", "clear")
                    and abs(e["slew_ns"] - slew) < 1e-9 and abs(e["load_pf"] - load) < 1e-9]
            return max(vals) if vals else None
        w = worst(cmax)
        ok = w is not None and w <= mt * (1 + tol.delay_rel)
        rows.append(Row(corner, cell, f"pin({oname}) max_capacitance", f"slew {slew:g} ns into max_capacitance {cmax * 1e3:g} fF",
                        mt, w, _ratio(w, mt) if w else None, f"{tol.delay_rel:.0%}", ok,
                        "not simulated at this load" if w is None else "" if ok else
                        f"a transition of {w:.3f} ns at max_capacitance exceeds max_transition {mt:g} ns"))
        over = round(cmax * tol.limit_over, 6)
        if over <= top * (1 + 1e-9):
            w2 = worst(over)
            ok2 = w2 is not None and w2 > mt
            rows.append(Row(corner, cell, f"pin({oname}) max_capacitance", f"slew {slew:g} ns into {over * 1e3:g} fF "
                            f"({tol.limit_over:g}x)", mt, w2, _ratio(w2, mt) if w2 else None, "exceeds", ok2,
                            "not simulated at this load" if w2 is None else "" if ok2 else
                            f"max_capacitance is more than {tol.limit_over - 1:.0%} under the load the cell drives within {mt:g} ns"))
    return rows


# ------------------------------------------------------------------ functions
def function_rows(ctx, info, lib_cell, edges, tol: Tol, vdd, set_: P.Settings) -> list[Row]:
    """Every output's settled level after every event against the Liberty: a combinational
    `function` at the vector; a sequential cell's state by its ff / latch group."""
    corner, cell = ctx
    bad = defaultdict(list)
    count = defaultdict(int)
    for e in edges:
        if e["kind"] in ("leak",):
            continue
        after = dict(e["before"])
        for p in e["pins"]:
            after[p] = int(e["rising"]) if len(e["pins"]) == 1 else _after_level(e, p)
        q = _q_before(e, info, vdd)
        if info.seq is None:
            exp = P.outputs_of(info, after, None)
            what = {o: f"pin({o}) function" for o in exp}
        else:
            if q is None or e["kind"] == "load" and e["q"] is None:
                continue
            qn = P.predict(info, e["before"], after, q)
            exp = P.outputs_of(info, after, qn)
            what = {o: _seq_entry(info, e, after) for o in exp}
        for o, lvl in exp.items():
            got = e["outputs"][o]["v1"]
            count[what[o]] += 1
            if abs(got - lvl * vdd) > tol.swing * vdd:
                bad[what[o]].append(f"{_state_label(e, q)} -> {'/'.join(e['pins'])} {'rise' if e['rising'] else 'fall'}: "
                                    f"{o} {got:.3f} V, expected {lvl}")
    rows = []
    for w in sorted(count):
        ok = not bad[w]
        rows.append(Row(corner, cell, w, f"{count[w]} settled levels", "Liberty", f"{count[w] - len(bad[w])} agree",
                        None, f"{tol.swing:.0%} of VDD", ok, "; ".join(bad[w][:4])))
    return rows


def _after_level(e: dict, p: str) -> int:
    return 1 - e["before"][p]


def _seq_entry(info, e, after) -> str:
    s = info.seq
    if s.clear is not None and s.clear(after):
        return f"{s.kind} clear"
    if s.kind == "ff":
        if _single(e) == s.clock:
            return "ff next_state" if e["rising"] else "ff clocked_on"
        return "ff clocked_on"
    return "latch data_in" if s.enable(after) else "latch enable"


# ------------------------------------------------------------------ coverage
def present_types(lib: L.Node, cells: tuple[str, ...]) -> set[str]:
    """The entry types the Liberty holds for the sample cells."""
    out = set()
    lc = L.cells(lib)
    for c in cells:
        if c not in lc:
            continue
        node = lc[c]
        if "cell_leakage_power" in node.attrs:
            out.add("cell_leakage_power")
        if node.find("leakage_power"):
            out.add("leakage_power")
        for pname, pin in L.pins(node).items():
            for a in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "function"):
                if a in pin.node.attrs:
                    out.add(a)
            for g in pin.timings():
                tt = g.attrs.get("timing_type", "combinational")
                if tt in _KIND_OF:
                    out.add("timing_sense")
                    out |= {t.kind for t in g.groups}
                else:
                    out.add(tt)
            for g in pin.powers():
                lvl = "output" if "related_pin" in g.attrs else "pin"
                out |= {f"internal_power {t.kind} ({lvl})" for t in g.groups}
        if node.one("ff"):
            out |= {f"ff {k}" for k in node.one("ff").attrs}
        if node.one("latch"):
            out |= {f"latch {k}" for k in node.one("latch").attrs}
    return out


def coverage(libs: dict[str, L.Node], rows: list[Row], set_: P.Settings) -> list[Row]:
    """Every entry type present must be compared twice or more at every corner."""
    out = []
    for corner in set_.corners:
        have = defaultdict(int)
        for r in rows:
            if r.corner == corner:
                for t in _row_types(r.entry):
                    have[t] += _weight(r)
        for t in sorted(present_types(libs[corner], set_.cells)):
            n = have.get(t, 0)
            out.append(Row(corner, "(coverage)", t, "", None, n, None, ">= 2 compared", n >= 2,
                           "" if n >= 2 else "the entry type is compared fewer than twice"))
    return out


def _weight(r: Row) -> int:
    """Compared values in a row: a function row counts its settled levels."""
    if r.point.endswith("settled levels"):
        return int(r.point.split()[0])
    return 1


def _row_types(entry: str) -> set[str]:
    out = set()
    for term in entry.split(" + "):
        term = term.strip()
        if "internal_power(" in term:
            lvl = "pin" if ("internal_power()" in term or "internal_power(when" in term) else "output"
            out.add(f"internal_power {term.split()[-1]} ({lvl})")
            continue
        if term.startswith("leakage_power"):
            out.add("leakage_power")
            continue
        words = term.split()
        last = words[-1]
        if "timing(" in term:
            for t in ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
                      "removal_rising", "min_pulse_width"):
                if t in term:
                    out.add(t)
                    last = None
                    break
            if last in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense", "timing_type"):
                out.add(last)
            if last in ("rise_constraint", "fall_constraint"):
                out.add(last)
            continue
        if term.startswith(("ff ", "latch ")):
            out.add(term)
            if term == "ff next_state":
                out.add("ff clocked_on")
            if term == "latch data_in":
                out.add("latch enable")
            continue
        out.add(last)
    if any(t.startswith(("ff ", "latch ")) for t in out) or entry.endswith(" function"):
        out.add("function")
    return out


# ------------------------------------------------------------------ hints for the other corners
def hints_from(results: list[dict], set_: P.Settings, tol: Tol) -> dict:
    """From a full corner's measurements, per cell: the two worst states of each clock edge and of
    each data pin's edge (by energy), and each constraint entry's binding side vectors (the latest
    failing cycle); the other corners walk only these."""
    out: dict = {}
    by = defaultdict(list)
    for r in results:
        by[r["cell"]].append(r)
    for cell, res in by.items():
        clock = defaultdict(list)
        pins = defaultdict(list)
        vdd = spec.corner(res[0]["corner"]).vdd_v
        for e in _edges([r for r in res if r["kind"] == "seq"]):
            p = _single(e)
            if p is None or _toggled(e) or e["kind"] not in ("clock", "data"):
                continue
            o = next(iter(e["outputs"]))
            q = int(e["outputs"][o]["v0"] > vdd / 2)
            if e["kind"] == "clock":
                v = {k: x for k, x in e["before"].items() if k != p}
                clock[(e["rising"], e["slew_ns"])].append((e["energy_fj"], P._state_key(v, q)))
            else:
                pins[(p, e["rising"])].append((e["energy_fj"], p, e["before"], q))
        cs = sorted({k for group in clock.values() for _, k in sorted(group, reverse=True)[:2]})
        ps = []
        for group in pins.values():
            for _, p, b, q in sorted(group, key=lambda x: -x[0])[:2]:
                if [p, b, q] not in ps:
                    ps.append([p, b, q])
        binding = defaultdict(list)
        probes = [p for r in res for p in r["probes"]]
        refs = {p["check"]["ref_key"]: p for p in probes if p["role"] == "ref"}
        latest = defaultdict(dict)
        for p in probes:
            if p["role"] == "ref":
                continue
            c = p["check"]
            ek = f"{c['timing_type']} {c['pin']} {'rise' if c['rising'] else 'fall'} {c['related']} " \
                 f"{c['clock_slew_ns']:g}/{c['data_slew_ns']:g}"
            vk = " ".join(f"{k}={x}" for k, x in sorted(c["side"].items())) + f" Q{c['q0']}->{c['q1']} {c['criterion']}"
            ok, _ = probe_verdict(p, refs.get(c["ref_key"]), tol, vdd, c.get("latch", False))
            lo, first_pass = latest[ek].get(vk, (float("-inf"), float("inf")))
            latest[ek][vk] = (max(lo, p["offset_ns"]) if not ok else lo, min(first_pass, p["offset_ns"]) if ok else first_pass)
        for ek, vs in latest.items():
            # one binding side vector per entry: the latest failing cycle, then the latest first
            # passing one, then the name (the full corner's cycles bracket each variant's boundary)
            binding[ek] = [max(vs, key=lambda vk: (vs[vk][0], vs[vk][1], vk))]
        out[cell] = {"clock_states": cs, "pin_states": ps, "binding": dict(binding)}
    return out
