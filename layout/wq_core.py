"""wq_core: the drawn active core of welquad (two wq_stage, I on the left, Q mirrored on the right).

Devices are the kit's KLayout PCells (library SG13_dev), made one at a time by `klayout -zz -r`;
this script places and wires them with gdstk. Coordinates in um. Each stage is drawn in its own
frame (u outward from the centre line, y up); stage 1 lies at x = -u, stage 2 at x = +u, so
stage 2 is stage 1's mirror image, except where the schematic differs: its Gmc gates are crossed
(stage 1's Gmc device on ip is driven by qp, stage 2's on qp by in) and its half-LSB slice is on.

From the bottom: the trim switches (NMOS row, PMOS row in an NWell); two rows of tail fingers with
the footer at the inner end of the first; the Gmc pair; the coupling bus (four TopMetal2 lines,
each between two vss shields); the Gm pair; and the tank nets on TopMetal1 to the pins at the top.

Fingers are as few and as wide as matching allows, since the extraction makes one device of each
gate finger and the benches of the sign-off, the model and the curves simulate the extracted core
(196 devices: the schematic's 188 fingers, its ng, and 8 dummies):
- Gm and Gmc pairs: 4 fingers of 6u a device, in two groups of two (source, drain, source), ABBA
  with the partner, so that each device's centroid is the row's centre; a one-finger dummy at each
  end, so that every finger of the pair has the same poly beside it.
- Tails: one finger of 16u/0.5u (4 units of 4u/0.5u) in each slot of 2 rows x 22, each its own
  diffusion; the LSB and half-LSB slices one finger of their own width (9.5u and 5.5u, which carry
  half and a quarter of a 16u finger's current at tt: wq_stage says why). Every slice with an
  even finger count sits point-symmetric about the array's centre; the one odd finger of the Gmc
  tail, the Gm tail and the 16u and 9.5u trim slices stand in the centre 2 x 2 slots, the half-LSB
  slice at a corner, and one corner slot stays empty (tail_slots). No dummies: every finger has
  its own diffusion, so only the poly beside the 4 fingers at the row ends differs; those are 3 of
  the Gmc tail's 19 and the half-LSB slice, the same in both stages by the mirror, so a few percent
  on them moves m = I_gmc/I_gm by a few tenths of a percent, a tenth of the 2.6% trim LSB, which
  the trim search takes out.
- Footer: 15 fingers of 20u (a switch, unmatched), drains on an M2 plate with a via every um.

Bias: wq_bias's nb_gm and nb_gmc diodes are one 16u/0.5u finger each at 120 uA, the tails' finger at
the same 7.5 uA/um, so each 16u tail finger copies its diode's current (narrow-width effect: at a 4u
diode's gate voltage it carried 1.43x, tt); the 9.5u and 5.5u slices' shares are in wq_stage's head.

Usage: python layout/wq_core.py OUT.gds
"""
import datetime
import os
import subprocess
import sys
import tempfile

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = f"{PDK}/ihp-sg13g2/libs.tech/klayout"

# GDS layers of SG13G2
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # via n: metal n to n+1

PCELL_SCRIPT = """
import pya
ly = pya.Layout()
ly.dbu = 0.001
params = dict(p.split('=') for p in spec.split(','))
cell = ly.create_cell(name, 'SG13_dev', params)
top = ly.create_cell('dev')
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
ly.write(out)
"""


