"""Liberty-style boolean functions: evaluate them, and find the timing arcs they imply.

Grammar: `!` (not), `&` or `*` (and), `|` or `+` (or), `^` (xor), parentheses, pin names,
`1` and `0`. Enough for the functions our cells declare.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:(\()|(\))|(!)|([&*])|([|+])|(\^)|([A-Za-z_][A-Za-z0-9_]*)|([01]))")


class FunctionError(ValueError):
    pass


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read function '{expr}' at '{expr[pos:]}'")
        out.append(next(g for g in m.groups() if g is not None))
        pos = m.end()
    return out


def evaluate(expr: str, values: dict[str, int]) -> int:
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "(":
            v = orx()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in '{expr}'")
            return v
        if t == "!":
            return 1 - atom()
        if t in ("0", "1"):
            return int(t)
        if t not in values:
            raise FunctionError(f"function '{expr}' uses unknown pin '{t}'")
        return values[t]

    def andx():
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, ")", "|", "+", "^")):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise FunctionError(f"trailing tokens in '{expr}'")
    return v


@dataclass(frozen=True)
class Arc:
    """A timing arc: `pin` switching makes `out` switch, the other inputs held at `side`."""
    pin: str
    out: str
    unate: str              # positive_unate / negative_unate
    side: tuple[tuple[str, int], ...]


def vectors(inputs: list[str]):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def arcs(inputs: list[str], functions: dict[str, str]) -> list[Arc]:
    """The arcs the function makes sensitive: per (input, output), one arc per side-input vector
    that makes the pin move the output, in the order of `vectors` (a binate pin such as an xor
    input gives arcs of both senses). Every vector is simulated: the first one alone can be the
    fast one (aoi21's B1 with A1 = A2 = 0 has both pull-up paths of A on; with one of them off
    the output rises later), and a table must bound them all."""
    out = []
    for o, expr in sorted(functions.items()):
        for pin in inputs:
            others = [i for i in inputs if i != pin]
            for side in vectors(others):
                lo = evaluate(expr, {**side, pin: 0})
                hi = evaluate(expr, {**side, pin: 1})
                if lo != hi:
                    sense = "positive_unate" if hi > lo else "negative_unate"
                    out.append(Arc(pin, o, sense, tuple(sorted(side.items()))))
    return out


def timing_sense(senses: set[str]) -> str:
    """Liberty timing_sense of one (input, output) pair from the senses of its arcs."""
    return senses.pop() if len(senses) == 1 else "non_unate"


def levels_after(functions: dict[str, str], arc: Arc, pin_level: int) -> dict[str, int]:
    """Every output's level with the arc's side inputs held and its pin at `pin_level`."""
    v = {**dict(arc.side), arc.pin: pin_level}
    return {o: evaluate(e, v) for o, e in sorted(functions.items())}


def switching(functions: dict[str, str], arc: Arc, rising_input: bool) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(rising outputs, falling outputs) when the arc's pin rises (or falls) with its side inputs
    held: every output that moves in that event, not only the arc's own (a full adder's A moves
    SUM and COUT together for some side vectors)."""
    before = levels_after(functions, arc, 0 if rising_input else 1)
    after = levels_after(functions, arc, 1 if rising_input else 0)
    rise = tuple(o for o in before if after[o] > before[o])
    fall = tuple(o for o in before if after[o] < before[o])
    return rise, fall
