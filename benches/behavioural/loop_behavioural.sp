Ferband loop with behavioural oscillator and divider
* The fallback settling run: detector, pumps, filter and bias on transistors,
* oscillator and divide-by-16 behavioural. Set f0, kp and ki from the loop bench's
* log at the corner (the values below are its typical ones). The reference leads
* the feedback by tstep at the first edge after the pumps are enabled.
.include $ROOT/benches/behavioural/vco_div16.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param f0=960e6 kp=66e6 ki=117e6 tstep=1e-9 tref={1/60e6}

vpll vdd 0 {vdd}
vbench vddb 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 pwl(0 0 40n 0 40.1n {vdd})
vzero zero 0 0
vcode code 0 {vdd}

* first feedback edge at 16/f0 * 3 = 50 ns; the reference's first edge tstep before
vrefsrc refsrc 0 pulse(0 {vdd} {50n - tstep - 50p} 100p 100p {tref/2 - 100p} {tref})
xrefd1 refmid refsrc vddb 0 sg13g2_inv_1
xrefd2 ref refmid vddb 0 sg13g2_inv_1

xbias vdd 0 en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xosc vdd 0 vp vi fb clk_out vco_div16_behav f0={f0} kp={kp} ki={ki} vp0={vdd/2} vi0={vdd/2} tstart=45n
xpfd vdd 0 ref fb up upb dn dnb pfd
xcpi vdd 0 up upb dn dnb vi ibias_cpi zero zero zero code cp_en cp
xcpp vdd 0 up upb dn dnb vp ibias_cpp zero zero zero code cp_en cp
xlf vdd 0 vi vp vref vmid vlo vhi zero zero zero loop_filter
.ic v(vi)={vdd/2} v(xlf.xci.1)={vdd/2} v(vp)={vdd/2} v(xlf.xcp.1)={vdd/2} v(vref)={vdd/2}

.control
set num_threads=1
tran 5p 1.2u 0 5p uic
* offset of the feedback edge after the reference edge at 49 ns, 20 and 66 cycles later
meas tran tref_a when v(ref)=0.6 rise=1 td=48.5n
meas tran tfb_a when v(fb)=0.6 rise=1 td=48.5n
meas tran tref_b when v(ref)=0.6 rise=1 td=381.8n
meas tran tfb_b when v(fb)=0.6 rise=1 td=381.8n
meas tran tref_c when v(ref)=0.6 rise=1 td=1148.5n
meas tran tfb_c when v(fb)=0.6 rise=1 td=1148.5n
let first_ps = (tfb_a - tref_a) * 1e12
let cycle20_ps = (tfb_b - tref_b) * 1e12
let cycle66_ps = (tfb_c - tref_c) * 1e12
echo "offset_first_ps = $&first_ps"
echo "offset_cycle20_ps = $&cycle20_ps"
echo "offset_cycle66_ps = $&cycle66_ps"
.endc
.end
