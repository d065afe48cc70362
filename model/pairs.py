"""Describing functions of the core's pairs, from a driven transient of the drawn core in the macro's
common-mode network, at one corner.

Seifi and Miar-Naimi, section 2, equations 6 and 7, give each pair's current fundamental as
(2/pi) I of its tail for ideal switches; here it is measured. wq_core, biased by wq_bias, sits
among what the macro puts on its tank nodes: both wq_ind (centre tap at vdd), both wq_tank (band
and vtune pins as model/tank.py drives them, at the production point) and both wq_buf with their
loads. One source across each tank drives its differential voltage at f_d, V_1 = A_1 (stage 1, I)
and V_2 = A_2 exp(j theta_2) (stage 2, Q) with theta_2 = -90 deg (Q lags, the design's mode) and
+90 deg (Q leads), and leaves its common mode free: the pairs' common-mode current at 2 f_d
ripples the tank nodes through the coils' halves and the tanks' capacitance as in the oscillator
(design review, third review F1). 0 V probes between each tank node and the core's port give the
core's differential current into each tank, J_n = (i_p - i_n)/2, a sum of a part that follows the
stage's own tank and a part that follows the other tank (its Gmc pair's gates); the two signs of
theta_2 separate them:
    J_1 = y_gm1(A_1, A_2) V_1 + y_gmc1(A_1, A_2) V_2,   J_2 = y_gm2(A_1, A_2) V_2 + y_gmc2(A_1, A_2) V_1.
Each y (complex, S) holds a pair's switching current and every capacitive current of the core
(the pairs, tails and wiring of the extraction). The tanks' amplitudes are set on a grid of
amplitude a = sqrt(A_1 A_2) and ratio r = A_1 / A_2 (a coil error of 3.6% makes them differ by
17%, F6): A_1 = a sqrt(r), A_2 = a / sqrt(r). Both stages at codes 0 and 15 (model/trim.py
interpolates in the tail current); the smallest amplitude, at ratio 1 only, gives the small-signal
transconductances of the growth rates. The tanks' differential admittance is not taken from here
(model/tank.py, AC): their varactors' and switches' bias nodes (21 kohm to 1.45 pF, 10 kohm to
20 pF on vtune) keep the drive's history for tens to hundreds of ns, which moves the tank's
current but not the core's, read at its own ports. Not measured: a dependence of one stage's
currents on the other stage's code (both stages are at one code in each transient).
"""
from __future__ import annotations

import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from model import spice, tank

AMPLITUDES = (0.05, 0.25, 0.4, 0.55, 0.7, 0.9, 1.2)   # a = sqrt(A_1 A_2), V peak differential
RATIOS = tuple(1.7 ** (k / 2) for k in range(-2, 3))   # A_1 / A_2 from 1 / 1.7 to 1.7, even in ln: the
                                # sweep's 0.78 to 1.29 at tt and the mismatch samples' 0.63 to 1.58
CODES = (0, 15)                 # one transient each, from its own operating point: a code change
                                # moves the bias line, which takes tens of ns to settle
STEP_SETTLE = 16                # periods of settling after a change of amplitude, of ratio, of Q's sense alone,
SETTLE, FLIP, MEASURE = 4, 3, 2  # and the read window: a step of amplitude moves the tails' DC, whose drain
                                # capacitance kicks the bias lines (about 9 mV on nb_gm from 0.05 to 0.7 V),
                                # which recover in about 4 periods; a change of ratio moves the two stages'
                                # tails oppositely on the shared lines, and settles in a few (see measure())
RAMP = 20e-12                   # edges of the control levels
PER_PERIOD = 25                 # time steps a period (17 ps at 2.35 GHz): the read windows hold whole numbers
                                # of steps, so the fundamental is read without leakage from the harmonics

