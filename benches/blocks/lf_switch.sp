* loop_filter: preset settling of vi from vss, and switch leakage droop
* Taps from the real bias block; controls through two kit inverters from 100 ps edges.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 dc {vdd}
Xb vdd 0 vdd ivco icpi icpp vref vmid vlo vhi bias
Xf vdd 0 vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter
Cvp vp 0 1p
* consumer diodes
XDv ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XDi icpi icpi 0 0 sg13_lv_nmos w=1u l=1u ng=1
XDp icpp icpp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* control drivers
Vpr pr 0 dc 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Xpr1 prb pr vdd 0 sg13g2_inv_1
Xpr2 preset prb vdd 0 sg13g2_inv_1
Vlo flo 0 dc 0 pulse(0 0 0 100p 100p 1 2)
Xlo1 flob flo vdd 0 sg13g2_inv_1
Xlo2 force_lo flob vdd 0 sg13g2_inv_1
Vhi fhi 0 dc 0 pulse(0 0 0 100p 100p 1 2)
Xhi1 fhib fhi vdd 0 sg13g2_inv_1
Xhi2 force_hi fhib vdd 0 sg13g2_inv_1

.ic v(vi)=0 v(vp)=0

.control
set num_threads=1
op
set vmid_dc = "$&v(vmid)"
set vlo_dc = "$&v(vlo)"
set vhi_dc = "$&v(vhi)"
set vdd_dc = "$&v(vdd)"
* ---- preset from vss: error at 16 reference cycles (267 ns) ----
tran 50p 300n
meas tran ps1 find v(vi) at=277n
meas tran pp1 find v(vp) at=277n
meas tran pr1 find v(vref) at=277n
let pse = abs(ps1 - $vmid_dc)*1e3
let ppe = abs(pp1 - pr1)*1e3
echo "preset_settle_mv = $&pse"
echo "preset_vp_mv = $&ppe"
* ---- force_lo from vss, released at 300 ns: settle, then droop ----
alter @Vpr[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @Vlo[pulse] = [ 0 $vdd_dc 10n 100p 100p 290n 4u ]
tran 100p 2.4u
meas tran fl1 find v(vi) at=277n
meas tran dl1 find v(vi) at=400n
meas tran dl2 find v(vi) at=2300n
let fle = abs(fl1 - $vlo_dc)*1e3
let dlo = (dl2 - dl1)*1e3/1.9
echo "force_lo_settle_mv = $&fle"
echo "leak_lo_mv_per_us = $&dlo"
set dlo = "$&dlo"
* ---- force_hi from vss, released at 300 ns ----
alter @Vlo[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @Vhi[pulse] = [ 0 $vdd_dc 10n 100p 100p 290n 4u ]
tran 100p 2.4u
meas tran fh1 find v(vi) at=277n
meas tran dh1 find v(vi) at=400n
meas tran dh2 find v(vi) at=2300n
let fhe = abs(fh1 - $vhi_dc)*1e3
let dhi = (dh2 - dh1)*1e3/1.9
echo "force_hi_settle_mv = $&fhe"
echo "leak_hi_mv_per_us = $&dhi"
let lk = abs($dlo)
if ( abs(dhi) > lk )
  let lk = abs(dhi)
end
echo "leak_mv_per_us = $&lk"
.endc
.end
