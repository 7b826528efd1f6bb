Ground spine on both sides
==========================

After the comparator's NAND latch and x-node restore devices were drawn, clk1 coupled 0.20 fF to xp and 0.02 fF to xn (signoff extract of wef_core). Moving the clk1 spine from 14.1 um left of the axis to the mirrored column on the right brought both below 0.02 fF, so the coupling lay between the two spines. xp's spine ran for about 30 um beside clk1's with no spine between them, while on the right the single vss spine stood between xn's spine and everything farther out.

Extending every track of a net without a mirror to equal lengths on both sides of the axis changed the coupling by less than 1 aF and added 31 fF of wiring, so it was not kept.

The vss spine is now drawn twice, mirrored about the axis, and every vss track and shield reaches both spines. clk1 then couples 0.010 fF to xn and 0.009 fF to xp, and 0.109 fF to each of lp and ln (signoff extract of wef_core).

clk1 still couples 0.70 fF to setb and 0.34 fF to resetb. Both nets cross the axis in the channel below the pmos row, on two adjacent levels with an empty level outside each, and clk1 takes the next level on the setb side. The totals are 9.74 fF on setb and 9.80 fF on resetb. The difference is a common kick of the precharged nodes at the clk1 edge and is not corrected.
