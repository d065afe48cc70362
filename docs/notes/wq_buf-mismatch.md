# wq_buf: the buffers' mismatch took quad_error over 3 deg at cold

**Seen.** The row quad_error (|lag of Q against I - 90 deg| at the macro outputs, middle trim
codes, 10 fixed-seed mismatch samples a corner, limit 3 deg) missed at cold (ss, 1.08 V, -40 C):
3.75, 3.51 and 3.12 deg (worst at tt 2.28, slow 2.68, fast 2.42; `.ci/run` on a clean clone,
commit d98285e, 2026-12-23). The drawn core's own row at the tanks read at most 0.61 deg.

**Split of each sample.** The quad deck now reads the phase of Q against I at the tanks (ip/in,
qp/qn) beside the outputs', in the same two windows with the same averaging (record `quadtank`,
read by no row). Cold, before the fix (circuit of commit 0c93d1a, the deck with the tank reading and
a 10 ps step; `signoff sim signoff/welquad.toml quad --corner cold --out build/t/qcold0 -j 2`,
2026-12-23). Errors in deg, the buffers' part is the output's less the tank's; swings in mV peak
differential:

| sample | output | tank | buffers | out I/Q | tank I/Q |
|---|---|---|---|---|---|
| 1 | -3.754 | +0.202 | -3.956 | 310/312 | 483/486 |
| 2 | +3.120 | +0.742 | +2.379 | 358/353 | 549/545 |
| 3 | +0.546 | +0.438 | +0.108 | 293/287 | 470/470 |
| 4 | -2.888 | +0.002 | -2.890 | 350/347 | 532/531 |
| 5 | +3.514 | +0.541 | +2.973 | 328/324 | 491/490 |
| 6 | -0.725 | +0.299 | -1.024 | 275/277 | 447/450 |
| 7 | -0.866 | +0.011 | -0.877 | 374/373 | 617/620 |
| 8 | +1.571 | +0.293 | +1.279 | 264/260 | 419/418 |
| 9 | +0.566 | +0.138 | +0.427 | 291/295 | 464/465 |
| 10 | -1.217 | +0.089 | -1.305 | 303/303 | 470/475 |

The tanks stay within 0.75 deg; the buffers give up to 3.96 deg (rms 2.2 deg). The 10 ps step read
the same three misses as the sign-off's 5 ps (3.754, 3.514, 3.120 deg).

**Cause.** Sample 1 again with the waveforms written out (the run's own deck and seed, its control
part replaced, ngspice, 2026-12-23): Q's rising crossing comes 3.75 deg early at the outputs but
its falling crossing 3.71 deg late, and their mean is -0.02 deg: the buffers add no delay
difference, they shift the outputs' DC. I's output sits at about -15 mV and Q's at +10 mV
(differential, averaged over the last 10 ns, not a whole number of periods: the tanks read -5 and
+2 mV the same way) on a 310 mV swing, and a rising zero crossing of a
sine moves by asin(V_dc / V_pk). The output pole makes this large: the DC offset sees the whole
650 ohm load, while the carrier, with w R C = 2.4 on about 240 fF, is cut by sqrt(1 + 2.4^2) = 2.6,
so an offset counts 2.6x against the swing; at cold the swing is smallest (260 to 374 mV).

Where the offset comes from (a block deck, not kept: both buffers with the macro's output loads
(wire, mux, mixer, 150 fF), driven by ideal quadrature sines at the tanks' cold swing, 484 mV,
kit mismatch, one seed a run, ngspice, 2026-12-23):
- with no mismatch it reads 0.01 deg; the circuit as it was, -1.85, -2.26 and +2.83 deg at seeds 1 to 3;
- loads 9.4x larger in area (w = 6 um, 650 ohm; 0.17% sigma a resistor against 0.57%) took little
  off: worst of 8 seeds -3.97 deg, rms 2.1; the pair's mismatch is most of it (the pair is
  16 um x 0.13 um, 3.9 mV / sqrt(2.08 um2) of threshold a device, and 2 nm of L's spread moves its
  current 1.6% at L = 0.13 um);
- the pair at the same area with L = 0.26 um (8 um wide): worst -4.64 deg and 20% less swing;
- a larger pair at the same coupling would load the tanks (the frequency plan), and a smaller
  coupling cap in front of it passes less of the tank's swing: neither was run.

**Fix** (wq_buf).
- DC feedback to the pair: each gate is biased through its 24.5 kohm resistor from a node set by a
  divider from the opposite output (44.8 kohm) and from vdd (54.1 kohm), vdd - 0.30 V as before, so
  an output's DC offset moves its own pair's gate against it; 200 fF across the two bias nodes keeps
  the carrier off them. Each gate still sees one 24.5 kohm resistor, so its body loads the tank as
  before (a first version with the divider directly at the gates showed each tank node 6.3 fF more,
  29.8 fF in the block deck, and quad at cold read 3.5 MHz lower on every sample). The fixed bias vb (its NMOS, resistor and cap) is gone.
- Tail 85 units (2.55 mA, from 64) with 430 ohm loads (from 650): w R C = 1.6, so an offset counts
  1.9x against the carrier instead of 2.6x, and the swing grows.
- Loads w = 6 um, l = 9.66 um (58 um2, from 9.5 um2).

Block deck, seeds 1 to 12: rms 0.85 deg, worst 1.97 deg (the device list changed, so these seeds
draw other values than above; a gate-bias feedback with a 0.69 divider in place of 0.547, which
leaves the tail less headroom, took only 5 to 8% more off and was not kept).

