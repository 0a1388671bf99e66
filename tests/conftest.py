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


def _newest_source() -> float:
    return max(p.stat().st_mtime for p in (ROOT / "obpcell").rglob("*.py"))


@pytest.fixture(scope="session")
def pcell_signoff() -> dict:
    from obpcell import check_pcells
    report = BUILD / "reports" / "pcell_signoff.json"
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / ".pcell_signoff.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not report.is_file() or report.stat().st_mtime < _newest_source():
            check_pcells.run(BUILD, os.cpu_count() or 2)
        data = json.loads(report.read_text())
    return data


@pytest.fixture(scope="session")
def sweep_dir(pcell_signoff) -> Path:
    return BUILD / "sweep"
