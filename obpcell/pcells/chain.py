"""Diffusion-chain PCell: gates along one diffusion, each S/D node contacted or not.

A series/parallel CMOS stage lays its transistors out along one diffusion strip (an
Euler path), so neighbouring devices share a node. Node k is centred at x = k * pitch,
gate k between nodes k and k+1; with pitch = the site width every node lands on the li1
pin grid. A node is drawn by its contact flag: "none" (series-internal, bare diffusion),
"li1" (licon column under a li1 strip) or "met1" (also mcons and a met1 strip, for a
rail). Nets are the node names given; gates are nets G0, G1, ... A spacer slot has no
gate: the diffusion runs on between two nodes of one net (a free column for contacts).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import Geometry, bbox_of, fit_1d, fit_cuts, grow_to_width
from obpcell.rules import ENCLOSURE, ENCLOSURE_ONE_DIR, EXTENSION, SIZE, SPACE, WIDTH, RuleTable
from obpcell.pcells import params as P
from obpcell.pcells.fet import DEVICES, MAX_L_NM, MAX_W_NM, DeviceKind

CONTACTS = ("none", "li1", "met1")
MAX_GATES = 16


@dataclass(frozen=True)
class ChainParams(DeviceKind):
    """Checked parameters, in dbu."""
    device: str
    w: int
    l: int
    pitch: int
    nodes: tuple[str, ...]          # net of each S/D node, left to right
    contacts: tuple[str, ...]       # contact flag of each node
    spacers: tuple[int, ...] = ()   # gate slots left empty: the diffusion runs on between two nodes of one net


def min_pitch(rt: RuleTable, l: int) -> int:
    """Gate pitch that holds a contacted node between two gates (licon.11 both sides, poly.2)."""
    cut = rt.get(SIZE, "licon1")
    return l + max(cut + 2 * rt.get(SPACE, "licon1@diff", "gate"), rt.get(SPACE, "poly"))


def chain_params(rt: RuleTable, device: str, w_um: float, l_um: float, pitch_um: float,
                 nodes: tuple[str, ...], contacts: tuple[str, ...], spacers: tuple[int, ...] = ()) -> ChainParams:
    """Check every parameter against the rules; raise PCellParameterError before any drawing."""
    pc = "diff_chain"
    P.rule_table(pc, rt)
    P.choice(pc, "device", device, tuple(DEVICES))
    w = P.length_dbu(pc, "w_um", w_um, rt.get(WIDTH, "gate"), MAX_W_NM, rt.rule_id(WIDTH, "gate"))
    l = P.length_dbu(pc, "l_um", l_um, rt.get(WIDTH, "poly"), MAX_L_NM, rt.rule_id(WIDTH, "poly"))
    pitch = P.length_dbu(pc, "pitch_um", pitch_um, min_pitch(rt, l), MAX_W_NM,
                         f"{rt.rule_id(SPACE, 'licon1@diff', 'gate')}/{rt.rule_id(SPACE, 'poly')}")
    nodes, contacts = tuple(nodes), tuple(contacts)
    P.count(pc, "gates", len(nodes) - 1, 1, MAX_GATES, "pcell")
    if len(contacts) != len(nodes):
        raise P.PCellParameterError(pc, "contacts", contacts, "pcell", f"one flag per node ({len(nodes)})")
    for c in contacts:
        P.choice(pc, "contacts", c, CONTACTS)
    for k in (0, len(nodes) - 1):
        if contacts[k] == "none":
            raise P.PCellParameterError(pc, "contacts", contacts, "pcell",
                                        f"end node {k} ({nodes[k]}) must be contacted")
    for k in spacers:
        if not 0 < k < len(nodes) - 2 or nodes[k] != nodes[k + 1]:
            raise P.PCellParameterError(pc, "spacers", spacers, "pcell",
                                        f"an inner gate slot between two nodes of one net (slot {k})")
    return ChainParams(device, w, l, pitch, nodes, contacts, tuple(spacers))


def draw_chain(rt: RuleTable, p: ChainParams) -> Geometry:
    """Geometry of a checked chain; node nets as given, gate k on net G<k>."""
    g = Geometry()
    cut, cs = rt.get(SIZE, "licon1"), rt.get(SPACE, "licon1")
    n_gates = len(p.nodes) - 1
    end = max(cut // 2 + rt.get(ENCLOSURE_ONE_DIR, "diff", "licon1"),
              rt.get(EXTENSION, "diff", "gate") - (p.pitch - p.l) // 2)
    diff = db.Box(-end, 0, n_gates * p.pitch + end, p.w)
    g.add("diff", diff)
    rows = fit_1d(0, p.w, cut, cs, rt.get(ENCLOSURE, "diff", "licon1"))
    li_en1, li_w = rt.get(ENCLOSURE_ONE_DIR, "li1", "licon1"), rt.get(WIDTH, "li1")
    e4, e5 = rt.get(ENCLOSURE, "met1", "mcon"), rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
    for k, (net, c) in enumerate(zip(p.nodes, p.contacts)):
        if c == "none":
            continue
        x0 = k * p.pitch - cut // 2
        cuts = [db.Box(x0, y, x0 + cut, y + cut) for y in rows]
        g.add_cuts(net, "licon1", cuts)
        arr = bbox_of(cuts)
        li = db.Box(arr.left - rt.get(ENCLOSURE, "li1", "licon1"), arr.bottom - li_en1,
                    arr.right + rt.get(ENCLOSURE, "li1", "licon1"), arr.top + li_en1)
        li = g.add("li1", grow_to_width(li, li_w, rt.min_length_for_area("li1", max(li.width(), li_w))), net=net)
        if c != "met1":
            continue
        mcons = fit_cuts(rt, "mcon", li, ("li1",))
        g.add_cuts(net, "mcon", mcons)
        ma = bbox_of(mcons)
        m1 = db.Box(ma.left - e4, ma.bottom - e5, ma.right + e4, ma.top + e5)
        g.add("met1", grow_to_width(m1, rt.get(WIDTH, "met1"), rt.min_length_for_area("met1", m1.width())), net=net)
    endcap = rt.get(EXTENSION, "poly", "diff")
    for k in (k for k in range(n_gates) if k not in p.spacers):
        xc = k * p.pitch + p.pitch // 2
        g.add("poly", db.Box(xc - p.l // 2, -endcap, xc - p.l // 2 + p.l, p.w + endcap), net=f"G{k}")
    imp = diff.enlarged(rt.get(ENCLOSURE, "nsdm", "diff"), rt.get(ENCLOSURE, "nsdm", "diff"))
    g.add("nsdm" if p.polarity == "n" else "psdm", grow_to_width(imp, rt.get(WIDTH, "nsdm"), rt.get(WIDTH, "nsdm")))
    if p.polarity == "p":
        e = rt.get(ENCLOSURE, "nwell", "pdiff")
        g.add("nwell", grow_to_width(diff.enlarged(e, e), rt.get(WIDTH, "nwell"), rt.get(WIDTH, "nwell")))
    if p.hvt:
        e = rt.get(ENCLOSURE, "hvtp", "gate")
        g.add("hvtp", grow_to_width(diff.enlarged(e, e), rt.get(WIDTH, "hvtp"), rt.get(WIDTH, "hvtp")))
    return g
