# Block B on ngspice

The extracted simulation of [block B](block-b.md) on its 2N2P generator, against its Verilog model, and the
measured timing recipe.

`make blockb-sim` (after `make blockb`; part of `make all` and `make test`) runs
`python -m obpcell.flows.ccal.block_sim build --jobs N` (module `obpcell/flows/ccal/block_sim.py`) and writes
`build/reports/block_b_sim.{md,json}`; it exits 1 unless every captured bit equals the Verilog model's, every
capture flop's D is at full rail at its capture edge, the generator locks (at its calibration and again with the
block on it) and the planted fault fails.

**What is simulated: the whole block**, not a row slice: 16 flops and 16 CCAL gates are small enough
(119 instances with the taps, fill and decaps; 984 transistors). The netlist is Magic's extraction of the merged
GDS of `make blockb` **with capacitances**: the LVS extraction of the block flow has none, so the stage extracts
again with the `magic_ext` mode `c` (`ext2spice lvs` then `cthresh 0`: hierarchy kept, the devices of the LVS
netlist plus every capacitance, the cells' own and 7034 at the top level). No wire resistances: an R+C
extraction of the routed block was not tried (for run time), so what they would change is not measured.
Nothing is found by name (Magic names the nets `instance/pin`): the flops are the instances with CLK, D, SE, SI
and Q; the scan chain is followed from the SI net no flop drives through Q -> SI; the launch flops are those on
the first chain flop's clock net, the capture flops the others, and both clock nets are traced back through their
buffer and inverter to one root (the capture side inverted once); the data inputs are the launch flops' D nets.
The same code reads the block's Verilog (for the model) and a netlist composed from the cells' own R+C netlists
(`--source composed`, the development path; its full-block run was not completed, see below).

**Set-up.** tt_025C_1v80, VPWR 1.8 V, 125 kHz (the specification's `ccal.block_b_corner` and
`ccal.block_b_frequency_hz`). The 2N2P generator of `pcg.py`, calibrated and locked by
`pcg.design_and_measure` (through the CCAL runs' `design_generator`) with **the block's 16 CCAL gates attached**
(as extracted, wired to each other as in the block, every input a flop drives held at 0 V). Its tank is larger
than the paper's 200 fF: with the gates on it the sine's THD was 15.4 % at 200 fF and 10.1 % at 400 fF (the
gates composed from their R+C netlists), 3.2 % at 1600 fF (limit 3 %) and 1.9 % at 3200 fF (the extracted gates),
which locks (L = 0.972 H). The block's ngspice session measures the lock
figures again with the whole block on the generator (`pcg.lock_problems` on its frequency, swing, THD and
VPC + VPCB; not the stationary energy per period, which follows the data once flops and gates switch).
CLK is an ideal pulse (0.2 ns edges) locked to the generator's time base: **rising at 3T/4 (the VPC minimum)
launches, falling at T/4 (the VPC peak) captures** through the capture flops' inverter. Functional mode:
SE = SI = 0; the data word reaches d0..d7 half a period before its launch edge (1 ns edges behind 100 ohm);
one warm-up word, then 5 compared: 00, FF, then a 16-bit LFSR's states. The capture flops' Q is sampled 0.1 T
after each capture edge and compared with **iverilog** on the block's gate-level Verilog
(`build/block/block_b/obpcell_block_b.v`) with `build/cells/views/obpcell.v` and `lib/obpcell_ccal.v`, driven by
the same schedule; the test also checks the model's values against `block_b.expected`, written independently.
Max step T/200 at the generator's tolerances (`pcg.SPICE_OPTIONS`).

**Measured** (`make blockb-sim`, `build/reports/block_b_sim.md`): **PASS**. The generator locked
with the gates attached (C_E 3200 fF, L 0.972 H) and, with the whole block on it, ran at
124.68 kHz (0.25 % off; the limit is 0.5 %), THD 2.14 / 2.05 %, VPC and VPCB -0.004..1.806 V, VPC + VPCB within
0.035 V of 1.8 V. All 5 compared words captured as the model says, every capture flop's D within 0.004 V of its
rail at the capture edge:

| word d7..d0 | model = captured (capture0..7) |
|---|---|
| 00 | 11111111 |
| ff | 10101010 |
| 70 | 11101001 |
| 38 | 11001110 |
| 9c | 10110101 |

Energy per cycle over the 4 compared cycles with a whole window: **VPWR 13.3 pJ** (the 16 flops, the clock buffer and inverter, the decaps), the 16 CCAL gates' VPC/VPCB pins 46.2 fJ, the generator's DC supply 82 fJ (indicative, below) and its time base 0.41 fJ. The block's energy is its flops': the capture flops reading held CCAL levels (the slice below: 1.2-5.9 pJ per flop and cycle against 42 fJ with a full-swing input).

**Planted fault** (in the same run, in CI): **VPC and VPCB swapped at one power-clock row's feed** in a copy of
the routed GDS (`faults.swap_pc_feed`, the fault `make blockb`'s LVS test also uses: in the lowest row that lies
under both met3 straps and holds a gate driving a capture flop, here the middle row, VPC rail at y = 10.71 um, the
two straps' via2 moved onto the other net's rail), extracted again like the block itself
(`block_sim.row_feed_fault`). Read back from that extraction (`tests/test_block_b_sim.py`): the row's 6 CCAL gates
have VPC on net VPCB and VPCB on net VPC, the other 10 keep theirs, nothing else changed. Simulated on the same
generator (00 then FF): the row's level-2 gates evaluate in the hold half, so at the capture edge their outputs sit
at held levels: 6 swing failures and 1 captured bit wrong (vector 2, capture flop 1: 1 where the model has 0):
**FAIL, as it must**. An earlier form of the fault moved the vias of the *highest* row, where each strap ends at its
own net's rail: one moved via left its strap and shorted the row's VPCB rail to a flop's Q wire (the read-back test
found it; LVS had only said "do not match"); `swap_pc_feed` now refuses a row not under both straps. Also
implemented and unit-tested, not in CI: one gate's clocks swapped (`with_fault(..., "swap_clocks")`) and **VP cut**
(`faults.cut_vp`): with the pull-up network floating, ngspice runs the block more than twenty times slower than
unfaulted, so that one ngspice session would last hours.

**Timing recipe, measured** on a slice (launch flops A, B -> CCAL xor2(qa, qb) -> CCAL nand2(y1, qa) -> capture
flop clocked through an inverter; the cells' R+C netlists of `make cells`; ideal sinusoidal clocks, so that each
phase is one short ngspice session of its own; 6 words compared per phase in de Bruijn order; the capture flop and
a twin fed by an ideal full-swing D each on a supply of their own):

| launch (T) | capture (T) | captured right | D from its rail at the capture edge (V) | gate pins fJ/cycle | capture flop VPWR fJ/cycle |
|---|---|---|---|---|---|
| 0.75 | 0 | no | 1.372 | 3.17 | 3578 |
| 0.75 | 0.04 | no | 1.329 | 3.15 | 3577 |
| 0.75 | 0.08 | no | 1.261 | 3.16 | 3570 |
| 0.75 | 0.12 | yes | 0.284 | 3.16 | 3577 |
| 0.75 | 0.25 | yes | 0.000 | 3.15 | 3577 |
| 0.75 | 0.5 | yes | 0.606 | 3.16 | 3577 |
| 0.75 | 0.74 | yes | 0.598 | 3.18 | 3576 |
| 0.75 | 0.76 | no | 1.398 | 3.17 | 3578 |
| 0.5 | 0.25 | yes | 0.000 | 3.11 | 5943 |
| 0.875 | 0.25 | yes | 0.000 | 3.13 | 2619 |
| 0 | 0.25 | yes | 0.000 | 3.06 | 1739 |
| 0.1 | 0.25 | yes | 0.000 | 6.29 | 1168 |
| 0.2 | 0.25 | yes | 0.000 | 16.58 | 1168 |
| 0.24 | 0.25 | yes | 0.000 | 18.32 | 1167 |

* **Capture (CLK falling) with launch at 3T/4: correct from 0.12 T to 0.74 T** (tried 0, 0.04, 0.08, 0.12, 0.25,
  0.5, 0.74, 0.76 T: the early edge lies between 0.08 and 0.12 T, the late one between 0.74 and 0.76 T). Before 0.12 T the gates have not yet evaluated the new word (VPC has not risen far enough
  above VPCB: D still 1.26-1.37 V from its rail at 0.08 T); from the next launch (0.75 T) on, the capture would take
  the next word. So the margin around the VPC peak is **-0.13 T / +0.49 T (-1.0 us / +3.9 us at 125 kHz)**, but
  **only at the peak is D at full rail** (0.000 V from the rail at 0.25 T; 0.28 V at 0.12 T; 0.60 V, the held
  level, from 0.5 T on): everywhere else the flop decides on a reduced swing.
* **Launch (CLK rising) with capture at T/4: every phase tried was captured correctly**, from 0.5 T through 3T/4
  to 0.24 T (80 ns before the capture edge: the gates evaluate in nanoseconds near the peak). What the launch
  phase changes is energy: the gates' clock energy is 3.1 fJ per cycle for launches in the hold half
  (0.5-1.0 T) and rises to 6.3 fJ at 0.1 T and 16.6-18.3 fJ at 0.2-0.24 T (launching into the evaluation half,
  as the CCAL study `../shared/notes/ccal-study.md` beside the checkout found, section 6).
* **The capture flop's input is what costs**: reading the CCAL output, the capture flop takes 3.58 pJ per cycle
  from VPWR at the nominal phases, **85 times** the 42 fJ of the same flop fed by an ideal full-swing D, and
  about 1100 times the two gates' own 3.15 fJ: the D input (the scan mux's aoi22) sees the held levels
  (0.6 / 1.15 V) for most of the period and conducts through both networks (the study's section 9: a static gate
  on a held CCAL level burns pJ). It depends on the launch phase (5.9 pJ launching at 0.5 T, 1.2 pJ at 0.1-0.24 T,
  when the inputs no longer change in the hold half). The recipe: **launch at the VPC minimum (3T/4), capture at
  the VPC peak (T/4)**, the only instant at which D is at full rail; a flop reading CCAL outputs needs a latch or
  transmission gate that is open only around the peak (study section 9: 10-18 fJ) if the picojoules matter.

Tests: `tests/test_block_b_sim.py`
(`.venv/bin/python -m pytest -q tests/test_block_b_sim.py`): the scan chain, launch and capture flops and clock
root found in block B's Verilog; a broken scan link, capture flops on the launch clock's polarity, two nets on one
node and an unconnected pin are refused by name; the iverilog bench reproduces `block_b.expected`; each planted
fault changes exactly one instance; the verdict flags a wrong bit and a reduced swing; the window search; the
`c` extraction mode keeps the LVS devices and adds capacitors; and on the build's report: extracted source, at least
4 words all equal to the model and to `block_b.expected`, clocks and lock, the fault detected, the capture window
around T/4 with failing points on both sides, the capture flop's energy above its ideal-input twin's.

Doubtful or left: the block runs at tt, 125 kHz only; the extraction has no wire resistance; the generator's own
DC energy per cycle is indicative (its 0.05 fJ settling takes 16 periods with the 3200 fF tank, the block's
ngspice session runs 6.8); the sweep runs on ideal sinusoids, not on the generator; the composed-netlist path
(`--source composed`) was used for the slice but its full-block run was not completed; VP cut is not in CI (above).
