Trim bench: clock phase at ss_cold
==================================

The trim bench tied the clock generator's reset low and read q at 6.9 ns, after the clk1 edge that it expected near 4.6 ns. At tt that edge came where expected. At ss_cold the clock generator settled into another phase at time zero: clk1 started high, fell at 5.2 ns and rose again only at 13.1 ns, so every deck of the bench failed to find the fall of the latch nodes and the bench gave no figure at that corner (``signoff sim`` of trim at ss_cold).

The bench now releases the reset at 1 ns through a kit buffer, as the decision and threshold benches do. clk1 then rises at 4.8 to 5.1 ns and falls at 12.9 to 13.2 ns at all three corners (a probe deck of one trip point at each corner), and the bench reads q at 11.9 ns, since a decision near the trip takes about 2 ns at ss_cold.
