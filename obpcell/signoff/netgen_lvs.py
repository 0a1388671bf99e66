"""netgen LVS with the kit setup, and a verdict that does not trust netgen's exit code.

netgen exits 0 on a mismatch, and a W/L mismatch still prints "Circuits match uniquely."
(followed by "Property errors were found."), so the verdict is read from both the .out
report and the -json file and passes only if all of them are clean.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from obpcell.signoff.tools import executable, kit

_MATCH = re.compile(r"Final result:\s*Circuits match uniquely\.")


class NetgenError(RuntimeError):
    pass


@dataclass
class LvsResult:
    ok: bool
    verdict: str  # "match", "pin mismatch", "property errors", "netlists do not match", ...
    out: Path


def _json_problems(blocks: list[dict]) -> dict[str, bool]:
    """Which kinds of disagreement the netgen JSON shows, over all compared circuits."""
    bad = {"mismatch": False, "pins": False, "properties": False}
    for b in blocks:
        for key in ("devices", "nets"):
            if key in b and len(b[key]) == 2 and _norm(b[key][0]) != _norm(b[key][1]):
                bad["mismatch"] = True
        if b.get("badnets") or b.get("badelements"):
            bad["mismatch"] = True
        if b.get("properties"):
            bad["properties"] = True
        pins = b.get("pins")
        if pins:
            a, r = (pins + [[], []])[:2]
            if len(a) != len(r) or any(x != y or "no matching pin" in str(x) or "no matching pin" in str(y)
                                       for x, y in zip(a, r)):
                bad["pins"] = True
    return bad


def _norm(v):
    """Device lists compare as multisets; netgen's order is not meaningful."""
    if isinstance(v, list):
        return sorted(json.dumps(x, sort_keys=True) for x in v)
    return v


def element_lines(spice: str, cell: str) -> int:
    """Device and parasitic lines inside `.subckt cell` (a cell with none is pins only)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", spice, re.I | re.M | re.S)
    if not m:
        return -1
    return sum(1 for l in m.group(0).splitlines()[1:-1] if l.strip() and l.strip()[0].upper() in "XMRCDQL")


def verdict(out_text: str, blocks: list[dict], empty_cells: bool = False) -> tuple[bool, str]:
    """(ok, short reason) from the .out text and the parsed JSON, worst problem first.

    netgen does not compare a cell without devices ("has no elements ... not checked");
    for such a cell, `empty_cells` (both netlists hold no element) plus netgen's
    "Cell pin lists are equivalent." is the whole comparison."""
    j = _json_problems(blocks)
    if empty_cells and "has no elements and/or nodes" in out_text:
        if "Cell pin lists are equivalent." in out_text and not j["pins"]:
            return True, "match (pins only, no devices)"
        return False, "pin mismatch"
    if "Netlists do not match" in out_text or j["mismatch"]:
        return False, "netlists do not match"
    if "failed pin matching" in out_text or j["pins"]:
        return False, "pin mismatch"
    if "Property errors were found." in out_text or "had property errors" in out_text or j["properties"]:
        return False, "property errors"
    if not _MATCH.search(out_text):
        m = re.search(r"Final result:\s*(.*)", out_text)
        return False, (m.group(1).strip().rstrip(".").lower() if m and m.group(1).strip() else "no final result")
    return True, "match"


def run_lvs(layout_spice: Path, layout_cell: str, ref_spice: Path, ref_cell: str,
            workdir: Path, timeout: float = 1800) -> LvsResult:
    """Compare layout_cell of layout_spice with ref_cell of ref_spice; report in workdir/<layout_cell>.out."""
    k = kit()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    layout_spice = Path(layout_spice).resolve()
    ref_spice = Path(ref_spice).resolve()
    for p in (layout_spice, ref_spice):
        if not p.is_file():
            raise NetgenError(f"lvs {layout_cell}: netlist not found: {p}")
        if any(ch.isspace() or ch in "{}" for ch in str(p)):
            raise NetgenError(f"lvs {layout_cell}: netgen cannot take the path {p!r}")
    out = workdir / f"{layout_cell}.out"
    js = out.with_suffix(".json")
    log = workdir / f"{layout_cell}.log"
    for p in (out, js):
        p.unlink(missing_ok=True)  # stale reports must not pass for fresh ones
    cmd = [executable("netgen"), "-batch", "lvs", f"{layout_spice} {layout_cell}", f"{ref_spice} {ref_cell}",
           str(k.netgen_setup), str(out), "-json"]
    try:
        p = subprocess.run(cmd, cwd=workdir, env=k.env(), stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise NetgenError(f"lvs {layout_cell}: netgen timed out after {timeout} s") from e
    log.write_text(p.stdout)
    if p.returncode != 0 or not out.is_file() or not js.is_file():
        # e.g. "Cannot find cell X in file ...": netgen then writes no report and exits 0
        last = [l for l in p.stdout.splitlines() if l.strip()][-1:] or [""]
        raise NetgenError(f"lvs {layout_cell} vs {ref_cell}: netgen wrote no report "
                          f"(exit {p.returncode}, {last[0].strip()!r}, log {log})")
    empty = all(element_lines(p.read_text(), c) == 0 for p, c in ((layout_spice, layout_cell), (ref_spice, ref_cell)))
    ok, why = verdict(out.read_text(), json.loads(js.read_text()), empty_cells=empty)
    return LvsResult(ok, why, out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="netgen LVS of one layout cell against a reference")
    ap.add_argument("layout_spice", type=Path)
    ap.add_argument("layout_cell")
    ap.add_argument("ref_spice", type=Path)
    ap.add_argument("ref_cell", nargs="?", help="defaults to layout_cell")
    ap.add_argument("--workdir", type=Path, default=Path("build/signoff/lvs"))
    a = ap.parse_args(argv)
    r = run_lvs(a.layout_spice, a.layout_cell, a.ref_spice, a.ref_cell or a.layout_cell, a.workdir)
    print(f"lvs {a.layout_cell}: {r.verdict} ({r.out})")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