DECK = """* driven core in the macro's common-mode network: pairs' currents against amplitude and ratio, both modes
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
* bias lines' wire load, as welquad's estimate (about 200 um)
cw1 nb_gm 0 20f
cw2 nb_gmc 0 20f
cw3 nb_buf 0 20f
* band pins through 1 kohm, vtune through 10 kohm with 20 pF (as model/tank.py and benches/pins.inc)
.param band={band} b2v={{floor(band/4)}} b1v={{floor(band/2)-2*floor(band/4)}} b0v={{band-2*floor(band/2)}}
vb2 pb2 0 {{vdd*b2v}}
vb1 pb1 0 {{vdd*b1v}}
vb0 pb0 0 {{vdd*b0v}}
rb2 pb2 b2 1k
rb1 pb1 b1 1k
rb0 pb0 b0 1k
vvt pvt 0 {vtune}
rvt pvt vtune 10k
cvt vtune 0 20p
* the tank nodes' common-mode network as welquad has it: coils, tanks, buffers with their loads
xli ip in vdd wq_ind
xlq qp qn vdd wq_ind
""" + tank.TANKS + """* control levels: amplitudes a1, a2 (V, peak differential), sense sg of Q (-1: lags, +1: leads)
va1 a1 0 pwl({pa1})
va2 a2 0 pwl({pa2})
vsg sg 0 pwl({psg})
* one source across each tank: its differential voltage, its common mode left free
bi ip in v = v(a1)*cos(2*pi*{f}*time)
bq qp qn v = -v(sg)*v(a2)*sin(2*pi*{f}*time)
* the core's currents into the tanks: 0 V probes from its ports to the tank nodes
vpip cip ip 0
vpin cin in 0
vpqp cqp qp 0
vpqn cqn qn 0
* every trim pin of both stages at {pin} (code {code})
vt t 0 {pin}
xcore vdd 0 en cip cin cqp cqn nb_gm nb_gmc t t t t t t t t wq_core
.control
set wr_singlescale
save i(vpip) i(vpin) i(vpqp) i(vpqn) v(ip) v(in) v(qp) v(qn)
tran {step} {tstop} 0 {step}
linearize i(vpip) i(vpin) i(vpqp) i(vpqn) v(ip) v(in) v(qp) v(qn)
wrdata model_pairs_{code}.txt i(vpip) i(vpin) i(vpqp) i(vpqn) v(ip) v(in) v(qp) v(qn)
.endc
"""
COLUMNS = 9                     # time, four probe currents, four tank nodes


@dataclass(frozen=True)
class PairTable:
    """Core admittances y[code index, ratio index, amplitude index] (S, complex) at the drive frequency
    f_d, the tanks at A_1 = a sqrt(r) and A_2 = a / sqrt(r); and ripple[code, ratio, amplitude, tank],
    the peak 2 f_d common-mode voltage of each tank (V) with Q lagging. Below amplitude[1] only ratio 1
    is measured: there the pairs are linear (their small-signal transconductances), and every ratio
    holds ratio 1's values."""
    f_d: float
    amplitude: np.ndarray
    ratio: np.ndarray
    y_gm1: np.ndarray
    y_gmc1: np.ndarray
    y_gm2: np.ndarray
    y_gmc2: np.ndarray
    ripple: np.ndarray


@dataclass(frozen=True)
class Segment:
    t0: float          # start of its control levels (s)
    t_read: float      # start of its read window (s)
    a: float           # amplitude sqrt(A_1 A_2) (V)
    r: float           # ratio A_1 / A_2
    sg: int            # sense of Q: -1 lags, +1 leads

    @property
    def a1(self) -> float:
        return self.a * np.sqrt(self.r)

    @property
    def a2(self) -> float:
        return self.a / np.sqrt(self.r)


