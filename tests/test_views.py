"""The committed views equal the regenerated ones, and the tools read them."""
import subprocess
from pathlib import Path

import pytest

from obpcell.check_cells import write_views
from obpcell.lefcheck import parse_lef_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    write_views(d)
    return d


@pytest.mark.parametrize("name", ["obpcell.lef", "obpcell.v", "obpcell.cdl"])
def test_committed_view_equals_regenerated(regenerated, name):
    assert (ROOT / "lib" / name).read_text() == (regenerated / name).read_text(), \
        f"lib/{name} is stale: run `make views`"


def test_lef_has_site_and_every_pin(regenerated):
    text = (regenerated / "obpcell.lef").read_text()
    assert "SITE obpcell_site" in text and "SIZE 0.460 BY 4.080" in text
    pins = {(p.macro, p.pin) for p in parse_lef_pins(text)}
    assert ("obpcell__inv_1", "A") in pins and ("obpcell__tap_2", "VPWR") in pins
    assert ("obpcell__tap_2", "VPB") not in pins


@pytest.mark.parametrize("defs", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_compiles(regenerated, defs, tmp_path):
    p = subprocess.run(["iverilog", *defs, "-o", str(tmp_path / "a.out"), str(regenerated / "obpcell.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
