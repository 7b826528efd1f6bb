Repeatability of the residual offset
====================================

The offset bench at tt with +200 nA of stray light (schematic, the comparator of the first cut) was run three times with only the simulator tolerance changed, each with xtrtol at 7 and one ngspice thread:

.. list-table::
   :header-rows: 1

   * - reltol
     - ready
     - after_mv
     - up and down trips
     - run time
   * - 1e-3
     - 1.105 us
     - 0.68
     - 0.83, 0.53 mV
     - 6.8 min
   * - 3e-4
     - 1.089 us
     - -0.10
     - 0.05, -0.25 mV
     - 12.3 min
   * - 1e-4
     - 1.105 us
     - 1.10
     - 1.25, 0.96 mV
     - 19.5 min

The trip point before trim (codes 1 and 1) moved by 0.05 mV over the three runs, so the tolerance itself is not what moves the figure. Two things do. The search of the 3e-4 run stopped one cycle earlier, on the neighbouring code, so its residual lies a whole trim step away. And near the trip the simulated decision toggles from one cycle to the next over about 0.3 mV of input (the ramps cross the trip two or three times), so the last decision of a search that ends near a trip point can fall either way under any tolerance. At the same code, the 1e-3 and 1e-4 runs differ by 0.43 mV, about 2% of the 20 mV that the bank removes there.

The residual is therefore a figure within one trim step plus the kick, whatever the tolerance, and the step itself is bounded by the trim bench (project row trim_step), which finds trip points at forced codes. The whole-channel decks run at reltol 1e-3, which is about three times faster than 1e-4. A tighter tolerance would not make the residual repeatable to the 0.05 mV that the bench resolves.
