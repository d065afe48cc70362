"""Steady state and start-up of welquad's two coupled stages from the corner's block simulations.

Seifi and Miar-Naimi, section 2: each tank's voltage is its impedance times the current injected
into it (equation 3), with V_n = A_n at angle theta_n (equation 5) and theta_1 = 0. Here the tank
is the measured admittance matrix Y(w, vtune) of both wq_tank with their buffers (model/tank.py),
the coil is wq_ind's measured R_s + j w L (1 + dl), and the injected currents (equations 6 and 7)
are the core's measured describing functions (model/pairs.py) at the stages' tail currents
(model/trim.py):
    [Y(w) + diag(Y_L1, Y_L2)] [V_1, V_2]^T = [J_1, J_2]^T,
    J_1 = y_gm1(A_1) V_1 + y_gmc1(A_2) V_2,   J_2 = y_gm2(A_2) V_2 + y_gmc2(A_1) V_1.
Four real equations in w, theta_2, A_1, A_2, solved exactly (no small-angle step). The
quadrature error is e = -theta_2 - 90 deg, the lag of Q beyond 90 deg, at the tanks; the macro
outputs add the buffers' skew (model/detector.py).
Two solutions exist (design review R3): Q lagging I (the design's mode) and Q leading. Their
small-signal growth rates are the real parts of the roots s of det M(s) = 0, M(s) being the same
matrix with the pairs' small-signal admittances (the smallest measured amplitude).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, fsolve

from model.pairs import PairTable
from model.tank import Tanks
from model.trim import TrimLaw

BAND, VTUNE = 3, 0.6       # the production test's band code and vtune (benches/top.sp)
CODE1_PIN, CODE2_PIN = 8, 7  # the controller's pin codes in the production test (benches/top.sp)


@dataclass(frozen=True)
class CornerParams:
    """Everything the model takes from one corner's (and sample's) block simulations."""
    corner: str
    trim: TrimLaw
    tanks: Tanks
    pairs: PairTable


@dataclass(frozen=True)
class Solution:
    f: float            # oscillation frequency (Hz)
    theta2: float       # phase of V_2 against V_1 (rad)
    err_deg: float      # quadrature error at the tanks: lag of Q beyond 90 deg
    A1: float           # amplitudes, peak differential (V)
    A2: float


def _weight(i: np.ndarray, code: int) -> float:
    """Where a code's tail current lies between codes 0 and 15 (the pairs' two measured codes)."""
    return float((i[code] - i[0]) / (i[15] - i[0]))


_SPLINES: dict[int, tuple] = {}


def _splines(y: np.ndarray, amp: np.ndarray) -> tuple[CubicSpline, CubicSpline]:
    """Cubic splines of the current J = y A against A at code 0 and of its change to code 15."""
    key = id(y)
    if key not in _SPLINES or _SPLINES[key][0] is not y:
        j = y * amp                                    # [code, amplitude]
        _SPLINES[key] = (y, CubicSpline(amp, j[0]), CubicSpline(amp, j[1] - j[0]))
    return _SPLINES[key][1:]


def _y_interp(y: np.ndarray, amp: np.ndarray, w_code: float, a: float) -> complex:
    """y at amplitude a and a code weight: the current J = y A between the measured amplitudes by a
    cubic spline (the slope dJ/dA, which sets how the amplitudes move the phases, stays continuous),
    linear in the code weight."""
    a = float(np.clip(a, amp[0], amp[-1]))
    j0, dj = _splines(y, amp)
    return complex(j0(a) + w_code * dj(a)) / a


def core_y(p: CornerParams, code1: int, code2: int, a1: float, a2: float, s: complex) -> np.ndarray:
    """The core's admittance matrix at amplitudes a1, a2 and complex frequency s: each y's
    capacitive part (imaginary at the drive frequency) scales with s."""
    t, w1, w2 = p.pairs, _weight(p.trim.i1, code1), _weight(p.trim.i2, code2)
    wd = 2 * np.pi * t.f_d

    def at_s(y: complex) -> complex:
        return y.real + s * y.imag / wd

    return np.array([[at_s(_y_interp(t.y_gm1, t.amplitude, w1, a1)), at_s(_y_interp(t.y_gmc1, t.amplitude, w1, a2))],
                     [at_s(_y_interp(t.y_gmc2, t.amplitude, w2, a1)), at_s(_y_interp(t.y_gm2, t.amplitude, w2, a2))]])


def network(p: CornerParams, s: complex, vtune: float, dl1: float, dl2: float) -> np.ndarray:
    """Tanks and coils: Y(s) + diag(Y_L1, Y_L2)."""
    y = p.tanks.y_at_s(s, vtune)
    return y + np.diag([p.tanks.y_coil(s, dl1), p.tanks.y_coil(s, dl2)])


def _residual(x, p, code1, code2, dl1, dl2, vtune):
    omega, theta2, a1, a2 = x[0] * 1e10, x[1], x[2], x[3]
    s = 1j * omega
    v = np.array([a1, a2 * np.exp(1j * theta2)])
    r = (network(p, s, vtune, dl1, dl2) - core_y(p, code1, code2, a1, a2, s)) @ v / 1e-3
    return [r[0].real, r[0].imag, r[1].real, r[1].imag]


def solve(p: CornerParams, code1: int, code2: int, dl1: float = 0.0, dl2: float = 0.0,
          vtune: float = VTUNE, mode: str = "lag", guess: Solution | None = None) -> Solution:
    """Steady state in one mode ('lag': Q lags I; 'lead': Q leads I)."""
    if guess is None:       # no solution to start from: a few amplitudes between the measured ones
        starts = [[2 * np.pi * p.pairs.f_d / 1e10, -np.pi / 2 if mode == "lag" else np.pi / 2, a, a]
                  for a in (0.8, 0.5, 1.1, 1.5) if a <= p.pairs.amplitude[-1] + 1e-9]
    else:
        starts = [[2 * np.pi * guess.f / 1e10, guess.theta2, guess.A1, guess.A2]]
    msg = ""
    for x0 in starts:
        try:
            x, info, ier, msg = fsolve(_residual, x0, args=(p, code1, code2, dl1, dl2, vtune), full_output=True,
                                       xtol=1e-12)
        except ValueError as e:          # a step left the simulated frequency grid
            msg = str(e)
            continue
        if max(abs(np.array(info["fvec"]))) <= 1e-7 and min(x[2:]) > 0:
            break
    else:      # the residual decides (started from a solution, fsolve's flag says 'no progress')
        raise RuntimeError(f"solve ({mode}, codes {code1}/{code2}, dl {dl1:+.4f}) did not converge: {msg}")
    amp = p.pairs.amplitude
    for a in x[2:]:
        if not amp[1] <= a <= amp[-1]:
            raise RuntimeError(f"solve: amplitude {a:.3f} V outside the pairs' measured {amp[1]}..{amp[-1]} V")
    theta2 = float(np.angle(np.exp(1j * x[1])))
    sol = Solution(x[0] * 1e10 / (2 * np.pi), theta2, float(np.degrees(-theta2) - 90.0), float(x[2]), float(x[3]))
    if (mode == "lag") != (theta2 < 0):
        raise RuntimeError(f"solve: asked for mode {mode}, found theta_2 = {np.degrees(theta2):.1f} deg")
    return sol


def solve_at(p: CornerParams, code1: int, code2: int, dl: float, vtune: float = VTUNE) -> tuple[float, float, float, float]:
    """The design's mode at codes (code1, code2), stage 1's coil error dl and vtune:
    (error at the tanks in deg, frequency in Hz, A_1, A_2 in V)."""
    s = solve(p, code1, code2, dl1=dl, vtune=vtune)
    return s.err_deg, s.f, s.A1, s.A2


def growth_rate(p: CornerParams, code1: int, code2: int, f_guess: float, vtune: float = VTUNE,
                dl1: float = 0.0) -> tuple[float, float, complex]:
    """A root s of det M(s) = 0 near j 2 pi f_guess, with the small-signal pairs:
    (growth rate Re s in 1/s, frequency in Hz, V_2/V_1 of the mode)."""
    a0 = float(p.pairs.amplitude[0])

    def m(s):
        return network(p, s, vtune, dl1, 0.0) - core_y(p, code1, code2, a0, a0, s)

    def det(s: complex) -> complex:
        return complex(np.linalg.det(m(s)))

    # damped Newton on the complex plane from j 2 pi f_guess (det M is analytic in s); a step is held
    # to 2 pi 50 MHz so that the path stays on the simulated frequency grid
    s, h, cap = 2j * np.pi * f_guess, 2 * np.pi * 1e5, 2 * np.pi * 50e6
    for _ in range(300):
        d = det(s)
        step = -d / ((det(s + h) - det(s - h)) / (2 * h))
        if abs(step) > cap:
            step *= cap / abs(step)
        s += step
        if abs(step) < 1e2:
            break
    else:
        raise RuntimeError(f"growth rate near {f_guess / 1e9:.3f} GHz did not converge")
    mm = m(s)
    ratio = -mm[0, 0] / mm[0, 1]                   # V_2 / V_1 from the first row
    return s.real, s.imag / (2 * np.pi), ratio


def dl_for_error(p: CornerParams, deg: float, code1: int = CODE1_PIN, code2: int = CODE2_PIN,
                 vtune: float = VTUNE) -> float:
    """Stage 1's coil error that adds deg of quadrature error at the given codes: e(dl) - e(0) = deg.
    Steps of 0.5% in dl from 0 (each solve started from the last) until the target is bracketed,
    then a bracketed root of the exact solve."""
    base = solve(p, code1, code2, vtune=vtune)
    if deg == 0:
        return 0.0
    step = -0.005 if deg > 0 else 0.005              # a smaller coil in stage 1: Q lags more
    prev_dl, prev = 0.0, base
    for k in range(1, 33):
        dl = k * step
        sol = solve(p, code1, code2, dl1=dl, vtune=vtune, guess=prev)
        if (sol.err_deg - base.err_deg - deg) * (prev.err_deg - base.err_deg - deg) <= 0:
            lo_guess = prev
            return brentq(lambda x: solve(p, code1, code2, dl1=x, vtune=vtune, guess=lo_guess).err_deg
                          - base.err_deg - deg, prev_dl, dl, xtol=1e-7)
        prev_dl, prev = dl, sol
    raise RuntimeError(f"dl_for_error: {deg:+.2f} deg not reached within a coil error of {32 * step:+.3f}")
