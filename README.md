# obpcell

A yield-first standard-cell library for SkyWater SKY130, generated from Python on
`klayout.db`. Every layout is drawn by the project's own PCells from one rule table; no
kit cell is copied. The PDK processes under `$PDK_ROOT` are the only outside input.

## Set-up and use

On a machine with the tools listed below and `PDK_ROOT` set (the folder that holds `sky130A`):

```sh
make          # installs the pinned Python packages into .venv; builds and signs off the PCells and cells, characterises them, routes the test block, synthesises the test designs, draws the pictures
make test     # the same build, then every test (this is what .ci/run calls)
```

Other targets: `make char` (characterisation, Liberty, OpenSTA, comparison), `make liberty` (copy the
characterised Liberty into the committed `lib/`), `make sweep` (PCell sweep GDS only), `make signoff` (PCell DRC, LVS, redundancy),
`make cells` (row-cell sign-off; `make cells CELL=obpcell__inv_1` for one cell, `CELL="a b"` for several), `make views`
(rewrite the committed `lib/` views from the cell descriptions), `make synth` (map the test designs onto the kit and
obpcell, prove and simulate them, time them), `make block` (the routed test block, below), `make blockb` (block B: scan flops around a CCAL array, below),
`make block-orfs` (the same block through OpenROAD-flow-scripts; not part of `make test`), `make pictures`, `make clean`.
`JOBS=N` sets the parallelism (default `nproc`).
Everything under `build/` is rebuilt from source on every run and never committed.

**Run time of `make test`** (8 cores, a KVM guest whose host takes 10-20 % of the CPU as steal time):
a fresh clone of `93878b9` ran `CI=true bash .ci/run` (with `../shared` beside it) in **29 min 1 s** wall,
01:32-02:01 UTC 2026-12-17, exit 0 (`/usr/bin/time -v`: 12173 s user + 347 s system, about 7 cores busy on
average). Set-up and sign-off 2.6 min (cell sign-off 147 s; beside it `make pcg` 60 s, `make synth`, the
PCell sign-off 24 s); then side by side the **CCAL set 396 s**, block B 33 s and its extracted simulation
790 s, the routed block 626 s, gcd 752 s and `make char` 1436 s (the long pole: 92 cells x 3 corners, at
`nice -n 10` so that the stages with limits of their own keep their cores); then pytest 150 s (779 passed).
A second fresh-clone run on the final `9ea7c23` (one refactor later, 02:08-02:46 UTC) took **37 min 43 s**,
exit 0, 779 passed, in an hour when the host gave less: the same work took 15665 s of user CPU, the cell
sign-off 202 s, the CCAL set 547 s (9.1 min), the routed block 801 s, gcd 954 s, block B's simulation
1072 s, `make char` 1855 s, pytest 194 s.
The project's goal of 60 minutes holds; issue 8's target of 25 minutes does not: the run needs about 210
CPU-minutes (on a good hour), more than 25 minutes of all eight cores. The session before this one measured 101 minutes for
the build stages alone; an earlier run of this session (`d0f2ddb`, without block B's simulation, without
the ordering) took 40 min 24 s. What brought it down: ngspice's KLU solver in every characterisation deck
(`.options klu`: fa_1's arc session 6.2 -> 3.2 s of CPU, every measurement within 0.03 %; `make char` alone
177 -> 99 CPU-minutes with the next change), the re-simulation simulating only the arcs it compares, the
CCAL generators calibrated from scratch once per DUT and carried to the other corners and frequencies by
Eq. 4 (below; the CCAL set alone 31 min at 4 workers -> 6 min 3 s at 8 workers, 41 -> 28 CPU-minutes), and
`make test` starting the CCAL set and the blocks before the characterisation and gcd, which run at a lower
CPU priority (`BULK` in the Makefile).

One PCell instance from the command line (a bad parameter stops with the PCell, the
parameter, the rule ID and the legal range, and writes nothing):

```sh
PYTHONPATH=. .venv/bin/python -m obpcell.pcells.cli nfet_01v8 w_um=0.65 l_um=0.15 nf=2 -o nfet.gds
# nfet_01v8 D: 2 licon1, 2 mcon / G: 2 licon1 / S: 4 licon1, 4 mcon
PYTHONPATH=. .venv/bin/python -m obpcell.pcells.cli nfet_01v8 w_um=0.3 l_um=0.15 -o x.gds
# error: nfet_01v8: parameter w_um=0.3 violates difftap.2; legal: 0.420 .. 100.000 um on the 5 nm grid
```

The contact-redundancy report on any layout:
`PYTHONPATH=. .venv/bin/python -m obpcell.checks.redundancy LAYOUT.gds CELL [--margin-nm N]`.

## What exists

