"""The block's LVS reference: the routed Verilog (with power pins, taps and fill) turned
into a SPICE subcircuit of cell instances, preceded by the hand-written cell schematics.

Nothing here comes from the layout: the connections are OpenROAD's netlist, the cell
contents are `schematics/*.spice`. Port order of each instance follows its schematic.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from obpcell import REPO_ROOT

_MODULE = re.compile(r"^\s*module\s+(\S+)\s*\((.*?)\)\s*;(.*?)^\s*endmodule", re.S | re.M)
_INST = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*)\)\s*$", re.S)
_CONN = re.compile(r"\.(\\\S+\s|\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
_KEYWORDS = {"input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}


class LvsNetlistError(ValueError):
    pass


@dataclass(frozen=True)
class VInstance:
    master: str
    name: str
    conns: dict[str, str]    # pin -> net ("" = unconnected)


@dataclass(frozen=True)
class VModule:
    name: str
    ports: list[str]
    instances: list[VInstance]


def _ident(s: str) -> str:
    s = s.strip()
    return s[1:].strip() if s.startswith("\\") else s


def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", "", re.sub(r"//[^\n]*", "", text), flags=re.S)


def parse_verilog(text: str, top: str) -> VModule:
    """The structural module `top` of a gate-level netlist as OpenROAD writes it."""
    for m in _MODULE.finditer(_strip_comments(text)):
        if m.group(1) != top:
            continue
        ports = [_ident(p) for p in m.group(2).split(",") if p.strip()]
        insts = []
        for stmt in m.group(3).split(";"):
            stmt = stmt.strip()
            if not stmt or stmt.split()[0] in _KEYWORDS:
                continue
            im = _INST.match(stmt)
            if not im:
                raise LvsNetlistError(f"{top}: cannot read statement {stmt[:80]!r}")
            conns = {_ident(p): _ident(n) for p, n in _CONN.findall(im.group(3))}
            insts.append(VInstance(im.group(1), _ident(im.group(2)), conns))
        return VModule(top, ports, insts)
    raise LvsNetlistError(f"no module {top} in the Verilog")


def subckt_ports(spice: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice, re.I | re.M)
    if not m:
        raise LvsNetlistError(f"no .subckt {cell} in its schematic")
    return m.group(1).split()


def cell_subckts(masters, folder: Path, top: str, error=LvsNetlistError,
                 kind: str = "schematic") -> tuple[list[str], dict[str, list[str]]]:
    """Every master's subcircuit file <folder>/<master>.spice, in name order, and its port
    order; a missing file raises `error` naming the block, the master and the path."""
    texts, ports_of = [], {}
    for m in sorted(set(masters)):
        path = Path(folder) / f"{m}.spice"
        if not path.is_file():
            raise error(f"{top}: no {kind} for {m} at {path}")
        text = path.read_text()
        ports_of[m] = subckt_ports(text, m)
        texts.append(text)
    return texts, ports_of


def spice_netlist(mod: VModule, schematics_dir: Path) -> str:
    """Schematics of every master used, then `.subckt top ports` with one X line per
    instance. A schematic pin the Verilog leaves unconnected is an error naming the
    instance (it would otherwise float silently and LVS would compare a different circuit)."""
    texts, ports_of = cell_subckts((i.master for i in mod.instances), schematics_dir, mod.name)
    parts = [f"* LVS reference of {mod.name}: routed Verilog + hand-written cell schematics\n"]
    parts += [t.rstrip() + "\n" for t in texts]
    lines = [f".subckt {mod.name} {' '.join(mod.ports)}"]
    for i in sorted(mod.instances, key=lambda i: i.name):
        nets = []
        for p in ports_of[i.master]:
            net = i.conns.get(p, "")
            if not net:
                raise LvsNetlistError(f"{mod.name}: instance {i.name} ({i.master}) pin {p} is not connected "
                                      "in the routed Verilog")
            nets.append(net)
        lines.append(f"X{i.name} {' '.join(nets)} {i.master}")
    lines.append(f".ends {mod.name}")
    parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="LVS reference SPICE from a routed Verilog netlist")
    ap.add_argument("verilog", type=Path)
    ap.add_argument("top")
    ap.add_argument("out", type=Path)
    ap.add_argument("--schematics", type=Path, default=REPO_ROOT / "schematics")
    a = ap.parse_args(argv)
    a.out.write_text(spice_netlist(parse_verilog(a.verilog.read_text(), a.top), a.schematics))
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
