pfd_cp: static phase error of detector and pumps over the control range
* The PFD drives the integral pump xcpi into the loop filter's C_I and the proportional
* pump xcpp into its R_P || C_P to vref, with the bias cell, the loop filter and the vi
* comparators as the top level has them. Codes: the rows' figures run both pumps at the
* smallest codes of the chip's table, integral 3 and proportional 7; code 8 of both runs
* beside them at vmid (phase_error_c8_mid_ps), so that an error that is a time (the same
* at both codes) and one that is a charge (growing as 1/I) separate.
* Per control level v (0.3, 0.5, 0.7 VDD): transients from the operating point, where .ic
* holds vi at v and the detector at rest, each with 1 settling and 1 measured event at one
* fb offset. The static phase error at v is the offset at the detector's inputs where the
* net change of vi over a cycle is zero. The search starts 20 ps either side of the zero
* of the level before (0 at vlo, vmid's for code 8) and steps outward until the change
* has both signs. It then steps by the secant of the last two offsets where that falls
* between the nearest offsets on either side, else by their chord, until those two are
* within 40 ps of each other or the next step would be under 4 ps, and reads the zero on
* the line between them. A level whose zero is not enclosed within 8 transients fails the
* run. The net charge per cycle is the same from the first event on;
* tmax = 20 ps gives the charge of 5 ps within 1 % (100 and 200 ps move the zero by -9 and
* +25 ps at tt, vhi). cpi_supply_ua and cpp_supply_ua: xcpi's and xcpp's supplies at vmid,
* both pumps at rest, 1 ns before the second reference edge. Droop: a second integral
* pump xcpd at code 8, driven by kit inverters from DC levels, its output held at v by
* vdro, which reads the current in the operating point of a transient of one step, so that
* the .ic below holds vi and the detector there too: in an op alone vi is held by nothing
* but the off switches' leakage, about 1 pA at ss and -40 C (docs/notes/040).
* Cost: 2 transients of 24 ns a level when its zero lies within 20 ps of the level
* before's, 8 in all with code 8, and 6 droop transients of one 1 ps step.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Sparse, not KLU: with KLU the operating point at slow MOS, 1.14 V, -40 C fails (about 11 %
* more time at tt, the same figures)
.option method=trap
* 1 pS from every node to ground: the operating point at vhi fails for some mismatch
* samples without it, since the off units' sources are held by off devices only (0.1 pS
* gives the same figures)
.option rshunt=1e12

.param tref=16.6667n td0=3n dt=0 vinit={0.5*vdd}
* Pump codes: the smallest integral and proportional codes of the chip's table
* (rtl/pump_table.svh; tests/test_pfd_cp_codes.py holds the two equal), then code 8
* of both beside them. Each code bit is a level on its pin, c0 the least.
.param ci=3 cpc=7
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
vbench vddb 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vflo force_lo 0 0
vfhi force_hi 0 0

