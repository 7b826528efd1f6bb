.subckt wef_top vdd vss iinp iinn vthp vthn clk pd q qb ready
xbias vdd vss pd ibias vocm bias_ok icmp wef_bias

* internal reset, pd or a low bias_ok until ready
xpdb pdb pd vdd vss sg13g2_inv_1
xrst rst bias_ok ready pdb vdd vss sg13g2_o21ai_1

xtia vdd vss iinp iinn tiap tian vocm ibias rst byp wef_tia
xclock vdd vss clk rst clk1 clks trk trkb wef_clockgen
xcore vdd vss tiap tian vthp vthn trk trkb cal byp clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core
xlogic vdd vss trk pd bias_ok q cal ready byp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_logic

* estimated wire loads
cw_tiap tiap vss 15f
cw_tian tian vss 15f
cw_rst rst vss 10f
cw_trk trk vss 10f
cw_cal cal vss 5f
cw_byp byp vss 5f
.ends
