Offset schedule at ss_cold
==========================

To shorten the CI, the offset bench of 59d21c8 started its zero-signal window at 0.19 us after ready instead of 0.20 us, tracked from 0.26 us instead of 0.30 us, held each step of the halving schedule for fewer cycles (1.6 mV for 3, then 2 cycles each at 0.8, 0.4, 0.2 and 0.1 mV) and took the trip from the last 8 cycles instead of 16. Each run ended 0.26 us sooner. At tt the residual moved by 0.05 and 0.08 mV at the two stray signs and at ff_hot with +200 nA by 0.01 mV (signoff sim of offset with --samples 0, extracted core), and the change was kept on those runs alone.

In the `.ci/run` of 0f025e2 both ss_cold runs gave no residual. With +200 nA the decisions flipped to 0 on the third cycle of tracking, when the sampled difference had reached -1.9 mV, but the input went on to -4.2 mV, because the bench's input reaches the hold nodes through the TIA, whose closed-loop bandwidth is lowest at ss_cold (7 MHz), so the samples lag the steps by two cycles. The steps of 0.2 and 0.1 mV that followed brought it back by only 2.5 mV before the window, whose 8 decisions were all 0, and a window with one kind of decision gives no trip.

The former schedule, whose longer steps let the samples catch up with the input, is back in place. It gave a residual at every corner, stray sign and mismatch sample in the `.ci/run` of 74a069a. A shorter schedule has to be tried at ss_cold first, where the TIA is slowest.
