"""The PCell sweep: every device PCell over its parameters, at margin 0 and the default.

Each case becomes one flat cell; a lone FET is wrapped with the tap its body needs
(so Magic's full DRC sees a tapped device and LVS sees the body as pin B). Cases of one
PCell are placed side by side in `<pcell>_sweep`, written to `<pcell>.gds`, with a JSON
of each case's parameters, placement and cut counts for the checks.

    python -m obpcell.flows.sweep build/sweep
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from obpcell.geometry import Geometry, emit, grid_floor
from obpcell.pcells import PCELLS
from obpcell.pcells.fet import FetParams
from obpcell.pcells.guard_ring import guard_ring_params, draw_guard_ring
from obpcell.pcells.tap import draw_tap, tap_params
from obpcell.rules import DEFAULT_MARGIN_NM, ENCLOSURE, SPACE, RuleTable

MARGINS_NM = (0, DEFAULT_MARGIN_NM)
CASE_GAP_NM = 3000

FET_CASES = (
    dict(w_um=0.42, l_um=0.15),
    dict(w_um=0.42, l_um=0.15, gate_contact="bottom"),
    dict(w_um=0.42, l_um=0.15, gate_contact="none"),
    dict(w_um=0.42, l_um=0.15, gate_cuts=1),
    dict(w_um=0.5, l_um=0.15, nf=2),
    dict(w_um=0.65, l_um=0.15),
    dict(w_um=1.0, l_um=0.15, nf=3, gate_contact="both"),
    dict(w_um=1.0, l_um=0.18, nf=4),
    dict(w_um=2.0, l_um=0.15, nf=2, sd_cols=2),
    dict(w_um=0.84, l_um=0.5, nf=2, share_left=True),
    dict(w_um=0.84, l_um=0.15, nf=2, share_right=True),
    dict(w_um=0.42, l_um=1.0, share_left=True),
    dict(w_um=3.0, l_um=0.25, nf=5),
    dict(w_um=0.55, l_um=0.15, nf=8),
    dict(w_um=1.5, l_um=0.15, sd_rows=1),
    dict(w_um=5.0, l_um=0.15, nf=2, gate_contact="bottom"),
)
TAP_CASES = (
    dict(), dict(w_um=0.43, h_um=0.27), dict(w_um=0.5, h_um=0.5), dict(w_um=1.0, h_um=0.27),
    dict(w_um=0.27, h_um=1.0), dict(w_um=2.0, h_um=0.5), dict(w_um=3.0, h_um=3.0),
    dict(w_um=0.8, h_um=0.8), dict(w_um=1.2, h_um=0.43), dict(w_um=5.0, h_um=0.3), dict(w_um=0.6, h_um=2.5),
)
RING_CASES = (
    dict(kind="p", inner_w_um=0.7, inner_h_um=0.7),
    dict(kind="n", inner_w_um=0.7, inner_h_um=0.7),
    dict(kind="p", inner_w_um=1.0, inner_h_um=2.0),
    dict(kind="n", inner_w_um=2.0, inner_h_um=1.0),
    dict(kind="p", inner_w_um=3.0, inner_h_um=3.0, ring_w_um=0.5),
    dict(kind="n", inner_w_um=3.0, inner_h_um=3.0, ring_w_um=0.6),
    dict(kind="p", inner_w_um=5.0, inner_h_um=0.9),
    dict(kind="p", inner_w_um=4.0, inner_h_um=4.0, enclose="nfet_01v8"),
    dict(kind="n", inner_w_um=4.5, inner_h_um=4.5, enclose="pfet_01v8"),
    dict(kind="n", inner_w_um=4.5, inner_h_um=4.5, enclose="pfet_01v8_hvt"),
    dict(kind="p", inner_w_um=6.0, inner_h_um=5.0, enclose="nfet_01v8", fet=dict(w_um=2.0, l_um=0.15, nf=3)),
)
VIA_CASES = (
    dict(bottom="poly", top="li1"), dict(bottom="poly", top="met1"), dict(bottom="li1", top="met1"),
    dict(bottom="li1", top="met2"), dict(bottom="li1", top="met3"), dict(bottom="met1", top="met2"),
    dict(bottom="met1", top="met3"), dict(bottom="met2", top="met3"),
    dict(bottom="li1", top="met2", cuts_x=1, cuts_y=1), dict(bottom="li1", top="met2", cuts_x=2, cuts_y=2),
    dict(bottom="poly", top="met2", cuts_x=3), dict(bottom="li1", top="met3", w_um=1.2, h_um=0.9),
)
CASES = {
    "nfet_01v8": FET_CASES, "pfet_01v8": FET_CASES, "pfet_01v8_hvt": FET_CASES,
    "ptap": TAP_CASES, "ntap": TAP_CASES, "guard_ring": RING_CASES, "via_stack": VIA_CASES,
}


@dataclass
class Case:
    name: str
    pcell: str
    margin_nm: int
    params: dict
    bbox_um: tuple[float, float, float, float] = (0, 0, 0, 0)   # in the sweep's top cell
    cuts: dict | None = None


def body_tap(rt: RuleTable, fet_geom: Geometry, polarity: str) -> Geometry:
    """A lone FET's body tap, placed left of it beyond the select spacing; labelled B."""
    kind = "ptap" if polarity == "n" else "ntap"
    tap = draw_tap(rt, tap_params(rt, kind, w_um=None, h_um=None, net="B"))
    imp_fet = fet_geom.bbox("nsdm", "psdm")
    imp_tap = tap.bbox("nsdm", "psdm")
    dx = imp_fet.left - rt.get(SPACE, "nsdm") - imp_tap.right
    dy = grid_floor(imp_fet.center().y - imp_tap.center().y)
    return tap.transformed(db.Trans(dx, dy))


