"""Magic extraction to SPICE, for LVS ("lvs"), with R and C parasitics ("rc") or with C only
("c": the lvs netlist, hierarchy kept, plus every capacitance; for a routed block, where R+C
extraction of every net would be slow and the wires' resistance matters little at kHz clocks).

One Magic session reads the GDS once and extracts every requested cell: start-up and GDS
reading dominate the runtime for small cells, so a library is extracted in one call.
"""
from __future__ import annotations

import argparse
import contextlib
import fcntl
import hashlib
import re
import platform
import shutil
import subprocess
import sys
from pathlib import Path

from obpcell.signoff.tools import executable, kit

MODES = ("lvs", "rc", "c")
SENTINEL = "OBP_MAGIC_EXT_DONE"

# Per mode, the ext2spice (and extresist) commands after `extract all`. `%(out)s` is the
# output file. rc: extresist needs the .sim/.nodes files of ext2sim; `subcircuit top on`
# gives the .subckt wrapper that the lvs mode writes by itself.
_MODE_TCL = {
    "lvs": """
        ext2spice lvs
        ext2spice -o %(out)s
""",
    "rc": """
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice subcircuit top on
        ext2spice extresist on
        ext2spice -o %(out)s
""",
    "c": """
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o %(out)s
""",
}


class MagicExtError(RuntimeError):
    pass


def tcl_word(s: str) -> str:
    """A Tcl brace-quoted word; refuses what braces cannot quote safely."""
    if any(ch in s for ch in "{}\\\n"):
        raise MagicExtError(f"cannot pass {s!r} to Magic (braces, backslash or newline)")
    return "{" + s + "}"


def ext_script(gds: Path, cells: list[str], outdir: Path, mode: str,
               ref_spice: dict[str, Path]) -> str:
    """The Tcl for one session. Each cell is extracted in `outdir` (Magic writes .ext/.sim
    files into the current directory) into outdir/<cell>.spice."""
    lines = [
        "if {[catch {",
        f"    gds read {tcl_word(str(gds))}",
        f"    cd {tcl_word(str(outdir))}",
    ]
    for cell in cells:  # all checked before any extraction starts
        c = tcl_word(cell)
        lines.append(f"    if {{[cellname list exists {c}] eq \"0\"}} {{ error \"cell {cell} not found\" }}")
    for cell in cells:
        c = tcl_word(cell)
        lines += [
            f"    load {c}",
            "    select top cell",
        ]
        if cell in ref_spice:
            # port order follows the reference subckt instead of label reading order
            lines.append(f"    readspice {tcl_word(str(ref_spice[cell]))}")
        lines += ["    extract path .", "    extract all"]
        lines.append(_MODE_TCL[mode] % {"out": tcl_word(str(outdir / f"{cell}.spice"))})
        lines.append(f"    puts \"OBP_EXT_CELL_DONE\\t{cell}\"")
    lines += [
        f"    puts {SENTINEL}",
        "} err]} {",
        "    puts \"OBP_MAGIC_ERROR\\t$err\"",
        "}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def extract(gds: Path, cells: list[str], workdir: Path, mode: str,
            ref_spice: dict[str, Path] | None = None, timeout: float = 1800) -> dict[str, Path]:
    """Extract `cells` of `gds`; returns {cell: workdir/<mode>/<cell>.spice}.

    ref_spice maps a cell to a reference netlist holding its .subckt, read before the
    extraction so the extracted ports come out in the reference order.
    """
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}; use one of {MODES}")
    if not cells:
        raise ValueError("no cells to extract")
    ref_spice = dict(ref_spice or {})
    for cell, ref in ref_spice.items():
        if not Path(ref).is_file():
            raise MagicExtError(f"reference netlist for {cell} not found: {ref}")
    k = kit()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicExtError(f"magic extract: no GDS file {gds}")
    workdir = Path(workdir).resolve()
    outdir = workdir / mode
    outdir.mkdir(parents=True, exist_ok=True)
    outs = {c: outdir / f"{c}.spice" for c in cells}
    for p in outs.values():
        p.unlink(missing_ok=True)  # a stale netlist must not pass for a fresh one
    log = workdir / f"magic_ext_{mode}.log"
    with _fixed_stage(gds, cells, mode, ref_spice) as (stage, script):
        (workdir / f"magic_ext_{mode}.tcl").write_text(script)
        cmd = fixed_addresses() + [executable("magic"), "-dnull", "-noconsole", "-rcfile", str(k.magicrc), "ext.tcl"]
        try:
            p = subprocess.run(cmd, cwd=stage / "out", env=_fixed_env(k, stage), stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               timeout=timeout)
        except subprocess.TimeoutExpired as e:
            raise MagicExtError(f"magic extract {gds}: timed out after {timeout} s") from e
        for f in (stage / "out").iterdir():
            if f.is_file() and f.name != "ext.tcl":
                shutil.copyfile(f, outdir / f.name)
    log.write_text(p.stdout)
    out_lines = p.stdout.splitlines()
    errs = [l for l in out_lines if l.startswith("OBP_MAGIC_ERROR")]
    if errs:
        raise MagicExtError(f"magic extract {gds}: {errs[0].split(chr(9), 1)[-1]} (log {log})")
    if p.returncode != 0 or SENTINEL not in out_lines:
        raise MagicExtError(f"magic extract {gds}: did not finish (exit {p.returncode}, log {log})")
    for cell, path in outs.items():
        if not path.is_file() or not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", path.read_text(), re.I | re.M):
            raise MagicExtError(f"magic extract {gds}: no netlist with .subckt {cell} at {path} (log {log})")
    if mode == "rc":
        for path in outs.values():
            path.write_text(canonical_order(strip_floating_marks(path.read_text())))
    elif mode == "c":
        for path in outs.values():
            path.write_text(strip_floating_marks(path.read_text()))
    return outs


