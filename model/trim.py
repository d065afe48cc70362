"""The trim law: each stage's tail current at each trim code, from a DC simulation of the drawn core.

wq_core with wq_bias (enabled), every tank node held at vdd (the coils' DC level), trim pins at
CMOS levels. The current each stage draws through its tank nodes is its Gm tail plus its Gmc
tail; the Gmc tail does not follow the code, so the steps of that sum over codes are the Gm
tail's steps. Stage 2's half-LSB slice is on (wired in wq_core), stage 1's is off.
Figures: I_n(code) per stage, and the trim's differential nonlinearity: the largest
|step - mean step| of stage 1 over codes 0..15, in LSB (mean step = one LSB).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import spice

CODES = range(16)

DECK = """* DC: tail currents per trim code
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
vip ip 0 {vdd}
vin in 0 {vdd}
vqp qp 0 {vdd}
vqn qn 0 {vdd}
* trim pins at CMOS levels from one swept code (0.25 above each integer, so floor() is exact):
* bit b = floor(code / 2^b) - 2 floor(code / 2^(b+1)); both stages at the same code
vcode code 0 0
bt13 t13 0 v = v(vdd)*(floor(v(code)/8) - 2*floor(v(code)/16))
bt12 t12 0 v = v(vdd)*(floor(v(code)/4) - 2*floor(v(code)/8))
bt11 t11 0 v = v(vdd)*(floor(v(code)/2) - 2*floor(v(code)/4))
bt10 t10 0 v = v(vdd)*(floor(v(code)/1) - 2*floor(v(code)/2))
bt23 t23 0 v = v(vdd)*(floor(v(code)/8) - 2*floor(v(code)/16))
bt22 t22 0 v = v(vdd)*(floor(v(code)/4) - 2*floor(v(code)/8))
bt21 t21 0 v = v(vdd)*(floor(v(code)/2) - 2*floor(v(code)/4))
bt20 t20 0 v = v(vdd)*(floor(v(code)/1) - 2*floor(v(code)/2))
xcore vdd 0 en ip in qp qn nb_gm nb_gmc t13 t12 t11 t10 t23 t22 t21 t20 wq_core
.control
set wr_singlescale
{steps}
.endc
"""


@dataclass(frozen=True)
class TrimLaw:
    """Current each stage draws at each code (A): Gm tail + Gmc tail."""
    i1: np.ndarray   # stage 1, codes 0..15
    i2: np.ndarray   # stage 2, codes 0..15 (its half-LSB slice on)

    def dnl_lsb(self) -> float:
        """Largest |step - mean step| of stage 1 over codes 0..15, in LSB."""
        steps = np.diff(self.i1)
        lsb = steps.mean()
        return float(np.max(np.abs(steps - lsb)) / lsb)

    def lsb(self) -> float:
        return float(np.diff(self.i1).mean())


def measure() -> TrimLaw:
    lines = ["dc vcode 0.25 15.25 1",
             "let i1v = -(i(vip) + i(vin))",
             "let i2v = -(i(vqp) + i(vqn))"]
    for c in CODES:
        lines += [f"let a = i1v[{c}]", f"let b = i2v[{c}]", f'echo "VAL i1_{c} $&a"', f'echo "VAL i2_{c} $&b"']
    steps = "\n".join(lines)
    out = spice.run("trim", DECK.replace("{steps}", steps))
    names = [f"i{s}_{c}" for c in CODES for s in (1, 2)]
    v = spice.values(out, names, "trim (DC of the core's tails)")
    i1 = np.array([v[f"i1_{c}"] for c in CODES])
    i2 = np.array([v[f"i2_{c}"] for c in CODES])
    if not (np.all(i1 > 0) and np.all(i2 > 0)):
        raise spice.SimError(f"trim: a stage draws no current: {i1}, {i2}")
    return TrimLaw(i1, i2)
