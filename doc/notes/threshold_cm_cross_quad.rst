Threshold common mode: cross-connected input quad
=================================================

The threshold_cm bench shifts the threshold common mode by +-50 mV about 0.58 vdd and finds the trip point at a threshold of +-100 mV. On the schematic with one pair for the signal and one for the reference, each on its own clocked tail, the trip moved by 5.4 mV at tt, 20.0 mV at ss_cold and 3.3 mV at ff_hot against 1.5 mV. The sign follows the product of the shift and the threshold, so it is a gain error: the tails are switches, the current of each pair follows the common mode of its own gates, and with an overdrive near 0.25 V at ss_cold a 50 mV shift moves the gm of the reference pair by about 20%.

Attempt 1 (recorded here, dropped): the quad was cross-connected, one pair comparing inp with refp and the other refn with inn, so that the shift enters the two pairs with opposite signs. The bench then read 4.96 mV at tt, 19.1 mV at ss_cold and 4.4 mV at ff_hot (``signoff sim`` of threshold_cm at each corner, schematic). The shift does cancel at zero threshold, but at a threshold of 100 mV the two cross-connected pairs sit at common modes 100 mV apart and have different gm, which brings back the same product of shift and threshold. The change was taken out again.

What stays open: tails whose current does not follow the gate common mode (a biased current source in series with each clocked tail switch), or vocm brought out as the reference of the threshold source with a narrower common-mode range. Neither is built; the row is in signoff/pending.
