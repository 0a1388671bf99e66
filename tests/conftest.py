"""Shared fixtures: the repo root on sys.path and the PCell sweep sign-off results.

The sweep sign-off (three DRC engines, extraction, LVS) is the expensive part; `make
test` runs it once before pytest. If its report is missing or older than any source
file, the fixture runs it here, under a lock so that parallel workers run it only once.
"""
from __future__ import annotations

import fcntl
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

BUILD = Path(os.environ.get("OBPCELL_BUILD", ROOT / "build"))


def _newest_source(dirs=("obpcell", "schematics")) -> float:
    """Newest source file; bytecode caches are written on import and do not count."""
    return max(p.stat().st_mtime for d in dirs for p in (ROOT / d).rglob("*.*")
               if "__pycache__" not in p.parts)


def _fresh_report(report: Path, rebuild, sources=("obpcell", "schematics")) -> dict:
    """The JSON report, rebuilt under a lock if missing or older than the sources."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / f".{report.stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not report.is_file() or report.stat().st_mtime < _newest_source(sources):
            rebuild()
        return json.loads(report.read_text())


@pytest.fixture(scope="session")
def pcell_signoff() -> dict:
    from obpcell.flows import pcell_signoff as check_pcells
    return _fresh_report(BUILD / "reports" / "pcell_signoff.json",
                         lambda: check_pcells.run(BUILD, os.cpu_count() or 2))


@pytest.fixture(scope="session")
def sweep_dir(pcell_signoff) -> Path:
    return BUILD / "sweep"


@pytest.fixture(scope="session")
def cell_signoff() -> dict:
    from obpcell.flows import cell_signoff as check_cells
    from obpcell.cells.library import signoff_cells
    return _fresh_report(BUILD / "reports" / "cells_summary.json",
                         lambda: check_cells.run(BUILD, list(signoff_cells()), os.cpu_count() or 2))


@pytest.fixture(scope="session")
def cell_build(cell_signoff) -> Path:
    return BUILD / "cells"


@pytest.fixture(scope="session")
def char_report() -> dict:
    from obpcell.flows import cell_signoff as check_cells
    from obpcell.cells.library import signoff_cells
    from obpcell.flows.characterize import run as char

    def rebuild():   # characterisation reads what the row-cell sign-off extracted
        check_cells.run(BUILD, list(signoff_cells()), os.cpu_count() or 2)
        char.run(BUILD, os.cpu_count() or 2)
    return _fresh_report(BUILD / "reports" / "characterization.json", rebuild)


@pytest.fixture(scope="session")
def block_report(cell_signoff) -> dict:
    """The routed block's report (make block); rebuilt if older than the sources, the flow
    scripts or the committed views it reads."""
    from obpcell.flows.block.run import run_block
    return _fresh_report(BUILD / "reports" / "block.json", lambda: run_block(BUILD, "full", "block"),
                         sources=("obpcell", "schematics", "flow", "lib"))


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory) -> Path:
    """The LEF, Verilog and CDL views written from the cell descriptions, both families."""
    from obpcell.flows.cell_signoff import write_views
    d = tmp_path_factory.mktemp("views")
    write_views(d)
    return d
