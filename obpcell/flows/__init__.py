"""Flows: the staged runs that build and judge the library (PCell sweep and sign-off, row-cell sign-off, characterisation, routed block, synthesis)."""
