# Made-up drawn-core configuration for tests/test_datasheet.py
include = "signoff/vco.limits.toml"

[library]
cells = ["vco_core"]
schematic = "build/netlist/vco_core.spice"
layout = "build/layout/vco_core.gds"
extracted = "build/layout/vco_core.extracted.spice"

[[bench]]
name = "vco_core_top"
command = "python3 benches/vco_core.py top"
cell = ["vco_core"]
