"""Synthesis of a combinational RTL onto one cell library, then three checks of the result.

  1. map: Yosys `synth -flatten`, `abc -liberty` with the computed dont_use list, ties by
     hilomap, buffers for port-to-port wires by insbuf, `opt_clean -purge`, `stat -liberty`
  2. cells: every instance is a usable cell of the Liberty with a Verilog model
  3. proof: a SAT miter of the RTL against the mapped netlist on the cells' Verilog models
  4. simulation: Icarus, RTL and mapped netlist side by side (exhaustive up to 16 input bits,
     else corner and seeded random vectors)
  5. timing: OpenSTA on the same Liberty, a virtual clock, one input slew and one load, the
     specification's synthesis SDC

Work files for (library, design) go to WORK/<library>/<design>/.
"""
from __future__ import annotations

import json
import random
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec
from obpcell.flows.characterize.boolean import evaluate
from obpcell.signoff import sta
from obpcell.flows.synth.cells import LibraryCells
from obpcell.signoff.iverilog import compile_and_run
from obpcell.flows.synth.library import CellLibrary
from obpcell.flows.synth.netlist import NetlistError, check_cells, model_modules
from obpcell.flows.synth.yosys import YosysError, quote, run_yosys

EXHAUSTIVE_MAX_BITS = 16
RANDOM_VECTORS = 4096
SEED = 20240808
INPUT_SLEW_NS = spec.value("sdc.synth.input_transition_ns")
LOAD_PF = spec.value("sdc.synth.load_pf")
CLOCK_PERIOD_NS = spec.value("sdc.synth.period_ns")


