# The stock global route step writes its reference SDC and then recreates the
# clock without its waveform, which leaves trk high for half the period. The
# project SDC is read again here so the later steps keep trk high for 4 ns.
read_sdc $::env(WEF_SDC_FILE)
set_propagated_clock [all_clocks]
