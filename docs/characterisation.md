# Characterisation and Liberty

How `make char` characterises the combinational cells and writes the Liberty files, and how they compare
with `sky130_fd_sc_hd`. The flip-flops and latches: [flip-flops and latches](flops.md).

`make char` (`python -m obpcell.flows.characterize build`) runs, for every cell at `tt_025C_1v80` (tt models,
25 C, 1.80 V), `ss_100C_1v60` (ss, 100 C, 1.60 V) and `ff_n40C_1v95` (ff, -40 C, 1.95 V), ngspice on the cell's Magic R+C
netlist: per timing arc and input slew one ngspice session of 7 copies (one per load; input slew 0.01-0.8 ns x
load 0.5 fF-0.1 pF, 20-80 % slews, 50 % delays), one with a copy per input state for leakage,
and one walking every input vector for the functional check; all sessions of all cells in one pool,
longest first (`build/char/sim/sessions.json` lists them with their wall times). Every deck runs
ngspice's KLU solver (`.options klu`; on fa_1's arcs every measurement within 0.03 % of the default
solver's). Every side-input vector that makes a pin move an output is an arc of its own, simulated over the
whole grid (aoi21_1's B1 with A1 A2 = 00, 01 and 10; fa_1's A with four B CIN vectors to SUM and two to
COUT): one timing group per (pin, output) holds, element by element, the largest of its arcs' tables,
`non_unate` where both senses occur (xor, the mux select, the adder's sum); with the first sensitising
vector alone the tables were up to 10 % fast (aoi21_1's B1, mux2_1's A0, fa_1's COUT, found by the
independent check below). Internal power is one group per arc, its `when` that side vector. Input
capacitance: the pin's charge over its rising and over its falling edge (/ VDD) at the grid's middle point,
the largest over the pin's arcs, written as `rise_capacitance` and `fall_capacitance`, `capacitance` the
larger of the two. Time steps: ngspice's default charge tolerance (1e-14 C) is larger than the
charge these femtofarad nodes move, which turns its step control off; the former bench therefore capped
the step at 2 ps everywhere (5154 points for 10.2 ns, nearly all on settled copies). The tables now run
with `chgtol=1e-19 trtol=0.5` and steps up to 50 ps, which shrink on every edge: against a 1 ps fixed-step
reference (nand2_1 tt, inv_1 ff, buf_4 tt, nor3_1_hvt ss) as close as the 2 ps bench (delay 0.2 %, slew
0.4 %); the re-simulation below keeps the fixed 2 ps step, an independent check. An ngspice session with a missing
measurement, or an energy window that closed before every output settled (below), runs once more with
its energy windows twice as long (40 ns); one that still misses stops the run. `python -m obpcell.flows.characterize build --cell NAME [--corner C]`
(`make char-cell CELL="a b"`) characterises a few cells into `build/char/partial/` for a designer, never
touching the full run's files. The expected levels come from the Verilog view itself, not from the function string it
is written from: one generated Icarus test bench (`build/char/sim/verilog/obpcell_function_tb.v`)
instantiates every module of this build's `build/cells/views/obpcell.v` (the same text as the committed
`lib/obpcell.v`), applies all 2^n input vectors of each cell and prints the outputs (one iverilog + vvp run,
one run for the 70 cells with outputs); each ngspice level must then be within 10 % of the rail
the model gives (x or z fails) at tt, ss and ff (1152 levels with the 74-cell library). A mismatch stops the run naming cell, corner,
input vector, the expected level and the simulated volts. Planted fault: a copy of the view with inv_1's
`assign Y = ~A;` made `assign Y = A;`, checked against the levels of the last run (no new ngspice), fails
inv_1 at all three corners and nothing else; a 2- and a 3-input model show the bench walks 4 and 8
vectors. Then it writes the NLDM Liberty
(cell_rise/fall, rise/fall_transition, internal power as defined below, input capacitance,
leakage per state, pg_pins, functions, footprints, area), has OpenSTA read each file (no warning),
then link a netlist written from `CELLS` (`build/char/sta/all_cells.v`: every cell once, the cells with
an input and an output chained from `a` to `y`) and run `report_checks` and `report_power` on it at each
corner (a->y arrival through the chain of all cells 9.19 ns at tt, 13.95 ns at ss, 6.75 ns at ff; input activity 0.1, 10 ns virtual
clock: total power 34.8 uW at tt, 27.8 uW at ss, 40.5 uW at ff). Any Warning/Error/Critical or STA-xxxx line, a
non-zero exit, a total power that is not positive, or a chained cell without internal power fails the
check. Power tables use `input_transition_time` and delay tables `input_net_transition` on their first
axis: `read_liberty` accepts either, but OpenSTA's power model stops on the latter in `report_power`
(`STA-0226 ... unsupported table axes`). Planted faults: the old axis in the power template, and inv_2's
power tables zeroed, each fail the check. Then it re-simulates one arc per cell at slew 0.0707 ns / load 7.07 fF and compares it with
the table (198 arcs, 74 cells less the 8 without arcs, x 3 corners; the largest difference 3.3 %, xnor2_1_hvt cell_rise at ff, within the specification's 10 % (`characterisation.resim_tolerance`); a copy with a halved delay table fails), and writes the comparison below.
At ff a 0.8 ns input edge into the smallest loads gives a negative cell_fall for the
inverters (the output passes 50 % before the input does); the tables keep the simulated values.
An output that never crosses its threshold stops the run with the cell, corner and arc; no Liberty
file is written unless every cell succeeded.

## Internal energy, its windows and its split; max_capacitance

Energy of an event (an input edge, the other inputs held): VDD times the integral of the current of
the copy's own supply source, which feeds VPWR and VPB together, from 0.1 ns before the input edge
until the window closes, less C V^2 for each output that rises in that event (the energy its load
stores, which the fall later returns to VGND). VGND's current is not counted; leakage over the window
(under 0.05 fJ in 20 ns) is not subtracted. Each edge's window is 20 ns (`bench.HOLD_NS`; the
flip-flops' clock and side arcs the same) and closes only when every output is within 0.2 % of VDD of
its new rail (`characterisation.energy_settle_fraction`, checked at the window's end in every copy);
a copy that is not there runs again with 40 ns windows. With the former 5 ns, nor3_1 at ss (0.8 ns
input edge, 0.1 pF) closed the rising window on an output still charging: -57.4 fJ written against
+11.7 fJ settled; the flip-flops' 1.85 ns after the clock gave Q rise_power -5.7 fJ at 0.1 pF on
dfxtp_1 (tt) against +20.1 fJ now. The re-simulation, which compares delays only, keeps 5 ns windows.

An event that moves several outputs (fa_1's A rising with B != CIN moves SUM and COUT) is one energy:
its internal energy (less C V^2 for every output that rises) is shared evenly by the groups of the
outputs that move, so the groups that fire for it sum to it once (formerly each held the whole
event, and the falling output's group also the other output's C V^2: 2-19x the event). Each side
vector's arc has its own group (`when`), so every event fires one group per output that moves. A flip-flop's or latch's Q group
holds the event less the energy the clock pin's groups (rise and fall) write for the same clock
pulse; a latch's D->Q and the clear's RESET_B->Q less the pin's own edge; the pins' energies are the
largest over every state in which their edges leave Q alone ([flip-flops](flops.md)).

`max_capacitance` of each output: the largest load at which every transition table of the output
(every arc, rise and fall, every input-slew row; a flip-flop's clock-slew axis extended linearly to
the 0.8 ns max transition, as STA reads it) stays within `default_max_transition`, linear between the
table's loads, at most `liberty.max_load_pf` (0.1 pF). Formerly every output carried 0.1 pF whatever
its drive. At tt inv_1 84 fF, nor3_1 26 fF, fa_1 SUM 49 fF, dfxtp_1's Q 88 fF; at ss 67, 19, 37
and 69 fF; inv_8, buf_8 and clkbuf_4 0.1 pF. The specification check (`spec_conformance.check_liberty`)
recomputes it from each committed file's own tables with its own code.

Two facts make the Liberty files reproducible byte for byte: Magic's R+C netlists are put in a
canonical order (it orders and names parasitics differently from run to run, and the last digits of
the simulation follow), and every ngspice session has its own folder (a `.spiceinit` shared by
parallel sessions can be read half-written, and then the kit's `hsa` mode is off).

## Comparison with sky130_fd_sc_hd

Comparison (`build/reports/comparison.md` of a `make char`, same benches, tt, 50 ps input slew, 10 fF; the first arc of each cell, the kit cell given our pins and function):

| ours / kit | area um2 | rise delay ps | fall delay ps | rise slew ps | fall slew ps | energy/transition fJ | leakage nW |
|---|---|---|---|---|---|---|---|
| `obpcell__inv_1` / `sky130_fd_sc_hd__inv_1` | 5.63 / 3.75 (1.50x) | 98.1 / 108 (0.91x) | 65.5 / 56.8 (1.15x) | 107 / 112 (0.96x) | 55 / 45.6 (1.21x) | 20.5 / 18 (1.14x) | 0.256 / 0.00471 (54.22x) |
| `obpcell__inv_2` / `sky130_fd_sc_hd__inv_2` | 7.51 / 3.75 (2.00x) | 64.6 / 69.9 (0.92x) | 46.2 / 40.4 (1.14x) | 59 / 59.2 (1.00x) | 31.9 / 26.9 (1.19x) | 22.4 / 19.4 (1.16x) | 0.511 / 0.00943 (54.22x) |
| `obpcell__buf_2` / `sky130_fd_sc_hd__buf_2` | 11.3 / 5 (2.25x) | 117 / 105 (1.11x) | 133 / 126 (1.06x) | 61.8 / 60.8 (1.02x) | 44.3 / 36.4 (1.21x) | 32 / 27.2 (1.18x) | 0.617 / 0.014 (44.03x) |
| `obpcell__buf_4` / `sky130_fd_sc_hd__buf_4` | 11.3 / 7.51 (1.50x) | 101 / 93.2 (1.09x) | 113 / 129 (0.87x) | 50.2 / 36.5 (1.37x) | 32.8 / 30 (1.09x) | 37 / 36.8 (1.00x) | 0.815 / 0.0236 (34.60x) |
| `obpcell__nand2_1` / `sky130_fd_sc_hd__nand2_1` | 9.38 / 3.75 (2.50x) | 101 / 111 (0.92x) | 95.8 / 81.9 (1.17x) | 110 / 114 (0.97x) | 95.7 / 78.6 (1.22x) | 21.3 / 18.5 (1.15x) | 0.258 / 0.00681 (37.81x) |
| `obpcell__nor2_1` / `sky130_fd_sc_hd__nor2_1` | 9.38 / 3.75 (2.50x) | 135 / 209 (0.64x) | 69 / 61.8 (1.12x) | 162 / 231 (0.70x) | 57.2 / 49.6 (1.15x) | 21.9 / 20 (1.10x) | 0.207 / 0.00674 (30.71x) |
| `obpcell__nand3_1` / `sky130_fd_sc_hd__nand3_1` | 13.1 / 5 (2.62x) | 110 / 113 (0.98x) | 137 / 108 (1.26x) | 123 / 117 (1.05x) | 153 / 117 (1.31x) | 23.8 / 19 (1.25x) | 0.196 / 0.00772 (25.35x) |
| `obpcell__nor3_1` / `sky130_fd_sc_hd__nor3_1` | 13.1 / 5 (2.62x) | 271 / 326 (0.83x) | 70.8 / 64.6 (1.09x) | 361 / 361 (1.00x) | 60.6 / 54 (1.12x) | 23 / 21.9 (1.05x) | 0.123 / 0.00789 (15.64x) |
| `obpcell__nand2_2` / `sky130_fd_sc_hd__nand2_2` | 13.1 / 6.26 (2.10x) | 69.6 / 72.6 (0.96x) | 67.7 / 54.6 (1.24x) | 65.4 / 61.6 (1.06x) | 59.8 / 43.6 (1.37x) | 25.2 / 20.4 (1.24x) | 0.515 / 0.0136 (37.81x) |
| `obpcell__nor2_2` / `sky130_fd_sc_hd__nor2_2` | 13.1 / 6.26 (2.10x) | 94.7 / 132 (0.71x) | 49.4 / 45.3 (1.09x) | 109 / 127 (0.86x) | 33.7 / 30.1 (1.12x) | 25.1 / 23.6 (1.07x) | 0.404 / 0.0135 (29.95x) |
| `obpcell__aoi21_1` / `sky130_fd_sc_hd__a21oi_1` | 13.1 / 5 (2.62x) | 148 / 214 (0.69x) | 104 / 90.2 (1.15x) | 183 / 231 (0.79x) | 104 / 85.3 (1.22x) | 23 / 20.4 (1.13x) | 0.237 / 0.00751 (31.56x) |
| `obpcell__oai21_1` / `sky130_fd_sc_hd__o21ai_1` | 13.1 / 5 (2.62x) | 151 / 229 (0.66x) | 102 / 92.1 (1.11x) | 184 / 247 (0.75x) | 103 / 83.9 (1.23x) | 23.1 / 21.4 (1.08x) | 0.315 / 0.00781 (40.29x) |
| `obpcell__aoi22_1` / `sky130_fd_sc_hd__a22oi_1` | 15 / 7.51 (2.00x) | 119 / 183 (0.65x) | 103 / 99.4 (1.04x) | 139 / 190 (0.74x) | 104 / 91.8 (1.13x) | 22.8 / 22.2 (1.03x) | 0.3 / 0.0121 (24.78x) |
| `obpcell__oai22_1` / `sky130_fd_sc_hd__o22ai_1` | 15 / 6.26 (2.40x) | 152 / 238 (0.64x) | 120 / 95.2 (1.27x) | 208 / 256 (0.81x) | 121 / 86.5 (1.40x) | 25.7 / 22.2 (1.16x) | 0.305 / 0.0124 (24.60x) |
| `obpcell__inv_4` / `sky130_fd_sc_hd__inv_4` | 9.38 / 6.26 (1.50x) | 48.3 / 50.9 (0.95x) | 35.5 / 30.2 (1.17x) | 36.6 / 33.5 (1.09x) | 21.6 / 19.2 (1.13x) | 28.1 / 21.9 (1.29x) | 0.874 / 0.0189 (46.39x) |
| `obpcell__inv_8` / `sky130_fd_sc_hd__inv_8` | 15 / 11.3 (1.33x) | 41.1 / 41.3 (1.00x) | 30.4 / 23.3 (1.31x) | 27.1 / 22.6 (1.20x) | 17.4 / 14.6 (1.19x) | 36.6 / 26.5 (1.38x) | 1.75 / 0.0377 (46.39x) |
| `obpcell__buf_1` / `sky130_fd_sc_hd__buf_1` | 9.38 / 3.75 (2.50x) | 132 / 140 (0.94x) | 126 / 108 (1.17x) | 107 / 139 (0.77x) | 60.7 / 59.6 (1.02x) | 26.5 / 21.5 (1.23x) | 0.361 / 0.00926 (38.97x) |
| `obpcell__buf_8` / `sky130_fd_sc_hd__buf_8` | 20.6 / 15 (1.38x) | 80.3 / 70 (1.15x) | 102 / 96.6 (1.06x) | 27.4 / 22.1 (1.24x) | 24.7 / 18.7 (1.32x) | 74.5 / 58.2 (1.28x) | 2.33 / 0.0518 (44.98x) |
| `obpcell__clkbuf_4` / `sky130_fd_sc_hd__clkbuf_4` | 13.1 / 7.51 (1.75x) | 125 / 105 (1.19x) | 138 / 127 (1.08x) | 44.3 / 38.4 (1.15x) | 42 / 32.5 (1.29x) | 42.3 / 33.5 (1.26x) | 1.13 / 0.0232 (48.71x) |
| `obpcell__and2_1` / `sky130_fd_sc_hd__and2_1` | 13.1 / 6.26 (2.10x) | 156 / 144 (1.09x) | 161 / 137 (1.18x) | 110 / 113 (0.97x) | 67.9 / 53.8 (1.26x) | 26.6 / 22.4 (1.19x) | 0.398 / 0.0127 (31.33x) |
| `obpcell__and3_1` / `sky130_fd_sc_hd__and3_1` | 16.9 / 6.26 (2.70x) | 189 / 163 (1.16x) | 171 / 140 (1.22x) | 116 / 115 (1.01x) | 70.1 / 54.4 (1.29x) | 27.3 / 22.6 (1.21x) | 0.46 / 0.0137 (33.47x) |
| `obpcell__or2_1` / `sky130_fd_sc_hd__or2_1` | 13.1 / 6.26 (2.10x) | 136 / 131 (1.04x) | 188 / 221 (0.85x) | 107 / 112 (0.95x) | 75.6 / 69.5 (1.09x) | 27.2 / 23.1 (1.18x) | 0.215 / 0.0114 (18.82x) |
| `obpcell__or3_1` / `sky130_fd_sc_hd__or3_1` | 16.9 / 6.26 (2.70x) | 140 / 135 (1.04x) | 254 / 323 (0.79x) | 107 / 113 (0.95x) | 93.3 / 87.9 (1.06x) | 27.9 / 24 (1.16x) | 0.128 / 0.0123 (10.43x) |
| `obpcell__and2_2` / `sky130_fd_sc_hd__and2_2` | 15 / 7.51 (2.00x) | 151 / 133 (1.14x) | 180 / 165 (1.09x) | 70.1 / 65.9 (1.06x) | 54.8 / 44.7 (1.23x) | 32 / 27 (1.18x) | 0.78 / 0.0181 (43.21x) |
| `obpcell__or2_2` / `sky130_fd_sc_hd__or2_2` | 15 / 6.26 (2.40x) | 121 / 109 (1.11x) | 213 / 286 (0.74x) | 62.7 / 61.2 (1.02x) | 62.8 / 68.5 (0.92x) | 32.6 / 27.7 (1.18x) | 0.344 / 0.0155 (22.21x) |
| `obpcell__xor2_1` / `sky130_fd_sc_hd__xor2_1` | 20.6 / 8.76 (2.36x) | 234 / 218 (1.08x) | 231 / 152 (1.52x) | 211 / 232 (0.91x) | 97.4 / 56.9 (1.71x) | 37.4 / 25.4 (1.48x) | 0.431 / 0.0156 (27.69x) |
| `obpcell__xnor2_1` / `sky130_fd_sc_hd__xnor2_1` | 20.6 / 8.76 (2.36x) | 153 / 230 (0.66x) | 102 / 93.9 (1.09x) | 186 / 248 (0.75x) | 105 / 85.6 (1.23x) | 23.7 / 21.5 (1.10x) | 0.496 / 0.017 (29.26x) |
| `obpcell__mux2_1` / `sky130_fd_sc_hd__mux2_1` | 22.5 / 11.3 (2.00x) | 156 / 153 (1.02x) | 137 / 225 (0.61x) | 109 / 113 (0.96x) | 64.6 / 79.7 (0.81x) | 30.3 / 23.4 (1.30x) | 0.666 / 0.0221 (30.19x) |
| `obpcell__maj3_1` / `sky130_fd_sc_hd__maj3_1` | 28.2 / 10 (2.81x) | 186 / 165 (1.13x) | 244 / 280 (0.87x) | 122 / 114 (1.07x) | 107 / 83.9 (1.28x) | 31.1 / 25.2 (1.23x) | 0.654 / 0.0228 (28.72x) |
| `obpcell__ha_1` / `sky130_fd_sc_hd__ha_1` | 28.2 / 12.5 (2.25x) | 308 / 161 (1.91x) | 314 / 177 (1.77x) | 187 / 115 (1.63x) | 103 / 61.5 (1.67x) | 51.3 / 47.2 (1.09x) | 0.769 / 0.0284 (27.04x) |
| `obpcell__xor2_2` / `sky130_fd_sc_hd__xor2_2` | 24.4 / 16.3 (1.50x) | 162 / 140 (1.16x) | 225 / 131 (1.71x) | 72.9 / 127 (0.57x) | 65.6 / 36.6 (1.79x) | 33.5 / 34.3 (0.98x) | 0.718 / 0.0311 (23.04x) |
| `obpcell__mux2_2` / `sky130_fd_sc_hd__mux2_2` | 24.4 / 11.3 (2.17x) | 141 / 149 (0.94x) | 135 / 213 (0.63x) | 67.4 / 66.8 (1.01x) | 45.7 / 60.6 (0.75x) | 35.7 / 28.7 (1.25x) | 0.922 / 0.025 (36.92x) |
| `obpcell__fa_1` / `sky130_fd_sc_hd__fa_1` | 60.1 / 20 (3.00x) | 368 / 169 (2.17x) | 544 / 314 (1.73x) | 109 / 115 (0.95x) | 79.8 / 85.1 (0.94x) | 90.3 / 49.1 (1.84x) | 1.11 / 0.0372 (30.00x) |
| `obpcell__inv_1_hvt` / `sky130_fd_sc_hd__inv_1` | 5.63 / 3.75 (1.50x) | 126 / 108 (1.17x) | 65.4 / 56.8 (1.15x) | 135 / 112 (1.21x) | 54.9 / 45.6 (1.21x) | 20.5 / 18 (1.14x) | 0.0047 / 0.00471 (1.00x) |
| `obpcell__inv_2_hvt` / `sky130_fd_sc_hd__inv_2` | 7.51 / 3.75 (2.00x) | 81.9 / 69.9 (1.17x) | 46.1 / 40.4 (1.14x) | 73.3 / 59.2 (1.24x) | 31.9 / 26.9 (1.19x) | 22.4 / 19.4 (1.16x) | 0.0094 / 0.00943 (1.00x) |
| `obpcell__buf_2_hvt` / `sky130_fd_sc_hd__buf_2` | 11.3 / 5 (2.25x) | 132 / 105 (1.25x) | 157 / 126 (1.25x) | 75.4 / 60.8 (1.24x) | 47 / 36.4 (1.29x) | 31.6 / 27.2 (1.16x) | 0.014 / 0.014 (1.00x) |
| `obpcell__buf_4_hvt` / `sky130_fd_sc_hd__buf_4` | 11.3 / 7.51 (1.50x) | 114 / 93.2 (1.22x) | 134 / 129 (1.04x) | 61.3 / 36.5 (1.68x) | 35.4 / 30 (1.18x) | 36.7 / 36.8 (1.00x) | 0.0141 / 0.0236 (0.60x) |
| `obpcell__nand2_1_hvt` / `sky130_fd_sc_hd__nand2_1` | 9.38 / 3.75 (2.50x) | 131 / 111 (1.18x) | 95.7 / 81.9 (1.17x) | 139 / 114 (1.22x) | 96 / 78.6 (1.22x) | 21.3 / 18.5 (1.15x) | 0.00678 / 0.00681 (0.99x) |
| `obpcell__nor2_1_hvt` / `sky130_fd_sc_hd__nor2_1` | 9.38 / 3.75 (2.50x) | 175 / 209 (0.84x) | 68.6 / 61.8 (1.11x) | 202 / 231 (0.87x) | 57.2 / 49.6 (1.15x) | 21.9 / 20 (1.09x) | 0.00661 / 0.00674 (0.98x) |
| `obpcell__nand3_1_hvt` / `sky130_fd_sc_hd__nand3_1` | 13.1 / 5 (2.62x) | 142 / 113 (1.26x) | 136 / 108 (1.25x) | 155 / 117 (1.32x) | 153 / 117 (1.31x) | 23.7 / 19 (1.25x) | 0.00768 / 0.00772 (0.99x) |
| `obpcell__nor3_1_hvt` / `sky130_fd_sc_hd__nor3_1` | 13.1 / 5 (2.62x) | 353 / 326 (1.08x) | 70.3 / 64.6 (1.09x) | 445 / 361 (1.23x) | 60.5 / 54 (1.12x) | 22.9 / 21.9 (1.04x) | 0.00785 / 0.00789 (1.00x) |
| `obpcell__nand2_2_hvt` / `sky130_fd_sc_hd__nand2_2` | 13.1 / 6.26 (2.10x) | 88.6 / 72.6 (1.22x) | 67.5 / 54.6 (1.24x) | 82.1 / 61.6 (1.33x) | 60 / 43.6 (1.38x) | 25.3 / 20.4 (1.24x) | 0.0136 / 0.0136 (1.00x) |
| `obpcell__nor2_2_hvt` / `sky130_fd_sc_hd__nor2_2` | 13.1 / 6.26 (2.10x) | 122 / 132 (0.92x) | 49.3 / 45.3 (1.09x) | 134 / 127 (1.06x) | 33.9 / 30.1 (1.13x) | 25.2 / 23.6 (1.07x) | 0.0133 / 0.0135 (0.98x) |
| `obpcell__aoi21_1_hvt` / `sky130_fd_sc_hd__a21oi_1` | 13.1 / 5 (2.62x) | 194 / 214 (0.91x) | 104 / 90.2 (1.15x) | 229 / 231 (0.99x) | 104 / 85.3 (1.23x) | 23 / 20.4 (1.13x) | 0.0119 / 0.00751 (1.58x) |
| `obpcell__oai21_1_hvt` / `sky130_fd_sc_hd__o21ai_1` | 13.1 / 5 (2.62x) | 197 / 229 (0.86x) | 102 / 92.1 (1.11x) | 230 / 247 (0.93x) | 104 / 83.9 (1.24x) | 23.1 / 21.4 (1.08x) | 0.0117 / 0.00781 (1.49x) |
| `obpcell__aoi22_1_hvt` / `sky130_fd_sc_hd__a22oi_1` | 15 / 7.51 (2.00x) | 153 / 183 (0.84x) | 103 / 99.4 (1.04x) | 174 / 190 (0.92x) | 104 / 91.8 (1.14x) | 22.9 / 22.2 (1.03x) | 0.0119 / 0.0121 (0.99x) |
| `obpcell__oai22_1_hvt` / `sky130_fd_sc_hd__o22ai_1` | 15 / 6.26 (2.40x) | 197 / 238 (0.83x) | 119 / 95.2 (1.25x) | 256 / 256 (1.00x) | 120 / 86.5 (1.39x) | 25.5 / 22.2 (1.15x) | 0.0122 / 0.0124 (0.99x) |
| `obpcell__inv_4_hvt` / `sky130_fd_sc_hd__inv_4` | 9.38 / 6.26 (1.50x) | 60.1 / 50.9 (1.18x) | 35.4 / 30.2 (1.17x) | 42.5 / 33.5 (1.27x) | 21.7 / 19.2 (1.13x) | 28.2 / 21.9 (1.29x) | 0.014 / 0.0189 (0.74x) |
| `obpcell__inv_8_hvt` / `sky130_fd_sc_hd__inv_8` | 15 / 11.3 (1.33x) | 50.6 / 41.3 (1.22x) | 30.3 / 23.3 (1.30x) | 29.2 / 22.6 (1.29x) | 17.4 / 14.6 (1.19x) | 36.8 / 26.5 (1.39x) | 0.028 / 0.0377 (0.74x) |
| `obpcell__buf_1_hvt` / `sky130_fd_sc_hd__buf_1` | 9.38 / 3.75 (2.50x) | 156 / 140 (1.12x) | 143 / 108 (1.33x) | 134 / 139 (0.96x) | 62.3 / 59.6 (1.04x) | 26.3 / 21.5 (1.22x) | 0.00925 / 0.00926 (1.00x) |
| `obpcell__buf_8_hvt` / `sky130_fd_sc_hd__buf_8` | 20.6 / 15 (1.38x) | 88.1 / 70 (1.26x) | 122 / 96.6 (1.26x) | 32.6 / 22.1 (1.48x) | 27.6 / 18.7 (1.48x) | 73.5 / 58.2 (1.26x) | 0.0373 / 0.0518 (0.72x) |
| `obpcell__clkbuf_4_hvt` / `sky130_fd_sc_hd__clkbuf_4` | 13.1 / 7.51 (1.75x) | 135 / 105 (1.29x) | 162 / 127 (1.27x) | 50.7 / 38.4 (1.32x) | 44.7 / 32.5 (1.38x) | 41.7 / 33.5 (1.25x) | 0.0183 / 0.0232 (0.79x) |
| `obpcell__and2_1_hvt` / `sky130_fd_sc_hd__and2_1` | 13.1 / 6.26 (2.10x) | 183 / 144 (1.27x) | 186 / 137 (1.36x) | 136 / 113 (1.21x) | 70.5 / 53.8 (1.31x) | 26.5 / 22.4 (1.18x) | 0.0127 / 0.0127 (1.00x) |
| `obpcell__and3_1_hvt` / `sky130_fd_sc_hd__and3_1` | 16.9 / 6.26 (2.70x) | 218 / 163 (1.34x) | 198 / 140 (1.41x) | 142 / 115 (1.23x) | 73.2 / 54.4 (1.35x) | 27.1 / 22.6 (1.20x) | 0.0137 / 0.0137 (1.00x) |
| `obpcell__or2_1_hvt` / `sky130_fd_sc_hd__or2_1` | 13.1 / 6.26 (2.10x) | 160 / 131 (1.23x) | 219 / 221 (0.99x) | 134 / 112 (1.20x) | 79.2 / 69.5 (1.14x) | 26.9 / 23.1 (1.16x) | 0.0107 / 0.0114 (0.93x) |
| `obpcell__or3_1_hvt` / `sky130_fd_sc_hd__or3_1` | 16.9 / 6.26 (2.70x) | 165 / 135 (1.23x) | 300 / 323 (0.93x) | 134 / 113 (1.19x) | 99.4 / 87.9 (1.13x) | 27.6 / 24 (1.15x) | 0.0115 / 0.0123 (0.94x) |
| `obpcell__and2_2_hvt` / `sky130_fd_sc_hd__and2_2` | 15 / 7.51 (2.00x) | 169 / 133 (1.27x) | 214 / 165 (1.30x) | 83 / 65.9 (1.26x) | 59.3 / 44.7 (1.33x) | 31.6 / 27 (1.17x) | 0.018 / 0.0181 (1.00x) |
| `obpcell__or2_2_hvt` / `sky130_fd_sc_hd__or2_2` | 15 / 6.26 (2.40x) | 136 / 109 (1.24x) | 255 / 286 (0.89x) | 76.1 / 61.2 (1.24x) | 68.7 / 68.5 (1.00x) | 32.1 / 27.7 (1.16x) | 0.0147 / 0.0155 (0.95x) |
| `obpcell__xor2_1_hvt` / `sky130_fd_sc_hd__xor2_1` | 20.6 / 8.76 (2.36x) | 285 / 218 (1.31x) | 267 / 152 (1.76x) | 262 / 232 (1.13x) | 99.3 / 56.9 (1.75x) | 36.8 / 25.4 (1.45x) | 0.0176 / 0.0156 (1.13x) |
| `obpcell__xnor2_1_hvt` / `sky130_fd_sc_hd__xnor2_1` | 20.6 / 8.76 (2.36x) | 199 / 230 (0.86x) | 102 / 93.9 (1.09x) | 233 / 248 (0.94x) | 105 / 85.6 (1.23x) | 23.7 / 21.5 (1.10x) | 0.019 / 0.017 (1.12x) |
| `obpcell__mux2_1_hvt` / `sky130_fd_sc_hd__mux2_1` | 22.5 / 11.3 (2.00x) | 184 / 153 (1.20x) | 158 / 225 (0.70x) | 136 / 113 (1.20x) | 66.9 / 79.7 (0.84x) | 30.2 / 23.4 (1.29x) | 0.0219 / 0.0221 (0.99x) |
| `obpcell__maj3_1_hvt` / `sky130_fd_sc_hd__maj3_1` | 28.2 / 10 (2.81x) | 218 / 165 (1.32x) | 284 / 280 (1.01x) | 152 / 114 (1.33x) | 110 / 83.9 (1.32x) | 30.9 / 25.2 (1.23x) | 0.0278 / 0.0228 (1.22x) |
| `obpcell__ha_1_hvt` / `sky130_fd_sc_hd__ha_1` | 28.2 / 12.5 (2.25x) | 360 / 161 (2.24x) | 379 / 177 (2.14x) | 226 / 115 (1.97x) | 112 / 61.5 (1.82x) | 51 / 47.2 (1.08x) | 0.0242 / 0.0284 (0.85x) |
| `obpcell__xor2_2_hvt` / `sky130_fd_sc_hd__xor2_2` | 24.4 / 16.3 (1.50x) | 182 / 140 (1.29x) | 272 / 131 (2.07x) | 85.7 / 127 (0.67x) | 72.3 / 36.6 (1.98x) | 33.1 / 34.3 (0.96x) | 0.0283 / 0.0311 (0.91x) |
| `obpcell__mux2_2_hvt` / `sky130_fd_sc_hd__mux2_2` | 24.4 / 11.3 (2.17x) | 159 / 149 (1.07x) | 160 / 213 (0.75x) | 80.5 / 66.8 (1.21x) | 48.7 / 60.6 (0.80x) | 35.5 / 28.7 (1.24x) | 0.0266 / 0.025 (1.06x) |
| `obpcell__fa_1_hvt` / `sky130_fd_sc_hd__fa_1` | 60.1 / 20 (3.00x) | 457 / 169 (2.70x) | 638 / 314 (2.03x) | 136 / 115 (1.19x) | 84.7 / 85.1 (0.99x) | 88.4 / 49.1 (1.80x) | 0.0575 / 0.0372 (1.55x) |
| geometric mean, standard (33 cells) | (2.14x) | (0.98x) | (1.10x) | (0.96x) | (1.19x) | (1.19x) | (31.63x) |
| geometric mean, hvt (33 cells) | (2.14x) | (1.19x) | (1.20x) | (1.18x) | (1.23x) | (1.18x) | (0.99x) |

The geometric-mean rows (also `comparison_geomean` in `characterization.json`) are over the compared
cells of each flavour; a test recomputes them from the rows, and fails on a copy with one row's ratio changed. Against
the specification's targets (33 cells per flavour, the whole logic set): delay 0.98x rise / 1.10x fall (standard;
target at most 1.1x: met, the fall at the limit), leakage 0.99x (hvt; target at most 2x: met), area 2.14x in both
flavours (target at most 1.5x: not met;
inv_1, inv_4, inv_8, buf_4, buf_8 and xor2_2 are at or under 1.5x, the multi-stage cells 2-3x: each stage boundary
rounds up, and pins on the li1 grid cost columns). The cells that are slow against the kit are the multi-stage ones
whose inner stages are small (standard flavour: ha_1 1.8-1.9x, fa_1 1.7-2.2x, xor2_1 fall 1.5x): their sizing is the
next thing to tune.

Our cells are extracted with parasitics, the kit's netlists are not. The standard flavour leaks
34-54x the kit because its pull-ups are `pfet_01v8`; the kit's hd cells use `pfet_01v8_hvt`, and so does
our `_hvt` flavour, which leaks 0.60-1.00x the kit for 1.00-1.25x its delay. Our rows are 4.08 um high
against the kit's 2.72 um, every device has redundant contacts, and every pin sits on the li1 track grid
([pin style](template.md#pin-style)), so the area is 2-3x the kit's; the specification's target is 1.5x
(`make unmet` lists it while it is not met).

## The independent check of the Liberty files

`make libcheck` (`python -m obpcell.flows.libcheck build [--jobs N]`, after `make cells`; in `make all`
and among the build stages of `make test`) checks every entry type of the committed `lib/obpcell__*.lib`
against a simulation of its own, and writes `build/reports/liberty_check.{md,json}`: every compared
value with the Liberty's number, the independent one, their ratio, the tolerance and the verdict, the
failing rows first, the coverage of entry types per corner and the run's size. It exits 1 on any
failing row. The re-simulation above uses the characterisation's own deck writer and measurements, so a
mistake shared by both (a swapped rise and fall, a wrong supply, a minimum for a maximum) passes it;
this check shares no code with the characterisation (`obpcell/flows/libcheck/`: its own Liberty
reader, interpolation and boolean grammar, deck writer, waveform processing and verdicts; a test
scans its imports and fails on any of `obpcell.flows.characterize` or `obpcell.cells`). It shares the
extracted R+C netlists (`build/cells/ext/rc`), the kit's models, the specification and the tool paths.
What it simulates is derived from the Liberty's own claims (pins, `function`, `ff`/`latch`) and from
the specification's `[libcheck]` section (sample cells, corners, table points, tolerances, the run's
counts).

The sample: inv_1, inv_8, nand2_1 and nand2_1_hvt, nor3_1, xor2_1, mux2_1, aoi21_1, fa_1, clkbuf_4,
dfxtp_1, dfrtp_1, dlxtp_1, sdfxtp_1, edfxtp_1, sedfxtp_1 at tt, ss and ff: every family, both
flavours, every timing type (combinational, rising_edge, clear, setup and hold rising and falling,
recovery, removal, min_pulse_width) and every sense.

Benches. The kit's `combined/continuous` model files are included whole (`models_fet.spice`, 2 MB,
loads in 0.2 s), each copy of the cell on its own VPWR and VPB sources (the supply energy is their
sum, so an energy taken from one of them only shows), ideal PWL ramps whose 20-80 % time is the slew,
and ngspice writes every accepted time point (`wrdata`); there is no `.meas`: crossings (linear
between points), slews, integrals and settling are measured in Python. Numerics of its own: `klu`,
trapezoidal, `reltol=3e-4` (1e-3 put the 20-80 % time of a flop's Q into 0.5 fF 8 % off),
`chgtol=1e-18`, steps up to 500 ps; the constraint cycles, which only time Q's 50 % crossing,
`reltol=1e-3` (within 2 ps of 1e-4); leakage holds Gear with steps up to 1 us (trapezoidal
integration rings on such steps: inv_1's leakage came out 22 % high). One ngspice per session, one
thread each, in its worker's own folder; no random numbers (a fixed `rndseed`).
- Combinational: per table point one copy walks an Euler circuit of the input hypercube, so every
  input edge happens once in every state of the other inputs (nand2_1: 8 edges, a 3-input cell 24),
  each followed by a quiet time (4, 6 and 30 ns at the three points). Points: (0.01 ns, 0.5 fF),
  (0.1 ns, 10 fF), (0.8 ns, 0.1 pF) at every corner, and (0.0707 ns, 7.07 fF) between the index
  points at tt. Leakage: a copy per input vector on constant inputs, from its operating point.
- Sequential: per clock point ((0.05 ns, 0.5 fF), (0.4 ns, 10 fF), (0.05 ns, 0.1 pF)) one copy clocks
  every data vector after each held state (the data 3 ns before the edge), asserts and releases the
  clear with the clock low and high, and opens a latch with its data toggling at the point's slew;
  a pin walk toggles every data pin alone, at 0.05 ns, in every state that leaves Q alone (each held
  state, the clock low and high; a clear only on a held 0). Leakage: every (inputs, state) held 30 us,
  the mean over the last 10 us (a state of nand2_1's stack settles in more than 3 us; a flop's
  leakage moves by up to 11 % between 3 and 30 us).
- Constraints: per check and side vector, cycles of one copy: a preload (the state loaded with the
  data settled, the clock high 2.5 ns), the side levels, then the constrained pin's edge at an offset
  from the reference edge. Three offsets: the reference (2.5 ns, shared by a setup and a hold that
  capture the same level), the Liberty's value plus 5 ps, and the value less max(20 %, one search
  step of the specification's `constraint_resolution_ps` plus 5 ps). Every side vector that makes the
  pin decide the state (every capture pair; the keep pairs where no capture exists) is probed.
  Criteria: capture, Q crosses 50 % once to the new state, ends there, and its delay from the
  reference edge (a latch's setup: from the data edge) is at most 1 + `setup_pushout` times the
  reference's; keep (a latch's hold, removal, an enable pin), Q never crosses and stays within
  `keep_glitch` x VDD of its level. min_pulse_width: high and low pulses, capturing 0 and 1.
- tt is walked in full; its results name the two worst states of each clock and data-pin edge and
  each constraint's binding side vector, which ss and ff walk (at ss every side vector is still
  probed at the value plus 5 ps).
- Limits: the arcs' largest input slew into each output's `max_capacitance` and into 1.2 x it where
  that is within the tables.

Energy definition (every internal_power comparison): the energy of an event is VDD times the
integral of the VPWR and VPB currents from 50 ps before the input's ramp begins until 50 ps before the
next event's ramp begins, every output having settled within 0.1 % of VDD of its rail by then (a
window that has not reruns the session with its quiet times doubled), less C V^2 for every output
that rises in the event. Leakage over a window is not subtracted (under 0.1 fJ). The Liberty's
figure for the same event is the sum of the groups that fire: the input pin's own internal_power (its
`when` holding) and, for every output that toggles, each of its groups related to that pin whose
`when` holds (rise_power if it rises, fall_power if it falls). For a clock edge that moves Q the
event is the whole pulse (rising and falling clock edges against the clock pin's rise and fall
power and Q's group). A group without `when` that covers events of different energy must lie within
their range, widened by the tolerance; an input pin's own power (no output toggling) must match the
worst state it covers.

| entry | compared with | tolerance |
|---|---|---|
| cell_rise, cell_fall, rise/fall_transition | 50 % delay and 20-80 % slew of every edge of the arc's pin that moves the output that way; the table must match the worst side vector (both senses of a non_unate arc) | 10 % (0.5 ps at least) |
| timing_sense, timing_type | the directions the output moved in; Q moving on the clock's rising edges only | exact |
| internal_power (output and pin) | the energies above | 20 % or max(0.3 fJ, 0.5 % C V^2) |
| capacitance, rise_/fall_capacitance | the input source's charge per full edge / VDD, the worst edge of the pin (rise, fall) at (0.1 ns, 10 fF), a flop's data pins in their pin walk | 10 % |
| leakage_power (each when), cell_leakage_power | the held states that satisfy the when (mean); the mean over every state the cell can hold (ss, ff: over the when states) | 25 % |
| setup/hold rising and falling, recovery, removal, min_pulse_width | passes at the value + 5 ps for every side vector; fails at the value less the band for the binding one | +5 ps / -max(20 %, 11 ps) |
| max_capacitance | transition at (largest slew, max_capacitance) within default_max_transition; above it at 1.2 x | 10 % |
| function, ff next_state/clocked_on/clear, latch enable/data_in | the settled output after every event against the Liberty (SE=1 captures SI, DE=0 holds, the clear wins over the clock, a latch transparent and opaque) | 10 % of VDD |
| nom_voltage, nom_temperature, operating_conditions, voltage_map, thresholds | the specification's corner and slew thresholds | exact |

The run on this machine (8 cores, the Liberty files committed with this check): 325 ngspice sessions,
5269 measured edges, 1037 constraint cycles, no rerun; 555 s of CPU (9.3 CPU-minutes), 83 s wall with 8
workers. A second run with the same netlists and Liberty files takes its measurements from the cache
(`build/libcheck`, keyed by deck, netlist and the measuring code): 9-23 s. The specification's
`max_sessions`, `max_edges` and `max_cycles` bound the run (a test compares the report's counts).

What it found in the Liberty files of the former characterisation (547 of 3366 compared values
failed), each now fixed in the characterisation, never in the check:
- delay tables from the first side vector, not the worst: aoi21_1 B1 cell_rise 160.6 ps against 209.6 ps
  (tt, 0.1 ns, 10 fF), mux2_1 A0 cell_fall 154.9 against 192.2 ps, fa_1 COUT from A 386.7 against
  456.7 ps (70 values, all corners): every side vector is now an arc;
- the data pin D of every flop and the latch 2.1-2.3x its capacitance (dfxtp_1 tt 4.96 fF against
  2.14 fF: a toggle in the 100 ns steps of the leakage deck), fa_1 A 10 % under its worst edge;
- min_pulse_width high unsafe for the pulse that captures 0: dfxtp_1 tt 0.182 ns (Q does not fall
  below 0.22 ns), sdfxtp_1 tt 0.166 ns, ss 0.297 ns, dfxtp_1 ff 0.116 ns; edfxtp_1, dfrtp_1, sedfxtp_1 too;
- setup and hold unsafe for another side vector: sdfxtp_1 SI fall at ss 0.609 ns fails with D=1,
  sedfxtp_1 D fall 0.5625 ns fails with SI=1, edfxtp_1 and sedfxtp_1 DE keep checks; dlxtp_1
  hold_falling D fall: at the table's -0.258 ns + 5 ps Q dips to 1.37 V (tt), at every corner;
- constraints on the 23.4 ps search lattice more pessimistic than 20 % or 11 ps (22 values);
- Q rise_power at 0.1 pF: dfxtp_1 clock pulse 16.2 fJ in the Liberty against 45.0 fJ (tt), -25.7
  against 36.0 fJ (ss); nor3_1 A rise_power at (0.8 ns, 0.1 pF) -29.8 against +14.6 fJ (tt);
- fa_1: the groups that fire for one event summed to up to 34x its energy (A rising with B=0, CIN=1:
  157.7 against 62.4 fJ at 10 fF), and SUM's groups had no `when` for two of the four side states;
- pin energy of the least state: dfxtp_1 CLK rise 2.90 against 3.89 fJ, dlxtp_1 GATE rise 0.42 against
  5.35 fJ, sdfxtp_1 SE rise -0.44 against +28.2 fJ, sedfxtp_1 D fall 2.24 against 45.9 fJ;
- max_capacitance 0.1 pF on outputs whose transition at 0.8 ns into it is beyond 0.8 ns: inv_1
  0.94 ns, nor3_1 at ss 3.52 ns (inv_8 and clkbuf_4 meet it).
The first regeneration with those fixes left 24 of 4001: dfrtp_1's clock falling with D != Q (35 fJ
against 22 fJ written), sedfxtp_1's clock and pin energies at ss from a state walk that had not settled
(20.3 fJ against 3.0 fJ), dlxtp_1's D while the latch is open (2.29 against 1.95 fF) and dfrtp_1's
removal (see [flip-flops](flops.md)); the second left the removal at ss with clock and clear at 0.4 ns
(unsafe by 5 ps more than the margin), fixed by the preload history. Leakage, functions, senses and
the headers agreed everywhere throughout.

Planted copies (`plant.py`, judged against the run's stored measurements, no new ngspice), each
failing the check with a row that names the planted entry: nand2_1's Y/A cell_rise x 2; inv_1's
cell_rise and cell_fall swapped; nand2_1's Y/A timing_sense made positive_unate at ss; dfxtp_1's
setup_rising tables replaced by its hold_rising ones (unsafe by 0.09-0.36 ns); the ss file carrying the
ff file's nor3_1; fa_1's COUT/A rise_power with its sign flipped; sdfxtp_1's two leakage states with
the largest ratio (0.743 and 0.229 nW) swapped (`tests/test_libcheck.py`, the specification's
`[[faults]]`).