STAGE_ROOT = Path("/tmp")     # not $TMPDIR: the staging path must be the same on every machine


@contextlib.contextmanager
def _fixed_stage(gds: Path, cells: list[str], mode: str, ref_spice: dict[str, Path]):
    """A staging folder whose path, file names and script do not depend on where the
    checkout lies. Why: with address randomisation off, Magic's heap layout still follows
    the length of every path and environment string it stores, and its extraction order
    follows the heap (the same library extracted from the working checkout and from a fresh
    clone in another folder gave different R+C netlists). Keyed by the inputs' digest, locked against a twin run;
    the folder and its lock outlive the run (removing them let a twin that waited on the lock find no
    folder: two parallel tests extracting the same dfxtp_1 failed with FileNotFoundError), only what the
    run wrote is removed."""
    refs = {c: Path(r).read_bytes() for c, r in ref_spice.items()}
    h = hashlib.sha256(gds.read_bytes())
    for part in [mode, *cells, *(c.encode() + b"\0" + r for c, r in sorted(refs.items()))]:
        h.update(part if isinstance(part, bytes) else part.encode())
        h.update(b"\0")
    stage = STAGE_ROOT / f"obpcell-magic-{h.hexdigest()[:16]}"
    stage.mkdir(exist_ok=True)
    with open(stage / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            out = stage / "out"
            shutil.rmtree(out, ignore_errors=True)
            out.mkdir()
            shutil.copyfile(gds, out / "in.gds")
            names = {c: f"ref{i}.spice" for i, c in enumerate(sorted(refs))}
            for c, name in names.items():
                (out / name).write_bytes(refs[c])
            script = ext_script(Path("in.gds"), cells, Path("."), mode, {c: Path(n) for c, n in names.items()})
            (out / "ext.tcl").write_text(script)
            yield stage, script
        finally:   # the folder and its lock stay: a twin run waiting on the lock goes on in it
            shutil.rmtree(stage / "out", ignore_errors=True)


def _fixed_env(k, stage: Path) -> dict[str, str]:
    """Only what Magic needs, with values that do not depend on the caller's environment."""
    magic_dir = str(Path(executable("magic")).parent)
    return {"PATH": f"{magic_dir}:/usr/local/bin:/usr/bin:/bin", "HOME": str(stage), "PDK_ROOT": str(k.pdk_root),
            "PDK": k.pdk, "LANG": "C"}


def fixed_addresses() -> list[str]:
    """The prefix that runs a tool with address-space randomisation off. Magic's extraction
    walks tables in an order that follows its heap addresses: with randomised addresses the
    same library extracted twice gave different R+C netlists (a capacitance's last digit, the
    names of split nodes), and the Liberty's last digits followed. `setarch -R` (util-linux)
    makes repeated extractions identical."""
    setarch = shutil.which("setarch")
    if setarch is None:
        raise MagicExtError("setarch (util-linux) not found: Magic's R+C extraction is repeatable only with "
                            "address randomisation off")
    return [setarch, platform.machine(), "-R"]


def canonical_order(spice: str) -> str:
    """Magic names and orders the parasitic elements (and the two nodes of each) differently
    from run to run; the simulator's matrix order, and so its last digits, follow it. Each
    R and C gets its nodes in sorted order, the elements of a subcircuit are sorted and
    renumbered, so repeated characterisations are bit-identical."""
    lines = re.sub(r"\n\+", " ", spice).splitlines()
    out, body = [], None
    for line in lines:
        if re.match(r"^\.subckt\b", line, re.I):
            out.append(line)
            body = []
        elif re.match(r"^\.ends\b", line, re.I) and body is not None:
            out += _renumber(body)
            out.append(line)
            body = None
        elif body is not None:
            if line.strip():
                body.append(line.split())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def _renumber(elements: list[list[str]]) -> list[str]:
    keyed = []
    for f in elements:
        kind = f[0][0].upper()
        rest = f[1:]
        if kind in "RC" and len(rest) >= 3:
            rest = sorted(rest[:2]) + rest[2:]
        keyed.append((kind, rest))
    keyed.sort()
    count: dict[str, int] = {}
    out = []
    for kind, rest in keyed:
        n = count.get(kind, 0)
        count[kind] = n + 1
        out.append(" ".join([f"{kind}{n}"] + rest))
    return out


def strip_floating_marks(spice: str) -> str:
    """Magic appends ' **FLOATING' to capacitors on floating nodes; ngspice reads it as a
    parameter and stops, so the mark is dropped (the capacitor stays)."""
    return re.sub(r"\s+\*\*FLOATING\s*$", "", spice, flags=re.M)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Magic extraction of cells of a GDS to SPICE")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--mode", choices=MODES, default="lvs")
    ap.add_argument("--workdir", type=Path, default=Path("build/signoff/magic_ext"))
    ap.add_argument("--ref", type=Path, help="reference netlist holding the cells' .subckt")
    a = ap.parse_args(argv)
    refs = {c: a.ref for c in a.cells} if a.ref else None
    for cell, path in extract(a.gds, a.cells, a.workdir, a.mode, refs).items():
        print(f"{cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
