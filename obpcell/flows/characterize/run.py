"""Characterisation of the row cells at the specification's corners, in numbered stages.

  1. the R+C netlists that the row-cell sign-off extracted (`make cells` runs first), the
     cell widths from the same GDS, a FET-only model library
  2. per cell and corner, one ngspice session per timing arc and slew (a row of its tables), one for
     leakage in every state, one walking every input vector for the functional check; all
     sessions of all cells in one pool, longest first
  3. the functional check: every output level at every input vector and corner against the
     cell's Verilog model, simulated by one Icarus run over all cells (full-swing outputs)
  4. one Liberty file per corner, written only when every cell succeeded
  5. OpenSTA reads each Liberty (no warning allowed), times a netlist of every cell and
     evaluates its power (report_power: positive total, internal power in every switching cell)
  6. re-simulation: one arc per cell at an off-grid slew and load, within the specification's
     re-simulation tolerance of the table
  7. the comparison with sky130_fd_sc_hd inv_1, inv_2, buf_2, buf_4 from the same benches, at the
     specification's comparison corner, slew and load

    python -m obpcell.flows.characterize build [--jobs N]
    python -m obpcell.flows.characterize build --cell obpcell__nand3_1 [--cell ...] [--corner LIBERTY_CORNER_NAME]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from obpcell.cells.library import CELLS, HVT_SUFFIX, CellSpec, liberty_cells
from obpcell.flows.characterize.boolean import vectors
from obpcell.flows.characterize.dc import subckt_ports
from obpcell.checks.kitxor import kit_paths, kit_widths
from obpcell.rules import layer
from obpcell.signoff import sta
from obpcell.signoff.tools import kit
from obpcell.template import RowTemplate
from obpcell.flows.characterize.bench import (CORNERS, DELAY_HOLD_NS, FIXED_2PS, LOADS_PF, SLEWS_NS, CellModel,
                                              CellResult, CharacterizationError, collect, sessions)
from obpcell.flows.characterize import sequential as seqmod
from obpcell.flows.characterize import verilog_model
from obpcell.flows.characterize.liberty import LibCell, interpolate, parse, pg_lines, table, write_liberty
from obpcell.flows.characterize.models import write_fet_lib
from obpcell.flows.characterize.sta_netlist import all_cells_netlist, sdc as netlist_sdc
from obpcell import REPO_ROOT
from obpcell import spec as specification

ROOT = REPO_ROOT
LIB_PREFIX = "obpcell"
RESIM_TOLERANCE = specification.value("characterisation.resim_tolerance")
CHAR_CORNERS = specification.corner_names("characterisation.corners")      # the Liberty files written
COMPARE_CORNER = specification.corner_name("characterisation.compare_corner")
TIMING_CORNER = specification.corner_name("flows.timing_corner")     # the Liberty the routed flows time with
_KIT_TWINS = {"obpcell__inv_1": "sky130_fd_sc_hd__inv_1", "obpcell__inv_2": "sky130_fd_sc_hd__inv_2",
              "obpcell__buf_2": "sky130_fd_sc_hd__buf_2", "obpcell__buf_4": "sky130_fd_sc_hd__buf_4",
              "obpcell__nand2_1": "sky130_fd_sc_hd__nand2_1", "obpcell__nor2_1": "sky130_fd_sc_hd__nor2_1",
              "obpcell__nand3_1": "sky130_fd_sc_hd__nand3_1", "obpcell__nor3_1": "sky130_fd_sc_hd__nor3_1",
              "obpcell__nand2_2": "sky130_fd_sc_hd__nand2_2", "obpcell__nor2_2": "sky130_fd_sc_hd__nor2_2",
              "obpcell__aoi21_1": "sky130_fd_sc_hd__a21oi_1", "obpcell__oai21_1": "sky130_fd_sc_hd__o21ai_1",
              "obpcell__aoi22_1": "sky130_fd_sc_hd__a22oi_1", "obpcell__oai22_1": "sky130_fd_sc_hd__o22ai_1",
              "obpcell__inv_4": "sky130_fd_sc_hd__inv_4", "obpcell__inv_8": "sky130_fd_sc_hd__inv_8",
              "obpcell__buf_1": "sky130_fd_sc_hd__buf_1", "obpcell__buf_8": "sky130_fd_sc_hd__buf_8",
              "obpcell__clkbuf_4": "sky130_fd_sc_hd__clkbuf_4",
              **{f"obpcell__{c}": f"sky130_fd_sc_hd__{c}" for c in ("and2_1", "and3_1", "or2_1", "or3_1",
                                                                    "and2_2", "or2_2", "xor2_1", "xnor2_1",
                                                                    "mux2_1", "maj3_1", "ha_1", "xor2_2",
                                                                    "mux2_2", "fa_1")}}
# flip-flops and latches beside the kit's; the kit's scan pins SCD / SCE are our SI / SE
_SEQ_KIT_TWINS = {f"obpcell__{c}": f"sky130_fd_sc_hd__{c}"
                  for c in ("dfxtp_1", "dfrtp_1", "dlxtp_1", "sdfxtp_1", "edfxtp_1", "sedfxtp_1")}
KIT_PIN_NAMES = {"SCD": "SI", "SCE": "SE"}
# both flavours beside the same kit cell (the kit's hd cells have hvt pull-ups)
COMPARE = {**_KIT_TWINS, **{o + HVT_SUFFIX: k for o, k in _KIT_TWINS.items()}}
COMPARE_POINT = (specification.value("characterisation.compare_slew_ns"),       # input slew (ns), load (pF)
                 specification.value("characterisation.compare_load_pf"))
FOOTPRINTS = {"CORE TIEHIGH": "tiehi", "CORE TIELOW": "tielo", "CORE WELLTAP": "tap"}


def log(msg: str) -> None:
    print(f"[characterize {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def lib_path(out_dir: Path, corner: str) -> Path:
    return out_dir / f"{LIB_PREFIX}__{corner}.lib"


def cell_model(spec: CellSpec, netlist: Path) -> CellModel:
    sig_in = tuple(p.name for p in spec.signal_pins if p.direction == "INPUT")
    sig_out = tuple(p.name for p in spec.signal_pins if p.direction == "OUTPUT")
    return CellModel(spec.name, sig_in, sig_out, dict(spec.function), netlist,
                     tuple(subckt_ports(netlist.read_text(), spec.name)))


def signed_off_cells(build: Path, names: list[str]) -> tuple[dict[str, Path], dict[str, int]]:
    """The R+C netlists and widths of the cells that `obpcell.flows.cell_signoff` built and extracted
    in this build; characterising anything else would describe a layout not signed off."""
    gds = build / "cells" / "obpcell.gds"
    nets = {n: (build / "cells" / "ext" / "rc" / f"{n}.spice").resolve() for n in names}
    missing = [n for n, p in nets.items() if not p.is_file() or not gds.is_file()
               or p.stat().st_mtime < gds.stat().st_mtime]
    if missing:
        raise CharacterizationError(missing[0], "-", f"no R+C netlist from this build's row-cell sign-off for "
                                                     f"{', '.join(missing)}: run `make cells` first")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.layer(*layer("prBoundary"))
    widths = {n: layout.cell(n).bbox_per_layer(box).width() for n in names}
    return nets, widths


def footprint(spec: CellSpec) -> str:
    if spec.lef_class in FOOTPRINTS:
        return FOOTPRINTS[spec.lef_class]
    return spec.name.removeprefix("obpcell__").removesuffix(HVT_SUFFIX).rsplit("_", 1)[0]


def simulate_all(models: list[CellModel], corners: list[str], fet_lib: Path, work: Path, jobs: int,
                 select_arcs=None, **grid) -> dict[tuple[str, str], CellResult]:
    """Stage 2: every session of every (cell, corner) in its own ngspice, in parallel, the
    longest first so that no long session starts last; the per-session wall times go to
    `work/sessions.json`."""
    plan = {(m.name, c): (m, sessions(m, CORNERS[c], arc_indices=select_arcs(m) if select_arcs else None, **grid))
            for m in models for c in corners}
    todo = sorted(((k, i) for k, (_, ss) in plan.items() for i in range(len(ss))),
                  key=lambda ki: (-plan[ki[0]][1][ki[1]].cost(), ki))
    times: dict[str, float] = {}

    def one(key, i):
        s = plan[key][1][i]
        t = time.perf_counter()
        m = s.run(fet_lib, work / s.corner.name)
        times[f"{s.cell.name}/{s.corner.name}/{s.label}"] = round(time.perf_counter() - t, 2)
        return m

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {ki: pool.submit(one, *ki) for ki in todo}
        try:
            got = {ki: futs[ki].result() for ki in todo}
        except BaseException:
            for f in futs.values():       # a failed session stops the run: start no more
                f.cancel()
            raise
    work.mkdir(parents=True, exist_ok=True)
    (work / "sessions.json").write_text(json.dumps(dict(sorted(times.items(), key=lambda kv: -kv[1])), indent=1))
    return {(n, c): collect(m, CORNERS[c], [(s, got[((n, c), i)]) for i, s in enumerate(ss)])
            for (n, c), (m, ss) in plan.items()}


def model_ports(models: list[CellModel]) -> list[verilog_model.Ports]:
    return [verilog_model.Ports(m.name, m.inputs, m.outputs) for m in models if m.outputs]


def function_failures(models: list[CellModel], results: dict[tuple[str, str], CellResult],
                      expected: dict) -> list[tuple[str, str, str]]:
    """Stage 3: (cell, corner, message) for every simulated level the Verilog model disagrees with."""
    ports = {p.cell: p for p in model_ports(models)}
    return [(n, c, msg) for (n, c), r in sorted(results.items()) if n in ports
            for msg in verilog_model.mismatches(ports[n], c, CORNERS[c].vdd, r.functional, expected)]


def check_function(models: list[CellModel], results: dict, verilog: Path, work: Path) -> dict:
    """Stage 3, raising on the first failing cell with every mismatch listed; returns what the
    Verilog model gave, by (cell, vector index, output)."""
    expected = verilog_model.simulate(verilog, model_ports(models), work)
    bad = function_failures(models, results, expected)
    if bad:
        raise CharacterizationError(bad[0][0], bad[0][1], f"functional check against {verilog} failed: "
                                    + "; ".join(m for _, _, m in bad))
    return expected


def seq_cell(m: CellModel, spec: CellSpec) -> seqmod.SeqCell:
    return seqmod.SeqCell(m, spec.sequential)


def build_liberty(models: list[CellModel], specs: dict[str, CellSpec], widths: dict[str, int],
                  corners: list[str], fet_lib: Path, work: Path, out_dir: Path, jobs: int,
                  *, verilog: Path, seq_out: dict | None = None) -> tuple[dict[str, Path], dict, dict]:
    """Stages 2-4 (the flip-flops and latches through `sequential`'s stages S2-S4, their results
    into `seq_out`). Nothing is written unless every cell at every corner succeeded."""
    comb = [m for m in models if specs[m.name].sequential is None]
    seqs = [seq_cell(m, specs[m.name]) for m in models if specs[m.name].sequential is not None]
    t_comb = time.perf_counter()
    results = simulate_all(comb, corners, fet_lib, work, jobs) if comb else {}
    expected = check_function(comb, results, verilog, work / "verilog") if comb else {}
    t_seq = time.perf_counter()
    seq_res = seqmod.characterize_all(seqs, [CORNERS[c] for c in corners], fet_lib, work / "seq", jobs, verilog) \
        if seqs else {}
    if seqs:
        log(f"  sequential: {len(seqs)} cells x {len(corners)} corners in {time.perf_counter() - t_seq:.1f} s "
            f"(combinational {t_seq - t_comb:.1f} s)")
    if seq_out is not None:
        seq_out.update(seq_res)
    t = RowTemplate()
    texts = {}
    for c in corners:
        cells = []
        for m in models:
            s = specs[m.name]
            pg = tuple(p.name for p in s.pins if p.use != "SIGNAL")
            area = widths[m.name] * t.height / 1e6
            if s.sequential is not None:
                sc = seq_cell(m, s)
                lines = seqmod.liberty_cell(sc, area, footprint(s), pg_lines(pg), seq_res[(m.name, c)])
                cells.append(LibCell(m.name, area, footprint(s), pg, m.inputs, m.outputs, {}, None, lines=lines))
                continue
            cells.append(LibCell(m.name, area, footprint(s), pg, m.inputs, m.outputs,
                                 m.functions, results[(m.name, c)]))
        texts[c] = write_liberty(f"{LIB_PREFIX}__{c}", CORNERS[c], SLEWS_NS, LOADS_PF, cells,
                                 tuple(seqmod.templates()) if seqs else ())
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for c, text in texts.items():
        p = lib_path(out_dir, c)
        tmp = p.with_name(".tmp-" + p.name)
        tmp.write_text(text)
        tmp.replace(p)
        paths[c] = p
    return paths, results, expected


@dataclass
class Resim:
    cell: str
    corner: str
    arc: str
    slew_ns: float
    load_pf: float
    simulated: dict          # table name -> ns
    table: dict              # table name -> interpolated ns
    ok: bool


def off_grid_point() -> tuple[float, float]:
    """Between the 3rd and 4th index values of each axis (geometric mean): off the grid."""
    return (round(math.sqrt(SLEWS_NS[2] * SLEWS_NS[3]), 4), round(math.sqrt(LOADS_PF[2] * LOADS_PF[3]), 5))


RESIM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def resim_compare(lib_text: str, cell: str, out: str, pin: str, slew: float, load: float,
                  simulated: dict) -> tuple[dict, bool]:
    lib = parse(lib_text)
    interp = {}
    ok = True
    for name in RESIM_TABLES:
        i1, i2, rows = table(lib, cell, out, pin, name)
        interp[name] = interpolate(i1, i2, rows, slew, load)
        if abs(interp[name] - simulated[name]) > RESIM_TOLERANCE * abs(simulated[name]):
            ok = False
    return interp, ok


def resimulate(models, lib_paths, fet_lib, work, jobs) -> list[Resim]:
    """Stage 6, with the fixed 2 ps step of the former bench: a check of the tables that does not
    rest on the adaptive steps they were simulated with."""
    slew, load = off_grid_point()
    timed = [m for m in models if m.arcs]
    res = simulate_all(timed, list(lib_paths), fet_lib, work / "resim", jobs, select_arcs=first_pin_arcs,
                       slews_ns=(slew,), loads_pf=(load,), with_function=False, stepping=FIXED_2PS,
                       hold_ns=DELAY_HOLD_NS)
    out = []
    for (name, c), r in sorted(res.items()):
        a = r.arcs[0]
        # a binate pin's table bounds all of its arcs: compare with the worst of them
        group = [g for g in r.arcs if (g.arc.pin, g.arc.out) == (a.arc.pin, a.arc.out)]
        sim = {k: max(getattr(g, k)[0][0] for g in group) for k in RESIM_TABLES}
        interp, ok = resim_compare(lib_paths[c].read_text(), name, a.arc.out, a.arc.pin, slew, load, sim)
        out.append(Resim(name, c, f"{a.arc.pin}->{a.arc.out}", slew, load, sim, interp, ok))
    return out


def first_pin_arcs(cell: CellModel) -> tuple[int, ...]:
    """The arcs the re-simulation compares: those of the first arc's pin and output (a binate
    pin's table bounds all of them); the others are not simulated."""
    a = cell.arcs[0]
    return tuple(i for i, g in enumerate(cell.arcs) if (g.pin, g.out) == (a.pin, a.out))


