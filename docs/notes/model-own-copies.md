# The model described its own copy of the core

**Failure.** model/pairs.py simulated its own pair of devices with the sizes copied from wq_stage
(24u/0.13u, 304u/0.5u tails) on an ideal 30 uA diode, and model/kit.py kept its own table of the
corners' model libraries (design review D4). Once the core was drawn (fingers re-split, wiring
extracted) the model went on describing the old schematic, and no check could see it. The
describing functions were also scaled linearly with the tail current (capacitive currents too),
and the tank's capacitance was taken from an AC with the pairs off, so the switching pairs' extra
capacitance showed up as a frequency offset.

**Fix.** Every block simulation of the model (model/spice.py) includes `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, which signoff sets for the command bench model_trim at its corner and sample;
without them the scripts stop with a message. The kit's compiled device models are found beside
the libraries the header loads; model/kit.py is gone. The blocks:

- trim law: one DC sweep of a code source (trim pins from floor() of it) through wq_core and
  wq_bias, tank nodes at vdd (model/trim.py); 16 operating points one at a time took 23 CPU-s on
  the extracted core, the sweep 4 CPU-s.
- tanks: AC of both wq_tank with their wq_buf loads and wq_bias, two copies driven one tank each,
  giving the 2 x 2 admittance matrix at 15 frequencies and 5 vtune points; the coil (wq_ind) alone at
  dl = 0 and 0.02 (model/tank.py). The core is not in it.
- core: the drawn core driven at its four tank nodes by ideal sines, Q at -90 and +90 deg in turn,
  which separates each stage's current into the part that follows its own tank and the part that
  follows the other (model/pairs.py); every capacitive current of the core is in it. Two transients,
  codes 0 and 15, each from its own operating point: within one transient a code change moved the
  bias line for tens of ns (code 15 read 3.23 mS small-signal 6 ns after the change, 4.20 mS from
  its own operating point); the model interpolates in the measured tail current.
- detector: the chain from the buffers to the comparator's input (model/detector.py).

**Checked.** quad on transistors at codes 8 and 7 (signoff sim signoff/welquad.toml quad --corner tt
--at c1=8 --at c2=7 --at dli=0,-0.034423, and at cold with dli=0,-0.0425, 2026-12-24), read at the
tanks (quadtank) and at the outputs, against the model of commit 82657ac (model_trim's
records, tt and cold):

| corner | coil error | quad, tanks | quad, outputs | model, tanks | model frequency / quad |
|---|---|---|---|---|---|
| tt | 0 | -0.493 deg | -0.486 deg | -0.569 deg | 2.499 / 2.481 GHz |
| tt | -3.44% | +2.337 (moved 2.83) | +2.472 (moved 2.96) | +2.239 (moved 2.81) | |
| cold | 0 | -0.584 | -0.558 | -0.629 | 2.386 / 2.377 GHz |
| cold | -4.25% | +3.431 (moved 4.02) | +3.207 (moved 3.77) | +2.547 (moved 3.18) | |

At tt the model's sensitivity agrees with the tanks' within 1%; at cold it is 21% low (open: the
pairs are measured with both tanks at one amplitude, and at cold the coil error splits them most,
0.55 against 0.43 V). Driven split by hand at cold (0.55 and 0.43 V), the core's currents departed
from the equal-amplitude table by about 1 deg and 1.6%, against 0.5 deg and 2.8% at 0.5 and 0.5 V
(between the table's 0.4 and 0.55 V points). One attempt, not kept: slopes against the other tank's
amplitude from segments split by +-10% at 0.4, 0.7 and 1.0 V (code 0) took the model to 3.66 deg at
tt and 4.29 at cold for the two coil errors above (quad's tanks: 2.83 and 4.02): the slopes, a
difference of the split reading and the table over 20% of the amplitude, carry the table's own
interpolation error magnified, and cost 12 CPU-s more a run. The buffers add 0.13 deg at tt and -0.25 deg at cold to the move at the
outputs (their delay follows their input's amplitude), which the model's skew, read at e = 0 with
equal amplitudes, leaves out.

**Also found.** The growth rates' roots lie about 1 /ns off the j w axis; a plain Newton or secant
from the axis wandered off the simulated frequency grid; a damped Newton (steps held to
2 pi 50 MHz) finds both. The pairs' fundamentals were first read over windows that held a
fractional number of time steps: the harmonics leaked into the reading, and a 45 deg change of the
drive's start phase moved the model's error at cold from -0.891 to -0.437 deg; with 50 steps a
period and whole-step windows the two read -0.629 and -0.630 deg. The tanks were for a time driven
inside the core's transient (for the varactors' large-signal capacitance): their bias nodes (21 kohm
to 1.45 pF, vtune's 10 kohm to 20 pF) kept the drive's history, and the start phase moved the error
by 2 deg, so the tanks came back to the AC.
