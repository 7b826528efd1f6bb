trip point of the core at codes 5 and 2
.include HEADER
.include NETLIST
.include STDCELLS
.include DRIVERS
.param vcm={0.58*vdd}
.csparam vdd_cs={vdd}
.csparam vcm_cs={vcm}
vdd vdd 0 {vdd}

* clock through a kit buffer; the reset, released at 1 ns through a kit buffer, starts the
* clock generator in one phase at every corner, so clk1 rises near 5 ns and stays high past 12 ns
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
xclk_buf clk clk_src vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst_buf rst rst_src vdd 0 sg13g2_buf_1
xclock vdd 0 clk rst clk1 clks trk trkb wef_clockgen

* input through 1 kohm, about the closed-loop output of the tia, and threshold through 10 kohm
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp tiap 1k
rsn sn tian 1k
vth th 0 {vcm}
rthp th vthp 10k
rthn th vthn 10k

* forced codes through the macro's own bit drivers
xlow zero vdd 0 sg13g2_tielo
xhigh one vdd 0 sg13g2_tiehi
xcodes vdd 0 one zero one zero zero zero zero one zero zero zero zero
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 wef_codedrive
xbias vdd 0 zero ibias vocm bias_ok icmp wef_bias
xcore vdd 0 tiap tian vthp vthn trk trkb zero zero clk1 clks icmp
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 q qb wef_core
cq q 0 5f
cqb qb 0 5f
xload_q q_logic q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q)
let qv = 0
let xmid = 0
let count = 0
let half = vdd_cs/2
let xlow = -0.09
let xhigh = 0.09
let count = 0
while count < 12
  let xmid = (xlow + xhigh)/2
  let vp = vcm_cs + xmid/2
  let vn = vcm_cs - xmid/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  * q is read 4 ns after clk1 rises, over twice the slowest decision time
  tran 50p 9n
  meas tran q_run find v(q) at=8.9n
  let qv = q_run
  echo "decision $&xmid $&q_run"
  if qv gt half
    let xhigh = xmid
  else
    let xlow = xmid
  end
  let count = count + 1
end

.endc
.end
