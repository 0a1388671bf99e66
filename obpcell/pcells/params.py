"""Parameter checking shared by the PCells, kept apart from their geometry.

Every refusal names the PCell, the parameter, the rule ID behind the limit and the
legal range, and is raised before anything is drawn, so nothing half-built is written.
"""
from __future__ import annotations

from obpcell.rules import GRID_NM, RuleTable, um_to_dbu

FLOAT_TOL_NM = 1e-6   # a value in um is on the nm grid if it is this close to it


class PCellParameterError(ValueError):
    def __init__(self, pcell: str, param: str, value, rule_id: str, legal: str):
        self.pcell, self.param, self.value, self.rule_id, self.legal = pcell, param, value, rule_id, legal
        super().__init__(f"{pcell}: parameter {param}={value!r} violates {rule_id}; legal: {legal}")


def length_dbu(pcell: str, param: str, value_um: float, lo_nm: int, hi_nm: int, rule_id: str) -> int:
    """A length parameter in um, checked against the 5 nm grid and [lo, hi]; returns dbu."""
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool):
        raise PCellParameterError(pcell, param, value_um, rule_id, "a number in um")
    nm = um_to_dbu(value_um)
    legal = f"{lo_nm / 1000:.3f} .. {hi_nm / 1000:.3f} um on the {GRID_NM} nm grid"
    if abs(nm - value_um * 1000) > FLOAT_TOL_NM or nm % GRID_NM:
        raise PCellParameterError(pcell, param, value_um, "grid", legal)
    if not lo_nm <= nm <= hi_nm:
        raise PCellParameterError(pcell, param, value_um, rule_id, legal)
    return nm


def count(pcell: str, param: str, value, lo: int, hi: int, rule_id: str) -> int:
    if not isinstance(value, int) or isinstance(value, bool) or not lo <= value <= hi:
        raise PCellParameterError(pcell, param, value, rule_id, f"an integer {lo} .. {hi}")
    return value


def choice(pcell: str, param: str, value, options: tuple, rule_id: str = "pcell"):
    if value not in options:
        raise PCellParameterError(pcell, param, value, rule_id, "one of " + ", ".join(map(str, options)))
    return value


def rule_table(pcell: str, rt) -> RuleTable:
    if not isinstance(rt, RuleTable):
        raise PCellParameterError(pcell, "rules", rt, "pcell", "an obpcell.rules.RuleTable")
    return rt
