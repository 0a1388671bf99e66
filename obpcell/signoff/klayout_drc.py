"""The kit's KLayout DRC decks, run in batch and read back from their .lyrdb report.

Two decks, because neither covers everything (see the signoff notes): "mr" is
sky130A_mr.drc with feol, beol and offgrid switched on; "lydrc_feol" is sky130A.lydrc,
which hard-codes FEOL=false, so a copy with FEOL on is made in the work directory at
run time (the kit's file is never copied into the repository, nor otherwise changed).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from obpcell.signoff.drc_result import DrcError, DrcResult, normalize_box
from obpcell.signoff.tools import executable, kit

DECKS = ("mr", "lydrc_feol")

_FEOL_OFF = re.compile(r"^FEOL(\s*)=(\s*)false\b", re.MULTILINE)
_FEOL_ON = re.compile(r"^FEOL\s*=\s*true\b", re.MULTILINE)


class KlayoutDrcError(RuntimeError):
    pass


def feol_lydrc_text(original: str) -> str:
    """The lydrc deck text with its FEOL switch turned on.

    Raises unless exactly one `FEOL = false` line was rewritten: if the kit's deck ever
    changes its layout, a silent no-op would run without the FEOL rules.
    """
    text, n = _FEOL_OFF.subn(r"FEOL\1=\2true", original)
    if n != 1 or len(_FEOL_ON.findall(text)) != 1:
        raise KlayoutDrcError(f"could not switch FEOL on in the lydrc deck ({n} lines changed)")
    return text


def deck_command(deck: str, gds: Path, top: str, report: Path, workdir: Path) -> list[str]:
    """klayout batch command for a deck; writes the patched lydrc copy when needed."""
    k = kit()
    kl = executable("klayout")
    if deck == "mr":
        return [kl, "-b", "-r", str(k.klayout_mr_deck),
                "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={top}",
                "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    if deck == "lydrc_feol":
        patched = workdir / f"{k.pdk}_feol.lydrc"
        patched.write_text(feol_lydrc_text(k.klayout_lydrc_deck.read_text()))
        # this deck takes only input and report; the top cell is checked after the run
        return [kl, "-b", "-r", str(patched), "-rd", f"input={gds}", "-rd", f"report={report}"]
    raise ValueError(f"unknown deck {deck!r}; use one of {DECKS}")


def _value_bbox(v: rdb.RdbItemValue) -> kdb.DBox | None:
    if v.is_box():
        return v.box()
    if v.is_edge_pair():
        return v.edge_pair().bbox()
    if v.is_polygon():
        return v.polygon().bbox()
    if v.is_edge():
        return v.edge().bbox()
    if v.is_path():
        return v.path().bbox()
    if v.is_text():
        return v.text().bbox()
    return None


def placements(ly: kdb.Layout, top: str, cell: str) -> list[kdb.DCplxTrans]:
    """Every transformation (microns) that places layout cell `cell` in `top`.

    The kit decks run in deep mode: an error that holds in every placement of a sub-cell
    is reported once, in that sub-cell, and the report names only one example placement.
    The full list is therefore taken from the GDS itself.
    """
    t = ly.cell(top)
    c = ly.cell(cell)
    if t is None or c is None:
        raise KlayoutDrcError(f"layout has no cell {top if t is None else cell!r}")
    if c.cell_index() == t.cell_index():
        return [kdb.DCplxTrans()]
    it = t.begin_instances_rec()
    it.targets = [c.cell_index()]
    out = []
    while not it.at_end():
        if it.inst_cell().cell_index() == c.cell_index():
            out.append(it.dtrans() * it.inst_dtrans())
        it.next()
    return out


def parse_lyrdb(report: Path, engine: str, top: str, gds: Path) -> list[DrcError]:
    """DrcErrors (microns, top coordinates) from a KLayout report database.

    An error reported inside a sub-cell becomes one DrcError per placement, so that counts
    and positions agree with Magic, which reports every placement from the top cell.
    """
    db = rdb.ReportDatabase("")
    db.load(str(report))
    if db.top_cell_name and db.top_cell_name != top:
        raise KlayoutDrcError(f"{report}: checked top cell {db.top_cell_name!r}, expected {top!r}")
    errors = []
    trans_cache: dict[str, list[kdb.DCplxTrans]] = {top: [kdb.DCplxTrans()]}
    layout: kdb.Layout | None = None  # read only if an error sits in a sub-cell
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        boxes = [b for b in map(_value_bbox, item.each_value()) if b is not None]
        if not boxes:
            raise KlayoutDrcError(f"{report}: item in {cat.name()} has no geometry")
        bb = kdb.DBox()
        for b in boxes:
            bb += b
        msg = cat.description or cat.name()
        rc = db.cell_by_id(item.cell_id())
        if rc.variant():
            # a variant holds for only some placements, which the report does not list
            raise KlayoutDrcError(f"{report}: error in cell variant {rc.qname()}, "
                                  "cannot place it in the top cell")
        name = rc.layout_name() or rc.name()
        if name not in trans_cache:
            if layout is None:
                layout = kdb.Layout()
                layout.read(str(gds))
            trans_cache[name] = placements(layout, top, name)
        for t in trans_cache[name]:
            tb = t * bb
            errors.append(DrcError(engine, cat.name(), msg,
                                   normalize_box(*(round(c, 4) for c in (tb.left, tb.bottom, tb.right, tb.top)))))
    return errors


def run_klayout_drc(gds: Path, top: str, workdir: Path, deck: str, timeout: float = 1800) -> DrcResult:
    """Run one kit deck ("mr" or "lydrc_feol") on `top` of `gds`; report and log in workdir."""
    if deck not in DECKS:
        raise ValueError(f"unknown deck {deck!r}; use one of {DECKS}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise KlayoutDrcError(f"klayout {deck} {top}: no GDS file {gds}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.{deck}.lyrdb"
    log = workdir / f"{top}.{deck}.log"
    report.unlink(missing_ok=True)  # a stale report must not pass for a fresh one
    cmd = deck_command(deck, gds, top, report, workdir)
    try:
        p = subprocess.run(cmd, cwd=workdir, env=kit().env(), stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise KlayoutDrcError(f"klayout {deck} {gds} {top}: timed out after {timeout} s") from e
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise KlayoutDrcError(f"klayout {deck} {gds} {top}: exit {p.returncode} (log {log})")
    if not report.is_file():
        raise KlayoutDrcError(f"klayout {deck} {gds} {top}: no report {report} (log {log})")
    engine = f"klayout {deck}"
    return DrcResult(engine, gds, top, parse_lyrdb(report, engine, top, gds), log)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="a kit KLayout DRC deck on one cell of a GDS")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--deck", choices=DECKS, default="mr")
    ap.add_argument("--workdir", type=Path, default=Path("build/signoff/klayout_drc"))
    ap.add_argument("--boxes", action="store_true", help="also print every error box")
    a = ap.parse_args(argv)
    r = run_klayout_drc(a.gds, a.top, a.workdir, a.deck)
    print(r.summary(boxes=a.boxes))
    return 1 if r.count else 0


if __name__ == "__main__":
    sys.exit(main())
