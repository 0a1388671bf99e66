"""Running the check's sessions and measuring their waveforms.

Each session is one ngspice run (one thread) in a worker's own folder (its own `.spiceinit`);
the workers take sessions longest first. A session's result is cached under its deck's and
netlist's hash, so a second run with unchanged netlists and Liberty simulates nothing, and the
planted copies are judged against the same measurements. A session in which an output had not
settled at the end of an energy window runs again with its quiet times doubled (twice at most).
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from multiprocessing import Manager
from pathlib import Path

from obpcell import spec
from obpcell.flows.libcheck import deck as D
from obpcell.flows.libcheck import plan as P
from obpcell.flows.libcheck import waves as W
from obpcell.signoff.tools import executable, kit


def safe_name(sid: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", sid)


def deck_text(s: P.Session, netlist: Path, pins: list[str], corner: spec.Corner, num: D.Numerics) -> str:
    """The session's deck; a leakage hold with its own long steps and integration method, the
    constraint cycles (which only time Q's crossings) with a looser relative tolerance."""
    if s.kind == "leak":
        num = D.Numerics(num.reltol, num.chgtol, spec.value("libcheck.leak_max_step_ps"),
                         spec.value("libcheck.leak_method"), num.solver)
    elif s.kind == "constraints":
        num = D.Numerics(spec.value("libcheck.constraint_reltol"), num.chgtol, num.max_step_ps, num.method, num.solver)
    return D.deck(s.cell, netlist, pins, kit().tech, corner.process, corner.temp_c, corner.vdd_v, s.copies,
                  s.stop_ns, "waves.txt", num)


# ------------------------------------------------------------------ measurement
def _sec(t_ns: float) -> float:
    return t_ns * 1e-9


def measure_edge(t, cols, e: P.Edge, outputs: tuple[str, ...], vdd: float, band: float) -> dict:
    """An edge's output moves (level before and after, 50 % crossings, delay from the input's own
    50 % crossing, 20-80 % slew, when it settled within band x VDD of its rail), the supply
    energy over its window (VPWR + VPB) and the charge its source gave."""
    tag = e.copy
    ip, ib = cols[f"i(vp_{tag})".lower()], cols[f"i(vb_{tag})".lower()]
    t0, t1 = _sec(e.t0), _sec(e.t1)
    energy = -vdd * (W.integrate(t, ip, t0, t1) + W.integrate(t, ib, t0, t1))
    out = {"kind": e.kind, "pins": list(e.pins), "rising": e.rising, "slew_ns": e.slew, "load_pf": e.load_pf,
           "point": e.point, "before": e.before, "q": e.q, "q_next": e.q_next, "t0": e.t0, "t1": e.t1,
           "energy_fj": energy * 1e15, "outputs": {}}
    if e.kind == "leak":
        mean = _sec(spec.value("libcheck.leak_mean_ns"))
        out["leak_nw"] = -vdd * (W.integrate(t, ip, t1 - mean, t1) + W.integrate(t, ib, t1 - mean, t1)) / mean * 1e9
        out["levels_v"] = {o: W.value_at(t, cols[f"v({D.node(tag, o)})"], t1) for o in outputs}
        return out
    t_in = None
    if len(e.pins) == 1:
        vin = cols[f"v({D.node(tag, e.pins[0])})"]
        t_in = W.cross(t, vin, vdd / 2, e.rising, t0, t1)
        iin = cols[f"i(vi_{tag}_{e.pins[0]})".lower()]
        q = -W.integrate(t, iin, t0, t1)
        out["charge_fc"] = q * 1e15
        out["t_in"] = None if t_in is None else t_in * 1e9
    lo, hi = D.SLEW_LO * vdd, D.SLEW_HI * vdd
    for o in outputs:
        y = cols[f"v({D.node(tag, o)})"]
        v0, v1 = W.value_at(t, y, t0), W.value_at(t, y, t1)
        xs = W.crossings(t, y, vdd / 2, t0, t1)
        rec = {"v0": v0, "v1": v1, "n_cross": len(xs)}
        toggled = (v0 < vdd / 2) != (v1 < vdd / 2)
        if toggled:
            rising = v1 > v0
            tc = W.cross(t, y, vdd / 2, rising, t0, t1)
            rec["rising"] = rising
            rec["delay_ns"] = None if (tc is None or t_in is None) else (tc - t_in) * 1e9
            s = W.slew(t, y, lo, hi, rising, t0, t1)
            rec["transition_ns"] = None if s is None else s * 1e9
            rail = vdd if rising else 0.0
        else:
            rail = vdd if v1 > vdd / 2 else 0.0
            mn, mx = W.extreme(t, y, t0, t1)
            rec["min_v"], rec["max_v"] = mn, mx
        st = W.settled_at(t, y, rail, band * vdd, t0, t1)
        rec["settled_ns"] = None if st is None else st * 1e9
        out["outputs"][o] = rec
    return out


def measure_probe(t, cols, p: P.Probe, out_pin: str, vdd: float) -> dict:
    """A constraint cycle: Q's 50 % crossings from the watch on, its level at the end, its
    extremes over the watch."""
    y = cols[f"v({D.node(p.copy, out_pin)})"]
    a, b = _sec(p.watch0), _sec(p.t_end)
    xs = W.crossings(t, y, vdd / 2, a, b)
    mn, mx = W.extreme(t, y, a, b)
    return {"check": p.check, "role": p.role, "offset_ns": p.offset_ns, "t_ref": p.t_ref, "t_data": p.t_data,
            "watch0": p.watch0, "t_end": p.t_end, "crossings": [(x * 1e9, r) for x, r in xs],
            "q_end_v": W.value_at(t, y, b), "q_min_v": mn, "q_max_v": mx, "q_start_v": W.value_at(t, y, a)}


def measure(s: P.Session, wave_file: Path, outputs: tuple[str, ...], vdd: float) -> dict:
    t, cols = W.read_wrdata(wave_file)
    band = spec.value("libcheck.settle_fraction")
    edges = [measure_edge(t, cols, e, outputs, vdd, band) for e in s.edges]
    probes = [measure_probe(t, cols, p, outputs[0], vdd) for p in s.probes]
    return {"edges": edges, "probes": probes, "time_points": len(t)}


def unsettled(res: dict) -> list[str]:
    """Energy windows at whose end an output was not yet within the band of its rail."""
    bad = []
    for e in res["edges"]:
        if e["kind"] in ("leak",):
            continue
        for o, r in e["outputs"].items():
            if r.get("settled_ns") is None:
                bad.append(f"{o} after {'/'.join(e['pins'])} at {e['t0']:g} ns")
    return bad


# ------------------------------------------------------------------ running
def _run_ngspice(text: str, folder: Path, name: str) -> tuple[Path, float]:
    """The deck in the folder, run by one ngspice (one thread); (wave file, child CPU seconds)."""
    sp = folder / f"{name}.sp"
    sp.write_text(text)
    wave = folder / "waves.txt"
    if wave.exists():
        wave.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        rc = subprocess.run([executable("ngspice"), "-b", sp.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if rc != 0 or not wave.is_file():
        raise RuntimeError(f"ngspice failed on {sp} (exit {rc}); see {folder / (name + '.log')}")
    return wave, cpu


def run_one(job: dict, folders) -> dict:
    """One session in a free worker folder, rerun with longer quiet times while unsettled; a
    session ngspice could not finish gives a result that names the error (a failing row)."""
    folder = Path(folders.get())
    try:
        return _run_session(job, folder)
    except (RuntimeError, W.WaveError) as e:
        s = job["sessions"][0]
        return {"sid": s.sid, "cell": s.cell, "corner": s.corner, "kind": s.kind, "meta": s.meta, "edges": [],
                "probes": [], "error": str(e), "reruns": [], "unsettled": [], "cpu_s": 0.0, "time_points": 0}
    finally:
        folders.put(str(folder))


def _run_session(job: dict, folder: Path) -> dict:
    corner = spec.corner(job["corner"])
    num = D.Numerics(**job["numerics"])
    netlist = Path(job["netlist"])
    pins = job["pins"]
    outputs = tuple(job["outputs"])
    cpu_total, reruns = 0.0, []
    for s in job["sessions"]:
        text = deck_text(s, netlist, pins, corner, num)
        wave, cpu = _run_ngspice(text, folder, safe_name(s.sid))
        cpu_total += cpu
        t0 = time.process_time()
        res = measure(s, wave, outputs, corner.vdd_v)
        cpu_total += time.process_time() - t0
        wave.unlink()
        bad = unsettled(res)
        if not bad:
            break
        reruns.append(bad[:3])
    reruns = reruns[:-1] if bad else reruns
    res.update({"sid": s.sid, "cell": s.cell, "corner": s.corner, "kind": s.kind, "meta": s.meta,
                "gap_scale": s.gap_scale, "reruns": reruns, "unsettled": bad, "cpu_s": round(cpu_total, 3),
                "copies": len(s.copies), "stop_ns": s.stop_ns})
    return res


def run_jobs(jobs: list[dict], work: Path, n_workers: int, progress=print) -> list[dict]:
    """Every job in a pool of n_workers processes, each session in a folder of its own worker's."""
    work.mkdir(parents=True, exist_ok=True)
    spinit = kit().tech / "ngspice" / "spinit"
    with Manager() as mgr:
        folders = mgr.Queue()
        for k in range(n_workers):
            f = work / f"w{k}"
            f.mkdir(exist_ok=True)
            shutil.copy(spinit, f / ".spiceinit")
            folders.put(str(f))
        order = sorted(range(len(jobs)), key=lambda i: (-jobs[i]["cost"], i))
        results: list[dict | None] = [None] * len(jobs)
        with ProcessPoolExecutor(max_workers=n_workers) as ex:
            futs = {ex.submit(run_one, jobs[i], folders): i for i in order}
            done = 0
            for fut in as_completed(futs):
                i = futs[fut]
                results[i] = fut.result()
                done += 1
                r = results[i]
                progress(f"libcheck: {done}/{len(jobs)} {r['sid']} ({r['cpu_s']:.1f} s CPU"
                         f"{', rerun x' + str(len(r['reruns'])) if r['reruns'] else ''})")
    return results

