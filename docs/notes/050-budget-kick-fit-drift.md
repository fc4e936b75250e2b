# Budget: the kicks' phase shifts read the oscillator's drift

**Failure.** The budget's first kick run (48 kicks of 4 fC at band 6, tt, extracted core,
working tree on 7380932, 10 cycles between kicks) fitted every zero crossing of
v(outp) − v(outn) to one line, t0 + m·T/2, plus a step at each kick. The fit left 1.82 ps
rms, and the differential ISF at out read between −12.4 and +5.3 rad/pC, with a mean of
about −8 rad/pC. A differential ISF is odd over the half cycle, so its mean must be near
zero. The ISF's ratio and angle (2.64, 101°) made no sense against R30's 2.39 and 42°.

**Cause.** The running core's period is not constant over the run. It read 1041.4 ps over
20 to 40 ns and 1043.2 ps over 60 to 80 ns, and it wandered by about 0.5 ps between later
windows. Over ten cycles, 0.5 ps a period is 5 ps, the size of a kick's shift. One line
through the whole run took the drift as shifts. The first cycles after the operating
point also have crossings 11 ps apart while the oscillation builds up, which stopped the
first attempt with "crossings missing or spurious".

**Fix.** The budget now runs the core twice, alike except for the kicks: the unkicked run's
sources are the same PWLs scaled to zero, so both runs take the same time points. The fit
uses the difference of the two runs' crossings, one for one, which cancels whatever drifts
in both (`budget/isf.py`, `kick_shifts`). Crossings before 20 ns (half the warm-up) and
within 3 cycles after each kick are left out, with 6 + 1/n cycles between kicks. On the
model bench's run at tt (extracted core) the fit leaves 21.5 fs rms over 339 crossings
(ss 22.5 fs, ff 16.3 fs). The differential ISF's mean is now under 0.5 % of its first
harmonic, and g against out reads 3.09 times, −41.4° (ss 2.89 times, −44.6°). The second
run costs 160 s (35,649 points), and the budget's simulations take 354 s at tt and 340 s
at ss. A test with a frequency drift in both runs (`tests/test_budget_isf.py`) recovers
six shifts within 0.05 ps, in both orders.

The angle's sign is the other point to watch. The time-domain first harmonic of g's ISF
leads out's by 45° on R30's linear filter. `ratio_and_angle` returns how far g's ISF peaks
after out's, −45°, which is the angle of the half circuit's left eigenvector that R30
quotes.

## Results

The model bench after `make netlist layout` (extracted core, the other blocks schematic),
the budget at the 60 MHz reference's band; tt and ss on the working tree on 7380932 holding
the budget of 13a5316, ff on 13a5316:

| figure | tt (band 6, codes 3/5) | ss (band 0, codes 3/4) | ff (band 16, codes 4/9) |
|---|---|---|---|
| `rj_ps` (estimate) | 3.2118 | 3.4403 | 2.9054 |
| oscillator at out, white / flicker (ps) | 2.372 / 0.006 | 2.581 / 0.136 | 2.151 / 0.087 |
| oscillator at g, white / flicker (ps) | 1.951 / 0.011 | 1.958 / 0.013 | 1.831 / 0.008 |
| integral pump / proportional pump (ps) | 0.582 / 0.373 | 0.693 / 0.461 | 0.462 / 0.296 |
| R_P and vref (ps) | 0.636 | 0.793 | 0.395 |
| pb (ps) | 0.022 | 0.041 | 0.004 |
| L(f) total at 10 kHz / 100 kHz / 1 MHz / 10 MHz (dBc/Hz) | −107.2 / −107.9 / −102.3 / −118.5 | −105.1 / −106.8 / −102.5 / −117.6 | −109.1 / −109.4 / −104.0 / −118.3 |
| the oscillator open loop at 1 MHz (dBc/Hz) | −99.2 | −98.4 | −99.1 |
| `k_pb_mhz_per_v` (through the ISF) | −291.1 | −663.2 | −53.9 |
| `budget_run_s` | 354 | 340 | 359 |

Runs: `signoff sim signoff/ferband.toml model --corner C --out build/signoff/budget_model_C`
(`bench_run_s` 1,486, 825 and 1,587 s at tt, ss and ff, each run beside another model bench
run; the budget is inside it).
