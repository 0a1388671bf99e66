# Sign-off

What `make signoff` checks on every PCell instance and `make cells` on every row cell, with the tables of
a build and the planted faults the tests run. The CCAL gates' rows of the cell sign-off are in
[CCAL gates](ccal.md), the flip-flops' in [flip-flops and latches](flops.md).

## PCell sign-off

`make signoff` (`obpcell/flows/pcell_signoff.py`) builds every instance of the PCell sweep from source and
checks it: DRC with Magic and two KLayout decks, extraction and LVS of every FET, cut redundancy. The
table below is `build/reports/pcell_signoff.md` of a `make test` (`pcell_redundancy.txt` beside it):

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


## Row-cell sign-off

`make cells` (`obpcell/flows/cell_signoff.py`) signs off every cell (or `CELL=...` only those) in stages:

1. GDS of every cell from source (`build/cells/obpcell.gds`) and the LEF, Verilog and CDL views from the
   same descriptions (`build/cells/views`);
2. DRC: Magic drc(full), kit `sky130A_mr.drc` (feol+beol), kit `sky130A.lydrc` (FEOL on), in two
   contexts: each cell between two taps, and the abutment array;
3. Magic extraction: an LVS netlist and an R+C netlist;
4. netgen LVS against the hand-written `schematics/<cell>.spice`;
5. the LEF checked against the GDS;
6. XOR of diff/poly/met1 against every `sky130_fd_sc_hd` cell of the same width;
7. the contact-redundancy report;
8. a PNG of each cell;
9. DC checks of the ties, fills and decap on the R+C netlists at tt and ss;
10. OpenROAD pin access of every cell alone, R0 and MX.

The summary goes to `build/reports/cells_summary.{md,json}`; the table below is that file from a
fresh-clone `CI=true bash .ci/run` with the 74 combinational and physical cells:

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
  ordered pair would be 8836. The pairs are drawn in bands of 32 because the FEOL lydrc deck does not
  finish one band of three rows holding all 426 in reasonable time; 94/94 cells pass. Tests plant a li1
  square 0.1 um inside fill_1's left edge and inside its right edge: each becomes a kind of its own (the right one did not with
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
  `0!` is DRT-0073 (none at all). Every signal pin needs at least two in both orientations (the specification's
  `signoff.min_access_points`). The run covers the whole library at once and runs beside the DRC jobs.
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
