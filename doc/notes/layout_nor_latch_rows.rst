NOR latch rows
==============

The NOR latch and the output buffers were first drawn at the ends of the comparator's rows, and latch and latchb carried 19 and 20 fF of wiring against the 1 fF estimated (see the note on the decision time on the extracted core). They now have an nmos row and a pmos row of their own directly above the comparator's nmos row, with the cross-coupled pair innermost and the buffers at the row ends.

In the first drawing of these rows the router put the spines of xn and xp, which pass the new rows on their way to the quad, in the columns next to the spines of latch and latchb, and q beside latchb. Latch and latchb carried 8.7 fF each, 1.7 fF of it to xn or xp, and the decision bench read 1.52 ns at tt (signoff sim of decision at tt, extracted core). Three changes followed:

- A spine that passes the NOR latch rows without a pin there keeps a column clear of their pins, which moves xn and xp out to 6.9 um from the axis.
- The spines of latch and latchb are spaced like those of the latch and hold nodes, so the other mirrored spines keep a free column from them. They may sit next to the spines of lp and ln, which end below the NOR latch rows.
- Where set and reset, or latch and latchb, cross the axis they take two adjacent levels with an empty level outside each. Before, reset ran beside clks and latch beside reset, so reset carried 1.1 fF more than set.

Latch and latchb then carried 6.6 fF and set and reset 8.9 fF each (signoff extract of wef_core). The decision bench read 1.46 ns at tt and 1.54 ns at ss_cold (signoff sim of decision at each corner, extracted core), so the row still missed at ss_cold.

Halving the extracted wiring capacitance of set, reset, latch and latchb in the ss_cold deck brought the decision to 1.44 ns, while halving that of xn and xp changed it by 3 ps (ngspice on the deck of signoff sim of decision at ss_cold, extracted core, with the wiring capacitors of those nets scaled). The remaining miss lies in the second stage, where q falls after reset, latch and then latchb have switched.

Moving the keep and clear devices into the NOR latch's nmos row took set and reset to 8.1 fF, but the wider row pushed the spines of xn and xp out to 9.3 um, where the vss track and the clk1 track reach only one of them: xn carried 1.1 fF more than xp and clk1 coupled 0.5 fF to xp alone (signoff extract of wef_core). That arrangement was not kept.

With the track gates then drawn with fewer fingers, the decision bench read 1.45 ns at tt, 1.53 ns at ss_cold and 1.39 ns at ff_hot, and the trip point moved from about -1.3 mV to between -1.8 and -2.4 mV (signoff run of signoff/core.toml). The row is in signoff/pending.

The NOR latch has since been replaced by the comparator's NAND latch, drawn in the same two rows (see the note on the decision time with the NAND latch).
