cp_droop: pump currents over the output range, codes and enable
* One pump with its switches held (up or dn on), output held at vlo, vmid,
* vhi through a 0 V ammeter. Integral bias (3.75 uA) and proportional bias
* (12.5 uA), each from a bench PMOS mirror. Prints droop at vlo and vhi
* against vmid for code 8, up/down mismatch at vmid, the current at codes
* 1 and 15 against code times ibias, and the output leakage with en low.

.param ib=3.75u
.csparam vd={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vcp vddc 0 {vdd}
irf brf 0 {ib}
xm1 brf brf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm2 ibn brf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
ven en 0 {vdd}
xcp vddc vss up upb dn dnb out ibn c0 c1 c2 c3 en cp
vam out lev 0
vlev lev 0 {0.5*vdd}

.control
set num_threads=1
setplot const
let lev = vector(3)
let lev[0] = 0.3*vd
let lev[1] = 0.5*vd
let lev[2] = 0.7*vd
let ibs = vector(2)
let ibs[0] = 3.75e-6
let ibs[1] = 12.5e-6
let ib = 0
dowhile ib < 2
  let x = ibs[ib]
  alterparam ib = $&x
  reset
  let iu = vector(3)
  let id = vector(3)
  let il = 0
  dowhile il < 3
    let vv = lev[il]
    alter vlev dc = $&vv
    alter vup dc = $&vd
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vd
    op
    set xs = "$&i(vam)"
    alter vup dc = 0
    alter vupb dc = $&vd
    alter vdn dc = $&vd
    alter vdnb dc = 0
    op
    set ys = "$&i(vam)"
    setplot const
    let iu[il] = $xs
    let id[il] = -($ys)
    let il = il + 1
  end
  * code 1 and code 15 at vmid, up on
  let vv = lev[1]
  alter vlev dc = $&vv
  alter vup dc = $&vd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&vd
  alter vc3 dc = 0
  alter vc0 dc = $&vd
  op
  set c1s = "$&i(vam)"
  alter vc1 dc = $&vd
  alter vc2 dc = $&vd
  alter vc3 dc = $&vd
  op
  set c15s = "$&i(vam)"
  alter ven dc = 0
  op
  set offs = "$&i(vam)"
  setplot const
  if ib = 0
    set tag = "i"
  else
    set tag = "p"
  end
  let x = 100*(iu[0]/iu[1] - 1)
  echo "droop_up_lo_{$tag}_pct = $&x"
  let x = 100*(id[0]/id[1] - 1)
  echo "droop_dn_lo_{$tag}_pct = $&x"
  let x = 100*(iu[2]/iu[1] - 1)
  echo "droop_up_hi_{$tag}_pct = $&x"
  let x = 100*(id[2]/id[1] - 1)
  echo "droop_dn_hi_{$tag}_pct = $&x"
  let x = 100*(iu[1]/id[1] - 1)
  echo "mismatch_mid_{$tag}_pct = $&x"
  let x = iu[1]*1e6
  echo "i_up_mid_{$tag}_ua = $&x"
  let x = 100*($c1s/ibs[ib] - 1)
  echo "code1_err_{$tag}_pct = $&x"
  let x = 100*($c15s/(15*ibs[ib]) - 1)
  echo "code15_err_{$tag}_pct = $&x"
  let x = abs($offs)*1e9
  echo "off_leak_{$tag}_na = $&x"
  let ib = ib + 1
end
.endc
.end
