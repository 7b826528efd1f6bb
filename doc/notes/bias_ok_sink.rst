bias_ok held low by its own sink
================================

The bias_ok comparator compares a copy of the reference current (xok_m, half of the 5 uA branch) with a fixed sink. In the first cut the sink drew more than that copy at one corner, so bias_ok never rose and the logic stayed in reset.

The sink is now three minimum-width devices of 10 um length in series, which draw about 0.4 uA, well below the 2.5 uA copy of the reference. The bias_start bench prints the settling time of bias_ok at each corner.
