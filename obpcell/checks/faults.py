"""Planted faults: damaged copies of a layout that a check must catch.

Each GDS function copies one cell of a GDS, damages the copy and writes it to a new file,
returning where the damage is, so that a test can demand that a check reports it there.
`strap_over_pin` damages a cell description instead, for the views written from it.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from obpcell.cells.library import CellSpec, build_cell, spec
from obpcell.geometry import Geometry
from obpcell.checks.redundancy import _netlist, _regions, flat_copy, sites
from obpcell.rules import RuleTable, SPACE, layer
from obpcell.template import RowTemplate
from obpcell.views.abstract import labelled_region


@dataclass(frozen=True)
class Fault:
    gds: Path
    cell: str
    what: str
    box_um: tuple[float, float, float, float]


def _write(work: db.Layout, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    work.write(str(out))


def narrow_spacing(gds: Path, cell: str, layer_name: str, rt: RuleTable, out: Path,
                   below_nm: int = 5) -> Fault:
    """Widen one shape towards its nearest neighbour on `layer_name` (side by side in x)
    until their gap is the spacing rule less `below_nm`; rule from the table, no margin."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    li = work.layer(*layer(layer_name))
    boxes = [p.bbox() for p in db.Region(flat.shapes(li)).merged().each()]
    rule = RuleTable(margin_nm=0).get(SPACE, layer_name)
    best = None
    for a in boxes:
        for b in boxes:
            gap = b.left - a.right
            ylo, yhi = max(a.bottom, b.bottom), min(a.top, b.top)
            if gap > rule - below_nm and yhi > ylo and (best is None or gap < best[0]):
                best = (gap, a, b, ylo, yhi)
    if best is None:
        raise ValueError(f"no side-by-side pair on {layer_name} in {cell} to narrow")
    gap, a, b, ylo, yhi = best
    fill = db.Box(a.right, ylo, b.left - (rule - below_nm), yhi)
    flat.shapes(li).insert(fill)
    _write(work, out)
    f = fill.to_dtype(work.dbu)
    return Fault(out, cell, f"{layer_name} gap {gap} -> {rule - below_nm} nm",
                 (f.right, f.bottom, f.right + (rule - below_nm) * work.dbu, f.top))


def delete_one_cut_of_pair(gds: Path, cell: str, cut_layer: str, out: Path) -> Fault:
    """Delete one cut from the first landing site that holds exactly two of them."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    for ld, site, cuts in sites(_regions(work, flat)):
        if ld.cut == cut_layer and len(cuts) == 2:
            victim = cuts[0].bbox()
            shapes = flat.shapes(work.layer(*layer(cut_layer)))
            for s in list(shapes.each()):
                if s.bbox() == victim:
                    shapes.erase(s)
                    break
            _write(work, out)
            v = victim.to_dtype(work.dbu)
            return Fault(out, cell, f"one {cut_layer} of a pair deleted", (v.left, v.bottom, v.right, v.top))
    raise ValueError(f"no site with exactly two {cut_layer} cuts in {cell}")


def delete_cuts_under_label(gds: Path, cell: str, label: str, cut_layer: str, out: Path) -> Fault:
    """Delete every `cut_layer` cut on the S/D region of one terminal (e.g. all drain
    licons): the node's only contact gone, which LVS must see as an open."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    cuts = db.Region(flat.shapes(work.layer(*layer(cut_layer))))
    l2n, lay = _netlist(work, flat)   # the net of each cut, named by the labels
    victims = [p.bbox() for p in cuts.each()
               if (n := l2n.probe_net(lay[cut_layer], p.bbox().center())) and n.expanded_name() == label]
    if not victims:
        raise ValueError(f"no {cut_layer} on net {label} in {cell}")
    shapes = flat.shapes(work.layer(*layer(cut_layer)))
    for s in list(shapes.each()):
        if s.bbox() in victims:
            shapes.erase(s)
    _write(work, out)
    bb = db.Box()
    for v in victims:
        bb += v
    d = bb.to_dtype(work.dbu)
    return Fault(out, cell, f"all {cut_layer} of net {label} deleted", (d.left, d.bottom, d.right, d.top))


