powerdown: supply current of the macro with pd high and clk running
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

.param vdd=1.2 tclk=4n
* the supply current is flat to 0.1% from 0.5 us after pd rises at ff_hot
.param tpd=300n tfrom=0.8u tstop=1.8u

vmacro vdd 0 {vdd}
vbench vddb 0 {vdd}
xclock vddb 0 clk bench_clock

* runs first, so every node starts from operation, then pd is held
vpdraw pdraw 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
xpdbuf pd pdraw vddb 0 sg13g2_buf_1

vth vth 0 0.1
xthreshold 0 vthp vthn vth bench_threshold

* photodiodes dark, with no photocurrent, which is set by light and not by the macro
cjp iinp 0 2p
cjn iinn 0 2p

xdut vdd 0 iinp iinn vthp vthn clk pd q qb ready wef_top
cq q 0 5f
cqb qb 0 5f
cready ready 0 5f

.tran 50p {tstop}
.meas tran isupply avg i(vmacro) from={tfrom} to={tstop}
.meas tran idd_ua param='-isupply*1e6'
.end
