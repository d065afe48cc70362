"""The tanks and the coil: AC block simulations at one corner, against frequency and vtune.

Tanks (equation 4 of Seifi and Miar-Naimi, section 2, with the coil kept apart): both stages'
wq_tank with their wq_buf loads (150 fF and 10 fF of wire an output), biased by wq_bias (vvar,
vsw, nb_buf), pins as the benches drive them (benches/pins.inc: band pins through 1 kohm, vtune
through 10 kohm with 20 pF), tank nodes held at vdd through 1 Gohm (the coils' DC path). The core
is not here: its currents, capacitive ones included, come from the driven simulation (model/pairs.py).
Small-signal: the varactors' capacitance at the tank's swing is not here (model/pairs.py says why).
A differential AC current into one tank gives both tanks' voltages; two copies of the circuit,
one driven at each tank, give the 2 x 2 impedance matrix, whose inverse Y is the tanks'
admittance matrix (Y12, Y21: coupling through the shared band and vtune pins).
Coil: wq_ind alone at dl = 0 and dl = DL_PROBE, differential impedance R + j w L.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import spice

F_GRID = np.linspace(1.8e9, 3.2e9, 15)
VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0)
DL_PROBE = 0.02

# Both tanks with their buffers and the buffers' loads, as welquad wires them (tank nodes ip, in, qp, qn);
# one text for this deck and model/pairs.py's.
TANKS = """xt1 vdd 0 en ip in vtune vvar vsw b2 b1 b0 wq_tank
xt2 vdd 0 en qp qn vtune vvar vsw b2 b1 b0 wq_tank
xbi vdd 0 ip in oip oin nb_buf en wq_buf
xbq vdd 0 qp qn oqp oqn nb_buf en wq_buf
* each output: 150 fF of the macro's load and 10 fF of wire
co1 oip 0 160f
co2 oin 0 160f
co3 oqp 0 160f
co4 oqn 0 160f
"""

DECK = """* AC: tank admittance matrix against vtune, and the coil
.param band={band}
.subckt tankpair vdd ip in qp qn vtune b2 b1 b0
ven en 0 {{vdd}}
xbias vdd 0 en nb_gm nb_gmc nb_buf nb_pre vcm vsw vvar vg wq_bias
* tank nodes at vdd, as the coils' centre taps hold them
rip ip vdd 1e9
rin in vdd 1e9
rqp qp vdd 1e9
rqn qn vdd 1e9
""" + TANKS + """.ends tankpair
vdd vdd 0 {{vdd}}
* pins as benches/pins.inc drives them, one set a copy
vvt pvt 0 0.6
.param b2v={{floor(band/4)}} b1v={{floor(band/2)-2*floor(band/4)}} b0v={{band-2*floor(band/2)}}
vb2 pb2 0 {{vdd*b2v}}
vb1 pb1 0 {{vdd*b1v}}
vb0 pb0 0 {{vdd*b0v}}
rb2a pb2 b2a 1k
rb1a pb1 b1a 1k
rb0a pb0 b0a 1k
rvta pvt vta 10k
cvta vta 0 20p
rb2b pb2 b2b 1k
rb1b pb1 b1b 1k
rb0b pb0 b0b 1k
rvtb pvt vtb 10k
cvtb vtb 0 20p
* copy a driven at stage 1's tank, copy b at stage 2's: 1 A differential into p, out of n
xa vdd ipa ina qpa qna vta b2a b1a b0a tankpair
xb vdd ipb inb qpb qnb vtb b2b b1b b0b tankpair
iaa ina ipa dc 0 ac 1
ibb qnb qpb dc 0 ac 1
* the coil alone, nominal and with dl = {dl}
xl0 l0p l0n 0 wq_ind dl=0
il0 l0n l0p dc 0 ac 1
xl1 l1p l1n 0 wq_ind dl={dl}
il1 l1n l1p dc 0 ac 1
.control
set wr_singlescale
{steps}
.endc
"""


@dataclass(frozen=True)
class Tanks:
    """Tanks' admittance matrix Y[vtune, f, 2, 2] (S, differential) and the coil's impedance."""
    f: np.ndarray
    vtune: np.ndarray
    y: np.ndarray             # [len(vtune), len(f), 2, 2] complex
    z_coil: np.ndarray        # [len(f)] complex, dl = 0
    z_coil_dl: np.ndarray     # [len(f)] complex, dl = DL_PROBE

    def y_at(self, omega: float, vtune: float) -> np.ndarray:
        """Y at a frequency and vtune, interpolated linearly in both."""
        if not (self.vtune[0] - 1e-9 <= vtune <= self.vtune[-1] + 1e-9):
            raise ValueError(f"vtune {vtune} outside the simulated {self.vtune[0]}..{self.vtune[-1]} V")
        f = omega / (2 * np.pi)
        if not (self.f[0] <= f <= self.f[-1]):
            raise ValueError(f"frequency {f / 1e9:.3f} GHz outside the simulated grid")
        yv = np.empty((2, 2), complex)
        for i in range(2):
            for k in range(2):
                col = _interp_f(self.f, self.y[:, :, i, k], f)   # over vtune
                yv[i, k] = np.interp(vtune, self.vtune, col.real) + 1j * np.interp(vtune, self.vtune, col.imag)
        return yv

    def y_at_s(self, s: complex, vtune: float) -> np.ndarray:
        """Y continued off the j w axis to first order: Y(s) = Y(j w) + (s - j w) dY/d(j w)."""
        w = s.imag
        dw = 2 * np.pi * 1e6
        dy = (self.y_at(w + dw, vtune) - self.y_at(w - dw, vtune)) / (2j * dw)
        return self.y_at(w, vtune) + (s - 1j * w) * dy

    def coil(self, omega: float) -> tuple[float, float, float]:
        """(R_s, L, dL/dl / L) of the coil at a frequency."""
        f = omega / (2 * np.pi)
        z0 = complex(np.interp(f, self.f, self.z_coil.real) + 1j * np.interp(f, self.f, self.z_coil.imag))
        z1 = complex(np.interp(f, self.f, self.z_coil_dl.real) + 1j * np.interp(f, self.f, self.z_coil_dl.imag))
        L0, L1 = z0.imag / omega, z1.imag / omega
        return z0.real, L0, (L1 - L0) / (DL_PROBE * L0)

    def y_coil(self, s: complex, dl: float) -> complex:
        """Coil admittance 1 / (R_s + s L (1 + k dl)) at a complex frequency s."""
        r, L, k = self.coil(abs(s.imag))
        return 1.0 / (r + s * L * (1 + k * dl))


def _interp_f(fgrid: np.ndarray, y: np.ndarray, f: float) -> np.ndarray:
    """Interpolate y[vtune, f] at one frequency for every vtune."""
    return np.array([np.interp(f, fgrid, row.real) + 1j * np.interp(f, fgrid, row.imag) for row in y])


def measure(band: int = 3) -> Tanks:
    folder = spice.env()[2]
    lines = []
    for i, vt in enumerate(VTUNE):
        lines += [f"alter vvt dc = {vt}",
                  f"ac lin {len(F_GRID)} {F_GRID[0]} {F_GRID[-1]}",
                  "let z11 = v(ipa) - v(ina)", "let z21 = v(qpa) - v(qna)",
                  "let z12 = v(ipb) - v(inb)", "let z22 = v(qpb) - v(qnb)",
                  "let zl0 = v(l0p) - v(l0n)", "let zl1 = v(l1p) - v(l1n)",
                  f"wrdata model_tank_{i}.txt z11 z21 z12 z22 zl0 zl1"]
    spice.run("tank", DECK.format(band=band, dl=DL_PROBE, steps="\n".join(lines)))
    y = np.zeros((len(VTUNE), len(F_GRID), 2, 2), complex)
    zc = zc1 = None
    for i, _ in enumerate(VTUNE):
        path = folder / f"model_tank_{i}.txt"
        d = spice.table(path, "tank", 13, rows=len(F_GRID))
        if not np.allclose(d[:, 0], F_GRID, rtol=1e-6):
            raise spice.SimError(f"tank: {path.name} is not on the frequency grid")
        c = d[:, 1::2] + 1j * d[:, 2::2]
        z = np.stack([np.stack([c[:, 0], c[:, 2]], -1), np.stack([c[:, 1], c[:, 3]], -1)], -2)
        y[i] = np.linalg.inv(z)
        zc, zc1 = c[:, 4], c[:, 5]
    if np.any(y[:, :, 0, 0].real <= 0) or np.any(y[:, :, 1, 1].real <= 0):
        raise spice.SimError("tank: a tank with negative loss")
    return Tanks(F_GRID, np.array(VTUNE), y, zc, zc1)
