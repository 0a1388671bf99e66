# CCAL simulation

The six CCAL gates ([CCAL gates](ccal.md)) simulated on their 2N2P generators ([power-clock
generator](generator.md)): function, swing, hold margin and energy against the kit's static gates.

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
own 2N2P generator (`pcg.py`, [power-clock generator](generator.md)) calibrated with that DUT attached, anew on every run (nothing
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
frequency (the generator's energies need its tight tolerances, `pcg.SPICE_OPTIONS`, at which one deck of all
DUTs is far slower than a deck per DUT), one per corner and frequency for
the eight static references, the step check, and two candidate screens; all in one pool, a corner and
frequency's sessions starting as soon as its generators are calibrated.

**Phase.** VPC = V/2 + V/2 sin(wt): evaluation half [0, T/2] (VPC > VPCB), peak at T/4, hold half
[T/2, T]. Inputs change once per period at 3T/4, the VPC minimum in the middle of the hold half: that is
where a flop clocked at the VPC minimum launches, the CCAL study (`../shared/notes/ccal-study.md`
beside the checkout, section 6)
measured it the cheapest launch phase (in the evaluation half 3-6x, at the peak as much as static CMOS),
and it puts the charge sharing of a changing input inside the hold check. 1 ns edges behind 100 ohm, the
second input 0.5 ns after the first. Sequences: a de Bruijn sequence of the 2^n input vectors, so one
cyclic pass holds each of the 2^(2n) old -> new transitions once (1-input DUTs repeat theirs 4 times in the
16 measured periods; their per-transition energy is the mean of the repeats, which agree within 0.007 fJ).

**Pass marks** (every stage output, every measured period, corner supply V; the specification's
`ccal.peak_margin_v` and `ccal.hold_margin_v`): at the VPC peak VOH >= V - 0.1 and VOL <= 0.1 V; through
the whole hold half, inputs changing in it, a 1 >= V/2 + 0.15 V and a 0 <= V/2 - 0.15 V. Required at tt, ss and ff, all three frequencies. Static CMOS: the same marks on its settled
output. Energy: E = integral of V_P I_P over one period from the input edge (Eq. 5 of
"Single-Rail Adiabatic Logic for Energy-Efficient and CPA-Resistant Cryptographic Circuit in Low-Frequency Medical Devices"), (a) through the gate's VPC and VPCB pins (0 V ammeters), (b) "PCG integrated":
the DC energy of the gate's own generator plus its four time-base sources, and (b) minus the generator
alone; static CMOS: its DC supply. Emin, Emax, Eavg, NED = (Emax - Emin)/Emax, NSD = sigma/Eavg over the
2^(2n) transitions (Eq. 2-3). Per-period energies are negative where the load returns charge to a clock;
over the closed de Bruijn loop Eavg is the dissipation, and NED can exceed 1.

**The gates simulated are the drawn ones**: the Magic R+C netlists of `make cells`
(`build/cells/ext/rc/obpcell__ccal_*.spice`; the report names each file and the tests check that they are the
extracted ones), ports from their schematics, functions from the cell descriptions. Topology and sizes are in
[CCAL gates](ccal.md). This bench was first run on hand-written stand-ins (`tests/cases/ccal_*.spice`, still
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

**Measured** (`make ccal` in a fresh-clone `CI=true bash .ci/run`; `build/reports/ccal.{md,json}`): the drawn gates' R+C netlists,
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

**The specification's targets at 50 kHz** (CCAL Eavg / the kit's static CMOS of the same function): all met.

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

**Against the published figures** ("Single-Rail Adiabatic Logic ...", Tables II-V, in the paper's own process; printed beside ours in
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
chgtol 1e-16, T/2000 (the static references and the candidate screens at reltol 1e-4, T/1000). No ngspice session
stopped on "timestep too small". The run repeats every tt 50 kHz CCAL ngspice session at half the step and requires
every per-period energy, pins and generator (DC + time base), to move by less than 0.1 fJ: largest change
0.077 fJ (XOR2; the chain 0.071 fJ). What it took: at ngspice's default tolerances the generator's
per-period DC and time-base energies moved by up to 1.5 fJ when the step was halved, and the ideal-clock
XNOR2 by 0.24 fJ at reltol 1e-4.

**Generators per run.** A run designs 72 generators: 8 calibrated from scratch at tt 50 kHz, then 64
warm starts (in one run 39 locked in their first driven run and 25 needed the trim). `make test` starts
the CCAL set first and runs the throughput stages beside it at a lower CPU priority (`BULK` in the
Makefile).

**Planted faults** (`tests/test_ccal_sim.py`, one ngspice session of its own, tt 250 kHz, ideal clocks): on copies of the drawn gates' R+C netlists (`faults.py`), VP cut (M1's drain moved to a new node) in the inverter and
the NAND2 (held 1 at 0.55 V), VPC swapped with VPCB at the NAND2's and the XOR2's ports, the NAND2's B
nfet tied to A (a NAND2 that is an inverter of A), the XOR2's first B nfet tied to A: each fails the
functional check; the true inverter, NAND2 and XOR2 in the same deck pass. The fault functions also work on
Magic's net names (`VPCB.t0`). Further tests: the de Bruijn sequences hold every transition once (a plain
count does not), NED/NSD by hand, every transcribed column of Tables II/IV recomputed (NED from Emin/Emax;
the paper's own XOR 125 kHz CCAL NED of 1.1023 % disagrees with its Emin/Emax, 1.02 %, the one known
exception) and Tables III/V from II/IV; on the build's report: every CCAL gate and the chain pass at every
corner and frequency, every energy table recomputed from the per-transition energies (a copy with one
figure changed fails), the generator measure present or its lock failure named, the step check, the targets.
