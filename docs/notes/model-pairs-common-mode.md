# The pairs' describing functions with the tanks' common mode free and unequal amplitudes

**Seen.** The model's pairs, measured with every tank node held by a source around vdd and both
tanks at one amplitude, missed the transistors by 0.43 deg at the tanks at -3 and +3 deg injected
(model_agree at tt with the coupled coil, k = 0.6: -3.34 and +2.67 deg against -3.77 and +3.10;
design review, third review F1 and F6). model/pairs.py now drives each tank with one source across
it, among both coils, both tanks and both buffers with their loads, so that the tails' 2f current
ripples the tanks' common mode as in the oscillator; and it drives the tanks at amplitude ratios
A_1 / A_2 from 1/1.5 to 1.5. Two failures were met on the way.

**1. The first reading after a step of amplitude had not settled.** A step of amplitude moves the
tails' DC, whose drain capacitance kicks the bias lines (nb_gm +8.7 mV and nb_gmc +10 mV from 0.05
to 0.7 V, tt), which recover in about 4 periods. With 4 periods of settling, the y at the first
point after each step read up to 0.77% and 0.39 deg off a transient with 20 periods at every point.
A change of ratio moves the two stages' tails oppositely on the shared lines and settles in a few
periods. *Fix:* 16 periods after a change of amplitude, 4 after a change of ratio, 3 after a change
of Q's sense alone, and the ratios of one amplitude in turn up and down, so that a change of
amplitude keeps the ratio. Against the 20-period transient: within 0.04% and 0.024 deg.

**2. Three ratios were too few.** With ratios 2/3, 1 and 1.5 and a quadratic in ln(ratio), the y
between them (measured at ratios 0.87 and 1.15, a = 0.63 and 0.8 V, 24 periods of settling) read up
to 0.18 deg off, with opposite signs in the two stages' Gm pairs, which is what the quadrature error
follows: the Gm pair's current swings from -30 to -50 deg of phase over those ratios at a = 0.9 V
(its own tank's swing from 0.73 to 1.10 V), and a quadratic does not follow it. *Fix:* five ratios
even in ln(ratio), a cubic spline in ln(ratio) (model/core.py): at the same points every y reads
within 0.13% and 0.07 deg. The pairs' two transients take 334 CPU-s, about 150 s wall as two ngspice
processes at once.

**Result** (model, block simulations with the drawn core's extraction, against the transistors'
quad deck with schematic tanks; `signoff sim signoff/welquad.toml model_agree --corner tt --out
build/hb_agree`, 2026-12-24, 11.5 min wall). Error at the tanks, deg:

| point | transistors | model | difference |
|---|---|---|---|
| code 0 | +4.758 | +4.782 | +0.024 |
| code 8 | -0.357 | -0.365 | -0.008 |
| code 15 | -4.827 | -4.992 | -0.165 |
| -3 deg injected (dl +2.93%) | -3.053 | -3.365 | -0.312 |
| +3 deg injected (dl -2.88%) | +2.357 | +2.635 | +0.278 |
| 2.400 GHz end | -1.102 | -0.826 | +0.276 |
| 2.4835 GHz end | -1.056 | -0.876 | +0.180 |

The tanks' 2f common-mode ripple at the steady state (codes 8 and 7) is 1.78 and 1.76 mV peak in the
pairs' transient (Q exactly 90 deg behind I); quad's reading at the tanks in the same run (quadcm,
later window) is 2.04 and 2.35 mV there, and it follows the quadrature error: I and Q 3.66 and 1.09
mV at code 0 (+4.8 deg), 0.36 and 4.03 mV at code 15 (-4.8 deg), 1.05 and 3.77 mV at -3 deg
injected, 3.60 and 1.21 mV at +3 deg. The coupled coil keeps it to a few mV.

**Still open.** The model's response to a coil error is now 11% larger than the transistors' (it
was 12% smaller with the held common mode and one amplitude). Two effects were found by scratch
transients at tt, outside the benches:
- The separation of the Gm and Gmc parts from Q lagging and leading by 90 deg assumes each current
  linear in V_2's phasor. Driven at theta_2 = -80 and -100 deg (a = 0.76 V, code 0), the currents
  differ from that separation's prediction by about 1% and 0.2 to 0.6 deg (likely through the footer
  and tank nodes, which carry both pairs' 2f currents at a relative phase of 2 theta_2: they nearly
  cancel at quadrature, and the oscillator's ripple above moves several times over +-5 deg). A
  separation at -90 +- 10 deg in its place gave code 0 -0.174, code 15 +0.041, -3 deg -0.182 and +3
  deg +0.173: no fix by itself; a current with a term in exp(2 j theta_2) is the next step.
- The tanks' fundamental susceptance grows with their swing (wq_tank, wq_ind and wq_buf driven alone
  at 2.44 GHz: +2.3 fF from 0.65 to 0.85 V peak, read 55 ns after each step), which the AC of
  model/tank.py leaves out. Under the +3 deg coil error the stage with the larger swing (A_1 / A_2 =
  1.15, 0.82 against 0.71 V) gains about 1.2 fF, 0.13% of its 912 fF, worth about 0.12 deg against
  the coil error, the sign of the remaining difference.
