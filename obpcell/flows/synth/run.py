"""Synthesis of the test designs onto sky130_fd_sc_hd and onto obpcell, in stages.

  1. read each library's Liberty: logic, ties, and the computed dont_use list; a library
     whose logic cells ABC cannot map onto (no buffer, not functionally complete) is skipped
     with the reason, which is not a failure
  2. per (library, design), in parallel: map, cell check, SAT proof, simulation, timing
  3. build/reports/synthesis.{md,json}

    python -m obpcell.flows.synth build [--library sky130_fd_sc_hd --library obpcell] [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from obpcell.flows.synth.cells import read_cells, why_not_enough
from obpcell.flows.synth.flow import DesignResult, run_design
from obpcell.flows.synth.library import KIT_LIB, LIBRARIES, OBP_LIB, by_name
from obpcell.flows.synth.report import markdown
from obpcell import REPO_ROOT

ROOT = REPO_ROOT
CASES = ROOT / "tests" / "cases"
DESIGNS = {"addcmp8": CASES / "addcmp8.v", "mult4x4": CASES / "mult4x4.v"}


def log(msg: str) -> None:
    print(f"[synth {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def run(build: Path, libraries: list[str], jobs: int) -> tuple[list[DesignResult], dict[str, str]]:
    build = Path(build).resolve()
    libs, cells, skips = {}, {}, {}
    log(f"1. reading {len(libraries)} Liberty files")
    for name in libraries:
        libs[name] = by_name(name)
        cells[name] = read_cells(libs[name].liberty)
        why = why_not_enough(cells[name])
        if why:
            skips[name] = why
            log(f"   {name}: skipped: {why}")
    jobs_list = [(n, d, rtl) for n in libraries if n not in skips for d, rtl in DESIGNS.items()]
    log(f"2. {len(jobs_list)} mappings (map, cells, SAT proof, simulation, timing)")

    def one(job):
        n, d, rtl = job
        r = run_design(rtl, d, libs[n], cells[n], build / "synth" / n / d)
        log(f"   {n} {d}: {'ok' if r.ok else 'FAIL'} {r.cells} cells {r.area_um2:.1f} um2 "
            f"{r.delay_ns} ns {sum(r.seconds.values()):.1f} s{(' ' + r.error) if r.error else ''}")
        return r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(one, jobs_list))
    dont_use = {n: {} for n in libraries}
    for n in libraries:
        for c in sorted(cells[n].dont_use, key=lambda c: c.name):
            dont_use[n].setdefault(c.kind, []).append(c.name)
    rep = build / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    log(f"3. writing {rep / 'synthesis.md'}")
    (rep / "synthesis.json").write_text(json.dumps(
        {"results": [asdict(r) | {"ok": r.ok} for r in results], "skipped": skips, "dont_use": dont_use}, indent=1))
    (rep / "synthesis.md").write_text(markdown(results, OBP_LIB, KIT_LIB, skips, dont_use))
    return results, skips


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--library", action="append", choices=list(LIBRARIES),
                    help="a library to map onto (repeatable; default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    results, _ = run(a.build, a.library or [KIT_LIB, OBP_LIB], a.jobs)
    print((Path(a.build) / "reports" / "synthesis.md").read_text())
    bad = [r for r in results if not r.ok]
    for r in bad:
        print(f"error: {r.error or f'{r.design} on {r.library}: proof or simulation failed'}", file=sys.stderr)
    return 1 if bad else 0