* Reference: the user's source, 100 ps edges through 50 ohm, into two kit inverters
vrs rsrc 0 pulse(0 {vdd} {td0} 100p 100p {tref/2-100p} {tref})
rrs rsrc rs 50
xr1 rb rs vddb vss sg13g2_inv_1
xr2 ref rb vddb vss sg13g2_inv_1
* Feedback: the divider's output stage (tspc_div2's output inverter, 1u and 0.5u), its
* wire to the detector (div16.spice), then the top level's two kit inverters. The source
* falls, so that fb rises, dt after the reference source rises.
vfs fsrc 0 pulse({vdd} 0 {td0+dt} 100p 100p {tref/2-100p} {tref})
rfs fsrc fs 50
xfop fbd fs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfon fbd fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_fbd fbd vss cparasitic C=10f
xfbb1 fbm fbd vdd vss sg13g2_inv_1
xfbb2 fb fbm vdd vss sg13g2_inv_1
* Both inputs also clock the logic: a flip-flop's clock pin and about 200 um of wire on
* each, so that the two detector inputs switch with the edges that the chip gives them
* (one pin and 20 fF on one input alone moves the zero by tens of ps at ss). Each pin is
* the clock stages of sg13g2_dfrbp_1: its two clock inverters, and the gates of the
* clocked pass devices held off at the rails (the cell's sizes; the data half is left out).
xlrp1 lrn ref vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1
xlrn1 lrn ref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlrp2 lrp lrn vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1
xlrn2 lrp lrn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlrgn1 vss lrn vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xlrgp1 vddb lrn vddb vddb sg13_lv_pmos w=1.42u l=0.13u ng=1
xlrgn2 vss lrp vss vss sg13_lv_nmos w=1.16u l=0.13u ng=1
xlrgp2 vddb lrp vddb vddb sg13_lv_pmos w=0.84u l=0.13u ng=1
xlfp1 lfn fb vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1
xlfn1 lfn fb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlfp2 lfp lfn vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1
xlfn2 lfp lfn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlfgn1 vss lfn vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xlfgp1 vddb lfn vddb vddb sg13_lv_pmos w=1.42u l=0.13u ng=1
xlfgn2 vss lfp vss vss sg13_lv_nmos w=1.16u l=0.13u ng=1
xlfgp2 vddb lfp vddb vddb sg13_lv_pmos w=0.84u l=0.13u ng=1
xw_ref ref vss cparasitic C=20f
xw_fb fb vss cparasitic C=20f

xpfd vdd vss ref fb up upb dn dnb pfd

* the chip's bias cell; the oscillator's bias input as the core's own diode takes it
xbias vdd vss en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdvco ibias_vco ibias_vco vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* the two pumps, each on its own supply
xcpi vddi vss up upb dn dnb vi ibias_cpi ci0 ci1 ci2 ci3 vdd cp
xcpp vddp vss up upb dn dnb vp ibias_cpp cp0 cp1 cp2 cp3 vdd cp

* loop filter with its preset and self-test switches open, and the vi comparators
xlf vdd vss vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter
xmon vdd vss vi vlo vhi en vi_low vi_high vi_mon
xlowld lowld vi_low vddb vss sg13g2_inv_1
xhighld highld vi_high vddb vss sg13g2_inv_1

* estimated wire loads of the nets between blocks (spice/ferband.spice)
xw_vi vi vss cparasitic C=15f
xw_vp vp vss cparasitic C=10f
xw_vref vref vss cparasitic C=20f
xw_vmid vmid vss cparasitic C=20f
xw_vlo vlo vss cparasitic C=25f
xw_vhi vhi vss cparasitic C=25f
xw_ivco ibias_vco vss cparasitic C=20f
xw_icpi ibias_cpi vss cparasitic C=20f
xw_icpp ibias_cpp vss cparasitic C=20f
xw_up up vss cparasitic C=5f
xw_upb upb vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
xw_dnb dnb vss cparasitic C=5f
xw_vilow vi_low vss cparasitic C=20f
xw_vihigh vi_high vss cparasitic C=20f

* held in the operating point only: vi and C_I's inner plate (behind the cap's 55 mohm) at
* vinit, and the detector's state latches at rest (y high, q low), which left free stop on
* their unstable mid-rail point
.ic v(vi)={vinit} v(xlf.xci.1)={vinit} v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.qu)=0 v(xpfd.qd)=0

* droop pump, code 8, from a bench mirror of the integral pump's design current; each kit
* inverter gives the inverse of its DC level (both off here)
iri bri 0 3.75u
xmi1 bri bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmi3 ibd bri vdd vdd sg13_lv_pmos w=4u l=1u ng=2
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
* levels 0..2 at the table's codes, level 3 is vmid at code 8
let lev = vector(4)
let lev[0] = 0.3*vd
let lev[1] = 0.5*vd
let lev[2] = 0.7*vd
let lev[3] = 0.5*vd
let tr = 16.6667e-9
* 1 settling event, then 1 measured: the net charge per cycle is the same from the first
* event on (against 2 settling events the zero moves by 0.01 ps at tt, vhi, and the first
* event alone moves it by 0.2 ps)
let t1 = 3e-9 + tr/4
let t2 = 3e-9 + tr + tr/4
let tq = 3e-9 + tr - 1e-9
let tstop = t2 + 0.2e-9
let bad = 0
let iup = vector(3)
let idn = vector(3)
let pe = vector(4)
let nev = vector(4)
let rstw = 0
let isti = 0
let istp = 0
let tol = 4e-12
let wid = 40.5e-12
let maxev = 8
* the feedback path's extra delay from source to detector input (55 to 121 ps from ff to
* ss), until the first transient measures it
let dfb = 80e-12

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

