"""The unmet list: every target of the specification not met (name, measured value, limit, where it
was measured) and every cell, row, block, study and planted fault of the specification not built
yet, read from the build's reports, the committed Liberty and LEF, and the test run's JUnit file.
It is empty only when everything is built and met; a release is cut only then.

Measures and evidence are procedures in two registries (in the manner of CharLib's procedure
registry): a target names its measure, a deliverable its evidence, each with its arguments.

    python -m obpcell.flows.unmet [--build build] [--spec FILE] [--junit FILE]   # prints the list
    python -m obpcell.flows.unmet --release OUT ...     # exit 1 with the list, or writes the release
"""
from __future__ import annotations

import argparse
import json
import math
import operator
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass
from pathlib import Path

from obpcell import REPO_ROOT, spec

OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt, "==": operator.eq}


@dataclass(frozen=True)
class Sources:
    """Where the list reads from: the build's reports folder, the committed views, the JUnit file."""
    reports: Path
    spec: dict
    lib: Path = REPO_ROOT / "lib"
    junit: Path | None = None

    def report(self, name: str) -> dict | None:
        f = self.reports / name
        return json.loads(f.read_text()) if f.is_file() else None


@dataclass(frozen=True)
class Row:
    kind: str          # target, cell, row, block, study, fault
    name: str
    state: str         # what was measured, or why it is not built
    limit: str
    where: str


class Missing(Exception):
    """A measure or evidence whose source is not there (no report, no JUnit file)."""


# ------------------------------------------------------------------ measures
MEASURES = {}


def measure(fn):
    MEASURES[fn.__name__] = fn
    return fn


def _need(src: Sources, name: str) -> dict:
    r = src.report(name)
    if r is None:
        raise Missing(f"no {src.reports / name}")
    return r


@measure
def geomean_ratio(src: Sources, flavour: str, column: str) -> list[tuple[str, float | None, str]]:
    """ours / kit, geometric mean over the compared cells of one flavour (characterisation stage 7)."""
    g = _need(src, "characterization.json")["comparison_geomean"][flavour][column]
    return [(f"{flavour} geomean of {g['cells']} cells", g["ratio"], "characterization.json comparison_geomean")]


@measure
def seq_ratio(src: Sources, columns: list[str]) -> list[tuple[str, float | None, str]]:
    """ours / kit for each flip-flop and latch beside its kit twin, per column."""
    rows = _need(src, "characterization.json")["seq_comparison"]
    out = []
    for r in rows:
        for c in columns:
            a, b = r["ours"][c], r["kit"][c]
            out.append((f"{r['ours_name']} {c}", a / b if b > 0 else None, "characterization.json seq_comparison"))
    return out


@measure
def ccal_energy_ratio(src: Sources, column: str) -> list[tuple[str, float | None, str]]:
    """CCAL Eavg against the kit's static gate, per gate and corner at the target frequency."""
    rows = _need(src, "ccal.json")["summary"]["targets"]
    return [(f"{r['ccal']} {r['corner']}", r.get(column), "ccal.json summary.targets") for r in rows]


@measure
def ci_minutes(src: Sources, kind: str) -> list[tuple[str, float | None, str]]:
    """Wall or CPU (user + system) minutes of the steps of `make test` (build and pytest)."""
    steps = _need(src, "ci_time.json")["steps"]
    missing = [s for s in ("build", "pytest") if s not in steps]
    if missing:
        raise Missing(f"ci_time.json has no step {', '.join(missing)} (only a whole make test measures it)")
    total = sum(s[f"{kind}_s"] for s in steps.values())
    return [(f"make test {kind}", total / 60.0, "ci_time.json")]


def judge_target(t: dict, src: Sources) -> list[Row]:
    """The rows of one target: one per item past its limit, or one saying it is not measured."""
    fn = MEASURES.get(t["measure"])
    limit = f"{t['op']} {t['limit']:g}"
    if fn is None:
        return [Row("target", t["name"], f"no measure {t['measure']!r}", limit, "spec")]
    try:
        items = fn(src, **t.get("args", {}))
    except Missing as e:
        return [Row("target", t["name"], f"not measured: {e}", limit, "-")]
    if not items:
        return [Row("target", t["name"], "not measured: no items", limit, "-")]
    cmp = OPS[t["op"]]
    return [Row("target", t["name"], f"{item}: {'none' if v is None else f'{v:.4g}'}", limit, where)
            for item, v, where in items if v is None or (isinstance(v, float) and math.isnan(v)) or not cmp(v, t["limit"])]


