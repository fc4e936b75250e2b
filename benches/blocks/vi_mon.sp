* vi_mon: trip points, hysteresis, current, delay and kickback of the vi comparators
* vlo and vhi come from the chip's bias cell, its other outputs loaded as in the top level
* (both pumps, idle and enabled, at table entry 3's codes; the loop filter; the oscillator's bias
* diode). vi is C_I's node in the loop filter, driven from a ramp through 100 kohm: 0.67 us
* against C_I, so that the cell's kick, some 0.3 us long, lands mostly on C_I. The ramp is
* 5 mV/us within 50 mV of each threshold and 40 mV/us between; the source leads vi by R*C*slope
* so that vi itself runs at those slopes. Each output drives one sg13g2_dfrbp_1 D input and
* 20 fF of wire to the logic. The chip's enable, to the bias cell and the cell, through two
* kit inverters.
* Prints the four trip points of the ramp in V and as offsets from vlo and vhi in mV, and the
* hysteresis; the same static, from DC sweeps of vi across 0..VDD up and down, with each
* output's edges over them; the cell's supply current (vi at vmid, 0 and VDD; en low) and
* its outputs there; the delay at 20 mV overdrive (vi stepped through 10 ohm from 50 mV on
* the other side); and the charge drawn from vi over each crossing less the gates' steady
* charging.
* Cost a corner (schematic, working tree of 2026-12-23): seven operating points, two DC
* sweeps of 2,300 to 2,500 points, and transients of 5,100 to 5,300 and about 4,100 points;
* about 1 core-minute (56 to 62 s of processor time).
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* enable through two kit inverters
vens ens 0 dc {vdd}
xen1 enm ens vdd 0 sg13g2_inv_1
xen2 en enm vdd 0 sg13g2_inv_1

* the chip's bias cell and what the top level hangs on it
xbias vdd 0 en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcpi vdd 0 up upb dn dnb vi ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
xcpp vdd 0 up upb dn dnb vp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp
xlf vdd 0 vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcpen cp_en 0 {vdd}
vci0 ci0 0 0
vci1 ci1 0 0
vci2 ci2 0 {vdd}
vci3 ci3 0 0
vcpp0 cpp0 0 {vdd}
vcpp1 cpp1 0 {vdd}
vcpp2 cpp2 0 0
vcpp3 cpp3 0 {vdd}
vpreset preset 0 0
vflo force_lo 0 0
vfhi force_hi 0 0

* estimated wire loads of the nets between blocks (spice/ferband.spice)
xw_vi vi 0 cparasitic C=10f
xw_vp vp 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f
xw_vmid vmid 0 cparasitic C=20f
xw_vlo vlo 0 cparasitic C=20f
xw_vhi vhi 0 cparasitic C=20f
xw_ivco ibias_vco 0 cparasitic C=20f
xw_icpi ibias_cpi 0 cparasitic C=20f
xw_icpp ibias_cpp 0 cparasitic C=20f
xw_up up 0 cparasitic C=5f
xw_upb upb 0 cparasitic C=5f
xw_dn dn 0 cparasitic C=5f
xw_dnb dnb 0 cparasitic C=5f
xw_mvi vim 0 cparasitic C=5f
xw_mvlo vlo 0 cparasitic C=5f
xw_mvhi vhi 0 cparasitic C=5f

* vi's source
vsrc vs 0 dc {0.5*vdd}
rsrc vs vi 100k

* the cell, its supply and its vi pin through ammeters
vim vdd vddm 0
vki vi vim 0
xmon vddm 0 vim vlo vhi en vi_low vi_high vi_mon

* the logic's synchronisers: one flip-flop D input each, and the wire to them
xffl ql qnl 0 vi_low vdd vdd 0 sg13g2_dfrbp_1
xffh qh qnh 0 vi_high vdd vdd 0 sg13g2_dfrbp_1
xw_low vi_low 0 cparasitic C=20f
xw_high vi_high 0 cparasitic C=20f

