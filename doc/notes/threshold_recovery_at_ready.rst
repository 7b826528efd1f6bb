Threshold recovery at ready
===========================

With a threshold source of 10 kOhm and 10 pF on each pin, the threshold_filter bench read an error of 1.84 mV at tt, 1.71 mV at ss_cold and 1.80 mV at ff_hot at the first decisions after ready, against 1.5 mV. The cal gate already conducts only while trk is low, but each hold capacitor still takes its share of charge from the pins, so the threshold sags by about 2.6 mV during calibration. It recovers with the 100 ns of the filter, and ready rose only two cycles (32 ns) after cal fell.

The logic now raises ready eight cycles (128 ns) after cal falls (RELEASE_CYCLES in rtl/wef_calctrl.sv). The bench reads 0.71 mV at tt after the change (``signoff sim`` of threshold_filter at tt, schematic). The wake-up grows by 96 ns; the longest search still ends within the 2 us row.
