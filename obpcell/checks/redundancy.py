"""Contact-redundancy report: single cuts where a second cut would fit.

LVS cannot see a missing second cut: one licon connects a node as well as two. This
script reads the layout itself (not what a PCell says it drew). For every cut it finds
its landing site, the connected overlap of the two conductors it joins, and asks whether
two cuts of that layer fit there under the rule table (sizes, spacing, both
enclosures, the one-direction enclosures on either axis, and the keep-outs: licon on
diff clear of the gate, licon on poly clear of diff and inside npc). A site with one
cut where two fit is reported, with its net (from klayout.db's netlist extraction of the
labelled conductors) and location.

    python -m obpcell.checks.redundancy LAYOUT.gds CELL [CELL ...] [--margin-nm N]
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from obpcell.rules import (DEFAULT_MARGIN_NM, ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, RuleError,
                    RuleTable, layer)

CONDUCTOR_CHAIN = ("li1", "met1", "met2", "met3")


@dataclass(frozen=True)
class Landing:
    """One kind of cut landing: cut layer, lower and upper conductor, and rule keys."""
    cut: str
    lower: str          # region name (see _regions)
    upper: str
    rule_key: str       # the cut's key in the enclosure rules
    lower_rule: str     # enclosing layer names in the rule table
    upper_rule: str


LANDINGS = (
    Landing("licon1", "diff", "li1", "licon1", "diff", "li1"),
    Landing("licon1", "tap", "li1", "licon1", "tap", "li1"),
    Landing("licon1", "poly_field", "li1", "licon1", "poly", "li1"),
    Landing("mcon", "li1", "met1", "mcon", "li1", "met1"),
    Landing("via", "met1", "met2", "via", "met1", "met2"),
    Landing("via2", "met2", "met3", "via2", "met2", "met3"),
)


@dataclass
class Flag:
    cell: str
    net: str
    cut: str
    x_um: float
    y_um: float


@dataclass
class CellReport:
    cell: str
    cuts: dict[str, dict[str, int]] = field(default_factory=dict)      # net -> cut layer -> count
    singles: dict[str, dict[str, int]] = field(default_factory=dict)   # net -> cut layer -> single-cut sites
    flags: list[Flag] = field(default_factory=list)


def _options(rt: RuleTable, enclosing: str, key: str) -> set[tuple[int, int]]:
    base = rt.get(ENCLOSURE, enclosing, key)
    try:
        one = rt.get(ENCLOSURE_ONE_DIR, enclosing, key)
    except RuleError:
        one = base
    return {(base, one), (one, base)}


def _erode(r: db.Region, dx: int, dy: int) -> db.Region:
    """Anisotropic shrink (Region.sized(dx, dy) alone would read dy as the sizing mode)."""
    return r.sized(-dx, -dy, 2)


def _regions(layout: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    def r(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer(name)))).merged()
    reg = {n: r(n) for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via",
                             "met2", "via2", "met3", "npc")}
    reg["gate"] = reg["poly"] & reg["diff"]
    reg["poly_field"] = reg["poly"] - reg["diff"]
    return reg


def _allowed(rt: RuleTable, reg: dict[str, db.Region], ld: Landing, site: db.Region,
             ex_lo: tuple[int, int], ex_up: tuple[int, int]) -> db.Region:
    """Where a cut body may lie in this site for one choice of enclosure directions."""
    a = _erode(reg[ld.lower], *ex_lo) & _erode(reg[ld.upper], *ex_up) & site
    if ld.lower == "diff":
        a -= reg["gate"].sized(rt.get(SPACE, "licon1@diff", "gate"))
    elif ld.lower == "poly_field":
        a -= (reg["diff"] + reg["tap"]).sized(rt.get(SPACE, "licon1@poly", "diff"))
        a &= reg["npc"].sized(-rt.get(ENCLOSURE, "npc", "licon1@poly"))
    return a


def two_fit(rt: RuleTable, reg: dict[str, db.Region], ld: Landing, site: db.Region) -> bool:
    cut, space = rt.get(SIZE, ld.cut), rt.get(SPACE, ld.cut)
    long_ = 2 * cut + space
    for ex_lo, ex_up in itertools.product(_options(rt, ld.lower_rule, ld.rule_key),
                                          _options(rt, ld.upper_rule, ld.rule_key)):
        a = _allowed(rt, reg, ld, site, ex_lo, ex_up)
        if a.is_empty():
            continue
        # erode by half the pair's box less 1 dbu, so an exact fit leaves a small region
        for hx, hy in ((long_ // 2 - 1, cut // 2 - 1), (cut // 2 - 1, long_ // 2 - 1)):
            if not _erode(a, hx, hy).is_empty():
                return True
    return False


def _netlist(layout: db.Layout, cell: db.Cell):
    """klayout.db connectivity of the flattened cell, for naming the net of a cut."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    lay = {n: l2n.make_layer(layout.layer(*layer(n)), n) for n in
           ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
    sd = (lay["diff"] - lay["poly"])
    l2n.register(sd, "sd")
    for n in ("li1", "met1", "met2", "met3"):
        txt = l2n.make_text_layer(layout.layer(*layer(f"{n}.label")), f"{n}_lbl")
        l2n.connect(lay[n], txt)
    chain = [lay["licon1"], lay["li1"], lay["mcon"], lay["met1"], lay["via"], lay["met2"], lay["via2"], lay["met3"]]
    for x in [sd, lay["tap"], lay["poly"]] + chain:
        l2n.connect(x)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    for x in (sd, lay["tap"], lay["poly"]):
        l2n.connect(x, lay["licon1"])
    l2n.extract_netlist()
    return l2n, lay