.control
set num_threads=1
let ci = 6.7e-12
* ---- operating points: vi at vmid, 0 and VDD ----
op
let vd = v(vdd)
let vl = v(vlo)
let vh = v(vhi)
let vm = v(vmid)
let half = 0.5*vd
let imid = i(vim)*1e6
let olm = v(vi_low)
let ohm = v(vi_high)
echo "vlo_v = $&vl"
echo "vhi_v = $&vh"
echo "vmid_v = $&vm"
echo "supply_mid_ua = $&imid"
echo "vmid_low_v = $&olm"
echo "vmid_high_v = $&ohm"
set vd = "$&vd"
set vl = "$&vl"
set vh = "$&vh"
set vm = "$&vm"
set half = "$&half"
set imid = "$&imid"
alter vsrc dc = 0
op
let izero = i(vim)*1e6
let olz = v(vi_low)
let ohz = v(vi_high)
echo "supply_vi0_ua = $&izero"
echo "vi0_low_v = $&olz"
echo "vi0_high_v = $&ohz"
set izero = "$&izero"
alter vsrc dc = $vd
op
let itop = i(vim)*1e6
let olt = v(vi_low)
let oht = v(vi_high)
echo "supply_vdd_ua = $&itop"
echo "vdd_low_v = $&olt"
echo "vdd_high_v = $&oht"
let isup = $imid
if ( $izero > isup )
  let isup = $izero
end
if ( itop > isup )
  let isup = itop
end
echo "supply_ua = $&isup"
* ---- en low: no current, outputs low ----
alter vsrc dc = 0
alter vens dc = 0
op
let ioff0 = i(vim)*1e9
let offl0 = v(vi_low)
echo "off_vi0_low_v = $&offl0"
set ioff0 = "$&ioff0"
alter vsrc dc = $vd
op
let ioff1 = i(vim)*1e9
let offh1 = v(vi_high)
echo "off_vdd_high_v = $&offh1"
let ioff = $ioff0
if ( ioff1 > ioff )
  let ioff = ioff1
end
echo "off_supply_na = $&ioff"
alter vens dc = $vd

* ---- vi swept over 0..VDD in 0.5 mV, up and down: static trip points, and each output
* changes once each way ----
dc vsrc 0 $vd 0.0005
meas dc s_lf find v(vi) when v(vi_low)=$half fall=1
meas dc s_hr find v(vi) when v(vi_high)=$half rise=1
let n = length(v(vi))
let bl = v(vi_low) gt $half
let bh = v(vi_high) gt $half
let eul = mean(abs(bl[1,n-1] - bl[0,n-2]))*(n-1)
let euh = mean(abs(bh[1,n-1] - bh[0,n-2]))*(n-1)
let solf = (s_lf - $vl)*1e3
let sohr = (s_hr - $vh)*1e3
echo "static_low_fall_offset_mv = $&solf"
echo "static_high_rise_offset_mv = $&sohr"
echo "sweep_up_edges_low = $&eul"
echo "sweep_up_edges_high = $&euh"
set slf = "$&s_lf"
set shr = "$&s_hr"
dc vsrc $vd 0 -0.0005
meas dc s_lr find v(vi) when v(vi_low)=$half rise=1
meas dc s_hf find v(vi) when v(vi_high)=$half fall=1
let n = length(v(vi))
let bl = v(vi_low) gt $half
let bh = v(vi_high) gt $half
let edl = mean(abs(bl[1,n-1] - bl[0,n-2]))*(n-1)
let edh = mean(abs(bh[1,n-1] - bh[0,n-2]))*(n-1)
let solr = (s_lr - $vl)*1e3
let sohf = (s_hf - $vh)*1e3
let shl = ($slf - s_lr)*1e3
let shh = ($shr - s_hf)*1e3
echo "static_low_rise_offset_mv = $&solr"
echo "static_high_fall_offset_mv = $&sohf"
echo "static_hyst_low_mv = $&shl"
echo "static_hyst_high_mv = $&shh"
echo "sweep_down_edges_low = $&edl"
echo "sweep_down_edges_high = $&edh"

