"""OpenROAD pin access, per cell and orientation: can the router reach every signal pin?

One openroad run for a whole library: every cell stands alone (four sites apart) in one
R0 row and one MX row of `obpcell_site`, core origin on the site grid (x a multiple of
0.46 um, y of 4.08 um), with the routing tracks of a real block (ORFS sky130hd
make_tracks). Each signal pin gets a net of its own; drt's `pin_access` runs with met1 as
the lowest routing layer. Access points are read back from odb (`dbBlock getAccessPoints`).

Two facts of OpenROAD 26Q2 shape the run (verified):
- access points hang on the master pin, not the instance; a pin's R0 and MX sets are told
  apart only by an index the Tcl/Python API does not expose. So the run's LEF copy holds
  each macro twice, `<cell>` (placed R0) and `<cell>__MX` (placed MX), same geometry.
- `pin_access` stops with DRT-0073 "No access point for inst/pin" and commits nothing. The
  run notes the named pins, disconnects them and runs again until it succeeds.

An access point is on-grid when x lies on a vertical track (li1/met2: 0.23 + k*0.46 um)
and y on a horizontal track (met1: 0.17 + k*0.34 um), absolute; for an li1 pin reached
by an mcon these are the coordinates drt types OnGrid/OnGrid (x from the li1 tracks, y
from the met1 tracks), the cheapest access it tries first.

    python -m obpcell.signoff.pin_access TECH.lef CELLS.lef WORKDIR [cell ...]
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from obpcell import spec
from obpcell.signoff.tools import executable, kit

ORIENTS = ("R0", "MX")
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
MIN_ON_GRID = spec.value("signoff.min_access_points")     # per signal pin and orientation
SITE_NAME = "obpcell_site"
SITE_W_NM, ROW_H_NM = 460, 4080
GAP_SITES = 4                    # empty sites between neighbouring cells in a row
CORE_X0_NM, CORE_Y0_NM = 2 * SITE_W_NM, ROW_H_NM
# layer: (x offset, x pitch, y offset, y pitch) in nm, as ORFS platforms/sky130hd/make_tracks.tcl
TRACKS_NM = {"li1": (230, 460, 170, 340), "met1": (170, 340, 170, 340), "met2": (230, 460, 230, 460),
             "met3": (340, 680, 340, 680), "met4": (460, 920, 460, 920), "met5": (1700, 3400, 1700, 3400)}
ON_GRID_X_NM = (230, 460)        # vertical tracks of li1 and met2
ON_GRID_Y_NM = (170, 340)        # horizontal tracks of met1
MX_SUFFIX = "__MX"


class PinAccessError(RuntimeError):
    pass


@dataclass(frozen=True)
class AccessPoint:
    x_nm: int                    # absolute, in the block
    y_nm: int
    layer: str


@dataclass(frozen=True)
class PinAccess:
    cell: str
    orient: str
    pin: str
    points: tuple[AccessPoint, ...]
    error: str = ""              # DRT-0073 text when drt found no access point at all

    @property
    def on_grid(self) -> int:
        return sum(on_grid(p) for p in self.points)

    @property
    def ok(self) -> bool:
        return not self.error and self.on_grid >= MIN_ON_GRID

    def problem(self) -> str:
        why = self.error or f"{self.on_grid} on-grid access points of {len(self.points)}"
        return f"{self.cell} {self.orient} pin {self.pin}: {why} (need {MIN_ON_GRID} on-grid)"


def _on(v: int, offset_pitch: tuple[int, int]) -> bool:
    off, pitch = offset_pitch
    return (v - off) % pitch == 0


def on_grid(p: AccessPoint) -> bool:
    return _on(p.x_nm, ON_GRID_X_NM) and _on(p.y_nm, ON_GRID_Y_NM)


# ------------------------------------------------------------------ run-time inputs
def macro_blocks(lef: str) -> dict[str, str]:
    """MACRO name -> its text, from MACRO to END name."""
    return {m.group(1): m.group(0) for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", lef, re.M | re.S)}


def doubled_lef(lef: str, cells: list[str]) -> str:
    """The cell LEF with an MX twin of every macro in `cells` (see the module docstring)."""
    blocks = macro_blocks(lef)
    missing = [c for c in cells if c not in blocks]
    if missing:
        raise PinAccessError(f"pin access: no MACRO {', '.join(missing)} in the cell LEF")
    twins = [re.sub(rf"\b{re.escape(c)}\b", c + MX_SUFFIX, blocks[c]) for c in cells]
    return lef.replace("END LIBRARY", "\n".join(twins) + "\nEND LIBRARY")


def macro_width_nm(block: str) -> int:
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY", block, re.M)
    return round(float(m.group(1)) * 1000)


def placements(cells: list[str], widths_nm: dict[str, int]) -> list[tuple[str, str, str, int, int]]:
    """(instance, master, orient, x, y): R0 row at the core origin, MX row above it."""
    out = []
    for row, orient in enumerate(ORIENTS):
        x = CORE_X0_NM
        for i, c in enumerate(cells):
            master = c if orient == "R0" else c + MX_SUFFIX
            out.append((f"pa_{orient}_{i}", master, orient, x, CORE_Y0_NM + row * ROW_H_NM))
            x += widths_nm[c] + GAP_SITES * SITE_W_NM
    return out


def verilog(places: list[tuple[str, str, str, int, int]]) -> str:
    return "module pa_top ();\n" + "".join(f"  {m} {i} ();\n" for i, m, *_ in places) + "endmodule\n"


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def tcl_script(tech_lef: Path, cell_lef: Path, v: Path, places, core_w_nm: int, out: Path, threads: int = 1) -> str:
    core = (CORE_X0_NM, CORE_Y0_NM, CORE_X0_NM + core_w_nm, CORE_Y0_NM + len(ORIENTS) * ROW_H_NM)
    die = (0, 0, core[2] + CORE_X0_NM, core[3] + CORE_Y0_NM)
    tracks = "".join(f"make_tracks {l} -x_offset {_um(a)} -x_pitch {_um(b)} -y_offset {_um(c)} -y_pitch {_um(d)}\n"
                     for l, (a, b, c, d) in TRACKS_NM.items())
    place = "".join(f"place_one {i} {o} {x} {y}\n" for i, _, o, x, y in places)
    return f"""read_lef {tech_lef}
