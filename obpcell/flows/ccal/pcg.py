"""The synchronous 2N2P power-clock generator (2N2P-PCG) of Single-Rail Adiabatic Logic for
Energy-Efficient and CPA-Resistant Cryptographic Circuit in Low-Frequency Medical Devices, Sec. II-C
(Fig. 3-4, Eq. 4; its reference [51], Mahmoodi-Meimand and Afzali-Kusha, ISCAS 2001), for
simulation only.

Two kit pfets clamp VPC / VPCB to the generator's DC supply and two kit nfets clamp them to
ground; an ideal inductor L between VPC and VPCB and a tank capacitor C_E from each of them
to ground resonate at Eq. 4, f0 = 1 / (2 pi sqrt(L C / 2)), C the whole capacitance of one
node (C_E, the logic load, the switches' own junctions). Four external time-base pulses turn
the switches on only around the extremes of the sinusoids, where the tank voltage already
equals the rail and the inductor current crosses zero: P1 (VPC to supply) and N2 (VPCB to
ground) around t = T/4 + kT, N1 (VPC to ground) and P2 (VPCB to supply) around 3T/4 + kT.
So VPC = VDD/2 + VDD/2 sin(2 pi f t) and VPCB its complement, locked to the time base; the
DC supply only restores what the tank and its load lost since the last clamp.

L is first taken from Eq. 4 with C = C_E + load, then recalibrated by measurement: a free
ringing run (switches held off) with the load attached gives the natural frequency, hence
the node's real capacitance, and L is recomputed from it (2 % of detuning is known to cost
the generator 2.4-4x its energy, ../shared/notes/sim-route-tools.md, section 8); a driven
trim then moves L (by under 1 %) until VPC peaks on its clamp's centre, T/4. A design is
accepted only if the final driven run locks (`LockTolerance`); otherwise `PcgLockError` names
the parameter set and what was measured, and no energy is given.

API used by the CCAL gate benches: `PcgDesign`, `design`, `spice_lines`, `settle_time_s`,
`dc_energy_expr`. `python -m obpcell.flows.ccal.pcg build` writes the report
(build/reports/pcg.{md,json}, `obpcell.flows.ccal.pcg_report`).
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from obpcell.flows.characterize.bench import CORNERS, _ps
from obpcell.flows.characterize.models import write_fet_lib
from obpcell.signoff.tools import executable, kit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEFAULT_C_E_F = 200e-15      # the paper's optimum tank capacitor (Single-Rail Adiabatic Logic ..., Sec. V)
# Switch sizes and time-base pulse width: chosen by the sweep of the report (pcg_report.py)
# for the lowest DC energy per period of the unloaded generator at tt and ss among the points
# that still lock with L 1 % off (narrower pulses do not); the report fails if its pick differs.
DEFAULT_WN_UM = 0.42
DEFAULT_WP_UM = 0.84
DEFAULT_L_UM = 0.5
DEFAULT_PULSE_FRAC = 0.08   # each switch is on for this fraction of the period
EDGE_NS = 1.0                # time-base rise/fall time
R_TB_OHM = 100.0             # series resistance of each time-base source (ngspice robustness)
STEPS_PER_PERIOD = 1000      # max step T/1000: per-period energies within 0.01 fJ of T/4000
RING_PERIODS = 4             # free-ringing run: periods measured
LOCK_PERIODS = 20            # driven run length
SETTLE_MIN_PERIODS = 3
SPICE_OPTIONS = ".option klu method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17 vntol=1e-6"


class PcgLockError(RuntimeError):
    """The generator does not lock or oscillate for this parameter set."""


@dataclass(frozen=True)
class LockTolerance:
    """What "locked" means: the outputs' measured frequency, swing, distortion, complementarity
    and a stationary DC energy per period."""
    freq_rel: float = 0.005        # |f_meas - f| / f
    swing_rel: float = 0.05        # max >= (1 - x) VDD, min <= x VDD, and no more than x VDD beyond the rails
    thd_pct: float = 3.0           # THD of VPC and VPCB (ngspice `fourier`, 10 harmonics)
    comp_rel: float = 0.05         # |VPC + VPCB - VDD| <= x VDD at every settled time step
    settle_fj: float = 0.05        # a settled period's energy is within this (or settle_rel) of the last one's
    settle_rel: float = 0.01


TOLERANCE = LockTolerance()


@dataclass(frozen=True)
class PcgDesign:
    """One generator: target frequency, tank, load it is calibrated for, switch sizing and
    time base, corner; `l_h` is the calibrated inductor, `l_eq4_h` the Eq. 4 value from
    C_E + load alone, `f_nat_eq4_hz` the natural frequency measured with the latter,
    `l_ring_h` the inductor that makes the free-ringing frequency f (`f_nat_hz` measured with
    it), and `l_h` that one trimmed so that VPC peaks at the centre of its clamp (T/4)."""
    f_hz: float
    corner: str
    c_e_f: float
    load_f: float
    l_h: float
    vdd: float
    wn_um: float = DEFAULT_WN_UM
    wp_um: float = DEFAULT_WP_UM
    l_um: float = DEFAULT_L_UM
    pulse_frac: float = DEFAULT_PULSE_FRAC
    l_eq4_h: float = 0.0
    f_nat_eq4_hz: float = 0.0
    f_nat_hz: float = 0.0
    l_ring_h: float = 0.0
    settle_periods: int = SETTLE_MIN_PERIODS
    l_start_h: float = 0.0       # a warm start's inductor (`scaled_l_h`), 0 after Eq. 4 and the free ring

    @property
    def period_s(self) -> float:
        return 1.0 / self.f_hz

    @property
    def pulse_s(self) -> float:
        return self.pulse_frac / self.f_hz

    def label(self) -> str:
        return (f"f={self.f_hz / 1e3:g} kHz corner={self.corner} C_E={self.c_e_f * 1e15:g} fF "
                f"load={self.load_f * 1e15:g} fF L={self.l_h:.6g} H Wn/Wp/L={self.wn_um:g}/{self.wp_um:g}/"
                f"{self.l_um:g} um pulse={self.pulse_frac * 100:g} % of T")


@dataclass
class PcgMeasurement:
    """A driven run: per-period DC energies (J, from t = kT), the outputs' extremes (V), the
    measured frequency (Hz), THD (%), the largest |VPC + VPCB - VDD| (V) and VPC's peak time
    within its period as a fraction of T (ideal 0.25)."""
    energies_j: list[float]
    vpc_min: float
    vpc_max: float
    vpcb_min: float
    vpcb_max: float
    f_meas_hz: float
    thd_vpc_pct: float
    thd_vpcb_pct: float
    comp_err_v: float
    peak_phase: float
    settle_periods: int = 0
    tb_energy_j: float = math.nan      # time-base sources, per period, over the settled window
    window: int = 1                    # periods in the settled window (the last ones)
    gate_charge_c: dict = field(default_factory=dict)   # per switch, charge at its 0 -> VDD gate edge
    problems: list[str] = field(default_factory=list)

    @property
    def energy_j(self) -> float:
        """DC energy per period, the mean over the settled window (the last `window` periods)."""
        return sum(self.energies_j[-self.window:]) / self.window


def l_eq4(f_hz: float, c_f: float) -> float:
    """Eq. 4 solved for L: f0 = 1 / (2 pi sqrt(L C/2))  ->  L = 2 / ((2 pi f0)^2 C)."""
    return 2.0 / ((2 * math.pi * f_hz) ** 2 * c_f)


def c_eq4(f_hz: float, l_h: float) -> float:
    """Eq. 4 solved for C (per node): the capacitance a measured frequency implies."""
    return 2.0 / ((2 * math.pi * f_hz) ** 2 * l_h)


def settle_time_s(d: PcgDesign) -> float:
    """How long a bench must run before measuring: the periods the calibrated generator took
    to reach a stationary DC energy per period from a `uic` start (its own initial conditions;
    from a DC operating point instead it takes about 20 periods more)."""
    return d.settle_periods / d.f_hz


def dc_energy_expr(supply: str = "vpcg") -> str:
    """Power delivered by the generator's DC supply (integrate over whole periods)."""
    return f"-v({supply})*i(V{supply})"


