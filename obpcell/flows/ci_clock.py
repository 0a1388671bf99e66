"""Wall and CPU time of the steps of `make test`, for the specification's CI limits (the unmet list
reads build/reports/ci_time.json). CPU is user + system of every process the step ran and waited
for (getrusage of the children), so it counts the work whatever the number of cores.

    python -m obpcell.flows.ci_clock [--reset] REPORTS STEP -- COMMAND ...   # exit code: the command's
"""
from __future__ import annotations

import json
import resource
import subprocess
import sys
import time
from pathlib import Path


def children_cpu_s() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def record(path: Path, step: str, wall_s: float, cpu_s: float, rc: int, reset: bool) -> dict:
    """Add one step to the JSON file (a fresh file with reset); written whole through a temporary."""
    data = {"steps": {}}
    if path.is_file() and not reset:
        data = json.loads(path.read_text())
    data["steps"][step] = {"wall_s": round(wall_s, 1), "cpu_s": round(cpu_s, 1), "exit": rc}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
    return data


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    reset = args[:1] == ["--reset"]
    args = args[1:] if reset else args
    if len(args) < 4 or args[2] != "--":
        print("usage: python -m obpcell.flows.ci_clock [--reset] REPORTS STEP -- COMMAND ...", file=sys.stderr)
        return 2
    reports, step, cmd = Path(args[0]), args[1], args[3:]
    t0, c0 = time.perf_counter(), children_cpu_s()
    rc = subprocess.call(cmd)
    wall, cpu = time.perf_counter() - t0, children_cpu_s() - c0
    record(reports / "ci_time.json", step, wall, cpu, rc, reset)
    print(f"[ci-clock] {step}: {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-minutes, exit {rc}", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