class SynthError(RuntimeError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int


@dataclass(frozen=True)
class Mapping:
    top: str
    netlist: Path
    area_um2: float
    cells_by_type: dict[str, int]
    ports: tuple[Port, ...]

    @property
    def cell_count(self) -> int:
        return sum(self.cells_by_type.values())


# ------------------------------------------------------------------ 1. map
def synth_script(rtl: Path, top: str, lib: CellLibrary, cells: LibraryCells, netlist: Path) -> str:
    liberty = quote(lib.liberty)
    dont_use = " ".join(f"-dont_use {c.name}" for c in sorted(cells.dont_use, key=lambda c: c.name))
    hi, lo, buf = cells.tie("1"), cells.tie("0"), cells.buffer()
    lines = [f"read_verilog {quote(rtl)}", f"hierarchy -check -top {top}", f"synth -flatten -top {top}",
             f"abc -liberty {liberty} {dont_use}", "setundef -zero", "splitnets", "opt_clean -purge"]
    if hi and lo:
        lines.append(f"hilomap -singleton -hicell {hi[0]} {hi[1]} -locell {lo[0]} {lo[1]}")
    if buf:
        lines.append(f"insbuf -buf {buf[0]} {buf[1]} {buf[2]}")
    lines += ["opt_clean -purge", f"tee -q -o stat.json stat -json -liberty {liberty}",
              f"write_verilog -noattr -noexpr -nohex -nodec {quote(netlist)}", "write_json mapped.json"]
    return "\n".join(lines) + "\n"


def ports_of(mapped_json: dict, top: str) -> tuple[Port, ...]:
    ports = mapped_json["modules"][top]["ports"]
    return tuple(Port(n, p["direction"], len(p["bits"])) for n, p in ports.items())


def synthesise(rtl: Path, top: str, lib: CellLibrary, cells: LibraryCells, workdir: Path) -> Mapping:
    """Map `top` of `rtl` onto the library's cells; SynthError if anything is left unmapped."""
    workdir = Path(workdir).resolve()
    netlist = workdir / f"{top}_mapped.v"
    run_yosys(synth_script(rtl, top, lib, cells, netlist), workdir, "synth")
    stat = json.loads((workdir / "stat.json").read_text())["modules"][f"\\{top}"]
    by_type = dict(stat["num_cells_by_type"])
    generic = sorted(t for t in by_type if t.startswith("$"))
    if generic:
        raise SynthError(f"{top} on {lib.name}: step map: Yosys cells left unmapped ({', '.join(generic)}); "
                         "only combinational designs are mapped until the flip-flops exist")
    ports = ports_of(json.loads((workdir / "mapped.json").read_text()), top)
    return Mapping(top, netlist, float(stat["area"]), by_type, ports)


# ------------------------------------------------------------------ 3. proof
@dataclass(frozen=True)
class Proof:
    ok: bool
    detail: str                       # "SUCCESS" or the counterexample lines
    liberty_models: tuple[str, ...]   # cells proved on their Liberty function (Verilog model unreadable)
    log: Path


def truth_table_model(name: str, cells: LibraryCells) -> str:
    """A Verilog module for one cell from its Liberty function, as a constant truth table."""
    info = cells.cells[name]
    ins = list(info.inputs)
    body = []
    for pin, f in info.functions.items():
        bits = "".join(str(evaluate(f, {p: (k >> i) & 1 for i, p in enumerate(ins)}))
                       for k in reversed(range(1 << len(ins))))
        sel = "{" + ", ".join(reversed(ins)) + "}"
        body.append(f"  wire [{len(bits) - 1}:0] tt_{pin} = {len(bits)}'b{bits};\n  assign {pin} = tt_{pin}[{sel}];")
    decl = "".join(f"  input {p};\n" for p in ins) + "".join(f"  output {p};\n" for p in info.functions)
    return f"module {name} ({', '.join(ins + list(info.functions))});\n{decl}" + "\n".join(body) + "\nendmodule\n"


def proof_script(rtl: Path, top: str, netlist: Path, lib: CellLibrary, fallback: Path | None) -> str:
    defines = " ".join(f"-D{d}" for d in lib.sat_defines)
    lines = [f"read_verilog {defines} {quote(m)}" for m in lib.sat_models]
    if fallback:
        lines.append(f"read_verilog -overwrite {quote(fallback)}")
    lines += [f"read_verilog {quote(netlist)}", f"hierarchy -check -top {top}", "proc", "flatten",
              f"rename {top} gate", f"read_verilog {quote(rtl)}", f"rename {top} gold", "proc", "memory", "opt_clean",
              "miter -equiv -flatten -make_assert gold gate miter", "hierarchy -top miter",
              "sat -verify -prove-asserts -show-inputs -show-outputs miter"]
    return "\n".join(lines) + "\n"


_UNREADABLE = re.compile(r"Module `\\?([\w$]+)' referenced in module `\\?([\w$]+)'")


def prove(rtl: Path, top: str, netlist: Path, lib: CellLibrary, cells: LibraryCells, workdir: Path) -> Proof:
    """SAT miter: every output equal for every input. A cell whose Verilog model Yosys cannot
    evaluate (the kit's muxes use UDPs) is proved on its Liberty function and listed."""
    workdir = Path(workdir).resolve()
    fallback_cells: list[str] = []
    fallback = workdir / "liberty_models.v"
    while True:
        if fallback_cells:
            fallback.write_text("".join(truth_table_model(c, cells) for c in fallback_cells))
        try:
            run = run_yosys(proof_script(rtl, top, netlist, lib, fallback if fallback_cells else None),
                            workdir, "prove")
            return Proof("SAT proof finished - no model found: SUCCESS!" in run.text, "SUCCESS",
                         tuple(fallback_cells), run.log)
        except YosysError as e:
            m = _UNREADABLE.search(e.error)
            if m and m.group(2) in cells.cells and m.group(2) not in fallback_cells:
                fallback_cells.append(m.group(2))
                continue
            if "proof did fail" in e.error:
                text = e.log.read_text()
                cex = [l.strip() for l in text.splitlines() if re.match(r"\s+\\\S+\s+\d+\s+\S+\s+\S+", l)]
                return Proof(False, "; ".join(cex[:12]) or e.error, tuple(fallback_cells), e.log)
            raise


# ------------------------------------------------------------------ 4. simulation
@dataclass(frozen=True)
class Simulation:
    vectors: int
    mismatches: int
    exhaustive: bool
    first: tuple[str, ...]


def renamed_rtl(rtl_text: str, top: str, new: str) -> str:
    text, n = re.subn(rf"\bmodule\s+{re.escape(top)}\b", f"module {new}", rtl_text)
    if n != 1:
        raise SynthError(f"{top}: step simulate: expected one 'module {top}' in the RTL, found {n}")
    return text


def vectors(width: int, ports: tuple[Port, ...], seed: int, n_random: int) -> list[int]:
    """Corner vectors (zeros, ones, each input at its max alone and at zero alone, alternating
    bits) then seeded random ones, for an input vector of `width` bits."""
    full = (1 << width) - 1
    out = [0, full, int("01" * width, 2) & full, int("10" * width, 2) & full]
    lsb = 0
    for p in ports:
        if p.direction != "input":
            continue
        field_mask = ((1 << p.width) - 1) << lsb
        out += [field_mask, full ^ field_mask, 1 << lsb, (1 << (lsb + p.width - 1))]
        lsb += p.width
    rng = random.Random(seed)
    out += [rng.getrandbits(width) for _ in range(n_random)]
    return out


def testbench(top: str, rtl_top: str, ports: tuple[Port, ...], settle_ns: int, exhaustive: bool,
              n_vectors: int) -> str:
    ins = [p for p in ports if p.direction == "input"]
    outs = [p for p in ports if p.direction == "output"]
    n_in, n_out = sum(p.width for p in ins), sum(p.width for p in outs)

    def conns(vec: str, group: list[Port]) -> str:
        lsb, out = 0, []
        for p in group:
            out.append(f".{p.name}({vec}[{lsb + p.width - 1}:{lsb}])")
            lsb += p.width
        return ", ".join(out)

    src = "vectors.hex"
    load = "" if exhaustive else f'    $readmemh("{src}", mem);\n'
    stim = "vin = i;" if exhaustive else "vin = mem[i];"
    return f"""`timescale 1ns / 1ps
module tb;
  reg  [{n_in - 1}:0] vin;
  wire [{n_out - 1}:0] o_rtl, o_gate;
  reg  [{n_in - 1}:0] mem [0:{max(n_vectors - 1, 0)}];
  integer i, bad;
  {rtl_top} u_rtl ({conns('vin', ins)}, {conns('o_rtl', outs)});
  {top} dut ({conns('vin', ins)}, {conns('o_gate', outs)});
  initial begin
{load}    bad = 0;
    for (i = 0; i < {n_vectors}; i = i + 1) begin
      {stim}
      #{settle_ns};
      if (o_rtl !== o_gate) begin
        bad = bad + 1;
        if (bad <= 5) $display("MISMATCH in=%h rtl=%h gate=%h", vin, o_rtl, o_gate);
      end
    end
    $display("RESULT vectors=%0d mismatches=%0d", i, bad);
    $finish;
  end
endmodule
"""


def simulate(rtl: Path, mapping: Mapping, lib: CellLibrary, workdir: Path, seed: int = SEED,
             n_random: int = RANDOM_VECTORS) -> Simulation:
    """RTL and mapped netlist on the same vectors; every output compared with !== (X counts)."""
    workdir = Path(workdir).resolve() / "sim"
    workdir.mkdir(parents=True, exist_ok=True)
    top = mapping.top
    rtl_copy = workdir / f"{top}__rtl.v"
    rtl_copy.write_text(renamed_rtl(Path(rtl).read_text(), top, f"{top}__rtl"))
    n_in = sum(p.width for p in mapping.ports if p.direction == "input")
    exhaustive = n_in <= EXHAUSTIVE_MAX_BITS
    if exhaustive:
        n = 1 << n_in
    else:
        vecs = vectors(n_in, mapping.ports, seed, n_random)
        (workdir / "vectors.hex").write_text("".join(f"{v:x}\n" for v in vecs))
        n = len(vecs)
    settle_ns = 10 * (mapping.cell_count + 1)
    (workdir / "tb.v").write_text(testbench(top, f"{top}__rtl", mapping.ports, settle_ns, exhaustive, n))
    out = compile_and_run([*lib.sim_models, mapping.netlist, rtl_copy, workdir / "tb.v"], lib.sim_defines,
                          workdir, "tb")
    m = re.search(r"RESULT vectors=(\d+) mismatches=(\d+)", out)
    if not m:
        raise SynthError(f"{top} on {lib.name}: step simulate: no RESULT line (log {workdir / 'tb.sim.log'})")
    first = tuple(l for l in out.splitlines() if l.startswith("MISMATCH"))
    return Simulation(int(m.group(1)), int(m.group(2)), exhaustive, first)


# ------------------------------------------------------------------ 5. timing
@dataclass(frozen=True)
class Timing:
    arrival_ns: float
    startpoint: str
    endpoint: str


def sdc() -> str:
    return (f"create_clock -name vclk -period {CLOCK_PERIOD_NS}\n"
            "set_input_delay 0 -clock vclk [all_inputs]\nset_output_delay 0 -clock vclk [all_outputs]\n"
            f"set_input_transition {INPUT_SLEW_NS} [all_inputs]\nset_load {LOAD_PF} [all_outputs]\n")


def critical_path(mapping: Mapping, lib: CellLibrary, workdir: Path) -> Timing:
    """The worst input-to-output arrival; any OpenSTA warning or error stops the step."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "timing.sdc").write_text(sdc())
    tcl = (f"read_liberty {Path(lib.liberty).resolve()}\nread_verilog {mapping.netlist}\n"
           f"link_design {mapping.top}\nread_sdc {workdir / 'timing.sdc'}\n"
           "report_checks -path_delay max -digits 4\n")
    rc, out = sta.run_sta_raw(tcl, workdir, "timing")
    bad = sta.problems(out)
    m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", out, re.M)
    if rc != 0 or bad or not m:
        raise SynthError(f"{mapping.top} on {lib.name}: step timing: "
                         f"{bad[0] if bad else 'no path found' if rc == 0 else f'sta exit {rc}'} "
                         f"(log {workdir / 'timing.log'})")
    start = re.search(r"^Startpoint:\s*(\S+)", out, re.M)
    end = re.search(r"^Endpoint:\s*(\S+)", out, re.M)
    return Timing(float(m.group(1)), start.group(1) if start else "?", end.group(1) if end else "?")


# ------------------------------------------------------------------ one design, all stages
@dataclass
class DesignResult:
    design: str
    library: str
    cells: int = 0
    area_um2: float = 0.0
    cells_by_type: dict = field(default_factory=dict)
    delay_ns: float | None = None
    path: str = ""
    proof_ok: bool | None = None
    proof_detail: str = ""
    liberty_models: tuple = ()
    sim_vectors: int = 0
    sim_mismatches: int | None = None
    sim_exhaustive: bool = False
    sim_first: tuple = ()
    error: str = ""
    seconds: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.error and self.proof_ok is True and self.sim_mismatches == 0 and self.delay_ns is not None


def run_design(rtl: Path, top: str, lib: CellLibrary, cells: LibraryCells, workdir: Path,
               netlist: Path | None = None) -> DesignResult:
    """All stages for one design; `netlist` checks a given mapped netlist instead of mapping
    (that is how the planted faults are checked). Errors are recorded, not raised."""
    res = DesignResult(top, lib.name)
    workdir = Path(workdir).resolve()
    clock = time.perf_counter()

    def lap(stage: str):
        nonlocal clock
        now = time.perf_counter()
        res.seconds[stage] = round(now - clock, 3)
        clock = now

    try:
        if netlist is None:
            mapping = synthesise(rtl, top, lib, cells, workdir)
        else:
            mapping = given_mapping(netlist, top, lib, cells, workdir)
        res.cells, res.area_um2, res.cells_by_type = mapping.cell_count, mapping.area_um2, mapping.cells_by_type
        lap("map")
        check_cells(mapping.netlist, cells, model_modules(lib.sat_models) & model_modules(lib.sim_models))
        proof = prove(rtl, top, mapping.netlist, lib, cells, workdir)
        res.proof_ok, res.proof_detail, res.liberty_models = proof.ok, proof.detail, proof.liberty_models
        lap("prove")
        sim = simulate(rtl, mapping, lib, workdir)
        res.sim_vectors, res.sim_mismatches, res.sim_exhaustive, res.sim_first = (
            sim.vectors, sim.mismatches, sim.exhaustive, sim.first)
        lap("simulate")
        timing = critical_path(mapping, lib, workdir)
        res.delay_ns, res.path = timing.arrival_ns, f"{timing.startpoint} -> {timing.endpoint}"
        lap("timing")
    except (SynthError, NetlistError, YosysError, sta.StaError, RuntimeError) as e:
        res.error = str(e) if str(e).startswith(top) else f"{top} on {lib.name}: {e}"
    return res


def given_mapping(netlist: Path, top: str, lib: CellLibrary, cells: LibraryCells, workdir: Path) -> Mapping:
    """Cell counts, area and ports of a netlist written elsewhere (read back by Yosys);
    its cells are checked against the library first, so a foreign cell is named."""
    workdir = Path(workdir).resolve()
    check_cells(netlist, cells, model_modules(lib.sat_models) & model_modules(lib.sim_models))
    liberty = quote(lib.liberty)
    run_yosys(f"read_liberty -lib {liberty}\nread_verilog {quote(netlist)}\nhierarchy -check -top {top}\n"
              f"tee -q -o stat.json stat -json -liberty {liberty}\nwrite_json mapped.json\n", workdir, "read_netlist")
    stat = json.loads((workdir / "stat.json").read_text())["modules"][f"\\{top}"]
    ports = ports_of(json.loads((workdir / "mapped.json").read_text()), top)
    return Mapping(top, Path(netlist).resolve(), float(stat["area"]), dict(stat["num_cells_by_type"]), ports)
