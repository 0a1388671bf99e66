"""Do the values the flows use agree with the specification? Every SDC file the flows read or
write (clock, I/O delays, driving cell, load, input transition), every timing derate, the Liberty
limits of the committed Liberty files (and their corner), and every corner-RC pair (the Liberty a
routed flow times with, the RC file it sources, and that file's values).

SDC and RC files are Tcl: they are evaluated by tclsh with every command recorded (an `unknown`
that records), so a value computed in Tcl (`[expr $clk_period * $clk_io_pct]`) is checked as the
tool would see it. Each problem names the file, the command or entry, the value and the
specification's.

    python -m obpcell.checks.spec_conformance [BUILD]     # exit 1 and the list on any problem
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import sys
from dataclasses import dataclass, field
from pathlib import Path

from obpcell import REPO_ROOT, spec
from obpcell.flows.characterize import liberty

REL_TOL = 1e-6

# stand-ins for the SDC object queries; every other command lands in `unknown` and is recorded
_RECORDER_TCL = r"""
proc obp_rec {args} { puts "OBP_CMD [list {*}$args]" }
proc get_ports {args} { return [list PORTS {*}$args] }
proc get_pins {args} { return [list PINS {*}$args] }
proc get_clocks {args} { return [list CLOCKS {*}$args] }
proc get_cells {args} { return [list CELLS {*}$args] }
proc get_nets {args} { return [list NETS {*}$args] }
proc all_inputs {args} { return [list ALL_INPUTS {*}$args] }
proc all_outputs {args} { return [list ALL_OUTPUTS] }
proc all_clocks {args} { return [list ALL_CLOCKS] }
proc all_registers {args} { return [list ALL_REGISTERS] }
proc current_design {args} { return obp_design }
proc unknown {cmd args} { obp_rec $cmd {*}$args; return "" }
"""


class ConformanceError(RuntimeError):
    pass


def tcl_commands(script: str, env: dict[str, str] | None = None, workdir: Path | None = None) -> list[list[str]]:
    """Run a Tcl script (SDC or set_layer_rc) under the recorder; the recorded commands as word lists."""
    full_env = {k: v for k, v in os.environ.items() if not k.startswith("OBP_SDC_")}
    full_env.update(env or {})
    # from a file, not standard input: tclsh reading its standard input goes on past an error
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / "script.tcl"
        f.write_text(_RECORDER_TCL + "\n" + script + "\n")
        p = subprocess.run(["tclsh", str(f)], capture_output=True, text=True, env=full_env, cwd=workdir or d)
    if p.returncode != 0:
        raise ConformanceError(f"tclsh could not evaluate the script: {p.stderr.strip() or p.stdout.strip()}")
    out = []
    for line in p.stdout.splitlines():
        if line.startswith("OBP_CMD "):
            out.append(_tcl_list(line[len("OBP_CMD "):]))
    return out


def _tcl_list(text: str) -> list[str]:
    """A Tcl list as written by `list`: words, braced words (nested braces kept inside)."""
    words, i = [], 0
    while i < len(text):
        if text[i].isspace():
            i += 1
            continue
        if text[i] == "{":
            depth, j = 1, i + 1
            while depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            words.append(text[i:j].replace("\\", ""))
            i = j
    return words


# ------------------------------------------------------------------ SDC
@dataclass
class SdcValues:
    """What an SDC sets: clocks as (name, period, port or ""), the I/O delays, loads, driving cells,
    input transitions, and any derate as its words."""
    clocks: list[tuple[str, float, str]] = field(default_factory=list)
    input_delays: list[float] = field(default_factory=list)
    output_delays: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    driving_cells: list[str] = field(default_factory=list)
    input_transitions: list[float] = field(default_factory=list)
    derates: list[str] = field(default_factory=list)


def _opt(words: list[str], name: str) -> str | None:
    return words[words.index(name) + 1] if name in words and words.index(name) + 1 < len(words) else None


_VALUED_OPTIONS = {"-clock", "-reference_pin", "-lib_cell", "-pin", "-from_pin", "-library"}


def _first_value(words: list[str]) -> float:
    """The first bare number of a command's words (its value), past options and their values."""
    skip = False
    for w in words[1:]:
        if skip:
            skip = False
        elif w.startswith("-") and not re.fullmatch(r"-[0-9.]+(e-?[0-9]+)?", w):
            skip = w in _VALUED_OPTIONS
        else:
            try:
                return float(w)
            except ValueError:
                continue
    raise ConformanceError(f"no value in SDC command {' '.join(words)!r}")