def pcell(lib, name, **params):
    """One kit PCell, made by KLayout alone, flattened into a gdstk cell."""
    spec = ",".join(f"{k}={v}" for k, v in params.items())
    key = f"{name}_" + "_".join(str(v).replace(".", "p") for v in params.values())
    if key in made:
        return made[key]
    with tempfile.TemporaryDirectory() as tmp:
        script, out = os.path.join(tmp, "pcell.py"), os.path.join(tmp, "dev.gds")
        with open(script, "w") as f:
            f.write(PCELL_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
        subprocess.run(["klayout", "-zz", "-r", script, "-rd", f"name={name}", "-rd", f"spec={spec}",
                        "-rd", f"out={out}"], check=True, env=env, capture_output=True)
        dev = gdstk.read_gds(out)
    cell = next(c for c in dev.cells if c.name == "dev").copy(key, deep_copy=True)
    cell.flatten()
    cell.remove(*[lb for lb in cell.labels])  # the PCells' own texts name no net
    if not any(p.layer == CONT[0] for p in cell.polygons):
        sys.exit(f"PCell {name} {spec} has no contacts")
    lib.add(cell)
    made[key] = cell
    return cell


made = {}


class Frame:
    """Drawing in one stage's frame: x = sx * u."""

    def __init__(self, top, sx):
        self.top, self.sx = top, sx

    def rect(self, layer, u0, y0, u1, y1):
        x0, x1 = sorted((self.sx * u0, self.sx * u1))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, cell, u, y):
        """A device whose lower left is at (u, y) in the frame, mirrored in stage 1."""
        if self.sx > 0:
            self.top.add(gdstk.Reference(cell, (u, y)))
        else:
            self.top.add(gdstk.Reference(cell, (-u, y), rotation=3.141592653589793, x_reflection=True))

    def via(self, u, y, lo, hi):
        """A stack of vias from metal lo to metal hi at (u, y), with its landing pads."""
        for n in range(lo, hi):
            if n < 5:  # Via1..Via4 0.19; Metal1 0.05 around, Metal2..5 0.38 square (0.144 um2 least area)
                self.rect(VIA[n], u - 0.095, y - 0.095, u + 0.095, y + 0.095)
                for m in (n, n + 1):
                    e = 0.145 if m == 1 else 0.19
                    self.rect(METAL[m], u - e, y - e, u + e, y + e)
            elif n == 5:  # TopVia1 0.42: Metal5 0.1 around, TopMetal1 at least 1.64 wide
                self.rect(VIA[5], u - 0.21, y - 0.21, u + 0.21, y + 0.21)
                self.rect(METAL[5], u - 0.31, y - 0.31, u + 0.31, y + 0.31)
                self.rect(METAL[6], u - 0.82, y - 0.82, u + 0.82, y + 0.82)
            else:  # TopVia2 0.9: TopMetal1 0.5 around, TopMetal2 at least 2 wide
                self.rect(VIA[6], u - 0.45, y - 0.45, u + 0.45, y + 0.45)
                self.rect(METAL[6], u - 0.95, y - 0.95, u + 0.95, y + 0.95)
                self.rect(METAL[7], u - 1.0, y - 1.0, u + 1.0, y + 1.0)

    def label(self, metal, text, u, y):
        x = self.sx * u
        self.top.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=METAL[metal][0], datatype=2))
        self.top.add(gdstk.Label(text, (x, y), layer=METAL[metal][0], texttype=2))


def group(f, cell, u, y, w, l, ng, gate_y, cols, stripes):
    """A multi-finger device at (u, y): poly bar and one gate contact over the active, M1 riser
    to the gate line at gate_y; columns cols[i] (net names) on the M2 stripes {net: y}."""
    xs = [0.15 + i * (0.38 + l) for i in range(ng + 1)]
    f.place(cell, u, y)
    if gate_y is not None:
        f.rect(POLY, u + xs[0] + 0.19, y + w + 0.10, u + xs[-1] - 0.19, y + w + 0.48)
        gx = u + (xs[0] + xs[-1]) / 2 if ng % 2 == 0 else u + (xs[0] + xs[1]) / 2
        f.rect(CONT, gx - 0.08, y + w + 0.25, gx + 0.08, y + w + 0.41)
        f.rect(METAL[1], gx - 0.105, y + w + 0.20, gx + 0.105, gate_y + 0.145)
        f.via(gx, gate_y, 1, 2)
    for x, net in zip(xs, cols):
        if net in stripes:
            f.via(u + x, stripes[net], 1, 2)


