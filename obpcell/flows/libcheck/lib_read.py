"""The check's own Liberty reader: a tokenizer, a group tree, tables read by their template's
variable names (never by position), bilinear interpolation with linear extrapolation, and the
Liberty boolean grammar. It shares nothing with the writer of the files it reads.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Callable


class LibertyError(ValueError):
    """The text is not Liberty this reader understands."""


_TOKEN = re.compile(r'/\*.*?\*/|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|\s+', re.S)


def tokens(text: str) -> list[tuple[str, int]]:
    """(token, line) pairs; comments, line continuations and blanks dropped, strings unquoted
    but marked by a leading '"'."""
    out, line, pos = [], 1, 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok.startswith("\\")):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


@dataclass
class Node:
    """A group: `kind (args) { ... }` with its simple attributes, complex attributes and subgroups."""
    kind: str
    args: list[str]
    line: int = 0
    attrs: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Node"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def find(self, kind: str, name: str | None = None) -> list["Node"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Node | None":
        found = self.find(kind, name)
        return found[0] if found else None

    def cattr(self, name: str) -> list[str] | None:
        for n, a in self.complex:
            if n == name:
                return a
        return None


def _value(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def read_liberty(text: str) -> Node:
    """The library group of a Liberty text."""
    toks = tokens(text)
    node, pos = _group(toks, 0)
    if pos != len(toks):
        raise LibertyError(f"line {toks[pos][1]}: text after the library group")
    return node


def _args(toks, pos):
    """Arguments between '(' (at pos) and ')': comma separated, each one or more tokens."""
    assert toks[pos][0] == "("
    pos += 1
    args, cur = [], []
    while toks[pos][0] != ")":
        t = toks[pos][0]
        if t == ",":
            args.append(" ".join(cur))
            cur = []
        else:
            cur.append(_value(t))
        pos += 1
    if cur or args:
        args.append(" ".join(cur))
    return args, pos + 1


def _group(toks, pos):
    kind, line = toks[pos]
    if toks[pos + 1][0] != "(":
        raise LibertyError(f"line {line}: group {kind} without arguments")
    args, pos = _args(toks, pos + 1)
    if toks[pos][0] != "{":
        raise LibertyError(f"line {line}: group {kind} without a body")
    node = Node(kind, args, line)
    pos += 1
    while toks[pos][0] != "}":
        name, ln = toks[pos]
        nxt = toks[pos + 1][0]
        if nxt == ":":
            j = pos + 2
            words = []
            while toks[j][0] != ";":
                words.append(_value(toks[j][0]))
                j += 1
            node.attrs[name] = " ".join(words)
            pos = j + 1
        elif nxt == "(":
            args, j = _args(toks, pos + 1)
            if toks[j][0] == "{":
                sub, pos = _group(toks, pos)
                node.groups.append(sub)
            else:
                node.complex.append((name, args))
                pos = j + 1 if toks[j][0] == ";" else j
        else:
            raise LibertyError(f"line {ln}: cannot read statement {name!r}")
    return node, pos + 1


# ------------------------------------------------------------------ tables
@dataclass(frozen=True)
class Table:
    """A lookup table: axes in the template's order, {variable: index values}, and its values
    (nested by axis; a scalar is a 0-D table)."""
    axes: tuple[tuple[str, tuple[float, ...]], ...]
    values: tuple

    @property
    def variables(self) -> tuple[str, ...]:
        return tuple(a for a, _ in self.axes)


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def templates(lib: Node) -> dict[str, Node]:
    return {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}


def table(node: Node, temps: dict[str, Node]) -> Table:
    """The table of a group such as cell_rise (del_7x7) { values (...) }, its axes named by the
    template's variable_N and indexed by the group's own index_N, else the template's."""
    vals = node.cattr("values")
    if vals is None:
        raise LibertyError(f"line {node.line}: {node.kind} has no values")
    rows = [_floats(v) for v in vals]
    if node.name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"line {node.line}: scalar {node.kind} holds {rows}")
        return Table((), rows[0][0])
    tmpl = temps.get(node.name)
    if tmpl is None:
        raise LibertyError(f"line {node.line}: no template {node.name!r}")
    axes = []
    for k in (1, 2, 3):
        var = tmpl.attrs.get(f"variable_{k}")
        if var is None:
            break
        idx = node.cattr(f"index_{k}") or tmpl.cattr(f"index_{k}")
        if idx is None:
            raise LibertyError(f"line {node.line}: no index_{k} for {var}")
        axes.append((var, tuple(_floats(idx[0]))))
    if len(axes) == 1:
        flat = [x for r in rows for x in r]
        if len(flat) != len(axes[0][1]):
            raise LibertyError(f"line {node.line}: {len(flat)} values on a {len(axes[0][1])}-point axis")
        return Table(tuple(axes), tuple(flat))
    if len(axes) == 2:
        if len(rows) != len(axes[0][1]) or any(len(r) != len(axes[1][1]) for r in rows):
            raise LibertyError(f"line {node.line}: values do not fit the {axes[0][0]} x {axes[1][0]} axes")
        return Table(tuple(axes), tuple(tuple(r) for r in rows))
    raise LibertyError(f"line {node.line}: tables of {len(axes)} axes are not read")