def _tag(node: str) -> str:
    return re.sub(r"\W", "_", node)


SWITCHES = ("p1", "n2", "n1", "p2")


def timebase_energy_expr(vpc: str = "vpc") -> str:
    """Power the four ideal time-base sources of the generator whose VPC node is `vpc`
    deliver (into their series resistors and the switch gates; integrate over whole
    periods). Our own CMOS drivers would spend about this plus their internal energy."""
    t = _tag(vpc)
    return " ".join(f"-v(pcg_{t}_s{sw})*i(VPCG_{t}_T{sw.upper()})" for sw in SWITCHES).replace(" -", " - ").replace("- -", "-")


def spice_lines(d: PcgDesign, vpc: str = "vpc", vpcb: str = "vpcb", supply: str = "vpcg") -> list[str]:
    """The generator's netlist lines: the DC supply `V<supply>` (node <supply> to 0), the four
    switches, L, the two C_E and the four time-base sources (each through R_TB_OHM). No
    model library, temperature or analysis lines. Element and internal node names carry the
    VPC node's name, so two generators can share a deck. Run it with `uic`: the tank then
    starts in its steady state (VPC = VPCB = VDD/2, inductor current at its peak) and
    settle_time_s applies; from the DC operating point the first clamp at T/4 sets the swing
    and the energy per period takes about 20 periods more to settle. The clamps are centred on
    T/4 (P1, N2) and 3T/4 (N1, P2), so a measuring window that starts at kT or kT + T/2 never
    cuts one. pulse_frac = 0 holds every
    switch off (free ringing, for calibration)."""
    t = _tag(vpc)
    T_ns = d.period_s * 1e9
    tw_ns = d.pulse_s * 1e9
    i0 = -d.vdd / (2 * math.pi * d.f_hz * d.l_h)     # inductor current vpc -> vpcb at t = 0
    lines = [f"* 2N2P power-clock generator: {d.label()}",
             f"V{supply} {supply} 0 {d.vdd:g}",
             f"XPCG_{t}_P1 {vpc} pcg_{t}_gp1 {supply} {supply} {PFET} w={d.wp_um:g} l={d.l_um:g}",
             f"XPCG_{t}_N1 {vpc} pcg_{t}_gn1 0 0 {NFET} w={d.wn_um:g} l={d.l_um:g}",
             f"XPCG_{t}_P2 {vpcb} pcg_{t}_gp2 {supply} {supply} {PFET} w={d.wp_um:g} l={d.l_um:g}",
             f"XPCG_{t}_N2 {vpcb} pcg_{t}_gn2 0 0 {NFET} w={d.wn_um:g} l={d.l_um:g}",
             f"LPCG_{t} {vpc} {vpcb} {d.l_h:.9g} ic={i0:.9g}",
             f"CPCG_{t}_E1 {vpc} 0 {d.c_e_f:.6g} ic={d.vdd / 2:g}",
             f"CPCG_{t}_E2 {vpcb} 0 {d.c_e_f:.6g} ic={d.vdd / 2:g}"]
    # (switch, off level, on level, centre of its pulse in the period)
    for sw, off, on, centre in (("p1", d.vdd, 0.0, 0.25), ("n2", 0.0, d.vdd, 0.25),
                                ("n1", 0.0, d.vdd, 0.75), ("p2", d.vdd, 0.0, 0.75)):
        src = f"VPCG_{t}_T{sw.upper()} pcg_{t}_s{sw} 0 "
        if d.pulse_frac <= 0:
            lines.append(src + f"{off:g}")
        else:
            delay = centre * T_ns - tw_ns / 2 - EDGE_NS / 2
            lines.append(src + f"PULSE({off:g} {on:g} {_ps(delay)} {_ps(EDGE_NS)} {_ps(EDGE_NS)} "
                               f"{_ps(tw_ns - EDGE_NS)} {_ps(T_ns)})")
        lines.append(f"RPCG_{t}_T{sw.upper()} pcg_{t}_s{sw} pcg_{t}_g{sw} {R_TB_OHM:g}")
    return lines


