# bias_startup at fast: the replica's reading was the trapezoidal rule ringing

**Seen.** The biasup bench counted one stuck case at the fast corner (ff, 1.32 V, -40 C) in the
clean-clone run of commit 075b4e7: 1 us after en fell, the replica on nb_pre read 3.22 uA, 11.5% of its
enabled 28.0 uA (the bar is 10%), while the line sat at -10 uV. tt, slow and cold were met.

**Cause.** The bench's fixture, not the bias. Each replica's drain is driven by an ideal VCVS that copies
its gate. At DC the replica carries 28 fA with its gate and drain at -10 uV (ff, -40 C, a 4u/0.5u
sg13_lv_nmos; a two-line deck, 2026-12-23), so 3.22 uA could only be a charge current, and no node moved.
Under the trapezoidal rule (the sign-off's method) the current of a charge driven by an ideal source after
a sharp edge (en falls in 0.2 ns) carries an error that alternates in sign from step to step and is not
damped; a reading at one instant catches it at full size.

**Fix.** The biasup deck sets gear integration for itself, as the startup deck does. The same run folder
(`signoff sim signoff/welquad.toml biasup --corner fast`, commit c8178ea, 2026-12-23) run by hand both
ways:

| | trap | gear |
|---|---|---|
| nb_pre replica 1 us after en falls | 3.22 uA | 0.16 fA |
| nb_gm, nb_gmc, nb_buf replicas then | -2.4 nA, -10.3 nA, 3.6 nA | 6.3 fA, 6.3 fA, 0.4 fA |
| stuck | 1 | 0 |
| settle_ns | 22.76 | 22.76 |
| over_pct | 5.93 | 5.63 |
| i_unit_ua, i_pre_ua | 27.99, 27.98 | 27.99, 27.98 |
| i_off_na | 5.67 | 5.66 |
