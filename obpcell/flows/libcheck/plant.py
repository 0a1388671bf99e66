"""Planted copies of the committed Liberty files, each with one known mistake: text edits of the
files themselves, so that the check is shown to catch what a characteriser gets wrong. Each
returns the edited texts and the entry that must fail.
"""
from __future__ import annotations

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Plant:
    name: str
    corner: str              # the corner whose file must fail
    cell: str
    entry: str               # a failing row's entry holds this text
    texts: dict


def group_span(text: str, start: int, end: int, header: str, accept=lambda body: True) -> tuple[int, int]:
    """(start, end) of the first group `header {...}` (a regex for the header) inside
    text[start:end] whose text passes `accept`."""
    for m in re.finditer(header + r"\s*\{", text[start:end]):
        a = start + m.start()
        depth, i = 0, start + m.end() - 1
        while True:
            ch = text[i]
            depth += ch == "{"
            depth -= ch == "}"
            i += 1
            if depth == 0:
                break
        if accept(text[a:i]):
            return a, i
    raise ValueError(f"no group {header!r} in the span")


def cell_span(text: str, cell: str) -> tuple[int, int]:
    return group_span(text, 0, len(text), rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)")


def pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    a, b = cell_span(text, cell)
    return group_span(text, a, b, rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)")


def _related(pin: str, timing_type: str | None = None):
    def ok(body: str) -> bool:
        top = re.sub(r"\{[^{}]*\}", "", body[body.index("{") + 1:])     # the group's own statements
        if not re.search(rf'related_pin\s*:\s*"{re.escape(pin)}"', top):
            return False
        return timing_type is None or re.search(rf"timing_type\s*:\s*{timing_type}\b", top) is not None
    return ok


def map_values(group: str, fn) -> str:
    """The group's `values (...)` numbers passed through fn."""
    m = re.search(r"values\s*\((.*?)\)\s*;", group, re.S)
    body = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda x: f"{fn(float(x.group(0))):.5g}", m.group(1))
    return group[:m.start(1)] + body + group[m.end(1):]


def _replace(text: str, span: tuple[int, int], new: str) -> str:
    return text[:span[0]] + new + text[span[1]:]


def table_span(text: str, cell: str, pin: str, group: str, related: str, table: str,
               timing_type: str | None = None) -> tuple[int, int]:
    a, b = pin_span(text, cell, pin)
    ga, gb = group_span(text, a, b, rf"\b{group}\s*\(\s*\)", _related(related, timing_type))
    return group_span(text, ga, gb, rf"\b{table}\s*\(\s*\w+\s*\)")


# ------------------------------------------------------------------ the seven copies
def scale_table(texts: dict, corner: str) -> Plant:
    """nand2_1 Y/A cell_rise x 2."""
    cell = "obpcell__nand2_1"
    t = texts[corner]
    sp = table_span(t, cell, "Y", "timing", "A", "cell_rise")
    return Plant("scale_table", corner, cell, "pin(Y) timing(A) cell_rise",
                 {**texts, corner: _replace(t, sp, map_values(t[sp[0]:sp[1]], lambda x: 2 * x))})


def swap_rise_fall(texts: dict, corner: str) -> Plant:
    """inv_1 Y/A: cell_rise and cell_fall values swapped."""
    cell = "obpcell__inv_1"
    t = texts[corner]
    r = table_span(t, cell, "Y", "timing", "A", "cell_rise")
    f = table_span(t, cell, "Y", "timing", "A", "cell_fall")
    vals = lambda sp: re.search(r"values\s*\((.*?)\)\s*;", t[sp[0]:sp[1]], re.S).group(1)
    rv, fv = vals(r), vals(f)
    new_r = t[r[0]:r[1]].replace(rv, fv)
    new_f = t[f[0]:f[1]].replace(fv, rv)
    first, second = sorted([(r, new_r), (f, new_f)])
    out = _replace(t, second[0], second[1])
    out = _replace(out, first[0], first[1])
    return Plant("swap_rise_fall", corner, cell, "pin(Y) timing(A) cell_", {**texts, corner: out})


def invert_sense(texts: dict, corner: str) -> Plant:
    """nand2_1 Y/A negative_unate -> positive_unate."""
    cell = "obpcell__nand2_1"
    t = texts[corner]
    a, b = pin_span(t, cell, "Y")
    ga, gb = group_span(t, a, b, r"\btiming\s*\(\s*\)", _related("A"))
    g = t[ga:gb]
    if "negative_unate" not in g:
        raise ValueError("nand2_1 Y/A is not negative_unate")
    return Plant("invert_sense", corner, cell, "pin(Y) timing(A) timing_sense",
                 {**texts, corner: _replace(t, (ga, gb), g.replace("negative_unate", "positive_unate", 1))})