def flat_copy(layout: db.Layout, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not layout.has_cell(cell_name):
        raise ValueError(f"redundancy: no cell '{cell_name}' in the layout")
    work = db.Layout()
    work.dbu = layout.dbu
    flat = work.create_cell(cell_name)
    flat.copy_tree(layout.cell(cell_name))
    flat.flatten(-1, True)
    return work, flat


def sites(reg: dict[str, db.Region]):
    """(landing, site region, cuts in it) for every landing site that holds a cut."""
    for ld in LANDINGS:
        cuts_all = reg[ld.cut]
        for site_poly in (reg[ld.lower] & reg[ld.upper]).each():
            site = db.Region(site_poly)
            cuts = [p for p in cuts_all.interacting(site).each() if not (db.Region(p) & site).is_empty()]
            if cuts:
                yield ld, site, cuts


def check_cell(layout: db.Layout, cell_name: str, rt: RuleTable) -> CellReport:
    work, flat = flat_copy(layout, cell_name)
    reg = _regions(work, flat)
    l2n, lay = _netlist(work, flat)
    rep = CellReport(cell_name)
    for ld, site, cuts in sites(reg):
        n = len(cuts)
        first = cuts[0]
        net = l2n.probe_net(lay[ld.cut], first.bbox().center())
        name = net.expanded_name() if net else "?"
        per = rep.cuts.setdefault(name, {})
        per[ld.cut] = per.get(ld.cut, 0) + n
        if n == 1 and two_fit(rt, reg, ld, site):
            s = rep.singles.setdefault(name, {})
            s[ld.cut] = s.get(ld.cut, 0) + 1
            c = first.bbox().center()
            rep.flags.append(Flag(cell_name, name, ld.cut, c.x * layout.dbu, c.y * layout.dbu))
    return rep


def format_report(reports: list[CellReport]) -> str:
    lines = ["cell  net  cut  cuts  single-where-two-fit"]
    for r in reports:
        for net in sorted(r.cuts):
            for cut, n in sorted(r.cuts[net].items()):
                lines.append(f"{r.cell}  {net}  {cut}  {n}  {r.singles.get(net, {}).get(cut, 0)}")
        for f in r.flags:
            lines.append(f"FLAG {f.cell}: net {f.net} has a single {f.cut} at ({f.x_um:.3f}, {f.y_um:.3f}) um "
                         f"where two fit")
    total = sum(len(r.flags) for r in reports)
    lines.append(f"redundancy: {len(reports)} cells, {total} single cuts where two fit")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--margin-nm", type=int, default=DEFAULT_MARGIN_NM)
    a = ap.parse_args(argv)
    layout = db.Layout()
    layout.read(str(a.gds))
    rt = RuleTable(margin_nm=a.margin_nm)
    reports = [check_cell(layout, c, rt) for c in a.cells]
    print(format_report(reports))
    return 1 if any(r.flags for r in reports) else 0


if __name__ == "__main__":
    sys.exit(main())
