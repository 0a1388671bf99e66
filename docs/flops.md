# Flip-flops and latches

## Cells

`obpcell/cells/flops.py`, `Sequential` in `CellSpec`. Every storage node is driven by a
static complementary gate at all times: no transmission gate, no floating or ratioed node, so the
flops are made of the stages the logic set already signs off (a yield-first choice; it costs area).
18 cells in the library (9 and their `_hvt` twins)
pass the full row-cell sign-off in `make cells` (DRC x3 between
taps and in arrays, LVS against `schematics/`, LEF, pin access >= 2 points, kit XOR, redundancy, PNG).
Widths from a `make cells` run: dfxtp_1 27 sites (2.53x the kit's area), dfrtp_1 33
(2.47x), dlxtp_1 17 (2.13x), sdfxtp_1 37 (2.64x), sdfxtp_2 38 (2.59x), edfxtp_1 38 (2.38x), edfxtp_2 39,
sedfxtp_1 50 (2.59x), sedfxtp_2 51 (2.55x). The internal net is `qs`, not `q`: SPICE does not tell `q`
from `Q`. A flop beside itself is wider than two tap columns allow (28 um); the array context draws
such a pair with the narrowest cells of the same edge kinds, which the platform can place. The met1
track search (`route.py`) is a bit-set search with pruning: it draws the same shapes as the exhaustive
search it replaced, which could not draw the flops in reasonable time.

## Views and characterisation

`obpcell/flows/characterize/sequential.py`: Verilog models with a
`specify` block (delay paths, zero-limit `$setup`/`$hold`/`$recovery`/`$removal`/`$width`), an Icarus
test of each model against its `Sequential`. A vector sequence per cell (load 0/1, hold, scan shift,
enable off, reset asserted and released, latch transparent and opaque) runs in ngspice on the R+C
netlist at tt, ss and ff and is compared sample by sample with Icarus running the same events on the
Verilog view; it runs after the constraint searches, the data of each cycle moving twice the cell's
largest measured setup (at that corner) before the edge, never less than 1.2 ns (a latch: 0.9 ns before
GATE falls), the clock high 1.2 ns as in the constraint benches (see the scan-enable flop below). Liberty `ff`/`latch` groups, CLK->Q tables (2 clock slews x 7 loads) with internal
power (each event's window closing when Q has settled, less the clock pin's written energy: see
[characterisation](characterisation.md)), clock-pin and data-pin energy by state (below), input
capacitance from the same walk (each pin's charge over its rising and its falling edge / VDD, the
largest over every state in which its edges leave Q alone; formerly the data pins' came from one toggle
at the end of the 3 us leakage deck, whose 100 ns steps put it 2.1-2.3x too high), leakage per
state (settled: 3 us deck), setup/hold of D and recovery/removal of RESET_B as 2 x 2 tables, SE/SI/DE
one value each (at the slews where a static flop's constraint is largest). Criterion: the constrained
pin moves at an offset from the reference edge (CLK rising, GATE falling); an offset passes when Q
crosses 50 % once to the expected value with CLK->Q at most 1.10x that at the largest offset (10 %
push-out), or, for a hold-type (keep) check, when Q never crosses and stays within 10 % of VDD of its
held level (`characterisation.keep_glitch`: dlxtp_1's hold, D falling, at tt showed Q down to 1.25 V,
a 31 % glitch, at the former table value -0.258 ns, where Q never crossed 50 %; now -0.240 ns). Every
side vector with which the pin decides the state is a check of its own (`Check.variant`: sdfxtp_1's D
with SI = 0 and 1, sedfxtp_1's SE rising in six), the table the largest: the first side vector is
searched in rounds of 3 offsets over -0.75..2.25 ns until the bracket is at most
`characterisation.constraint_resolution_ps` (6 ps: 5 rounds, the last step 5.9 ps; formerly 4 rounds,
23.4 ps); each other one then runs its own reference, the first one's value v and v + 24, 96 and
384 ps: passing at v it is done (its boundary lies at or below v), failing it is searched on from its
bracket, and a side vector whose passing end lies at or below another's failing end stops. The table
keeps the first passing offset (errs safe by < 6 ps); a window below the range keeps the range's lower
end (safe). Each ngspice session of the search starts with a clock pulse in the levels a cycle ends
with: from the DC operating point the first cycle of sdfxtp_1's SI-falling search at ss showed Q
18 ps later than the same offset as a later cycle (a fail against a pass at the push-out limit).
Side vectors that bind (partial run below): sdfxtp_1's SI falling at ss 705 ps with D = 1 against
609 ps with D = 0 (the table held 609); SE rising 685 against 598 ps. Planted faults: a halved
setup table fails the re-simulation; sdfxtp_1 and sedfxtp_1 with D and SI swapped fail the function check; a cut
storage loop (dfxtp_1 qb and n2, dlxtp_1 qs) fails LVS. Yosys `dfflibmap` maps `$_DFF_P_`,
`$_DFF_PN0_`, `$_DFFE_PP_` and `$_DLATCH_P_` onto dfxtp_1, dfrtp_1, edfxtp_1 and dlxtp_1; it does not
use the scan flops (a mux in `next_state` is not recognised). OpenROAD `clock_tree_synthesis` builds a
clkbuf_4 tree on the Liberty (`tests/test_sequential.py`).

## Against the kit

Measured by a `make char` of all 92 cells x 3 corners (`build/reports/comparison.md`; the committed
Liberty is that run's), tt, clock and data slew 50 ps, Q 10 fF,
the kit's cells from their SPICE netlists through the same benches (setup and hold: D, the worse sense):

| ours / kit | area | CLK->Q rise | CLK->Q fall | setup | hold (ps) | energy/clock, Q toggling | leakage |
|---|---|---|---|---|---|---|---|
| dfxtp_1 | 2.53x | 386 / 257 ps (1.50x) | 363 / 205 ps (1.77x) | 141 / 94 ps (1.50x) | 23 / -23 | 1.27x | 6.77x |
| dfrtp_1 | 2.47x | 491 / 257 ps (1.91x) | 387 / 249 ps (1.56x) | 188 / 94 ps (2.00x) | 23 / -23 | 1.39x | 6.77x |
| dlxtp_1 (GATE) | 2.12x | 378 / 275 ps (1.38x) | 261 / 201 ps (1.30x) | 281 / 164 ps (1.71x) | -117 / -23 | 1.31x | 9.15x |
| sdfxtp_1 | 2.64x | 385 / 256 ps (1.50x) | 372 / 205 ps (1.82x) | 281 / 141 ps (2.00x) | -117 / -47 | 1.28x | 6.61x |
| edfxtp_1 | 2.38x | 461 / 237 ps (1.95x) | 371 / 313 ps (1.19x) | 398 / 164 ps (2.43x) | -117 / -47 | 1.40x | 6.91x |
| sedfxtp_1 | 2.59x | 486 / 237 ps (2.06x) | 370 / 312 ps (1.19x) | 562 / 258 ps (2.18x) | -281 / -94 | 1.57x | 5.72x |

## The scan-enable flop and its bench

At ss with hvt pull-ups the extracted
sedfxtp_2_hvt kept Q at 1 where its model loads 0 (cycle "D=0 DE=1 SE=0 SI=1 after 1": DE rises and
SE falls together, 1.2 ns before the edge). Reproduced with `make cells CELL=obpcell__sedfxtp_2_hvt`
and the function check's ngspice session alone; ngspice on the internal nodes (ss, hvt, times after the inputs moved):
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
  -0.75..2.25 ns (then at a 23.4 ps resolution; every flop's tables moved by up to a step).
The clock arc's data (1.0 ns before its edges) is not quite settled for this cell at ss hvt either: SI
falling 1.0 ns before the edge gives CLK->Q fall 728 ps against 716 ps settled (1.6 %); left as is.

`make char-cell CELL="obpcell__sedfxtp_1 obpcell__sedfxtp_2 obpcell__sedfxtp_1_hvt obpcell__sedfxtp_2_hvt" JOBS=4`
(`build/char/partial/report.json` and `comparison.md`; the figures here are the same with the pulse widths
and input energies below): the function check passes at tt, ss and ff, the re-simulation is within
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

All 18 flops and latches pass the function sequence at tt, ss and ff both with the floor lead and
with twice it (a separate run of `SeqFunctionProcedure` against `lib/obpcell.v`), so the full
run's function check is not expected to stop on the cells already in the Liberty.

The block picks the four up with the other flops (`netlist.py` enumerates `CellSpec.sequential`): `make
block`: 776 cells (each sedfxtp twice), 0 detailed-router violations, DRC 0 / 0 / 0, LVS match; `make cells`
of all 92 cells passes.

The scan-enable flop is the slowest of the set: its data path is five stages before the core (DE ->
deb -> en -> e -> mb -> data -> n4), the two aoi22 pull-ups at 0.42 um with two pfets in series; widening
them or folding the enable and scan muxes into one stage is the way to a shorter setup.

The `_hvt` flops leak 0.14-0.20x the standard ones at tt (dfxtp_1_hvt 0.072 nW) and are 12-16 % slower
CLK->Q. **The specification's CLK->Q target (at most 1.2x the kit) is not met (1.2-1.95x)**: the static core has three gates
from CLK to qb, all at the narrowest devices. Bench timings found too short at ss with hvt pull-ups and
0.4 ns clock edges, and lengthened: the preload clock pulse (0.6 -> 1.2 ns), the reference pulse
(0.6 -> 1.2 ns) and the clear arc's start (3 -> 5 ns). The re-simulation (2 ps fixed steps) requires
the setup boundary within 10 % (at least two search steps) of the table: a copy that far below fails,
one that far above passes (at the table value itself dfrtp_1 at ff failed by a hair).

## Min pulse width and pin internal power

The clock pin (a latch's GATE) has a
`min_pulse_width` timing group (rise_constraint: the high pulse, fall_constraint: the low one; a latch
the high one only), one value each at the fast clock edge: the same search and 10 % push-out criterion
as the setup, over widths 0.1..2.2 ns (`pulse_checks`): high, a capturing pulse of that width; low, the
clock falling that long before a capturing edge whose data was set while it was high; each capturing a
1 and a 0 (two side vectors of one entry, the larger written). Capturing a 0 takes the wider pulse:
sdfxtp_1 at tt loaded a 1 from 0.166 ns but Q never fell below 0.233 ns, so the former table (0.166 ns,
capturing a 1 only) was 70 ps short; now 0.239 ns (ss 0.297 -> 0.412 ns; dfxtp_1 at ss 0.297 ->
0.399 ns, at ff 0.116 -> 0.149 ns). Every run then checks that no bench's own clock is narrower than the
measured widths (`bench_pulse_problems`: the benches' narrowest high 1.2 ns, low 1.3 ns between the
clock arc's edges; a run stops otherwise).

Each input has an `internal_power` group (the clock's per clock slew, the others scalar, rise and
fall): the supply energy of the pin's edge in the state where it is largest, over every state in which
its edges leave Q alone (`power_states`: every level of the other inputs, the clock's included, and
every held state they keep; the clock: each data vector and state with next_state = state; not a
clear asserted on a held 1, not a latch's data pin while it is open). One copy walks the states
(`StatePowerProcedure`, chgtol 1e-16 C: within 0.03 fJ of the tables' steps on sdfxtp_1), each state
loaded once by a clock pulse, Q checked after every toggle: dfxtp_1 6 states, dfrtp_1 14, dlxtp_1 4,
sdfxtp_1 56, edfxtp_1 22, sedfxtp_1 148. The former single state (clock low, Q = 0) was the lowest
for many pins: dfxtp_1's CLK rise at tt 2.90 fJ, with Q = 1 3.88 fJ; dlxtp_1's GATE 0.42 against
5.33 fJ; sdfxtp_1's SE rise -0.44 fJ with D = SI against +28.0 fJ with D != SI (SI -1.2 -> +24.5 fJ).
A pin that only couples to VPWR still gives a negative rise and a positive fall (dlxtp_1's D, opaque:
-1.44 / +2.41 fJ). Between the states the other inputs move and every node settles for 2 ns; each
window's ends are checked to draw at most `characterisation.energy_settle_current_a` (1 uA) from the
supply, and a walk that misses it runs again with every time doubled. With the former 0.8 ns,
sedfxtp_1 at ss (clock 0.4 ns) still drew current when the clock rose after D, DE, SE and SI had moved
together: 20.3 fJ written against 2.95 fJ settled; its D and SE rise came out 41.2 and 29.1 fJ against
29.6 and 21.9 fJ. A flip-flop's clock also falls with data that differ from Q, set while it was high:
the master then opens on new data (dfrtp_1 at tt 35.2 fJ, against 21-22 fJ with the data equal to
Q). Those states are walked too (fall only, `PinState.fall_only`) and the clock pin has two power
groups: `when` the state the next edge loads equals Q (the clear's 0 while it is active), and `when`
it differs; each rise_power is the same. Q's clock-arc energy is the event less the first group's rise
and fall, which fire for the same pulse.

Input capacitance comes from the same walk: each pin's charge over its rising and its falling edge
(/ VDD), the largest over its states, as `rise_capacitance` and `fall_capacitance` (`capacitance` the
larger). A latch's data pin also while the latch is open, at the side arc's middle slew and load: the
nodes that follow it add their Miller charge (dlxtp_1's D at tt 2.29 fF, 1.87-1.93 fF closed).

Removal of the clear is searched with Q loaded 0 by a fast clock pulse (0.05 ns edges) with the clear
inactive, then the clear asserted and the data moving to 1 together 3 ns before the edge: nodes left
floating while the clear is asserted remember how they were set, and this history gives the latest
boundary found. dfrtp_1 at ss, clock and clear at 0.4 ns: Q kept from -29 ps on with the clear held from
the cycle's start and the data at 1 throughout, from -25 ps with the clear asserted as the data move,
from -19 ps with that and the fast preload pulse (tt -8, -4, -4 ps; ff -5, +2, +2 ps). Near the boundary
the outcome is not monotonic in the offset: with the first history at tt, 0.4 ns, Q keeps at -14 ps,
loads at -11 ps and keeps from -8 ps on; the search keeps the first passing offset it meets.

Not done yet: the full-library sequential figures on this page (every cell and corner is in the
report's `sequential`), constraint tables for SE/SI/DE (one
value each: a 2 x 2 table per sense would take four times their searches), an LVS of the routed gcd.
