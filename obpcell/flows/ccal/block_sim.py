"""ngspice simulation of block B (issue 11, items 4 and 5): scan flops launching into two levels
of CCAL gates, captured by scan flops, on a 2N2P power-clock generator, compared with the
Verilog model of the same block.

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

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from obpcell.flows.block.lvs_netlist import VInstance, parse_verilog, subckt_ports
from obpcell.flows.ccal import bench, pcg

FLOP_PINS = ("CLK", "D", "SE", "SI", "Q")
# the power pins of the cells and the block net each one is tied to in a composed netlist
POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND", "VPC": "VPC", "VPCB": "VPCB"}
CLK_EDGE_S = 0.2e-9          # ideal CLK edges
SAMPLE_AFTER = 0.1           # Q sampled this fraction of T after its capture edge
DEFAULT_F_HZ = 125e3
DEFAULT_CORNER = "tt_025C_1v80"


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
    masters = sorted({i.master for i in mod.instances})
    texts, ports_of = [], {}
    for m in masters:
        p = Path(netlist_dir) / f"{m}.spice"
        if not p.is_file():
            raise BlockSimError(f"{top}: no netlist for cell {m} at {p}")
        t = p.read_text()
        ports_of[m] = subckt_ports(t, m)
        texts.append(t)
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
    clock = chain[0].conns["CLK"]
    launch = tuple(f for f in chain if f.conns["CLK"] == clock)
    capture = tuple(f for f in chain if f.conns["CLK"] != clock)
    ses = {f.conns["SE"] for f in chain}
    if not capture or len(ses) != 1:
        raise BlockSimError(f"{block.name}: need launch flops on one clock, capture flops on another and one SE "
                            f"net; found {len(launch)} / {len(capture)} flops, SE nets {sorted(ses)}")
    return Roles(tuple(chain), launch, capture, clock, ses.pop(), chain[0].conns["SI"], chain[-1].conns["Q"])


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


def calibration_lines(block: Block, subckt_file: Path, vdd: float) -> tuple[str, ...]:
    """The load the generator is calibrated with: the block's CCAL gates on nodes vpc/vpcb, wired
    to each other as in the block, every input a flop drives held at 0 V (the gates' own
    capacitances and the charge they draw; the flops and wires are not on the clocks)."""
    gates = ccal_instances(block)
    outs = {i.conns["Y"] for i in gates}
    fixed = {"VPC": "vpc", "VPCB": "vpcb", "VPWR": "cal_vdd", "VGND": "0"}
    lines = [f".include {subckt_file}", f"Vcal_vdd cal_vdd 0 {vdd:g}"]
    held = sorted({n for i in gates for p, n in i.conns.items()
                   if p not in POWER_PINS and p != "Y" and n not in outs})
    lines += [f"Vcal_{k} cal_in{k} 0 0" for k in range(len(held))]
    fixed.update({n: f"cal_in{k}" for k, n in enumerate(held)})
    sub = Block(block.name, tuple(gates), block.ports_of, "")
    nodes = node_map(sub, fixed)
    return tuple(lines + flat_lines(sub, {n: (v if n in fixed else "cal_" + v) for n, v in nodes.items()}, "cal_"))


@dataclass
class SimSetup:
    corner: str = DEFAULT_CORNER
    f_hz: float = DEFAULT_F_HZ
    measured: int = 6            # vectors compared with the model
    launch: float = 0.75
    capture: float = 0.25
    steps_per_period: int = pcg.STEPS_PER_PERIOD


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
    step = T / setup.steps_per_period
    lines += [f".tran {bench._t(step / 10)} {bench._t(sched.stop_s)} 0 {bench._t(step)} uic",
              ".control", "set num_threads=1", "run"] + lets + meas + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def log(msg: str) -> None:
    print(f"[block-b-sim {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def design_for(block: Block, setup: SimSetup, subckt_file: Path, work: Path):
    """The 2N2P generator calibrated with the block's CCAL gates attached (`calibration_lines`),
    the first tank of the CCAL runs' ladder that locks; raises naming why none did."""
    from obpcell.flows.ccal import run as ccal_run
    from obpcell.flows.characterize.bench import CORNERS
    lines = calibration_lines(block, subckt_file, CORNERS[setup.corner].vdd)
    got = ccal_run.design_generator(pcg, setup.corner, setup.f_hz, None, work, lines=lines, tag=block.name)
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
        design = design_for(block, setup, subckt_file, work / "pcg")
    cal_s = time.perf_counter() - t_cal
    first = int(math.ceil(pcg.settle_time_s(design) * setup.f_hz)) + 1
    words = vectors(len(r.launch), first + setup.measured)
    expected = model_captures(Path(verilog), top, words, views, work / "model")
    sched = Schedule(setup.f_hz, len(words), setup.launch, setup.capture)
    log(f"{label}: ngspice, {len(block.instances)} instances, {len(words)} vectors ({first} warm-up), "
        f"{sched.stop_s * 1e6:.1f} us")
    deck = block_deck(block, r, sched, words, setup, fet_lib, subckt_file, design, first)
    m, wall = bench.simulate_deck(deck, work, label, timeout_s=3600)
    res = judge(m, expected, first, len(r.capture), vdd)
    ks = range(first, len(words) - 1)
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
        "clock_swing_v": swing, "clocks_ok": clocks_ok,
        "energy_fj_per_cycle": {n: mean_fj(m, n, ks) for n in ("vpwr", "pins", "gen", "tb")},
        "ngspice_s": round(wall, 1), "calibration_s": round(cal_s, 1), "total_s": round(time.perf_counter() - t0, 1)})
    res["ok"] = not res["mismatches"] and not res["swing_failures"] and clocks_ok
    return res