def dummy(f, cell, u, y, w, l, ng, tie_y):
    """A dummy: gate, source and drain on one M1 plate, down to the substrate tie at tie_y. The poly
    bar is at least 0.30 um wide round its contact (one finger of L = 0.13u is narrower)."""
    xs = [0.15 + i * (0.38 + l) for i in range(ng + 1)]
    f.place(cell, u, y)
    gx = u + (xs[0] + xs[-1]) / 2
    f.rect(POLY, min(u + xs[0] + 0.19, gx - 0.15), y + w + 0.10, max(u + xs[-1] - 0.19, gx + 0.15), y + w + 0.48)
    f.rect(CONT, gx - 0.08, y + w + 0.25, gx + 0.08, y + w + 0.41)
    f.rect(METAL[1], u + xs[0] - 0.08, tie_y - 0.145, u + xs[-1] + 0.08, y + w + 0.46)


def tail_slots():
    """Tail slices of one stage on 2 rows x 22 slots of one 16u finger, {(row, column): gate net}.

    Each slot and its image through the array's centre, (r, c) and (1 - r, 21 - c), hold one
    slice, so that a slice with an even finger count has its centroid at the centre. Five slices
    have an odd count (Gmc tail 19, Gm tail 15, the 16u, LSB and half-LSB trim fingers): one finger of
    each stands in the centre 2 x 2 slots or at a corner, one slot (the last of row 1) stays empty.
    """
    slots = {(0, 10): "nb_gmc", (1, 11): "nb_gm", (0, 11): "g1", (1, 10): "g0", (0, 0): "gh"}
    want = {"nb_gmc": 9, "nb_gm": 7, "g3": 2, "g2": 1}      # pairs of fingers still to place
    got = dict.fromkeys(want, 0)
    for c in range(22):  # weighted interleave: the slice furthest behind its share comes next
        if (0, c) in slots:
            continue
        net = min(want, key=lambda n: ((got[n] + 0.5) / want[n], -want[n]))
        got[net] += 1
        slots[(0, c)] = slots[(1, 21 - c)] = net
    assert got == want, got
    return slots


