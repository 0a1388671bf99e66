"""What a Liberty offers a mapper: logic cells, tie cells, and cells a mapper must not use.

The dont_use list is computed, not typed in: a cell with no output function is physical
(tap, fill, decap, diode), a cell whose outputs are constants is a tie (hilomap places those),
and a cell the Liberty marks for power management (isolation, level shifter, always-on,
clock gating, a backup or second supply) is special-purpose. Everything else with a function
of its own inputs is logic and goes to ABC.

Whether the logic cells are enough for ABC is decided here too: ABC dies without a buffer
cell (../shared/notes/sim-route-tools.md, 7), and no mapping exists unless the functions
are complete in Post's sense (for each of the five Post classes some cell lies outside it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from obpcell.flows.characterize.boolean import evaluate
from obpcell.flows.characterize.liberty import Group, parse

SPECIAL_FLAGS = ("is_isolation_cell", "is_level_shifter", "always_on", "clock_gating_integrated_cell",
                 "switch_cell_type", "retention_cell")
PLAIN_PG = {"primary_power", "primary_ground", "pwell", "nwell"}
MAX_TRUTH_INPUTS = 10


@dataclass(frozen=True)
class CellInfo:
    name: str
    area_um2: float
    inputs: tuple[str, ...]
    outputs: tuple[tuple[str, str | None], ...]   # (pin, function or None)
    kind: str                                     # logic | tie | physical | special | sequential
    why: str                                      # the reason for the kind, for reports

    @property
    def functions(self) -> dict[str, str]:
        return {p: f for p, f in self.outputs if f is not None}


def _special_reason(c: Group) -> str | None:
    flags = [f for f in SPECIAL_FLAGS if f in c.attrs]
    if flags:
        return f"Liberty marks it {', '.join(flags)}"
    pg = [(p.args[0], p.attrs.get("pg_type")) for p in c.find("pg_pin")]
    odd = [f"{n} ({t})" for n, t in pg if t not in PLAIN_PG]
    if odd:
        return f"extra supply pin {', '.join(odd)}"
    if sum(1 for _, t in pg if t == "primary_power") > 1:
        return "two primary_power pins"
    return None


def classify(c: Group) -> CellInfo:
    """One Liberty cell group -> its kind and the reason."""
    name = c.args[0]
    pins = c.find("pin")
    inputs = tuple(p.args[0] for p in pins if p.attrs.get("direction") == "input")
    outputs = tuple((p.args[0], p.attrs.get("function")) for p in pins if p.attrs.get("direction") == "output")
    area = float(c.attrs.get("area", 0.0))

    def info(kind: str, why: str) -> CellInfo:
        return CellInfo(name, area, inputs, outputs, kind, why)

    if c.attrs.get("dont_use") == "true":
        return info("special", "Liberty sets dont_use")
    special = _special_reason(c)
    if special:
        return info("special", special)
    if c.find("ff") or c.find("latch") or c.find("statetable"):
        return info("sequential", "ff/latch/statetable group")
    funcs = [f for _, f in outputs if f is not None]
    if not funcs:
        return info("physical", "no output with a function")
    if all(f.strip().strip("()") in ("0", "1") for f in funcs) and not inputs:
        return info("tie", "constant outputs (placed by hilomap)")
    if len(funcs) < len(outputs):
        return info("physical", "an output without a function")
    return info("logic", f"{len(inputs)} inputs")


@dataclass(frozen=True)
class LibraryCells:
    liberty: Path
    cells: dict[str, CellInfo]

    def of_kind(self, kind: str) -> list[CellInfo]:
        return [c for c in self.cells.values() if c.kind == kind]

    @property
    def dont_use(self) -> list[CellInfo]:
        """Cells ABC must not use: physical, tie and special-purpose cells."""
        return [c for c in self.cells.values() if c.kind in ("physical", "tie", "special")]

    def tie(self, value: str) -> tuple[str, str] | None:
        """(cell, pin) of the smallest tie cell driving the constant `value` ('1' or '0')."""
        found = [(c.area_um2, c.name, p) for c in self.of_kind("tie") for p, f in c.outputs
                 if f is not None and f.strip().strip("()") == value]
        return (found and min(found)[1:]) or None

    def buffer(self) -> tuple[str, str, str] | None:
        """(cell, input, output) of the smallest logic buffer."""
        found = [(c.area_um2, c.name, c.inputs[0], p) for c in self.of_kind("logic") if len(c.inputs) == 1
                 for p, f in c.outputs if f is not None and f.strip().strip("()") == c.inputs[0]]
        return (found and min(found)[1:]) or None


_TABLE_ROWS = re.compile(r"\b(?:values|index_\d)\s*\([^()]*\)\s*;")


def read_cells(liberty: Path) -> LibraryCells:
    """Every cell of a Liberty, classified. Table rows are dropped before parsing: they do
    not bear on a cell's kind, and they are most of the kit's 13 MB (parse 1.8 s -> 0.8 s)."""
    lib = parse(_TABLE_ROWS.sub("", Path(liberty).read_text()))
    return LibraryCells(Path(liberty), {c.args[0]: classify(c) for c in lib.find("cell")})


# ------------------------------------------------------------------ enough cells for ABC
def truth_table(function: str, inputs: tuple[str, ...]) -> tuple[int, ...]:
    """Output for every input vector; bit i of the vector index is inputs[i]."""
    return tuple(evaluate(function, {p: (k >> i) & 1 for i, p in enumerate(inputs)})
                 for k in range(1 << len(inputs)))


def post_classes(tt: tuple[int, ...], n: int) -> set[str]:
    """The Post classes a function lies in: T0, T1, self-dual, monotone, affine."""
    full = (1 << n) - 1
    out = set()
    if tt[0] == 0:
        out.add("0-preserving")
    if tt[full] == 1:
        out.add("1-preserving")
    if all(tt[x ^ full] != tt[x] for x in range(1 << n)):
        out.add("self-dual")
    if all(tt[x] <= tt[x | (1 << i)] for x in range(1 << n) for i in range(n)):
        out.add("monotone")
    c0 = tt[0]
    a = [tt[1 << i] ^ c0 for i in range(n)]
    if all(tt[x] == c0 ^ (sum(a[i] & (x >> i) for i in range(n)) & 1) for x in range(1 << n)):
        out.add("affine")
    return out


POST = ("0-preserving", "1-preserving", "self-dual", "monotone", "affine")


def why_not_enough(cells: LibraryCells) -> str | None:
    """None when ABC can map onto the logic cells; else the reason, naming what is missing."""
    logic = cells.of_kind("logic")
    name = cells.liberty.name
    if not logic:
        return f"{name}: no logic cells"
    if cells.buffer() is None:
        return f"{name}: no buffer cell among the {len(logic)} logic cells (ABC fails without one)"
    trapped = set(POST)
    for c in logic:
        if len(c.inputs) > MAX_TRUTH_INPUTS:
            continue
        for f in c.functions.values():
            trapped &= post_classes(truth_table(f, c.inputs), len(c.inputs))
    if trapped:
        names = ", ".join(sorted(c.name for c in logic))
        return (f"{name}: the {len(logic)} logic cells ({names}) are not functionally complete: "
                f"every function is {' and '.join(sorted(trapped))} (a nand2 or nor2 would complete the set)")
    return None

