Decision time at ss_cold
========================

The decision bench times q at the macro output from the clk1 edge at the comparator, with the input 1 mV past the trip point after a decision on the other side. It reads 1.06 ns at tt and 1.26 ns at ff_hot but 3.02 ns at ss_cold against the 1.5 ns of the row decision_time (decision bench in the CI run of commit 78948fe, schematic). The cross-connected input quad that was tried for the threshold common mode read the same 3.02 ns at ss_cold and 1.05 ns at tt (``signoff sim`` of decision, schematic).

Cause, read from the design and not yet confirmed by a probe of the internal nodes: at ss_cold the supply is 1.08 V and short-channel thresholds are near 0.6 V, so the first-stage latch devices and the second stage, all at 0.13 um, start with little overdrive once the latch nodes have fallen from vdd, and the regeneration time constant grows; the 2 um by 0.5 um input pairs on switch tails also discharge xn and xp more slowly. A probe deck of one trip point at ss_cold saw q cross about 2.1 ns after clk1 at 3 mV of overdrive.

Not fixed yet. The sizes of the latch and second stage have not been set for ss_cold, and the bias fix listed for the trim weight (tails with a current source) changes the first stage again, so both are to be sized together. The row is in signoff/pending.

With the fixed-current tails, the 20 um by 1 um quad, a latch of 3 um by 0.3 um for both types and a second stage of 4 um by 0.2 um, the decision bench read 1.42 ns at ss_cold (threshold through 10 kOhm alone) and 1.36 ns at tt (threshold through 10 kOhm and 10 pF), ``signoff sim`` of decision, schematic. The time now follows the tail current: a third more current took 0.15 ns off at tt. At tt the first run found no rise 1 mV above the trip point after a decision 2 mV below it, because the threshold hold nodes, fed through 10 kOhm alone, kept about a quarter of the last decision's kick over a 4 ns track phase. The bench now gives each threshold pin the 10 pF of the filtered source used by the threshold rows.

At ff_hot the same bench found the trip point 1.8 mV above zero and no rise 1 mV above it after a decision 2 mV below, so the comparator carries more than 1 mV of the last decision. The likely path is the REF pair: its 20 um by 1 um devices couple a decision-dependent charge into the threshold hold nodes, and through the closed threshold gates into the 10 pF of the filtered pins, which keep it for about 100 ns. The trim bench saw the same 1.7 mV at codes 1 and 1 at ff_hot. Not fixed yet; a smaller quad trades the tail headroom at ss_cold, and a neutralizing pair on each x node has not been tried.