def main(out):
    lib = gdstk.Library("wq_core", unit=1e-6, precision=1e-9)
    top = lib.new_cell("wq_core")
    pair = pcell(lib, "nmos", w="12u", l="0.13u", ng="2")      # Gm and Gmc groups: 2 x 6u/0.13u
    paird = pcell(lib, "nmos", w="6u", l="0.13u", ng="1")      # their dummies: one finger
    tail = pcell(lib, "nmos", w="16u", l="0.5u", ng="1")       # tail finger: 4 units of 4u/0.5u
    tail_lsb = pcell(lib, "nmos", w="9.5u", l="0.5u", ng="1")     # LSB slice g0: 2 units (9.5u: narrow-width)
    tail_half = pcell(lib, "nmos", w="5.5u", l="0.5u", ng="1")     # half-LSB slice: 1 unit (5.5u: narrow-width)
    foot = pcell(lib, "nmos", w="300u", l="0.13u", ng="15")    # footer: 15 x 20u
    swp = pcell(lib, "nmos", w="1u", l="0.13u", ng="1")        # pass switch
    swn = pcell(lib, "nmos", w="0.5u", l="0.13u", ng="1")      # clamp, inverter NMOS
    swi = pcell(lib, "pmos", w="1u", l="0.13u", ng="1")        # inverter PMOS
    ptap = pcell(lib, "ptap1", w="136u", l="0.5u")
    SW0 = 16.0                           # first trim switch cell
    ntap = pcell(lib, "ntap1", w=f"{2 * (SW0 + 28):g}u", l="1u")

    U0 = 6.5                     # inner end of every device row (the footer's in the tail rows)
    UOUT = 68.0                  # vss trunk
    Y_SW = 0.0                   # switch row (its substrate tie at y = 0)
    TW = 16.0                    # tail finger width
    Y_TAIL = [10.8, 10.8 + TW + 6.7]   # two rows of tail fingers; the footer in row 0, inner end
    Y_FOOT = Y_TAIL[0]
    Y_GMC, Y_GM = 58.0, 103.0
    PW = 6.0                     # pair finger width
    Y_BUS = [68.0 + 4.0 * i for i in range(9)]   # TopMetal2 centres: vss, qp, vss, in, vss, ip, vss, qn, vss
    Y_TOP, Y_BOT = 112.5, -2.0
    U_TAPA, U_TAPB, U_TC, U_TG, U_TS = U0 - 0.9, U0 - 1.9, U0 - 2.9, U0 - 3.9, U0 - 4.9
    U_P, U_N = U0 + 13.0, U0 + 5.0       # TopMetal1 tank lines over the pairs
    U_T = U0 + 8.5                       # the tail rows' first finger, beside the footer
    TIE_Y = [Y_SW + 0.25] + [y - 1.05 for y in Y_TAIL] + [Y_GMC - 1.05, Y_GM - 1.05]

    whole = Frame(top, 1)
    # substrate ties: one strip under each row, across both stages, on one vss net
    for ty in TIE_Y:
        top.add(gdstk.Reference(ptap, (-68.0, ty - 0.25)))
        whole.rect(METAL[1], -68.0, ty - 0.145, 68.0, ty + 0.145)
    # the trim switches' NWell with its vdd tie
    whole.rect(NWELL, -SW0 - 29.0, 3.9, SW0 + 29.0, 8.0)
    top.add(gdstk.Reference(ntap, (-SW0 - 28.0, 6.5)))
    whole.rect(METAL[1], -SW0 - 28.0, 6.855, SW0 + 28.0, 7.145)
    Y_VDD = 7.0
    # bias lines of the switch row, across both stages
    Y_NBGM, Y_NBGMC = 2.8, 1.15
    whole.rect(METAL[2], -SW0 - 28, Y_NBGM - 0.125, SW0 + 28, Y_NBGM + 0.125)
    whole.rect(METAL[2], -SW0 - 28, Y_NBGMC - 0.15, SW0 + 28, Y_NBGMC + 0.15)
    # en: the footers' gate bars joined on M1 at the centre, down on M3 to its pin
    Y_EN = Y_FOOT + 20.0 + 0.33
    whole.rect(METAL[1], -U0 - 0.2, Y_EN - 0.13, U0 + 0.2, Y_EN + 0.13)
    whole.via(0, Y_EN, 1, 3)
    whole.rect(METAL[3], -0.2, Y_BOT, 0.2, Y_EN)
    whole.label(3, "en", 0, Y_BOT + 0.3)
    whole.label(1, "vss", 0, TIE_Y[0])
    whole.label(1, "vdd", 0, Y_VDD)
    whole.label(2, "nb_gm", 0, Y_NBGM)
    whole.label(2, "nb_gmc", 0, Y_NBGMC)
    # coupling bus on TopMetal2: one line a tank net, all of one length, each between two vss
    # shields, so that no tank net sees another (two I-Q neighbours couple the tanks: 5 fF of
    # them moved the error by 0.5 deg); the taps of either stage add up to one length
    for i in (0, 2, 4, 6, 8):
        whole.rect(METAL[7], -UOUT - 1.0, Y_BUS[i] - 1.0, UOUT + 1.0, Y_BUS[i] + 1.0)
    for i in (1, 3, 5, 7):
        whole.rect(METAL[7], -U_P - 2.0, Y_BUS[i] - 1.0, U_P + 2.0, Y_BUS[i] + 1.0)
    bus = {"qp": Y_BUS[1], "in": Y_BUS[3], "ip": Y_BUS[5], "qn": Y_BUS[7]}

    # stage 1 (I): its Gmc pair driven straight by Q (device A, drain on ip, by qp); half-LSB slice off
    s1 = dict(sx=-1, p="ip", n="in", cp="qp", cn="qn", half="vss", t=["t1_3", "t1_2", "t1_1", "t1_0"])
    # stage 2 (Q): stage 1 mirrored, its Gmc pair driven crossed by I (device A, drain on qp, by in)
    s2 = dict(sx=1, p="qp", n="qn", cp=s1["n"], cn=s1["p"], half="vdd", t=["t2_3", "t2_2", "t2_1", "t2_0"])
    for st in (s1, s2):
        f = Frame(top, st["sx"])
        # vss trunk at the outer end: every substrate tie and every shield
        f.rect(METAL[3], UOUT - 0.3, TIE_Y[0] - 0.3, UOUT + 0.3, TIE_Y[-1] + 0.3)
        for ty in TIE_Y:
            f.via(UOUT, ty, 1, 3)
        for i in (0, 2, 4, 6, 8):
            f.via(UOUT, Y_BUS[i], 3, 7)

        # Gm and Gmc pairs: A = device with drain p, B = drain n; each device two groups of two
        # 6u fingers, ABBA, a one-finger dummy at each end
        pitch = 1.8
        order = "ABBA"
        for y0, ga, gb, src, u_src in ((Y_GM, st["n"], st["p"], "tg", U_TG), (Y_GMC, st["cp"], st["cn"], "tc", U_TC)):
            stripes = {"s": y0 + 0.45, "A": y0 + 1.5, "B": y0 + 2.55}
            gate = {"A": y0 + PW + 1.75, "B": y0 + PW + 1.05}
            dummy(f, paird, U0 + 0.51, y0, PW, 0.13, 1, y0 - 1.05)
            for k, dev in enumerate(order):
                group(f, pair, U0 + pitch * (k + 1), y0, PW, 0.13, 2, gate[dev], ["s", dev, "s"], stripes)
            dummy(f, paird, U0 + pitch * (len(order) + 1), y0, PW, 0.13, 1, y0 - 1.05)
            end = max(U0 + pitch * (len(order) + 1) - 0.3, U_P + 0.5)   # on to the tank lines
            f.rect(METAL[2], u_src - 0.3, stripes["s"] - 0.3, end, stripes["s"] + 0.3)
            for d in "AB":
                f.rect(METAL[2], U0 + pitch, stripes[d] - 0.3, end, stripes[d] + 0.3)
            f.via(u_src, stripes["s"], 2, 3)
            if y0 == Y_GM:  # gates cross-coupled: A's gate on n, B's on p, all on the TopMetal1 lines
                for d, net_u in (("A", U_N), ("B", U_P)):
                    f.rect(METAL[2], U0 + pitch, gate[d] - 0.15, end, gate[d] + 0.15)
                f.via(U_P, stripes["A"], 2, 6)
                f.via(U_P, gate["B"], 2, 6)
                f.via(U_N, stripes["B"], 2, 6)
                f.via(U_N, gate["A"], 2, 6)
            else:  # Gmc gates from the other stage through the coupling bus
                for d, tap, net in (("A", U_TAPA, ga), ("B", U_TAPB, gb)):
                    f.rect(METAL[2], tap - 0.3, gate[d] - 0.15, end, gate[d] + 0.15)
                    f.via(tap, gate[d], 2, 3)
                    f.rect(METAL[3], tap - 0.2, gate[d], tap + 0.2, bus[net])
                    f.via(tap, bus[net], 3, 7)
                f.via(U_P, stripes["A"], 2, 6)
                f.via(U_N, stripes["B"], 2, 6)
        # tank lines on TopMetal1, to the pins at the top; each joins its own coupling line
        for net, u in ((st["p"], U_P), (st["n"], U_N)):
            f.rect(METAL[6], u - 1.5, Y_GMC - 0.5, u + 1.5, Y_TOP)
            f.via(u, bus[net], 6, 7)
            f.label(6, net, u, Y_TOP - 1.0)

        # tail slices: 2 rows x 22 slots of one finger (tail_slots), no dummies (tail_slots says why)
        slots = tail_slots()
        lines = ["nb_gmc", "nb_gm", "g3", "g2", "g1", "g0", "gh"]
        cells = {"g0": (tail_lsb, 9.5), "gh": (tail_half, 5.5)}
        tpitch = 1.6
        for r, y0 in enumerate(Y_TAIL):
            stripes = {"ts": y0 + 0.5, "tg": y0 + 2.0, "tc": y0 + 3.5}
            gl = {net: y0 + TW + 1.05 + 0.6 * k for k, net in enumerate(lines)}
            ncol = max(c for (rr, c) in slots if rr == r) + 1
            for c in range(ncol):
                net = slots[(r, c)]
                drain = "tc" if net == "nb_gmc" else "tg"
                cell, w = cells.get(net, (tail, TW))
                group(f, cell, U_T + tpitch * c, y0, w, 0.5, 1, gl[net], ["ts", drain], stripes)
            end = U_T + tpitch * ncol - 0.3
            for net, u in (("ts", U_TS), ("tg", U_TG), ("tc", U_TC)):
                f.rect(METAL[2], u - 0.3, stripes[net] - 0.35, end, stripes[net] + 0.35)
                f.via(u, stripes[net], 2, 3)
            for net, yl in gl.items():
                f.rect(METAL[2], U_T + 0.3, yl - 0.15, end, yl + 0.15)
        f.rect(METAL[3], U_TS - 0.3, Y_TAIL[0] + 0.5 - 0.3, U_TS + 0.3, Y_TAIL[-1] + 0.5 + 0.3)
        f.rect(METAL[3], U_TG - 0.3, Y_TAIL[0] + 2.0 - 0.3, U_TG + 0.3, Y_GM + 0.45 + 0.3)
        f.rect(METAL[3], U_TC - 0.3, Y_TAIL[0] + 3.5 - 0.3, U_TC + 0.3, Y_GMC + 0.45 + 0.3)

        # footer: 15 fingers of 20u on en, in tail row 0 at the inner end; sources down to the tie,
        # drains on row 0's ts stripe and on an M2 plate above it, up to the ts trunk
        xs = [0.15 + i * 0.51 for i in range(16)]
        f.place(foot, U0, Y_FOOT)
        f.rect(POLY, U0 + 0.34, Y_FOOT + 20.10, U0 + xs[-1] - 0.19, Y_FOOT + 20.48)
        f.rect(METAL[1], U0 + 0.07, Y_EN - 0.13, U0 + xs[-1] + 0.08, Y_EN + 0.13)
        y_plate = (Y_FOOT + 4.5, Y_FOOT + 19.5)   # 0.6 um from the stripes (M2.f: a wide plate)
        f.rect(METAL[2], U_TS - 0.3, y_plate[0], U0 + xs[-1] + 0.2, y_plate[1])
        f.via(U_TS, (y_plate[0] + y_plate[1]) / 2, 2, 3)
        for i, x in enumerate(xs):
            if i % 2 == 0 and 0 < i < 15:
                f.rect(CONT, U0 + x - 0.08, Y_EN - 0.08, U0 + x + 0.08, Y_EN + 0.08)
            if i % 2 == 0:
                f.rect(METAL[1], U0 + x - 0.08, TIE_Y[1], U0 + x + 0.08, Y_FOOT + 0.5)
            else:
                f.via(U0 + x, Y_FOOT + 0.5, 1, 2)
                for k in range(15):
                    f.via(U0 + x, y_plate[0] + 0.5 + k, 1, 2)

        # trim switches: per bit a pass device (nb_gm to the slice gate when t = 1), a clamp to vss
        # (when t = 0) and an inverter; the gate lines go up on M3 trunks through every tail row
        bits = list(zip(["g3", "g2", "g1", "g0", "gh"], st["t"] + [st["half"]]))
        for k, (g, t) in enumerate(bits):
            u = SW0 + 5.0 * k
            yn = Y_SW + 2.0
            f.place(swn, u, yn)                 # inverter NMOS: S vss, D tb, G t
            f.place(swi, u, Y_SW + 4.5)         # inverter PMOS: S vdd, D tb, G t
            f.place(swn, u + 1.6, yn)           # clamp: S vss, D g, G tb
            f.place(swp, u + 3.2, yn)           # pass: S g, D nb_gm, G t
            # t: one poly from the NMOS to the PMOS, contact to the left; pass gate contact
            f.rect(POLY, u + 0.34, yn + 0.5, u + 0.47, Y_SW + 4.5)
            f.rect(POLY, u - 0.15, yn + 0.6, u + 0.47, yn + 0.98)
            f.rect(CONT, u - 0.08, yn + 0.75, u + 0.08, yn + 0.91)
            f.rect(METAL[1], u - 0.13, yn + 0.70, u + 0.13, yn + 1.95)
            f.rect(POLY, u + 3.2, yn + 1.10, u + 3.67, yn + 1.48)
            f.rect(CONT, u + 3.27, yn + 1.25, u + 3.43, yn + 1.41)
            f.rect(METAL[1], u + 3.22, yn + 1.20, u + 3.48, yn + 1.95)
            yt = yn + 1.825
            f.via(u, yt, 1, 2)
            f.via(u + 3.35, yt, 1, 2)
            f.rect(METAL[2], u - 0.19, yt - 0.19, u + 3.54, yt + 0.19)
            # tb: inverter drains joined on M1, on to the clamp's gate
            f.rect(METAL[1], u + 0.58, yn + 0.5, u + 0.74, Y_SW + 4.5)
            f.rect(POLY, u + 1.55, yn + 0.6, u + 2.07, yn + 0.98)
            f.rect(CONT, u + 1.62, yn + 0.75, u + 1.78, yn + 0.91)
            f.rect(METAL[1], u + 0.58, yn + 0.70, u + 1.83, yn + 0.96)
            # sources to the rails
            f.rect(METAL[1], u + 0.07, TIE_Y[0], u + 0.23, yn + 0.2)
            f.rect(METAL[1], u + 1.67, TIE_Y[0], u + 1.83, yn + 0.2)
            f.rect(METAL[1], u + 0.07, Y_SW + 5.3, u + 0.23, Y_VDD)
            # g: clamp drain and pass source on M2, up on M3 to its tail gate lines
            yg = yn + 0.2
            f.via(u + 2.26, yg, 1, 2)
            f.via(u + 3.35, yg, 1, 2)
            f.rect(METAL[2], u + 2.07, yg - 0.19, u + 3.54, yg + 0.19)
            f.via(u + 2.8, yg, 2, 3)
            f.rect(METAL[3], u + 2.6, yg, u + 3.0, Y_TAIL[-1] + TW + 1.05 + 0.6 * lines.index(g))
            for y0 in Y_TAIL:
                f.via(u + 2.8, y0 + TW + 1.05 + 0.6 * lines.index(g), 2, 3)
            # nb_gm on the pass device's drain
            f.via(u + 3.86, Y_NBGM, 1, 2)
            # t: down to its pin, or to a rail for the half-LSB slice
            f.via(u + 1.2, yt, 2, 3)
            if t == "vdd":
                f.rect(METAL[3], u + 1.0, yt, u + 1.4, Y_VDD)
                f.via(u + 1.2, Y_VDD, 1, 3)
            elif t == "vss":
                f.rect(METAL[3], u + 1.0, TIE_Y[0], u + 1.4, yt)
                f.via(u + 1.2, TIE_Y[0], 1, 3)
            else:
                f.rect(METAL[3], u + 1.0, Y_BOT, u + 1.4, yt)
                f.label(3, t, u + 1.2, Y_BOT + 0.3)
        # nb_gm and nb_gmc trunks up to the tail gate lines
        for net, u, yb in (("nb_gm", SW0 + 26.0, Y_NBGM), ("nb_gmc", SW0 + 27.0, Y_NBGMC)):
            f.via(u, yb, 2, 3)
            f.rect(METAL[3], u - 0.2, yb, u + 0.2, Y_TAIL[-1] + TW + 1.05 + 0.6 * lines.index(net))
            for y0 in Y_TAIL:
                f.via(u, y0 + TW + 1.05 + 0.6 * lines.index(net), 2, 3)

    lib.write_gds(out, timestamp=datetime.datetime(2026, 1, 1))  # the same GDS from the same source


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/wq_core.gds")
