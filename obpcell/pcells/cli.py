"""Build one PCell instance into a GDS file and print the cuts it placed.

    python -m obpcell.pcells.cli nfet_01v8 w_um=0.65 l_um=0.15 nf=2 -o nfet.gds [--margin-nm 10]

Parameters are name=value (numbers, True/False, or words). A bad parameter stops the
run with the PCell, parameter, rule ID and legal range, and no file is written.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from obpcell.geometry import emit
from obpcell.pcells import PCELLS, PCellParameterError
from obpcell.rules import DEFAULT_MARGIN_NM, RuleError, RuleTable


def parse_value(text: str):
    if text in ("True", "False"):
        return text == "True"
    for conv in (int, float):
        try:
            return conv(text)
        except ValueError:
            pass
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("pcell", choices=sorted(PCELLS))
    ap.add_argument("params", nargs="*", metavar="NAME=VALUE")
    ap.add_argument("-o", "--out", type=Path, required=True)
    ap.add_argument("--cell", default=None, help="cell name (default: the PCell name)")
    ap.add_argument("--margin-nm", type=int, default=DEFAULT_MARGIN_NM)
    a = ap.parse_args(argv)
    kw = {}
    for item in a.params:
        if "=" not in item:
            ap.error(f"parameter '{item}' is not NAME=VALUE")
        k, v = item.split("=", 1)
        kw[k] = parse_value(v)
    try:
        rt = RuleTable(margin_nm=a.margin_nm)
        check, draw = PCELLS[a.pcell]
        p = check(rt, **kw)
        geom = draw(rt, p)
    except (PCellParameterError, RuleError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except TypeError as e:
        print(f"error: {a.pcell}: {e}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    emit(layout, a.cell or a.pcell, geom)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_name(".tmp-" + a.out.name)
    layout.write(str(tmp))
    tmp.replace(a.out)
    for term, per in sorted(geom.cuts.items()):
        print(f"{a.pcell} {term}: " + ", ".join(f"{n} {c}" for c, n in sorted(per.items())))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