def setup_from_hold(texts: dict, corner: str) -> Plant:
    """dfxtp_1 D: setup_rising tables take the hold_rising values."""
    cell = "obpcell__dfxtp_1"
    t = texts[corner]
    out = t
    for kind in ("rise_constraint", "fall_constraint"):
        s = table_span(out, cell, "D", "timing", "CLK", kind, "setup_rising")
        h = table_span(out, cell, "D", "timing", "CLK", kind, "hold_rising")
        hv = re.search(r"values\s*\((.*?)\)\s*;", out[h[0]:h[1]], re.S).group(1)
        sg = out[s[0]:s[1]]
        sv = re.search(r"values\s*\((.*?)\)\s*;", sg, re.S)
        out = _replace(out, s, sg[:sv.start(1)] + hv + sg[sv.end(1):])
    return Plant("setup_from_hold", corner, cell, "pin(D) timing(CLK setup_rising)", {**texts, corner: out})


def corner_swap(texts: dict, corner: str, other: str) -> Plant:
    """The corner's file carries the other corner's nor3_1 cell group."""
    cell = "obpcell__nor3_1"
    t, o = texts[corner], texts[other]
    sp, so = cell_span(t, cell), cell_span(o, cell)
    return Plant("corner_swap", corner, cell, "pin(Y) timing(", {**texts, corner: _replace(t, sp, o[so[0]:so[1]])})


def flip_power(texts: dict, corner: str) -> Plant:
    """fa_1 COUT/A rise_power with its sign flipped (the first such group: one per side vector,
    named with its `when`)."""
    cell = "obpcell__fa_1"
    t = texts[corner]
    a, b = pin_span(t, cell, "COUT")
    ga, gb = group_span(t, a, b, r"\binternal_power\s*\(\s*\)", _related("A", None))
    w = re.search(r'when\s*:\s*"([^"]*)"', t[ga:gb])
    sp = table_span(t, cell, "COUT", "internal_power", "A", "rise_power")
    label = f"A when {w.group(1)}" if w else "A"
    return Plant("flip_power", corner, cell, f"pin(COUT) internal_power({label}) rise_power",
                 {**texts, corner: _replace(t, sp, map_values(t[sp[0]:sp[1]], lambda x: -x))})


def leakage_whens(text: str, cell: str) -> list[tuple[str, float, tuple[int, int]]]:
    """(when, value, span of the group) of each leakage_power group of the cell."""
    a, b = cell_span(text, cell)
    out = []
    for m in re.finditer(r"\bleakage_power\s*\(\s*\)\s*\{", text[a:b]):
        ga, gb = group_span(text, a + m.start(), b, r"\bleakage_power\s*\(\s*\)")
        g = text[ga:gb]
        w = re.search(r'when\s*:\s*"([^"]*)"', g)
        v = re.search(r"value\s*:\s*([-\d.eE+]+)", g)
        out.append((w.group(1) if w else "", float(v.group(1)), (ga, gb)))
    return out


def move_leakage(texts: dict, corner: str, cell: str = "obpcell__sdfxtp_1") -> Plant:
    """The cell's two leakage_power states with the largest ratio between their values swap
    their values (each value moved to the other's `when`)."""
    t = texts[corner]
    groups = leakage_whens(t, cell)
    pairs = [(max(x[1], y[1]) / max(min(x[1], y[1]), 1e-30), i, j)
             for i, x in enumerate(groups) for j, y in enumerate(groups) if i < j]
    _, i, j = max(pairs)
    (wi, vi, si), (wj, vj, sj) = groups[i], groups[j]
    swap = lambda span, new: re.sub(r"(value\s*:\s*)[-\d.eE+]+", lambda m: m.group(1) + f"{new:.5g}", t[span[0]:span[1]], 1)
    first, second = sorted([(si, swap(si, vj)), (sj, swap(sj, vi))])
    out = _replace(t, second[0], second[1])
    out = _replace(out, first[0], first[1])
    return Plant("move_leakage", corner, cell, f"leakage_power(when {wi})", {**texts, corner: out})


def all_plants(texts: dict, corners: tuple[str, ...]) -> list[Plant]:
    """The seven planted copies: at the first corner, and the corner swap on the second corner's
    file with the third's group (ss carrying ff's, with the specification's order)."""
    c0 = corners[0]
    swap_to, swap_from = (corners[1], corners[2]) if len(corners) > 2 else (corners[-1], corners[0])
    return [scale_table(texts, c0), swap_rise_fall(texts, c0), invert_sense(texts, swap_to),
            setup_from_hold(texts, c0), corner_swap(texts, swap_to, swap_from), flip_power(texts, c0),
            move_leakage(texts, c0)]
