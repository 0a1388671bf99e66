"""Acceptance of the PCell sweep: three DRC engines, LVS of every FET, redundancy."""
from collections import Counter

import pytest

from obpcell.flows.pcell_signoff import ENGINES, FETS
from obpcell.flows.sweep import CASES, MARGINS_NM
from obpcell.rules import DEFAULT_MARGIN_NM

PCELLS = sorted(CASES)


def cases_of(data, pcell):
    return [c for c in data["cases"] if c["pcell"] == pcell]


def test_sweep_size_and_margins(pcell_signoff):
    n = Counter(c["pcell"] for c in pcell_signoff["cases"])
    assert set(n) == set(PCELLS)
    assert all(v >= 20 for v in n.values()), n
    assert set(MARGINS_NM) == {0, DEFAULT_MARGIN_NM}
    assert {c["margin_nm"] for c in pcell_signoff["cases"]} == set(MARGINS_NM)


def test_sweep_covers_minimum_sizes_fingers_and_hvt(pcell_signoff):
    fets = [c for c in pcell_signoff["cases"] if c["pcell"] in FETS]
    assert any(c["params"]["w_um"] == 0.42 and c["params"]["l_um"] == 0.15 for c in fets)
    assert len({c["params"].get("nf", 1) for c in fets}) >= 4
    assert any(c["pcell"] == "pfet_01v8_hvt" for c in fets)


@pytest.mark.parametrize("pcell", PCELLS)
@pytest.mark.parametrize("engine", ENGINES)
def test_drc_clean(pcell_signoff, pcell, engine):
    dirty = {c["name"]: c["drc"][engine] for c in cases_of(pcell_signoff, pcell) if c["drc"][engine]}
    assert all(engine in c["drc"] for c in cases_of(pcell_signoff, pcell))
    assert dirty == {}
    assert pcell_signoff["stray_errors"] == []


@pytest.mark.parametrize("pcell", FETS)
def test_fet_lvs_matches_reference_from_parameters(pcell_signoff, pcell):
    cs = cases_of(pcell_signoff, pcell)
    assert cs and all(c["lvs"] == "match" for c in cs), [(c["name"], c["lvs"]) for c in cs if c["lvs"] != "match"]
    assert all(c["devices"] == "ok" for c in cs), [(c["name"], c["devices"]) for c in cs if c["devices"] != "ok"]


@pytest.mark.parametrize("pcell", PCELLS)
def test_no_single_cut_where_two_fit(pcell_signoff, pcell):
    cs = cases_of(pcell_signoff, pcell)
    assert all(c["single_cuts"] == 0 for c in cs)
    # every case placed cuts and reported them
    assert all(sum(sum(v.values()) for v in c["cuts"].values()) > 0 for c in cs)
