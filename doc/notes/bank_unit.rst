Trim unit too large
===================

The first bank unit was wider than minimum, which made one least significant bit worth more than the 1.15 mV top of the step window at the TIA output. That breaks the residual budget, since the search can only stop within one step of the trip point.

The unit is now a minimum NMOS (0.15 um by 0.13 um) whose source and drain take the bit, repeated as 63 instances a bank. The trim bench reads about 1.1 mV a unit at tt. The largest step, measured at the first, middle and last carry of either bank, is held by the project row trim_step.
