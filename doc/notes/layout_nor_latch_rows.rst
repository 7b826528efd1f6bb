NOR latch rows
==============

The NOR latch and the output buffers were first drawn at the ends of the comparator's rows, and latch and latchb carried 19 and 20 fF of wiring against the 1 fF estimated (see the note on the decision time on the extracted core). They now have an nmos row and a pmos row of their own directly above the comparator's nmos row, with the cross-coupled pair innermost and the buffers at the row ends.

In the first drawing of these rows the router put the spines of xn and xp, which pass the new rows on their way to the quad, in the columns next to the spines of latch and latchb, and q beside latchb. Latch and latchb carried 8.7 fF each, 1.7 fF of it to xn or xp, and the decision bench read 1.52 ns at tt (signoff sim of decision at tt, extracted core). Three changes followed:

- A spine that passes the NOR latch rows without a pin there keeps a column clear of their pins, which moves xn and xp out to 6.9 um from the axis.
- The spines of latch and latchb are spaced like those of the latch and hold nodes, so the other mirrored spines keep a free column from them. They may sit next to the spines of lp and ln, which end below the NOR latch rows.
- Where set and reset, or latch and latchb, cross the axis they take two adjacent levels with an empty level outside each. Before, reset ran beside clks and latch beside reset, so reset carried 1.1 fF more than set.

Latch and latchb then carried 6.6 fF and set and reset 8.9 fF each (signoff extract of wef_core). The decision bench read 1.46 ns at tt and 1.54 ns at ss_cold (signoff sim of decision at each corner, extracted core), so the row still missed at ss_cold.
