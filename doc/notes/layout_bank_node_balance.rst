Unequal wiring on the bank nodes
================================

In the first drawing of the core the comparator's rows were not mirror images and the router placed each net's vertical spine independently. The extracted wiring on the first-stage latch nodes came out at 43.8 fF on lp and 66.9 fF on ln (signoff extract of wef_core). That is about a hundred trim units of imbalance, more than a whole bank, and the decision bench at tt found no trip point within its +-20 mV search window.

Every row of the core is now drawn as its own mirror image about the comparator's axis, with the right-hand device of each pair mirrored. The router puts mirrored nets (lp and ln, xn and xp, the bank bits, and the other differential pairs) on spines at mirrored columns, gives each pair tracks of the same span, and puts a pair that lies wholly on one side of the axis on one track. Nets without a mirror keep their spines at least 0.9 um from a mirrored spine. The bank bits then match within 1.3 fF and lp and ln within 2.6 fF of about 54 fF. The remaining difference comes from the pairs whose tracks cross the axis, which cannot share a track and so see different neighbours.
