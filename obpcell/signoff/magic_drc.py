"""Magic DRC, style drc(full), in batch, with every error box in microns.

Magic is the kit's reference DRC (it has the tap/latch-up rules the KLayout decks lack),
but it reports in internal units and only inside the cursor box; this wrapper hides both.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from obpcell.signoff.drc_result import DrcError, DrcResult, magic_rule_id, normalize_box
from obpcell.signoff.tools import executable, kit

ENGINE = "magic drc(full)"
SENTINEL = "OBP_MAGIC_DRC_DONE"
# Printed by the GDS reader when a coordinate is off Magic's lambda grid (e.g. 1 nm steps).
SNAPPED = "off lambda grid"

# Paths come in through the environment so that no file name needs Tcl quoting.
# `box grow c 2um`: `drc listall why` only reports errors inside the box, and Magic marks
# width errors just outside an outer edge, so the cell bbox alone would miss them.
# `cif scale out` is microns per internal unit *after* the GDS read (the read may rescale
# the internal grid), so it is printed last and used for the conversion.
TCL = r"""
if {[catch {
    gds read $::env(OBP_GDS)
    # `cellname list exists` answers the name, or 0 when there is no such cell
    if {[cellname list exists $::env(OBP_TOP)] eq "0"} {
        error "cell '$::env(OBP_TOP)' not found in $::env(OBP_GDS)"
    }
    load $::env(OBP_TOP)
    select top cell
    box grow c 2um
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            puts "OBP_DRC_BOX\t[join $b { }]\t$why"
        }
    }
    puts "OBP_DRC_SCALE\t[cif scale out]"
    puts "%s"
} err]} {
    puts "OBP_MAGIC_ERROR\t$err"
}
quit -noprompt
""" % SENTINEL


class MagicError(RuntimeError):
    pass


def parse_magic_drc(text: str) -> list[DrcError]:
    """Turn the script's OBP_DRC_BOX lines into DrcErrors in microns.

    `drc listall why` can list the very same box twice for one rule (seen for licon.11
    with a diff contact 0.05 from a gate); such exact repeats are dropped so
    that counts mean distinct error boxes. Raises if the scale line is missing, since
    boxes without it cannot be placed.
    """
    scale = None
    raw: list[tuple[list[int], str]] = []
    for line in text.splitlines():
        parts = line.split("\t")
        if parts[0] == "OBP_DRC_SCALE":
            scale = float(parts[1])
        elif parts[0] == "OBP_DRC_BOX":
            entry = ([int(v) for v in parts[1].split()], parts[2].strip())
            if entry not in raw:
                raw.append(entry)
    if scale is None:
        raise MagicError("Magic printed no OBP_DRC_SCALE line")
    errors = []
    for coords, why in raw:
        # round to 0.1 nm: cif scale out is a float32 (0.004999999888...)
        x1, y1, x2, y2 = (round(c * scale, 4) for c in coords)
        errors.append(DrcError(ENGINE, magic_rule_id(why), why, normalize_box(x1, y1, x2, y2)))
    return errors


def run_magic_drc(gds: Path, top: str, workdir: Path, timeout: float = 600) -> DrcResult:
    """Run Magic drc(full) on cell `top` of `gds`; the log and script stay in workdir."""
    k = kit()
    gds = Path(gds).resolve()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise MagicError(f"magic drc {top}: no GDS file {gds}")
    tcl = workdir / f"magic_drc_{top}.tcl"
    tcl.write_text(TCL)
    log = workdir / f"magic_drc_{top}.log"
    env = k.env()
    env["OBP_GDS"] = str(gds)
    env["OBP_TOP"] = top
    cmd = [executable("magic"), "-dnull", "-noconsole", "-rcfile", str(k.magicrc), str(tcl.resolve())]
    try:
        p = subprocess.run(cmd, cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise MagicError(f"magic drc {gds} {top}: timed out after {timeout} s") from e
    log.write_text(p.stdout)
    errs = [l for l in p.stdout.splitlines() if l.startswith("OBP_MAGIC_ERROR")]
    if errs:
        raise MagicError(f"magic drc {gds} {top}: {errs[0].split(chr(9), 1)[-1]} (log {log})")
    if p.returncode != 0 or SENTINEL not in p.stdout.splitlines():
        raise MagicError(f"magic drc {gds} {top}: did not finish (exit {p.returncode}, log {log})")
    if SNAPPED in p.stdout:
        # Magic moved shapes onto its grid and checked that layout, not the one in the GDS.
        raise MagicError(f"magic drc {gds} {top}: input off Magic's grid and snapped "
                         f"(geometry not on the 5 nm grid?), results would be of a moved layout (log {log})")
    return DrcResult(ENGINE, gds, top, parse_magic_drc(p.stdout), log)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Magic drc(full) on one cell of a GDS")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--workdir", type=Path, default=Path("build/signoff/magic_drc"))
    ap.add_argument("--boxes", action="store_true", help="also print every error box")
    a = ap.parse_args(argv)
    r = run_magic_drc(a.gds, a.top, a.workdir)
    print(r.summary(boxes=a.boxes))
    return 1 if r.count else 0


if __name__ == "__main__":
    sys.exit(main())
