pfd_cp: static phase error of detector and integral pump over the control range
* The PFD drives the integral pump xcpi (3.75 uA bias, C_I = 6.7 pF) and the proportional
* pump xcpp (12.5 uA bias, R_P || C_P to vref) directly, as in the loop. Codes: the rows'
* figures run both pumps at the smallest codes of the chip's table, integral 3 and
* proportional 5; code 8 of both runs beside them at vmid (phase_error_c8_mid_ps), so
* that an error that is a time (the same at both codes) and one that is a charge (growing
* as 1/I) separate.
* Per control level v (0.3, 0.5, 0.7 VDD): a transient from the operating point, where .ic
* holds vi at v and the detector at rest, with 2 settling and 2 measured reference cycles at
* fb offsets of -60 and +60 ps; the zero of the net change on C_I is the static phase error
* at v. The net charge per cycle is the same from the first cycle on; tmax = 20 ps gives the
* charge of 5 ps within 1 %. cpi_supply_ua and cpp_supply_ua: xcpi's and xcpp's supplies at
* vmid, both pumps at rest, 1 ns before the third reference edge. Droop: a second integral
* pump xcpd at code 8, driven by kit inverters from DC levels, its output held at v by vdro,
* which reads the current in the operating point of a transient of one step, so that the
* .ic below holds vi and the detector there too: in an op alone vi is held by nothing but
* the off switches' leakage, about 1 pA at ss and -40 C (docs/notes/040).
* Cost: 8 transients of 73 ns and 6 droop transients of one 1 ps step, 121 s at tt on a
* machine with one other bench (working tree of 2026-12-25 on 999226a; with 4 measured cycles,
* 106 ns, 183 s in the .ci/run of 38bf89f, beside seven other benches).

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap klu

