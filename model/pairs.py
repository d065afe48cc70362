"""Describing functions of the core's pairs, from a driven transient of the drawn core at one corner.

Seifi and Miar-Naimi, section 2, equations 6 and 7, give each pair's current fundamental as
(2/pi) I of its tail for ideal switches; here it is measured. wq_core, biased by wq_bias, has
its four tank nodes driven by ideal sinusoids at the frequency f_d: V_1 = A (stage 1, I) and
V_2 = A exp(j theta_2) (stage 2, Q) with theta_2 = -90 deg (Q lags, the design's mode) and
+90 deg (Q leads). The core's differential current into each tank, J_n = (i_p - i_n)/2 taken
from the driving sources, is a sum of a part that follows the stage's own tank and a part that
follows the other tank (its Gmc pair's gates); the two signs of theta_2 separate them:
    J_1 = y_gm1(A) V_1 + y_gmc1(A) V_2,   J_2 = y_gm2(A) V_2 + y_gmc2(A) V_1.
Each y (complex, S) holds a pair's switching current and every capacitive current of the core
(the pairs, tails and wiring of the extraction). Both stages are measured at codes 0 and 15 and
the model interpolates in the tail current (model/trim.py); the smallest amplitude gives the
small-signal transconductances of the growth rates. The tanks are not here (model/tank.py, AC):
driven together with the core, their varactors' and switches' bias nodes (21 kohm to 1.45 pF,
10 kohm to 20 pF on vtune) kept the drive's history for tens to hundreds of ns, and a 45 deg change
of the drive's start phase moved the model's error at cold by 2 deg. Not measured: a dependence on
the other tank's amplitude beyond the Gmc gates' (both tanks are driven at the same amplitude).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import spice

AMPLITUDES = (0.05, 0.25, 0.4, 0.55, 0.7, 0.9, 1.2)
CODES = (0, 15)                 # one transient each, from its own operating point: a code change
                                # moves the bias line, which takes tens of ns to settle
SETTLE, MEASURE = 2, 3          # periods a segment: settling, then read (at an 8 ps step these read within
                                # 1% and 0.2 deg of 3 and 4 periods at 2 ps, stage 1 against stage 2 within 0.05 deg)
RAMP = 20e-12                   # edges of the control levels

DECK = """* driven core: currents of the pairs against amplitude, both modes, two codes
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
* bias lines' wire load, as welquad's estimate (about 200 um)
cw1 nb_gm 0 20f
cw2 nb_gmc 0 20f
* control levels: amplitude a (V, peak differential), sense sg of Q (-1: lags, +1: leads)
va a 0 pwl({pa})
vsg sg 0 pwl({psg})
bip ip 0 v = {{vdd}} + v(a)/2*cos(2*pi*{f}*time)
bin in 0 v = {{vdd}} - v(a)/2*cos(2*pi*{f}*time)
bqp qp 0 v = {{vdd}} - v(sg)*v(a)/2*sin(2*pi*{f}*time)
bqn qn 0 v = {{vdd}} + v(sg)*v(a)/2*sin(2*pi*{f}*time)
* every trim pin of both stages at {pin} (code {code})
vt t 0 {pin}
xcore vdd 0 en ip in qp qn nb_gm nb_gmc t t t t t t t t wq_core
.control
set wr_singlescale
save i(bip) i(bin) i(bqp) i(bqn)
tran {step} {tstop} 0 {step}
linearize i(bip) i(bin) i(bqp) i(bqn)
wrdata model_pairs_{code}.txt i(bip) i(bin) i(bqp) i(bqn)
.endc
"""


@dataclass(frozen=True)
class PairTable:
    """Core admittances y[code index, amplitude] (S, complex) at the drive frequency f_d."""
    f_d: float
    amplitude: np.ndarray
    y_gm1: np.ndarray
    y_gmc1: np.ndarray
    y_gm2: np.ndarray
    y_gmc2: np.ndarray


def schedule(f: float) -> tuple[list[tuple[float, float, float, int]], float]:
    """Segments (t_start, t_read, amplitude, sense) of one transient, and its stop time."""
    per = 1.0 / f
    segs, t = [], 0.0
    for a in AMPLITUDES:
        for sg in (-1, +1):
            segs.append((t, t + SETTLE * per, a, sg))
            t += (SETTLE + MEASURE) * per
    return segs, t


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def _run(code: int, f_d: float, step: float) -> dict[tuple[float, int], tuple[complex, complex]]:
    """One transient at one code: the current phasors (J_1, J_2) of each segment."""
    segs, tstop = schedule(f_d)
    pa, psg = [], []
    for t0, _, a, sg in segs:
        for pts, v in ((pa, a), (psg, sg)):
            if not pts:
                pts.append((0.0, v))
            elif pts[-1][1] != v:
                pts += [(t0, pts[-1][1]), (t0 + RAMP, v)]
    for pts in (pa, psg):
        pts.append((tstop, pts[-1][1]))
    deck = DECK.format(pa=_pwl(pa), psg=_pwl(psg), f=f_d, step=step, tstop=tstop, code=code,
                       pin="{vdd}" if code else "0")
    spice.run(f"pairs_{code}", deck, timeout=600)
    d = spice.table(spice.env()[2] / f"model_pairs_{code}.txt", "pairs", 5, t_end=tstop)
    t, ip, in_, qp, qn = d.T
    j1, j2 = (ip - in_) / 2, (qp - qn) / 2       # current the core injects into each tank (differential)
    w, per = 2 * np.pi * f_d, 1.0 / f_d
    ph = {}
    for _, tr, a, sg in segs:
        sel = (t >= tr - 1e-15) & (t < tr + MEASURE * per - 1e-15)
        if sel.sum() < 20 * MEASURE:
            raise spice.SimError(f"pairs: too few points in the window at {tr:.3e} s")
        e = np.exp(-1j * w * t[sel])
        ph[(a, sg)] = (2 * np.mean(j1[sel] * e), 2 * np.mean(j2[sel] * e))
    return ph


PER_PERIOD = 50                 # time steps a period: the read windows hold whole numbers of steps, so
                                # the fundamental is read without leakage from the harmonics


def measure(f_d: float, step: float | None = None) -> PairTable:
    shape = (len(CODES), len(AMPLITUDES))
    y = {k: np.zeros(shape, complex) for k in ("gm1", "gmc1", "gm2", "gmc2")}
    step = step or 1.0 / (PER_PERIOD * f_d)
    for ci, code in enumerate(CODES):
        ph = _run(code, f_d, step)
        for ai, a in enumerate(AMPLITUDES):
            (j1lag, j2lag), (j1lead, j2lead) = ph[(a, -1)], ph[(a, +1)]
            # V_1 = A, V_2 = -j A (lag) or +j A (lead)
            y["gm1"][ci, ai] = (j1lag + j1lead) / 2 / a
            y["gmc1"][ci, ai] = (j1lead - j1lag) / (2j) / a
            y["gmc2"][ci, ai] = (j2lag + j2lead) / 2 / a
            y["gm2"][ci, ai] = (j2lead - j2lag) / (2j) / a
    return PairTable(f_d, np.array(AMPLITUDES), y["gm1"], y["gmc1"], y["gm2"], y["gmc2"])
