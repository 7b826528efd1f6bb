Model codes two off at ss_cold: the trip moves during calibration
==================================================================

With the trip decks on the macro's per-bit drivers, the model bench met model_agreement at tt and ff_hot (0 codes) and missed it at ss_cold by 2 codes. With +200 nA the model stopped at dp 37 and the transistors at 36, and with -200 nA the model stopped at dn 33 and the transistors at 35 (``signoff sim signoff/frontend.toml model --corner ss_cold`` in a scratch copy of c0e889d with the per-bit drivers in the trip decks, extracted core).

The model's TIA deck gives -28.99 mV at the hold capacitors for -200 nA, and the trip decks put the n bank at -28.59 mV at code 32, -29.51 mV at code 33 and -30.43 mV at code 34, so a noiseless search stops at 33. A rerun of the transistor calibration at -200 nA that saved the TIA outputs and the four hold nodes (same deck, scratch) showed the following at every decision of the search.

.. list-table::
   :header-rows: 1

   * - Quantity, 1 ns after the fall of trk
     - Value
   * - TIA output difference
     - -29.29 mV
   * - held input difference, inp - inn
     - -30.60 mV
   * - held threshold difference, refp - refn, while the cal gate shorts them
     - -0.62 mV
   * - common mode of inp and inn
     - 0.625 V
   * - common mode of refp and refn
     - 0.641 V, against 0.626 V at the threshold pins

q stayed 0 at code 34 and turned 1 at code 35. Referred to the TIA output, as the trip decks refer it, the comparator's trip during the search therefore lay 1.2 to 2.1 mV above the trip decks' trip at the same codes. The positive sign also fits the +200 nA run, which stopped one code early.

Cause: during the search the threshold gates stay open and the cal gate holds REF+ and REF- together, so the REF pair's hold nodes are restored by nothing but the cal gate. Their common mode rose 15 mV above the threshold's over the search, and a small difference stayed between them. The trip decks keep the threshold gates tracking a 10 kOhm source at 0.58 vdd, so they see neither. At ss_cold the trip moves strongly with the REF pair's common mode (the open row threshold_cm_error, 12.7 mV over ±50 mV). How much of the 1.2 to 2.1 mV each part gives was not separated.

Not fixed. The same shift acts on the transistors alone after ready, when the threshold gates track again and the REF common mode returns to the pins, so it may also add to the residual offset at ss_cold. The row stays in signoff/pending with these figures.
