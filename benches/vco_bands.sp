Ferband oscillator bands
* frequency at vlo and vhi, K_I and K_P, for codes 0..31

.param vlo={0.3*vdd} vmid={0.5*vdd} vhi={0.7*vdd} vref={0.5*vdd} dv=0.05
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* supplies; the core has its own ammeter
vdd vdd 0 {vdd}
vcore vdd vddc 0

* the product's bias block feeds ibias; the pumps' inputs as their diodes take them
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en ibias ibias_cpi ibias_cpp vref_b vmid_b vlo_b vhi_b bias
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* enable after the operating point; band bits static
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
vb4 b4 0 {bit4*vdd}

* control levels (ns): 0-50 vi=vlo; 51-81 vmid-dv; 82-104 vmid+dv;
* 105-127 vi=vmid, vp=vref-dv; 128-150 vp=vref+dv; 151-181 vi=vhi
vvi vi 0 pwl(0 {vlo} 50n {vlo} 51n {vmid-dv} 81n {vmid-dv} 82n {vmid+dv} 104n {vmid+dv}
+ 105n {vmid} 150n {vmid} 151n {vhi})
vvp vp 0 pwl(0 {vref} 104n {vref} 105n {vref-dv} 127n {vref-dv} 128n {vref+dv}
+ 150n {vref+dv} 151n {vref})

xvco vddc 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core

* product load: buffer, serializer clock input, first divider stage
xbuf vdd 0 outp outn clk_out clk_div vco_buf
* The serializer clock input: the clock stages of eight sg13g2_dfrbp_1 (m=8, the
* kit cell's sizes), which switch alike; the data half of the cells is left out to
* keep 32 bands within the run time. bank_bit runs the whole cells.
xserp1 ser_clkneg clk_out vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8
xsern1 ser_clkneg clk_out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8
xserp2 ser_clkpos ser_clkneg vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8
xsern2 ser_clkpos ser_clkneg 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8
xsergn1 0 ser_clkneg 0 0 sg13_lv_nmos w=0.84u l=0.13u ng=1 m=8
xsergp1 vddl ser_clkneg vddl vddl sg13_lv_pmos w=1.42u l=0.13u ng=1 m=8
xsergn2 0 ser_clkpos 0 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 m=8
xsergp2 vddl ser_clkpos vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 m=8
vload vddl 0 {vdd}
xcw clk_out 0 cparasitic c=50f
xdiv vdd 0 clk_div qdiv tspc_div2

.control
set num_threads=1
* fixed step: 50 points a cycle of the band's highest frequency (code 0: 1.33 GHz)
let st = 15p
foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $nn
  let c0 = c - 2*floor(c/2)
  let c1 = floor(c/2) - 2*floor(c/4)
  let c2 = floor(c/4) - 2*floor(c/8)
  let c3 = floor(c/8) - 2*floor(c/16)
  let c4 = floor(c/16)
  alterparam bit0 = $&c0
  alterparam bit1 = $&c1
  alterparam bit2 = $&c2
  alterparam bit3 = $&c3
  alterparam bit4 = $&c4
  reset
  tran $&st 181n 0 $&st
  let vd = v(outp) - v(outn)
  * eight cycles of outp-outn from the first rise in each window
  meas tran tl1_$nn when vd=0 rise=1 from=36n
  meas tran tl2_$nn when vd=0 rise=9 from=36n
  meas tran tm1_$nn when vd=0 rise=1 from=68n
  meas tran tm2_$nn when vd=0 rise=9 from=68n
  meas tran tp1_$nn when vd=0 rise=1 from=91n
  meas tran tp2_$nn when vd=0 rise=9 from=91n
  meas tran tq1_$nn when vd=0 rise=1 from=114n
  meas tran tq2_$nn when vd=0 rise=9 from=114n
  meas tran tr1_$nn when vd=0 rise=1 from=137n
  meas tran tr2_$nn when vd=0 rise=9 from=137n
  meas tran th1_$nn when vd=0 rise=1 from=168n
  meas tran th2_$nn when vd=0 rise=9 from=168n
  meas tran vmax_$nn max vd from=91n to=104n
  meas tran vmin_$nn min vd from=91n to=104n
  meas tran icore_$nn avg i(vcore) from=91n to=104n
  * a failed meas leaves its name undefined: the next lines then fail the run
  let fim = 8/(tm2_$nn - tm1_$nn)/1e6
  let fip = 8/(tp2_$nn - tp1_$nn)/1e6
  let fpm = 8/(tq2_$nn - tq1_$nn)/1e6
  let fpp = 8/(tr2_$nn - tr1_$nn)/1e6
  let flo = 8/(tl2_$nn - tl1_$nn)/1e6
  let fhi = 8/(th2_$nn - th1_$nn)/1e6
  let ki = (fip - fim)/0.1
  let kp = (fpp - fpm)/0.1
  let fmid = (fim + fip + fpm + fpp)/4
  let amp = (vmax_$nn - vmin_$nn)/2*1e3
  let icore = icore_$nn*1e3
  echo "f_lo_c$nn = $&flo"
  echo "f_hi_c$nn = $&fhi"
  echo "f_mid_c$nn = $&fmid"
  echo "ki_c$nn = $&ki"
  echo "kp_c$nn = $&kp"
  if c = 0 or c = 31
    echo "amp_mv_c$nn = $&amp"
    echo "icore_ma_c$nn = $&icore"
  end
  * next band is lower: step from this band's highest frequency
  let st = 1/(50*1.02*fhi*1e6)
end
.endc
.end
