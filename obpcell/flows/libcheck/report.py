"""build/reports/liberty_check.{md,json}: every compared value (Liberty, independent, ratio,
tolerance, verdict), the failing rows first, the coverage of entry types and the run's size."""
from __future__ import annotations

import json
from pathlib import Path

from obpcell import spec
from obpcell.flows.libcheck import judge as J
from obpcell.flows.libcheck import plan as P


def _fmt(x) -> str:
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.5g}"
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(_fmt(v) for v in x) + "]"
    return str(x)


def summary(rows: list[J.Row], counts: dict, set_: P.Settings) -> dict:
    compared = [r for r in rows if r.cell != "(coverage)"]
    failing = [r for r in rows if not r.ok]
    return {"ok": not failing, "compared": len(compared), "failing": len(failing),
            "corners": list(set_.corners), "cells": list(set_.cells), "counts": counts,
            "limits": {k: spec.value(f"libcheck.{k}") for k in ("max_sessions", "max_edges", "max_cycles")},
            "tolerances": {k: spec.value(f"libcheck.{k}") for k in
                           ("delay_rel", "delay_floor_ps", "power_rel", "power_floor_fj", "power_cv2_fraction",
                            "constraint_rel", "constraint_margin_ps", "leakage_rel", "capacitance_rel",
                            "settle_fraction", "limit_over")},
            "energy_definition": J.__doc__.split("\n\n")[1].replace("\n", " ")}


def write(reports: Path, rows: list[J.Row], counts: dict, set_: P.Settings) -> dict:
    reports.mkdir(parents=True, exist_ok=True)
    rep = summary(rows, counts, set_)
    rep["rows"] = [r.as_dict() for r in rows]
    (reports / "liberty_check.json").write_text(json.dumps(rep, indent=1))
    (reports / "liberty_check.md").write_text(markdown(rep))
    return rep


def markdown(rep: dict) -> str:
    rows = rep["rows"]
    bad = [r for r in rows if not r["ok"]]
    c = rep["counts"]
    out = ["# Independent check of the Liberty files", "",
           f"Verdict: **{'pass' if rep['ok'] else 'FAIL'}**, {rep['failing']} of {rep['compared']} compared values "
           f"fail. Corners {', '.join(rep['corners'])}; {len(rep['cells'])} cells.", "",
           f"Run: {c.get('sessions')} ngspice sessions ({c.get('simulated')} simulated, the rest from the cache), "
           f"{c.get('edges')} measured edges, {c.get('cycles')} constraint cycles, {c.get('reruns')} reruns; "
           f"CPU of this run {c.get('cpu_s', 0):.0f} s, wall {c.get('wall_s', 0):.0f} s; CPU of the simulations "
           f"it holds, cached ones included: {c.get('ngspice_cpu_s', 0):.0f} s.", "",
           rep["energy_definition"], "",
           "Tolerances: " + ", ".join(f"{k} {v:g}" for k, v in rep["tolerances"].items()), ""]
    head = ["| corner | cell | entry | point | Liberty | independent | ratio | tolerance | verdict | why |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    def line(r):
        return (f"| {r['corner']} | {r['cell'].removeprefix(spec.CELL_PREFIX)} | {r['entry']} | {r['point']} | "
                f"{_fmt(r['liberty'])} | {_fmt(r['independent'])} | {_fmt(r['ratio'])} | {r['tol']} | "
                f"{'ok' if r['ok'] else '**FAIL**'} | {r['why'].replace('|', '/')} |")
    if bad:
        out += ["## Failing", ""] + head + [line(r) for r in bad] + [""]
    cov = [r for r in rows if r["cell"] == "(coverage)"]
    out += ["## Coverage (compared values per entry type and corner)", "",
            "| corner | entry type | compared |", "|---|---|---|"]
    out += [f"| {r['corner']} | {r['entry']} | {r['independent']} |" for r in cov] + [""]
    out += ["## Every compared value", ""] + head + [line(r) for r in rows if r["cell"] != "(coverage)"] + [""]
    return "\n".join(out)
