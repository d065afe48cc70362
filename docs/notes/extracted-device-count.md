# Extracted core three times slower than the schematic: one device a finger

**Seen.** Every welquad bench simulates the core extracted from its layout
(`signoff extract signoff/wq_core.toml wq_core` writes build/extracted/wq_core.spice). The quad
bench at tt took 337 s on the extracted core (the run in the figures below), about three times its
time on the schematic core, and the sign-off no longer fitted its CI time.

**Cause.** The extraction makes one device of each drawn gate finger and merges none. The drawing
had 606: 334 tail fingers of 4u/0.5u, 120 footer fingers of 5u, 64 pair fingers of 3u, 48 dummy
fingers and 40 trim-switch devices (4 a bit, 5 bits, 2 stages), against about 40 instances in the
schematic. Each device's model evaluation is what costs (about 3.7 us a PSP evaluation: the note
"Benches too slow for the CI budget"), so the time follows the finger count.

**Fix.** The same devices in fewer, wider fingers (layout/wq_core.py, spice/wq_stage.spice, whose
ng now gives the drawn fingers); every total W and L is unchanged:
- Gm and Gmc pairs: 4 fingers of 6u a device (was 8 of 3u), two source-drain-source groups a
  device, ABBA with the partner; one one-finger dummy at each end of each pair row (was two fingers).
- Tails: fingers of 16u/0.5u (was 4u), the 8u LSB and 4u half-LSB slices one finger of their own
  width: 43 fingers a stage in 2 rows x 22, each slice point-symmetric about the array's centre
  except one finger of each odd-count slice, which stands in the centre 2 x 2 slots (the half-LSB
  slice at a corner). No dummies in the tail rows: each finger has its own diffusion, only the poly
  beside the 4 row-end fingers differs, and those are the same in both stages by the mirror.
- Footer: 15 fingers of 20u (was 60 of 5u), at the inner end of the first tail row.
- Kept: stage 2 the mirror of stage 1 with its Gmc gates crossed, the coupling bus on TopMetal2
  between vss shields, the tank nets on TopMetal1, the trim switches as they were.

**Figures** (2026-12-23, tt; before: commit 0c93d1a; after: layout/wq_core.py and
spice/wq_stage.spice of the commit that adds this note; wall times on a shared machine, one
ngspice thread):

| | before | after |
|---|---|---|
| devices in build/extracted/wq_core.spice (lines starting with X) | 606 | 196 |
| `signoff sim signoff/welquad.toml quad --corner tt --samples 0 --out build/t/quad_new -j 1`, wall | 337 s | 153 s |
| quad win 1: dq, span, out_i_mv | 1.01345E-10, 8.08236E-09, 457.217 | 1.00464E-10, 8.01919E-09, 446.323 |
| quad win 2: dq, span, out_i_mv | 1.01349E-10, 8.08274E-09, 457.066 | 1.00474E-10, 8.01979E-09, 446.351 |
| quad: err_deg, f_mhz | 0.280, 2474.4 | 0.203, 2493.8 |
| `make caps`: C_ip, C_in, C_qp, C_qn (fF) | 39.08, 37.26, 37.58, 38.18 | 35.37, 33.64, 34.02, 34.42 |
| `make caps`: I - Q a side, implied quadrature error | 0.288 fF, -0.0180 deg | 0.289 fF, -0.0181 deg |
| `make caps`: I-Q coupling | 0.045 fF | 0.046 fF |
| `signoff run signoff/wq_core.toml --only drc,lvs` | DRC 0, LVS match | DRC 0, LVS match |

The planted fault (tests/faults, Gmc gates left unswapped) applies to the new drawing and still
fails LVS (applied in a scratch copy, `make layout`, `signoff run signoff/wq_core.toml --only lvs`).

**Design failure met on the way: wider tail fingers carry more current.** The tails mirror
wq_bias's diodes, which are 4u/0.5u fingers. In the kit's PSP model the current a finger carries
at one gate voltage does not scale with its width: mirrored from a 4u/0.5u diode at 30 uA (tt,
27 C, VDS 0.4 V), 4u of finger width carries 29.7 uA in 4u fingers, 35.3 uA in 8u fingers and
42.6 uA in 16u fingers (1.43x; a threshold about 12 mV lower, at the tails' moderate inversion).
The pairs are set by their tails, and at one VGS (0.6 V) a 6u finger carries 1.18x the current
per um of a 3u one; the footer at 14 mV, 1.08x (20u against 5u). Seen on the extracted core
(the quad deck's netlists of both runs above, run for 30 ns, averaged 22 to 30 ns): supply current
12.30 mA before, 15.78 mA after; ip's peak-to-peak swing 781 mV before, 966 mV after. The power
row at tt misses on the new drawing: 18.764 mW against at most 18 (`signoff sim
signoff/welquad.toml power --corner tt --samples 0 --out build/t/power_new -j 1`, 2026-12-23,
layout of commit d3376ba; the README's welquad results table gives 14.604 mW, commit d98285e).
The quad bench's higher frequency (19 MHz) comes partly from the tank nets' wiring, about 3.7 fF less on
each, and partly from the new operating point.

**Fix of the tail current.** wq_bias's nb_gm and nb_gmc lines now end in a diode of the tails' own finger,
one 16u/0.5u at 120 uA (8 PMOS units), so that every tail finger copies a diode of its own width at the same
7.5 uA/um; their fast-charge boost is one copy of that line (240 uA, faster than before), the boost header 12
units. nb_buf and nb_pre, whose consumers are 4u units, keep the 4u diode. The 8u LSB and the 4u half-LSB slice
stay one finger of their own width, so they carry 0.83x and 0.70x their nominal share (35.3 and 29.7 uA a 4u
width against 42.6 at the 16u finger's density): the LSB step is 17% short and the half step 30% short (monotonic: the
largest step, code 7 to 8, is 1.17 LSB); the model's trim search must take the steps as drawn (not built yet).
After it (2026-12-23, tt, layout of commit d3376ba with this wq_bias; `signoff sim signoff/welquad.toml BENCH
--corner tt --samples 0`): power 15.097 mW (14.604 before the redraw; the lines' 180 uA more and the 6u pair
fingers); biasup: a 16u replica on nb_gm reads 30.1 uA a 4u width, settles in 26.6 ns, 4.5% overshoot, no
case stuck; quad: 0.178 deg, 2483.6 MHz, 452 mV out.
