trip point of the comparator core at +-100 mV threshold over the threshold common mode
.include ../spice/wef_bias.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_codedrive.spice

.param vdd=1.2
.param vid=0 vth=0 cm_shift=0
.param vcm={0.58*vdd}
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}

* clock through a kit buffer, reset released before the first edge
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_buf rst rst_src vdd 0 sg13g2_buf_1
xclock vdd 0 clk rst clk1 clks trk trkb wef_clockgen

* tia stand-in of 1 kohm at the tia common mode, about its closed-loop output near 100 MHz
vsp sp 0 {vcm+vid/2}
vsn sn 0 {vcm-vid/2}
rsp sp tiap 1k
rsn sn tian 1k
ctiap tiap 0 15f
ctian tian 0 15f

* threshold through 10 kohm each, about its own common mode
vthp_src thp 0 {vcm+cm_shift+vth/2}
vthn_src thn 0 {vcm+cm_shift-vth/2}
rthp thp vthp 10k
rthn thn vthn 10k

* codes 1 and 1 through the macro's own bit drivers, cal low
xhi one vdd 0 sg13g2_tiehi
xlo zero vdd 0 sg13g2_tielo
xcodes vdd 0 one zero zero zero zero zero one zero zero zero zero zero
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive
* bias, running
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias

xcore vdd 0 tiap tian vthp vthn trk trkb zero zero clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core

* macro output loads
xload_q q_load q vdd 0 sg13g2_inv_1
xload_qb qb_load qb vdd 0 sg13g2_inv_1

.control
save v(q)
let half = vdd_cs/2

* cases: reference, then +100 mV and -100 mV at each common mode
* negative values go in parentheses, since compose reads "50m -50m" as a difference
compose shifts values 0 50m (-50m) 50m (-50m)
compose thresholds values 0 100m 100m (-100m) (-100m)

* results live in the constant plot, since each tran makes a new one
let trips = vector(5)
let errors = vector(5)
let trip0_mv = 0
let err_pos_high_mv = 0
let err_pos_low_mv = 0
let err_neg_high_mv = 0
let err_neg_low_mv = 0
let error_mv = 0
let window_ok = 1
let case = 0
let shift = 0
let threshold = 0
let low_decided = 0
let high_decided = 0
let low = 0
let high = 0
let middle = 0
let step = 0

while case < 5
  let shift = shifts[case]
  let threshold = thresholds[case]
  alterparam cm_shift = $&shift
  alterparam vth = $&threshold

  * bisection to 0.04 mV, three decisions at a fixed input
  * each end of the last bracket must have been decided at least once, since an end never
  * decided means the trip point lies outside the window
  let low = threshold - 40m
  let high = threshold + 40m
  let low_decided = 0
  let high_decided = 0
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alterparam vid = $&middle
    reset
    tran 50p 46n
    meas tran q_last find v(q) at=45n
    if q_last gt half
      let high = middle
      let high_decided = 1
    else
      let low = middle
      let low_decided = 1
    end
    let step = step + 1
  end
  if low_decided*high_decided lt 0.5
    let window_ok = 0
  end
  let trips[case] = (low + high)/2
  let case = case + 1
end

* errors against the shift of the reference trip point
let errors = 1e3*(trips - trips[0] - thresholds)
let trip0_mv = 1e3*trips[0]
let err_pos_high_mv = errors[1]
let err_pos_low_mv = errors[2]
let err_neg_high_mv = errors[3]
let err_neg_low_mv = errors[4]
let error_mv = vecmax(abs(errors))

if window_ok
  print trip0_mv
  print err_pos_high_mv
  print err_pos_low_mv
  print err_neg_high_mv
  print err_neg_low_mv
  print error_mv
else
  echo "error: no trip point inside the search window"
end
.endc
.end
