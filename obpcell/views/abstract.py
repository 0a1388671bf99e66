"""LEF, Verilog and CDL views, written from the same cell description as the GDS.

Output is deterministic (sorted, fixed number formats) so that the committed views can be
compared byte for byte with what a build writes.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.cells.library import CellSpec, devices
from obpcell.geometry import Geometry
from obpcell.rules import DBU_UM
from obpcell.template import SITE_NAME, RowTemplate


def _um(v: int) -> str:
    return f"{v * DBU_UM:.3f}"


def _rect(b: db.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _rects(region: db.Region) -> list[db.Box]:
    """Rectangles covering a Manhattan region, in a fixed order."""
    out = []
    for p in region.merged().each():
        for tz in p.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            out.append(tz.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def labelled_region(g: Geometry, layer_name: str, text: str) -> db.Region:
    """The merged shape of `layer_name` under the label `text`."""
    lab = next((l for l in g.labels if l.text == text and l.layer == layer_name), None)
    if lab is None:
        return db.Region()
    merged = g.region(layer_name).merged()
    return merged.interacting(db.Region(db.Box(lab.box.center(), lab.box.center()).enlarged(1, 1)))


@dataclass(frozen=True)
class PinShapes:
    name: str
    layer: str
    rects: tuple[db.Box, ...]


def pin_shapes(spec: CellSpec, g: Geometry, width: int, t: RowTemplate) -> list[PinShapes]:
    out = []
    for pin in spec.pins:
        if pin.name in ("VPWR", "VGND"):
            out.append(PinShapes(pin.name, "met1", tuple(g.net_boxes(pin.name, "met1")[:1])))
        elif pin.name == "VPB":
            out.append(PinShapes(pin.name, "nwell", (db.Box(0, t.well_y, width, t.height),)))
        elif pin.name == "VNB":
            out.append(PinShapes(pin.name, "pwell", (db.Box(0, 0, width, t.well_y),)))
        elif pin.name in ("VPC", "VPCB"):    # a CCAL cell's power clocks: the met2 track
            out.append(PinShapes(pin.name, "met2", tuple(_rects(labelled_region(g, "met2", pin.name)))))
        else:
            out.append(PinShapes(pin.name, "li1", tuple(_rects(labelled_region(g, "li1", pin.name)))))
    return out


# ------------------------------------------------------------------ antenna data
# conductor -> (cut, conductor) pairs that the cut joins; "sd" is diffusion outside the gates
CONNECTIONS = (("li1", "mcon", "met1"), ("li1", "licon1", "poly"), ("li1", "licon1", "sd"))


def conductors(g: Geometry) -> dict[str, db.Region]:
    """Merged conductor regions of a cell; diffusion is split by poly into sources and drains."""
    out = {n: g.region(n).merged() for n in ("li1", "met1", "poly")}
    out["sd"] = (g.region("diff") - g.region("poly")).merged()
    return out


def trace_net(g: Geometry, start: dict[str, db.Region]) -> dict[str, db.Region]:
    """Every conductor shape connected to `start` through the cell's own cuts (flood fill)."""
    cond = conductors(g)
    net = {n: cond[n].interacting(start.get(n, db.Region())) for n in cond}
    while True:
        size = sum(r.count() for r in net.values())
        for a, cut, b in CONNECTIONS:
            for x, y in ((a, b), (b, a)):
                cuts = g.region(cut).interacting(net[x])
                net[y] = cond[y].interacting(cuts) + net[y]
                net[y].merge()
        if sum(r.count() for r in net.values()) == size:
            return net


def pin_net(g: Geometry, pin: str) -> dict[str, db.Region]:
    return trace_net(g, {"li1": labelled_region(g, "li1", pin)})


def gate_area_um2(g: Geometry, pin: str) -> float:
    """Poly over diffusion on the pin's net: the gate oxide a long wire charges."""
    return (pin_net(g, pin)["poly"] & g.region("diff")).area() * DBU_UM ** 2


def diff_area_um2(g: Geometry, pin: str) -> float:
    """Source/drain diffusion on the pin's net: the junctions that discharge it."""
    return pin_net(g, pin)["sd"].area() * DBU_UM ** 2


def antenna_lines(direction: str, g: Geometry, pin: str) -> list[str]:
    if direction == "INPUT":
        return [f"    ANTENNAGATEAREA {gate_area_um2(g, pin):.6f} ;"]
    if direction == "OUTPUT":
        return [f"    ANTENNADIFFAREA {diff_area_um2(g, pin):.6f} ;"]
    return []


def lef_site(t: RowTemplate) -> str:
    return (f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(t.site_w)} BY {_um(t.height)} ;\nEND {SITE_NAME}\n")


