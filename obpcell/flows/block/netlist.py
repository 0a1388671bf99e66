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

Flip-flops and latches (`CellSpec.sequential`) are spliced into the chains, `flop_copies`
of each spread over different chains: the data inputs take chain nets like a logic cell's
inputs (D the previous net, then SE, SI, DE ... earlier ones), Q drives the chain onward.
Their clock (or latch enable) pins hang on a clock tree written here, the clock port into
one clock buffer that drives `clock_fanout`-sized groups of leaf buffers (so the block
needs no CTS and no Liberty timing for it); a pin of the clear expression (RESET_B) comes
from its own input port, so the flops are not held cleared by logic.

Power-clocked (CCAL) cells (`obpcell.cells.ccal.CCAL_CELLS`, no Liberty) are never taken from
`cells` (the Liberty filter drops them); with `ccal_copies` > 0 they form a chain of their
own, `ccal_copies` passes through the family from port `pc_in` to port `pc_out`, multi-input
gates taking their extra inputs from earlier nets of that chain. The flow places them in the
power-clock rows (flow/platform/obpcell/pclock.tcl).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from obpcell.cells.library import CELLS, CellSpec, liberty_cells

TOP = "obpcell_block"
CLOCK_PORT = "clk"
CLOCK_BUFFER = "obpcell__clkbuf_4"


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
    return [s for s in liberty_cells(cells).values() if s.function]


def sequential_cells(cells: dict[str, CellSpec] | None = None) -> list[CellSpec]:
    """Flip-flops and latches, in library order."""
    return [s for s in liberty_cells(cells).values() if s.sequential is not None]


def _clear_pins(s: CellSpec) -> list[str]:
    """Input pins named in the clear expression (e.g. RESET_B of "!RESET_B")."""
    if s.sequential is None or not s.sequential.clear:
        return []
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", s.sequential.clear))
    return [p for p in _inputs(s) if p in names]


def _data_pins(s: CellSpec) -> list[str]:
    """The inputs a chain drives: all of a logic cell's; a flop's but its clock and clear."""
    skip = set(_clear_pins(s)) | ({s.sequential.clock} if s.sequential is not None else set())
    return [p for p in _inputs(s) if p not in skip]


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