# ---------------------------------------------------------------- benches of the generator alone

_MEAS = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)
_THD = re.compile(r"Fourier analysis for (\S+):\s*\n\s*No\. Harmonics:\s*\d+,\s*THD:\s*([-+0-9.eE]+)\s*%")


def _header(d: PcgDesign, fet_lib: Path) -> list[str]:
    c = CORNERS[d.corner]
    return [f"* 2N2P-PCG bench {d.label()}", f".lib {fet_lib} {c.models}", f".temp {c.temp_c:g}",
            SPICE_OPTIONS]


def _run(deck: str, workdir: Path, stem: str) -> tuple[dict[str, float], dict[str, float], str]:
    """One ngspice session in its own folder (a shared .spiceinit can be read half-written):
    measurements by name, THD by vector, and the log text."""
    workdir = Path(workdir).resolve() / stem
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{stem}.sp"
    sp.write_text(deck)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    p = subprocess.run([executable("ngspice"), "-b", str(sp)], capture_output=True, text=True,
                       cwd=workdir, env=kit().env(), timeout=900)
    log = p.stdout + p.stderr
    (workdir / f"{stem}.log").write_text(log)
    if p.returncode != 0 or "Timestep too small" in log:
        raise PcgLockError(f"ngspice failed (exit {p.returncode}; log {workdir / stem}.log)")
    meas = {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}
    thd = {k.lower(): float(v) for k, v in _THD.findall(p.stdout)}
    return meas, thd, log


