* Behavioural oscillator and divide-by-16 (bench only)

* f = f0 + kp (vp - vp0) + ki (vi - vi0), fitted at one corner by the oscillator runs.
* The node ph holds the phase deviation from f0 in oscillator cycles, so it stays small and
* the simulator's relative tolerance does not eat the phase. Its only DC path is rph, so the
* deviation is zero at the operating point (time = 0) and integrates from the first step on.
* fb rises each time the divided phase passes a whole cycle and is held low until tstart, as
* a divider held in reset; tstart must fall in a low half of the divided cycle.
.subckt vco_div16_behav vdd vss vp vi fb f0=960e6 kp=90e6 ki=280e6 vp0=0.6 vi0=0.6 rise=40e-12 tstart=0
bdev vss ph i = (time > 0 ? 1 : 0) * ({kp} * (v(vp) - {vp0}) + {ki} * (v(vi) - {vi0}))
cph ph vss 1
rph ph vss 1e12

* divider output: a tanh edge of 40 ps rise (about 90 ps from 10 to 90 %, near the last
* TSPC stage's own) through a source resistance
bfb fbi vss v = (time > {tstart} ? 1 : 0) * v(vdd, vss) / 2 * (1 + tanh(sin(2 * 3.14159265358979 * ({f0} * time + v(ph)) / 16) * 16 / (2 * 3.14159265358979 * {f0} * {rise})))
rfb fbi fb 200
.ends vco_div16_behav
