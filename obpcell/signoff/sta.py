"""OpenSTA: read Liberty files strictly, then time a netlist of every cell and evaluate its power.

`read_liberty` prints nothing on success and only warns on many real faults (bad row
length, unknown template or related pin), so every Warning or Error line counts
(../shared/notes/sim-route-tools.md, 4). Power tables are evaluated only by report_power,
so a power model OpenSTA refuses (STA-0226, unsupported table axes) shows only there.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from obpcell.signoff.tools import executable, kit


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class StaResult:
    problems: list[str]          # Warning/Error lines
    report: str                  # stdout
    arrival_ns: float | None     # data arrival time of the worst max path


def run_sta_raw(tcl: str, workdir: Path, name: str) -> tuple[int, str]:
    """(exit code, stdout + stderr) of `sta` on a script; the log is kept beside it."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(tcl)
    p = subprocess.run([executable("sta"), "-no_splash", "-exit", str(script)], capture_output=True,
                       text=True, cwd=workdir, env=kit().env(), timeout=600)
    out = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(out)
    return p.returncode, out


def run_sta(tcl: str, workdir: Path, name: str) -> str:
    rc, out = run_sta_raw(tcl, workdir, name)
    if rc != 0:
        raise StaError(f"sta {name}: exit {rc} (log {Path(workdir).resolve() / f'{name}.log'}): "
                       f"{next((l for l in out.splitlines() if 'Error' in l), '')}")
    return out


# `Critical` is how OpenSTA reports an internal model error (STA-0226 in report_power)
_PROBLEM = re.compile(r"^\s*(Warning|Error|Critical)\b|\bSTA-\d{4}\b")


def problems(text: str) -> list[str]:
    return [l for l in text.splitlines() if _PROBLEM.search(l)]


def read_liberty(lib: Path, workdir: Path) -> StaResult:
    out = run_sta(f"read_liberty {Path(lib).resolve()}\n", workdir, f"read_{Path(lib).stem}")
    return StaResult(problems(out), out, None)


@dataclass(frozen=True)
class LibraryCheck:
    """What `check_library` saw: every problem line, the worst arrival and the power report."""
    problems: list[str]
    arrival_ns: float | None
    total_power_w: float | None
    internal_power_w: dict          # instance -> internal power (W)


def check_library_tcl(lib: Path, verilog: Path, top: str, sdc: Path, activity: float) -> str:
    """Link a netlist, time it and evaluate its power: report_power reaches the power tables,
    which read_liberty and report_checks never evaluate. The first path reported ends at an output
    port (its arrival is the one read back): the worst path overall can be an input port straight
    into a flop's D, with arrival 0."""
    return (f"read_liberty {Path(lib).resolve()}\nread_verilog {Path(verilog).resolve()}\n"
            f"link_design {top}\nread_sdc {Path(sdc).resolve()}\n"
            f"set_power_activity -input -activity {activity} -duty 0.5\n"
            "report_checks -path_delay max -to [all_outputs] -fields {slew cap input_pins} -digits 4\n"
            "report_checks -path_delay max -digits 4\n"
            "report_checks -path_delay min -digits 4\n"
            "report_power -digits 4\n"
            "report_power -format json > power.json\n"
            "report_power -instances [get_cells *] -format json > power_instances.json\n")


def _json(path: Path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def power_figures(total: dict | None, instances: list | None) -> tuple[float | None, dict]:
    tot = total.get("Total", {}).get("total") if isinstance(total, dict) else None
    inst = {r["name"]: r["internal"] for r in instances or [] if isinstance(r, dict) and "name" in r}
    return tot, inst


def power_problems(total_w: float | None, internal_w: dict, need_internal: set[str]) -> list[str]:
    """A non-positive or NaN total, or a switching cell without internal power, is a model error."""
    out = []
    if total_w is None or not math.isfinite(total_w) or total_w <= 0:
        out.append(f"report_power: total power {total_w!r} W is not a positive number")
    for inst in sorted(need_internal):
        v = internal_w.get(inst)
        if v is None or not math.isfinite(v) or v <= 0:
            out.append(f"report_power: instance {inst} has internal power {v!r} W (its power tables were not used)")
    return out


def check_library(lib: Path, verilog: Path, top: str, sdc: str, workdir: Path, need_internal: set[str],
                  activity: float = 0.1) -> LibraryCheck:
    """report_checks and report_power on a netlist of every cell; every Warning/Error/Critical line,
    a non-zero exit, missing power reports and non-positive power count as problems."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for f in ("power.json", "power_instances.json"):
        (workdir / f).unlink(missing_ok=True)
    sdc_path = workdir / f"{top}.sdc"
    sdc_path.write_text(sdc)
    rc, out = run_sta_raw(check_library_tcl(lib, verilog, top, sdc_path, activity), workdir, f"check_{top}")
    found = problems(out)
    if rc != 0:
        found.append(f"sta exited with {rc} (log {workdir / f'check_{top}.log'})")
    m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", out, re.M)
    total_w, internal = power_figures(_json(workdir / "power.json"), _json(workdir / "power_instances.json"))
    found += power_problems(total_w, internal, need_internal)
    return LibraryCheck(found, float(m.group(1)) if m else None, total_w, internal)
