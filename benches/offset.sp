offset: whole channel, trip points after a dark calibration and with the trim at its reset codes
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_logic.spice
.include ../spice/wef_top.spice
.include drivers.spice

.param vdd=1.2 istray=0
.param tclk=4n trel=20n
* timer in us after ready: lit from 0.05, zero-signal window, then one ramp up and one down, each 4
* coarse decisions to the fine window, 32 fine ones of 0.1 mV across it and 4 coarse ones beyond
.param xzero=0.24 xup=0.40 ncoarse=4 nfine=32 coarse=8 fine=1.6
.param xdown={xup+(2*ncoarse+nfine)*0.016} xend={xdown+(2*ncoarse+nfine)*0.016} xpulse={xend+0.032}
* second timer in us from the power-down pulse, whose 40 ns bring back the reset codes for the settle count
.param ypd=0.04 ybefore={ypd+6*0.016} ystop={ypd+30*0.016}
.param before=40

vmacro vdd 0 {vdd}
vbench vddb 0 {vdd}
xclock vddb 0 clk bench_clock

* the first timer runs while ready is high, the second once the first has passed xpulse
btimer 0 timer i=1u*(v(ready) > 0.5*vdd ? 1 : 0)
ctimer timer 0 1p
bpulse 0 pulse i=1u*(v(timer) > {xpulse} ? 1 : 0)
cpulse pulse 0 1p

bpdraw pdraw 0 v=(time < {trel}) || (v(timer) > {xpulse} && v(pulse) < {ypd}) ? {vdd} : 0
xpdbuf pd pdraw vddb 0 sg13g2_buf_1

vth vth 0 0
xthreshold 0 vthp vthn vth bench_threshold

* photodiodes, dark then 1 uA each, with the differential ramps split between them
* a b-source pwl extrapolates its last segment, so each table ends on a flat point far out
cjp iinp 0 2p
cjn iinn 0 2p
bcm cm 0 v=pwl(v(timer), 0, 0.1u, 0.05, 0.1u, 0.15, 1u, 1e3, 1u)
* the ramps are in mV at the TIA output, turned into current through a replica of one feedback resistor
vrep rep 0 0.1
xrep rep 0 0 rhigh w=3.7u l=266u
.param xfine={xup+ncoarse*0.016} xfine_end={xup+(ncoarse+nfine)*0.016}
.param yfine={xdown+ncoarse*0.016} yfine_end={xdown+(ncoarse+nfine)*0.016}
bafter after 0 v=pwl(v(timer), 0, 0, {xzero+0.08}, 0, {xup}, {-coarse}, {xfine}, {-fine}, {xfine_end}, {fine}, {xdown}, {coarse},
+ {yfine}, {fine}, {yfine_end}, {-fine}, {xend}, {-coarse}, 1e3, {-coarse})
bbefore before 0 v=(v(timer) < {xend}) ? 0 : pwl(v(pulse), 0, {-before}, {ybefore}, {-before}, {ystop}, {before}, 1e3, {before})
bdiodep iinp 0 i=v(cm) + 0.5e-3*(v(after) + v(before))*abs(i(vrep))/0.1 + {istray}
bdioden iinn 0 i=v(cm) - 0.5e-3*(v(after) + v(before))*abs(i(vrep))/0.1

xdut vdd 0 iinp iinn vthp vthn clk pd q qb ready wef_top
cq q 0 5f
cqb qb 0 5f
cready ready 0 5f

.tran 100p 6u
.csparam xzero={xzero} xup={xup} xdown={xdown} xend={xend} ybefore={ybefore} ystop={ystop}

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(q) v(xdut.trk) v(xdut.tiap) v(xdut.tian) v(timer) v(pulse)
* ystop, as the control language takes no parameters
stop when v(pulse) > 0.521
run
print xzero xup xdown xend ybefore ystop
wrdata offset.dat v(ready) v(q) v(xdut.trk) v(xdut.tiap) v(xdut.tian) v(timer) v(pulse)
.endc
.end