def schedule(f: float) -> tuple[list[Segment], float]:
    """Segments of one transient, and its stop time: each amplitude, each of its ratios (in turn up and
    down, so that a change of amplitude keeps the ratio), both senses."""
    per = 1.0 / f
    segs, t = [], 0.0
    for i, a in enumerate(AMPLITUDES):
        for k, r in enumerate((RATIOS if i % 2 else RATIOS[::-1]) if i else (1.0,)):
            for sg, settle in ((-1, STEP_SETTLE if i and not k else SETTLE), (+1, FLIP)):
                segs.append(Segment(t, t + settle * per, a, r, sg))
                t += (settle + MEASURE) * per
    return segs, t


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def deck(code: int, f_d: float, step: float, band: int, vtune: float) -> tuple[str, list[Segment], float]:
    """The deck of one transient at one code, its segments and its stop time."""
    segs, tstop = schedule(f_d)
    levels = {"pa1": [], "pa2": [], "psg": []}
    for s in segs:
        for key, v in (("pa1", s.a1), ("pa2", s.a2), ("psg", s.sg)):
            pts = levels[key]
            if not pts:
                pts.append((0.0, v))
            elif pts[-1][1] != v:
                pts += [(s.t0, pts[-1][1]), (s.t0 + RAMP, v)]
    for pts in levels.values():
        pts.append((tstop, pts[-1][1]))
    text = DECK.format(**{k: _pwl(v) for k, v in levels.items()}, f=f_d, step=step, tstop=tstop, code=code,
                       pin="{vdd}" if code else "0", band=band, vtune=vtune)
    return text, segs, tstop


@dataclass(frozen=True)
class Reading:
    """Phasors at f_d of one segment's window (V, A) and the tanks' 2 f_d common-mode ripple (V, peak)."""
    v1: complex
    v2: complex
    j1: complex
    j2: complex
    ripple1: float
    ripple2: float


def read(d: np.ndarray, segs: list[Segment], f_d: float, shift: int = 0) -> list[Reading]:
    """Each segment's reading from a deck's table (time, i(vpip), i(vpin), i(vpqp), i(vpqn), v(ip), v(in),
    v(qp), v(qn)) over MEASURE periods from its read time plus `shift` periods. The probes run from the
    core's ports to the tank nodes, so their currents are what the core injects into the tanks."""
    t, ip, in_, qp, qn, vip, vin, vqp, vqn = d.T
    j1, j2 = (ip - in_) / 2, (qp - qn) / 2
    v1, v2 = vip - vin, vqp - vqn
    c1, c2 = (vip + vin) / 2, (vqp + vqn) / 2
    w, per = 2 * np.pi * f_d, 1.0 / f_d
    out = []
    for s in segs:
        tr = s.t_read + shift * per
        sel = (t >= tr - 1e-15) & (t < tr + MEASURE * per - 1e-15)
        if sel.sum() < 20 * MEASURE:
            raise spice.SimError(f"pairs: too few points in the window at {tr:.3e} s")
        e1, e2 = np.exp(-1j * w * t[sel]), np.exp(-2j * w * t[sel])
        ph = [2 * np.mean(x[sel] * e1) for x in (v1, v2, j1, j2)]
        rip = [2 * abs(np.mean(x[sel] * e2)) for x in (c1, c2)]
        out.append(Reading(*ph, *rip))
    for s, r in zip(segs, out):      # the drive as asked: a garbled or shifted table fails here
        want1, want2 = s.a1, s.a2 * 1j * s.sg
        if abs(r.v1 - want1) > 0.01 * s.a1 or abs(r.v2 - want2) > 0.01 * s.a2:
            raise spice.SimError(f"pairs: the tanks read {r.v1:.4f} and {r.v2:.4f} V where the drive is "
                                 f"{want1:.4f} and {want2:.4f} V (a = {s.a}, r = {s.r:.3f}, sense {s.sg:+d})")
    return out


def _run(code: int, f_d: float, step: float, band: int, vtune: float) -> tuple[list[Segment], list[Reading]]:
    """One transient at one code: its segments and their readings."""
    text, segs, tstop = deck(code, f_d, step, band, vtune)
    spice.run(f"pairs_{code}", text, timeout=900)
    d = spice.table(spice.env()[2] / f"model_pairs_{code}.txt", "pairs", COLUMNS, t_end=tstop)
    return segs, read(d, segs, f_d)


