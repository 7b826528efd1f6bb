set results $::env(WEF_RESULTS)
set reports $::env(WEF_REPORTS)
set lib $::env(PLATFORM_DIR)/lib

define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(WEF_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose > $reports/wef_check_setup.rpt

# worst slack of every path group, recovery and removal included
foreach scene {slow fast} {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 4 \
      > $reports/wef_slack_${scene}_${delay}.rpt
    report_checks -path_delay $delay -scenes $scene -digits 4 \
      > $reports/wef_path_${scene}_${delay}.rpt
  }
}

check_antennas -report_file $reports/wef_antennas.rpt

# calibration: every register clocked at 62.5 MHz, q toggles on half the
# cycles, pd and bias_ok held
set_power_activity -input -activity 0.0
set_power_activity -input_ports q -activity 0.5
report_power -scene typ -digits 6 > $reports/wef_power_calibration.rpt

# after ready the clock gate holds gclk low
set_power_activity -pins clock_gate/GCLK -activity 0.0
report_power -scene typ -digits 6 > $reports/wef_power_ready.rpt
report_power -scene slow -digits 6 > $reports/wef_power_ready_slow.rpt
