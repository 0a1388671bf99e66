"""Tiny hand-placed layouts whose DRC/LVS outcome is known in advance.

They exist to test the signoff wrappers themselves: each clean case has a twin with
one deliberate fault at a known place, so a wrapper that reports nothing (or reports
at the wrong coordinates) makes a test fail.  Coordinates are in microns on the 5 nm grid.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
LI_PIN = (67, 16)
LI_LBL = (67, 5)
MET1 = (68, 20)

# nfet geometry (um): gate x 0..L, diff y 0..W; see draw_nfet.
NFET_L = 0.15
NFET_W = 0.42
# Centre of the drain licon, where a missing-licon fault is located.
DRAIN_LICON = (0.29, NFET_W / 2)


def _box(ly: db.Layout, cell: db.Cell, layer: tuple[int, int],
         x1: float, y1: float, x2: float, y2: float) -> None:
    cell.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def _pin(ly: db.Layout, cell: db.Cell, name: str, x: float, y: float) -> None:
    """Kit-style pin: text on 67/5 plus a 67/16 rectangle under it (both tools need this pair)."""
    cell.shapes(ly.layer(*LI_LBL)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    _box(ly, cell, LI_PIN, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def _write(ly: db.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _new(name: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)


def met1_pair(path: Path, name: str, gap: float) -> tuple[Path, tuple[float, float, float, float]]:
    """Two 0.5 x 1.0 met1 rectangles `gap` apart in x.

    Returns the gds and the gap region (x1, y1, x2, y2), where a met1.2 spacing
    error must be reported when gap < 0.14.
    """
    ly, top = _new(name)
    _box(ly, top, MET1, 0.0, 0.0, 0.5, 1.0)
    _box(ly, top, MET1, 0.5 + gap, 0.0, 1.0 + gap, 1.0)
    return _write(ly, path), (0.5, 0.0, 0.5 + gap, 1.0)


def draw_nfet(ly: db.Layout, cell: db.Cell, drain_licon: bool = True, w: float = NFET_W,
              drain_licon_gap: float = 0.055, l: float = NFET_L) -> None:
    """A minimal one-finger nfet with S/D/G contacts to li1 and a contacted p-tap (B).

    Gate poly x 0..l (l = 0.15; a smaller l only narrows the gate strip), diff x -0.29..0.44 and y 0..w; S licon at x -0.225..-0.055,
    D licon at x 0.205..0.375 (drain_licon_gap = 0.055 from the gate, 0.065 diff enclosure;
    the cut and its li move with the gap, the diff stays); poly pad with
    licon and npc 0.26 above the diff; p-tap 0.54 below.  li shapes are kept above the
    0.0561 um2 minimum area (a 0.17 x 0.33 shape sits exactly at it).
    """
    lc = 0.17
    # device
    _box(ly, cell, DIFF, -0.29, 0.0, 0.44, w)
    _box(ly, cell, NSDM, -0.415, -0.125, 0.565, w + 0.125)
    yc = w / 2
    for x1, keep in ((-0.225, True), (NFET_L + drain_licon_gap, drain_licon)):
        if keep:
            _box(ly, cell, LICON, x1, yc - lc / 2, x1 + lc, yc + lc / 2)
        _box(ly, cell, LI, x1, min(0.0, yc - lc / 2 - 0.08), x1 + lc, max(w, yc + lc / 2 + 0.08))
    # gate and poly pad
    pad_y = w + 0.26
    _box(ly, cell, POLY, 0.0, -0.13, l, pad_y)
    _box(ly, cell, POLY, -0.09, pad_y, 0.24, pad_y + 0.27)
    _box(ly, cell, LICON, -0.01, pad_y + 0.05, 0.16, pad_y + 0.22)
    _box(ly, cell, NPC, -0.11, pad_y - 0.05, 0.26, pad_y + 0.32)
    _box(ly, cell, LI, -0.01, pad_y - 0.03, 0.16, pad_y + 0.32)
    # contacted p-tap
    _box(ly, cell, TAP, -0.13, -0.95, 0.28, -0.54)
    _box(ly, cell, PSDM, -0.255, -1.075, 0.405, -0.415)
    _box(ly, cell, LICON, -0.01, -0.83, 0.16, -0.66)
    _box(ly, cell, LI, -0.01, -0.95, 0.16, -0.54)
    _pin(ly, cell, "D", NFET_L + drain_licon_gap + lc / 2, yc)
    _pin(ly, cell, "S", -0.14, yc)
    _pin(ly, cell, "G", 0.075, pad_y + 0.135)
    _pin(ly, cell, "B", 0.075, -0.745)


def nfet(path: Path, name: str, **kw) -> Path:
    """One nfet (see draw_nfet for the keywords) as the only cell of a GDS."""
    ly, top = _new(name)
    draw_nfet(ly, top, **kw)
    return _write(ly, path)


def nfet_reference(path: Path, name: str, w: float = NFET_W, l: float = NFET_L) -> Path:
    """X-style reference netlist, the form Magic writes (an M-style one never matches in netgen)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        f".subckt {name} D G S B\n"
        f"XM1 D G S B sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n"
        f".ends\n"
    )
    return path


def met1_sweep(path: Path, top_name: str) -> tuple[Path, dict[str, tuple[float, float, float, float]],
                                                   tuple[float, float, float, float]]:
    """A sweep-like top cell: met1 pairs with gap 0.14 (clean) at x=0 and 0.135 (met1.2)
    at x=5, and the clean one again rotated by 90 degrees at (0, 5).

    Returns the gds, the placed bbox of each instance {"ok": .., "bad": .., "ok_r90": ..}
    and the fault (the 0.135 gap) in top coordinates.
    """
    ly, top = _new(top_name)
    placed = {}
    for name, gap, trans in (("ok", 0.14, db.DTrans(db.DVector(0, 0))),
                             ("bad", 0.135, db.DTrans(db.DVector(5, 0))),
                             ("ok_r90", 0.14, db.DTrans(db.DTrans.R90, db.DVector(0, 5)))):
        sub = ly.cell(f"m1_gap_{int(round(gap * 1000))}") or ly.create_cell(f"m1_gap_{int(round(gap * 1000))}")
        if sub.is_empty():
            _box(ly, sub, MET1, 0.0, 0.0, 0.5, 1.0)
            _box(ly, sub, MET1, 0.5 + gap, 0.0, 1.0 + gap, 1.0)
        inst = top.insert(db.DCellInstArray(sub.cell_index(), trans))
        b = inst.dbbox()
        placed[name] = (b.left, b.bottom, b.right, b.top)
    return _write(ly, path), placed, (5.5, 0.0, 5.635, 1.0)
