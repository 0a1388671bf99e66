"""The check's own ngspice decks: the kit's continuous FET models included whole, copies of the
extracted cell each on its own VPWR and VPB sources (their sum is the cell's supply energy, so an
energy taken from the wrong supply shows), ideal PWL input ramps, and a `.control` block that writes
every accepted time point (`wrdata`); nothing is measured inside ngspice.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import spec

SLEW_LO, SLEW_HI = spec.value("characterisation.slew_thresholds")
SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
MODEL_FILES = ("parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
               "models_global.spice", "models_fet.spice")
# the kit's continuous models expect these switches (Monte Carlo off, nominal)
MODEL_SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def model_lines(tech: Path, process: str) -> list[str]:
    """The kit's `combined/continuous` model files for a process corner, included whole."""
    d = Path(tech) / "combined" / "continuous"
    return [MODEL_SWITCHES] + [f".include {d / f.format(process=process)}" for f in MODEL_FILES]


def subckt_pins(netlist: str, cell: str) -> list[str]:
    """The pins of `.subckt <cell> ...`, in order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if m is None:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def ramp_ns(slew_ns: float) -> float:
    """The whole ramp of an ideal linear edge whose lower-to-upper threshold time is slew_ns."""
    return slew_ns / (SLEW_HI - SLEW_LO)


def _t(t_ns: float) -> str:
    """A PWL time in ps, on a 0.01 ps grid (never two breakpoints a hair apart)."""
    return f"{round(t_ns * 1e3, 2):.2f}p"


@dataclass
class Drive:
    """An input's level at t=0 and its edges: (50 % time ns, new level, slew ns)."""
    initial: int
    edges: list[tuple[float, int, float]] = field(default_factory=list)

    def level_at(self, t_ns: float) -> int:
        lvl = self.initial
        for t, v, _ in self.edges:
            if t <= t_ns:
                lvl = v
        return lvl


def pwl(d: Drive, vdd: float) -> str:
    lvl = d.initial
    pts = [f"0 {vdd * lvl:g}"]
    for t, v, s in sorted(d.edges):
        if v == lvl:
            continue
        h = ramp_ns(s) / 2
        pts += [f"{_t(t - h)} {vdd * lvl:g}", f"{_t(t + h)} {vdd * v:g}"]
        lvl = v
    return f"PWL({' '.join(pts)})"


@dataclass
class Copy:
    """One instance of the cell: its tag, input drives and the load on every output (pF)."""
    tag: str
    drives: dict[str, Drive]
    load_pf: float


def node(tag: str, pin: str) -> str:
    return f"{tag}_{pin}".lower()


def copy_lines(c: Copy, cell: str, pins: list[str], vdd: float) -> list[str]:
    conn = []
    for p in pins:
        if p == "VPWR":
            conn.append(node(c.tag, "vpwr"))
        elif p == "VPB":
            conn.append(node(c.tag, "vpb"))
        elif p in GROUND_PINS:
            conn.append("0")
        else:
            conn.append(node(c.tag, p))
    out = [f"Vp_{c.tag} {node(c.tag, 'vpwr')} 0 {vdd:g}", f"Vb_{c.tag} {node(c.tag, 'vpb')} 0 {vdd:g}",
           f"X{c.tag} {' '.join(conn)} {cell}"]
    for p, d in c.drives.items():
        out.append(f"Vi_{c.tag}_{p} {node(c.tag, p)} 0 {pwl(d, vdd)}")
    for p in pins:
        if p not in c.drives and p not in SUPPLY_PINS + GROUND_PINS:
            out.append(f"Cl_{c.tag}_{p} {node(c.tag, p)} 0 {c.load_pf * 1e-12:.6g}")
    return out


def vectors(c: Copy, pins: list[str]) -> list[str]:
    """What the deck writes of a copy: every pin's voltage, both supplies' and every input's current."""
    sig = [p for p in pins if p not in SUPPLY_PINS + GROUND_PINS]
    return ([f"v({node(c.tag, p)})" for p in sig] + [f"i(vp_{c.tag})".lower(), f"i(vb_{c.tag})".lower()] +
            [f"i(vi_{c.tag}_{p})".lower() for p in c.drives])


@dataclass(frozen=True)
class Numerics:
    """The check's own transient settings."""
    reltol: float
    chgtol: float
    max_step_ps: float
    method: str
    solver: str


def numerics() -> Numerics:
    return Numerics(spec.value("libcheck.reltol"), spec.value("libcheck.chgtol_c"), spec.value("libcheck.max_step_ps"),
                    spec.value("libcheck.method"), spec.value("libcheck.solver"))


def deck(cell: str, netlist: Path, pins: list[str], tech: Path, process: str, temp_c: float, vdd: float,
         copies: list[Copy], stop_ns: float, wave_file: str, num: Numerics) -> str:
    """A transient deck: every copy from t=0 (the operating point of its initial levels) to stop_ns,
    every vector of every copy written to wave_file."""
    lines = [f"* independent check: {cell}, {process} {temp_c:g} C {vdd:g} V, {len(copies)} copies",
             *model_lines(tech, process), f".include {netlist}", f".temp {temp_c:g}",
             f".options {num.solver} reltol={num.reltol:g} chgtol={num.chgtol:g} method={num.method}"]
    vecs = []
    for c in copies:
        lines += copy_lines(c, cell, pins, vdd)
        vecs += vectors(c, pins)
    step = num.max_step_ps
    # one thread per ngspice (the check runs many side by side); a fixed seed, though nothing here draws one
    lines += [".control", "set num_threads=1", "set rndseed=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 1p {stop_ns * 1e3:.1f}p 0 {step:g}p"]
    lines += [f"wrdata {wave_file} {' '.join(vecs)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)
