"""Binate inputs (xor, mux select, adder sum): both senses characterised, one non_unate
timing group bounding them, read back by the parser; unate cells keep their one arc."""
from obpcell import spec
from obpcell.flows.characterize.bench import ArcResult, CellResult, CORNERS
from obpcell.flows.characterize.boolean import arcs
from obpcell.flows.characterize.liberty import DEFAULT_MAX_TRANSITION_NS, LibCell, parse, table, write_liberty

SLEWS, LOADS = (0.01, DEFAULT_MAX_TRANSITION_NS), (0.001, 0.01)    # the largest slew: the Liberty's max transition
TT = spec.corner("tt").name


def _result(cell, found, scale):
    out = []
    for k, a in enumerate(found):
        f = scale[k]
        t = [[f * (1 + i + j) for j in range(2)] for i in range(2)]
        out.append(ArcResult(a, SLEWS, LOADS, t, t, t, t, t, t, t, t, 0.001))
    return CellResult(cell, TT, out, [({"A": 0, "B": 0}, 1.0)], [])


def _lib(functions, found, scale):
    cell = LibCell("c", 1.0, "c", ("VPWR", "VGND"), ("A", "B"), tuple(functions), functions,
                   _result("c", found, scale))
    return parse(write_liberty("l", CORNERS[TT], SLEWS, LOADS, [cell]))


def test_xor_inputs_have_both_senses():
    found = arcs(["A", "B"], {"X": "A^B"})
    assert [(a.pin, a.unate) for a in found] == [("A", "positive_unate"), ("A", "negative_unate"),
                                                ("B", "positive_unate"), ("B", "negative_unate")]


def test_unate_cell_keeps_one_arc_per_pin():
    assert [(a.pin, a.unate) for a in arcs(["A", "B"], {"Y": "!(A&B)"})] == [("A", "negative_unate"),
                                                                            ("B", "negative_unate")]


def test_binate_pin_is_one_non_unate_group_with_the_worst_tables():
    found = arcs(["A", "B"], {"X": "A^B"})
    lib = _lib({"X": "A^B"}, found, [1.0, 3.0, 2.0, 1.5])
    cell = lib.find("cell", "c")[0]
    groups = [g for g in cell.find("pin", "X")[0].find("timing")]
    assert len(groups) == 2
    assert {g.attrs["timing_sense"] for g in groups} == {"non_unate"}
    _, _, rows = table(lib, "c", "X", "A", "cell_rise")
    assert rows[1][1] == 3.0 * 3          # the negative arc (x3) bounds the positive one (x1)
    _, _, rows = table(lib, "c", "X", "B", "cell_fall")
    assert rows[0][0] == 2.0
    powers = cell.find("pin", "X")[0].find("internal_power")
    assert len(powers) == 4 and all("when" in p.attrs for p in powers)


def test_a_unate_group_is_not_marked_non_unate():
    found = arcs(["A", "B"], {"Y": "!(A&B)"})
    lib = _lib({"Y": "!(A&B)"}, found, [1.0, 1.0])
    timing = lib.find("cell", "c")[0].find("pin", "Y")[0].find("timing")
    assert {g.attrs["timing_sense"] for g in timing} == {"negative_unate"}