# ------------------------------------------------------------------ evidence
EVIDENCE = {}


def evidence(fn):
    EVIDENCE[fn.__name__] = fn
    return fn


@evidence
def cell(src: Sources, name: str) -> str | None:
    """Signed off in the row-cell sign-off (None: built; else why not)."""
    rep = src.report("cells_summary.json")
    if rep is None:
        return f"no {src.reports / 'cells_summary.json'}"
    r = next((c for c in rep["cells"] if c["name"] == name), None)
    if r is None:
        return "not in cells_summary.json"
    return None if r.get("ok") else "fails its sign-off (cells_summary.json)"


@evidence
def liberty(src: Sources, name: str) -> str | None:
    """In the committed Liberty of every characterisation corner."""
    missing = []
    for c in spec.corner_names("characterisation.corners", src.spec):
        f = src.lib / f"obpcell__{c}.lib"
        if not f.is_file() or not re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)", f.read_text(), re.M):
            missing.append(c)
    return f"not in the Liberty of {', '.join(missing)}" if missing else None


@evidence
def ccal(src: Sources, name: str) -> str | None:
    """Simulated on its generator with no failing run (ccal.json)."""
    rep = src.report("ccal.json")
    if rep is None:
        return f"no {src.reports / 'ccal.json'}"
    g = rep["summary"]["gates"].get(name)
    if g is None:
        return "not simulated (ccal.json)"
    return f"fails {len(g['fail'])} runs (ccal.json)" if g["fail"] else None


def _dig(d, dotted: str):
    for k in dotted.split("."):
        if not isinstance(d, dict) or k not in d:
            raise KeyError(dotted)
        d = d[k]
    return d


@evidence
def report(src: Sources, file: str, key: str, op: str, value) -> str | None:
    """A build report's value compared as the specification says (e.g. its ok is true)."""
    rep = src.report(file)
    if rep is None:
        return f"no {src.reports / file}"
    try:
        got = _dig(rep, key)
    except KeyError:
        return f"{file} has no {key}"
    return None if OPS[op](got, value) else f"{file} {key} = {got!r}, needs {op} {value!r}"


@evidence
def lef_site(src: Sources, site: str, width_um: float, height_um: float) -> str | None:
    """The SITE in the committed LEF with the specification's size."""
    f = src.lib / "obpcell.lef"
    m = re.search(rf"^SITE {re.escape(site)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", f.read_text(), re.M | re.S) \
        if f.is_file() else None
    if not m:
        return f"no SITE {site} in {f.name}"
    w, h = float(m.group(1)), float(m.group(2))
    return None if (abs(w - width_um) < 1e-6 and abs(h - height_um) < 1e-6) else \
        f"SITE {site} is {w:g} x {h:g} um, the specification's {width_um:g} x {height_um:g} um"


def junit_results(path: Path) -> dict[str, list[bool]]:
    """"tests/test_x.py::test_name" (parameters stripped) -> pass/fail of each of its cases."""
    out: dict[str, list[bool]] = {}
    for tc in ET.parse(path).getroot().iter("testcase"):
        cls, name = tc.get("classname", ""), re.sub(r"\[.*\]$", "", tc.get("name", ""))
        parts = cls.split(".")
        mod = next((i for i in range(len(parts), 0, -1) if parts[i - 1].startswith("test_")), len(parts))
        key = "/".join(parts[:mod]) + ".py::" + "::".join(parts[mod:] + [name])
        ok = not any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        out.setdefault(key, []).append(ok)
    return out


