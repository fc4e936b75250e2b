# vco_bands: band changes read before the bank had settled

One whole `.ci/run` of the NMOS-pair core (commit 445ad9b, fresh clone, empty HOME,
schematic) printed from `vco_bands` a K_I of −409.49 MHz/V at band 16 at ss and
348.55 MHz/V at ff, where its neighbours read 243 and 192 (ss) and 311 and 250 (ff). At ss
the step from band 16 to band 15 at vlo read 6.07 MHz, against 10 to 12 MHz beside it.
Cause: the bench held each level 25 ns and measured after 15 ns, but a bank bit's plates
are biased through 40 kohm rppd, so the bank settles with each bit's own time constant,
about 19 ns for bit 4 and 10 ns for bit 3 (`bank_bit` holds its levels 80 ns for that
reason). K_I at band 16 is read first at vmid − 50 mV, right after the change from band 12,
which turns bit 4 on; in the band sweep, band 15 follows band 16. Both were read while bit
4's switches were still turning on or off.
Fix, in the bench: a level that follows a change of bit 3 is held once more, and one that
follows a change of bit 4 twice more, before it is measured (65 ns after a change of bit
4), `EXTRA_HOLDS` in `benches/vco_bands.py`, with its bookkeeping in
`tests/test_vco_bands_holds.py`. `signoff sim signoff/ferband.toml vco_bands --corner ss`
then read K_I 282.77, 243.21, 224.63 and 192.43 MHz/V at bands 8, 12, 16 and 20, and a
step of 10.57 MHz from band 16 to band 15 at vlo; band_low and band_high were unchanged
(667.75 and 1151.11 MHz), band_overlap 6.145 steps, the least half-span 4.14 %.
On the chip the bank needs the same time after each band change. The band search waits 8
reference cycles before it counts (`docs/logic.md`), 128 ns or more, about six time
constants of bit 4; the logic is not built yet, so this has not been run.