* ---- slow crossings: up and down through vhi, down and up through vlo ----
* vi's path: hold 1 us at vmid, 40 mV/us to vhi - 50 mV, 5 mV/us to vhi + 50 mV and back,
* 40 mV/us to vlo + 50 mV, 5 mV/us to vlo - 50 mV and back, 40 mV/us to vmid, hold 2 us.
let tau = 100e3*(ci + 40e-15)
let fast = 40e3
let slow = 5e3
let w = 0.05
let pv = vector(10)
let pv[0] = $vm
let pv[1] = $vm
let pv[2] = $vh - w
let pv[3] = $vh + w
let pv[4] = $vh - w
let pv[5] = $vl + w
let pv[6] = $vl - w
let pv[7] = $vl + w
let pv[8] = $vm
let pv[9] = $vm
let rate = vector(10)
let rate[2] = fast
let rate[3] = slow
let rate[4] = slow
let rate[5] = fast
let rate[6] = slow
let rate[7] = slow
let rate[8] = fast
let pt = vector(10)
let pt[1] = 1e-6
let k = 2
dowhile k < 9
  let pt[k] = pt[k-1] + abs(pv[k] - pv[k-1])/rate[k]
  let k = k + 1
end
let pt[9] = pt[8] + 2e-6
* the source leads vi by tau times each segment's slope, changing in 10 ns
set pwl = "0 $vm"
let k = 1
dowhile k < 10
  let slope = (pv[k] - pv[k-1])/(pt[k] - pt[k-1])
  let ta = pt[k-1] + 10e-9
  let va = pv[k-1] + tau*slope
  let tb = pt[k]
  let vb = pv[k] + tau*slope
  set pwl = "$pwl $&ta $&va $&tb $&vb"
  let k = k + 1
end
let tst = pt[9]
alter vsrc dc = $vm
alter @vsrc[pwl] = [ $pwl ]
tran 10n $&tst 0 20n
meas tran t_hr when v(vi_high)=$half rise=1
meas tran t_hf when v(vi_high)=$half fall=1
meas tran t_lr when v(vi_low)=$half rise=1
meas tran t_lf when v(vi_low)=$half fall=1
meas tran v_hr find v(vi) at=$&t_hr
meas tran v_hf find v(vi) at=$&t_hf
meas tran v_lr find v(vi) at=$&t_lr
meas tran v_lf find v(vi) at=$&t_lf
let ohr = (v_hr - $vh)*1e3
let ohf = (v_hf - $vh)*1e3
let olr = (v_lr - $vl)*1e3
let olf = (v_lf - $vl)*1e3
let hyh = (v_hr - v_hf)*1e3
let hyl = (v_lf - v_lr)*1e3
echo "low_fall_v = $&v_lf"
echo "low_rise_v = $&v_lr"
echo "high_rise_v = $&v_hr"
echo "high_fall_v = $&v_hf"
echo "low_fall_offset_mv = $&olf"
echo "low_rise_offset_mv = $&olr"
echo "high_rise_offset_mv = $&ohr"
echo "high_fall_offset_mv = $&ohf"
echo "hyst_low_mv = $&hyl"
echo "hyst_high_mv = $&hyh"
* edges of each output over the run: one each way, more would be chatter
let n = length(time)
let bl = v(vi_low) gt $half
let bh = v(vi_high) gt $half
let el = mean(abs(bl[1,n-1] - bl[0,n-2]))*(n-1)
let eh = mean(abs(bh[1,n-1] - bh[0,n-2]))*(n-1)
echo "edges_low = $&el"
echo "edges_high = $&eh"
echo "slow_points = $&n"
* kickback: charge into the cell's vi pin from 0.5 us before to 0.5 us after each edge (the
* regeneration starts some 200 ns ahead of the output), less the gates' steady charging at
* the rate of the 2 us before
let a = t_hr - 0.5e-6
let b = t_hr + 0.5e-6
let c = t_hr - 2.5e-6
meas tran qw_hr integ i(vki) from=$&a to=$&b
meas tran qb_hr integ i(vki) from=$&c to=$&a
let a = t_hf - 0.5e-6
let b = t_hf + 0.5e-6
let c = t_hf - 2.5e-6
meas tran qw_hf integ i(vki) from=$&a to=$&b
meas tran qb_hf integ i(vki) from=$&c to=$&a
let a = t_lr - 0.5e-6
let b = t_lr + 0.5e-6
let c = t_lr - 2.5e-6
meas tran qw_lr integ i(vki) from=$&a to=$&b
meas tran qb_lr integ i(vki) from=$&c to=$&a
let a = t_lf - 0.5e-6
let b = t_lf + 0.5e-6
let c = t_lf - 2.5e-6
meas tran qw_lf integ i(vki) from=$&a to=$&b
meas tran qb_lf integ i(vki) from=$&c to=$&a
let khr = (qw_hr - 0.5*qb_hr)*1e15
let khf = (qw_hf - 0.5*qb_hf)*1e15
let klr = (qw_lr - 0.5*qb_lr)*1e15
let klf = (qw_lf - 0.5*qb_lf)*1e15
let qmax = abs(khr)
if ( abs(khf) > qmax )
  let qmax = abs(khf)
