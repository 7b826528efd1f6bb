operating point of the comparator's first stage: I/gm of the input pair on its tail
.include ../spice/wef_bias.spice

.param vdd=1.2
.param cm_shift=0
.csparam vdd_cs={vdd}

vdd vdd 0 {vdd}
xlow zero vdd 0 sg13g2_tielo
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias

* the comparator's tail reference, one tail with its switch closed and one input pair at a common
* gate voltage; sizes as in wef_comparator, drains at vdd where the integration starts
xtail_bias icmp icmp 0 0 sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrc src icmp 0 0 sg13_lv_nmos w=160u l=0.5u ng=16 as=28.9p ad=27.2p ps=198u pd=188u
xtail tail vdd src 0 sg13_lv_nmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=50.7u pd=33.4u
vgate gate 0 {0.58*vdd+cm_shift}
xpair_p vdd gate tail 0 sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u
xpair_n vdd gate tail 0 sg13_lv_nmos w=20u l=1u ng=2 as=4.08p ad=6.8p ps=31.36u pd=41.36u

.control
set num_threads=1

* gate at 0.58 vdd, then 50 mV below and above it, the range of the threshold common mode
let i_gm = vector(3)
let tail_ua = vector(3)
let margin = vector(3)
let case = 0
foreach shift 0 -50m 50m
  alterparam cm_shift = $shift
  reset
  op
  let i_gm[case] = 1e3*@n.xpair_p.nsg13_lv_nmos[ids]/@n.xpair_p.nsg13_lv_nmos[gm]
  let tail_ua[case] = 2e6*@n.xpair_p.nsg13_lv_nmos[ids]
  let margin[case] = 1e3*(v(src) - @n.xsrc.nsg13_lv_nmos[vdss])
  let case = case + 1
end

* figures: I/gm of one input device, tail current and its change over the common mode,
* and the tail source's drain voltage above its saturation voltage at the lowest common mode
let i_gm_mv = i_gm[0]
let tail_ua_mid = tail_ua[0]
let tail_cm_pct = 100*(tail_ua[2] - tail_ua[1])/tail_ua[0]
let src_margin_mv = margin[1]
print i_gm_mv tail_ua_mid tail_cm_pct src_margin_mv
.endc
.end
