Track-and-hold nodes held on parasitics alone
=============================================

In the first cut the sampled nodes inp, inn, refp and refn had only the comparator gates and wiring, about 5 fF. The tail current step at the start of each decision and the switch charge moved these nodes far more than the kickback row allows, and the moved charge depended on the previous decision.

A cap_cmim of 3.5 um by 3.5 um (about 19 fF) was added on each of the four nodes. The kickback bench then read a differential kick below a microvolt at every corner.
