.subckt wef_comparator vdd vss inp inn refp refn clk1 clks icmp lp ln q qb

* input quad
xin_p xn inp tail_in vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u ; long l for the lower threshold at ss_cold, wide for headroom over the tail
xin_n xp inn tail_in vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u
xref_n xn refn tail_ref vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u
xref_p xp refp tail_ref vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u

* tail reference from the bias, mirrored twenty times into each tail
xtail_bias icmp icmp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcap_icmp icmp vss cap_cmim w=6u l=6u ; holds the tail gates against the clk1 kick

* clocked tails, each a fixed current so that gm holds over the gate common mode
xtail_in tail_in clk1 src_in vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.4p ad=2.72p ps=25.36u pd=16.68u ; short l, off at its rail in power-down
xsrc_in src_in icmp vss vss sg13_lv_nmos w=80u l=0.5u ng=8 as=15.3p ad=13.6p ps=105u pd=94u ; wide, so it stays saturated under the lowest threshold common mode at ss_cold
xtail_ref tail_ref clk1 src_ref vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.4p ad=2.72p ps=25.36u pd=16.68u
xsrc_ref src_ref icmp vss vss sg13_lv_nmos w=80u l=0.5u ng=8 as=15.3p ad=13.6p ps=105u pd=94u

* first-stage latch, l = 0.3 um so that vtn + vtp stays well under 1.08 V at ss_cold
xlatch_nn ln lp xn vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatch_np lp ln xp vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatch_pn ln lp vdd vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatch_pp lp ln vdd vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* first-stage reset
xreset_xn xn clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_xp xp clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_ln ln clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the bank load within the track phase
xreset_lp lp clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
xstage_set set ln vdd vdd sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ln falls when lp stays high, which sets q
xstage_reset reset lp vdd vdd sg13_lv_pmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkeep_set set reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weaker than xstage_set, so a late winner still takes over
xkeep_reset reset set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_set set clks vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_reset reset clks vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nor latch, latchb side
xnorb_ps norb_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorb_pl latchb latch norb_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnorb_ns latchb set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorb_nl latchb latch vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor latch, latch side
xnor_pr nor_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_pl latch latchb nor_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnor_nr latch reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_nl latch latchb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
xout_qn q latchb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the macro pin and the logic
xout_qp q latchb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_qbn qb latch vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_qbp qb latch vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
cw_xn xn vss 1f
cw_xp xp vss 1f
cw_lp lp vss 2f
cw_ln ln vss 2f
cw_set set vss 1f
cw_reset reset vss 1f
cw_latch latch vss 1f
cw_latchb latchb vss 1f
cw_tail_in tail_in vss 1f
cw_tail_ref tail_ref vss 1f
cw_icmp icmp vss 2f
.ends
