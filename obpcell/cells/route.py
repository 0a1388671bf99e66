"""Internal nets of a row cell that li1 cannot carry: one met1 trunk per net on a met1 track.

A net that must reach a stage other than the next one (a cell input shared by two stages,
like A of xor2, or an output that skips a stage, like t1 of maj3) runs on met1 (met2 is
the power clocks'): a horizontal trunk on a met1 track (y = pin_y0 + k * pitch) from its
leftmost to its rightmost terminal, and an mcon at each terminal, on its li1 (a pin
column, an output column, or a landing over a gate contact, which grows a li1 stub to the
track when it does not cover it). The trunk is a met1 width tall, so the router's via pads
on the neighbouring tracks of the columns it crosses keep met1.2; the mcon pads cost the
column they stand on that track and its neighbours.

The met1 is OBS in the LEF, so it takes router access points from the pin columns it
crosses: the tracks are chosen (the first assignment in depth-first order that loses the
fewest access points, found by branch and bound on bit masks, `_search`) so that every
signal pin keeps the pin style's two access tracks, modelled with the
router's own via (`L1M1_PR`: an mcon in a met1 pad with the rule table's enclosures at zero
margin, as the technology LEF draws it). No assignment: CellFitError naming the net.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import klayout.db as db

from obpcell.geometry import grid_floor, Geometry
from obpcell.rules import GRID_NM, ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, WIDTH, RuleTable
from obpcell.template import RowTemplate
from obpcell.cells.row import CellFitError

PIN_TRACKS = 2          # the pin style: access points per pin


@dataclass(frozen=True)
class Trunk:
    net: str
    terminals: tuple[db.Box, ...]   # li1 the net has in each stage it must join
    li1_reason: str = ""            # why a li1 link could not carry it (for the error)


@dataclass(frozen=True)
class Drawn:
    li1: tuple[db.Box, ...]
    mcon: tuple[db.Box, ...]
    met1: tuple[db.Box, ...]


def draw_trunk(rt: RuleTable, tr: Trunk, y: int) -> Drawn:
    """An mcon on every terminal at track y (its li1 stretched to cover it), met1 pads and a
    met1-wide trunk between the outermost ones."""
    mc = rt.get(SIZE, "mcon")
    e_li = rt.get(ENCLOSURE, "li1", "mcon")
    e0, e1 = rt.get(ENCLOSURE, "met1", "mcon"), rt.get(ENCLOSURE_ONE_DIR, "met1", "mcon")
    hw_li = rt.get(WIDTH, "li1") // 2 + e_li
    half, w = mc // 2, rt.get(WIDTH, "met1")
    li, cuts, m1 = [], [], []
    xs = []
    for b in tr.terminals:
        x = b.left + grid_floor((b.width() - mc) // 2) + half     # the cut centred, on the grid
        xs.append(x)
        cut = db.Box(x - half, y - half, x - half + mc, y - half + mc)
        need = cut.enlarged(e_li, e_li)
        if not b.contains(need.p1) or not b.contains(need.p2):
            li.append(db.Box(min(need.left, x - hw_li), min(b.bottom, need.bottom),
                             max(need.right, x + hw_li), max(b.top, need.top)))
        cuts.append(cut)
        m1.append(db.Box(cut.left - e1, cut.bottom - e0, cut.right + e1, cut.top + e0))
    m1.append(db.Box(min(xs), y - w // 2, max(xs), y - w // 2 + w))
    return Drawn(tuple(li), tuple(cuts), tuple(m1))


def clash(rt: RuleTable, g: Geometry, net: str, d: Drawn) -> str | None:
    """The first rule a trunk breaks against the cell: met1.2 to met1 of other nets, ct.2 to
    other mcons, li.3 to li1 of other nets (a li1 stub); None when it fits."""
    um = lambda v: f"{v / 1000:.3f}"

    def near(layer: str, mine: list[db.Box], others: list[db.Box]) -> str | None:
        sp = rt.get(SPACE, layer)
        grown = db.Region(mine).sized(sp - 1)
        for o in others:
            if not (grown & db.Region(o)).is_empty():
                return (f"{layer} at x {um(o.left)}..{um(o.right)} um, y {um(o.bottom)}..{um(o.top)} um is closer "
                        f"than {rt.rule_id(SPACE, layer)} ({um(sp)} um)")
        return None

    own_m1 = g.net_boxes(net, "met1")
    other_m1 = [b for b in g.shapes.get("met1", []) if b not in own_m1]
    other_li = [b for b in g.shapes.get("li1", []) if b not in g.net_boxes(net, "li1")]
    reason = (near("met1", list(d.met1), other_m1) or near("mcon", list(d.mcon), g.shapes.get("mcon", []))
              or (near("li1", list(d.li1), other_li) if d.li1 else None))
    if reason:
        return reason
    # a notch in the net's own met1 or li1 (two of its shapes closer than the spacing)
    for layer, new in (("met1", d.met1), ("li1", d.li1)):
        if not new:
            continue
        sp = rt.get(SPACE, layer)
        merged = db.Region(g.net_boxes(net, layer) + list(new)).merged()
        if not merged.space_check(sp).is_empty():
            return f"its own {layer} leaves a gap narrower than {rt.rule_id(SPACE, layer)} ({um(sp)} um)"
    return None


def _router_via(t: RowTemplate, x: int, y: int) -> tuple[db.Box, db.Box]:
    """The router's via at (x, y): its mcon and its met1 pad (`L1M1_PR` of the technology LEF:
    the rule table's enclosures at zero margin)."""
    r0 = RuleTable(margin_nm=0)
    half = r0.get(SIZE, "mcon") // 2
    px, py = half + r0.get(ENCLOSURE_ONE_DIR, "met1", "mcon"), half + r0.get(ENCLOSURE, "met1", "mcon")
    return db.Box(x - half, y - half, x + half, y + half), db.Box(x - px, y - py, x + px, y + py)


