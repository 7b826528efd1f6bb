wef_bias start-up from power-down release and from a supply ramp
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.param vdd=1.2

* release: pd falls at 200 ns with the supply up
vsup_r vdd_r 0 {vdd}
vbias_r vddb_r 0 {vdd}
vpd_r pd_r 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xbias_r vddb_r 0 pd_r ib_r vocm_r ok_r icmp_r wef_bias
xtia_r vdd_r 0 inp_r inn_r outp_r outn_r vocm_r ib_r pd_r pd_r wef_tia
xinv_r okb_r ok_r vdd_r 0 sg13g2_inv_1
ipdp_r inp_r 0 0.1u
ipdn_r inn_r 0 0.1u
cpdp_r inp_r 0 2p
cpdn_r inn_r 0 2p

* ramp: the supply rises from 0 to vdd in 1 us with pd low, reaching 90% at 900 ns
vsup_s vdd_s 0 pwl(0 0 1u {vdd})
vbias_s vddb_s 0 pwl(0 0 1u {vdd})
xbias_s vddb_s 0 0 ib_s vocm_s ok_s icmp_s wef_bias
xtia_s vdd_s 0 inp_s inn_s outp_s outn_s vocm_s ib_s 0 0 wef_tia
xinv_s okb_s ok_s vdd_s 0 sg13g2_inv_1
ipdp_s inp_s 0 0.1u
ipdn_s inn_s 0 0.1u
cpdp_s inp_s 0 2p
cpdn_s inn_s 0 2p

.save i(vbias_r) i(vbias_s)

.control
tran 0.2n 2u

* the bias draws the reference current and its mirrors from its own supply
let ir = -i(vbias_r)
let is = -i(vbias_s)
let ir_end = ir[length(ir) - 1]
let is_end = is[length(is) - 1]
let ir_out = time * (abs(ir / ir_end - 1) gt 0.02)
let is_out = time * (abs(is / is_end - 1) gt 0.02)
let settle_ns = (vecmax(ir_out) - 200n) / 1n
print settle_ns
let settle_ns = (vecmax(is_out) - 900n) / 1n
print settle_ns
let bias_idd_ua = ir_end / 1u
print bias_idd_ua
.endc
.end
