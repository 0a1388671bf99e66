# CCAL gates

Six single-rail clocked-CMOS adiabatic gates, `obpcell__ccal_{inv,buf,nand2,nor2,xor2,xnor2}_1`, in
`obpcell/cells/ccal.py`, with hand-written LVS references `schematics/obpcell__ccal_*.spice` (ports: the
inputs, `Y`, then `VGND VNB VPB VPC VPCB VPWR`).

**How the topology is read** ("Single-Rail Adiabatic Logic for Energy-Efficient and CPA-Resistant Cryptographic Circuit in Low-Frequency Medical Devices", Sec. III;
the CCAL study `../shared/notes/ccal-study.md` beside the checkout, candidate A): the gate is its ordinary CMOS pull-up network from the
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
(`make ccal`, [CCAL simulation](ccal-simulation.md)) failed: at `ss_100C_1v60`, 50 kHz, the clocks swing to the corner's 1.6 V and the
off pfets leak the held '1' into the falling VPC; nand2 kept 0.121 V of margin to mid-rail (the
specification's hold margin, `ccal.hold_margin_v`: 0.15 V). With hvt pfets the same run gives 0.200 V (inv 0.226, nor2 0.183 V). The schematic-level
design check below was measured before that change, with svt pfets except where it says hvt, and with
ideal 1.8 V clocks at every corner.

**XOR2/XNOR2 topology and the hold check.** Single-rail CCAL has no complement inputs, and a two-level
gate whose inner level has no header/footer of its own leaves that level's supply nodes floating. The
xor2/xnor2 here are the CMOS library's two-stage forms (nor2 -> aoi21, nand2 -> oai21), each stage a
full CCAL stage with its own M1/M2. A schematic-level check (`tests/cases/ccal_hold_check.py`: the
netlists come from the same stage lists as the layouts; ideal clocks VPC = 0.9 + 0.9 sin wt,
VPCB = 0.9 - 0.9 sin wt; inputs 0/1.8 V changing at 3T/4 in de Bruijn order, every old -> new transition
once after 3 warm-up periods; 10 fF; FET-only copy of the kit models) demands that the held level stay
at least the specification's hold margin (150 mV) on its side of 0.9 V through the whole hold half. It chose the sizes:
at the logic sizes of the other gates (0.65/1.0 um) the held '0' of xor2 rose to 0.767 V (tt, 125 kHz;
133 mV margin) and the held '1' of xnor2 fell to 1.021 V: the inputs change in the hold half, so `n1`
(gate capacitance only) and the second stage's floating VP/VN and series nodes share charge with `Y`,
and `n1`'s held levels leave the second stage's `n1` devices weakly on. All devices at 0.42 um fixed
125 kHz; at 50 kHz tt the held '1' of xnor2 still fell to 1.048 V (148 mV; leakage of the second stage's
header into `VPC`, which sits at 0 V mid-hold), and hvt pfets in the second stage fixed that.
Measured with `PYTHONPATH=. .venv/bin/python tests/cases/ccal_hold_check.py build/ccal_hold --freq 50e3 --freq 125e3 --freq 250e3`
(36 ngspice runs, 3 in parallel):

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

This is a design check, not the family's simulation bench ([CCAL simulation](ccal-simulation.md): extracted
netlists, the 2N2P generator, energies); it uses the schematic netlists and ideal clocks.

**Layout.** Each stage is a logic stage of `obpcell/cells/logic.py` (the planner, the diffusion-chain
PCell, pins and links as in every cell) generalised by one parameter, `LogicStageSpec.rails`: the nets the
two networks end on. For CMOS they are `VGND`/`VPWR` (straps to the rails, drawn exactly as
without the parameter: every layer, label and view of the CMOS cells is the same); for CCAL `VN`/`VP`, whose nodes get licons,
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
reads the LEF only (why: [CCAL gates in the block](blocks.md#ccal-gates-in-the-block)).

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

That run signed off all 94 cells (CMOS and CCAL), 94/94 passing; the array held 426 pairs (17 right-edge and 21 left-edge kinds), so every CCAL edge stands beside every CMOS edge kind.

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
the schematic, fails ('1' falls); all six gates hold with 150 mV margin at tt and ss, 50 kHz (the slowest clock).

Placed and routed in the test block on their own power-clock rows ([CCAL gates in the
block](blocks.md#ccal-gates-in-the-block)); simulated on their 2N2P generators in [CCAL simulation](ccal-simulation.md). The cells are wide (the header/footer block and its two via
stacks take about 4 sites per stage; the inverter is 9 sites where the CMOS one is 3), which a tighter
block (M1/M2 sharing diffusion with the networks) could shrink.