def kit_model(kit_cell: str, work: Path, twin: CellModel | None = None) -> CellModel:
    """The kit cell's own SPICE subcircuit (not extracted), cut out of the kit netlist; its pins
    and function those of our twin (same pin names), else a one-input inverter or buffer."""
    base = kit_paths()[0].parents[1] / "spice" / "sky130_fd_sc_hd.spice"
    text = base.read_text()
    start = text.index(f".subckt {kit_cell} ")
    end = text.index(".ends", start) + len(".ends")
    work.mkdir(parents=True, exist_ok=True)
    path = (work / f"{kit_cell}.spice").resolve()
    path.write_text(text[start:end] + "\n")
    ports = tuple(text[start:text.index("\n", start)].split()[2:])
    if twin is not None and set(twin.inputs) | set(twin.outputs) <= set(ports):
        return CellModel(kit_cell, tuple(twin.inputs), tuple(twin.outputs), dict(twin.functions), path, ports)
    out = "Y" if "Y" in ports else "X"
    return CellModel(kit_cell, ("A",), (out,), {out: "!A" if out == "Y" else "A"}, path, ports)


def compare_with_kit(models: dict[str, CellModel], widths: dict[str, int], fet_lib: Path, work: Path,
                     jobs: int) -> list[dict]:
    """Stage 7: ours and the kit's through the same benches at COMPARE_CORNER and COMPARE_POINT."""
    t = RowTemplate()
    kit_w = kit_widths(kit_paths()[1])
    pairs = [(models[o], kit_model(k, work / "kit", models[o])) for o, k in COMPARE.items() if o in models]
    allm = [m for p in pairs for m in p]
    # the first arc only (the rows read nothing else): every side vector is an arc of its own
    res = simulate_all(allm, [COMPARE_CORNER], fet_lib, work / "compare", jobs, select_arcs=lambda m: (0,),
                       slews_ns=(COMPARE_POINT[0],), loads_pf=(COMPARE_POINT[1],), with_function=False)
    rows = []
    for ours, theirs in pairs:
        row = {"ours_name": ours.name, "kit_name": theirs.name}
        for who, m, area in (("ours", ours, widths[ours.name] * t.height / 1e6),
                             ("kit", theirs, kit_w[theirs.name] * 2720 / 1e6)):
            r = res[(m.name, COMPARE_CORNER)]
            a = r.arcs[0]
            row[who] = {"area_um2": area,
                        "delay_rise_ps": a.cell_rise[0][0] * 1e3, "delay_fall_ps": a.cell_fall[0][0] * 1e3,
                        "slew_rise_ps": a.rise_transition[0][0] * 1e3, "slew_fall_ps": a.fall_transition[0][0] * 1e3,
                        "energy_fj": (a.rise_total_energy[0][0] + a.fall_total_energy[0][0]) / 2 * 1e3,
                        "leakage_nw": sum(x for _, x in r.leakage_nw) / len(r.leakage_nw)}
        rows.append(row)
    return rows


