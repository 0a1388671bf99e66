"""Planted faults on copies of a mapped netlist: one cell swapped for another of the same
pins and a different function, or one cell renamed to a cell the library does not have.
The proof, the simulation and the cell check must each catch them.
"""
from __future__ import annotations

import re
from pathlib import Path

from obpcell.flows.synth.cells import LibraryCells, truth_table
from obpcell.flows.synth.netlist import Instance, instances


def _pins(cells: LibraryCells, name: str) -> tuple:
    c = cells.cells[name]
    return (c.inputs, tuple(sorted(c.functions)))


def _tables(cells: LibraryCells, name: str) -> tuple:
    c = cells.cells[name]
    return tuple(truth_table(f, c.inputs) for _, f in sorted(c.functions.items()))


def swap_candidate(text: str, cells: LibraryCells) -> tuple[Instance, str]:
    """The first instance with a same-pin logic cell of another function, and that cell (the
    smallest); an AND cell is preferred, turned into an OR."""
    logic = [c.name for c in cells.of_kind("logic")]
    insts = [i for i in instances(text) if i.cell in cells.cells and cells.cells[i.cell].kind == "logic"]

    def is_op(name: str, op) -> bool:
        c = cells.cells[name]
        n = len(c.inputs)
        return n >= 2 and len(c.functions) == 1 and _tables(cells, name)[0] == tuple(
            op([(k >> i) & 1 for i in range(n)]) for k in range(1 << n))

    def partners(inst: Instance, want=None) -> list[str]:
        pins, table = _pins(cells, inst.cell), _tables(cells, inst.cell)
        found = [n for n in logic if n != inst.cell and _pins(cells, n) == pins and _tables(cells, n) != table
                 and (want is None or want(n))]
        return sorted(found, key=lambda n: (cells.cells[n].area_um2, n))

    for inst in insts:
        if is_op(inst.cell, all):
            ors = partners(inst, lambda n: is_op(n, any))
            if ors:
                return inst, ors[0]
    for inst in insts:
        p = partners(inst)
        if p:
            return inst, p[0]
    raise ValueError("no instance has a same-pin cell of another function to swap with")


def replace_cell(text: str, inst: Instance, new_cell: str) -> str:
    """The netlist text with the cell type of one instance changed."""
    lines = text.splitlines(keepends=True)
    line = lines[inst.line - 1]
    new, n = re.subn(rf"^(\s*)\\?{re.escape(inst.cell)}(\s+{re.escape(inst.name)}\b)", rf"\g<1>{new_cell}\g<2>", line)
    if n != 1:
        raise ValueError(f"instance {inst.name} of {inst.cell} not found at line {inst.line}")
    lines[inst.line - 1] = new
    return "".join(lines)


def swap_one_cell(netlist: Path, out: Path, cells: LibraryCells) -> tuple[Instance, str]:
    text = Path(netlist).read_text()
    inst, new = swap_candidate(text, cells)
    Path(out).write_text(replace_cell(text, inst, new))
    return inst, new


def foreign_cell(netlist: Path, out: Path, foreign: str) -> Instance:
    """Rename the first instance's cell to `foreign` (a cell the library lacks)."""
    text = Path(netlist).read_text()
    inst = instances(text)[0]
    Path(out).write_text(replace_cell(text, inst, foreign))
    return inst
