"""Sign-off of the row cells, for one cell or all, the tools run in parallel.

Stages:
  1. GDS of every cell from source (build/cells/obpcell.gds) and the LEF, Verilog and CDL
     views from the same descriptions (build/cells/views)
  2. DRC, Magic drc(full), kit sky130A_mr.drc (feol+beol), kit sky130A.lydrc (FEOL on),
     in two contexts: each cell between two taps, and the abutment array
  3. Magic extraction: an LVS netlist and an R+C netlist
  4. netgen LVS against the hand-written schematics/<cell>.spice
  5. the LEF checked against the GDS
  6. XOR of diff/poly/met1 against every sky130_fd_sc_hd cell of the same width
  7. the contact-redundancy report
  8. a PNG of each cell
  9. DC checks of the ties, fills and decap on the R+C netlists at tt and ss
 10. OpenROAD pin access of every cell alone, R0 and MX: every signal pin needs at least
     two on-grid access points in both orientations
The summary table goes to build/reports/cells_summary.{md,json}; exit 1 on any failure.

    python -m obpcell.flows.cell_signoff build [--cell obpcell__inv_1 ...] [--jobs N]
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

from obpcell.flows.characterize import dc

from obpcell.checks import kitxor

from obpcell.checks import lefcheck

from obpcell.views import abstract as views
from obpcell.cells.contexts import TAP_PITCH_NM, abutment_pairs, array, edge_signature, layer_bands_nm, tapped, write_context
from obpcell.cells.library import CELLS, build_cell, devices, signoff_cells, spec
from obpcell.geometry import emit
from obpcell.checks.redundancy import check_cell as redundancy_of
from obpcell.views.render import render_png
from obpcell.rules import RuleTable
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs
from obpcell.signoff import pin_access
from obpcell.signoff.tools import kit
from obpcell.template import RowTemplate
from obpcell import REPO_ROOT
from obpcell import spec as specification

ROOT = REPO_ROOT
SCHEMATICS = ROOT / "schematics"
TAP = "obpcell__tap_2"
ENGINES = tuple(specification.value("signoff.drc_engines"))
CONTEXTS = ("tapped", "array")
# the verdict: the specification's sign-off limits
DRC_ERRORS_MAX = specification.value("signoff.drc_errors_max")       # per cell, context and engine
LVS_VERDICT = specification.value("signoff.lvs")
SINGLE_CUTS_MAX = specification.value("signoff.single_cuts_max")


@dataclass
class CellResult:
    name: str
    sites: int
    width_um: float
    area_um2: float
    transistors: int
    drc: dict[str, dict[str, int]] = field(default_factory=dict)     # "context/engine" -> rule -> n
    lvs: str = ""
    lef: list[str] = field(default_factory=list)
    single_cuts: int = 0
    kit_xor: str = ""
    kit_xor_ok: bool = False
    dc: list[dict] = field(default_factory=list)
    access_points: str = ""                                          # on-grid APs per pin, R0/MX
    access_by_pin: dict[str, dict[str, list[int]]] = field(default_factory=dict)  # orient -> pin -> [APs, on-grid]
    pin_access_problems: list[str] = field(default_factory=list)

    @property
    def drc_total(self) -> int:
        return sum(sum(v.values()) for v in self.drc.values())

    @property
    def ok(self) -> bool:
        return (all(sum(v.values()) <= DRC_ERRORS_MAX for v in self.drc.values())
                and self.lvs.startswith(LVS_VERDICT) and not self.lef and self.single_cuts <= SINGLE_CUTS_MAX
                and self.kit_xor_ok and all(d["ok"] for d in self.dc) and not self.pin_access_problems)


def log(msg: str) -> None:
    print(f"[cell-signoff {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def build_library(names: list[str], rt: RuleTable, t: RowTemplate, out_dir: Path):
    """Stage 1: the library GDS and its views; returns {name: (spec, geometry, width)}."""
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    built = {}
    for n in names:
        s = spec(n)
        g, w = build_cell(rt, t, s)
        emit(layout, n, g)
        built[n] = (s, g, w)
    gds = out_dir / "obpcell.gds"
    tmp = out_dir / ".tmp-obpcell.gds"
    layout.write(str(tmp))
    tmp.replace(gds)
    for stem, group in view_groups(names).items():
        write_view_files(out_dir / "views", [built[n] for n in group], t, stem)
    return layout, gds, built


def view_groups(names: list[str]) -> dict[str, list[str]]:
    """Which view files hold which cells: the CCAL family apart, as in lib/, so that a flow that
    reads build/cells/views/obpcell.lef with the Liberty (the characterisation's CTS check) meets
    no cell the Liberty lacks."""
    ccal = [n for n in names if spec(n).power_clocked]
    out = {"obpcell": [n for n in names if n not in ccal], CCAL_VIEWS: ccal}
    return {k: v for k, v in out.items() if v}


def write_view_files(dest: Path, ordered: list, t: RowTemplate, stem: str = "obpcell") -> list[Path]:
    """LEF, Verilog and CDL of (spec, geometry, width) triples, in their order."""
    dest.mkdir(parents=True, exist_ok=True)
    specs = [s for s, _, _ in ordered]
    files = {f"{stem}.lef": views.lef_library(ordered, t), f"{stem}.v": views.verilog_library(specs),
             f"{stem}.cdl": views.cdl_library(specs)}
    for name, text in files.items():
        (dest / name).write_text(text)
    return [dest / n for n in files]


CCAL_VIEWS = "obpcell_ccal"     # the CCAL family's LEF, Verilog and CDL, apart from the characterised library's


def write_views(dest: Path, rt: RuleTable | None = None) -> list[Path]:
    """The committed views (lib/), written from every cell's description: the library of
    `CELLS` in obpcell.{lef,v,cdl}, the CCAL family (no Liberty yet, so no flow that reads
    obpcell.lef meets it) in obpcell_ccal.{lef,v,cdl}."""
    rt, t = rt or RuleTable(), RowTemplate()
    out = write_view_files(dest, [(s, *build_cell(rt, t, s)) for s in CELLS.values()], t)
    ccal = [s for n, s in signoff_cells().items() if n not in CELLS]
    return out + write_view_files(dest, [(s, *build_cell(rt, t, s)) for s in ccal], t, CCAL_VIEWS)


def _drc(engine: str, gds: Path, top: str, work: Path):
    if engine == "magic":
        return run_magic_drc(gds, top, work / "magic")
    return run_klayout_drc(gds, top, work / engine, {"klayout_mr": "mr", "klayout_lydrc_feol": "lydrc_feol"}[engine])


def dc_jobs(names: list[str]) -> list[tuple[str, str, str | None, str | None]]:
    """(cell, kind, output pin, rail) for every cell that has a DC check."""
    out = []
    for n in names:
        s = spec(n)
        if s.lef_class == "CORE TIEHIGH":
            out.append((n, "tie", s.signal_pins[0].name, "VPWR"))
        elif s.lef_class == "CORE TIELOW":
            out.append((n, "tie", s.signal_pins[0].name, "VGND"))
        elif s.kind in ("fill", "decap"):
            out.append((n, s.kind, None, None))
    return out


def run(build: Path, names: list[str], jobs: int) -> list[CellResult]:
    t0 = time.perf_counter()
    rt, t = RuleTable(), RowTemplate()
    work = build / "cells"
    names = list(dict.fromkeys(names))
    lib_names = names if TAP in names else names + [TAP]
    log(f"stage 1: building {len(lib_names)} cells and their views")
    layout, gds, built = build_library(lib_names, rt, t, work)
    widths = {n: w for n, (_, _, w) in built.items()}
    results = {n: CellResult(n, widths[n] // t.site_w, widths[n] / 1000, widths[n] * t.height / 1e6,
                             len(devices(built[n][0]))) for n in names}

    ctx_dir = work / "ctx"
    ctx_dir.mkdir(exist_ok=True)
    bands = layer_bands_nm(rt)
    sigs = {side: {n: edge_signature(layout, n, side, bands) for n in names} for side in ("left", "right")}
    pairs = abutment_pairs(names, sigs["right"], sigs["left"], widths, TAP_PITCH_NM - widths[TAP])
    log(f"  array: {len(pairs)} abutting pairs ({len(set(sigs['right'].values()))} right-edge and "
        f"{len(set(sigs['left'].values()))} left-edge kinds, each layer within its largest spacing rule "
        f"({min(bands.values())}..{max(bands.values())} nm), and each cell beside itself)")
    placements = {"tapped": tapped(names, widths, TAP, t), "array": array(names, widths, TAP, t, pairs)}
    for ctx, pl in placements.items():
        write_context(ctx_dir / f"{ctx}.gds", f"ctx_{ctx}", layout, pl)

    log(f"stages 2-4: DRC in {len(CONTEXTS)} contexts x {len(ENGINES)} engines, extraction, LVS "
        f"({jobs} workers)")
    refs = {n: SCHEMATICS / f"{n}.spice" for n in names}
    for n, r in refs.items():
        if not r.is_file():
            raise SystemExit(f"{n}: no hand-written schematic at {r}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pa_f = [pool.submit(pin_access.run_pin_access, kit().tech_lef, work / "views" / f"{stem}.lef", group,
                            work / "pin_access" / stem, max(1, jobs // 2))
                for stem, group in view_groups(names).items()]
        drc_f = {(ctx, e): pool.submit(_drc, e, ctx_dir / f"{ctx}.gds", f"ctx_{ctx}", work / "drc" / ctx)
                 for ctx in CONTEXTS for e in ENGINES}
        ext_f = {mode: pool.submit(extract, gds, names, work / "ext", mode, refs) for mode in ("lvs", "rc")}
        nets = ext_f["lvs"].result()
        lvs_f = {n: pool.submit(run_lvs, nets[n], n, refs[n], n, work / "netgen") for n in names}
        rc_nets = ext_f["rc"].result()
        dc_f = {(n, corner): pool.submit(dc.run, n, rc_nets[n], corner, kind, pin, rail, work / "dc")
                for n, kind, pin, rail in dc_jobs(names) for corner in dc.DC_CORNERS}
        for (ctx, engine), f in drc_f.items():
            res = f.result()
            log(f"  {ctx:7s} {engine:20s} {res.count} errors")
            for n in names:
                counts: dict[str, int] = {}
                for p in placements[ctx]:
                    if p.cell != n:
                        continue
                    b = p.box
                    for e in res.errors_in((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)):
                        counts[e.rule_id] = counts.get(e.rule_id, 0) + 1
                results[n].drc[f"{ctx}/{engine}"] = counts
        for n, f in lvs_f.items():
            r = f.result()
            results[n].lvs = r.verdict if r.ok else f"FAIL: {r.verdict}"
        for (n, corner), f in dc_f.items():
            results[n].dc.append(dict(asdict(f.result()), ok=f.result().ok))
        apply_pin_access(results, [p for f in pa_f for p in f.result()])
    log(f"  lvs: {sum(r.lvs == 'match' for r in results.values())}/{len(names)} match; "
        f"dc: {sum(len(r.dc) for r in results.values())} runs; pin access: "
        f"{sum(not r.pin_access_problems for r in results.values())}/{len(names)} cells reachable")

    log("stages 5-8: LEF check, kit XOR, redundancy, pictures")
    lef_problems = [p for stem in view_groups(names) for p in
                    lefcheck.check((work / "views" / f"{stem}.lef").read_text(), layout)]
    for n in names:
        results[n].lef = [p for p in lef_problems if p.startswith(n + "/") or p.startswith(n + ":")]
    for v in kitxor.compare(layout, {n: widths[n] for n in names}):
        results[v.cell].kit_xor, results[v.cell].kit_xor_ok = v.text(), v.ok
    for n in names:
        results[n].single_cuts = len(redundancy_of(layout, n, rt).flags)
        render_png(gds, n, build / "reports" / "cells" / f"{n}.png", 400, 800)
    out = [results[n] for n in names]
    elapsed = time.perf_counter() - t0
    write_reports(build / "reports", out, elapsed)
    log(f"done in {elapsed:.1f} s: {sum(r.ok for r in out)}/{len(out)} cells pass")
    return out


def apply_pin_access(results: dict[str, CellResult], pa: list[pin_access.PinAccess]) -> None:
    """Stage 10: access points per pin into each cell's result; every problem names cell, orientation, pin."""
    for n, r in results.items():
        mine = [p for p in pa if p.cell == n]
        r.access_points = pin_access.summary(mine, n)
        r.pin_access_problems = pin_access.problems(mine)
        for p in mine:
            r.access_by_pin.setdefault(p.orient, {})[p.pin] = [len(p.points), p.on_grid]
        r.pin_access_problems += [f"{n} {o} pin {pin.name}: not in the pin-access run" for o in pin_access.ORIENTS
                                  for pin in spec(n).signal_pins if pin.name not in r.access_by_pin.get(o, {})]


def summary_table(results: list[CellResult]) -> list[str]:
    head = ["cell", "sites", "area um2", "transistors"] + [f"DRC {c}/{e}" for c in CONTEXTS for e in
                                                          ("Magic", "KL mr", "KL lydrc")] + \
        ["LVS", "LEF", "single cuts", "kit XOR", "access points per pin"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        drc = [str(sum(r.drc.get(f"{c}/{e}", {}).values())) for c in CONTEXTS for e in ENGINES]
        lines.append("| " + " | ".join([r.name, str(r.sites), f"{r.area_um2:.2f}", str(r.transistors)] + drc +
                                        [r.lvs, "ok" if not r.lef else f"{len(r.lef)} problems",
                                         str(r.single_cuts), r.kit_xor, r.access_points]) + " |")
    return lines


def write_reports(rep: Path, results: list[CellResult], elapsed: float) -> None:
    rep.mkdir(parents=True, exist_ok=True)
    payload = {"elapsed_s": round(elapsed, 1), "cells": [dict(asdict(r), ok=r.ok) for r in results]}
    tmp = rep / ".cells_summary.json.tmp"
    tmp.write_text(json.dumps(payload, indent=1))
    tmp.replace(rep / "cells_summary.json")
    lines = ["# Row-cell sign-off", ""] + summary_table(results) + ["", "## DC checks (R+C extracted netlists)", "",
                                                                  "| cell | corner | check | result |", "|---|---|---|---|"]
    for r in results:
        for d in r.dc:
            if d["kind"] == "tie":
                what = f"V(out) = {d['v_out']:.6f} V, rail {d['rail_v']:.2f} V"
            elif d["kind"] == "decap":
                what = f"C = {d['c_ff']:.2f} fF, I(VPWR) = {d['i_supply']:.3g} A"
            else:
                what = f"I(VPWR) = {d['i_supply']:.3g} A"
            lines.append(f"| {r.name} | {d['corner']} | {d['kind']} | {what} {'ok' if d['ok'] else 'FAIL'} |")
    lines += ["", "Access points per pin: on-grid access points (x on a 0.46 um vertical track, y on a 0.34 um",
              "horizontal track) that OpenROAD's pin access found with the cell alone in an R0 / MX row;",
              "`0!` is DRT-0073 (no access point at all). A pass needs at least "
              f"{pin_access.MIN_ON_GRID} in both orientations.", "", f"Wall time {elapsed:.1f} s."]
    bad = [r for r in results if not r.ok]
    lines += ["", "## Failing cells", ""] + ([f"- {r.name}: drc={ {k: v for k, v in r.drc.items() if v} } "
                                             f"lvs={r.lvs} lef={r.lef} single={r.single_cuts} xor={r.kit_xor}"
                                             + "".join(f"\n  - pin access: {p}" for p in r.pin_access_problems)
                                             for r in bad] or ["none"])
    (rep / "cells_summary.md").write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--write-views", type=Path, metavar="DIR",
                    help="only write the LEF, Verilog and CDL of every cell into DIR (the committed lib/)")
    ap.add_argument("--cell", action="append", help="a cell name (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    if a.write_views:
        for p in write_views(a.write_views):
            print(f"wrote {p}")
        return 0
    names = a.cell or list(signoff_cells())
    try:
        for n in names:
            spec(n)
    except KeyError as e:
        print(f"error: {e.args[0]}", file=sys.stderr)
        return 2
    results = run(a.build, names, a.jobs)
    print((a.build / "reports" / "cells_summary.md").read_text())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