def separate(lag: Reading, lead: Reading) -> tuple[complex, complex, complex, complex]:
    """(y_gm1, y_gmc1, y_gm2, y_gmc2) from one segment of each sense: J_1 = y_gm1 V_1 + y_gmc1 V_2 and
    J_2 = y_gmc2 V_1 + y_gm2 V_2 in both, with the phasors as read."""
    m = np.array([[lag.v1, lag.v2], [lead.v1, lead.v2]])
    y_gm1, y_gmc1 = np.linalg.solve(m, [lag.j1, lead.j1])
    y_gmc2, y_gm2 = np.linalg.solve(m, [lag.j2, lead.j2])
    return complex(y_gm1), complex(y_gmc1), complex(y_gm2), complex(y_gmc2)


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _run_both(f_d: float, step: float, band: int, vtune: float) -> list[tuple[list[Segment], list[Reading]]]:
    """Both codes' transients as two ngspice processes at once (one thread each). spice.run books to a run
    the CPU of the children that ended while it ran, so the run that ends last is booked both: it is
    booked the total less the other's."""
    before = _cpu()
    with ThreadPoolExecutor(len(CODES)) as pool:
        runs = list(pool.map(lambda code: _run(code, f_d, step, band, vtune), CODES))
    names = sorted((f"pairs_{c}" for c in CODES), key=lambda n: spice.CPU[n])
    spice.CPU[names[-1]] = _cpu() - before - sum(spice.CPU[n] for n in names[:-1])
    return runs


def measure(f_d: float, step: float | None = None, band: int | None = None, vtune: float | None = None,
            parallel: bool = True) -> PairTable:
    """The table at f_d; band and vtune default to the production point at the run's corner. The two
    codes' transients run at once unless parallel is False (about 150 s wall at tt).
    Settling (tt, 2026-12-24): against a transient of 20 periods of settling every segment, 16 after a
    change of amplitude read every y within 0.04% and 0.024 deg, 3 after a change of sense within 0.06%
    and 0.026 deg, 4 after a change of ratio within 0.06% and 0.02 deg. With every segment 2 periods
    longer, the windows 1 and 2 periods later than at these settings read every y within 0.05% and
    0.03 deg, and 0.09% and 0.05 deg, and move the model's errors at model_agree's points by at most
    0.003 deg. Between the grid's points (a of 0.63 and 0.8, ratios 0.87 and 1.15, measured), the
    interpolation (model/core.py) reads every y within 0.13% and 0.07 deg. The ratios' span and the 2-period
    window: docs/notes/model-run-time.md."""
    if band is None or vtune is None:
        from model.core import BAND, VTUNE      # model/core.py imports this module
        band, vtune = BAND if band is None else band, VTUNE if vtune is None else vtune
    step = step or 1.0 / (PER_PERIOD * f_d)
    shape = (len(CODES), len(RATIOS), len(AMPLITUDES))
    y = {k: np.zeros(shape, complex) for k in ("gm1", "gmc1", "gm2", "gmc2")}
    ripple = np.zeros(shape + (2,))
    runs = _run_both(f_d, step, band, vtune) if parallel else [_run(c, f_d, step, band, vtune) for c in CODES]
    for ci, (segs, rd) in enumerate(runs):
        at = {(s.a, s.r, s.sg): r for s, r in zip(segs, rd)}
        for ai, a in enumerate(AMPLITUDES):
            for ri, r in enumerate(RATIOS):
                key = (a, r if ai else 1.0)
                ys = separate(at[key + (-1,)], at[key + (+1,)])
                for k, v in zip(("gm1", "gmc1", "gm2", "gmc2"), ys):
                    y[k][ci, ri, ai] = v
                lag = at[key + (-1,)]
                ripple[ci, ri, ai] = (lag.ripple1, lag.ripple2)
    return PairTable(f_d, np.array(AMPLITUDES), np.array(RATIOS), y["gm1"], y["gmc1"], y["gm2"], y["gmc2"], ripple)
