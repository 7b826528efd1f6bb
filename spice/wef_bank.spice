.subckt wef_bank vss node d0 d1 d2 d3 d4 d5

* unit three times the minimum length: its lower threshold keeps it on over more of the latch-node fall,
* and its weight holds the range at ss_cold against the wired latch nodes
* bit 0
xunit0_1 d0 node d0 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1
xunit1_1 d1 node d1 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit1_2 d1 node d1 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2
xunit2_1 d2 node d2 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit2_2 d2 node d2 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit2_3 d2 node d2 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit2_4 d2 node d2 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 3
xunit3_1 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_2 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_3 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_4 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_5 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_6 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_7 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit3_8 d3 node d3 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 4
xunit4_1 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_2 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_3 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_4 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_5 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_6 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_7 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_8 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_9 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_10 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_11 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_12 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_13 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_14 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_15 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit4_16 d4 node d4 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 5
xunit5_1 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_2 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_3 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_4 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_5 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_6 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_7 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_8 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_9 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_10 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_11 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_12 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_13 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_14 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_15 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_16 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_17 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_18 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_19 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_20 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_21 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_22 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_23 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_24 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_25 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_26 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_27 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_28 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_29 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_30 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_31 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xunit5_32 d5 node d5 vss sg13_lv_nmos w=0.15u l=0.39u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads
cw_node node vss 3f
cw_d0 d0 vss 0.5f
cw_d1 d1 vss 0.5f
cw_d2 d2 vss 0.5f
cw_d3 d3 vss 0.5f
cw_d4 d4 vss 0.5f
cw_d5 d5 vss 0.5f
.ends
