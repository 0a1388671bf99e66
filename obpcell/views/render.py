"""PNG pictures of cells with the kit's layer colours (klayout.lay, no display needed)."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def kit_layer_props() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    p = Path(root) / pdk / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp" if root else None
    return p if p and p.is_file() else None


def render_png(gds: Path, cell: str, png: Path, width_px: int = 800, height_px: int = 600,
               hide: tuple[tuple[int, int], ...] = (), box_um: tuple[float, float, float, float] | None = None) -> Path:
    """`hide` lists (layer, datatype) pairs not drawn (e.g. a block's prBoundary hatch);
    `box_um` (x0, y0, x1, y1) zooms on a window instead of the whole cell."""
    view = lay.LayoutView()
    view.load_layout(str(gds))
    props = kit_layer_props()
    if props:
        view.load_layer_props(str(props))
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise ValueError(f"render: no cell '{cell}' in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    if hide:
        it = view.begin_layers()
        while not it.at_end():
            lp = it.current()
            if (lp.source_layer, lp.source_datatype) in hide:
                lp.visible = False
                view.set_layer_properties(it, lp)
            it.next()
    view.max_hier()
    if box_um is None:
        view.zoom_fit()
    else:
        view.zoom_box(db.DBox(*box_um))
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_suffix(".tmp.png")
    view.save_image(str(tmp), width_px, height_px)
    tmp.replace(png)
    return png
