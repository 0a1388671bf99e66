"""ORFS's gcd through the obpcell platform and through the kit's sky130hd, side by side.

Stages:
  1. both ORFS runs in parallel, from synthesis to the routed, merged GDS, at one clock
     period (the specification's [sdc.gcd], passed to flow/gcd/constraint.sdc): obpcell with flow/gcd/config.mk,
     the kit with ORFS's own designs/sky130hd/gcd/config.mk (read where it lies) and our SDC
  2. DRC of obpcell's 6_final.gds: Magic drc(full), kit sky130A_mr.drc, kit lydrc (FEOL on)
  3. Icarus: each routed netlist against the RTL (tests/cases/gcd_tb.v); obpcell on
     lib/obpcell.v, the kit on its own models
  4. build/reports/gcd.{md,json}: cell area, core area, worst slack, total power and run
     time, with the ratios obpcell / kit
Exit 1 unless obpcell routed with 0 violations, every DRC engine found 0 and both
simulations passed.

    python -m obpcell.flows.gcd build [--period NS] [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from obpcell import REPO_ROOT, spec
from obpcell.flows.block.run import DRC_ERRORS_MAX, DRT_VIOLATIONS_MAX, ENGINES, _drc
from obpcell.flows.block.flow import platform_config
from obpcell.flows.gcd import sim
from obpcell.flows.gcd.platform import check_config
from obpcell.flows.gcd.orfs import OrfsRun, flow_home, run_orfs

OBP_CONFIG = REPO_ROOT / "flow" / "gcd" / "config.mk"
SDC = REPO_ROOT / "flow" / "gcd" / "constraint.sdc"
# the clock both libraries are timed against (ns): the specification's, with its reason there
PERIOD_NS = spec.value("sdc.gcd.period_ns")


def preflight(cfg: dict[str, str]) -> list[str]:
    """What would make the obpcell run fail late: platform names that are not our cells, a
    Liberty without flip-flops (Yosys's dfflibmap then leaves gcd's registers unmapped), no
    cell GDS."""
    out = check_config(cfg)
    libs = [Path(p) for p in cfg.get("LIB_FILES", "").split()]
    if not libs or not all(p.is_file() for p in libs):
        out.append(f"LIB_FILES: missing {[str(p) for p in libs if not p.is_file()] or 'none given'}")
    elif not any(re.search(r"^\s*ff\s*\(", p.read_text(), re.M) for p in libs):
        out.append(f"LIB_FILES: no flip-flop (ff group) in {' '.join(map(str, libs))}: characterise the flops first")
    gds = cfg.get("GDS_FILES", "").split()
    if not gds or not all(Path(g).is_file() for g in gds):
        out.append(f"GDS_FILES: missing {gds or 'none given'}: run `make cells` first")
    return out


def kit_config() -> Path:
    return flow_home() / "designs" / "sky130hd" / "gcd" / "config.mk"


def log(msg: str) -> None:
    print(f"[gcd {time.strftime('%H:%M:%S')}] {msg}", flush=True)


@dataclass
class GcdResult:
    period_ns: float
    obpcell: dict = field(default_factory=dict)
    sky130hd: dict = field(default_factory=dict)
    drc: dict[str, dict[str, int]] = field(default_factory=dict)
    sim: dict[str, str] = field(default_factory=dict)
    stages_s: dict[str, float] = field(default_factory=dict)
    total_s: float = 0.0

    @property
    def drc_total(self) -> int:
        return sum(sum(v.values()) for v in self.drc.values())

    @property
    def ok(self) -> bool:
        o = self.obpcell
        return (bool(o.get("ok")) and o.get("drt_violations", 1) <= DRT_VIOLATIONS_MAX and set(self.drc) == set(ENGINES)
                and all(sum(v.values()) <= DRC_ERRORS_MAX for v in self.drc.values()) and bool(self.sky130hd.get("ok"))
                and all(v.startswith("GCD_TB PASS") for v in self.sim.values()) and len(self.sim) == 2)


def _as_dict(r: OrfsRun) -> dict:
    return dict(asdict(r), cell_area_um2=r.cell_area_um2)


def run_gcd(build: Path, period_ns: float = PERIOD_NS, jobs: int = 4, obp_vars: dict[str, str] | None = None,
            models: list[Path] | None = None) -> GcdResult:
    """Everything into build/gcd/, the report into build/reports/gcd.{md,json}.
    `obp_vars` are extra make variables for the obpcell run (e.g. another LIB_FILES)."""
    t0 = time.perf_counter()
    build = Path(build).resolve()
    work = build / "gcd"
    res = GcdResult(period_ns)
    # ORFS takes ABC's delay target from the SDC's text with sed unless given; ours holds no value
    # (the specification's comes through OBP_SDC_*), so both runs get none, as when the
    # specification's period was chosen
    env = {**spec.sdc_env("gcd"), "OBP_SDC_PERIOD_NS": f"{period_ns:g}", "ABC_CLOCK_PERIOD_IN_PS": ""}
    cores = max(1, jobs // 2)

    cfg = platform_config()
    cfg.update(obp_vars or {})
    problems = preflight(cfg)
    if problems:
        raise SystemExit("gcd: the obpcell platform is not ready:\n  " + "\n  ".join(problems))

    log(f"stage 1: ORFS gcd on obpcell and sky130hd at {period_ns:g} ns ({cores} cores each)")
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_obp = pool.submit(run_orfs, "obpcell", OBP_CONFIG, work / "obpcell", dict(obp_vars or {}), env, cores)
        f_kit = pool.submit(run_orfs, "sky130hd", kit_config(), work / "sky130hd", {"SDC_FILE": str(SDC)}, env, cores)
        obp, kitrun = f_obp.result(), f_kit.result()
    res.obpcell, res.sky130hd = _as_dict(obp), _as_dict(kitrun)
    res.stages_s["orfs"] = round(time.perf_counter() - t0, 2)
    for r in (obp, kitrun):
        log(f"  {r.platform}: {'ok' if r.ok else r.error} in {r.wall_s} s")

    t1 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(ENGINES) + 2) as pool:
        drc_f = {}
        if obp.ok:
            log("stage 2: DRC of obpcell's 6_final.gds (3 engines), stage 3: simulations, in parallel")
            gds = obp.dir("results") / "6_final.gds"
            drc_f = {e: pool.submit(_drc, e, gds, "gcd", work / "drc") for e in ENGINES}
        sims = {}
        if obp.ok:
            sims["obpcell"] = pool.submit(sim.simulate, obp.dir("results") / "6_final.v",
                                          models or [sim.OBP_MODELS], work / "sim", "obpcell")
        if kitrun.ok:
            sims["sky130hd"] = pool.submit(sim.simulate, kitrun.dir("results") / "6_final.v", sim.kit_models(),
                                           work / "sim", "sky130hd", ("FUNCTIONAL",))
        res.sim = {k: f.result().verdict for k, f in sims.items()}
        res.drc = {e: f.result().by_rule() for e, f in drc_f.items()}
    res.stages_s["drc_and_sim"] = round(time.perf_counter() - t1, 2)
    res.total_s = round(time.perf_counter() - t0, 2)
    write_reports(build / "reports", res)
    log(f"done in {res.total_s:.1f} s: {'PASS' if res.ok else 'FAIL'}")
    return res


def _ratio(a, b) -> str:
    if a is None or b is None or b == 0:
        return "-"
    return f"{a / b:.2f}"


def _fmt(v, unit: str = "", digits: int = 2) -> str:
    return "-" if v is None else f"{v:.{digits}f}{unit}"


def report_md(r: GcdResult) -> str:
    o, k = r.obpcell, r.sky130hd
    rows = [("cell area (um2, without fill and taps)", o.get("cell_area_um2"), k.get("cell_area_um2"), 1, True),
            ("core area (um2)", o.get("core_area_um2"), k.get("core_area_um2"), 1, True),
            ("worst setup slack (ns)", o.get("worst_setup_slack_ns"), k.get("worst_setup_slack_ns"), 3, False),
            ("total power (mW)", _mw(o.get("total_power_w")), _mw(k.get("total_power_w")), 3, True),
            ("ORFS run time (s, wall)", o.get("wall_s"), k.get("wall_s"), 1, True)]
    drc = {e: sum(v.values()) for e, v in r.drc.items()}
    lines = [f"# gcd on obpcell and on sky130_fd_sc_hd", "",
             f"Verdict: **{'PASS' if r.ok else 'FAIL'}**: clock {r.period_ns:g} ns for both "
             "(flow/gcd/constraint.sdc), ORFS's designs/src/gcd/gcd.v, the kit run with ORFS's own "
             "designs/sky130hd/gcd/config.mk.", "",
             "| figure | obpcell | sky130hd | obpcell / kit |", "|---|---|---|---|"]
    for name, a, b, d, ratio in rows:
        lines.append(f"| {name} | {_fmt(a, '', d)} | {_fmt(b, '', d)} | {_ratio(a, b) if ratio else '-'} |")
    lines += ["", "| check | obpcell | sky130hd |", "|---|---|---|",
              f"| ORFS | {'ok' if o.get('ok') else o.get('error')} | {'ok' if k.get('ok') else k.get('error')} |",
              f"| detailed-router violations | {o.get('drt_violations')} | {k.get('drt_violations')} |",
              f"| DRC of 6_final.gds, Magic / KLayout mr / KLayout lydrc | "
              f"{drc.get('magic', '-')} / {drc.get('klayout_mr', '-')} / {drc.get('klayout_lydrc_feol', '-')} | not run |",
              f"| routed netlist against the RTL (Icarus, tests/cases/gcd_tb.v) | {r.sim.get('obpcell', 'not run')} | "
              f"{r.sim.get('sky130hd', 'not run')} |",
              f"| worst hold slack (ns) | {_fmt(o.get('worst_hold_slack_ns'), '', 3)} | "
              f"{_fmt(k.get('worst_hold_slack_ns'), '', 3)} |", "",
             "Cell area by ORFS's instance classes (um2):", "",
             "| class | obpcell | sky130hd |", "|---|---|---|"]
    classes = sorted(set(o.get("instances_by_class", {})) | set(k.get("instances_by_class", {})))
    for c in classes:
        lines.append(f"| {c} | {_fmt(o.get('instances_by_class', {}).get(c), '', 1)} | "
                     f"{_fmt(k.get('instances_by_class', {}).get(c), '', 1)} |")
    lines += ["", "ORFS stage times (s, from its own table):", "", "| stage | obpcell | sky130hd |", "|---|---|---|"]
    for s in sorted(set(o.get("stages_s", {})) | set(k.get("stages_s", {})), key=lambda s: (s == "Total", s)):
        lines.append(f"| {s} | {o.get('stages_s', {}).get(s, '-')} | {k.get('stages_s', {}).get(s, '-')} |")
    lines += ["", f"Whole `make gcd`: {r.total_s} s (ORFS runs in parallel {r.stages_s.get('orfs')} s, "
              f"DRC and simulations {r.stages_s.get('drc_and_sim')} s)."]
    if r.drc_total:
        lines += ["", "## DRC errors by rule", ""] + [f"- {e}: {rules}" for e, rules in r.drc.items() if rules]
    return "\n".join(lines) + "\n"


def _mw(w):
    return None if w is None else w * 1e3


def write_reports(rep: Path, r: GcdResult) -> None:
    rep.mkdir(parents=True, exist_ok=True)
    tmp = rep / ".gcd.json.tmp"
    tmp.write_text(json.dumps(dict(asdict(r), ok=r.ok, drc_total=r.drc_total), indent=1))
    tmp.replace(rep / "gcd.json")
    (rep / "gcd.md").write_text(report_md(r))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--period", type=float, default=PERIOD_NS, help="clock period in ns for both runs")
    ap.add_argument("--jobs", type=int, default=4, help="cores, split between the two ORFS runs")
    ap.add_argument("--var", action="append", default=[], metavar="NAME=VALUE",
                    help="extra make variable for the obpcell run (e.g. LIB_FILES=...)")
    ap.add_argument("--models", type=Path, action="append", help="Verilog cell models (default lib/obpcell.v)")
    a = ap.parse_args(argv)
    obp_vars = dict(v.split("=", 1) for v in a.var)
    r = run_gcd(a.build, a.period, a.jobs, obp_vars, a.models)
    print((a.build / "reports" / "gcd.md").read_text())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
