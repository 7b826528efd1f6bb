Whole-channel CPU time
======================

The whole-channel decks (wake, offset) take far more CPU per simulated microsecond than the 1.6 minutes that the plan assumed. The wake deck at tt with istray = 0 (``signoff sim`` of wake at tt, schematic, reltol 1e-4, one ngspice thread) simulated about 2.87 us in 26.0 minutes, or about 9.1 minutes per microsecond; the offset deck at tt with istray = 200 nA ran for 25.3 minutes beside it. Most of the time goes into the clocked comparator and the logic's event exchange at every 4 ns clock edge, where the timestep falls to picoseconds.

The offset bench was kept to about 4.5 us and the wake bench stops as soon as its encoder period ends. The rows of the whole channel run in parallel in CI, one ngspice thread each, so the wall time is set by the longest single run rather than the sum.

The first whole CI run stopped every wake run at the tool's default time-out of 30 minutes: with eight runs on eight cores and one more ngspice run beside them, a wake run at tt took longer than on an idle core. The wake and offset benches now allow 120 minutes a run (``minutes`` in signoff/frontend.toml); no limit changed.

Later the cause of the doubled timepoints was found in the XSPICE trtol override (doc/notes, XSPICE devices and the truncation-error tolerance). With trtol kept at 7 and reltol at 1e-3, a wake deck at tt took about 2.5 CPU minutes per simulated microsecond on a quiet machine (``make channel``), and about 3.2 with eight runs side by side (CPU time of one CI run of the first cut's comparator, 357 CPU minutes in all). The offset bench was shortened from about 3.4 to about 2.5 simulated microseconds at tt by tracking each trip point with halving steps in place of two slow ramps.
