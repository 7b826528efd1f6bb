TIA common-mode phase margin
============================

The tia_loop bench reads 39.1 degrees of common-mode phase margin at tt, 43.2 at ss_cold and 44.6 at ff_hot on the schematic, against the specification's minimum of 50. The common-mode loop crosses unity near 31 to 35 MHz, close to the output pole and the vcmfb pole, and the resistive sense network with its feed-forward capacitors adds a pole-zero doublet there.

Three attempts were recorded. A smaller CMFB pair (mc1 and mc2 at 4 um by 0.5 um) gave 42.3 degrees at tt. Larger sense capacitors on top of that gave 41.3 degrees. Halving the CMFB-driven load (m3b, m4b at 4 um) lowered the loop gain until the loop no longer crossed unity at one corner. The row stays in signoff/pending with its best figure. A CMFB with its own compensation capacitor, or a second sense network with a lower time constant, are the next candidates.
