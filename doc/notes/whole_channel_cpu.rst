Whole-channel CPU time
======================

The whole-channel decks (wake, offset) take about 5.7 CPU minutes per simulated microsecond at reltol 1e-4 on this machine, against the 1.6 minutes that the plan assumed. Most of the time goes into the clocked comparator and the logic's event exchange at every 4 ns clock edge, where the timestep falls to picoseconds.

The offset bench was kept to about 4.5 us and the wake bench stops as soon as its encoder period ends. The rows of the whole channel run in parallel in CI, one ngspice thread each, so the wall time is set by the longest single run rather than the sum.
