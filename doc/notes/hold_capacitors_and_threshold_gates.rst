Hold capacitors and threshold gates
===================================

The hold capacitors were 19 fF, so kT/C on the four hold nodes came to 0.9 mV rms per decision, about one trim step. They are now cap_cmim of 14 um by 14 um, about 300 fF each, which brings that term near 0.24 mV rms. Every gate of the track-and-hold is 6 um by 0.5 um for each type. At ss_cold the nmos of a gate hardly conducts near 0.63 V and the pmos carries the charge alone, with an overdrive of about 0.19 V.

The comparator's quad is now 20 um by 1 um a device, and its source and drains fall by several hundred millivolts in a decision, so the hold nodes still drop by tens of millivolts, as a common mode, while clk1 is high. They recover in the next track phase from the TIA. The benches that stood in for the TIA with 10 kOhm left the hold nodes unsettled after a 4 ns track phase (a time constant near 3 ns), which showed as a trip point that depended on the previous input. The TIA's closed-loop output is about 1.2 kOhm differential near 100 MHz at tt and 1.5 kOhm at ss_cold (AC deck of wef_tia with wef_bias, schematic), so the decision, threshold_cm, threshold_filter and trim benches now use 1 kOhm a side. The threshold pins keep their 10 kOhm source.

Threshold gates during calibration
----------------------------------

The core takes the logic's ``byp``, which is high in power-down and for the first four comparator cycles after release. The threshold gates conduct on trk while byp is high or cal is low, and the cal gate shorts REF+ to REF- while cal is high and byp low. During the search the threshold pins therefore carry no switched load, and they see one charge share when cal falls. The gate drive of the threshold gates comes from a NAND of trk and the inverse of the short, so the threshold gates open one gate delay after the signal gates.
