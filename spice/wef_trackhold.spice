.subckt wef_trackhold vdd vss tiap tian vthp vthn trk trkb cal byp inp inn refp refn

* signal gates, sized to settle 300 fF within the track phase at ss_cold, where the pmos carries most
xgate_inp_n tiap trk inp vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; long l keeps vtn+vtp near 0.8 V at ss_cold
xgate_inp_p tiap trkb inp vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; equal widths, so the two injections mostly cancel
xgate_inn_n tian trk inn vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgate_inn_p tian trkb inn vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* threshold gates
xgate_refp_n vthp trk_ref refp vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; same as the signal gates, so the kicks match
xgate_refp_p vthp trk_refb refp vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgate_refn_n vthn trk_ref refn vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgate_refn_p vthn trk_refb refn vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cal decode, short while cal and not byp
xbypb_n bypb byp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbypb_p bypb byp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshortb_pc shortb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshortb_pb shortb bypb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshortb_nc shortb cal shortb_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshortb_nb shortb_mid bypb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshort_n short shortb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshort_p short shortb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* threshold gates track with trk unless the cal gate is closed; each driver is drawn as two halves mirrored
* about the axis, so that its nets couple alike to REF+ and REF-, which the cal gate shorts during the search
xtrk_refb_pt trk_refb trk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; with ps, sized for the 60 fF of trk_refb's wire
xtrk_refb_ps trk_refb shortb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrk_refb_nt trk_refb trk trk_ref_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, as wide as the pmos
xtrk_refb_ns trk_ref_mid shortb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrk_ref_n trk_ref trk_refb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two 6 um gates and 50 fF of wire, turned off
xtrk_ref_p trk_ref trk_refb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low 0.75 ns after trk at ss_cold, 3 ns before clk1

* hold capacitors, about 300 fF each for kT/C
xcap_inp inp vss cap_cmim w=14u l=14u
xcap_inn inn vss cap_cmim w=14u l=14u
xcap_refp refp vss cap_cmim w=14u l=14u
xcap_refn refn vss cap_cmim w=14u l=14u

* cal gate
xgate_cal_n refp short refn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgate_cal_p refp shortb refn vdd sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* estimated wire loads
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_refp refp vss 2f
cw_refn refn vss 2f
cw_short short vss 0.5f
cw_shortb shortb vss 0.5f
cw_trk_ref trk_ref vss 50f
cw_trk_refb trk_refb vss 60f
.ends
