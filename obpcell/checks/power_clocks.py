"""The routed block's power clocks: VPC/VPCB are special nets of their own, on the cells' tracks.

Reads the dump that flow/platform/obpcell/pclock.tcl (`obp_pc_dump`) writes from OpenROAD's
database after routing: every special-wire shape of every special net (vias split into their
layers) and the met2 track of every power-clocked instance's VPC/VPCB pin. Checks:
  - VPC and VPCB exist as special POWER nets, each with one block pin;
  - no shape of VPC or VPCB overlaps or touches, on the same layer, a shape of another special
    net (VPWR, VGND, or the other power clock);
  - every power-clocked instance has VPC on net VPC and VPCB on net VPCB, and its pin track
    lies on a met2 rail of that net (a cell in a row without rails is named).
Connectivity of the shapes to the pins is OpenROAD's `check_power_grid` (PSM-0040 in the log).

    python -m obpcell.checks.power_clocks special_shapes.txt
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

PC_NETS = ("VPC", "VPCB")


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str
    box: tuple[int, int, int, int]


@dataclass(frozen=True)
class PcPin:
    inst: str
    master: str
    pin: str
    net: str
    box: tuple[int, int, int, int]


@dataclass
class Dump:
    dbu: int = 1000
    nets: dict[str, tuple[str, int, int]] = field(default_factory=dict)   # name -> (sig type, iterms, bterms)
    shapes: list[Shape] = field(default_factory=list)
    pins: list[PcPin] = field(default_factory=list)


class DumpError(ValueError):
    pass


def read_dump(text: str) -> Dump:
    d = Dump()
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            if f[0] == "DBU":
                d.dbu = int(f[1])
            elif f[0] == "NET":
                d.nets[f[1]] = (f[2], int(f[3]), int(f[4]))
            elif f[0] == "SHAPE":
                d.shapes.append(Shape(f[1], f[2], tuple(int(v) for v in f[3:7])))
            elif f[0] == "PCPIN":
                d.pins.append(PcPin(f[1], f[2], f[3], f[4], tuple(int(v) for v in f[5:9])))
            else:
                raise DumpError(f"line {n}: unknown record {f[0]!r}")
        except (IndexError, ValueError) as e:
            raise DumpError(f"special-shape dump line {n}: {line!r}: {e}") from None
    return d


def _touch(a: tuple, b: tuple) -> bool:
    """Overlap or shared edge/corner of two boxes (x0, y0, x1, y1)."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _covers(outer: tuple, inner: tuple) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def _um(d: Dump, box: tuple) -> str:
    return "(" + ", ".join(f"{v / d.dbu:.3f}" for v in box) + ")"


def check(d: Dump, pc_nets: tuple[str, ...] = PC_NETS) -> list[str]:
    """Problems, each naming the net, layer, instance and location; empty = the power clocks
    are special nets of their own and every power-clocked pin sits on its rail."""
    out = []
    if not d.pins:
        return out if not any(n in d.nets for n in pc_nets) else [f"power-clock nets {pc_nets} but no power-clocked cell"]
    for n in pc_nets:
        if n not in d.nets:
            out.append(f"net {n} is not a special net")
            continue
        sig, _, bterms = d.nets[n]
        if sig != "POWER":
            out.append(f"net {n} has signal type {sig}, not POWER")
        if bterms != 1:
            out.append(f"net {n} has {bterms} block pins, not 1")
    mine = [s for s in d.shapes if s.net in pc_nets]
    for s in mine:
        for o in d.shapes:
            if o.net != s.net and o.layer == s.layer and _touch(s.box, o.box):
                out.append(f"{s.net} {s.layer} {_um(d, s.box)} touches {o.net} {o.layer} {_um(d, o.box)}")
    # each clash once (VPC-VPCB is seen from both sides)
    out = list(dict.fromkeys(out))
    rails = {n: [s.box for s in mine if s.net == n and s.layer == "met2"] for n in pc_nets}
    for p in d.pins:
        if p.net != p.pin:
            out.append(f"instance {p.inst} ({p.master}) pin {p.pin} is on net {p.net}")
        elif not any(_covers(r, p.box) for r in rails.get(p.pin, [])):
            out.append(f"instance {p.inst} ({p.master}) pin {p.pin} at {_um(d, p.box)} is on no {p.pin} met2 rail "
                       "(a row without power-clock tracks)")
    return out


def region_um(d: Dump, pc_nets: tuple[str, ...] = PC_NETS, margin_um: float = 2.0) -> tuple | None:
    """The box (um) around the power clocks' shapes and pins, for a picture; None without them."""
    boxes = [s.box for s in d.shapes if s.net in pc_nets] + [p.box for p in d.pins]
    if not boxes:
        return None
    m = round(margin_um * d.dbu)
    return tuple(v / d.dbu for v in (min(b[0] for b in boxes) - m, min(b[1] for b in boxes) - m,
                                     max(b[2] for b in boxes) + m, max(b[3] for b in boxes) + m))


def summary(d: Dump, pc_nets: tuple[str, ...] = PC_NETS) -> dict:
    """Counts for the block report."""
    mine = [s for s in d.shapes if s.net in pc_nets]
    return {"cells": len({p.inst for p in d.pins}),
            "masters": sorted({p.master for p in d.pins}),
            "rails_met2": sum(1 for s in mine if s.layer == "met2" and s.box[2] - s.box[0] > s.box[3] - s.box[1]
                              and s.box[2] - s.box[0] > 5 * d.dbu),
            "straps_met3": sum(1 for s in mine if s.layer == "met3" and s.box[3] - s.box[1] > 5 * d.dbu),
            "via2": sum(1 for s in mine if s.layer == "via2"),
            "problems": check(d, pc_nets)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dump", type=Path)
    a = ap.parse_args(argv)
    s = summary(read_dump(a.dump.read_text()))
    print(s)
    return 1 if s["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