**After**, cold (`signoff sim signoff/welquad.toml quad --corner cold --out build/t/qcold2 -j 3`,
2026-12-23; row quad_error met, 1.446 deg at sample 9). The samples draw their mismatch in device
order, so the buffers' draws are not the same as before the fix (the tanks' are: their errors agree):

| sample | output | tank | buffers | out I/Q | tank I/Q | MHz (before) |
|---|---|---|---|---|---|---|
| 1 | -0.126 | +0.195 | -0.321 | 350/345 | 483/486 | 2367.5 (2368.3) |
| 2 | +0.980 | +0.746 | +0.234 | 398/398 | 548/545 | 2365.8 (2366.7) |
| 3 | +0.357 | +0.420 | -0.063 | 328/322 | 470/469 | 2364.5 (2365.4) |
| 4 | -0.335 | -0.004 | -0.331 | 403/401 | 530/529 | 2367.1 (2368.2) |
| 5 | +0.851 | +0.554 | +0.297 | 364/363 | 491/489 | 2359.5 (2360.3) |
| 6 | +0.135 | +0.301 | -0.166 | 305/302 | 447/450 | 2358.4 (2359.1) |
| 7 | +0.221 | +0.008 | +0.213 | 426/425 | 616/619 | 2364.6 (2365.4) |
| 8 | +0.313 | +0.276 | +0.037 | 294/293 | 418/418 | 2358.0 (2358.8) |
| 9 | -1.446 | +0.142 | -1.589 | 328/330 | 464/465 | 2363.5 (2364.2) |
| 10 | -0.345 | +0.099 | -0.444 | 334/339 | 470/475 | 2379.9 (2380.8) |

Typical (`signoff sim signoff/welquad.toml quad --corner tt --out build/t/qtt2 -j 2`, 2026-12-23;
met, 0.772 deg at sample 2) and before the fix (circuit of commit 0c93d1a with the same deck,
`signoff sim signoff/welquad.toml quad --corner tt --out build/t/qtt0 -j 2`, 2026-12-23; met, 2.271
deg at sample 5):

| sample | output | tank | buffers | out I/Q | before: output | tank | buffers | out I/Q |
|---|---|---|---|---|---|---|---|---|
| 1 | +0.044 | +0.216 | -0.171 | 511/508 | -1.917 | +0.221 | -2.139 | 463/465 |
| 2 | +0.772 | +0.611 | +0.160 | 550/549 | +1.751 | +0.607 | +1.144 | 503/502 |
| 3 | +0.136 | +0.325 | -0.189 | 489/485 | +0.697 | +0.339 | +0.358 | 445/440 |
| 4 | -0.182 | +0.090 | -0.272 | 557/557 | -1.382 | +0.091 | -1.473 | 504/501 |
| 5 | +0.578 | +0.467 | +0.111 | 518/518 | +2.271 | +0.458 | +1.813 | 474/473 |
| 6 | +0.121 | +0.273 | -0.151 | 467/464 | -0.099 | +0.273 | -0.372 | 424/427 |
| 7 | +0.211 | +0.072 | +0.139 | 565/563 | -0.680 | +0.072 | -0.752 | 513/510 |
| 8 | +0.345 | +0.269 | +0.076 | 461/460 | +1.163 | +0.283 | +0.880 | 418/414 |
| 9 | -0.696 | +0.193 | -0.890 | 492/493 | +0.343 | +0.193 | +0.150 | 445/445 |
| 10 | -0.128 | +0.153 | -0.280 | 490/495 | -0.543 | +0.147 | -0.691 | 451/450 |

**What else moved** (2026-12-23):
- Output swing, smallest over the samples: cold 293 mV (from 260), tt 460 mV (from 414); still under
  the architecture's 0.55 V (pending output_swing).
- Load on each tank node, large-signal at the fundamental (block deck above, no mismatch): 24.9 fF in
  parallel with 14.07 kohm at tt (0.9 V) and 25.0 fF with 12.69 kohm at cold (0.484 V), against
  23.5 fF with 14.14 kohm and 23.6 fF with 12.91 kohm before: 1.4 fF more (with the larger tail;
  not split further), about 0.04% of the 1.85 pF a side. quad read the cold frequency
  0.7 to 1.1 MHz lower, sample by sample, and the tank swings within 0.6%.
- Supply draw enabled at tt: 15.72 mW (from 14.60; limit 18) (`signoff sim signoff/welquad.toml
  power --corner tt --out build/t/pw2`).
- Stress at fast, 85 C (`signoff sim signoff/welquad.toml stress --corner fast --at temp=85 --out
  build/t/st2`, and the same on the circuit of commit 0c93d1a): the buffers' devices at most
  1.346 V, pair gate to source (1.239 V before; gate to drain 1.221 against 1.133, drain to source
  0.945 against 0.916, tail 0.323 against 0.284); the row misses at the core's Gmc pair, 1.583 V
  (1.578 V before), outside the buffer. The stress deck is regenerated without the
  removed bias device.
- The detector's path after the buffers, detsign at tt without mismatch (`signoff sim
  signoff/welquad.toml detsign --corner tt --samples 0 --out build/t/ds2`, and the same on the
  circuit of commit 0c93d1a): 0 wrong decisions (0 before); flips +-0.0625 deg (the same); gain at
  the filter 3.73 mV/deg (3.37), at the comparator 30.7 (27.9); LO at the mixer 435 mV (405); the
  buffer's swing on the bench's 0.9 V drive 597 mV (552); the mixer switch's overdrive at the LO
  peak 57.6 mV (80.1): lower, its cause not looked into (pending detector_overdrive).

Not run: quad at slow and fast, and the whole sign-off.
