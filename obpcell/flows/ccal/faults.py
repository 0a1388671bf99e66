"""Planted faults on copies of a CCAL gate netlist (hand-written or Magic-extracted); each must
fail the functional check of the bench.

  cut_vp        VP cut: the header M1 (the pfet between VPC and VP, gated by VPCB) loses its
                VP terminal, so the pull-up network floats (ccal-study.md, section 8)
  swap_clocks   VPC and VPCB swapped at the subcircuit's ports (a cell wired to the wrong track)
  rewire_gate   one transistor's gate moved from one input to another (an input tied wrong:
                a NAND2 becomes an inverter of A; an XOR built wrong)
"""
from __future__ import annotations

import re
from pathlib import Path


class FaultError(ValueError):
    pass


def _subckt(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*$", text, re.I | re.M)
    if not m:
        raise FaultError(f"{cell}: no .subckt in the netlist")
    end = re.search(r"^\.ends\b", text[m.end():], re.I | re.M)
    if not end:
        raise FaultError(f"{cell}: .subckt without .ends")
    return m.start(), m.end() + end.start()


def _devices(body: str) -> list[tuple[int, list[str]]]:
    """(line index, fields) of each FET instance: X<name> d g s b <model> ..."""
    out = []
    for i, line in enumerate(body.splitlines()):
        f = line.split()
        if len(f) >= 6 and f[0][:1].upper() == "X" and re.match(r"sky130_fd_pr__[np]fet", f[5]):
            out.append((i, f))
    return out


def _base(node: str) -> str:
    """Magic names the pieces of an extracted net `NET.t0`, `NET.n1`: the net is `NET`."""
    return node.split(".")[0]


def _edit(text: str, cell: str, edit) -> str:
    a, b = _subckt(text, cell)
    body = text[a:b]
    lines = body.splitlines()
    edit(lines)
    return text[:a] + "\n".join(lines) + ("\n" if body.endswith("\n") else "") + text[b:]


def cut_vp(text: str, cell: str) -> str:
    """The first header (pfet, gate on VPCB, one end on VPC) gets its other end on a new node."""
    def edit(lines):
        for i, f in _devices("\n".join(lines)):
            if "pfet" in f[5] and _base(f[2]) == "VPCB" and "VPC" in (_base(f[1]), _base(f[3])):
                j = 3 if _base(f[1]) == "VPC" else 1
                f[j] = f"{f[j]}_cut"
                lines[i] = " ".join(f)
                return
        raise FaultError(f"{cell}: no header pfet (gate VPCB, one end on VPC) to cut")
    return _edit(text, cell, edit)


def swap_clocks(text: str, cell: str) -> str:
    def edit(lines):
        head = lines[0].split()
        if "VPC" not in head or "VPCB" not in head:
            raise FaultError(f"{cell}: no VPC/VPCB ports to swap")
        i, j = head.index("VPC"), head.index("VPCB")
        head[i], head[j] = head[j], head[i]
        lines[0] = " ".join(head)
    return _edit(text, cell, edit)


def rewire_gate(text: str, cell: str, old: str, new: str, kind: str = "nfet") -> str:
    """The first `kind` transistor gated by input `old` is gated by `new` instead."""
    def edit(lines):
        for i, f in _devices("\n".join(lines)):
            if kind in f[5] and _base(f[2]) == old:
                f[2] = new
                lines[i] = " ".join(f)
                return
        raise FaultError(f"{cell}: no {kind} gated by {old}")
    return _edit(text, cell, edit)


def write_copy(src: Path, dest: Path, text: str) -> Path:
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(f"* planted fault on a copy of {src.name}\n" + text)
    return dest.resolve()
