# vco_bands: the first measuring window was not settled

With the first control level at vmid - 50 mV measured from 32 ns, K_I at code 0 read
294 MHz/V and the vmid-50 mV frequency came out 13 MHz below the vlo frequency (tt). Cause:
the core starts from a kick of a few microvolts when `en` rises and its amplitude and the
varactor gate bias are still moving at 32 ns. Fix: the bench starts at vlo and holds it for
70 ns (measured from 52 ns); the first K level follows the 0.19 V step from vlo by 22 ns
(6 time constants of the varactor bias) and the others follow steps of 0.1 V or less by
15 ns. Code 0 at tt then reads 882, 931 and 967 MHz at vlo, vmid and vhi.