def kit_seq_model(kit_cell: str, work: Path, twin: CellModel, process: str) -> CellModel:
    """The kit's flip-flop or latch from its own SPICE netlist, inside a wrapper subcircuit with
    our pin names (SCD -> SI, SCE -> SE) so the same benches drive it; `process` is the kit's
    model section of the corner it runs at."""
    base = kit_paths()[0].parents[1] / "spice" / "sky130_fd_sc_hd.spice"
    text = base.read_text()
    start = text.index(f".subckt {kit_cell} ")
    end = text.index(".ends", start) + len(".ends")
    ports = text[start:text.index("\n", start)].split()[2:]
    ours = [KIT_PIN_NAMES.get(p, p) for p in ports]
    missing = (set(twin.inputs) | set(twin.outputs)) - set(ours)
    if missing:
        raise CharacterizationError(kit_cell, "-", f"no kit pin for {', '.join(sorted(missing))}")
    wrap = f"{kit_cell}_obppins"
    work.mkdir(parents=True, exist_ok=True)
    path = (work / f"{wrap}.spice").resolve()
    # the kit's flops use sky130_fd_pr__special_nfet_01v8 (not in the continuous FET models):
    # its model at the comparison's corner, the only one the comparison runs at
    pr = kit().pdk_root / kit().pdk / "libs.ref" / "sky130_fd_pr" / "spice"
    special = [pr / f"sky130_fd_pr__special_nfet_01v8__{f}.spice" for f in (f"{process}.pm3", "mismatch.corner")]
    inc = "".join(f".include {f}\n" for f in special) if "special_nfet_01v8" in text[start:end] else ""
    path.write_text(inc + text[start:end] + f"\n.subckt {wrap} {' '.join(ours)}\nX0 {' '.join(ours)} {kit_cell}\n.ends\n")
    return CellModel(wrap, tuple(twin.inputs), tuple(twin.outputs), {}, path, tuple(ours))


