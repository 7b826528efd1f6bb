threshold error at ready after calibration, from a 10 kohm, 10 pF filtered threshold
.include ../spice/wef_bias.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_codedrive.spice

.param vdd=1.2
.param vcm={0.58*vdd}
* cal falls in the middle of a track phase, 100 cycles in
.param tcal=1616n
.csparam vdd_cs={vdd}
.csparam tcal_cs={tcal}

vdd vdd 0 {vdd}

* clock through a kit buffer, reset released before the first edge
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_buf rst rst_src vdd 0 sg13g2_buf_1
xclock vdd 0 clk rst clk1 clks trk trkb wef_clockgen

* calibration for 100 cycles; byp is high for the first 4 cycles after the reset, while the threshold gates sample
vcal cal_src 0 pwl(0 {vdd} {tcal} {vdd} {tcal+50p} 0)
xcal_buf cal cal_src vdd 0 sg13g2_buf_1
vbyp byp_src 0 pwl(0 {vdd} 65n {vdd} 65.05n 0)
xbyp_buf byp byp_src vdd 0 sg13g2_buf_1

* dark tia stand-in of 1 kohm, about its closed-loop output near 100 MHz
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp tiap 1k
rsn sn tian 1k
ctiap tiap 0 15f
ctian tian 0 15f

* threshold of +100 mV through 10 kohm and 10 pF on each pin
vthp_src thp 0 {vcm+50m}
vthn_src thn 0 {vcm-50m}
rthp thp vthp 10k
rthn thn vthn 10k
cthp vthp 0 10p
cthn vthn 0 10p

* codes 1 and 1 through the macro's own bit drivers
xhi one vdd 0 sg13g2_tiehi
xlo zero vdd 0 sg13g2_tielo
xcodes vdd 0 one zero zero zero zero zero one zero zero zero zero zero
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive
* bias, running
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias

xcore vdd 0 tiap tian vthp vthn trk trkb cal byp clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core

* macro output loads
xload_q q_load q vdd 0 sg13g2_inv_1
xload_qb qb_load qb vdd 0 sg13g2_inv_1

.control
save v(vthp) v(vthn) v(xcore.refp) v(xcore.refn) v(trk) v(cal)
let half = vdd_cs/2
let tstop = tcal_cs + 600n
tran 100p $&tstop

* sag of the pins during calibration
meas tran t_cal when v(cal)=$&half fall=1
let pins = v(vthp) - v(vthn)
meas tran pins_min min pins from=0 to=$&t_cal

* the sample is read 1 ns ahead of the trk edge, before the clock edge that ends track kicks it through trkb;
* ready rises RELEASE_CYCLES = 8 cycles (128 ns) after cal falls, as in rtl/wef_calctrl.sv
let refs = v(xcore.refp) - v(xcore.refn)
let t_ready = t_cal + 128n
meas tran t_end1 when v(trk)=$&half fall=1 td=$&t_ready
meas tran t_end2 when v(trk)=$&half fall=2 td=$&t_ready
meas tran t_end3 when v(trk)=$&half fall=3 td=$&t_ready
let t_read1 = t_end1 - 1n
let t_read2 = t_end2 - 1n
let t_read3 = t_end3 - 1n
meas tran ref1 find refs at=$&t_read1
meas tran ref2 find refs at=$&t_read2
meas tran ref3 find refs at=$&t_read3

* the first track end after 292 ns is the one nearest 300 ns, as they come every 16 ns
let t_late = t_cal + 292n
meas tran t_end_late when v(trk)=$&half fall=1 td=$&t_late
let t_read_late = t_end_late - 1n
meas tran ref_late find refs at=$&t_read_late

* figures, none printed if a measure failed
let sag_mv = 1e3*(0.1 - pins_min)
let error_mv = 1e3*max(max(abs(ref1 - 0.1), abs(ref2 - 0.1)), abs(ref3 - 0.1))
let error_late_mv = 1e3*abs(ref_late - 0.1)
print sag_mv error_mv error_late_mv
.endc
.end
