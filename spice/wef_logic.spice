* wef_logic

* d_cosim passes each vector msb first, so its pin lists follow
* din = {q, bias_ok, pd, clk} and dout = {dn[5:0], dp[5:0], byp, ready, cal}
* of wef_calctrl_cosim.

.subckt wef_logic vdd vss clk pd bias_ok q cal ready byp dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5

* input gates
xin_q q_in q vdd vss sg13g2_buf_1
xin_bias_ok bias_ok_in bias_ok vdd vss sg13g2_buf_1
xin_pd pd_in pd vdd vss sg13g2_buf_1
xin_clk clk_in clk vdd vss sg13g2_buf_1

* into the event domain
aadc [q_in bias_ok_in pd_in clk_in] [q_d bias_ok_d pd_d clk_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* calibration state machine
acalctrl [q_d bias_ok_d pd_d clk_d]
+ [dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d byp_d ready_d cal_d] calctrl
.model calctrl d_cosim simulation="$ROOT/build/cosim/wef_calctrl.so" delay=10p

* back to levels on vdd
adac [cal_d ready_d byp_d dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d]
+ [cal_l ready_l byp_l dp0_l dp1_l dp2_l dp3_l dp4_l dp5_l dn0_l dn1_l dn2_l dn3_l dn4_l dn5_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* output drivers, the code bits through the banks' own drivers
xout_cal cal cal_l vdd vss sg13g2_buf_1 ; gate of the cal switch only
xout_byp byp byp_l vdd vss sg13g2_buf_1 ; two rf bypass gates
xout_ready ready ready_l vdd vss sg13g2_buf_2 ; macro output pin
xcodes vdd vss dp0_l dp1_l dp2_l dp3_l dp4_l dp5_l dn0_l dn1_l dn2_l dn3_l dn4_l dn5_l
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive

* estimated wire loads
cw_cal cal vss 5f
cw_ready ready vss 5f
cw_byp byp vss 10f

.ends wef_logic
