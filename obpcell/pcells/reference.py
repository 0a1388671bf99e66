"""Reference netlists written from PCell parameters, never from the layout.

These are the schematics that a PCell instance's Magic extraction is compared with in
LVS, in the X-style with w/l in um that netgen's kit set-up pairs with Magic's output.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from obpcell.pcells.fet import FetParams, node_terminal


def fet_nodes(p: FetParams) -> list[str]:
    """Net name of each S/D region, left to right; uncontacted shared ends are internal nets."""
    names = []
    for k in range(p.nf + 1):
        shared = (k == 0 and p.share_left) or (k == p.nf and p.share_right)
        names.append(f"{node_terminal(k)}_end{k}" if shared else node_terminal(k))
    return names


def fet_ports(p: FetParams) -> list[str]:
    nodes = set(fet_nodes(p))
    return [t for t in ("D", "G", "S") if t in nodes or t == "G"] + ["B"]


def fet_reference_spice(cell: str, p: FetParams) -> str:
    nodes = fet_nodes(p)
    lines = [f"* reference for {cell}: {p.model} w={p.w / 1000:g} l={p.l / 1000:g} nf={p.nf}",
             f".subckt {cell} {' '.join(fet_ports(p))}"]
    for i in range(p.nf):
        a, b = nodes[i], nodes[i + 1]
        d, s = (a, b) if node_terminal(i) == "D" else (b, a)
        lines.append(f"XM{i} {d} G {s} B {p.model} w={p.w / 1000:g} l={p.l / 1000:g}")
    lines += [".ends", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float


_X = re.compile(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)(.*)$", re.I)


def extracted_devices(spice_text: str) -> list[Device]:
    """Transistors of a Magic-extracted netlist with their w and l (um), for a direct check
    of W, L and finger count beside netgen's verdict."""
    out = []
    for line in spice_text.splitlines():
        m = _X.match(line.strip())
        if not m:
            continue
        props = dict(re.findall(r"(\w+)=([^\s]+)", m.group(2)))
        out.append(Device(m.group(1), float(props["w"]), float(props["l"])))
    return out
