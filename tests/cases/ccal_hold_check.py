"""Schematic-level design check of the CCAL gate topologies: the held level.

Not the simulation bench of the family (that is `obpcell.flows.ccal`): a quick ngspice check,
made before drawing, that each topology chosen for `obpcell/cells/ccal.py` holds its output at
least HOLD_MARGIN_V on the right side of mid-rail through the whole hold half, with its inputs
changing in that half. Ideal sine clocks VPC = MID + MID sin(wt), VPCB = MID - MID sin(wt),
inputs 0/VDD changing at t mod T = 3T/4 (the VPC minimum, mid-hold) in a de Bruijn order
(every old -> new transition once), CL_F on the output, devices at the library's sizes. A corner
here is a model section only: VDD is the tt corner's supply at every one. Corners, frequency,
load and margin: the specification's [ccal] (hold_check_corners, hold_check_frequency_hz).

The netlists are written from the same stage lists (`ccal.CCAL_STAGES`) as the layouts'
schematics, so a topology change here is a topology change there.

    PYTHONPATH=. .venv/bin/python tests/cases/ccal_hold_check.py build/ccal_hold [--corner tt ...] [--freq F_HZ ...]
"""
from __future__ import annotations

import argparse
import itertools
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from obpcell import spec
from obpcell.cells.ccal import CCAL_CELLS
from obpcell.cells.library import devices
from obpcell.flows.ccal.bench import de_bruijn
from obpcell.flows.characterize.models import write_fet_lib

VDD = spec.corner("tt").vdd_v
MID = VDD / 2
CL_F = spec.value("ccal.load_f")
HOLD_MARGIN_V = spec.value("ccal.hold_margin_v")
CORNERS = tuple(spec.corner(k).process for k in spec.value("ccal.hold_check_corners"))
FREQ_HZ = spec.value("ccal.hold_check_frequency_hz")
WARMUP = 3


def vectors(n_in: int) -> list[tuple[int, ...]]:
    """Input vectors in an order that holds every old -> new transition once (closed loop)."""
    syms = de_bruijn(2 ** n_in, 2)
    seq = syms + syms[:1]
    return [tuple((s >> (n_in - 1 - i)) & 1 for i in range(n_in)) for s in seq]


def evaluate(expr: str, env: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {}, dict(env))))


def deck(name: str, fet_lib: Path, corner: str, freq: float,
         cut: str | None = None) -> tuple[str, list[tuple[int, ...]], list[str]]:
    """The bench; `cut` (a planted fault): that net of the first stage is opened between the
    header/footer and the networks (VP: the header's drain no longer reaches the pull-up)."""
    s = CCAL_CELLS[name]
    ins = [p.name for p in s.signal_pins if p.direction == "INPUT"]
    out = next(p.name for p in s.signal_pins if p.direction == "OUTPUT")
    T = 1 / freq
    vecs = [tuple([0] * len(ins))] * WARMUP + vectors(len(ins))
    lines = [f"* {name} hold check, {corner}, {freq:g} Hz", f".lib {fet_lib} {corner}",
             f"VVPC VPC 0 SIN({MID} {MID} {freq:g})", f"VVPCB VPCB 0 SIN({MID} {-MID} {freq:g})",
             f"VVPWR VPWR 0 {VDD}", "VVGND VGND 0 0", f"VVPB VPB 0 {VDD}", "VVNB VNB 0 0",
             f"CL {out} 0 {CL_F:g}"]
    for i, pin in enumerate(ins):
        pts = [(0.0, vecs[0][i])]
        for k in range(1, len(vecs)):   # vector k applied at (k - 1) T + 3T/4
            t = (k - 1) * T + 0.75 * T
            if vecs[k][i] != vecs[k - 1][i]:
                pts += [(t, vecs[k - 1][i]), (t + 1e-9, vecs[k][i])]
        lines.append(f"V{pin} {pin} 0 PWL(" + " ".join(f"{t:.12g} {v * VDD:g}" for t, v in pts) + ")")
    for d in devices(s):
        dn, sn = d.d, d.s
        if cut is not None and d.name in ("MH0", "MF0"):
            dn, sn = (f"{x}_cut" if x == cut else x for x in (dn, sn))
        lines.append(f"X{d.name} {dn} {d.g} {sn} {d.b} {d.model} w={d.w_um:g} l={d.l_um:g}")
    t_end = len(vecs) * T
    lines += [".option reltol=1e-5 abstol=1e-15 chgtol=1e-18", f".tran {T / 4000:.6g} {t_end:.6g} 0 {T / 4000:.6g}",
              ".control", "run", f"wrdata out.txt v({out})", ".endc", ".end"]
    expected = [out] + [str(evaluate(s.function[out], dict(zip(ins, v)))) for v in vecs]
    return "\n".join(lines) + "\n", vecs, expected


def check(name: str, work: Path, fet_lib: Path, corner: str, freq: float, cut: str | None = None) -> dict:
    d = work / f"{name}_{corner}_{int(freq)}{'_cut' + cut if cut else ''}"   # one ngspice session per folder
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text, vecs, expected = deck(name, fet_lib, corner, freq, cut)
    (d / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (d / "out.txt").is_file():
        return {"cell": name, "corner": corner, "freq": freq, "ok": False, "error": f"ngspice failed, see {d}"}
    rows = [tuple(map(float, l.split()[:2])) for l in (d / "out.txt").read_text().splitlines() if l.strip()]
    T = 1 / freq
    worst_hi, worst_lo, fails = 9.0, -9.0, []
    for k in range(1, len(vecs)):      # the hold half after vector k evaluated: [kT + T/2, (k + 1) T]
        want = int(expected[1 + k])
        vs = [v for t, v in rows if k * T + 0.5 * T <= t <= (k + 1) * T]
        if want:
            worst_hi = min(worst_hi, min(vs))
            if min(vs) < MID + HOLD_MARGIN_V:
                fails.append(f"period {k} vector {vecs[k]}: '1' falls to {min(vs):.3f} V")
        else:
            worst_lo = max(worst_lo, max(vs))
            if max(vs) > MID - HOLD_MARGIN_V:
                fails.append(f"period {k} vector {vecs[k]}: '0' rises to {max(vs):.3f} V")
    return {"cell": name, "corner": corner, "freq": freq, "ok": not fails, "voh_hold_min": round(worst_hi, 3),
            "vol_hold_max": round(worst_lo, 3), "fails": fails}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", type=Path)
    ap.add_argument("--corner", action="append")
    ap.add_argument("--freq", action="append", type=float)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    fet_lib = write_fet_lib(a.work / "models")
    jobs = list(itertools.product(a.cell or list(CCAL_CELLS), a.corner or list(CORNERS), a.freq or [FREQ_HZ]))
    with ThreadPoolExecutor(a.jobs) as pool:
        res = list(pool.map(lambda j: check(j[0], a.work, fet_lib, j[1], j[2]), jobs))
    for r in res:
        print(f"{r['cell']:26s} {r['corner']} {r['freq'] / 1e3:5.0f} kHz  VOH(hold) min "
              f"{r.get('voh_hold_min', float('nan')):.3f} V  VOL(hold) max {r.get('vol_hold_max', float('nan')):.3f} V  "
              f"{'ok' if r['ok'] else 'FAIL ' + '; '.join(r.get('fails', [])[:3]) + r.get('error', '')}")
    return 0 if all(r["ok"] for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
