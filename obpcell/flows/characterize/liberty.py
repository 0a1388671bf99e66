"""NLDM Liberty: writing it from characterisation results, reading it back, interpolating.

Written deterministically (fixed order, 5 significant digits) so that a committed file
can be compared with a regenerated one. The reader is a small generic Liberty parser
(groups, simple and complex attributes), enough for our files and for checks on them.
"""
from __future__ import annotations

import bisect
import re
from dataclasses import dataclass, field

from obpcell import spec
from obpcell.flows.characterize.boolean import timing_sense
from obpcell.flows.characterize.bench import SLEW_HI, SLEW_LO, CellResult, Corner

DEFAULT_MAX_TRANSITION_NS = spec.value("liberty.default_max_transition_ns")
MAX_LOAD_PF = spec.value("liberty.max_load_pf")
COMMITTED_REL_TOLERANCE = spec.value("liberty.committed_rel_tolerance")
COMMITTED_LINE_FLOOR = spec.value("liberty.committed_line_floor")

POWER_PG = {"VPWR": ("primary_power", None), "VGND": ("primary_ground", None),
            "VPB": ("nwell", "device_layer"), "VNB": ("pwell", "device_layer")}


# Delay tables take the input slew as `input_net_transition`; OpenSTA's power model accepts
# only `input_transition_time` there (with the other axis it stops in report_power, STA-0226).
# Each template is named by its prefix and the table's size, <prefix>_<slews>x<loads>.
TEMPLATES = (("lu_table_template", "del", "input_net_transition"),
             ("power_lut_template", "pwr", "input_transition_time"))


def g5(v: float) -> str:
    s = f"{v:.5g}"
    return "0" if s in ("-0", "0") else s


@dataclass
class LibCell:
    """What the writer needs of one cell beside its simulation results."""
    name: str
    area_um2: float
    footprint: str
    pg_pins: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict
    result: CellResult | None       # None: a physical cell with no simulation (leakage 0)
    max_capacitance_pf: float | None = None     # None: from the cell's own transition tables
    lines: list[str] | None = None  # a cell group written elsewhere (a flip-flop or latch: sequential.py)


def _table(name: str, template: str, rows: list[list[float]], indent: str) -> list[str]:
    vals = ", \\\n".join(f'{indent}    "{", ".join(g5(x) for x in row)}"' for row in rows)
    return [f"{indent}{name} ({template}) {{", f"{indent}  values ( \\", vals + " );", f"{indent}}}"]


def _when(state: dict) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def max_capacitance_pf(transition_tables: list, loads: tuple, max_transition_ns: float,
                       cap_pf: float = MAX_LOAD_PF) -> float:
    """An output's max_capacitance: the largest load at which every transition table it drives
    (every arc, rise and fall, every input-slew row) stays within `max_transition_ns`, linear
    between the table's loads, at most `cap_pf`. A design that keeps every slew within the
    Liberty's max transition then never drives the cell beyond what it was measured to meet
    (a weak nor3_1 reaches 0.8 ns near 26 fF at tt, an inv_8 not by 0.1 pF)."""
    best = min(cap_pf, loads[-1])
    for tab in transition_tables:
        for row in tab:
            best = min(best, _row_limit(row, loads, max_transition_ns))
    return best


def _row_limit(row: list, loads: tuple, limit: float) -> float:
    """The load at which one row (transition against load, rising) reaches `limit`: linear
    between the loads around it, extrapolated below the first (never below 0), the last load if
    it never does."""
    for k in range(len(loads)):
        if row[k] > limit:
            j = max(k, 1)
            slope = (row[j] - row[j - 1]) / (loads[j] - loads[j - 1])
            x = loads[j - 1] + (limit - row[j - 1]) / slope if slope > 0 else loads[j - 1]
            return max(0.0, min(x, loads[k]))
    return loads[-1]


def max_transition_ns(slews: tuple) -> float:
    """The specification's default_max_transition, which must be the largest slew of the tables:
    beyond it every table would be extrapolated."""
    if DEFAULT_MAX_TRANSITION_NS != max(slews):
        raise ValueError(f"the specification's default_max_transition_ns {DEFAULT_MAX_TRANSITION_NS:g} is not the "
                         f"largest characterised slew {max(slews):g} ns")
    return DEFAULT_MAX_TRANSITION_NS


