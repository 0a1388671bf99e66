"""Where the machine's tools and the kit's decks lie, read from the environment.

The kit must be given by $PDK_ROOT (and $PDK, default sky130A); nothing is looked up
in a home directory, so a missing kit fails loudly here instead of deep in a tool.
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path


class ToolSetupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    pdk: str

    @property
    def tech(self) -> Path:
        return self.pdk_root / self.pdk / "libs.tech"

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.pdk}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.pdk}_setup.tcl"

    @property
    def klayout_mr_deck(self) -> Path:
        return self.tech / "klayout" / "drc" / f"{self.pdk}_mr.drc"

    @property
    def klayout_lydrc_deck(self) -> Path:
        return self.tech / "klayout" / "drc" / f"{self.pdk}.lydrc"

    @property
    def tech_lef(self) -> Path:
        return self.pdk_root / self.pdk / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"

    @property
    def spice_lib(self) -> Path:
        return self.tech / "combined" / "sky130.lib.spice"

    def env(self) -> dict[str, str]:
        """Environment for tool subprocesses: the magicrc needs PDK_ROOT and PDK exported."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(self.pdk_root)
        e["PDK"] = self.pdk
        return e


def kit() -> Kit:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolSetupError("PDK_ROOT is not set: export it to the folder that holds sky130A")
    k = Kit(Path(root), os.environ.get("PDK", "sky130A"))
    if not k.magicrc.is_file():
        raise ToolSetupError(f"no Magic rc file at {k.magicrc}: is PDK_ROOT/PDK right?")
    return k


def executable(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ToolSetupError(f"'{name}' is not on PATH")
    return path
