"""obpcell: a yield-first SKY130 standard-cell library generated on klayout.db."""

from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]   # lib/, schematics/, flow/, tests/ live here