def _tran(d: PcgDesign, periods: float) -> str:
    T_ns = d.period_s * 1e9
    return f".tran {_ps(T_ns / STEPS_PER_PERIOD)} {_ps(periods * T_ns)} 0 {_ps(T_ns / STEPS_PER_PERIOD)} uic"


def _bench(d: PcgDesign, fet_lib: Path, ctl: list[str], periods: float, load_lines: tuple[str, ...] = ()) -> str:
    lines = _header(d, fet_lib) + spice_lines(d) + list(load_lines) + [
        f"CLOAD1 vpc 0 {d.load_f:.6g}", f"CLOAD2 vpcb 0 {d.load_f:.6g}",
        f".ic v(vpc)={d.vdd / 2:g} v(vpcb)={d.vdd / 2:g}",
        _tran(d, periods), ".control", "run"] + ctl + ["quit", ".endc", ".end", ""]
    if d.load_f <= 0:
        lines = [ln for ln in lines if not ln.startswith("CLOAD")]
    return "\n".join(lines)


def free_ring_hz(d: PcgDesign, fet_lib: Path, workdir: Path, stem: str, load_lines: tuple[str, ...] = ()) -> float:
    """Natural frequency of the tank with its load and the switches held off, from the
    differential output's rising zero crossings over RING_PERIODS periods."""
    ring = replace(d, pulse_frac=0.0)
    ctl = ["let vd = v(vpc) - v(vpcb)",
           "meas tran ta when vd=0 rise=1",
           f"meas tran tb when vd=0 rise={RING_PERIODS + 1}"]
    m, _, _ = _run(_bench(ring, fet_lib, ctl, RING_PERIODS + 1.6, load_lines), workdir, stem)
    if "ta" not in m or "tb" not in m or m["tb"] <= m["ta"]:
        raise PcgLockError(f"2N2P-PCG {d.label()}: the tank does not ring with the switches off "
                           f"(fewer than {RING_PERIODS + 1} rising zero crossings of VPC - VPCB)")
    return RING_PERIODS / (m["tb"] - m["ta"])


def _rising_edges(d: PcgDesign, k: int) -> dict[str, tuple[float, float]]:
    """Per switch, a window around its gate's 0 -> VDD edge in period k: the start of the
    pulse for the nfets, its end for the pfets."""
    T, tw, e = d.period_s, d.pulse_s, EDGE_NS * 1e-9
    out = {}
    for sw, centre in (("p1", 0.25), ("n2", 0.25), ("n1", 0.75), ("p2", 0.75)):
        t = k * T + centre * T + (tw / 2 if sw.startswith("p") else -tw / 2) - e / 2
        out[sw] = (t - 2 * e, t + min(30 * e, tw / 2))
    return out


