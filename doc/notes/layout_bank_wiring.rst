Wiring on the bank nodes
========================

In the first drawing of the core each bank row was its own band beside the comparator's rows, and every row ran a Metal3 track from its node line to one Metal4 spine between the bank and the comparator, 148 um of track in all. The extracted core carried about 54 fF of wiring on each of lp and ln against the 5 fF of the schematic's estimate (signoff extract of wef_core). The weight of a unit falls with the total node capacitance, so the trim range shrank about threefold, and the decision bench read 2.45 ns at tt and 6.84 ns at ss_cold (signoff sim of decision on the extracted core).

Each bank is now one compact cell placed just below the comparator's pmos row, with its node spine on Metal2 over the inner column of dummies, next to the latch devices. Three further changes took the node from 27 fF to 17 fF (signoff extract of wef_core, old comparator sizes):

- The gates of a row are joined by a poly line with one contact at the innermost gate. A Metal1 line with a contact and poly pad at every gate had more edge and sat 0.29 um from the bit's source and drain strips.
- The units of one bit that are neighbours in a row are drawn as the fingers of one device, which halves the length of the row.
- The bits are grouped by row (bit 5 in the outer rows, bit 3 beside bit 0 in the centre row), which keeps every bit common-centroid and needs at most three bit tracks a row, so the rows are 2.0 um apart.

Units that share a diffusion now differ from the row's end units in their surroundings, which the dummy ring does not cover. The bank's code step is measured on the extracted core by the trim bench.
