Whole-channel CPU time
======================

The whole-channel decks (wake, offset, powerdown) simulate wef_top with the co-simulated logic on one ngspice thread each, at reltol 1e-3 and with trtol kept at 7 beside the XSPICE logic (doc/notes, XSPICE devices and the truncation-error tolerance). The drawn core enters them, and every other bench that holds it, as its extraction. Magic's netlist of the core holds 295 transistors against 175 in the schematic, because every finger is a device, and 62 of them are dummies with all four terminals on vss. The build (``make extracted``) writes build/layout/wef_core_extracted.spice, which is Magic's netlist from ``signoff extract`` without those 62 dummies, and signoff/frontend.toml names it as the core's ``extracted`` netlist. A dummy with every terminal on one net carries no current and no charge, but it costs one device evaluation at every Newton iteration.

Device evaluation is nearly all of the time. In a 0.6 us window of the offset deck at tt (extracted core, from pd release into the calibration), ngspice spent 135 s of 150 s loading the matrix, for 10,558 accepted timepoints and 42,391 Newton iterations. Without the shorted dummies the same window took the same timepoints and iterations and the saved waveforms agreed within 0.6 uV. Run side by side, the window took 114 s with Magic's netlist and 96 s without the dummies, and the whole offset run at tt took 8.1 and 6.9 CPU minutes with the same figures to the last digit printed (before_mv -21.178, after_mv -1.1019, zero_mv 21.427). The wake run at tt also printed the same figures with and without them (ready_us 0.76512, codes 1 and 2, no wrong sample, active_mw 0.64131).

Rates at tt
-----------

Each figure below is one run at tt, made while other ngspice runs shared the 8 cores (load average 3 to 6), so rates in CI, with eight runs side by side, are about 1.3 times higher.

.. list-table::
   :header-rows: 1

   * - bench and run
     - simulated
     - CPU
     - CPU per simulated us
   * - wake, ``make channel`` (istray 0), Magic's netlist
     - 3.00 us
     - 9.4 min
     - 3.1 min
   * - wake, ``make channel``, without the shorted dummies
     - 3.00 us
     - 9.2 min
     - 3.1 min
   * - offset, ``--samples 0 --at istray=2e-7``, Magic's netlist
     - 2.57 us
     - 8.3 min
     - 3.2 min
   * - offset, the same, without the shorted dummies
     - 2.57 us
     - 8.0 min
     - 3.1 min
   * - offset, Magic's netlist and without the dummies, run side by side
     - 2.57 us
     - 8.1 and 6.9 min
     - 3.1 and 2.7 min
   * - offset, the same, schematic core with estimated wire loads
     - 2.52 us
     - 6.7 min
     - 2.7 min
   * - powerdown, Magic's netlist
     - 3.30 us
     - 10.9 min
     - 3.3 min

The other benches that hold the core took, at tt on Magic's netlist: trim 8.9 min (two ngspice processes), threshold_cm 8.7 min, kickback 5.8 min, threshold_filter 5.2 min, noise 2.5 min and decision 2.4 min.

What was tried
--------------

The offset bench was the first target, since it makes 22 of the 30 whole-channel runs. A shorter tracking schedule cut its simulated time by 11%, and a largest timestep of 400 ps instead of 100 ps cut the offset and wake runs by 5 and 6% of CPU, but each moved after_mv by 0.4 to 1.2 mV, because the search stops wherever it meets the comparator's memory (doc/notes, offset tracking locked by the comparator's memory). chgtol raised from 1e-14 to 1e-13 saved about a third of the CPU and gave wrong figures (before_mv off by 12 mV, four wrong samples in the wake bench). A clock source with smooth edges (a tanh of a sine into the same kit buffer) took 21% fewer accepted timepoints but twice the rejected ones and the same CPU. None of these was kept. The wake bench has no wait that its figures do not use: the dark window before the LED gives the dark level, and the encoder period is the row's own.

CI estimate
-----------

