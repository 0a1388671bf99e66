"""Device PCells. Each module splits parameter checking (`*_params`) from geometry (`draw_*`)."""
from obpcell.pcells.fet import draw_fet, fet_params
from obpcell.pcells.guard_ring import draw_guard_ring, guard_ring_params
from obpcell.pcells.params import PCellParameterError
from obpcell.pcells.tap import draw_tap, tap_params
from obpcell.pcells.via_stack import draw_via_stack, via_stack_params

# name -> (parameter checker, drawer); the sweep and the CLI go through this registry
PCELLS = {
    "nfet_01v8": (lambda rt, **kw: fet_params(rt, "nfet_01v8", **kw), draw_fet),
    "pfet_01v8": (lambda rt, **kw: fet_params(rt, "pfet_01v8", **kw), draw_fet),
    "pfet_01v8_hvt": (lambda rt, **kw: fet_params(rt, "pfet_01v8_hvt", **kw), draw_fet),
    "ptap": (lambda rt, **kw: tap_params(rt, "ptap", **kw), draw_tap),
    "ntap": (lambda rt, **kw: tap_params(rt, "ntap", **kw), draw_tap),
    "guard_ring": (guard_ring_params, draw_guard_ring),
    "via_stack": (via_stack_params, draw_via_stack),
}

__all__ = ["PCELLS", "PCellParameterError", "draw_fet", "fet_params", "draw_tap", "tap_params",
           "draw_guard_ring", "guard_ring_params", "draw_via_stack", "via_stack_params"]
