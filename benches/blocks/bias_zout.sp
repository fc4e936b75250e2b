* bias: vref output impedance, pulse ripple, stability, taps, currents, start-up
* Loads: loop_filter (R_P || C_P from vref to vp, vp held by 100 pF),
* Cl on vref for the pump and wiring, NMOS diodes like the consumers' on each ibias.

Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xb vdd 0 en ivco icpi icpp vref vmid vlo vhi bias
Xf vdd 0 vi vp vref vmid vlo vhi 0 0 0 loop_filter
Cvp vp 0 100p
Cvi vi 0 1p
Cl vref 0 1p

* consumer diodes, ammeters in series
Vmv ivco dv 0
XDv dv dv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
Vmi icpi di 0
XDi di di 0 0 sg13_lv_nmos w=1u l=1u ng=1
Vmp icpp dp 0
XDp dp dp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* test currents into vref and vmid (off unless altered)
Iz 0 vref dc 0 ac 0 pulse(0 0 0 1n 1n 1n 2n)
Iv 0 vmid dc 0 pulse(0 0 0 1n 1n 1n 2n)

.control
set num_threads=1
* ---- DC ----
op
let ivco = i(Vmv)*1e6
let icpi = i(Vmi)*1e6
let icpp = i(Vmp)*1e6
let itot = -i(Vdd)*1e3
let bma = itot - (ivco + icpi + icpp)*1e-3
let vv = v(vref)
let vm = v(vmid)
let vl = v(vlo)
let vh = v(vhi)
let vdv = v(dv)
let vdp = v(dp)
let vdi = v(di)
let vofs = (v(vref) - v(vmid))*1e3
echo "vref_v = $&vv"
echo "vmid_v = $&vm"
echo "vlo_v = $&vl"
echo "vhi_v = $&vh"
echo "vref_offset_mv = $&vofs"
echo "ibias_vco_ua = $&ivco"
echo "ibias_cpi_ua = $&icpi"
echo "ibias_cpp_ua = $&icpp"
echo "load_vco_v = $&vdv"
echo "load_cpp_v = $&vdp"
echo "load_cpi_v = $&vdi"
echo "bias_ma = $&bma"
set ivco_dc = "$&ivco"
set vref_dc = "$&vv"
set vdd_dc = "$&v(vdd)"

* ---- compliance: output voltage where each current falls to 98 % ----
let thv = 0.98*ivco*1e-6
let thp = 0.98*icpp*1e-6
let thi = 0.98*icpi*1e-6
set thv = "$&thv"
set thp = "$&thp"
set thi = "$&thi"
dc Vmv 0 0.9 0.002
let iv = i(Vmv)
meas dc cmv find v(ivco) when iv=$thv fall=1
echo "ibias_vco_compliance_v = $&cmv"
dc Vmp 0 0.9 0.002
let ip = i(Vmp)
meas dc cmp find v(icpp) when ip=$thp fall=1
echo "ibias_cpp_compliance_v = $&cmp"
dc Vmi 0 0.9 0.002
let ii = i(Vmi)
meas dc cmi find v(icpi) when ii=$thi fall=1
echo "ibias_cpi_compliance_v = $&cmi"

* ---- output impedance ----
alter Iz ac = 1
ac dec 20 1e5 1e9
let zm = mag(v(vref))
meas ac z20 find zm at=20e6
meas ac z1 find zm at=1e6
meas ac zpk max zm
if ( z20 > 0 )
  echo "vref_zout_20m_ohm = $&z20"
end
if ( z1 > 0 )
  echo "vref_zout_1m_ohm = $&z1"
end
if ( zpk > 0 )
  echo "vref_zout_peak_ohm = $&zpk"
end
alter Iz ac = 0

* ---- pulses: 100 uA, 1 ns, every 16.7 ns, into then out of vref ----
alter @Iz[pulse] = [ 0 100u 100n 100p 100p 0.8n 16.7n ]
tran 20p 300n 100n
meas tran vlo1 min v(vref) from=100n to=300n
meas tran vhi1 max v(vref) from=100n to=300n
let rip = abs(vhi1 - $vref_dc)*1e3
if ( abs(vlo1 - $vref_dc)*1e3 > rip )
  let rip = abs(vlo1 - $vref_dc)*1e3
end
set rip1 = "$&rip"
let ripin = abs(vhi1 - $vref_dc)*1e3
echo "vref_ripple_in_mv = $&ripin"
alter @Iz[pulse] = [ 0 -100u 100n 100p 100p 0.8n 16.7n ]
tran 20p 300n 100n
meas tran vlo2 min v(vref) from=100n to=300n
meas tran vhi2 max v(vref) from=100n to=300n
let ripout = abs(vlo2 - $vref_dc)*1e3
echo "vref_ripple_out_mv = $&ripout"
let rip = $rip1
if ( abs(vhi2 - $vref_dc)*1e3 > rip )
  let rip = abs(vhi2 - $vref_dc)*1e3
end
if ( abs(vlo2 - $vref_dc)*1e3 > rip )
  let rip = abs(vlo2 - $vref_dc)*1e3
end
echo "vref_ripple_mv = $&rip"
alter @Iz[pulse] = [ 0 0 0 1n 1n 1n 2n ]

* ---- stability: a step of about 20 mV at vmid (6 uA into the ladder tap) ----
alter Cl 0.5p
alter @Iv[pulse] = [ 0 6u 20n 100p 100p 200n 400n ]
tran 10p 120n 0
meas tran sa0 find v(vref) at=19n
meas tran sa1 find v(vref) at=119n
meas tran sax max v(vref) from=20n to=119n
let osa = (sax - sa1)/(sa1 - sa0)*100
let dva = (sa1 - sa0)*1e3
echo "step_mv = $&dva"
echo "vref_overshoot_0p5pf_pct = $&osa"
alter Cl 2p
tran 10p 120n 0
meas tran sb0 find v(vref) at=19n
meas tran sb1 find v(vref) at=119n
meas tran sbx max v(vref) from=20n to=119n
let osb = (sbx - sb1)/(sb1 - sb0)*100
echo "vref_overshoot_2pf_pct = $&osb"
alter Cl 1p
alter @Iv[pulse] = [ 0 0 0 1n 1n 1n 2n ]

* ---- en low: currents off ----
alter Ven dc 0
op
let ioff = i(Vmv)*1e6
let bmaoff = -i(Vdd)*1e3
echo "ibias_vco_off_ua = $&ioff"
echo "bias_off_ma = $&bmaoff"

* ---- power-up: vdd and en 0 -> vdd in 1 us, from all nodes at 0 ----
alter Vdd dc 0
alter @Vdd[pwl] = [ 0 0 1u $vdd_dc 10u $vdd_dc ]
alter @Ven[pwl] = [ 0 0 1u $vdd_dc 10u $vdd_dc ]
tran 1n 4u
meas tran su2 find i(Vmv) at=2u
meas tran su4 find i(Vmv) at=4u
let su2u = su2*1e6
let su4u = su4*1e6
let sok = 0
if ( abs(su2u - $ivco_dc) < 0.1*$ivco_dc )
  let sok = 1
end
echo "ibias_vco_2us_ua = $&su2u"
echo "ibias_vco_4us_ua = $&su4u"
echo "startup_ok = $&sok"
.endc
.end
