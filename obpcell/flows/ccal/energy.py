"""Energy per transition and the balance metrics of the single-rail CCAL paper (Single-Rail
Adiabatic Logic ..., Sec. II-B, Eq. 2-3): NED = (Emax - Emin) / Emax and NSD = sigma_E / Eavg,
sigma over the N transitions (Eq. 3 divides by N). Per-period energies can be negative (charge a
gate returns to its clock); over a closed de Bruijn loop the mean is the true dissipation, so NED
above 1 is possible and is reported as measured.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

from obpcell import spec

# halving the time step may move a per-period energy by less than this
STEP_CHECK_FJ = spec.value("ccal.step_check_fj")


@dataclass(frozen=True)
class EnergyStats:
    n: int
    e_min_fj: float
    e_max_fj: float
    e_avg_fj: float
    ned: float
    nsd: float

    def as_dict(self) -> dict:
        return asdict(self)


def stats(values: list[float]) -> EnergyStats:
    """Emin, Emax, Eavg, NED, NSD of per-transition energies (fJ)."""
    if not values:
        raise ValueError("no energies")
    n = len(values)
    lo, hi = min(values), max(values)
    avg = sum(values) / n
    sigma = math.sqrt(sum((e - avg) ** 2 for e in values) / n)
    ned = (hi - lo) / hi if hi != 0 else math.inf
    nsd = sigma / avg if avg != 0 else math.inf
    return EnergyStats(n, lo, hi, avg, ned, nsd)


def key(old: dict[str, int], new: dict[str, int], inputs: tuple[str, ...]) -> str:
    """'01->11': the old and new input vector, bits in input order."""
    return "".join(str(old[i]) for i in inputs) + "->" + "".join(str(new[i]) for i in inputs)


def per_transition(transitions: list[tuple[dict, dict]], energies: list[float],
                   inputs: tuple[str, ...]) -> dict[str, float]:
    """The energy of each distinct old -> new transition: the mean of its repeats (a 1-input DUT
    runs its 4-transition sequence four times in a 16-period session)."""
    acc: dict[str, list[float]] = {}
    for (old, new), e in zip(transitions, energies):
        acc.setdefault(key(old, new, inputs), []).append(e)
    return {k: sum(v) / len(v) for k, v in acc.items()}


def repeat_spread(transitions: list[tuple[dict, dict]], energies: list[float], inputs: tuple[str, ...]) -> float:
    """Largest difference between repeats of the same transition (fJ): a stationary bench
    gives the same energy every time the same transition comes round."""
    acc: dict[str, list[float]] = {}
    for (old, new), e in zip(transitions, energies):
        acc.setdefault(key(old, new, inputs), []).append(e)
    return max((max(v) - min(v) for v in acc.values()), default=0.0)


def step_change(coarse: list[float], fine: list[float]) -> float:
    """Largest per-period change between a run and the same run at half the time step (fJ)."""
    if len(coarse) != len(fine):
        raise ValueError("the two runs measured different numbers of periods")
    return max((abs(a - b) for a, b in zip(coarse, fine)), default=0.0)
