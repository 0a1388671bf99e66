# Block B: scan flops around a CCAL array

The netlist, place and route, sign-off and gate-level scan test of block B; its extracted simulation on
a 2N2P generator is in [block B on ngspice](block-b-sim.md).

`make blockb` (after `make cells`; in `make all` and in `make test`'s build line) builds block B: a scan
chain of our flops around a two-level array of CCAL gates, placed, routed and signed off with the routed-block
flow ([routed test block](blocks.md)). Reports: `build/reports/block_b.{md,json}`, `block_b.png`, `block_b_pclock.png` (the power-clock
rows) and `block_b_scan.{md,json}` (the gate-level scan test). Direct call:
`.venv/bin/python -m obpcell.flows.block.block_b build --threads 4`; only the Verilog:
`.venv/bin/python -m obpcell.flows.block.block_b --verilog out.v`.

## Netlist

**Written, not Yosys.** `obpcell/flows/block/block_b.py` holds the function once, as data
(`LEVEL1`, `LEVEL2` and the gates' truth in `OPS`, written there rather than read from the cell
descriptions, so that the Verilog models written from those descriptions are checked against something
independent); the netlist (`build_netlist`), the expected captured word (`expected(launch_word)`) and the
scan test's patterns all come from it. 35 instances:

- 8 launch flops `launch0..7` (`obpcell__sdfxtp_1`), CLK from port `clk` through `obpcell__clkbuf_4`
  (`ck_launch`), D from ports `d0..d7` (functional mode), SE from port `se`;
- 16 CCAL gates, 8 `obpcell__ccal_xor2_1` and 8 `obpcell__ccal_nand2_1`, in two levels: level-1 gate i
  (`ccal1_i`) on launch Qs i and i+1 (mod 8), XOR for even i, NAND for odd i; level-2 gate i (`ccal2_i`) on
  level-1 outputs i and i+3 (mod 8), NAND for even i, XOR for odd i. Every launch Q feeds two level-1
  gates, every level-1 output two level-2 gates (CCAL gates driving CCAL gates), and every level-2 gate
  mixes an XOR and a NAND output; 107 distinct output words over the 256 launch words;
- 8 capture flops `capture0..7` (`obpcell__sdfxtp_1`), D = level-2 output i, clocked by CLK through
  `obpcell__inv_2` (`ck_capture`): they take the array on the falling CLK edge; their Qs drive ports
  `q0..q7` (so the extracted simulation can read a capture without shifting it out);
- the scan chain: `si` -> launch0.SI, launch i.Q -> launch i+1.SI, launch7.Q -> capture0.SI,
  capture i.Q -> capture i+1.SI, capture7.Q (= `q7`) -> `obpcell__buf_1` (`so_buf`) -> port `so` (a buffer
  because one net cannot be two ports for LVS).
- VPC/VPCB and VPWR/VGND are not in the Verilog: the flow's global connections add them; the CCAL gates get
  their power clocks from the two block pins of `pclock.tcl`.

## Timing recipe

From the CCAL study (`../shared/notes/ccal-study.md` beside the checkout, sections 1, 6, 9, 10; the margins
and energies measured on the extracted block are in [block B on ngspice](block-b-sim.md)): CLK has the power clock's period, rises at
the VPC minimum (t mod T = 3T/4) and falls at the VPC peak (T/4). The rising edge launches: the launch flops
change the CCAL inputs in the hold half, where the study found launching cheapest (1.21-1.41 fJ per gate
per cycle at 125 kHz tt, against 7.42-9.19 fJ for inputs changing at the VPC peak; its section 6). The falling edge captures: the capture flops, clocked through the inverter,
take the level-2 outputs at the VPC peak, where they are full rail. All 16 gates sit on the same VPC/VPCB
pair (no phase alternation, which the study measured at ~2 pJ per stage). In scan mode (se=1) the chain
moves one flop per CLK period: launch flops on the rising edge, capture flops on the falling one, so the
launch7 -> capture0 hop has half a period.

## Place and route

`obpcell/flows/block/run.py`, parametrised, not copied: `run_block(..., netlist=,
util_pct=, refuse_pc_problems=)` routes a handed-in netlist; the big block's call is unchanged. Floorplan at
50 % (the 16 flops are wide, 17.02 um each); `pclock.tcl` puts the 16 CCAL gates FIRM in the bottom three
rows (R0, FS, R0) with 7 fill cells in the gaps, draws one met2 rail per net per row (6 rails), a met3 strap
per net (VPC at x = 7.53 um, VPCB at x = 10.83 um) with 12 via2 and a block pin each on the bottom edge. The
CMOS cells (flops, clock buffer and inverter, scan-out buffer) are placed around them in the other rows and
in those rows beyond the region (`ck_launch` and `so_buf` in the third), with their met1 rails only.
**How the PDN and the router leave the VPC/VPCB tracks alone:** the mechanism of the routed block
([CCAL gates in the block](blocks.md#ccal-gates-in-the-block)): VPC and VPCB are special POWER nets (`add_global_connection ... -power`), in no voltage
domain, so `pdngen` neither draws nor removes their wires; `obp_pc_feed` draws the rails and straps after
`pdngen`, and global and detailed routing never route special nets and treat their wires as obstructions.
`obpcell/checks/power_clocks.py` re-reads OpenROAD's shapes after routing (no VPC/VPCB shape touching
VPWR, VGND or each other, every CCAL pin on a rail of its own net) and `check_power_grid` finds all four
nets connected.

Measured (`make blockb`, `build/reports/block_b.md`): **PASS**.

| item | value |
|---|---|
| cells | 35 netlist cells (16 sdfxtp_1, 8 ccal_xor2_1, 8 ccal_nand2_1, clkbuf_4, inv_2, buf_1) + 39 tap_2, 84 decap_7, 29 fill_2, 19 fill_1 |
| rows, core | 13 rows, 56.58 x 53.04 um = 3001 um2 (die 64.97 x 64.85 um) |
| utilisation | 50 % floorplan target, 58.0 % final (with taps) |
| wire length, vias | 2506 um, 440 vias |
| detailed-router violations | **0** |
| power clocks | 16 CCAL gates on 6 met2 rails, 2 met3 straps, 12 via2, 2 block pins; 0 problems; `check_power_grid` VPWR, VGND, VPC, VPCB connected |
| DRC Magic drc(full) / KLayout `sky130A_mr.drc` (feol+beol) / KLayout lydrc (FEOL on) | **0 / 0 / 0** |
| LVS (netgen, Magic extraction vs. the routed Verilog + hand-written schematics) | **match** ("Circuits match uniquely") |

## Gate-level scan test

`obpcell/flows/block/scan_test.py` (Icarus Verilog with `lib/obpcell.v` and
`lib/obpcell_ccal.v`, run first by `make blockb`; report `build/reports/block_b_scan.{md,json}`). The bench only drives and prints; Python compares
with `block_b.expected`. Per pattern (8 CLK periods of 8 us): se=1 and si = P[7] .. P[0] before the 8 rising
edges, so the launch flops end holding P; so (= capture7) is sampled before each falling edge, bit 7 first,
which reads out the previous capture while the next pattern goes in; **se goes low only around the 8th falling
edge**: the capture flops take the array while the launch flops (which only see rising edges, at se=1) keep the
shifted pattern; q0..q7 are read after it. A last pass flushes the final capture. **Exhaustive: all 256 launch
words** are captured and checked twice (at q0..q7 and again through the chain at so: 256 + 1 shift-outs),
then 12 functional-mode patterns (d = P, se=0 for a whole period: launch from D on the rising edge, capture
on the falling one; the last one also shifted out). Result: 256 + 257 + 12 checks, 0 mismatches.

## Bad input, tests, planted faults

A netlist whose instance uses a cell the library lacks stops before any file is written or
tool run: `run_block` (and `block_b.run`, before the scan test) calls `netlist.check_masters`, which raises
`NetlistError: obpcell_block_b: the library has no cell sky130_fd_sc_hd__buf_1 (instances so_buf)`; the
command line prints it and exits 2. A CCAL gate in a row without power-clock tracks: `obp_pc_check` in
OpenROAD already stops the flow naming it (big-block test); block B's flow also turns any problem of
`power_clocks.check` after routing into a refusal (`refuse_pc_problems=True`): it stops before the merge with
`refused: 2 power-clock problems: instance ccal2_5 (obpcell__ccal_xor2_1) pin VPC at (19.320, 38.010,
28.980, 38.490) is on no VPC met2 rail (a row without power-clock tracks); instance ccal2_5 ... pin VPCB ...`
(the planted case of the tests).

Tests (`tests/test_block_b.py`, 17 tests):
the scan chain walked from si to so through all 16 flops in order; launch flops on the clock buffer from
`clk`, capture flops on an inverter of `clk`; the array's two levels, every launch Q and level-1 output used,
every level-2 output a capture D; the expected function against a hand-worked word; the scan test passes;
from the report: 0 router violations, DRC 0 in all three engines, LVS match, every netlist cell placed, 16 CCAL
gates on rails with no problem and VPC/VPCB only on CCAL gates in the routed Verilog, figures and PNG; the
routed Verilog (LVS's reference) holds exactly the simulated netlist's logic instances, masters and signal nets
(and not the swapped copy's), so what LVS matched to the layout is what the scan test simulated.
Planted faults: two array inputs swapped (`swap_pins`: ccal1_0.A and ccal1_2.B) makes the scan test report
mismatches at q and at so; a broken scan link (capture3.SI from capture1) passes at q but fails at so; an
expected function with one bit flipped for one pattern gives exactly that pattern's two mismatches; a log
cut short is no pass; a kit cell in the netlist stops before OpenROAD (checked with a stand-in `run_flow`
that fails the test if reached) and leaves nothing written; block B's flow on its own routed result with
ccal2_5's pins moved six rows up in the special-shape dump (a stand-in `run_flow` copying the real results)
is refused by name, before the merge; and VPC/VPCB swapped at one power-clock row's feed (the lowest, which both
straps pass over) in a copy of block B's GDS makes netgen report "Netlists do not match" (the report's own LVS is the control).