def _port_of(words: list[str]) -> str:
    for w in words:
        if w.startswith("PORTS "):
            return " ".join(w.split()[1:]).strip("{}")
    return ""


def sdc_values(commands: list[list[str]]) -> SdcValues:
    v = SdcValues()
    for w in commands:
        cmd = w[0]
        if cmd == "create_clock":
            v.clocks.append((_opt(w, "-name") or "", float(_opt(w, "-period")), _port_of(w)))
        elif cmd == "set_input_delay":
            v.input_delays.append(_first_value(w))
        elif cmd == "set_output_delay":
            v.output_delays.append(_first_value(w))
        elif cmd == "set_load":
            v.loads.append(_first_value(w))
        elif cmd == "set_driving_cell":
            v.driving_cells.append(_opt(w, "-lib_cell") or "")
        elif cmd == "set_input_transition":
            v.input_transitions.append(_first_value(w))
        elif cmd == "set_timing_derate":
            v.derates.append(" ".join(w[1:]))
    return v


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= REL_TOL * max(abs(a), abs(b), 1e-12)


def check_sdc(label: str, v: SdcValues, want: dict, derates: list) -> list[str]:
    """Problems of one SDC against the specification's [sdc.<name>] and [derates]."""
    out = []
    if len(v.clocks) != 1:
        out.append(f"{label}: {len(v.clocks)} clocks, the specification has one")
    for name, period, port in v.clocks:
        if not _close(period, want["period_ns"]):
            out.append(f"{label}: clock {name} period {period:g} ns, the specification's {want['period_ns']:g} ns")
        if port != want["clock_port"]:
            out.append(f"{label}: clock {name} on port {port or '(virtual)'!s}, the specification's "
                       f"{want['clock_port'] or '(virtual)'}")
    io = want["io_fraction"] * want["period_ns"]
    for kind, vals in (("set_input_delay", v.input_delays), ("set_output_delay", v.output_delays)):
        if not vals:
            out.append(f"{label}: no {kind}")
        out += [f"{label}: {kind} {x:g} ns, the specification's {io:g} ns ({want['io_fraction']:g} of the period)"
                for x in vals if not _close(x, io)]
    for kind, vals, key, unit in (("set_load", v.loads, "load_pf", "pF"),
                                  ("set_input_transition", v.input_transitions, "input_transition_ns", "ns")):
        if want[key] and not vals:
            out.append(f"{label}: no {kind}, the specification's {want[key]:g} {unit}")
        if not want[key] and vals:
            out.append(f"{label}: {kind} {vals[0]:g} {unit}, the specification sets none")
        out += [f"{label}: {kind} {x:g} {unit}, the specification's {want[key]:g} {unit}"
                for x in vals if want[key] and not _close(x, want[key])]
    if want["driving_cell"] and not v.driving_cells:
        out.append(f"{label}: no set_driving_cell, the specification's {want['driving_cell']}")
    out += [f"{label}: set_driving_cell {c or '(none)'}, the specification's {want['driving_cell'] or '(none)'}"
            for c in v.driving_cells if c != want["driving_cell"]]
    out += [f"{label}: set_timing_derate {d}, the specification lists no such derate" for d in v.derates
            if d not in derates]
    return out


SDC_COMMANDS = ("create_clock", "set_input_delay", "set_output_delay", "set_load", "set_driving_cell",
                "set_input_transition", "set_timing_derate")


def sdc_lines(script: str) -> str:
    """The SDC commands of a larger tool script (one command a line)."""
    return "".join(line + "\n" for line in script.splitlines() if line.strip().split(" ")[0] in SDC_COMMANDS)