def compare_seq_with_kit(models: dict[str, CellModel], widths: dict[str, int], fet_lib: Path, work: Path,
                         jobs: int) -> list[dict]:
    """Stage 7 for the flip-flops and latches: ours and the kit's at COMPARE_CORNER through the
    same benches (sequential.compare_point at the comparison's slew and load)."""
    t = RowTemplate()
    kit_w = kit_widths(kit_paths()[1])
    pairs = [(o, k) for o, k in _SEQ_KIT_TWINS.items() if o in models]
    corner = CORNERS[COMPARE_CORNER]
    cells = []
    for o, k in pairs:
        cells.append(seq_cell(models[o], CELLS[o]))
        cells.append(seqmod.SeqCell(kit_seq_model(k, work / "kit", models[o], corner.models), CELLS[o].sequential))
    slew, load = COMPARE_POINT
    got = seqmod.compare_point(cells, corner, slew, load, fet_lib, work / "compare_seq", jobs,
                               others=frozenset(c.name for c in cells[1::2]))       # the kit's
    rows = []
    for o, k in pairs:
        rows.append({"ours_name": o, "kit_name": k,
                     "ours": {"area_um2": widths[o] * t.height / 1e6, **got[o]},
                     "kit": {"area_um2": kit_w[k] * 2720 / 1e6, **got[f"{k}_obppins"]}})
    return rows


