"""Consistency of the ORFS platform (flow/platform/obpcell) with the cell library.

ORFS takes cell and pin names from config.mk and the Yosys map files as plain text; a
misspelt name shows up late (or never: a dont_use entry that names nothing is silently
ignored). This reads them and checks each against `CELLS`.
"""
from __future__ import annotations

import re
from pathlib import Path

from obpcell.cells.library import CELLS, CellSpec
from obpcell.flows.block.flow import PLATFORM_DIR, platform_config

# config.mk variables that name "cell pin ..." or a list of cells
CELL_AND_PINS = ("TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS")
CELL_LISTS = ("DONT_USE_CELLS", "FILL_CELLS", "CTS_BUF_LIST", "ABC_DRIVER_CELL", "TAP_CELL_NAME")
PHYSICAL = ("tap", "fill", "decap")

_INST = re.compile(r"^\s*(obpcell__\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)


def _pins(s: CellSpec) -> set[str]:
    return {p.name for p in s.signal_pins}


def check_config(cfg: dict[str, str], cells: dict[str, CellSpec] | None = None) -> list[str]:
    """Problems with the cells config.mk names: unknown cells or pins, physical cells not
    dont_use, a CTS buffer that is not a one-input buffer."""
    cells = cells or CELLS
    out = []
    for var in CELL_AND_PINS:
        if not cfg.get(var):
            continue
        name, *pins = cfg[var].split()
        if name not in cells:
            out.append(f"{var}: no cell {name}")
            continue
        out += [f"{var}: {name} has no pin {p}" for p in pins if p not in _pins(cells[name])]
    for var in CELL_LISTS:
        out += [f"{var}: no cell {n}" for n in cfg.get(var, "").split() if n not in cells]
    dont_use = set(cfg.get("DONT_USE_CELLS", "").split())
    out += [f"DONT_USE_CELLS: physical cell {n} may be used for logic" for n, s in cells.items()
            if s.kind in PHYSICAL and n not in dont_use]
    for n in cfg.get("CTS_BUF_LIST", "").split():
        s = cells.get(n)
        if s is not None and set(s.function.values()) != {p.name for p in s.signal_pins if p.direction == "INPUT"}:
            out.append(f"CTS_BUF_LIST: {n} is not a buffer (function {s.function})")
    return out


def check_post_route_fill(cfg: dict[str, str], lef: str) -> list[str]:
    """ORFS places FILL_CELLS after detailed routing: a fill cell with met1 besides its rails
    (an OBS on met1, or a signal pin) would short or crowd the routed wires above it."""
    out = []
    for n in cfg.get("FILL_CELLS", "").split():
        m = re.search(rf"^MACRO {re.escape(n)}\n(.*?)^END {re.escape(n)}\n", lef, re.M | re.S)
        if not m:
            out.append(f"FILL_CELLS: no MACRO {n} in the LEF")
            continue
        obs = m.group(1).split("\n  OBS", 1)
        if len(obs) == 2 and re.search(r"LAYER met1 ;", obs[1]):
            out.append(f"FILL_CELLS: {n} has met1 besides its rails (ORFS fills after routing)")
    return out


def check_map(text: str, cells: dict[str, CellSpec] | None = None, what: str = "map") -> list[str]:
    """Problems with the cells a Yosys techmap file instantiates: unknown cell or pin."""
    cells = cells or CELLS
    out = []
    for m in _INST.finditer(text):
        name = m.group(1)
        if name not in cells:
            out.append(f"{what}: no cell {name}")
            continue
        for pin in re.findall(r"\.(\w+)\s*\(", m.group(3)):
            if pin not in _pins(cells[name]):
                out.append(f"{what}: {name} has no pin {pin}")
    return out


def check_platform(platform_dir: Path = PLATFORM_DIR) -> list[str]:
    cfg = platform_config(platform_dir)
    out = check_config(cfg) + check_post_route_fill(cfg, Path(cfg["SC_LEF"]).read_text())
    latch = cfg.get("LATCH_MAP_FILE")
    if latch:
        out += check_map(Path(latch).read_text(), what=Path(latch).name)
    return out
