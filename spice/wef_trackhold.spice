.subckt wef_trackhold vdd vss tiap tian vthp vthn trk trkb cal inp inn refp refn

* signal gates
xgate_inp_n tiap trk inp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; long l keeps vtn+vtp near 0.8 V at ss_cold
xgate_inp_p tiap trkb inp vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; equal widths, so the two injections mostly cancel
xgate_inn_n tian trk inn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgate_inn_p tian trkb inn vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* threshold gates
xgate_refp_n vthp trk refp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same as the signal gates, so the kicks match
xgate_refp_p vthp trkb refp vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgate_refn_n vthn trk refn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgate_refn_p vthn trkb refn vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cal decode, short while cal and not trk
xcalb_n calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcalb_p calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshort_pc short_mid calb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshort_pt short trk short_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshort_nc short calb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshort_nt short trk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshortb_n shortb short vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshortb_p shortb short vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold capacitors
xcap_inp inp vss cap_cmim w=3.5u l=3.5u ; about 19 fF, keeps the tail and switch kicks near 0.1 V
xcap_inn inn vss cap_cmim w=3.5u l=3.5u
xcap_refp refp vss cap_cmim w=3.5u l=3.5u
xcap_refn refn vss cap_cmim w=3.5u l=3.5u

* cal gate
xgate_cal_n refp short refn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same size as the threshold gates
xgate_cal_p refp shortb refn vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* estimated wire loads
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_refp refp vss 2f
cw_refn refn vss 2f
cw_short short vss 0.5f
cw_shortb shortb vss 0.5f
.ends
