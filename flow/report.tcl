set results $::env(WEF_RESULTS)
set reports $::env(WEF_REPORTS)
set corner $::env(WEF_CORNER)

# one liberty corner a session, since power and clock latency mix corners
# when several are loaded together
read_liberty $::env(WEF_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(WEF_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose > $reports/wef_check_setup_$corner.rpt

# worst slack of every path group, recovery and removal included
foreach delay {max min} {
  report_checks -path_delay $delay -format slack_only -digits 4 > $reports/wef_slack_${corner}_${delay}.rpt
  report_checks -path_delay $delay -digits 4 > $reports/wef_path_${corner}_${delay}.rpt
}

check_antennas -report_file $reports/wef_antennas_$corner.rpt

# calibration: the gate open and every register clocked at 62.5 MHz, q
# toggling on half the cycles, pd and bias_ok held, no loss recorded
set_power_activity -input -activity 0.0
set_power_activity -input_ports q -activity 0.5
set_power_activity -pins [get_pins lost*/Q] -activity 0.0 -duty 0.0
report_power -digits 6 > $reports/wef_power_calibration_$corner.rpt

# after ready the clock gate holds the gated clock low
set_power_activity -pins clock_gate/GCLK -activity 0.0 -duty 0.0
report_power -digits 6 > $reports/wef_power_ready_$corner.rpt
