"""A FET-only copy of the kit's combined model library, made at run time.

Loading `combined/sky130.lib.spice` takes about 5 s per ngspice session; a library holding
only the FET models our cells use loads in 0.2 s and gives the same results
(../shared/notes/sim-route-tools.md, 1a). It is written into the build folder from
$PDK_ROOT on every run and never committed.
"""
from __future__ import annotations

import re
from pathlib import Path

from obpcell.signoff.tools import kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")
FETS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


class ModelError(RuntimeError):
    pass


def write_fet_lib(out_dir: Path) -> Path:
    cont = kit().tech / "combined" / "continuous"
    src = cont / "models_fet.spice"
    if not src.is_file():
        raise ModelError(f"kit model file not found: {src}")
    out_dir.mkdir(parents=True, exist_ok=True)
    keep, on = [], False
    start = re.compile(rf"^\.subckt\s+sky130_fd_pr__({'|'.join(FETS)})\s", re.I)
    for line in src.read_text().splitlines():
        if start.match(line):
            on = True
        if on:
            keep.append(line)
        if on and re.match(r"^\.ends", line, re.I):
            on = False
    if not keep:
        raise ModelError(f"no FET subcircuits found in {src}")
    core = (out_dir / "models_fet_core.spice").resolve()
    core.write_text("\n".join(keep) + "\n")
    parts = []
    for c in CORNERS:
        parts.append("\n".join([
            f".lib {c}",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            f".include {cont / f'parameters_fet_{c}.spice'}",
            f".include {cont / 'parameters_res_nom.spice'}",
            f".include {cont / 'parameters_cap_nom.spice'}",
            f".include {cont / 'models_global.spice'}",
            f".include {core}",
            f".endl {c}", ""]))
    lib = (out_dir / "fet.lib.spice").resolve()
    lib.write_text("\n".join(parts))
    return lib
