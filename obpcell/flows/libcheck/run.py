"""The independent check of the committed Liberty files, end to end.

  1. read the Liberty of every corner of [libcheck] (the check's own reader)
  2. plan every session of every sample cell at every corner (plan.py) on the extracted R+C
     netlists of `make cells` (build/cells/ext/rc)
  3. simulate what the cache does not hold (simulate.py), in a pool of --jobs workers
  4. keep the measurements in build/libcheck/independent.json (the planted copies are judged
     against them, without ngspice)
  5. judge every entry (judge.py) and write build/reports/liberty_check.{md,json}
"""
from __future__ import annotations

import hashlib
import json
import resource
import time
from dataclasses import asdict
from pathlib import Path

from obpcell import REPO_ROOT, spec
from obpcell.flows.libcheck import deck as D
from obpcell.flows.libcheck import judge as J
from obpcell.flows.libcheck import lib_read as L
from obpcell.flows.libcheck import plan as P
from obpcell.flows.libcheck import report as R
from obpcell.flows.libcheck import simulate as S

HERE = Path(__file__).resolve().parent
# a change to these modules changes what a cached session measured
MEASURING = ("deck.py", "plan.py", "simulate.py", "waves.py")


def lib_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{spec.CELL_PREFIX}{spec.corner(corner).name}.lib"


def read_libs(lib_dir: Path, corners) -> dict[str, str]:
    return {c: lib_path(lib_dir, c).read_text() for c in corners}


def code_hash() -> str:
    h = hashlib.sha256()
    for f in MEASURING:
        h.update((HERE / f).read_bytes())
    return h.hexdigest()[:16]


def plan_jobs(libs: dict[str, L.Node], netdir: Path, set_: P.Settings, phase: int,
              hints: dict | None = None) -> tuple[list[dict], list[dict]]:
    """(jobs, each a session with its rerun variants; pseudo-results holding the probes not simulated)."""
    jobs, skipped = [], []
    num = D.numerics()
    for corner in set_.corners:
        cells = L.cells(libs[corner])
        for cell in set_.cells:
            net = netdir / f"{cell}.spice"
            if cell not in cells or not net.is_file():
                continue
            pins = D.subckt_pins(net.read_text(), cell)
            sessions, sk = P.cell_sessions(corner, libs[corner], cells[cell], pins, set_, phase, hints)
            info = P.cell_info(cells[cell], pins)
            if sk:
                skipped.append({"sid": f"{corner}/{cell}/skipped{phase}", "cell": cell, "corner": corner, "kind": "skipped",
                                "edges": [], "probes": [], "skipped": sk})
            for variants in sessions:
                s0 = variants[0]
                cost = s0.stop_ns * (1 + len(s0.edges) + 3 * len(s0.probes)) * len(net.read_text()) / 1e6
                jobs.append({"sessions": variants, "corner": corner, "netlist": str(net), "pins": pins,
                             "outputs": list(info.outputs), "numerics": asdict(num), "cost": cost})
    return jobs, skipped


def job_key(job: dict, code: str) -> str:
    s0 = job["sessions"][0]
    h = hashlib.sha256()
    h.update(code.encode())
    h.update(Path(job["netlist"]).read_bytes())
    h.update(S.deck_text(s0, Path(job["netlist"]), job["pins"], spec.corner(job["corner"]),
                         D.Numerics(**job["numerics"])).encode())
    return h.hexdigest()


def simulate_all(jobs: list[dict], work: Path, n_workers: int, progress=print) -> tuple[list[dict], dict]:
    """Every job's result, from the cache where its key is there; (results, counts)."""
    cache = work / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    code = code_hash()
    keys = [job_key(j, code) for j in jobs]
    results: list[dict | None] = [None] * len(jobs)
    todo = []
    for i, k in enumerate(keys):
        f = cache / f"{k}.json"
        if f.is_file():
            results[i] = json.loads(f.read_text())
        else:
            todo.append(i)
    progress(f"libcheck: {len(jobs)} sessions, {len(jobs) - len(todo)} from the cache, {len(todo)} to simulate "
             f"on {n_workers} workers")
    if todo:
        done = S.run_jobs([jobs[i] for i in todo], work / "run", n_workers, progress)
        for i, r in zip(todo, done):
            results[i] = r
            if not r.get("error"):
                (cache / f"{keys[i]}.json").write_text(json.dumps(r))
    counts = {"sessions": len(jobs), "simulated": len(todo),
              "edges": sum(len(r["edges"]) for r in results),
              "cycles": sum(len(r["probes"]) for r in results),
              "time_points": sum(r.get("time_points", 0) for r in results),
              "reruns": sum(len(r.get("reruns", [])) for r in results),
              "ngspice_cpu_s": round(sum(r.get("cpu_s", 0.0) for r in results), 1)}
    return results, counts


def check(lib_texts: dict[str, str], independent: dict, set_: P.Settings | None = None,
          tol: J.Tol | None = None) -> list[J.Row]:
    """Judge Liberty texts (the committed ones, or planted copies) against stored measurements."""
    set_ = set_ or P.settings()
    tol = tol or J.tolerances()
    libs = {c: L.read_liberty(t) for c, t in lib_texts.items()}
    rows = J.judge(libs, independent["sessions"] + independent.get("skipped", []), tol, set_)
    return rows + J.coverage(libs, rows, set_)


def run(build: Path, lib_dir: Path = REPO_ROOT / "lib", n_workers: int = 4, progress=print) -> dict:
    t0 = time.time()
    set_ = P.settings()
    texts = read_libs(lib_dir, set_.corners)
    libs = {c: L.read_liberty(t) for c, t in texts.items()}
    work = Path(build).resolve() / "libcheck"
    netdir = Path(build).resolve() / "cells" / "ext" / "rc"
    jobs, skipped = plan_jobs(libs, netdir, set_, 1)
    results, counts = simulate_all(jobs, work, n_workers, progress)
    ref = P.reference_corner(set_)
    hints = J.hints_from([r for r in results if r["corner"] == ref], set_, J.tolerances()) if ref else None
    jobs2, skipped2 = plan_jobs(libs, netdir, set_, 2, hints)
    results2, counts2 = simulate_all(jobs2, work, n_workers, progress)
    results += results2
    skipped += skipped2
    counts = {k: counts[k] + counts2[k] for k in counts}
    independent = {"sessions": results, "skipped": skipped, "counts": counts, "hints": hints,
                   "lib": {c: str(lib_path(lib_dir, c)) for c in set_.corners}}
    (work / "independent.json").write_text(json.dumps(independent))
    rows = check(texts, independent, set_)
    ru_self = resource.getrusage(resource.RUSAGE_SELF)
    ru_kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts["cpu_s"] = round(ru_self.ru_utime + ru_self.ru_stime + ru_kids.ru_utime + ru_kids.ru_stime, 1)
    counts["wall_s"] = round(time.time() - t0, 1)
    rep = R.write(Path(build) / "reports", rows, counts, set_)
    progress(f"libcheck: {rep['failing']} of {rep['compared']} compared values fail; "
             f"{counts['cpu_s']:.0f} s CPU, {counts['wall_s']:.0f} s wall")
    return rep