read_lef {cell_lef}
read_verilog {v}
link_design pa_top
initialize_floorplan -site {SITE_NAME} -die_area {{{' '.join(map(_um, die))}}} -core_area {{{' '.join(map(_um, core))}}}
{tracks}set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach row [$block getRows] {{
  puts "ROW [$row getOrient] [expr {{[[$row getBBox] xMin] * 1000 / $dbu}}] [expr {{[[$row getBBox] yMin] * 1000 / $dbu}}]"
}}
proc place_one {{name orient x_nm y_nm}} {{
  global block dbu
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation [expr {{$x_nm * $dbu / 1000}}] [expr {{$y_nm * $dbu / 1000}}]
  $inst setPlacementStatus FIRM
}}
{place}foreach inst [$block getInsts] {{
  foreach it [$inst getITerms] {{
    if {{[[$it getMTerm] getSigType] == "SIGNAL"}} {{
      $it connect [odb::dbNet_create $block "n_[$inst getName]_[[$it getMTerm] getName]"]
    }}
  }}
}}
set_thread_count {threads}
set_routing_layers -signal met1-met5
set out [open {out} w]
for {{set pass 0}} {{1}} {{incr pass}} {{
  utl::redirectStringBegin
  set failed [catch {{pin_access}} err]
  set log [utl::redirectStringEnd]
  set dropped 0
  foreach {{line inst pin}} [regexp -all -inline {{No access point for ([^/ ]+)/(\\S+) }} $log] {{
    puts $out "NOAP $inst $pin"
    [[$block findInst $inst] findITerm $pin] disconnect
    incr dropped
  }}
  if {{!$failed}} break
  if {{$dropped == 0 || $pass > 20}} {{ puts "PAFAIL $err"; puts $log; exit 1 }}
}}
foreach inst [$block getInsts] {{
  puts $out "INST [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [expr {{[lindex [$inst getLocation] 0] * 1000 / $dbu}}] [expr {{[lindex [$inst getLocation] 1] * 1000 / $dbu}}]"
  foreach it [$inst getITerms] {{ if {{[[$it getMTerm] getSigType] == "SIGNAL"}} {{ puts $out "PIN [$inst getName] [[$it getMTerm] getName]" }} }}
}}
foreach ap [$block getAccessPoints] {{
  set mp [$ap getMPin]
  if {{$mp == "NULL"}} continue
  set p [$ap getPoint]
  puts $out "AP [[[$mp getMTerm] getMaster] getName] [[$mp getMTerm] getName] [expr {{[lindex $p 0] * 1000 / $dbu}}] [expr {{[lindex $p 1] * 1000 / $dbu}}] [[$ap getLayer] getName]"
}}
close $out
puts "PADONE"
"""


# ------------------------------------------------------------------ reading the result
def parse_result(text: str) -> list[PinAccess]:
    """Per instance pin: its access points (master-relative in the run, made absolute here)."""
    insts, pins, noap, aps = {}, [], set(), {}
    for line in text.splitlines():
        f = line.split()
        if f[0] == "INST":
            insts[f[1]] = (f[2], f[3], int(f[4]), int(f[5]))
        elif f[0] == "PIN":
            pins.append((f[1], f[2]))
        elif f[0] == "NOAP":
            noap.add((f[1], f[2]))
        elif f[0] == "AP":
            aps.setdefault((f[1], f[2]), []).append((int(f[3]), int(f[4]), f[5]))
    out = []
    for inst, pin in pins:
        master, orient, x0, y0 = insts[inst]
        if pin in POWER_PINS:
            continue
        cell = master[:-len(MX_SUFFIX)] if master.endswith(MX_SUFFIX) else master
        pts = tuple(AccessPoint(x0 + x, y0 + y, l) for x, y, l in aps.get((master, pin), []))
        err = "DRT-0073 No access point" if (inst, pin) in noap else ""
        out.append(PinAccess(cell, orient, pin, () if err else pts, err))
    return out


def ordered(results: list[PinAccess], cells: list[str]) -> list[PinAccess]:
    return sorted(results, key=lambda r: (cells.index(r.cell), ORIENTS.index(r.orient)))


def run_pin_access(tech_lef: Path, cell_lef: Path, cells: list[str], workdir: Path,
                   threads: int = 1) -> list[PinAccess]:
    """Pin access of every signal pin of `cells`, R0 and MX, in one openroad run."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lef = Path(cell_lef).read_text()
    blocks = macro_blocks(lef)
    doubled = workdir / "pa_cells.lef"
    doubled.write_text(doubled_lef(lef, cells))
    widths = {c: macro_width_nm(blocks[c]) for c in cells}
    places = placements(cells, widths)
    core_w = sum(widths.values()) + len(cells) * GAP_SITES * SITE_W_NM
    v = workdir / "pa_top.v"
    v.write_text(verilog(places))
    out = workdir / "pa_result.txt"
    out.unlink(missing_ok=True)
    script = workdir / "pa.tcl"
    script.write_text(tcl_script(Path(tech_lef).resolve(), doubled, v, places, core_w, out, threads))
    p = subprocess.run([executable("openroad"), "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=workdir, env=kit().env(), timeout=600)
    log = p.stdout + p.stderr
    (workdir / "pa.log").write_text(log)
    if p.returncode != 0 or "PADONE" not in log:
        err = next((l for l in log.splitlines() if "ERROR" in l or "PAFAIL" in l or l.startswith("Error")), "")
        raise PinAccessError(f"openroad pin access: exit {p.returncode} (log {workdir / 'pa.log'}): {err}")
    check_rows(log)
    return ordered(parse_result(out.read_text()), cells)


def check_rows(log: str) -> None:
    """The rows must be R0 then MX at the core origin, or the orientations are not what we say."""
    rows = [tuple(l.split()[1:]) for l in log.splitlines() if l.startswith("ROW ")]
    want = [(o, str(CORE_X0_NM), str(CORE_Y0_NM + i * ROW_H_NM)) for i, o in enumerate(ORIENTS)]
    if rows != want:
        raise PinAccessError(f"openroad pin access: rows {rows}, expected {want}")


def problems(results: list[PinAccess]) -> list[str]:
    return [r.problem() for r in results if not r.ok]


def summary(results: list[PinAccess], cell: str) -> str:
    """`A 4/4, Y 6/6`: on-grid access points per signal pin, R0/MX; '-' without signal pins."""
    by_pin: dict[str, dict[str, int | str]] = {}
    for r in results:
        if r.cell == cell:
            by_pin.setdefault(r.pin, {})[r.orient] = "0!" if r.error else r.on_grid
    return ", ".join(f"{p} {v.get('R0', '?')}/{v.get('MX', '?')}" for p, v in by_pin.items()) or "-"


def main(argv=None) -> int:
    a = argv if argv is not None else sys.argv[1:]
    if len(a) < 3:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        return 2
    lef = Path(a[1]).read_text()
    cells = a[3:] or list(macro_blocks(lef))
    res = run_pin_access(Path(a[0]), Path(a[1]), cells, Path(a[2]))
    for r in res:
        print(f"{r.cell:24s} {r.orient} {r.pin:4s} {len(r.points):3d} APs {r.on_grid:3d} on-grid {r.error}")
    bad = problems(res)
    for b in bad:
        print("FAIL", b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
