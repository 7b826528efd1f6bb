* wef_codedrive

* the code bits from the logic into the banks; the benches that force codes
* drive them through this same subcircuit

.subckt wef_codedrive vdd vss dpi0 dpi1 dpi2 dpi3 dpi4 dpi5 dni0 dni1 dni2 dni3 dni4 dni5
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5

* bank source and drain, each buffer sized to its bit's units, two units a drive strength
* the latch-node fall pulls each low bit line through its buffer's on-resistance, and the bounce takes
* weight off the units; with one buf_2 a bit, bit 5 alone weighed less than bits 0 to 4 together
xdrive_dp0 dp0 dpi0 vdd vss sg13g2_buf_1 ; the smallest cell, one unit
xdrive_dp1 dp1 dpi1 vdd vss sg13g2_buf_1
xdrive_dp2 dp2 dpi2 vdd vss sg13g2_buf_2
xdrive_dp3 dp3 dpi3 vdd vss sg13g2_buf_4
xdrive_dp4 dp4 dpi4 vdd vss sg13g2_buf_8
xdrive_dp5 dp5 dpi5 vdd vss sg13g2_buf_16
xdrive_dn0 dn0 dni0 vdd vss sg13g2_buf_1
xdrive_dn1 dn1 dni1 vdd vss sg13g2_buf_1
xdrive_dn2 dn2 dni2 vdd vss sg13g2_buf_2
xdrive_dn3 dn3 dni3 vdd vss sg13g2_buf_4
xdrive_dn4 dn4 dni4 vdd vss sg13g2_buf_8
xdrive_dn5 dn5 dni5 vdd vss sg13g2_buf_16

* estimated wire loads
cw_dp0 dp0 vss 5f
cw_dp1 dp1 vss 5f
cw_dp2 dp2 vss 5f
cw_dp3 dp3 vss 5f
cw_dp4 dp4 vss 5f
cw_dp5 dp5 vss 5f
cw_dn0 dn0 vss 5f
cw_dn1 dn1 vss 5f
cw_dn2 dn2 vss 5f
cw_dn3 dn3 vss 5f
cw_dn4 dn4 vss 5f
cw_dn5 dn5 vss 5f
.ends wef_codedrive
