"""LEF abstract against the GDS: every LEF pin shape must lie on the same-named labelled shape.

    python -m obpcell.checks.lefcheck LIB.lef LIB.gds
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from obpcell.rules import layer

# LEF layer -> (drawing layer whose shape the pin must lie on, label layer)
PIN_LAYERS = {"li1": ("li1", "li1.label"), "met1": ("met1", "met1.label"),
              "met2": ("met2", "met2.label"), "nwell": ("nwell", "nwell.label"),
              "pwell": ("pwell.pin", "pwell.label")}


@dataclass(frozen=True)
class LefPin:
    macro: str
    pin: str
    layer: str
    rect_um: tuple[float, float, float, float]


def parse_lef_pins(text: str) -> list[LefPin]:
    out, macro, pin, lay = [], None, None, None
    for raw in text.splitlines():
        line = raw.strip()
        if m := re.match(r"MACRO\s+(\S+)", line):
            macro, pin = m.group(1), None
        elif m := re.match(r"PIN\s+(\S+)", line):
            pin = m.group(1)
        elif line.startswith("OBS"):
            pin = None
        elif m := re.match(r"LAYER\s+(\S+)\s*;", line):
            lay = m.group(1)
        elif (m := re.match(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)) and pin and macro:
            out.append(LefPin(macro, pin, lay, tuple(float(v) for v in m.groups())))
        elif m := re.match(r"END\s+(\S+)", line):
            if m.group(1) == pin:
                pin = None
    return out


def check(lef_text: str, layout: db.Layout) -> list[str]:
    """Problems found; empty when every pin rectangle lies on its labelled shape."""
    problems = []
    dbu = layout.dbu
    for p in parse_lef_pins(lef_text):
        if p.layer not in PIN_LAYERS:
            problems.append(f"{p.macro}/{p.pin}: LEF layer {p.layer} has no GDS counterpart")
            continue
        if not layout.has_cell(p.macro):
            problems.append(f"{p.macro}: no such cell in the GDS")
            continue
        cell = layout.cell(p.macro)
        draw_name, label_name = PIN_LAYERS[p.layer]
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer(draw_name)))).merged()
        labels = _labels(layout, cell, label_name, p.pin)
        if not labels:
            problems.append(f"{p.macro}/{p.pin}: no label '{p.pin}' on {label_name} in the GDS")
            continue
        on_label = db.Region()
        for pt in labels:
            on_label += shapes.interacting(db.Region(db.Box(pt, pt).enlarged(1, 1)))
        x1, y1, x2, y2 = (round(v / dbu) for v in p.rect_um)
        rect = db.Region(db.Box(x1, y1, x2, y2))
        if not (rect - on_label).is_empty():
            problems.append(f"{p.macro}/{p.pin}: LEF rect {p.rect_um} on {p.layer} is not on the shape "
                            f"labelled {p.pin}")
    return problems


def _labels(layout: db.Layout, cell: db.Cell, label_name: str, text: str) -> list[db.Point]:
    it = cell.begin_shapes_rec(layout.layer(*layer(label_name)))
    pts = []
    while not it.at_end():
        s = it.shape()
        if s.is_text() and s.text_string == text:
            pts.append(it.trans() * s.text_pos)
        it.next()
    return pts


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lef", type=Path)
    ap.add_argument("gds", type=Path)
    a = ap.parse_args(argv)
    layout = db.Layout()
    layout.read(str(a.gds))
    problems = check(a.lef.read_text(), layout)
    for pr in problems:
        print(pr)
    n = len(parse_lef_pins(a.lef.read_text()))
    print(f"lefcheck: {n} pin rectangles, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
