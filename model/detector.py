"""The detector: gain and offset in each Q polarity, from a short transient of the detector chain.

The chain as the macro has it (wq_bias, both wq_buf with 150 fF and 10 fF of wire an output,
wq_mux, wq_mix, wq_lpf, wq_pre with 5 fF an output, wq_comp with its clock low, as between
decisions), driven at the buffer inputs as benches/detsign.sp drives them: each tank side a sine
around vdd behind 300 ohm, Q lagging I by 90 deg + e, at the model's amplitude and frequency.
One transient of four segments, the filter settled in each (about 30 ns at cold):
    inv = 0, e = 0;  inv = 0, e = +E;  inv = 1, e = -E;  inv = 1, e = 0
(the second to the third keeps the comparator's input nearly still). The comparator's input
difference v = v(pp) - v(pn), averaged over the last READ periods of each segment, gives in each
polarity v = offset + slope * e (slope > 0 with inv = 0, < 0 with inv = 1). The comparator
decides cmp = 1 when v > 0. The buffers' own skew (their outputs' lag beyond 90 deg at e = 0) is
read too (the outputs' lag less the buffer inputs' lag, in both segments at e = 0): the error at the
macro outputs is e_tank + skew.
Not here: the comparator's own offset (its input pair and latch), noise.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import spice
from model.buffers import OUTPUT_LOAD, Buffers

E_DEG = 1.5               # phase step of the gain segments (deg)
T_FIRST = 40e-9           # first segment (from the operating point)
T_SEG = 35e-9             # later segments
READ = 12                 # LO periods read at the end of each segment (comparator input)
SKEW_READ = 48            # LO periods of the skew reading (12 scattered it by 0.2 deg between runs)
RAMP = 0.5e-9             # edges of inv and of the phase step

DECK = """* detector chain: comparator input against phase error, both Q polarities
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vte test_en 0 {{vdd}}
vclk clk 0 0
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
* phase error e (deg) and inv, both piecewise linear
vphi phi 0 pwl({pphi})
vinvc invc 0 pwl({pinv})
binv inv 0 v = v(vdd)*v(invc)
* tank-like drive: each side a sine around vdd behind 300 ohm; Q lags I by 90 deg + e, started at its
* own zero crossing (as benches/detsign.sp: no DC step across Q's buffer inputs)
bip sip 0 v = {{vdd}} + {amp2}*sin(2*pi*{f}*time)
bin sin 0 v = {{vdd}} - {amp2}*sin(2*pi*{f}*time)
bqp sqp 0 v = {{vdd}} + {amp2}*sin(2*pi*{f}*time - pi/2 - v(phi)*pi/180)*(time >= 0.25/{f})
bqn sqn 0 v = {{vdd}} - {amp2}*sin(2*pi*{f}*time - pi/2 - v(phi)*pi/180)*(time >= 0.25/{f})
rip sip tip 300
rin sin tin 300
rqp sqp tqp 300
rqn sqn tqn 300
xbi vdd 0 tip tin out_ip out_in nb_buf en wq_buf
xbq vdd 0 tqp tqn out_qp out_qn nb_buf en wq_buf
{load}
.control
set wr_singlescale
save v(pp) v(pn) v(fp) v(fn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(tip) v(tin) v(tqp) v(tqn)
tran {step} {tstop} 0 {step}
let vc = v(pp) - v(pn)
let vf = v(fp) - v(fn)
let vi = v(out_ip) - v(out_in)
let vq = v(out_qp) - v(out_qn)
let ui = v(tip) - v(tin)
let uq = v(tqp) - v(tqn)
linearize vc vf vi vq ui uq
wrdata model_detector.txt vc vf vi vq ui uq
.endc
"""


@dataclass(frozen=True)
class Detector:
    """Comparator input v = offset + slope * e (V, V/deg) in each polarity; filter slope; skew.
    With the buffers' table (model/buffers.py) the error at the outputs and the error the detector
    sees follow each tank's amplitude; without it, the one skew read here at equal amplitudes."""
    offset: tuple[float, float]     # inv = 0, inv = 1
    slope: tuple[float, float]
    slope_filter: float             # at the filter output, inv = 0 (V/deg)
    skew_deg: float                 # the buffers' outputs: lag beyond 90 deg at e = 0
    amp: float = 0.0                # the tanks' amplitude of this measurement (V, both)
    buffers: Buffers | None = None

    def out_deg(self, sol) -> float:
        """The error at the macro outputs for a solve of the model (model/core.py Solution):
        e_tank + d_Q(A_2) - d_I(A_1) at its frequency."""
        if self.buffers is None:
            return sol.err_deg + self.skew_deg
        return sol.err_deg + self.buffers.skew(sol.A1, sol.A2, sol.f)

    def seen_deg(self, sol) -> float:
        """The tank error that gives the detector's inputs the same phase as the solve gives them, at
        the equal amplitudes of this measurement: e_tank + s(A_1, A_2) - s(amp, amp), s being the
        buffers' skew in the test mode. offset + slope * seen_deg is the comparator's input."""
        if self.buffers is None:
            return sol.err_deg
        return sol.err_deg + self.buffers.skew_test(sol.A1, sol.A2) - self.buffers.skew_test(self.amp, self.amp)

    def cmp(self, e_tank_deg: float, inv: int) -> int:
        """The comparator's bit for a quadrature error at the tanks (1: v > 0)."""
        return int(self.offset[inv] + self.slope[inv] * e_tank_deg > 0)

    def flip_deg(self, inv: int) -> float:
        """The tank error at which the bit flips, in one polarity."""
        return -self.offset[inv] / self.slope[inv]


def _window(t: np.ndarray, tend: float, periods: int, step: float) -> slice:
    """The last whole periods before tend on the uniform grid: exactly periods * PER_PERIOD points."""
    n = periods * PER_PERIOD
    i1 = int(np.floor(tend / step + 1e-6))
    if abs(t[min(i1, len(t) - 1)] - min(i1, len(t) - 1) * step) > step * 1e-3:
        raise spice.SimError("detector: the written time grid is not uniform from 0")
    return slice(i1 - n, i1)


def segments() -> list[tuple[float, float, int]]:
    """(end time, e, inv) of the four segments."""
    t1 = T_FIRST
    return [(t1, 0.0, 0), (t1 + T_SEG, E_DEG, 0), (t1 + 2 * T_SEG, -E_DEG, 1), (t1 + 3 * T_SEG, 0.0, 1)]


PER_PERIOD = 20          # time steps an LO period (about 20 ps): every read window holds whole steps


def measure(amp: float, f: float, step: float | None = None) -> Detector:
    step = step or 1.0 / (PER_PERIOD * f)
    segs = segments()
    pphi, pinv = [(0.0, 0.0)], [(0.0, 0.0)]
    t0 = 0.0
    for tend, e, inv in segs:
        if e != pphi[-1][1]:
            pphi += [(t0, pphi[-1][1]), (t0 + RAMP, e)]
        if inv != pinv[-1][1]:
            pinv += [(t0, pinv[-1][1]), (t0 + RAMP, inv)]
        t0 = tend
    tstop = segs[-1][0]
    pphi.append((tstop, pphi[-1][1]))
    pinv.append((tstop, pinv[-1][1]))
    pwl = lambda pts: " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    deck = DECK.format(load=OUTPUT_LOAD, pphi=pwl(pphi), pinv=pwl(pinv), amp2=amp / 2, f=f, step=step, tstop=tstop)
    spice.run("detector", deck, timeout=600)
    d = spice.table(spice.env()[2] / "model_detector.txt", "detector", 7, t_end=tstop)
    t, vc, vf, vi, vq, ui, uq = d.T
    means = []
    for tend, _, _ in segs:
        sel = _window(t, tend, READ, step)
        if sel.stop > len(t):
            raise spice.SimError(f"detector: too few points before {tend:.3e} s")
        means.append((vc[sel].mean(), vf[sel].mean()))
    (c0, f0), (c1, f1), (c2, _), (c3, _) = means
    slope0 = (c1 - c0) / E_DEG
    slope1 = (c2 - c3) / (-E_DEG)
    # skew: the outputs' lag beyond the buffer inputs' (both from their fundamentals over the read
    # windows of the two segments at e = 0), so that the reading's own error cancels
    skews = []
    for tend in (segs[0][0], segs[3][0]):
        sel = _window(t, tend, SKEW_READ, step)
        ph = np.exp(-2j * np.pi * f * t[sel])
        def lag(a, b):
            return np.degrees(np.angle(np.mean(a[sel] * ph) / np.mean(b[sel] * ph)))
        skews.append(lag(vi, vq) - lag(ui, uq))
    skew = float(np.mean(skews))
    det = Detector((c0, c3), (slope0, slope1), (f1 - f0) / E_DEG, skew, amp)
    if not (slope0 > 0 > slope1):
        raise spice.SimError(f"detector: slopes {slope0 * 1e3:.3f} and {slope1 * 1e3:.3f} mV/deg "
                             "do not have the signs of a working detector (inv = 0 rising, inv = 1 falling)")
    return det
