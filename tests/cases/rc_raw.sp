* RC network for raw-file reader tests
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
rload vdd out 10k
.control
set num_threads=1
tran 50p 20n
set filetype=binary
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
quit
.endc
.end
