"""ngspice simulation of block B: scan flops launching into two levels of CCAL gates, captured
by scan flops, on a 2N2P power-clock generator, compared with the Verilog model of the same
block. Corner and frequency: the specification's (`ccal.block_b_corner`,
`ccal.block_b_frequency_hz`).

What is simulated: the block's netlist, either composed from the cells' own netlists
following the block's gate-level Verilog (`composed_block`) or Magic's extraction of the
routed block (`extracted_block`; `extract_block_c` extracts it with capacitances). Nothing is
found by name: the flops are the instances with CLK, D, SE, SI and Q pins; the scan chain is
followed from the SI net that no flop drives, through Q -> SI; the launch flops are those on
the first chain flop's clock net, the capture flops the others (clocked through the
inverter). So the same code reads a Verilog netlist and an extracted one whose nets are
named by Magic.

Timing (t mod T; VPC = V/2 + V/2 sin(wt), peak at T/4, minimum at 3T/4; the generator of
`pcg.py`): CLK is an ideal pulse locked to the generator's time base, rising at the launch
phase (default 3T/4, the VPC minimum) and falling at the capture phase (default T/4, the
VPC peak, where the CCAL outputs are at full rail: ../shared/notes/ccal-study.md, sections 6,
9, 10). Vector k reaches the launch flops' D half a period before its launch edge, the CCAL
gates evaluate it in the next evaluation half, the capture flops take it at the next capture
edge, and their Q is sampled a tenth of a period later. Functional mode: SE = 0, SI = 0.

Pass marks: every captured bit equals the Verilog model's (iverilog on the block's Verilog
with the cells' Verilog views) for the same vectors, every capture flop's D (a CCAL output)
within `bench.PEAK_MARGIN_V` of its rail at the capture edge, and VPC/VPCB swinging rail to
rail in the block session (the generator's `LockTolerance.swing_rel`).
"""
from __future__ import annotations

import dataclasses
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec
from obpcell.flows.block.lvs_netlist import VInstance, cell_subckts, parse_verilog, subckt_ports
from obpcell.flows.ccal import bench, pcg

FLOP_PINS = ("CLK", "D", "SE", "SI", "Q")
# the power pins of the cells and the block net each one is tied to in a composed netlist
POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND", "VPC": "VPC", "VPCB": "VPCB"}
CLK_EDGE_S = 0.2e-9          # ideal CLK edges
SAMPLE_AFTER = 0.1           # Q sampled this fraction of T after its capture edge
DEFAULT_F_HZ = spec.value("ccal.block_b_frequency_hz")
DEFAULT_CORNER = spec.corner_name("ccal.block_b_corner")
FAULT_KIND = "swap_clocks"   # the planted fault of the stage (with_fault)
FAULT_MEASURED = 2           # its vectors: all zeros, all ones


class BlockSimError(RuntimeError):
    pass


# ------------------------------------------------------------------ netlists
@dataclass(frozen=True)
class Block:
    """A block as cell instances: `instances` (conns keyed by the master's pins), the
    masters' port orders, the cells' subcircuits (SPICE text to include) and any other
    top-level element (Magic's wire capacitances), tokenised."""
    name: str
    instances: tuple[VInstance, ...]
    ports_of: dict[str, list[str]]
    subckts: str
    extra: tuple[tuple[str, ...], ...] = ()
    source: str = ""


def composed_block(verilog_text: str, top: str, netlist_dir: Path) -> Block:
    """The block's gate-level Verilog with every cell's own netlist (<netlist_dir>/<cell>.spice:
    the R+C netlists of `make cells`); power pins, absent from the Verilog, tied by
    `POWER_PINS`."""
    mod = parse_verilog(verilog_text, top)
    texts, ports_of = cell_subckts((i.master for i in mod.instances), netlist_dir, top, BlockSimError, "netlist")
    insts = []
    for i in mod.instances:
        conns = dict(i.conns)
        for pin in ports_of[i.master]:
            if pin not in conns:
                if pin not in POWER_PINS:
                    raise BlockSimError(f"{top}: instance {i.name} ({i.master}) pin {pin} is not connected")
                conns[pin] = POWER_PINS[pin]
        insts.append(VInstance(i.master, i.name, conns))
    return Block(top, tuple(insts), ports_of, "\n".join(texts), (), f"composed: Verilog + {netlist_dir}")


def _joined(text: str) -> list[str]:
    return re.sub(r"\n\+", " ", text).splitlines()


