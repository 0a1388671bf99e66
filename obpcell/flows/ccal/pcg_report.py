"""Report of the 2N2P power-clock generator: `python -m obpcell.flows.ccal.pcg BUILD`.

Writes BUILD/reports/pcg.{md,json}:
  lock       calibrated generators at every CCAL frequency and corner with LOAD_F per node
             standing for CCAL gates: L (Eq. 4, free-ring, phase-trimmed), frequency error,
             VPC/VPCB extremes, THD, complementarity, VPC's peak position, settling
  no load    the same without load: the generator's own DC energy per period, and what four
             CMOS time-base drivers (our Liberty's buf_1) would take
  sweep      switch W/L and pulse width at SWEEP_F_HZ (the longest period: leakage per period is
             worst) at SWEEP_CORNERS, each point also run with L 1 % off both ways; the pick
  bad input  planted wrong inductors (4x, 1/4x) and tiny tank capacitors (1 fF, 5 fF) at BAD_F_HZ
             and BAD_CORNER: each must be reported as not locked, with no energy figure
Corners, frequencies and the load come from the specification (spec/obpcell.toml, [ccal]).
Every ngspice session runs in its own folder under BUILD/pcg (emptied at the start: nothing
is kept from an earlier run).
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from obpcell import spec
from obpcell.flows.ccal import pcg
from obpcell.flows.characterize import liberty

FREQS_HZ = tuple(spec.value("ccal.frequencies_hz"))
CORNER_NAMES = spec.corner_names("ccal.corners")
SWEEP_CORNERS = spec.corner_names("ccal.pcg_sweep_corners")
SWEEP_F_HZ = spec.value("ccal.pcg_sweep_frequency_hz")
LOAD_F = spec.value("ccal.load_f")   # per node: one CCAL gate whose loaded output follows VPC while it evaluates
SWEEP_SIZES = ((0.42, 0.84, 0.15), (0.42, 0.84, 0.5), (0.84, 1.68, 0.5))
SWEEP_PULSES = (0.02, 0.05, 0.08, 0.10)
DETUNE_PERIODS = 32       # a detuned tank settles more slowly (up to ~20 periods)
DETUNE = 0.01             # the sweep's robustness check: L 1 % off both ways must still lock
STEP_TOL_FJ = 0.05        # a quarter of the time step may move a DC energy per period by this much at most
TIE_FJ = 0.1              # DC energies closer than this are a tie (step halving moves them ~0.01 fJ)
DRIVER = "obpcell__buf_1"
DRIVER_SLEW_NS = 0.1      # the driver's own input slew for its Liberty internal energy
# planted bad inputs at BAD_F_HZ and BAD_CORNER: (name, L as a multiple of Eq. 4 given without
# calibration, or None: calibrated as `design` does, with that C_E)
BAD_F_HZ = spec.value("ccal.pcg_bad_input_frequency_hz")
BAD_CORNER = spec.corner_name("ccal.pcg_bad_input_corner")
BAD = (("L x4 (tank at f/2)", 4.0, pcg.DEFAULT_C_E_F), ("L / 4 (tank at 2f)", 0.25, pcg.DEFAULT_C_E_F),
       ("C_E = 1 fF", None, 1e-15), ("C_E = 5 fF", None, 5e-15))
REPO = Path(__file__).resolve().parents[3]


def log(msg: str) -> None:
    print(f"[pcg] {msg}", flush=True)


@functools.lru_cache(maxsize=None)
def _liberty(corner: str) -> liberty.Group:
    return liberty.parse((REPO / "lib" / f"obpcell__{corner}.lib").read_text())


def driver_energy_j(corner: str, gate_charge_c: dict, f_hz: float, vdd: float) -> dict:
    """Energy per period four CMOS buffers (DRIVER, from lib/obpcell__<corner>.lib) would take
    to drive the switch gates: the gate charge from their supply at the 0 -> VDD edge (Q V),
    their internal energy for one rising and one falling output (Liberty internal_power at the
    gate's capacitance Q/V and DRIVER_SLEW_NS), and their leakage over one period."""
    lib = _liberty(corner)
    cell = lib.find("cell", DRIVER)[0]
    pin = next(p for p in cell.find("pin") if p.attrs.get("direction") == "output")
    ip = pin.find("internal_power")[0]
    e_int = 0.0
    q_v = 0.0
    for q in gate_charge_c.values():
        c_pf = q / vdd * 1e12
        for name in ("rise_power", "fall_power"):
            tab = ip.find(name)[0]
            tmpl = lib.find("power_lut_template", tab.args[0])[0]
            i1 = liberty.numbers(tmpl.attrs["index_1"][0][0])
            i2 = liberty.numbers(tmpl.attrs["index_2"][0][0])
            rows = [liberty.numbers(r) for r in tab.attrs["values"][0]]
            e_int += liberty.interpolate(i1, i2, rows, DRIVER_SLEW_NS, c_pf) * 1e-12   # pJ -> J
        q_v += q * vdd
    leak = float(cell.attrs["cell_leakage_power"]) * 1e-9 * len(gate_charge_c) / f_hz  # nW -> J/period
    return {"driver": DRIVER, "gate_qv_fj": q_v * 1e15, "internal_fj": e_int * 1e15,
            "leakage_fj": leak * 1e15, "total_fj": (q_v + e_int + leak) * 1e15}


def _row(d: pcg.PcgDesign, m: pcg.PcgMeasurement) -> dict:
    return {"f_khz": d.f_hz / 1e3, "corner": d.corner, "vdd": d.vdd, "c_e_ff": d.c_e_f * 1e15,
            "load_ff": d.load_f * 1e15, "l_eq4_h": d.l_eq4_h, "f_nat_eq4_khz": d.f_nat_eq4_hz / 1e3,
            "l_ring_h": d.l_ring_h, "f_nat_khz": d.f_nat_hz / 1e3, "l_h": d.l_h,
            "wn_um": d.wn_um, "wp_um": d.wp_um, "l_um": d.l_um, "pulse_frac": d.pulse_frac,
            "f_meas_khz": m.f_meas_hz / 1e3, "f_err_pct": (m.f_meas_hz / d.f_hz - 1) * 100,
            "vpc_min": m.vpc_min, "vpc_max": m.vpc_max, "vpcb_min": m.vpcb_min, "vpcb_max": m.vpcb_max,
            "thd_vpc_pct": m.thd_vpc_pct, "thd_vpcb_pct": m.thd_vpcb_pct, "comp_err_mv": m.comp_err_v * 1e3,
            "peak_phase": m.peak_phase, "settle_periods": d.settle_periods,
            "e_dc_fj": m.energy_j * 1e15, "e_tb_ideal_fj": m.tb_energy_j * 1e15,
            "gate_charge_fc": {k: v * 1e15 for k, v in m.gate_charge_c.items()},
            "timebase_cmos": driver_energy_j(d.corner, m.gate_charge_c, d.f_hz, d.vdd)}


def lock_job(args) -> dict:
    f_hz, corner, load_f, work = args
    t = time.time()
    stem = f"lock_{f_hz / 1e3:g}k_{corner}_{load_f * 1e15:g}fF"
    try:
        d, m = pcg.design_and_measure(f_hz, corner, load_f, workdir=Path(work) / stem)
        row = _row(d, m)
        row["status"] = "locked"
    except pcg.PcgLockError as e:
        row = {"f_khz": f_hz / 1e3, "corner": corner, "load_ff": load_f * 1e15, "status": "no lock", "error": str(e)}
    row["runtime_s"] = time.time() - t
    return row


def sweep_job(args) -> dict:
    corner, (wn, wp, l_um), pf, work = args
    t = time.time()
    stem = f"sweep_{corner}_{wn:g}_{l_um:g}_{pf:g}"
    row = {"corner": corner, "wn_um": wn, "wp_um": wp, "l_um": l_um, "pulse_frac": pf}
    try:
        d, m = pcg.design_and_measure(SWEEP_F_HZ, corner, 0.0, wn_um=wn, wp_um=wp, l_um=l_um, pulse_frac=pf,
                                      workdir=Path(work) / stem)
        row.update(status="locked", e_dc_fj=m.energy_j * 1e15, l_h=d.l_h, thd_vpc_pct=m.thd_vpc_pct,
                   settle_periods=d.settle_periods,
                   timebase_cmos_fj=driver_energy_j(corner, m.gate_charge_c, d.f_hz, d.vdd)["total_fj"])
        detuned = {}
        for k in (1 - DETUNE, 1 + DETUNE):
            try:
                _, mk = pcg.design_and_measure(SWEEP_F_HZ, corner, 0.0, wn_um=wn, wp_um=wp, l_um=l_um, pulse_frac=pf,
                                               workdir=Path(work) / f"{stem}_x{k:g}", l_h=d.l_h * k,
                                               periods=DETUNE_PERIODS)
                detuned[f"{k:g}"] = f"locked, {mk.energy_j * 1e15:.2f} fJ"
            except pcg.PcgLockError as e:
                detuned[f"{k:g}"] = "no lock: " + _short(str(e))
        row["detuned"] = detuned
        row["robust"] = all(v.startswith("locked") for v in detuned.values())
    except pcg.PcgLockError as e:
        row.update(status="no lock", error=str(e), robust=False)
    row["runtime_s"] = time.time() - t
    return row


def _short(err: str) -> str:
    """The kinds of failure in a lock error, for a table cell."""
    kinds = (("frequency", "frequency"), ("swings", "swing"), ("THD", "THD"), ("departs", "complementarity"),
             ("no steady state", "no steady state"), ("more than once", "extra crossings"))
    return ", ".join(k for w, k in kinds if w in err) or err[-80:]


def step_job(args) -> dict:
    """The pick at LOAD_F with the time step a quarter of the usual: how much the figures move."""
    f_hz, corner, steps, work = args
    saved = pcg.STEPS_PER_PERIOD
    pcg.STEPS_PER_PERIOD = steps       # this worker process only, restored below
    try:
        d, m = pcg.design_and_measure(f_hz, corner, LOAD_F, workdir=Path(work) / f"step_{f_hz / 1e3:g}k_{corner}_{steps}")
        return {"f_khz": f_hz / 1e3, "corner": corner, "steps_per_period": steps, "e_dc_fj": m.energy_j * 1e15,
                "l_h": d.l_h, "thd_vpc_pct": m.thd_vpc_pct}
    finally:
        pcg.STEPS_PER_PERIOD = saved


def bad_job(args) -> dict:
    name, k, c_e_f, work = args
    f_hz, corner = BAD_F_HZ, BAD_CORNER
    l_h = None if k is None else pcg.l_eq4(f_hz, c_e_f + LOAD_F) * k
    return bad_input_row(name, f_hz, corner, LOAD_F, l_h, Path(work) / f"bad_{len(name)}_{c_e_f * 1e15:g}_{k}",
                         c_e_f)


def bad_input_row(name: str, f_hz: float, corner: str, load_f: float, l_h: float | None, work: Path,
                  c_e_f: float = pcg.DEFAULT_C_E_F) -> dict:
    """A parameter set run as given (l_h; None: calibrated as `design` does): the row holds
    energy figures only if it locks; otherwise the error, naming the parameters and what was
    measured."""
    row = {"case": name, "f_khz": f_hz / 1e3, "corner": corner, "c_e_ff": c_e_f * 1e15, "l_h": l_h}
    try:
        d, m = pcg.design_and_measure(f_hz, corner, load_f, c_e_f, workdir=work, l_h=l_h)
        row.update(_row(d, m), status="locked")
    except pcg.PcgLockError as e:
        row.update(status="no lock", error=str(e))
    return row


def pick(sweep: list[dict]) -> dict | None:
    """The sizing: among switch sizes and pulse widths that lock, also with L 1 % off, at
    every sweep corner, the lowest worst-corner DC energy per period; within TIE_FJ of it, the
    one whose CMOS time-base drivers take the least."""
    keys = {}
    for r in sweep:
        keys.setdefault((r["wn_um"], r["wp_um"], r["l_um"], r["pulse_frac"]), []).append(r)
    ok = []
    for k, rows in keys.items():
        if len(rows) == len(SWEEP_CORNERS) and all(r["status"] == "locked" and r["robust"] for r in rows):
            ok.append({"wn_um": k[0], "wp_um": k[1], "l_um": k[2], "pulse_frac": k[3],
                       "e_dc_worst_fj": max(r["e_dc_fj"] for r in rows),
                       "timebase_worst_fj": max(r["timebase_cmos_fj"] for r in rows)})
    if not ok:
        return None
    best = min(x["e_dc_worst_fj"] for x in ok)
    return min((x for x in ok if x["e_dc_worst_fj"] <= best + TIE_FJ), key=lambda x: x["timebase_worst_fj"])


def run(build: Path, jobs: int) -> dict:
    t0 = time.time()
    work = (build / "pcg").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    lock_args = [(f, c, ld, str(work)) for ld in (LOAD_F, 0.0) for c in CORNER_NAMES for f in FREQS_HZ]
    sweep_args = [(c, s, p, str(work)) for c in SWEEP_CORNERS for s in SWEEP_SIZES for p in SWEEP_PULSES]
    bad_args = [(n, k, ce, str(work)) for n, k, ce in BAD]
    step_args = [(SWEEP_F_HZ, c, 4 * pcg.STEPS_PER_PERIOD, str(work)) for c in SWEEP_CORNERS]
    log(f"{len(sweep_args)} sweep points (each with L +-{DETUNE * 100:g} %), {len(lock_args)} locked generators, "
        f"{len(bad_args)} planted bad inputs, {jobs} jobs")
    with ProcessPoolExecutor(jobs) as ex:
        fst = [ex.submit(step_job, a) for a in step_args]      # the longest jobs first
        fs = [ex.submit(sweep_job, a) for a in sweep_args]
        fl = [ex.submit(lock_job, a) for a in lock_args]
        fb = [ex.submit(bad_job, a) for a in bad_args]
        sweep = []
        for f in fs:
            r = f.result()
            sweep.append(r)
            log(f"sweep {r['corner']} W {r['wn_um']:g}/{r['wp_um']:g} L {r['l_um']:g} pulse {r['pulse_frac']:g}: "
                + (f"{r['e_dc_fj']:.3f} fJ, robust {r['robust']}" if r["status"] == "locked" else "no lock"))
        locks = []
        for f in fl:
            r = f.result()
            locks.append(r)
            log(f"{r['f_khz']:g} kHz {r['corner']} load {r['load_ff']:g} fF: {r['status']}"
                + (f", {r['e_dc_fj']:.3f} fJ/period" if r["status"] == "locked" else ""))
        bad = [f.result() for f in fb]
        steps = [f.result() for f in fst]
    chosen = pick(sweep)
    defaults = {"wn_um": pcg.DEFAULT_WN_UM, "wp_um": pcg.DEFAULT_WP_UM, "l_um": pcg.DEFAULT_L_UM,
                "pulse_frac": pcg.DEFAULT_PULSE_FRAC}
    res = {"freqs_khz": [f / 1e3 for f in FREQS_HZ], "corners": list(CORNER_NAMES), "load_ff": LOAD_F * 1e15,
           "c_e_ff": pcg.DEFAULT_C_E_F * 1e15, "tolerance": asdict(pcg.TOLERANCE),
           "defaults": defaults, "sweep_pick": chosen,
           "defaults_are_pick": bool(chosen) and all(chosen[k] == v for k, v in defaults.items()),
           "lock": locks, "sweep": sweep, "bad_input": bad, "step_check": steps, "runtime_s": time.time() - t0}
    res["step_moves_fj"] = [abs(st["e_dc_fj"] - r["e_dc_fj"]) for st in steps for r in locks
                            if r["status"] == "locked" and r["load_ff"] == LOAD_F * 1e15
                            and (r["f_khz"], r["corner"]) == (st["f_khz"], st["corner"])]
    res["ok"] = (all(r["status"] == "locked" for r in locks) and all(r["status"] == "no lock" for r in bad)
                 and res["defaults_are_pick"] and len(res["step_moves_fj"]) == len(steps)
                 and all(x <= STEP_TOL_FJ for x in res["step_moves_fj"]))
    out = build / "reports"
    out.mkdir(parents=True, exist_ok=True)
    (out / "pcg.json").write_text(json.dumps(res, indent=1))
    (out / "pcg.md").write_text("\n".join(markdown(res)) + "\n")
    log(f"done in {res['runtime_s']:.0f} s: {out / 'pcg.md'}")
    return res


def _f(x, fmt=".3f") -> str:
    return format(x, fmt) if isinstance(x, (int, float)) and math.isfinite(x) else "-"


def markdown(res: dict) -> list[str]:
    tol = res["tolerance"]
    out = ["# 2N2P power-clock generator (synchronous, Single-Rail Adiabatic Logic ..., Sec. II-C)", "",
           f"C_E = {res['c_e_ff']:g} fF per node; switches W_n/W_p/L = {res['defaults']['wn_um']:g}/"
           f"{res['defaults']['wp_um']:g}/{res['defaults']['l_um']:g} um; time-base pulse "
           f"{res['defaults']['pulse_frac'] * 100:g} % of T per switch; VPC/VPCB swing 0..VDD of the corner. "
           f"Lock: frequency within {tol['freq_rel'] * 100:g} %, extremes within {tol['swing_rel'] * 100:g} % of VDD "
           f"of the rails, THD <= {tol['thd_pct']:g} %, |VPC + VPCB - VDD| <= {tol['comp_rel'] * 100:g} % of VDD, "
           f"DC energy per period stationary (within {tol['settle_fj']:g} fJ or {tol['settle_rel'] * 100:g} %) "
           "over the measured window. Energies per period of the power clock.", ""]
    for title, load in ((f"Locked with {res['load_ff']:g} fF per node (a CCAL-like load)", res["load_ff"]),
                        ("No load: the generator's own energy", 0.0)):
        out += [f"## {title}", "",
                "| f kHz | corner | L Eq.4 H | f_nat(Eq.4 L) kHz | L free-ring H | L trimmed H | f meas kHz | f err % "
                "| VPC min/max V | VPCB min/max V | THD VPC/VPCB % | max |VPC+VPCB-VDD| mV | VPC peak /T | settle periods "
                "| DC energy fJ | time-base via buf_1 fJ |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in res["lock"]:
            if r["load_ff"] != load:
                continue
            if r["status"] != "locked":
                out.append(f"| {r['f_khz']:g} | {r['corner']} | no lock: {r['error']} |")
                continue
            out.append(
                f"| {r['f_khz']:g} | {r['corner']} | {r['l_eq4_h']:.4g} | {r['f_nat_eq4_khz']:.3f} | {r['l_ring_h']:.4g} "
                f"| {r['l_h']:.4g} | {r['f_meas_khz']:.3f} | {r['f_err_pct']:+.3f} | {r['vpc_min']:.3f}/{r['vpc_max']:.3f} "
                f"| {r['vpcb_min']:.3f}/{r['vpcb_max']:.3f} | {r['thd_vpc_pct']:.2f}/{r['thd_vpcb_pct']:.2f} "
                f"| {r['comp_err_mv']:.1f} | {r['peak_phase']:.4f} | {r['settle_periods']} | {r['e_dc_fj']:.3f} "
                f"| {r['timebase_cmos']['total_fj']:.1f} |")
        out.append("")
    tb = next((r for r in res["lock"] if r["status"] == "locked" and r["load_ff"] == 0.0), None)
    if tb:
        q = tb["gate_charge_fc"]
        c = tb["timebase_cmos"]
        out += ["Time-base drivers: if the four time-base signals came from our own CMOS buffers "
                f"(`{c['driver']}` each, one per switch gate), each period costs the gate charge from the buffer's "
                f"supply at the gate's 0 -> VDD edge (measured in the same run: P1/P2 {q['p1']:.2f} fC, N1/N2 {q['n1']:.2f} fC "
                f"at {tb['f_khz']:g} kHz {tb['corner']}; Q x VDD = {c['gate_qv_fj']:.1f} fJ for four), the buffer's "
                f"internal energy for one rising and one falling output (Liberty `internal_power` of "
                f"`lib/obpcell__<corner>.lib` at {DRIVER_SLEW_NS:g} ns input slew and the gate's Q/VDD as load: "
                f"{c['internal_fj']:.1f} fJ for four) and four buffers' `cell_leakage_power` over one period "
                f"({c['leakage_fj']:.1f} fJ): {c['total_fj']:.1f} fJ. The ideal PWL sources of the simulation deliver only "
                f"{tb['e_tb_ideal_fj']:.3f} fJ per period (their 1 ns ramps charge the gates almost adiabatically).", ""]
    for st in res.get("step_check", []):
        ref = next((r for r in res["lock"] if r["status"] == "locked" and r["f_khz"] == st["f_khz"]
                    and r["corner"] == st["corner"] and r["load_ff"] == res["load_ff"]), None)
        if ref:
            out.append(f"Step check, {st['f_khz']:g} kHz {st['corner']}: max step T/{st['steps_per_period']} instead of "
                       f"T/{pcg.STEPS_PER_PERIOD}: DC energy {st['e_dc_fj']:.4f} fJ (was {ref['e_dc_fj']:.4f}), L "
                       f"{st['l_h']:.6g} H (was {ref['l_h']:.6g}), THD {st['thd_vpc_pct']:.3f} % (was {ref['thd_vpc_pct']:.3f}).")
    out.append("")
    ch = res["sweep_pick"]
    out += [f"## Sizing sweep ({SWEEP_F_HZ / 1e3:g} kHz, no load, each point also with L x{1 - DETUNE:g} and x{1 + DETUNE:g})", "",
            "| corner | W_n/W_p um | L um | pulse % T | DC energy fJ | THD % | settle | time-base via buf_1 fJ | L -1 % | L +1 % |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["sweep"]:
        if r["status"] != "locked":
            out.append(f"| {r['corner']} | {r['wn_um']:g}/{r['wp_um']:g} | {r['l_um']:g} | {r['pulse_frac'] * 100:g} "
                       f"| no lock | | | | | |")
            continue
        det = r["detuned"]
        out.append(f"| {r['corner']} | {r['wn_um']:g}/{r['wp_um']:g} | {r['l_um']:g} | {r['pulse_frac'] * 100:g} "
                   f"| {r['e_dc_fj']:.3f} | {r['thd_vpc_pct']:.2f} | {r['settle_periods']} | {r['timebase_cmos_fj']:.1f} "
                   f"| {det[f'{1 - DETUNE:g}']} | {det[f'{1 + DETUNE:g}']} |")
    out += ["", "Pick: among the points that lock at every sweep corner, also with L 1 % off both ways, the lowest "
            f"worst-corner DC energy; within {TIE_FJ:g} fJ of it, the cheapest time base. "
            + (f"Sweep pick: W_n/W_p {ch['wn_um']:g}/{ch['wp_um']:g} um, L {ch['l_um']:g} um, pulse "
               f"{ch['pulse_frac'] * 100:g} % ({ch['e_dc_worst_fj']:.3f} fJ worst corner). " if ch else "No point qualifies. ")
            + ("The code's defaults are the pick." if res["defaults_are_pick"] else
               "**The code's defaults are NOT the sweep's pick.**"), "",
            f"## Planted bad inputs ({BAD_F_HZ / 1e3:g} kHz, {spec.corner(BAD_CORNER).key}, "
            f"{LOAD_F * 1e15:g} fF load; the L cases without calibration, the C_E cases calibrated as `design` does)",
            ""]
    for r in res["bad_input"]:
        if r["status"] == "locked":
            out.append(f"- {r['case']}: **locked** (the check missed it), DC energy {r.get('e_dc_fj', math.nan):.3f} fJ")
        else:
            out.append(f"- {r['case']}: not locked, no energy written. {r['error']}")
    out += ["", f"Run time {res['runtime_s']:.0f} s. Result: {'PASS' if res['ok'] else 'FAIL'}."]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="2N2P power-clock generator report")
    ap.add_argument("build", type=Path)
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    res = run(a.build, a.jobs)
    print((a.build / "reports" / "pcg.md").read_text())
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