def lef_macro(spec: CellSpec, g: Geometry, width: int, t: RowTemplate) -> str:
    lines = [f"MACRO {spec.name}", f"  CLASS {spec.lef_class} ;", f"  FOREIGN {spec.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(width)} BY {_um(t.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    pins = pin_shapes(spec, g, width, t)
    for ps in pins:
        pin = next(p for p in spec.pins if p.name == ps.name)
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use == "SIGNAL":
            lines += antenna_lines(pin.direction, g, pin.name)
        if pin.name in ("VPWR", "VGND", "VPC", "VPCB"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {ps.layer} ;"]
        lines += [f"        {_rect(b)}" for b in ps.rects]
        lines += ["    END", f"  END {pin.name}"]
    pin_li = db.Region([b for ps in pins if ps.layer == "li1" for b in ps.rects])
    rails = db.Region([b for ps in pins if ps.layer == "met1" for b in ps.rects])
    # the router lands its own mcons on the li1 pins: it must see the cell's mcons too (and a
    # CCAL cell's vias under its met2 power-clock pins)
    obs = {"li1": g.region("li1") - pin_li, "mcon": g.region("mcon"), "met1": g.region("met1") - rails,
           "via": g.region("via")}
    lines.append("  OBS")
    for lname in ("li1", "mcon", "met1", "via"):
        rects = _rects(obs[lname])
        if rects:
            lines.append(f"    LAYER {lname} ;")
            lines += [f"      {_rect(b)}" for b in rects]
    lines += ["  END", f"END {spec.name}"]
    return "\n".join(lines) + "\n"


def lef_library(cells: list[tuple[CellSpec, Geometry, int]], t: RowTemplate) -> str:
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
            "END UNITS", ""]
    body = [lef_site(t)] + [lef_macro(s, g, w, t) for s, g, w in cells]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def verilog_expr(expr: str) -> str:
    return {"1": "1'b1", "0": "1'b0"}.get(expr, expr.replace("!", "~"))


def verilog_module(spec: CellSpec) -> str:
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    pwr = [p for p in spec.pins if p.use != "SIGNAL"]
    ports = ", ".join(p.name for p in sig)
    lines = [f"module {spec.name} ({ports}"]
    lines += ["`ifdef USE_POWER_PINS", f"    {', ' if sig else ''}{', '.join(p.name for p in pwr)}", "`endif", ");"]
    for p in sig:
        lines.append(f"    {p.direction.lower()} {p.name};")
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {p.name};" for p in pwr] + ["`endif"]
    for out, expr in sorted(spec.function.items()):
        lines.append(f"    assign {out} = {verilog_expr(expr)};")
    if spec.sequential is not None:
        lines += _sequential_body(spec)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _clear_edge(clear: str) -> tuple[str, str]:
    """(edge, pin) on which an active clear starts: "!RESET_B" -> negedge RESET_B."""
    pin = clear.lstrip("!")
    return ("negedge" if clear.startswith("!") else "posedge"), pin


def _sequential_body(spec: CellSpec) -> list[str]:
    """The state IQ as Liberty's ff / latch group says it, Q = IQ, and a specify block with
    the delay paths and zero-limit timing checks (an SDF from the Liberty fills them in)."""
    seq = spec.sequential
    data = [p.name for p in spec.signal_pins if p.direction == "INPUT" and p.name != seq.clock
            and (seq.clear is None or p.name != _clear_edge(seq.clear)[1])]
    nxt = verilog_expr(seq.next_state)
    out = ["    reg IQ;"]
    spec_lines = ["    specify"]
    if seq.kind == "ff":
        if seq.clear is not None:
            edge, pin = _clear_edge(seq.clear)
            out += [f"    always @(posedge {seq.clock} or {edge} {pin})",
                    f"        if ({verilog_expr(seq.clear)}) IQ <= 1'b0;", f"        else IQ <= {nxt};"]
            spec_lines += [f"        ({edge} {pin} => (Q +: 1'b0)) = (0, 0);",
                           f"        $recovery(posedge {pin}, posedge {seq.clock}, 0);",
                           f"        $removal(posedge {pin}, posedge {seq.clock}, 0);"]
        else:
            out += [f"    always @(posedge {seq.clock}) IQ <= {nxt};"]
        spec_lines += [f"        (posedge {seq.clock} => (Q +: IQ)) = (0, 0);"]
    else:
        out += [f"    always @* if ({seq.clock}) IQ = {nxt};"]
        spec_lines += [f"        (posedge {seq.clock} => (Q +: IQ)) = (0, 0);"]
        spec_lines += [f"        ({d} => Q) = (0, 0);" for d in data]
    edge = "posedge" if seq.kind == "ff" else "negedge"      # a latch closes on the falling enable
    for d in data:
        spec_lines += [f"        $setup({d}, {edge} {seq.clock}, 0);", f"        $hold({edge} {seq.clock}, {d}, 0);"]
    spec_lines += [f"        $width(posedge {seq.clock}, 0);", f"        $width(negedge {seq.clock}, 0);", "    endspecify"]
    return out + ["    assign Q = IQ;"] + spec_lines


def verilog_library(specs: list[CellSpec]) -> str:
    return "// obpcell behavioural models, written from the cell descriptions\n`timescale 1ns / 1ps\n\n" + \
        "\n".join(verilog_module(s) for s in specs)


def cdl_subckt(spec: CellSpec) -> str:
    lines = [f".SUBCKT {spec.name} {' '.join(p.name for p in spec.pins)}"]
    for d in devices(spec):
        lines.append(f"M{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.w_um:g}u L={d.l_um:g}u")
    lines.append(f".ENDS {spec.name}")
    return "\n".join(lines) + "\n"


def cdl_library(specs: list[CellSpec]) -> str:
    return "* obpcell CDL, written from the cell descriptions\n\n" + "\n".join(cdl_subckt(s) for s in specs)
