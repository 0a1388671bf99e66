"""OpenROAD on the block: flow/block.tcl with the platform's settings, and its results read back.

The settings come from flow/platform/obpcell/config.mk (the same file an ORFS run reads),
so the Tcl flow and ORFS cannot drift apart. block.tcl prints "OBP_<KIND>" lines; the
detailed router's own report gives the violation count.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from obpcell.signoff.tools import executable, kit
from obpcell import REPO_ROOT

ROOT = REPO_ROOT
PLATFORM_DIR = ROOT / "flow" / "platform" / "obpcell"
FLOW_TCL = ROOT / "flow" / "block.tcl"

_ASSIGN = re.compile(r"^\s*(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|\+=|:=|=)\s*(.*?)\s*$")
_REF = re.compile(r"\$\(([A-Za-z_][A-Za-z0-9_]*)\)")
# platform variables block.tcl reads
PLATFORM_VARS = ("PLACE_SITE", "TAP_CELL_NAME", "BLOCK_FILL_CELLS", "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER",
                 "MIN_CLK_ROUTING_LAYER", "IO_PLACER_H", "IO_PLACER_V", "PDN_TCL", "MAKE_TRACKS",
                 "TAPCELL_TCL", "FASTROUTE_TCL")
# the power-clocked cells' LEF (flow/platform/obpcell/pclock.tcl places and feeds them)
PC_LEF_VAR = "BLOCK_PC_LEF"


class FlowError(RuntimeError):
    pass


def read_config_mk(text: str, preset: dict[str, str]) -> dict[str, str]:
    """The variables of a platform config.mk (plain assignments, ?=, +=; $(VAR) references;
    no make functions): enough for our own file, and it fails loudly on anything else."""
    env = dict(preset)
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        m = _ASSIGN.match(line)
        if not m:
            raise FlowError(f"config.mk: cannot read line {raw!r}")
        name, op, value = m.groups()
        if "$(" in _REF.sub("", value):
            if op == "?=" and name in env:
                continue
            raise FlowError(f"config.mk: make function in {raw!r}")
        value = _REF.sub(lambda r: env.get(r.group(1), ""), value).strip()
        value = " ".join(value.split())
        if op == "?=" and name in env:
            continue
        if op == "+=" and env.get(name):
            value = f"{env[name]} {value}".strip()
        env[name] = value
    return env


def platform_config(platform_dir: Path = PLATFORM_DIR, root: Path = ROOT) -> dict[str, str]:
    k = kit()
    preset = {"PLATFORM_DIR": str(platform_dir), "OBPCELL_ROOT": str(root),
              "PDK_ROOT": str(k.pdk_root), "PDK": k.pdk}
    return read_config_mk((platform_dir / "config.mk").read_text(), preset)


@dataclass
class FlowResult:
    ok: bool
    error: str
    out_dir: Path
    log: Path
    stages_s: dict[str, float] = field(default_factory=dict)
    cells: dict[str, int] = field(default_factory=dict)
    core_um: tuple[float, ...] = ()
    die_um: tuple[float, ...] = ()
    rows: int = 0
    utilisation_pct: float | None = None
    wire_length_um: float | None = None
    vias: int | None = None
    drt_violations: int | None = None
    drt_by_type: dict[str, int] = field(default_factory=dict)
    power_grid: dict[str, bool] = field(default_factory=dict)   # net -> check_power_grid found it connected
    wall_s: float = 0.0

    @property
    def core_area_um2(self) -> float:
        x0, y0, x1, y1 = self.core_um
        return round((x1 - x0) * (y1 - y0), 3)


def parse_log(text: str, res: FlowResult) -> None:
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "OBP_STAGE":
            res.stages_s[f[1]] = float(f[2])
        elif f[0] == "OBP_CELL":
            res.cells[f[1]] = int(f[2])
        elif f[0] == "OBP_CORE":
            res.core_um = tuple(float(v) for v in f[1:5])
        elif f[0] == "OBP_DIE":
            res.die_um = tuple(float(v) for v in f[1:5])
        elif f[0] == "OBP_ROWS":
            res.rows = int(f[1])
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    if m:
        res.utilisation_pct = float(m[-1][1])
    m = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    if m:
        res.wire_length_um = float(m[-1])
    m = re.findall(r"^Total number of vias = (\d+)", text, re.M)
    if m:
        res.vias = int(m[-1])
    for net in re.findall(r"PSM-0040\] All shapes on net (\S+) are connected", text):
        res.power_grid[net] = True


def parse_drt_report(text: str) -> dict[str, int]:
    """Violations per type in the detailed router's -output_drc report."""
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s*violation type:\s*(.+?)\s*$", text, re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return dict(sorted(out.items()))


