"""The abutment array: each cell beside itself and every right-edge kind beside every
left-edge kind; a cell whose edge differs gets pairs of its own."""
import klayout.db as db

from obpcell.cells.contexts import abutment_pairs, edge_signature, interaction_nm
from obpcell.cells.library import CELLS, build_cell
from obpcell.geometry import emit
from obpcell.rules import RuleTable
from obpcell.template import RowTemplate


def _layout(names, extra=None):
    rt, t = RuleTable(), RowTemplate()
    ly = db.Layout()
    for n in names:
        g, _ = build_cell(rt, t, CELLS[n])
        if extra and n in extra:
            g.add(*extra[n])
        emit(ly, n, g)
    return ly


def _pairs(ly, names):
    band = interaction_nm(RuleTable())
    sig = {side: {n: edge_signature(ly, n, side, band) for n in names} for side in ("left", "right")}
    return sig, abutment_pairs(names, sig["right"], sig["left"])


def test_band_is_the_largest_spacing_but_the_wells():
    assert interaction_nm(RuleTable()) == RuleTable().get("space", "nsdm")


def test_every_right_kind_meets_every_left_kind_and_each_cell_itself():
    names = ["obpcell__inv_1", "obpcell__nand2_1", "obpcell__xor2_1", "obpcell__tap_2", "obpcell__fill_1"]
    ly = _layout(names)
    sig, pairs = _pairs(ly, names)
    assert all((n, n) in pairs for n in names)
    for r in set(sig["right"].values()):
        for l in set(sig["left"].values()):
            assert any(sig["right"][a] == r and sig["left"][b] == l for a, b in pairs)
    assert len(pairs) < len(names) ** 2


def test_a_shape_near_an_edge_makes_a_new_kind():
    # planted: a li1 square 0.1 um inside fill_1's left edge; it must meet every right edge
    names = ["obpcell__inv_1", "obpcell__fill_1", "obpcell__fill_2"]
    base, _ = _pairs(_layout(names), names)
    assert base["left"]["obpcell__fill_1"] == base["left"]["obpcell__fill_2"]
    ly = _layout(names, {"obpcell__fill_1": ("li1", db.Box(100, 1500, 270, 1670))})
    sig, pairs = _pairs(ly, names)
    assert sig["left"]["obpcell__fill_1"] != sig["left"]["obpcell__fill_2"]
    for a in names:
        assert any(sig["right"][x] == sig["right"][a] and y == "obpcell__fill_1" for x, y in pairs)
    # a shape further in than the band changes nothing
    ly = _layout(names, {"obpcell__fill_2": ("li1", db.Box(500, 1500, 670, 1670))})
    sig, _ = _pairs(ly, names)
    assert sig["left"]["obpcell__fill_2"] == base["left"]["obpcell__fill_2"]


def test_pairs_wider_than_the_room_between_taps_use_the_narrowest_cells_of_their_kinds():
    # fa_1 and edfxtp_1 beside themselves are wider than two tap columns leave (the
    # platform never places them so); every pair of edge kinds still meets, drawn narrow
    from obpcell.cells.contexts import TAP_PITCH_NM
    names = ["obpcell__inv_1", "obpcell__fa_1", "obpcell__edfxtp_1", "obpcell__fill_1", "obpcell__tap_2"]
    rt, t = RuleTable(), RowTemplate()
    widths = {n: build_cell(rt, t, CELLS[n])[1] for n in names}
    ly = _layout(names)
    sig, wide = _pairs(ly, names)
    room = TAP_PITCH_NM - widths["obpcell__tap_2"]
    assert ("obpcell__edfxtp_1", "obpcell__edfxtp_1") in wide
    pairs = abutment_pairs(names, sig["right"], sig["left"], widths, room)
    assert all(widths[a] + widths[b] <= room for a, b in pairs)
    assert len(pairs) == len(set(pairs))
    for a, b in wide:
        kind = (sig["right"][a], sig["left"][b])
        narrow = (min(widths[c] for c in names if sig["right"][c] == kind[0])
                  + min(widths[c] for c in names if sig["left"][c] == kind[1]))
        assert (narrow > room) or any((sig["right"][x], sig["left"][y]) == kind for x, y in pairs)
    # planted: a room narrower than any two cells leaves no pair at all
    assert abutment_pairs(names, sig["right"], sig["left"], widths, min(widths.values())) == []


def test_right_edge_kinds_see_the_cell_and_per_layer_bands():
    # the right band is measured from the cell frame, not from the bbox that the n-well overhang
    # widens: a li1 square 0.1 um inside fill_1's right edge makes a right kind of its own (with
    # the old bbox band every right edge looked alike); with per-layer bands too, and a li1
    # square further in than li1's own band (but within the global one) changes nothing there
    from obpcell.cells.contexts import layer_bands_nm
    names = ["obpcell__fill_1", "obpcell__fill_2"]
    w1 = RowTemplate().site_w
    bands = layer_bands_nm(RuleTable())
    assert bands["li1"] < interaction_nm(RuleTable()) and bands["diff"] == bands["tap"]
    base = _layout(names)
    planted = _layout(names, {"obpcell__fill_1": ("li1", db.Box(w1 - 270, 1500, w1 - 100, 1670))})
    for band in (interaction_nm(RuleTable()), bands):
        assert edge_signature(base, "obpcell__fill_1", "right", band) == \
            edge_signature(base, "obpcell__fill_2", "right", band)
        assert edge_signature(planted, "obpcell__fill_1", "right", band) != \
            edge_signature(planted, "obpcell__fill_2", "right", band)
    deeper = _layout(names, {"obpcell__fill_2": ("li1", db.Box(2 * w1 - 470, 1500, 2 * w1 - 300, 1670))})
    assert edge_signature(deeper, "obpcell__fill_2", "right", bands) == edge_signature(base, "obpcell__fill_2", "right", bands)
    assert edge_signature(deeper, "obpcell__fill_2", "right", interaction_nm(RuleTable())) != \
        edge_signature(base, "obpcell__fill_2", "right", interaction_nm(RuleTable()))
