"""A structural Verilog netlist that instantiates every cell of the library, for OpenSTA.

Written from the cell descriptions, so a cell added to `CELLS` is timed and power-checked
without editing a test file. Cells with an input and an output form one chain from port `a`
to port `y` (so report_checks has a path through each of them); other inputs get their own
ports; outputs off the chain (and tie outputs) drive their own ports; physical cells are
instantiated without connections.
"""
from __future__ import annotations

from dataclasses import dataclass

from obpcell import spec as specification
from obpcell.cells.library import CellSpec

TOP = "all_cells"
PERIOD_NS = specification.value("sdc.library_sta.period_ns")
INPUT_SLEW_NS = specification.value("sdc.library_sta.input_transition_ns")
LOAD_PF = specification.value("sdc.library_sta.load_pf")


@dataclass(frozen=True)
class StaNetlist:
    verilog: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    switching: frozenset[str]      # instances on the chain: they must show internal power


def _ins(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction == "INPUT"]


def _outs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction == "OUTPUT"]


CLOCK_PORT = specification.value("sdc.library_sta.clock_port")


def _chain_first(spec: CellSpec) -> list[str]:
    """The inputs, the one the chain enters first: a flip-flop's or latch's first data pin (its
    clock goes to the clock port, other pins to their own ports)."""
    ins = _ins(spec)
    if spec.sequential is None:
        return ins
    clear = spec.sequential.clear or ""
    data = [p for p in ins if p != spec.sequential.clock and p not in clear]
    return data[:1] + [p for p in ins if p not in data[:1]]


def instance_name(spec: CellSpec) -> str:
    return "u_" + spec.name.split("__", 1)[-1]


def all_cells_netlist(specs: list[CellSpec], top: str = TOP) -> StaNetlist:
    chain = [s.name for s in specs if _ins(s) and _outs(s)]
    inputs, outputs, wires, body = ["a"] if chain else [], [], [], []
    if any(s.sequential for s in specs):
        inputs.append(CLOCK_PORT)
    net = "a"
    for s in specs:
        inst = instance_name(s)
        conns = []
        for i, pin in enumerate(_chain_first(s)):
            if s.sequential and pin == s.sequential.clock:
                conns.append((pin, CLOCK_PORT))
                continue
            port = net if i == 0 else f"{inst}_{pin}"
            if i:
                inputs.append(port)
            conns.append((pin, port))
        for i, pin in enumerate(_outs(s)):
            if s.name in chain and i == 0:
                net = "y" if s.name == chain[-1] else f"{inst}_{pin}"
                (outputs if net == "y" else wires).append(net)
                conns.append((pin, net))
            else:
                outputs.append(f"{inst}_{pin}")
                conns.append((pin, f"{inst}_{pin}"))
        body.append(f"    {s.name} {inst} (" + ", ".join(f".{p}({n})" for p, n in conns) + ");")
    lines = ["// every obpcell cell, written by obpcell.characterize.sta_netlist from the cell descriptions",
             f"module {top} ({', '.join(inputs + outputs)});"]
    lines += [f"    {kind} {', '.join(names)};" for kind, names in
              (("input", inputs), ("output", outputs), ("wire", wires)) if names]
    lines += body + ["endmodule"]
    switching = frozenset(instance_name(s) for s in specs if s.name in chain)
    return StaNetlist("\n".join(lines) + "\n", tuple(inputs), tuple(outputs), switching)


def sdc(n: StaNetlist, period_ns: float = PERIOD_NS, slew_ns: float = INPUT_SLEW_NS, load_pf: float = LOAD_PF) -> str:
    """A clock on the clock port if the netlist has flip-flops or latches (else a virtual one),
    zero I/O delays, one input slew and one load on every port."""
    data = [p for p in n.inputs if p != CLOCK_PORT]
    clock = f"[get_ports {CLOCK_PORT}]" if CLOCK_PORT in n.inputs else ""
    return (f"create_clock -name vclk -period {period_ns:g} {clock}\n"
            f"set_input_delay 0 -clock vclk [get_ports {{{' '.join(data)}}}]\n"
            f"set_output_delay 0 -clock vclk [get_ports {{{' '.join(n.outputs)}}}]\n"
            f"set_input_transition {slew_ns:g} [all_inputs]\n"
            f"set_load {load_pf:g} [all_outputs]\n")
