* RC delay measurements for log parser tests
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
rload vdd out 10k
.tran 50p 20n
.meas tran tpd trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.meas tran tnever trig v(in) val=0.6 rise=1 targ v(out) val=5 rise=1
.control
set num_threads=1
run
meas tran tfall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1
meas tran tmiss trig v(in) val=0.6 rise=1 targ v(out) val=9 rise=1
let d = tfall * 1e12
echo "tfall_ps = $&d"
quit
.endc
.end
