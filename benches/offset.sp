offset: whole channel, trip points with the trim at its reset codes and after a dark calibration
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
.param tclk=4n trel=20n cycle=0.016
* timer in us after ready: lit from 0.05, zero-signal window from xzero, then the input tracks the trip
* point from xtrack, moving one step a cycle against each decision, the step halving from 1.6 mV to
* 0.1 mV; the last nwindow cycles, at 0.1 mV, give the trip point
.param xzero=0.20 xtrack=0.30 nwindow=16
.param xhalf1={xtrack+4*cycle} xhalf2={xhalf1+3*cycle} xhalf3={xhalf2+3*cycle} xhalf4={xhalf3+3*cycle}
.param xwindow={xhalf4+4*cycle} xend={xwindow+nwindow*cycle}
* second timer in us from the start: the trip point with the reset codes is tracked in the dark during the
* settle count of the wake-up, with steps from 10 mV to 1.25 mV, and its input is taken away about six
* cycles before the search begins, so the TIA has settled again by the first decision
.param ypd={trel*1e6} ytrack={ypd+6*cycle} yhalf1={ytrack+4*cycle} yhalf2={yhalf1+3*cycle} yhalf3={yhalf2+3*cycle}
.param ywindow={yhalf3+3*cycle} ystop={ywindow+8*cycle}

vmacro vdd 0 {vdd}
vbench vddb 0 {vdd}
xclock vddb 0 clk bench_clock

* the first timer runs while ready is high, the second from the start
btimer 0 timer i=1u*(v(ready) > 0.5*vdd ? 1 : 0)
ctimer timer 0 1p
bstart start 0 v=time*1e6

bpdraw pdraw 0 v=time < {trel} ? {vdd} : 0
xpdbuf pd pdraw vddb 0 sg13g2_buf_1

* the threshold pins as the README's source: 10 kohm and 10 pF each, at zero difference; rth=1 makes them stiff
.param rth=10k cth=10p
vth vth 0 0
xthreshold 0 vthp vthn vth bench_threshold rs={rth}
cthp vthp 0 {cth}
cthn vthn 0 {cth}

* photodiodes, dark then 1 uA each, with the tracking inputs split between them
* a b-source pwl extrapolates its last segment, so each table ends on a flat point far out
cjp iinp 0 2p
cjn iinn 0 2p
bcm cm 0 v=pwl(v(timer), 0, 0.1u, 0.05, 0.1u, 0.15, 1u, 1e3, 1u)
* each tracking input is in mV at the TIA output on a 1 pF node, turned into current through a replica of
* one feedback resistor; q high means the sample lay above the trip point, so the input moves down
vrep rep 0 0.1
xrep rep 0 0 rhigh w=3.7u l=266u
.param rate={1p/(cycle*1e-6)}
bafter 0 after i={rate}*(v(q) > 0.5*vdd ? -1 : 1)*((v(timer) < {xtrack} || v(timer) > {xend}) ? 0 :
+ v(timer) < {xhalf1} ? 1.6 : v(timer) < {xhalf2} ? 0.8 : v(timer) < {xhalf3} ? 0.4 : v(timer) < {xhalf4} ? 0.2 : 0.1)
cafter after 0 1p
bbefore 0 before i={rate}*(v(q) > 0.5*vdd ? -1 : 1)*((v(start) < {ytrack} || v(start) > {ystop}) ? 0 :
+ v(start) < {yhalf1} ? 10 : v(start) < {yhalf2} ? 5 : v(start) < {yhalf3} ? 2.5 : 1.25)
cbefore before 0 1p
bdiodep iinp 0 i=v(cm) + 0.5e-3*(v(after) + v(before)*(v(start) < {ystop} ? 1 : 0))*abs(i(vrep))/0.1 + {istray}
bdioden iinn 0 i=v(cm) - 0.5e-3*(v(after) + v(before)*(v(start) < {ystop} ? 1 : 0))*abs(i(vrep))/0.1

xdut vdd 0 iinp iinn vthp vthn clk pd q qb ready wef_top
cq q 0 5f
cqb qb 0 5f
cready ready 0 5f

.tran 100p 6u
.csparam xzero={xzero} xtrack={xtrack} xwindow={xwindow} xend={xend} ywindow={ywindow} ystop={ystop}

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(q) v(xdut.trk) v(xdut.tiap) v(xdut.tian) v(timer) v(start)
* one cycle past xend, as the control language takes no parameters
stop when v(timer) > 0.844
run
print xzero xtrack xwindow xend ywindow ystop
wrdata offset.dat v(ready) v(q) v(xdut.trk) v(xdut.tiap) v(xdut.tian) v(timer) v(start)
.endc
.end
