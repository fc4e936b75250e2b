# Loop at ss on the extracted core: band 0 and a static offset above the lock bound

**Failure.** In the CI of 8884771, the first whole `signoff run signoff/ferband.toml` on the
extracted core, the loop bench stopped at ss with "the trace is still outside 5e-11 s at
cycle 299 of 300: not settled". Rows lock, ref_spur, det_jitter and model_agreement had no
figure at ss. The loop at tt and ff ran to its end.

**What was rerun.** The CI's ss deck, `python3 benches/loop.py` at ss on 37b44e8, extracted
layout (the same core netlist as 8884771):

- The band search kept band 0: 938.39 MHz at vmid. Band 0's vi curve runs from 876.57 MHz
  at vlo (0.342 V) to 1002.62 MHz at vhi (0.798 V). Every band is lower on the extracted
  core, so the loop needs the top band at ss. On the schematic it used bands 1 to 3 there
  (pump_table_entry0_margin).
- Preset vi is 0.648 V. The free run reads 960.01 MHz with vi at 0.647 V, K_I 348.4 MHz/V
  and K_P 101.3 MHz/V. The pump codes are I 3, P 4 (entry 0).
- The model fit at band 0, codes 3/4, vi 0.647 V gives g_I 18.42 uA with q_I(0) -1.37 fC,
  and g_P 79.89 uA with q_P(0) -2.07 fC.
- The model's 300-cycle step from 1 ns settles, within 0.1 ps, to a static offset of
  **59.8 ps**. The lock bound is 50 ps.

**Cause.** The bench sizes its transistor run by the model's settling into the lock bound
(50 ps). The model's final offset lies outside that bound, so the settling time is
undefined and the bench stops before the transistor run. That is the correct outcome for
the bench: a loop whose static offset is 59.8 ps does not meet `lock` (at most 50 ps). The
offset follows from the integral pump's charge at zero offset over its gain, at the band
and vi where the extracted core puts the loop at ss.

**The model bench at ss** (same CI run) fits the pumps of codes 3/4 once, at band 3 and vi
0.565 V: q_I(0) -0.78 fC against g_I 18.41 uA, about 43 ps of static offset. Its chip model
locks 60 and 62.5 MHz at ss with vi at 0.647 and 0.790 V, so `lock_time` there (15.90 us,
met) takes the pumps' charges from a lower vi than the loop locks at. The two fits together
read the integral pump's charge at zero offset growing with vi at ss, as `r25_cp_match_ss`
expects from the up side's headroom; the dependence was not swept.

**Not yet tried** (each is open in `signoff/pending`):
- raising the top band by re-sizing the core (`vco:spec:core_top_band`), so that ss locks
  on band 1 or 2 at a lower vi;
- giving the integral pump's up side headroom at ss (`r25_cp_match_ss`);
- regenerating the pump table on the extracted core (`pump_table_extracted`).

The four rows stand in `signoff/pending` with this reason.
