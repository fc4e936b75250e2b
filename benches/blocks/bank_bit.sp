* Bank bit off state (D8): top band, off switch current, frequency and amplitude
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vcore vdd vddc 0

* 100 uA into ibias from a PMOS mirror
iref pref 0 100u
xmr1 pref pref vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
xmr2 ibias pref vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

* code 0: every bit off; controls at vmid and vref
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vvi vi 0 {0.5*vdd}
vvp vp 0 {0.5*vdd}
xvco vddc 0 outp outn vp vi 0 0 0 0 0 ibias en vco_core

* product load
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xf0 q0 qn0 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf1 q1 qn1 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf2 q2 qn2 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf3 q3 qn3 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf4 q4 qn4 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf5 q5 qn5 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf6 q6 qn6 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf7 q7 qn7 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xcw clk_out 0 cparasitic c=50f
xdiv vdd 0 clk_div qdiv tspc_div2

* largest off switches: C1 unit (a4p-a4n) and C2 unit (gp-x4p)
.save v(outp) v(outn) i(vcore) @n.xvco.xms4a.nsg13_lv_nmos[ids] @n.xvco.xms4p.nsg13_lv_nmos[ids]
.save v(xvco.a4p) v(xvco.x4p) v(xvco.gp)

.control
set num_threads=1
tran 15p 60n 0 15p
let vd = v(outp) - v(outn)
let i1 = abs(@n.xvco.xms4a.nsg13_lv_nmos[ids])*1e6
let i2 = abs(@n.xvco.xms4p.nsg13_lv_nmos[ids])*1e6
meas tran t1 when vd=0 rise=1 from=40n
meas tran t2 when vd=0 rise=11 from=40n
meas tran vmax max vd from=40n to=60n
meas tran vmin min vd from=40n to=60n
meas tran ic1 max i1 from=40n to=60n
meas tran ic2 max i2 from=40n to=60n
meas tran icore avg i(vcore) from=40n to=60n
meas tran va4min min v(xvco.a4p) from=40n to=60n
meas tran vx4min min v(xvco.x4p) from=40n to=60n
let f = 10/(t2 - t1)/1e6
let amp = (vmax - vmin)/2*1e3
let ic1u = ic1
let ic2u = ic2
let ima = icore*1e3
echo "f_mhz = $&f"
echo "amp_mv = $&amp"
echo "ioff_c1_peak_ua = $&ic1u"
echo "ioff_c2_peak_ua = $&ic2u"
echo "plate_min_v = $&va4min"
echo "icore_ma = $&ima"
.endc
.end
