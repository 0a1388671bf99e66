"""The 2N2P power-clock generator (obpcell/flows/ccal/pcg.py): Eq. 4, lock at every CCAL frequency
from real (short) ngspice runs, complementary outputs through the API the gate benches use, and the
bad-input path (an exception naming the parameters and what was measured, no energy written)."""
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from obpcell import spec
from obpcell.flows.ccal import pcg
from obpcell.flows.ccal import pcg_report
from obpcell.flows.characterize.models import write_fet_lib

ROOT = Path(__file__).resolve().parents[1]
TT = spec.corner("tt").name
VDD = spec.corner("tt").vdd_v
LOAD = spec.value("ccal.load_f")
FREQS_HZ = tuple(spec.value("ccal.frequencies_hz"))
F_HZ = sorted(FREQS_HZ)[len(FREQS_HZ) // 2]      # a middle CCAL frequency


def test_eq4_inductor_against_hand_computation():
    # points of the test's own, not the specification's frequencies
    # by hand: 2 pi 100 kHz = 628318.53 rad/s; squared 3.94784e11; x 210 fF = 0.0829047; 2 / that = 24.1241 H
    assert pcg.l_eq4(100e3, 210e-15) == pytest.approx(24.1241, rel=1e-4)
    # 40 kHz, 200 fF: 2 / ((251327.41)^2 x 200e-15) = 2 / 0.0126331 = 158.31 H (several henries: ideal element only)
    assert pcg.l_eq4(40e3, 200e-15) == pytest.approx(158.31, rel=1e-4)
    # Eq. 4 forward, written out here: f0 = 1 / (2 pi sqrt(L C / 2))
    for f, c in ((40e3, 210e-15), (200e3, 200e-15)):
        l = pcg.l_eq4(f, c)
        assert 1 / (2 * math.pi * math.sqrt(l * c / 2)) == pytest.approx(f, rel=1e-12)
        assert pcg.c_eq4(f, l) == pytest.approx(c, rel=1e-12)


@pytest.mark.parametrize("f_hz", FREQS_HZ)
def test_locks_at_target_frequency(f_hz, tmp_path):
    d, m = pcg.design_and_measure(f_hz, TT, LOAD, workdir=tmp_path)
    v = d.vdd
    assert abs(m.f_meas_hz / f_hz - 1) <= pcg.TOLERANCE.freq_rel, m.f_meas_hz
    for lo, hi in ((m.vpc_min, m.vpc_max), (m.vpcb_min, m.vpcb_max)):
        assert -0.05 * v <= lo <= 0.05 * v and 0.95 * v <= hi <= 1.05 * v, (lo, hi)
    assert m.thd_vpc_pct <= pcg.TOLERANCE.thd_pct and m.thd_vpcb_pct <= pcg.TOLERANCE.thd_pct
    assert abs(m.peak_phase - 0.25) <= 0.01, m.peak_phase          # VPC peaks at T/4, as the gate benches assume
    # the calibration moved L by the switches' capacitance and the phase trim: a few percent at most
    assert abs(d.l_h / pcg.l_eq4(f_hz, d.c_e_f + d.load_f) - 1) < 0.03
    assert abs(d.f_nat_hz / f_hz - 1) <= 1e-3                        # free-ring calibration hit the target
    assert math.isfinite(m.energy_j) and abs(m.energy_j) < 1e-15     # the generator's own DC energy < 1 fJ/period
    assert pcg.settle_time_s(d) == pytest.approx(d.settle_periods / f_hz)
    assert d.settle_periods <= pcg.LOCK_PERIODS - m.window


def test_api_netlist_gives_complementary_clocks(tmp_path):
    """A caller-style bench: spice_lines with the caller's node names, its own .lib/.temp/.tran,
    `uic`, and dc_energy_expr: VPC at VDD and VPCB at 0 at T/4, the reverse at 3T/4, and
    VPC + VPCB = VDD throughout a settled period."""
    f = F_HZ
    d = pcg.design(f, TT, LOAD, workdir=tmp_path / "design")
    lines = pcg.spice_lines(d, vpc="g_pc", vpcb="g_pcb", supply="g_s")
    assert not any(ln.lower().startswith((".lib", ".temp", ".tran", ".include")) for ln in lines)
    assert any(re.match(r"^Vg_s g_s 0 ", ln) for ln in lines)
    assert any(re.match(r"^L\S* g_pc g_pcb ", ln) for ln in lines)
    assert pcg.dc_energy_expr("g_s") == "-v(g_s)*i(Vg_s)"
    T = 1 / f
    k = d.settle_periods + 1
    fet_lib = write_fet_lib(tmp_path / "models")
    c = spec.corner(TT)
    deck = [f"* api bench", f".lib {fet_lib} {c.process}", f".temp {c.temp_c:g}", pcg.SPICE_OPTIONS] + lines + [
        f"Cl1 g_pc 0 {LOAD}", f"Cl2 g_pcb 0 {LOAD}",
        f".tran {T / 1000:.6g} {(k + 1) * T:.9g} 0 {T / 1000:.6g} uic", ".control", "run",
        f"let pdc = {pcg.dc_energy_expr('g_s')}",
        f"meas tran e integ pdc from={k * T:.9g} to={(k + 1) * T:.9g}",
        f"meas tran a_pc find v(g_pc) at={(k + 0.25) * T:.9g}",
        f"meas tran a_pcb find v(g_pcb) at={(k + 0.25) * T:.9g}",
        f"meas tran b_pc find v(g_pc) at={(k + 0.75) * T:.9g}",
        f"meas tran b_pcb find v(g_pcb) at={(k + 0.75) * T:.9g}",
        "let vs = v(g_pc) + v(g_pcb)",
        f"meas tran smin min vs from={k * T:.9g} to={(k + 1) * T:.9g}",
        f"meas tran smax max vs from={k * T:.9g} to={(k + 1) * T:.9g}",
        "quit", ".endc", ".end", ""]
    m, _, _ = pcg._run("\n".join(deck), tmp_path, "api")
    v = d.vdd
    assert m["a_pc"] == pytest.approx(v, abs=0.02) and m["a_pcb"] == pytest.approx(0, abs=0.02)
    assert m["b_pc"] == pytest.approx(0, abs=0.02) and m["b_pcb"] == pytest.approx(v, abs=0.02)
    assert v - 0.05 * v <= m["smin"] <= m["smax"] <= v + 0.05 * v
    assert abs(m["e"]) < 1e-15


def test_wrong_inductor_raises_and_writes_no_energy(tmp_path):
    """Planted bad input: L four times the Eq. 4 value (tank at f/2), at the report's bad-input point."""
    f, corner = pcg_report.BAD_F_HZ, pcg_report.BAD_CORNER
    l_bad = 4 * pcg.l_eq4(f, pcg.DEFAULT_C_E_F + LOAD)
    with pytest.raises(pcg.PcgLockError) as e:
        pcg.design_and_measure(f, corner, LOAD, workdir=tmp_path / "raise", l_h=l_bad)
    msg = str(e.value)
    assert f"f={f / 1e3:g} kHz" in msg and f"L={l_bad:.6g} H" in msg and corner in msg   # names the parameter set
    assert "THD of VPC" in msg and "swings" in msg                                      # and what was measured
    row = pcg_report.bad_input_row("L x4", f, corner, LOAD, l_bad, tmp_path / "row")
    assert row["status"] == "no lock"
    assert not any(k.startswith("e_") or k == "timebase_cmos" for k in row)       # no energy figure
    res = {"tolerance": vars(pcg.TOLERANCE), "c_e_ff": 200, "load_ff": LOAD * 1e15, "lock": [], "sweep": [],
           "sweep_pick": None, "defaults_are_pick": False, "bad_input": [row], "runtime_s": 0, "ok": False,
           "defaults": {"wn_um": 0.42, "wp_um": 0.84, "l_um": 0.5, "pulse_frac": 0.08}}
    line = next(ln for ln in pcg_report.markdown(res) if ln.startswith("- L x4"))
    assert "not locked, no energy written" in line and " fJ" not in line


def test_tiny_tank_capacitor_raises(tmp_path):
    """Planted bad input through `design` itself (calibrated): C_E = 1 fF cannot hold a clean
    sinusoid against the switches' gate charge."""
    f, corner = pcg_report.BAD_F_HZ, pcg_report.BAD_CORNER
    with pytest.raises(pcg.PcgLockError) as e:
        pcg.design(f, corner, LOAD, c_e_f=1e-15, workdir=tmp_path)
    msg = str(e.value)
    assert "C_E=1 fF" in msg and f"f={f / 1e3:g} kHz" in msg and "THD of VPC" in msg


def test_sweep_pick_rules():
    """The sizing pick: a cheaper point that loses lock when detuned is skipped; within TIE_FJ the
    cheaper time base wins; beyond it the lower DC energy does."""
    def rows(wn, e_tt, e_ss, tb, robust=True):
        return [{"wn_um": wn, "wp_um": 2 * wn, "l_um": 0.5, "pulse_frac": 0.08, "status": "locked", "robust": robust,
                 "e_dc_fj": e, "timebase_cmos_fj": tb, "corner": c}
                for c, e in zip(pcg_report.SWEEP_CORNERS, (e_tt, e_ss))]
    fragile = rows(1.0, 0.01, 0.02, 50.0, robust=False)
    a = rows(0.42, 0.10, 0.17, 130.0)
    b = rows(0.84, 0.06, 0.12, 150.0)
    assert pcg_report.pick(fragile + a + b)["wn_um"] == 0.42                  # tie (0.05 fJ): cheaper time base
    c = rows(0.84, 0.06, 0.05, 150.0)
    assert pcg_report.pick(fragile + a + c)["wn_um"] == 0.84                  # 0.12 fJ better: lower energy
    assert pcg_report.pick(fragile) is None


def test_lock_check_fails_on_each_planted_fault():
    """lock_problems on a clean measurement, then with one figure at a time made bad."""
    d = pcg.PcgDesign(f_hz=F_HZ, corner=TT, c_e_f=200e-15, load_f=LOAD, l_h=15.0, vdd=VDD)
    good = pcg.PcgMeasurement(energies_j=[1e-15] + [2e-17] * 19, vpc_min=-0.005, vpc_max=VDD + 0.007,
                              vpcb_min=-0.005, vpcb_max=VDD + 0.007, f_meas_hz=F_HZ, thd_vpc_pct=1.4,
                              thd_vpcb_pct=1.4, comp_err_v=0.003, peak_phase=0.25, settle_periods=1, window=8)
    assert pcg.lock_problems(d, good) == []
    faults = {"frequency": dict(f_meas_hz=F_HZ * 1.008), "swings": dict(vpc_max=VDD - 0.2),
              "THD of VPCB": dict(thd_vpcb_pct=5.0),
              "departs": dict(comp_err_v=0.2), "no steady state": dict(energies_j=[i * 1e-15 for i in range(20)],
                                                                       settle_periods=19)}
    for word, change in faults.items():
        bad = pcg.lock_problems(d, replace(good, **change))
        assert any(word in b for b in bad), (word, bad)
    with pytest.raises(pcg.PcgLockError, match="pulse"):
        pcg.design_and_measure(5e6, TT, LOAD, pulse_frac=0.005)                  # pulse shorter than its edges


def test_time_base_driver_energy_from_liberty():
    """The CMOS time-base estimate: Q V of the gates, plus four buf_1 leakages over a period read
    here from the committed Liberty text, plus internal energy (positive for a few-fF load)."""
    text = (ROOT / "lib" / f"obpcell__{TT}.lib").read_text()
    leak_nw = float(re.search(r"cell \(obpcell__buf_1\) \{.*?cell_leakage_power : ([0-9.eE+-]+)", text, re.S).group(1))
    q = {"p1": 4e-15, "n2": 2.5e-15, "n1": 2.5e-15, "p2": 4e-15}
    f = min(FREQS_HZ)
    e = pcg_report.driver_energy_j(TT, q, f, VDD)
    assert e["gate_qv_fj"] == pytest.approx(13e-15 * VDD * 1e15)
    assert e["leakage_fj"] == pytest.approx(4 * leak_nw * 1e-9 / f * 1e15)
    assert e["internal_fj"] > 0
    assert e["total_fj"] == pytest.approx(e["gate_qv_fj"] + e["leakage_fj"] + e["internal_fj"])


def test_warm_start_from_another_frequency_stops_where_the_full_calibration_does(tmp_path):
    """The CCAL run calibrates each DUT's generator from scratch at one frequency and starts the
    others from that inductor carried by Eq. 4: the warm start must end where the full
    calibration (Eq. 4, free ring, trim) ends, VPC peaking within PHASE_TOL of T/4; a start 3 %
    off (planted) is trimmed back, not accepted as it is."""
    f_to = max(FREQS_HZ)
    ref = pcg.design(F_HZ, TT, LOAD, workdir=tmp_path / "ref")
    start = pcg.scaled_l_h(ref, f_to)
    assert start == pytest.approx(ref.l_h * (F_HZ / f_to) ** 2, rel=1e-12)
    full, m_full = pcg.design_and_measure(f_to, TT, LOAD, workdir=tmp_path / "full")
    warm, m_warm = pcg.design_and_measure(f_to, TT, LOAD, l_start_h=start, workdir=tmp_path / "warm")
    assert warm.l_start_h == start and warm.l_ring_h == 0 and full.l_start_h == 0
    assert abs(m_warm.peak_phase - 0.25) <= pcg.PHASE_TOL, m_warm.peak_phase
    assert warm.l_h == pytest.approx(full.l_h, rel=0.005)
    off, m_off = pcg.design_and_measure(f_to, TT, LOAD, l_start_h=start * 1.03, workdir=tmp_path / "off")
    assert (tmp_path / "off" / "trim0").is_dir()                     # the driven run was off: trimmed
    assert abs(m_off.peak_phase - 0.25) <= pcg.PHASE_TOL, m_off.peak_phase
    assert off.l_h == pytest.approx(full.l_h, rel=0.01)
