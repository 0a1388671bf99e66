"""A cell library as synthesis sees it: a Liberty and the cells' Verilog models.

Simulation and the SAT proof both read the Verilog models, but not always the same files:
Icarus needs the kit's primitives.v (UDPs) and a unit delay, Yosys cannot read UDPs and
rejects a delay on a module instance, so the defines differ. Switching the flow from the
kit to obpcell is the choice of one of these descriptions.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from obpcell.signoff.tools import kit
from obpcell import REPO_ROOT, spec

ROOT = REPO_ROOT
KIT_LIB = "sky130_fd_sc_hd"
OBP_LIB = "obpcell"
CORNER = spec.corner_name("flows.timing_corner")     # the Liberty both libraries are mapped and timed with


@dataclass(frozen=True)
class CellLibrary:
    name: str
    liberty: Path
    sim_models: tuple[Path, ...]          # Icarus sources, in order
    sim_defines: tuple[str, ...]
    sat_models: tuple[Path, ...]          # Yosys sources
    sat_defines: tuple[str, ...]


def kit_hd(corner: str = CORNER) -> CellLibrary:
    ref = kit().pdk_root / kit().pdk / "libs.ref" / KIT_LIB
    models = ref / "verilog" / f"{KIT_LIB}.v"
    return CellLibrary(KIT_LIB, ref / "lib" / f"{KIT_LIB}__{corner}.lib",
                       (ref / "verilog" / "primitives.v", models), ("FUNCTIONAL", "UNIT_DELAY=#1"),
                       (models,), ("FUNCTIONAL", "UNIT_DELAY="))


def obpcell(corner: str = CORNER, lib_dir: Path = ROOT / "lib") -> CellLibrary:
    models = Path(lib_dir) / f"{OBP_LIB}.v"
    return CellLibrary(OBP_LIB, Path(lib_dir) / f"{OBP_LIB}__{corner}.lib", (models,), (), (models,), ())


LIBRARIES = {KIT_LIB: kit_hd, OBP_LIB: obpcell}


def by_name(name: str) -> CellLibrary:
    if name not in LIBRARIES:
        raise KeyError(f"unknown cell library '{name}'; known: {', '.join(LIBRARIES)}")
    return LIBRARIES[name]()
