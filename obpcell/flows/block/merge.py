"""The routed block's GDS: the DEF read by KLayout with every macro taken from the cells' GDS.

Our own klayout.db script (not $FLOW_HOME/util/def2stream.py): the layer map is written
here, from the kit's GDS numbers, and the same settings are committed as the ORFS platform's
KLayout technology (flow/platform/obpcell/obpcell.lyt, checked by a test). Block pins get
metal, a pin shape and a text label (x/20, x/16, x/5), the form Magic and the kit's
KLayout LVS read as ports.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Routing and cut layers of the technology LEF -> GDS (layer, datatype) of the drawing
ROUTING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
PIN_DT, LABEL_DT, DRAWING_DT = 16, 5, 20
OUTLINE = (235, 4)
OUTLINE_NAME = "prBoundary.boundary"


class MergeError(RuntimeError):
    pass


def layer_map_text() -> str:
    """Name-based layer map for KLayout's LEF/DEF reader: `<layer>.<purpose> : gds/dt`."""
    lines = [f"{OUTLINE_NAME} : {OUTLINE[0]}/{OUTLINE[1]}"]
    for name, gl in ROUTING.items():
        # a pin is metal too: mapped to the pin layer and (the "+" adds a target) the drawing
        lines += [f"{name}.drawing : {gl}/{DRAWING_DT}", f"+{name}.pin : {gl}/{PIN_DT}",
                  f"+{name}.pin : {gl}/{DRAWING_DT}", f"{name}.label : {gl}/{LABEL_DT}"]
    for name, (gl, dt) in CUTS.items():
        lines.append(f"{name}.drawing : {gl}/{dt}")
    return "\n".join(lines)


def lefdef_config(cfg: db.LEFDEFReaderConfiguration) -> db.LEFDEFReaderConfiguration:
    """Pattern-based LEF/DEF layer naming (wires, special wires and via cuts -> .drawing,
    pins -> .pin, pin names -> .label) mapped to the kit's GDS numbers; obstructions and
    blockages are not produced (the cells' GDS has the real shapes)."""
    for attr in ("routing", "special_routing", "via_geometry"):
        setattr(cfg, f"{attr}_suffix", ".drawing")
        setattr(cfg, f"{attr}_datatype", DRAWING_DT)
    for attr in ("pins", "lef_pins"):
        setattr(cfg, f"{attr}_suffix", ".pin")
        setattr(cfg, f"{attr}_datatype", PIN_DT)
    cfg.labels_suffix, cfg.labels_datatype = ".label", LABEL_DT
    cfg.lef_labels_suffix, cfg.lef_labels_datatype = ".label", LABEL_DT
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_fills = False
    cfg.produce_cell_outlines = True
    cfg.cell_outline_layer = OUTLINE_NAME
    cfg.read_lef_with_def = False
    cfg.layer_map = db.LayerMap.from_string(layer_map_text())
    cfg.create_other_layers = False
    cfg.dbu = 0.001
    return cfg


def technology(lef_files: list[str]) -> db.Technology:
    """The KLayout technology for LEF/DEF import (ORFS's KLAYOUT_TECH_FILE is written from it)."""
    t = db.Technology()
    t.name = "obpcell"
    t.description = "obpcell on SKY130: LEF/DEF layer mapping (written by obpcell/block/merge.py)"
    t.dbu = 0.001
    opt = t.load_layout_options
    cfg = lefdef_config(opt.lefdef_config)
    cfg.lef_files = lef_files
    opt.lefdef_config = cfg
    t.load_layout_options = opt
    return t


def lyt_text() -> str:
    """The committed flow/platform/obpcell/obpcell.lyt. ORFS replaces its <lef-files>."""
    return technology(["obpcell.lef"]).to_xml()


def read_cells(gds: Path) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _lefs(cell_lef) -> list[Path]:
    """One cell LEF or several (the row cells' and the power-clocked cells')."""
    return [Path(cell_lef)] if isinstance(cell_lef, (str, Path)) else [Path(p) for p in cell_lef]


def def_options(tech_lef: Path, cell_lef, cells: db.Layout) -> db.LoadLayoutOptions:
    opt = db.LoadLayoutOptions()
    cfg = lefdef_config(opt.lefdef_config)
    cfg.lef_files = [str(Path(tech_lef).resolve())] + [str(p.resolve()) for p in _lefs(cell_lef)]
    cfg.macro_layouts = [cells]
    cfg.macro_resolution_mode = 2        # always the GDS cell, never the LEF abstract
    opt.lefdef_config = cfg
    return opt


def missing_macros(ly: db.Layout, cells: db.Layout, top: db.Cell) -> list[str]:
    """Cells placed in the block that have no geometry from the cell GDS (empty cells)."""
    names = {c.name for c in cells.each_cell()}
    out = []
    for ci in top.each_child_cell():
        c = ly.cell(ci)
        if c.name.split("$")[0] in names and c.bbox().empty():
            out.append(c.name)
    return out


def merge(def_file: Path, tech_lef: Path, cell_lef, cells_gds: Path, out_gds: Path,
          top_name: str) -> dict:
    """Write out_gds (`cell_lef`: one LEF path or a list); returns counts for the report. Raises MergeError on an empty macro,
    a DEF component without a GDS cell, or a top cell of another name."""
    out_gds = Path(out_gds).resolve()
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    cells = read_cells(cells_gds)
    ly = db.Layout()
    ly.read(str(def_file), def_options(tech_lef, cell_lef, cells))
    tops = [c for c in ly.top_cells()]
    top = ly.cell(top_name)
    if top is None or len(tops) != 1:
        raise MergeError(f"merge {def_file}: expected one top cell {top_name}, got {[c.name for c in tops]}")
    lib_names = {c.name for c in cells.each_cell()}
    placed = {ly.cell(ci).name for ci in top.each_child_cell()}
    foreign = sorted(n for n in placed if n.startswith("obpcell__") and n not in lib_names)
    if foreign:
        raise MergeError(f"merge {def_file}: cells {foreign} placed but not in {cells_gds} "
                         "(renamed on a clash?)")
    empty = missing_macros(ly, cells, top)
    if empty:
        raise MergeError(f"merge {def_file}: cells with no geometry: {empty}")
    n_pins = sum(top.shapes(li).size() for li in (ly.find_layer(gl, PIN_DT) for gl in ROUTING.values())
                 if li is not None)
    ly.write(str(out_gds))
    return {"cells_placed": sum(1 for _ in top.each_inst()), "masters": sorted(placed & lib_names),
            "pin_shapes": n_pins}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="merge a routed DEF with the cells' GDS")
    ap.add_argument("--write-lyt", type=Path, metavar="LYT", help="only write the KLayout technology file")
    ap.add_argument("files", nargs="*", type=Path, help="DEF TECH_LEF CELL_LEF CELLS_GDS OUT_GDS")
    ap.add_argument("--top", default="obpcell_block")
    a = ap.parse_args(argv)
    if a.write_lyt:
        a.write_lyt.write_text(lyt_text())
        print(f"wrote {a.write_lyt}")
        return 0
    if len(a.files) != 5:
        ap.error("give DEF TECH_LEF CELL_LEF CELLS_GDS OUT_GDS")
    print(merge(*a.files, a.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