def fet_with_tap(rt: RuleTable, p: FetParams) -> Geometry:
    g = PCELLS[p.device][1](rt, p)
    out = Geometry()
    out.merge(g)
    out.merge(body_tap(rt, g, p.polarity))
    if p.polarity == "p":
        out.add("nwell", out.bbox("nwell"))   # one well over device and tap
    return out


def ring_case(rt: RuleTable, params: dict) -> Geometry:
    kw = {k: v for k, v in params.items() if k not in ("enclose", "fet")}
    ring = draw_guard_ring(rt, guard_ring_params(rt, **kw))
    if "enclose" not in params:
        return ring
    device = params["enclose"]
    check, draw = PCELLS[device]
    fet = draw(rt, check(rt, **params.get("fet", dict(w_um=1.0, l_um=0.15, nf=2))))
    fb = fet.bbox("diff", "poly", "li1", "met1", "nsdm", "psdm")
    need = rt.get(SPACE, "nsdm") + rt.get(ENCLOSURE, "nsdm", "diff")
    p = guard_ring_params(rt, **kw)
    if fb.width() + 2 * need > p.inner_w or fb.height() + 2 * need > p.inner_h:
        raise ValueError(f"guard ring opening {p.inner_w}x{p.inner_h} nm too small for {device} "
                         f"({fb.width()}x{fb.height()} nm plus {need} nm each side)")
    dx = grid_floor((p.inner_w - fb.width()) // 2) - fb.left
    dy = grid_floor((p.inner_h - fb.height()) // 2) - fb.bottom
    out = Geometry()
    out.merge(ring)
    out.merge(fet, db.Trans(dx, dy))
    return out


def case_geometry(pcell: str, rt: RuleTable, params: dict) -> Geometry:
    if pcell == "guard_ring":
        return ring_case(rt, params)
    check, draw = PCELLS[pcell]
    p = check(rt, **params)
    if isinstance(p, FetParams):
        return fet_with_tap(rt, p)
    return draw(rt, p)


def build_sweep(pcell: str, layout: db.Layout) -> tuple[db.Cell, list[Case]]:
    """All cases of one PCell placed in a row in `<pcell>_sweep`."""
    top = layout.create_cell(f"{pcell}_sweep")
    cases, x = [], 0
    for m in MARGINS_NM:
        rt = RuleTable(margin_nm=m)
        for i, params in enumerate(CASES[pcell]):
            case = Case(f"{pcell}_m{m}_{i:02d}", pcell, m, dict(params))
            g = case_geometry(pcell, rt, params)
            cell = emit(layout, case.name, g)
            bb = cell.bbox()
            t = db.Trans(x - bb.left, -bb.bottom)
            top.insert(db.CellInstArray(cell.cell_index(), t))
            b = bb.transformed(t)
            case.bbox_um = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
            case.cuts = g.cuts
            cases.append(case)
            x = b.right + CASE_GAP_NM
    return top, cases


def write_sweep(out_dir: Path, pcells=None) -> dict[str, list[Case]]:
    """Write `<pcell>.gds` and `<pcell>.json` per PCell; files appear only when complete."""
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {}
    for pcell in pcells or CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        top, cases = build_sweep(pcell, layout)
        gds, meta = out_dir / f"{pcell}.gds", out_dir / f"{pcell}.json"
        tmp = out_dir / f".tmp-{pcell}.gds"
        layout.write(str(tmp), db.SaveLayoutOptions())
        tmp.replace(gds)
        tmpj = out_dir / f".{pcell}.json.tmp"
        tmpj.write_text(json.dumps({"top": top.name, "cases": [asdict(c) for c in cases]}, indent=1))
        tmpj.replace(meta)
        result[pcell] = cases
    return result


def build_all_in_memory() -> int:
    """Build every case into a fresh layout (no file output); returns the number of cases."""
    n = 0
    for pcell in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        n += len(build_sweep(pcell, layout)[1])
    return n


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out_dir", type=Path)
    ap.add_argument("--pcell", action="append", choices=sorted(CASES))
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    res = write_sweep(a.out_dir, a.pcell)
    for pcell, cases in res.items():
        print(f"sweep {pcell}: {len(cases)} cases -> {a.out_dir / (pcell + '.gds')}")
    print(f"sweep: {sum(map(len, res.values()))} cases in {time.perf_counter() - t0:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
