# top read the quadrature error 0.2 to 0.6 deg below quad on the same circuit state

**Seen.** At codes 8 and 7, band 3, vtune 0.6 V and the injected coil error (dl = -2.66%), top read
2.16 deg before the search where quad read 2.78 (slow 1.14 against 1.58, cold 2.25 against 2.89);
after the search top read 0.28 deg where quad read 0.47 at the found codes 12 and 7 (design review
of the first circuit, finding D5).

**Causes.**
1. *The band pins.* top drove b2..b0 straight from ideal sources; dut.inc (quad and the other
   benches) drives them through 1 kohm. The band pins drive the bank switch gates of both tanks,
   so the pin node couples the two tanks, and its source impedance moves the error. The quad
   circuit at tt, 5 ps step, error read in 10-cycle windows from 6 to 74 ns (experiment variants
   of the quad deck, `signoff sim` at tt, 2026-12-23): 1 kohm read 2.68 deg settled; the band pins'
   resistors set to 1 mohm read 2.48; top's whole boundary with ideal logic levels (kit
   sg13g2_buf_2 on the trim, test_en and inv pins, buf_4 on clk_cmp, buf_1 on cmp, band pins ideal)
   read 2.48 as well, so the kit cells on the trim pins, clk_cmp, test_en and inv change nothing
   (within 0.005 deg); the band pins from kit sg13g2_buf_2 cells read 2.67, as 1 kohm.
2. *The window and the start.* top read from 15 ns, over 60 cycles, while the oscillator was still
   settling (design review D2), and its controller's outputs were unknown (vdd/2 on the trim pins
   and test_en) until the reset at 2.1 ns, which slowed the start further.

**Fix.** Both benches include benches/pins.inc (vdd, band pins through 1 kohm, vtune through 10
kohm). top holds reset from time zero, and reads before and after the search in two windows of 20
cycles each (30 and 44 ns; 20 and 34 ns after done), averaged over every cycle as quad reads its
own (42 and 56 ns), and benches/figures.py fails a reading whose windows differ by more than
0.05 deg.

**Runs after the fix** (`signoff sim signoff/welquad.toml top --corner C --samples 0` and
`signoff sim signoff/welquad.toml quad --corner C --samples 0 --at c1=K --at c2=7 --at dli=-0.026631`,
commit a1fd0ab, 2026-12-23):

| corner | top before (8, 7) | quad at 8, 7 | top after | found codes | quad at the found codes |
|---|---|---|---|---|---|
| tt | 2.658 deg | 2.681 deg | 0.441 deg | 12, 7 | 0.474 deg |
| cold | 2.788 deg | 2.816 deg | 0.120 deg | 13, 7 | 0.129 deg |

Every pair agrees within 0.04 deg. Slow and fast were not run.

**Open for the circuit.** The macro's error depends on how the band pins are driven (0.20 deg
between an ideal source and a kit cell): a radio's controller with stronger or weaker drivers, or
a long route, moves it. The bank gates of the two tanks could be fed each through its own RC or
inverter inside the macro, so that the pin node no longer couples them; that is a change of the
tank and the top, not made here.

**After the top bench's time line was cut** (a larger kick, readings before from 24 and 38 ns, a 20 ps
step; note 'top took 1126 s a corner', addendum). top: `signoff sim signoff/welquad.toml top --corner C
--samples 0`; quad:
`signoff sim signoff/welquad.toml quad --corner C --samples 0 --at c1=8 --at c2=7 --at dli=-0.026631`
(the quad deck of commit c8178ea, 5 ps step); extracted core, 2026-12-23:

| corner | top before (8, 7), old deck (10 ps, from 50 and 64 ns) | top before, new deck | quad at 8, 7 | new minus quad |
|---|---|---|---|---|
| tt | 1.819 deg (its cold run folder set to tt, plain ngspice) | 1.794 deg | 1.816 deg | -0.022 deg |
| cold | 1.831 deg | 1.839 deg | 1.839 deg | +0.001 deg |

Both pairs agree within 0.1 deg. With the bench clock at 120 MHz (wq_ctrl's own SETTLE = 3, start at
30 ns; the same readings before), top before read 1.817 deg at tt and 1.850 at cold (`signoff sim
signoff/welquad.toml top --samples 0 -j 4`, 2026-12-24): +0.001 and +0.011 deg from quad. Slow and fast
quad runs at 8, 7 were not made.

**After the readings were fixed** (every count from the second rising crossing after a window's start,
docs/notes/meas-first-crossing.md; readings before from 22 and 31 ns, test_en at 44.2 ns, readings after
from 8 and 17 ns after done; 10 ps step): top before read 1.814 deg at tt and 1.836 at cold (`signoff sim
signoff/welquad.toml top --samples 0 -j 4`, 2026-12-24), -0.002 and -0.003 deg from the quad runs at 8, 7
above (5 ps); after the search 0.425 deg at tt and 0.509 at cold (codes 11 and 7 at both), slow 1.700
before and 0.464 after, fast 1.833 and 0.271. No quad run at the found codes was made with these decks.
