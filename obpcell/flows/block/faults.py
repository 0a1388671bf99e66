"""Planted faults for the block's checks, made on copies (tests only).

- a LEF with one signal pin's rectangles moved (the router then connects where the cell
  has no pin: LVS of the block must fail, and the LEF check must name the pin);
- a block GDS with a met1 shape placed 0.10 um beside a routed met1 wire (met1.2 is 0.14);
- a block GDS with VPC and VPCB swapped at one power-clock row's feed (LVS must fail).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

MET1 = (68, 20)
VIA2 = (69, 44)


class FaultError(RuntimeError):
    pass


def move_lef_pin(lef: str, macro: str, pin: str, dx_um: float, dy_um: float = 0.0) -> str:
    """The LEF text with every RECT of `macro`'s `pin` shifted by (dx, dy) um."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}\n", lef, re.M | re.S)
    if not m:
        raise FaultError(f"no MACRO {macro} in the LEF")
    body = m.group(0)
    p = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}\n", body, re.M | re.S)
    if not p:
        raise FaultError(f"no PIN {pin} in MACRO {macro}")

    def shift(r: re.Match) -> str:
        x1, y1, x2, y2 = (float(v) for v in r.group(1).split())
        return f"RECT {x1 + dx_um:.3f} {y1 + dy_um:.3f} {x2 + dx_um:.3f} {y2 + dy_um:.3f} ;"
    new_pin, n = re.subn(r"RECT ([-\d. ]+?) ;", shift, p.group(0))
    if n == 0:
        raise FaultError(f"PIN {pin} of {macro} has no RECT")
    new_body = body[:p.start()] + new_pin + body[p.end():]
    return lef[:m.start()] + new_body + lef[m.end():]


def plant_met1_gap(gds: Path, top: str, out: Path, gap_nm: int = 100, w_nm: int = 140,
                   l_nm: int = 600) -> db.DBox:
    """Copy `gds` to `out` with a met1 bar `gap_nm` beside a routed met1 wire of the top
    cell, in a spot where it is closer than the rule to nothing else; returns the bar (um)."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    li = ly.find_layer(*MET1)
    if t is None or li is None:
        raise FaultError(f"{gds}: no cell {top} or no met1")
    all_met1 = db.Region(t.begin_shapes_rec(li)).merged()
    for wire in sorted(db.Region(t.shapes(li)).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b = wire.bbox()
        for bar in (db.Box(b.left, b.top + gap_nm, b.left + l_nm, b.top + gap_nm + w_nm),
                    db.Box(b.left, b.bottom - gap_nm - w_nm, b.left + l_nm, b.bottom - gap_nm),
                    db.Box(b.right + gap_nm, b.bottom, b.right + gap_nm + w_nm, b.bottom + l_nm),
                    db.Box(b.left - gap_nm - w_nm, b.bottom, b.left - gap_nm, b.bottom + l_nm)):
            halo = db.Region(bar.enlarged(300, 300))
            near = all_met1 & halo
            free = (db.Region(bar) & all_met1).is_empty()
            # the wire's bbox corner may be empty (an L-shaped wire): the bar must face real metal
            facing = not (db.Region(bar.enlarged(gap_nm + 1, gap_nm + 1)) & db.Region(wire)).is_empty()
            if free and facing and (near - db.Region(wire)).is_empty() and bar.inside(t.bbox()):
                t.shapes(li).insert(bar)
                ly.write(str(out))
                return bar.to_dtype(ly.dbu)
    raise FaultError(f"{gds}: found no free spot beside a routed met1 wire")


def swap_pc_feed(gds: Path, top: str, out: Path, dump, insts: set[str] | None = None) -> tuple[float, float]:
    """Copy `gds` to `out` with VPC and VPCB swapped at the feed of one power-clock row (the
    lowest with both rails under both met3 straps: each strap ends at its own net's top rail, so
    in the highest row one moved via would leave its strap and land on whatever signal wire runs
    above it; with `insts`, the lowest such row holding one of these instances; FaultError if no
    row qualifies): the via2 between the VPC strap and that row's VPC rail
    moved onto the row's VPCB rail (still under the VPC strap), and the VPCB strap's onto the VPC
    rail. Nothing is shorted and every shape keeps its rules, so only LVS can see it: the row's
    cells get their clocks the wrong way round (tests/test_block_b_sim.py reads it back from the
    extraction). `dump` is the block's `power_clocks.Dump`; returns the two rails' centres (um)."""
    pins = {}
    for p in dump.pins:
        pins.setdefault(p.inst, {})[p.pin] = p.box
    straps = {s.net: s.box for s in dump.shapes
              if s.net in ("VPC", "VPCB") and s.layer == "met3" and s.box[3] - s.box[1] > 5 * dump.dbu}
    if set(straps) != {"VPC", "VPCB"}:
        raise FaultError(f"{gds}: no met3 strap for VPC and VPCB in the dump")
    # each row's two rail centres; the row must lie under both straps with a via's reach to spare
    reach = dump.dbu // 2
    rows = sorted({(sum(b["VPC"][1::2]) // 2, sum(b["VPCB"][1::2]) // 2) for i, b in pins.items()
                   if insts is None or i in insts})
    inside = [r for r in rows if all(box[1] + reach <= y <= box[3] - reach for box in straps.values() for y in r)]
    if not inside:
        raise FaultError(f"{gds}: no power-clock row lies under both met3 straps (rails {rows}, straps {straps})")
    y_pc, y_pcb = inside[0]
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    if t is None:
        raise FaultError(f"{gds}: no cell {top}")
    s_um = 1.0 / ly.dbu * (1.0 / dump.dbu)        # dump units -> layout units
    moves = {"VPC": (y_pc, y_pcb - y_pc), "VPCB": (y_pcb, y_pc - y_pcb)}
    moved = {"VPC": 0, "VPCB": 0}
    li = ly.find_layer(*VIA2)
    for i in list(t.each_inst()):
        c = ly.cell(i.cell_index)
        # the DEF reader's via cells (the routing's and the special wires'), not the row cells
        if c.name.startswith("obpcell__") or li is None or c.shapes(li).is_empty():
            continue
        d = i.trans.disp
        for net, (y, dy) in moves.items():
            x0, _, x1, _ = straps[net]
            if x0 * s_um <= d.x <= x1 * s_um and abs(d.y - y * s_um) <= 0.25 / ly.dbu:
                i.transform(db.Trans(0, round(dy * s_um)))
                moved[net] += 1
    if not all(moved.values()):
        raise FaultError(f"{gds}: found no feed via2 to move ({moved})")
    ly.write(str(out))
    return y_pc / dump.dbu, y_pcb / dump.dbu
