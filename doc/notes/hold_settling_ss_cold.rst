Hold capacitor settling at ss_cold
==================================

The tia_loop bench places about 3 fC on each hold capacitor of opposite sign, a differential step near 18 mV, and reads what is left after the 4 ns track phase. With the hold capacitors at 14 um by 14 um (near 300 fF) and the present transmission gates (1.5 um by 0.5 um), signoff sim of tia_loop on the schematic left 12.7% of the step at tt, 52.7% at ss_cold and 4.2% at ff_hot.

The TIA is not the limit. In the same run at ss_cold the output difference of the TIA peaked at 1.4 mV and was 0.58 mV at the end of track. The rest is the on-resistance of the gates, about 20 kOhm at ss_cold, against 300 fF. Gates of lower resistance are needed when the hold capacitors are raised.
