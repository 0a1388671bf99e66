# Synthesis

`make synth` (`python -m obpcell.flows.synth build [--library sky130_fd_sc_hd|obpcell]`) maps the RTL in
`tests/cases/` (`addcmp8.v`: 8-bit sum, carry, a < b, a == b; `mult4x4.v`: 4x4 unsigned product) onto
each library and checks the result, in stages:

1. **map**: Yosys `synth -flatten`, `abc -liberty` with a `-dont_use` list computed from the Liberty
   (no output function: tap, fill, decap, diode; constant outputs: ties, placed by `hilomap`; Liberty
   power-management marks: isolation, level shifter, always-on, clock gating, extra supply pins), `insbuf`
   with the smallest buffer, `opt_clean -purge`, `stat -liberty` for the area. Cells left generic
   (a flip-flop) stop the step: the flow maps combinational designs only.
2. **cells**: every instance must be a logic or tie cell of the Liberty with a Verilog model; otherwise the
   error names the cell, the instance and the line.
3. **SAT proof**: `miter -equiv -flatten` of the RTL against the netlist on the cells' Verilog models,
   `sat -verify -prove-asserts` (a failure shows the counterexample). Yosys cannot read the kit's UDPs, so a
   kit cell whose model uses one (the muxes) is proved on its Liberty function and the report says so.
4. **simulation**: Icarus runs RTL and netlist side by side on the same models (kit: `-DFUNCTIONAL
   -DUNIT_DELAY=#1` and `primitives.v`), exhaustive up to 16 input bits (both designs), else corner and
   4096 seeded random vectors; outputs compared with `!==`.
5. **timing**: OpenSTA on the same Liberty, virtual clock, input slew 50 ps, load 10 fF; any warning stops the step.

A library is mapped only if its logic cells are enough for ABC: a buffer (ABC dies without one) and a
functionally complete set (for each Post class, a cell outside it); a library without them is skipped
with that reason in the report, not failed. With the whole logic set, ABC uses aoi/oai, xor/xnor, maj3
and and/or cells; obpcell maps, proves and simulates both designs (`make synth` on the committed
Liberty, tt; `build/reports/synthesis.md`):

| library | design | cells | area (um2) | critical path (ns) | SAT miter | simulation |
|---|---|---|---|---|---|---|
| obpcell | addcmp8 | 55 (1 aoi21_1, 4 aoi22_1, 10 inv_1, 6 maj3_1, 7 nand2_1, 6 nor2_1, 2 nor3_1, 3 oai21_1, 1 oai22_1, 9 xnor2_1, 6 xor2_1) | 810.78 (2.49x the kit) | 1.648 (b[0] -> sum[7]; 0.64x) | equal | 65536 vectors, 0 mismatches |
| obpcell | mult4x4 | 57 (4 and2_1, 1 aoi21_1, 2 aoi22_1, 3 inv_1, 5 maj3_1, 12 nand2_1, 1 nand3_1, 7 nor2_1, 1 nor3_1, 3 oai21_1, 1 or2_1, 1 or3_1, 12 xnor2_1, 4 xor2_1) | 857.70 (2.13x) | 2.094 (a[1] -> p[6]; 1.01x) | equal | 256 vectors, 0 mismatches |

Before the rest of the logic set (nand2/nor2/nand3/nor3 and inverters only) the same designs took 130 and
126 cells, 1191.77 and 1206.79 um2 (3.66x and 3.00x the kit).

The kit mapping:

| design | cells | area (um2) | critical path (ns) | SAT miter | simulation |
|---|---|---|---|---|---|
| addcmp8 | 46 | 325.31 | 2.595 (a[1] -> cout, a chain of maj3) | equal | 65536 vectors, 0 mismatches |
| mult4x4 | 55 | 402.89 | 2.082 (a[1] -> p[7]) | equal | 256 vectors, 0 mismatches |

Planted faults in `tests/test_synthesis.py`: one cell swapped for a same-pin cell
of another function (the multiplier's and2 becomes an or2) fails both the proof and the simulation;
a foreign cell, a cell without a Verilog model and an isolation cell in the netlist stop with the cell's
name; a sequential RTL is refused; OpenSTA warnings (a cell missing from the Liberty) stop the timing.
A subset of the kit (inv_1, buf_1, nand2_1, conb_1) maps and proves the multiplier, inverters and
buffers alone are reported as incomplete.