def access_tracks(t: RowTemplate, g: Geometry, pin_li: db.Box, extra: tuple[Drawn, ...] = ()) -> list[int]:
    """Tracks of a li1 pin column where the router's via fits: its mcon on the column, its
    pad clear of every met1 and its cut clear of every mcon (the LEF shows them all), those
    of g and of the trunks in `extra`."""
    r0 = RuleTable(margin_nm=0)
    m1 = g.shapes.get("met1", []) + [b for d in extra for b in d.met1]
    cuts = g.shapes.get("mcon", []) + [b for d in extra for b in d.mcon]
    x = pin_li.center().x
    out = []
    for y in t.pin_ys():
        via = _router_via(t, x, y)
        if pin_li.contains(via[0].p1) and pin_li.contains(via[0].p2) and not _blocked(r0, via, m1, cuts):
            out.append(y)
    return out

def candidate_ys(t: RowTemplate) -> list[int]:
    """Every met1 track, and one grid step either side of it: a trunk beside another's mcon
    pad on the next track needs a few nm more than the track pitch leaves (met1.2 plus the
    margin), while one grid step off a track still leaves the router's via on the next track
    clear of it."""
    return [y + d for y in t.pin_ys() for d in (0, -GRID_NM, GRID_NM)]


def route(rt: RuleTable, t: RowTemplate, cell: str, g: Geometry, trunks: list[Trunk],
          pins: dict[str, db.Box]) -> int:
    """Draw every trunk into g on the track assignment that fits the rules, leaves every pin
    its access tracks, and takes the fewest access points (depth first over the trunks, each
    trunk's tracks checked against the cell and the trunks before it; `_search`). Returns the
    number of search steps it took (the cost a search that walks every assignment would blow up)."""
    if not trunks:
        return 0
    fits: list[list[Drawn]] = []
    for tr in trunks:
        opts, reasons = [], []
        for y in candidate_ys(t):
            d = draw_trunk(rt, tr, y)
            why = clash(rt, g, tr.net, d)
            if why is None:
                opts.append(d)
            elif y in t.pin_ys():
                reasons.append(f"track y {y / 1000:.2f} um: {why}")
        if not opts:
            raise CellFitError(cell, f"net {tr.net} cannot be routed on li1 or met1: "
                                     + (f"li1: {tr.li1_reason}; " if tr.li1_reason else "")
                                     + "met1: no track from x "
                                     f"{min(b.left for b in tr.terminals) / 1000:.3f} to "
                                     f"{max(b.right for b in tr.terminals) / 1000:.3f} um fits ("
                                     + "; ".join(reasons) + ")")
        fits.append(opts)
    combo, steps = _search(rt, t, fits, pins, {p: access_tracks(t, g, b) for p, b in pins.items()})
    if isinstance(combo, tuple) and combo and combo[0] == "short":
        raise CellFitError(cell, f"net(s) {', '.join(tr.net for tr in trunks)} cannot be routed on li1 or "
                                 f"met1: every choice of met1 tracks leaves pin {combo[1]} {combo[2]} router "
                                 f"access track(s), the pin style needs {PIN_TRACKS}")
    if isinstance(combo, int):
        stuck = trunks[combo]
        raise CellFitError(cell, f"net {stuck.net} cannot be routed on li1 or met1: "
                                 + (f"li1: {stuck.li1_reason}; " if stuck.li1_reason else "")
                                 + f"met1: none of its {len(fits[combo])} free tracks keeps "
                                 + ", ".join(rt.rule_id(SPACE, l) for l in ("met1", "mcon", "li1"))
                                 + f" from the trunks of {', '.join(tr.net for tr in trunks[:combo])}")
    for tr, d in zip(trunks, combo):
        _add(g, tr.net, d)
    return steps


