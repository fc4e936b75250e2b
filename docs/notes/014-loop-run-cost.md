# Loop bench: cost of the closed run, and a window that was too short

The first whole typical run of the loop bench (tt, CI run of the first loop, schematic) ran
the closed loop for 60 reference cycles after the phase step at one fixed step of 5 ps,
about 200 points a cycle at 960 MHz: 218,938 points in 2,861 s, 13.1 ms a point, with
eight simulations sharing the machine's eight cores. Bias, oscillator, buffer, divider,
detector, both pumps and the filter are about 370 transistors and 50 rppd resistors;
the serializer clock input is kept as its clock stages only (eight flip-flops' 272
transistors would double the cost). The two free runs of 100 ns and the preset search
before the closed run took about another 12 minutes.

That run did not meet the lock row: the largest offset over the last 20 reference cycles
was 65.13 ps, and the offset last exceeded 50 ps at cycle 43 of 60. The loop was still
following the oscillator's drift after power-up (`013-vco-slow-settling-after-enable.md`)
and the excess charge of pumps enabled before their bias had settled
(`015-cp-bias-settling-after-power-up.md`).

The closed run now uses a fixed step of 20 ps (about 50 points a cycle at 960 MHz) for
100 reference cycles after the phase step: 80 to settle and 20 measured. Lock error,
jitter and the spur are all read in that run, with its step printed beside them. With both
fixes in, one loop bench run at tt (`signoff sim signoff/ferband.toml loop --corner tt`,
alone on the machine, schematic) gave:

| figure | value |
|---|---|
| closed run | 116,830 points in 1,093 s, 9.35 ms a point, to 1957 ns |
| settled inside 50 ps | after cycle 45 of 100 |
| lock error, last 20 cycles | 2.88 ps |
| TIE, last 20 cycles | 1.61 ps pp |
| reference spur | −61.2 dBc |
| power | 5.94 mW |

The whole bench took 29 minutes: 2 for the preset search, 6 and 3 for the free runs of
600 and 300 ns, and 18 for the closed run.

In the whole `.ci/run` of the final revision (fresh clone, every bench at tt, ss and ff
sharing eight cores), the closed run took 1,029 s for 116,842 points at tt (8.8 ms a
point) and 1,155 s for 128,363 points at ff, and the whole CI run took 1,819 s. Lock error
read 2.79 ps at tt and 5.61 ps at ff.
