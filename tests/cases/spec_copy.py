"""Planted copies of the specification: the parsed spec/obpcell.toml changed in memory and written
back as TOML (the standard library reads TOML but does not write it), for the tests that need a
specification file (the unmet list's command line, `make release`)."""
from __future__ import annotations

import copy
import json
from pathlib import Path

from obpcell import spec


def _scalar(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_scalar(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {_scalar(x)}" for k, x in v.items()) + " }"
    raise TypeError(f"no TOML for {v!r}")


def _is_table_array(v) -> bool:
    return isinstance(v, list) and bool(v) and all(isinstance(x, dict) for x in v)


def dumps(d: dict, prefix: str = "") -> str:
    """TOML of nested dicts: values first, then tables, then arrays of tables (whose entries'
    own tables are written inline)."""
    lines = [f"{k} = {_scalar(v)}" for k, v in d.items() if not isinstance(v, dict) and not _is_table_array(v)]
    for k, v in d.items():
        if isinstance(v, dict):
            lines += ["", f"[{prefix}{k}]", dumps(v, f"{prefix}{k}.")]
    for k, v in d.items():
        if _is_table_array(v):
            for item in v:
                lines += ["", f"[[{prefix}{k}]]"] + [f"{a} = {_scalar(b)}" for a, b in item.items()]
    return "\n".join(lines) + "\n"


def load() -> dict:
    """A deep copy of the specification, free to change."""
    return copy.deepcopy(spec.load(spec.SPEC_PATH))


def write(d: dict, path: Path) -> Path:
    path.write_text(dumps(d))
    return path
