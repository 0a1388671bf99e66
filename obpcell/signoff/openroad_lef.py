"""OpenROAD reads a cell LEF after the kit's technology LEF: what it says, and the antenna data it kept.

OpenROAD reports a malformed LEF statement as a WARNING (LEFPARS) and then drops the whole
file (ODB-0292), so every WARNING/ERROR line counts; the antenna figures are read back from
OpenDB so that a value the parser ignored shows as missing.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from obpcell.signoff.tools import executable, kit

TECH_LEF = Path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
MARK = "ANTENNA_JSON "

SCRIPT = """import json, sys
from openroad import Tech
tech = Tech()
for lef in sys.argv[1:]:
    tech.readLef(lef)
out = {}
for lib in tech.getDB().getLibs():
    for m in lib.getMasters():
        for t in m.getMTerms():
            if t.getSigType() != "SIGNAL":
                continue
            am = t.getDefaultAntennaModel()
            out[m.getName() + "/" + t.getName()] = {
                "gate_um2": sum(a for a, _ in am.getGateArea()) if am else None,
                "diff_um2": sum(a for a, _ in t.getDiffArea()) or None}
print("%s" + json.dumps(out))
"""


@dataclass(frozen=True)
class LefRead:
    problems: list[str]            # WARNING/ERROR lines, a non-zero exit, a traceback
    antenna: dict                  # "macro/pin" -> {"gate_um2": float|None, "diff_um2": float|None}


def tech_lef() -> Path:
    k = kit()
    return k.pdk_root / k.pdk / TECH_LEF


def read_lef(lef: Path, workdir: Path) -> LefRead:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "read_lef.py"
    script.write_text(SCRIPT % MARK)
    p = subprocess.run([executable("openroad"), "-no_splash", "-no_init", "-exit", "-python", str(script),
                        str(tech_lef()), str(Path(lef).resolve())],
                       capture_output=True, text=True, cwd=workdir, env=kit().env(), timeout=300)
    out = p.stdout + p.stderr
    (workdir / "read_lef.log").write_text(out)
    found = [l for l in out.splitlines() if re.search(r"\b(WARNING|ERROR|Error|Warning)\b|Traceback", l)]
    if p.returncode != 0:
        found.append(f"openroad exited with {p.returncode} (log {workdir / 'read_lef.log'})")
    data = next((l[len(MARK):] for l in out.splitlines() if l.startswith(MARK)), None)
    if data is None:
        found.append(f"openroad printed no antenna data (log {workdir / 'read_lef.log'})")
    return LefRead(found, json.loads(data) if data else {})


def antenna_problems(read: dict, expected: dict, rel_tol: float = 1e-6) -> list[str]:
    """Pins whose antenna figure OpenROAD read differs from the expected one (None = absent)."""
    out = []
    for key in sorted(set(expected) | set(read)):
        want, got = expected.get(key), read.get(key)
        for what in ("gate_um2", "diff_um2"):
            w = want.get(what) if want else None
            g = got.get(what) if got else None
            if (w is None) != (g is None) or (w is not None and abs(w - g) > rel_tol * max(abs(w), 1e-9)):
                out.append(f"{key}: {what} read by OpenROAD {g!r}, expected {w!r}")
    return out
