* Ferband PLL top level

.subckt ferband vdd vss ref clk_out fb b0 b1 b2 b3 b4 ci0 ci1 ci2 ci3 cpp0 cpp1 cpp2 cpp3
+ cp_en preset force_lo force_hi en vi_low vi_high

* references and bias currents
xbias vdd vss en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias

* oscillator, buffer and feedback divider
xvco vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias_vco en vco_core
xbuf vdd vss outp outn clk_out clk_div vco_buf
xdiv vdd vss clk_div fbd div16

* the detector's feedback input through two kit inverters, as the reference arrives,
* so that both inputs switch with alike edges
xfbb1 fbm fbd vdd vss sg13g2_inv_1
xfbb2 fb fbm vdd vss sg13g2_inv_1

* detector and the two pumps
xpfd vdd vss ref fb up upb dn dnb pfd
xcpi vdd vss up upb dn dnb vi ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
xcpp vdd vss up upb dn dnb vp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp

* integral capacitor, proportional RC and the preset and self-test switches
xlf vdd vss vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter

* vi below vlo and above vhi, for the lock detector, which synchronises both
xmon vdd vss vi vlo vhi en vi_low vi_high vi_mon

* estimated wire loads of the nets between blocks
* Bias lines and control lines run across the floorplan (about 200 um each);
* the oscillator outputs and the pump outputs are kept short. The divider's output
* wire to the detector is inside div16.spice.
xw_vi vi vss cparasitic C=10f
xw_vp vp vss cparasitic C=10f
xw_vref vref vss cparasitic C=20f
xw_vmid vmid vss cparasitic C=20f
xw_vlo vlo vss cparasitic C=20f
xw_vhi vhi vss cparasitic C=20f
xw_ivco ibias_vco vss cparasitic C=20f
xw_icpi ibias_cpi vss cparasitic C=20f
xw_icpp ibias_cpp vss cparasitic C=20f
xw_outp outp vss cparasitic C=5f
xw_outn outn vss cparasitic C=5f
xw_clkdiv clk_div vss cparasitic C=5f
xw_up up vss cparasitic C=5f
xw_upb upb vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
xw_dnb dnb vss cparasitic C=5f
* The comparators sit beside the filter, on short branches of vi, vlo and vhi (about
* 50 um each); their outputs run to the logic (about 200 um each).
xw_mvi vi vss cparasitic C=5f
xw_mvlo vlo vss cparasitic C=5f
xw_mvhi vhi vss cparasitic C=5f
xw_vilow vi_low vss cparasitic C=20f
xw_vihigh vi_high vss cparasitic C=20f
.ends ferband
