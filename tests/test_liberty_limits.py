"""The Liberty's limits: max transition (the specification's, the largest characterised slew), slew
thresholds, and each output's max capacitance (the load its own transition tables reach the max
transition at, at most the specification's max_load_pf); a table grid that does not reach the
max transition is refused."""
import pytest

from obpcell import spec
from obpcell.flows.characterize.bench import CORNERS, LOADS_PF, SLEWS_NS, ArcResult, CellResult
from obpcell.flows.characterize.boolean import arcs
from obpcell.flows.characterize.liberty import LibCell, max_capacitance_pf, parse, write_liberty

TT = spec.corner("tt").name


def _text(slews: tuple, loads: tuple, ns_per_pf: float = 8.0) -> str:
    """An inverter whose transitions grow by ns_per_pf with the load and 0.1 ns with each slew row."""
    found = arcs(["A"], {"Y": "!A"})
    t = [[0.05 + 0.1 * i + ns_per_pf * c for c in loads] for i in range(len(slews))]
    res = CellResult("c", TT, [ArcResult(found[0], slews, loads, t, t, t, t, t, t, t, t, 0.001)], [({"A": 0}, 1.0)], [])
    cell = LibCell("c", 1.0, "inv", ("VPWR", "VGND"), ("A",), ("Y",), {"Y": "!A"}, res)
    return write_liberty("l", CORNERS[TT], slews, loads, [cell])


def test_liberty_limits_come_from_the_specification():
    lib = parse(_text(SLEWS_NS, LOADS_PF))
    assert float(lib.attrs["default_max_transition"]) == spec.value("liberty.default_max_transition_ns") == max(SLEWS_NS)
    y = lib.find("cell", "c")[0].find("pin", "Y")[0]
    mt, last = spec.value("liberty.default_max_transition_ns"), 0.05 + 0.1 * (len(SLEWS_NS) - 1)
    assert float(y.attrs["max_capacitance"]) == pytest.approx((mt - last) / 8.0, rel=1e-4)     # the slowest row
    weak = parse(_text(SLEWS_NS, LOADS_PF, 1.0)).find("cell", "c")[0].find("pin", "Y")[0]      # never reaches it
    assert float(weak.attrs["max_capacitance"]) == spec.value("liberty.max_load_pf")
    lo, hi = spec.value("characterisation.slew_thresholds")
    assert float(lib.attrs["slew_lower_threshold_pct_rise"]) == pytest.approx(100 * lo)
    assert float(lib.attrs["slew_upper_threshold_pct_fall"]) == pytest.approx(100 * hi)


def test_tables_short_of_the_max_transition_are_refused():
    """Planted fault: a grid whose largest slew is below the specification's max transition."""
    with pytest.raises(ValueError, match="default_max_transition_ns"):
        _text(SLEWS_NS[:-1], LOADS_PF)


def test_max_capacitance_is_where_the_slowest_transition_reaches_the_limit():
    """Linear between loads, every table and row, at most the cap; below the first load it
    extrapolates (never under 0), a row that never reaches the limit gives the last load."""
    loads = (0.01, 0.02, 0.05, 0.1)
    fast = [[0.1, 0.2, 0.5, 0.9]]                       # 0.8 ns at 0.0875 pF
    slow = [[0.2, 0.3, 0.9, 1.9], [0.1, 0.1, 0.1, 0.1]]  # 0.8 ns at 0.045 pF
    assert max_capacitance_pf([fast], loads, 0.8, 0.1) == pytest.approx(0.0875)
    assert max_capacitance_pf([fast, slow], loads, 0.8, 0.1) == pytest.approx(0.045)
    assert max_capacitance_pf([[[0.1, 0.2, 0.3, 0.4]]], loads, 0.8, 0.1) == 0.1
    assert max_capacitance_pf([[[0.1, 0.2, 0.3, 0.4]]], loads, 0.8, 0.08) == 0.08
    assert max_capacitance_pf([[[0.9, 1.0, 1.3, 1.8]]], loads, 0.8, 0.1) == 0.0   # 0.8 ns below the first load
