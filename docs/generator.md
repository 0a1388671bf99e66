# Power-clock generator (2N2P)

`make pcg` (`python -m obpcell.flows.ccal.pcg build --jobs N`; module `obpcell/flows/ccal/pcg.py`, report
`obpcell/flows/ccal/pcg_report.py`) writes `build/reports/pcg.{md,json}`: the synchronous 2N2P power-clock
generator of "Single-Rail Adiabatic Logic for Energy-Efficient and CPA-Resistant Cryptographic Circuit in Low-Frequency Medical Devices" (Sec. II-C, Fig. 3-4, Eq. 4; its reference [51], "Efficient power clock generation for
adiabatic logic"), simulation only.
Two kit pfets (`sky130_fd_pr__pfet_01v8`) clamp VPC and VPCB to the generator's DC supply, two kit nfets
(`sky130_fd_pr__nfet_01v8`) clamp them to ground; an ideal inductor L between VPC and VPCB and a tank
capacitor C_E from each to ground resonate at Eq. 4, f0 = 1/(2 pi sqrt(L C/2)), C being everything on one
node. Four time-base pulses (ideal PWL, 1 ns edges, 100 ohm in series) turn each switch on for 8 % of the
period around an extreme of its node: P1 (VPC to supply) with N2 (VPCB to ground) centred on T/4, N1 with P2
on 3T/4. So VPC = VDD/2 + VDD/2 sin(2 pi f t), VPCB its complement, peaks at T/4 and 3T/4 as the CCAL
benches assume, locked to the time base; VDD is the corner's (1.80 V tt, 1.60 V ss, 1.95 V ff).

**Inductor.** With C_E in the hundreds of fF, Eq. 4 asks for inductors of several henries: 101.3 H at
50 kHz, 16.2 H at 125 kHz, 4.05 H at 250 kHz for C_E = 200 fF (the paper's choice, Sec. V). That is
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

Measured (`make pcg`, `build/reports/pcg.md`), C_E = 200 fF, 10 fF per node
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
gate's energy (1.25-1.5 fJ at tt, the CCAL study `../shared/notes/ccal-study.md` beside the checkout). Whatever the time base, it is shared by every
gate on the generator. The paper's "PCG integrated" figures do not say whether they count it.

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

The report runs 24 sweep points with two detuned runs each, 18 calibrated generators, the two step-check
generators and 4 bad inputs, every ngspice session in its own folder under `build/pcg`, which is emptied
first. The report exits non-zero unless every generator locks, both bad inputs are refused, the step check
holds and the sweep's pick is the code's default sizing. Tests: `tests/test_pcg.py`: Eq. 4 against a hand computation; lock at 50, 125 and 250 kHz from real simulations; a
caller-style bench built from `spice_lines` with its own node names shows VPC at VDD and VPCB at 0 at T/4,
the reverse at 3T/4, VPC + VPCB = VDD; the planted L x4 raises, names its parameters and what was measured,
and its report row and line carry no energy; `design` with C_E = 1 fF raises; the sizing pick skips a
point that loses lock when detuned and breaks ties on the time base; `lock_problems` fails on each planted bad figure; the
time-base estimate against the Liberty text. Swapping the two clamp pairs of the time base fails four of them.
