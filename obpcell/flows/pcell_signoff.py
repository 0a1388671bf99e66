"""Sign-off of the PCell sweep: DRC in three engines, LVS of every FET, cut redundancy.

Stages, each run for all PCells at once with the tools in parallel:
  1. build the sweep GDS from source (obpcell.flows.sweep)
  2. DRC: Magic drc(full), the kit's sky130A_mr.drc (feol+beol), the kit's sky130A.lydrc
     with FEOL on; every error is attributed to the case cell it lies on
  3. Magic extraction of each FET case and netgen LVS against a reference written from
     the case's parameters; W, L and finger count also read back from the extraction
  4. the contact-redundancy report of every case
The result goes to <build>/reports/pcell_signoff.{json,md}; exit 1 on any failure.

    python -m obpcell.flows.pcell_signoff build [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from obpcell.pcells import PCELLS
from obpcell.pcells.fet import FetParams
from obpcell.checks.redundancy import check_cell, format_report
from obpcell.pcells.reference import extracted_devices, fet_reference_spice
from obpcell.rules import RuleTable
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs
from obpcell.flows.sweep import Case, write_sweep
from obpcell import spec

ENGINES = tuple(spec.value("signoff.drc_engines"))
DRC_ERRORS_MAX = spec.value("signoff.drc_errors_max")       # per case and engine
LVS_VERDICT = spec.value("signoff.lvs")
SINGLE_CUTS_MAX = spec.value("signoff.single_cuts_max")
FETS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


@dataclass
class CaseResult:
    name: str
    pcell: str
    margin_nm: int
    params: dict
    drc: dict[str, dict[str, int]] = field(default_factory=dict)   # engine -> rule -> count
    lvs: str | None = None            # netgen verdict, FETs only
    devices: str | None = None        # "ok" or what differs in W/L/nf
    single_cuts: int = 0
    cuts: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return (all(sum(v.values()) <= DRC_ERRORS_MAX for v in self.drc.values()) and self.lvs in (None, LVS_VERDICT)
                and self.devices in (None, "ok") and self.single_cuts <= SINGLE_CUTS_MAX)


def log(msg: str) -> None:
    print(f"[pcell-signoff {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _drc_job(engine: str, gds: Path, top: str, work: Path):
    if engine == "magic":
        return run_magic_drc(gds, top, work / "magic")
    deck = {"klayout_mr": "mr", "klayout_lydrc_feol": "lydrc_feol"}[engine]
    return run_klayout_drc(gds, top, work / engine, deck)


def check_devices(spice: Path, p: FetParams) -> str:
    devs = extracted_devices(spice.read_text())
    problems = []
    if len(devs) != p.nf:
        problems.append(f"{len(devs)} devices for nf={p.nf}")
    for d in devs:
        if d.model != p.model or abs(d.w_um - p.w / 1000) > 1e-6 or abs(d.l_um - p.l / 1000) > 1e-6:
            problems.append(f"{d.model} w={d.w_um} l={d.l_um}")
    return "ok" if not problems else "; ".join(problems)


def _lvs_family(pcell: str, gds: Path, cases: list[Case], work: Path) -> dict[str, tuple[str, str]]:
    """Extract every FET case of one family in one Magic session, then LVS each."""
    ref_dir = work / "ref"
    ref_dir.mkdir(parents=True, exist_ok=True)
    refs, params = {}, {}
    for c in cases:
        rt = RuleTable(margin_nm=c.margin_nm)
        p = PCELLS[pcell][0](rt, **c.params)
        params[c.name] = p
        refs[c.name] = ref_dir / f"{c.name}.spice"
        refs[c.name].write_text(fet_reference_spice(c.name, p))
    nets = extract(gds, [c.name for c in cases], work / "ext", "lvs", refs)
    out = {}
    for c in cases:
        r = run_lvs(nets[c.name], c.name, refs[c.name], c.name, work / "netgen")
        out[c.name] = (r.verdict if r.ok else f"FAIL: {r.verdict}", check_devices(nets[c.name], params[c.name]))
    return out


def run(build: Path, jobs: int) -> list[CaseResult]:
    t0 = time.perf_counter()
    sweep_dir = build / "sweep"
    work = build / "pcell_signoff"
    log(f"stage 1: building the sweep into {sweep_dir}")
    sweeps = write_sweep(sweep_dir)
    results = {c.name: CaseResult(c.name, c.pcell, c.margin_nm, c.params, cuts=c.cuts)
               for cases in sweeps.values() for c in cases}
    log(f"stage 1: {len(results)} cases of {len(sweeps)} PCells in {time.perf_counter() - t0:.1f} s")

    log(f"stage 2+3: DRC ({len(ENGINES)} engines x {len(sweeps)} PCells) and FET LVS on {jobs} workers")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        drc_f = {(pcell, e): pool.submit(_drc_job, e, sweep_dir / f"{pcell}.gds", f"{pcell}_sweep",
                                          work / pcell)
                 for pcell in sweeps for e in ENGINES}
        lvs_f = {pcell: pool.submit(_lvs_family, pcell, sweep_dir / f"{pcell}.gds", sweeps[pcell],
                                    work / pcell / "lvs")
                 for pcell in sweeps if pcell in FETS}
        stray = []
        for (pcell, engine), f in drc_f.items():
            res = f.result()
            log(f"  {engine:20s} {pcell:15s} {res.count} errors")
            seen = set()
            for case in sweeps[pcell]:
                errs = res.errors_in(case.bbox_um)
                seen.update(errs)
                counts: dict[str, int] = {}
                for e in errs:
                    counts[e.rule_id] = counts.get(e.rule_id, 0) + 1
                results[case.name].drc[engine] = counts
            stray += [(pcell, engine, e.rule_id, e.box_um) for e in res.errors if e not in seen]
        for pcell, f in lvs_f.items():
            for name, (verdict, devices) in f.result().items():
                results[name].lvs, results[name].devices = verdict, devices
            log(f"  lvs {pcell}: {sum(v[0] == 'match' for v in f.result().values())}/{len(f.result())} match")

    log("stage 4: contact redundancy")
    red_lines = []
    for pcell in sweeps:
        layout = db.Layout()
        layout.read(str(sweep_dir / f"{pcell}.gds"))
        reps = []
        for case in sweeps[pcell]:
            rep = check_cell(layout, case.name, RuleTable(margin_nm=case.margin_nm))
            results[case.name].single_cuts = len(rep.flags)
            reps.append(rep)
        red_lines.append(format_report(reps))
    elapsed = time.perf_counter() - t0
    out = list(results.values())
    write_reports(build / "reports", out, stray, "\n\n".join(red_lines), elapsed)
    bad = [r.name for r in out if not r.ok]
    log(f"done in {elapsed:.1f} s: {len(out) - len(bad)}/{len(out)} cases clean"
        + (f", {len(stray)} errors outside any case" if stray else ""))
    if stray:
        raise SystemExit(f"DRC errors outside any case cell: {stray[:5]}")
    return out


def write_reports(rep_dir: Path, results: list[CaseResult], stray, redundancy: str, elapsed: float) -> None:
    rep_dir.mkdir(parents=True, exist_ok=True)
    payload = {"elapsed_s": round(elapsed, 1), "stray_errors": stray,
               "cases": [dict(asdict(r), ok=r.ok) for r in results]}
    tmp = rep_dir / ".pcell_signoff.json.tmp"
    tmp.write_text(json.dumps(payload, indent=1))
    tmp.replace(rep_dir / "pcell_signoff.json")
    lines = ["# PCell sweep sign-off", "",
             "| PCell | cases | Magic drc(full) | KLayout _mr (feol+beol) | KLayout lydrc (FEOL on) | LVS match | W/L/nf | single cuts where two fit |",
             "|---|---|---|---|---|---|---|---|"]
    by_pcell: dict[str, list[CaseResult]] = {}
    for r in results:
        by_pcell.setdefault(r.pcell, []).append(r)
    for pcell, rs in by_pcell.items():
        drc = [sum(sum(r.drc.get(e, {}).values()) for r in rs) for e in ENGINES]
        fets = [r for r in rs if r.lvs is not None]
        lvs = f"{sum(r.lvs == 'match' for r in fets)}/{len(fets)}" if fets else "-"
        dev = f"{sum(r.devices == 'ok' for r in fets)}/{len(fets)}" if fets else "-"
        lines.append(f"| {pcell} | {len(rs)} | {drc[0]} | {drc[1]} | {drc[2]} | {lvs} | {dev} | "
                     f"{sum(r.single_cuts for r in rs)} |")
    lines += ["", f"Wall time {elapsed:.1f} s.", "", "## Failing cases", ""]
    lines += [f"- {r.name} {r.params}: drc={r.drc} lvs={r.lvs} devices={r.devices} single={r.single_cuts}"
              for r in results if not r.ok] or ["none"]
    (rep_dir / "pcell_signoff.md").write_text("\n".join(lines) + "\n")
    (rep_dir / "pcell_redundancy.txt").write_text(redundancy + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    results = run(a.build, a.jobs)
    print((a.build / "reports" / "pcell_signoff.md").read_text())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
