* bench drivers shared by the whole-channel decks

* clock pin from a kit buffer
.subckt bench_clock vddb vss clk
vsrc raw vss pulse(0 {vdd} 0.2n 50p 50p {0.5*tclk-50p} {tclk})
xbuf clk raw vddb vss sg13g2_buf_4
.ends

* power-down pin from a kit buffer, high until trel
.subckt bench_pd vddb vss pd
vsrc raw vss pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
xbuf pd raw vddb vss sg13g2_buf_1
.ends

* threshold pins through rs each, 10 kohm unless given, common mode 0.58 vdd
.subckt bench_threshold vss vthp vthn vth rs=10k
ep vthp_s vss vol='0.58*vdd + v(vth)/2'
en vthn_s vss vol='0.58*vdd - v(vth)/2'
rp vthp_s vthp {rs}
rn vthn_s vthn {rs}
.ends
