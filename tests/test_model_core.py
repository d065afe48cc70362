"""model/core.py with ideal blocks (lumped tanks, ideal coil, pairs that switch hard) gives the
paper's own exact solve (model/phasor.py, Seifi and Miar-Naimi section 2, equations 3 to 7): the
error, frequency and amplitudes in both modes, with trim codes and a coil error; the inverse
solve; and the two small-signal roots are the two modes."""
from dataclasses import replace

import numpy as np
import pytest

from model import core
from model.core import CornerParams
from model.pairs import PairTable
from model.phasor import Stage, solve
from model.tank import Tanks
from model.trim import TrimLaw

C, G, L, R = 0.9e-12, 0.18e-3, 5e-9, 7.665
UNIT, I_GMC = 30e-6, 76 * 30e-6
AMP = np.array([0.05, 0.3, 0.6, 1.0, 1.5, 2.5])
RATIO = np.array([2 / 3, 1.0, 1.5])


def i_gm(code: int, half: int) -> float:
    return (60 + 2 * code + half) * UNIT


def ideal() -> CornerParams:
    f = np.linspace(1.8e9, 3.2e9, 57)
    w = 2 * np.pi * f
    y = np.zeros((2, len(f), 2, 2), complex)
    y[:, :, 0, 0] = y[:, :, 1, 1] = G + 1j * w * C
    k = 2 / np.pi
    # hard switching: J = (2/pi) I whatever the amplitudes; stage 1's Gmc injects -, stage 2's +.
    # y[code, ratio, amplitude] divides J by the amplitude of the tank it multiplies: A_1 = a sqrt(r), A_2 = a / sqrt(r)
    a1, a2 = np.outer(np.sqrt(RATIO), AMP), np.outer(1 / np.sqrt(RATIO), AMP)
    yt = lambda i0, i15, a: np.stack([k * i0 / a, k * i15 / a]).astype(complex)  # noqa: E731
    pairs = PairTable(2.4e9, AMP, RATIO, yt(i_gm(0, 0), i_gm(15, 0), a1), yt(-I_GMC, -I_GMC, a2),
                      yt(i_gm(0, 1), i_gm(15, 1), a2), yt(I_GMC, I_GMC, a1), np.zeros((2, len(RATIO), len(AMP), 2)))
    trim = TrimLaw(np.array([i_gm(c, 0) + I_GMC for c in range(16)]), np.array([i_gm(c, 1) + I_GMC for c in range(16)]))
    tanks = Tanks(f, np.array([0.2, 1.0]), y, R + 1j * w * L, R + 1j * w * L * 1.02)
    return CornerParams("ideal", trim, tanks, pairs)


def stages(code1, code2, dl=0.0):
    s1 = Stage(C=C, G=G, I_gm=i_gm(code1, 0), I_gmc=I_GMC, L=L, R_s=R, dl=dl)
    s2 = Stage(C=C, G=G, I_gm=i_gm(code2, 1), I_gmc=I_GMC, L=L, R_s=R)
    return s1, s2


@pytest.mark.parametrize("code1,code2,dl,mode", [(8, 7, 0.0, "lag"), (0, 15, 0.0, "lag"), (15, 3, -0.02, "lag"),
                                                  (8, 7, 0.01, "lag"), (8, 7, 0.0, "lead")])
def test_ideal_blocks_give_the_papers_solve(code1, code2, dl, mode):
    p = ideal()
    got = core.solve(p, code1, code2, dl1=dl, mode=mode)
    ref = solve(*stages(code1, code2, dl), mode=mode)
    assert got.err_deg == pytest.approx(ref.err_deg, abs=1e-6)
    assert got.f == pytest.approx(ref.f, rel=1e-9)
    assert got.A1 == pytest.approx(ref.A1, rel=1e-6)
    assert got.A2 == pytest.approx(ref.A2, rel=1e-6)


