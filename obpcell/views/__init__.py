"""Views written from the cell descriptions: LEF, Verilog and CDL (abstract), and pictures."""
