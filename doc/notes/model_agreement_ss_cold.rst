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

Not fixed. The same conditions act on the transistors alone after ready, when the threshold gates track again and the REF common mode returns to the pins, so they may also add to the residual offset at ss_cold. The row stays in signoff/pending with these figures.