def test_inverse_solve_adds_the_asked_error():
    p = ideal()
    dl = core.dl_for_error(p, 3.0)
    e0 = core.solve_at(p, 8, 7, 0.0)[0]
    assert core.solve_at(p, 8, 7, dl)[0] - e0 == pytest.approx(3.0, abs=1e-5)
    # the same coil error in the paper's solve
    s1, s2 = stages(8, 7, dl)
    assert solve(s1, s2).err_deg - solve(*stages(8, 7)).err_deg == pytest.approx(3.0, abs=1e-5)


def test_small_signal_roots_are_the_two_modes():
    p = ideal()
    # small signal: the pairs as transconductors (gm/2 of a differential pair), not switches
    t = p.pairs
    for y, g in ((t.y_gm1, 4.5e-3), (t.y_gmc1, -4.5e-3), (t.y_gm2, 4.5e-3), (t.y_gmc2, 4.5e-3)):
        y[:, :, 0] = g
    lag, lead = core.solve(p, 8, 7), core.solve(p, 8, 7, mode="lead")
    g1, f1, r1 = core.growth_rate(p, 8, 7, lag.f)
    g2, f2, r2 = core.growth_rate(p, 8, 7, lead.f)
    assert np.degrees(np.angle(r1)) == pytest.approx(-90, abs=10)
    assert np.degrees(np.angle(r2)) == pytest.approx(90, abs=10)
    assert f1 > f2
    # both grow from rest with pairs this strong; the coil's series loss favours the upper mode (R3)
    assert g1 > g2 > 0


def test_pairs_follow_both_amplitudes_in_either_order():
    """A table whose currents follow both tanks' amplitudes unequally (J_gm1 ~ A_1^0.3 A_2^0.1, the other
    pairs otherwise): core_y reads them between the measured amplitudes and ratios, with the amplitudes
    in both orders, and the ripple likewise."""
    p = ideal()
    amp, ratio = np.array([0.05, 0.25, 0.4, 0.55, 0.7, 0.9, 1.2]), np.array([1 / 1.5, 1 / 1.5 ** 0.5, 1, 1.5 ** 0.5, 1.5])
    a1, a2 = np.outer(np.sqrt(ratio), amp), np.outer(1 / np.sqrt(ratio), amp)
    laws = {"gm1": (1e-3, 0.3, 0.1, a1), "gmc1": (-2e-3, 0.05, 0.25, a2), "gm2": (1.5e-3, 0.1, 0.3, a2),
            "gmc2": (2e-3, 0.25, 0.05, a1)}      # J = c A_1^p A_2^q at a phase of 10 p deg; y = J / A_n
    y = {k: np.stack([c * a1 ** pp * a2 ** q * np.exp(1j * np.radians(10 * pp)) / an] * 2)
         for k, (c, pp, q, an) in laws.items()}
    rip = np.stack([np.stack([a1 ** 2, a2 ** 2], -1)] * 2) * 5e-3
    p = replace(p, pairs=PairTable(2.4e9, amp, ratio, y["gm1"], y["gmc1"], y["gm2"], y["gmc2"], rip))
    for x1, x2 in ((0.8, 0.66), (0.66, 0.8), (0.76, 0.74)):
        m = core.core_y(p, 0, 0, x1, x2, 2j * np.pi * 2.4e9)
        for got, (c, pp, q, an) in zip((m[0, 0], m[0, 1], m[1, 1], m[1, 0]), laws.values()):
            want = c * x1 ** pp * x2 ** q * np.exp(1j * np.radians(10 * pp)) / (x1 if an is a1 else x2)
            assert abs(got / want - 1) < 2e-3, (x1, x2, got, want)
        assert core.ripple(p, 0, 0, x1, x2) == pytest.approx((5e-3 * x1 ** 2, 5e-3 * x2 ** 2), rel=2e-3)


def test_solve_rejects_amplitudes_beyond_the_measured_ratios():
    p = ideal()
    with pytest.raises(RuntimeError, match="ratio"):
        core.solve(p, 15, 0, dl1=-0.12)
