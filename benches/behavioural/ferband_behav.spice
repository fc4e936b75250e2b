* Ferband loop with behavioural oscillator and divider (bench only)

* spice/ferband.spice with vco_core, vco_buf and div16 replaced by vco_div16_behav; bias,
* detector, pumps, filter, the vi comparators and the wire loads between them are the same.
.subckt ferband_behav vdd vss ref fb ci0 ci1 ci2 ci3 cpp0 cpp1 cpp2 cpp3
+ cp_en preset force_lo force_hi en vi_low vi_high f0=960e6 kp=90e6 ki=280e6 vp0=0.6 vi0=0.6 tstart=0

* references and bias currents
xbias vdd vss en ibias_vco ibias_cpi ibias_cpp vref vmid vlo vhi bias
* the oscillator core's bias input (its XMB1), so that the bias branch runs at its current
xmbias ibias_vco ibias_vco vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* oscillator and divider
xosc vdd vss vp vi fbd vco_div16_behav f0={f0} kp={kp} ki={ki} vp0={vp0} vi0={vi0} tstart={tstart}
* fb runs to the detector, as in div16.spice
xw_fbd fbd vss cparasitic C=10f

* the detector's feedback input through two kit inverters, as the reference arrives
xfbb1 fbm fbd vdd vss sg13g2_inv_1
xfbb2 fb fbm vdd vss sg13g2_inv_1

* detector and the two pumps
xpfd vdd vss ref fb up upb dn dnb pfd
xcpi vdd vss up upb dn dnb vi ibias_cpi ci0 ci1 ci2 ci3 cp_en cp
xcpp vdd vss up upb dn dnb vp ibias_cpp cpp0 cpp1 cpp2 cpp3 cp_en cp

* integral capacitor, proportional RC and the preset and self-test switches
xlf vdd vss vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter

* vi below vlo and above vhi, for the lock detector, which synchronises both
xmon vdd vss vi vlo vhi en vi_low vi_high vi_mon

* estimated wire loads of the nets between blocks, as in spice/ferband.spice
xw_vi vi vss cparasitic C=10f
xw_vp vp vss cparasitic C=10f
xw_vref vref vss cparasitic C=20f
xw_vmid vmid vss cparasitic C=20f
xw_vlo vlo vss cparasitic C=20f
xw_vhi vhi vss cparasitic C=20f
xw_ivco ibias_vco vss cparasitic C=20f
xw_icpi ibias_cpi vss cparasitic C=20f
xw_icpp ibias_cpp vss cparasitic C=20f
xw_up up vss cparasitic C=5f
xw_upb upb vss cparasitic C=5f
xw_dn dn vss cparasitic C=5f
xw_dnb dnb vss cparasitic C=5f
xw_mvi vi vss cparasitic C=5f
xw_mvlo vlo vss cparasitic C=5f
xw_mvhi vhi vss cparasitic C=5f
xw_vilow vi_low vss cparasitic C=20f
xw_vihigh vi_high vss cparasitic C=20f
.ends ferband_behav
