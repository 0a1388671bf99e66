"""The test block's gate-level Verilog, generated from the cell library.

Every cell of `CELLS` that has a logic function is instantiated at least `min_copies`
times, so a cell added to the library later is routed, merged and LVS-checked in the
block without touching this file. Cells with inputs form chains: each chain starts at an
input port and passes through every such cell in turn, each chain in its own order (a
rotation and a stride through the cell list, so that different chains pair different
cells as driver and load); the chain ends at an output port. The number of passes shrinks
as the library grows (`max_gates`), so that the block stays about the same size: every
cell then appears once per chain, plus the fan-out copy. One input port
fans out to one more instance of each such cell. Cells without inputs (ties) drive output
ports. Physical cells (tap, fill, decap) are added by the
flow (tapcell, filler_placement), not here.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from obpcell.cells.library import CELLS, CellSpec

TOP = "obpcell_block"


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: tuple[tuple[str, str], ...]   # (cell pin, net)


@dataclass(frozen=True)
class Netlist:
    top: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: tuple[Instance, ...]

    def count_by_master(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for i in self.instances:
            out[i.master] = out.get(i.master, 0) + 1
        return dict(sorted(out.items()))


def logic_cells(cells: dict[str, CellSpec] | None = None) -> list[CellSpec]:
    """Cells with a logic function, in library order."""
    return [s for s in (cells or CELLS).values() if s.function]


def _inputs(s: CellSpec) -> list[str]:
    return [p.name for p in s.signal_pins if p.direction == "INPUT"]


def _outputs(s: CellSpec) -> list[str]:
    return [p.name for p in s.signal_pins if p.direction == "OUTPUT"]


def strides(n: int, chains: int) -> list[int]:
    """One step per chain through a list of n cells: the numbers below n that share no factor
    with n (so a chain visits every cell once per pass), in turn."""
    ok = [s for s in range(1, n) if math.gcd(s, n) == 1] or [1]
    return [ok[c % len(ok)] for c in range(chains)]


def chain_order(gates: list, c: int, stride: int) -> list:
    """Chain c's order: start at cell c, then every `stride`-th cell (mod the list)."""
    n = len(gates)
    return [gates[(c + k * stride) % n] for k in range(n)]


def build_netlist(cells: dict[str, CellSpec] | None = None, chains: int = 4, passes: int = 1,
                  min_copies: int = 2, fanout: bool = True, top: str = TOP,
                  max_gates: int | None = None) -> Netlist:
    """Chains of the cells with inputs, a fan-out net into one more of each, ties on
    output ports.

    Each chain passes `passes` times through the cell list, fewer if `chains x passes x
    cells` would exceed `max_gates` (never fewer than one), more if needed for every cell
    with inputs to appear at least `min_copies` times; a multi-input cell takes its extra
    inputs from earlier nets of the same chain (or the chain's input port).
    """
    specs = logic_cells(cells)
    if not specs:
        raise ValueError("block netlist: the library has no cell with a logic function")
    gates = [s for s in specs if _inputs(s)]
    ties = [s for s in specs if not _inputs(s)]
    insts: list[Instance] = []
    inputs: list[str] = []
    outputs: list[str] = []
    if gates:
        if max_gates is not None:
            passes = max(1, min(passes, max_gates // (chains * len(gates))))
        passes = max(passes, math.ceil(min_copies / chains))
        for c, stride in enumerate(strides(len(gates), chains)):
            port = f"in{c}"
            inputs.append(port)
            history = [port]
            order = chain_order(gates, c, stride)
            for p in range(passes):
                for k, s in enumerate(order):
                    ins = _inputs(s)
                    conns = [(pin, history[-1 - j] if j < len(history) else history[0])
                             for j, pin in enumerate(ins)]
                    outs = _outputs(s)
                    name = f"c{c}_p{p}_{k}_{s.name.removeprefix('obpcell__')}"
                    nets = [f"n_{name}_{o}" for o in outs]
                    insts.append(Instance(name, s.name, tuple(conns + list(zip(outs, nets)))))
                    history.append(nets[0])
            port_out = f"out{c}"
            outputs.append(port_out)
            last = insts[-1]
            insts[-1] = Instance(last.name, last.master,
                                 tuple((pin, port_out if net == history[-1] else net) for pin, net in last.pins))
    if gates and fanout:
        # one net driving an input of every cell with inputs: a multi-pin net across the block
        inputs.append("fan_in")
        for k, s in enumerate(gates):
            name = f"f{k}_{s.name.removeprefix('obpcell__')}"
            outs = _outputs(s)
            port = f"fan_out{k}"
            outputs.append(port)
            insts.append(Instance(name, s.name, tuple([(pin, "fan_in") for pin in _inputs(s)] +
                                                      [(o, port if j == 0 else f"n_{name}_{o}")
                                                       for j, o in enumerate(outs)])))
    for s in ties:
        for k in range(min_copies):
            name = f"t{k}_{s.name.removeprefix('obpcell__')}"
            out = _outputs(s)[0]
            port = f"{out.lower()}{k}_{s.name.removeprefix('obpcell__')}"
            outputs.append(port)
            insts.append(Instance(name, s.name, ((out, port),)))
    return Netlist(top, tuple(inputs), tuple(outputs), tuple(insts))


def verilog(n: Netlist) -> str:
    """Structural Verilog (no power pins: the flow connects them globally)."""
    ports = list(n.inputs) + list(n.outputs)
    lines = ["// obpcell test block, generated by obpcell/block/netlist.py from the cell library",
             f"module {n.top} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in n.inputs] + [f"  output {p};" for p in n.outputs]
    port_set = set(ports)
    wires = sorted({net for i in n.instances for _, net in i.pins} - port_set)
    lines += [f"  wire {w};" for w in wires]
    for i in n.instances:
        conns = ", ".join(f".{pin}({net})" for pin, net in i.pins)
        lines.append(f"  {i.master} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="write the block's gate-level Verilog")
    ap.add_argument("out", type=Path)
    ap.add_argument("--chains", type=int, default=4)
    ap.add_argument("--passes", type=int, default=1)
    ap.add_argument("--min-copies", type=int, default=2)
    a = ap.parse_args(argv)
    n = build_netlist(chains=a.chains, passes=a.passes, min_copies=a.min_copies)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(verilog(n))
    print(f"{a.out}: {len(n.instances)} instances {n.count_by_master()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
