# Made-up limits for tests/test_datasheet.py
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "cold_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "core_top_band"
figure = "vco_core_top.f_mhz"
min = 1000
unit = "MHz"
