"""Block B: a scan chain around a two-level CCAL XOR2/NAND2 array, a written netlist.

The function lives here once, as data (`LEVEL1`, `LEVEL2`): the gate-level Verilog, the expected
captured values (`expected`) and the scan test's patterns all come from it. Not synthesised:
every instance is written by `build_netlist`.

    si -> L0 .. L7 (sdfxtp_1, CLK rising)  -> C0 .. C7 (sdfxtp_1, CLK falling) -> so
          L[i].D = d<i>                        C[i].D = level-2 output i, C[i].Q = q<i>
          L[i].Q -> level-1 CCAL gate inputs   (8 gates)  -> level-2 CCAL gates (8 gates)

Timing recipe (../shared/notes/ccal-study.md sec. 1, 9, 10): CLK rises at the VPC minimum, where
the launch flops change the CCAL inputs in the hold half (cheapest); CLK falls at the VPC peak,
where the CCAL outputs are at full rail, and the capture flops (clocked by CLK through an
inverter) take them then. Every CCAL gate sits on the same VPC/VPCB pair (no phase alternation).
Scan: se=1 shifts the whole chain by one flop per CLK period (L on the rising edge, C on the
falling edge, so L7 -> C0 crosses half a period); se=0 at a falling edge captures the array.

    python -m obpcell.flows.block.block_b build [--threads 4]   # scan test, P&R, sign-off, reports
    python -m obpcell.flows.block.block_b --verilog out.v       # only the Verilog
"""
from __future__ import annotations

import argparse
import dataclasses
import sys
from pathlib import Path

from obpcell.cells.library import signoff_cells
from obpcell.flows.block.netlist import Instance, Netlist, NetlistError, check_masters, verilog

TOP = "obpcell_block_b"
COMMENT = "obpcell block B, a written netlist from obpcell/flows/block/block_b.py"
N_BITS = 8
FLOP = "obpcell__sdfxtp_1"
LAUNCH_CLOCK_BUFFER = "obpcell__clkbuf_4"     # CLK -> launch flops (rising edge)
CAPTURE_CLOCK_INVERTER = "obpcell__inv_2"     # CLK -> capture flops (their rising edge = CLK falling)
SCAN_OUT_BUFFER = "obpcell__buf_1"            # C7.Q -> so (q7 keeps its own port)
CCAL_MASTER = {"xor2": "obpcell__ccal_xor2_1", "nand2": "obpcell__ccal_nand2_1"}
# the gates' logic, written here rather than read from the cell descriptions, so that the
# Verilog models (written from those descriptions) are checked against something independent
OPS = {"xor2": lambda a, b: a ^ b, "nand2": lambda a, b: 1 - (a & b)}

# level 1: gate i on launch flops (i, i+1 mod 8); XOR on even i, NAND on odd i
LEVEL1 = tuple(("xor2" if i % 2 == 0 else "nand2", i, (i + 1) % N_BITS) for i in range(N_BITS))
# level 2: gate i on level-1 outputs (i, i+3 mod 8); NAND on even i, XOR on odd i: each level-1
# output drives two level-2 gates, and every level-2 gate mixes an XOR and a NAND output
LEVEL2 = tuple(("nand2" if i % 2 == 0 else "xor2", i, (i + 3) % N_BITS) for i in range(N_BITS))

# ports (scalar names: d0..d7, q0..q7)
CLK, SE, SI, SO = "clk", "se", "si", "so"
D = tuple(f"d{i}" for i in range(N_BITS))
Q = tuple(f"q{i}" for i in range(N_BITS))


def bits(value: int, n: int = N_BITS) -> tuple[int, ...]:
    """Bit i of `value` at index i."""
    return tuple((value >> i) & 1 for i in range(n))


def word(b: tuple[int, ...]) -> int:
    return sum(v << i for i, v in enumerate(b))


def level1(launch: tuple[int, ...]) -> tuple[int, ...]:
    return tuple(OPS[k](launch[a], launch[b]) for k, a, b in LEVEL1)


def expected(launch: int) -> int:
    """The captured word (bit i = C[i] = q<i>) for the launch word (bit i = L[i])."""
    y1 = level1(bits(launch))
    return word(tuple(OPS[k](y1[a], y1[b]) for k, a, b in LEVEL2))


def launch_name(i: int) -> str:
    return f"launch{i}"


def capture_name(i: int) -> str:
    return f"capture{i}"


def gate_name(level: int, i: int) -> str:
    return f"ccal{level}_{i}"


def scan_chain() -> tuple[str, ...]:
    """The flops in scan order, si first."""
    return tuple(launch_name(i) for i in range(N_BITS)) + tuple(capture_name(i) for i in range(N_BITS))


