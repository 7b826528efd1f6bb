.subckt wef_tia vdd vss iinp iinn tiap tian vocm ibias pd byp

* reset and bypass complements
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbpi_p bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbpi_n bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias diode, 5 uA per 2 um of nmos
xnb ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA from wef_bias

* input pair and tail
xm1 x1 iinp tail vss sg13_lv_nmos w=40u l=1u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u ; weak inversion so it runs from 0.47 v common mode
xm2 x2 iinn tail vss sg13_lv_nmos w=40u l=1u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u
* Self-cascoded tail, so the input common mode that follows the outputs through rf moves the tail current
* too little to close a positive common-mode loop of gain above one around the output stage.
xmt tail ibias tmid vss sg13_lv_nmos w=128u l=1u ng=16 as=23.1p ad=23.1p ps=142u pd=142u ; 80 uA, wide so it saturates with little vds
xmt2 tmid ibias tsw vss sg13_lv_nmos w=40u l=1u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u ; in triode, degenerates xmt
xmt_sw tsw pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u ; wide so the tail keeps its headroom

* first-stage loads, half from the cmfb and half diode-connected for common mode only
* the common-mode diode keeps the input common-mode loop through rf below unity gain
xrxp x1 xcm vss rhigh w=0.5u l=169u ; 500 kohm
xrxn x2 xcm vss rhigh w=0.5u l=169u
xm3a x1 xcm vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.28p ad=1.28p ps=8.7u pd=8.7u ; same l as m6 so the split tracks m6 over corners; leaves the cmfb half of the load
xm4a x2 xcm vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.28p ad=1.28p ps=8.7u pd=8.7u
xm3b x1 vcmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u ; twice mc4
xm4b x2 vcmfb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u

* output stage
xm6p tiap x2 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u
xm6n tian x1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.65p ad=7.65p ps=48.1u pd=48.1u
xm7p tiap ibias snp vss sg13_lv_nmos w=52u l=1u ng=13 as=9.52p ad=9.52p ps=60.8u pd=60.8u ; 130 uA
xm7n tian ibias snn vss sg13_lv_nmos w=52u l=1u ng=13 as=9.52p ad=9.52p ps=60.8u pd=60.8u
xm7p_sw snp pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
xm7n_sw snn pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u
xccp x2 zp cap_cmim w=15u l=15u ; miller, near 0.34 pF
xccn x1 zn cap_cmim w=15u l=15u
xrzp zp tiap vss rhigh w=1u l=2u ; about 2.9 kohm, moves the miller zero into the left half plane
xrzn zn tian vss rhigh w=1u l=2u

* common-mode sense
xrsp tiap vcs vss rhigh w=0.5u l=135u ; 400 kohm
xrsn tian vcs vss rhigh w=0.5u l=135u
xcsp tiap vcs cap_cmim w=4.5u l=4.5u
xcsn tian vcs cap_cmim w=4.5u l=4.5u

* cmfb amplifier
xmc1 vcmfb vcs cs1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u ; weak inversion for gain
xmc2 cref vocm cs2 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u
xrd1 cs1 ctail vss rhigh w=0.5u l=1u ; about 3.1 kohm, lowers the gm of the pair by a third so the common-mode loop crosses lower
xrd2 cs2 ctail vss rhigh w=0.5u l=1u
xmc3 cref cref vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc4 vcmfb vcmfb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmct ctail ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=13u pd=13u ; 20 uA

* start-up: with the output common mode near 0 v the input pair is off and nothing pulls x1 and x2 down,
* a stable dead state. The sense nmos sees vcs, which sits near 0.58 vdd at the working point and near 0 v
* in the dead state; only there does the small pmos source pull st high, and st pulls x1 and x2 down until m6 turns on.
xst1 st vcs vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; some uA at vgs 0.63 v (ss cold), off near 0 v
xst2 st cref vdd vdd sg13_lv_pmos w=0.4u l=2u as=0.14p ad=0.14p ps=1.48u pd=1.48u ; 0.5 uA mirrored from mc3, 1 uA in the dead state
xst4 x1 st vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tens of uA once st is high, off at the working point
xst5 x2 st vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs_st st pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; st held low in power-down, when cref floats

* feedback
xrfp tiap iinp vss rhigh w=3.7u l=266u ; 100 kohm, about 1000 um2 for matching
xrfn tian iinn vss rhigh w=3.7u l=266u
xcfp tiap iinp cap_cmim w=11u l=11u ; near 180 fF
xcfn tian iinn cap_cmim w=11u l=11u

* rf bypass
xbpp_n tiap byp iinp vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a few kohm against 2 pF, so the inputs follow the outputs before release
xbpp_p tiap bypb iinp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbpn_n tian byp iinn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbpn_p tian bypb iinn vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reset clamps
xrs_b ibias pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_cm vcmfb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_x1 x1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_x2 x2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs_op tiap pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrs_on tian pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads
cw_iinp iinp vss 10f
cw_iinn iinn vss 10f
cw_tiap tiap vss 15f
cw_tian tian vss 15f
cw_x1 x1 vss 5f
cw_x2 x2 vss 5f
cw_vcs vcs vss 3f
cw_vcmfb vcmfb vss 3f
cw_tail tail vss 5f
cw_tmid tmid vss 3f
.ends wef_tia
