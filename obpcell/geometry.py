"""Layer-named geometry in integer dbu, cut-array fitting, and writing a cell.

PCells return a `Geometry` (pure data); only `emit` touches a klayout.db Layout, so
geometry can be built, moved, combined and inspected without a layout in hand.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, GRID_NM, SIZE, SPACE, RuleError, RuleTable, layer

CUT_LAYERS = ("licon1", "mcon", "via", "via2")


@dataclass(frozen=True)
class Label:
    """A pin: text on `<layer>.label` at the box centre plus a `<layer>.pin` rectangle (kit style);
    with pin=False the text alone, which names an internal net without making it a port."""
    text: str
    layer: str
    box: db.Box
    pin: bool = True


@dataclass
class Geometry:
    shapes: dict[str, list[db.Box]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    # terminal -> cut layer -> cuts placed
    cuts: dict[str, dict[str, int]] = field(default_factory=dict)
    # terminal -> conductor shapes that carry it, for composing cells from devices
    nets: dict[str, list[tuple[str, db.Box]]] = field(default_factory=dict)

    def add(self, layer_name: str, box: db.Box, net: str | None = None) -> db.Box:
        layer(layer_name)  # unknown names fail here, not at emit time
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"degenerate box {box} on {layer_name}")
        self.shapes.setdefault(layer_name, []).append(box)
        if net is not None:
            self.nets.setdefault(net, []).append((layer_name, box))
        return box

    def net_boxes(self, net: str, layer_name: str) -> list[db.Box]:
        return [b for l, b in self.nets.get(net, []) if l == layer_name]

    def add_cuts(self, terminal: str, cut_layer: str, boxes: list[db.Box]) -> None:
        for b in boxes:
            self.add(cut_layer, b)
        per = self.cuts.setdefault(terminal, {})
        per[cut_layer] = per.get(cut_layer, 0) + len(boxes)

    def label(self, text: str, layer_name: str, box: db.Box, pin: bool = True) -> None:
        layer(f"{layer_name}.pin")
        self.labels.append(Label(text, layer_name, box, pin))

    def bbox(self, *layer_names: str) -> db.Box:
        out = db.Box()
        for name, boxes in self.shapes.items():
            if layer_names and name not in layer_names:
                continue
            for b in boxes:
                out += b
        return out

    def region(self, layer_name: str) -> db.Region:
        return db.Region(self.shapes.get(layer_name, []))

    def transformed(self, t: db.Trans) -> "Geometry":
        g = Geometry()
        for name, boxes in self.shapes.items():
            g.shapes[name] = [b.transformed(t) for b in boxes]
        g.labels = [Label(l.text, l.layer, l.box.transformed(t), l.pin) for l in self.labels]
        g.cuts = {k: dict(v) for k, v in self.cuts.items()}
        g.nets = {k: [(l, b.transformed(t)) for l, b in v] for k, v in self.nets.items()}
        return g

    def merge(self, other: "Geometry", t: db.Trans = db.Trans(), rename: dict[str, str] | None = None,
              labels: bool = True, skip_layers: tuple[str, ...] = ()) -> None:
        """Add `other` moved by t; its terminals renamed to the nets they join here."""
        o = other.transformed(t)
        ren = rename or {}
        for name, boxes in o.shapes.items():
            if name not in skip_layers:
                self.shapes.setdefault(name, []).extend(boxes)
        if labels:
            self.labels.extend(Label(ren.get(l.text, l.text), l.layer, l.box, l.pin) for l in o.labels)
        for term, per in o.cuts.items():
            mine = self.cuts.setdefault(ren.get(term, term), {})
            for k, v in per.items():
                mine[k] = mine.get(k, 0) + v
        for term, shapes in o.nets.items():
            self.nets.setdefault(ren.get(term, term), []).extend(
                (l, b) for l, b in shapes if l not in skip_layers)

    def total_cuts(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for per in self.cuts.values():
            for k, v in per.items():
                out[k] = out.get(k, 0) + v
        return out


def emit(layout: db.Layout, name: str, geom: Geometry) -> db.Cell:
    """Write the geometry as a new cell; conductors and implants merged, cuts kept one by one."""
    if layout.has_cell(name):
        raise ValueError(f"cell '{name}' already exists in the layout")
    cell = layout.create_cell(name)
    for lname, boxes in sorted(geom.shapes.items()):
        li = layout.layer(*layer(lname))
        if lname in CUT_LAYERS:
            for b in boxes:
                cell.shapes(li).insert(b)
        else:
            cell.shapes(li).insert(db.Region(boxes).merged())
    for lab in geom.labels:
        if lab.pin:
            cell.shapes(layout.layer(*layer(f"{lab.layer}.pin"))).insert(lab.box)
        c = lab.box.center()
        cell.shapes(layout.layer(*layer(f"{lab.layer}.label"))).insert(db.Text(lab.text, db.Trans(c.x, c.y)))
    return cell


# ---------------------------------------------------------------- cut arrays
def grid_floor(v: int, grid: int = GRID_NM) -> int:
    return (v // grid) * grid


def fit_1d(lo: int, hi: int, cut: int, space: int, enc: int) -> list[int]:
    """Lower edges of the most cuts that fit in [lo, hi] with `enc` at both ends, centred on grid."""
    room = hi - lo - 2 * enc
    if room < cut:
        return []
    n = (room + space) // (cut + space)
    span = n * cut + (n - 1) * space
    start = lo + enc + grid_floor((room - span) // 2)
    return [start + i * (cut + space) for i in range(n)]


def centred_1d(lo: int, hi: int, n: int, cut: int, space: int) -> list[int]:
    """Lower edges of exactly n cuts centred (on grid) in [lo, hi]."""
    span = n * cut + (n - 1) * space
    start = lo + grid_floor((hi - lo - span) // 2)
    return [start + i * (cut + space) for i in range(n)]


def cut_rules(rt: RuleTable, cut_layer: str) -> tuple[int, int]:
    base = cut_layer.split("@")[0]
    return rt.get(SIZE, base), rt.get(SPACE, base)


def enclosure_options(rt: RuleTable, cut_key: str, enclosing: tuple[str, ...]) -> list[tuple[int, int]]:
    """(enc_x, enc_y) pairs that satisfy every enclosing layer, one per way of putting each
    layer's one-direction enclosure on x or on y."""
    per_layer = []
    for lay in enclosing:
        base = rt.get(ENCLOSURE, lay, cut_key)
        try:
            one = rt.get(ENCLOSURE_ONE_DIR, lay, cut_key)
        except RuleError:
            one = base
        per_layer.append({(one, base), (base, one)})
    opts = set()
    for combo in itertools.product(*per_layer):
        opts.add((max(c[0] for c in combo), max(c[1] for c in combo)))
    return sorted(opts)


