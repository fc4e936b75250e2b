* Made-up detector and pump deck for tests/test_datasheet.py
xr1 rb rs vdd vss sg13g2_inv_1
xpfd vdd vss ref fb up upb dn dnb pfd
xcpi vdd vss up upb dn dnb vi ibias c0 c1 c2 c3 en cp
xmi1 bri bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
.end