def extracted_block(spice_text: str, top: str, source: str = "") -> Block:
    """Magic's hierarchical extraction: the cells' subcircuits, then `.subckt top`, whose X
    lines are read into instances (ports from the cell subcircuits of the same file) and whose
    other elements are kept as they are."""
    lines = _joined(spice_text)
    start = next((k for k, l in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(top)}\s", l, re.I)), None)
    if start is None:
        raise BlockSimError(f"no .subckt {top} in the extracted netlist {source}")
    end = next((k for k in range(start, len(lines)) if re.match(r"^\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise BlockSimError(f"{top}: .subckt without .ends in {source}")
    rest = "\n".join(lines[:start] + lines[end + 1:]) + "\n"
    ports_of = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", rest, re.I | re.M)}
    insts, extra = [], []
    for l in lines[start + 1:end]:
        f = l.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0][0].upper() == "X":
            master = f[-1]
            if master not in ports_of:
                raise BlockSimError(f"{top}: instance {f[0]} of {master}, which has no subcircuit in {source}")
            nets = f[1:-1]
            if len(nets) != len(ports_of[master]):
                raise BlockSimError(f"{top}: instance {f[0]} ({master}) has {len(nets)} nets for "
                                    f"{len(ports_of[master])} ports")
            insts.append(VInstance(master, f[0][1:], dict(zip(ports_of[master], nets))))
        else:
            extra.append(tuple(f))
    return Block(top, tuple(insts), ports_of, rest, tuple(extra), f"extracted: {source}")


@dataclass(frozen=True)
class Roles:
    """What the bench needs to know of the block, found from its connections."""
    chain: tuple[VInstance, ...]          # scan order, si -> so
    launch: tuple[VInstance, ...]
    capture: tuple[VInstance, ...]
    clock: str
    se: str
    si: str
    so: str

    @property
    def data_nets(self) -> list[str]:
        return [f.conns["D"] for f in self.launch]


def is_flop(block: Block, i: VInstance) -> bool:
    return all(p in block.ports_of[i.master] for p in FLOP_PINS)


def roles(block: Block) -> Roles:
    """Scan chain, launch and capture flops; raises naming what does not fit."""
    flops = [i for i in block.instances if is_flop(block, i)]
    if not flops:
        raise BlockSimError(f"{block.name}: no scan flop (instance with pins {', '.join(FLOP_PINS)})")
    by_si: dict[str, list[VInstance]] = {}
    for f in flops:
        by_si.setdefault(f.conns["SI"], []).append(f)
    qs = {f.conns["Q"] for f in flops}
    heads = [f for f in flops if f.conns["SI"] not in qs]
    if len(heads) != 1:
        raise BlockSimError(f"{block.name}: the scan chain must start at one flop whose SI no flop drives; "
                            f"found {len(heads)}: {', '.join(f.name for f in heads) or 'none'}")
    chain = [heads[0]]
    while True:
        nxt = by_si.get(chain[-1].conns["Q"], [])
        if len(nxt) > 1:
            raise BlockSimError(f"{block.name}: Q of {chain[-1].name} feeds the SI of {len(nxt)} flops")
        if not nxt:
            break
        chain.append(nxt[0])
        if len(chain) > len(flops):
            raise BlockSimError(f"{block.name}: the scan chain loops")
    missing = sorted(set(f.name for f in flops) - set(f.name for f in chain))
    if missing:
        raise BlockSimError(f"{block.name}: flops off the scan chain: {', '.join(missing)}")
    launch = tuple(f for f in chain if f.conns["CLK"] == chain[0].conns["CLK"])
    capture = tuple(f for f in chain if f.conns["CLK"] != chain[0].conns["CLK"])
    ses = {f.conns["SE"] for f in chain}
    if not capture or len(ses) != 1:
        raise BlockSimError(f"{block.name}: need launch flops on one clock, capture flops on another and one SE "
                            f"net; found {len(launch)} / {len(capture)} flops, SE nets {sorted(ses)}")
    (root_l, inv_l), (root_c, inv_c) = (clock_root(block, launch[0].conns["CLK"]),
                                        clock_root(block, capture[0].conns["CLK"]))
    if root_l != root_c or inv_l == inv_c:
        raise BlockSimError(f"{block.name}: launch and capture clocks must come from one net, one of them inverted; "
                            f"launch from {root_l} ({inv_l} inversions), capture from {root_c} ({inv_c})")
    return Roles(tuple(chain), launch, capture, root_l, ses.pop(), chain[0].conns["SI"], chain[-1].conns["Q"])


def clock_root(block: Block, net: str) -> tuple[str, int]:
    """Follow a clock net back through the buffers and inverters that drive it (cells with one
    input A and an output X or Y) to the net nothing drives: (that net, inversions on the way)."""
    inv = 0
    for _ in range(len(block.instances) + 1):
        drv = [i for i in block.instances for out in ("X", "Y")
               if i.conns.get(out) == net and "A" in i.conns and "VPC" not in block.ports_of[i.master]]
        if not drv:
            return net, inv % 2
        if len(drv) > 1:
            raise BlockSimError(f"{block.name}: clock net {net} has {len(drv)} drivers")
        inv += "Y" in drv[0].conns and drv[0].conns["Y"] == net
        net = drv[0].conns["A"]
    raise BlockSimError(f"{block.name}: clock net {net} loops")


def _node(net: str) -> str:
    return "b_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def node_map(block: Block, fixed: dict[str, str]) -> dict[str, str]:
    """Every net of the block to a deck node: `fixed` for the ones the bench drives, a
    sanitised name (Magic's `inst/pin`, `a_12_34#` are not ngspice expression names) for the
    rest; refuses two nets that would share a node."""
    nets = {n for i in block.instances for n in i.conns.values()}
    for e in block.extra:
        if e[0][0].upper() in "CR":
            nets.update(e[1:3])
    out, seen = {}, {}
    for n in sorted(nets):
        node = fixed.get(n, "0" if n in ("0", "GND", "VSUBS") else _node(n))
        if node in seen and node != "0" and seen[node] != n and n not in fixed:
            raise BlockSimError(f"{block.name}: nets {seen[node]} and {n} both map to node {node}")
        seen.setdefault(node, n)
        out[n] = node
    return out


def flat_lines(block: Block, nodes: dict[str, str], prefix: str = "") -> list[str]:
    """The block's instances and top-level elements at the deck's top level."""
    out = []
    for i in block.instances:
        nets = [nodes[i.conns[p]] for p in block.ports_of[i.master]]
        out.append(f"X{prefix}{re.sub(r'[^A-Za-z0-9_]', '_', i.name)} {' '.join(nets)} {i.master}")
    for k, e in enumerate(block.extra):
        kind = e[0][0].upper()
        if kind in "CR" and len(e) >= 4:
            out.append(f"{kind}{prefix}x{k} {nodes[e[1]]} {nodes[e[2]]} {' '.join(e[3:])}")
        else:
            raise BlockSimError(f"{block.name}: cannot place top-level element {' '.join(e)[:60]}")
    return out


# ------------------------------------------------------------------ stimulus and schedule
def vectors(width: int, count: int) -> list[int]:
    """Data words: all zeros, all ones, then a 16-bit Fibonacci LFSR's states (deterministic,
    every bit both values and most bits changing from word to word)."""
    out = [0, (1 << width) - 1]
    s = 0xACE1
    while len(out) < count:
        bit = (s ^ (s >> 2) ^ (s >> 3) ^ (s >> 5)) & 1
        s = (s >> 1) | (bit << 15)
        out.append(s & ((1 << width) - 1))
    return out[:count]


def schedule_words(width: int, warmup: int, measured: int) -> list[int]:
    """Warm-up words, then the measured ones starting with all zeros and all ones."""
    allw = vectors(width, warmup + measured)
    return allw[measured:] + allw[:measured]


def bits(word: int, width: int) -> list[int]:
    return [(word >> i) & 1 for i in range(width)]


@dataclass(frozen=True)
class Schedule:
    """Edges in absolute time for vectors 0 .. n-1: vector k is launched at (k + launch)T and
    captured at the first capture-phase instant after it."""
    f_hz: float
    n: int
    launch: float = 0.75
    capture: float = 0.25

    @property
    def period_s(self) -> float:
        return 1.0 / self.f_hz

    @property
    def high_s(self) -> float:
        """CLK high from the launch edge to the capture edge."""
        d = (self.capture - self.launch) % 1.0
        return (d if d > 0 else 1.0) * self.period_s

    def t_launch(self, k: int) -> float:
        return (k + self.launch) * self.period_s

    def t_capture(self, k: int) -> float:
        return self.t_launch(k) + self.high_s

    def t_sample(self, k: int) -> float:
        return self.t_capture(k) + SAMPLE_AFTER * self.period_s

    @property
    def stop_s(self) -> float:
        return max(self.t_sample(self.n - 1), self.t_launch(self.n)) + 0.05 * self.period_s

    def clock_line(self, node: str, vdd: float) -> str:
        T = self.period_s
        td = self.t_launch(0) - CLK_EDGE_S / 2
        return (f"VCLK_{node} {node} 0 PULSE(0 {vdd:g} {bench._t(td)} {bench._t(CLK_EDGE_S)} {bench._t(CLK_EDGE_S)} "
                f"{bench._t(self.high_s - CLK_EDGE_S)} {bench._t(T)})")

    def data_lines(self, node: str, values: list[int], vdd: float) -> list[str]:
        """values[k] at the node from half a period before launch edge k (values[0] from 0)."""
        off = (self.launch - 0.25) * self.period_s
        return bench._pwl(node, f"d_{node}", list(values), vdd, self.period_s, off)

    def window(self, k: int) -> tuple[float, float]:
        """Energy window of cycle k: launch edge k to launch edge k+1."""
        return self.t_launch(k), self.t_launch(k + 1)


# ------------------------------------------------------------------ the Verilog model
def verilog_block(verilog_text: str, top: str) -> Block:
    """The block's Verilog as a Block without netlists (pins: those the Verilog connects), to
    find its scan chain the same way as in a SPICE netlist."""
    mod = parse_verilog(verilog_text, top)
    ports_of: dict[str, list[str]] = {}
    for i in mod.instances:
        ports_of.setdefault(i.master, [])
        ports_of[i.master] += [p for p in i.conns if p not in ports_of[i.master]]
    return Block(top, tuple(mod.instances), ports_of, "", (), "verilog")


_DECL = re.compile(r"\b(input|output|inout)\b\s*(\[[^\]]*\])?\s*([^;]+);")


def port_decls(verilog_text: str, top: str) -> list[tuple[str, str, str]]:
    """(direction, range or '', name) of every port declaration of module `top`."""
    m = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule", verilog_text, re.S | re.M)
    if not m:
        raise BlockSimError(f"no module {top} in the Verilog")
    out = []
    for d, rng, names in _DECL.findall(m.group(1)):
        out += [(d, rng or "", n.strip()) for n in names.split(",") if n.strip()]
    return out


def _vref(net: str, buses: set[str]) -> str:
    """A Verilog reference to a net: a bit of a declared bus as it is, other names escaped if
    they need it."""
    base = net.split("[")[0]
    if base in buses or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", net):
        return net
    return f"\\{net} "


def testbench(verilog_text: str, top: str, r: Roles, words: list[int]) -> str:
    """Icarus test bench: the same schedule as the SPICE bench in units of 100 (launch at 75,
    capture at 125, data half a period before the launch), SE = SI = 0; prints the capture flops'
    Q in scan order after every capture edge."""
    decls = port_decls(verilog_text, top)
    buses = {n for _, rng, n in decls if rng}
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for d, rng, n in decls:
        lines.append(f"  {'reg' if d == 'input' else 'wire'} {rng} {_vref(n, buses)};")
    lines.append(f"  {top} dut ({', '.join(f'.{n}({_vref(n, buses)})' for _, _, n in decls)});")
    q = ", ".join(f"dut.{f.name}.Q" for f in r.capture)
    fmt = " ".join("%b" for _ in r.capture)
    lines += ["  initial begin"]
    lines += [f"    {_vref(n, buses)} = 0;" for d, _, n in decls if d == "input"]
    width = len(r.launch)
    for k, w in enumerate(words):
        lines += [f"    {_vref(net, buses)} = 1'b{b};" for net, b in zip(r.data_nets, bits(w, width))]
        lines += [f"    #{50 if k == 0 else 25} {_vref(r.clock, buses)} = 1;",
                  f"    #50 {_vref(r.clock, buses)} = 0;",
                  f"    #10 $display(\"CAP {k} {fmt}\", {q});", "    #15;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model_captures(verilog: Path, top: str, words: list[int], views: list[Path], workdir: Path) -> list[list[int]]:
    """Per vector, the capture flops' Q (scan order) after its capture edge, from iverilog on the
    block's Verilog and the cells' Verilog views."""
    from obpcell.signoff.iverilog import compile_and_run
    text = Path(verilog).read_text()
    r = roles(verilog_block(text, top))
    tb = Path(workdir) / "tb_block.v"
    tb.parent.mkdir(parents=True, exist_ok=True)
    tb.write_text(testbench(text, top, r, words))
    out = compile_and_run([tb, Path(verilog), *views], (), workdir, "block_model")
    caps: dict[int, list[int]] = {}
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == "CAP":
            caps[int(f[1])] = [int(x) if x in "01" else -1 for x in f[2:]]
    if sorted(caps) != list(range(len(words))):
        raise BlockSimError(f"{top}: the Verilog model printed {len(caps)} of {len(words)} captures "
                            f"(log {Path(workdir) / 'block_model.sim.log'})")
    return [caps[k] for k in range(len(words))]


# ------------------------------------------------------------------ the SPICE bench
def ccal_instances(block: Block) -> list[VInstance]:
    return [i for i in block.instances if "VPC" in block.ports_of[i.master]]


def logic_inputs(master: str) -> list[str]:
    """A cell's logic inputs: the ports of its hand-written schematic less power pins and Y (an
    extracted subcircuit also has internal nets as ports, e.g. VP and VN: never to be driven)."""
    from obpcell import REPO_ROOT
    path = REPO_ROOT / "schematics" / f"{master}.spice"
    if not path.is_file():
        raise BlockSimError(f"no schematic for {master} at {path}")
    return [p for p in subckt_ports(path.read_text(), master) if p not in POWER_PINS and p != "Y"]


def calibration_lines(block: Block, subckt_file: Path, vdd: float) -> tuple[str, ...]:
    """The load the generator is calibrated with: the block's CCAL gates on nodes vpc/vpcb, wired
    to each other as in the block, every input a flop drives held at 0 V (the gates' own
    capacitances and the charge they draw; the flops and wires are not on the clocks)."""
    gates = ccal_instances(block)
    outs = {i.conns["Y"] for i in gates}
    fixed = {"VPC": "vpc", "VPCB": "vpcb", "VPWR": "cal_vdd", "VGND": "0"}
    lines = [f".include {Path(subckt_file).resolve()}", f"Vcal_vdd cal_vdd 0 {vdd:g}"]
    held = sorted({i.conns[p] for i in gates for p in logic_inputs(i.master) if i.conns[p] not in outs})
    lines += [f"Vcal_{k} cal_in{k} 0 0" for k in range(len(held))]
    fixed.update({n: f"cal_in{k}" for k, n in enumerate(held)})
    sub = Block(block.name, tuple(gates), block.ports_of, "")
    nodes = node_map(sub, fixed)
    return tuple(lines + flat_lines(sub, {n: (v if n in fixed else "cal_" + v) for n, v in nodes.items()}, "cal_"))


@dataclass
class SimSetup:
    corner: str = DEFAULT_CORNER
    f_hz: float = DEFAULT_F_HZ
    measured: int = 5            # vectors compared with the model
    launch: float = 0.75
    capture: float = 0.25
    steps_per_period: int = 200   # max step T/200 (the generator's own figures use T/1000)
    # the tank: the 16 gates bend the default tank's sine (pcg.DEFAULT_C_E_F, 200 fF: THD 15.4 %;
    # 400 fF 10.1 %, 1600 fF 3.2 %, calibrated with them attached; 3200 fF 1.9 %), so the block's
    # generator has a larger one (C_E is sized for its load, as L is); tried in turn
    c_e_ladder_f: tuple[float, ...] = (3200e-15, 6400e-15)
    first: int = 1                # vectors before the first compared one


def block_deck(block: Block, r: Roles, sched: Schedule, words: list[int], setup: SimSetup, fet_lib: Path,
               subckt_file: Path, design, first: int) -> str:
    """The block on its generator (`design`; None: ideal sinusoids), CLK, data, SE = SI = 0,
    VPWR; measurements: capture Q at every sample, capture D at every capture edge, VPC/VPCB
    extremes, per-cycle energies of VPWR, of the block's VPC/VPCB pins, of the generator's DC
    supply and time base, from vector `first` on."""
    from obpcell.flows.characterize.bench import CORNERS
    c = CORNERS[setup.corner]
    vdd, T = c.vdd, sched.period_s
    fixed = {"VPWR": "vpwr", "VGND": "0", "VPC": "bvpc", "VPCB": "bvpcb", r.clock: "clk", r.se: "se", r.si: "si"}
    fixed.update({n: f"d{k}" for k, n in enumerate(r.data_nets)})
    nodes = node_map(block, fixed)
    lines = [f"* block {block.name} ({block.source}), {c.name}, {setup.f_hz / 1e3:g} kHz, "
             f"launch {sched.launch:g} T, capture {sched.capture:g} T",
             f".lib {fet_lib} {c.models}", f".include {subckt_file}", f".temp {c.temp_c:g}", pcg.SPICE_OPTIONS,
             f"Vvpwr vpwr 0 {vdd:g}", "Vse se 0 0", "Vsi si 0 0", sched.clock_line("clk", vdd)]
    if design is None:
        lines += [f"Vgpc gpc 0 SIN({vdd / 2:g} {vdd / 2:g} {setup.f_hz:g})",
                  f"Vgpcb gpcb 0 SIN({vdd / 2:g} {-vdd / 2:g} {setup.f_hz:g})"]
    else:
        lines += pcg.spice_lines(design, vpc="gpc", vpcb="gpcb", supply="pcgs")
    lines += ["Vam_pc gpc bvpc 0", "Vam_pcb gpcb bvpcb 0"]
    width = len(r.launch)
    for k in range(width):
        lines += sched.data_lines(f"d{k}", [bits(w, width)[k] for w in words], vdd)
    lines += flat_lines(block, nodes)
    lets = ["let p_vpwr = -v(vpwr)*i(vvpwr)", "let p_pins = v(bvpc)*i(vam_pc) + v(bvpcb)*i(vam_pcb)"]
    if design is not None:
        lets += [f"let p_gen = {pcg.dc_energy_expr('pcgs')}", f"let p_tb = {pcg.timebase_energy_expr('gpc')}"]
    meas = []
    n = len(words)
    for k in range(first, n):
        for i, f in enumerate(r.capture):
            meas.append(f"meas tran q_{k}_{i} find v({nodes[f.conns['Q']]}) at={bench._t(sched.t_sample(k))}")
            meas.append(f"meas tran d_{k}_{i} find v({nodes[f.conns['D']]}) at={bench._t(sched.t_capture(k) - CLK_EDGE_S)}")
        a, b = sched.window(k)
        for name in ("vpwr", "pins") + (("gen", "tb") if design is not None else ()):
            meas.append(f"meas tran e{name}_{k} integ p_{name} from={bench._t(a)} to={bench._t(b)}")
    a, b = sched.t_launch(first), sched.t_launch(n)
    for v in ("bvpc", "bvpcb"):
        meas += [f"meas tran {v}_max max v({v}) from={bench._t(a)} to={bench._t(b)}",
                 f"meas tran {v}_min min v({v}) from={bench._t(a)} to={bench._t(b)}"]
    if design is not None:
        # the generator's lock figures with the block on it (as pcg.measure takes them)
        nper = n - first
        lets.append("let vsum = v(bvpc) + v(bvpcb)")
        td, mid = a + T / 8, f"v(bvpc)={vdd / 2:g}"
        meas += [f"meas tran smin min vsum from={bench._t(a)} to={bench._t(b)}",
                 f"meas tran smax max vsum from={bench._t(a)} to={bench._t(b)}",
                 f"meas tran tc1 when {mid} rise=1 td={bench._t(td)}",
                 f"meas tran tc2 when {mid} rise={nper} td={bench._t(td)}",
                 f"meas tran tcx when {mid} rise={nper + 1} td={bench._t(td)}",
                 f"meas tran tf1 when {mid} fall=1 td={bench._t(td)}",
                 f"fourier {setup.f_hz:.9g} v(bvpc) v(bvpcb)"]
    step = T / setup.steps_per_period
    lines += [f".tran {bench._t(step / 10)} {bench._t(sched.stop_s)} 0 {bench._t(step)} uic",
              ".control", "set num_threads=1", "run"] + lets + meas + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def log(msg: str) -> None:
    print(f"[block-b-sim {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def simulate_with_log(deck: str, work: Path, label: str) -> tuple[dict[str, float], float, str]:
    m, wall = bench.simulate_deck(deck, work, label, timeout_s=3600)
    return m, wall, (Path(work).resolve() / label / f"{label}.log").read_text()


def session_lock(design, m: dict[str, float], log_text: str, sched: Schedule, first: int, n: int) -> tuple[list[str], dict]:
    """`pcg.lock_problems` on the block session's own figures (the real block on the generator):
    frequency, swing, THD, VPC + VPCB. Not the stationary energy per period: with the block on it,
    each period's energy follows the data (that check was made in the calibration)."""
    T = sched.period_s
    nper = n - first
    f_meas, probs = 0.0, []
    if "tc1" in m and "tc2" in m and m["tc2"] > m["tc1"]:
        f_meas = (nper - 1) / (m["tc2"] - m["tc1"])
        if "tcx" in m:
            probs.append("VPC rises through mid-rail more than once per period")
    thd = {k.lower(): float(v) for k, v in pcg._THD.findall(log_text)}
    peak = math.nan
    if "tc1" in m and "tf1" in m:
        r, f = m["tc1"], m["tf1"]
        peak = (((r + f) / 2 if f > r else (r + f) / 2 + T / 2) / T) % 1.0
    meas = pcg.PcgMeasurement(
        energies_j=[1.0], vpc_min=m.get("bvpc_min", math.nan), vpc_max=m.get("bvpc_max", math.nan),
        vpcb_min=m.get("bvpcb_min", math.nan), vpcb_max=m.get("bvpcb_max", math.nan), f_meas_hz=f_meas,
        thd_vpc_pct=thd.get("v(bvpc)", math.nan), thd_vpcb_pct=thd.get("v(bvpcb)", math.nan),
        comp_err_v=max(abs(m.get("smin", math.nan) - design.vdd), abs(m.get("smax", math.nan) - design.vdd)),
        peak_phase=peak, settle_periods=0, problems=probs)
    figures = {"f_meas_hz": f_meas, "thd_vpc_pct": meas.thd_vpc_pct, "thd_vpcb_pct": meas.thd_vpcb_pct,
               "comp_err_v": meas.comp_err_v, "vpc_peak_phase": peak}
    return pcg.lock_problems(design, meas), figures


def design_for(block: Block, setup: SimSetup, subckt_file: Path, work: Path):
    """The 2N2P generator calibrated and locked with the block's CCAL gates attached
    (`calibration_lines`), the first tank of `setup.c_e_ladder_f` that locks (the CCAL runs'
    `design_generator`); raises naming why none did. The block session checks the lock again with
    the whole block on it (`session_lock`)."""
    from obpcell.flows.ccal import run as ccal_run
    from obpcell.flows.characterize.bench import CORNERS
    lines = calibration_lines(block, subckt_file, CORNERS[setup.corner].vdd)
    got = ccal_run.design_generator(setup.corner, setup.f_hz, None, work, lines=lines, tag=block.name,
                                    ladder=setup.c_e_ladder_f)
    if "design" not in got:
        raise BlockSimError(f"{block.name}: no 2N2P generator locks with its CCAL gates attached: {got['error']}")
    return got["design"]


def judge(m: dict[str, float], expected: list[list[int]], first: int, n_cap: int, vdd: float) -> dict:
    """Captured bits against the model, the capture flops' D at the capture edge against its rail."""
    def get(key: str) -> float:
        if key not in m:
            raise BlockSimError(f"no measurement {key} (the transient ended early?)")
        return m[key]
    rows, mismatches, swing = [], [], []
    for k in range(first, len(expected)):
        q = [get(f"q_{k}_{i}") for i in range(n_cap)]
        d = [get(f"d_{k}_{i}") for i in range(n_cap)]
        got = [int(x > vdd / 2) for x in q]
        for i in range(n_cap):
            e = expected[k][i]
            if got[i] != e:
                mismatches.append(f"vector {k}, capture flop {i}: Q {q[i]:.3f} V, model {e}")
            rail = vdd if e else 0.0
            if abs(d[i] - rail) > bench.PEAK_MARGIN_V:
                swing.append(f"vector {k}, capture flop {i}: D {d[i]:.3f} V at the capture edge, expected {e} "
                             f"within {bench.PEAK_MARGIN_V:g} V of {rail:g} V")
        rows.append({"vector": k, "expected": expected[k], "captured": got, "q_v": q, "d_v": d})
    worst_d = max((abs(r["d_v"][i] - (vdd if r["expected"][i] else 0.0)) for r in rows for i in range(n_cap)),
                  default=math.nan)
    return {"rows": rows, "mismatches": mismatches, "swing_failures": swing, "worst_d_from_rail_v": worst_d}


def mean_fj(m: dict[str, float], name: str, ks) -> float:
    vals = [m[f"e{name}_{k}"] * 1e15 for k in ks if f"e{name}_{k}" in m]
    return sum(vals) / len(vals) if vals else math.nan


def simulate_block(block: Block, verilog: Path, top: str, setup: SimSetup, work: Path, views: list[Path],
                   design=None, label: str = "block") -> dict:
    """The whole bench: roles, the generator (calibrated here unless `design` is given), the model's
    captures, one ngspice session, the verdict."""
    from obpcell.flows.characterize.bench import CORNERS
    from obpcell.flows.characterize.models import write_fet_lib
    t0 = time.perf_counter()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    r = roles(block)
    vr = roles(verilog_block(Path(verilog).read_text(), top))
    if (len(r.launch), len(r.capture)) != (len(vr.launch), len(vr.capture)):
        raise BlockSimError(f"{block.name}: {len(r.launch)} launch / {len(r.capture)} capture flops in the netlist, "
                            f"{len(vr.launch)} / {len(vr.capture)} in the Verilog")
    vdd = CORNERS[setup.corner].vdd
    fet_lib = write_fet_lib(work / "models")
    subckt_file = work / f"{label}_cells.spice"
    subckt_file.write_text(block.subckts)
    t_cal = time.perf_counter()
    if design is None:
        log(f"{label}: calibrating the 2N2P generator with {len(ccal_instances(block))} CCAL gates attached")
        design = design_for(block, setup, subckt_file, work)
    cal_s = time.perf_counter() - t_cal
    first = setup.first
    words = schedule_words(len(r.launch), first, setup.measured)
    expected = model_captures(Path(verilog), top, words, views, work / "model")
    sched = Schedule(setup.f_hz, len(words), setup.launch, setup.capture)
    log(f"{label}: ngspice, {len(block.instances)} instances, {len(words)} vectors ({first} warm-up), "
        f"{sched.stop_s * 1e6:.1f} us")
    deck = block_deck(block, r, sched, words, setup, fet_lib, subckt_file, design, first)
    m, wall, log_text = simulate_with_log(deck, work, label)
    res = judge(m, expected, first, len(r.capture), vdd)
    # every compared cycle with a whole window (the generator's own DC energy per period had not
    # settled to its 0.05 fJ tolerance before `design.settle_periods`: that figure is indicative)
    ks = range(first, len(words) - 1)
    lock, lock_fig = session_lock(design, m, log_text, sched, first, len(words))
    tol = pcg.TOLERANCE.swing_rel * vdd
    swing = {k: m.get(k, math.nan) for k in ("bvpc_max", "bvpc_min", "bvpcb_max", "bvpcb_min")}
    clocks_ok = all(abs(swing[f"{v}_max"] - vdd) <= tol and abs(swing[f"{v}_min"]) <= tol for v in ("bvpc", "bvpcb"))
    res.update({
        "label": label, "block": block.name, "source": block.source, "corner": setup.corner, "f_hz": setup.f_hz,
        "launch_phase": setup.launch, "capture_phase": setup.capture, "instances": len(block.instances),
        "ccal_gates": len(ccal_instances(block)), "launch_flops": len(r.launch), "capture_flops": len(r.capture),
        "scan_chain": [f.name for f in r.chain], "words": words, "first_measured": first,
        "generator": {"c_e_f": design.c_e_f, "l_h": design.l_h, "settle_periods": design.settle_periods,
                      "label": design.label()},
        "clock_swing_v": swing, "clocks_ok": clocks_ok, "lock_problems": lock, "lock_figures": lock_fig,
        "energy_cycles": list(ks),
        "energy_fj_per_cycle": {n: mean_fj(m, n, ks) for n in ("vpwr", "pins", "gen", "tb")},
        "ngspice_s": round(wall, 1), "calibration_s": round(cal_s, 1), "total_s": round(time.perf_counter() - t0, 1)})
    res["ok"] = not res["mismatches"] and not res["swing_failures"] and clocks_ok and not lock
    return res


# ------------------------------------------------------------------ the timing recipe (a slice)
FLOP = "obpcell__sdfxtp_1"
SLICE_GATES = (("obpcell__ccal_xor2_1", "A^B"), ("obpcell__ccal_nand2_1", "!(A&B)"))
SLICE_WORDS = 9                   # vectors per copy (the first ones warm up)
SLICE_WARMUP = 2


@dataclass(frozen=True)
class SliceCopy:
    """One copy of the slice with its own CLK (launch and capture phases), data, clock ammeters and
    capture-flop supply; `ref`: a twin capture flop fed by an ideal full-swing D beside it."""
    tag: str
    launch: float
    capture: float
    ref: bool = False


def slice_instances(c: SliceCopy) -> list[VInstance]:
    """Launch flops A, B -> CCAL xor2(qa, qb) -> CCAL nand2(g1, qa) -> capture flop, the capture
    flop clocked through an inverter, as in the block; the scan chain A -> B -> capture."""
    t = c.tag
    pw = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    pc = {**pw, "VPC": f"vpc_{t}", "VPCB": f"vpcb_{t}"}
    cap = {"VPWR": f"vcap_{t}", "VPB": f"vcap_{t}", "VGND": "VGND", "VNB": "VGND"}
    out = [VInstance(FLOP, f"la_{t}", {"CLK": f"clk_{t}", "D": f"da_{t}", "SE": "se", "SI": "si", "Q": f"qa_{t}", **pw}),
           VInstance(FLOP, f"lb_{t}", {"CLK": f"clk_{t}", "D": f"db_{t}", "SE": "se", "SI": f"qa_{t}", "Q": f"qb_{t}", **pw}),
           VInstance(SLICE_GATES[0][0], f"g1_{t}", {"A": f"qa_{t}", "B": f"qb_{t}", "Y": f"g1_{t}", **pc}),
           VInstance(SLICE_GATES[1][0], f"g2_{t}", {"A": f"g1_{t}", "B": f"qa_{t}", "Y": f"g2_{t}", **pc}),
           VInstance("obpcell__inv_1", f"ci_{t}", {"A": f"clk_{t}", "Y": f"clkn_{t}", **pw}),
           VInstance(FLOP, f"cf_{t}", {"CLK": f"clkn_{t}", "D": f"g2_{t}", "SE": "se", "SI": f"qb_{t}", "Q": f"cq_{t}", **cap})]
    if c.ref:
        ref = {"VPWR": f"vref_{t}", "VPB": f"vref_{t}", "VGND": "VGND", "VNB": "VGND"}
        out.append(VInstance(FLOP, f"cr_{t}", {"CLK": f"clkn_{t}", "D": f"dref_{t}", "SE": "se", "SI": f"qb_{t}",
                                                "Q": f"crq_{t}", **ref}))
    return out


def slice_expected(a: int, b: int) -> int:
    """The slice's function, from the gates' functions (obpcell.flows.ccal.run.CCAL_GATES)."""
    from obpcell.flows.characterize.boolean import evaluate
    g1 = evaluate(SLICE_GATES[0][1], {"A": a, "B": b})
    return evaluate(SLICE_GATES[1][1], {"A": g1, "B": a})


def slice_words(n: int) -> list[tuple[int, int]]:
    """(a, b) per vector: de Bruijn order of the four vectors, so each old -> new pair occurs."""
    seq = bench.de_bruijn(4, 2)
    return [((s >> 1) & 1, s & 1) for s in (seq[k % len(seq)] for k in range(n))]


def slice_deck(copies: list[SliceCopy], netlist_dir: Path, fet_lib: Path, subckt_file: Path, corner: str,
               f_hz: float, words: list[tuple[int, int]], steps_per_period: int) -> str:
    """All copies in one deck on ideal sinusoidal clocks (VPC peak at T/4), each on its own ammeters."""
    from obpcell.flows.characterize.bench import CORNERS
    c = CORNERS[corner]
    vdd, T = c.vdd, 1.0 / f_hz
    insts = [i for cp in copies for i in slice_instances(cp)]
    block = Block("slice", tuple(insts), {m: subckt_ports((Path(netlist_dir) / f"{m}.spice").read_text(), m)
                                           for m in {i.master for i in insts}}, "")
    fixed = {"VPWR": "vpwr", "VGND": "0", "se": "se", "si": "si"}
    lines = [f"* block B timing slice, {c.name}, {f_hz / 1e3:g} kHz, ideal clocks", f".lib {fet_lib} {c.models}",
             f".include {subckt_file}", f".temp {c.temp_c:g}", bench.OPTIONS, f"Vvpwr vpwr 0 {vdd:g}",
             "Vse se 0 0", "Vsi si 0 0", f"Vgpc gpc 0 SIN({vdd / 2:g} {vdd / 2:g} {f_hz:g})",
             f"Vgpcb gpcb 0 SIN({vdd / 2:g} {-vdd / 2:g} {f_hz:g})"]
    lets, meas = [], []
    n = len(words)
    for cp in copies:
        t = cp.tag
        s = Schedule(f_hz, n, cp.launch, cp.capture)
        fixed.update({x: x for x in (f"vpc_{t}", f"vpcb_{t}", f"vcap_{t}", f"clk_{t}", f"da_{t}", f"db_{t}")})
        lines += [f"Vam_pc_{t} gpc vpc_{t} 0", f"Vam_pcb_{t} gpcb vpcb_{t} 0", f"Vcap_{t} vcap_{t} 0 {vdd:g}",
                  s.clock_line(f"clk_{t}", vdd)]
        lines += s.data_lines(f"da_{t}", [w[0] for w in words], vdd) + s.data_lines(f"db_{t}", [w[1] for w in words], vdd)
        lets += [f"let pp_{t} = v(vpc_{t})*i(vam_pc_{t}) + v(vpcb_{t})*i(vam_pcb_{t})",
                 f"let pc_{t} = -v(vcap_{t})*i(vcap_{t})"]
        names = ["pp", "pc"]
        if cp.ref:
            g2 = [slice_expected(*w) for w in words]
            lines += [f"Vref_{t} vref_{t} 0 {vdd:g}"]
            lines += bench._pwl(f"dref_{t}", f"dref_{t}", [g2[0]] + g2, vdd, T, (cp.launch - 0.75) * T + 1e-9)
            lets.append(f"let pr_{t} = -v(vref_{t})*i(vref_{t})")
            fixed.update({f"vref_{t}": f"vref_{t}", f"dref_{t}": f"dref_{t}"})
            names.append("pr")
        for k in range(SLICE_WARMUP, n - 1):
            meas += [f"meas tran q_{t}_{k} find v(b_cq_{t}) at={bench._t(s.t_sample(k))}",
                     f"meas tran d_{t}_{k} find v(b_g2_{t}) at={bench._t(s.t_capture(k) - CLK_EDGE_S)}"]
            a, b = s.window(k)
            meas += [f"meas tran e{x}_{t}_{k} integ {x}_{t} from={bench._t(a)} to={bench._t(b)}" for x in names]
    nodes = node_map(block, fixed)
    lines += flat_lines(block, nodes)
    stop = max(Schedule(f_hz, n, cp.launch, cp.capture).stop_s for cp in copies)
    step = T / steps_per_period
    lines += [f".tran {bench._t(step / 10)} {bench._t(stop)} 0 {bench._t(step)}",
              ".control", "set num_threads=1", "run"] + lets + meas + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_slice(m: dict[str, float], copies: list[SliceCopy], words: list[tuple[int, int]], vdd: float) -> list[dict]:
    """Per copy: captured bits right, D within the peak margin of its rail at the capture edge, and
    the mean energies per cycle (fJ) of the copy's gate pins, its capture flop's supply and the
    reference flop's."""
    out = []
    for cp in copies:
        t = cp.tag
        ks = [k for k in range(SLICE_WARMUP, len(words) - 1) if f"q_{t}_{k}" in m]
        if len(ks) != len(words) - 1 - SLICE_WARMUP:
            raise BlockSimError(f"slice copy {t}: measurements missing (the transient ended early?)")
        wrong, d_off = 0, 0.0
        for k in ks:
            e = slice_expected(*words[k])
            wrong += int(m[f"q_{t}_{k}"] > vdd / 2) != e
            d_off = max(d_off, abs(m[f"d_{t}_{k}"] - (vdd if e else 0.0)))
        row = {"tag": t, "launch": cp.launch, "capture": cp.capture, "vectors": len(ks), "wrong": wrong,
               "correct": wrong == 0, "worst_d_from_rail_v": d_off, "full_rail": d_off <= bench.PEAK_MARGIN_V}
        for x, key in (("pp", "e_pins_fj"), ("pc", "e_capture_flop_fj"), ("pr", "e_ideal_flop_fj")):
            vals = [m[f"e{x}_{t}_{k}"] * 1e15 for k in ks if f"e{x}_{t}_{k}" in m]
            if vals:
                row[key] = sum(vals) / len(vals)
        out.append(row)
    return out


CAPTURE_SWEEP = (0.0, 0.04, 0.08, 0.12, 0.25, 0.5, 0.74, 0.76)
LAUNCH_SWEEP = (0.5, 0.875, 0.0, 0.1, 0.2, 0.24)
SWEEP_STEPS_PER_PERIOD = 200


def sweep_copies(capture: tuple[float, ...] = CAPTURE_SWEEP, launch: tuple[float, ...] = LAUNCH_SWEEP) -> list[SliceCopy]:
    """Capture phases with launch at 3T/4, launch phases with capture at T/4; the nominal copy
    (3T/4, T/4) once, with the ideal-input twin."""
    out = [SliceCopy(f"c{k}", 0.75, p, ref=abs(p - 0.25) < 1e-9) for k, p in enumerate(capture)]
    out += [SliceCopy(f"l{k}", p, 0.25) for k, p in enumerate(launch) if abs(p - 0.75) > 1e-9]
    return out


def slice_subckts(netlist_dir: Path, work: Path) -> Path:
    masters = sorted({i.master for i in slice_instances(SliceCopy("x", 0.75, 0.25, True))})
    out = Path(work).resolve() / "slice_cells.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join((Path(netlist_dir) / f"{m}.spice").read_text() for m in masters))
    return out


def run_slice_copy(cp: SliceCopy, netlist_dir: Path, fet_lib: Path, subckt_file: Path, work: Path,
                   corner: str = DEFAULT_CORNER, f_hz: float = DEFAULT_F_HZ,
                   steps_per_period: int = SWEEP_STEPS_PER_PERIOD) -> dict:
    """One copy of the slice in its own ngspice session (ideal clocks); its row with the wall time."""
    from obpcell.flows.characterize.bench import CORNERS
    words = slice_words(SLICE_WORDS)
    deck = slice_deck([cp], netlist_dir, fet_lib, subckt_file, corner, f_hz, words, steps_per_period)
    m, wall = bench.simulate_deck(deck, work, f"slice_{cp.tag}", timeout_s=3600)
    row = read_slice(m, [cp], words, CORNERS[corner].vdd)[0]
    row["ngspice_s"] = round(wall, 1)
    return row


def window(rows: list[dict], key: str, nominal: float) -> dict:
    """The run of consecutive sweep points around `nominal` (phase `key`) where capture is correct,
    the points in the order of the launch-to-capture time: its ends and the first failing points
    beyond them (None: none tried)."""
    # in the order of the time from launch to capture edge ((capture - launch) mod T, 0 read as T)
    pts = sorted(rows, key=lambda r: ((r["capture"] - r["launch"]) % 1.0) or 1.0)
    centre = next((k for k, r in enumerate(pts) if abs(r[key] - nominal) < 1e-9), None)
    if centre is None or not pts[centre]["correct"]:
        return {"ok": False}
    lo = hi = centre
    while lo > 0 and pts[lo - 1]["correct"]:
        lo -= 1
    while hi < len(pts) - 1 and pts[hi + 1]["correct"]:
        hi += 1
    return {"ok": True, "first_ok": pts[lo][key], "last_ok": pts[hi][key],
            "fail_before": pts[lo - 1][key] if lo > 0 else None, "fail_after": pts[hi + 1][key] if hi < len(pts) - 1 else None}


# ------------------------------------------------------------------ planted fault
FAULTS = ("swap_clocks", "cut_vp")          # on one gate of a netlist (with_fault)
ROW_FAULT = "swap_pc_feed"                  # in the routed GDS, one power-clock row (row_feed_fault)
FAULT_DOC = {"swap_pc_feed": "a copy of the routed GDS (VPC and VPCB swapped at one row's feed, extracted again):",
             "swap_clocks": "a copy of the block (its VPC and VPCB pins on the other clock):",
             "cut_vp": "a copy of the block (its header cut from VP):"}


def with_fault(block: Block, inst_name: str, kind: str = "swap_clocks") -> Block:
    """A copy of the block in which one CCAL gate instance is faulty: `faults.swap_clocks` (its VPC
    and VPCB pins on the other clock: the gate wired to the wrong tracks) or `faults.cut_vp` (its
    header cut from VP) on a copy of its master's subcircuit under a new name; the other instances
    keep the true cell. The CI run uses swap_clocks: with VP cut, the floating pull-up network made
    ngspice 24x slower on the block (806 s for the first 4 us against 34 s)."""
    from obpcell.flows.ccal import faults
    if kind not in FAULTS:
        raise BlockSimError(f"unknown fault {kind!r} (one of {', '.join(FAULTS)})")
    inst = next((i for i in block.instances if i.name == inst_name), None)
    if inst is None or "VPC" not in block.ports_of[inst.master]:
        raise BlockSimError(f"{block.name}: no CCAL gate instance {inst_name}")
    a, b = faults._subckt(block.subckts, inst.master)
    new = f"{inst.master}_{kind}"
    sub = re.sub(rf"^(\.subckt\s+){re.escape(inst.master)}\b", rf"\g<1>{new}", block.subckts[a:b], flags=re.I)
    sub = getattr(faults, kind)(sub + ".ends\n", new)
    insts = tuple(VInstance(new, i.name, i.conns) if i.name == inst_name else i for i in block.instances)
    return Block(block.name, insts, {**block.ports_of, new: block.ports_of[inst.master]},
                 block.subckts + f"\n* planted fault: {kind} in {inst_name}\n" + sub, block.extra,
                 block.source + f"; planted fault: {kind} in {inst_name}")


def fault_target(block: Block, r: Roles, expected: list[list[int]], first: int) -> str:
    """The CCAL gate that drives a capture flop whose model value changes between two vectors, the
    second one measured (a gate evaluating in the wrong half, or unable to rise, then shows)."""
    for i, f in enumerate(r.capture):
        if any(expected[k][i] != expected[k - 1][i] for k in range(max(first, 1), len(expected))):
            drv = [g for g in ccal_instances(block) if g.conns["Y"] == f.conns["D"]]
            if drv:
                return drv[0].name
    raise BlockSimError(f"{block.name}: no capture flop fed by a CCAL gate changes value in the measured vectors")


def row_feed_fault(block_dir: Path, top: str, work: Path, insts: set[str] | None = None) -> tuple[str, Block]:
    """The routed block with VPC and VPCB swapped at the feed of a power-clock row (the lowest
    holding one of `insts`, by their names in the routed netlist; `obpcell.flows.block.faults.
    swap_pc_feed`: the two via2 between the met3 straps and that row's met2 rails moved onto the
    other rail), extracted as the block itself is: every CCAL gate of the row gets its clocks
    the wrong way round. Returns (a description, the block)."""
    from obpcell.checks import power_clocks
    from obpcell.flows.block import faults as block_faults
    from obpcell.signoff.magic_ext import extract
    block_dir, work = Path(block_dir).resolve(), Path(work).resolve()
    dump = power_clocks.read_dump((block_dir / "openroad" / "special_shapes.txt").read_text())
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{top}_pc_feed_swapped.gds"
    y_pc, y_pcb = block_faults.swap_pc_feed(block_dir / f"{top}.gds", top, gds, dump, insts)
    net = extract(gds, [top], work, "c", {top: block_dir / f"{top}.lvs_ref.spice"})[top]
    what = f"the power-clock row with its VPC rail at y = {y_pc:.2f} um, VPCB at {y_pcb:.2f} um"
    return what, extracted_block(net.read_text(), top, f"{net}; planted fault: {ROW_FAULT} in {what}")


# ------------------------------------------------------------------ the stage
def extract_block_c(block_dir: Path, top: str, work: Path) -> Path:
    """Magic's extraction of the routed block with every capacitance (`magic_ext` mode "c"; the
    ports in the order of the block's LVS reference)."""
    from obpcell.signoff.magic_ext import extract
    block_dir = Path(block_dir).resolve()
    gds, ref = block_dir / f"{top}.gds", block_dir / f"{top}.lvs_ref.spice"
    for p in (gds, ref):
        if not p.is_file():
            raise BlockSimError(f"no {p}: run `make blockb` first")
    return extract(gds, [top], work, "c", {top: ref})[top]


def views(build: Path) -> list[Path]:
    from obpcell import REPO_ROOT
    out = [Path(build) / "cells" / "views" / "obpcell.v", REPO_ROOT / "lib" / "obpcell_ccal.v"]
    missing = [str(p) for p in out if not p.is_file()]
    if missing:
        raise BlockSimError(f"no Verilog view {', '.join(missing)}: run `make cells` first")
    return out


def run_stage(build: Path, block_dir: Path, top: str, source: str = "extracted", jobs: int = 4,
              setup: SimSetup | None = None, sweep: bool = True) -> dict:
    """Extraction (or composition), the generator, then in one pool: the block session, the block
    with one CCAL gate faulty (FAULT_KIND), and the slice's sweep sessions."""
    from concurrent.futures import ThreadPoolExecutor
    from obpcell.flows.characterize.bench import CORNERS
    from obpcell.flows.characterize.models import write_fet_lib
    t0 = time.perf_counter()
    setup = setup or SimSetup()
    build, block_dir = Path(build).resolve(), Path(block_dir).resolve()
    work = build / "block_b_sim"
    verilog = block_dir / f"{top}.v"
    if not verilog.is_file():
        raise BlockSimError(f"no {verilog}: run `make blockb` first")
    v = views(build)
    stages: dict[str, float] = {}
    t = time.perf_counter()
    if source == "extracted":
        log(f"Magic extraction with capacitances of {block_dir / (top + '.gds')}")
        path = extract_block_c(block_dir, top, work / "ext")
        block = extracted_block(path.read_text(), top, str(path))
    elif source == "composed":
        block = composed_block(verilog.read_text(), top, build / "cells" / "ext" / "rc")
    else:
        raise BlockSimError(f"unknown source {source!r} (extracted or composed)")
    stages["netlist_s"] = round(time.perf_counter() - t, 1)
    r = roles(block)
    work.mkdir(parents=True, exist_ok=True)
    subckt_file = work / "block_cells.spice"
    subckt_file.write_text(block.subckts)
    t = time.perf_counter()
    log(f"calibrating the 2N2P generator with the block's {len(ccal_instances(block))} CCAL gates attached")
    fet_lib = write_fet_lib(work / "models")
    design = design_for(block, setup, subckt_file, work)
    stages["calibration_s"] = round(time.perf_counter() - t, 1)
    log(f"generator locked: {design.label()}")
    words = schedule_words(len(r.launch), setup.first, setup.measured)
    expected = model_captures(verilog, top, words, v, work / "model")
    fault_words = schedule_words(len(r.launch), setup.first, FAULT_MEASURED)
    if source == "extracted":
        # the planted fault: a copy of the routed block with VPC and VPCB swapped at one
        # power-clock row's feed, made in the GDS and extracted again
        # the row of a gate that drives a capture flop: at the capture edge it holds, off the rail
        routed = verilog_block((block_dir / "openroad" / f"{top}.routed.v").read_text(), top)
        drivers = {g.name for g in ccal_instances(routed) if g.conns["Y"] in {f.conns["D"] for f in roles(routed).capture}}
        target, faulty = row_feed_fault(block_dir, top, work / "fault_ext", drivers)
        kind = ROW_FAULT
    else:
        target = fault_target(block, r, model_captures(verilog, top, fault_words, v, work / "model_fault"), setup.first)
        faulty, kind = with_fault(block, target, FAULT_KIND), FAULT_KIND
    slice_file = slice_subckts(build / "cells" / "ext" / "rc", work / "slice")
    copies = sweep_copies() if sweep else []
    t = time.perf_counter()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        main_f = pool.submit(simulate_block, block, verilog, top, setup, work / "main", v, design, "block")
        fault_f = pool.submit(simulate_block, faulty, verilog, top, dataclasses.replace(setup, measured=FAULT_MEASURED),
                              work / "fault", v, design, f"block_{kind}")
        sl_f = [pool.submit(run_slice_copy, cp, build / "cells" / "ext" / "rc", fet_lib, slice_file, work / "slice",
                            setup.corner, setup.f_hz) for cp in copies]
        res_main, res_fault = main_f.result(), fault_f.result()
        rows = [f.result() for f in sl_f]
    stages["sessions_s"] = round(time.perf_counter() - t, 1)
    for x in (res_main, res_fault):
        x.pop("rows_text", None)
    cap_rows = [x for x in rows if x["launch"] == 0.75]
    launch_rows = [x for x in rows if x["capture"] == 0.25]
    nominal = next((x for x in rows if x["launch"] == 0.75 and x["capture"] == 0.25), None)
    out = {"top": top, "block_dir": str(block_dir), "source": source, "corner": setup.corner, "f_hz": setup.f_hz,
           "vdd": CORNERS[setup.corner].vdd, "main": res_main,
           "fault": {"kind": kind, "instance": target, "result": res_fault, "detected": not res_fault["ok"]},
           "sweep": {"clocks": "ideal sinusoids", "steps_per_period": SWEEP_STEPS_PER_PERIOD,
                     "gates": [g for g, _ in SLICE_GATES], "capture": cap_rows, "launch": launch_rows,
                     "capture_window": window(cap_rows, "capture", 0.25) if cap_rows else {},
                     "launch_window": window(launch_rows, "launch", 0.75) if launch_rows else {},
                     "nominal": nominal},
           "stages_s": stages, "jobs": jobs}
    out["ok"] = bool(res_main["ok"] and out["fault"]["detected"]
                     and (not sweep or (nominal and nominal["correct"] and out["sweep"]["capture_window"].get("ok"))))
    out["total_s"] = round(time.perf_counter() - t0, 1)
    return out


def fmt(x, spec: str = ".3f") -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, spec)


def report_md(rep: dict) -> str:
    m, fl, sw = rep["main"], rep["fault"], rep["sweep"]
    T_us = 1e6 / rep["f_hz"]
    L = [f"# Block B: extracted ngspice simulation ({rep['top']})", "",
         f"Verdict: **{'PASS' if rep['ok'] else 'FAIL'}**", "",
         f"Netlist: {m['source']} ({m['instances']} instances: {m['launch_flops']} launch and {m['capture_flops']} "
         f"capture flops, {m['ccal_gates']} CCAL gates). {rep['corner']}, {rep['f_hz'] / 1e3:g} kHz, VPWR {rep['vdd']:g} V; "
         f"2N2P generator: {m['generator']['label']} (calibrated with the block's CCAL gates attached, inputs at 0 V); "
         f"CLK rises at {m['launch_phase']:g} T, falls at {m['capture_phase']:g} T (VPC peak at 0.25 T); SE = SI = 0.", "",
         "## Captured vectors against the Verilog model", "",
         "| vector | d (hex) | model | captured | capture D at the edge, worst from rail (V) |", "|---|---|---|---|---|"]
    for row in m["rows"]:
        w = m["words"][row["vector"]]
        worst = max(abs(d - (rep["vdd"] if e else 0.0)) for d, e in zip(row["d_v"], row["expected"]))
        L.append(f"| {row['vector']} | {w:02x} | {''.join(map(str, row['expected']))} | "
                 f"{''.join(map(str, row['captured']))} | {worst:.3f} |")
    sw_v = m["clock_swing_v"]
    e = m["energy_fj_per_cycle"]
    L += ["", f"Mismatches: {len(m['mismatches'])} {m['mismatches'][:4]}; swing failures: {len(m['swing_failures'])} "
          f"{m['swing_failures'][:4]}.",
          f"VPC {fmt(sw_v['bvpc_min'])}..{fmt(sw_v['bvpc_max'])} V, VPCB {fmt(sw_v['bvpcb_min'])}..{fmt(sw_v['bvpcb_max'])} V "
          f"at the block's pins ({'rail to rail' if m['clocks_ok'] else 'NOT rail to rail'}).",
          f"Energy per cycle (fJ): VPWR (flops, clock buffers) {fmt(e['vpwr'], '.1f')}, the CCAL gates' VPC/VPCB pins "
          f"{fmt(e['pins'], '.2f')}, generator DC {fmt(e['gen'], '.2f')}, its time base {fmt(e['tb'], '.2f')}.",
          f"Generator with the block on it: {m['lock_figures']['f_meas_hz'] / 1e3:.2f} kHz, THD {fmt(m['lock_figures']['thd_vpc_pct'], '.2f')} / "
          f"{fmt(m['lock_figures']['thd_vpcb_pct'], '.2f')} %, |VPC + VPCB - VDD| <= {fmt(m['lock_figures']['comp_err_v'])} V, VPC peak at "
          f"{fmt(m['lock_figures']['vpc_peak_phase'])} T; lock problems: {m['lock_problems'] or 'none'}.",
          f"ngspice {m['ngspice_s']} s.", "",
          "## Planted fault", "",
          f"{fl['kind']} in {FAULT_DOC.get(fl['kind'], fl['kind'])} `{fl['instance']}`: "
          f"{'detected' if fl['detected'] else 'NOT DETECTED'}: "
          f"{len(fl['result']['mismatches'])} captured bits differ from the model, {len(fl['result']['swing_failures'])} "
          f"swing failures (first: {(fl['result']['mismatches'] + fl['result']['swing_failures'] + ['none'])[0]}).", ""]
    if sw["capture"] or sw["launch"]:
        L += ["## Timing recipe (a slice on ideal clocks)", "",
              f"Slice: launch flops A, B -> {sw['gates'][0]}(qa, qb) -> {sw['gates'][1]}(y1, qa) -> capture flop "
              f"(clocked through an inverter), each phase in its own session, {SLICE_WORDS - SLICE_WARMUP - 1} vectors "
              f"compared, max step T/{sw['steps_per_period']}.", "",
              "| launch (T) | capture (T) | correct | D from rail at the edge (V) | gate pins fJ/cycle | capture flop VPWR fJ/cycle |",
              "|---|---|---|---|---|---|"]
        for x in sw["capture"] + [x for x in sw["launch"] if x not in sw["capture"]]:
            L.append(f"| {x['launch']:g} | {x['capture']:g} | {'yes' if x['correct'] else 'NO'} | "
                     f"{x['worst_d_from_rail_v']:.3f} | {fmt(x.get('e_pins_fj'), '.2f')} | {fmt(x.get('e_capture_flop_fj'), '.1f')} |")
        for name, key in (("capture", "capture_window"), ("launch", "launch_window")):
            w = sw[key]
            rows = sw[name]
            bad = sorted({x[name] for x in rows if not x["correct"]})
            if w.get("ok"):
                L.append(f"\n{name.capitalize()} phases correct (a run around the nominal, in launch-to-capture order): "
                         f"{w['first_ok']:g} T to {w['last_ok']:g} T; failing points tried: "
                         f"{', '.join(f'{b:g} T' for b in bad) or 'none'} (T = {T_us:g} us).")
            else:
                L.append(f"\n{name.capitalize()}: the nominal point is not correct.")
        n = sw["nominal"]
        if n:
            L.append(f"\nNominal (launch 0.75 T, capture 0.25 T): the capture flop reading the CCAL output takes "
                     f"{fmt(n.get('e_capture_flop_fj'), '.1f')} fJ per cycle from VPWR; the same flop fed by an ideal "
                     f"full-swing D {fmt(n.get('e_ideal_flop_fj'), '.1f')} fJ.")
    L += ["", f"Run time: {rep['total_s']} s with {rep['jobs']} jobs ({', '.join(f'{k} {v}' for k, v in rep['stages_s'].items())}).", ""]
    return "\n".join(L)


def write_reports(rep: dict, reports: Path, name: str = "block_b_sim") -> None:
    import json
    reports.mkdir(parents=True, exist_ok=True)
    for ext, text in (("json", json.dumps(rep, indent=1)), ("md", report_md(rep))):
        tmp = reports / f".{name}.{ext}.tmp"
        tmp.write_text(text)
        tmp.replace(reports / f"{name}.{ext}")


def main(argv=None) -> int:
    import argparse
    from obpcell.flows.block import block_b
    ap = argparse.ArgumentParser(description="block B: extracted ngspice simulation against the Verilog model")
    ap.add_argument("build", type=Path)
    ap.add_argument("--block-dir", type=Path, help="default BUILD/block/block_b")
    ap.add_argument("--source", choices=("extracted", "composed"), default="extracted")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--measured", type=int, default=SimSetup.measured)
    ap.add_argument("--no-sweep", action="store_true")
    a = ap.parse_args(argv)
    block_dir = a.block_dir or a.build / "block" / "block_b"
    try:
        rep = run_stage(a.build, block_dir, block_b.TOP, a.source, a.jobs, SimSetup(measured=a.measured),
                        sweep=not a.no_sweep)
    except BlockSimError as e:
        print(f"error: {e}")
        return 2
    write_reports(rep, Path(a.build) / "reports")
    print(report_md(rep))
    return 0 if rep["ok"] else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
