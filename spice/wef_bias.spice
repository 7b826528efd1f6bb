.subckt wef_bias vdd vss pd ibias vocm bias_ok icmp

* power-down complement
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* beta multiplier, k = 4
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA at vsg near 0.55 v
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 nbias nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; moderate inversion, long l for output resistance
xmn2 pbias nbias src vss sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u ; four times mn1
xrs src vss vss rhigh w=1u l=9u ; sets 5 uA at tt

* start-up
xsu_sw su1 pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu_pu1 su2 vss su1 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up near 0.1 uA, well below the sense current
xsu_pu2 su vss su2 vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu_sense su nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu_pd su pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu_kick pbias su vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short l so it is fully off at vgs = 0

* power-down clamps
xpd_p pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_n nbias pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ibias output, 10 uA
xout_m out1 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u ; twice mp2
xout_sw ibias pd out1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias_ok current comparator
xok_m ok1 pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of mp2
xok_sw okn pd ok1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sink near 0.4 uA holds okn low until the reference current flows
xok_sink1 okn vdd ok2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xok_sink2 ok2 vdd ok3 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xok_sink3 ok3 vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xok_pd okn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* okb falls only once both the reference and the replica loop carry current
xok_i1p okb okn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_i1pf okb fo_okn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_i1n okb okn ok_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_i1nf ok_mid fo_okn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xok_i2p bias_ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xok_i2n bias_ok okb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vocm divider, 0.58 of vdd
xvd_sw vtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvd_top vtop vocm vss rhigh w=1u l=35u
xvd_bot vocm vss vss rhigh w=1u l=49u

* comparator tail reference, a replica of the input device held at a fixed overdrive
* xfo_a runs at twice the divider tap in overdrive, since xfo_b is four times wider at the same current
xfo_swd fo_top pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfo_rtop fo_top fo_s vss rhigh w=1u l=60u ; the tap's own resistance lifts the overdrive at cold, where the pair's I/gm would fall
xfo_rbot fo_s vss vss rhigh w=1u l=6u
xfo_swa fo_sa pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfo_pa fo_p fo_p fo_sa vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfo_a fo_p fo_g vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo_swb fo_sb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfo_pb fo_g fo_p fo_sb vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfo_b1 fo_g fo_g fo_s vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo_b2 fo_g fo_g fo_s vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo_b3 fo_g fo_g fo_s vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo_b4 fo_g fo_g fo_s vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfo_pd fo_g pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfo_swc fo_sc pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfo_out icmp fo_p fo_sc vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica loop start-up
* the loop also rests with no current, and at ss_cold it left that state only after microseconds;
* a copy of icmp against a 0.4 uA sink tells that the loop runs, and until then xfo_kick pulls fo_p low
xfo_oksw fo_ok1 pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfo_okm fo_okn fo_p fo_ok1 vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice xfo_out, over the sink at ff_hot where icmp is least
xfo_sink1 fo_okn vdd fo_ok2 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfo_sink2 fo_ok2 vdd fo_ok3 vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfo_sink3 fo_ok3 vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfo_okpd fo_okn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nor of fo_okn and pd, so the kick is off in power-down
xfo_deadp1 fo_dead1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfo_deadp2 fo_dead fo_okn fo_dead1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfo_deadn1 fo_dead pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfo_deadn2 fo_dead fo_okn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfo_kick fo_p fo_dead vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
cw_pbias pbias vss 5f
cw_nbias nbias vss 5f
cw_ibias ibias vss 10f
cw_vocm vocm vss 10f
cw_bias_ok bias_ok vss 3f
cw_fo_g fo_g vss 2f
cw_icmp icmp vss 5f
.ends wef_bias
