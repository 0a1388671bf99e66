"""Waveform post-processing of the check's own: ngspice writes every accepted time point
(`wrdata`), and each measurement here reads them, linear between points. No `.meas`.
"""
from __future__ import annotations

from bisect import bisect_left, bisect_right
from pathlib import Path


class WaveError(ValueError):
    """A waveform file that does not hold what the deck asked for."""


def read_wrdata(path: Path) -> tuple[list[float], dict[str, list[float]]]:
    """(time, {vector name: values}) of a `wrdata` file written with `wr_singlescale` and
    `wr_vecnames` (one header line of names, the first being the time)."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    names = lines[0].split()
    cols = [[] for _ in names]
    for ln in lines[1:]:
        parts = ln.split()
        if len(parts) != len(names):
            continue
        for c, x in zip(cols, parts):
            c.append(float(x))
    t = cols[0]
    if len(t) < 2:
        raise WaveError(f"{path}: {len(t)} time points")
    return t, {n.lower(): c for n, c in zip(names[1:], cols[1:])}


def value_at(t: list[float], y: list[float], at: float) -> float:
    """y at time `at`, linear between points (the end values outside)."""
    i = bisect_right(t, at)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (at - t0) / (t1 - t0) if t1 > t0 else y[i]


def crossings(t: list[float], y: list[float], level: float, t0: float, t1: float) -> list[tuple[float, bool]]:
    """Every crossing of `level` in [t0, t1]: (time, rising)."""
    out = []
    i = max(bisect_left(t, t0) - 1, 0)
    end = min(bisect_right(t, t1), len(t) - 1)
    while i < end:
        a, b = y[i] - level, y[i + 1] - level
        if (a < 0 <= b) or (a > 0 >= b) or (a == 0 and b != 0 and i == 0):
            tc = t[i] + (t[i + 1] - t[i]) * (-a) / (b - a) if b != a else t[i]
            if t0 <= tc <= t1:
                out.append((tc, b > a))
        i += 1
    return out


def cross(t, y, level: float, rising: bool, t0: float, t1: float = float("inf")) -> float | None:
    """The first crossing of `level` in the given direction within [t0, t1]."""
    for tc, r in crossings(t, y, level, t0, t1):
        if r == rising:
            return tc
    return None


def slew(t, y, lo: float, hi: float, rising: bool, t0: float, t1: float = float("inf")) -> float | None:
    """The time between the edge's crossings of lo and hi (volts), the last such edge that
    completes in [t0, t1] being the one that settles the output."""
    first, second = (lo, hi) if rising else (hi, lo)
    a_s = [tc for tc, r in crossings(t, y, first, t0, t1) if r == rising]
    b_s = [tc for tc, r in crossings(t, y, second, t0, t1) if r == rising]
    if not a_s or not b_s:
        return None
    tb = b_s[-1]
    ta = max((x for x in a_s if x <= tb), default=None)
    return None if ta is None else tb - ta


def integrate(t, y, t0: float, t1: float) -> float:
    """The trapezoid integral of y over [t0, t1], the ends interpolated."""
    if t1 <= t0:
        return 0.0
    i = bisect_right(t, t0)
    j = bisect_left(t, t1)
    xs = [t0] + t[i:j] + [t1]
    ys = [value_at(t, y, t0)] + y[i:j] + [value_at(t, y, t1)]
    return sum((xs[k + 1] - xs[k]) * (ys[k + 1] + ys[k]) / 2 for k in range(len(xs) - 1))


def extreme(t, y, t0: float, t1: float) -> tuple[float, float]:
    """(min, max) of y over [t0, t1], the ends interpolated."""
    i = bisect_right(t, t0)
    j = bisect_left(t, t1)
    vals = [value_at(t, y, t0), value_at(t, y, t1)] + y[i:j]
    return min(vals), max(vals)


def settled_at(t, y, rail: float, band: float, t0: float, t1: float) -> float | None:
    """The time from which y stays within `band` of `rail` until t1 (t0 if it always did);
    None if it is outside the band at t1."""
    if abs(value_at(t, y, t1) - rail) > band:
        return None
    i = bisect_right(t, t0)
    j = bisect_left(t, t1)
    last = t0
    for k in range(i, j):
        if abs(y[k] - rail) > band:
            last = t[k + 1] if k + 1 < len(t) else t[k]
    return min(last, t1)