def _search(rt: RuleTable, t: RowTemplate, fits: list[list[Drawn]], pins: dict[str, db.Box],
            free: dict[str, list[int]]):
    """The track assignment (one option per trunk, no two clashing) that takes the fewest router
    access points and leaves every pin PIN_TRACKS, the first such in depth-first order.
    Each option's blocked access points are a bit mask, and so are the options of every other
    trunk it does not clash with; a branch stops as soon as it has lost as many points as the
    best so far, left a pin too few (both only grow with more trunks) or left a later trunk no
    option, which gives the exhaustive search's answer without walking every assignment.
    Returns the options, or ("short", pin, tracks) for the most a pin can keep when no
    assignment leaves every pin its tracks, or the index of the trunk no assignment reaches;
    and the number of search steps (calls of the three walks) taken."""
    r0 = RuleTable(margin_nm=0)
    slots = [(p, y) for p, ys in free.items() for y in ys]
    pin_bits = [(p, len(free[p]), sum(1 << k for k, (q, _) in enumerate(slots) if q == p)) for p in free]
    masks = [[sum(1 << k for k, (p, y) in enumerate(slots)
                  if _blocked(r0, _router_via(t, pins[p].center().x, y), list(d.met1), list(d.mcon)))
              for d in opts] for opts in fits]
    n = len(fits)
    # compat[i][a][j]: the options of trunk j that option a of trunk i does not clash with
    clear = {(i, a, j, b): not _pair_clash(rt, d, e) for i in range(n) for j in range(i + 1, n)
             for a, d in enumerate(fits[i]) for b, e in enumerate(fits[j])}
    compat = [[[sum(1 << b for b in range(len(fits[j])) if clear[(i, a, j, b) if i < j else (j, b, i, a)])
                if j != i else 0 for j in range(n)] for a in range(len(fits[i]))] for i in range(n)]
    # an option that blocks no fewer points and clashes with no fewer options than an earlier
    # option of its trunk can never be the first best, nor keep a pin more tracks: skipped
    full = []
    for i in range(n):
        keep = 0
        for b in range(len(fits[i])):
            if not any(masks[i][a] & ~masks[i][b] == 0
                       and all(compat[i][b][j] & ~compat[i][a][j] == 0 for j in range(n))
                       for a in range(b) if keep >> a & 1):
                keep |= 1 << b
        full.append(keep)

    def worst(mask: int) -> tuple[str, int]:
        w, least = None, None
        for p, total, bits in pin_bits:
            left = total - (mask & bits).bit_count()
            if least is None or left < least:
                w, least = p, left
        return w, least

    best: list = [None, None]          # lost, choice
    steps = [0]

    def bits(m: int):
        while m:
            low = m & -m
            yield low.bit_length() - 1
            m ^= low

    def walk(chosen: tuple[int, ...], mask: int, allowed: tuple[int, ...]) -> None:
        steps[0] += 1
        lost = mask.bit_count()
        if (best[0] is not None and lost >= best[0]) or (pin_bits and worst(mask)[1] < PIN_TRACKS):
            return
        i = len(chosen)
        if i == n:
            best[0], best[1] = lost, chosen
            return
        # look ahead: every later trunk keeps an option that leaves each pin its tracks and
        # loses fewer points than the best so far
        kept = list(allowed)
        for j in range(i + 1, n):
            keep, fewest = 0, None
            for a in bits(allowed[j]):
                m = mask | masks[j][a]
                if not pin_bits or worst(m)[1] >= PIN_TRACKS:
                    keep |= 1 << a
                    fewest = m.bit_count() if fewest is None else min(fewest, m.bit_count())
            if not keep or (best[0] is not None and fewest >= best[0]):
                return
            kept[j] = keep
        for a in bits(allowed[i]):
            nxt = tuple(m & c for m, c in zip(kept, compat[i][a]))
            if all(nxt[j] for j in range(i + 1, n)):
                walk(chosen + (a,), mask | masks[i][a], nxt)

    def keeps(p_bits: int, total: int, order: list[int], k: int, mask: int, allowed: tuple[int, ...]) -> bool:
        """Some choice of the trunks in `order` (from the k-th on) leaves the pin PIN_TRACKS."""
        steps[0] += 1
        if total - (mask & p_bits).bit_count() < PIN_TRACKS:
            return False
        if k == len(order):
            return True
        i = order[k]
        return any(keeps(p_bits, total, order, k + 1, mask | masks[i][a],
                         tuple(m & c for m, c in zip(allowed, compat[i][a]))) for a in bits(allowed[i]))

    # each pin alone, with only the trunks that can take its tracks: a pin that cannot keep
    # its tracks even so rules out every assignment (a quick answer where walk would try all)
    if all(keeps(p_bits, total, [i for i in range(n) if any(m & p_bits for m in masks[i])], 0, 0, tuple(full))
           for _, total, p_bits in pin_bits):
        walk((), 0, tuple(full))
    if best[1] is not None:
        return tuple(fits[i][a] for i, a in enumerate(best[1])), steps[0]
    # no assignment keeps every pin's tracks: the most a pin can keep, or where the trunks jam
    short: list = [None, -1]
    deepest = 0

    def most(chosen: tuple[int, ...], mask: int, allowed: tuple[int, ...]) -> None:
        nonlocal deepest
        steps[0] += 1
        i = len(chosen)
        deepest = max(deepest, i)
        # (walk found no assignment that leaves every pin PIN_TRACKS: one track short is the most)
        if short[0] is not None and (short[1] >= PIN_TRACKS - 1 or worst(mask)[1] <= short[1]):
            return
        if i == n:
            short[0], short[1] = worst(mask)
            return
        if short[0] is not None and any(max((worst(mask | masks[j][a])[1] for a in bits(allowed[j])), default=-1)
                                        <= short[1] for j in range(i + 1, n)):
            return      # a later trunk leaves no more than the best so far whatever it takes
        for a in bits(allowed[i]):
            most(chosen + (a,), mask | masks[i][a], tuple(m & c for m, c in zip(allowed, compat[i][a])))

    most((), 0, tuple(full))
    if short[0] is not None:
        return ("short", short[0], short[1]), steps[0]
    return deepest, steps[0]


