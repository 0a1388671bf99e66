"""The specification, `spec/obpcell.toml`: read-only accessors, so that every flow takes its corners,
loads, frequencies and limits from one file and a copy of that file with one value moved changes the
flows, the conformance check and the unmet list alike.

`OBPCELL_SPEC` (a path) replaces the file for a whole run: the planted copies of the tests use it.
"""
from __future__ import annotations

import functools
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from obpcell import REPO_ROOT

SPEC_PATH = REPO_ROOT / "spec" / "obpcell.toml"
CELL_PREFIX = "obpcell__"


class SpecError(RuntimeError):
    """The specification names something it does not define (a corner, a key)."""


def path() -> Path:
    return Path(os.environ.get("OBPCELL_SPEC") or SPEC_PATH)


@functools.lru_cache(maxsize=8)
def _load(p: str) -> dict:
    with open(p, "rb") as f:
        return tomllib.load(f)


def load(spec_path: Path | None = None) -> dict:
    """The specification as nested dicts (cached per file; never modify the result)."""
    return _load(str(spec_path or path()))


def value(dotted: str, spec: dict | None = None):
    """One value by its dotted key, e.g. value("ccal.hold_margin_v")."""
    node = spec if spec is not None else load()
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"specification {path()}: no key {dotted!r} (missing {part!r})")
        node = node[part]
    return node


@dataclass(frozen=True)
class Corner:
    """A PVT corner: key (tt), Liberty name, the kit's model section, temperature,
    supply, and the RC corner it is timed with ("" = none)."""
    key: str
    name: str
    process: str
    temp_c: float
    vdd_v: float
    rc: str


def corners(spec: dict | None = None) -> dict[str, Corner]:
    """Every corner, keyed by its Liberty name, in the specification's order."""
    spec = spec if spec is not None else load()
    out = {}
    for key, c in value("corners", spec).items():
        out[c["name"]] = Corner(key, c["name"], c["process"], float(c["temp_c"]), float(c["vdd_v"]), c.get("rc", ""))
    return out


def corner(key_or_name: str, spec: dict | None = None) -> Corner:
    """One corner by its key or its Liberty name."""
    for c in corners(spec).values():
        if key_or_name in (c.key, c.name):
            return c
    raise SpecError(f"specification {path()}: no corner {key_or_name!r}")


def corner_names(keys_path: str, spec: dict | None = None) -> tuple[str, ...]:
    """The Liberty names of the corners listed (by key) at a dotted key, e.g. "ccal.corners"."""
    return tuple(corner(k, spec).name for k in value(keys_path, spec))


def corner_name(key_path: str, spec: dict | None = None) -> str:
    """The Liberty name of the one corner named (by key) at a dotted key, e.g. "flows.timing_corner"."""
    return corner(value(key_path, spec), spec).name


def targets(spec: dict | None = None) -> list[dict]:
    return list(value("targets", spec))


def target(name: str, spec: dict | None = None) -> dict:
    for t in targets(spec):
        if t["name"] == name:
            return t
    raise SpecError(f"specification {path()}: no target {name!r}")


def cell_names(spec: dict | None = None, family: str | None = None, version: str | None = None) -> list[str]:
    """Full cell names of the specification (prefix and flavour suffixes expanded)."""
    out = []
    for fam in value("cells", spec):
        if family is not None and fam["family"] != family:
            continue
        if version is not None and fam.get("version", value("version", spec)) != version:
            continue
        out += [f"{CELL_PREFIX}{n}{suf}" for suf in fam["flavours"] for n in fam["names"]]
    return out


# the SDC files of the routed flows hold no values: the flow passes these from the specification
SDC_ENV = {"OBP_SDC_CLOCK_PORT": "clock_port", "OBP_SDC_PERIOD_NS": "period_ns",
           "OBP_SDC_IO_FRACTION": "io_fraction"}


def sdc_env(name: str, spec: dict | None = None) -> dict[str, str]:
    """Environment for an SDC file of the flows (flow/gcd/constraint.sdc, flow/orfs/constraint.sdc):
    the values of the specification's [sdc.<name>]."""
    s = value(f"sdc.{name}", spec)
    return {var: f"{s[key]:g}" if isinstance(s[key], float) else str(s[key]) for var, key in SDC_ENV.items()}


def main(argv: list[str] | None = None) -> int:
    """`python -m obpcell.spec get KEY` prints a value; `... sdc-env NAME` prints VAR=value words
    for a make recipe (`env $$(...) make ...`)."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) == 2 and args[0] == "get":
        print(value(args[1]))
        return 0
    if len(args) == 2 and args[0] == "sdc-env":
        print(" ".join(f"{k}={v}" for k, v in sdc_env(args[1]).items()))
        return 0
    print("usage: python -m obpcell.spec get KEY | sdc-env NAME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    raise SystemExit(main())
