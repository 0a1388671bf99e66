"""Row-cell assembly: the template frame, edge clearances, and fitting checks.

A row cell is drawn inside the frame of `obpcell.template`; everything it draws beside
the rails must keep half a spacing rule (plus the margin) from the cell's left and right
edges, so that any two cells abut cleanly, and must stay off the rails. A cell that does
not fit raises CellFitError naming the cell, the layer and the place.
"""
from __future__ import annotations

import klayout.db as db

from obpcell.geometry import Geometry, grid_floor
from obpcell.rules import GRID_NM, SPACE, RuleTable
from obpcell.template import RowTemplate, frame

# layers whose shapes keep half their spacing rule from the left and right cell edges
EDGE_LAYERS = {"diff": "diff", "tap": "diff", "poly": "poly", "li1": "li1", "met1": "met1",
               "npc": "npc", "hvtp": "hvtp", "met2": "met2"}
FRAME_LAYERS = ("nwell", "nsdm", "psdm", "areaid.standardc", "prBoundary")


class CellFitError(ValueError):
    def __init__(self, cell: str, reason: str):
        self.cell, self.reason = cell, reason
        super().__init__(f"{cell}: {reason}")


def ceil_grid(v: int) -> int:
    return -(-v // GRID_NM) * GRID_NM


def edge_clearance(rt: RuleTable, layer_name: str) -> int:
    """Half of the layer's spacing rule (with margin), on grid: what abutment needs."""
    return ceil_grid(-(-rt.get(SPACE, EDGE_LAYERS[layer_name]) // 2))


def rail_keepout(rt: RuleTable, t: RowTemplate) -> tuple[int, int]:
    """Lowest and highest y a met1 shape not on a rail may reach."""
    sp = rt.get(SPACE, "met1")
    return t.rail_w // 2 + sp, t.height - t.rail_w // 2 - sp


def li_edge_keepout(rt: RuleTable) -> int:
    """li1 of logic cells keeps a whole li spacing from the top and bottom edges: the tap
    cell's li reaches the edge to contact the rail."""
    return rt.get(SPACE, "li1")


def sites_for(t: RowTemplate, width: int) -> int:
    return -(-width // t.site_w)


def place_in_frame(rt: RuleTable, t: RowTemplate, cell: str, body: Geometry, sites: int | None,
                   implants: bool = True, anchor_x: int | None = None) -> tuple[Geometry, int]:
    """Place `body` (drawn from x=0) in the smallest frame that holds it, or in `sites`
    sites: centred, or with `anchor_x` on the pin grid (x = pin_x0 + k * site_w) as far
    left as the edge clearance allows. Check every clearance; return the cell and its width."""
    bb = body.bbox(*EDGE_LAYERS)
    if bb.empty():
        bb = db.Box(0, 0, 0, 0)
    # each layer keeps its own clearance from the edges: the leftmost and rightmost points
    # the cell's edges may take
    lo = min((b.left - edge_clearance(rt, l) for l in EDGE_LAYERS for b in body.shapes.get(l, [])), default=0)
    hi = max((b.right + edge_clearance(rt, l) for l in EDGE_LAYERS for b in body.shapes.get(l, [])), default=0)
    shift = None
    if anchor_x is not None:
        shift = -lo
        shift += (t.pin_x0 - (anchor_x + shift)) % t.site_w
        need = hi + shift
    else:
        need = hi - lo
    n = sites_for(t, need)
    if sites is not None:
        if sites < max(n, 1):
            raise CellFitError(cell, f"devices need {need / 1000:.3f} um ({n} sites) but the cell "
                                     f"is {sites} sites ({sites * t.site_w / 1000:.2f} um) wide")
        n = sites
    width = n * t.site_w
    dx = shift if shift is not None else grid_floor((width - (hi - lo)) // 2) - lo
    g = frame(rt, t, width)
    g.merge(body, db.Trans(dx, 0))
    if implants:
        g.add("nsdm", db.Box(0, 0, width, t.well_y))
        g.add("psdm", db.Box(0, t.well_y, width, t.height))
    check_clearances(rt, t, cell, g, width)
    return g, width


def check_clearances(rt: RuleTable, t: RowTemplate, cell: str, g: Geometry, width: int,
                     li_to_edge: bool = False) -> None:
    lo_m1, hi_m1 = rail_keepout(rt, t)
    rails = {(b.bottom, b.top) for b in g.net_boxes("VGND", "met1") + g.net_boxes("VPWR", "met1")}
    rail_region = db.Region(g.net_boxes("VGND", "met1") + g.net_boxes("VPWR", "met1"))
    for lname in EDGE_LAYERS:
        for b in g.shapes.get(lname, []):
            c = edge_clearance(rt, lname)
            if (b.bottom, b.top) in rails:
                continue
            if b.left < c or b.right > width - c:
                raise CellFitError(cell, f"{lname} at x {b.left / 1000:.3f}..{b.right / 1000:.3f} um is "
                                         f"closer than {c / 1000:.3f} um to a cell edge (abutment)")
            if lname == "li1" and not li_to_edge and (b.bottom < li_edge_keepout(rt)
                                                        or b.top > t.height - li_edge_keepout(rt)):
                raise CellFitError(cell, f"li1 at y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um is too "
                                         f"close to the top or bottom edge")
            if lname == "met1" and (b.bottom < lo_m1 or b.top > hi_m1):
                # allowed only where it joins a rail (a source tied to VPWR/VGND)
                if (db.Region(b) & rail_region).is_empty():
                    raise CellFitError(cell, f"met1 at y {b.bottom / 1000:.3f}..{b.top / 1000:.3f} um "
                                             f"is within the met1 spacing of a rail")
