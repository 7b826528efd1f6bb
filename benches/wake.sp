wake: whole channel from the pd-high operating point, or from a supply ramp with pd low, to ready and one encoder period
.include ../spice/wef_bias.spice
.include ../spice/wef_tia.spice
.include ../spice/wef_trackhold.spice
.include ../spice/wef_comparator.spice
.include ../spice/wef_bank.spice
.include ../spice/wef_core.spice
.include ../spice/wef_clockgen.spice
.include ../spice/wef_codedrive.spice
.include ../spice/wef_logic.spice
.include ../spice/wef_top.spice
.include drivers.spice

.param vdd=1.2 istray=0
.param tclk=4n trel=20n idark=0.1u
* with tramp above zero the supply ramps from 0 V over tramp and pd is low from trel on, so a short trel starts the ramp unpowered
.param tramp=0
* bench timer in us after ready: dark until xdark, led ramping on until xled, then one 500 kHz period
.param xdark=0.1 xled=0.2 xend=2.2

vmacro vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})
vbench vddb 0 pwl(0 {tramp > 0 ? 0 : vdd} {max(tramp, 1p)} {vdd})
xclock vddb 0 clk bench_clock
xpd vddb 0 pd bench_pd

* the timer runs at 1 V/us once ready is high, so the encoder period follows wake-up
btimer 0 timer i=1u*(v(ready) > 0.5*vdd ? 1 : 0)
ctimer timer 0 1p

* threshold, +100 mV on the rising half, -100 mV on the falling half
bth vth 0 v=pwl(v(timer), 0, 0.1, 1.195, 0.1, 1.205, -0.1, 2.195, -0.1, 2.205, 0.1, 1e3, 0.1)
xthreshold 0 vthp vthn vth bench_threshold

* a b-source pwl extrapolates its last segment, so each table ends on a flat point far out
* photodiodes, dark until xdark, then 1 uA +- 1 uA in antiphase
cjp iinp 0 2p
cjn iinn 0 2p
bcm cm 0 v=pwl(v(timer), 0, {idark}, {xdark}, {idark}, {xled}, 1u, 1e3, 1u)
bsig sig 0 v=(v(timer) < {xdark}) ? 0 : (v(timer) < {xled}) ? -2u*(v(timer)-{xdark})/({xled}-{xdark}) : -2u*cos(pi*(v(timer)-{xled}))
bdiodep iinp 0 i=v(cm) + 0.5*v(sig) + {istray}
bdioden iinn 0 i=v(cm) - 0.5*v(sig)

xdut vdd 0 iinp iinn vthp vthn clk pd q qb ready wef_top
cq q 0 5f
cqb qb 0 5f
cready ready 0 5f

.tran 100p {tramp+5u}
.csparam trel={trel} xdark={xdark} xled={xled} xend={xend} tramp={tramp}

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(q) v(xdut.trk) v(xdut.trkb) v(vth) v(xdut.tiap) v(xdut.tian) v(timer) i(vmacro) v(xdut.dp0) v(xdut.dp1) v(xdut.dp2) v(xdut.dp3) v(xdut.dp4) v(xdut.dp5) v(xdut.dn0) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4) v(xdut.dn5)
stop when v(timer) > 2.21
run
* one vector a print, since a line that mixes plots prefixes each name with its plot
print trel
print xdark
print xled
print xend
print tramp
wrdata wake.dat v(ready) v(q) v(xdut.trk) v(xdut.trkb) v(vth) v(xdut.tiap) v(xdut.tian) v(timer) i(vmacro) v(xdut.dp0) v(xdut.dp1) v(xdut.dp2) v(xdut.dp3) v(xdut.dp4) v(xdut.dp5) v(xdut.dn0) v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4) v(xdut.dn5)
.endc
.end