def build_netlist(top: str = TOP) -> Netlist:
    """Block B's instances and nets; power pins (VPWR/VGND, VPC/VPCB) are the flow's global connections."""
    lq = [f"lq{i}" for i in range(N_BITS)]
    y1 = [f"y1_{i}" for i in range(N_BITS)]
    y2 = [f"y2_{i}" for i in range(N_BITS)]
    ck_l, ck_c = "clk_launch", "clk_capture"
    insts = [Instance("ck_launch", LAUNCH_CLOCK_BUFFER, (("A", CLK), ("X", ck_l))),
             Instance("ck_capture", CAPTURE_CLOCK_INVERTER, (("A", CLK), ("Y", ck_c)))]
    for i in range(N_BITS):
        si = SI if i == 0 else lq[i - 1]
        insts.append(Instance(launch_name(i), FLOP, (("CLK", ck_l), ("D", D[i]), ("SE", SE), ("SI", si), ("Q", lq[i]))))
    for level, gates, src, out in ((1, LEVEL1, lq, y1), (2, LEVEL2, y1, y2)):
        for i, (kind, a, b) in enumerate(gates):
            insts.append(Instance(gate_name(level, i), CCAL_MASTER[kind], (("A", src[a]), ("B", src[b]), ("Y", out[i]))))
    for i in range(N_BITS):
        si = lq[-1] if i == 0 else Q[i - 1]
        insts.append(Instance(capture_name(i), FLOP, (("CLK", ck_c), ("D", y2[i]), ("SE", SE), ("SI", si), ("Q", Q[i]))))
    insts.append(Instance("so_buf", SCAN_OUT_BUFFER, (("A", Q[-1]), ("X", SO))))
    return Netlist(top, (CLK, SE, SI) + D, Q + (SO,), tuple(insts), COMMENT)


def swap_pins(n: Netlist, a: tuple[str, str], b: tuple[str, str]) -> Netlist:
    """A copy of `n` with the nets on (instance, pin) `a` and `b` exchanged (a planted wiring fault)."""
    nets = {}
    for i in n.instances:
        for pin, net in i.pins:
            if (i.name, pin) in (a, b):
                nets[(i.name, pin)] = net
    missing = [x for x in (a, b) if x not in nets]
    if missing:
        raise ValueError(f"block B: no instance pin {missing} in {n.top}")
    swap = {a: nets[b], b: nets[a]}
    return dataclasses.replace(n, instances=tuple(
        Instance(i.name, i.master, tuple((p, swap.get((i.name, p), net)) for p, net in i.pins)) for i in n.instances),
        comment=f"{n.comment}; planted fault: {a} and {b} swapped")


UTIL_PCT = 50   # floorplan utilisation target: 16 flops and the CCAL rows in a core of ~13 rows


def run(build: Path, threads: int = 4, name: str = "block_b", netlist: Netlist | None = None) -> tuple:
    """Scan test (seconds) then place, route and sign off (run_block); reports
    build/reports/<name>.{md,json,png} and <name>_scan.json. Returns (scan result, block result).
    `netlist` replaces block B (tests: planted faults); its masters are checked first."""
    from obpcell.flows.block import scan_test          # imports this module
    from obpcell.flows.block.run import log, run_block
    build = Path(build).resolve()
    n = build_netlist() if netlist is None else netlist
    check_masters(n, signoff_cells())
    log(f"block B: gate-level scan test ({len(scan_test.scan_patterns())} scan + "
        f"{len(scan_test.functional_patterns())} functional patterns)")
    s = scan_test.run(n, build / "block" / name / "scan")
    scan_test.write_report(s, build / "reports" / f"{name}_scan.json")
    log(f"scan test: {'PASS' if s.ok else 'FAIL'} in {s.run_s} s, {len(s.mismatches)} mismatches {s.mismatches[:3]}")
    r = run_block(build, size="block_b", name=name, threads=threads, netlist=n, util_pct=UTIL_PCT,
                  refuse_pc_problems=True)
    return s, r


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path, nargs="?", help="build folder: scan test, place and route, sign-off")
    ap.add_argument("--verilog", type=Path, help="only write the gate-level Verilog here")
    ap.add_argument("--threads", type=int, default=4)
    a = ap.parse_args(argv)
    if a.verilog:
        n = build_netlist()
        a.verilog.parent.mkdir(parents=True, exist_ok=True)
        tmp = a.verilog.with_name(f".{a.verilog.name}.tmp")
        tmp.write_text(verilog(n))
        tmp.replace(a.verilog)
        print(f"{a.verilog}: {len(n.instances)} instances {n.count_by_master()}")
        return 0
    if a.build is None:
        ap.error("give a build folder or --verilog")
    try:
        s, r = run(a.build, a.threads)
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print((a.build / "reports" / "block_b.md").read_text())
    return 0 if s.ok and r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
