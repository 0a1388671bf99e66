"""The Liberty's limits are the specification's: max transition (the largest characterised slew),
max capacitance and slew thresholds; a table grid that does not reach the max transition is refused."""
import pytest

from obpcell import spec
from obpcell.flows.characterize.bench import CORNERS, LOADS_PF, SLEWS_NS, ArcResult, CellResult
from obpcell.flows.characterize.boolean import arcs
from obpcell.flows.characterize.liberty import LibCell, parse, write_liberty

TT = spec.corner("tt").name


def _text(slews: tuple, loads: tuple) -> str:
    found = arcs(["A"], {"Y": "!A"})
    t = [[1.0 + i + j for j in range(len(loads))] for i in range(len(slews))]
    res = CellResult("c", TT, [ArcResult(found[0], slews, loads, t, t, t, t, t, t, t, t, 0.001)], [({"A": 0}, 1.0)], [])
    cell = LibCell("c", 1.0, "inv", ("VPWR", "VGND"), ("A",), ("Y",), {"Y": "!A"}, res)
    return write_liberty("l", CORNERS[TT], slews, loads, [cell])


def test_liberty_limits_come_from_the_specification():
    lib = parse(_text(SLEWS_NS, LOADS_PF))
    assert float(lib.attrs["default_max_transition"]) == spec.value("liberty.default_max_transition_ns") == max(SLEWS_NS)
    y = lib.find("cell", "c")[0].find("pin", "Y")[0]
    assert float(y.attrs["max_capacitance"]) == spec.value("liberty.max_capacitance_pf")
    lo, hi = spec.value("characterisation.slew_thresholds")
    assert float(lib.attrs["slew_lower_threshold_pct_rise"]) == pytest.approx(100 * lo)
    assert float(lib.attrs["slew_upper_threshold_pct_fall"]) == pytest.approx(100 * hi)


def test_tables_short_of_the_max_transition_are_refused():
    """Planted fault: a grid whose largest slew is below the specification's max transition."""
    with pytest.raises(ValueError, match="default_max_transition_ns"):
        _text(SLEWS_NS[:-1], LOADS_PF)