| where | what |
|---|---|
| `obpcell/rules.py`, `geometry.py`, `template.py` | the core: the rule table: every SKY130 value the geometry uses, keyed (kind, layer, other layer) with its rule ID, the kit's layer names to GDS numbers, the 5 nm grid and the project margin (default 10 nm, added to every spacing, enclosure and extension; cut sizes and widths are never widened); geometry: layer-named geometry in integer nm, cut-array fitting (most cuts that fit, either one-direction enclosure), writing a cell; the row template (below) |
| `obpcell/pcells/` | one module per PCell, each with `*_params` (checks, errors) apart from `draw_*` (geometry): `fet.py` (`nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt`: W, L, fingers, shared ends, S/D contact rows and columns, gate contact top/bottom/both/none, gate cut count), `tap.py` (ptap, ntap), `guard_ring.py` (p+ ring, n+ ring in nwell), `via_stack.py` (poly/li1/met1/met2 up to li1..met3, two cuts per level by default), `chain.py` (`diff_chain`: gates on a given pitch along one diffusion, each S/D node bare, on li1 or on li1+met1, as many licons as fit); `reference.py` (FET reference netlists written from the parameters, not from the layout); `cli.py` (one PCell from the command line) |
| `obpcell/cells/` | row cells: `row.py` (frame, per-layer abutment clearances, fit errors), `stage.py` (an inverting n/p stage of any number of fingers built from the FET PCell), `logic.py` (a multi-input complementary stage from a series/parallel pull-down expression, drawn with the chain PCell: Euler order, outer bands, fingers, spacers), `route.py` (met1 trunks for nets between stages, track search), `library.py` (one `CellSpec` per cell: a list of stages with named nets, and its builder), `contexts.py` (the DRC contexts, the array by edge kinds); `flops.py` (flip-flops and latches as static NAND stages, their `Sequential`); each CMOS cell also in its `_hvt` flavour; `ccal.py` (the CCAL gate family on the power clocks VPC/VPCB, below) |
| `obpcell/views/` | `abstract.py`: LEF (SITE, macros, li1 pins with their real shapes, antenna areas measured from the layout, met1 rails, OBS), Verilog and CDL written from the cell descriptions; committed in `lib/`; `pictures.py`, `render.py`: PNGs of the template, sample PCells, cells and the block |
| `obpcell/checks/` | one module per check: `redundancy.py` (single cuts where a second would fit, per cell and net, read from the layout), `lefcheck.py` (LEF pins against labelled GDS shapes), `kitxor.py` (XOR of diff/poly/met1 against every same-width `sky130_fd_sc_hd` cell), `faults.py` (planted faults on copies: a spacing 5 nm below its rule, one cut of a pair deleted, a node's contacts deleted), `power_clocks.py` (the routed block's VPC/VPCB: special nets of their own, every CCAL pin on its rail) |
| `obpcell/signoff/` | one wrapper per tool: `magic_drc.py`, `klayout_drc.py` (kit `sky130A_mr.drc` with feol+beol, kit `sky130A.lydrc` with FEOL switched on in a run-time copy), `magic_ext.py`, `netgen_lvs.py`; `sta.py` (OpenSTA: strict `read_liberty` (any Warning or Error line counts); `report_checks` and `report_power` on a netlist of every cell); `openroad_lef.py` (OpenROAD reads the kit's technology LEF and ours (any WARNING/ERROR counts) and reports the antenna figures it kept); `pin_access.py` (OpenROAD pin access on every cell alone); `iverilog.py` (Icarus compile and run, used by synthesis and by the characterisation's function check) |
| `obpcell/flows/` | the staged runs: `sweep.py` (the PCell sweep: 186 instances of 7 PCells at margins 0 and 10 nm), `pcell_signoff.py` (the sweep sign-off in stages; writes `build/reports/pcell_signoff.{md,json}` and `pcell_redundancy.txt`), `cell_signoff.py` (the row-cell sign-off in numbered stages; writes `build/reports/cells_summary.{md,json}` and `build/reports/cells/*.png`) |
| `obpcell/flows/characterize/` | characterisation in numbered stages (`run.py`): `models.py` (a FET-only copy of the kit's combined models, made at run time), `bench.py` (ngspice decks and a registry of measurement procedures: arcs, leakage, function; sessions per arc and input slew; adaptive time steps), `boolean.py` (functions and arcs, both senses of a binate input), `liberty.py` (writer, reader, interpolation; non_unate groups), `sta_netlist.py` (a netlist of every cell, written from `CELLS`); `dc.py` (ngspice DC checks of ties, fills and decap) |
| `obpcell/flows/block/` | the routed block: `netlist.py` (the block netlist, generated from `CELLS`), `block_b.py` (block B, a written netlist, its function and expected outputs), `scan_test.py` (block B's gate-level scan test), `flow.py` (runs `block.tcl` with the platform's `config.mk` settings), `merge.py` (DEF + cell GDS with `klayout.db`), `lvs_netlist.py` (LVS reference from the routed Verilog and `schematics/`), `faults.py` (planted faults), `run.py` (the stages and the report) |
| `obpcell/flows/synth/` | synthesis of combinational RTL onto a Liberty (below): `library.py` (Liberty + Verilog models), `cells.py` (computed dont_use, ties, enough cells), `yosys.py`, `netlist.py` (cell check), `flow.py` (the stages), `faults.py`, `report.py`, `run.py` |
| `obpcell/flows/ccal/` | the CCAL simulations (below): `pcg.py` (the 2N2P power-clock generator: Eq. 4 inductor, free-ring calibration and phase trim with its load attached, lock check, netlist lines for other benches), `pcg_report.py` (`make pcg`: lock at 50/125/250 kHz x tt/ss/ff, sizing sweep, time-base estimate, planted bad inductors), `bench.py` (de Bruijn stimulus, decks, pass marks), `energy.py` (per-period energies, Emin/Emax/Eavg, NED, NSD), `faults.py` (VP cut, clocks swapped, an input rewired, on copies of netlists), `published.py` (Tables II-V of the reference, for comparison only), `run.py` (`make ccal`: the stages and the report), `block_sim.py` (`make blockb-sim`: block B extracted with capacitances on its 2N2P generator against the Verilog model, the row-feed fault, the launch/capture phase sweep of a slice) |
| `schematics/` | hand-written LVS references, one per cell (not derived from the layout) |
| `lib/` | committed views: `obpcell.lef`, `obpcell.v`, `obpcell.cdl` (the characterised library), `obpcell_ccal.lef`, `obpcell_ccal.v`, `obpcell_ccal.cdl` (the CCAL gates, no Liberty), `obpcell__tt_025C_1v80.lib`, `obpcell__ss_100C_1v60.lib`, `obpcell__ff_n40C_1v95.lib`; the tests demand that they equal what the build writes |
| `flow/platform/obpcell/` | OpenROAD-flow-scripts platform: `config.mk` (the kit's technology LEF where it lies, our LEF, Liberty and GDS, site, taps, fill, ties, layers; `BLOCK_PC_LEF`, the CCAL LEF the block reads), `tapcell.tcl`, `pdn.tcl`, `pclock.tcl` (CCAL rows and the VPC/VPCB rails, straps and pins: block flow only), `make_tracks.tcl`, `setRC.tcl`, `fastroute.tcl`, `obpcell.lyt` (KLayout LEF/DEF layer map, written by `obpcell/flows/block/merge.py`) |
| `flow/block.tcl`, `flow/orfs/` | the OpenROAD Tcl flow of the test block (sources the platform's tcl files); an ORFS design config for the same block |
| `tests/` | pytest; `tests/cases/` holds test inputs the project writes, `tests/fixtures/` files taken from elsewhere (none yet) |

## Row template

![row template](docs/row_template.png)

| item | value |
|---|---|
| row height | 4.08 um = 12 tracks of 0.34 um |
| SITE `obpcell_site` | 0.46 um wide (written to the LEF with the row cells) |
| power rails | met1, 0.48 um wide, centred on the bottom (VGND) and top (VPWR) edges |
| n-well | from y = 2.04 um to 0.20 um past the top edge (merges with the row flipped about VPWR) |
| select boundary | nsdm below, psdm above y = 2.04 um in every cell |
| li1 signal pins | vertical li1 columns centred on x = 0.23 + k*0.46 um (the kit's li1 tracks), each covering at least two met1 tracks y = 0.17 + k*0.34 um (pin style below) |
| power clocks | VPC on met2 centred on track 4 (y = 1.53 um), VPCB on track 7 (y = 2.55 um), 0.48 um wide, clear of the met1 rails |
| `areaid.standardc`, `prBoundary` | the whole cell, (0, 0) to (width, 4.08 um) |

The picture (`make pictures` writes it to `build/reports/row_template.png`) shows a
four-site frame: rails, n-well, implants, the VPC/VPCB met2 tracks and the li1 pin grid.

### Pin style

A router reaches an li1 pin by dropping its own mcon (the tech LEF's `L1M1_PR`: a 0.17 um li1
square, a 0.29 x 0.23 um met1 pad) at an access point. So every obpcell pin is drawn for that:

- **Signal pins are li1 columns on the li1 track grid**, x = 0.23 + k*0.46 um, 0.19 um wide, covering at
  least two met1 tracks (y = 0.17 + k*0.34 um) with a whole mcon landing each. The cell checks this as it is
  drawn (`CellFitError` names the pin and the tracks it found). Mirrored (MX, MY) placements keep the points
  on grid because the row height and the cell width are whole numbers of pitches.
- **Outputs: the n and p drains are joined on li1**, one column from the nfet drain to the pfet drain
  through the gap between the devices; no met1 strap lies over a drain (the FET PCell's `drain_metal=False`).
- **Inputs: the gate is contacted in the gap** with two poly licons (stacked when the gap allows, else
  side by side), and the input's li1 column, on the grid, runs over every met1 track of the gap. In an
  inverting stage the contact sits a li1 spacing left of the first drain column and the pin column as far
  left as the cell edge allows; in a logic stage on the gate's finger or beside an end gate (below).
  Multi-finger stages give every drain strip its own column, joined to the output pin column by a li1 bar
  at the gate contact's height.
- **Nets between stages run on li1 where they can** (the next stage's gate from a drain column, or a li1
  band along one edge of the gap that the input pins it crosses stop short of), **and on met1 where they
  cannot**: an input that reaches several stages (A and B of xor2, S of mux2), an output that skips a stage
  (t1 of maj3), a link li1 cannot carry. Such a net is one horizontal met1 trunk on a met1 track of the gap
  with an mcon on each terminal (`obpcell/cells/route.py`); the track search keeps met1.2, ct.2 and li.3
  with the margin, and keeps at least two router access tracks free on every pin column. met2 is never
  used (it is the power clocks' layer). Cells without such nets draw no met1 but rails and source straps.
- **The LEF OBS tells the truth**: li1 that is not a pin, every mcon cut of the cell (the router's cuts must
  keep mcon spacing from them), and met1 that is not a rail.

Why this and not the alternatives (measured with OpenROAD's pin access on the committed LEF): an output
declared on li1 under its own met1 strap had no access point at all (DRT-0073 for every output); declaring
the strap as a met1 pin routed, but let the router drop vias onto the cell's own mcons, which its LEF did
not show. Joining drains on li1 costs no extra layer and frees met1 over the whole cell; keeping pins on
the li1 grid cost area at first (inv_1 grew from 3 to 4 sites, the buffers from 6 to 8); wider devices on
the row's full height, the gate contact pulled to the drain and per-layer edge clearances brought inv_1
back to 3 sites and the buffers to 6. Per-cell access-point counts are in the row-cell table.

## PCell sign-off

`make signoff` builds every sweep instance from source and checks it; the table below is
`build/reports/pcell_signoff.md` from `make test` on the 8-core machine (wall time 11-13 s over five runs of this session):

| PCell | cases | Magic drc(full) | KLayout _mr (feol+beol) | KLayout lydrc (FEOL on) | LVS match | W/L/nf | single cuts where two fit |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 32 | 0 | 0 | 0 | 32/32 | 32/32 | 0 |
| pfet_01v8 | 32 | 0 | 0 | 0 | 32/32 | 32/32 | 0 |
| pfet_01v8_hvt | 32 | 0 | 0 | 0 | 32/32 | 32/32 | 0 |
| ptap | 22 | 0 | 0 | 0 | - | - | 0 |
| ntap | 22 | 0 | 0 | 0 | - | - | 0 |
| guard_ring | 22 | 0 | 0 | 0 | - | - | 0 |
| via_stack | 24 | 0 | 0 | 0 | - | - | 0 |

- DRC counts are error boxes from the tools' own reports, attributed to the instance they lie on.
  A lone FET is drawn with its body tap beside it (Magic's full style checks taps and latch-up).
- LVS: Magic `ext2spice lvs`, netgen with the kit set-up; a pass needs "Circuits match uniquely",
  no property errors and a clean JSON (netgen exits 0 on a mismatch). Because netgen merges
  parallel devices, W, L and the finger count are also read back from the extracted netlist.
- Planted faults run in the tests: an li1 gap 5 nm below li.3 on an nfet (caught by Magic and
  both KLayout decks at the fault), one licon of a pair deleted (caught by the redundancy
  report), the drain licons deleted (netgen fails).

Building all 186 sweep instances takes 0.17-0.19 s (three runs of
`PYTHONPATH=. .venv/bin/python -c "import time; from obpcell.flows.sweep import build_all_in_memory; t=time.perf_counter(); n=build_all_in_memory(); print(n, time.perf_counter()-t)"`);
the test suite holds it under 2 s.

## Row cells

| cell | what |
|---|---|
| `obpcell__inv_1`, `_2`, `_4`, `_8` | inverter; 0.65/1.0 um (nfet/pfet per finger) x 1 and 2 fingers; the row's widest pair 0.965/1.465 um x 3 and 6 fingers |
| `obpcell__buf_1`, `_2`, `_4`, `_8` | buffer: two inverting stages (0.42/0.65 -> 0.65/1.0; 0.42/0.65 -> 0.65/1.0 x2; 0.65/1.0 -> 1.0/1.315 x2; 0.965/1.465 x2 -> x6) |
| `obpcell__clkbuf_4` | clock buffer, nfet/pfet 1/2.4 for equal rise and fall: 0.42/1.0 -> 0.61/1.465 x3 |
| `obpcell__nand2_1`, `nor2_1`, `nand3_1`, `nor3_1` | one logic stage; nfet 0.65 um, pfet 1.0 um (nor2: 1.4 um, two in series) |
| `obpcell__nand2_2`, `nor2_2` | one logic stage, two fingers per input (0.65/1.0 and 0.65/1.3 um) |
| `obpcell__aoi21_1`, `oai21_1`, `aoi22_1`, `oai22_1` | one logic stage; nfet 0.65, pfet 1.3 um; the internal node that appears twice in a row joined by an outer li1 band |
| `obpcell__and2_1`, `and3_1`, `or2_1`, `or3_1`, `and2_2`, `or2_2` | nand/nor stage (0.42/0.42, 0.42/0.65 um) into an output inverter (0.65/1.0 x 1 or 2) |
| `obpcell__xor2_1`, `xnor2_1` | nor2(A,B) -> aoi21(A,B,n1); nand2(A,B) -> oai21(A,B,n1): A and B on met1 trunks to the second stage |
| `obpcell__xor2_2` | xnor2 core into a two-finger inverter |
| `obpcell__mux2_1`, `mux2_2` | X = S ? A1 : A0: inv(S) -> aoi22(A0&sb, A1&S) -> inverter (1 or 2 fingers); S on a met1 trunk |
| `obpcell__maj3_1` | nand2(A,B), oai21(A,B,C), nand2(t1,t2) |
| `obpcell__ha_1` | COUT = A&B, SUM = A^B: nor2 -> aoi21 (SUM) -> nor2(SUM, n2) (COUT) |
| `obpcell__fa_1` | COUT, SUM of A, B, CIN from seven stages: p = xor(A,B), g = nor2(p,n1), COUT = inv(aoi21(p,CIN,g)), SUM = xor(p,CIN) |
| `obpcell__dfxtp_1` | positive-edge D flip-flop: the six-NAND edge-triggered core (n1/n2, n3/n4 steer, qs/qb store), Q an inverter off qb |
| `obpcell__dfrtp_1` | the same with asynchronous `RESET_B` (active low) into n4, n2 and qb (NAND3s) |
| `obpcell__dlxtp_1` | D latch, transparent while `GATE` is high: four NAND2 (gated SR) and the Q inverter |
| `obpcell__sdfxtp_1`, `_2` | mux-D scan flop (D, SI, SE, CLK): inv(SE), aoi22 and an inverter onto the core's data NAND; `_2`: two-finger Q inverter |
| `obpcell__edfxtp_1`, `_2` | enable flop (D, DE, CLK): the same mux takes D while DE is high, the stored qs while low |
| `obpcell__sedfxtp_1`, `_2` | scan-enable flop (D, DE, SI, SE, CLK): inv(DE), aoi22(qs&deb, D&DE) and an inverter (the enable mux), then the scan mux as in sdfxtp, onto the core's data NAND; `_2`: two-finger Q inverter |
| `obpcell__tiehi_1`, `obpcell__tielo_1` | tie cells: a diode-connected device holds the gate of the output device |
| `obpcell__tap_2` | substrate tap on VGND and well tap on VPWR, two licons and two mcons each, no logic |
| `obpcell__fill_1`, `obpcell__fill_2` | fillers |
| `obpcell__decap_7` | nmos capacitor, gate on VPWR |

Every cell keeps half a spacing rule from its left and right edges, its li1 a full li1 spacing from
the top and bottom edges (the tap's li1 comes to 0.09 um of the edge to reach its rail mcons, which sit
half an mcon spacing from the edge so the flipped row's tap mirrors them cleanly), and its met1 a met1
spacing from the rails except where a source joins one; its diffusion and poly keep half their spacing
(and the select enclosure) from the top and bottom edges, so rows flipped about a rail abut cleanly.
Signal pins are li1 columns in the pin style above.

**Logic stages** (`obpcell/cells/logic.py`). A stage is a pull-down expression over its inputs
(nand2 = `("s", "A", "B")`, nor2 = `("p", "A", "B")`); the pull-up is its dual. Each network is laid
along one diffusion (`obpcell/pcells/chain.py`), gates in one order for both rows, found by trying every
order and both ends of each Euler path; gates sit on the 0.46 um site pitch, so every S/D node is
on a li1 pin column. Rail nodes get licons, mcons and a met1 strap to their rail,
series-internal nodes stay bare, output nodes get licons and li1. The planner then picks, over every
layout, how the output nodes are joined: a straight li1 column where both rows have the output, else a
column through the gap into the other row's bare node and a li1 jog over bare nodes to its output
strip (nand2), or a li1 band along the gap's edge to a straight column (nand3: the second p output);
and where each input is contacted: a poly pad with two stacked licons in the gap, on a node column
beside an end gate, one column further out, or on the gate's own finger with the li1 bridged to the
neighbouring pin column (a pad on a column between two other fingers would be 0.01 um from them,
poly.2 needs 0.22). Pads keep 0.69 um between centres (poly.2), input and output li1 keep a whole
pitch apart (li.3), pins under a band stop below it. Fewest bands, then fewest pads outside the
diffusion (each costs a site) win; since the planner cannot see the gap's height, candidates are drawn
best first until one fits. An internal node that appears at two places of one row (the pull-up of
aoi21, the pull-down of oai21) gets contacts at both and an outer li1 band between the diffusion and the
rail, under the met1 straps it crosses. A gate slot may be left empty (a spacer: the diffusion runs on
between two nodes of one net), and an input may have two fingers side by side under one pad (drive 2).
A stage that fits no order, or devices that do not fit the row, stop with a `CellFitError` naming the
cell and the device or the stage. nor2's series pull-up is 1.4 um: at 1.0 um the hvt flavour at
`ss_100C_1v60` did not finish a 20-80 % rise into 0.1 pF within the 5 ns bench window.

**Cells of several stages** (`obpcell/cells/library.py`, `route.py`). A cell is a list of stages whose
nets are named: its devices, CDL, LVS reference topology and Liberty function all come from that list
(the hand-written schematic is the reference LVS compares against). A cell input is drawn as a pin column
in the first stage that uses it (or, where that leaves a pin too few access tracks, a later one: fa_1's
CIN); other stages get a landing, the li1 over the gate contact. Stages are placed left to right, every
stage with a pin on the first stage's pin grid, the others packed. A stage's output reaches the next
stage's input on li1 (from an inverter's drain column, or a logic stage's band along the gap's edge); every
other net that joins stages is a met1 trunk (pin style above). A later stage's internal nodes get its
index appended, so two stages never share one. A net that fits neither li1 nor met1 stops with a
`CellFitError` naming the cell, the net and each reason (li.3, met1.2, or too few access tracks left for a
pin); nothing is written for that cell. Every shape is checked on the 5 nm grid before the cell is written.

Antenna data in the LEF (`make views`): every input pin has `ANTENNAGATEAREA` and every output pin
`ANTENNADIFFAREA`, in um^2, measured from the cell's geometry: the pin's net is traced from its labelled li1
through the cell's own mcon and licon1 cuts to met1, poly and source/drain diffusion (diff minus poly);
the gate area is that poly over diff, the diffusion area that source/drain. Gate areas equal sum(W*L) of
the pin's transistors (inv_1 A 0.2475, inv_2 A 0.495, buf_2 A 0.1605, buf_4 A 0.2475; every cell's figures
are in `lib/obpcell.lef`). The tests check
every signal pin, the sum(W*L) equality, that a diffusion drawn 0.1 um wider changes the figure, and that
OpenROAD (`read_lef` of the kit's `sky130_fd_sc_hd__nom.tlef`, then ours) prints no warning and keeps every
figure; a garbled `ANTENNAGATEAREA` (OpenROAD then drops the file) and a deleted `ANTENNADIFFAREA` fail.

`make cells` signs off every cell (or `CELL=...` one) in the eight stages of the issue, the DC checks and OpenROAD pin access;
the table is `build/reports/cells_summary.md` of a fresh-clone `CI=true bash .ci/run` (74 cells, wall time 102 s on 8 cores, as logged by the run):

| cell | sites | area um2 | transistors | DRC tapped Magic/mr/lydrc | DRC array Magic/mr/lydrc | LVS | LEF | single cuts | kit XOR | access points per pin |
|---|---|---|---|---|---|---|---|---|---|---|
| obpcell__inv_1 | 3 | 5.63 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 4/4, Y 8/8 |
| obpcell__inv_2 | 4 | 7.51 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | A 4/4, Y 8/8 |
| obpcell__inv_4 | 5 | 9.38 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 2/2, Y 15/15 |
| obpcell__inv_8 | 8 | 15.01 | 12 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 2/2, Y 25/25 |
| obpcell__buf_1 | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 6/6, X 4/4 |
| obpcell__buf_2 | 6 | 11.26 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 26 kit cells | A 6/6, X 4/4 |
| obpcell__buf_4 | 6 | 11.26 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 26 kit cells | A 4/4, X 2/2 |
| obpcell__buf_8 | 11 | 20.64 | 16 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 2/2, X 8/8 |
| obpcell__clkbuf_4 | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, X 5/5 |
| obpcell__nand2_1 | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 4/4, B 4/4, Y 11/11 |
| obpcell__nor2_1 | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 3/3, B 3/3, Y 11/11 |
| obpcell__nand3_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 3/3, C 4/4, Y 15/15 |
| obpcell__nor3_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 3/3, C 4/4, Y 14/14 |
| obpcell__and2_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 6/6, B 4/4, X 4/4 |
| obpcell__and3_1 | 9 | 16.89 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 35 kit cells | A 6/6, B 3/3, C 4/4, X 4/4 |
| obpcell__or2_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 6/6, B 3/3, X 4/4 |
| obpcell__or3_1 | 9 | 16.89 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 35 kit cells | A 6/6, B 4/4, C 4/4, X 4/4 |
| obpcell__and2_2 | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 6/6, B 4/4, X 4/4 |
| obpcell__or2_2 | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 6/6, B 3/3, X 4/4 |
| obpcell__aoi21_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A1 4/4, A2 4/4, B1 4/4, Y 11/11 |
| obpcell__oai21_1 | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A1 3/3, A2 3/3, B1 3/3, Y 9/9 |
| obpcell__aoi22_1 | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A1 4/4, A2 4/4, B1 4/4, B2 4/4, Y 11/11 |
| obpcell__oai22_1 | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A1 3/3, A2 3/3, B1 3/3, B2 3/3, Y 9/9 |
| obpcell__nand2_2 | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 3/3, B 2/2, Y 14/14 |
| obpcell__nor2_2 | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 3/3, Y 13/13 |
| obpcell__tiehi_1 | 4 | 7.51 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | HI 3/3 |
| obpcell__tielo_1 | 4 | 7.51 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | LO 3/3 |
| obpcell__xor2_1 | 11 | 20.64 | 10 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 3/3, B 3/3, X 9/9 |
| obpcell__xnor2_1 | 11 | 20.64 | 10 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 3/3, B 3/3, Y 7/7 |
| obpcell__mux2_1 | 12 | 22.52 | 12 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A0 2/2, A1 2/2, S 3/3, X 4/4 |
| obpcell__maj3_1 | 15 | 28.15 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 9 kit cells | A 4/4, B 3/3, C 4/4, X 10/10 |
| obpcell__ha_1 | 15 | 28.15 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 9 kit cells | A 3/3, B 3/3, COUT 9/9, SUM 8/8 |
| obpcell__fa_1 | 32 | 60.06 | 32 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 1 kit cells | A 4/4, B 2/2, CIN 2/2, COUT 2/2, SUM 9/9 |
| obpcell__xor2_2 | 13 | 24.40 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 3/3, B 3/3, X 5/5 |
| obpcell__mux2_2 | 13 | 24.40 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A0 2/2, A1 2/2, S 3/3, X 4/4 |
| obpcell__tap_2 | 2 | 3.75 | 0 | 0/0/0 | 0/0/0 | match (pins only, no devices) | ok | 0 | distinct from 3 kit cells | - |
| obpcell__fill_1 | 1 | 1.88 | 0 | 0/0/0 | 0/0/0 | match (pins only, no devices) | ok | 0 | distinct from 5 kit cells | - |
| obpcell__fill_2 | 2 | 3.75 | 0 | 0/0/0 | 0/0/0 | match (pins only, no devices) | ok | 0 | distinct from 3 kit cells | - |
| obpcell__decap_7 | 7 | 13.14 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | - |
| obpcell__inv_1_hvt | 3 | 5.63 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 4/4, Y 8/8 |
| obpcell__inv_2_hvt | 4 | 7.51 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | A 4/4, Y 8/8 |
| obpcell__inv_4_hvt | 5 | 9.38 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 2/2, Y 14/14 |
| obpcell__inv_8_hvt | 8 | 15.01 | 12 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 2/2, Y 24/24 |
| obpcell__buf_1_hvt | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 5/5, X 4/4 |
| obpcell__buf_2_hvt | 6 | 11.26 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 26 kit cells | A 5/5, X 4/4 |
| obpcell__buf_4_hvt | 6 | 11.26 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 26 kit cells | A 4/4, X 2/2 |
| obpcell__buf_8_hvt | 11 | 20.64 | 16 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 2/2, X 8/8 |
| obpcell__clkbuf_4_hvt | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, X 5/5 |
| obpcell__nand2_1_hvt | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 4/4, B 4/4, Y 11/11 |
| obpcell__nor2_1_hvt | 5 | 9.38 | 4 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 3/3, B 3/3, Y 10/10 |
| obpcell__nand3_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 3/3, C 4/4, Y 14/14 |
| obpcell__nor3_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 2/2, C 4/4, Y 14/14 |
| obpcell__and2_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 6/6, B 4/4, X 4/4 |
| obpcell__and3_1_hvt | 9 | 16.89 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 35 kit cells | A 6/6, B 3/3, C 4/4, X 4/4 |
| obpcell__or2_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 5/5, B 4/4, X 4/4 |
| obpcell__or3_1_hvt | 9 | 16.89 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 35 kit cells | A 5/5, B 4/4, C 4/4, X 4/4 |
| obpcell__and2_2_hvt | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 6/6, B 4/4, X 4/4 |
| obpcell__or2_2_hvt | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A 5/5, B 4/4, X 4/4 |
| obpcell__aoi21_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A1 4/4, A2 4/4, B1 4/4, Y 11/11 |
| obpcell__oai21_1_hvt | 7 | 13.14 | 6 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A1 3/3, A2 3/3, B1 3/3, Y 11/11 |
| obpcell__aoi22_1_hvt | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A1 4/4, A2 4/4, B1 4/4, B2 4/4, Y 11/11 |
| obpcell__oai22_1_hvt | 8 | 15.01 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 42 kit cells | A1 3/3, A2 3/3, B1 3/3, B2 3/3, Y 11/11 |
| obpcell__nand2_2_hvt | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 3/3, B 2/2, Y 13/13 |
| obpcell__nor2_2_hvt | 7 | 13.14 | 8 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 46 kit cells | A 4/4, B 3/3, Y 13/13 |
| obpcell__tiehi_1_hvt | 4 | 7.51 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | HI 3/3 |
| obpcell__tielo_1_hvt | 4 | 7.51 | 2 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 15 kit cells | LO 3/3 |
| obpcell__xor2_1_hvt | 11 | 20.64 | 10 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 2/2, B 2/2, X 9/9 |
| obpcell__xnor2_1_hvt | 11 | 20.64 | 10 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 12 kit cells | A 3/3, B 3/3, Y 9/9 |
| obpcell__mux2_1_hvt | 12 | 22.52 | 12 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A0 2/2, A1 2/2, S 3/3, X 4/4 |
| obpcell__maj3_1_hvt | 15 | 28.15 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 9 kit cells | A 4/4, B 3/3, C 3/3, X 10/10 |
| obpcell__ha_1_hvt | 15 | 28.15 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 9 kit cells | A 2/2, B 2/2, COUT 10/10, SUM 8/8 |
| obpcell__fa_1_hvt | 32 | 60.06 | 32 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 1 kit cells | A 4/4, B 2/2, CIN 2/2, COUT 2/2, SUM 9/9 |
| obpcell__xor2_2_hvt | 13 | 24.40 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A 3/3, B 3/3, X 4/4 |
| obpcell__mux2_2_hvt | 13 | 24.40 | 14 | 0/0/0 | 0/0/0 | match | ok | 0 | distinct from 21 kit cells | A0 2/2, A1 2/2, S 3/3, X 4/4 |

- Contexts: `tapped` places each cell between two `obpcell__tap_2`; `array` has bands of three rows (upright,
  flipped about VPWR, upright sharing VGND), each row a run of `tap X Y` pairs, 32 pairs per band: every
  cell beside itself, and every kind of right edge beside every kind of left edge. Two cells whose shapes
  on every layer within that layer's own largest spacing rule of an edge (with the margin: li1 180 nm,
  met1 150, poly 220, diff/tap/npc 280, nsdm/psdm/hvtp 390; nwell, which the frame draws alike in every
  cell, and the pin and label layers, which no deck checks, left out) are the same meet any neighbour the
  same way there, so the first of a kind stands for it (`obpcell/cells/contexts.py`). Both bands are
  measured from the cell frame (`areaid.standardc`): until the CCAL work the right band was measured from
  the cell's bbox, which the n-well overhang widens, so it lay past the cell and every right edge looked
  alike (one right-edge kind: no cell's right edge but inv_1's met another cell's left edge). With the 94
  cells of `make cells` (CMOS and CCAL): 17 right-edge and 21 left-edge kinds, 426 pairs, where every
  ordered pair would be 8836. In one band of three rows the FEOL lydrc deck had not finished the 426 pairs
  after 12 minutes; in bands of 32 pairs the whole sign-off of the 94 cells took 287-379 s with `--jobs 4`
  (94/94 pass). Tests plant a li1 square 0.1 um inside
  fill_1's left edge and inside its right edge: each becomes a kind of its own (the right one did not with
  the bbox band) and meets every edge of the other side; a square further in than its layer's band
  changes nothing.
- LVS: netgen does not compare a cell with no devices; for tap and fill cells the verdict is netgen's
  "Cell pin lists are equivalent" with no element in either netlist (a short between two pins merges
  them into one port and fails).
- DC (ngspice 45, kit `combined/sky130.lib.spice`, R+C extraction): tie outputs sit at their rail within
  1 uV at `tt_025C_1v80` and `ss_100C_1v60`; fills draw 0 A; the decap draws 1.7e-18 A and measures
  11.31 fF (tt) / 11.18 fF (ss) between VPWR and VGND from an AC analysis at 1 MHz.
- Pin access (`obpcell/signoff/pin_access.py`): one OpenROAD run puts every cell alone in an R0 and an MX
  row of `obpcell_site` (core origin on the site grid, the sky130hd `make_tracks` grid), gives each signal
  pin a net and runs drt's `pin_access` with met1 as the lowest routing layer. The column counts, per pin,
  the access points on the routing grid in both x (0.23 + k*0.46 um) and y (0.17 + k*0.34 um), R0/MX;
  `0!` is DRT-0073 (none at all). Every signal pin needs at least two in both orientations. The run takes
  0.8-0.9 s for the whole library and runs beside the DRC jobs.
- Planted faults in the tests: a met1 gap 5 nm below met1.2 in `buf_2` (caught by all three DRC
  engines), the only licon of `tiehi_1`'s source deleted (LVS fails), a LEF pin moved 1 um (the LEF check
  fails), a copy of `sky130_fd_sc_hd__inv_1` (the kit XOR finds it), a copy of `inv_1` with a met1 strap over its
  whole Y li1 shape (pin access fails on Y).
  The diffusion of a series stack cut (0.1 um) across its bare inner node in `nand2_1`, `nor2_1` and `nand3_1`
  (`cut_series_node`): LVS fails for each, the undamaged cell matches. The outer li1 band cut in `aoi21_1` and
  `nand2_2`: LVS fails. Two inputs of an asymmetric cell swapped in a copy of its layout (`swap_pin_labels`:
  aoi21_1 A1 with B1, mux2_1 S with A0), extracted and run through the ngspice function check at tt against
  the Verilog model: each fails naming the cell, the input vector and the level (mux2_1: A0=1 A1=0 S=0, X
  expected 1); the true layouts pass (`tests/test_cell_function_fault.py`). A met1 box 2 nm off the grid,
  a link band with another net's li1 5 nm inside li.3, and a given gate order without an Euler path each
  stop with the cell named (`tests/test_cell_bad_input.py`).

## CCAL gates (issue 10, items 2 and 3)

Six single-rail clocked-CMOS adiabatic gates, `obpcell__ccal_{inv,buf,nand2,nor2,xor2,xnor2}_1`, in
`obpcell/cells/ccal.py`, with hand-written LVS references `schematics/obpcell__ccal_*.spice` (ports: the
inputs, `Y`, then `VGND VNB VPB VPC VPCB VPWR`).

**How the topology is read** (`../shared/references/000_75c3545eebc37e79.txt` Sec. III;
`../shared/notes/ccal-study.md`, candidate A): the gate is its ordinary CMOS pull-up network from the
virtual supply **VP** to `Y` and its pull-down network from `Y` to the virtual ground **VN**, plus the
clock-connection devices **M1** (header: pfet from `VPC` to `VP`, gate `VPCB`) and **M2** (footer: nfet
from `VN` to `VPCB`, gate `VPC`). Both conduct only while `VPC - VPCB` exceeds a threshold (the
evaluation half, `VPC > VPCB`): the network then drives `Y` between the two clocks, and in the hold half
M1 and M2 are off and `Y` holds on its load. pfet bodies are on `VPB` (the n-well, 1.8 V DC through the
tap cells), nfet bodies on `VNB`; **no device source is on `VPWR` or `VGND`** (their met1 rails stay, for
abutment). VP and VN are the nodes where the clock-connection network meets the logic network: VP is
M1's drain and the pull-up's supply node, VN M2's drain and the pull-down's; both are named nets in the
layout (a met1 text label, not a port) and in the schematics (VP0/VN0, VP1/VN1 per stage). Cutting VP
breaks the gate's function; the tests cut it in the layout (LVS) and in the schematic (hold check).

Per gate (every stage on the same `VPC`/`VPCB`; each stage of a two-stage gate has its own M1/M2 and
its own VP/VN, so no supply node is shared or left floating between stages; devices W/L in um):

```
inv:    MP  Y  A    VP   pfet 1.0/0.15     MN  Y  A    VN   nfet 0.65/0.15
        M1  VP VPCB VPC  pfet 1.0/0.15     M2  VN VPC  VPCB nfet 0.65/0.15
        (every pfet, M1 included, is sky130_fd_pr__pfet_01v8_hvt in every gate)
buf:    inv(A -> n1) on VP0/VN0 with its M1/M2, inv(n1 -> Y) on VP1/VN1 with its M1/M2
nand2:  MPA Y A VP, MPB Y B VP (parallel);  MNA Y A n1, MNB n1 B VN (series);  M1, M2 as inv
nor2:   MPA Y A p1, MPB p1 B VP (series);   MNA Y A VN, MNB Y B VN (parallel);  M1, M2 as inv
xor2:   nor2(A, B -> n1) on VP0/VN0 + M1/M2;  aoi21(A, B, n1 -> Y) on VP1/VN1 + M1/M2:
        Y = !((A & B) | n1); every device 0.42 um
xnor2:  nand2(A, B -> n1) on VP0/VN0 + M1/M2; oai21(A, B, n1 -> Y) on VP1/VN1 + M1/M2:
        Y = !((A | B) & n1); every device 0.42 um
```

**hvt pull-ups.** Every CCAL pfet, the header M1 included, is `pfet_01v8_hvt` (one hvtp band, as in the
`_hvt` CMOS flavour). With `pfet_01v8` the family's bench on the drawn layouts and their 2N2P generator
(`make ccal`, below) failed: at `ss_100C_1v60`, 50 kHz, the clocks swing to the corner's 1.6 V and the
off pfets leak the held '1' into the falling VPC; nand2 kept 0.121 V of margin to mid-rail (0.15 V
required). With hvt pfets the same run gives 0.200 V (inv 0.226, nor2 0.183 V). The schematic-level
design check below was measured before that change, with svt pfets except where it says hvt, and with
ideal 1.8 V clocks at every corner.

**XOR2/XNOR2 topology and the hold check.** Single-rail CCAL has no complement inputs, and a two-level
gate whose inner level has no header/footer of its own leaves that level's supply nodes floating. The
xor2/xnor2 here are the CMOS library's two-stage forms (nor2 -> aoi21, nand2 -> oai21), each stage a
full CCAL stage with its own M1/M2. A schematic-level check (`tests/cases/ccal_hold_check.py`: the
netlists come from the same stage lists as the layouts; ideal clocks VPC = 0.9 + 0.9 sin wt,
VPCB = 0.9 - 0.9 sin wt; inputs 0/1.8 V changing at 3T/4 in de Bruijn order, every old -> new transition
once after 3 warm-up periods; 10 fF; FET-only copy of the kit models) demands that the held level stay
at least 150 mV on its side of 0.9 V through the whole hold half. It chose the sizes:
at the logic sizes of the other gates (0.65/1.0 um) the held '0' of xor2 rose to 0.767 V (tt, 125 kHz;
133 mV margin) and the held '1' of xnor2 fell to 1.021 V: the inputs change in the hold half, so `n1`
(gate capacitance only) and the second stage's floating VP/VN and series nodes share charge with `Y`,
and `n1`'s held levels leave the second stage's `n1` devices weakly on. All devices at 0.42 um fixed
125 kHz; at 50 kHz tt the held '1' of xnor2 still fell to 1.048 V (148 mV; leakage of the second stage's
header into `VPC`, which sits at 0 V mid-hold), and hvt pfets in the second stage fixed that.
Measured with `PYTHONPATH=. .venv/bin/python tests/cases/ccal_hold_check.py build/ccal_hold --freq 50e3 --freq 125e3 --freq 250e3`
(36 ngspice runs, 3 in parallel, about 2 min):

| gate | corner | 50 kHz VOH min / VOL max [V] | 125 kHz | 250 kHz | pass (>= 1.05 / <= 0.75 V) |
|---|---|---|---|---|---|
| ccal_inv_1 | tt | 1.132 / 0.617 | 1.158 / 0.602 | 1.179 / 0.589 | yes |
| ccal_inv_1 | ss | 1.161 / 0.598 | 1.187 / 0.583 | 1.208 / 0.571 | yes |
| ccal_buf_1 | tt | 1.109 / 0.624 | 1.134 / 0.610 | 1.154 / 0.600 | yes |
| ccal_buf_1 | ss | 1.141 / 0.603 | 1.165 / 0.591 | 1.185 / 0.581 | yes |
| ccal_nand2_1 | tt | 1.062 / 0.616 | 1.087 / 0.600 | 1.108 / 0.588 | yes |
| ccal_nand2_1 | ss | 1.096 / 0.597 | 1.121 / 0.581 | 1.139 / 0.569 | yes |
| ccal_nor2_1 | tt | 1.136 / 0.695 | 1.163 / 0.680 | 1.184 / 0.668 | yes |
| ccal_nor2_1 | ss | 1.165 / 0.672 | 1.191 / 0.657 | 1.212 / 0.644 | yes |
| ccal_xor2_1 | tt | 1.187 / 0.707 | 1.208 / 0.696 | 1.224 / 0.688 | yes |
| ccal_xor2_1 | ss | 1.242 / 0.666 | 1.263 / 0.657 | 1.280 / 0.649 | yes |
| ccal_xnor2_1 | tt | 1.147 / 0.642 | 1.167 / 0.628 | 1.182 / 0.617 | yes |
| ccal_xnor2_1 | ss | 1.205 / 0.599 | 1.223 / 0.587 | 1.238 / 0.577 | yes |

The smallest margin is nand2's held '1' at tt, 50 kHz: 1.062 V, 162 mV above mid-rail.

This is a design check, not the family's simulation bench (item 4: extracted netlists, the 2N2P
generator, energies); it uses the schematic netlists and ideal clocks.

**Layout.** Each stage is a logic stage of `obpcell/cells/logic.py` (the planner, the diffusion-chain
PCell, pins and links as in every cell) generalised by one parameter, `LogicStageSpec.rails`: the nets the
two networks end on. For CMOS they are `VGND`/`VPWR` (straps to the rails, unchanged: the XOR of every
layer and the labels of the 88 CMOS cells against the previous commit are empty, and `make views` rewrites
`lib/obpcell.{lef,v,cdl}` byte for byte); for CCAL `VN`/`VP`, whose nodes get licons,
mcons and a met1 strip like a rail node and are joined by a met1 bar along the row's outer edge, a met1
spacing off the real rail (`logic.virtual_rail_bar`). Beside the stage (`CcalStageSpec.side`: the first
stage's on its left, the last one's on its right, so that nets between stages never cross one) stands
the header/footer block (`ccal.clock_block`): M1 in the p row and M2 in the n row, each a one-gate
diffusion chain, their drains on the VP and VN bars. Each device's gate is the other's source net, so the
two gate contacts are split: M1's poly runs along the p row's gap edge to a pad beyond M2's source, M2's
along the n row's edge to a pad beyond M1's source, each a poly spacing clear of the other gate; M1's
source (VPC) drops and M2's (VPCB) climbs on a li1 column to its pad, where a via-stack PCell
(li1 -> met2, two mcons, two vias) lands on the power-clock track. Pads have two licons, every node two
licons where the width allows (redundancy report: 0 single cuts). **VPC and VPCB are met2 pins on the
template's tracks** (VPC centred on y = 1.53 um, VPCB on 2.55 um, 0.48 um) across the whole cell width,
so abutted CCAL cells join them; met2 carries nothing else. Signal pins follow the pin style.

**Views.** `make views` writes the family's LEF, Verilog and CDL to `lib/obpcell_ccal.{lef,v,cdl}`, apart
from `lib/obpcell.{lef,v,cdl}` (the characterised library, which every P&R flow reads, stays as it was).
The sign-off's own views are split the same way (`build/cells/views/obpcell_ccal.*`; pin access and the
LEF check read both), so the characterisation's OpenROAD CTS check, which reads `build/cells/views/obpcell.lef`
with the Liberty, meets no cell the Liberty lacks.
VPC and VPCB are `USE POWER`, `SHAPE ABUTMENT` on met2, like the rails on met1: OpenROAD reads both LEFs
after the kit's technology LEF with no warning, and `add_global_connection`/`global_connect` tie the
pins to special POWER nets (tested with two placed CCAL inverters); the met2 tracks of abutted cells
form continuous wires. The vias under the pins are in the OBS. There is no Liberty: the routed block
reads the LEF only (the documented substitute of item 5, in "Routed block", "CCAL gates in the block").

**Registration.** `library.signoff_cells()` = `CELLS` + `ccal.CCAL_CELLS`: the cell sign-off (`make
cells`, also `CELL=obpcell__ccal_inv_1`), its tests and the pictures take every one; `CELLS` stays the
characterised library, and `library.liberty_cells()` (every cell but the power-clocked ones) is what
characterisation and the routed block's netlist read, so a CCAL cell handed to them is dropped
(`tests/test_ccal.py` hands them one); synthesis and gcd read the Liberty and `lib/obpcell.lef`, which hold
none.

**Sign-off** (`PYTHONPATH=. .venv/bin/python -m obpcell.flows.cell_signoff build --jobs 4`, the rows of
`build/reports/cells_summary.md`; the array context places each CCAL cell beside itself and every
right-edge kind beside every left-edge kind, CMOS cells included):

| cell | sites | area um2 | transistors | DRC tapped/Magic | DRC tapped/KL mr | DRC tapped/KL lydrc | DRC array/Magic | DRC array/KL mr | DRC array/KL lydrc | LVS | LEF | single cuts | kit XOR | access points per pin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| obpcell__ccal_inv_1 | 9 | 16.89 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 35 kit cells | A 3/3, Y 8/8 |
| obpcell__ccal_buf_1 | 17 | 31.91 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 17 kit cells | A 2/2, Y 9/9 |
| obpcell__ccal_nand2_1 | 10 | 18.77 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 20 kit cells | A 3/3, B 3/3, Y 8/8 |
| obpcell__ccal_nor2_1 | 10 | 18.77 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 20 kit cells | A 3/3, B 3/3, Y 8/8 |
| obpcell__ccal_xor2_1 | 21 | 39.41 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 15 kit cells | A 4/4, B 3/3, Y 6/6 |
| obpcell__ccal_xnor2_1 | 21 | 39.41 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | match | ok | 0 | distinct from 15 kit cells | A 4/4, B 3/3, Y 6/6 |

That run signed off all 94 cells (CMOS and CCAL) in 287 s and 379 s (two runs, 4 workers, the machine shared with other jobs), 94/94 passing; the array held 426 pairs (17 right-edge and 21 left-edge kinds), so every CCAL edge stands beside every CMOS edge kind.

Tests (`tests/test_ccal.py`; the sign-off rows are checked by `tests/test_cells_signoff.py` with every
cell): the family is in the sign-off and in no Liberty flow (the block netlist and the characterisation
drop a CCAL cell they are handed; the committed Liberty, `obpcell.lef/.v/.cdl` and the platform name
none); the committed `obpcell_ccal` views equal the regenerated ones; VPC/VPCB are met2 tracks across the
cell, `USE POWER`, and met2 holds nothing else; OpenROAD reads the CCAL LEF with no warning; schematic
ports and device counts, no device on `VPWR`/`VGND`. Planted faults: every licon of M2's source node
deleted (inv, nand2) fails LVS; the VP bar cut between the header and the pull-up (inv, nand2, xor2)
fails LVS; the VPC and VPCB pin labels swapped (inv) fail LVS; the undamaged cells pass; OpenROAD ties
the VPC/VPCB pins of two placed CCAL inverters to special POWER nets with `global_connect`; a header 2.5 um wide, a block side "up" and a 2.0 um logic nfet
each stop with a `CellFitError` naming the cell; the inverter's hold check passes and, with VP cut in
the schematic, fails ('1' falls); all six gates hold with 150 mV margin at tt and ss, 50 kHz (the slowest clock, 34 s).

Placed and routed in the test block on their own power-clock rows (item 5: "Routed block", "CCAL gates
in the block"); simulated on their 2N2P generators in "CCAL simulation". The cells are wide (the header/footer block and its two via
stacks take about 4 sites per stage; the inverter is 9 sites where the CMOS one is 3), which a tighter
block (M1/M2 sharing diffusion with the networks) could shrink.


## Characterisation and Liberty

`make char` (`python -m obpcell.flows.characterize build`) runs, for every cell at `tt_025C_1v80` (tt models,
25 C, 1.80 V), `ss_100C_1v60` (ss, 100 C, 1.60 V) and `ff_n40C_1v95` (ff, -40 C, 1.95 V), ngspice on the cell's Magic R+C
netlist: per timing arc and input slew one session of 7 copies (one per load; input slew 0.01-0.8 ns x
load 0.5 fF-0.1 pF, 20-80 % slews, 50 % delays), one session with a copy per input state for leakage,
and one walking every input vector for the functional check; all sessions of all cells in one pool,
longest first (`build/char/sim/sessions.json` has each session's wall time). A binate input (xor, the mux
select, the adder's sum) is simulated in both senses, with the first side-input state that gives each,
and written as one `non_unate` timing group whose tables are the worse of the two, with internal power
per side state (`when`). Time steps: ngspice's default charge tolerance (1e-14 C) is larger than the
charge these femtofarad nodes move, which turns its step control off; the former bench therefore capped
the step at 2 ps everywhere (5154 points for 10.2 ns, nearly all on settled copies). The tables now run
with `chgtol=1e-19 trtol=0.5` and steps up to 50 ps, which shrink on every edge: against a 1 ps fixed-step
reference (nand2_1 tt, inv_1 ff, buf_4 tt, nor3_1_hvt ss) as close as the 2 ps bench (delay 0.2 %, slew
0.4 %); the re-simulation below keeps the fixed 2 ps step, an independent check. A session with a missing
measurement runs once more with the transient 10 ns longer (slow ss outputs into 0.1 pF); one that still
never crosses stops the run. `python -m obpcell.flows.characterize build --cell NAME [--corner C]`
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
(cell_rise/fall, rise/fall_transition, internal power with the load's C V^2 removed, input capacitance,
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
the table (198 arcs, 74 cells less the 8 without arcs, x 3 corners; the largest difference 3.3 %, xnor2_1_hvt cell_rise at ff, within the 10 % allowed; a copy with a halved delay table fails), and writes the comparison below.
At ff a 0.8 ns input edge into the smallest loads gives a negative cell_fall for the
inverters (the output passes 50 % before the input does); the tables keep the simulated values.
An output that never crosses its threshold stops the run with the cell, corner and arc; no Liberty
file is written unless every cell succeeded.

With the 74-cell library `make char` took 1560 s wall in this session (8 cores, the machine otherwise
quiet): 4170 ngspice sessions in 1277 s (stages 2-4), the 2 ps re-simulation of one arc per cell and corner
in 260 s, the kit comparison 20 s. fa_1 alone is 45 % of the ngspice CPU (9 arcs of a 32-transistor,
200-node R+C netlist; its sessions take 14-20 s), ha_1 8 %. The same 24 cells as before took 2 min 21 s
after the session split and the adaptive steps (17 min 14 s with the split alone, and the former single
session per cell and corner did not finish: nor3_1 at ss hit ngspice's 1800 s time-out under load). The whole
CI in a fresh clone is measured in the closing note of the session (`issues stops`); a `make test` in
the work tree took 46 min 13 s, of which `make char` 29 min and `make block` 11 min.

Two facts make the Liberty files reproducible byte for byte: Magic's R+C netlists are put in a
canonical order (it orders and names parasitics differently from run to run, and the last digits of
the simulation follow), and every ngspice session has its own folder (a `.spiceinit` shared by
parallel sessions can be read half-written, and then the kit's `hsa` mode is off).

Comparison (`build/reports/comparison.md` of this session's `make char`, same benches, tt, 50 ps input slew, 10 fF; the first arc of each cell, the kit cell given our pins and function):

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
issue 8's targets (33 cells per flavour, the whole logic set): delay 0.98x rise / 1.10x fall (standard, target at
most 1.1x: met, the fall at the limit), leakage 0.99x (hvt, at most 2x: met), area 2.14x (at most 1.5x: not met;
inv_1, inv_4, inv_8, buf_4, buf_8 and xor2_2 are at or under 1.5x, the multi-stage cells 2-3x: each stage boundary
rounds up, and pins on the li1 grid cost columns). The cells that are slow against the kit are the multi-stage ones
whose inner stages are small (standard flavour: ha_1 1.8-1.9x, fa_1 1.7-2.2x, xor2_1 fall 1.5x): their sizing is the
next thing to tune.

Our cells are extracted with parasitics, the kit's netlists are not. The standard flavour leaks
34-54x the kit because its pull-ups are `pfet_01v8`; the kit's hd cells use `pfet_01v8_hvt`, and so does
our `_hvt` flavour, which leaks 0.60-1.00x the kit for 1.00-1.25x its delay. Our rows are 4.08 um high
against the kit's 2.72 um, every device has redundant contacts, and every pin sits on the li1 track grid
(pin style above), so the area is 2-3x the kit's today; the netlist cells of issue 8 are to bring it to 1.5x.

**Flavours.** Every CMOS cell comes as `obpcell__<cell>` (pfet_01v8 pull-ups) and
`obpcell__<cell>_hvt` (pfet_01v8_hvt pull-ups, one hvtp band over the pfets, kept half an hvtp spacing
from every cell edge so either flavour abuts the other). They share one LEF, one Liberty per corner and
one `cell_footprint`, so a user picks a set with `dont_use` (`*_hvt`, or its complement) and a resizer can
swap a cell for its twin in place (same width, same pins); the array sign-off stands every svt cell
beside every hvt cell.

## Synthesis

`make synth` (`python -m obpcell.flows.synth build [--library sky130_fd_sc_hd|obpcell]`) maps the RTL in
`tests/cases/` (`addcmp8.v`: 8-bit sum, carry, a < b, a == b; `mult4x4.v`: 4x4 unsigned product) onto
each library and checks the result, in stages:

1. **map**: Yosys `synth -flatten`, `abc -liberty` with a `-dont_use` list computed from the Liberty
   (no output function: tap, fill, decap, diode; constant outputs: ties, placed by `hilomap`; Liberty
   power-management marks: isolation, level shifter, always-on, clock gating, extra supply pins), `insbuf`
   with the smallest buffer, `opt_clean -purge`, `stat -liberty` for the area. Cells left generic
   (a flip-flop) stop the step: only combinational designs until the flip-flops exist.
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
and and/or cells; obpcell maps, proves and simulates both designs (`make synth` after the Liberty of this
session, tt, about 3 s; `build/reports/synthesis.md`):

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

Planted faults in `tests/test_synthesis.py` (7 s with `-n 8`): one cell swapped for a same-pin cell
of another function (the multiplier's and2 becomes an or2) fails both the proof and the simulation;
a foreign cell, a cell without a Verilog model and an isolation cell in the netlist stop with the cell's
name; a sequential RTL is refused; OpenSTA warnings (a cell missing from the Liberty) stop the timing.
A subset of the kit (inv_1, buf_1, nand2_1, conb_1) maps and proves the multiplier, inverters and
buffers alone are reported as incomplete.

## Routed block

`make block` (after `make cells`) places and routes a block of the library's cells and signs it off;
`make test` runs it before pytest. Report: `build/reports/block.{md,json}` and `block.png`.

1. Netlist (`obpcell/flows/block/netlist.py`, from `CELLS`, so a new cell is picked up): 12 chains that pass
   through every cell with inputs, each chain with its own stride so that different chains pair different
   cells, as many passes as keep the block under 800 gates (at least one per chain), a fan-out net into one
   more of each, and two of each tie cell on output ports; and a chain of the CCAL gates, twice through
   the family (below, "CCAL gates in the block").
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

With the 74-cell library (`build/reports/block.md` of `make test` in this session, 8 cores): 866 cells (13 of
every logic cell in both flavours, 2 of each tie), 36 rows, core 148.6 x 146.9 um = 21823 um2, 65 % / 70 %
utilisation, 11761 um of wire, 5157 vias, **0 detailed-router violations**, DRC Magic / KLayout mr / lydrc
0 / 0 / 0, LVS match; 663 s wall, of which Magic's extraction of the block took 5.4 min and the FEOL lydrc
deck 10.5 min (in parallel; Magic DRC 13 s, the mr deck 4 s): the lydrc deck is the block's long pole.

Before, with the first logic stages (8 cores shared with other jobs): 788 logic
cells (49 each of the 16 inverter, buffer, nand2, nor2, nand3, nor3 cells in both flavours, 2 of each tie) + 280
tap_2 + fill and decap, 28 rows, core 117.8 x 114.2 um = 13453 um2, 65 % / 75 % utilisation, 7805 um of wire,
3833 vias, **0 detailed-router violations** (detailed route 10.9 s), DRC Magic / KLayout mr / lydrc
0 / 0 / 0, LVS match; 175 s wall under load (extraction and DRC of the larger block ran 162 s in parallel).

Measured before the logic stages (inverters and buffers only, 8 cores):

| item | value |
|---|---|
| cells | 200 logic (49 each of inv_1, inv_2, buf_2, buf_4; 2 each of tiehi_1, tielo_1) + 84 tap_2, 82 fill_2, 58 fill_1, 27 decap_7 |
| rows, core | 14 rows, 59.8 x 57.1 um = 3416 um2 |
| utilisation | 65 % of the core by the logic cells (floorplan), 77 % with the taps |
| wire length, vias | 1989 um, 690 vias |
| detailed-router violations | 0 (detailed route 1.3-1.7 s) |
| DRC Magic / KLayout mr / KLayout lydrc | 0 / 0 / 0 |
| LVS | match: every cell compared with its schematic, then the top: 227 instances (tap and fill cells, which have no devices, flattened away), 215 nets |
| time | 17-18 s on a quiet machine (OpenROAD 1.6 s, extraction and DRC in parallel 15.6 s), 22-27 s under load |

Time added to CI: `make block` 17-27 s, the block tests 8-10 s of pytest wall time (`make test`
took 1 min 56 s to 3 min 21 s in this session with the block, depending on the load from other jobs).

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

### CCAL gates in the block (issue 10, item 5)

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
  their wires (pdngen cannot draw in-row rails anyway: `../shared/notes/sim-route-tools.md` section 5); the rails and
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
  clock phase (issue 11). With no Liberty, synthesis cannot map onto CCAL gates either: CCAL logic is written
  as a netlist. We ship no CCAL Liberty, so none has to survive OpenSTA.
- **Picture.** `build/reports/block_pclock.png` (the power-clock region zoomed; the whole block in
  `block.png`). A copy of the one from the run below: ![power-clock rows](docs/block_pclock.png)

Measured (`make block JOBS=4`, 8 cores shared with another CI run, load 4-10; 14 min 1 s wall: the cell
sign-off 227.9 s, then the block 611.5 s; `build/reports/block.md`): **PASS**. 779 netlist cells (767
CMOS as before + 12 CCAL, 2 of each gate), 2021 placed with 252 `tap_2`, 340 `decap_7`, 453 `fill_2`,
197 `fill_1` (8 of the fill cells placed by `obp_pc_place` in the region); 36 rows, core
148.1 x 146.9 um = 21756 um2, 65 % / 70 % utilisation; the power-clock region is the bottom two rows (R0 and FS),
x = 4.14-51.98 um, 12 gates and 4 met2 rails, VPC strap at x = 7.53 um and VPCB at 10.83 um, 8 via2;
13852 um of wire, 4870 vias, **0 detailed-router violations** (detailed route 55.5 s, the OpenROAD run
56.6 s, of which `obp_pc_place` 0.01 s and the PDN with `obp_pc_feed` 0.07 s); `check_power_grid`:
VPWR, VGND, VPC, VPCB all connected; power-clock check: no problem; **DRC Magic drc(full) / KLayout mr /
KLayout lydrc 0 / 0 / 0; LVS match** (extraction 236 s and the three DRC engines 554 s, in parallel).
An earlier run of the same block (`python -m obpcell.flows.block build --threads 4`, with a second
block run sharing the machine by mistake) took 847.8 s with the same verdicts and figures. The small
block with the six gates once (`python -m obpcell.flows.block build --small --threads 2`): 142 cells,
0 violations, 0 / 0 / 0, LVS match, 116 s.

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

ORFS: `make block-orfs` runs OpenROAD-flow-scripts on the platform with the same netlist less the CCAL
chain (`SYNTH_NETLIST_FILES` = `obpcell_block.cmos.v`, `flow/orfs/config.mk`; re-run on it with
`make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/orfs/config.mk WORK_HOME=$PWD/build/orfs NUM_CORES=4`: exit 0,
0 detailed-router violations, 281 s of tool time on the loaded machine, and ORFS's antenna report
"Found 1 net violations" (no diode cell; not looked into)). Measured on an earlier, smaller block:
21 s of tool time, 0 detailed-router violations, Magic and KLayout mr 0 errors on `6_final.gds`. Pitfall met: with 8 threads on a loaded
machine, global placement of this small block spun for 35-65 s (0.01 s with one thread), so
`block.tcl` places with one thread and routes with `JOBS`.

## Flip-flops in the block; gcd through ORFS (`make gcd`)

**Block.** `netlist.py` splices every flip-flop and latch of `CELLS` (`CellSpec.sequential`)
into the chains, twice each, in different chains: data inputs from chain nets (D the previous
net, SE/SI/DE earlier ones), Q drives the chain on; the clock (or latch enable) from port `clk`
through a root `clkbuf_4` and leaf `clkbuf_4`s of at most 8 sinks each (written in the
netlist, so no CTS or flop Liberty is needed); `RESET_B` from its own port `rst_reset_b`.
The block has 10 chains instead of 12, so that its area (and DRC and extraction time) stays
the same. `flow/block.tcl` fills with `BLOCK_FILL_CELLS` (decap_7, fill_2, fill_1) before
routing; ORFS's `FILL_CELLS` (fill_2, fill_1 only) come after routing, where decap_7's met1
straps shorted the wires above them (679 Magic met1.2 errors on gcd).

**gcd.** `make gcd` (part of `make test`) runs ORFS's gcd (`$FLOW_HOME/designs/src/gcd/gcd.v`,
read where it lies) twice in parallel at one clock: on `flow/platform/obpcell` with
`flow/gcd/config.mk` (ORFS's sky130hd gcd settings) and on the kit's sky130hd with ORFS's own
`designs/sky130hd/gcd/config.mk`, both with `flow/gcd/constraint.sdc` (ORFS's SDC, period from
`GCD_CLOCK_PERIOD`, default 4 ns). Then Magic, KLayout mr and KLayout lydrc on obpcell's
`6_final.gds`, and Icarus runs each routed netlist beside the RTL (`tests/cases/gcd_tb.v`:
24 operand pairs, handshake outputs compared every cycle, results against the bench's own
gcd); obpcell on `lib/obpcell.v`, the kit on its models. Report `build/reports/gcd.{md,json}`.
Platform additions: `LATCH_MAP_FILE` (`cells_latch.v`: both latch polarities on dlxtp_1),
`CTS_BUF_LIST = obpcell__clkbuf_4`, post-route fill without decap; `obpcell/flows/gcd/platform.py`
checks every cell and pin name in `config.mk` and the map against `CELLS`.

Measured with the committed 92-cell Liberty (`python -m obpcell.flows.gcd build --jobs 8` = `make gcd`, 289 s wall, 8 cores shared with a CCAL run; `build/reports/gcd.md`),
4 ns clock (ORFS's 1.1 ns closes on neither library; 3.5 ns failed on obpcell by 60 ps in the helper's
sweep): both route with 0 violations and pass the Icarus bench (24 operand pairs); obpcell's
`6_final.gds` DRC 0 / 0 / 0.

| figure | obpcell | sky130hd | obpcell / kit |
|---|---|---|---|
| cell area (um2, without fill and taps) | 6741.5 | 3299.4 | 2.04 |
| core area (um2) | 13505.5 | 5540.3 | 2.44 |
| worst setup slack (ns) | 0.098 | 0.365 | - |
| total power (mW) | 1.840 | 1.535 | 1.20 |
| ORFS run time (s, wall) | 81.1 | 132.0 | 0.61 |

## CCAL block B (issue 11, part A: netlist, place and route, sign-off, gate-level scan test)

`make blockb` (after `make cells`; in `make all` and in `make test`'s build line) builds block B: a scan
chain of our flops around a two-level array of CCAL gates, placed, routed and signed off with the routed-block
flow above. Reports: `build/reports/block_b.{md,json}`, `block_b.png`, `block_b_pclock.png` (the power-clock
rows) and `block_b_scan.{md,json}` (the gate-level scan test). Direct call:
`.venv/bin/python -m obpcell.flows.block.block_b build --threads 4`; only the Verilog:
`.venv/bin/python -m obpcell.flows.block.block_b --verilog out.v`.

**Netlist: written, not Yosys.** `obpcell/flows/block/block_b.py` holds the function once, as data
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

**Timing recipe** (from `../shared/notes/ccal-study.md` sec. 1, 6, 9, 10; the margins and energies measured on
the extracted block are part B's, the extracted simulation): CLK has the power clock's period, rises at
the VPC minimum (t mod T = 3T/4) and falls at the VPC peak (T/4). The rising edge launches: the launch flops
change the CCAL inputs in the hold half, where the study found launching cheapest (1.21-1.41 fJ per gate
per cycle at 125 kHz tt, against 7.42-9.19 fJ for inputs changing at the VPC peak; its section 6). The falling edge captures: the capture flops, clocked through the inverter,
take the level-2 outputs at the VPC peak, where they are full rail. All 16 gates sit on the same VPC/VPCB
pair (no phase alternation, which the study measured at ~2 pJ per stage). In scan mode (se=1) the chain
moves one flop per CLK period: launch flops on the rising edge, capture flops on the falling one, so the
launch7 -> capture0 hop has half a period.

**Place and route** (`obpcell/flows/block/run.py`, parametrised, not copied: `run_block(..., netlist=,
util_pct=, refuse_pc_problems=)` routes a handed-in netlist; the big block's call is unchanged). Floorplan at
50 % (the 16 flops are wide, 17.02 um each); `pclock.tcl` puts the 16 CCAL gates FIRM in the bottom three
rows (R0, FS, R0) with 7 fill cells in the gaps, draws one met2 rail per net per row (6 rails), a met3 strap
per net (VPC at x = 7.53 um, VPCB at x = 10.83 um) with 12 via2 and a block pin each on the bottom edge. The
CMOS cells (flops, clock buffer and inverter, scan-out buffer) are placed around them in the other rows and
in those rows beyond the region (`ck_launch` and `so_buf` in the third), with their met1 rails only.
**How the PDN and the router leave the VPC/VPCB tracks alone:** the existing mechanism (section "CCAL gates
in the block"): VPC and VPCB are special POWER nets (`add_global_connection ... -power`), in no voltage
domain, so `pdngen` neither draws nor removes their wires; `obp_pc_feed` draws the rails and straps after
`pdngen`, and global and detailed routing never route special nets and treat their wires as obstructions.
`obpcell/checks/power_clocks.py` re-reads OpenROAD's shapes after routing (no VPC/VPCB shape touching
VPWR, VGND or each other, every CCAL pin on a rail of its own net) and `check_power_grid` finds all four
nets connected.

Measured (`make blockb JOBS=4`, 8 cores shared with another helper's runs; 3 min 17.5 s wall, of which the
`cells` prerequisite 175.6 s and block B itself **21.1 s**; a second run 3 min 43.6 s, cells 201.5 s, block B
21.1 s, the same figures; `build/reports/block_b.md`): **PASS**.

| item | value |
|---|---|
| cells | 35 netlist cells (16 sdfxtp_1, 8 ccal_xor2_1, 8 ccal_nand2_1, clkbuf_4, inv_2, buf_1) + 39 tap_2, 84 decap_7, 29 fill_2, 19 fill_1 |
| rows, core | 13 rows, 56.58 x 53.04 um = 3001 um2 (die 64.97 x 64.85 um) |
| utilisation | 50 % floorplan target, 58.0 % final (with taps) |
| wire length, vias | 2506 um, 440 vias |
| detailed-router violations | **0** (detailed route 5.7 s; the OpenROAD run 6.0 s) |
| power clocks | 16 CCAL gates on 6 met2 rails, 2 met3 straps, 12 via2, 2 block pins; 0 problems; `check_power_grid` VPWR, VGND, VPC, VPCB connected |
| DRC Magic drc(full) / KLayout `sky130A_mr.drc` (feol+beol) / KLayout lydrc (FEOL on) | **0 / 0 / 0** |
| LVS (netgen, Magic extraction vs. the routed Verilog + hand-written schematics) | **match** ("Circuits match uniquely") |
| stages | scan test 0.09 s; lefcheck 0.17 s; OpenROAD 6.0 s; merge 0.03 s; DRC x3 14.4 s beside extraction 14.3 s; LVS 0.07 s; pictures 0.4 s |

**Gate-level scan test** (`obpcell/flows/block/scan_test.py`, Icarus Verilog with `lib/obpcell.v` and
`lib/obpcell_ccal.v`, run first by `make blockb`; 0.09-0.11 s; report `build/reports/block_b_scan.{md,json}`). The bench only drives and prints; Python compares
with `block_b.expected`. Per pattern (8 CLK periods of 8 us): se=1 and si = P[7] .. P[0] before the 8 rising
edges, so the launch flops end holding P; so (= capture7) is sampled before each falling edge, bit 7 first,
which reads out the previous capture while the next pattern goes in; **se goes low only around the 8th falling
edge**: the capture flops take the array while the launch flops (which only see rising edges, at se=1) keep the
shifted pattern; q0..q7 are read after it. A last pass flushes the final capture. **Exhaustive: all 256 launch
words** are captured and checked twice (at q0..q7 and again through the chain at so: 256 + 1 shift-outs),
then 12 functional-mode patterns (d = P, se=0 for a whole period: launch from D on the rising edge, capture
on the falling one; the last one also shifted out). Result: 256 + 257 + 12 checks, 0 mismatches.

**Bad input.** A netlist whose instance uses a cell the library lacks stops before any file is written or
tool run: `run_block` (and `block_b.run`, before the scan test) calls `netlist.check_masters`, which raises
`NetlistError: obpcell_block_b: the library has no cell sky130_fd_sc_hd__buf_1 (instances so_buf)`; the
command line prints it and exits 2. A CCAL gate in a row without power-clock tracks: `obp_pc_check` in
OpenROAD already stops the flow naming it (big-block test); block B's flow also turns any problem of
`power_clocks.check` after routing into a refusal (`refuse_pc_problems=True`): it stops before the merge with
`refused: 2 power-clock problems: instance ccal2_5 (obpcell__ccal_xor2_1) pin VPC at (19.320, 38.010,
28.980, 38.490) is on no VPC met2 rail (a row without power-clock tracks); instance ccal2_5 ... pin VPCB ...`
(the planted case of the tests).

Tests (`tests/test_block_b.py`, 17 tests, 11-15 s of pytest with the report present, most of it one extraction):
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

## Flip-flops and latches (issue 9)

**Cells** (`obpcell/cells/flops.py`, `Sequential` in `CellSpec`). Every storage node is driven by a
static complementary gate at all times: no transmission gate, no floating or ratioed node, so the
flops are made of the stages the logic set already signs off (a yield-first choice; it costs area).
18 cells in the library (9 and their `_hvt` twins)
pass the full row-cell sign-off in `make cells` (DRC x3 between
taps and in arrays, LVS against `schematics/`, LEF, pin access >= 2 points, kit XOR, redundancy, PNG).
Widths from the layout helper's `make cells` run: dfxtp_1 27 sites (2.53x the kit's area), dfrtp_1 33
(2.47x), dlxtp_1 17 (2.13x), sdfxtp_1 37 (2.64x), sdfxtp_2 38 (2.59x), edfxtp_1 38 (2.38x), edfxtp_2 39,
sedfxtp_1 50 (2.59x), sedfxtp_2 51 (2.55x). The internal net is `qs`, not `q`: SPICE does not tell `q`
from `Q`. A flop beside itself is wider than two tap columns allow (28 um); the array context draws
such a pair with the narrowest cells of the same edge kinds, which the platform can place. The met1
track search (`route.py`) became a bit-set search with pruning: the 74 earlier cells draw the same
shapes, and the 18 flops build in 27 s of CPU (sdfxtp_1 took 130 s, dfrtp_1 over 5 min before);
`tests/test_build_time.py` holds every cell to 15 s.

**Views and characterisation** (`obpcell/flows/characterize/sequential.py`). Verilog models with a
`specify` block (delay paths, zero-limit `$setup`/`$hold`/`$recovery`/`$removal`/`$width`), an Icarus
test of each model against its `Sequential`. A vector sequence per cell (load 0/1, hold, scan shift,
enable off, reset asserted and released, latch transparent and opaque) runs in ngspice on the R+C
netlist at tt, ss and ff and is compared sample by sample with Icarus running the same events on the
Verilog view; it runs after the constraint searches, the data of each cycle moving twice the cell's
largest measured setup (at that corner) before the edge, never less than 1.2 ns (a latch: 0.9 ns before
GATE falls), the clock high 1.2 ns as in the constraint benches (see the scan-enable flop below). Liberty `ff`/`latch` groups, CLK->Q tables (2 clock slews x 7 loads) with internal
power, clock-pin energy, leakage per state (settled: 3 us deck), setup/hold of D and recovery/removal
of RESET_B as 2 x 2 tables, SE/SI/DE one value each (at the slews where a static flop's constraint is
largest). Criterion: the constrained pin moves at an offset from the reference edge (CLK rising, GATE
falling); an offset passes when Q crosses 50 % once to the expected value with CLK->Q at most 1.10x
that at the largest offset (10 % push-out), or, for a hold-type check, when Q never crosses; a
bisection in 4 rounds of 3 offsets over -0.75..2.25 ns keeps the first passing offset (errs safe by
< 23.4 ps); a window below the range keeps the range's lower end (safe). Planted faults: a halved
setup table fails the re-simulation; sdfxtp_1 and sedfxtp_1 with D and SI swapped fail the function check; a cut
storage loop (dfxtp_1 qb and n2, dlxtp_1 qs) fails LVS. Yosys `dfflibmap` maps `$_DFF_P_`,
`$_DFF_PN0_`, `$_DFFE_PP_` and `$_DLATCH_P_` onto dfxtp_1, dfrtp_1, edfxtp_1 and dlxtp_1; it does not
use the scan flops (a mux in `next_state` is not recognised). OpenROAD `clock_tree_synthesis` builds a
clkbuf_4 tree on the Liberty (`tests/test_sequential.py`).

Measured in the fresh-clone `make test` of the session that brought the scan-enable flops in (`make char`
of all 92 cells x 3 corners: 5777 s wall on 8 cores shared with the block, gcd and the CCAL runs;
`build/reports/comparison.md`; the committed Liberty is that run's), tt, clock and data slew 50 ps, Q 10 fF,
the kit's cells from their SPICE netlists through the same benches (setup and hold: D, the worse sense):

| ours / kit | area | CLK->Q rise | CLK->Q fall | setup | hold (ps) | energy/clock, Q toggling | leakage |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 2.53x | 386 / 257 ps (1.50x) | 363 / 205 ps (1.77x) | 141 / 94 ps (1.50x) | 23 / -23 | 1.27x | 6.77x |
| dfrtp_1 | 2.47x | 491 / 257 ps (1.91x) | 387 / 249 ps (1.56x) | 188 / 94 ps (2.00x) | 23 / -23 | 1.39x | 6.77x |
| dlxtp_1 (GATE) | 2.12x | 378 / 275 ps (1.38x) | 261 / 201 ps (1.30x) | 281 / 164 ps (1.71x) | -117 / -23 | 1.31x | 9.15x |
| sdfxtp_1 | 2.64x | 385 / 256 ps (1.50x) | 372 / 205 ps (1.82x) | 281 / 141 ps (2.00x) | -117 / -47 | 1.28x | 6.61x |
| edfxtp_1 | 2.38x | 461 / 237 ps (1.95x) | 371 / 313 ps (1.19x) | 398 / 164 ps (2.43x) | -117 / -47 | 1.40x | 6.91x |
| sedfxtp_1 | 2.59x | 486 / 237 ps (2.06x) | 370 / 312 ps (1.19x) | 562 / 258 ps (2.18x) | -281 / -94 | 1.57x | 5.72x |

**Scan-enable flop (sedfxtp, held back until this fix).** At ss with hvt pull-ups the extracted
sedfxtp_2_hvt kept Q at 1 where its model loads 0 (cycle "D=0 DE=1 SE=0 SI=1 after 1": DE rises and
SE falls together, 1.2 ns before the edge). Reproduced with `make cells CELL=obpcell__sedfxtp_2_hvt`
and the function session alone; ngspice on the internal nodes (ss, hvt, times after the inputs moved):
deb falls at 39 ps, en rises at 368 ps (two 0.42 um hvt pfets in series), e falls at 510 ps, mb rises at
855 ps (its pull-up through SE's pfet alone, since SI = 1: 123 ps later than with SI = 0), data falls at
991 ps, n4 rises at 1215 ps, 15 ps after the clock edge, n1 at 1388 ps. The flop then half-captured:
n2 dipped to 0.95 V without crossing, n3 fell 563 ps after the edge and rose again when the clock fell (0.8 ns
high), before qs/qb could flip. No contention, no weak or floating node, no race at the qs feedback (en
does not depend on qs while DE is high): the cell is right and slow, a setup violation of the bench.
Its measured setup at ss hvt is up to 1.29-1.31 ns (D falling, 0.4 ns data edge), more than the
bench's fixed 1.2 ns. Two bench faults, fixed at their root:
- the function sequence gave every flop 1.2 ns of data before the edge and 0.8 ns of clock high,
  picked by hand. It now runs after the constraint searches and gives each cell at each corner
  twice its largest measured setup (`function_lead_ns`; the lead is in the report,
  `sequential_fn_lead_ns`), never less than before; the clock high is the constraint benches' 1.2 ns.
  Why twice: the tables hold one pin moving with one side vector at the 10 % push-out boundary, the
  sequence moves every data pin at once at every side vector and wants Q settled (the SI = 1 case
  above reaches the core 123 ps later than SI = 0, the side value of DE's table; with D falling Q's
  delay is still 1.2 % above settled at 1.5 ns, 0.3 % at 1.75 ns, against a 1.29 ns boundary). With the
  former fixed bench the cycle above still fails (a test);
- the setup search's reference (its largest offset, 1.25 ns) was not settled for this cell: at ss hvt
  Q's delay is 716-718 ps from a 1.75 ns offset on, 914 ps at 1.25 ns with a 0.4 ns D fall, so the 10 %
  push-out was measured against a pushed-out reference and the table came out 50 ps low. The range is now
  -0.75..2.25 ns (the resolution 23.4 ps; every flop's tables move by up to a step).
The clock arc's data (1.0 ns before its edges) is not quite settled for this cell at ss hvt either: SI
falling 1.0 ns before the edge gives CLK->Q fall 728 ps against 716 ps settled (1.6 %); left as is.

`make char-cell CELL="obpcell__sedfxtp_1 obpcell__sedfxtp_2 obpcell__sedfxtp_1_hvt obpcell__sedfxtp_2_hvt" JOBS=4`
(`build/char/partial/report.json` and `comparison.md`; 747 s with 4 workers, 1297 s for the same run
with the machine loaded to 20, 1081 s with the pulse widths and input energies below, the figures here
unchanged): the function check passes at tt, ss and ff, the re-simulation is within
tolerance (CLK->Q within 2.1 %, the setup boundary inside its margin, 24 of 24); OpenSTA reads each partial
Liberty, and the committed Liberty of each corner with these four cells appended, without a warning, and
Yosys `dfflibmap` on the merged tt file takes the same four direct matches as on the committed one
(dfxtp_1, dfrtp_1, edfxtp_1, dlxtp_1; the scan-enable flop is not one). Function-sequence leads
(`sequential_fn_lead_ns`): tt 1.31 ns (sedfxtp_1, _2), 1.64 / 1.59 ns (_1_hvt / _2_hvt); ss 1.92 / 1.88 ns
and 2.63 / 2.58 ns; ff 1.2 ns (the floor) for all four. Figures (clock slew
50 ps, Q 10 fF for CLK->Q; D's setup and hold at clock and data slew 50 ps; DE, SE, SI one value each;
every cell and corner in the report's `sequential`):

| cell | corner | CLK->Q rise / fall ps | setup D rise / fall ps | hold D rise / fall ps | setup DE / SE / SI (worst sense) ps | leakage nW |
|---|---|---|---|---|---|---|
| sedfxtp_1 | tt | 486 / 370 | 445 / 563 | -281 / -398 | 586 / 516 / 516 | 0.537 |
| sedfxtp_1 | ss | 762 / 598 | 703 / 844 | -445 / -609 | 938 / 703 / 703 | 3.24 |
| sedfxtp_1 | ff | 353 / 256 | 305 / 398 | -188 / -281 | 398 / 375 / 375 | 0.187 |
| sedfxtp_2 | tt | 484 / 383 | 445 / 563 | -281 / -398 | 586 / 516 / 516 | 0.793 |
| sedfxtp_1_hvt | tt | 566 / 415 | 492 / 680 | -305 / -492 | 703 / 609 / 633 | 0.117 |
| sedfxtp_1_hvt | ss | 942 / 721 | 867 / 1172 | -563 / -750 | 1242 / 984 / 984 | 0.101 |
| sedfxtp_2_hvt | ss | 937 / 759 | 867 / 1148 | -563 / -750 | 1242 / 984 / 984 | 0.105 |

(hold -750 ps: the search range's lower end, a safe bound.) Against the kit, the same run, tt, 50 ps, 10 fF:

| ours / kit | area | CLK->Q rise | CLK->Q fall | setup | hold (ps) | energy/clock, Q toggling | leakage |
|---|---|---|---|---|---|---|---|
| sedfxtp_1 | 93.8 / 36.3 um2 (2.59x) | 486 / 237 ps (2.06x) | 371 / 312 ps (1.19x) | 562 / 258 ps (2.18x) | -281 / -94 | 79.5 / 50.7 fJ (1.57x) | 0.537 / 0.094 nW (5.72x) |

All 18 flops and latches pass the new function sequence at tt, ss and ff both with the floor lead and
with twice it (a scratch run of `SeqFunctionProcedure` against `lib/obpcell.v`, 162 s), so the full
run's function check is not expected to stop on the cells already in the Liberty.

The block picks the four up with the other flops (`netlist.py` enumerates `CellSpec.sequential`): `make
block JOBS=4` in this worktree, 776 cells (each sedfxtp twice), 0 detailed-router violations, DRC 0 / 0 / 0,
LVS match, 808 s; `make cells` of all 92 cells passes (214 s, 4 workers).

The scan-enable flop is the slowest of the set: its data path is five stages before the core (DE ->
deb -> en -> e -> mb -> data -> n4), the two aoi22 pull-ups at 0.42 um with two pfets in series; widening
them or folding the enable and scan muxes into one stage is the way to a shorter setup.

The `_hvt` flops leak 0.14-0.20x the standard ones at tt (dfxtp_1_hvt 0.072 nW) and are 12-16 % slower
CLK->Q. **The CLK->Q target (1.2x the kit) is not met (1.2-1.95x)**: the static core has three gates
from CLK to qb, all at the narrowest devices. Bench timings found too short at ss with hvt pull-ups and
0.4 ns clock edges, and lengthened: the preload clock pulse (0.6 -> 1.2 ns), the reference pulse
(0.6 -> 1.2 ns) and the clear arc's start (3 -> 5 ns). The re-simulation (2 ps fixed steps) requires
the setup boundary within 10 % (at least two search steps) of the table: a copy that far below fails,
one that far above passes (at the table value itself dfrtp_1 at ff failed by a hair).

**Min pulse width and data-pin internal power.** The clock pin (a latch's GATE) has a
`min_pulse_width` timing group (rise_constraint: the high pulse, fall_constraint: the low one; a latch
the high one only), one value each at the fast clock edge: the same search and 10 % push-out criterion
as the setup, over widths 0.1..2.2 ns (`pulse_checks`): high, a capturing pulse of that width; low, the
clock falling that long before a capturing edge whose data was set while it was high. Every run then
checks that no bench's own clock is narrower than the measured widths (`bench_pulse_problems`: the
benches' narrowest high 1.2 ns, low 1.3 ns between the clock arc's edges; a run stops otherwise). Measured
for the 18 flops and latches (the same searches alone, `make cells` of the 18, then `first_round` and
`refine` of the pulse checks at every corner): high 100-510 ps (dlxtp_1 at ff, the range's lower end, a
safe bound, .. sedfxtp_2_hvt at ss),
low 215-707 ps (dfxtp_1 at ff .. dfrtp_1_hvt at ss, the closest to the benches: 1.84x under the clock
arc's 1.3 ns); sedfxtp_1 at tt 248 / 297 ps. Each input but the clock has an `internal_power` group
(scalar rise and fall): the supply energy of the pin toggling alone and back with the clock low
(`PinPowerProcedure`, its own session with the tables' fine steps, within 0.002 fJ of a 1 ps fixed step);
a pin that only couples to VPWR gives a negative rise and a positive fall (sedfxtp_1 at tt: D -1.46 /
+2.24 fJ; SI, which moves the scan mux and n4/n1 with SE high, +24.2 / +29.8 fJ). Both in the
`make char-cell` run of the four scan-enable flops above (1081 s, 4 workers; OpenSTA reads the merged
Liberty of all 92 cells at each corner, `report_checks` and `report_power` on the netlist of every cell
with no problem).

Not done yet: the full-library sequential figures in this README, constraint tables for SE/SI/DE (one
value each: a 2 x 2 table per sense would take four times their searches), an LVS of the routed gcd.

## Power-clock generator (2N2P)

`python -m obpcell.flows.ccal.pcg build --jobs 4` (module `obpcell/flows/ccal/pcg.py`, report
`obpcell/flows/ccal/pcg_report.py`) writes `build/reports/pcg.{md,json}`: the synchronous 2N2P power-clock
generator of `000_75c3545eebc37e79.txt` (Sec. II-C, Fig. 3-4, Eq. 4; its reference [51]), simulation only.
Two kit pfets (`sky130_fd_pr__pfet_01v8`) clamp VPC and VPCB to the generator's DC supply, two kit nfets
(`sky130_fd_pr__nfet_01v8`) clamp them to ground; an ideal inductor L between VPC and VPCB and a tank
capacitor C_E from each to ground resonate at Eq. 4, f0 = 1/(2 pi sqrt(L C/2)), C being everything on one
node. Four time-base pulses (ideal PWL, 1 ns edges, 100 ohm in series) turn each switch on for 8 % of the
period around an extreme of its node: P1 (VPC to supply) with N2 (VPCB to ground) centred on T/4, N1 with P2
on 3T/4. So VPC = VDD/2 + VDD/2 sin(2 pi f t), VPCB its complement, peaks at T/4 and 3T/4 as the CCAL
benches assume, locked to the time base; VDD is the corner's (1.80 V tt, 1.60 V ss, 1.95 V ff).

**Inductor.** With C_E in the hundreds of fF, Eq. 4 asks for inductors of several henries: 101.3 H at
50 kHz, 16.2 H at 125 kHz, 4.05 H at 250 kHz for C_E = 200 fF (the reference's choice, Sec. V). That is
acceptable only for an ideal simulation element: real inductors of several henries are large wound parts
whose series resistance and self-capacitance are not modelled here, and nothing in the library depends on
one. L is
taken from Eq. 4 with C = C_E + load, then recalibrated by measurement with the load attached: a
free-ringing run (switches held off) gives the natural frequency, 49.957 kHz for 50 kHz at tt with the
Eq. 4 value (the switches' junctions add about 0.2 % to C), and L is recomputed from the capacitance that
implies (a second free ring is then within 0.1 % of the target). A second, driven step trims L so that VPC
peaks on the centre of its clamp: while a switch holds its node at the rail the tank stops swinging, so a
tank tuned exactly to f lags its clamps (peak at 0.27 T with 10 % pulses) and the clamps then push against the
inductor current. The trim lowers L by 0.8 % (95.51 H instead of 96.33 H at 50 kHz, 10 fF) and puts the
peak at 0.2502 T.

**Lock** (`LockTolerance` in `pcg.py`): the measured frequency of VPC (mean period of its mid-rail rising
crossings over the settled window) within 0.5 % of the target with exactly one crossing per period, both
outputs' extremes within 5 % of VDD of the rails, THD of each (ngspice `fourier`, 10 harmonics) at most
3 %, |VPC + VPCB - VDD| at most 5 % of VDD at every settled time step, and a stationary DC energy per period
(every period of the measured window within 0.05 fJ or 1 % of the last). Anything else raises
`PcgLockError` naming the parameter set (f, corner, C_E, load, L, switch sizes, pulse width) and every
measured figure that failed; the report then writes "not locked" and no energy figure for it.

Measured (this session, `python -m obpcell.flows.ccal.pcg build --jobs 4`), C_E = 200 fF, 10 fF per node
standing for a CCAL gate whose 10 fF output follows VPC while it evaluates, energies per power-clock period:

| f | corner | L Eq. 4 / free ring / trimmed (H) | f error | VPC min/max (V) | THD % | max abs(VPC+VPCB-VDD) | DC energy, 10 fF / no load | time base via 4 x buf_1 |
|---|---|---|---|---|---|---|---|---|
| 50 kHz | tt | 96.5 / 96.33 / 95.51 | -0.0005 % | -0.005 / 1.807 | 1.39 | 3.0 mV | 0.098 / 0.094 fJ | 131.1 fJ |
| 125 kHz | tt | 15.44 / 15.41 / 15.28 | -0.0007 % | -0.005 / 1.807 | 1.38 | 2.9 mV | 0.032 / 0.033 fJ | 113.8 fJ |
| 250 kHz | tt | 3.860 / 3.853 / 3.821 | -0.0005 % | -0.005 / 1.806 | 1.37 | 2.6 mV | 0.019 / 0.018 fJ | 108.0 fJ |
| 50 kHz | ss_100C_1v60 | 96.5 / 96.32 / 95.50 | -0.0005 % | -0.005 / 1.606 | 1.40 | 2.4 mV | 0.173 / 0.174 fJ | 254.8 fJ |
| 125 kHz | ss_100C_1v60 | 15.44 / 15.41 / 15.28 | -0.0005 % | -0.004 / 1.606 | 1.38 | 2.3 mV | 0.071 / 0.070 fJ | 151.5 fJ |
| 250 kHz | ss_100C_1v60 | 3.860 / 3.853 / 3.821 | -0.0005 % | -0.004 / 1.606 | 1.36 | 2.1 mV | 0.043 / 0.041 fJ | 117.1 fJ |
| 50 kHz | ff_n40C_1v95 | 96.5 / 96.34 / 95.53 | -0.0005 % | -0.005 / 1.958 | 1.39 | 3.8 mV | 0.114 / 0.114 fJ | 125.2 fJ |
| 125 kHz | ff_n40C_1v95 | 15.44 / 15.41 / 15.28 | -0.0005 % | -0.005 / 1.958 | 1.38 | 3.6 mV | 0.038 / 0.038 fJ | 121.3 fJ |
| 250 kHz | ff_n40C_1v95 | 3.860 / 3.854 / 3.822 | -0.0005 % | -0.005 / 1.957 | 1.37 | 3.4 mV | 0.013 / 0.013 fJ | 119.9 fJ |

VPCB mirrors VPC to the millivolt (same extremes and THD). The generator reaches a stationary energy 4-6
periods after a `uic` start (`settle_time_s`). The frequency error is the resolution of a T/1000 step: the
clamps force the time base's frequency; what a wrong tank does instead is shown below. Step check in the
report: the 50 kHz generators with the maximum step T/4000 instead of T/1000 give 0.0969 fJ instead of
0.0979 fJ (tt) and 0.1730 fJ instead of 0.1728 fJ (ss), L within 0.002 % (the report fails if a DC energy
moves by more than 0.05 fJ).

**Switch sizes and pulse width** were chosen by the sweep in the report (50 kHz, the longest period and so
the most leakage per period, tt and ss, no load; every point also run with L 1 % low and 1 % high): among the
points that lock at both corners, also detuned, the lowest worst-corner DC energy, and within 0.1 fJ of it
the cheapest time base. Pick: W_n/W_p = 0.42/0.84 um, **L = 0.5 um**, pulse 8 % of T. What the sweep shows:
* Minimum-length switches leak: W 0.42/0.84 um, L 0.15 um costs 4.0-4.2 fJ per period at tt and 28-30 fJ at
  ss 100 C (50 kHz), 40-170 times the 0.5 um switches (0.094 fJ tt, 0.174 fJ ss), whose time base costs only
  5-13 % more. Wider switches (0.84/1.68) save up to 0.05 fJ but cost 18-23 fJ more time base and lose lock
  at L -1 % (THD).
* Narrow pulses (2 %, 5 % of T) give the lowest THD but no tolerance at all: with L 1 % off the outputs
  overshoot the rails by 0.1-0.2 V and never settle. In an ideal tank nothing damps an inductor-current
  error except the tank's own losses; a clamp only resets the voltage, and a wider clamp removes part of
  the error each half period. 10 % pulses push THD past 3 % at L -1 %.
* Even at the pick, 1 % of detuning multiplies the generator's DC energy by 6-21 (0.094 -> 2.00 / 1.12 fJ
  at tt, 0.174 -> 1.70 / 0.97 fJ at ss, L -1 % / +1 %). The generator is only as good as the load it was
  calibrated with: 1 % of L is 2 fF on a 210 fF node. `design(..., load_lines=...)` calibrates with the
  real gate netlists attached instead of a capacitor.

**Time base.** The ideal PWL sources deliver 0.02-0.06 fJ per period (their 1 ns ramps charge the gates
almost adiabatically). Our own CMOS drivers would not: if each of the four signals came from an
`obpcell__buf_1`, a period costs the switch gate charge from the buffer's supply at its 0 -> VDD edge
(measured in the same run by a current-integrating probe: 3.94 fC per pfet, 2.57 fC per nfet at tt; 23.4 fJ
for four), the buffer's internal energy for one rising and one falling output (Liberty `internal_power` of
`lib/obpcell__<corner>.lib` at 0.1 ns input slew and the gate's Q/VDD as load: 78.8 fJ for four at tt) and
four buffers' `cell_leakage_power` over one period (28.9 fJ at 50 kHz tt, 172 fJ at 50 kHz ss): 108-255 fJ
per period in all, three orders of magnitude more than the generator's DC energy and 80-180 times a CCAL
gate's energy (1.25-1.5 fJ at tt, `../shared/notes/ccal-study.md`). Whatever the time base, it is shared by every
gate on the generator. The reference's "PCG integrated" figures do not say whether they count it.

**Bad input** (planted in the report at 125 kHz tt with the 10 fF load): L x4 (tank at f/2) and L/4 (tank
at 2f), given without calibration, are both reported as not locked with what was measured (more than one
mid-rail crossing per period, 382 kHz for L/4, swings -0.15..1.95 V and -0.45..2.30 V, THD 34 % and 181 %,
VPC + VPCB off VDD by 0.68 and 0.95 V); C_E = 1 fF and 5 fF, calibrated as `design` does, are refused on
THD (4.36 % and 3.79 %: a node of a few fF cannot hold a clean sinusoid against the 2.6-3.9 fC each switch
gate edge couples in; 20 fF already locks). None of them gets an energy figure.

**API** (for the CCAL gate benches):
`PcgDesign` (frozen: f_hz, corner, c_e_f, load_f, l_h, vdd, wn_um, wp_um, l_um, pulse_frac, the Eq. 4 and
free-ring L and the frequencies measured with them, settle_periods);
`design(f_hz, corner, load_f, c_e_f=200e-15) -> PcgDesign` (calibrates; raises `PcgLockError`);
`spice_lines(d, vpc="vpc", vpcb="vpcb", supply="vpcg")` (the supply source `V<supply>`, switches, L, C_E,
time base; element and internal node names carry the VPC node's name; no .lib/.temp/.tran: run it with
`uic`); `settle_time_s(d)`; `dc_energy_expr(supply)` (`-v(vpcg)*i(Vvpcg)`, to integrate over whole
periods; windows starting at kT or kT + T/2 never cut a clamp); `timebase_energy_expr(vpc)` (the ideal
time-base sources' power).

Run time of the report: 151 s wall with 4 jobs while the machine carried a load of 9-15 on its 8 cores
(6 min 8 s of CPU: 24 sweep points with two detuned runs each, 18 calibrated generators, the two step-check
generators, 4 bad inputs; every ngspice session in its own folder under `build/pcg`, which is emptied
first). The report exits non-zero unless every generator locks, both bad inputs are refused, the step check
holds and the sweep's pick is the code's default sizing. Tests: `tests/test_pcg.py` (10 tests,
14 s with `-n 4`): Eq. 4 against a hand computation; lock at 50, 125 and 250 kHz from real simulations; a
caller-style bench built from `spice_lines` with its own node names shows VPC at VDD and VPCB at 0 at T/4,
the reverse at 3T/4, VPC + VPCB = VDD; the planted L x4 raises, names its parameters and what was measured,
and its report row and line carry no energy; `design` with C_E = 1 fF raises; the sizing pick skips a
point that loses lock when detuned and breaks ties on the time base; `lock_problems` fails on each planted bad figure; the
time-base estimate against the Liberty text. Swapping the two clamp pairs of the time base fails four of them.

## CCAL simulation

`make ccal` (after `make cells`; part of `make test`) runs `python -m obpcell.flows.ccal build build --jobs N
--ccal-source extracted` (`obpcell/flows/ccal/run.py`; benches `bench.py`, metrics `energy.py`, planted faults `faults.py`, the
published figures `published.py`) writes `build/reports/ccal.{md,json}`; exit 1 if any check fails.

**What runs.** The six CCAL gates (`obpcell__ccal_{inv,buf,nand2,nor2,xor2,xnor2}_1`), a 4-stage chain
nand2 -> xor2 -> nor2 -> inv on one VPC/VPCB pair (stage k reads stage k-1 and a primary input; 10 fF on
every stage output), and the static references on DC: `sky130_fd_sc_hd` inv_1, nand2_1, nor2_1, xor2_1
extracted by Magic (R+C, the project's `magic_ext` wrapper) from the kit's GDS into `build/ccal/kit/` (a
reference point only; nothing of theirs is written anywhere else), and our `obpcell__{inv,nand2,nor2,xor2}_1`
(the R+C netlists of `make cells` if they are newer than its GDS, else these four built and extracted into
`build/ccal/cmos/` the same way). Corners tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (models, temperature
and supply: the clocks swing 0..V, VPB = VPWR = V), 50, 125 and 250 kHz, 10 fF loads. Each CCAL DUT has its
own 2N2P generator (`pcg.py`, section above) calibrated with that DUT attached, anew on every run (nothing
is cached), and one generator runs with nothing on it. Each DUT's generator is calibrated from scratch
(Eq. 4, free ring, trim) at one point, tt 50 kHz; at the other eight corner and frequency points it keeps
that C_E and starts from that inductor carried by Eq. 4 (L x (50 kHz / f)^2, `pcg.scaled_l_h`): the full
driven run first, which is the design's measurement if VPC already peaks within `pcg.PHASE_TOL` (0.002 T)
of T/4, the same stop as the trim's; otherwise the trim from there and a new driven run; the ladder from
scratch if that does not lock (`tests/test_pcg.py` checks that the warm start at 250 kHz ends within
0.5 % of the full calibration's L and trims a planted 3 % error back). At the reference point the tank
starts at the reference's 200 fF and climbs a ladder (200, 400, 800, 1600 fF) until the generator locks with its DUT: the two-level XNOR2 bent
the 200 fF sine to a THD of 3.1 % (limit 3 %) and the 4-stage chain to 7-8 % with an overshoot; C_E is a
design parameter of the generator, sized for its load as L is; from 800 fF on, the lock run is twice as
long (a larger tank settles more slowly). Each generator's C_E is in the report; a generator that does not lock (`PcgLockError`) is listed in the report, no generator energy is written
from it, and its DUT runs on ideal sinusoids (`SIN(V/2 +-V/2 f)`). One ngspice session per DUT, corner and
frequency (the generator's energies need its tight tolerances, `pcg.SPICE_OPTIONS`: a deck of all DUTs at
those tolerances had not finished after 7 minutes, one DUT takes 4-25 s), one per corner and frequency for
the eight static references, the step check, and two candidate screens; all in one pool, a corner and
frequency's sessions starting as soon as its generators are calibrated.

**Phase.** VPC = V/2 + V/2 sin(wt): evaluation half [0, T/2] (VPC > VPCB), peak at T/4, hold half
[T/2, T]. Inputs change once per period at 3T/4, the VPC minimum in the middle of the hold half: that is
where a flop clocked at the VPC minimum launches, the study (`../shared/notes/ccal-study.md`, section 6)
measured it the cheapest launch phase (in the evaluation half 3-6x, at the peak as much as static CMOS),
and it puts the charge sharing of a changing input inside the hold check. 1 ns edges behind 100 ohm, the
second input 0.5 ns after the first. Sequences: a de Bruijn sequence of the 2^n input vectors, so one
cyclic pass holds each of the 2^(2n) old -> new transitions once (1-input DUTs repeat theirs 4 times in the
16 measured periods; their per-transition energy is the mean of the repeats, which agree within 0.007 fJ).

**Pass marks** (every stage output, every measured period, corner supply V): at the VPC peak VOH >= V - 0.1
and VOL <= 0.1 V; through the whole hold half, inputs changing in it, a 1 >= V/2 + 0.15 V and a 0 <=
V/2 - 0.15 V. Required at tt, ss and ff, all three frequencies. Static CMOS: the same marks on its settled
output. Energy: E = integral of V_P I_P over one period from the input edge (Eq. 5 of
`000_75c3545eebc37e79.txt`), (a) through the gate's VPC and VPCB pins (0 V ammeters), (b) "PCG integrated":
the DC energy of the gate's own generator plus its four time-base sources, and (b) minus the generator
alone; static CMOS: its DC supply. Emin, Emax, Eavg, NED = (Emax - Emin)/Emax, NSD = sigma/Eavg over the
2^(2n) transitions (Eq. 2-3). Per-period energies are negative where the load returns charge to a clock;
over the closed de Bruijn loop Eavg is the dissipation, and NED can exceed 1.

**The gates simulated are the drawn ones**: the Magic R+C netlists of `make cells`
(`build/cells/ext/rc/obpcell__ccal_*.spice`; the report names each file and the tests check that they are the
extracted ones), ports from their schematics, functions from the cell descriptions. Topology and sizes are in
"CCAL gates" above. This bench was first run on hand-written stand-ins (`tests/cases/ccal_*.spice`, still
runnable with `--ccal-source cases`: candidate A of the study, n 0.42, p 0.84, L 0.15 um), and two of its
findings went into the layouts:
* **Every pfet is `pfet_01v8_hvt`.** With svt pfets the held 1 follows VPC down in subthreshold at 100 C and
  the inverter keeps 0.149 V, the NAND2 0.110 V of margin at ss_100C_1v60, 50 kHz (candidate screen below;
  the buffer 0.070 V in a first trial); with hvt pfets 0.278 / 0.242 V, and the ss energy drops from 2.75 to
  1.13-1.15 fJ (inverter, leakage). The cells need one hvtp band over their pfets, as our `_hvt` flavour has.
* **XOR2 / XNOR2: each level its own M1/M2** (`a2ls`, as drawn; `a2ltg`, the same with a clocked output
  transmission gate, keeps more margin but is not drawn); the two-level complex gate with one M1/M2 does not
  hold. Screen on the stand-ins at 50 kHz (the longest hold), ideal clocks, worst margin V / Eavg fJ:

| candidate | XOR2 ss | XOR2 tt | XNOR2 ss | XNOR2 tt |
|---|---|---|---|---|
| `a2l`: nor2 (nand2) -> aoi21 (oai21), the CMOS structure, one M1/M2 for both levels | 0.098 FAIL / 1.69 | 0.066 FAIL / 2.21 | 0.072 FAIL / 1.67 | 0.084 FAIL / 2.19 |
| `ainv`: inverters make Ab, Bb, then one complex gate, one M1/M2 | 0.042 FAIL / 2.03 | 0.012 FAIL / 2.63 | 0.075 FAIL / 1.98 | 0.092 FAIL / 2.56 |
| `a2ls`: as a2l, each level its own M1/M2 | 0.211 / 1.74 | 0.198 / 2.29 | 0.181 / 1.64 | 0.206 / 2.16 |
| **`a2ltg`**: a2ls, plus a clocked transmission gate (nfet gate VPC, pfet gate VPCB) from the second level to Y | **0.283** / 2.01 | **0.314** / 2.59 | **0.277** / 1.91 | **0.318** / 2.49 |
| `c2`: each level a split-level core on VPC/VPCB behind a clocked transmission gate (study C2) | 0.268 / 2.69 | 0.297 / 2.96 | 0.253 / 2.44 | 0.307 / 2.62 |

  With one M1/M2 for both levels the first level's small output node shares charge with VP/VN when the inputs
  change in the hold half (XOR2 `a2l` at tt: a held 0 rises to 0.83 V, 0.07 V from mid-rail). A
  transmission gate that is off through the whole hold half isolates Y from everything behind it. `a2ltg` has 16 transistors: nor2 (nand2) with
  M1/M2, aoi21 (oai21) with its own M1b/M2b on VP2/VN2, TN/TP to Y (`tests/cases/ccal_xor2_1.spice`). VP (M1's
  drain) is the node the fault test cuts.

**Measured** (`make ccal` inside a fresh-clone `CI=true bash .ci/run` of this session, 8 cores shared with
the characterisation, the block and gcd; `build/reports/ccal.{md,json}`): the drawn gates' R+C netlists,
each on its own 2N2P generator, which locked with every DUT at every corner and frequency (C_E 200 fF for
inv, nand2, nor2, xor2; 400 fF for buf and xnor2; 800 fF for the chain). Every gate and the chain pass
every mark at every corner and frequency; the eight static references too. Worst margin to mid-rail
through the hold half (V):

| gate | tt 50k | tt 125k | tt 250k | ss 50k | ss 125k | ss 250k | ff 50k | ff 125k | ff 250k |
|---|---|---|---|---|---|---|---|---|---|
| `obpcell__ccal_inv_1` | 0.259 | 0.271 | 0.282 | 0.226 | 0.239 | 0.250 | 0.285 | 0.298 | 0.309 |
| `obpcell__ccal_buf_1` | 0.284 | 0.299 | 0.310 | 0.254 | 0.271 | 0.285 | 0.304 | 0.316 | 0.326 |
| `obpcell__ccal_nand2_1` | 0.227 | 0.236 | 0.244 | 0.200 | 0.210 | 0.219 | 0.247 | 0.256 | 0.265 |
| `obpcell__ccal_nor2_1` | 0.205 | 0.212 | 0.219 | 0.183 | 0.192 | 0.199 | 0.220 | 0.226 | 0.233 |
| `obpcell__ccal_xor2_1` | 0.189 | 0.199 | 0.207 | 0.196 | 0.206 | 0.215 | 0.192 | 0.201 | 0.207 |
| `obpcell__ccal_xnor2_1` | 0.240 | 0.250 | 0.259 | 0.229 | 0.242 | 0.255 | 0.254 | 0.262 | 0.269 |
| `obpcell__ccal_nand2_1 -> obpcell__ccal_xor2_1 -> obpcell__ccal_nor2_1 -> obpcell__ccal_inv_1` | 0.220 | 0.236 | 0.248 | 0.199 | 0.217 | 0.231 | 0.233 | 0.246 | 0.257 |

Full rail at the peak everywhere (1.80/0.00 V tt, 1.60/0.00 V ss, 1.95/0.00 V ff). Held levels are not full
rail: the lowest held 1 / highest held 0 over all corners and frequencies are inv 1.086 / 0.690, buf
1.081 / 0.671, nand2 1.033 / 0.728, nor2 1.060 / 0.755, xor2 1.034 / 0.783, xnor2 1.050 / 0.721 V (the
marks are relative to the corner's V/2: 0.8 V at ss, 0.975 V at ff). The smallest margin is nor2's
0.183 V (ss, 50 kHz). On the hand-written stand-ins the chain with only its fanout as load on the inner
stages (no 10 fF) failed (stage 3 margin 0.10 V at tt, 0.14 V at ss, 50 kHz): a gate driving a few fF of
gate input alone needs the output transmission gate of `a2ltg` or a wire load; not a pass mark here.

Energy per transition, Eavg in fJ: (a) gate pins / (b) PCG integrated [NED / NSD of (a)]; static: DC supply.

tt_025C_1v80:

| DUT | 50 kHz | 125 kHz | 250 kHz |
|---|---|---|---|
| `ccal inv_1` | 1.68 / 2.46 [1.47 / 3.97] | 1.85 / 2.55 [1.45 / 3.79] | 2.00 / 2.69 [1.44 / 3.65] |
| `ccal buf_1` | 2.17 / 2.89 [0.98 / 1.48] | 2.41 / 3.09 [0.99 / 1.46] | 2.62 / 3.32 [0.99 / 1.43] |
| `ccal nand2_1` | 1.51 / 2.34 [1.52 / 4.38] | 1.65 / 2.38 [1.50 / 4.22] | 1.78 / 2.50 [1.48 / 4.07] |
| `ccal nor2_1` | 1.49 / 2.35 [1.49 / 4.53] | 1.65 / 2.41 [1.47 / 4.31] | 1.79 / 2.53 [1.45 / 4.14] |
| `ccal xor2_1` | 2.40 / 3.68 [1.47 / 2.69] | 2.65 / 3.88 [1.45 / 2.56] | 2.87 / 4.00 [1.43 / 2.47] |
| `ccal xnor2_1` | 2.52 / 3.15 [1.46 / 2.54] | 2.78 / 3.37 [1.43 / 2.44] | 3.00 / 3.61 [1.42 / 2.36] |
| `ccal nand2_1 -> ccal xor2_1 -> ccal nor2_1 -> ccal inv_1` | 7.19 / 9.57 [1.46 / 1.69] | 7.96 / 10.54 [1.43 / 1.62] | 8.66 / 11.35 [1.41 / 1.57] |
| `sky130_fd_sc_hd__inv_1` | 9.93 [1.02 / 1.76] | 9.87 [1.02 / 1.77] | 9.84 [1.02 / 1.78] |
| `obpcell__inv_1` | 15.81 [1.00 / 1.04] | 12.74 [1.00 / 1.40] | 11.71 [1.00 / 1.57] |
| `sky130_fd_sc_hd__nand2_1` | 10.87 [1.09 / 1.75] | 10.79 [1.10 / 1.77] | 10.75 [1.10 / 1.77] |
| `obpcell__nand2_1` | 16.45 [1.09 / 1.15] | 13.36 [1.09 / 1.44] | 12.32 [1.09 / 1.60] |
| `sky130_fd_sc_hd__nor2_1` | 9.00 [1.07 / 1.89] | 8.92 [1.08 / 1.91] | 8.89 [1.08 / 1.91] |
| `obpcell__nor2_1` | 15.28 [1.11 / 1.23] | 12.83 [1.11 / 1.49] | 12.00 [1.11 / 1.62] |
| `sky130_fd_sc_hd__xor2_1` | 22.49 [1.01 / 0.95] | 22.33 [1.02 / 0.96] | 22.24 [1.02 / 0.96] |
| `obpcell__xor2_1` | 37.21 [0.97 / 0.60] | 32.06 [0.99 / 0.76] | 30.32 [0.99 / 0.83] |

ss_100C_1v60:

| DUT | 50 kHz | 125 kHz | 250 kHz |
|---|---|---|---|
| `ccal inv_1` | 1.26 / 1.96 [1.47 / 4.00] | 1.45 / 2.04 [1.44 / 3.70] | 1.61 / 2.17 [1.42 / 3.50] |
| `ccal buf_1` | 1.59 / 2.27 [0.99 / 1.57] | 1.86 / 2.47 [0.98 / 1.49] | 2.08 / 2.70 [0.98 / 1.44] |
| `ccal nand2_1` | 1.13 / 1.90 [1.52 / 4.41] | 1.31 / 1.94 [1.49 / 4.08] | 1.44 / 2.05 [1.46 / 3.88] |
| `ccal nor2_1` | 1.13 / 1.89 [1.49 / 4.54] | 1.31 / 1.95 [1.46 / 4.16] | 1.45 / 2.06 [1.44 / 3.94] |
| `ccal xor2_1` | 2.07 / 3.10 [1.44 / 2.56] | 2.36 / 3.35 [1.41 / 2.39] | 2.61 / 3.55 [1.39 / 2.27] |
| `ccal xnor2_1` | 2.18 / 2.79 [1.42 / 2.42] | 2.48 / 3.01 [1.40 / 2.27] | 2.73 / 3.26 [1.37 / 2.17] |
| `ccal nand2_1 -> ccal xor2_1 -> ccal nor2_1 -> ccal inv_1` | 5.96 / 8.00 [1.41 / 1.60] | 6.87 / 9.05 [1.37 / 1.50] | 7.65 / 9.91 [1.34 / 1.44] |
| `sky130_fd_sc_hd__inv_1` | 7.94 [1.01 / 1.74] | 7.83 [1.02 / 1.76] | 7.80 [1.02 / 1.77] |
| `obpcell__inv_1` | 36.59 [1.00 / 0.63] | 19.56 [1.00 / 0.62] | 13.89 [1.00 / 0.88] |
| `sky130_fd_sc_hd__nand2_1` | 7.87 [1.08 / 1.78] | 7.78 [1.09 / 1.80] | 7.73 [1.09 / 1.80] |
| `obpcell__nand2_1` | 36.30 [1.03 / 1.26] | 19.29 [1.07 / 1.02] | 13.60 [1.09 / 1.06] |
| `sky130_fd_sc_hd__nor2_1` | 7.02 [1.07 / 1.92] | 6.92 [1.07 / 1.95] | 6.87 [1.07 / 1.96] |
| `obpcell__nor2_1` | 32.62 [1.00 / 0.70] | 18.10 [1.07 / 0.81] | 13.25 [1.09 / 1.07] |
| `sky130_fd_sc_hd__xor2_1` | 15.77 [1.00 / 1.03] | 15.47 [1.00 / 1.05] | 15.34 [1.01 / 1.05] |
| `obpcell__xor2_1` | 70.63 [0.83 / 0.46] | 39.96 [0.89 / 0.40] | 29.72 [0.94 / 0.53] |

ff_n40C_1v95:

| DUT | 50 kHz | 125 kHz | 250 kHz |
|---|---|---|---|
| `ccal inv_1` | 2.02 / 2.96 [1.48 / 4.03] | 2.18 / 3.02 [1.46 / 3.89] | 2.32 / 3.14 [1.45 / 3.77] |
| `ccal buf_1` | 2.67 / 3.51 [0.99 / 1.45] | 2.90 / 3.67 [0.99 / 1.44] | 3.10 / 3.87 [0.99 / 1.42] |
| `ccal nand2_1` | 1.80 / 2.72 [1.52 / 4.47] | 1.93 / 2.78 [1.50 / 4.35] | 2.05 / 2.87 [1.49 / 4.22] |
| `ccal nor2_1` | 1.79 / 2.81 [1.49 / 4.61] | 1.95 / 2.84 [1.48 / 4.42] | 2.07 / 2.95 [1.47 / 4.29] |
| `ccal xor2_1` | 2.66 / 4.13 [1.49 / 2.80] | 2.89 / 4.29 [1.47 / 2.70] | 3.08 / 4.36 [1.46 / 2.61] |
| `ccal xnor2_1` | 2.79 / 3.52 [1.48 / 2.67] | 3.01 / 3.68 [1.46 / 2.59] | 3.21 / 3.89 [1.45 / 2.51] |
| `ccal nand2_1 -> ccal xor2_1 -> ccal nor2_1 -> ccal inv_1` | 8.24 / 10.93 [1.51 / 1.76] | 8.94 / 11.88 [1.47 / 1.71] | 9.57 / 12.60 [1.45 / 1.66] |
| `sky130_fd_sc_hd__inv_1` | 11.95 [1.01 / 1.73] | 11.87 [1.01 / 1.75] | 11.83 [1.01 / 1.76] |
| `obpcell__inv_1` | 14.77 [1.00 / 1.53] | 14.03 [1.00 / 1.63] | 13.78 [1.00 / 1.67] |
| `sky130_fd_sc_hd__nand2_1` | 13.09 [1.09 / 1.74] | 12.90 [1.10 / 1.77] | 12.86 [1.10 / 1.77] |
| `obpcell__nand2_1` | 15.39 [1.09 / 1.59] | 14.62 [1.09 / 1.70] | 14.36 [1.09 / 1.73] |
| `sky130_fd_sc_hd__nor2_1` | 11.14 [1.07 / 1.81] | 10.93 [1.07 / 1.85] | 10.90 [1.08 / 1.85] |
| `obpcell__nor2_1` | 15.12 [1.09 / 1.57] | 14.52 [1.09 / 1.65] | 14.28 [1.09 / 1.69] |
| `sky130_fd_sc_hd__xor2_1` | 30.55 [1.02 / 0.89] | 30.26 [1.02 / 0.90] | 30.16 [1.02 / 0.91] |
| `obpcell__xor2_1` | 37.84 [0.99 / 0.81] | 36.57 [1.01 / 0.85] | 36.10 [1.02 / 0.87] |

The generator with nothing attached takes 0.100 fJ DC + 0.043 fJ time base per period at 50 kHz tt; (b)
minus that baseline is in the report. The time-base energy here is that of the four ideal pulse sources
(the gate charge of the switches); what our own CMOS buffers would take is in the generator's report.

**Targets at 50 kHz** (CCAL Eavg / the kit's static CMOS of the same function): all met.

| corner | CCAL | kit | kit Eavg fJ | CCAL (a) | ratio (<= 0.2) | met | CCAL (b) | ratio (<= 0.5) | met |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | `obpcell__ccal_inv_1` | `sky130_fd_sc_hd__inv_1` | 9.931 | 1.676 | 0.169 | yes | 2.465 | 0.248 | yes |
| ss_100C_1v60 | `obpcell__ccal_inv_1` | `sky130_fd_sc_hd__inv_1` | 7.940 | 1.256 | 0.158 | yes | 1.963 | 0.247 | yes |
| ff_n40C_1v95 | `obpcell__ccal_inv_1` | `sky130_fd_sc_hd__inv_1` | 11.951 | 2.018 | 0.169 | yes | 2.962 | 0.248 | yes |
| tt_025C_1v80 | `obpcell__ccal_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 10.874 | 1.508 | 0.139 | yes | 2.342 | 0.215 | yes |
| ss_100C_1v60 | `obpcell__ccal_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 7.868 | 1.135 | 0.144 | yes | 1.901 | 0.242 | yes |
| ff_n40C_1v95 | `obpcell__ccal_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 13.094 | 1.804 | 0.138 | yes | 2.725 | 0.208 | yes |
| tt_025C_1v80 | `obpcell__ccal_nor2_1` | `sky130_fd_sc_hd__nor2_1` | 8.997 | 1.493 | 0.166 | yes | 2.345 | 0.261 | yes |
| ss_100C_1v60 | `obpcell__ccal_nor2_1` | `sky130_fd_sc_hd__nor2_1` | 7.023 | 1.125 | 0.160 | yes | 1.889 | 0.269 | yes |
| ff_n40C_1v95 | `obpcell__ccal_nor2_1` | `sky130_fd_sc_hd__nor2_1` | 11.137 | 1.790 | 0.161 | yes | 2.809 | 0.252 | yes |
| tt_025C_1v80 | `obpcell__ccal_xor2_1` | `sky130_fd_sc_hd__xor2_1` | 22.485 | 2.397 | 0.107 | yes | 3.677 | 0.164 | yes |
| ss_100C_1v60 | `obpcell__ccal_xor2_1` | `sky130_fd_sc_hd__xor2_1` | 15.773 | 2.068 | 0.131 | yes | 3.096 | 0.196 | yes |
| ff_n40C_1v95 | `obpcell__ccal_xor2_1` | `sky130_fd_sc_hd__xor2_1` | 30.546 | 2.662 | 0.087 | yes | 4.129 | 0.135 | yes |

Our CMOS cells take 1.5-1.7x the kit's energy per transition at tt, 50 kHz (4.6x at ss, 100 C: their
svt pull-ups leak; the `_hvt` flavour does not).

**Against the published figures** (`000_75c3545eebc37e79.txt`, Tables II-V, 45 nm; printed beside ours in
the report for comparison only). The published CMOS AND (9.85 fJ at 50 kHz, NED 99 %, NSD 117 %) is close to
our kit NAND2 on DC (10.87 fJ, NED 109 %, NSD 175 %). The published CCAL AND (4.98 fJ at 50 kHz) is closest
in size to our PCG-integrated measure (b): NAND2 + inverter 1.90 + 2.02 = 3.92 fJ (the gate pins alone 2.75
fJ); the published CCAL XOR 5.61 fJ against our XOR2 4.07 fJ (b), 2.60 fJ (a). The published NED of 1-11 %
and NSD of 0.2-4.7 % resemble neither measure: per transition our (a) spans -5.9 to +12.0 fJ (NAND2, tt 50
kHz) and (b) -5.0 to +12.9 fJ, because a falling output returns its charge to the clock and a rising one
takes it; a NED that small needs a per-period figure dominated by a data-independent baseline several fJ
large, which our generator (0.14 fJ per period with nothing on it) does not have.

**Numerics.** Decks with a generator run at `pcg.SPICE_OPTIONS` (klu, gear, reltol 1e-5, abstol 1e-14,
chgtol 1e-17) and T/2000, twice the generator's own step (at T/1000 the 4-stage chain's per-period energies
moved 0.157 fJ when the step was halved); decks on ideal clocks at trapezoidal integration, reltol 1e-5,
chgtol 1e-16, T/2000 (the static references and the candidate screens at reltol 1e-4, T/1000). No session
stopped on "timestep too small". The run repeats every tt 50 kHz CCAL session at half the step and requires
every per-period energy, pins and generator (DC + time base), to move by less than 0.1 fJ: largest change
0.077 fJ (XOR2; the chain 0.071 fJ). What it took: at ngspice's default tolerances the generator's
per-period DC and time-base energies moved by up to 1.5 fJ when the step was halved, and the ideal-clock
XNOR2 by 0.24 fJ at reltol 1e-4.

**Run time.** Alone on the machine (`python -m obpcell.flows.ccal build build --jobs 8`, 23:51 UTC
2026-12-16, load 5-10 from a helper's runs): **363 s wall** (6 min 3 s; 28 min 15 s of CPU), PASS:
the 72 generators in 208 s (8 calibrated from scratch at tt 50 kHz, then 64 warm starts: 39 locked in
their first driven run, 25 needed the trim), then 155 s of sessions (90 sessions). The same run before
the warm start took 31 min wall at 4 workers under a load of 15-24 (40 min 27 s of CPU), of which
26 min until the last generator. In the fresh-clone `make test` run above the CCAL set took 867 s
beside the characterisation, the routed block and gcd (load about 20): `make test` now starts it
first and runs those throughput stages at a lower CPU priority (`BULK` in the Makefile), and **in the
fresh-clone runs of `93878b9` and `9ea7c23` (run-time paragraph at the top) the CCAL set took 396 s and
547 s** (6.6 and 9.1 min, PASS), within the issue's 10 minutes on 8 cores; the second in an hour when the
host's CPU was about a quarter slower for the same work, so the margin is thin on a busy host.

**Planted faults** (`tests/test_ccal_sim.py`, one ngspice session of its own, tt 250 kHz, ideal clocks,
about 20 s): on copies of the drawn gates' R+C netlists (`faults.py`), VP cut (M1's drain moved to a new node) in the inverter and
the NAND2 (held 1 at 0.55 V), VPC swapped with VPCB at the NAND2's and the XOR2's ports, the NAND2's B
nfet tied to A (a NAND2 that is an inverter of A), the XOR2's first B nfet tied to A: each fails the
functional check; the true inverter, NAND2 and XOR2 in the same deck pass. The helpers also work on
Magic's net names (`VPCB.t0`). Further tests: the de Bruijn sequences hold every transition once (a plain
count does not), NED/NSD by hand, every transcribed column of Tables II/IV recomputed (NED from Emin/Emax;
the paper's own XOR 125 kHz CCAL NED of 1.1023 % disagrees with its Emin/Emax, 1.02 %, the one known
exception) and Tables III/V from II/IV; on the build's report: every CCAL gate and the chain pass at every
corner and frequency, every energy table recomputed from the per-transition energies (a copy with one
figure changed fails), the generator measure present or its lock failure named, the step check, the targets.

## CCAL block B on ngspice (issue 11, part B: extracted simulation, timing recipe; `make blockb-sim`)

`make blockb-sim` (after `make blockb`; part of `make all` and `make test`) runs
`python -m obpcell.flows.ccal.block_sim build --jobs N` (module `obpcell/flows/ccal/block_sim.py`) and writes
`build/reports/block_b_sim.{md,json}`; it exits 1 unless every captured bit equals the Verilog model's, every
capture flop's D is at full rail at its capture edge, the generator locks (at its calibration and again with the
block on it) and the planted fault fails.

**What is simulated: the whole block**, not a row slice: 16 flops and 16 CCAL gates are small enough
(119 instances with the taps, fill and decaps; 984 transistors). The netlist is Magic's extraction of the merged
GDS of `make blockb` **with capacitances**: the LVS extraction of the block flow has none, so the stage extracts
again with the new `magic_ext` mode `c` (`ext2spice lvs` then `cthresh 0`: hierarchy kept, the devices of the LVS
netlist plus every capacitance, the cells' own and 7034 at the top level; 10-15 s). No wire resistances: an R+C
extraction of the routed block was not tried (for run time), so what they would change is not measured.
Nothing is found by name (Magic names the nets `instance/pin`): the flops are the instances with CLK, D, SE, SI
and Q; the scan chain is followed from the SI net no flop drives through Q -> SI; the launch flops are those on
the first chain flop's clock net, the capture flops the others, and both clock nets are traced back through their
buffer and inverter to one root (the capture side inverted once); the data inputs are the launch flops' D nets.
The same code reads the block's Verilog (for the model) and a netlist composed from the cells' own R+C netlists
(`--source composed`, the development path; its full-block run was not completed here, see below).

**Set-up.** tt_025C_1v80, VPWR 1.8 V, 125 kHz. The 2N2P generator of `pcg.py`, calibrated and locked by
`pcg.design_and_measure` (through the CCAL runs' `design_generator`) with **the block's 16 CCAL gates attached**
(as extracted, wired to each other as in the block, every input a flop drives held at 0 V). Its tank is larger
than the reference's 200 fF: with the gates on it the sine's THD was 15.4 % at 200 fF and 10.1 % at 400 fF (the
gates composed from their R+C netlists), 3.2 % at 1600 fF (limit 3 %) and 1.9 % at 3200 fF (the extracted gates),
which locks (L = 0.972 H). The block session measures the lock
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

**Measured** (`make blockb-sim` alone, `python -m obpcell.flows.ccal.block_sim build --jobs 4`, the machine
shared with another CI run, load 9-16 on 8 cores; `build/reports/block_b_sim.md`): **PASS**. The generator locked
with the gates attached (C_E 3200 fF, L 0.972 H, calibration 169 s) and, with the whole block on it, ran at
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
(`faults.cut_vp`): with the pull-up network floating, ngspice needed 806 s for the first 4 us of the block (34 s
unfaulted), which would make one session last hours.

**Timing recipe, measured** on a slice (launch flops A, B -> CCAL xor2(qa, qb) -> CCAL nand2(y1, qa) -> capture
flop clocked through an inverter; the cells' R+C netlists of `make cells`; ideal sinusoidal clocks, so that each
phase is one short session of its own, 23-34 s; 6 words compared per phase in de Bruijn order; the capture flop and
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
  as the study found: `../shared/notes/ccal-study.md` section 6).
* **The capture flop's input is what costs**: reading the CCAL output, the capture flop takes 3.58 pJ per cycle
  from VPWR at the nominal phases, **85 times** the 42 fJ of the same flop fed by an ideal full-swing D, and
  about 1100 times the two gates' own 3.15 fJ: the D input (the scan mux's aoi22) sees the held levels
  (0.6 / 1.15 V) for most of the period and conducts through both networks (the study's section 9: a static gate
  on a held CCAL level burns pJ). It depends on the launch phase (5.9 pJ launching at 0.5 T, 1.2 pJ at 0.1-0.24 T,
  when the inputs no longer change in the hold half). The recipe: **launch at the VPC minimum (3T/4), capture at
  the VPC peak (T/4)**, the only instant at which D is at full rail; a flop reading CCAL outputs needs a latch or
  transmission gate that is open only around the peak (study section 9: 10-18 fJ) if the picojoules matter.

**Run time:** 708 s wall with `--jobs 8` (`python -m obpcell.flows.ccal.block_sim build --jobs 8`, 01:16 UTC
2026-12-17, the machine otherwise idle; extraction 12 s, calibration 186 s, then in one pool: the block session,
the faulty copy and the 14 slice sessions 498 s; 26 CPU-minutes); 668 s with `--jobs 4` on a loaded machine
before the row fault. `make blockb` before it took 36 s. The block session is
the long pole: 984 transistors at the generator's tolerances for 6.8 periods. Tests: `tests/test_block_b_sim.py`
(`.venv/bin/python -m pytest -q tests/test_block_b_sim.py`): the scan chain, launch and capture flops and clock
root found in block B's Verilog; a broken scan link, capture flops on the launch clock's polarity, two nets on one
node and an unconnected pin are refused by name; the iverilog bench reproduces `block_b.expected`; each planted
fault changes exactly one instance; the verdict flags a wrong bit and a reduced swing; the window search; the new
`c` extraction mode keeps the LVS devices and adds capacitors; and on the build's report: extracted source, at least
4 words all equal to the model and to `block_b.expected`, clocks and lock, the fault detected, the capture window
around T/4 with failing points on both sides, the capture flop's energy above its ideal-input twin's.

Doubtful or left: the block runs at tt, 125 kHz only; the extraction has no wire resistance; the generator's own
DC energy per cycle is indicative (its 0.05 fJ settling takes 16 periods with the 3200 fF tank, the session
runs 6.8); the sweep runs on ideal sinusoids, not on the generator; the composed-netlist path
(`--source composed`) was used for the slice but its full-block run was not completed; VP cut is not in CI (above).

## Tools and versions

Used where they lie on the machine: Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8 (CLI),
ngspice 45, OpenSTA 3.1.0 (`sta`), Icarus Verilog 13 (the Verilog view compiles; synthesis simulation), Yosys 0.69 (synthesis), Python 3.11.7; the kit at `$PDK_ROOT/sky130A`. Python packages pinned in
`requirements.txt` and installed by `make` into `.venv`: klayout 0.30.8 (the Python module),
pytest 9.2.0, pytest-xdist 3.8.0 and their dependencies.

Substitutions: none so far. gdstk is not used yet, so it is not installed.

## Tool facts met on the way

- `klayout.db.Region.sized(dx, dy)` with two integers reads the second as the sizing mode;
  anisotropic sizing needs `sized(dx, dy, 2)`.
- `sky130A_mr.drc` has no licon.11 (diff contact to gate); Magic and the FEOL lydrc do.
- Magic snaps off-grid input silently ("Input off lambda grid"); the wrapper refuses it.
- Magic's R+C extraction marks capacitors on floating nodes with `**FLOATING`, which ngspice reads as
  a parameter and stops on; the extraction wrapper drops the mark.
- netgen exits 0 and writes "has no elements and/or nodes ... not checked" for a cell without devices.
- Magic's R+C extraction of the whole library in one session is not repeatable with address-space
  randomisation on (two runs differed in a capacitance's last digit and in the names of split nodes,
  which sorting does not undo); under `setarch <arch> -R` (util-linux) repeated runs are identical, so the
  extraction wrapper runs Magic that way and stops if `setarch` is missing.
- Even with randomisation off, Magic's heap layout follows the length of the paths and environment
  strings it stores: the library extracted from the working checkout and from a fresh clone in another folder gave
  different R+C netlists, and the regenerated Liberty differed from the committed one by up to 0.2 %
  (small-load transitions; a CI run failed on it). The wrapper now runs Magic in `/tmp/obpcell-magic-<digest>`
  with relative file names and a fixed environment; a test re-extracts from a longer folder with a
  larger environment and gets the sign-off's netlists byte for byte. The committed-Liberty check compares
  text and integers exactly and real numbers within 0.1 % (+0.01 % of the row's largest), for the last
  digits that another host's libm can move.
- The staging folder is keyed by the inputs' digest and locked, so two runs on the same inputs
  (pytest -n: both storage-loop faults of dfxtp_1 extract the unfaulted cell) take turns; the first
  one used to remove the folder with its lock, and the twin that had waited found no folder
  (`FileNotFoundError: .../obpcell-magic-<digest>/out`). The folder and its lock now stay, only what a
  run wrote is removed.
- ngspice's default `chgtol` (1e-14 C) exceeds the charge of femtofarad cell nodes, which disables its
  truncation-error step control; `.options chgtol=1e-19 trtol=0.5` brings it back.

References: `../shared/references/INDEX.md`.
