"""No kit look-alikes: XOR our diff, poly and met1 with every sky130_fd_sc_hd cell of the same width.

Both layouts are aligned at the origin (the cells' own origins, as placed in a row) and
compared layer by layer; a kit cell is 'equal' only if all three XORs are empty.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from obpcell.rules import layer

XOR_LAYERS = ("diff", "poly", "met1")
KIT_LIB = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class XorVerdict:
    cell: str
    compared: int
    equal: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.equal

    def text(self) -> str:
        if self.equal:
            return f"EQUAL to {', '.join(self.equal)}"
        return f"distinct from {self.compared} kit cells"


def kit_paths() -> tuple[Path, Path]:
    base = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref" / KIT_LIB
    return base / "gds" / f"{KIT_LIB}.gds", base / "lef" / f"{KIT_LIB}.lef"


def kit_widths(lef: Path) -> dict[str, int]:
    """Cell name -> width in nm, from the kit LEF's SIZE lines."""
    out, name = {}, None
    for line in lef.read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            name = m.group(1)
            continue
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY", line)
        if m and name:
            out[name] = round(float(m.group(1)) * 1000)
            name = None
    return out


def _regions(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    return {l: db.Region(cell.begin_shapes_rec(layout.layer(*layer(l)))).merged() for l in XOR_LAYERS}


def compare(ours: db.Layout, names_widths: dict[str, int]) -> list[XorVerdict]:
    gds, lef = kit_paths()
    kit = db.Layout()
    kit.read(str(gds))
    widths = kit_widths(lef)
    out = []
    for name, w in names_widths.items():
        mine = _regions(ours, ours.cell(name))
        equal, n = [], 0
        for kname, kw in sorted(widths.items()):
            if kw != w or not kit.has_cell(kname):
                continue
            n += 1
            theirs = _regions(kit, kit.cell(kname))
            if all((mine[l] ^ theirs[l]).is_empty() for l in XOR_LAYERS):
                equal.append(kname)
        out.append(XorVerdict(name, n, tuple(equal)))
    return out