SEQ_COMPARE_COLUMNS = (("area_um2", "area um2"), ("clk_q_rise_ps", "clk-to-Q rise ps"),
                       ("clk_q_fall_ps", "clk-to-Q fall ps"), ("setup_ps", "setup ps"), ("hold_ps", "hold ps"),
                       ("energy_toggle_fj", "energy/clock, Q toggling fJ"), ("energy_idle_fj", "energy/clock, Q held fJ"),
                       ("leakage_nw", "leakage nW"))


def seq_comparison_table(rows: list[dict]) -> list[str]:
    """Ratios where both are positive (a hold time may be negative or zero: then both values only)."""
    lines = ["| ours / kit | " + " | ".join(h for _, h in SEQ_COMPARE_COLUMNS) + " |",
             "|" + "---|" * (len(SEQ_COMPARE_COLUMNS) + 1)]
    for r in rows:
        cells = []
        for k, _ in SEQ_COMPARE_COLUMNS:
            a, b = r["ours"][k], r["kit"][k]
            cells.append(f"{a:.3g} / {b:.3g} ({a / b:.2f}x)" if a > 0 and b > 0 else f"{a:.3g} / {b:.3g}")
        lines.append(f"| `{r['ours_name']}` / `{r['kit_name']}` | " + " | ".join(cells) + " |")
    return lines


def hvt_table(seq_summary: dict) -> list[str]:
    """Leakage and clock-to-Q of each _hvt flop against its standard twin, every corner."""
    lines = ["| cell | corner | leakage nW (hvt / std) | clk-to-Q rise ps | clk-to-Q fall ps |", "|---|---|---|---|---|"]
    for key, h in sorted(seq_summary.items()):
        name, c = key.split("/")
        if not name.endswith(HVT_SUFFIX):
            continue
        s = seq_summary.get(f"{name.removesuffix(HVT_SUFFIX)}/{c}")
        if not s:
            continue
        lines.append(f"| `{name}` | {c} | {h['leakage_nw']:.3g} / {s['leakage_nw']:.3g} "
                     f"({h['leakage_nw'] / s['leakage_nw']:.2f}x) | {h['clk_to_q_rise_ps']:.0f} / "
                     f"{s['clk_to_q_rise_ps']:.0f} ({h['clk_to_q_rise_ps'] / s['clk_to_q_rise_ps']:.2f}x) | "
                     f"{h['clk_to_q_fall_ps']:.0f} / {s['clk_to_q_fall_ps']:.0f} "
                     f"({h['clk_to_q_fall_ps'] / s['clk_to_q_fall_ps']:.2f}x) |")
    return lines


COMPARE_COLUMNS = (("area_um2", "area um2"), ("delay_rise_ps", "rise delay ps"), ("delay_fall_ps", "fall delay ps"),
                   ("slew_rise_ps", "rise slew ps"), ("slew_fall_ps", "fall slew ps"),
                   ("energy_fj", "energy/transition fJ"), ("leakage_nw", "leakage nW"))


def flavour(name: str) -> str:
    return "hvt" if name.endswith(HVT_SUFFIX) else "standard"


