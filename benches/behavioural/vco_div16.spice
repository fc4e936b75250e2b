* Behavioural oscillator and divide-by-16 (bench only)

* f = f0 + kp (vp - vp0) + ki (vi - vi0). The node ph holds the phase
* deviation from f0 in oscillator cycles, so it stays small and the
* simulator's relative tolerance does not eat the phase.
* The divider output stays low until tstart (a quiet divider while the pumps are off).
.subckt vco_div16_behav vdd vss vp vi fb clk_out f0=960e6 kp=100e6 ki=125e6 vp0=0.6 vi0=0.6 rise=40e-12 tstart=0
bdev vss ph i = {kp} * (v(vp) - {vp0}) + {ki} * (v(vi) - {vi0})
cph ph vss 1
rph ph vss 1e12

* outputs with finite edges, through a source impedance
bfb fbi vss v = (time > {tstart} ? 1 : 0) * v(vdd, vss) / 2 * (1 + tanh(sin(2 * 3.14159265358979 * ({f0} * time + v(ph)) / 16) * 16 / (2 * 3.14159265358979 * {f0} * {rise})))
rfb fbi fb 200
bclk clki vss v = v(vdd, vss) / 2 * (1 + tanh(sin(2 * 3.14159265358979 * ({f0} * time + v(ph))) / (2 * 3.14159265358979 * {f0} * {rise})))
rclk clki clk_out 200
.ends vco_div16_behav