@dataclass(frozen=True)
class SdcSource:
    """One SDC the flows use: a label, its text, the environment it is read with, the spec entry."""
    label: str
    text: str
    env: dict
    name: str


def sdc_sources(build: Path | None = None, root: Path = REPO_ROOT, spec_d: dict | None = None) -> list[SdcSource]:
    """Every SDC the flows read (committed files, with the environment the flow gives them), write
    (synthesis and the library's OpenSTA check, from their writers) and, where a build exists, the
    SDC files ORFS wrote into its results."""
    from obpcell.cells.library import CELLS, liberty_cells
    from obpcell.flows.characterize.sequential import cts_tcl
    from obpcell.flows.characterize.sta_netlist import all_cells_netlist, sdc as sta_sdc
    from obpcell.flows.synth.flow import sdc as synth_sdc
    out = []
    for name in ("gcd", "block_orfs"):
        f = root / spec.value(f"sdc.{name}.file", spec_d)
        out.append(SdcSource(str(f.relative_to(root)), f.read_text(), spec.sdc_env(name, spec_d), name))
    out.append(SdcSource("synthesis flow (obpcell.flows.synth.flow.sdc)", synth_sdc(), {}, "synth"))
    net = all_cells_netlist([CELLS[n] for n in liberty_cells()])
    out.append(SdcSource("library OpenSTA check (obpcell.flows.characterize.sta_netlist.sdc)", sta_sdc(net), {},
                         "library_sta"))
    cts = cts_tcl(Path("tech.lef"), Path("cells.lef"), Path("cells.lib"), Path("cts.v"), Path("platform"), "site")
    out.append(SdcSource("clock tree check (obpcell.flows.characterize.sequential.cts_tcl)", sdc_lines(cts), {},
                         "cts_check"))
    if build is not None:
        # the SDC of each ORFS stage (1_synth.sdc ... 6_final.sdc); ORFS's updated_clks.sdc is no
        # constraint but a report: the period at which the routed design would just fail
        for f in sorted((Path(build) / "gcd").glob("*/results/*/gcd/*/[0-9]_*.sdc")):
            # copies of constraint.sdc read with the flow's environment; write_sdc's own are literal
            out.append(SdcSource(str(f), f.read_text(), spec.sdc_env("gcd", spec_d), "gcd"))
    return out


def check_sdc_source(s: SdcSource, spec_d: dict | None = None) -> list[str]:
    v = sdc_values(tcl_commands(s.text, s.env))
    return check_sdc(s.label, v, spec.value(f"sdc.{s.name}", spec_d), list(spec.value("derates.entries", spec_d)))


# ------------------------------------------------------------------ Liberty limits
def check_liberty(label: str, text: str, spec_d: dict | None = None) -> list[str]:
    """A Liberty's corner (its operating conditions against the specification's corner of that
    name), default_max_transition and every output pin's max_capacitance (the load its own
    transition tables reach default_max_transition at, at most the specification's max_load_pf)."""
    lib = liberty.parse(text)
    out = []
    name = lib.attrs.get("default_operating_conditions", "")
    try:
        c = spec.corner(name, spec_d)
    except spec.SpecError:
        return [f"{label}: corner {name!r} is not one of the specification's"]
    for attr, want in (("nom_voltage", c.vdd_v), ("nom_temperature", c.temp_c)):
        got = float(lib.attrs.get(attr, "nan"))
        if not _close(got, want):
            out.append(f"{label}: {attr} {got:g}, the specification's {want:g} for {c.name}")
    lim = spec.value("liberty", spec_d)
    got = float(lib.attrs.get("default_max_transition", "nan"))
    if not _close(got, lim["default_max_transition_ns"]):
        out.append(f"{label}: default_max_transition {got:g} ns, the specification's {lim['default_max_transition_ns']:g} ns")
    mt = float(lib.attrs.get("default_max_transition", "nan"))
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            got = float(pin.attrs.get("max_capacitance", "nan"))
            want = drive_limit_pf(lib, pin, mt, lim["max_load_pf"])
            # recomputed from the tables' 5 significant digits: within the committed-file tolerance
            if not abs(got - want) <= lim["committed_rel_tolerance"] * max(abs(want), 1e-6):
                out.append(f"{label}: {cell.args[0]} pin {pin.args[0]} max_capacitance {got:g} pF, its own "
                           f"transition tables reach default_max_transition {mt:g} ns at {want:.5g} pF "
                           f"(at most the specification's {lim['max_load_pf']:g} pF)")
    return out


