# welquad — block interfaces and bias conventions

Ports of every block are in the order of the architecture's block table (welquad architecture
and budgets, section 2). This page fixes what travels between the blocks, so that each block can
be designed and tested on its own.

## Supply, enable, logic levels

- One supply `vdd` (1.08 to 1.32 V), ground `vss`. Every bias line follows `en`: with `en = 0`
  every gate line, `vcm`, `vg`, `vsw` and `vvar` sits at `vss` and nothing draws current.
- Logic pins (band `b2..b0`, trims `t1_3..t1_0`, `t2_3..t2_0`, `test_en`, `inv`, `clk_cmp`, `en`)
  are CMOS, 0 / vdd, driven by kit standard cells (`sg13g2_*`) in the benches.

## Bias lines from wq_bias

| line | meaning | consumer |
|---|---|---|
| `nb_gm`  | gate of the NMOS unit below, 30 uA a unit | Gm tails and trim slices of both stages |
| `nb_gmc` | the same unit, 30 uA a unit | Gmc tails of both stages |
| `nb_buf` | the same unit, 30 uA a unit | wq_buf tails (I and Q) |
| `nb_pre` | the same unit, 30 uA a unit | wq_pre (mirrored to its PMOS tail inside wq_pre) |
| `vcm`    | about 0.3 V, mixer channel and filter common mode | wq_mix |
| `vg`     | vcm + VTH of the mixer switch, from a replica | wq_mix gate bias |
| `vsw`    | about vdd/2, drain bias of off band switches | wq_core |
| `vvar`   | varactor gate bias: an NMOS VGS at the varactor's length plus 0.23 V, so it follows the varactor's VT | wq_core |

The **NMOS unit** is `sg13_lv_nmos w=4u l=0.5u` carrying 30 uA at the typical corner
(gm/ID about 10, VGS about 0.40 V, VDSAT about 0.2 V): every `nb_*` line is the gate voltage of a
diode-connected unit fed with 30 uA from the constant-gm reference. A consumer draws N x 30 uA by
placing N units (as separate devices or `m = N` where the units need not mismatch apart).
`vg` is an extra port of wq_bias, placed after the plan's list: `vdd vss en nb_gm nb_gmc nb_buf
nb_pre vcm vsw vvar vg`.

## Signal levels

| net | level |
|---|---|
| tank `ip in qp qn` | CM = vdd (centre tap), about 0.9 V peak differential at tt |
| buffer outputs `out_*` | CML, CM about vdd - 0.55 V (2.55 mA tail on 430 ohm loads), 0.55 V peak differential into 150 fF a side plus the mux is the aim (reached: at least 460 mV at tt, 293 mV at cold over the quad samples; pending `output_swing`) |
| mux outputs `li_* lq_*` | the buffer outputs passed through NMOS pass gates behind 400 fF coupling capacitors (test_en = 1), Q straight or crossed by inv |
| mixer outputs `dp dn` | CM = vcm; DC differential = k x error, k = A/90 mV/deg |
| preamp outputs | CM about 0.5 V, gain about 10 |
| comparator `outp outn` | CMOS, held by the SR latch between decisions; outp is the macro's pin `cmp` |

## Sign of the quadrature error

The error is `e = (phase by which Q lags I) - 90 deg`, measured at the macro outputs
(`out_ip - out_in` against `out_qp - out_qn`). With `inv = 0` the comparator gives `cmp = 1`
when the detector sees e > 0. Inverting Q (inv = 1) flips the sign of the error signal and not
the detector's offset.

The controller's sense: with `inv = 0`, `cmp = 1` means stage 1's code must go up.
