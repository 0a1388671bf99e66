"""The CCAL simulation set, in stages:

  1. netlists: the CCAL gates (a cell name -> SPICE file map: the hand-written stand-ins in
     tests/cases/ until the cell build extracts them, `--ccal-source extracted` for
     build/cells/ext/rc/), sky130_fd_sc_hd inv_1/nand2_1/nor2_1/xor2_1 extracted by Magic from
     the kit's GDS into build/ (a reference point only), our CMOS inv_1/nand2_1/nor2_1/xor2_1
     (the R+C netlists of `make cells`, or extracted here the same way); a FET-only model library
  2. a 2N2P generator per corner, frequency and clocked DUT, calibrated with that DUT attached,
     and one with nothing attached (obpcell.flows.ccal.pcg)
  3. ngspice, in the same pool: per corner, frequency and CCAL DUT (six gates, the 4-stage chain)
     one session on its own generator (the generator's tolerances make a deck of all DUTs slow),
     the generator alone, one session of the static CMOS references on DC; the CCAL sessions of
     the step-check corner and frequency again at half the time step; the XOR2/XNOR2 topology
     candidates, the svt flavour and the chain with fanout-only inner loads on ideal clocks at the
     candidate corners and frequency (every corner, frequency and limit: spec/obpcell.toml, [ccal])
  4. pass marks, energies, NED/NSD, the step check, the targets; build/reports/ccal.{md,json}

    python -m obpcell.flows.ccal build [--jobs N] [--ccal-source cases|extracted]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from obpcell import REPO_ROOT, spec
from obpcell.checks.kitxor import kit_paths
from obpcell.flows.characterize.bench import CORNERS, CellModel
from obpcell.flows.characterize.dc import subckt_ports
from obpcell.flows.characterize.models import write_fet_lib
from obpcell.flows.ccal import bench, energy, pcg, published
from obpcell.flows.ccal.bench import Dut, Plan

ROOT = REPO_ROOT
CASES = ROOT / "tests" / "cases"
CORNER_NAMES = spec.corner_names("ccal.corners")
REQUIRED_CORNERS = CORNER_NAMES          # every corner must pass the function and swing marks
STEP_CHECK_CORNER = spec.corner_name("ccal.step_check_corner")
STEP_CHECK_FREQS = tuple(spec.value("ccal.step_check_frequencies_hz"))   # the longest absolute step
# the CCAL gates: inputs, function of Y (until their CellSpecs are in obpcell/cells/library.py)
CCAL_GATES = {"obpcell__ccal_inv_1": (("A",), "!A"), "obpcell__ccal_buf_1": (("A",), "A"),
              "obpcell__ccal_nand2_1": (("A", "B"), "!(A&B)"), "obpcell__ccal_nor2_1": (("A", "B"), "!(A|B)"),
              "obpcell__ccal_xor2_1": (("A", "B"), "A^B"), "obpcell__ccal_xnor2_1": (("A", "B"), "!(A^B)")}
CHAIN = ("obpcell__ccal_nand2_1", "obpcell__ccal_xor2_1", "obpcell__ccal_nor2_1", "obpcell__ccal_inv_1")
# our static CMOS cell -> the kit's of the same function; CCAL gate of that function
REFERENCES = {"obpcell__inv_1": ("sky130_fd_sc_hd__inv_1", "obpcell__ccal_inv_1"),
              "obpcell__nand2_1": ("sky130_fd_sc_hd__nand2_1", "obpcell__ccal_nand2_1"),
              "obpcell__nor2_1": ("sky130_fd_sc_hd__nor2_1", "obpcell__ccal_nor2_1"),
              "obpcell__xor2_1": ("sky130_fd_sc_hd__xor2_1", "obpcell__ccal_xor2_1")}
# XOR2/XNOR2 topologies tried (tests/cases/ccal_{xor2,xnor2}_cand_*.spice) and the svt flavour
CANDIDATES = ("a2l", "a2ls", "ainv", "a2ltg", "c2")
CANDIDATE_DOC = {"a2l": "nor2/nand2 -> aoi21/oai21 (the CMOS xor2 structure), one header/footer for both levels",
                 "a2ls": "the same, each level its own header/footer",
                 "ainv": "inverters make Ab, Bb; one complex gate; one header/footer",
                 "a2ltg": "a2ls plus a clocked transmission gate (n gate VPC, p gate VPCB) from the second level to Y",
                 "c2": "each level a split-level core on VPC/VPCB behind a clocked transmission gate (study C2)"}
# at the slowest clock: the hold is longest there (the worst case in every trial)
CANDIDATE_RUNS = tuple((c, spec.value("ccal.candidate_frequency_hz"))
                       for c in spec.corner_names("ccal.candidate_corners"))
TARGET_PIN = spec.target("ccal_energy_pins")["limit"]        # CCAL Eavg / kit static Eavg at TARGET_F_HZ, gate pins
TARGET_PCG = spec.target("ccal_energy_generator")["limit"]   # the same with the generator integrated
TARGET_F_HZ = spec.value("ccal.target_frequency_hz")
PUBLISHED_CORNER = spec.corner_name("ccal.published_corner")  # ours beside the published figures


def log(msg: str) -> None:
    print(f"[ccal {time.strftime('%H:%M:%S')}] {msg}", flush=True)


# ------------------------------------------------------------------ stage 1: netlists
def ccal_netlists(source: str, build: Path) -> dict[str, Path]:
    """cell name -> SPICE file of every CCAL gate."""
    if source == "cases":
        out = {n: CASES / f"{n.removeprefix('obpcell__')}.spice" for n in CCAL_GATES}
    elif source == "extracted":
        out = {n: build / "cells" / "ext" / "rc" / f"{n}.spice" for n in CCAL_GATES}
    else:
        raise SystemExit(f"unknown --ccal-source {source!r} (cases or extracted)")
    missing = [f"{n} ({p})" for n, p in out.items() if not p.is_file()]
    if missing:
        raise SystemExit(f"no netlist for {', '.join(missing)}"
                         + (": run `make cells` first" if source == "extracted" else ""))
    return {n: p.resolve() for n, p in out.items()}


def ccal_model(name: str, path: Path) -> CellModel:
    from obpcell.cells.library import CELLS
    if name in CELLS:
        from obpcell.flows.characterize.run import cell_model
        return cell_model(CELLS[name], path)
    ins, fn = CCAL_GATES.get(name, (None, None))
    if ins is None:
        raise SystemExit(f"{name}: no function known for this CCAL cell")
    return CellModel(name, ins, ("Y",), {"Y": fn}, path, tuple(subckt_ports(path.read_text(), name)))


def candidate_models() -> list[CellModel]:
    out = []
    for kind, fn in (("xor2", "A^B"), ("xnor2", "!(A^B)")):
        for c in CANDIDATES:
            p = (CASES / f"ccal_{kind}_cand_{c}.spice").resolve()
            n = f"obpcell__ccal_{kind}_{c}"
            out.append(CellModel(n, ("A", "B"), ("Y",), {"Y": fn}, p, tuple(subckt_ports(p.read_text(), n))))
    for n, (ins, fn) in (("obpcell__ccal_inv_1_svt", (("A",), "!A")), ("obpcell__ccal_nand2_1_svt", (("A", "B"), "!(A&B)"))):
        p = (CASES / f"{n.removeprefix('obpcell__')}.spice").resolve()
        out.append(CellModel(n, ins, ("Y",), {"Y": fn}, p, tuple(subckt_ports(p.read_text(), n))))
    return out


def cmos_netlists(build: Path, work: Path) -> dict[str, Path]:
    """Our CMOS references: the R+C netlists `make cells` extracted, if they are newer than its
    GDS; otherwise these four cells built and extracted here with the same wrapper."""
    names = list(REFERENCES)
    gds = build / "cells" / "obpcell.gds"
    nets = {n: build / "cells" / "ext" / "rc" / f"{n}.spice" for n in names}
    if gds.is_file() and all(p.is_file() and p.stat().st_mtime >= gds.stat().st_mtime for p in nets.values()):
        return {n: p.resolve() for n, p in nets.items()}
    from obpcell.flows.cell_signoff import SCHEMATICS, build_library
    from obpcell.rules import RuleTable
    from obpcell.signoff.magic_ext import extract
    from obpcell.template import RowTemplate
    _, own_gds, _ = build_library(names, RuleTable(), RowTemplate(), work / "cmos")
    return extract(own_gds, names, work / "cmos" / "ext", "rc", {n: SCHEMATICS / f"{n}.spice" for n in names})


def kit_netlists(work: Path) -> dict[str, Path]:
    """The kit cells extracted by Magic (R+C) from the kit's GDS, in build/ only; the kit's own
    SPICE subcircuit (cut out) gives the port order."""
    from obpcell.signoff.magic_ext import extract
    gds = kit_paths()[0]
    text = (gds.parents[1] / "spice" / "sky130_fd_sc_hd.spice").read_text()
    refs = {}
    (work / "kit").mkdir(parents=True, exist_ok=True)
    for kit_cell, _ in REFERENCES.values():
        start = text.index(f".subckt {kit_cell} ")
        end = text.index(".ends", start) + len(".ends")
        ref = work / "kit" / f"{kit_cell}.ref.spice"
        ref.write_text(text[start:end] + "\n")
        refs[kit_cell] = ref
    return extract(gds, list(refs), work / "kit", "rc", refs)


def static_models(cmos: dict[str, Path], kit: dict[str, Path]) -> list[CellModel]:
    from obpcell.cells.library import CELLS
    from obpcell.flows.characterize.run import cell_model
    out = []
    for ours, (kit_cell, _) in REFERENCES.items():
        m = cell_model(CELLS[ours], Path(cmos[ours]))
        p = Path(kit[kit_cell])
        out += [CellModel(kit_cell, m.inputs, m.outputs, m.functions, p, tuple(subckt_ports(p.read_text(), kit_cell))), m]
    return out


# ------------------------------------------------------------------ stage 2: generators
def calibration_lines(dut: Dut, vdd: float) -> tuple[str, ...]:
    """The DUT on the generator's nodes vpc/vpcb, inputs at 0, its load (bench.LOAD_F): what the
    generator is calibrated with."""
    lines = [f".include {p}" for p in sorted({c.netlist for c in dut.cells})]
    lines += [f"Vcal_body cal_body 0 {vdd:g}"]
    lines += [f"Vcal_{i.lower()} cal_{i.lower()} 0 0" for i in dut.inputs]
    pw = {"VPC": "vpc", "VPCB": "vpcb", "VPWR": "cal_body", "VPB": "cal_body", "VGND": "0", "VNB": "0"}
    for k, st in enumerate(dut.stages):
        nets = dict(pw)
        nets.update({pin: f"cal_{net.lower()}" for pin, net in st.pins})
        nets[st.cell.outputs[0]] = f"cal_o{k + 1}"
        lines.append(bench._instance(f"cal{k}", st.cell, nets))
    for k in range(len(dut.stages)) if dut.load_every_stage else [len(dut.stages) - 1]:
        lines.append(f"Ccal{k} cal_o{k + 1} 0 {bench.LOAD_F:g}")
    return tuple(lines)


# The tank of the paper's optimum (200 fF, Single-Rail Adiabatic Logic ..., Sec. V) first; a DUT
# that draws enough charge to bend the sine past the lock tolerances (THD of the two-level
# XNOR2, the 4-stage chain) gets a generator with a larger tank: C_E is a design parameter of
# the generator, sized for the load it drives, as L is.
C_E_LADDER_F = (200e-15, 400e-15, 800e-15, 1600e-15)
LONG_LOCK_C_E_F = 800e-15


def design_generator(corner: str, f_hz: float, dut: Dut | None, work: Path, ref=None,
                     lines: tuple[str, ...] | None = None, tag: str | None = None,
                     ladder: tuple[float, ...] = C_E_LADDER_F) -> dict:
    """A generator calibrated with one DUT attached (None: nothing attached; or `lines`, any
    load on nodes vpc/vpcb, under the name `tag`): {'design': ...} or {'error': ...} (every C_E
    tried, and why each did not lock). Calibrated on every run, never cached (a cache keyed by
    some inputs goes stale when another one, a model or a bench line, changes). Without `ref`
    (the reference point, REF_CORNER and REF_F_HZ): Eq. 4, the free ring and the trim, with the
    first C_E of `ladder` that locks. With `ref` (that DUT's reference result): its C_E, and its
    inductor carried to this frequency by Eq. 4 (`pcg.scaled_l_h`) as the start of the trim;
    the ladder from its start where that does not lock."""
    if lines is None:
        lines = calibration_lines(dut, CORNERS[corner].vdd) if dut else ()
    tag = tag or (dut.tag if dut else bench.NOLOAD)
    why = []
    if ref and "design" in ref:
        r = ref["design"]
        try:
            d, _ = pcg.design_and_measure(f_hz, corner, 0.0, r.c_e_f, load_lines=lines,
                                          periods=lock_periods(r.c_e_f), l_start_h=pcg.scaled_l_h(r, f_hz),
                                          workdir=work / "pcg" / f"{corner}_{f_hz / 1e3:g}k_{tag}_{r.c_e_f * 1e15:g}f_warm")
            return {"design": d}
        except pcg.PcgLockError as e:
            why.append(f"from the {REF_F_HZ / 1e3:g} kHz {REF_CORNER} inductor: {e}")
    for c_e in ladder:
        try:
            d, _ = pcg.design_and_measure(f_hz, corner, 0.0, c_e, load_lines=lines, periods=lock_periods(c_e),
                                          workdir=work / "pcg" / f"{corner}_{f_hz / 1e3:g}k_{tag}_{c_e * 1e15:g}f")
            return {"design": d}
        except pcg.PcgLockError as e:
            why.append(str(e))
    return {"error": " / ".join(why)}


def lock_periods(c_e_f: float) -> int:
    """A larger tank settles more slowly: twice the lock run from 800 fF on."""
    return pcg.LOCK_PERIODS * (2 if c_e_f >= LONG_LOCK_C_E_F else 1)


# Each DUT's generator is calibrated from scratch at one point (its C_E chosen there), and
# from that inductor, scaled by Eq. 4, at every other corner and frequency: the free ring and
# most trims are then not needed.
REF_CORNER = STEP_CHECK_CORNER
REF_F_HZ = STEP_CHECK_FREQS[0]   # the step check's frequency: its long sessions start first


def then(pool: ThreadPoolExecutor, first: Future, fn, *args) -> Future:
    """A future of fn(*args, ref=first.result()), submitted to `pool` once `first` is done (no
    worker waits for it)."""
    out: Future = Future()

    def relay(g: Future) -> None:
        if g.exception() is not None:
            out.set_exception(g.exception())
        else:
            out.set_result(g.result())

    def start(f: Future) -> None:
        try:
            pool.submit(fn, *args, ref=f.result()).add_done_callback(relay)
        except BaseException as e:      # the reference failed, or the pool is shutting down
            out.set_exception(e)

    first.add_done_callback(start)
    return out


# ------------------------------------------------------------------ stage 3: sessions
@dataclass
class Session:
    label: str
    kind: str                       # ccal, static, step, candidates
    plan: Plan
    netlists: list[Path]
    uses_pcg: bool = False

    def cost(self) -> float:
        devices = sum(len(c.netlist.read_text().splitlines()) for d in self.plan.duts for c in d.cells)
        tight = 3 if self.plan.options not in (bench.OPTIONS, bench.SCREEN_OPTIONS) else 1
        return (devices + 40 * len(self.plan.generators)) * (self.plan.warmup + self.plan.periods) * self.plan.step_div * tight


def periods_of(duts: list[Dut]) -> int:
    return max(len(d.sequence()) for d in duts)


def ccal_duts(models: dict[str, CellModel]) -> list[Dut]:
    duts = [bench.single(f"c{i}", m, True) for i, m in enumerate(models.values())]
    duts.append(bench.chain("chain", [models[n] for n in CHAIN]))
    return duts


# ------------------------------------------------------------------ stage 4: evaluation
def dut_record(r: bench.DutResult, vdd: float, noload: tuple[list[float], list[float]] | None) -> dict:
    v = bench.judge(r, vdd)
    rec = {"label": r.label, "clocked": r.clocked, "inputs": list(r.inputs), "verdict": asdict(v),
           "transitions": [energy.key(o, n, r.inputs) for o, n in r.transitions],
           "e_pin_fj": r.e_pin_fj, "repeat_spread_fj": energy.repeat_spread(r.transitions, r.e_pin_fj, r.inputs),
           "pin": energy.stats(list(energy.per_transition(r.transitions, r.e_pin_fj, r.inputs).values())).as_dict(),
           "per_transition_pin_fj": energy.per_transition(r.transitions, r.e_pin_fj, r.inputs)}
    if r.e_pcg_fj:
        tot = [g + t for g, t in zip(r.e_pcg_fj, r.e_tb_fj)]
        pt = energy.per_transition(r.transitions, tot, r.inputs)
        rec.update({"e_pcg_dc_fj": r.e_pcg_fj, "e_timebase_fj": r.e_tb_fj, "per_transition_pcg_fj": pt,
                    "pcg": energy.stats(list(pt.values())).as_dict()})
        if noload:
            base = sum(a + b for a, b in zip(*noload)) / len(noload[0])
            rec["pcg_minus_noload"] = energy.stats([e - base for e in pt.values()]).as_dict()
    return rec


def fmt(x, spec=".3f") -> str:
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return "-"
    return format(x, spec)


def run(build: Path, jobs: int, ccal_source: str = "extracted", corners=CORNER_NAMES,
        freqs=bench.FREQS_HZ, candidates: bool = True, step_check: bool = True) -> dict:
    t0 = time.perf_counter()
    work = (build / "ccal").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log(f"stage 1: netlists ({ccal_source}), kit and CMOS references, FET models")
    fet_lib = write_fet_lib(work / "models")
    ccal = {n: ccal_model(n, p) for n, p in ccal_netlists(ccal_source, build).items()}
    kit = kit_netlists(work)
    cmos = cmos_netlists(build, work)
    statics = static_models(cmos, kit)
    duts = ccal_duts(ccal)
    sdu = [bench.single(f"s{i}", m, False) for i, m in enumerate(statics)]
    t1 = time.perf_counter()

    # stages 2 and 3 share one pool: a corner and frequency's sessions start as soon as its
    # generators are calibrated, the static and candidate sessions at once
    pool = ThreadPoolExecutor(max_workers=jobs)
    groups = [(c, f) for c in corners for f in freqs]
    gfut: dict[tuple[str, float, str], object] = {}
    log(f"stage 2: {len(groups) * (len(duts) + 1)} generators calibrated with their DUT attached ({work / 'pcg'})")
    ref_group = (REF_CORNER, REF_F_HZ) if (REF_CORNER, REF_F_HZ) in groups else groups[0]
    for d in [*duts, None]:
        tag = d.tag if d else bench.NOLOAD
        ref = gfut[(*ref_group, tag)] = pool.submit(design_generator, *ref_group, d, work)
        for c, f in groups:
            if (c, f) != ref_group:
                gfut[(c, f, tag)] = then(pool, ref, design_generator, c, f, d, work)
    done: dict[str, tuple[dict, float]] = {}
    errors: dict[str, str] = {}
    sessions: list[Session] = []
    futs: dict[str, object] = {}

    def one(s: Session):
        m, wall = bench.simulate(s.plan, fet_lib, s.netlists, work / "sim", s.label, pcg)
        log(f"  {s.label}: {wall:.1f} s")
        return m, wall

    def submit(batch: list[Session]):
        for s in sorted(batch, key=lambda s: -s.cost()):
            sessions.append(s)
            futs[s.label] = pool.submit(one, s)

    n_ccal = periods_of(duts)
    later = []
    for c, f in groups:
        sp = Plan(CORNERS[c], f, sdu, periods_of(sdu), bench.WARMUP_PERIODS, bench.SCREEN_STEP_DIV, "DC",
                  options=bench.SCREEN_OPTIONS)
        later.append(Session(f"static_{c}_{f / 1e3:g}k", "static", sp, sorted({m.netlist for m in statics})))
    if candidates:
        cm = candidate_models()
        cd = [bench.single(f"k{i}", m, True) for i, m in enumerate(cm)]
        cd.append(bench.chain("chainfo", [ccal[n] for n in CHAIN], load_every_stage=False))
        for c, f in CANDIDATE_RUNS:
            if c in corners:
                later.append(Session(f"cand_{c}_{f / 1e3:g}k", "candidates",
                                     Plan(CORNERS[c], f, cd, periods_of(cd), bench.WARMUP_PERIODS,
                                          bench.SCREEN_STEP_DIV, options=bench.SCREEN_OPTIONS),
                                     sorted({m.netlist for m in cm} | {ccal[n].netlist for n in CHAIN})))
    submit(later)
    gens: dict[tuple[str, float, str], dict] = {}
    nets_of = {d.tag: sorted({m.netlist for m in d.cells}) for d in duts}
    for c, f in groups:
        key = f"{c}_{f / 1e3:g}k"
        for k, fu in gfut.items():
            if k[:2] == (c, f):
                gens[k] = fu.result()
        g = {k[2]: v["design"] for k, v in gens.items() if k[:2] == (c, f) and "design" in v}
        nbad = sum(1 for k, v in gens.items() if k[:2] == (c, f) and "error" in v)
        log(f"  generators {key}: {len(g)} locked, {nbad} did not")
        batch = []
        for d in duts:
            if d.tag in g:
                # one DUT on its own generator: the generator's energies need the tight
                # tolerances of pcg.SPICE_OPTIONS; a deck of all DUTs at those tolerances took
                # over 7 minutes, one DUT 4-17 s
                gd = g[d.tag]
                warm = max(bench.WARMUP_PERIODS, math.ceil(pcg.settle_time_s(gd) * f) + 2)
                # T/(2 x the generator's own step): at T/1000 the 4-stage chain's per-period
                # energies moved 0.157 fJ when the step was halved (more than energy.STEP_CHECK_FJ allows)
                div = 2 * pcg.STEPS_PER_PERIOD
                plan = Plan(CORNERS[c], f, [d], n_ccal, warm, div, "2N2P", {d.tag: gd}, pcg.SPICE_OPTIONS)
                half = Plan(CORNERS[c], f, [d], n_ccal, warm, 2 * div, "2N2P", {d.tag: gd}, pcg.SPICE_OPTIONS)
            else:
                plan = Plan(CORNERS[c], f, [d], n_ccal, bench.WARMUP_PERIODS)
                half = Plan(CORNERS[c], f, [d], n_ccal, bench.WARMUP_PERIODS, 2 * bench.STEP_DIV)
            batch.append(Session(f"ccal_{key}_{d.tag}", "ccal", plan, nets_of[d.tag], True))
            if step_check and c == STEP_CHECK_CORNER and f in STEP_CHECK_FREQS:
                batch.append(Session(f"step_{key}_{d.tag}", "step", half, nets_of[d.tag], True))
        if bench.NOLOAD in g:
            gd = g[bench.NOLOAD]
            warm = max(bench.WARMUP_PERIODS, math.ceil(pcg.settle_time_s(gd) * f) + 2)
            batch.append(Session(f"noload_{key}", "noload",
                                 Plan(CORNERS[c], f, [], n_ccal, warm, pcg.STEPS_PER_PERIOD, "2N2P",
                                      {bench.NOLOAD: gd}, pcg.SPICE_OPTIONS), []))
        submit(batch)
    t2 = time.perf_counter()
    log(f"stage 3: {len(sessions)} ngspice sessions ({jobs} workers)")
    for label, fu in futs.items():
        try:
            done[label] = fu.result()
        except bench.BenchError as e:
            errors[label] = str(e)
            log(f"  {label}: {e}")
    pool.shutdown()
    t3 = time.perf_counter()

    log("stage 4: pass marks, energies, report")
    res = {"ccal_source": ccal_source, "netlists": {n: str(m.netlist) for n, m in ccal.items()},
           "kit_netlists": {k: str(v) for k, v in kit.items()}, "cmos_netlists": {k: str(v) for k, v in cmos.items()},
           "pass_marks": {"peak_margin_v": bench.PEAK_MARGIN_V, "hold_margin_v": bench.HOLD_MARGIN_V,
                          "required_corners": list(REQUIRED_CORNERS)},
           "sessions": {}, "session_wall_s": {}, "errors": errors, "generators": {}, "step_check": {},
           "jobs": jobs}
    for (c, f, tag), g in gens.items():
        res["generators"][f"{c}/{f / 1e3:g}k/{tag}"] = (
            {"error": g["error"]} if "error" in g else {k: v for k, v in asdict(g["design"]).items()})
    by_label = {s.label: s for s in sessions}
    noload = {}
    for label, (m, wall) in done.items():
        s = by_label[label]
        if s.kind == "noload":
            noload[(s.plan.corner.name, s.plan.f_hz)] = bench.noload_energy(s.plan, m)
    for label, (m, wall) in sorted(done.items()):
        s = by_label[label]
        res["session_wall_s"][label] = wall
        if s.kind == "noload":
            continue
        c, f = s.plan.corner.name, s.plan.f_hz
        # the per-DUT sessions of one corner and frequency are reported together
        merged = f"{s.kind}_{c}_{f / 1e3:g}k"
        sess = res["sessions"].setdefault(merged, {"kind": s.kind, "corner": c, "f_hz": f, "wall_s": 0.0,
                                                   "clock": s.plan.clock, "warmup": s.plan.warmup,
                                                   "step_div": s.plan.step_div, "duts": {}})
        sess["wall_s"] += wall
        nl = noload.get((c, f))
        if nl:
            sess["noload_dc_fj"] = sum(nl[0]) / len(nl[0])
            sess["noload_timebase_fj"] = sum(nl[1]) / len(nl[1])
        for r in bench.read(s.plan, m, label):
            rec = dut_record(r, s.plan.corner.vdd, nl if r.tag in s.plan.generators else None)
            rec.update({"clock": s.plan.clock, "step_div": s.plan.step_div, "warmup": s.plan.warmup})
            sess["duts"][r.tag] = rec
    for label, sess in res["sessions"].items():
        if sess["kind"] != "step":
            continue
        ref = res["sessions"].get(label.replace("step_", "ccal_", 1))
        if not ref:
            continue
        per = {}
        for tag, d in sess["duts"].items():
            r = ref["duts"][tag]
            ch = energy.step_change(r["e_pin_fj"], d["e_pin_fj"])
            if "e_pcg_dc_fj" in d:
                ch = max(ch, energy.step_change([a + b for a, b in zip(r["e_pcg_dc_fj"], r["e_timebase_fj"])],
                                                [a + b for a, b in zip(d["e_pcg_dc_fj"], d["e_timebase_fj"])]))
            per[d["label"]] = {"max_change_fj": ch, "steps": f"T/{r['step_div']} vs T/{d['step_div']}"}
        worst = max((v["max_change_fj"] for v in per.values()), default=0.0)
        res["step_check"][label] = {"max_change_fj": worst, "ok": worst < energy.STEP_CHECK_FJ, "per_dut": per}
    res["summary"] = summarize(res)
    res["elapsed_s"] = {"netlists": t1 - t0, "generators": t2 - t1, "sessions_after_generators": t3 - t2,
                        "total": time.perf_counter() - t0}
    rep = build / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "ccal.json").write_text(json.dumps(res, indent=1))
    (rep / "ccal.md").write_text("\n".join(markdown(res)) + "\n")
    log(f"done in {res['elapsed_s']['total']:.0f} s: {'PASS' if res['summary']['ok'] else 'FAIL'} "
        f"(build/reports/ccal.md)")
    return res


def summarize(res: dict) -> dict:
    """Per gate the worst case over corners and frequencies; the chain; the targets."""
    gates: dict[str, dict] = {}
    ok = not res["errors"]
    for sess in res["sessions"].values():
        if sess["kind"] not in ("ccal", "static"):
            continue
        for tag, d in sess["duts"].items():
            g = gates.setdefault(d["label"], {"clocked": d["clocked"], "runs": 0, "fail": [], "worst_margin_v": None,
                                              "worst_voh_hold": None, "worst_vol_hold": None,
                                              "worst_voh_peak": None, "worst_vol_peak": None})
            v = d["verdict"]
            g["runs"] += 1
            if not v["ok"]:
                g["fail"].append(f"{sess['corner']} {sess['f_hz'] / 1e3:g} kHz: {v['first_failure']}")
                if sess["corner"] in REQUIRED_CORNERS:
                    ok = False
            for k, pick in (("worst_margin_v", min), ("worst_voh_hold", min), ("worst_vol_hold", max),
                            ("worst_voh_peak", min), ("worst_vol_peak", max)):
                src = v[k.replace("worst_margin_v", "worst_margin_v")] if k == "worst_margin_v" else v[k]
                if src is not None:
                    g[k] = src if g[k] is None else pick(g[k], src)
    step_ok = all(s["ok"] for s in res["step_check"].values())
    ok = ok and step_ok
    targets = []
    for ours, (kit_cell, ccal_gate) in REFERENCES.items():
        for corner in CORNER_NAMES:
            cs = res["sessions"].get(f"ccal_{corner}_{TARGET_F_HZ / 1e3:g}k")
            ss = res["sessions"].get(f"static_{corner}_{TARGET_F_HZ / 1e3:g}k")
            if not cs or not ss:
                continue
            cd = next((d for d in cs["duts"].values() if d["label"] == ccal_gate), None)
            kd = next((d for d in ss["duts"].values() if d["label"] == kit_cell), None)
            if not cd or not kd:
                continue
            kit_e = kd["pin"]["e_avg_fj"]
            row = {"corner": corner, "ccal": ccal_gate, "kit": kit_cell, "kit_eavg_fj": kit_e,
                   "ccal_pin_eavg_fj": cd["pin"]["e_avg_fj"], "ratio_pin": cd["pin"]["e_avg_fj"] / kit_e}
            if "pcg" in cd:
                row.update({"ccal_pcg_eavg_fj": cd["pcg"]["e_avg_fj"], "ratio_pcg": cd["pcg"]["e_avg_fj"] / kit_e})
            targets.append(row)
    return {"ok": ok, "step_ok": step_ok, "gates": gates, "targets": targets}


# ------------------------------------------------------------------ report
def markdown(res: dict) -> list[str]:
    s = res["summary"]
    el = res["elapsed_s"]
    out = ["# CCAL simulation", "",
           f"`python -m obpcell.flows.ccal build`: {'PASS' if s['ok'] else 'FAIL'}; {el['total']:.0f} s wall "
           f"(netlists {el['netlists']:.0f} s; generators and ngspice in one pool of {res['jobs']} workers: "
           f"{el['generators']:.0f} s until the last generator, {el['sessions_after_generators']:.0f} s more; "
           f"{len(res['session_wall_s'])} ngspice sessions). CCAL netlists: {res['ccal_source']}.", ""]
    if res["errors"]:
        out += ["## Errors", ""] + [f"- {k}: {v}" for k, v in res["errors"].items()] + [""]
    pm = res["pass_marks"]
    out += ["## Pass marks", "",
            f"Per stage output and measured period, with the corner's supply V: at the VPC peak (T/4) VOH >= V - "
            f"{pm['peak_margin_v']:g} V and VOL <= {pm['peak_margin_v']:g} V; through the whole hold half [T/2, T] "
            f"(which holds the next input edge at 3T/4) a 1 at or above V/2 + {pm['hold_margin_v']:g} V and a 0 at "
            f"or below V/2 - {pm['hold_margin_v']:g} V. Static CMOS: the same marks on the settled output. Required at "
            f"{', '.join(pm['required_corners'])}, {'/'.join(f'{f / 1e3:g}' for f in bench.FREQS_HZ)} kHz.", "",
            "## Function and swing, worst case per gate over corners and frequencies", "",
            "| DUT | runs | pass | VOH at peak min | VOL at peak max | VOH hold min | VOL hold max | margin to mid-rail min |",
            "|---|---|---|---|---|---|---|---|"]
    for name, g in s["gates"].items():
        out.append(f"| `{name}` | {g['runs']} | {'yes' if not g['fail'] else 'NO'} | {fmt(g['worst_voh_peak'])} | "
                   f"{fmt(g['worst_vol_peak'])} | {fmt(g['worst_voh_hold'])} | {fmt(g['worst_vol_hold'])} | "
                   f"{fmt(g['worst_margin_v'])} |")
    fails = [(n, f) for n, g in s["gates"].items() for f in g["fail"]]
    if fails:
        out += [""] + [f"- `{n}` fails {f}" for n, f in fails[:20]]
    out += ["", "Per corner and frequency (margin to mid-rail, V; hold levels in the JSON):", "",
            "| DUT | " + " | ".join(f"{c.split('_')[0]} {f / 1e3:g}k" for c in CORNER_NAMES for f in bench.FREQS_HZ) + " |",
            "|---|" + "---|" * (len(CORNER_NAMES) * len(bench.FREQS_HZ))]
    names = list(s["gates"])
    for name in names:
        cells = []
        for c in CORNER_NAMES:
            for f in bench.FREQS_HZ:
                sess = res["sessions"].get(f"ccal_{c}_{f / 1e3:g}k") or {}
                sst = res["sessions"].get(f"static_{c}_{f / 1e3:g}k") or {}
                d = next((d for x in (sess, sst) for d in x.get("duts", {}).values() if d["label"] == name), None)
                cells.append("-" if d is None else
                             f"{fmt(d['verdict']['worst_margin_v'])}{'' if d['verdict']['ok'] else ' FAIL'}")
        out.append(f"| `{name}` | " + " | ".join(cells) + " |")
    out += ["", "## Energy per transition (fJ): all 2^(2n) transitions of one de Bruijn transient", "",
            "(a) pins: the integral of v*i through the gate's VPC and VPCB pins over one period (Eq. 5); static CMOS: "
            "its DC supply. (b) PCG integrated: the DC energy of the gate's own 2N2P generator plus its four "
            "time-base sources; (b) - no-load: the same minus the generator's energy with nothing attached.", ""]
    for c in CORNER_NAMES:
        for f in bench.FREQS_HZ:
            cs = res["sessions"].get(f"ccal_{c}_{f / 1e3:g}k")
            ss = res["sessions"].get(f"static_{c}_{f / 1e3:g}k")
            if not cs and not ss:
                continue
            nl = f", generator alone {fmt(cs.get('noload_dc_fj'))} fJ DC + {fmt(cs.get('noload_timebase_fj'))} fJ time base" \
                if cs and "noload_dc_fj" in cs else ""
            out += [f"### {c}, {f / 1e3:g} kHz{nl}", "",
                    "| DUT | measure | Emin | Emax | Eavg | NED | NSD |", "|---|---|---|---|---|---|---|"]
            for sess in (cs, ss):
                for d in (sess or {}).get("duts", {}).values():
                    pin = "(a) pins" + (", ideal clocks" if d.get("clock") == "ideal" else "")
                    for meas, key in ((pin if d["clocked"] else "DC supply", "pin"), ("(b) PCG", "pcg"),
                                      ("(b) - no-load", "pcg_minus_noload")):
                        if key in d:
                            e = d[key]
                            out.append(f"| `{d['label']}` | {meas} | {fmt(e['e_min_fj'])} | {fmt(e['e_max_fj'])} | "
                                       f"**{fmt(e['e_avg_fj'])}** | {fmt(e['ned'])} | {fmt(e['nsd'])} |")
            out.append("")
    out += ["## Time-step check", "",
            f"The {spec.corner(STEP_CHECK_CORNER).key} CCAL sessions again at half the maximum time step; the "
            "largest change of any per-period energy (pins and generator DC) must stay below "
            f"{energy.STEP_CHECK_FJ} fJ.", "",
            "| session | steps | largest change fJ | ok |", "|---|---|---|---|"]
    for k, v in res["step_check"].items():
        for lab, x in v["per_dut"].items():
            out.append(f"| {k} `{lab}` | {x['steps']} | {x['max_change_fj']:.4f} | "
                       f"{'yes' if x['max_change_fj'] < energy.STEP_CHECK_FJ else 'NO'} |")
    out += ["", f"## Targets at {TARGET_F_HZ / 1e3:g} kHz (reported, whatever is measured)", "",
            f"CCAL Eavg against the kit's static CMOS of the same function: at most {TARGET_PIN}x on the gate pins, "
            f"at most {TARGET_PCG}x with the generator integrated.", "",
            "| corner | CCAL | kit | kit Eavg | CCAL (a) | ratio | met | CCAL (b) | ratio | met |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for t in s["targets"]:
        rp, rg = t["ratio_pin"], t.get("ratio_pcg")
        out.append(f"| {t['corner']} | `{t['ccal']}` | `{t['kit']}` | {fmt(t['kit_eavg_fj'])} | "
                   f"{fmt(t['ccal_pin_eavg_fj'])} | {fmt(rp, '.3f')} | {'yes' if rp <= TARGET_PIN else 'no'} | "
                   f"{fmt(t.get('ccal_pcg_eavg_fj'))} | {fmt(rg, '.3f')} | "
                   f"{'-' if rg is None else 'yes' if rg <= TARGET_PCG else 'no'} |")
    out += ["", "## Published figures (comparison only, never a pass mark)", "",
            f"From {published.SOURCE} (the paper's own process, {published.LOAD_FF:g} fF, 2N2P-PCG integrated), "
            f"beside ours at {spec.corner(PUBLISHED_CORNER).key} (our (b) column is "
            "the PCG-integrated measure; the published CCAL gate is AND, ours the nearest single gate, NAND2).", ""]
    ours_for = {"AND (Table II)": ("obpcell__ccal_nand2_1", "obpcell__nand2_1", "sky130_fd_sc_hd__nand2_1"),
                "XOR (Table IV)": ("obpcell__ccal_xor2_1", "obpcell__xor2_1", "sky130_fd_sc_hd__xor2_1")}
    for gate, tab in published.TABLES.items():
        out += [f"### {gate}", "", "| kHz | source | Emin | Emax | Eavg | NED % | NSD % |", "|---|---|---|---|---|---|---|"]
        for f_k, fams in tab.items():
            for fam, vals in fams.items():
                out.append(f"| {f_k} | published {fam} | " + " | ".join(f"{v:g}" for v in vals) + " |")
            cs = res["sessions"].get(f"ccal_{PUBLISHED_CORNER}_{f_k:g}k")
            ss = res["sessions"].get(f"static_{PUBLISHED_CORNER}_{f_k:g}k")
            for name, sess, key in ((ours_for[gate][0], cs, "pin"), (ours_for[gate][0], cs, "pcg"),
                                    (ours_for[gate][1], ss, "pin"), (ours_for[gate][2], ss, "pin")):
                d = next((d for d in (sess or {}).get("duts", {}).values() if d["label"] == name), None)
                if d and key in d:
                    e = d[key]
                    what = {"pin": "(a) pins" if d["clocked"] else "DC", "pcg": "(b) PCG"}[key]
                    out.append(f"| {f_k} | ours `{name}` {what} | {fmt(e['e_min_fj'], '.4f')} | {fmt(e['e_max_fj'], '.4f')} | "
                               f"{fmt(e['e_avg_fj'], '.4f')} | {fmt(100 * e['ned'], '.2f')} | {fmt(100 * e['nsd'], '.2f')} |")
        out.append("")
    for gate, tab in published.SAVINGS.items():
        out += [f"{gate}, CCAL Eavg saving %: " + "; ".join(
            f"vs {fam} " + ", ".join(f"{k} kHz {v:g}" for k, v in row.items()) for fam, row in tab.items()), ""]
    cand = [x for x in res["sessions"].values() if x["kind"] == "candidates"]
    if cand:
        out += ["## XOR2 / XNOR2 topology candidates and the pfet flavour (ideal clocks)", "",
                "| candidate | " + " | ".join(f"{x['corner'].split('_')[0]} {x['f_hz'] / 1e3:g}k margin V / Eavg fJ" for x in cand) + " |",
                "|---|" + "---|" * len(cand)]
        for tag in cand[0]["duts"]:
            lab = cand[0]["duts"][tag]["label"]
            cells = [f"{fmt(x['duts'][tag]['verdict']['worst_margin_v'])}{'' if x['duts'][tag]['verdict']['ok'] else ' FAIL'}"
                     f" / {fmt(x['duts'][tag]['pin']['e_avg_fj'], '.2f')}" for x in cand]
            out.append(f"| `{lab}` | " + " | ".join(cells) + " |")
        out += [""] + [f"- `{c}`: {d}" for c, d in CANDIDATE_DOC.items()] + [
            "- `*_svt`: the inverter and NAND2 with pfet_01v8 (svt) pfets instead of pfet_01v8_hvt", ""]
    gens = res["generators"]
    if gens:
        out += ["## Generators", "", f"Calibrated from scratch (Eq. 4, free ring, trim; C_E the first of the ladder "
                f"that locks) at {REF_CORNER} {REF_F_HZ / 1e3:g} kHz; elsewhere from that inductor scaled by Eq. 4 "
                f"(start), trimmed until VPC peaks within {pcg.PHASE_TOL} T of T/4.", "",
                "| corner/f/DUT | C_E fF | start L H | L H | settle periods | note |", "|---|---|---|---|---|---|"]
        for k, g in gens.items():
            c_e = g.get("c_e_f")
            out.append(f"| {k} | {fmt(c_e * 1e15 if c_e else None, '.0f')} | "
                       f"{fmt(g.get('l_start_h') or None, '.5g')} | {fmt(g.get('l_h'), '.5g')} | "
                       f"{g.get('settle_periods', '-')} | {g.get('error', '')[:120]} |")
        out.append("")
    out += ["## Sessions", "", f"{len(res['session_wall_s'])} ngspice sessions, {res['jobs']} workers; "
            f"{sum(res['session_wall_s'].values()):.0f} s of session time in all.", "",
            "| sessions | clocks | max step | session time s |", "|---|---|---|---|"]
    for k, v in sorted(res["sessions"].items()):
        out.append(f"| {k} | {v['clock']} | T/{v['step_div']} | {v['wall_s']:.1f} |")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m obpcell.flows.ccal", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["build"])
    ap.add_argument("build_dir", nargs="?", type=Path, default=ROOT / "build")
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 2))
    ap.add_argument("--ccal-source", choices=["cases", "extracted"], default="extracted")
    ap.add_argument("--no-candidates", action="store_true")
    ap.add_argument("--corner", action="append", choices=CORNER_NAMES, help="only this corner (repeatable)")
    ap.add_argument("--freq-khz", action="append", type=float, help="only this frequency (repeatable)")
    a = ap.parse_args(argv)
    res = run(a.build_dir, a.jobs, a.ccal_source, corners=tuple(a.corner or CORNER_NAMES),
              freqs=tuple(f * 1e3 for f in a.freq_khz) if a.freq_khz else bench.FREQS_HZ,
              candidates=not a.no_candidates)
    return 0 if res["summary"]["ok"] else 1
