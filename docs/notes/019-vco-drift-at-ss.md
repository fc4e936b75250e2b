# vco_core: at ss the frequency still moves after the free run

The block bench `vco_drift` runs the whole PLL deck from power-up with the pumps off and
no reference (band 12, vi at vmid, 20 ps step) and reads the oscillator from the feedback
edges at 300, 375, 450, 525 and 600 ns (`signoff sim signoff/ferband.toml vco_drift
--corner C`, schematic). At tt and ff the frequency holds within 35 ppm from 300 to 600 ns.
At ss it falls by 412 ppm over that span: 893.03 MHz at 300 ns, 892.71 at 375 ns, then
within 10 ppm of 892.67 from 450 ns on (−2 ppm in the last 75 ns). The loop bench's own
free run at ss reads −531 ppm (`free_drift_ppm`) over the same span.
Cause, from the bench's node averages: the oscillator's bias current is still settling at
125 °C. ibias_vco moves −0.63 mV and the sources' gate pb +0.55 mV between the windows
ending at 300 and 600 ns, while vbva, vbvb, cm, vi and vp move less than 0.15 mV. Which
node of the bias block sets that time has not been found yet.
Not fixed. The closed loop at ss still locks (lock error 14.5 ps over the last 20 of 100
cycles, settled after cycle 22; `loop` at ss), because the drift is over before the
measured window. It stood in `signoff/pending` as `r2_bias_settling_ss` until the sources'
gate was filtered with a timed bypass; the drift over the search's first count is now −11 ppm
at tt and +86 ppm at ss (`docs/notes/037-vco-pb-filter.md`).
