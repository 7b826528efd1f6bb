decision time of the comparator core at 1 mV past its own trip point
.include ../spice/wef_bias.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_codedrive.spice

.param vdd=1.2
.param vid_pre=0 vid_fin=0
.param vcm={0.58*vdd}
.csparam vdd_cs={vdd}
.csparam vcm_cs={vcm}

vdd vdd 0 {vdd}

* clock through a kit buffer, reset released before the first edge
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_buf rst rst_src vdd 0 sg13g2_buf_1
xclock vdd 0 clk rst clk1 clks trk trkb wef_clockgen

* tia stand-in of 1 kohm, about the closed-loop output of the tia near 100 MHz;
* the input steps while the previous decision runs
vsp sp 0 pwl(0 {vcm+vid_pre/2} 23n {vcm+vid_pre/2} 23.1n {vcm+vid_fin/2})
vsn sn 0 pwl(0 {vcm-vid_pre/2} 23n {vcm-vid_pre/2} 23.1n {vcm-vid_fin/2})
rsp sp tiap 1k
rsn sn tian 1k
ctiap tiap 0 15f
ctian tian 0 15f

* threshold at zero through 10 kohm and 10 pF on each pin, the filtered source of the threshold rows;
* without the capacitors the threshold hold nodes keep part of the last decision's kick
vth th 0 {vcm}
rthp th vthp 10k
rthn th vthn 10k
cthp vthp 0 10p
cthn vthn 0 10p

* codes 1 and 1 through the macro's own bit drivers, cal low
xhi one vdd 0 sg13g2_tiehi
xlo zero vdd 0 sg13g2_tielo
xcodes vdd 0 one zero zero zero zero zero one zero zero zero zero zero
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive
* bias, running
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias

xcore vdd 0 tiap tian vthp vthn trk trkb zero zero clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core

* macro output loads: each pin with 5 fF, and q into the logic's input buffer
cq q 0 5f
cqb qb 0 5f
xload_q q_logic q vdd 0 sg13g2_buf_1

.control
save v(q) v(clk1) v(clk)
let half = vdd_cs/2

* results live in the constant plot, since each tran makes a new one
let trip_point = 0
let above = 0
let below = 0
let far_above = 0
let far_below = 0
let rise_delay = 0
let rise_total = 0
let fall_delay = 0
let fall_total = 0

* trip point by bisection, three decisions at a fixed input
let low = -0.02
let high = 0.02
let step = 0
while step < 10
  let middle = (low + high)/2
  alterparam vid_pre = $&middle
  alterparam vid_fin = $&middle
  reset
  tran 50p 46n
  meas tran q_last find v(q) at=45n
  if q_last gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip_point = (low + high)/2
let above = trip_point + 1m
let below = trip_point - 1m
let far_above = trip_point + 2m
let far_below = trip_point - 2m

* q rising, 1 mV above the trip point after a decision below it
alterparam vid_pre = $&far_below
alterparam vid_fin = $&above
reset
tran 20p 46n
meas tran rise_time trig v(clk1) val=$&half td=37n rise=1 targ v(q) val=$&half td=37n rise=1
meas tran rise_latency trig v(clk) val=$&half td=37n rise=1 targ v(q) val=$&half td=37n rise=1
let rise_delay = rise_time
let rise_total = rise_latency

* q falling, 1 mV below the trip point after a decision above it
alterparam vid_pre = $&far_above
alterparam vid_fin = $&below
reset
tran 20p 46n
meas tran fall_time trig v(clk1) val=$&half td=37n rise=1 targ v(q) val=$&half td=37n fall=1
meas tran fall_latency trig v(clk) val=$&half td=37n rise=1 targ v(q) val=$&half td=37n fall=1
let fall_delay = fall_time
let fall_total = fall_latency

let trip_mv = trip_point*1e3
let time_ns = 1e9*((rise_delay gt fall_delay)*rise_delay + (rise_delay le fall_delay)*fall_delay)
let latency_ns = 1e9*((rise_total gt fall_total)*rise_total + (rise_total le fall_total)*fall_total)
print trip_mv
print time_ns
print latency_ns
.endc
.end
