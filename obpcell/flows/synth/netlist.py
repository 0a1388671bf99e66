"""A mapped netlist as Yosys writes it (`write_verilog -noattr -noexpr`): its cell instances,
and the check that each one is a usable cell of the library and has a Verilog model.

The check runs before any proof or simulation, so a netlist naming a foreign cell stops
with the cell, the instance and the line instead of a tool's unresolved-module message.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from obpcell.flows.synth.cells import LibraryCells

_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
_INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    line: int


def instances(text: str) -> list[Instance]:
    out = []
    for m in _INSTANCE.finditer(text):
        if m.group(1) not in _KEYWORDS:
            out.append(Instance(m.group(1).lstrip("\\"), m.group(2), text.count("\n", 0, m.start()) + 1))
    return out


def model_modules(models: tuple[Path, ...]) -> set[str]:
    """Module names defined in the Verilog model files."""
    names = set()
    for m in models:
        names |= set(re.findall(r"^\s*module\s+([A-Za-z_][\w$]*)", Path(m).read_text(errors="replace"), re.M))
    return names


def check_cells(netlist: Path, cells: LibraryCells, models: set[str]) -> list[Instance]:
    """The netlist's instances; NetlistError naming the first cell that is not in the Liberty,
    is on the dont_use list (ties excepted) or has no Verilog model."""
    insts = instances(Path(netlist).read_text())
    lib = cells.liberty.name
    for i in insts:
        where = f"instance {i.name} at {Path(netlist).name}:{i.line}"
        info = cells.cells.get(i.cell)
        if info is None:
            raise NetlistError(f"cell {i.cell} ({where}) is not in the Liberty {lib}")
        if info.kind not in ("logic", "tie"):
            raise NetlistError(f"cell {i.cell} ({where}) is a {info.kind} cell of {lib} ({info.why}); "
                               "a mapped netlist must not use it")
        if i.cell not in models:
            raise NetlistError(f"cell {i.cell} ({where}) has no Verilog model in the library's model files")
    return insts
