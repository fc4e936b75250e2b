# Made-up PLL configuration for tests/test_datasheet.py
include = "signoff/ferband.limits.toml"

[library]
cells = ["vco_core", "pfd", "cp"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "vco_core"
layout = "build/layout/vco_core.gds"
extracted = "build/layout/vco_core.extracted.spice"

[[bench]]
name = "vco_bands"
command = "python3 benches/vco_bands.py"
cell = ["vco_core"]

[[bench]]
name = "pfd_cp"
deck = "benches/pfd_cp.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["vco_core", "pfd", "cp"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["vco_core", "pfd", "cp"]
