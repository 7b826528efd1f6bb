wef_bias start-up from power-down release and from a supply ramp, timed at its ibias and icmp pins
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.param vdd=1.2
.csparam vdd_cs={vdd}

* icmp load as the extracted core puts it: the tail diode, its cmim capacitor, the gates of the two
* 160 um tail sources and the wire to vss. The sources' drains sit on vss, where their gate capacitance
* is largest, since in the core they hang on clk1 switches that are off until the clock runs.
.subckt icmp_load icmp vss
xtail_bias icmp icmp vss vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcap_icmp icmp vss cap_cmim w=6u l=6u
xsrc_in vss icmp vss vss sg13_lv_nmos w=160u l=0.5u ng=16 as=28.9p ad=27.2p ps=198u pd=188u
xsrc_ref vss icmp vss vss sg13_lv_nmos w=160u l=0.5u ng=16 as=28.9p ad=27.2p ps=198u pd=188u
cw_icmp icmp vss 50f
.ends

* release: pd falls at 200 ns with the supply up
vsup_r vdd_r 0 {vdd}
vpd_r pd_r 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xbias_r vdd_r 0 pd_r ib_r vocm_r ok_r icmp_r wef_bias
xrst_r rst_r pd_r ok_r vdd_r 0 sg13g2_nand2b_1
vib_r ib_r ib_tia_r 0
xtia_r vdd_r 0 inp_r inn_r outp_r outn_r vocm_r ib_tia_r rst_r rst_r wef_tia
xinv_r okb_r ok_r vdd_r 0 sg13g2_inv_1
vicmp_r icmp_r icmp_core_r 0
xload_r icmp_core_r 0 icmp_load
ipdp_r inp_r 0 0.1u
ipdn_r inn_r 0 0.1u
cpdp_r inp_r 0 2p
cpdn_r inn_r 0 2p

* ramp: the supply rises from 0 to vdd in 1 us with pd low, reaching 90% at 900 ns
vsup_s vdd_s 0 pwl(0 0 1u {vdd})
xbias_s vdd_s 0 0 ib_s vocm_s ok_s icmp_s wef_bias
xrst_s rst_s 0 ok_s vdd_s 0 sg13g2_nand2b_1
vib_s ib_s ib_tia_s 0
xtia_s vdd_s 0 inp_s inn_s outp_s outn_s vocm_s ib_tia_s rst_s rst_s wef_tia
xinv_s okb_s ok_s vdd_s 0 sg13g2_inv_1
vicmp_s icmp_s icmp_core_s 0
xload_s icmp_core_s 0 icmp_load
ipdp_s inp_s 0 0.1u
ipdn_s inn_s 0 0.1u
cpdp_s inp_s 0 2p
cpdn_s inn_s 0 2p

.save i(vib_r) i(vib_s) i(vicmp_r) i(vicmp_s) v(ok_r) v(ok_s)

.control
set num_threads=1
tran 0.2n 2u

* currents that leave the ibias and icmp pins; both channels are judged against the release
* channel's final values, so a ramp channel that never starts stays out of the band
let ir = i(vib_r)
let is = i(vib_s)
let cr = i(vicmp_r)
let cs = i(vicmp_s)
let ir_end = ir[length(ir) - 1]
let cr_end = cr[length(cr) - 1]
let ir_out = time * (abs(ir / ir_end - 1) gt 0.02)
let is_out = time * (abs(is / ir_end - 1) gt 0.02)
let cr_out = time * (abs(cr / cr_end - 1) gt 0.02)
let cs_out = time * (abs(cs / cr_end - 1) gt 0.02)
let release_ns = (vecmax(ir_out) - 200n) / 1n
let ramp_ns = (vecmax(is_out) - 900n) / 1n
let icmp_release_ns = (vecmax(cr_out) - 200n) / 1n
let icmp_ramp_ns = (vecmax(cs_out) - 900n) / 1n
let times = vector(4)
let times[0] = release_ns
let times[1] = ramp_ns
let times[2] = icmp_release_ns
let times[3] = icmp_ramp_ns
let settle_ns = vecmax(times)
let ibias_ua = ir_end / 1u
let icmp_ua = cr_end / 1u

* icmp at the moment bias_ok rises, in percent of its final value
let half = vdd_cs/2
meas tran ok_release when v(ok_r)=$&half rise=1
meas tran ok_ramp when v(ok_s)=$&half rise=1
meas tran icmp_ok_release find i(vicmp_r) at=$&ok_release
meas tran icmp_ok_ramp find i(vicmp_s) at=$&ok_ramp
let ok_release_ns = (ok_release - 200n) / 1n
let ok_ramp_ns = (ok_ramp - 900n) / 1n
let icmp_at_ok_release_pct = 100 * icmp_ok_release / cr_end
let icmp_at_ok_ramp_pct = 100 * icmp_ok_ramp / cr_end
print release_ns ramp_ns icmp_release_ns icmp_ramp_ns settle_ns ibias_ua icmp_ua
print ok_release_ns ok_ramp_ns icmp_at_ok_release_pct icmp_at_ok_ramp_pct
.endc
.end
