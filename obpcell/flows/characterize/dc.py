"""DC checks of ties, fills and decaps on their R+C extracted netlists, with ngspice.

- tie: the output sits at its rail (within the specification's tie tolerance) at each corner;
- fill and decap: the current between the rails at the operating point is leakage only (below
  the specification's limit);
- decap: its capacitance between VPWR and VGND from a small-signal AC analysis at 1 MHz.
The corners are the specification's DC corners (characterisation.dc_corners).
"""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from obpcell import spec
from obpcell.flows.characterize.bench import CORNERS
from obpcell.signoff.tools import executable, kit

DC_CORNERS = spec.corner_names("characterisation.dc_corners")   # Liberty names, keys of bench.CORNERS
TIE_TOLERANCE_V = spec.value("characterisation.tie_tolerance_v")
LEAKAGE_LIMIT_A = spec.value("characterisation.fill_leakage_limit_a")
AC_FREQ_HZ = 1e6


class DcError(RuntimeError):
    pass


@dataclass(frozen=True)
class DcResult:
    cell: str
    corner: str
    kind: str                # tie, fill, decap
    v_out: float | None      # tie output (V)
    rail_v: float | None     # the rail the tie output should sit on (V)
    i_supply: float          # |current| drawn from VPWR at the operating point (A)
    c_ff: float | None       # decap capacitance (fF)

    @property
    def ok(self) -> bool:
        if abs(self.i_supply) > LEAKAGE_LIMIT_A and self.kind != "tie":
            return False
        if self.kind == "tie":
            return self.v_out is not None and abs(self.v_out - self.rail_v) < TIE_TOLERANCE_V
        if self.kind == "decap":
            return self.c_ff is not None and self.c_ff > 0
        return True


def subckt_ports(spice: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice, re.I | re.M)
    if not m:
        raise DcError(f"{cell}: no .subckt in the extracted netlist")
    return m.group(1).split()


def bench(cell: str, netlist: Path, corner: str, kind: str, out_pin: str | None) -> str:
    c = CORNERS[corner]
    lib, temp, vdd = c.models, c.temp_c, c.vdd
    ports = subckt_ports(netlist.read_text(), cell)
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes = [conn.get(p, p.lower()) for p in ports]
    lines = [f"* {kind} DC check of {cell} at {corner}",
             f".lib {kit().spice_lib} {lib}",
             f".include {netlist}",
             f".temp {temp}",
             f"Vpwr vpwr 0 DC {vdd} AC 1",
             f"X1 {' '.join(nodes)} {cell}",
             ".control", "op"]
    if out_pin:
        lines += [f"let vo = v({out_pin.lower()})", "echo RESULT_V $&vo"]
    lines += ["let isup = i(vpwr)", "echo RESULT_I $&isup"]
    if kind == "decap":
        lines += [f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}",
                  f"let cap = abs(imag(i(vpwr))) / (2 * 3.141592653589793 * {AC_FREQ_HZ:g})",
                  "echo RESULT_C $&cap"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(cell: str, netlist: Path, corner: str, kind: str, out_pin: str | None, rail: str | None,
        workdir: Path) -> DcResult:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{cell}_{corner}.sp"
    deck.write_text(bench(cell, netlist, corner, kind, out_pin))
    p = subprocess.run([executable("ngspice"), "-b", str(deck)], capture_output=True, text=True,
                       env=kit().env(), timeout=600, cwd=workdir)
    (workdir / f"{cell}_{corner}.log").write_text(p.stdout + p.stderr)
    vals = dict(re.findall(r"^RESULT_(\w)\s+(\S+)", p.stdout, re.M))
    if "I" not in vals or (out_pin and "V" not in vals) or (kind == "decap" and "C" not in vals):
        raise DcError(f"{cell} {corner}: ngspice gave no result (exit {p.returncode}, "
                      f"log {workdir / f'{cell}_{corner}.log'})")
    vdd = CORNERS[corner].vdd
    rail_v = {"VPWR": vdd, "VGND": 0.0}.get(rail) if rail else None
    c = float(vals["C"]) * 1e15 if "C" in vals else None
    if c is not None and not math.isfinite(c):
        raise DcError(f"{cell} {corner}: capacitance is not a number")
    return DcResult(cell, corner, kind, float(vals["V"]) if "V" in vals else None, rail_v,
                    abs(float(vals["I"])), c)
