.subckt wef_core vdd vss tiap tian vthp vthn trk trkb cal byp clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb
xhold vdd vss tiap tian vthp vthn trk trkb cal byp inp inn refp refn wef_trackhold
xcompare vdd vss inp inn refp refn clk1 clks trkb icmp lp ln q qb wef_comparator
xbank_p vss lp dp0 dp1 dp2 dp3 dp4 dp5 wef_bank
xbank_n vss ln dn0 dn1 dn2 dn3 dn4 dn5 wef_bank

* estimated wire loads
cw_lp lp vss 3f
cw_ln ln vss 3f
cw_clk1 clk1 vss 5f
cw_trk trk vss 5f
cw_trkb trkb vss 5f
.ends