def test_evidence(src: Sources, tests: list[str]) -> str | None:
    """Every case of each named test ran and passed in the run's JUnit file."""
    if src.junit is None or not src.junit.is_file():
        return f"not run (no JUnit file {src.junit or ''})".rstrip()
    res = junit_results(src.junit)
    bad = []
    for t in tests:
        r = res.get(t)
        if not r:
            bad.append(f"{t}: no such test")
        elif not all(r):
            bad.append(f"{t}: {r.count(False)} of {len(r)} cases failed or skipped")
    return "; ".join(bad) or None


def judge_deliverables(src: Sources) -> list[Row]:
    out, spec_d = [], src.spec
    for fam in spec_d.get("cells", []):
        for suf in fam["flavours"]:
            for n in fam["names"]:
                name = f"{spec.CELL_PREFIX}{n}{suf}"
                why = [w for e in fam["evidence"] for w in [EVIDENCE[e](src, name)] if w]
                if why:
                    out.append(Row("cell", name, "; ".join(why), "built", fam["family"]))
    for kind, key in (("row", "rows"), ("block", "blocks"), ("study", "studies")):
        for item in spec_d.get(key, []):
            fn = EVIDENCE.get(item["evidence"])
            why = fn(src, **item.get("args", {})) if fn else f"no evidence procedure {item['evidence']!r}"
            if why:
                out.append(Row(kind, item["name"], why, "built", item.get("what", "")))
    for f in spec_d.get("faults", []):
        why = test_evidence(src, f["tests"])
        if why:
            out.append(Row("fault", f["name"], why, "caught", f.get("what", "")))
    return out


def unmet(src: Sources) -> list[Row]:
    rows = []
    for t in src.spec.get("targets", []):
        rows += judge_target(t, src)
    return rows + judge_deliverables(src)


def render(rows: list[Row], spec_path: Path) -> str:
    if not rows:
        return f"unmet list ({spec_path}): empty: every target met, everything built\n"
    lines = [f"unmet list ({spec_path}): {len(rows)} rows", "",
             "| kind | name | measured / state | limit | where |", "|---|---|---|---|---|"]
    lines += [f"| {r.kind} | {r.name} | {r.state} | {r.limit} | {r.where} |" for r in rows]
    return "\n".join(lines) + "\n"


def write(rows: list[Row], spec_path: Path, reports: Path) -> None:
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "unmet.json").write_text(json.dumps({"spec": str(spec_path), "rows": [asdict(r) for r in rows]},
                                                   indent=1))
    (reports / "unmet.md").write_text("# " + render(rows, spec_path))


class ReleaseRefused(RuntimeError):
    pass


def release(rows: list[Row], spec_path: Path, out: Path, lib: Path = REPO_ROOT / "lib") -> Path:
    """The release folder (views, Liberty, the specification): refused while the list holds a row."""
    if rows:
        raise ReleaseRefused(f"release refused: the unmet list holds {len(rows)} rows")
    dest = out / f"obpcell-{spec.value('version', spec.load(spec_path))}"
    tmp = out / f".{dest.name}.tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    shutil.copytree(lib, tmp / "lib")
    shutil.copy2(spec_path, tmp / "obpcell.toml")
    shutil.rmtree(dest, ignore_errors=True)
    tmp.replace(dest)
    return dest


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the specification's unmet list")
    ap.add_argument("--build", type=Path, default=REPO_ROOT / "build")
    ap.add_argument("--spec", type=Path, default=None, help="the specification (default spec/obpcell.toml)")
    ap.add_argument("--junit", type=Path, default=None, help="the test run's JUnit file (default BUILD/reports/pytest.xml)")
    ap.add_argument("--release", type=Path, default=None, metavar="OUT", help="cut a release into OUT, or refuse")
    a = ap.parse_args(argv)
    spec_path = a.spec or spec.path()
    spec_d = spec.load(spec_path)
    reports = a.build / "reports"
    src = Sources(reports, spec_d, junit=a.junit or reports / "pytest.xml")
    rows = unmet(src)
    print(render(rows, spec_path), end="")
    if a.release is None:
        write(rows, spec_path, reports)
        return 0
    try:
        print(f"release: {release(rows, spec_path, a.release)}")
    except ReleaseRefused as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
