Design review findings
======================

The plan of the channel was reviewed before any circuit existed, the first cut was reviewed once it had run at every corner, and the revised plan and a second set of cases were read again against the requirements. Each finding below held, and the plan or the circuit was changed to its fix. No requirement was eased. The last column names the test or the sign-off row that covers the finding, or says plainly that nothing covers it yet. The figures of every row are in the README, with the run that made them.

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
     - trim bench prints both ranges with their sign (rows trim_range_pos and trim_range_neg); ``tests/test_trim.py`` fails on a wrong sign; planted fault ``bank_codes_swapped`` (code buses to the opposite banks, in schematic and layout), aimed at trim_direction since D7 and seen to fail it at tt (-0.97 mV, signoff sim of noise on a patched copy of 0a1e4e4).
   * - 2
     - Dark calibration against a lit channel adds 1 uA times the Rf mismatch, 1.1 mV at one sigma with narrow rhigh.
     - blocks residual when lit
     - Each Rf is about 1000 um2. The offset bench finds its trip points with 1 uA in each diode.
     - offset bench at both stray signs (residual_offset) and over 8 mismatch samples (residual_offset_mismatch).
   * - 3
     - Bits weighted by width share one drawn-width offset, so a carry can step 0.6 to 2.7 LSB or go backwards.
     - degrades residual
     - Each bank is 63 repeated unit instances, with no m=.
     - trim bench ``step_max_mv`` (project row trim_step); mismatch samples of the offset bench.
   * - 4
     - A vdd divider gives vocm = 0.63 V at 1.08 V, 70 mV below the old level table, and a REF pair calibrated at vocm but run at the threshold common mode brings back part of its offset.
     - degrades margin at ss_cold
     - vocm is 0.58 vdd and the levels are taken at 0.63 V. During calibration REF holds the midpoint of vthp and vthn.
     - wake bench at ss_cold with the threshold at +-100 mV (row function); threshold_cm bench (project row threshold_cm_error).
   * - 5
     - In power-down the floating TIA input drifts to 0 V under stray light, and the TIA then holds a stable dead state.
     - blocks wake-up and function
     - Clamps hold tiap and tian at vdd in power-down, and a switch across each Rf is closed in power-down and for 4 cycles after release. A start-up branch pulls the first stage out of the dead state.
     - wake bench from the pd-high operating point at -200 nA and +200 nA (rows function, wake_time, cal_converges) and at 0 (function_typical); tia_start bench from every TIA node at 0 V (row tia_startup).
   * - 6
     - A TSPC node held by charge alone leaks to mid-rail in power-down at ff_hot, and the next gate draws about 10 uA.
     - blocks power-down current
     - The internal reset forces both flip-flops to S0 and holds the internal clock low.
     - powerdown bench, averaged 2 us after pd with clk running (row powerdown_current).
   * - 7
     - The edge that ended the search raised ready while Q still held a decision against vocm.
     - blocks valid output at ready
     - cal falls on the stopping edge, ready rises eight cycles later (see A4), and the clock gate closes after that.
     - wake bench judges Q from the first decision after ready, and ``ready_us`` moves to the first right decision if Q is wrong there; Icarus bench in ``tests/test_logic.py``.
   * - 8
     - A supply ramp with pd low leaves the logic unreset, with a closed clock gate and random codes. The settle count also started before the bias was up.
     - degrades margin
     - bias_ok joins pd as the internal reset until ready, and the settle count starts after it.
     - Icarus reset test from the unknown state, held by pd or by a low bias_ok (row logic_reset); bias_start bench from a supply ramp (row bias_startup). The whole-channel run from a supply ramp is recorded under A2.
   * - 9
     - Minimum-length switches at ss_cold track a threshold near 0.575 V with a 5 to 9 ns time constant against a 4 ns track phase.
     - degrades margin
     - Every signal switch is drawn long.
     - wake bench at ss_cold (row function); tia_loop bench prints how much of a hold-node step is left at the end of track.
   * - 10
     - Every search decision has the same sign, so the kick adds to the step and 1.3 mV plus 0.3 mV passes 1.5 mV.
     - blocks residual at the largest LSB
     - The largest step is held to 1.35 mV with a decision-dependent kick of 0.15 mV. The 0.75 mV stretch is out of reach with this bank.
     - kickback bench after either previous decision (row kickback, and ``kick_dep_mv``); trim bench at every corner (project row trim_step).
   * - 11
     - Counted from the clk pin, the decision adds the clock generator and output buffer, 1.7 to 2.0 ns at ss_cold.
     - blocks decision time unless the edge is stated
     - Decision time runs from clk1 at the comparator to Q at the macro output. Latency from the clk pin is printed beside it.
     - decision bench prints ``time_ns`` and ``latency_ns`` (row decision_time, on the schematic in signoff/frontend.toml and on the extracted core in signoff/core.toml).
   * - 12
     - The CPU budget did not count runs, and 35 whole-channel runs came to 49 minutes on 8 cores.
     - degrades the CI time
     - Runs are counted by bench in simulated microseconds. See R8.
     - README records the CPU minutes per simulated microsecond of the whole-channel benches and the wall time of CI.
   * - 13
     - With noise on, the model's codes differ from the noiseless transistors by 2 or more in 3 to 10% of calibrations.
     - degrades margin
     - The agreement run is noiseless, and noise stays in recorded make targets.
     - not covered: the model is not built (listed in signoff/pending).
   * - 14
     - Long-channel devices here have the lower threshold, so a long-L off device is no low-leakage switch.
     - degrades power-down current
     - Every power-down path runs through a short-channel device held off at its rail, or two off devices in series.
     - powerdown bench at ff_hot (row powerdown_current).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The function figure ignored every sample within 100 ns of a threshold crossing, which hid trip errors up to 54 mV, so an uncalibrated channel read zero errors.
     - wrong figure for function
     - Each Q is judged against the TIA difference sampled for it, less its dark level after ready, with a margin of 3 mV; the difference is read where trkb starts to rise, before the switches' own turn-off spike reaches the TIA output (doc/notes, wrong count-bit samples at the ±100 mV threshold). A run that did not reach the end of the encoder period, or whose ready fell again, gives no count. A search that moved no counter, or ran one to 62, is not converged.
     - ``tests/test_wake.py``: a 5 mV trip error gives errors in at least three of eight sampling phases and a third of it gives none; codes (1, 1) at ready are not converged; a short run and a lost ready give no count; a 50 mV spike at the switches' turn-off is not taken for signal, and a run without a trkb rise before a trk fall fails. The first run of the new figure found one wrong sample at ss_cold with the first cut's comparator, 7.7 mV past the +100 mV threshold, which the old figure had hidden (see A5).
   * - R2
     - The search keeps the code at which the decision flipped, so the residual lies anywhere within one step, and the rows sampled only the two ends of the stray light. The offset bench resolved a trip to 0.15 mV.
     - blocks residual_offset in truth
     - The largest step at every corner bounds the residual (project row trim_step). The offset bench moves its input against every decision, in steps that halve from 1.6 mV to 0.1 mV at the TIA output (scaled by a replica of Rf at each corner), and takes the trip midway between the samples decided high and low over the last 16 cycles, which resolves it to 0.05 mV.
     - trim bench at every corner (row trim_step); offset bench. The simulated decision toggles over about 0.3 mV near the trip and the search can end on either neighbouring code, so the residual moves by up to a step with the simulator tolerance (doc/notes, repeatability of the residual offset).
   * - R3
     - With 19 fF hold capacitors the comparator inputs fell about 157 mV during a decision, and kT/C on four hold nodes gave 0.9 mV rms per decision.
     - degrades decision time, blocks residual under noise
     - Hold capacitors sized by kT/C, and votes of five at a candidate flip.
     - noise bench at every corner (project row noise_to_step, open: the estimate is about 0.9 of the smallest step at tt and ss_cold against 0.5, and gives no ratio at ff_hot); Icarus bench (votes of three and five). Model calibrations under noise need the model, which is not built.
   * - R4
     - The trim weight follows the first stage's I/gm, which varied three times over the corners with switch tails, so the range missed at ss_cold while the step missed at ff_hot. The same cause scaled the threshold with its common mode.
     - blocks trim_range, trim_step, threshold_cm_error
     - First stage with current-source tails under the clock switches, biased so that the pairs hold their overdrive.
     - trim bench and threshold_cm bench at every corner. The static I/gm of the pair now varies 1.15 times over the corners and the range holds at every corner, but the largest step is still over its limit at ff_hot and the threshold common mode still moves the trip by about 12 mV at ss_cold, so trim_step and threshold_cm_error stay open (doc/notes, first stage at a fixed overdrive).
   * - R5
     - A minimum-length cross-coupled pair at ss_cold starts to regenerate with Vtn + abs(Vtp) near 1.15 V against a 1.08 V supply, and the decision took 3.02 ns.
     - blocks decision_time
     - Latch devices longer than minimum, sized with the banks and the tails.
     - decision bench at ss_cold on the schematic (signoff/frontend.toml) and on the extracted core (signoff/core.toml). The latch is now 12 um wide with its nmos at 0.25 um and its pmos at 0.15 um, the second stage conducts only once the latch nodes part, and the NAND latch and output buffers sit in rows of their own. The extracted core reads 1.05, 1.44 and 1.15 ns at tt, ss_cold and ff_hot (signoff sim of decision in signoff/core.toml; doc/notes, decision time with the extracted wire loads).
   * - R6
     - The TIA stability bench loaded each output with 25 fF and started from nodesets, so no bench showed the TIA leaving its dead state.
     - degrades TIA margins, start-up not shown
     - tia_loop carries the track-and-hold as its load; tia_start runs from every TIA node at 0 V.
     - tia_loop (rows tia_dm_phase_margin, tia_cm_phase_margin) and tia_start (row tia_startup) at every corner. The common-mode margin had been held down by a positive common-mode loop through the input pair's tail (doc/notes, TIA common-mode phase margin).
   * - R7
     - A 140 ps low pulse on bias_ok after ready reset the logic and started a second search with the LED on.
     - blocks function after a supply disturbance
     - After ready a lost bias_ok clears ready and holds it low until the next pd release, with no second search. The internal reset of TIA and clock generator is pd or, until ready, a low bias_ok. The first form masked the logic's reset with ready_q, which left every output unknown from an unknown power-up state, so a recorded loss now holds the search in reset until pd, with its outputs at their reset values (doc/notes, reset of the logic by a low bias_ok from an unknown state).
     - Icarus bench case in ``tests/test_logic.py`` (140 ps pulse after ready, then a held loss; ready stays low and the search stays in reset for 100 cycles, a pd pulse recovers); logic bench around the model (row logic_bench).
   * - R8
     - The whole CI took 118 of its 120 minutes. ngspice drops trtol from 7 to 1 for the whole circuit beside any XSPICE device, which doubled the timepoints of the whole-channel decks.
     - blocks every landing
     - xtrtol keeps trtol at 7 (doc/notes, XSPICE devices and the truncation-error tolerance), and the whole-channel decks run at reltol 1e-3.
     - CI wall time recorded in the README, with the CPU minutes per simulated microsecond of each whole-channel bench.
   * - R9
     - The decision bench loaded Q with one inverter, the kickback row read the TIA output where the kick is a hundred times smaller than at the hold nodes, and the bias start-up bench timed the whole supply current.
     - flattering figures
     - Q loaded as in the macro (pin load and the logic's input buffer); the kick is the larger of the TIA output and the hold nodes; the bias start-up is timed at the ibias line.
     - decision, kickback and bias_start benches.
   * - R10
     - Two logic tests could not fail (a count of runs, and a ready edge taken from the reference model), the Icarus bench never stopped on a failure, and the wake tests passed with stray light added twice or ignored.
     - weak tests
     - The bench ends with $fatal on any failure and pytest reads its exit code; ready edges are read from the logic itself and compared with closed-form values; the count of runs is checked against the count of ready edges; the function figure takes the stray light from the sampled dark level, not from a parameter.
     - ``tests/test_logic.py``, ``tests/test_wake.py``.
   * - R11
     - The CI script checked for iverilog and verilator but installed neither, nor patch, and the README's commands assumed make and a compiler.
     - blocks CI on a fresh machine
     - ``make deps`` installs the Debian and Python packages, and every make target and .ci/run call it.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R12
     - Calibration runs dark and the channel runs lit. The TIA's input common mode falls about 90 mV from dark to lit, and mismatch turns that into a shift of the output difference with sigma 0.23 mV, up to 0.51 mV over 8 samples at tt.
     - degrades residual_offset_mismatch
     - Budgeted as its own line of the residual.
     - offset bench over the mismatch set (dark calibration, lit trips).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Comparator tails fed from the constant-gm reference give I/gm proportional to 1/(mu R), a 5.4 times spread, and a fixed current alone still varies 1.5 to 1.7 times with temperature.
     - blocks cal_converges, residual_offset
     - The first stage holds its overdrive (see R4); the pair's I/gm is printed from an operating point at three corners.
     - trim bench at every corner; the first-stage operating-point deck (benches/first_stage.sp).
   * - P2
     - A current source and switch under the REF pair at ss_cold leave about 20 mV of overdrive under the lowest threshold common mode.
     - blocks threshold_cm_error
     - The tail's headroom at ss_cold under 0.576 V is part of the first stage's sizing.
     - threshold_cm bench at ss_cold.
   * - P3
     - 300 fF hold capacitors switched onto a 10 kOhm, 10 pF threshold every cycle during calibration sag it by about 17 mV.
     - blocks threshold_at_ready
     - During calibration the threshold gates sample once (while byp is high) and stay open, while the cal gate holds REF+ and REF- shorted.
     - threshold_filter bench (project row threshold_at_ready).
   * - P4
     - The comparator's own noise with the smallest unit is near 0.63 mV at ff_hot, so an absolute noise budget was wrong.
     - degrades residual under noise
     - The budget is half the smallest step at each corner, with votes of five at a candidate flip.
     - noise bench at every corner (project row noise_to_step, open, see R3); Icarus bench.
   * - P5
     - The CPU table did not add up to its own 45-minute target.
     - degrades the CI target
     - Rates taken from runs of this configuration.
     - README, CPU and CI time.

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
     - With no hold capacitor, kT/C noise on the comparator gates is about 0.9 mV rms, and one wrong decision 1.8 mV short of the trip point froze the code, so about 2% of wake-ups stopped early by more than 1.5 mV.
     - degrades residual
     - The first decision is a vote of three and a candidate flip a vote of five at the same code, and the search goes on when a flip is not confirmed. Hold capacitors are sized by kT/C.
     - Icarus bench (two wrong samples are outvoted, three confirm a flip); noise bench (project row noise_to_step). The rate of early stops under noise needs the model's calibrations, which are not built (listed as residual_noise).
   * - A2
     - A supply ramp with pd low starts the TIA from 0 V, where clamps driven by pd alone do nothing, so the TIA can hold its dead state while ready rises.
     - blocks function after a supply ramp
     - Clamps and bypass take the internal reset, a start-up branch pulls the TIA out of the dead state, and the ports require pd high until vdd is in range.
     - tia_start bench (row tia_startup); the wake bench from a 4 us ramp (``tramp``), run once at ss_cold on the first cut outside CI: no dead state, but the calibration ended while vdd was still ramping and left 34 of 101 samples wrong. A supply detector is not built, so the case stays listed (supply_ramp_wake).
   * - A3
     - The residual rows see one point of a trim step at each corner, and no row limited the step, so a large LSB could pass while a real part kept 1.7 mV.
     - degrades residual
     - Project row trim_step holds the largest step of either bank to 1.35 mV, leaving 0.15 mV for the decision-dependent kick.
     - trim bench at every corner (row trim_step).
   * - A4
     - While cal and trk were both high, vthp and vthn were joined through the track gates and the cal gate, so a filtered threshold sagged by about 36 mV and was still 29 mV low at ready.
     - degrades the first decisions after ready
     - The threshold gates sample once and then stay open during calibration, the cal gate shorts REF+ and REF- only then, and ready rises eight cycles after cal falls.
     - threshold_filter bench with 10 kOhm and 10 pF on each pin (project row threshold_at_ready).
   * - A5
     - The IN pair sits at vocm and the REF pair at the threshold common mode, up to 50 mV apart, so with switch tails the two pairs had different gm and a 100 mV threshold tripped up to 20 mV off at ss_cold.
     - blocks edge accuracy
     - Current-source tails hold each pair's gm whatever its gate common mode (see R4).
     - threshold_cm bench (project row threshold_cm_error); function rows, since the wake bench now judges every decision to 3 mV.

Review of the drawn core
------------------------

The channel with the drawn and extracted core was read as a design review: the netlists, benches, measurements, logic, layout script, sign-off configurations and documents, with short runs of the trim, bias_start and decision benches at single corners. The findings below are faults that the rows did not show.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The benches that force codes drove every bit from one shared tie cell, where the macro gives each bit its own buffer and wire. With a buf_2 on every bit, as the logic then had it, the p bank's carry from 31 to 32 moved the trip 0.35 mV backwards at tt, while the tie-cell bench read +0.97 mV.
     - wrong figures on trim_step and noise_to_step, hides a non-monotonic carry
     - Each bit's buffer is sized to its units (buf_1 for bits 0 and 1, then buf_2 to buf_16), in one subcircuit, wef_codedrive, that the logic and every bench that forces codes instantiate (doc/notes, backwards carry with one buffer a code bit).
     - trim bench at every corner over the carries 1 to 2, 3 to 4, 7 to 8, 15 to 16, 31 to 32 and 61 to 62 (project row trim_step_min, and trim_step); ``tests/test_trim.py`` fails on a backwards carry.
   * - D2
     - The replica loop that makes icmp had a zero-current state and no start-up device. From a 1 us supply ramp with pd low at ss_cold icmp stayed at zero to the end of the bench while bias_ok was high, so a search would have run on dead tails.
     - blocks bias_startup in truth
     - A copy of the loop current against a 0.4 uA sink drives a kick device on the loop until it runs, and bias_ok waits for both the reference current and icmp (doc/notes, start-up of the comparator's tail reference).
     - bias_start at every corner, with icmp loaded as the extracted core loads it and timed after the release and after the ramp (row bias_startup); powerdown at ff_hot (row powerdown_current).
   * - D3
     - The noise bench integrated the TIA's output noise only to its closed-loop bandwidth, while the noise-gain peak of the photodiodes reaches the hold capacitors up to their own bandwidth.
     - flattering figure on an open row
     - The TIA's density is weighed by the track-and-hold's own transfer and integrated far past the hold bandwidth; the step comes from trip decks with the macro's drivers.
     - noise bench at every corner (project row noise_to_step, still open); ``tests/test_noise.py`` with a spectrum that peaks above the closed-loop bandwidth.
   * - D4
     - The wake figure ignores samples within 3 mV of the threshold, so a trip error of 5 mV at plus or minus 100 mV is caught only at some phases of the clock.
     - flattering figure on function and function_typical
     - Not built yet. A trip of the calibrated channel at each threshold, found by halving, is planned with a project row at 1.5 mV.
     - nothing yet.
   * - D5
     - The layout document and the README gave device counts, decision times and sizes from earlier layouts.
     - stale document
     - Both now give the figures of a named run.
     - reading.
   * - D6
     - The specification names a dual-clock comparator with a NOR SR latch. The comparator precharges its second stage with clk1, leaves clks unused and holds Q in a NAND latch.
     - departs from the specification
     - Not built yet. The README states the departure.
     - nothing yet.
   * - D7
     - The planted fault bank_inverted_bit patched the core's schematic, which no bench simulates since the core is extracted, so it could move no figure.
     - fault that cannot be caught
     - It is replaced by bank_bits_reversed, a slip in the layout script's bit wiring (bank_p takes its code bus in reverse order, in layout and schematic alike, so LVS still matches). An inverted bit would need inverters drawn in the core, which has none. Both bank faults are aimed at the project row trim_direction, the sign of each bank's first carry, which the noise bench reads from three trip points a corner.
     - the faults bank_bits_reversed and bank_codes_swapped in signoff/frontend.toml.
   * - D8
     - Threshold-gate drive lines coupled unequally to REF+ and REF-, shifting the trip in operation from the calibrated one.
     - blocks residual_offset
     - Mirrored driver halves, twin spines, cal gate on the axis.
     - offset bench with a 10 kOhm, 10 pF threshold; residual_offset_stiff_threshold.
   * - D9
     - The README called decision_time met and said a low bias_ok resets the logic from any power-up state.
     - overclaim
     - The rows name the failing hot, low-supply corners; pd alone clears the recorded loss.
     - reading.
