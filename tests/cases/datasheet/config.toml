# A made-up configuration for tests/test_datasheet.py: three rows of the specification's kinds (a max row on
# a deck with the core, a min row, a max row on a deck without it), a model row and a stretch row.
kind = "models"
kit = "ihp-sg13g2"

[[bench]]
name = "quad"
deck = "benches/quad.sp"

[[bench]]
name = "swing"
deck = "benches/swing.sp"

[[bench]]
name = "detsign"
deck = "benches/detsign.sp"

[[bench]]
name = "pnoise"
deck = "benches/pnoise.sp"

[[spec]]
name = "quad_error"
figure = "quad.abs_err_deg"
max = 3
unit = "deg"
about = "Quadrature error before trim"

[[spec]]
name = "swing"
figure = "swing.vdiff_pk_mv"
min = 600
unit = "mV"
about = "Tank swing, peak differential"

[[spec]]
name = "detector_sign"
figure = "detsign.wrong"
max = 0
unit = "decisions"
about = "Wrong sign decisions"

[[spec]]
name = "trim_model"
figure = "model_trim.resid_deg"
max = 1
unit = "deg"
about = "Error left by the search (model)"

[[spec]]
name = "phase_noise"
figure = "pnoise.l1m_dbc"
max = -110
unit = "dBc/Hz"
about = "Phase noise at 1 MHz offset"
stretch = true
