kickback of the comparator core at the tia output and at the hold nodes at the end of track
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_codedrive.spice

.param vdd=1.2
.param vcm={0.58*vdd}
.csparam vdd_cs={vdd}
.csparam vcm_cs={vcm}

vdd vdd 0 {vdd}

* shared clock generator
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
xlow zero vdd 0 sg13g2_tielo
xhigh one vdd 0 sg13g2_tiehi
xclock vdd 0 clk zero clk1 clks trk trkb wef_clockgen

* power-down and the Rf bypass released at 1 ns through a kit buffer: the bench starts from the
* pd-high operating point, as the wake bench does, since with pd low the operating point of the
* two channels did not converge at ss_cold; the kick is read after 400 ns, once bias and TIA settle
vpd pd_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xpd_buf pd pd_src vdd 0 sg13g2_buf_4

* threshold through 10 kohm, its sign sets the previous decision
vthp_src thp 0 {vcm}
vthn_src thn 0 {vcm}
rthp thp vthp 10k
rthn thn vthn 10k

* active channel, dark photodiodes
xbias_a vdd 0 pd ibias_a vocm_a ok_a icmp_a wef_bias
xtia_a vdd 0 iinp_a iinn_a tiap_a tian_a vocm_a ibias_a pd pd wef_tia
ipd_ap iinp_a 0 0.1u
ipd_an iinn_a 0 0.1u
cpd_ap iinp_a 0 2p
cpd_an iinn_a 0 2p
* codes 1 and 1 through each core's own bit drivers
xcodes_a vdd 0 one zero zero zero zero zero one zero zero zero zero zero
+ dp0_a dp1_a dp2_a dp3_a dp4_a dp5_a dn0_a dn1_a dn2_a dn3_a dn4_a dn5_a wef_codedrive
xcore_a vdd 0 tiap_a tian_a vthp vthn trk trkb zero pd clk1 clks icmp_a
+ dp0_a dp1_a dp2_a dp3_a dp4_a dp5_a dn0_a dn1_a dn2_a dn3_a dn4_a dn5_a q_a qb_a wef_core
xload_qa q_load_a q_a vdd 0 sg13g2_inv_1
xload_qba qb_load_a qb_a vdd 0 sg13g2_inv_1

* idle copy, switches track but the comparator never fires
xbias_i vdd 0 pd ibias_i vocm_i ok_i icmp_i wef_bias
xtia_i vdd 0 iinp_i iinn_i tiap_i tian_i vocm_i ibias_i pd pd wef_tia
ipd_ip iinp_i 0 0.1u
ipd_in iinn_i 0 0.1u
cpd_ip iinp_i 0 2p
cpd_in iinn_i 0 2p
xcodes_i vdd 0 one zero zero zero zero zero one zero zero zero zero zero
+ dp0_i dp1_i dp2_i dp3_i dp4_i dp5_i dn0_i dn1_i dn2_i dn3_i dn4_i dn5_i wef_codedrive
xcore_i vdd 0 tiap_i tian_i vthp vthn trk trkb zero pd zero zero icmp_i
+ dp0_i dp1_i dp2_i dp3_i dp4_i dp5_i dn0_i dn1_i dn2_i dn3_i dn4_i dn5_i q_i qb_i wef_core
xload_qi q_load_i q_i vdd 0 sg13g2_inv_1
xload_qbi qb_load_i qb_i vdd 0 sg13g2_inv_1

.control
save v(tiap_a) v(tian_a) v(tiap_i) v(tian_i) v(xcore_a.inp) v(xcore_a.inn) v(xcore_i.inp) v(xcore_i.inn) v(trk) v(q_a)
let half = vdd_cs/2
let vp = vcm_cs + 10m
let vn = vcm_cs - 10m
let kick_low = 0
let kick_high = 0
let hold_low = 0
let hold_high = 0
let decision_low = 0
let decision_high = 0

* previous decision q = 0, threshold 20 mV above the input
alter vthp_src dc = $&vp
alter vthn_src dc = $&vn
tran 50p 420n
let disturbance = (v(tiap_a) - v(tian_a)) - (v(tiap_i) - v(tian_i))
meas tran t_end when v(trk)=$&half fall=1 td=400n
meas tran kick_before_low find disturbance at=$&t_end
let kick_low = kick_before_low
let held = (v(xcore_a.inp) - v(xcore_a.inn)) - (v(xcore_i.inp) - v(xcore_i.inn))
meas tran hold_before_low find held at=$&t_end
let hold_low = hold_before_low
meas tran q_low find v(q_a) at=$&t_end
let decision_low = q_low

* previous decision q = 1, threshold 20 mV below the input
alter vthp_src dc = $&vn
alter vthn_src dc = $&vp
tran 50p 420n
let disturbance = (v(tiap_a) - v(tian_a)) - (v(tiap_i) - v(tian_i))
meas tran t_end when v(trk)=$&half fall=1 td=400n
meas tran kick_before_high find disturbance at=$&t_end
let kick_high = kick_before_high
let held = (v(xcore_a.inp) - v(xcore_a.inn)) - (v(xcore_i.inp) - v(xcore_i.inn))
meas tran hold_before_high find held at=$&t_end
let hold_high = hold_before_high
meas tran q_high find v(q_a) at=$&t_end
let decision_high = q_high

* the larger kick of the tia output and the hold nodes, after either decision
let kicks = vector(4)
let kicks[0] = abs(kick_low)
let kicks[1] = abs(kick_high)
let kicks[2] = abs(hold_low)
let kicks[3] = abs(hold_high)
let diff_mv = 1e3*vecmax(kicks)
let tia_dep = abs(kick_high - kick_low)/2
let hold_dep = abs(hold_high - hold_low)/2
let kick_dep_mv = 1e3*((tia_dep gt hold_dep)*tia_dep + (tia_dep le hold_dep)*hold_dep)
let kick_low_mv = kick_low*1e3
let kick_high_mv = kick_high*1e3
let hold_low_mv = hold_low*1e3
let hold_high_mv = hold_high*1e3
print decision_low
print decision_high
print kick_low_mv
print kick_high_mv
print hold_low_mv
print hold_high_mv
print diff_mv
print kick_dep_mv
.endc
.end
