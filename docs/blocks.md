# Routed test block

`make block` (after `make cells`) places and routes a block of the library's cells and signs it off;
`make test` runs it before pytest. Report: `build/reports/block.{md,json}` and `block.png`.

1. Netlist (`obpcell/flows/block/netlist.py`, from `CELLS`, so a new cell is picked up): 10 chains that pass
   through every cell with inputs, each chain with its own stride so that different chains pair different
   cells, as many passes as keep the block under 800 gates (at least one per chain), a fan-out net into one
   more of each, and two of each tie cell on output ports; and a chain of the CCAL gates, twice through
   the family ([below](#ccal-gates-in-the-block)); every flip-flop and latch spliced into the chains
   ([below](#flip-flops-in-the-block)).
2. The LEF the flow reads is checked against the cells' GDS (`lefcheck`).
3. OpenROAD (`flow/block.tcl`, settings from `flow/platform/obpcell/config.mk`): floorplan at 65 %
   on `obpcell_site` with the core origin on the 0.46/0.34 um track grid, tracks, taps, the CCAL gates
   FIRM in their power-clock rows, PDN (met1
   follow-pins, met4/met5 strap pairs, power pins on met5), global placement, detailed placement,
   `filler_placement` with `decap_7`, `fill_2`, `fill_1`, global route, detailed route on met1-met5
   (li1 only inside cells); after `pdngen`, the VPC/VPCB rails, straps and block pins. DEF, ODB, the
   routed Verilog with power pins and every physical cell, and the special nets' shapes
   (`special_shapes.txt`, checked by `obpcell/checks/power_clocks.py`).
4. DEF + `build/cells/obpcell.gds` merged with `klayout.db` (macros always from the GDS; block pins
   as metal + pin shape + label).
5. DRC of the merged GDS: Magic drc(full), kit `sky130A_mr.drc` (feol+beol), kit lydrc (FEOL on).
6. Magic extraction of the block and netgen LVS against a SPICE netlist written from the routed
   Verilog and the hand-written `schematics/` (a pass is netgen's unique match, read as `netgen_lvs.py` reads it).

With the 74-cell library (`build/reports/block.md` of a `make test`): 866 cells (13 of
every logic cell in both flavours, 2 of each tie), 36 rows, core 148.6 x 146.9 um = 21823 um2, 65 % / 70 %
utilisation, 11761 um of wire, 5157 vias, **0 detailed-router violations**, DRC Magic / KLayout mr / lydrc
0 / 0 / 0, LVS match. The FEOL lydrc deck, which runs beside Magic's extraction of the block, is the block's long pole.

Before, with the first logic stages: 788 logic
cells (49 each of the 16 inverter, buffer, nand2, nor2, nand3, nor3 cells in both flavours, 2 of each tie) + 280
tap_2 + fill and decap, 28 rows, core 117.8 x 114.2 um = 13453 um2, 65 % / 75 % utilisation, 7805 um of wire,
3833 vias, **0 detailed-router violations**, DRC Magic / KLayout mr / lydrc
0 / 0 / 0, LVS match.

Measured before the logic stages (inverters and buffers only):

| item | value |
|---|---|
| cells | 200 logic (49 each of inv_1, inv_2, buf_2, buf_4; 2 each of tiehi_1, tielo_1) + 84 tap_2, 82 fill_2, 58 fill_1, 27 decap_7 |
| rows, core | 14 rows, 59.8 x 57.1 um = 3416 um2 |
| utilisation | 65 % of the core by the logic cells (floorplan), 77 % with the taps |
| wire length, vias | 1989 um, 690 vias |
| detailed-router violations | 0 |
| DRC Magic / KLayout mr / KLayout lydrc | 0 / 0 / 0 |
| LVS | match: every cell compared with its schematic, then the top: 227 instances (tap and fill cells, which have no devices, flattened away), 215 nets |

Tap placement: OpenROAD's `tapcell -distance 14` puts one tap every 28 um per row, offset by 14 um
in alternate rows; in a 26 um wide core it left every other row without a tap. `obpcell__tap_2`'s
li1 and mcons come to 0.09 um of the row edge, so `tapcell.tcl` places taps itself, in the same
columns in every row (at most 28 um apart, the last flush with the core's right edge: every point of a
row lies within 13.6 um of a tap's edge, inside the 15 um latch-up rule that Magic's LU checks verify on the
merged block; 14 um columns left 13.1 um between taps, too little for fa_1's 14.7 um).

Planted faults (`tests/test_block.py`): inv_1's output pin moved 1 um left in the LEF the router
reads (a small block of 12 logic cells): the LEF check names the pin, the router connects to the
false pin with 0 violations, and LVS fails (plus an li.6 error in all three DRC engines where the
router's via lands); the same small block with the true LEF passes. A met1 bar 0.10 um beside a
routed met1 wire in a copy of the block GDS: Magic reports met1.2 and the mr deck m1.2 at the bar.
Unit tests cover the netlist generator (a two-input cell added to a copy of `CELLS` is chained
without changes), the LVS reference, the `config.mk` reader and the committed `.lyt`.

## CCAL gates in the block

The block holds every CCAL gate twice (the small block of the fault tests once), on their own power
clocks: VPC and VPCB run as met2 rails over the cells' met2 tracks, are fed from two block pins, and
never touch VPWR or VGND.

- **Netlist.** `build_netlist(..., ccal_copies=2)`: a chain of its own, twice through the six gates
  (`pc_in` -> inv -> buf -> nand2 -> nor2 -> xor2 -> xnor2 -> ... -> `pc_out`; a second input takes an
  earlier net of the chain). The gates come from `ccal.CCAL_CELLS`, never from `cells`: the Liberty
  filter still drops a CCAL cell handed to the CMOS chains (`tests/test_ccal.py`). The CMOS part (chains,
  flops, clock tree, ties) is what it was. `make block-orfs` gets the CMOS-only netlist
  (`obpcell_block.cmos.v`), because ORFS has no step that puts CCAL gates on rails.
- **Rows** (`flow/platform/obpcell/pclock.tcl`, `obp_pc_place`, after the taps, before the PDN): a
  power-clocked cell is one whose master has a `VPC` pin (no cell name is written in the flow). They go
  FIRM, left to right, into the bottom rows of the core (at least two, so a mirrored row is
  exercised; more if they need them), between the tap columns, and every gap of that span is filled
  with fill cells, FIRM. The span of each row (the power-clock region) is full before global placement,
  so no CMOS cell can land in it; the rest of those rows holds CMOS cells with their met1 rails only.
  `obp_pc_check` (after detailed placement) stops the flow naming every power-clocked instance that
  lies outside a rail's span (a row without power-clock tracks).
- **Rails, straps, pins** (`obp_pc_feed`, after `pdngen`): per region row one met2 rail per net,
  0.48 um, exactly over the cells' pin track (read from the LEF of the masters, mirrored in FS rows:
  VPC at y = 1.53 um from the row's VGND edge, VPCB at 2.55 um), across the region's span, taps and fill
  included; one vertical met3 strap (1.0 um) per net from the die's bottom edge over every rail of that
  net, with two `M2M3_PR` via2 per crossing (none on the other net's rail); the strap's end on the die
  edge is the block pin (met3). The strap's x is the first one clear of every met3 shape already there
  (pdngen's via stacks under the met4 straps) by the met3 spacing. No CCAL filler cell is needed: the
  rails are drawn across the whole span, over the taps and the fill (which hold no met2), so each row's
  VPC/VPCB run continuously whatever lies between the gates; a CCAL filler would be needed only if the
  tracks were to be joined by abutment alone.
- **How the PDN and the router leave the tracks alone.** `VPC`/`VPCB` are special POWER nets
  (`add_global_connection -net VPC -pin_pattern {^VPC$} -power`, same for VPCB). They are in no voltage
  domain (`set_voltage_domain -power VPWR -ground VGND` only), so `pdngen` neither draws nor rips
  their wires (pdngen cannot draw in-row rails anyway: the tool notes `../shared/notes/sim-route-tools.md` beside
  the checkout, section 5); the rails and
  straps are drawn after it. Global and detailed routing do not route special nets and take their
  wires as obstructions: no signal wire enters a rail band or a strap (0 violations, LVS match).
  `check_power_grid` finds every shape of VPC and VPCB connected to its pin (PSM-0040 in the log, read
  into the report), and `obpcell/checks/power_clocks.py` reads OpenROAD's own shapes after routing
  (`obp_pc_dump` -> `openroad/special_shapes.txt`): VPC/VPCB special POWER nets with one block pin each,
  no shape of theirs touching a VPWR, VGND or each other's shape on any layer, and every CCAL pin track
  covered by a rail of its own net.
- **No Liberty (the documented substitute).** The block flow reads `lib/obpcell_ccal.lef`
  (`BLOCK_PC_LEF` in the platform's `config.mk`) after the CMOS LEF and no Liberty for the family.
  OpenROAD needs from a CCAL cell only its LEF: `link_design` takes the master from the LEF and warns
  `[WARNING ORD-2011] LEF master obpcell__ccal_inv_1 has no liberty cell.` (once per CCAL master; the only
  new messages); floorplan, placement, fill, routing and `write_verilog` use LEF data alone, and nothing in
  `flow/block.tcl` times the design (no timing-driven placement, no repair, no CTS: the flops' clock tree
  is written in the netlist). Why no timing: an NLDM table gives delay and output slew as functions of
  input slew and load at a DC supply; a CCAL output is not driven from a DC rail but follows the power
  clock in the evaluation half and holds in the other, so when it is valid is set by the VPC phase (full
  rail at the VPC peak), not by the input slew, and its energy goes back and forth with the clock instead of
  CV^2 from a rail. A Liberty arc would be a fiction that STA would then trust; the timing recipe is the
  clock phase ([block B](block-b.md#timing-recipe)). With no Liberty, synthesis cannot map onto CCAL gates either: CCAL logic is written
  as a netlist. We ship no CCAL Liberty, so none has to survive OpenSTA.
- **Picture.** `build/reports/block_pclock.png` (the power-clock region zoomed; the whole block in
  `block.png`). A copy of the one from the run below:
  ![power-clock rows](block_pclock.png)

Measured (`make block`, `build/reports/block.md`): **PASS**. 779 netlist cells (767
CMOS as before + 12 CCAL, 2 of each gate), 2021 placed with 252 `tap_2`, 340 `decap_7`, 453 `fill_2`,
197 `fill_1` (8 of the fill cells placed by `obp_pc_place` in the region); 36 rows, core
148.1 x 146.9 um = 21756 um2, 65 % / 70 % utilisation; the power-clock region is the bottom two rows (R0 and FS),
x = 4.14-51.98 um, 12 gates and 4 met2 rails, VPC strap at x = 7.53 um and VPCB at 10.83 um, 8 via2;
13852 um of wire, 4870 vias, **0 detailed-router violations**; `check_power_grid`:
VPWR, VGND, VPC, VPCB all connected; power-clock check: no problem; **DRC Magic drc(full) / KLayout mr /
KLayout lydrc 0 / 0 / 0; LVS match**. The small
block with the six gates once (`python -m obpcell.flows.block build --small --threads 2`): 142 cells,
0 violations, 0 / 0 / 0, LVS match.

Tests (`tests/test_block.py`): the block holds every CCAL gate at least twice; the report's power-clock
summary has no problem, 2 straps, at least 4 rails and 8 via2, and `check_power_grid` connected
VPWR, VGND, VPC and VPCB; re-read from `special_shapes.txt`, the check is clean, VPC/VPCB are POWER with one
block pin each; in the routed Verilog (the LVS reference's source) every CCAL gate has VPC on `VPC` and VPCB
on `VPCB`, and no other cell touches them. The netlist test checks that the CCAL chain stays apart from the
CMOS chains and that a non-power-clocked cell handed to it is refused. Bad input: on a tiny design,
`obp_pc_place` puts two CCAL inverters in the power-clock rows and `obp_pc_check` passes; one moved to a
row above the region stops OpenROAD with "placed in a row without power-clock tracks: u2
(obpcell__ccal_inv_1)". Planted faults: in the dump, a VPWR
met2 box on a VPC rail, a VPCB met3 box against a VPC strap, a CCAL pin moved four rows up (off every rail:
the instance is named), a VPC pin on net VPCB and a missing VPCB net are each reported; in the small block's
merged GDS, **VPC and VPCB swapped at the feed of one power-clock row** (the lowest row with both rails
under both met3 straps; each strap's two via2 moved onto the other net's rail of that row, still under the
strap: nothing shorted, no rule broken) makes
netgen report "netlists do not match", while the same small block unfaulted passes (the control).

## The block through ORFS

`make block-orfs` runs OpenROAD-flow-scripts on the platform with the same netlist less the CCAL
chain (`SYNTH_NETLIST_FILES` = `obpcell_block.cmos.v`, `flow/orfs/config.mk`; re-run on it with
`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/orfs/config.mk WORK_HOME=$PWD/build/orfs NUM_CORES=4`: exit 0,
0 detailed-router violations, and ORFS's antenna report "Found 1 net violations" (no diode cell; not
looked into)). Measured on an earlier, smaller block: 0 detailed-router violations, Magic and KLayout mr
0 errors on `6_final.gds`. Pitfall met: with 8 threads on a loaded machine, global placement of this small
block spun for a minute where one thread places it at once, so `block.tcl` places with one thread and
routes with `JOBS`.

## Flip-flops in the block

`netlist.py` splices every flip-flop and latch of `CELLS` (`CellSpec.sequential`)
into the chains, twice each, in different chains: data inputs from chain nets (D the previous
net, SE/SI/DE earlier ones), Q drives the chain on; the clock (or latch enable) from port `clk`
through a root `clkbuf_4` and leaf `clkbuf_4`s of at most 8 sinks each (written in the
netlist, so no CTS or flop Liberty is needed); `RESET_B` from its own port `rst_reset_b`.
The block has 10 chains instead of 12, so that its area (and DRC and extraction time) stays
the same. `flow/block.tcl` fills with `BLOCK_FILL_CELLS` (decap_7, fill_2, fill_1) before
routing; ORFS's `FILL_CELLS` (fill_2, fill_1 only) come after routing, where decap_7's met1
straps shorted the wires above them (679 Magic met1.2 errors on gcd).
