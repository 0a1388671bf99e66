"""PNG pictures for the build reports: the row template and a sample of each PCell.

    python -m obpcell.views.pictures build
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from obpcell.geometry import emit
from obpcell.views.render import render_png
from obpcell.rules import RuleTable
from obpcell.template import RowTemplate, template_picture_geometry

SAMPLES = ("m10_00", "m10_06", "m10_08")   # cases drawn per PCell, where they exist


def template_png(build: Path) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    emit(layout, "obpcell_row_template", template_picture_geometry(RuleTable(), RowTemplate()))
    gds = build / "template" / "row_template.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return render_png(gds, "obpcell_row_template", build / "reports" / "row_template.png", 600, 800)


def pcell_pngs(build: Path) -> list[Path]:
    out = []
    for meta in sorted((build / "sweep").glob("*.json")):
        pcell = meta.stem
        names = {c["name"] for c in json.loads(meta.read_text())["cases"]}
        for s in SAMPLES:
            name = f"{pcell}_{s}"
            if name in names:
                out.append(render_png(build / "sweep" / f"{pcell}.gds", name,
                                      build / "reports" / "pcells" / f"{name}.png"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    a = ap.parse_args(argv)
    print(f"pictures: {template_png(a.build)}")
    pngs = pcell_pngs(a.build)
    print(f"pictures: {len(pngs)} PCell pictures in {a.build / 'reports' / 'pcells'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
