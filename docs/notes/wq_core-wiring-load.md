# wq_core drawn: its wiring lowers the frequency by 13 MHz and moves the quadrature error by 0.09 deg

**Seen.** The quad bench at tt, codes 8/8, no mismatch (`signoff sim CONFIG quad --corner tt
--samples 0`, 2026-12-23, layout/wq_core.py of commit b68648d), with the welquad
configuration once as it is (schematic core) and once in a scratch copy whose wq_core has the
layout key (extracted core):

| core | f (MHz) | error (deg) |
|---|---|---|
| schematic | 2492.4 | 0.314 |
| extracted | 2479.5 | 0.408 |
| extracted, the capacitors on ip, in, qp, qn removed | 2508.6 | 0.326 |
| extracted, coupling bus on TopMetal2, qp-in and ip-qn side by side (commit 07a4f32) | 2477.8 | 0.922 |
| extracted, every TopMetal2 coupling line between two vss shields (commit 5bdeba1) | 2476.3 | 0.387 |

**Design failure met on the way.** Moved to TopMetal2 with only three shields, the bus put qp
beside in and ip beside qn: 3.6 and 4.2 fF between the tanks, all of one sign, a capacitive
coupling of the tanks beside the Gmc pairs, and the error rose by 0.5 deg while the per-net sums
stayed equal within 0.2 fF. Fix: a vss shield on both sides of every line; the tanks' mutual
coupling (C_ip,qp + C_in,qn) - (C_ip,qn + C_in,qp) is now 0.045 fF, and `make caps` prints it.

`make caps` on the same extraction: C_ip 35.54, C_in 33.94, C_qp 35.00, C_qn 34.33 fF; I - Q a
side 0.068 fF, an implied error of -0.004 deg.

**Cause.** The tank nets carry 34 to 36 fF of wiring each (1.9% of the tank's 1.85 pF a side),
equal on the I and Q tanks within 0.07 fF by the mirror and the coupling bus's equal lines. So
the 0.09 deg is no I/Q imbalance: the same load on both tanks lowers the frequency, and the error
that the codes 8/8 and the half-LSB slice leave at tt (0.31 deg on the schematic) moves with
it. Without the tank-net capacitors the extracted core runs 16 MHz above the schematic one:
the drawn drains share their diffusions, which the schematic's computed junctions do not.

**What follows.** No change to the drawing. The band plan and the rows tune_2400 and tune_2483
are to be read again on the extracted core (13 MHz lower at band 3, vtune 0.6 V); the tank's
estimated route load in wq_tank (15 fF a side) is for the tank's own route and stays until the
tank is drawn.
