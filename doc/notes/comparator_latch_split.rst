Latch split biased by the trim measurement
==========================================

The first trim measurement read the split of the first-stage latch nodes lp and ln at a fixed moment after clk1 rose. Since the banks load those very nodes, the split grew with the load itself, and a unit read larger than its effect on the trip point.

The trim measurement now finds the trip point referred to the TIA output by bisection at each code, so a step is what the channel sees.
