"""Gate-level simulation of a routed gcd netlist against ORFS's RTL with Icarus.

The RTL is read where ORFS keeps it; the routed netlist's top module is renamed `gcd_gl`
(in a copy under build/) so that both can run side by side in tests/cases/gcd_tb.v.
Our cells run on lib/obpcell.v; the kit's on its own models (-DFUNCTIONAL, zero delay: the
kit's unit-delay buffers on the clock tree would race the data).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from obpcell import REPO_ROOT
from obpcell.signoff.iverilog import IverilogError, compile_and_run
from obpcell.signoff.tools import kit
from obpcell.flows.gcd.orfs import flow_home

TESTBENCH = REPO_ROOT / "tests" / "cases" / "gcd_tb.v"
OBP_MODELS = REPO_ROOT / "lib" / "obpcell.v"
_TOP = re.compile(r"^(\s*module\s+)gcd(\s*\()", re.M)


class SimError(RuntimeError):
    pass


def rtl() -> Path:
    return flow_home() / "designs" / "src" / "gcd" / "gcd.v"


def kit_models() -> list[Path]:
    v = kit().pdk_root / kit().pdk / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [v / "primitives.v", v / "sky130_fd_sc_hd.v"]


@dataclass
class SimResult:
    ok: bool
    verdict: str        # the bench's GCD_TB line, or the tool error
    log: str


def rename_top(netlist: str) -> str:
    """The gate-level text with `module gcd (` renamed `module gcd_gl (`."""
    out, n = _TOP.subn(r"\1gcd_gl\2", netlist, count=1)
    if n != 1:
        raise SimError("gate-level netlist: no `module gcd (` to rename")
    return out


def simulate(gate_level: Path | None, models: list[Path], work: Path, name: str,
             defines: tuple[str, ...] = ()) -> SimResult:
    """Run the bench on the RTL and `gate_level` (None: the RTL alone). A pass is the bench's
    "GCD_TB PASS" line."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [rtl()]
    if gate_level is None:
        defines = defines + ("GCD_TB_RTL_ONLY",)
    else:
        gl = work / f"{name}_gl.v"
        gl.write_text(rename_top(Path(gate_level).read_text()))
        sources += [*models, gl]
    sources.append(TESTBENCH)
    try:
        out = compile_and_run(sources, defines, work, name)
    except IverilogError as e:
        return SimResult(False, str(e), "")
    line = next((l for l in out.splitlines() if l.startswith("GCD_TB ")), "no GCD_TB line")
    return SimResult(line.startswith("GCD_TB PASS"), line, out)


def swap_flop_inputs(netlist: str, pin: str = "D") -> tuple[str, tuple[str, str]]:
    """Planted fault: the nets on `pin` of the first two flip-flop instances (instance names
    ending in _DFF..._) swapped. Returns the new text and the two instance names."""
    inst = re.compile(r"^\s*(\S+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    hits = []
    for m in inst.finditer(netlist):
        if "_DFF" not in m.group(2):
            continue
        c = re.search(rf"\.{pin}\(([^()]*)\)", m.group(3))
        if c:
            hits.append((m, c))
        if len(hits) == 2:
            break
    if len(hits) < 2:
        raise SimError(f"fewer than two flip-flops with a pin {pin} in the netlist")
    (m1, c1), (m2, c2) = hits
    a, b = c1.group(1), c2.group(1)
    if a == b:
        raise SimError("the two flip-flops share their input net: nothing to swap")
    # the later one first, so that the earlier offset stays valid
    s1, s2 = m1.start(3) + c1.start(1), m2.start(3) + c2.start(1)
    out = netlist[:s2] + a + netlist[s2 + len(b):]
    out = out[:s1] + b + out[s1 + len(a):]
    return out, (m1.group(2).strip(), m2.group(2).strip())
