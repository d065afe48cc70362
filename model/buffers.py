"""The output buffers' phase against their input amplitude and frequency, from a driven transient.

The macro's outputs carry each tank's phase through its wq_buf; the buffer's delay moves with the
swing at its input (its pair switches harder, its gate-bias loop shifts), so under a tank mismatch,
where the two tanks' amplitudes differ, the buffers add a phase that the tanks do not have. Here
both wq_buf, biased by wq_bias and loaded as in the macro (150 fF of the next stage and 10 fF of
wire an output, then wq_mux, wq_mix, wq_lpf, wq_pre and wq_comp as the macro wires them, test_en as
the mode in use), are driven at their inputs by tank-like sines around vdd (each side through
100 ohm, about a tank's impedance at the harmonics; the phase is read at the buffer's own input
node, so the source's drop does not enter), Q lagging I by 90 deg as in the oscillator. Each
buffer's delay d (deg) is the phase of its input's fundamental less its output's, over READ whole
periods. Fundamentals, not crossings: the quad bench reads the outputs' rising crossings, but the
buffer's output pole filters the tank's third harmonic, so that an output's crossing follows its
fundamental, while a tank's own crossing moves with its third harmonic (docs/notes/model-buffers-amplitude.md).
The delay depends on the buffer's own input amplitude and, through the shared bias line and the
mux, a little on the other buffer's: each is read on a grid of its own amplitude A and the ratio
r = A_other / A (RATIOS), at the drive frequency, in the normal mode (test_en = 0: the macro's
outputs) and in the test mode (test_en = 1: what the detector sees); and at equal amplitudes at
frequencies F_STEPS about it (normal mode: the band's ends). The amplitudes step by the grid's
ratio (AMPLITUDES), so that a segment with the buffers at neighbouring amplitudes reads both: I at
its own A_k with r = 4/3 and Q at A_(k+1) with r = 3/4. The error at the outputs is then
    e_out = e_tank + d_Q(A_2, A_1, f) - d_I(A_1, A_2, f)
with A_1, A_2 the tanks' peak differential amplitudes of the model's solve (model/core.py), and
    d_n(A, A_o, f) = d_n(A, A_o, f_d) + d_n(A, A, f) - d_n(A, A, f_d).
Not here: the buffers' mismatch beyond what the corner's sample draws, noise.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from model import spice

RATIO = 4 / 3                 # the grid's step: +-5 deg of tank mismatch parts the tanks' amplitudes by
                              # about 30% (1.51 in mismatch samples, where the end ratio's delay stands for
                              # the rest: it moves 0.1 deg over the grid)
AMPLITUDES = tuple(0.28 * RATIO ** k for k in range(6))  # 0.28 to 1.18 V peak differential at the buffer
                              # input: the tanks' 0.43 to 0.89 V over corners and crossings, room below for
                              # a weak stage; above about 1.2 V the buffers settle too slowly
RATIOS = (1 / RATIO, 1.0, RATIO)   # the other buffer's amplitude over this one's
F_STEPS = (0.95, 1.05)        # frequencies, times the drive frequency: the band's ends lie within 3%
FIRST = 45e-9                 # first segment: the bias from its operating point, the gate-bias loop
SETTLE = 25e-9                # later segments: the gate bias (24.5 kohm x 218 fF = 5 ns) and the
                              # outputs' offset loop (about 10 ns) after each amplitude step
STEP = 40e-9                  # the first segment of each amplitude (both buffers at it): the largest steps
                              # (to 1.2 V) left 0.062 deg of drift after 25 ns in a mismatch sample at tt
READ = 24                     # periods read at the end of each segment
RAMP = 1e-9                   # amplitude steps
PER_PERIOD = 20               # time steps a period (20 ps at 2.44 GHz)
DRIFT_MAX = 0.05              # deg: a reading that still moves more over 4 periods has not settled

# The buffers' outputs as the macro loads them: 150 fF of the next stage and 10 fF of wire an output,
# then the detector path (mux, mixer, filter, preamplifier with 5 fF an output, comparator with its clock
# at clk). One text for this deck and model/detector.py's.
OUTPUT_LOAD = """co1 out_ip 0 160f
co2 out_in 0 160f
co3 out_qp 0 160f
co4 out_qn 0 160f
xmux vdd 0 test_en inv out_ip out_in out_qp out_qn li_p li_n lq_p lq_n wq_mux
xmix vdd 0 vcm vg li_p li_n lq_p lq_n dp dn wq_mix
xlpf 0 dp dn fp fn wq_lpf
xpre vdd 0 test_en fp fn pp pn nb_pre wq_pre
cw1 pp 0 5f
cw2 pn 0 5f
xcmp vdd 0 clk pp pn cmpp cmpn test_en wq_comp"""

DECK = """* driven buffers: each wq_buf's delay against its input amplitudes
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vte test_en 0 {{vdd*{ten}}}
vinv inv 0 0
vclk clk 0 0
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
* amplitudes ai and aq (V, peak differential), Q lagging I by 90 deg
vai ai 0 pwl({pai})
vaq aq 0 pwl({paq})
bip sip 0 v = {{vdd}} + v(ai)/2*sin(2*pi*{f}*time)
bin sin 0 v = {{vdd}} - v(ai)/2*sin(2*pi*{f}*time)
bqp sqp 0 v = {{vdd}} - v(aq)/2*cos(2*pi*{f}*time)
bqn sqn 0 v = {{vdd}} + v(aq)/2*cos(2*pi*{f}*time)
rip sip ip 100
rin sin in 100
rqp sqp qp 100
rqn sqn qn 100
xbi vdd 0 ip in out_ip out_in nb_buf en wq_buf
xbq vdd 0 qp qn out_qp out_qn nb_buf en wq_buf
* the macro's load: 150 fF of the next stage and 10 fF of wire an output, then the detector path
{load}
.control
set wr_singlescale
save v(ip) v(in) v(qp) v(qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
tran {step} {tstop} 0 {step}
let ui = v(ip) - v(in)
let uq = v(qp) - v(qn)
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
linearize ui uq vi vq
wrdata model_buffers_{name}.txt ui uq vi vq
.endc
"""


def _lagrange(x: np.ndarray, y: np.ndarray, x0: float) -> float:
    """The quadratic through three points, at x0."""
    return float(sum(y[i] * np.prod([(x0 - x[j]) / (x[i] - x[j]) for j in range(3) if j != i]) for i in range(3)))


@dataclass(frozen=True)
class Buffers:
    """Each buffer's delay (deg): d[ratio, amplitude] at the drive frequency f_d in the normal and the
    test mode; d_f[f, amplitude] at equal amplitudes at the frequencies f (normal mode)."""
    f_d: float
    amplitude: np.ndarray       # [A] V
    ratio: np.ndarray           # [r] A_other / A
    d_i: np.ndarray             # [r, A] test_en = 0
    d_q: np.ndarray
    d_i_test: np.ndarray        # [r, A] test_en = 1
    d_q_test: np.ndarray
    f: np.ndarray               # [F] Hz, f_d among them
    d_i_f: np.ndarray           # [F, A] equal amplitudes, test_en = 0
    d_q_f: np.ndarray

    def delay(self, d: np.ndarray, a: float, a_other: float) -> float:
        """d at own amplitude a (linear between the grid's; an end ratio's row, read at one amplitude fewer,
        holds its last reading beyond it) and ratio a_other / a (quadratic in ln r; beyond the grid's end
        ratios, the end ratio's value)."""
        amp, r = self.amplitude, a_other / a
        if not amp[0] - 1e-9 <= a <= amp[-1] + 1e-9:
            raise ValueError(f"buffers: amplitude {a:.3f} V outside the simulated {amp[0]:.3f}..{amp[-1]:.3f} V")
        if not 0.5 <= r <= 2.0:
            raise ValueError(f"buffers: amplitude ratio {r:.3f} outside 0.5..2: not an oscillator's")
        col = np.array([np.interp(a, amp[np.isfinite(row)], row[np.isfinite(row)]) for row in d])
        x = float(np.clip(np.log(r), np.log(self.ratio[0]), np.log(self.ratio[-1])))
        return _lagrange(np.log(self.ratio), col, x)

    def _f_shift(self, d_f: np.ndarray, a: float, f: float) -> float:
        if len(self.f) == 1:          # measured at the drive frequency alone (measure(frequencies=False))
            return 0.0
        if not self.f[0] * 0.999 <= f <= self.f[-1] * 1.001:
            raise ValueError(f"buffers: {f / 1e9:.4f} GHz outside the simulated {self.f[0] / 1e9:.4f}.."
                             f"{self.f[-1] / 1e9:.4f} GHz")
        col = [float(np.interp(a, self.amplitude, row)) for row in d_f]
        return float(np.interp(f, self.f, col) - np.interp(self.f_d, self.f, col))

    def skew(self, a1: float, a2: float, f: float) -> float:
        """d_Q - d_I: what the buffers add to Q's lag at the macro outputs (deg), tanks at a1 and a2 (V)."""
        dq = self.delay(self.d_q, a2, a1) + self._f_shift(self.d_q_f, a2, f)
        di = self.delay(self.d_i, a1, a2) + self._f_shift(self.d_i_f, a1, f)
        return dq - di

    def skew_test(self, a1: float, a2: float) -> float:
        """The same in the test mode (test_en = 1, what the detector sees), at the drive frequency."""
        return self.delay(self.d_q_test, a2, a1) - self.delay(self.d_i_test, a1, a2)


def grid() -> list[tuple[float, float]]:
    """(A_I, A_Q) of the segments of a grid transient: at each amplitude A_k both at A_k, then I at A_k
    with Q at A_(k+1), then I at A_(k+1) with Q at A_k (the last amplitude: both at it only)."""
    pts = []
    for k, a in enumerate(AMPLITUDES):
        pts.append((a, a))
        if k + 1 < len(AMPLITUDES):
            b = AMPLITUDES[k + 1]
            pts += [(a, b), (b, a)]
    return pts


def schedule(pts: list[tuple[float, float]]) -> tuple[list[tuple[float, float, float]], float]:
    """Segments (t_end, A_I, A_Q) of one transient, and its stop time: STEP where both buffers are at one
    amplitude or both have just moved, SETTLE where one has moved."""
    segs, t = [], 0.0
    for k, (ai, aq) in enumerate(pts):
        both = k > 0 and ai != pts[k - 1][0] and aq != pts[k - 1][1]
        t += FIRST if k == 0 else STEP if ai == aq or both else SETTLE
        segs.append((t, ai, aq))
    return segs, t


def phase_delay(t: np.ndarray, u: np.ndarray, v: np.ndarray, f: float, tend: float) -> float:
    """arg U - arg V (deg, in (-180, 180]) of the fundamentals at f over the READ whole periods before
    tend, on the uniform grid of PER_PERIOD points a period that starts at 0."""
    n, step = READ * PER_PERIOD, 1.0 / (PER_PERIOD * f)
    i1 = int(np.floor(tend / step + 1e-6))
    if i1 - n < 0 or i1 > len(t) or abs(t[i1 - 1] - (i1 - 1) * step) > step * 1e-3:
        raise spice.SimError(f"buffers: no uniform time grid of {n} points up to {tend:.3e} s")
    sel = slice(i1 - n, i1)
    e = np.exp(-2j * np.pi * f * t[sel])
    cu, cv = np.mean(u[sel] * e), np.mean(v[sel] * e)
    if min(abs(cu), abs(cv)) < 1e-3:
        raise spice.SimError(f"buffers: no signal before {tend:.3e} s ({2 * abs(cu):.2g} V in, {2 * abs(cv):.2g} V out)")
    return float(np.degrees(np.angle(cu / cv)))


def _run(name: str, f: float, ten: int, pts: list[tuple[float, float]]) -> tuple[np.ndarray, np.ndarray, float]:
    """One transient: (d_I, d_Q at each segment, the largest drift of a reading over 4 periods)."""
    segs, tstop = schedule(pts)
    pwl = []
    for col in (1, 2):
        p = [(0.0, 0.0), (RAMP, segs[0][col])]          # from rest: no step at the inputs at t = 0
        for (t0, *_), seg in zip(segs[:-1], segs[1:]):
            p += [(t0, p[-1][1]), (t0 + RAMP, seg[col])]
        p.append((tstop, p[-1][1]))
        pwl.append(" ".join(f"{t:.6e} {v:g}" for t, v in p))
    step = 1.0 / (PER_PERIOD * f)
    deck = DECK.format(load=OUTPUT_LOAD, pai=pwl[0], paq=pwl[1], f=f, ten=ten, step=step, tstop=tstop, name=name)
    spice.run(f"buffers_{name}", deck, timeout=1200)
    d = spice.table(spice.env()[2] / f"model_buffers_{name}.txt", "buffers", 5, t_end=tstop)
    t, ui, uq, vi, vq = d.T
    per = 1.0 / f
    di, dq, drift = [], [], 0.0
    for tend, _, _ in segs:
        late = [phase_delay(t, u, v, f, tend) for u, v in ((ui, vi), (uq, vq))]
        early = [phase_delay(t, u, v, f, tend - 4 * per) for u, v in ((ui, vi), (uq, vq))]
        di.append(late[0])
        dq.append(late[1])
        drift = max(drift, *(abs(x - y) for x, y in zip(late, early)))
    return np.array(di), np.array(dq), drift


def _tables(di: np.ndarray, dq: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """A grid transient's readings as d_I[ratio, A] and d_Q[ratio, A] (the order of grid()); NaN where the
    grid has no such segment (r = 4/3 at the largest amplitude, 3/4 at the smallest)."""
    lo, one, hi = (RATIOS.index(r) for r in RATIOS)
    ti = np.full((len(RATIOS), len(AMPLITUDES)), np.nan)
    tq = np.full_like(ti, np.nan)
    for k in range(len(AMPLITUDES)):
        base = 3 * k
        ti[one, k], tq[one, k] = di[base], dq[base]
        if k + 1 < len(AMPLITUDES):
            ti[hi, k], tq[lo, k + 1] = di[base + 1], dq[base + 1]     # I at A_k, Q at A_(k+1)
            ti[lo, k + 1], tq[hi, k] = di[base + 2], dq[base + 2]     # I at A_(k+1), Q at A_k
    return ti, tq


def measure(f_d: float, frequencies: bool = True) -> Buffers:
    """The tables at f_d; without `frequencies`, at f_d alone (no F_STEPS transients): Buffers.skew then
    reads every frequency as f_d, where both buffers move alike."""
    g = grid()
    eq = [(a, a) for a in AMPLITUDES]
    jobs = [("normal", f_d, 0, g), ("test", f_d, 1, g)]
    if frequencies:
        jobs += [(f"f{i}", f_d * k, 0, eq) for i, k in enumerate(F_STEPS)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:       # one ngspice process a job
        res = list(pool.map(lambda j: _run(*j), jobs))
    drift = max(r[2] for r in res)
    if drift > DRIFT_MAX:
        raise spice.SimError(f"buffers: a delay reading still moved {drift:.3f} deg over 4 periods "
                             f"(more than {DRIFT_MAX}): the segments have not settled")
    d_i, d_q = _tables(*res[0][:2])
    d_i_t, d_q_t = _tables(*res[1][:2])
    one = RATIOS.index(1.0)
    fs = sorted([(f_d, d_i[one], d_q[one])] + [(f_d * k, r[0], r[1]) for k, r in zip(F_STEPS, res[2:])])
    return Buffers(f_d, np.array(AMPLITUDES), np.array(RATIOS), d_i, d_q, d_i_t, d_q_t,
                   np.array([x[0] for x in fs]), np.array([x[1] for x in fs]), np.array([x[2] for x in fs]))
