"""Tests of model/phasor.py, the paper's own model (ideal switches): symmetric cases, both modes, the
closed forms of Seifi and Miar-Naimi (section 2, equations 10 and 29) near m = 1 against the exact
solve, and the inverse solve."""
from dataclasses import replace

import numpy as np
import pytest

from model.phasor import Stage, dl_for_error, solve, tank_impedance

S = Stage(C=0.93e-12, G=0.18e-3, I_gm=2.28e-3, I_gmc=2.28e-3)


def resonance(s: Stage) -> float:
    return 1 / (2 * np.pi * np.sqrt(s.L * s.C))


def test_symmetric_stages_are_in_quadrature_both_modes():
    lag, lead = solve(S, S, mode="lag"), solve(S, S, mode="lead")
    assert lag.err_deg == pytest.approx(0.0, abs=1e-9)
    assert np.degrees(lead.theta2) == pytest.approx(90.0, abs=1e-9)
    # the design's mode (Q lags) lies above the tank's resonance, the other one below
    assert lag.f > resonance(S) > lead.f
    assert lag.A1 == pytest.approx(lag.A2)


def test_error_sign_follows_the_coil():
    # a smaller coil in stage 1 raises its tank's resonance: Q lags by more (positive error)
    assert solve(replace(S, dl=-0.005), S).err_deg > 0
    assert solve(replace(S, dl=+0.005), S).err_deg < 0


def test_small_angle_closed_form_near_m1():
    # equation 29 with alpha_1 = alpha_2 = 0 (m = 1): psi = (Q/2) (dL/L); Q of the loaded tank
    dl = 0.002
    f0 = solve(S, S).f
    w = 2 * np.pi * f0
    y = 1 / tank_impedance(S, w)
    q = 1 / (y.real * w * S.L)     # loaded Q at the oscillation
    exact = solve(replace(S, dl=-dl), S).err_deg
    closed = np.degrees(q / 2 * dl)
    assert exact == pytest.approx(closed, rel=0.35)
    # and the exact solve is not off by a factor of 2 either way
    assert 0.5 < exact / closed < 2


def test_unequal_coupling_moves_the_phase_linearly():
    steps = []
    for code in range(0, 16, 5):
        s1 = replace(S, I_gm=(60 + 2 * code) * 30e-6)
        steps.append(solve(s1, S).err_deg)
    d = np.diff(steps)
    assert np.all(d < 0) and np.ptp(d) < 0.1 * abs(d.mean())


def test_inverse_solve_round_trip():
    for target in (-5.0, 3.0):
        dl = dl_for_error(S, S, target)
        assert solve(replace(S, dl=dl), S).err_deg == pytest.approx(target, abs=1e-5)


def test_rail_move_of_stage_two_extends_the_reach():
    # the controller's rail rule (rtl/wq_ctrl.sv, moved_code2): raising stage 1's code lowers the
    # error, so a search that ends on rail 15 needs a larger difference of Gm currents, and stage 2
    # goes down by 4 codes; on rail 0 it goes up. Unit 30 uA, LSB 2 units, stage 2's half slice 1 unit.
    def err(code1, code2):
        s1 = replace(S, I_gm=(60 + 2 * code1) * 30e-6)
        s2 = replace(S, I_gm=(60 + 2 * code2 + 1) * 30e-6)
        return solve(s1, s2).err_deg
    assert err(15, 4) < err(15, 8) < err(15, 12)
    assert err(0, 12) > err(0, 8) > err(0, 4)
    # the move of 4 codes is worth about 4 codes of stage 1, not 4 codes the wrong way
    assert err(15, 4) - err(15, 8) == pytest.approx(err(15, 8) - err(11, 8), rel=0.2)


# --- closed forms near m = 1 (section 2): a lossless coil and a parallel loss, as the paper's tank ---
P = Stage(C=0.93e-12, G=1 / 600, I_gm=2.28e-3, I_gmc=2.28e-3, R_s=0.0)


def alpha(m: float) -> float:
    """Equation 10 for N = 2: alpha_n = (m_n - 1) cos(pi/4) / sqrt(m_n^2 + 2 m_n cos(pi/2) + 1)."""
    return (m - 1) * np.cos(np.pi / 4) / np.sqrt(m * m + 1)


def psi_e1(m1: float, m2: float, dl: float) -> float:
    """Equation 29 (deg): (Q/2)(dL_2/L)(1 - (alpha_1 + alpha_2)) - (alpha_1 - alpha_2), dL_2 = L_1 - L_2."""
    q = 1 / (P.G * P.L / np.sqrt(P.L * P.C))   # Q = R_p / (w_0 L)
    a1, a2 = alpha(m1), alpha(m2)
    return float(np.degrees(q / 2 * dl * (1 - (a1 + a2)) - (a1 - a2)))


def exact(m1: float, m2: float, dl: float) -> float:
    return solve(replace(P, I_gmc=m1 * P.I_gm, dl=dl), replace(P, I_gmc=m2 * P.I_gm)).err_deg


def test_equation_10_is_the_phase_of_the_summed_currents():
    # equation 8 with theta_1 = 0, theta_2 = pi/2: the angle of -1 + m exp(j pi/2) is 3 pi/4 - alpha
    for m in (0.85, 0.95, 1.0, 1.05, 1.15):
        exact_alpha = 3 * np.pi / 4 - np.angle(-1 + 1j * m)
        assert alpha(m) == pytest.approx(exact_alpha, rel=0.02, abs=1e-12)


@pytest.mark.parametrize("m1,m2", [(1.05, 1.0), (1.0, 1.05), (1.05, 0.95), (0.97, 1.02)])
def test_equation_29_unequal_coupling(m1, m2):
    # the coupling term alone: the exact solve's error (Q lag beyond 90 deg) is -psi_e1, within 3%
    assert exact(m1, m2, 0.0) == pytest.approx(-psi_e1(m1, m2, 0.0), rel=0.03)


@pytest.mark.parametrize("dl", [-0.004, -0.001, 0.002])
def test_equation_29_tank_mismatch(dl):
    # the tank term alone at m = 1: within 8% (the paper takes Q at the tank's own resonance, the
    # oscillation sits m/(2 Q) above it); a factor of 2 or a sign fails
    assert exact(1.0, 1.0, dl) == pytest.approx(-psi_e1(1.0, 1.0, dl), rel=0.08)


def test_equation_29_both_terms_with_one_sign():
    # the unequal coupling cancels the tank's error with the same mapping: e = -psi_e1
    m1, m2, dl = 1.04, 0.98, 0.004
    assert exact(m1, m2, dl) == pytest.approx(-psi_e1(m1, m2, dl), rel=0.08)
    # near m = 1, d alpha / d m = 1/2: m_1 - m_2 = Q dL/L cancels the tank's error (trim's principle)
    q = 1 / (P.G * P.L / np.sqrt(P.L * P.C))
    d = q * 0.004
    assert abs(exact(1 + d / 2, 1 - d / 2, 0.004)) < 0.1 * abs(exact(1.0, 1.0, 0.004))
