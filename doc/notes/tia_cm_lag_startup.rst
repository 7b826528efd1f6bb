TIA start-up with a lagged common-mode sense
============================================

One fix for the common-mode phase margin placed a lag in the sense path: 800 kOhm sense resistors, 65 fF across each and 170 fF from vcs to vss, so that above about 3 MHz vcs followed the outputs at 0.4 of their movement. The tia_loop bench read 57.6 degrees at tt with an output common-mode error of 10 mV at ff_hot.

The tia_start bench at tt with +200 nA then read 412 ns against the 500 ns limit. After the reset clamps released, the outputs fell from vdd toward vocm, but the CMFB held vcs rather than the outputs at vocm, and the rest of the step drained through the sense resistors with a time constant near 130 ns. The output common mode was still 130 mV high when the Rf bypass opened, so the inputs left the bypass 200 mV high and relaxed through Rf and the 2 pF diodes with a time constant of 200 ns, which the outputs followed.

The lag was replaced by degeneration of the CMFB pair, which stores no state. tia_start at tt then read 156 ns.