end
if ( abs(klr) > qmax )
  let qmax = abs(klr)
end
if ( abs(klf) > qmax )
  let qmax = abs(klf)
end
let dvk = qmax*1e-15/ci*1e6
echo "kick_high_rise_fc = $&khr"
echo "kick_high_fall_fc = $&khf"
echo "kick_low_rise_fc = $&klr"
echo "kick_low_fall_fc = $&klf"
echo "kickback_fc = $&qmax"
echo "kickback_vi_uv = $&dvk"
set trh = "$&v_hr"
set trf = "$&v_hf"
set tlr = "$&v_lr"
set tlf = "$&v_lf"

* ---- delay at 20 mV overdrive: vi through 10 ohm, stepped in 100 ps from 50 mV on the other
* side of the threshold to 20 mV past its trip point, 1 us a step ----
alter rsrc = 10
let dv = vector(9)
let dv[0] = $vh - 0.05
let dv[1] = $trh + 0.02
let dv[2] = $vh + 0.05
let dv[3] = $trf - 0.02
let dv[4] = $vl + 0.05
let dv[5] = $tlr - 0.02
let dv[6] = $vl - 0.05
let dv[7] = $tlf + 0.02
let dv[8] = $tlf + 0.02
let c = dv[0]
set pwl = "0 $&c"
let k = 1
dowhile k < 9
  let ta = k*1e-6 - 50e-12
  let tb = k*1e-6 + 50e-12
  let va = dv[k-1]
  let vb = dv[k]
  set pwl = "$pwl $&ta $&va $&tb $&vb"
  let k = k + 1
end
alter vsrc dc = $&c
alter @vsrc[pwl] = [ $pwl ]
tran 0.1n 8u 0 2n
meas tran d_hr when v(vi_high)=$half rise=1 from=1u
meas tran d_hf when v(vi_high)=$half fall=1 from=3u
meas tran d_lr when v(vi_low)=$half rise=1 from=5u
meas tran d_lf when v(vi_low)=$half fall=1 from=7u
let dhr = (d_hr - 1e-6)*1e9
let dhf = (d_hf - 3e-6)*1e9
let dlr = (d_lr - 5e-6)*1e9
let dlf = (d_lf - 7e-6)*1e9
echo "delay_high_rise_ns = $&dhr"
echo "delay_high_fall_ns = $&dhf"
echo "delay_low_rise_ns = $&dlr"
echo "delay_low_fall_ns = $&dlf"
let dn = length(time)
echo "delay_points = $&dn"
.endc
.end
