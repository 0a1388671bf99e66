"""One OpenROAD-flow-scripts run of the gcd design, and the figures read back from it.

ORFS writes everything under WORK_HOME (logs/, objects/, reports/, results/ per platform
and design); nothing is written under $FLOW_HOME. The figures come from the JSON metrics
ORFS's own stages write (logs/<platform>/gcd/base/*.json).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from obpcell.signoff.tools import ToolSetupError, kit


class OrfsError(RuntimeError):
    pass


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise ToolSetupError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow/ folder (with its Makefile)")
    return Path(fh)


@dataclass
class OrfsRun:
    """Where one run lies and what it measured (None where ORFS did not get that far)."""
    platform: str
    work_home: str
    ok: bool = False
    error: str = ""
    wall_s: float = 0.0
    stages_s: dict[str, float] = field(default_factory=dict)
    stdcell_area_um2: float | None = None      # every instance, fill and taps included
    fill_area_um2: float | None = None
    tap_area_um2: float | None = None
    core_area_um2: float | None = None
    worst_setup_slack_ns: float | None = None
    worst_hold_slack_ns: float | None = None
    total_power_w: float | None = None
    drt_violations: int | None = None
    instances_by_class: dict[str, float] = field(default_factory=dict)

    @property
    def cell_area_um2(self) -> float | None:
        """Area of the cells that do the work: the instance classes ORFS reports but fill and taps
        (its stdcell total counts the taps and not the fill)."""
        if not self.instances_by_class:
            return None
        return round(sum(v for k, v in self.instances_by_class.items() if k not in ("fill_cell", "tap_cell")), 3)

    def dir(self, kind: str) -> Path:
        """logs, reports, results or objects of this run."""
        return Path(self.work_home) / kind / self.platform / "gcd" / "base"


def read_metrics(run: OrfsRun) -> None:
    """Fill the figures from ORFS's stage metrics (finish, route, floorplan)."""
    logs = run.dir("logs")
    fin = logs / "6_report.json"
    if fin.is_file():
        d = json.loads(fin.read_text())
        run.stdcell_area_um2 = d.get("finish__design__instance__area__stdcell")
        run.fill_area_um2 = d.get("finish__design__instance__area__class:fill_cell", 0.0)
        run.tap_area_um2 = d.get("finish__design__instance__area__class:tap_cell", 0.0)
        run.core_area_um2 = d.get("finish__design__core__area")
        run.worst_setup_slack_ns = d.get("finish__timing__setup__ws")
        run.worst_hold_slack_ns = d.get("finish__timing__hold__ws")
        run.total_power_w = d.get("finish__power__total")
        run.instances_by_class = {k.split("class:", 1)[1]: v for k, v in d.items()
                                  if k.startswith("finish__design__instance__area__class:")}
    rt = logs / "5_2_route.json"
    if rt.is_file():
        v = json.loads(rt.read_text()).get("detailedroute__route__drc_errors")
        run.drt_violations = None if v is None else int(v)
    log = Path(run.work_home) / "make.log"
    if log.is_file():
        run.stages_s = stage_times(log.read_text(errors="replace"))


_STAGE_ROW = re.compile(r"^(\d_\w+|Total)\s+(\d+)\s+(\d+)\b", re.M)


# A parent make (`make test` runs its stages with -j4) exports its job server and flags; ORFS's
# Makefile is not parallel-safe at the top (2_floorplan.sdc names 2_1_floorplan.sdc, which no rule
# makes: it appears as a side effect of the serial floorplan step), so ORFS runs as a make of its own.
_PARENT_MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS")


def stage_times(make_log: str) -> dict[str, float]:
    """The elapsed seconds per stage from the table ORFS prints at the end of a run."""
    return {m.group(1): float(m.group(2)) for m in _STAGE_ROW.finditer(make_log)}


def run_orfs(platform: str, design_config: Path, work_home: Path, make_vars: dict[str, str],
             env_extra: dict[str, str], cores: int, timeout_s: float = 3600) -> OrfsRun:
    """`make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=...` from a clean WORK_HOME; the result
    says ok=False (with the last error line) instead of raising, so a report can be written."""
    fh = flow_home()
    work_home = Path(work_home).resolve()
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    run = OrfsRun(platform, str(work_home))
    env = {k: v for k, v in kit().env().items() if k not in _PARENT_MAKE_VARS}
    env.update(env_extra)
    make = shutil.which("make")
    if make is None:
        raise ToolSetupError("make is not on PATH")
    cmd = [make, "-C", str(fh), f"DESIGN_CONFIG={Path(design_config).resolve()}", f"WORK_HOME={work_home}",
           f"NUM_CORES={cores}", *(f"{k}={v}" for k, v in make_vars.items())]
    log = work_home / "make.log"
    t0 = time.perf_counter()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        try:
            p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL,
                               timeout=timeout_s, cwd=work_home)
            rc = p.returncode
        except subprocess.TimeoutExpired:
            rc = -1
    run.wall_s = round(time.perf_counter() - t0, 2)
    read_metrics(run)
    final = run.dir("results") / "6_final.gds"
    if rc != 0 or not final.is_file():
        lines = log.read_text(errors="replace").splitlines()
        errs = [l.strip() for l in lines if "ERROR" in l or l.startswith("Error")]
        run.error = f"ORFS {platform} stopped (exit {rc}): {(errs or lines[-1:] or ['no output'])[0]} (log {log})"
        return run
    run.ok = True
    return run
