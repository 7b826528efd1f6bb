wef_bias start-up from power-down release and from a supply ramp, timed at its ibias pin
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.param vdd=1.2

* release: pd falls at 200 ns with the supply up
vsup_r vdd_r 0 {vdd}
vpd_r pd_r 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xbias_r vdd_r 0 pd_r ib_r vocm_r ok_r icmp_r wef_bias
xrst_r rst_r pd_r ok_r vdd_r 0 sg13g2_nand2b_1
vib_r ib_r ib_tia_r 0
xtia_r vdd_r 0 inp_r inn_r outp_r outn_r vocm_r ib_tia_r rst_r rst_r wef_tia
xinv_r okb_r ok_r vdd_r 0 sg13g2_inv_1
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
ipdp_s inp_s 0 0.1u
ipdn_s inn_s 0 0.1u
cpdp_s inp_s 0 2p
cpdn_s inn_s 0 2p

.save i(vib_r) i(vib_s)

.control
tran 0.2n 2u

* the current that leaves the ibias pin toward the tia
let ir = i(vib_r)
let is = i(vib_s)
let ir_end = ir[length(ir) - 1]
let is_end = is[length(is) - 1]
let ir_out = time * (abs(ir / ir_end - 1) gt 0.02)
let is_out = time * (abs(is / is_end - 1) gt 0.02)
let release_ns = (vecmax(ir_out) - 200n) / 1n
let ramp_ns = (vecmax(is_out) - 900n) / 1n
let settle_ns = (release_ns gt ramp_ns) * release_ns + (release_ns le ramp_ns) * ramp_ns
let ibias_ua = ir_end / 1u
print release_ns ramp_ns settle_ns ibias_ua
.endc
.end
