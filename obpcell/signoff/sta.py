"""OpenSTA: read Liberty files strictly, and time a small netlist.

`read_liberty` prints nothing on success and only warns on many real faults (bad row
length, unknown template or related pin), so every Warning or Error line counts
(../shared/notes/sim-route-tools.md, 4).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .tools import executable, kit


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class StaResult:
    problems: list[str]          # Warning/Error lines
    report: str                  # stdout
    arrival_ns: float | None     # data arrival time of the worst max path


def run_sta(tcl: str, workdir: Path, name: str) -> str:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(tcl)
    p = subprocess.run([executable("sta"), "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, cwd=workdir, env=kit().env(), timeout=600)
    out = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(out)
    if p.returncode != 0:
        raise StaError(f"sta {name}: exit {p.returncode} (log {workdir / f'{name}.log'}): "
                       f"{next((l for l in out.splitlines() if 'Error' in l), '')}")
    return out


def problems(text: str) -> list[str]:
    return [l for l in text.splitlines() if re.match(r"^\s*(Warning|Error)", l)]


def read_liberty(lib: Path, workdir: Path) -> StaResult:
    out = run_sta(f"read_liberty {Path(lib).resolve()}\n", workdir, f"read_{Path(lib).stem}")
    return StaResult(problems(out), out, None)


def time_netlist(libs: list[Path], verilog: Path, top: str, sdc: str, workdir: Path) -> StaResult:
    tcl = "".join(f"read_liberty {Path(l).resolve()}\n" for l in libs)
    (Path(workdir) / f"{top}.sdc").parent.mkdir(parents=True, exist_ok=True)
    (Path(workdir) / f"{top}.sdc").write_text(sdc)
    tcl += (f"read_verilog {Path(verilog).resolve()}\nlink_design {top}\n"
            f"read_sdc {(Path(workdir) / f'{top}.sdc').resolve()}\n"
            "report_checks -path_delay max -fields {slew cap input_pins} -digits 4\n"
            "report_checks -path_delay min -digits 4\n")
    out = run_sta(tcl, workdir, f"time_{top}")
    m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", out, re.M)
    return StaResult(problems(out), out, float(m.group(1)) if m else None)