The CI run of 3ad22cc used 344 CPU minutes and took 46 min 48 s on 8 cores with the schematic core, about the CPU divided by 8 plus 4 minutes of build and tests. With Magic's netlist, the whole-channel benches take about 1.23 times their schematic CPU (offset runs above; ``make channel`` 9 min 25 s against 7 min 37 s on a quiet machine), and the benches of the core alone about twice (the run at tt times the number of runs and 1.28 for eight runs side by side, against the CI's figure; trim 34 minutes against 13). That would have added about 130 CPU minutes, for about 475 in all and about 63 minutes of wall time.

Without the shorted dummies the whole-channel benches come to about 1.05 times their schematic CPU (0.85 of Magic's netlist, from the pair run side by side) and the benches of the core alone to about 1.7 times. By bench, in CPU minutes of one CI run:

.. list-table::
   :header-rows: 1

   * - bench
     - schematic core (CI of 3ad22cc)
     - extracted core, estimate
   * - offset (22 runs)
     - 191
     - 201
   * - wake (7 runs)
     - 103
     - 108
   * - powerdown (1 run)
     - 9.7
     - 10
   * - trim (3 runs)
     - 13
     - 29
   * - threshold_cm (3 runs)
     - 22
     - 28
   * - kickback (3 runs)
     - 15
     - 19
   * - planted fault (trim again)
     - 4.6
     - 8
   * - threshold_filter, decision and noise (3 runs each)
     - not given by bench, about 19 if the core takes 1.7 times
     - 33

The extracted core adds about 60 CPU minutes, for about 405 in all, which gives about 55 minutes of wall time (405 / 8 plus 4 minutes of build and tests), or about 72 minutes if the longest wake run (about 18 minutes at ss_cold) starts last. Both are over the 45 minutes aimed at. The remaining cuts that this measurement points to are the shorter offset schedule (11% of its simulated time) and the 400 ps largest step (5%), which can only be shown to keep after_mv once the comparator's memory is gone.

The offset bench then took its reset-code trip during the first settle count instead of after a second wake-up (doc/notes, the trip with the reset codes during the first settle count), which cut each offset run from about 2.5 to between 1.8 and 2.2 simulated microseconds. In the signoff run of signoff/frontend.toml at a482e00, made while make crossings ran three more ngspice runs beside it, the offset runs took 4.9 to 9.9 minutes of wall time each and the wake runs 8.7 to 20.8 minutes, and the spec check took 2845 s with 324 s for the planted faults.

Merging parallel fingers of the extraction: tried, not kept
-----------------------------------------------------------

Magic's netlist of the core lists 306 devices, 62 of them dummies. 148 more are fingers or bank units of one model, length and finger width on the same four nets, and a script that merged each such group into one device of several fingers (widths, finger counts and junction areas and perimeters summed) left 96. Three such nmos and one merged one of three fingers carried the same drain current in an operating point at tt, but the benches did not agree: the decision bench at ss_cold read 1.32 ns on the merged netlist against 1.43 ns on Magic's, with the same bisected trip point, and the trim bench at tt moved the trip at codes 31 and 1 by 0.4 mV, about 1.6% of the weight of bits 0 to 4 (``signoff sim`` of both benches on both netlists, with the clock generator whose clk1 covers s2 alone). The kit's model takes the junction perimeters and the finger count of a device together, so a merged device is not the same as its fingers in parallel, and the reduction was dropped: the benches keep Magic's netlist less its dummies.

Two decisions a trial in the threshold_cm bench: tried, not kept
----------------------------------------------------------------

The threshold_cm runs start last in the spec check and end it (three runs of 560 s each, ending at 2566 to 2585 s in the signoff run of the ``.ci/run`` of 045691a). Reading q after the second decision of each trial (a 30 ns transient) instead of the third (46 ns) took about two thirds of the time, but moved the figure: 3.01 against 2.54 mV at ff_hot and 12.27 against 12.73 mV at ss_cold (``signoff sim`` of both decks at both corners, extracted core, clk1 on S2 alone). The second decision still carries the first one's start from the operating point, so the bench keeps its third.