def drive_limit_pf(lib, pin, max_transition_ns: float, cap_pf: float) -> float:
    """The largest load at which every transition table of an output pin (every timing group,
    rise and fall, every row of input slew, a table's rows extended linearly in slew to
    `max_transition_ns` when its slews stop short of it) stays within `max_transition_ns`,
    linear between the loads; at most `cap_pf`. Computed here from the Liberty's own tables,
    apart from the writer's code."""
    best = cap_pf
    for t in pin.find("timing"):
        for g in t.groups:
            if g.kind not in ("rise_transition", "fall_transition"):
                continue
            tmpl = (lib.find("lu_table_template", g.args[0]) or [None])[0]
            if tmpl is None:
                continue
            slews = liberty.numbers(tmpl.attrs["index_1"][0][0])
            loads = liberty.numbers(tmpl.attrs["index_2"][0][0])
            rows = [liberty.numbers(r) for r in g.attrs["values"][0]]
            best = min(best, loads[-1])
            if slews[-1] < max_transition_ns and len(rows) > 1:
                f = (max_transition_ns - slews[-2]) / (slews[-1] - slews[-2])
                rows.append([a + (b - a) * f for a, b in zip(rows[-2], rows[-1])])
            for row in rows:
                best = min(best, _load_at(row, loads, max_transition_ns))
    return best


def _load_at(row: list[float], loads: list[float], limit: float) -> float:
    """Where a rising row of transitions against load reaches `limit` (linear; the last load if never)."""
    for k, v in enumerate(row):
        if v > limit:
            j = max(k, 1)
            dv = row[j] - row[j - 1]
            if dv <= 0:
                return loads[j - 1]
            return max(0.0, min(loads[k], loads[j - 1] + (limit - row[j - 1]) * (loads[j] - loads[j - 1]) / dv))
    return loads[-1]


def liberty_files(root: Path = REPO_ROOT) -> list[Path]:
    return sorted((root / "lib").glob("obpcell__*.lib"))


def check_liberty_set(files: list[Path], spec_d: dict | None = None) -> list[str]:
    """Each file, and one file per corner of the specification's characterisation."""
    out = []
    names = {f.stem.removeprefix("obpcell__"): f for f in files}
    for c in spec.corner_names("characterisation.corners", spec_d):
        if c not in names:
            out.append(f"lib/: no Liberty of the specification's corner {c}")
    for n, f in names.items():
        problems = check_liberty(f.name, f.read_text(), spec_d)
        out += problems
        if not problems and liberty.parse(f.read_text()).attrs.get("default_operating_conditions") != n:
            out.append(f"{f.name}: holds corner {liberty.parse(f.read_text()).attrs.get('default_operating_conditions')}")
    return out


# ------------------------------------------------------------------ corner-RC pairs
def rc_values(commands: list[list[str]]) -> dict:
    """set_layer_rc and set_wire_rc of an RC file: {"layers": {l: [c, r]}, "vias": {v: r},
    "signal_layer": l, "clock_layer": l}."""
    out: dict = {"layers": {}, "vias": {}, "signal_layer": "", "clock_layer": ""}
    for w in commands:
        if w[0] == "set_layer_rc" and "-layer" in w:
            out["layers"][_opt(w, "-layer")] = [float(_opt(w, "-capacitance")), float(_opt(w, "-resistance"))]
        elif w[0] == "set_layer_rc" and "-via" in w:
            out["vias"][_opt(w, "-via")] = float(_opt(w, "-resistance"))
        elif w[0] == "set_wire_rc":
            out["signal_layer" if "-signal" in w else "clock_layer"] = _opt(w, "-layer")
    return out