def _gap2(a: db.Box, b: db.Box) -> int:
    """Squared distance between two boxes (0 when they touch or overlap)."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def _closer(sp: int, mine, others) -> bool:
    return any(_gap2(a, b) < sp * sp for a in mine for b in others)


def _blocked(r0: RuleTable, via: tuple[db.Box, db.Box], m1: list[db.Box], cuts: list[db.Box]) -> bool:
    cut, pad = via
    return _closer(r0.get(SPACE, "met1"), [pad], m1) or _closer(r0.get(SPACE, "mcon"), [cut], cuts)


def _pair_clash(rt: RuleTable, a: Drawn, b: Drawn) -> bool:
    """Two trunks of different nets closer than their layers' spacing."""
    return any(_closer(rt.get(SPACE, layer), getattr(a, layer), getattr(b, layer)) for layer in ("li1", "mcon", "met1"))


def _add(g: Geometry, net: str, d: Drawn) -> None:
    for b in d.li1:
        g.add("li1", b, net=net)
    for b in d.met1:
        g.add("met1", b, net=net)
    g.add_cuts(net, "mcon", list(d.mcon))


def _with(g: Geometry, trunks: list[Trunk], combo) -> Geometry:
    out = Geometry()
    out.merge(g)
    for tr, d in zip(trunks, combo):
        _add(out, tr.net, d)
    return out
