wef_tia start-up from its dead state, with the bias from its power-down state
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.include ../spice/wef_trackhold.spice
.include drivers.spice

.param vdd=1.2 istray=0
.param trel=20n idark=0.1u
* byp falls on the sixth cycle after the internal reset releases: two in the reset synchronizer and the
* four settle cycles with rf bypassed, the latest that the clock phase allows
.param tbyp=96n
.csparam vdd_cs={vdd}

vsup vdd 0 {vdd}
xpd vdd 0 pd bench_pd

* internal reset and rf bypass as the macro makes them
xbias vdd 0 pd ibias vocm bias_ok icmp wef_bias
xrst rst pd bias_ok vdd 0 sg13g2_nand2b_1
edelay rst_in 0 rst 0 1
tdelay rst_in 0 rst_late 0 z0=1k td={tbyp}
rdelay rst_late 0 1k
xbyp byp rst_late vdd 0 sg13g2_buf_1
cw_byp byp 0 10f

xtia vdd 0 iinp iinn tiap tian vocm ibias rst byp wef_tia

* photodiodes, dark, with the stray light on iinp
ipdp iinp 0 {idark + istray}
ipdn iinn 0 {idark}
cpdp iinp 0 2p
cpdn iinn 0 2p

* track-and-hold in track, its heaviest load
vth vth 0 {0.58*vdd}
xhold vdd 0 tiap tian vth vth vdd 0 0 0 holdp holdn refp refn wef_trackhold

* every node of the tia held at 0 V through the operating point, so the run starts in the dead state
.ic v(iinp)=0 v(iinn)=0 v(tiap)=0 v(tian)=0
.ic v(xtia.pdb)=0 v(xtia.bypb)=0 v(xtia.x1)=0 v(xtia.x2)=0 v(xtia.xcm)=0
.ic v(xtia.tail)=0 v(xtia.tmid)=0 v(xtia.tsw)=0 v(xtia.snp)=0 v(xtia.snn)=0 v(xtia.zp)=0 v(xtia.zn)=0
.ic v(xtia.vcs)=0 v(xtia.ctail)=0 v(xtia.cref)=0 v(xtia.vcmfb)=0 v(xtia.st)=0

.save v(tiap) v(tian) v(pd) v(rst) v(byp)

.control
tran 0.2n 1.2u

* settled once both outputs stay within 2 mV of their values at the end of the run
let p_end = v(tiap)[length(time) - 1]
let n_end = v(tian)[length(time) - 1]
let p_out = time * (abs(v(tiap) - p_end) gt 2m)
let n_out = time * (abs(v(tian) - n_end) gt 2m)
let half = vdd_cs / 2
meas tran t_pd when v(pd)=half fall=1
meas tran t_rst when v(rst)=half fall=1
meas tran t_byp when v(byp)=half fall=1
let p_last = vecmax(p_out)
let n_last = vecmax(n_out)
let last_out = (p_last gt n_last) * p_last + (p_last le n_last) * n_last
let settle_ns = (last_out - t_pd) / 1n
let reset_ns = (t_rst - t_pd) / 1n
let bypass_ns = (t_byp - t_pd) / 1n
let tiap_end = p_end
let tian_end = n_end
print reset_ns bypass_ns tiap_end tian_end settle_ns
.endc
.end
