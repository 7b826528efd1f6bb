wef_tia loop gain, differential and common mode, with the track-and-hold as load
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.include ../spice/wef_trackhold.spice
.param vdd=1.2

vsup vdd 0 {vdd}
vth vth 0 {0.58*vdd}

* one channel: bias, TIA, 2 pF photodiodes and the track-and-hold held in track
.subckt loop_channel vdd vth in_p in_n out_p out_n hold_p hold_n
xbias vdd 0 0 ibias vocm ok icmp wef_bias
xtia vdd 0 in_p in_n out_p out_n vocm ibias 0 0 wef_tia
cpd_p in_p 0 2p
cpd_n in_n 0 2p
xhold vdd 0 out_p out_n vth vth vdd 0 0 0 hold_p hold_n ref_p ref_n wef_trackhold
.ends

* Both loops close inside the cell, so each is measured with two current injections in separate copies.
* With z the two-port impedances between the driven node (inputs, or vcs for common mode) and the outputs,
* T = z12 (z12 - z21) / (z11 z22 - z12^2) is the return ratio of a break in series with the feedback network.

* differential injection at the inputs
xa vdd vth ina_p ina_n outa_p outa_n holda_p holda_n loop_channel
ipda_p ina_p 0 dc 0.1u ac 1
ipda_n ina_n 0 dc 0.1u ac 1 180

* differential injection at the outputs
xb vdd vth inb_p inb_n outb_p outb_n holdb_p holdb_n loop_channel
ipdb_p inb_p 0 0.1u
ipdb_n inb_n 0 0.1u
iinjb_p outb_p 0 dc 0 ac 1
iinjb_n outb_n 0 dc 0 ac 1 180

* common-mode injection at the outputs
xc vdd vth inc_p inc_n outc_p outc_n holdc_p holdc_n loop_channel
ipdc_p inc_p 0 0.1u
ipdc_n inc_n 0 0.1u
iinjc_p outc_p 0 dc 0 ac 0.5
iinjc_n outc_n 0 dc 0 ac 0.5

* injection at the cmfb sense node
xd vdd vth ind_p ind_n outd_p outd_n holdd_p holdd_n loop_channel
ipdd_p ind_p 0 0.1u
ipdd_n ind_n 0 0.1u
iinjd xd.xtia.vcs 0 dc 0 ac 1

* Hold-node step: 3 fC in 50 ps onto each hold capacitor, of opposite signs, moves the difference
* by about 20 mV, near what a decision leaves on 300 fF. The rest after the 4 ns track phase is read.
xe vdd vth ine_p ine_n oute_p oute_n holde_p holde_n loop_channel
ipde_p ine_p 0 0.1u
ipde_n ine_n 0 0.1u
ikick_p 0 holde_p pulse(0 60u 20n 10p 10p 40p 1)
ikick_n holde_n 0 pulse(0 60u 20n 10p 10p 40p 1)

.option itl1=1000

.save v(ina_p) v(ina_n) v(outa_p) v(outa_n) v(holda_p) v(holda_n) v(inb_p) v(inb_n) v(outb_p) v(outb_n)
.save v(outc_p) v(outc_n) v(xc.xtia.vcs) v(outd_p) v(outd_n) v(xd.xtia.vcs) v(holde_p) v(holde_n)

.control
ac dec 40 1k 10g

* differential loop
let z11 = v(ina_p) - v(ina_n)
let z21 = v(outa_p) - v(outa_n)
let z12 = v(inb_p) - v(inb_n)
let z22 = v(outb_p) - v(outb_n)
let tdm = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
let tdm_db = db(tdm)
let tdm_ph = cph(tdm) * 180 / pi
meas ac dm_ugf when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph when tdm_db=0 fall=1

* common-mode loop
let y11 = v(xd.xtia.vcs)
let y21 = (v(outd_p) + v(outd_n)) / 2
let y12 = v(xc.xtia.vcs)
let y22 = (v(outc_p) + v(outc_n)) / 2
let tcm = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac cm_ugf when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph when tcm_db=0 fall=1

* closed-loop transimpedance at the hold capacitors, 2 a of differential current
let ztia = mag(v(holda_p) - v(holda_n)) / 2
let ztia_low = ztia[0]
let ztia_3db = ztia / ztia_low
meas ac bw when ztia_3db=0.7071 fall=last

let dm_pm_deg = 180 + dm_ph
let cm_pm_deg = 180 + cm_ph
let dm_ugf_mhz = dm_ugf / 1e6
let cm_ugf_mhz = cm_ugf / 1e6
let bw_mhz = bw / 1e6
let rt_kohm = ztia_low / 1e3
print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz bw_mhz rt_kohm

tran 10p 120n
let hold_diff = v(holde_p) - v(holde_n)
meas tran hold_before find hold_diff at=19.9n
meas tran hold_kick find hold_diff at=20.1n
meas tran hold_track find hold_diff at=24.05n
let hold_step_mv = (hold_kick - hold_before) * 1e3
let hold_left_pct = 100 * abs(hold_track - hold_before) / abs(hold_kick - hold_before)
print hold_step_mv hold_left_pct
.endc
.end