def geomean_ratios(rows: list[dict], which: str) -> dict:
    """Per column: the geometric mean of ours/kit over the compared cells of one flavour, and the
    number of cells it covers (a kit value of 0 has no ratio and is left out)."""
    out = {}
    for k, _ in COMPARE_COLUMNS:
        ratios = [r["ours"][k] / r["kit"][k] for r in rows if flavour(r["ours_name"]) == which and r["kit"][k] > 0]
        out[k] = {"ratio": math.exp(sum(math.log(x) for x in ratios) / len(ratios)) if ratios else None,
                  "cells": len(ratios)}
    return out


def comparison_table(rows: list[dict]) -> list[str]:
    head = "| ours / kit | " + " | ".join(h for _, h in COMPARE_COLUMNS) + " |"
    lines = [head, "|" + "---|" * (len(COMPARE_COLUMNS) + 1)]
    for r in rows:
        cells = [f"{r['ours'][k]:.3g} / {r['kit'][k]:.3g} ({r['ours'][k] / r['kit'][k]:.2f}x)" if r['kit'][k] else
                 f"{r['ours'][k]:.3g} / 0" for k, _ in COMPARE_COLUMNS]
        lines.append(f"| `{r['ours_name']}` / `{r['kit_name']}` | " + " | ".join(cells) + " |")
    for which in ("standard", "hvt"):
        g = geomean_ratios(rows, which)
        if not any(v["cells"] for v in g.values()):
            continue
        n = max(v["cells"] for v in g.values())
        cells = [f"({v['ratio']:.2f}x)" if v["ratio"] is not None else "-" for v in g.values()]
        lines.append(f"| geometric mean, {which} ({n} cells) | " + " | ".join(cells) + " |")
    return lines


def sta_check(libs: dict[str, Path], specs: list[CellSpec], work: Path) -> dict:
    """Stage 5: strict read_liberty, then report_checks and report_power on a netlist of every cell."""
    net = all_cells_netlist(specs)
    work.mkdir(parents=True, exist_ok=True)
    verilog = work / "all_cells.v"
    verilog.write_text(net.verilog)
    out = {}
    for c, p in libs.items():
        r = sta.read_liberty(p, work)
        chk = sta.check_library(p, verilog, "all_cells", netlist_sdc(net), work / c, set(net.switching))
        out[c] = {"read_problems": r.problems, "check_problems": chk.problems, "arrival_ns": chk.arrival_ns,
                  "total_power_w": chk.total_power_w, "internal_power_w": chk.internal_power_w}
        log(f"  {c}: read {len(r.problems)} warnings, check {len(chk.problems)} problems; "
            f"a->y arrival {chk.arrival_ns} ns; report_power total {chk.total_power_w} W")
    return out


def run(build: Path, jobs: int, corners: list[str] | None = None) -> dict:
    t0 = time.perf_counter()
    corners = corners or list(CHAR_CORNERS)
    work = build / "char"
    names = list(liberty_cells())
    log(f"stage 1: R+C netlists of {len(names)} cells from the row-cell sign-off, FET model library")
    nets, widths = signed_off_cells(build, names)
    fet_lib = write_fet_lib(work / "fetlib")
    models = {n: cell_model(CELLS[n], nets[n]) for n in names}

    verilog = build / "cells" / "views" / "obpcell.v"
    log(f"stages 2-4: {len(names)} cells x {len(corners)} corners, one ngspice per arc and slew, leakage and function "
        f"check, {jobs} in parallel, longest first; function check against {verilog}")
    seq_res: dict = {}
    libs, results, expected = build_liberty(list(models.values()), CELLS, widths, corners, fet_lib, work / "sim",
                                            work / "lib", jobs, verilog=verilog, seq_out=seq_res)
    n_levels = sum(len(r.functional) for r in results.values())
    log(f"  function check: {n_levels} output levels (every input vector, every corner) match the Verilog "
        f"model of {len(model_ports(list(models.values())))} cells")
    log(f"  wrote {', '.join(str(p) for p in libs.values())} ({time.perf_counter() - t0:.1f} s); "
        f"longest sessions: {longest_sessions(work / 'sim')}")

    log("stage 5: OpenSTA")
    sta_out = sta_check(libs, [CELLS[n] for n in names], work / "sta")
    seq_tools = sequential_tools(build, libs, work / "seq_tools") if any(CELLS[n].sequential for n in names) else {}

    log("stage 6: re-simulation at an off-grid point")
    resim = resimulate(list(models.values()), libs, fet_lib, work, jobs)
    for r in resim:
        log_resim(r)
    seq_resim = resimulate_seq(models, seq_res, libs, fet_lib, work, jobs)

    log("stage 7: comparison with sky130_fd_sc_hd")
    comb_models = {n: m for n, m in models.items() if CELLS[n].sequential is None}
    comp = compare_with_kit(comb_models, widths, fet_lib, work, jobs)
    t7 = time.perf_counter()
    seq_comp = compare_seq_with_kit(models, widths, fet_lib, work, jobs)
    log(f"  flip-flops and latches against the kit's: {len(seq_comp)} pairs in {time.perf_counter() - t7:.1f} s")
    elapsed = time.perf_counter() - t0
    report = {"elapsed_s": round(elapsed, 1), "corners": corners, "libs": {c: str(p) for c, p in libs.items()},
              "sta": sta_out, "resim": [asdict(r) for r in resim], "comparison": comp,
              "comparison_geomean": {w: geomean_ratios(comp, w) for w in ("standard", "hvt")},
              "function_verilog": str(verilog),
              "functional": functional_rows(models, results, expected),
              **seq_report(models, seq_res, seq_resim), "seq_comparison": seq_comp, "seq_tools": seq_tools}
    write_reports(build / "reports", report)
    log(f"done in {elapsed:.1f} s")
    return report


