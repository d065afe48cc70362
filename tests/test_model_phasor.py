"""Tests of model/phasor.py: symmetric cases, both modes, the small-angle closed form of Seifi and
Miar-Naimi (section 2, equation 29) near m = 1, the inverse solve, and the driven solve against the
hard-switching one when the describing functions are those of ideal switches."""
from dataclasses import replace

import numpy as np
import pytest

from model.pairs import PairTable
from model.phasor import Stage, dl_for_error, solve, solve_driven, tank_impedance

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


def test_driven_solve_with_ideal_switches_matches_hard_switching():
    k = 2 / np.pi * 2.28e-3
    a = np.array([0.2, 1.0, 2.0])
    ideal = PairTable(a, np.full(3, k + 0j), np.full(3, -k + 0j))
    for s1 in (S, replace(S, dl=-0.01), replace(S, I_gm=2.0e-3)):
        hard, driven = solve(s1, S), solve_driven(s1, S, ideal)
        assert driven.err_deg == pytest.approx(hard.err_deg, abs=1e-6)
        assert driven.f == pytest.approx(hard.f, rel=1e-9)
        assert driven.A1 == pytest.approx(hard.A1, rel=1e-6)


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
