Model codes seven off: trips taken with tie cells
================================================

The first run of the model bench at tt missed model_agreement by 7 codes. The model stopped at dp 29 with +200 nA and dn 26 with -200 nA, and the whole channel on transistors stopped at dp 22 and dn 20 (``signoff sim signoff/frontend.toml model --corner tt`` at c0e889d, extracted core). The TIA parameters agreed with the offset bench's reading of the same input: the TIA deck gave 19.92 mV at the hold capacitors for +200 nA and the core's trip at codes 1 and 1 was -1.30 mV, which adds up to the -21.18 mV that the offset bench reads before calibration at tt.

Cause: the trip decks of measure/trim.py, which the model bench calls for its trip table, forced each code with one tie cell a bank. In the macro every bit has its own sg13g2_buf_2. The bank units' channels are charged through the driver while the latch nodes fall, and a tie cell is too weak for that within the decision, so a count moved the trip less in the trim decks than in the macro. With the tie cells the p bank read 17.47 mV at code 26 and 20.15 mV at code 29. The same decks with a sg13g2_buf_2 on every bit read 19.93 mV at code 22 and -20.37 mV at codes 1 and 20, so the flips fall where the transistors put them (scratch run at tt of the trim decks with per-bit sg13g2_buf_2 drivers, on the run's own header and netlist).

Fix: the trim decks take the macro's own per-bit drivers (commit 4683196, not on this branch). The model bench keeps calling measure.trim.write_deck and measure.trim.trip_from_log, so it takes them with that change. In a scratch merge of cacf2f7 with e4401c6 the bench read 0 codes at tt and ff_hot (doc/notes, model codes two off at ss_cold).