def sequential_tools(build: Path, libs: dict, work: Path) -> dict:
    """Stage 5 for the flip-flops and latches: Yosys dfflibmap and OpenROAD CTS on the Liberty of
    the routed flows' timing corner."""
    from obpcell.flows.block.flow import PLATFORM_DIR, platform_config
    lib = libs[TIMING_CORNER]
    m = seqmod.dfflibmap(lib, work / "dfflibmap")
    log(f"  dfflibmap: direct matches {m.direct}; small design mapped onto {m.mapped}, left {m.left}")
    cfg = platform_config(PLATFORM_DIR)
    c = seqmod.cts_check(cfg["TECH_LEF"], build / "cells" / "views" / "obpcell.lef", lib, PLATFORM_DIR,
                         cfg["PLACE_SITE"], work / "cts")
    log(f"  OpenROAD clock_tree_synthesis with {seqmod.CTS_BUFFER}: {c.buffers} buffers, problems {c.problems}")
    return {"dfflibmap": asdict(m), "cts": {"buffers": c.buffers, "problems": c.problems, "log": str(c.log)}}


def resimulate_seq(models: dict, seq_res: dict, libs: dict, fet_lib: Path, work: Path, jobs: int) -> list:
    """Stage 6 for the flip-flops and latches (sequential.resimulate), logged."""
    seqs = [seq_cell(m, CELLS[n]) for n, m in models.items() if CELLS[n].sequential is not None]
    if not seqs:
        return []
    out = seqmod.resimulate(seqs, {c: p.read_text() for c, p in libs.items()}, fet_lib, work / "resim_seq", jobs,
                            FIXED_2PS)
    for r in out:
        log(f"  {r.cell:22s} {r.corner} {r.what}: {r.simulated} / table {r.table}" + (" ok" if r.ok else " FAIL"))
    return out


def seq_report(models: dict, seq_res: dict, seq_resim: list) -> dict:
    seqs = [seq_cell(m, CELLS[n]) for n, m in models.items() if CELLS[n].sequential is not None]
    return {"sequential": seqmod.summary(seq_res, seqs),
            "sequential_functional": {f"{n}/{c}": r.functional for (n, c), r in seq_res.items()},
            "sequential_fn_lead_ns": {f"{n}/{c}": r.fn_lead_ns for (n, c), r in seq_res.items()},
            "seq_resim": [asdict(r) for r in seq_resim]}


def log_resim(r: Resim) -> None:
    log(f"  {r.cell:18s} {r.corner} {r.arc}: " + ", ".join(
        f"{k} {r.simulated[k] * 1e3:.1f}/{r.table[k] * 1e3:.1f} ps" for k in RESIM_TABLES) + (" ok" if r.ok else " FAIL"))


def longest_sessions(work: Path, n: int = 3) -> str:
    f = work / "sessions.json"
    if not f.is_file():
        return "-"
    times = json.loads(f.read_text())
    return ", ".join(f"{k} {v:.0f} s" for k, v in list(times.items())[:n])


def functional_rows(models: dict[str, CellModel], results: dict, expected: dict) -> dict:
    return {f"{n}/{c}": [[v, o, expected_level(expected, models[n], v, o), got] for v, o, got in r.functional]
            for (n, c), r in results.items()}


PARTIAL = "partial"


