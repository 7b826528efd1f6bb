Reset of the logic by a low bias_ok from an unknown state
=========================================================

The reset test (tests/logic/tb_reset.sv) starts six instances of wef_calctrl with every flop unknown, holds the reset by pd high or by bias_ok low with pd low, and runs trk, stops it high or stops it low. On the RTL of d3ddf39 the three pd cases were clean, but the three bias_ok cases left cal, ready, byp, dp and dn unknown from the start until the pd pulse that ends the held reset, 2979 samples in all (Icarus 4-state, `python3 -m pytest tests/test_logic.py` with the reset test added).

The cause was the mask that kept a lost bias_ok after ready from restarting the search. The internal reset was pd or a low bias_ok unless ready_q was set, and ready_q is itself a flop that the reset clears. From an unknown state the mask was unknown, so the reset was too. In silicon, a logic that powers up with ready_q set and pd low is never reset by the bias start-up and raises ready with random codes, the fault that bias_ok joined the internal reset to prevent.

The fix makes a low bias_ok reset the search in every state and moves the memory of the loss into the flop that records it:

- The search is reset by pd, by a low bias_ok and by a recorded loss. A loss after ready therefore holds the search in reset until the next pd, and no second search starts.
- ready_q is cleared by pd alone. It is steady when bias_ok falls, and the flop that records the loss has no race with the reset that the loss starts.
- ready is the AND of ready_q, bias_ok and the absence of a recorded loss. It falls as soon as bias_ok falls, before the loss is recorded.
- A recorded loss closes the clock gate, which the held reset would otherwise keep open, so the logic draws no clock power while it waits for pd.

After a loss the outputs now hold their reset values (cal and byp high, both codes at 1, ready low) instead of keeping the codes. The flop that records the loss is cleared only by pd, so after a power-up with pd low it stays unknown, and ready can stay low until the first pd. The reset test therefore pulses pd before it releases the bias_ok cases, as the port table requires pd high at power-up.

With the fix the reset test reports no unknown output in any of the six cases, and the RTL testbench's case of a 140 ps loss after ready checks that ready and the search stay at their reset values for 100 cycles until pd.

The change moves nothing before a loss. The wake bench at tt on the extracted core, with the logic of e2e1709 co-simulated (`signoff sim signoff/frontend.toml wake --corner tt --at istray=2e-7`, and with -2e-7, at ff3d08c), calibrated to codes 22 and 1 and to 1 and 20, with ready at 1.085 us and 1.053 us, no wrong sample of 129 and 0.656 mW of active power at either sign. Each run took about 16 minutes of wall time beside other benches. The whole channel was not run after a loss of bias, so the analog blocks with cal and byp high after a loss have not been simulated.
