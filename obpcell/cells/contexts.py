"""DRC contexts for row cells: each cell between two taps, and an abutment array.

The array has three rows: row 0 upright, row 1 flipped about the shared VPWR rail, row
2 upright again sharing VGND with row 1. Each row runs `tap X Y` segments so that every
cell stands beside itself and beside every other cell (both orders), with a tap at
least every three cells for the latch-up rules.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.template import RowTemplate

GROUP_GAP_NM = 5000


@dataclass(frozen=True)
class Placement:
    cell: str
    box: db.Box          # in the context's top cell
    trans: db.Trans


def tapped(cells: list[str], widths: dict[str, int], tap: str, t: RowTemplate) -> list[Placement]:
    out, x = [], 0
    for c in cells:
        for name in (tap, c, tap):
            w = widths[name]
            out.append(Placement(name, db.Box(x, 0, x + w, t.height), db.Trans(x, 0)))
            x += w
        x += GROUP_GAP_NM
    return out


def abutment_pairs(cells: list[str]) -> list[tuple[str, str]]:
    return [(a, b) for a in cells for b in cells]


def array(cells: list[str], widths: dict[str, int], tap: str, t: RowTemplate) -> list[Placement]:
    pairs = abutment_pairs(cells)
    out = []
    for row in range(3):
        flipped = row % 2 == 1
        y = row * t.height
        x = 0
        seq = [tap]
        for a, b in pairs:
            seq += [a, b, tap]
        for name in seq:
            w = widths[name]
            trans = db.Trans(db.Trans.M0, x, y + t.height) if flipped else db.Trans(x, y)
            out.append(Placement(name, db.Box(x, y, x + w, y + t.height), trans))
            x += w
    return out


def write_context(path, top: str, layout_src: db.Layout, placements: list[Placement]) -> None:
    """A GDS with the library's cells placed as `placements` under one top cell."""
    ly = db.Layout()
    ly.dbu = layout_src.dbu
    topc = ly.create_cell(top)
    index = {}
    for p in placements:
        if p.cell not in index:
            c = ly.create_cell(p.cell)
            c.copy_tree(layout_src.cell(p.cell))
            index[p.cell] = c.cell_index()
        topc.insert(db.CellInstArray(index[p.cell], p.trans))
    tmp = path.with_name(".tmp-" + path.name)
    ly.write(str(tmp))
    tmp.replace(path)
