wef_logic scratch check with ideal stimuli

.include ../spice/wef_logic.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* trk-like clock, high for one of four phases
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 3.8n 16n)
vpd pd 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vbias_ok bias_ok 0 pwl(0 0 20n 0 20.1n {vdd})

* high up to sample 13, low from sample 14 at edge 45
vq q 0 pwl(0 {vdd} 746n {vdd} 746.1n 0)

xlogic vdd vss clk pd bias_ok q cal ready byp dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_logic

* downstream gate loads
cload_cal cal 0 10f
cload_byp byp 0 10f
cload_ready ready 0 10f

.save v(cal) v(ready) v(byp) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5)
.tran 1n 1u

.meas tran byp_fall when v(byp)={vdd/2} fall=1
.meas tran cal_fall when v(cal)={vdd/2} fall=1
.meas tran ready_rise when v(ready)={vdd/2} rise=1
.meas tran dp0_end find v(dp0) at=990n
.meas tran dp1_end find v(dp1) at=990n
.meas tran dp2_end find v(dp2) at=990n
.meas tran dp3_end find v(dp3) at=990n
.meas tran dp4_end find v(dp4) at=990n
.meas tran dp5_end find v(dp5) at=990n
.meas tran dn0_end find v(dn0) at=990n
.meas tran dn1_end find v(dn1) at=990n
.meas tran dn2_end find v(dn2) at=990n
.meas tran dn3_end find v(dn3) at=990n
.meas tran dn4_end find v(dn4) at=990n
.meas tran dn5_end find v(dn5) at=990n
.meas tran byp_ns param='byp_fall*1e9'
.meas tran cal_ns param='cal_fall*1e9'
.meas tran ready_ns param='ready_rise*1e9'
.meas tran code_p param='(dp0_end+2*dp1_end+4*dp2_end+8*dp3_end+16*dp4_end+32*dp5_end)/vdd'
.meas tran code_n param='(dn0_end+2*dn1_end+4*dn2_end+8*dn3_end+16*dn4_end+32*dn5_end)/vdd'

.end
