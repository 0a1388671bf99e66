"""Physical invariants of the committed Liberty files' power: a rising output draws from VPWR more
than the C V^2 its load stores, so every output group's rise_power is positive at every table
point (a window that closes before the output settles gives a negative one: nor3_1 at ss, 0.8 ns,
0.1 pF, -57 fJ with the former 5 ns windows; each flip-flop's Q at 0.1 pF)."""
from pathlib import Path

import pytest

from obpcell import spec
from obpcell.flows.characterize.liberty import numbers, parse

ROOT = Path(__file__).resolve().parents[1]
CORNERS = list(spec.corner_names("characterisation.corners"))


def _rise_tables(lib):
    """(cell, output, related pin, when, values) of every output pin's internal_power rise_power."""
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            for g in pin.find("internal_power"):
                for t in g.find("rise_power"):
                    vals = [x for r in t.attrs["values"][0] for x in numbers(r)]
                    yield cell.args[0], pin.args[0], g.attrs.get("related_pin"), g.attrs.get("when"), vals


def non_positive_rise_power(text: str) -> list[str]:
    """Every output rise_power entry that is not positive (a table of zeros is the unused sense
    of an arc that moves its output one way only, a clear's)."""
    out = []
    for cell, pin, rel, when, vals in _rise_tables(parse(text)):
        if all(v == 0 for v in vals):
            continue
        bad = [v for v in vals if v <= 0]
        if bad:
            out.append(f"{cell} {pin} (related {rel}{', when ' + when if when else ''}): {len(bad)} entries <= 0, "
                       f"the lowest {min(bad):g} pJ")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_every_output_rise_power_is_positive(corner):
    text = (ROOT / "lib" / f"obpcell__{corner}.lib").read_text()
    assert non_positive_rise_power(text) == []


def test_a_negative_rise_power_is_named():
    """Planted: one entry of nor3_1's rise_power made negative."""
    text = (ROOT / "lib" / f"obpcell__{CORNERS[0]}.lib").read_text()
    at = text.index("rise_power", text.index("cell (obpcell__nor3_1)"))
    start = text.index('"', at) + 1
    end = text.index(",", start)
    bad = non_positive_rise_power(text[:start] + "-0.001" + text[end:])
    assert len(bad) == 1 and bad[0].startswith("obpcell__nor3_1 Y (related A") and "-0.001" in bad[0]
