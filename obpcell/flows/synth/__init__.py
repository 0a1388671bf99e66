"""Synthesis of combinational RTL onto a cell library, and the checks of the mapped netlist.

`library.py` names a cell library (Liberty, Verilog models); `cells.py` reads what a Liberty
offers (logic, ties, physical cells, dont_use); `yosys.py` wraps Yosys (Icarus is `obpcell.signoff.iverilog`, shared with characterisation);
`netlist.py` reads a mapped netlist; `flow.py` runs the stages and `report.py` writes the tables.
"""
