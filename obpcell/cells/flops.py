"""Flip-flops and latches, built from static CMOS stages only.

Why static gates and not transmission gates: every storage node is driven by a
complementary gate at all times (no floating or ratioed node that a leaky or slow
device can upset), so the cells are made of the stages the logic set already signs
off. The edge-triggered flops are the classic six-NAND positive-edge structure (three
cross-coupled pairs: n1/n2 and n3/n4 steer, qs/qb store), the latch is the four-NAND
gated D latch; Q is an inverter off the storage node qb so that the load on Q never
reaches the loop. The data muxes of the scan and enable flops are folded into the
n4 stage's pull-down (n3 in series with the mux's and-or), the enable's hold path
feeds qs back. The storage node is qs, not q: SPICE readers (netgen, CDL) do not tell q from Q.
"""
from __future__ import annotations

from dataclasses import dataclass

from obpcell.cells.logic import LogicStageSpec as L
from obpcell.cells.stage import StageSpec

W_INT = (0.42, 0.42)        # internal NAND stages: the narrowest two-contact devices
W_OUT = (0.65, 1.0)         # the Q inverter, per finger


@dataclass(frozen=True)
class Sequential:
    """The state element as Liberty's ff / latch group says it; `IQ` is the state."""
    kind: str                       # "ff" (clocked_on the rising edge) or "latch" (enable: transparent while high)
    clock: str                      # the clock (ff) or enable (latch) pin
    next_state: str                 # Liberty expression of the data input (IQ: the held state)
    clear: str | None = None        # Liberty expression, true while the state is forced to 0


def _n3() -> L:
    return L(("s", "n2", "CLK", "n4"), *W_INT, out="n3")


def _core(data_stage: L, q_fingers: int, data_first: bool = False) -> tuple:
    """The six-NAND edge-triggered core around a data stage that drives n4 (n3 in series
    with the data), stages ordered so that each feeds the next on li1 where it can;
    `data_first` puts the data stage before n3 (an inverter feeding it on li1)."""
    head = (data_stage, _n3()) if data_first else (_n3(), data_stage)
    return (*head,
            L(("s", "n4", "n2"), *W_INT, out="n1"),
            L(("s", "n1", "CLK"), *W_INT, out="n2"),
            L(("s", "n2", "qb"), *W_INT, out="qs"),
            L(("s", "qs", "n3"), *W_INT, out="qb"),
            StageSpec(*W_OUT, nf=q_fingers, gate="qb", out="Q"))


def dfxtp(q_fingers: int = 1) -> tuple:
    return _core(L(("s", "n3", "D"), *W_INT, out="n4"), q_fingers)


def dfrtp(q_fingers: int = 1) -> tuple:
    """RESET_B low forces n4, n2 and qb high: qs low, Q low, whatever CLK does; on release
    with CLK high n2 stays high (n1 is low), so the flop waits for the next edge."""
    return (L(("s", "n2", "CLK", "n4"), *W_INT, out="n3"),
            L(("s", "n3", "D", "RESET_B"), *W_INT, out="n4"),
            L(("s", "n4", "n2"), *W_INT, out="n1"),
            L(("s", "n1", "CLK", "RESET_B"), *W_INT, out="n2"),
            L(("s", "n2", "qb"), *W_INT, out="qs"),
            L(("s", "qs", "n3", "RESET_B"), *W_INT, out="qb"),
            StageSpec(*W_OUT, nf=q_fingers, gate="qb", out="Q"))


def dlxtp(q_fingers: int = 1) -> tuple:
    """Transparent while GATE is high: s = !D, r = D; held by qs/qb while GATE is low."""
    return (L(("s", "D", "GATE"), *W_INT, out="s"),
            L(("s", "s", "GATE"), *W_INT, out="r"),
            L(("s", "r", "qs"), *W_INT, out="qb"),
            L(("s", "qb", "s"), *W_INT, out="qs"),
            StageSpec(*W_OUT, nf=q_fingers, gate="qb", out="Q"))


def _mux_data(sel: str, sel_b: str, one: str, zero: str) -> tuple:
    """data = sel ? one : zero as aoi22 onto mb and an inverter onto `data` (a five-input
    n4 stage has no single-diffusion gate order)."""
    return (L(("p", ("s", zero, sel_b), ("s", one, sel)), *W_INT, out="mb"),
            StageSpec(*W_INT, gate="mb", out="data"))


def _data_nand() -> L:
    return L(("s", "n3", "data"), *W_INT, out="n4")


def sdfxtp(q_fingers: int = 1) -> tuple:
    """Scan mux: SE high takes SI, low takes D."""
    return ((StageSpec(*W_INT, gate="SE", out="seb"),) + _mux_data("SE", "seb", "SI", "D")
            + _core(_data_nand(), q_fingers))


def edfxtp(q_fingers: int = 1) -> tuple:
    """Enable: DE high takes D, low holds qs."""
    return ((StageSpec(*W_INT, gate="DE", out="deb"),) + _mux_data("DE", "deb", "D", "qs")
            + _core(_data_nand(), q_fingers, data_first=True))


def sedfxtp(q_fingers: int = 1) -> tuple:
    """Scan over enable: SE high takes SI; else DE high takes D, low holds qs."""
    return ((StageSpec(*W_INT, gate="DE", out="deb"),
             L(("p", ("s", "qs", "deb"), ("s", "D", "DE")), *W_INT, out="en"),
             StageSpec(*W_INT, gate="en", out="e"),
             StageSpec(*W_INT, gate="SE", out="seb")) + _mux_data("SE", "seb", "SI", "e")
            + _core(_data_nand(), q_fingers, data_first=True))


FF = "ff"
# name: (input pins, stages builder, Sequential)
FLOPS = {
    "dfxtp": (("CLK", "D"), dfxtp, Sequential(FF, "CLK", "D")),
    "dfrtp": (("CLK", "D", "RESET_B"), dfrtp, Sequential(FF, "CLK", "D", clear="!RESET_B")),
    "dlxtp": (("D", "GATE"), dlxtp, Sequential("latch", "GATE", "D")),
    "sdfxtp": (("CLK", "D", "SE", "SI"), sdfxtp, Sequential(FF, "CLK", "(SE&SI)|(!SE&D)")),
    "edfxtp": (("CLK", "D", "DE"), edfxtp, Sequential(FF, "CLK", "(DE&D)|(!DE&IQ)")),
    "sedfxtp": (("CLK", "D", "DE", "SE", "SI"), sedfxtp, Sequential(FF, "CLK", "(SE&SI)|(!SE&DE&D)|(!SE&!DE&IQ)")),
}
DRIVES = {"dfxtp": (1,), "dfrtp": (1,), "dlxtp": (1,), "sdfxtp": (1, 2), "edfxtp": (1, 2),
          "sedfxtp": (1, 2)}