def run_cells(build: Path, jobs: int, cells: list[str], corners: list[str] | None = None) -> dict:
    """A developer's run of some cells: their sessions, the function check, a Liberty of just
    these cells and the re-simulation against it, all under build/char/partial/ (its own
    sim folders, lib/ and report.json), never in build/char/lib/ or build/reports/, so a
    partial Liberty cannot reach `make liberty` or the tests. A flop with a kit twin is compared
    with it as in the full run (stage 7; `comparison.md` beside the report); OpenSTA (a
    netlist of every cell) and the combinational comparison are left to the full run."""
    unknown = [c for c in cells if c not in liberty_cells()]
    if unknown:
        raise CharacterizationError(unknown[0], "-", f"not a characterised library cell (known: {', '.join(liberty_cells())})")
    t0 = time.perf_counter()
    corners = corners or list(CHAR_CORNERS)
    work = build / "char" / PARTIAL
    names = list(dict.fromkeys(cells))
    nets, widths = signed_off_cells(build, names)
    fet_lib = write_fet_lib(work / "fetlib")
    models = {n: cell_model(CELLS[n], nets[n]) for n in names}
    verilog = build / "cells" / "views" / "obpcell.v"
    log(f"partial run of {', '.join(names)} at {', '.join(corners)} into {work}")
    seq_res: dict = {}
    libs, results, expected = build_liberty(list(models.values()), CELLS, widths, corners, fet_lib, work / "sim",
                                            work / "lib", jobs, verilog=verilog, seq_out=seq_res)
    log(f"  wrote {', '.join(str(p) for p in libs.values())}; longest sessions: {longest_sessions(work / 'sim')}")
    resim = resimulate(list(models.values()), libs, fet_lib, work, jobs)
    for r in resim:
        log_resim(r)
    seq_resim = resimulate_seq(models, seq_res, libs, fet_lib, work, jobs)
    twins = {n: m for n, m in models.items() if n in _SEQ_KIT_TWINS}
    seq_comp = compare_seq_with_kit(twins, widths, fet_lib, work, jobs) if twins else []
    report = {"elapsed_s": round(time.perf_counter() - t0, 1), "cells": names, "corners": corners,
              "libs": {c: str(p) for c, p in libs.items()}, "resim": [asdict(r) for r in resim],
              "functional": functional_rows(models, results, expected), **seq_report(models, seq_res, seq_resim),
              "seq_comparison": seq_comp}
    (work / "report.json").write_text(json.dumps(report, indent=1))
    if seq_comp:
        slew, load = COMPARE_POINT
        (work / "comparison.md").write_text("\n".join(
            [f"{COMPARE_CORNER}, clock and data slew {slew * 1e3:g} ps, Q load {load * 1e3:g} fF (partial run)", ""]
            + seq_comparison_table(seq_comp)) + "\n")
        log(f"  kit comparison: {work / 'comparison.md'}")
    log(f"done in {report['elapsed_s']} s; report {work / 'report.json'}")
    return report


def expected_level(expected: dict, m: CellModel, vec: dict, out: str) -> str | None:
    j = next(i for i, v in enumerate(vectors(list(m.inputs))) if v == vec)
    return expected.get((m.name, j, out))


def write_reports(rep: Path, report: dict) -> None:
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "characterization.json").write_text(json.dumps(report, indent=1))
    slew, load = COMPARE_POINT
    lines = ["# Comparison with sky130_fd_sc_hd", "",
             f"{COMPARE_CORNER}, input slew {slew * 1e3:g} ps, load {load * 1e3:g} fF; ours from R+C extracted netlists, "
             "the kit's from its own SPICE netlists; the same ngspice benches and FET models.", ""]
    lines += comparison_table(report["comparison"])
    if report.get("seq_comparison"):
        lines += ["", "## Flip-flops and latches", "",
                  f"Same run, {COMPARE_CORNER}, clock and data slew {slew * 1e3:g} ps, Q load {load * 1e3:g} fF; the "
                  "kit's cells from their SPICE netlists (scan pins SCD / SCE as SI / SE). Setup and hold: the first "
                  f"data pin, the worst of its senses and side vectors, by the search of `sequential.py` "
                  f"({seqmod.PUSHOUT * 100:g} % clock-to-Q push-out); "
                  "energy per clock: supply energy of one clock cycle with Q toggling every cycle (mean of a rise "
                  "and a fall cycle, Q settled) and with Q held (the largest over the states that hold).", ""]
        lines += seq_comparison_table(report["seq_comparison"])
    if report.get("sequential"):
        s_ns, q_pf = seqmod.REPORT_POINT
        lines += ["", f"### hvt against standard flavour (clock slew {s_ns:g} ns, Q load {q_pf * 1e3:g} fF, every corner)",
                  ""]
        lines += hvt_table(report["sequential"])
    (rep / "comparison.md").write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--cell", action="append", default=[], metavar="NAME",
                    help=f"only this cell (repeatable): a Liberty of these cells in <build>/char/{PARTIAL}/lib, "
                         "no OpenSTA, no kit comparison, the committed and full-run files untouched")
    ap.add_argument("--corner", action="append", default=[], choices=list(CHAR_CORNERS),
                    help="with --cell: only this corner (repeatable)")
    a = ap.parse_args(argv)
    try:
        if a.cell:
            rep = run_cells(a.build, a.jobs, a.cell, a.corner or None)
            return 1 if any(not r["ok"] for r in rep["resim"] + rep["seq_resim"]) else 0
        if a.corner:
            ap.error("--corner works only with --cell (the full run writes every corner)")
        report = run(a.build, a.jobs)
    except CharacterizationError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    bad_sta = any(v["read_problems"] or v["check_problems"] or v["arrival_ns"] is None for v in report["sta"].values())
    bad_resim = [r for r in report["resim"] + report["seq_resim"] if not r["ok"]]
    print((a.build / "reports" / "comparison.md").read_text())
    return 1 if bad_sta or bad_resim else 0


if __name__ == "__main__":
    sys.exit(main())
