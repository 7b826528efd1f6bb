wef_tia loop gain, differential and common mode
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.param vdd=1.2

vsup vdd 0 {vdd}

* Both loops close inside the cell, so each is measured with two current injections in separate copies.
* With z the two-port impedances between the driven node (inputs, or vcs for common mode) and the outputs,
* T = z12 (z12 - z21) / (z11 z22 - z12^2) is the return ratio of a break in series with the feedback network.

* differential injection at the inputs
xba vdd 0 0 iba vocma oka icmpa wef_bias
xta vdd 0 ina_p ina_n outa_p outa_n vocma iba 0 0 wef_tia
ipda_p ina_p 0 dc 0.1u ac 1
ipda_n ina_n 0 dc 0.1u ac 1 180
cpda_p ina_p 0 2p
cpda_n ina_n 0 2p
cla_p outa_p 0 25f
cla_n outa_n 0 25f

* differential injection at the outputs
xbb vdd 0 0 ibb vocmb okb icmpb wef_bias
xtb vdd 0 inb_p inb_n outb_p outb_n vocmb ibb 0 0 wef_tia
ipdb_p inb_p 0 0.1u
ipdb_n inb_n 0 0.1u
cpdb_p inb_p 0 2p
cpdb_n inb_n 0 2p
clb_p outb_p 0 25f
clb_n outb_n 0 25f
iinjb_p outb_p 0 dc 0 ac 1
iinjb_n outb_n 0 dc 0 ac 1 180

* common-mode injection at the outputs
xbc vdd 0 0 ibc vocmc okc icmpc wef_bias
xtc vdd 0 inc_p inc_n outc_p outc_n vocmc ibc 0 0 wef_tia
ipdc_p inc_p 0 0.1u
ipdc_n inc_n 0 0.1u
cpdc_p inc_p 0 2p
cpdc_n inc_n 0 2p
clc_p outc_p 0 25f
clc_n outc_n 0 25f
iinjc_p outc_p 0 dc 0 ac 0.5
iinjc_n outc_n 0 dc 0 ac 0.5

* injection at the cmfb sense node
xbd vdd 0 0 ibd vocmd okd icmpd wef_bias
xtd vdd 0 ind_p ind_n outd_p outd_n vocmd ibd 0 0 wef_tia
ipdd_p ind_p 0 0.1u
ipdd_n ind_n 0 0.1u
cpdd_p ind_p 0 2p
cpdd_n ind_n 0 2p
cld_p outd_p 0 25f
cld_n outd_n 0 25f
iinjd xtd.vcs 0 dc 0 ac 1

* start the operating point away from the stable state with every output at 0 v
.nodeset v(ina_p)={0.58*vdd-0.01} v(ina_n)={0.58*vdd-0.01} v(outa_p)={0.58*vdd} v(outa_n)={0.58*vdd} v(xta.x1)={vdd-0.6} v(xta.x2)={vdd-0.6} v(xta.tail)=0.3
+ v(xta.xcm)={vdd-0.6} v(xta.vcmfb)={vdd-0.6} v(xta.vcs)={0.58*vdd} v(xta.ctail)={0.58*vdd-0.35}
.nodeset v(inb_p)={0.58*vdd-0.01} v(inb_n)={0.58*vdd-0.01} v(outb_p)={0.58*vdd} v(outb_n)={0.58*vdd} v(xtb.x1)={vdd-0.6} v(xtb.x2)={vdd-0.6} v(xtb.tail)=0.3
+ v(xtb.xcm)={vdd-0.6} v(xtb.vcmfb)={vdd-0.6} v(xtb.vcs)={0.58*vdd} v(xtb.ctail)={0.58*vdd-0.35}
.nodeset v(inc_p)={0.58*vdd-0.01} v(inc_n)={0.58*vdd-0.01} v(outc_p)={0.58*vdd} v(outc_n)={0.58*vdd} v(xtc.x1)={vdd-0.6} v(xtc.x2)={vdd-0.6} v(xtc.tail)=0.3
+ v(xtc.xcm)={vdd-0.6} v(xtc.vcmfb)={vdd-0.6} v(xtc.vcs)={0.58*vdd} v(xtc.ctail)={0.58*vdd-0.35}
.nodeset v(ind_p)={0.58*vdd-0.01} v(ind_n)={0.58*vdd-0.01} v(outd_p)={0.58*vdd} v(outd_n)={0.58*vdd} v(xtd.x1)={vdd-0.6} v(xtd.x2)={vdd-0.6} v(xtd.tail)=0.3
+ v(xtd.xcm)={vdd-0.6} v(xtd.vcmfb)={vdd-0.6} v(xtd.vcs)={0.58*vdd} v(xtd.ctail)={0.58*vdd-0.35}

.option itl1=1000

.save v(ina_p) v(ina_n) v(outa_p) v(outa_n) v(inb_p) v(inb_n) v(outb_p) v(outb_n)
.save v(outc_p) v(outc_n) v(xtc.vcs) v(outd_p) v(outd_n) v(xtd.vcs)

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
let y11 = v(xtd.vcs)
let y21 = (v(outd_p) + v(outd_n)) / 2
let y12 = v(xtc.vcs)
let y22 = (v(outc_p) + v(outc_n)) / 2
let tcm = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
meas ac cm_ugf when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph when tcm_db=0 fall=1

* closed-loop transimpedance, 2 a of differential current
let ztia = mag(z21) / 2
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
.endc
.end