def run_flow(verilog: Path, top: str, out_dir: Path, *, sc_lef: Path | None = None, util_pct: float = 65,
             place_density: float = 0.85, threads: int = 8, drt_end_iter: int = 64,
             timeout_s: float = 1200, platform_dir: Path = PLATFORM_DIR) -> FlowResult:
    """Run block.tcl; the result says ok=False (with the tool's error) instead of raising
    when OpenROAD stops, so that a report can still be written."""
    cfg = platform_config(platform_dir)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    env = kit().env()
    env.update({v: cfg[v] for v in PLATFORM_VARS if v in cfg})
    env.update({
        "OBP_PLATFORM_DIR": str(platform_dir), "OBP_TECH_LEF": cfg["TECH_LEF"],
        "OBP_SC_LEF": str(Path(sc_lef).resolve()) if sc_lef else cfg["SC_LEF"],
        "OBP_LIB": cfg["LIB_FILES"].split()[0], "OBP_VERILOG": str(Path(verilog).resolve()), "OBP_TOP": top,
        "OBP_OUT": str(out_dir), "OBP_UTIL": str(util_pct), "OBP_PLACE_DENSITY": str(place_density),
        "OBP_THREADS": str(threads), "OBP_DRT_END_ITER": str(drt_end_iter),
        "OBP_PC_LEF": cfg.get(PC_LEF_VAR, ""),
    })
    for f in ("OBP_TECH_LEF", "OBP_SC_LEF", "OBP_LIB") + (("OBP_PC_LEF",) if env["OBP_PC_LEF"] else ()):
        if not Path(env[f]).is_file():
            raise FlowError(f"block flow: {f} not found: {env[f]}")
    log = out_dir / "openroad.log"
    for stale in (out_dir / f"{top}.def", out_dir / f"{top}.odb", out_dir / f"{top}.routed.v", out_dir / "drt.rpt",
                  out_dir / "special_shapes.txt"):
        stale.unlink(missing_ok=True)
    cmd = [executable("openroad"), "-no_splash", "-no_init", "-exit", str(FLOW_TCL)]
    t0 = time.perf_counter()
    try:
        p = subprocess.run(cmd, cwd=out_dir, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
        text, rc = p.stdout, p.returncode
    except subprocess.TimeoutExpired as e:
        text = (e.stdout or b"").decode() if isinstance(e.stdout, bytes) else (e.stdout or "")
        rc, text = -1, text + f"\nOBP_TIMEOUT after {timeout_s} s\n"
    log.write_text(text)
    res = FlowResult(False, "", out_dir, log, wall_s=round(time.perf_counter() - t0, 2))
    parse_log(text, res)
    rpt = out_dir / "drt.rpt"
    if rpt.is_file():
        res.drt_by_type = parse_drt_report(rpt.read_text())
        res.drt_violations = sum(res.drt_by_type.values())
    errors = [l.strip() for l in text.splitlines() if l.startswith("[ERROR") or l.startswith("Error:")]
    if rc != 0 or "OBP_FLOW_DONE" not in text:
        first = errors[0] if errors else f"exit {rc}"
        n = len([e for e in errors if e.startswith("[ERROR")])
        res.error = f"openroad stopped: {first}" + (f" (+{n - 1} more errors)" if n > 1 else "") + f" (log {log})"
        return res
    res.ok = True
    return res
