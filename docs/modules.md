# Where the code is

One row per folder of the source tree, with what each module does.

| where | what |
|---|---|
| `spec/obpcell.toml`, `obpcell/spec.py` | the specification: every corner, load, frequency, limit and target, and every cell, row, block, study and fault to build; `spec.py` reads it (read-only accessors) |
| `obpcell/rules.py`, `geometry.py`, `template.py` | the core: the rule table: every SKY130 value the geometry uses, keyed (kind, layer, other layer) with its rule ID, the kit's layer names to GDS numbers, the 5 nm grid and the project margin (default 10 nm, added to every spacing, enclosure and extension; cut sizes and widths are never widened); geometry: layer-named geometry in integer nm, cut-array fitting (most cuts that fit, either one-direction enclosure), writing a cell; the row template ([row template](template.md)) |
| `obpcell/pcells/` | one module per PCell, each with `*_params` (checks, errors) apart from `draw_*` (geometry): `fet.py` (`nfet_01v8`, `pfet_01v8`, `pfet_01v8_hvt`: W, L, fingers, shared ends, S/D contact rows and columns, gate contact top/bottom/both/none, gate cut count), `tap.py` (ptap, ntap), `guard_ring.py` (p+ ring, n+ ring in nwell), `via_stack.py` (poly/li1/met1/met2 up to li1..met3, two cuts per level by default), `chain.py` (`diff_chain`: gates on a given pitch along one diffusion, each S/D node bare, on li1 or on li1+met1, as many licons as fit); `reference.py` (FET reference netlists written from the parameters, not from the layout); `cli.py` (one PCell from the command line) |
| `obpcell/cells/` | row cells: `row.py` (frame, per-layer abutment clearances, fit errors), `stage.py` (an inverting n/p stage of any number of fingers built from the FET PCell), `logic.py` (a multi-input complementary stage from a series/parallel pull-down expression, drawn with the chain PCell: Euler order, outer bands, fingers, spacers), `route.py` (met1 trunks for nets between stages, track search), `library.py` (one `CellSpec` per cell: a list of stages with named nets, and its builder), `contexts.py` (the DRC contexts, the array by edge kinds); `flops.py` (flip-flops and latches as static NAND stages, their `Sequential`); each CMOS cell also in its `_hvt` flavour; `ccal.py` (the CCAL gate family on the power clocks VPC/VPCB, [CCAL gates](ccal.md)) |
| `obpcell/views/` | `abstract.py`: LEF (SITE, macros, li1 pins with their real shapes, antenna areas measured from the layout, met1 rails, OBS), Verilog and CDL written from the cell descriptions; committed in `lib/`; `pictures.py`, `render.py`: PNGs of the template, sample PCells, cells and the block |
| `obpcell/checks/` | one module per check: `redundancy.py` (single cuts where a second would fit, per cell and net, read from the layout), `lefcheck.py` (LEF pins against labelled GDS shapes), `kitxor.py` (XOR of diff/poly/met1 against every same-width `sky130_fd_sc_hd` cell), `faults.py` (planted faults on copies: a spacing 5 nm below its rule, one cut of a pair deleted, a node's contacts deleted), `power_clocks.py` (the routed block's VPC/VPCB: special nets of their own, every CCAL pin on its rail), `spec_conformance.py` (the flows' SDC, derates, Liberty limits and corner-RC pairs against the specification), `wording.py` (the project files' wording and hygiene rules) |
| `obpcell/signoff/` | one wrapper per tool: `magic_drc.py`, `klayout_drc.py` (kit `sky130A_mr.drc` with feol+beol, kit `sky130A.lydrc` with FEOL switched on in a run-time copy), `magic_ext.py`, `netgen_lvs.py`; `sta.py` (OpenSTA: strict `read_liberty` (any Warning or Error line counts); `report_checks` and `report_power` on a netlist of every cell); `openroad_lef.py` (OpenROAD reads the kit's technology LEF and ours (any WARNING/ERROR counts) and reports the antenna figures it kept); `pin_access.py` (OpenROAD pin access on every cell alone); `iverilog.py` (Icarus compile and run, used by synthesis and by the characterisation's function check) |
| `obpcell/flows/` | the staged runs: `sweep.py` (the PCell sweep: 186 instances of 7 PCells at margins 0 and 10 nm), `pcell_signoff.py` (the sweep sign-off in stages; writes `build/reports/pcell_signoff.{md,json}` and `pcell_redundancy.txt`), `cell_signoff.py` (the row-cell sign-off in numbered stages; writes `build/reports/cells_summary.{md,json}` and `build/reports/cells/*.png`), `unmet.py` (the unmet list and the release), `ci_clock.py` (wall and CPU time of each step of `make test`) |
| `obpcell/flows/characterize/` | characterisation in numbered stages (`run.py`): `models.py` (a FET-only copy of the kit's combined models, made at run time), `bench.py` (ngspice decks and a registry of measurement procedures: arcs, leakage, function; sessions per arc and input slew; adaptive time steps), `boolean.py` (functions and arcs, both senses of a binate input), `liberty.py` (writer, reader, interpolation; non_unate groups), `sta_netlist.py` (a netlist of every cell, written from `CELLS`); `sequential.py` (the flip-flops and latches: function sequence, CLK->Q, constraints, pulse widths; [flip-flops and latches](flops.md)); `dc.py` (ngspice DC checks of ties, fills and decap), `verilog_model.py` (the function check's expected levels, from simulating the Verilog view) |
| `obpcell/flows/block/` | the routed block: `netlist.py` (the block netlist, generated from `CELLS`), `block_b.py` (block B, a written netlist, its function and expected outputs), `scan_test.py` (block B's gate-level scan test), `flow.py` (runs `block.tcl` with the platform's `config.mk` settings), `merge.py` (DEF + cell GDS with `klayout.db`), `lvs_netlist.py` (LVS reference from the routed Verilog and `schematics/`), `faults.py` (planted faults), `run.py` (the stages and the report) |
| `obpcell/flows/gcd/` | ORFS's gcd on the obpcell platform and on sky130hd ([gcd](gcd.md)): `run.py` (the stages and the report), `orfs.py` (the ORFS runs), `platform.py` (the platform's cell and pin names checked against `CELLS`), `sim.py` (the routed netlists simulated against the RTL) |
| `obpcell/flows/synth/` | synthesis of combinational RTL onto a Liberty ([synthesis](synthesis.md)): `library.py` (Liberty + Verilog models), `cells.py` (computed dont_use, ties, enough cells), `yosys.py`, `netlist.py` (cell check), `flow.py` (the stages), `faults.py`, `report.py`, `run.py` |
| `obpcell/flows/ccal/` | the CCAL simulations ([CCAL simulation](ccal-simulation.md)): `pcg.py` (the 2N2P power-clock generator: Eq. 4 inductor, free-ring calibration and phase trim with its load attached, lock check, netlist lines for other benches), `pcg_report.py` (`make pcg`: lock at 50/125/250 kHz x tt/ss/ff, sizing sweep, time-base estimate, planted bad inductors), `bench.py` (de Bruijn stimulus, decks, pass marks), `energy.py` (per-period energies, Emin/Emax/Eavg, NED, NSD), `faults.py` (VP cut, clocks swapped, an input rewired, on copies of netlists), `published.py` (Tables II-V of "Single-Rail Adiabatic Logic ...", for comparison only), `run.py` (`make ccal`: the stages and the report), `block_sim.py` (`make blockb-sim`: block B extracted with capacitances on its 2N2P generator against the Verilog model, the row-feed fault, the launch/capture phase sweep of a slice) |
| `schematics/` | hand-written LVS references, one per cell (not derived from the layout) |
| `lib/` | committed views: `obpcell.lef`, `obpcell.v`, `obpcell.cdl` (the characterised library), `obpcell_ccal.lef`, `obpcell_ccal.v`, `obpcell_ccal.cdl` (the CCAL gates, no Liberty), `obpcell__tt_025C_1v80.lib`, `obpcell__ss_100C_1v60.lib`, `obpcell__ff_n40C_1v95.lib`; the tests demand that they equal what the build writes |
| `flow/platform/obpcell/` | OpenROAD-flow-scripts platform: `config.mk` (the kit's technology LEF where it lies, our LEF, Liberty and GDS, site, taps, fill, ties, layers; `BLOCK_PC_LEF`, the CCAL LEF the block reads), `tapcell.tcl`, `pdn.tcl`, `pclock.tcl` (CCAL rows and the VPC/VPCB rails, straps and pins: block flow only), `make_tracks.tcl`, `setRC.tcl`, `fastroute.tcl`, `obpcell.lyt` (KLayout LEF/DEF layer map, written by `obpcell/flows/block/merge.py`) |
| `flow/block.tcl`, `flow/orfs/` | the OpenROAD Tcl flow of the test block (sources the platform's tcl files); an ORFS design config for the same block |
| `tests/` | pytest; `tests/cases/` holds test inputs the project writes, `tests/fixtures/` files taken from elsewhere (none yet) |
