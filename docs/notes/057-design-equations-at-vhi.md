# vco_bands: the design equations against the running oscillator (R14)

**Failure.** In the `.ci/run` of 38bf89f (extracted re-sized core; build/signoff/ferband,
`vco_bands`), the design equations (`ferband_meas/rcosc.py` on the R, C, R1_eff and Cp that
`benches/core_ac.py`'s `filter_at` reads at the operating point) put the frequency −2.57 to
+3.91 % from the transient at tt, −3.09 to +2.10 % at ss and −0.79 to +4.08 % at ff (bands
0, 16 and 31, vi at vlo and vhi); the aim is 2 %. Note 018 read the excess at vhi as the
swing smearing the varactors' C-V step, from its sign alone.

**Runs.** Scratch decks on the same extracted core (the CI run's netlist), not kept: the core
in the band bench's surroundings, 200 ns at 10 ps, read over its last 36 ns, at the three
worst points.
- *Probe*: a 0 V source at each varactor gate; the gate's fundamental current over its
  fundamental voltage is the varactor's capacitance over the swing, C_sw.
- *Linear*: each varactor replaced by a linear capacitor of its small-signal C at its bias,
  C_op (an AC sweep of the varactor alone, gate over drain and source, 1 GHz).
- *Broken loop*: `core_ac.open_loop`, the small-signal loop's zero-phase f0.

| point | transient | varactors linear | broken loop f0 | equation |
|---|---|---|---|---|
| tt band 31, vhi | 776.14 MHz | 785.52 | 790.05 | 806.15 (+3.87 %) |
| ff band 31, vhi | 879.57 | 891.36 | 900.95 | 915.20 (+4.05 %) |
| ss band 0, vlo | 987.67 | 982.12 | 953.56 | 956.21 (−3.18 %) |

(The probe's transient frequency is within 0.1 % of the CI run's: 775.85, 879.33, 986.68.)
The miss (equation over transient, less one) splits into three parts, in points:

| point | (a) varactors over the swing | (b) the equation's form | (c) the rest, large-signal | sum |
|---|---|---|---|---|
| tt band 31, vhi | +1.21 | +2.04 | +0.58 | +3.87 |
| ff band 31, vhi | +1.34 | +1.58 | +1.08 | +4.05 |
| ss band 0, vlo | −0.56 | +0.28 | −2.91 | −3.18 |

**Cause (a): the varactors' smear (note 018), a third of the vhi miss.** At tt band 31, vhi
(C_op / C_sw a gate, per side, fF): integral group A (gate 0.264 V over vi, at the foot of
the step, ±0.27 V fundamental) 74.9 / 120.1; group B (−0.000 V, on the flat) 67.0 / 67.4;
proportional group A (0.504 V, near the top) 88.9 / 79.7; B (0.240 V) 21.9 / 34.6. The
varactors are quasi-static: their small-signal C(v) taken along the gate's own wave (the
describing function of `rcosc.swing_capacitance` in 267e3b3) gives 120.4 / 67.3 / 79.6 / 34.6 fF, within
0.3 % of the probe. The mean of C(v) over the cycle reads 152.4 fF for group A: the
describing function weights the swing's middle (sin²θ), the plain mean its ends, and
overstates the change by 70 %. At vlo the groups sit on the step's top, C_sw is below C_op,
and the equation moves up instead (ss band 0: 282.3 against 266.1 fF for group B).

**Cause (b): the C2 path's conductance, dropped by the form.** The bank's cross units (out to
g through C2-sized plates and their switches) give the path from out to g a conductance Gx
beside C2: 60 to 164 µS at bands 16 and 31, 1 to 3 µS at band 0 (all bits off). `filter_at`
read it (the real part of the current into g's short) and the form had no place for it.
With Gx, ω0² = (G1·G2 − (Gx/C2)·(G1·Cp + G2·C1) − (C1 + Cp)·Gx²/C2)/(C1·C2 + C1·Cp + C2·Cp),
G1 = 1/R1_eff − Gx, G2 = 1/R2_eff − Gx: at tt band 31, vhi it reads +1.70 % against the
broken loop's +1.83 %, and at ss band 0, vlo −3.13 against −3.36.

**Cause (c): the transistors' large signal, the biggest part at ss and band 0.** With the
varactors linear, the running core stays −0.6 % (tt band 31, vhi), −1.1 % (ff band 31, vhi)
and +3.0 % (ss band 0, vlo) from the small-signal loop. At ss band 0, vlo a second scratch
deck (varactors linear, 0 V sources at the drains on outp) reads the PMOS source's
admittance at outp as 1.449 mS and 114.1 fF small-signal but 1.714 mS and 105.9 fF over
the swing: in the equation (its G1 and C1) that is +1.5 % of the +3.0 %. The pair's
fundamental current is 27.85 mS times its gate's (31.93 mS small-signal: the compression to
G = 1.152) at 0.05° against −0.78°; its share of the other +1.5 % is not split from the
pair's drain-side admittance here.

**Attempts** (both in the band bench of 267e3b3, which prints all three readings:
`signoff sim signoff/ferband.toml vco_bands --corner C --out build/signoff/r14_C` in the
worktree at 267e3b3, extracted layout; the transient frequencies equal the CI run's).
1. *Change*: each varactor at C_sw in the equation's inputs: the band transient keeps the
   varactor gates' waves, `core_ac.varactor_cv` reads each gate's C(v) at the point's vi
   and vp, `rcosc.swing_capacitance` gives C_sw over the measured wave, and `filter_at`
   adds C_sw − C_op from each gate to its control (`eq_sw_*`).
2. *Change*: attempt 1 and Gx in the form (`eq_*`, `rcosc.omega0` with the `gx` that
   `filter_at` reads).

| corner | band | vi | transient (MHz) | operating point (today) | attempt 1 | attempt 2 | Gx (µS) |
|---|---|---|---|---|---|---|---|
| tt | 0 | vlo | 1074.04 | −2.57 % | −2.24 | −2.28 | 1.5 |
| tt | 0 | vhi | 1219.74 | −0.12 | −2.03 | −2.08 | 2.1 |
| tt | 16 | vlo | 858.17 | −0.39 | −0.04 | −1.89 | 80.2 |
| tt | 16 | vhi | 940.14 | +2.98 | +1.35 | −0.80 | 98.6 |
| tt | 31 | vlo | 722.36 | +0.28 | +0.58 | −1.24 | 82.0 |
| tt | 31 | vhi | 775.85 | +3.91 | +2.51 | +0.32 | 102.0 |
| ss | 0 | vlo | 986.68 | −3.09 | −2.80 | −2.84 | 1.8 |
| ss | 0 | vhi | 1120.39 | −1.92 | −3.26 | −3.32 | 2.5 |
| ss | 16 | vlo | 784.29 | −0.78 | −0.45 | −3.16 | 116.3 |
| ss | 16 | vhi | 860.39 | +1.34 | +0.20 | −2.94 | 141.9 |
| ss | 31 | vlo | 659.15 | −0.36 | −0.06 | −3.13 | 135.7 |
| ss | 31 | vhi | 708.64 | +2.10 | +1.13 | −2.43 | 163.6 |
| ff | 0 | vlo | 1169.10 | −0.79 | −0.91 | −0.93 | 1.1 |
| ff | 0 | vhi | 1344.84 | +1.09 | −1.24 | −1.28 | 1.7 |
| ff | 16 | vlo | 952.02 | +0.36 | +0.31 | −1.16 | 64.6 |
| ff | 16 | vhi | 1054.56 | +3.37 | +1.36 | −0.39 | 82.2 |
| ff | 31 | vlo | 811.34 | +0.56 | +0.53 | −0.77 | 59.7 |
| ff | 31 | vhi | 879.33 | +4.08 | +2.34 | +0.70 | 79.4 |

Attempt 1 reads −2.24 to +2.51 % at tt, −3.26 to +1.13 at ss and −1.24 to +2.34 at ff:
the largest miss falls from 4.08 to 3.26 %, and band 31 at vhi comes down by 1.0 to 1.7
points, but band 0 at vhi moves down by 1.3 to 2.3 (tt −0.12 to −2.03, ss −1.92 to −3.26, ff +1.09
to −1.24): there the varactors' smear was hidden under cause (c). Attempt 2 reads −2.28 to
+0.32 % at tt (2 % missed at band 0 only), −3.32 to −2.43 at ss (missed at every point) and
−1.28 to +0.70 at ff (met everywhere): with (a) and (b) taken out, what is left is cause (c),
largest at ss. A third attempt, the PMOS sources' and the pair's admittances over the swing,
is not made: the pair's large-signal current depends on its gate and its drain together, so
it cannot be read port by port as the filter is, and the split above rests on one point.

**Kept.** Neither attempt: each moves some point further from the transient than today
(attempt 1 band 0 at vhi at each corner; attempt 2 five of the six points at ss and band 0
at vhi at tt and ff). The band bench and the equations are
as before 267e3b3; the figures above are from 267e3b3's bench. The cause is now run, not
inferred: at vhi a third of the miss is the varactors' smear, and the rest is the form's
missing Gx (bands 16 and 31) and the transistors' large signal (most at ss and band 0).
Pending as `r14_equation_vhi`.