.param tref=16.6667n td0=3n dt=0 vinit={0.5*vdd}
* Pump codes: the smallest integral and proportional codes of the chip's table
* (rtl/pump_table.svh; tests/test_pfd_cp_codes.py holds the two equal), then code 8
* of both beside them. Each code bit is a level on its pin, c0 the least.
.param ci=3 cpc=5
vci0 ci0 0 {vdd*(ci-2*floor(ci/2))}
vci1 ci1 0 {vdd*(floor(ci/2)-2*floor(ci/4))}
vci2 ci2 0 {vdd*(floor(ci/4)-2*floor(ci/8))}
vci3 ci3 0 {vdd*floor(ci/8)}
vcp0 cp0 0 {vdd*(cpc-2*floor(cpc/2))}
vcp1 cp1 0 {vdd*(floor(cpc/2)-2*floor(cpc/4))}
vcp2 cp2 0 {vdd*(floor(cpc/4)-2*floor(cpc/8))}
vcp3 cp3 0 {vdd*floor(cpc/8)}
.csparam vd={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vddi vddi 0 {vdd}
vddp vddp 0 {vdd}

* clocks: 60 MHz, 100 ps edges, through two kit inverters each
vrs rs 0 pulse(0 {vdd} {td0} 100p 100p {tref/2-100p} {tref})
vfs fs 0 pulse(0 {vdd} {td0+dt} 100p 100p {tref/2-100p} {tref})
xr1 rb rs vdd vss sg13g2_inv_1
xr2 ref rb vdd vss sg13g2_inv_1
xf1 fbb fs vdd vss sg13g2_inv_1
xf2 fb fbb vdd vss sg13g2_inv_1

xpfd vdd vss ref fb up upb dn dnb pfd

* bias: bench PMOS mirrors from reference currents, one output per pump
iri bri 0 3.75u
xmi1 bri bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmi2 ibi bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmi3 ibd bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
irp brp 0 12.5u
xmp1 brp brp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp2 ibp brp vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* integral pump at code ci, into C_I
xcpi vddi vss up upb dn dnb vi ibi ci0 ci1 ci2 ci3 vdd cp
xci vi vss cap_cmim w=66.83e-6 l=66.83e-6
* held in the operating point only: vi at vinit (the op gives the plate behind the cap's
* 55 mohm the same level), and the detector's state latches at rest (y high, q low), which
* left free stop on their unstable mid-rail point
.ic v(vi)={vinit} v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0

* proportional pump at code cpc, R_P || C_P to vref
xcpp vddp vss up upb dn dnb vp ibp cp0 cp1 cp2 cp3 vdd cp
rp vp vref 21k
cp vp vref 0.45p
vref vref 0 {0.5*vdd}

* droop pump, code 8: each kit inverter gives the inverse of its DC level (both off here)
vsu su 0 {vdd}
vsub sub 0 0
vsd sd 0 {vdd}
vsdb sdb 0 0
xdu du su vdd vss sg13g2_inv_1
xdub dub sub vdd vss sg13g2_inv_1
xdd dd sd vdd vss sg13g2_inv_1
xddb ddb sdb vdd vss sg13g2_inv_1
xcpd vdd vss du dub dd ddb vo ibd vss vss vss vdd vdd cp
vdro vo 0 {0.5*vdd}

.control
set num_threads=1
* all loop state lives in the const plot; values cross plots as strings
setplot const
let tmx = 20e-12
let lev = vector(3)
let lev[0] = 0.3*vd
let lev[1] = 0.5*vd
let lev[2] = 0.7*vd
let offs = vector(2)
let offs[0] = -60e-12
let offs[1] = 60e-12
let tr = 16.6667e-9
* 2 settling cycles, then 2 measured: the net charge per cycle is the same from the first
* cycle on (4 measured cycles gave the same phase errors within 0.2 ps at tt, ss and ff,
* docs/notes/054)
let t1 = 3e-9 + 2*tr + tr/4
let t2 = 3e-9 + 4*tr + tr/4
let tq = 3e-9 + 2*tr - 1e-9
let tstop = t2 + 0.2e-9
let bad = 0
let iup = vector(3)
let idn = vector(3)
let dv = vector(2)
let pe = vector(3)
let rstw = 0
let isti = 0
let istp = 0

* --- droop: xcpd's up on, then dn on, output held at v by vdro ---
alter vsu dc = 0
alter vsub dc = $&vd
let il = 0
dowhile il < 3
  let vv = lev[il]
  alter vdro dc = $&vv
  tran 1p 1p
  let idr = i(vdro)[0]
  set xs = "$&idr"
  setplot const
  let iup[il] = $xs
  let il = il + 1
end
alter vsu dc = $&vd
alter vsub dc = 0
alter vsd dc = 0
alter vsdb dc = $&vd
let il = 0
dowhile il < 3
  let vv = lev[il]
  alter vdro dc = $&vv
  tran 1p 1p
  let idr = i(vdro)[0]
  set xs = "$&idr"
  setplot const
  let idn[il] = -($xs)
  let il = il + 1
end

* --- static phase error: 3 levels x 2 offsets ---
let il = 0
dowhile il < 3
  let io = 0
  dowhile io < 2
    let vv = lev[il]
    let oo = offs[io]
    alterparam vinit = $&vv
    alterparam dt = $&oo
    reset
    tran 2p $&tstop 0 $&tmx
    let va = 1e9
    let vb = 1e9
    let v0 = 1e9
    meas tran va find v(vi) at=$&const.t1
    meas tran vb find v(vi) at=$&const.t2
    meas tran v0 find v(vi) at=0
    let u0 = 1e9
    let d0 = 1e9
    meas tran u0 find v(up) at=0
    meas tran d0 find v(dn) at=0
    set xs = "$&va"
    set ys = "$&vb"
    set zs = "$&v0"
    set u0s = "$&u0"
    set d0s = "$&d0"
    let tw1 = 1e9
    let tw2 = 1e9
    * reset pulse: the fall after the 4th rise, whatever state the detector starts in
    meas tran tw1 when v(up)=$&const.vd/2 rise=4
    meas tran tw2 when v(up)=$&const.vd/2 fall=1 td=$&tw1
    set w1s = "$&tw1"
    set w2s = "$&tw2"
    * static supplies, both pumps at rest since the last edge
    let is1 = 1e9
    let is2 = 1e9
    meas tran is1 find i(vddi) at=$&const.tq
    meas tran is2 find i(vddp) at=$&const.tq
    set s1s = "$&is1"
    set s2s = "$&is2"
    setplot const
    if ($xs > 1e8) | ($ys > 1e8) | ($zs > 1e8)
      let bad = bad + 1
    end
    * vi must start at the level, the detector at rest
    if abs($zs - vv) > 1e-3
      echo "vi starts at $zs, not at $&vv"
      let bad = bad + 1
    end
    if ($u0s > 0.1*vd) | ($d0s > 0.1*vd)
      echo "detector starts with up at $u0s, dn at $d0s"
      let bad = bad + 1
    end
    let dv[io] = $ys - $xs
    if (il = 1) & (io = 0)
      if ($w1s > 1e8) | ($w2s > 1e8) | ($s1s > 1e8) | ($s2s > 1e8)
        let bad = bad + 1
      end
      let rstw = ($w2s - $w1s)*1e12
      let isti = -($s1s)
      let istp = -($s2s)
    end
    let io = io + 1
  end
  echo "level $&il: dv = $&dv"
  * zero of dv(dt) on the line through the two offsets
  let pe[il] = offs[0] - dv[0]*(offs[1]-offs[0])/(dv[1]-dv[0])
  let il = il + 1
end
* --- code 8 of both pumps beside them, at vmid ---
alterparam ci = 8
alterparam cpc = 8
let io = 0
dowhile io < 2
  let vv = lev[1]
  let oo = offs[io]
  alterparam vinit = $&vv
  alterparam dt = $&oo
  reset
  tran 2p $&tstop 0 $&tmx
  let va = 1e9
  let vb = 1e9
  let v0 = 1e9
  meas tran va find v(vi) at=$&const.t1
  meas tran vb find v(vi) at=$&const.t2
  meas tran v0 find v(vi) at=0
  set xs = "$&va"
  set ys = "$&vb"
  set zs = "$&v0"
  setplot const
  if ($xs > 1e8) | ($ys > 1e8) | ($zs > 1e8)
    let bad = bad + 1
  end
  * vi must start at the level here too
  if abs($zs - vv) > 1e-3
    echo "code 8: vi starts at $zs, not at $&vv"
    let bad = bad + 1
  end
  let dv[io] = $ys - $xs
  let io = io + 1
end
echo "code 8, level 1: dv = $&dv"
let pe8 = 1e12*(offs[0] - dv[0]*(offs[1]-offs[0])/(dv[1]-dv[0]))
let pe = pe*1e12
let pw = pe[0]
if abs(pe[1]) > abs(pw)
  let pw = pe[1]
end
if abs(pe[2]) > abs(pw)
  let pw = pe[2]
end
if bad = 0
  echo "phase_error_ps = $&pw"
  let x = pe[0]
  echo "phase_error_lo_ps = $&x"
  let x = pe[1]
  echo "phase_error_mid_ps = $&x"
  let x = pe[2]
  echo "phase_error_hi_ps = $&x"
  echo "phase_error_c8_mid_ps = $&pe8"
  let x = 100*(iup[0]/iup[1] - 1)
  echo "droop_up_lo_pct = $&x"
  let x = 100*(idn[0]/idn[1] - 1)
  echo "droop_dn_lo_pct = $&x"
  let x = 100*(iup[2]/iup[1] - 1)
  echo "droop_up_hi_pct = $&x"
  let x = 100*(idn[2]/idn[1] - 1)
  echo "droop_dn_hi_pct = $&x"
  let x = iup[1]*1e6
  echo "i_up_mid_ua = $&x"
  let x = idn[1]*1e6
  echo "i_dn_mid_ua = $&x"
  let x = isti*1e6
  echo "cpi_supply_ua = $&x"
  let x = istp*1e6
  echo "cpp_supply_ua = $&x"
  echo "reset_width_ps = $&rstw"
else
  echo "failed measurements: $&bad"
end
.endc
.end
