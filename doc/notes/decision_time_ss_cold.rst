Decision time at ss_cold
========================

The decision bench times q at the macro output from the clk1 edge at the comparator, with the input 1 mV past the trip point after a decision on the other side. It reads 1.06 ns at tt and 1.26 ns at ff_hot but 3.02 ns at ss_cold against the 1.5 ns of the row decision_time (decision bench in the CI run of commit 78948fe, schematic). The cross-connected input quad that was tried for the threshold common mode read the same 3.02 ns at ss_cold and 1.05 ns at tt (``signoff sim`` of decision, schematic).

Cause, read from the design and not yet confirmed by a probe of the internal nodes: at ss_cold the supply is 1.08 V and short-channel thresholds are near 0.6 V, so the first-stage latch devices and the second stage, all at 0.13 um, start with little overdrive once the latch nodes have fallen from vdd, and the regeneration time constant grows; the 2 um by 0.5 um input pairs on switch tails also discharge xn and xp more slowly. A probe deck of one trip point at ss_cold saw q cross about 2.1 ns after clk1 at 3 mV of overdrive.

Not fixed yet. The sizes of the latch and second stage have not been set for ss_cold, and the bias fix listed for the trim weight (tails with a current source) changes the first stage again, so both are to be sized together. The row is in signoff/pending.