def strap_over_pin(rt: RuleTable, t: RowTemplate, cell: str, pin: str,
                   suffix: str = "_fault") -> tuple[CellSpec, Geometry, int]:
    """A copy of `cell` named `<cell><suffix>` with a met1 box over the whole li1 shape of
    `pin` (the old output strap): its LEF OBS then covers the pin, so no mcon can land."""
    s = spec(cell)
    g, width = build_cell(rt, t, s)
    shape = labelled_region(g, "li1", pin)
    if shape.is_empty():
        raise ValueError(f"{cell}: no li1 shape under the label {pin}")
    g.add("met1", shape.bbox(), pin)
    return replace(s, name=s.name + suffix), g, width


def cut_series_node(gds: Path, cell: str, out: Path, width_nm: int = 100) -> Fault:
    """Cut the diffusion across the first series-internal node (bare diffusion between two
    gates, no licon): the stack becomes two devices with floating ends, which LVS must see."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    diff_l, poly_l = work.layer(*layer("diff")), work.layer(*layer("poly"))
    diff = db.Region(flat.shapes(diff_l)).merged()
    gates = sorted((diff & db.Region(flat.shapes(poly_l))).merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    licons = db.Region(flat.shapes(work.layer(*layer("licon1"))))
    for a, b in zip(gates, gates[1:]):
        ga, gb = a.bbox(), b.bbox()
        if ga.bottom != gb.bottom or gb.left <= ga.right:
            continue
        node = db.Box(ga.right, ga.bottom, gb.left, ga.top)
        if not (licons & db.Region(node)).is_empty():
            continue
        xc = node.center().x
        cut = db.Box(xc - width_nm // 2, node.bottom, xc + width_nm // 2, node.top)
        rest = (diff - db.Region(cut)).merged()
        flat.shapes(diff_l).clear()
        flat.shapes(diff_l).insert(rest)
        _write(work, out)
        d = cut.to_dtype(work.dbu)
        return Fault(out, cell, "series node cut", (d.left, d.bottom, d.right, d.top))
    raise ValueError(f"no series-internal (uncontacted) diffusion node in {cell}")


def swap_pin_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Fault:
    """Swap the texts of two pin labels: the layout then wires input `a`'s transistors to
    pin `b` and back (for an asymmetric cell, a different function), which the extracted-
    netlist simulation against the Verilog model must see."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    where = []
    for li in work.layer_indexes():
        for s in flat.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                where.append(s.bbox().to_dtype(work.dbu))
    if {len(where)} != {2}:
        raise ValueError(f"{cell}: expected one label each of {a} and {b}, found {len(where)}")
    _write(work, out)
    box = where[0] + where[1]
    return Fault(out, cell, f"labels {a} and {b} swapped", (box.left, box.bottom, box.right, box.top))


def cut_layer(gds: Path, cell: str, layer_name: str, box_um: tuple[float, float, float, float], out: Path,
              what: str = "cut") -> Fault:
    """Remove `layer_name` inside one box of a copy of `cell` (e.g. across a li1 band that
    joins the visits of one internal node: the node splits, which LVS must see)."""
    src = db.Layout()
    src.read(str(gds))
    work, flat = flat_copy(src, cell)
    li = work.layer(*layer(layer_name))
    cut = db.DBox(*box_um).to_itype(work.dbu)
    rest = (db.Region(flat.shapes(li)) - db.Region(cut)).merged()
    if rest == db.Region(flat.shapes(li)).merged():
        raise ValueError(f"{cell}: nothing on {layer_name} inside {box_um}")
    flat.shapes(li).clear()
    flat.shapes(li).insert(rest)
    _write(work, out)
    return Fault(out, cell, what, box_um)
