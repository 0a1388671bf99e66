"""The routed test block, in stages, with a report.

Stages:
  1. the block netlist from the cell library (netlist.py)
  2. the LEF the flow reads checked against the cells' GDS (lefcheck)
  3. OpenROAD: floorplan, taps, PDN, placement, fill, global and detailed route (flow.py)
  4. DEF + cell GDS -> block GDS (merge.py)
  5. DRC of the block GDS: Magic drc(full), kit sky130A_mr.drc (feol+beol), kit lydrc (FEOL on)
  6. Magic extraction of the block and netgen LVS against the routed Verilog + schematics
  7. a PNG of the block
Writes build/reports/block.{md,json} (or <name>.{md,json}); exit 1 unless the router
ended at 0 violations, every DRC engine at 0 and LVS matched.

    python -m obpcell.flows.block build [--small] [--lef L] [--name N]

`run_block(..., netlist=...)` routes a design written elsewhere (block B: obpcell/flows/block/block_b.py).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from obpcell.checks import lefcheck, power_clocks
from obpcell.cells.library import signoff_cells
from obpcell.flows.block import netlist as blocknet
from obpcell.flows.block.flow import PC_LEF_VAR, PLATFORM_DIR, FlowResult, platform_config, run_flow
from obpcell.flows.block.lvs_netlist import parse_verilog, spice_netlist
from obpcell.flows.block.merge import merge
from obpcell.views.render import render_png
from obpcell.signoff.drc_result import DrcResult
from obpcell.signoff.klayout_drc import run_klayout_drc
from obpcell.signoff.magic_drc import run_magic_drc
from obpcell.signoff.magic_ext import extract
from obpcell.signoff.netgen_lvs import run_lvs
from obpcell import REPO_ROOT, spec

ROOT = REPO_ROOT
SCHEMATICS = ROOT / "schematics"
ENGINES = tuple(spec.value("signoff.drc_engines"))
# the verdict: the specification's sign-off limits
DRC_ERRORS_MAX = spec.value("signoff.drc_errors_max")       # per block and engine
DRT_VIOLATIONS_MAX = spec.value("signoff.drt_violations_max")
LVS_VERDICT = spec.value("signoff.lvs")
# the full block and the small one the planted-fault tests route: netlist shape and the
# floorplan utilisation of the logic cells (the taps come on top: in a core of 3 rows
# they take a larger share, so the small block is floorplanned looser). The full block keeps
# to about 800 chained cells whatever the library size: 4 passes of 10 chains with 16 logic
# cells, one pass (each cell 10 times plus its fan-out copy) from 34 logic cells on; the
# flip-flops and latches twice each on top. 10 chains, not 12 as before the flops: two
# chains of logic cells take about the area of the 36 flops, so the block (and its DRC and
# extraction time) stays the same size.
# The power-clocked (CCAL) gates form a chain of their own, twice through the family in the
# full block, once in the small one (placed in the power-clock rows by pclock.tcl).
SIZES = {"full": {"chains": 10, "passes": 4, "min_copies": 2, "max_gates": 800, "ccal_copies": 2},
         "small": {"chains": 1, "passes": 1, "min_copies": 1, "flop_copies": 0, "ccal_copies": 1}}
UTIL_PCT = {"full": 65, "small": 45}


def log(msg: str) -> None:
    print(f"[block {time.strftime('%H:%M:%S')}] {msg}", flush=True)


@dataclass
class BlockResult:
    name: str
    size: str
    sc_lef: str
    floorplan_util_pct: float = 0.0
    netlist_cells: dict[str, int] = field(default_factory=dict)
    lef_problems: list[str] = field(default_factory=list)
    flow_ok: bool = False
    flow_error: str = ""
    cells: dict[str, int] = field(default_factory=dict)
    rows: int = 0
    core_um: list[float] = field(default_factory=list)
    die_um: list[float] = field(default_factory=list)
    core_area_um2: float | None = None
    utilisation_pct: float | None = None
    wire_length_um: float | None = None
    vias: int | None = None
    drt_violations: int | None = None
    drt_by_type: dict[str, int] = field(default_factory=dict)
    power_grid: dict[str, bool] = field(default_factory=dict)            # net -> connected (check_power_grid)
    power_clocks: dict = field(default_factory=dict)                     # obpcell.checks.power_clocks.summary
    drc: dict[str, dict[str, int]] = field(default_factory=dict)        # engine -> rule -> n
    drc_where: list[str] = field(default_factory=list)                   # first errors, with the cell under them
    lvs: str = "not run"
    lvs_report: str = ""
    stages_s: dict[str, float] = field(default_factory=dict)
    openroad_stages_s: dict[str, float] = field(default_factory=dict)
    total_s: float = 0.0
    gds: str = ""
    png: str = ""
    png_pclock: str = ""                                                 # the power-clock rows, zoomed

    @property
    def drc_total(self) -> int:
        return sum(sum(v.values()) for v in self.drc.values())

    @property
    def ok(self) -> bool:
        pc_ok = not self.power_clocks.get("problems") and (
            not self.power_clocks.get("cells") or all(self.power_grid.get(n) for n in power_clocks.PC_NETS))
        return (self.flow_ok and self.drt_violations <= DRT_VIOLATIONS_MAX and set(self.drc) == set(ENGINES)
                and all(sum(v.values()) <= DRC_ERRORS_MAX for v in self.drc.values())
                and self.lvs.startswith(LVS_VERDICT) and not self.lef_problems and pc_ok)


def _timed(res: BlockResult, stage: str, fn, *args, **kw):
    t0 = time.perf_counter()
    try:
        return fn(*args, **kw)
    finally:
        res.stages_s[stage] = round(time.perf_counter() - t0, 2)


# Each tool on the whole block may take this long. Why so long: `make test` runs the block beside
# the characterisation and the CCAL simulations, which keep every core busy; the FEOL deck that takes
# 10.5 min on a quiet machine ran past 30 min there (a CI run stopped on the former 1800 s).
BLOCK_TOOL_TIMEOUT_S = 5400


def _drc(engine: str, gds: Path, top: str, work: Path) -> DrcResult:
    if engine == "magic":
        return run_magic_drc(gds, top, work / "magic", timeout=BLOCK_TOOL_TIMEOUT_S)
    return run_klayout_drc(gds, top, work / engine, {"klayout_mr": "mr", "klayout_lydrc_feol": "lydrc_feol"}[engine],
                           timeout=BLOCK_TOOL_TIMEOUT_S)


def where(errors, gds: Path, top: str, limit: int = 20) -> list[str]:
    """'engine rule at (x, y) in instance (master)' for the first `limit` errors: an error
    inside a cell (not on the routing) names the cell so that its layout can be fixed."""
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.cell(top)
    out = []
    for e in errors[:limit]:
        b = db.DBox(*e.box_um)
        under = sorted({f"{i.property(1) or '?'} ({ly.cell(i.cell_index).name})"
                        for i in t.each_overlapping_inst(b.enlarged(0.001, 0.001))
                        if ly.cell(i.cell_index).name.startswith("obpcell__")})
        out.append(f"{e.engine} {e.rule_id} at ({b.center().x:.3f}, {b.center().y:.3f}) "
                   f"box {e.box_um} over {', '.join(under) or 'routing only'}")
    return out


def run_block(build: Path, size: str = "full", name: str = "block", sc_lef: Path | None = None,
              threads: int = 8, netlist: blocknet.Netlist | None = None, util_pct: float | None = None,
              refuse_pc_problems: bool = False) -> BlockResult:
    """The whole block flow into build/block/<name>/; the report into build/reports/<name>.*

    `netlist` (with `util_pct`): route that design instead of the generated test block of `size`
    (`size` is then only a label); its masters are checked against the library before anything
    is written (`NetlistError` names an unknown cell). `refuse_pc_problems`: stop after routing,
    naming the instances, when a power-clocked cell is off its VPC/VPCB rails (otherwise the
    problems only fail the verdict)."""
    t0 = time.perf_counter()
    build = Path(build).resolve()
    n = netlist if netlist is not None else blocknet.build_netlist(**SIZES[size])
    blocknet.check_masters(n, signoff_cells())
    work = build / "block" / name
    work.mkdir(parents=True, exist_ok=True)
    cfg = platform_config()
    cells_gds = Path(cfg["GDS_FILES"].split()[0])
    lef = Path(sc_lef).resolve() if sc_lef else Path(cfg["SC_LEF"])
    util = util_pct if util_pct is not None else UTIL_PCT[size]
    res = BlockResult(name, size, str(lef), util)
    if not cells_gds.is_file():
        raise SystemExit(f"block: no cell GDS at {cells_gds}: run `make cells` first")
    top = n.top

    log(f"stage 1: netlist ({size}, {len(n.instances)} instances)")
    v = work / f"{top}.v"
    v.write_text(blocknet.verilog(n))
    if netlist is None:
        # the same block without the power-clocked cells, for `make block-orfs` (ORFS has no
        # power-clock step: it would place CCAL gates in any row, with no rails under their pins)
        (work / f"{top}.cmos.v").write_text(blocknet.verilog(blocknet.build_netlist(**{**SIZES[size], "ccal_copies": 0})))
    res.netlist_cells = n.count_by_master()

    log("stage 2: LEF against the cell GDS")
    cells_ly = db.Layout()
    cells_ly.read(str(cells_gds))
    lefs = [lef] + ([Path(cfg[PC_LEF_VAR])] if cfg.get(PC_LEF_VAR) else [])
    res.lef_problems = _timed(res, "lefcheck", lambda: [p for f in lefs for p in lefcheck.check(f.read_text(), cells_ly)])

    log(f"stage 3: OpenROAD ({len(n.instances)} cells)")
    fr: FlowResult = _timed(res, "openroad", run_flow, v, top, work / "openroad", sc_lef=lef,
                              util_pct=util, threads=threads)
    res.flow_ok, res.flow_error = fr.ok, fr.error
    res.cells, res.rows, res.core_um, res.die_um = fr.cells, fr.rows, list(fr.core_um), list(fr.die_um)
    res.core_area_um2 = fr.core_area_um2 if fr.core_um else None
    res.utilisation_pct, res.wire_length_um, res.vias = fr.utilisation_pct, fr.wire_length_um, fr.vias
    res.drt_violations, res.drt_by_type, res.openroad_stages_s = fr.drt_violations, fr.drt_by_type, fr.stages_s
    res.power_grid = fr.power_grid
    if not fr.ok:
        log(f"OpenROAD failed: {fr.error}")
        return _finish(build, res, t0)
    log(f"routed: {fr.drt_violations} DRT violations, {fr.wire_length_um} um, {fr.vias} vias")
    res.power_clocks = power_clocks.summary(power_clocks.read_dump((fr.out_dir / "special_shapes.txt").read_text()))
    pc = res.power_clocks
    log(f"power clocks: {pc['cells']} power-clocked cells, {pc['rails_met2']} met2 rails, {pc['straps_met3']} met3 "
        f"straps, {pc['via2']} via2, {len(pc['problems'])} problems")
    if refuse_pc_problems and pc["problems"]:
        res.flow_ok = False
        res.flow_error = refusal(pc["problems"])
        log(res.flow_error)
        return _finish(build, res, t0)

    log("stage 4: merge DEF and cell GDS")
    gds = work / f"{top}.gds"
    _timed(res, "merge", merge, fr.out_dir / f"{top}.def", Path(cfg["TECH_LEF"]), lefs, cells_gds, gds, top)
    res.gds = str(gds)

    log("stages 5-6: DRC (3 engines) and extraction in parallel, then LVS")
    ref = work / f"{top}.lvs_ref.spice"
    ref.write_text(spice_netlist(parse_verilog((fr.out_dir / f"{top}.routed.v").read_text(), top), SCHEMATICS))
    with ThreadPoolExecutor(max_workers=4) as pool:
        t_drc = time.perf_counter()
        drc_f = {e: pool.submit(_drc, e, gds, top, work / "drc") for e in ENGINES}
        t_ext = time.perf_counter()
        ext_f = pool.submit(extract, gds, [top], work / "ext", "lvs", {top: ref}, timeout=BLOCK_TOOL_TIMEOUT_S)
        spice = ext_f.result()[top]
        res.stages_s["extract"] = round(time.perf_counter() - t_ext, 2)
        lvs = _timed(res, "lvs", run_lvs, spice, top, ref, top, work / "lvs", timeout=BLOCK_TOOL_TIMEOUT_S)
        res.lvs, res.lvs_report = lvs.verdict, str(lvs.out)
        drcs = {e: f.result() for e, f in drc_f.items()}
        res.stages_s["drc"] = round(time.perf_counter() - t_drc, 2)
    res.drc = {e: r.by_rule() for e, r in drcs.items()}
    res.drc_where = where([x for r in drcs.values() for x in r.errors], gds, top)

    log("stage 7: picture")
    png = build / "reports" / f"{name}.png"
    _timed(res, "png", render_png, gds, top, png, 1000, 1000, hide=((235, 4), (81, 4)))
    res.png = str(png)
    box = power_clocks.region_um(power_clocks.read_dump((fr.out_dir / "special_shapes.txt").read_text()))
    if box:
        png_pc = build / "reports" / f"{name}_pclock.png"
        _timed(res, "png_pclock", render_png, gds, top, png_pc, 1400, 700, hide=((235, 4), (81, 4)), box_um=box)
        res.png_pclock = str(png_pc)
    return _finish(build, res, t0)


def refusal(problems: list[str]) -> str:
    """The error that stops a flow whose power-clocked cells are not all on their rails."""
    return f"refused: {len(problems)} power-clock problems: " + "; ".join(problems)


def _finish(build: Path, res: BlockResult, t0: float) -> BlockResult:
    res.total_s = round(time.perf_counter() - t0, 2)
    write_reports(build / "reports", res)
    log(f"done in {res.total_s:.1f} s: {'PASS' if res.ok else 'FAIL'}")
    return res


def report_md(r: BlockResult) -> str:
    drc = {e: sum(v.values()) for e, v in r.drc.items()}
    grid = ", ".join(f"{n} {'yes' if ok else 'no'}" for n, ok in r.power_grid.items()) or "-"
    lines = [f"# Routed block `{r.name}` ({r.size})", "",
             f"Verdict: **{'PASS' if r.ok else 'FAIL'}**", "",
             "| item | value |", "|---|---|",
             f"| cell LEF | `{Path(r.sc_lef).name}`: {'matches the GDS' if not r.lef_problems else f'{len(r.lef_problems)} problems'} |",
             f"| OpenROAD | {'ok' if r.flow_ok else r.flow_error} |",
             f"| rows | {r.rows} |",
             f"| core | {r.core_um} um, {r.core_area_um2} um2 |",
             f"| die | {r.die_um} um |",
             f"| utilisation: floorplan target (logic cells) / final (with taps) | "
             f"{r.floorplan_util_pct:g} % / {r.utilisation_pct} % |",
             f"| wire length | {r.wire_length_um} um |",
             f"| vias | {r.vias} |",
             f"| detailed-router violations | {r.drt_violations} {r.drt_by_type or ''} |",
             f"| power grid connected (check_power_grid) | {grid} |",
             f"| power clocks VPC/VPCB | {_pc_line(r.power_clocks)} |",
             f"| DRC Magic drc(full) / KLayout mr / KLayout lydrc | "
             f"{drc.get('magic', '-')} / {drc.get('klayout_mr', '-')} / {drc.get('klayout_lydrc_feol', '-')} |",
             f"| LVS (netgen, routed Verilog + schematics) | {r.lvs} |",
             f"| total time | {r.total_s} s |", "",
             "## Cells by master", "", "| master | in the netlist | in the block |", "|---|---|---|"]
    for m in sorted(set(r.cells) | set(r.netlist_cells)):
        lines.append(f"| {m} | {r.netlist_cells.get(m, 0)} | {r.cells.get(m, 0)} |")
    lines += ["", "## Time per stage (s)", "", "| stage | s |", "|---|---|"]
    lines += [f"| openroad: {k} | {v:.2f} |" for k, v in r.openroad_stages_s.items()]
    lines += [f"| {k} | {v:.2f} |" for k, v in r.stages_s.items()]
    if r.drc_total:
        lines += ["", "## DRC errors by rule", ""] + [f"- {e}: {rules}" for e, rules in r.drc.items() if rules]
        lines += ["", "First errors and the cells under them:", ""] + [f"- {w}" for w in r.drc_where]
    if r.lef_problems:
        lines += ["", "## LEF problems", ""] + [f"- {p}" for p in r.lef_problems]
    if r.png:
        lines += ["", f"![block]({Path(r.png).name})"]
    if r.png_pclock:
        lines += ["", f"![power-clock rows]({Path(r.png_pclock).name})"]
    return "\n".join(lines) + "\n"


def _pc_line(pc: dict) -> str:
    if not pc or not pc.get("cells"):
        return "no power-clocked cells"
    probs = pc["problems"]
    return (f"{pc['cells']} power-clocked cells ({len(pc['masters'])} masters) on {pc['rails_met2']} met2 rails, "
            f"fed by {pc['straps_met3']} met3 straps with {pc['via2']} via2 from 2 block pins; special nets apart "
            f"from VPWR/VGND: {'yes' if not probs else f'NO, {len(probs)} problems: {probs[:3]}'}")


def write_reports(rep: Path, r: BlockResult) -> None:
    rep.mkdir(parents=True, exist_ok=True)
    payload = dict(asdict(r), ok=r.ok, drc_total=r.drc_total)
    tmp = rep / f".{r.name}.json.tmp"
    tmp.write_text(json.dumps(payload, indent=1))
    tmp.replace(rep / f"{r.name}.json")
    (rep / f"{r.name}.md").write_text(report_md(r))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--small", action="store_true", help="the small block of the planted-fault tests")
    ap.add_argument("--lef", type=Path, help="route with this cell LEF instead of the platform's")
    ap.add_argument("--name", default=None, help="report name (default block, block_small)")
    ap.add_argument("--threads", type=int, default=8)
    a = ap.parse_args(argv)
    size = "small" if a.small else "full"
    name = a.name or ("block" if size == "full" else "block_small")
    r = run_block(a.build, size, name, a.lef, a.threads)
    print((a.build / "reports" / f"{name}.md").read_text())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
