# Made-up limits for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "band_low"
figure = "vco_bands.fmin_mhz"
max = 900
unit = "MHz"

[[spec]]
name = "band_high"
figure = "vco_bands.fmax_mhz"
min = 1000
unit = "MHz"

[[spec]]
name = "band_overlap"
figure = "vco_bands.overlap_steps"
min = 0.25
unit = "steps"

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 50
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 16
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_agreement"
figure = "loop.model_error_pct"
max = 20
unit = "%"

[[spec]]
name = "static_phase_error_mismatch"
figure = "pfd_cp.phase_error_ps"
min = -150
max = 150
unit = "ps"
samples = 3

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 5
unit = "MHz"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 10
unit = "ps"

[[spec]]
name = "logic_routed"
figure = "flow.violations"
max = 0
corners = ["tt"]
reason = "no transistor corner"

[[spec]]
name = "power_stretch"
figure = "loop.power_mw"
max = 8
unit = "mW"
corners = ["tt"]
reason = "typical only"
stretch = true
