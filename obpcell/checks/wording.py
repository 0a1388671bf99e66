"""Wording and hygiene of the project's own files: no mention of issues, work sessions or who read
the work (a limit is the specification's), no reference cited by its file name (cite title and section),
no process or kit that is not on this machine, no test limit in seconds, and generated results
hidden from git.

    python -m obpcell.checks.wording        # exit 1 and each problem with its file and line
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from obpcell import REPO_ROOT

# built from parts, so that this file does not match itself
_ISSUE = r"\b(?:iss" + r"ue|tick" + r"et) ?#?[0-9]+"
_SESSION = r"\b(?:this|earlier|previous|next|last|that) sess" + r"ion\b|\bsess" + r"ion (?:before|after) (?:this|it)\b"
_REVIEW = r"\brevi" + r"ew(?:ed|er|s)?\b"
_REF_NUMBER = r"\b[0-9]{3}_[0-9a-f]{16}\b"
_KITS = r"\b(?:gf" + r"180|sky" + r"90|free" + r"pdk|nang" + r"ate|ts" + r"mc|gp" + r"dk)\b|\b(?:45|28|65) ?n" + r"m\b"
WORDING = {"names an issue": _ISSUE, "names a work session": _SESSION, "names who read the work": _REVIEW,
           "cites a reference by its number": _REF_NUMBER, "names a process or kit not on this machine": _KITS}
_TEST_SECONDS = r"\btimeout(?:_s)?=|perf_counter\(\)[^\n]*<|\belapsed *<|_S *= *[0-9]"
SKIP_SUFFIXES = (".lib", ".lef", ".png", ".gds")
IGNORED = ("x.spef", "x.def", "x.log", "x.gds", "x.raw")


def reference_file_names(refs: Path = REPO_ROOT.parent / "shared" / "references") -> list[str]:
    """The reference documents' file names (a citation must use the title instead)."""
    return sorted(p.name for p in refs.glob("*.txt")) if refs.is_dir() else []


def text_problems(name: str, text: str, ref_names: list[str] = ()) -> list[str]:
    """Problems of one file's text: each with the file, the line and what it names."""
    out = []
    rules = {what: re.compile(pat, re.I) for what, pat in WORDING.items()}
    for r in ref_names:
        rules[f"cites a reference by its file name {r}"] = re.compile(re.escape(r))
    if name.startswith("tests/") and name.endswith(".py"):
        rules["holds a test limit in seconds"] = re.compile(_TEST_SECONDS)
    for n, line in enumerate(text.splitlines(), 1):
        for what, rx in rules.items():
            m = rx.search(line)
            if m:
                out.append(f"{name}:{n}: {what}: {m.group(0)!r}")
    return out


def tracked_files(root: Path = REPO_ROOT) -> list[str]:
    p = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True)
    return [f for f in p.stdout.splitlines() if not f.endswith(SKIP_SUFFIXES)]


def ignore_problems(root: Path = REPO_ROOT) -> list[str]:
    """Generated results that .gitignore does not hide."""
    p = subprocess.run(["git", "check-ignore", "--no-index", *IGNORED], cwd=root, capture_output=True, text=True)
    hidden = set(p.stdout.split())
    return [f".gitignore does not hide *{Path(x).suffix}" for x in IGNORED if x not in hidden]


def project_problems(root: Path = REPO_ROOT) -> list[str]:
    refs = reference_file_names()
    out = []
    for f in tracked_files(root):
        path = root / f
        try:
            text = path.read_text()
        except (UnicodeDecodeError, FileNotFoundError):
            continue
        out += text_problems(f, text, refs)
    return out + ignore_problems(root)


def main() -> int:
    problems = project_problems()
    for p in problems:
        print(p)
    print(f"wording: {'PASS' if not problems else f'FAIL ({len(problems)} problems)'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
