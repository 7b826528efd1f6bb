Model codes two off at ss_cold: the trip moves during calibration
==================================================================

With the trip decks on the macro's per-bit drivers, the model bench met model_agreement at tt and ff_hot (0 codes) and missed it at ss_cold by 2 codes. Two runs at ss_cold gave the codes below, each ``signoff sim signoff/frontend.toml model --corner ss_cold`` with the core extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - +200 nA, model and transistors
     - -200 nA, model and transistors
   * - scratch copy of c0e889d with per-bit drivers in the trip decks
     - dp 37 and 36
     - dn 33 and 35
   * - scratch merge of cacf2f7 with e4401c6 (per-bit drivers sized to each bit, tail reference start-up)
     - dp 37 and 35
     - dn 33 and 33

The model's TIA deck gives 28.99 mV at the hold capacitors for +200 nA and -28.99 mV for -200 nA. The trip decks put the p bank at 28.85 mV at code 36 and 29.77 mV at code 37, and the n bank at -28.59 mV at code 32 and -29.51 mV at code 33, so a noiseless search stops at dp 37 and at dn 33. Reruns of the transistor calibrations that saved the TIA outputs and the four hold nodes (the bench's own decks, scratch) showed the following at every decision of the search.

.. list-table::
   :header-rows: 1

   * - Quantity, 1 ns after the fall of trk
     - +200 nA, merge
     - -200 nA, copy of c0e889d
   * - TIA output difference
     - 29.29 mV
     - -29.29 mV
   * - held input difference, inp - inn
     - 30.41 mV
     - -30.60 mV
   * - held threshold difference, refp - refn, while the cal gate shorts them
     - +0.47 mV
     - -0.62 mV
   * - common mode of inp and inn
     - 0.623 V
     - 0.625 V
   * - common mode of refp and refn
     - 0.641 V
     - 0.641 V, against 0.626 V at the threshold pins

In the merge the decision at +200 nA stayed 1 up to code 34 and turned 0 at code 35, where the trip decks put the flip at 37. In the copy of c0e889d the decision at -200 nA stayed 0 at code 34 and turned 1 at code 35, where the trip decks put it at 33. Referred to the TIA output, as the trip decks refer it, the comparator's trip during the search thus lay 1 to 2 mV from the trip decks' at the same codes.

Cause: during the search the threshold gates stay open and the cal gate holds REF+ and REF- together, so the REF pair's hold nodes are restored by nothing but the cal gate. Their common mode rose 15 to 18 mV above the input pair's over the search, and a difference of about half a millivolt stayed between them, with the sign of the decisions that the search repeats. The trip decks keep the threshold gates tracking a 10 kOhm source at 0.58 vdd, so they see neither. At ss_cold the trip moves strongly with the REF pair's common mode (the open row threshold_cm_error, 12.7 mV over ±50 mV). How much of the shift each part gives was not separated, and which way the search ends moved between the two runs.

The same conditions act on the transistors alone after ready, when the threshold gates track again and the REF common mode returns to the pins, so they may also add to the residual offset at ss_cold.

Fix
---

The model bench now takes its trips at the search's operating point (doc/model, model bench). The trip decks of measure/trim.py gained keyword arguments for it, and their defaults leave the trim bench's decks exactly as they were. The input pair sits at the TIA's output common mode from the model bench's own TIA deck, cal is high, byp is high for two cycles and then falls just after a rise of trk, and the bisected decision comes two cycles later. The decision before it is made at codes that give it the sign that the search repeats, and the probed codes switch in just after the last rise of trk. The step that the last decision leaves on the held threshold difference is measured in a kick deck and enters the model's comparator as kick_v.

Two other ways were tried in scratch decks at ss_cold on the run's header and this branch's cells, and were not kept.

* Leading the input 10 mV past the probe until the last track phase, to give the earlier decisions the search's sign. The hold nodes settle through the signal gates with a time constant of about 1.6 ns at ss_cold, so a single track phase left about a fifth of the 10 mV step on the held input, and the trips came out 2 to 3 mV low.
* byp high for one cycle only. The first decision of a deck starts from the operating point, and after it the REF hold nodes came back about 10 mV lower than after an ordinary cycle. Their common mode under the closed cal gate was then 0.631 V, against 0.635 V with two cycles and 0.640 V in the whole channel.

With two cycles, the trip decks put the flip at +200 nA where the whole channel put it. At code 34 a held input of 29.0 mV at the TIA output gave 1 and at code 35 it gave 0 (scratch decks at ss_cold, input common mode 0.6165 V), where the earlier trip decks gave about 27.9 mV at code 35 and a model stop at 37.

Result
------

``signoff sim signoff/frontend.toml model --corner ss_cold`` at dbe8ec2 (extracted core) read code_error 0. The model stopped at dp 35 with +200 nA and dn 33 with -200 nA, as the whole channel did. The bench measured kick_v = 0.61 mV, a trip at codes 1 and 1 of -0.52 mV after a decision of 1 and -1.12 mV after a decision of 0, and an input common mode of 0.622 V and 0.624 V. The trips around the flips were 28.39 and 29.37 mV at dp 34 and 35, and -28.24 and -29.21 mV at dn 32 and 33, against the TIA's ±28.99 mV. The earlier trip decks had put dp 35 at about 27.9 mV, so the operating point moves the trip about 1.4 mV there.

At tt the same command at dbe8ec2 read 0 codes (dp 22 and dn 20 in both), with kick_v of 0.002 mV, so the held threshold keeps next to nothing of the last decision there.
At ff_hot it read 0 codes (dp 13 and dn 11 in both), with kick_v of 0.0002 mV. The row is met at every corner and has left signoff/pending.

The bench now takes more CPU time than before, 24.7 minutes at tt, 32.4 at ss_cold and 18.8 at ff_hot, against about 20 a corner, since a bisection step of these decks simulates 60 ns instead of 12 ns. At ss_cold about 4 minutes went into bisecting one trip again over the whole window, after the first probe's estimate from a step of 1 mV a count missed the flip.