def write_liberty(lib_name: str, corner: Corner, slews: tuple, loads: tuple, cells: list[LibCell],
                  extra_templates: tuple[str, ...] = ()) -> str:
    v = corner.vdd
    idx1 = ", ".join(g5(s) for s in slews)
    idx2 = ", ".join(g5(c) for c in loads)
    dims = f"{len(slews)}x{len(loads)}"
    L = [f"library ({lib_name}) {{",
         "  comment : \"obpcell, characterised with ngspice on Magic R+C extracted netlists\" ;",
         "  delay_model : table_lookup ;",
         "  time_unit : \"1ns\" ;", "  voltage_unit : \"1V\" ;", "  current_unit : \"1mA\" ;",
         "  pulling_resistance_unit : \"1kohm\" ;", "  leakage_power_unit : \"1nW\" ;",
         "  capacitive_load_unit (1, pf) ;",
         "  nom_process : 1 ;", f"  nom_temperature : {g5(corner.temp_c)} ;", f"  nom_voltage : {g5(v)} ;",
         f"  operating_conditions ({corner.name}) {{",
         f"    process : 1 ;", f"    temperature : {g5(corner.temp_c)} ;", f"    voltage : {g5(v)} ;", "  }",
         f"  default_operating_conditions : {corner.name} ;",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         f"  slew_lower_threshold_pct_rise : {g5(SLEW_LO * 100)} ;",
         f"  slew_upper_threshold_pct_rise : {g5(SLEW_HI * 100)} ;",
         f"  slew_lower_threshold_pct_fall : {g5(SLEW_LO * 100)} ;",
         f"  slew_upper_threshold_pct_fall : {g5(SLEW_HI * 100)} ;",
         "  slew_derate_from_library : 1 ;",
         "  default_cell_leakage_power : 0 ;", "  default_fanout_load : 1 ;",
         "  default_inout_pin_cap : 0 ;", "  default_input_pin_cap : 0 ;", "  default_output_pin_cap : 0 ;",
         "  default_leakage_power_density : 0 ;", f"  default_max_transition : {g5(max_transition_ns(slews))} ;"]
    for pg, (_, _) in POWER_PG.items():
        L.append(f"  voltage_map ({pg}, {g5(v if pg in ('VPWR', 'VPB') else 0)}) ;")
    for kind, prefix, axis_1 in TEMPLATES:
        L += [f"  {kind} ({prefix}_{dims}) {{", f"    variable_1 : {axis_1} ;",
              "    variable_2 : total_output_net_capacitance ;",
              f'    index_1 ("{idx1}") ;', f'    index_2 ("{idx2}") ;', "  }"]
    L += list(extra_templates)
    for c in cells:
        L += _cell(c, v, dims)
    L.append("}")
    return "\n".join(L) + "\n"


def pg_lines(pg_pins: tuple[str, ...]) -> list[str]:
    L = []
    for pg in pg_pins:
        t, phys = POWER_PG[pg]
        L += [f"    pg_pin ({pg}) {{", f"      pg_type : {t} ;", f"      voltage_name : {pg} ;"]
        if phys:
            L.append(f'      physical_connection : {phys} ;')
        L.append("    }")
    return L


def _cell(c: LibCell, v: float, dims: str) -> list[str]:
    if c.lines is not None:
        return c.lines
    r = c.result
    L = [f"  cell ({c.name}) {{", f"    area : {g5(c.area_um2)} ;", f'    cell_footprint : "{c.footprint}" ;']
    leak = r.leakage_nw if r else []
    avg = sum(x for _, x in leak) / len(leak) if leak else 0.0
    L.append(f"    cell_leakage_power : {g5(avg)} ;")
    for state, val in leak:
        L += ["    leakage_power () {"]
        if state:
            L.append(f'      when : "{_when(state)}" ;')
        L += [f"      value : {g5(val)} ;", "      related_pg_pin : VPWR ;", "    }"]
    L += pg_lines(c.pg_pins)
    arcs = r.arcs if r else []
    for p in c.inputs:
        rise = max((a.input_cap_pf for a in arcs if a.arc.pin == p), default=0.0)
        fall = max((a.input_cap_fall_pf for a in arcs if a.arc.pin == p), default=0.0)
        L += [f"    pin ({p}) {{", "      direction : input ;", f"      capacitance : {g5(max(rise, fall))} ;",
              f"      rise_capacitance : {g5(rise)} ;", f"      fall_capacitance : {g5(fall)} ;",
              "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;", "    }"]
    for o in c.outputs:
        L += [f"    pin ({o}) {{", "      direction : output ;", f'      function : "{c.functions[o]}" ;',
              f"      max_capacitance : {g5(_max_cap(c, o))} ;",
              "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
        for pin in c.inputs:
            group = [a for a in arcs if a.arc.out == o and a.arc.pin == pin]
            if group:
                L += _timing(group, dims)
        L.append("    }")
    L.append("  }")
    return L


def _max_cap(c: LibCell, out: str) -> float:
    """The cell's own max_capacitance of `out` (LibCell.max_capacitance_pf when given)."""
    if c.max_capacitance_pf is not None:
        return c.max_capacitance_pf
    arcs = [a for a in (c.result.arcs if c.result else []) if a.arc.out == out]
    if not arcs:
        return MAX_LOAD_PF
    tabs = [t for a in arcs for t in (a.rise_transition, a.fall_transition)]
    return max_capacitance_pf(tabs, arcs[0].loads_pf, DEFAULT_MAX_TRANSITION_NS)


def _worst(group: list, name: str) -> list[list[float]]:
    """Element by element the largest of the arcs' tables: a non_unate arc's bound."""
    tables = [getattr(a, name) for a in group]
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][i]))] for i in range(len(tables[0]))]


