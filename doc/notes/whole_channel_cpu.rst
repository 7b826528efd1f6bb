Whole-channel CPU time
======================

The whole-channel decks (wake, offset) take far more CPU per simulated microsecond than the 1.6 minutes that the plan assumed. The wake deck at tt with istray = 0 (``signoff sim`` of wake at tt, schematic, reltol 1e-4, one ngspice thread) simulated about 2.87 us in 26.0 minutes, or about 9.1 minutes per microsecond; the offset deck at tt with istray = 200 nA ran for 25.3 minutes beside it. Most of the time goes into the clocked comparator and the logic's event exchange at every 4 ns clock edge, where the timestep falls to picoseconds.

The offset bench was kept to about 4.5 us and the wake bench stops as soon as its encoder period ends. The rows of the whole channel run in parallel in CI, one ngspice thread each, so the wall time is set by the longest single run rather than the sum.

The first whole CI run stopped every wake run at the tool's default time-out of 30 minutes: with eight runs on eight cores and one more ngspice run beside them, a wake run at tt took longer than on an idle core. The wake and offset benches now allow 120 minutes a run (``minutes`` in signoff/frontend.toml); no limit changed.