def measure(d: PcgDesign, fet_lib: Path, workdir: Path, stem: str, periods: int = LOCK_PERIODS,
            load_lines: tuple[str, ...] = ()) -> PcgMeasurement:
    """The driven run: every period's DC energy (from t = kT), and over the last third of the
    run the outputs' extremes, frequency (mean period of VPC's mid-rail rising crossings),
    VPC's peak position, complementarity and THD (ngspice `fourier` over the last period)."""
    T = d.period_s
    n = max(3, periods // 3)                 # settled periods measured
    t0 = (periods - n) * T
    td = t0 + T / 8                          # VPC rises through mid-rail at kT: start between crossings
    end = periods * T + T / 2                # the run goes half a period beyond the last window
    e = dc_energy_expr("vpcg")
    ctl = [f"let pdc = {e}", f"let ptb = {timebase_energy_expr('vpc')}", "let vsum = v(vpc) + v(vpcb)"]
    ctl += [f"meas tran e{k} integ pdc from={k * T:.9g} to={(k + 1) * T:.9g}" for k in range(periods)]
    ctl += [f"meas tran etb integ ptb from={t0:.9g} to={periods * T:.9g}"]
    ctl += [f"meas tran {w}{v} {w} v({v}) from={t0:.9g} to={end:.9g}"
            for v in ("vpc", "vpcb") for w in ("min", "max")]
    mid = f"v(vpc)={d.vdd / 2:g}"
    ctl += [f"meas tran smin min vsum from={t0:.9g} to={end:.9g}",
            f"meas tran smax max vsum from={t0:.9g} to={end:.9g}",
            f"meas tran tc1 when {mid} rise=1 td={td:.9g}",
            f"meas tran tc2 when {mid} rise={n} td={td:.9g}",
            f"meas tran tcx when {mid} rise={n + 1} td={td:.9g}",
            f"meas tran tf1 when {mid} fall=1 td={td:.9g}",
            f"fourier {d.f_hz:.9g} v(vpc) v(vpcb)"]
    # the charge each time-base source puts on its switch gate at its 0 -> VDD edge, in the
    # last whole period (what a CMOS driver would draw from its supply for that gate): the
    # source current integrated by the solver itself into a 1 fF capacitor (`integ` over the
    # few time points of a 1 ns edge is not accurate)
    probes = []
    for sw, (t_lo, t_hi) in _rising_edges(d, periods - 1).items():
        probes += [f"FQ{sw} 0 pcgq_{sw} VPCG_vpc_T{sw.upper()} 1", f"CQ{sw} pcgq_{sw} 0 1f",
                   f"RQ{sw} pcgq_{sw} 0 1e12"]
        ctl += [f"meas tran qa{sw} find v(pcgq_{sw}) at={t_lo:.9g}",
                f"meas tran qb{sw} find v(pcgq_{sw}) at={t_hi:.9g}"]
    m, thd, _ = _run(_bench(d, fet_lib, ctl, periods + 0.5, tuple(load_lines) + tuple(probes)), workdir, stem)
    problems = []
    energies = [m.get(f"e{k}") for k in range(periods)]
    if any(x is None for x in energies):
        raise PcgLockError(f"2N2P-PCG {d.label()}: no DC energy measured for every period")
    f_meas = 0.0
    if "tc1" in m and "tc2" in m and m["tc2"] > m["tc1"]:
        f_meas = (n - 1) / (m["tc2"] - m["tc1"])
        if "tcx" in m:
            problems.append(f"VPC rises through mid-rail more than once per period "
                            f"(more than {n} times in the last {n} periods)")
    else:
        problems.append(f"VPC does not rise through mid-rail once per period (fewer than {n} times "
                        f"in the last {n} periods)")
    # a mid-rail rise then fall brackets VPC's peak; a fall then rise its trough
    peak_phase = math.nan
    if "tc1" in m and "tf1" in m:
        r, f = m["tc1"], m["tf1"]
        peak = (r + f) / 2 if f > r else (r + f) / 2 + T / 2
        peak_phase = (peak / T) % 1.0
    comp = max(abs(m.get("smin", 0) - d.vdd), abs(m.get("smax", 0) - d.vdd))
    return PcgMeasurement(
        energies_j=energies, vpc_min=m.get("minvpc", math.nan), vpc_max=m.get("maxvpc", math.nan),
        vpcb_min=m.get("minvpcb", math.nan), vpcb_max=m.get("maxvpcb", math.nan), f_meas_hz=f_meas,
        thd_vpc_pct=thd.get("v(vpc)", math.nan), thd_vpcb_pct=thd.get("v(vpcb)", math.nan),
        comp_err_v=comp, peak_phase=peak_phase, settle_periods=settle_periods(energies),
        tb_energy_j=m.get("etb", math.nan) / n, window=n,
        gate_charge_c={sw: abs(m[f"qb{sw}"] - m[f"qa{sw}"]) * 1e-15 if f"qa{sw}" in m and f"qb{sw}" in m
                       else math.nan for sw in SWITCHES}, problems=problems)


def settle_periods(energies_j: list[float], tol: LockTolerance = TOLERANCE) -> int:
    """The first period from which every period's DC energy stays within tolerance of the
    last one's (len(energies) if even the second-last does not)."""
    last = energies_j[-1]
    lim = max(tol.settle_fj * 1e-15, tol.settle_rel * abs(last))
    k = len(energies_j) - 1
    while k > 0 and abs(energies_j[k - 1] - last) <= lim:
        k -= 1
    return k


def lock_problems(d: PcgDesign, m: PcgMeasurement, tol: LockTolerance = TOLERANCE) -> list[str]:
    """Every way in which the driven run fails to lock (empty: locked)."""
    out = list(m.problems)
    v = d.vdd
    if m.f_meas_hz <= 0 or abs(m.f_meas_hz - d.f_hz) > tol.freq_rel * d.f_hz:
        out.append(f"frequency {m.f_meas_hz / 1e3:.4g} kHz, target {d.f_hz / 1e3:g} kHz "
                   f"(tolerance {tol.freq_rel * 100:g} %)")
    for name, lo, hi in (("VPC", m.vpc_min, m.vpc_max), ("VPCB", m.vpcb_min, m.vpcb_max)):
        if not (hi >= (1 - tol.swing_rel) * v and lo <= tol.swing_rel * v
                and hi <= (1 + tol.swing_rel) * v and lo >= -tol.swing_rel * v):
            out.append(f"{name} swings {lo:.3f}..{hi:.3f} V, expected 0..{v:g} V within {tol.swing_rel * v:.3f} V")
    for name, x in (("VPC", m.thd_vpc_pct), ("VPCB", m.thd_vpcb_pct)):
        if not (x <= tol.thd_pct):
            out.append(f"THD of {name} {x:.3g} % (limit {tol.thd_pct:g} %)")
    if not (m.comp_err_v <= tol.comp_rel * v):
        out.append(f"VPC + VPCB departs from {v:g} V by {m.comp_err_v:.3f} V (limit {tol.comp_rel * v:.3f} V)")
    if m.settle_periods > len(m.energies_j) - m.window:
        out.append(f"no steady state: DC energy per period still moving at the end of {len(m.energies_j)} periods "
                   f"(last three {', '.join(f'{x * 1e15:.3f}' for x in m.energies_j[-3:])} fJ)")
    return out


def check_lock(d: PcgDesign, m: PcgMeasurement, tol: LockTolerance = TOLERANCE) -> None:
    bad = lock_problems(d, m, tol)
    if bad:
        raise PcgLockError(f"2N2P-PCG does not lock: {d.label()}: " + "; ".join(bad))


def ring_calibrate(d: PcgDesign, fet_lib: Path, workdir: Path, load_lines: tuple[str, ...] = ()) -> PcgDesign:
    """Step 1, with the load attached: free ring with the Eq. 4 inductor, take the node
    capacitance the measured frequency implies, recompute L (once more if the second free
    ring is still off by more than 0.1 %)."""
    f_nat = free_ring_hz(d, fet_lib, workdir, "ring0", load_lines)
    out = replace(d, f_nat_eq4_hz=f_nat)
    for i in (1, 2):
        out = replace(out, l_h=l_eq4(d.f_hz, c_eq4(f_nat, out.l_h)))
        f_nat = free_ring_hz(out, fet_lib, workdir, f"ring{i}", load_lines)
        out = replace(out, f_nat_hz=f_nat, l_ring_h=out.l_h)
        if abs(f_nat - d.f_hz) <= 1e-3 * d.f_hz:
            break
    return out


def phase_trim(d: PcgDesign, fet_lib: Path, workdir: Path, load_lines: tuple[str, ...] = (),
               periods: int = LOCK_PERIODS) -> tuple[PcgDesign, PcgMeasurement]:
    """Step 2, driven: while a switch holds its node at the rail the tank stops swinging, so a
    tank tuned exactly to f lags its clamps (VPC's peak at 0.27 T instead of T/4 with 10 %
    pulses) and the clamps then fight the inductor current; put VPC's peak on the clamp
    centre (T/4) by a secant on L (at most TRIM_STEPS short driven runs), then the full
    driven run of the result: the design's measurement."""
    pts: list[tuple[float, float]] = []
    cur = d
    m = measure(cur, fet_lib, workdir, "trim0", TRIM_PERIODS, load_lines)
    for i in range(1, TRIM_STEPS + 1):
        pts.append((cur.l_h, m.peak_phase))
        if not math.isfinite(m.peak_phase) or abs(m.peak_phase - 0.25) <= PHASE_TOL:
            break
        if len(pts) == 1:
            l_next = cur.l_h * (1 - TRIM_FIRST_STEP)
        else:
            (l1, p1), (l2, p2) = pts[-2], pts[-1]
            l_next = l2 + (0.25 - p2) * (l2 - l1) / (p2 - p1) if p2 != p1 else l2
        l_next = min(max(l_next, d.l_h * (1 - TRIM_RANGE)), d.l_h * (1 + TRIM_RANGE))
        cur = replace(cur, l_h=l_next)
        m = measure(cur, fet_lib, workdir, f"trim{i}", TRIM_PERIODS, load_lines)
    return cur, measure(cur, fet_lib, workdir, "lock", periods, load_lines)


def scaled_l_h(d: PcgDesign, f_hz: float) -> float:
    """Eq. 4 carried to another frequency: the same tank and load resonate at f_hz with L
    scaled by (f / f_hz)^2 (the node capacitance does not depend on f)."""
    return d.l_h * (d.f_hz / f_hz) ** 2


def warm_trim(d: PcgDesign, fet_lib: Path, workdir: Path, load_lines: tuple[str, ...] = (),
              periods: int = LOCK_PERIODS) -> tuple[PcgDesign, PcgMeasurement]:
    """Calibration from a near inductor (`scaled_l_h` of the same load calibrated at another
    frequency) instead of Eq. 4 and the free ring: the full driven run first; if VPC already
    peaks within PHASE_TOL of T/4 that run is the design's measurement (the same stop as the
    trim's), else the trim from there and a new driven run."""
    m = measure(d, fet_lib, workdir, "warm", periods, load_lines)
    if math.isfinite(m.peak_phase) and abs(m.peak_phase - 0.25) <= PHASE_TOL:
        return d, m
    return phase_trim(d, fet_lib, workdir, load_lines, periods)


TRIM_STEPS = 3
TRIM_PERIODS = 12          # a trim run: VPC's peak over its last 4 periods (settled after <= 7)
TRIM_FIRST_STEP = 0.01     # the second point of the secant: L 1 % lower
TRIM_RANGE = 0.05          # the trim never moves L more than 5 % from the free-ring value
PHASE_TOL = 0.002          # VPC's peak within 0.002 T (0.7 degrees) of T/4


def design(f_hz: float, corner: str, load_f: float, c_e_f: float = DEFAULT_C_E_F, *,
           wn_um: float = DEFAULT_WN_UM, wp_um: float = DEFAULT_WP_UM, l_um: float = DEFAULT_L_UM,
           pulse_frac: float = DEFAULT_PULSE_FRAC, workdir: Path | None = None,
           load_lines: tuple[str, ...] = ()) -> PcgDesign:
    """A calibrated, locked generator for `f_hz` at `corner` with `load_f` per output node
    standing for the gates; raises PcgLockError naming the parameter set and what was
    measured if it does not lock. `load_lines` (optional): netlist lines of the real load on
    nodes `vpc`/`vpcb` (with their .include lines), attached during calibration beside load_f;
    the design is only as good as the load it was calibrated with (L 1 % off already costs
    about 10x the DC energy, see the README)."""
    d, _ = design_and_measure(f_hz, corner, load_f, c_e_f, wn_um=wn_um, wp_um=wp_um, l_um=l_um,
                              pulse_frac=pulse_frac, workdir=workdir, load_lines=load_lines)
    return d


def design_and_measure(f_hz: float, corner: str, load_f: float, c_e_f: float = DEFAULT_C_E_F, *,
                       wn_um: float = DEFAULT_WN_UM, wp_um: float = DEFAULT_WP_UM, l_um: float = DEFAULT_L_UM,
                       pulse_frac: float = DEFAULT_PULSE_FRAC, workdir: Path | None = None,
                       l_h: float | None = None, load_lines: tuple[str, ...] = (),
                       periods: int = LOCK_PERIODS, l_start_h: float | None = None) -> tuple[PcgDesign, PcgMeasurement]:
    """`design` plus the driven run's measurement (`periods` long). `l_h` skips the
    calibration and uses that inductor as given (to show what a wrong L does); `l_start_h`
    replaces Eq. 4 and the free ring by that inductor and calibrates from it (`warm_trim`)."""
    if corner not in CORNERS:
        raise PcgLockError(f"2N2P-PCG: unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    if not (f_hz > 0 and c_e_f >= 0 and load_f >= 0 and c_e_f + load_f > 0):
        raise PcgLockError(f"2N2P-PCG: f={f_hz} Hz, C_E={c_e_f} F, load={load_f} F: need f > 0 "
                           f"and a positive tank capacitance")
    if not (0 < pulse_frac < 0.25 and pulse_frac / f_hz > 2 * EDGE_NS * 1e-9):
        raise PcgLockError(f"2N2P-PCG: f={f_hz / 1e3:g} kHz, pulse {pulse_frac * 100:g} % of T: the time-base "
                           f"pulse must be shorter than T/4 and longer than two {EDGE_NS:g} ns edges")
    l0 = l_eq4(f_hz, c_e_f + load_f)
    d = PcgDesign(f_hz=f_hz, corner=corner, c_e_f=c_e_f, load_f=load_f, l_h=l0 if l_h is None else l_h,
                  vdd=CORNERS[corner].vdd, wn_um=wn_um, wp_um=wp_um, l_um=l_um, pulse_frac=pulse_frac,
                  l_eq4_h=l0)
    tmp = None
    if workdir is None:
        tmp = Path(tempfile.mkdtemp(prefix="pcg_"))
        workdir = tmp
    try:
        workdir = Path(workdir)
        fet_lib = write_fet_lib(workdir / "models")
        if l_h is None and l_start_h:
            d, m = warm_trim(replace(d, l_h=l_start_h, l_start_h=l_start_h), fet_lib, workdir, tuple(load_lines),
                             periods)
        elif l_h is None:
            d = ring_calibrate(d, fet_lib, workdir, tuple(load_lines))
            d, m = phase_trim(d, fet_lib, workdir, tuple(load_lines), periods)
        else:
            m = measure(d, fet_lib, workdir, "lock", periods, tuple(load_lines))
        d = replace(d, settle_periods=max(SETTLE_MIN_PERIODS, m.settle_periods))
        check_lock(d, m)
        return d, m
    finally:
        if tmp is not None:
            shutil.rmtree(tmp, ignore_errors=True)


if __name__ == "__main__":
    import sys

    from obpcell.flows.ccal.pcg_report import main

    sys.exit(main())
