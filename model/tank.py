"""Tank parameters of one stage from a block simulation (AC of the core at one corner).

The core is simulated with its coils removed and both stages' Gm and Gmc tails off (nb_gm and
nb_gmc at vss), loaded by its two buffers, at a band code and vtune. A differential AC current into
stage 1's tank gives its admittance Y(j w) near the oscillation; C = Im(Y)/w and G = Re(Y) are the
tank's capacitance and its losses other than the coil (equation 4 of Seifi and Miar-Naimi,
section 2, with the coil kept apart). With the pairs off, their capacitance is that of cut-off
devices: the switching pairs add some tens of fF, which the model's frequency shows as an offset.
"""
from __future__ import annotations

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.kit import ROOT, header, run, values

DECK = """* tank admittance of stage 1, pairs off
{header}
.include {root}/spice/wq_stage.spice
.include {root}/spice/wq_core.spice
.include {root}/spice/wq_tank.spice
.include {root}/spice/wq_buf.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vgm nb_gm 0 0
vgc nb_gmc 0 0
* buffers' bias: one unit fed 30 uA (the bias block's line)
ibf vdd nb_buf 30u
xbd nb_buf nb_buf 0 0 sg13_lv_nmos w=4u l=0.5u
vvar vvar 0 {vvar}
vsw vsw 0 {{vdd/2}}
vtn vtune 0 {vtune}
vb2 b2 0 {{vdd*{b2}}}
vb1 b1 0 {{vdd*{b1}}}
vb0 b0 0 {{vdd*{b0}}}
vt1 t1 0 {{vdd}}
vt0 t0 0 0
* tank nodes held at vdd through large resistors (the coils' DC path) and driven differentially
rip ip vdd 1e9
rin in vdd 1e9
rqp qp vdd 1e9
rqn qn vdd 1e9
iac ip in dc 0 ac 1
xc vdd 0 en ip in qp qn nb_gm nb_gmc t1 t0 t0 t0 t0 t1 t1 t1 wq_core
xt1 vdd 0 en ip in vtune vvar vsw b2 b1 b0 wq_tank
xt2 vdd 0 en qp qn vtune vvar vsw b2 b1 b0 wq_tank
xbi vdd 0 ip in oip oin nb_buf en wq_buf
xbq vdd 0 qp qn oqp oqn nb_buf en wq_buf
col1 oip 0 150f
col2 oin 0 150f
col3 oqp 0 150f
col4 oqn 0 150f
.control
ac lin 1 {f} {f}
let z = (v(in) - v(ip))
let y = 1/z
let c = imag(y)/(2*pi*{f})
let g = real(y)
echo "VAL C $&c"
echo "VAL G $&g"
.endc
.end
"""


def tank(corner: str = "tt", band: int = 3, vtune: float = 0.6, f: float = 2.44e9, vvar: float = 0.74) -> tuple[float, float]:
    """Return (C, G) of stage 1's tank, differential, without the coil. vvar: wq_bias's level at tt."""
    b2, b1, b0 = (band >> 2) & 1, (band >> 1) & 1, band & 1
    deck = DECK.format(header=header(corner), root=ROOT, vvar=vvar, vtune=vtune, b2=b2, b1=b1, b0=b0, f=f)
    v = values(run(deck))
    if "C" not in v or "G" not in v:
        raise RuntimeError("tank: the AC deck printed no C or G")
    # the AC source pulls its current out of ip and pushes it into in, so v(in) - v(ip) = Z
    if v["C"] <= 0 or v["G"] < 0:
        raise RuntimeError(f"tank: not a passive tank: C = {v['C']}, G = {v['G']}")
    return v["C"], v["G"]


if __name__ == "__main__":
    c, g = tank(*(sys.argv[1:2] or ["tt"]))
    print(f"C = {c * 1e15:.1f} fF diff, G = {g * 1e3:.3f} mS diff")
