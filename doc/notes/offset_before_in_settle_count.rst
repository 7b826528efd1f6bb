Offset bench: the trip with the reset codes during the first settle count
=========================================================================

The offset bench used to find the trip point with the trim at its reset codes after the calibrated trip, by pulsing pd for 40 ns and tracking during the settle count that followed. That second wake-up cost about 0.5 us of the 2.5 simulated microseconds of each of the 22 offset runs, which are half of the whole-channel CPU time.

The same tracking now runs in the dark during the settle count of the first wake-up, when the codes are at their reset values as well. Its input is taken away about six cycles before the search begins. In the run below the TIA difference settled to within 0.01 mV of its dark value by the third decision of the search's first vote, far from any flip.

The calibration then finished on a code one step away from the one the old deck reached at tt, which is the spread within one step that the residual allows: after_mv read -1.155 mV with the old deck and 0.158 mV with the new one, with before_mv at -21.75 and -21.55 mV (signoff sim of offset at tt with +200 nA, schematic, the comparator with the second stage that waits for the latch nodes to part). At ss_cold with -200 nA the new deck read 0.087 mV. The simulated time fell from 2.47 us to about 1.6 us at tt.
