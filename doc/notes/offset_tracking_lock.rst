Offset tracking locked by the comparator's memory
=================================================

On the extracted core the offset bench does not find the residual to its 0.05 mV step. Three changes that should not move the figure were each run once at tt with +200 nA (signoff sim of offset with ``--samples 0 --at istray=2e-7``, extracted core), against after_mv = -1.10 mV with the committed deck and settings:

.. list-table::
   :header-rows: 1

   * - change
     - after_mv
     - before_mv
     - locked samples, q high and q low
   * - none
     - -1.10
     - -21.18
     - -0.85 and -1.39 mV
   * - shorter schedule after trim (LED ramp from ready, halving stages of 3, 2, 2, 2 and 2 cycles, window of 8)
     - -1.55
     - -21.32
     - -1.28 and -1.82 mV
   * - largest timestep 400 ps instead of 100 ps
     - +0.14
     - -21.26
     - +0.42 and -0.12 mV
   * - largest timestep 400 ps and chgtol 1e-13
     - +0.29
     - -33.25
     -

The dark level (zero_mv) agreed within 0.005 mV in the first three runs, so the TIA and the calibration did not move there. What moves is the point where the bang-bang search stops. Once the input is near the trip point the decisions alternate every cycle, and the sampled TIA difference alternates with them by about 0.54 mV, higher before each decision for q high. This is the decision-dependent kick at the TIA output, larger than the 0.1 mV final step, so the search stops wherever it arrives and stays there. The runs with 100 ps and 400 ps steps took opposite decisions on the same input (0.24 mV) at the first tracking cycle and then locked 1.2 mV apart. The comparator therefore decides an input within about 1.3 mV either way depending on its past decisions, which is the memory also seen in the decision and trim benches (signoff/pending, rows decision_time and trim_step).

Within one run the window length matters little. Taking the first 8 cycles of the 16-cycle window moved after_mv by 0.015 mV in the first run above, and by 0.009 mV and 0.025 mV in schematic runs at tt with -200 nA and at ff_hot with +200 nA, so the shorter window would have been taken had the lock point held.

Until the memory is removed, after_mv is repeatable only to about 1.3 mV at tt on the extracted core, against the 1.5 mV limit, and no change of the schedule or the simulator settings can be shown to keep it within 0.05 mV. The chgtol setting also moved before_mv by 12 mV and made 4 wrong samples in the wake bench at tt, so it is wrong, not only unrepeatable. The committed deck and settings were kept.
