Decision time on the extracted core
===================================

With the redesigned comparator and every crossing pair of the core shielded, the decision bench on the extracted core read 1.60 ns at tt. At ss_cold the rising decision took 1.76 ns, and q did not fall within the 7.3 ns left in the bench's window after a decision on the other side, so the bench gave no value (signoff sim of decision at tt and at ss_cold, extracted core). The schematic with its estimated wire loads read 1.40 ns at ss_cold (signoff sim of decision in signoff/frontend.toml).

Cause, read from the extraction and not confirmed by a probe: q falls when latchb rises through the two series pmos of its NOR gate. The shields had raised the vss part of latch and latchb to about 9 fF each, on tracks that cross the axis over the width of the comparator's rows, and each carried 21 to 22 fF in all against the 1 fF estimated.

The second stage's pairs now go without shields. Latch and latchb then carry 19.1 and 20.3 fF, the trip point moves by less than 3 mV over tt and ss_cold, and the bench reads 1.58 ns at tt and 1.77 ns at ss_cold. The row still misses. What is left to try is drawing the NOR latch and the output buffers next to the axis or in a band of their own, which shortens the crossing tracks, or stronger pmos in the NOR gates, which is the comparator's sizing. The row is in signoff/pending.

The NOR latch and the output buffers have since moved to rows of their own (see the note on the NOR latch rows).