def _timing(group: list, dims: str) -> list[str]:
    """One timing group per (input, output): the worst, element by element, of the arcs of every
    side vector (non_unate where both senses are seen); internal power per arc, where the pin
    has more than one, with the `when` of its side vector (each event then fires one group per
    output it moves, and those sum to its energy)."""
    pin = group[0].arc.pin
    L = ["      timing () {", f'        related_pin : "{pin}" ;',
         f"        timing_sense : {timing_sense({a.arc.unate for a in group})} ;",
         "        timing_type : combinational ;"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(name, f"del_{dims}", _worst(group, name), "        ")
    L.append("      }")
    for a in group:
        L += ["      internal_power () {", f'        related_pin : "{pin}" ;']
        if len(group) > 1:
            L.append(f'        when : "{_when(dict(a.arc.side))}" ;')
        L.append("        related_pg_pin : VPWR ;")
        L += _table("rise_power", f"pwr_{dims}", a.rise_energy, "        ")
        L += _table("fall_power", f"pwr_{dims}", a.fall_energy, "        ")
        L.append("      }")
    return L


# ------------------------------------------------------------------ reading
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_TOK = re.compile(r'\s*(?:(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _lex(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    out, pos = [], 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"liberty: cannot read at '{text[pos:pos + 30]}'")
        pos = m.end()
        if m.group(1):
            continue
        tok = next(g for g in m.groups()[1:] if g is not None)
        out.append(tok)
    return out


def parse(text: str) -> Group:
    toks = _lex(text)
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = toks[pos]
                pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = val.strip('"')
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"liberty: unexpected '{toks[pos]}' after '{name}'")
        pos += 1

    name = toks[pos]
    pos += 1
    assert toks[pos] == "("
    pos += 1
    args = []
    while toks[pos] != ")":
        args.append(toks[pos].strip('"'))
        pos += 1
    pos += 2  # ) {
    root = Group(name, args)
    group_body(root)
    return root


def numbers(s: str) -> list[float]:
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


def table(lib: Group, cell: str, out: str, related: str, name: str) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of one NLDM table, the indices from its template."""
    c = lib.find("cell", cell)[0]
    pin = c.find("pin", out)[0]
    for t in pin.find("timing"):
        if t.attrs.get("related_pin") == related:
            tab = t.find(name)[0]
            tmpl = lib.find("lu_table_template", tab.args[0])[0]
            i1 = numbers(tmpl.attrs["index_1"][0][0])
            i2 = numbers(tmpl.attrs["index_2"][0][0])
            rows = [numbers(r) for r in tab.attrs["values"][0]]
            return i1, i2, rows
    raise KeyError(f"no timing {related}->{out} in {cell}")


def interpolate(i1: list[float], i2: list[float], rows: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation past the edges), as STA tools do."""
    def bracket(idx, v):
        k = min(max(bisect.bisect_right(idx, v) - 1, 0), len(idx) - 2)
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    a, fx = bracket(i1, x)
    b, fy = bracket(i2, y)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fx) * (1 - fy) + v10 * fx * (1 - fy) + v01 * (1 - fx) * fy + v11 * fx * fy)


_NUM = re.compile(r"(?<![\w.])-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?(?![\w.])")


def first_difference(a: str, b: str, rel: float = COMMITTED_REL_TOLERANCE,
                     floor: float = COMMITTED_LINE_FLOOR) -> str | None:
    """Where two Liberty texts differ beyond float noise, or None.

    The text between numbers and every integer must be identical; a real number
    may differ by `rel` of itself plus `floor` of the largest magnitude on its line
    (so that an entry near zero in a table row is judged at the row's scale). Why: glibc picks exp/log by
    CPU (FMA or not), so ngspice on another host moves the last digit of a few
    table entries; a stale Liberty differs in text or far beyond that.
    """
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return f"{len(la)} lines against {len(lb)}"
    for n, (x, y) in enumerate(zip(la, lb), 1):
        if x == y:
            continue
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            return f"line {n}: text differs: {x.strip()!r} / {y.strip()!r}"
        scale = max(abs(float(t)) for t in _NUM.findall(x) + _NUM.findall(y))
        for tx, ty in zip(_NUM.findall(x), _NUM.findall(y)):
            if not re.search(r"[.eE]", tx + ty):
                if tx != ty:   # integers (counts, units, indices) are exact
                    return f"line {n}: {tx} against {ty}: {x.strip()!r}"
                continue
            vx, vy = float(tx), float(ty)
            tol = rel * max(abs(vx), abs(vy)) + floor * scale
            if abs(vx - vy) > tol:
                return f"line {n}: {tx} against {ty} (tolerance {tol:.3g}): {x.strip()!r}"
    return None
