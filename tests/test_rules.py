import ast
from pathlib import Path

import pytest

from obpcell.rules import (DEFAULT_MARGIN_NM, ENCLOSURE, ENCLOSURE_ONE_DIR, SIZE, SPACE, WIDTH, RuleError,
                           RuleTable, layer)

ROOT = Path(__file__).resolve().parents[1]


def test_layers_map_to_kit_gds_numbers():
    assert layer("li1") == (67, 20)
    assert layer("li1.pin") == (67, 16)
    assert layer("li1.label") == (67, 5)
    assert layer("areaid.standardc") == (81, 4)
    assert layer("licon1") == (66, 44)
    assert layer("met2") == (69, 20)


def test_unknown_layer_is_named():
    with pytest.raises(RuleError, match="unknown layer 'metal7'"):
        layer("metal7")


def test_every_rule_has_an_id_and_a_value_on_grid():
    rt = RuleTable()
    for r in rt.all_rules():
        assert r.rule_id and "." in r.rule_id
        if r.kind != "area":
            assert r.value_nm % 5 == 0, r


def test_margin_widens_spacing_and_enclosure_but_not_cut_size_or_width():
    r0, r1 = RuleTable(margin_nm=0), RuleTable(margin_nm=20)
    assert r1.get(SPACE, "li1") == r0.get(SPACE, "li1") + 20 == 190
    assert r1.get(ENCLOSURE, "diff", "licon1") == r0.get(ENCLOSURE, "diff", "licon1") + 20
    assert r1.get(ENCLOSURE_ONE_DIR, "met1", "mcon") == 80
    assert r1.get(SIZE, "licon1") == r0.get(SIZE, "licon1") == 170
    assert r1.get(WIDTH, "gate") == 420
    assert RuleTable().margin_nm == DEFAULT_MARGIN_NM


def test_rule_ids_are_reachable():
    rt = RuleTable()
    assert rt.rule_id(SPACE, "met1") == "met1.2"
    assert rt.by_id("licon.11").value_nm == 55
    with pytest.raises(RuleError):
        rt.get(SPACE, "met9")
    with pytest.raises(RuleError):
        rt.by_id("nope.1")


@pytest.mark.parametrize("m", [-5, 3, 7])
def test_margin_must_be_on_grid(m):
    with pytest.raises(RuleError, match="margin"):
        RuleTable(margin_nm=m)


def _rule_like_literals(path: Path) -> list[tuple[int, object]]:
    """Numbers in function bodies that look like rule values (module constants in CAPS,
    such as parameter limits, are allowed; 0/1/2 and the grid arithmetic are not rules)."""
    tree = ast.parse(path.read_text())
    bad = []
    for fn in ast.walk(tree):
        if not isinstance(fn, (ast.FunctionDef, ast.Lambda)):
            continue
        for node in ast.walk(fn):
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                    and not isinstance(node.value, bool) and node.value not in (0, 1, 2, 1000):
                bad.append((node.lineno, node.value))
    return bad


# the PCells' geometry; their command line and reference-netlist writer draw nothing
NOT_GEOMETRY = {"cli.py", "reference.py"}


@pytest.mark.parametrize("module", sorted(p for p in (ROOT / "obpcell" / "pcells").glob("*.py")
                                          if p.name not in NOT_GEOMETRY) +
                         [ROOT / "obpcell" / "geometry.py"], ids=lambda p: p.name)
def test_geometry_code_has_no_rule_literals(module):
    assert _rule_like_literals(module) == []


def test_literal_scan_can_fail(tmp_path):
    f = tmp_path / "bad.py"
    f.write_text("def draw(rt):\n    return 170 + 0.055\n")
    assert [v for _, v in _rule_like_literals(f)] == [170, 0.055]
