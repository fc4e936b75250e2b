* Buffer and divide-by-16 over the oscillator range
.include $ROOT/spice/div16.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=1e9
.param amp=0.15
.param cm=0.55
.param rsrc=250
.param csrc=400f
* source amplitude that leaves amp at the oscillator node
.param asrc={amp*sqrt(1+(6.2832*fin*rsrc*csrc)**2)}

* supplies, with ammeters
vdd vdd 0 {vdd}
vbufa vdd vddbuf 0
vdiva vdd vdddiv 0

* oscillator outputs, 250 ohm and 400 fF a side
vsp sp 0 sin({cm} {asrc} {fin} 0 0 0)
vsn sn 0 sin({cm} {asrc} {fin} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
csp inp 0 {csrc}
csn inn 0 {csrc}

xbuf vddbuf 0 inp inn clk_out clk_div vco_buf
xdiv vdddiv 0 clk_div fb div16
* The divider's start (docs/notes/040): its TSPC stages hold their state on nodes that no
* device holds at DC, and at slow MOS and -40 C their leakage is too small to pose the
* operating point. Each transient's operating point holds them in one state of the divider,
* its count at zero with every clock low (q low, qb high, n1 low, n2 precharged high, x3 low,
* x1 at n1, x2 low from the last evaluate), and releases them at its start.
.ic v(xdiv.xs1.qb)={vdd} v(xdiv.xs1.n1)=0 v(xdiv.xs1.n2)={vdd} v(xdiv.xs1.x1)=0 v(xdiv.xs1.x2)=0 v(xdiv.xs1.x3)=0
.ic v(xdiv.xs2.qb)={vdd} v(xdiv.xs2.n1)=0 v(xdiv.xs2.n2)={vdd} v(xdiv.xs2.x1)=0 v(xdiv.xs2.x2)=0 v(xdiv.xs2.x3)=0
.ic v(xdiv.xs3.qb)={vdd} v(xdiv.xs3.n1)=0 v(xdiv.xs3.n2)={vdd} v(xdiv.xs3.x1)=0 v(xdiv.xs3.x2)=0 v(xdiv.xs3.x3)=0
.ic v(xdiv.xs4.qb)={vdd} v(xdiv.xs4.n1)=0 v(xdiv.xs4.n2)={vdd} v(xdiv.xs4.x1)=0 v(xdiv.xs4.x2)=0 v(xdiv.xs4.x3)=0
.ic v(xdiv.d2)=0 v(xdiv.d4)=0 v(xdiv.d8)=0

* serializer clock input
xf0 q0 qn0 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf1 q1 qn1 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf2 q2 qn2 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf3 q3 qn3 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf4 q4 qn4 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf5 q5 qn5 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf6 q6 qn6 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
xf7 q7 qn7 clk_out vdd vdd vdd 0 sg13g2_dfrbp_1
cwire clk_out 0 50f

* detector input on fb
xpfd fbb fb vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap
* 1 GHz: frequency, duty and currents
alterparam fin=1e9
reset
tran 20p 72n
let vh = 0.5*v(vdd)[0]
meas tran tfb_1g0 trig v(fb) val=$&vh rise=2 targ v(fb) val=$&vh rise=4
let div_ok_1g0 = abs(tfb_1g0/32e-9 - 1) lt 0.005
echo "div_ok_1g0 = $&div_ok_1g0"
meas tran tr1_1g0 when v(clk_out)=$&vh rise=40
meas tran tr2_1g0 when v(clk_out)=$&vh rise=60
meas tran tf1_1g0 when v(clk_out)=$&vh fall=40
meas tran tf2_1g0 when v(clk_out)=$&vh fall=60
let tper = (tr2_1g0 - tr1_1g0)/20
let thi = (tf1_1g0 + tf2_1g0 - tr1_1g0 - tr2_1g0)/2
let duty = thi/tper
if duty lt 0
  let duty = duty + 1
end
let duty_pct = 100*duty
echo "duty_pct = $&duty_pct"
meas tran ibuf_1g0 avg i(vbufa) from=40n to=72n
meas tran idiv_1g0 avg i(vdiva) from=40n to=72n
let buf_ma = 1000*ibuf_1g0
let div_ma = 1000*idiv_1g0
echo "buf_ma = $&buf_ma"
echo "div_ma = $&div_ma"

* 0.5 GHz
alterparam fin=0.5e9
reset
tran 40p 144n
let vh = 0.5*v(vdd)[0]
meas tran tfb_0g5 trig v(fb) val=$&vh rise=2 targ v(fb) val=$&vh rise=4
let div_ok_0g5 = abs(tfb_0g5/64e-9 - 1) lt 0.005
echo "div_ok_0g5 = $&div_ok_0g5"

* 1.8 GHz
alterparam fin=1.8e9
reset
tran 11p 40n
let vh = 0.5*v(vdd)[0]
meas tran tfb_1g8 trig v(fb) val=$&vh rise=2 targ v(fb) val=$&vh rise=4
let div_ok_1g8 = abs(tfb_1g8*1.8e9/32 - 1) lt 0.005
echo "div_ok_1g8 = $&div_ok_1g8"
meas tran tr1_1g8 when v(clk_out)=$&vh rise=40
meas tran tr2_1g8 when v(clk_out)=$&vh rise=60
meas tran tf1_1g8 when v(clk_out)=$&vh fall=40
meas tran tf2_1g8 when v(clk_out)=$&vh fall=60
let tper = (tr2_1g8 - tr1_1g8)/20
let duty = (tf1_1g8 + tf2_1g8 - tr1_1g8 - tr2_1g8)/2/tper
if duty lt 0
  let duty = duty + 1
end
let duty_1g8_pct = 100*duty
echo "duty_1g8_pct = $&duty_1g8_pct"
.endc
.end