* --- static phase error: the zero of vi's change per cycle at each level ---
let il = 0
dowhile il < 4
  if il = 3
    alterparam ci = 8
    alterparam cpc = 8
  end
  let vv = lev[il]
  alterparam vinit = $&vv
  * the first two offsets 20 ps either side of the zero of the level before (vmid's for
  * code 8; 0 for vlo)
  let zc = 0
  if il > 0
    let zc = pe[il - 1]
  end
  if il = 3
    let zc = pe[1]
  end
  * the enclosing offsets: source offset x, vi's change f, offset o at the detector's inputs
  let haslo = 0
  let hashi = 0
  let xlo = 0
  let flo = 0
  let olo = 0
  let xhi = 0
  let fhi = 0
  let ohi = 0
  let xp = 0
  let fp = 0
  let xq = 0
  let fq = 0
  let nrun = 0
  let done = 0
  let xn = 0
  dowhile (done = 0) & (nrun < maxev)
    let x = xn
    if nrun = 0
      let x = zc - 20e-12 - dfb
    end
    if nrun = 1
      * on the other side of zc from the first, whose offset at the inputs the first
      * transient of the run could only estimate
      let x = zc + 20e-12 - dfb
      if o > zc
        let x = zc - 20e-12 - dfb
      end
    end
    alterparam dt = $&x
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
    let tra = 1e9
    let tfa = 1e9
    meas tran tra when v(ref)=$&const.vd/2 rise=2
    meas tran tfa when v(fb)=$&const.vd/2 rise=2
    * differences taken here: a value crosses plots as a string of 6 digits
    let dvi = vb - va
    let dio = tfa - tra
    set xs = "$&va"
    set ys = "$&vb"
    set zs = "$&v0"
    set u0s = "$&u0"
    set d0s = "$&d0"
    set ras = "$&tra"
    set fas = "$&tfa"
    set dvs = "$&dvi"
    set dos = "$&dio"
    let tw1 = 1e9
    let tw2 = 1e9
    * reset pulse: the fall after up's rise in the measured cycle
    meas tran tw1 when v(up)=$&const.vd/2 rise=2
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
    let nrun = nrun + 1
    if ($xs > 1e8) | ($ys > 1e8) | ($zs > 1e8) | ($ras > 1e8) | ($fas > 1e8)
      echo "level $&il: a measurement failed at source offset $&x"
      let bad = bad + 1
      let done = 2
    end
    * vi must start at the level, the detector at rest
    if abs($zs - vv) > 1e-3
      echo "vi starts at $zs, not at $&vv"
      let bad = bad + 1
      let done = 2
    end
    if ($u0s > 0.1*vd) | ($d0s > 0.1*vd)
      echo "detector starts with up at $u0s, dn at $d0s"
      let bad = bad + 1
      let done = 2
    end
    if (il = 1) & (nrun = 1)
      if ($w1s > 1e8) | ($w2s > 1e8) | ($s1s > 1e8) | ($s2s > 1e8)
        let bad = bad + 1
      end
      let rstw = ($w2s - $w1s)*1e12
      let isti = -($s1s)
      let istp = -($s2s)
    end
    if done = 0
      let f = $dvs
      let o = $dos
      let dfb = o - x
      echo "level $&il: source offset $&x, offset at the inputs $&o, vi change $&f"
      let xp = xq
      let fp = fq
      let xq = x
      let fq = f
      * vi's change rises with the offset: keep the nearest offset on either side of the zero
      if f < 0
        if (haslo = 0) | (x > xlo)
          let xlo = x
          let flo = f
          let olo = o
          let haslo = 1
        end
      else
        if (hashi = 0) | (x < xhi)
          let xhi = x
          let fhi = f
          let ohi = o
          let hashi = 1
        end
      end
      if haslo & hashi
        * enclosed: the secant of the last two where it falls inside, else the chord of
        * the enclosing pair; done once the pair is within 40 ps or the next step would be
        * under 4 ps
        let xn = xlo - flo*(xhi - xlo)/(fhi - flo)
        if (nrun > 1) & (fq - fp <> 0)
          let z = xq - fq*(xq - xp)/(fq - fp)
          if (z > xlo + 0.5e-12) & (z < xhi - 0.5e-12)
            let xn = z
          end
        end
        if (abs(xn - x) < tol) | (xhi - xlo < wid)
          let done = 1
        end
      else
        * one side only: the secant of the last two carried past its zero by a quarter and
        * 20 ps, at least 40 ps and at most 500 ps beyond the nearest offset
        let xe = xlo
        let sg = 1
        if hashi
          let xe = xhi
          let sg = -1
        end
        let st = 200e-12
        if (nrun > 1) & ((fq - fp)*(xq - xp) > 0)
          let z = xq - fq*(xq - xp)/(fq - fp)
          let st = sg*(z - xe)*1.25 + 20e-12
        end
        if st < 40e-12
          let st = 40e-12
        end
        if st > 500e-12
          let st = 500e-12
        end
        let xn = xe + sg*st
      end
    end
  end
  if done = 1
    let pe[il] = olo + (0 - flo)*(ohi - olo)/(fhi - flo)
    let nev[il] = nrun
  end
  if done = 0
    if haslo & hashi
      * enclosed, but the step still 4 ps or more after 8 transients: the line between them
      let pe[il] = olo + (0 - flo)*(ohi - olo)/(fhi - flo)
      let nev[il] = nrun
    else
      echo "level $&il: no zero between the offsets run (8 transients)"
      let bad = bad + 1
    end
  end
  let il = il + 1
end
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
  let x = pe[3]
  echo "phase_error_c8_mid_ps = $&x"
  let x = nev[0] + nev[1] + nev[2] + nev[3]
  echo "search_transients = $&x"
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
