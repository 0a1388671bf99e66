"""Icarus Verilog: compile a test bench with cell models, run it, return what it printed.

The kit's models need `-DFUNCTIONAL -DUNIT_DELAY=#1` and its primitives.v; our own models
are plain `assign`s. Don't name an instance `ref` under -g2012: it is a keyword.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from obpcell.signoff.tools import executable


class IverilogError(RuntimeError):
    pass


def compile_and_run(sources: list[Path], defines: tuple[str, ...], workdir: Path, name: str,
                    timeout_s: float = 300) -> str:
    """iverilog -g2012 then vvp; the output of vvp (compile errors raise, naming the first line)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    exe = workdir / f"{name}.vvp"
    cmd = [executable("iverilog"), "-g2012", *(f"-D{d}" for d in defines), "-o", str(exe),
           *(str(Path(s).resolve()) for s in sources)]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir, timeout=timeout_s)
    (workdir / f"{name}.compile.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        first = next((l for l in (p.stdout + p.stderr).splitlines() if l.strip()), f"exit {p.returncode}")
        raise IverilogError(f"iverilog {name}: {first} (log {workdir / f'{name}.compile.log'})")
    p = subprocess.run([executable("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=workdir,
                       timeout=timeout_s)
    (workdir / f"{name}.sim.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise IverilogError(f"vvp {name}: exit {p.returncode} (log {workdir / f'{name}.sim.log'})")
    return p.stdout
