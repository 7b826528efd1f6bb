current_design wef_calctrl

# trk, high in S0 only
create_clock -name trk -period 16.0 -waveform {0.0 4.0} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks trk]
set_clock_transition 0.15 [get_clocks trk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs come through sg13g2_buf_1, outputs drive a kit buffer and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# q is decided within 1.5 ns of clk1, which rises 8 ns after trk, and the
# sr latch holds it through the next rise of trk
set_input_delay -clock trk -max 9.5 [get_ports q]
set_input_delay -clock trk -min 8.0 [get_ports q]

# codes, cal and byp must settle before clk1 rises, and must not move ahead of trk
set_output_delay -clock trk -max 8.0 [get_ports {dp[*] dn[*] cal byp ready}]
set_output_delay -clock trk -min 0.0 [get_ports {dp[*] dn[*] cal byp ready}]

# pd and bias_ok are asynchronous. Both assert the reset directly and its
# release is retimed by the two-stage synchronizer on the gated clock. pd also
# clears ready_q directly, which is set only in the release count, more than
# thirty cycles after pd falls.
set_false_path -from [get_ports {pd bias_ok}]

# The flop that records a lost bias_ok is clocked by the fall of bias_ok and
# cleared by pd, so it has no clock here and its paths are cut on purpose.
# Its data is ready_q, which only pd clears and which has settled long before
# bias_ok can fall after ready. Its output clears ready at once and holds the
# search in reset, whose release the synchronizer retimes.
set_false_path -to [get_pins lost*/D]
set_false_path -from [get_cells lost*]
