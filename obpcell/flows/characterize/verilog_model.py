"""The expected outputs of the function check, from simulating the cells' Verilog models.

The extracted netlists are compared with what the Verilog view (the file users simulate)
does, not with the function string it was written from: a view that drifts from the layout
must fail. One Icarus run covers every cell: a generated test bench instantiates each
module, applies each of its 2^n input vectors (in `boolean.vectors` order) and prints

    FN <cell> <vector index> <output> <level>

where the level is what `%b` prints (0, 1, x or z).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from obpcell import spec
from obpcell.flows.characterize.boolean import vectors
from obpcell.signoff.iverilog import compile_and_run

TB_TOP = "obpcell_function_tb"
STEP_NS = 1
FULL_SWING = spec.value("characterisation.function_swing")     # an output within this fraction of VDD of its rail


@dataclass(frozen=True)
class Ports:
    """A cell's signal pins, as its Verilog module declares them."""
    cell: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


def _wire(i: int, pin: str) -> str:
    return f"c{i}_{pin}"


def testbench(cells: list[Ports]) -> str:
    """One module that drives every cell through all its input vectors, one after the other."""
    decl, inst, body = [], [], []
    for i, c in enumerate(cells):
        decl += [f"    reg {_wire(i, p)};" for p in c.inputs] + [f"    wire {_wire(i, p)};" for p in c.outputs]
        conn = ", ".join(f".{p}({_wire(i, p)})" for p in c.inputs + c.outputs)
        inst.append(f"    {c.cell} u{i} ({conn});")
        for j, vec in enumerate(vectors(list(c.inputs))):
            body += [f"        {_wire(i, p)} = 1'b{v};" for p, v in vec.items()]
            body.append(f"        #{STEP_NS};")
            body += [f'        $display("FN {c.cell} {j} {o} %b", {_wire(i, o)});' for o in c.outputs]
    return "\n".join(["`timescale 1ns / 1ps", f"module {TB_TOP};", *decl, *inst, "    initial begin",
                      *body, "        $finish;", "    end", "endmodule", ""])


_LINE = re.compile(r"^FN (\S+) (\d+) (\S+) ([01xzXZ])$", re.M)


def parse(stdout: str) -> dict[tuple[str, int, str], str]:
    """(cell, vector index, output) -> level as printed."""
    return {(c, int(j), o): v.lower() for c, j, o, v in _LINE.findall(stdout)}


def simulate(verilog: Path, cells: list[Ports], workdir: Path) -> dict[tuple[str, int, str], str]:
    """Every cell's outputs for every input vector, from one iverilog + vvp run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / f"{TB_TOP}.v"
    tb.write_text(testbench(cells))
    return parse(compile_and_run([verilog, tb], (), workdir, TB_TOP))


def _fmt(vec: dict) -> str:
    return " ".join(f"{p}={v}" for p, v in vec.items()) or "(no inputs)"


def mismatches(ports: Ports, corner: str, vdd: float, levels_v: list[tuple[dict, str, float]],
               expected: dict[tuple[str, int, str], str]) -> list[str]:
    """Simulated output levels (input vector, output, volts) of one cell at one corner against
    the Verilog model: a 1 must be within FULL_SWING of VDD of VPWR, a 0 within it of VGND; an x,
    a z or a missing Verilog result fails too."""
    index = {tuple(sorted(v.items())): j for j, v in enumerate(vectors(list(ports.inputs)))}
    bad = []
    for vec, o, got in levels_v:
        j = index.get(tuple(sorted(vec.items())))
        want = expected.get((ports.cell, j, o)) if j is not None else None
        where = f"{ports.cell} at {corner}, inputs {_fmt(vec)}: {o}"
        if want not in ("0", "1"):
            bad.append(f"{where}: the Verilog model gives {want or 'nothing'}, ngspice {got:.3f} V")
        elif (want == "1" and got < (1 - FULL_SWING) * vdd) or (want == "0" and got > FULL_SWING * vdd):
            rail = f"VPWR {vdd:g} V" if want == "1" else "VGND 0 V"
            bad.append(f"{where}: the Verilog model expects {want} ({rail}), ngspice gives {got:.3f} V")
    want_rows = sum(1 for (c, _, _) in expected if c == ports.cell)
    if len(levels_v) != want_rows:
        bad.append(f"{ports.cell} at {corner}: {len(levels_v)} simulated levels, {want_rows} Verilog results")
    return bad
