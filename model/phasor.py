"""Steady state of welquad's two coupled LC stages: the exact phasor solve.

Follows S. Seifi and H. Miar-Naimi, "Analysis of Oscillation Amplitude and Phase Error in
Multiphase LC Oscillators", section 2, equations 3 to 7, with each stage's own tank (L_n, C_n,
coil series loss R_s, other losses G_n), its own Gm and Gmc tail currents, and a phase shift
psi_c in the coupling. Nothing is linearised: the two phase conditions (the argument of
V_n = Z_n(j omega) I_n, equation 3) are solved for omega and theta_2 with theta_1 = 0.

Connection (wq_core): stage 1's Gmc pair is driven straight by Q, so it injects -I_gmc1 at
the phase of V_2; stage 2's Gmc pair is driven crossed by I, so it injects +I_gmc2 at the
phase of V_1. Each pair switches hard, so its current's fundamental is (2/pi) I_tail
(equations 6 and 7). The quadrature error is e = -(theta_2) - 90 deg: the amount by which Q
lags I beyond 90 deg.

This is the paper's own model (ideal switches, a lumped tank): the tests hold it against the
paper's closed forms (equations 10 and 29) near m = 1, and model/core.py against it with ideal
blocks. The design's figures come from model/core.py, with the corner's block simulations.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, fsolve


@dataclass(frozen=True)
class Stage:
    """One stage: tank and tail currents (SI units)."""
    C: float            # tank capacitance, differential (F)
    G: float            # tank losses other than the coil, differential (S)
    I_gm: float         # Gm pair tail current (A)
    I_gmc: float        # Gmc pair tail current (A)
    L: float = 5e-9     # coil, differential (H): wq_ind
    R_s: float = 7.665  # coil series loss (ohm): Q = 10 at 2.44 GHz
    dl: float = 0.0     # fractional inductance error (injected mismatch)


def tank_impedance(s: Stage, omega: float) -> complex:
    """Equation 4 with the coil's series loss kept: Z_n = 1 / (j w C_n + G_n + 1/(R_s + j w L_n))."""
    L = s.L * (1.0 + s.dl)
    return 1.0 / (1j * omega * s.C + s.G + 1.0 / (s.R_s + 1j * omega * L))


def stage_currents(s1: Stage, s2: Stage, theta2: float, psi_c: float) -> tuple[complex, complex]:
    """Equations 6 and 7: fundamental of the currents injected into each tank (theta_1 = 0)."""
    k = 2.0 / np.pi
    j1 = k * (s1.I_gm - s1.I_gmc * np.exp(1j * (theta2 + psi_c)))
    j2 = k * (s2.I_gm * np.exp(1j * theta2) + s2.I_gmc * np.exp(1j * psi_c))
    return j1, j2


@dataclass(frozen=True)
class Solution:
    f: float            # oscillation frequency (Hz)
    theta2: float       # phase of V_2 against V_1 (rad)
    err_deg: float      # quadrature error: lag of Q beyond 90 deg
    A1: float           # amplitude of stage 1, peak differential (V)
    A2: float


def _residual(x, s1: Stage, s2: Stage, psi_c: float):
    omega, theta2 = x[0] * 1e10, x[1]
    j1, j2 = stage_currents(s1, s2, theta2, psi_c)
    v1 = tank_impedance(s1, omega) * j1
    v2 = tank_impedance(s2, omega) * j2
    # phase conditions: V_1 at phase 0, V_2 at phase theta_2 (equations 11 and 12)
    r1 = np.angle(v1)
    r2 = np.angle(v2 * np.exp(-1j * theta2))
    return [r1, r2]


def solve(s1: Stage, s2: Stage, psi_c: float = 0.0, mode: str = "lag", f_guess: float = 2.45e9) -> Solution:
    """Solve both phase conditions. mode 'lag': Q lags I (the design's mode); 'lead': the other mode."""
    th0 = -np.pi / 2 if mode == "lag" else np.pi / 2
    x, info, ier, msg = fsolve(_residual, [2 * np.pi * f_guess / 1e10, th0], args=(s1, s2, psi_c),
                               full_output=True, xtol=1e-12)
    if ier != 1 or max(abs(np.array(info["fvec"]))) > 1e-9:
        raise RuntimeError(f"phasor solve did not converge: {msg}")
    omega, theta2 = x[0] * 1e10, float(np.angle(np.exp(1j * x[1])))
    j1, j2 = stage_currents(s1, s2, theta2, psi_c)
    a1 = abs(tank_impedance(s1, omega) * j1)
    a2 = abs(tank_impedance(s2, omega) * j2)
    return Solution(omega / (2 * np.pi), theta2, float(np.degrees(-theta2) - 90.0), a1, a2)


def dl_for_error(s1: Stage, s2: Stage, err_deg: float, psi_c: float = 0.0, stage: int = 1) -> float:
    """Fractional inductance error of one stage's coil that gives err_deg of quadrature error
    (exact solve, bracketed root: no small-angle formula)."""
    def f(dl):
        a, b = (replace(s1, dl=dl), s2) if stage == 1 else (s1, replace(s2, dl=dl))
        return solve(a, b, psi_c).err_deg - err_deg
    return brentq(f, -0.08, 0.08, xtol=1e-7)