def fit_cuts(rt: RuleTable, cut_key: str, box: db.Box, enclosing: tuple[str, ...]) -> list[db.Box]:
    """The largest cut array that fits in `box` with every enclosing layer's rules met."""
    cut, space = cut_rules(rt, cut_key)
    best: list[db.Box] = []
    for ex, ey in enclosure_options(rt, cut_key, enclosing):
        xs = fit_1d(box.left, box.right, cut, space, ex)
        ys = fit_1d(box.bottom, box.top, cut, space, ey)
        if len(xs) * len(ys) > len(best):
            best = [db.Box(x, y, x + cut, y + cut) for y in ys for x in xs]
    return best


def min_span(rt: RuleTable, cut_key: str, n: int, enc: int) -> int:
    """Length that holds n cuts in a row with `enc` at both ends."""
    cut, space = cut_rules(rt, cut_key)
    return n * cut + (n - 1) * space + 2 * enc


def bbox_of(boxes) -> db.Box:
    out = db.Box()
    for b in boxes:
        out += b
    return out


def grow_to_width(box: db.Box, min_w: int, min_h: int) -> db.Box:
    """Grow a box symmetrically (on grid) until it is at least min_w x min_h."""
    dx = max(0, min_w - box.width())
    dy = max(0, min_h - box.height())
    lx = grid_floor(dx // 2)
    ly = grid_floor(dy // 2)
    return db.Box(box.left - lx, box.bottom - ly, box.right + (dx - lx), box.top + (dy - ly))