def flop_slots(flops: list[CellSpec], chains: int, copies: int) -> dict[int, list[CellSpec]]:
    """Chain -> the flops spliced into it: copy k of flop j goes to chain
    (j + k * chains // copies) mod chains, so the copies of one flop sit in different chains."""
    out: dict[int, list[CellSpec]] = {c: [] for c in range(chains)}
    for j, s in enumerate(flops):
        for k in range(copies):
            out[(j + k * max(1, chains // copies)) % chains].append(s)
    return out


def splice(order: list, extra: list) -> list:
    """`order` with `extra` spread evenly through it (none at the very start, so that a
    flop's D comes from logic)."""
    out = list(order)
    for i, s in enumerate(extra):
        pos = (i + 1) * len(order) // (len(extra) + 1) + i
        out.insert(max(1, pos), s)
    return out


PC_IN, PC_OUT = "pc_in", "pc_out"


def ccal_chain(specs: list[CellSpec], copies: int) -> list[Instance]:
    """`copies` passes through the power-clocked cells from port pc_in to port pc_out: every
    output drives the next gate, so every gate is placed, routed and compared by LVS."""
    insts: list[Instance] = []
    history = [PC_IN]
    for p in range(copies):
        for k, s in enumerate(specs):
            if not s.power_clocked:
                raise ValueError(f"block netlist: {s.name} is not a power-clocked cell")
            conns = [(pin, history[-1 - j] if j < len(history) else history[0])
                     for j, pin in enumerate(_inputs(s))]
            name = f"pc{p}_{k}_{s.name.removeprefix('obpcell__')}"
            outs = _outputs(s)
            insts.append(Instance(name, s.name, tuple(conns + [(o, f"n_{name}_{o}") for o in outs])))
            history.append(f"n_{name}_{outs[0]}")
    if insts:
        last = insts[-1]
        insts[-1] = Instance(last.name, last.master, tuple((pin, PC_OUT if net == history[-1] else net)
                                                            for pin, net in last.pins))
    return insts


def clock_tree(sinks: list[tuple[str, str]], buffer: CellSpec, fanout: int,
               port: str = CLOCK_PORT) -> tuple[list[Instance], dict[tuple[str, str], str]]:
    """Buffers from the clock port to every (instance, pin) of `sinks`: a root buffer, and
    below it leaf buffers of at most `fanout` sinks each (the root drives the sinks itself when
    they fit under one buffer). Returns the buffers and the net of each sink."""
    if fanout < 1:
        raise ValueError(f"block netlist: clock fan-out must be at least 1, not {fanout}")
    a = _inputs(buffer)
    y = _outputs(buffer)
    if len(a) != 1 or len(y) != 1:
        raise ValueError(f"block netlist: clock buffer {buffer.name} must have one input and one output")
    root = Instance("ck_root", buffer.name, ((a[0], port), (y[0], "ck_root_net")))
    if len(sinks) <= fanout:
        return [root], {s: "ck_root_net" for s in sinks}
    bufs, net_of = [root], {}
    for g in range(math.ceil(len(sinks) / fanout)):
        net = f"ck_leaf{g}_net"
        bufs.append(Instance(f"ck_leaf{g}", buffer.name, ((a[0], "ck_root_net"), (y[0], net))))
        net_of.update({s: net for s in sinks[g * fanout:(g + 1) * fanout]})
    return bufs, net_of


def build_netlist(cells: dict[str, CellSpec] | None = None, chains: int = 4, passes: int = 1,
                  min_copies: int = 2, fanout: bool = True, top: str = TOP,
                  max_gates: int | None = None, flop_copies: int | None = None,
                  clock_fanout: int = 8, clock_buffer: str = CLOCK_BUFFER, ccal_copies: int = 0,
                  ccal_cells: dict[str, CellSpec] | None = None) -> Netlist:
    """Chains of the cells with inputs, a fan-out net into one more of each, ties on
    output ports.

    Each chain passes `passes` times through the cell list, fewer if `chains x passes x
    cells` would exceed `max_gates` (never fewer than one), more if needed for every cell
    with inputs to appear at least `min_copies` times; a multi-input cell takes its extra
    inputs from earlier nets of the same chain (or the chain's input port).
    """
    lib = cells or CELLS
    specs = logic_cells(lib)
    flops = sequential_cells(lib) if (min_copies if flop_copies is None else flop_copies) else []
    if flops and clock_buffer not in lib:
        raise ValueError(f"block netlist: clock buffer {clock_buffer} is not in the library")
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
        slots = flop_slots(flops, chains, min_copies if flop_copies is None else flop_copies)
        for c, stride in enumerate(strides(len(gates), chains)):
            port = f"in{c}"
            inputs.append(port)
            history = [port]
            order = chain_order(gates, c, stride)
            for p in range(passes):
                # the chain's flops go into its first pass
                for k, s in enumerate(splice(order, slots[c]) if p == 0 else order):
                    ins = _data_pins(s)
                    conns = [(pin, history[-1 - j] if j < len(history) else history[0])
                             for j, pin in enumerate(ins)]
                    conns += [(pin, f"{CLOCK_PORT}_pending") for pin in
                              ([s.sequential.clock] if s.sequential is not None else [])]
                    conns += [(pin, f"rst_{pin.lower()}") for pin in _clear_pins(s)]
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
    sinks = [(i.name, pin) for i in insts for pin, net in i.pins if net == f"{CLOCK_PORT}_pending"]
    if sinks:
        bufs, net_of = clock_tree(sinks, lib[clock_buffer], clock_fanout)
        insts = [Instance(i.name, i.master, tuple((pin, net_of[(i.name, pin)] if (i.name, pin) in net_of else net)
                                                  for pin, net in i.pins)) for i in insts] + bufs
        inputs.insert(0, CLOCK_PORT)
        clears = sorted({net for i in insts for _, net in i.pins if net.startswith("rst_")})
        inputs[1:1] = clears
    for s in ties:
        for k in range(min_copies):
            name = f"t{k}_{s.name.removeprefix('obpcell__')}"
            out = _outputs(s)[0]
            port = f"{out.lower()}{k}_{s.name.removeprefix('obpcell__')}"
            outputs.append(port)
            insts.append(Instance(name, s.name, ((out, port),)))
    if ccal_copies:
        from obpcell.cells.ccal import CCAL_CELLS
        pc = [s for s in (ccal_cells or CCAL_CELLS).values() if s.function]
        insts.extend(ccal_chain(pc, ccal_copies))
        inputs.append(PC_IN)
        outputs.append(PC_OUT)
    return Netlist(top, tuple(inputs), tuple(outputs), tuple(insts))


def verilog(n: Netlist, header: str = "obpcell test block, generated by obpcell/flows/block/netlist.py "
                                          "from the cell library") -> str:
    """Structural Verilog (no power pins: the flow connects them globally)."""
    ports = list(n.inputs) + list(n.outputs)
    lines = [f"// {header}",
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
