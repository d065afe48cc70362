# top injected tt's coil error at every corner

**Failure.** benches/inject.inc held one dl_inj, converted at tt, and top injected it at every
corner; the same -2.66% coil error moved quad by 3.08 deg at tt but 2.00 deg at slow, so
function_corners at slow started from about 1.6 deg, not 3 (design review D6).

**Cause.** The conversion was run by hand at tt only, and a deck cannot read its corner's name. It
cannot read its temperature either: ngspice rejects `temper` (and `temp`) in a `.param` expression
("Formula() error"), and slow and cold share 1.08 V, fast and cold -40 C.

**Fix.** model/inject.py runs as the command bench inject of benches/model.toml at each corner
(`make inject`): the model's block simulations at that corner and the exact solve give the coil
error that adds +3 deg at the pin codes 8 and 7. `model/inject.py write` then generates
benches/inject.inc: `.param dl_inj` (tt's) and a `.control` section that runs before the deck's
own, reads the supply (`.csparam inject_vdd={vdd}`) and the temperature (the control language's
`$temp`, which the header's `.temp` sets), `alterparam`s dl_inj to that corner's value and
`reset`s; an unknown supply and temperature stops the run (`quit 1`). Checked on a small deck
(a 2.5 nH coil at dl = {dl_inj}) at 1.2 V/27 C, 1.08/85, 1.32/-40, 1.08/-40 (each picked its
value) and 1.08/27 (stopped, exit 1), ngspice 45, 2026-12-24; and on top's own lines before its
`.control` (channels.inc, welquad, pins, the controller in d_cosim) with a 2 ns transient at cold
through signoff sim: stage 1's half coil read 2.4003 nH = 2.5 nH x (1 - 0.039881), cold's value,
and the transient ran after the reset. top itself was not rerun with it.
