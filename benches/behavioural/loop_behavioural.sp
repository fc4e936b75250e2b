Ferband loop with behavioural oscillator and divider
* The fallback settling run: detector, pumps, filter and bias on transistors,
* oscillator and divide-by-16 behavioural with the gains of the oscillator bench
* at this corner (typical values below; set them from vco_bands and loop).
.include $ROOT/benches/behavioural/vco_div16.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param f0=960e6 kp=60e6 ki=97e6 tstep=1e-9 tref={1/60e6}

vpll vdd 0 {vdd}
vbench vddb 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 pwl(0 0 40n 0 40.1n {vdd})
vzero zero 0 0
vcode code 0 {vdd}

* reference leads the feedback by tstep from its first edge
vrefsrc refsrc 0 pulse(0 {vdd} {50n - tstep} 100p 100p {tref/2 - 100p} {tref})
xrefd1 refmid refsrc vddb 0 sg13g2_inv_1
xrefd2 ref refmid vddb 0 sg13g2_inv_1

xbias vdd 0 en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xosc vdd 0 vp vi fb clk_out vco_div16_behav f0={f0} kp={kp} ki={ki} vp0={vdd/2} vi0={vdd/2}
xpfd vdd 0 ref fb up upb dn dnb pfd
xcpi vdd 0 up upb dn dnb vi ibias_cpi zero zero zero code cp_en cp
xcpp vdd 0 up upb dn dnb vp ibias_cpp zero zero zero code cp_en cp
xlf vdd 0 vi vp vref vmid vlo vhi zero zero zero loop_filter
.ic v(vi)={vdd/2} v(xlf.xci.1)={vdd/2} v(vp)={vdd/2} v(xlf.xcp.1)={vdd/2} v(vref)={vdd/2}

.control
set num_threads=1
tran 5p 1.5u 0 5p uic
let offset = 0
meas tran tr_last when v(ref)={vdd/2} rise=89
meas tran tf_last when v(fb)={vdd/2} rise=last
meas tran tr_first when v(ref)={vdd/2} rise=1
meas tran vi_end find v(vi) at=1.49u
echo "behavioural run: see the raw vectors for the settling record"
let err_last = (tf_last - tr_last) * 1e12
echo "last_offset_ps = $&err_last"
.endc
.end
