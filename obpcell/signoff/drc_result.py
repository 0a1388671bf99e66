"""A DRC outcome in one form for every engine (Magic, the KLayout decks).

The engines report in different units and files; the wrappers convert everything to
microns in the top cell's coordinates so that errors can be compared across engines and
attributed to the sub-cell of a sweep layout that sits under them.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

Box = tuple[float, float, float, float]

# Magic ends its messages with the rule name(s) in parentheses: "... (met1.2)".
_MAGIC_RULE = re.compile(r"\(([^()]*)\)\s*$")


@dataclass(frozen=True)
class DrcError:
    engine: str
    rule_id: str
    message: str
    box_um: Box  # (x1, y1, x2, y2) in microns, top-cell coordinates, x1 <= x2, y1 <= y2


@dataclass
class DrcResult:
    engine: str
    gds: Path
    top: str
    errors: list[DrcError]
    log: Path

    @property
    def count(self) -> int:
        return len(self.errors)

    def by_rule(self) -> dict[str, int]:
        """Number of error boxes per rule id, sorted by rule id (stable output for reports)."""
        c = Counter(e.rule_id for e in self.errors)
        return dict(sorted(c.items()))

    def errors_in(self, box_um: Box) -> list[DrcError]:
        """Errors whose box overlaps or touches box_um (touching counts: Magic marks
        width errors just outside an edge, so a cell's own error may only touch its area)."""
        return [e for e in self.errors if boxes_touch(e.box_um, box_um)]

    def summary(self, boxes: bool = False) -> str:
        """Count per rule; with boxes, every error box too (the CLIs' output)."""
        lines = [f"{self.engine} {self.top}: {self.count} errors"]
        lines += [f"  {n:5d}  {rule}" for rule, n in self.by_rule().items()]
        if boxes:
            lines += ["  " + " ".join(f"{v:.3f}" for v in e.box_um) + f"  {e.rule_id}" for e in self.errors]
        return "\n".join(lines)


def boxes_touch(a: Box, b: Box, eps: float = 1e-6) -> bool:
    """True if the closed boxes a and b share at least one point (eps absorbs float noise)."""
    return (a[0] <= b[2] + eps and b[0] <= a[2] + eps
            and a[1] <= b[3] + eps and b[1] <= a[3] + eps)


def normalize_box(x1: float, y1: float, x2: float, y2: float) -> Box:
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def magic_rule_id(message: str) -> str:
    """Rule name from a Magic DRC message: 'Metal1 spacing < 0.14um (met1.2)' -> 'met1.2'.

    Messages without a trailing parenthesis keep the whole message as id, so that they
    are still counted apart from each other rather than lumped together.
    """
    m = _MAGIC_RULE.search(message.strip())
    return m.group(1).strip() if m else message.strip()
