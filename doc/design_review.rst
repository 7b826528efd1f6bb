Design review findings
======================

The plan of the channel was reviewed before any circuit existed, and a second set of cases was found later by reading the plan against the requirements. Each finding below held for the plan, and the plan or the circuit was changed to its fix. No requirement was eased. The last column names the test or the sign-off row that covers the finding, or says plainly that nothing covers it yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bank driven by the inverted bit adds load to the node that it should speed up, so every search runs to code 62 and leaves about 75 mV.
     - blocks convergence and residual
     - Source and drain of each unit carry the true bit, and each count removes one unit from the latch node that stayed high.
     - trim bench prints ``lsb_mv`` and both ranges with their sign (rows trim_range_pos and trim_range_neg); ``tests/test_trim.py`` fails on a wrong sign; planted fault ``bank_inverted_bit``, which is listed as open in signoff/pending while its target row trim_range_pos misses at ss_cold (39.4 mV) without it, since a row that already fails catches nothing
   * - 2
     - Dark calibration against a lit channel adds 1 uA times the Rf mismatch, 1.1 mV at one sigma with narrow rhigh.
     - blocks residual when lit
     - Each Rf is about 1000 um2. The offset bench finds its trip points with 1 uA in each diode.
     - offset bench at both stray signs (residual_offset) and over 8 mismatch samples (residual_offset_mismatch)
   * - 3
     - Bits weighted by width share one drawn-width offset, so a carry can step 0.6 to 2.7 LSB or go backwards.
     - degrades residual
     - Each bank is 63 repeated unit instances, with no m=.
     - trim bench prints ``step_max_mv`` (project row trim_step); mismatch samples of the offset bench
   * - 4
     - A vdd divider gives vocm = 0.63 V at 1.08 V, 70 mV below the old level table, and a REF pair calibrated at vocm but run at the threshold common mode brings back part of its offset.
     - degrades margin at ss_cold
     - vocm is 0.58 vdd and the levels are taken at 0.63 V. During calibration REF takes the midpoint of vthp and vthn.
     - wake bench at ss_cold with the threshold at +-100 mV (row function)
   * - 5
     - In power-down the floating TIA input drifts to 0 V under stray light, and the TIA then holds a stable dead state.
     - blocks wake-up and function
     - Clamps hold tiap and tian at vdd in power-down, and a switch across each Rf is closed in power-down and for 4 cycles after release.
     - wake bench from the pd-high operating point at -200 nA and +200 nA (rows function, wake_time, cal_converges) and at 0 (function_typical)
   * - 6
     - A TSPC node held by charge alone leaks to mid-rail in power-down at ff_hot, and the next gate draws about 10 uA.
     - blocks power-down current
     - The internal reset forces both flip-flops to S0 and holds the internal clock low.
     - powerdown bench, averaged 2 us after pd with clk running (row powerdown_current)
   * - 7
     - The edge that ended the search raised ready while Q still held a decision against vocm.
     - blocks valid output at ready
     - cal falls on the stopping edge, ready rises eight cycles later (see A4), and the clock gate closes after that.
     - wake bench judges Q from the first track edge after ready, and ``ready_us`` moves to the first right edge if Q is wrong there; ``tests/test_logic.py``
   * - 8
     - A supply ramp with pd low leaves the logic unreset, with a closed clock gate and random codes.
     - degrades margin
     - bias_ok joins pd as the internal reset, and the settle count starts after it.
     - ``tests/test_logic.py`` reset test with bias_ok low (RTL in Icarus); bias_start bench from a supply ramp. The logic_reset row and a whole-channel supply-ramp run are not built yet.
   * - 9
     - Minimum-length switches at ss_cold track a threshold near 0.575 V with a 5 to 9 ns time constant against a 4 ns track phase.
     - degrades margin
     - Every signal switch is drawn long.
     - wake bench at ss_cold (row function)
   * - 10
     - Every search decision has the same sign, so the kick adds to the step and 1.3 mV plus 0.3 mV passes 1.5 mV.
     - blocks residual at the largest LSB
     - LSB window 0.70 to 1.15 mV and a decision-dependent kick of 0.15 mV. The 0.75 mV stretch is out of reach with this bank.
     - kickback bench after either previous decision (``diff_mv``, ``kick_dep_mv``); trim bench ``lsb_mv`` at every corner. The mean step reads 0.65 mV at ss_cold, 1.14 mV at tt and 1.58 mV at ff_hot, so the window holds at tt only (doc/notes, trim weight over corners), and the case stays open with the rows trim_range_pos, trim_range_neg and trim_step in signoff/pending.
   * - 11
     - Counted from the clk pin, the decision adds the clock generator and output buffer, 1.7 to 2.0 ns at ss_cold.
     - blocks decision time unless the edge is stated
     - Decision time runs from clk1 at the comparator to Q at the macro output. Latency from the clk pin is printed beside it.
     - decision bench prints ``time_ns`` and ``latency_ns``. From clk1 it reads 1.06 ns at tt, 1.26 ns at ff_hot and 3.02 ns at ss_cold in the CI run, so the row decision_time is open and listed in signoff/pending.
   * - 12
     - The CPU budget did not count runs, and 35 whole-channel runs came to 49 minutes on 8 cores.
     - degrades the CI time
     - Runs are counted by bench in simulated microseconds, and the offset bench is held to about 4.5 us.
     - README records the CPU minutes per simulated microsecond of the wake deck (about 9.1 against the 1.6 assumed) and the wall time of CI (2 h 19 min on 8 cores for 30 whole-channel runs (7 wake, 22 offset, 1 power-down) and the block benches, against 31 minutes assumed), so the case holds and the CI time stays well over the budget; no run was dropped to meet it.
   * - 13
     - With noise on, the model's codes differ from the noiseless transistors by 2 or more in 3 to 10% of calibrations.
     - degrades margin
     - The agreement run is noiseless, and noise stays in recorded make targets.
     - not covered yet: the model is not built
   * - 14
     - Long-channel devices here have the lower threshold, so a long-L off device is no low-leakage switch.
     - degrades power-down current
     - Every power-down path runs through a short-channel device held off at its rail, or two off devices in series.
     - powerdown bench at ff_hot (row powerdown_current)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With no hold capacitor, kT/C noise on the comparator gates is about 0.9 mV rms. One wrong decision 1.8 mV short of the trip point is taken as the flip and freezes the code, so about 2% of wake-ups stop early by more than 1.5 mV. Noiseless transients cannot show it.
     - degrades residual
     - The first decision and every candidate flip are a majority of three at the same code, and the search goes on when a flip is not confirmed. The four extra cycles come from the settle count (32 to 28).
     - ``tests/test_logic.py`` (a single wrong sample does not stop the search, a confirmed flip does). A noise term in the residual budget needs the model, which is not built, so the case stays open.
   * - A2
     - A supply ramp with pd low starts the TIA from 0 V, where the clamps, driven by pd alone, do nothing, so the TIA can hold its dead state while ready rises.
     - blocks function after a supply ramp
     - The TIA clamps and bypass switches take the internal reset (pd or a low bias_ok) in place of pd, and a start-up branch in the TIA pulls the first stage out of the dead state. The README states that pd must be held high until vdd is in range.
     - tia_loop operating point at every corner with no nodeset; the wake bench from a 4 us supply ramp with pd low (``tramp``), run outside CI at ss_cold, see the README: no dead state, but the calibration finishes while vdd is still ramping and keeps codes (1 and 8) that leave 34 of 101 samples wrong. The rule on pd excludes this use; a supply detector is not built, so the case stays open and is listed in signoff/pending (supply_ramp_wake).
   * - A3
     - The residual rows see one point of a trim step at each corner, and no row limits the step itself, so a large LSB can pass while a real part keeps 1.7 mV.
     - degrades residual
     - A project row holds the largest measured step of either bank to 1.35 mV, which leaves the 0.15 mV decision-dependent kick of the budget.
     - trim bench ``step_max_mv`` (project row trim_step). It reads 1.57 mV at tt, 0.75 mV at ss_cold and 2.29 mV at ff_hot, so the row is open and listed in signoff/pending (doc/notes, trim weight over corners).
   * - A4
     - While cal and trk are both high, vthp and vthn were joined through two track gates and the cal gate, so a filtered threshold source sags by about 36 mV and is still 29 mV low at ready.
     - degrades the first decisions after ready
     - The cal gate conducts only while cal is high and trk is low, so REF+ and REF- sample the threshold and then share charge, with no path between the pins. That left a sag of about 2.6 mV, still 1.7 to 1.8 mV at ready two cycles after cal, so ready now rises eight cycles (128 ns) after cal falls, which gives the 100 ns filter time to recover.
     - threshold_filter bench with 10 kOhm and 10 pF on each threshold pin (project row threshold_at_ready, 1.5 mV): 0.71 mV at tt on the schematic (``signoff sim`` of that bench); the CI run gives every corner.
   * - A5
     - The IN pair sits at vocm and the REF pair at the threshold common mode, up to 50 mV apart, so the two pairs have different gm and a 100 mV threshold trips at about 117 mV.
     - blocks edge accuracy
     - Not fixed yet. A cross-connected quad was tried and dropped (doc/notes, threshold common mode). Tails with a biased current source, or vocm brought out as the reference of the threshold source with a narrower common-mode range, are the candidate fixes.
     - threshold_cm bench (project row threshold_cm_error, 1.5 mV). The shift reads 5.4 mV at tt, 20 mV at ss_cold and 3.3 mV at ff_hot, so the row is open.
