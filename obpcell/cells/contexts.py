"""DRC contexts for row cells: each cell between two taps, and an abutment array.

The array has three rows: row 0 upright, row 1 flipped about the shared VPWR rail, row
2 upright again sharing VGND with row 1. Each row runs `tap X Y` segments, with a tap at
least every three cells for the latch-up rules. Every cell stands beside itself, and
every kind of right edge beside every kind of left edge: two cells whose geometry within
one interaction distance (the largest spacing rule of a layer a cell draws near its
edges) of an edge is the same, shape for shape, meet their neighbours the same way there,
so one of them stands for both. All pairs of 70 cells would be 4900 pairs, 20 minutes of
DRC; the edge kinds are a few dozen.

Two cells only abut where both fit between two tap columns (the platform's tapcell puts one
every TAP_PITCH_NM in every row): a pair wider than that (a flip-flop beside itself) is
drawn with the narrowest cells of the same two edge kinds instead, and a pair of kinds whose
narrowest cells still do not fit is never placed side by side, so it is left out (between
two taps it would break the latch-up rules, which no placement can).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.rules import LAYERS, SPACE, RuleTable, layer
from obpcell.template import RowTemplate

GROUP_GAP_NM = 5000
PAIRS_PER_BAND = 32      # pairs per three-row band of the array
TAP_PITCH_NM = 28000     # flow/platform/obpcell/tapcell.tcl: tap columns at most 28 um apart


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


def interaction_nm(rt: RuleTable) -> int:
    """How far an abutting neighbour's shapes can matter: the largest spacing rule, with the
    margin, of every layer but nwell (the frame draws the same well in every cell)."""
    return max(rt.get(r.kind, r.layer, r.other) for r in rt.all_rules()
               if r.kind == SPACE and not r.layer.startswith("nwell"))


_BASE = {"ndiff": "diff", "pdiff": "diff", "ptap": "tap", "ntap": "tap", "gate": "poly"}


def layer_bands_nm(rt: RuleTable) -> dict[str, int]:
    """How far from an edge each drawn layer's shapes can meet a neighbour's: the largest spacing
    rule, with the margin, that names the layer on either side (licon1@poly counts for licon1,
    ndiff for diff, gate for poly; tap as diff, psdm as nsdm). nwell, which the frame draws alike in every cell, and the
    pin, label and boundary layers, which no deck checks, are left out."""
    out: dict[str, int] = {}
    for r in rt.all_rules():
        if r.kind != SPACE:
            continue
        names = [_BASE.get(n.split("@")[0], n.split("@")[0]) for n in (r.layer, r.other) if n]
        if "nwell" in names:
            continue
        for n in names:
            out[n] = max(out.get(n, 0), rt.get(r.kind, r.layer, r.other))
    # tap is diffusion to the deck's spacing rules, and psdm is spaced as nsdm
    out["tap"] = max(out.get("tap", 0), out.get("diff", 0))
    out["psdm"] = max(out.get("psdm", 0), out.get("nsdm", 0))
    return out


def edge_signature(layout: db.Layout, cell: str, side: str, band_nm: int | dict[str, int]) -> tuple:
    """Every layer's shapes within band_nm of the cell's left or right edge (one distance for
    every layer, or one per layer name as `layer_bands_nm` gives), in the band's own
    coordinates: equal signatures meet a neighbour the same way."""
    if isinstance(band_nm, dict):
        return tuple(s for name, b in sorted(band_nm.items()) if name in LAYERS
                     for s in _edge_shapes(layout, cell, side, b, layout.find_layer(*layer(name))))
    return tuple(s for li in layout.layer_indexes() for s in _edge_shapes(layout, cell, side, band_nm, li))


def _edge_shapes(layout: db.Layout, cell: str, side: str, band_nm: int, li: int | None) -> list[tuple]:
    c = layout.cell(cell)
    # the cell's frame, not its bbox: the n-well overhangs both edges, so bbox().width() would
    # put the right band past the cell (every right edge then looked alike: one kind)
    frame = c.bbox(layout.layer(*layer("areaid.standardc")))
    x0 = frame.left if side == "left" else frame.right - band_nm
    clip = db.Region(db.Box(x0, c.bbox().bottom, x0 + band_nm, c.bbox().top))
    if li is None:
        return []
    r = (db.Region(c.begin_shapes_rec(li)) & clip).merged().moved(-x0, 0)
    if r.is_empty():
        return []
    info = layout.get_info(li)
    return [(info.layer, info.datatype, tuple(sorted(str(p) for p in r.each())))]


def abutment_pairs(cells: list[str], sig_right: dict[str, tuple] | None = None,
                   sig_left: dict[str, tuple] | None = None, widths: dict[str, int] | None = None,
                   room_nm: int | None = None) -> list[tuple[str, str]]:
    """Each cell beside itself, and one pair per (right-edge kind, left-edge kind), the first
    cell of each kind standing for it; without signatures, every ordered pair. With widths and
    room_nm (the most cell width between two taps), a pair wider than the room is drawn with
    the narrowest cells of its two edge kinds, or left out when those do not fit either."""
    if sig_right is None or sig_left is None:
        pairs = [(a, b) for a in cells for b in cells]
    else:
        rights = {sig_right[c]: c for c in reversed(cells)}
        lefts = {sig_left[c]: c for c in reversed(cells)}
        pairs = [(c, c) for c in cells]
        pairs += [(a, b) for a in rights.values() for b in lefts.values() if a != b]
    if widths is None or room_nm is None:
        return pairs
    same_r = (lambda a: [c for c in cells if sig_right[c] == sig_right[a]]) if sig_right else (lambda a: [a])
    same_l = (lambda b: [c for c in cells if sig_left[c] == sig_left[b]]) if sig_left else (lambda b: [b])
    out = []
    for a, b in pairs:
        if widths[a] + widths[b] > room_nm:
            a = min(same_r(a), key=lambda c: widths[c])
            b = min(same_l(b), key=lambda c: widths[c])
            if widths[a] + widths[b] > room_nm:
                continue
        if (a, b) not in out:
            out.append((a, b))
    return out


def array(cells: list[str], widths: dict[str, int], tap: str, t: RowTemplate,
          pairs: list[tuple[str, str]] | None = None, per_band: int = PAIRS_PER_BAND) -> list[Placement]:
    """Bands of three rows, `per_band` pairs each, stacked GROUP_GAP_NM apart: the FEOL deck's run
    time grows faster than the row length (426 pairs in one band: over 12 minutes)."""
    pairs = pairs if pairs is not None else abutment_pairs(cells)
    out = []
    for k in range(0, max(len(pairs), 1), per_band):
        y0 = (k // per_band) * (3 * t.height + GROUP_GAP_NM)
        for row in range(3):
            flipped = row % 2 == 1
            y = y0 + row * t.height
            x = 0
            seq = [tap]
            for a, b in pairs[k:k + per_band]:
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
