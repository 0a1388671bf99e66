"""Yosys: run one script in a work folder, keep its log, and report the first ERROR line.

Yosys exits non-zero on an ERROR and prints it last; the log is kept beside the script
so that a failure can be read without re-running.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from obpcell.signoff.tools import executable


class YosysError(RuntimeError):
    def __init__(self, name: str, error: str, log: Path):
        super().__init__(f"yosys {name}: {error} (log {log})")
        self.error = error
        self.log = log


@dataclass(frozen=True)
class YosysRun:
    log: Path
    text: str


def first_error(text: str) -> str:
    lines = [l.strip() for l in text.splitlines()]
    return next((l for l in lines if l.startswith("ERROR")), next((l for l in reversed(lines) if l), "no output"))


def run_yosys(script: str, workdir: Path, name: str, timeout_s: float = 300) -> YosysRun:
    """Run `script` (Yosys commands, one per line) in `workdir`; raise YosysError on failure."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    ys, log = workdir / f"{name}.ys", workdir / f"{name}.log"
    ys.write_text(script)
    log.unlink(missing_ok=True)
    p = subprocess.run([executable("yosys"), "-q", "-l", str(log), "-s", str(ys)], capture_output=True,
                       text=True, cwd=workdir, timeout=timeout_s)
    text = log.read_text() if log.is_file() else p.stdout + p.stderr
    if p.returncode != 0:
        raise YosysError(name, first_error(text + "\n" + p.stderr), log)
    return YosysRun(log, text)


def quote(path: Path) -> str:
    """A path as a Yosys argument (Yosys splits on blanks; quotes keep a path whole)."""
    return f'"{Path(path).resolve()}"'
