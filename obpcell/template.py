"""The obpcell row template: the numbers every row cell is drawn to.

Rows are 4.08 um high (12 tracks of 0.34 um) on a 0.46 um SITE. VGND and VPWR are met1
rails 0.48 um wide centred on the bottom and top edges. The n-well and the select
boundary (nsdm below, psdm above) sit at one height in every cell, so cells abut
without notches and a row flipped about the shared rail merges its well with ours.
The power clocks VPC and VPCB of the adiabatic cells run on their own met2 tracks,
clear of the met1 rails. All values in dbu (nm).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry
from obpcell.rules import RuleTable, WIDTH

SITE_NAME = "obpcell_site"


@dataclass(frozen=True)
class RowTemplate:
    site_w: int = 460
    track_pitch: int = 340
    tracks: int = 12
    rail_w: int = 480
    well_y: int = 2040                 # nwell bottom edge and nsdm/psdm boundary
    well_overhang: int = 200           # nwell past the top, left and right edges: abutting wells merge
    pin_x0: int = 230                  # li1 pin grid: x = pin_x0 + k * site_w
    pin_y0: int = 170                  # y = pin_y0 + k * track_pitch
    pclock_w: int = 480                # VPC / VPCB met2 track width
    vpc_track: int = 4                 # track index of the VPC centre line
    vpcb_track: int = 7

    @property
    def height(self) -> int:
        return self.tracks * self.track_pitch

    def pin_xs(self, width: int) -> list[int]:
        return list(range(self.pin_x0, width, self.site_w))

    def pin_ys(self) -> list[int]:
        return [self.pin_y0 + k * self.track_pitch for k in range(self.tracks)]

    def track_y(self, k: int) -> int:
        return self.pin_y0 + k * self.track_pitch

    def check_width(self, cell: str, width: int) -> None:
        if width <= 0 or width % self.site_w:
            raise ValueError(f"{cell}: width {width / 1000:.3f} um is not a whole number of "
                             f"{self.site_w / 1000:.2f} um sites")


def frame(rt: RuleTable, t: RowTemplate, width: int) -> Geometry:
    """What every cell of `width` has: rails, well, areaid.standardc and the boundary."""
    t.check_width("frame", width)
    g = Geometry()
    h = t.height
    half = t.rail_w // 2
    g.add("met1", db.Box(0, -half, width, half), net="VGND")
    g.add("met1", db.Box(0, h - half, width, h + half), net="VPWR")
    g.label("VGND", "met1", db.Box(0, -half, width, half))
    g.label("VPWR", "met1", db.Box(0, h - half, width, h + half))
    g.add("nwell", db.Box(-t.well_overhang, t.well_y, width + t.well_overhang, h + t.well_overhang))
    g.add("areaid.standardc", db.Box(0, 0, width, h))
    g.add("prBoundary", db.Box(0, 0, width, h))
    return g


def pclock_tracks(t: RowTemplate, width: int) -> Geometry:
    """The reserved met2 tracks of the power clocks VPC and VPCB."""
    g = Geometry()
    half = t.pclock_w // 2
    for name, k in (("VPC", t.vpc_track), ("VPCB", t.vpcb_track)):
        y = t.track_y(k)
        box = g.add("met2", db.Box(0, y - half, width, y + half))
        g.label(name, "met2", box)
    return g


def template_picture_geometry(rt: RuleTable, t: RowTemplate, sites: int = 4) -> Geometry:
    """A template cell for the row-template picture (docs/row_template.png): frame, power-clock tracks and pin grid marks."""
    width = sites * t.site_w
    g = frame(rt, t, width)
    g.merge(pclock_tracks(t, width))
    e = rt.get(WIDTH, "li1") // 2
    for x in t.pin_xs(width):
        for y in t.pin_ys():
            g.add("li1", db.Box(x - e, y - e, x + e, y + e))
    g.add("nsdm", db.Box(0, t.rail_w // 2, width, t.well_y))
    g.add("psdm", db.Box(0, t.well_y, width, t.height - t.rail_w // 2))
    return g
