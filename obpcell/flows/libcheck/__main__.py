"""python -m obpcell.flows.libcheck BUILD [--lib DIR] [--jobs N]: exit 1 on any failing row."""
import argparse
import os
import sys
from pathlib import Path

from obpcell import REPO_ROOT
from obpcell.flows.libcheck.run import run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m obpcell.flows.libcheck",
                                 description="the independent check of the Liberty files against ngspice")
    ap.add_argument("build", type=Path)
    ap.add_argument("--lib", type=Path, default=REPO_ROOT / "lib", help="the folder of the Liberty files")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    rep = run(a.build, a.lib, a.jobs, progress=lambda s: print(s, flush=True))
    print(f"libcheck: {'PASS' if rep['ok'] else 'FAIL'}; build/reports/liberty_check.md")
    return 0 if rep["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