def _segment(xs: tuple[float, ...], x: float) -> tuple[int, float]:
    """(i, w): x = xs[i] + w * (xs[i+1] - xs[i]), the first or last segment extended outside."""
    if len(xs) == 1:
        return 0, 0.0
    i = 0
    while i < len(xs) - 2 and x > xs[i + 1]:
        i += 1
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def lookup(t: Table, **at: float) -> float:
    """The table's value at the named axis values: linear along each axis between its two
    neighbouring index points, extended linearly outside (as OpenSTA does)."""
    if not t.axes:
        return float(t.values)
    missing = [v for v in t.variables if v not in at]
    if missing:
        raise LibertyError(f"lookup needs {missing}")
    (v1, x1), *rest = t.axes
    i, wi = _segment(x1, at[v1])
    def row(r):
        if not rest:
            return r
        v2, x2 = rest[0]
        j, wj = _segment(x2, at[v2])
        return r[j] if len(x2) == 1 else r[j] + wj * (r[j + 1] - r[j])
    a = row(t.values[i])
    return a if len(x1) == 1 else a + wi * (row(t.values[i + 1]) - a)


# ------------------------------------------------------------------ boolean expressions
_EXPR_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def _expr_tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _EXPR_TOKEN.match(text, pos)
        if m is None:
            raise LibertyError(f"cannot read the expression {text!r} at {text[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


@dataclass(frozen=True)
class Expr:
    """A parsed Liberty boolean: call it with {name: 0/1}."""
    text: str
    names: tuple[str, ...]
    fn: Callable[[dict], bool]

    def __call__(self, levels: dict) -> bool:
        return self.fn(levels)


def expr(text: str) -> Expr:
    """The Liberty grammar: ! and ' invert (first), then ^ (xor), then & * or a blank (and), then
    | + (or); 0 and 1 are constants."""
    toks = _expr_tokens(text)
    names: list[str] = []
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take() if peek() is not None else None
        if t is None:
            raise LibertyError(f"expression {text!r} ends early")
        if t == "!":
            f = primary()
            return lambda v: not f(v)
        if t == "(":
            f = or_()
            if take() != ")":
                raise LibertyError(f"expression {text!r}: unbalanced parentheses")
            g = f
        elif t in ("0", "1"):
            g = (lambda c: lambda v: c)(t == "1")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t):
            if t not in names:
                names.append(t)
            g = (lambda n: lambda v: bool(v[n]))(t)
        else:
            raise LibertyError(f"expression {text!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            g = (lambda h: lambda v: not h(v))(g)
        return g

    def xor():
        f = primary()
        while peek() == "^":
            take()
            g = primary()
            f = (lambda a, b: lambda v: a(v) != b(v))(f, g)
        return f

    def and_():
        f = xor()
        while peek() is not None and (peek() in ("&", "*") or peek() in ("!", "(", "0", "1") or
                                      re.fullmatch(r"[A-Za-z_].*", peek())):
            if peek() in ("&", "*"):
                take()
            g = xor()
            f = (lambda a, b: lambda v: a(v) and b(v))(f, g)
        return f

    def or_():
        f = and_()
        while peek() in ("|", "+"):
            take()
            g = and_()
            f = (lambda a, b: lambda v: a(v) or b(v))(f, g)
        return f

    fn = or_()
    if pos != len(toks):
        raise LibertyError(f"expression {text!r}: unexpected {toks[pos]!r}")
    return Expr(text, tuple(names), fn)


# ------------------------------------------------------------------ a cell's view
@dataclass
class Pin:
    name: str
    node: Node

    @property
    def direction(self) -> str:
        return self.node.attrs.get("direction", "")

    def timings(self) -> list[Node]:
        return self.node.find("timing")

    def powers(self) -> list[Node]:
        return self.node.find("internal_power")


def cells(lib: Node) -> dict[str, Node]:
    return {g.name: g for g in lib.find("cell")}


def pins(cell: Node) -> dict[str, Pin]:
    return {g.name: Pin(g.name, g) for g in cell.find("pin")}


def number(node: Node, attr: str) -> float | None:
    v = node.attrs.get(attr)
    return None if v is None else float(v)


def group_label(g: Node) -> str:
    """A timing or internal_power group by its related pin, type and condition, e.g.
    `timing(CLK setup_rising)`, `internal_power(A when !B & CIN)`."""
    parts = [g.attrs.get("related_pin", "")]
    if g.kind == "timing":
        tt = g.attrs.get("timing_type", "combinational")
        if tt != "combinational":
            parts.append(tt)
    if "when" in g.attrs:
        parts.append(f"when {g.attrs['when']}")
    return f"{g.kind}({' '.join(p for p in parts if p)})"
