# Row cells

The CMOS cells of the library (`obpcell/cells/`): what each one is, how its stages are laid out, the
antenna data of its LEF and the two threshold flavours. The flip-flops and latches are described in
[flip-flops and latches](flops.md), the CCAL gates in [CCAL gates](ccal.md); how every cell is checked
in [sign-off](signoff.md).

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
Signal pins are li1 columns in the [pin style](template.md#pin-style).

## Logic stages

In `obpcell/cells/logic.py` a stage is a pull-down expression over its inputs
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

## Cells of several stages

In `obpcell/cells/library.py` and `route.py` a cell is a list of stages whose
nets are named: its devices, CDL, LVS reference topology and Liberty function all come from that list
(the hand-written schematic is the reference LVS compares against). A cell input is drawn as a pin column
in the first stage that uses it (or, where that leaves a pin too few access tracks, a later one: fa_1's
CIN); other stages get a landing, the li1 over the gate contact. Stages are placed left to right, every
stage with a pin on the first stage's pin grid, the others packed. A stage's output reaches the next
stage's input on li1 (from an inverter's drain column, or a logic stage's band along the gap's edge); every
other net that joins stages is a met1 trunk ([pin style](template.md#pin-style)). A later stage's internal nodes get its
index appended, so two stages never share one. A net that fits neither li1 nor met1 stops with a
`CellFitError` naming the cell, the net and each reason (li.3, met1.2, or too few access tracks left for a
pin); nothing is written for that cell. Every shape is checked on the 5 nm grid before the cell is written.

## Antenna data

Antenna data in the LEF (`make views`): every input pin has `ANTENNAGATEAREA` and every output pin
`ANTENNADIFFAREA`, in um^2, measured from the cell's geometry: the pin's net is traced from its labelled li1
through the cell's own mcon and licon1 cuts to met1, poly and source/drain diffusion (diff minus poly);
the gate area is that poly over diff, the diffusion area that source/drain. Gate areas equal sum(W*L) of
the pin's transistors (inv_1 A 0.2475, inv_2 A 0.495, buf_2 A 0.1605, buf_4 A 0.2475; every cell's figures
are in `lib/obpcell.lef`). The tests check
every signal pin, the sum(W*L) equality, that a diffusion drawn 0.1 um wider changes the figure, and that
OpenROAD (`read_lef` of the kit's `sky130_fd_sc_hd__nom.tlef`, then ours) prints no warning and keeps every
figure; a garbled `ANTENNAGATEAREA` (OpenROAD then drops the file) and a deleted `ANTENNADIFFAREA` fail.

## Flavours

Every CMOS cell comes as `obpcell__<cell>` (pfet_01v8 pull-ups) and
`obpcell__<cell>_hvt` (pfet_01v8_hvt pull-ups, one hvtp band over the pfets, kept half an hvtp spacing
from every cell edge so either flavour abuts the other). They share one LEF, one Liberty per corner and
one `cell_footprint`, so a user picks a set with `dont_use` (`*_hvt`, or its complement) and a resizer can
swap a cell for its twin in place (same width, same pins); the array sign-off stands every svt cell
beside every hvt cell.
