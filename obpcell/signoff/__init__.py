"""Sign-off wrappers: one module per tool (Magic DRC, KLayout DRC, Magic extraction, netgen LVS, OpenSTA, Icarus Verilog ...)."""
