.subckt wef_comparator vdd vss inp inn refp refn clk1 clks trkb icmp lp ln q qb

* input quad
xin_p xn inp tail_in vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u ; long l for the lower threshold at ss_cold, wide for headroom over the tail
xin_n xp inn tail_in vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u
xref_n xn refn tail_ref vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u
xref_p xp refp tail_ref vss sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u

* tail reference from the bias, mirrored 160/3 times into each tail
xtail_bias icmp icmp vss vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcap_icmp icmp vss cap_cmim w=6u l=6u ; holds the tail gates against the clk1 kick

* clocked tails, each a fixed current so that gm holds over the gate common mode
xtail_in tail_in clk1 src_in vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=50.7u pd=33.4u ; short l, off at its rail in power-down
xsrc_in src_in icmp vss vss sg13_lv_nmos w=160u l=0.5u ng=16 as=28.9p ad=27.2p ps=198u pd=188u ; twice the former current, for the decision time at ff_hot
xtail_ref tail_ref clk1 src_ref vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=50.7u pd=33.4u
xsrc_ref src_ref icmp vss vss sg13_lv_nmos w=160u l=0.5u ng=16 as=28.9p ad=27.2p ps=198u pd=188u

* first-stage latch, a short pmos on a longer nmos: the fastest split at ss_cold with the wired latch nodes
xlatch_nn ln lp xn vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xlatch_np lp ln xp vss sg13_lv_nmos w=12u l=0.25u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xlatch_pn ln lp vdd vdd sg13_lv_pmos w=12u l=0.15u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xlatch_pp lp ln vdd vdd sg13_lv_pmos w=12u l=0.15u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* first-stage reset
xreset_xn xn clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_xp xp clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_ln ln clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the bank load in S3, before track
xreset_lp lp clk1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrestore_xn xn trkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; both x nodes up within the first ns of track, so the quad's kick is common mode
xrestore_xp xp trkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* each nmos has its gate and source on opposite latch nodes, so it stays off while lp and ln fall together
* and conducts only once they have parted; setb and resetb precharge with clk1, and clks is not used
xstage_set setb lp ln vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ln falls while lp stays high, which sets q
xstage_reset resetb ln lp vss sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclear_set setb clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_reset resetb clk1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep_set setb resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the losing side high for the rest of clk1
xkeep_reset resetb setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand latch, latch side
xnand_ps latch setb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnand_pl latch latchb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_nl latch latchb nand_mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_ns nand_mid setb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nand latch, latchb side
xnandb_pr latchb resetb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnandb_pl latchb latch vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandb_nl latchb latch nandb_mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnandb_nr nandb_mid resetb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output buffers
xout_qn q latchb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the macro pin and the logic
xout_qp q latchb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout_qbn qb latch vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_qbp qb latch vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
cw_xn xn vss 17.4f
cw_xp xp vss 17.4f
cw_lp lp vss 19f
cw_ln ln vss 19f
cw_setb setb vss 8.9f
cw_resetb resetb vss 8.9f
cw_latch latch vss 6.6f
cw_latchb latchb vss 6.6f
cw_tail_in tail_in vss 1f
cw_tail_ref tail_ref vss 1f
cw_icmp icmp vss 2f
.ends