def check_rc(label: str, got: dict, want: dict) -> list[str]:
    out = []
    for key in ("signal_layer", "clock_layer"):
        if got[key] != want[key]:
            out.append(f"{label}: {key} {got[key]!r}, the specification's {want[key]!r}")
    for kind in ("layers", "vias"):
        for k in sorted(set(got[kind]) | set(want[kind])):
            g, w = got[kind].get(k), want[kind].get(k)
            if g is None or w is None:
                out.append(f"{label}: {kind[:-1]} {k} {'missing' if g is None else 'not in the specification'}")
            elif not all(_close(a, b) for a, b in zip(g if isinstance(g, list) else [g], w if isinstance(w, list) else [w])):
                out.append(f"{label}: {kind[:-1]} {k} {g}, the specification's {w}")
    return out


def check_corner_rc(cfg: dict[str, str], label: str, root: Path = REPO_ROOT, spec_d: dict | None = None) -> list[str]:
    """A routed flow's platform: the Liberty it times with is the specification's timing corner,
    that corner is paired with an RC corner, the platform sources that RC corner's file, whose
    values are the specification's; its supply voltage is the corner's."""
    out = []
    libs = cfg.get("LIB_FILES", "").split()
    m = re.search(r"obpcell__(\w+)\.lib$", libs[0]) if libs else None
    if not m:
        return [f"{label}: LIB_FILES names no obpcell Liberty: {cfg.get('LIB_FILES', '')!r}"]
    lib_corner = m.group(1)
    want_corner = spec.corner_name("flows.timing_corner", spec_d)
    if lib_corner != want_corner:
        out.append(f"{label}: LIB_FILES times with {lib_corner}, the specification's timing corner is {want_corner}")
    try:
        c = spec.corner(lib_corner, spec_d)
    except spec.SpecError:
        return out + [f"{label}: LIB_FILES corner {lib_corner} is not one of the specification's"]
    if not c.rc:
        return out + [f"{label}: {c.name} is paired with no RC corner in the specification, "
                      f"yet the platform times it with {cfg.get('SET_RC_TCL', '(none)')}"]
    rc = spec.value(f"rc.{c.rc}", spec_d)
    rc_file = Path(cfg.get("SET_RC_TCL", ""))
    if rc_file.name != Path(rc["file"]).name:
        out.append(f"{label}: SET_RC_TCL {rc_file}, the specification pairs {c.name} with RC corner {c.rc} "
                   f"({rc['file']})")
    if rc_file.is_file():
        out += check_rc(str(rc_file.name), rc_values(tcl_commands(rc_file.read_text())), rc)
    supplies = spec.value("flows.power_nets_v", spec_d)
    pwr = cfg.get("PWR_NETS_VOLTAGES", "").split()
    got_v = dict(zip(pwr[0::2], (float(x) for x in pwr[1::2])))
    for net, v in supplies.items():
        if not _close(got_v.get(net, float("nan")), v) or not _close(v, c.vdd_v):
            out.append(f"{label}: PWR_NETS_VOLTAGES {net} {got_v.get(net)}, the specification's {v:g} V "
                       f"({c.name}: {c.vdd_v:g} V)")
    return out


# ------------------------------------------------------------------ all
def check_all(build: Path | None = None, root: Path = REPO_ROOT, platform_dir: Path | None = None,
              spec_d: dict | None = None) -> list[str]:
    from obpcell.flows.block.flow import PLATFORM_DIR, platform_config
    out = []
    for s in sdc_sources(build, root, spec_d):
        out += check_sdc_source(s, spec_d)
    out += check_liberty_set(liberty_files(root), spec_d)
    pdir = platform_dir or PLATFORM_DIR
    out += check_corner_rc(platform_config(pdir, root), str(Path(pdir) / "config.mk"), root, spec_d)
    return out


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    build = Path(args[0]) if args else None
    problems = check_all(build if build and build.is_dir() else None)
    for p in problems:
        print(f"spec conformance: {p}")
    print(f"spec conformance: {'PASS' if not problems else f'FAIL ({len(problems)} problems)'}")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
