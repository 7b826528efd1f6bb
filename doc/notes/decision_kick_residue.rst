Residue of the reset kick on the hold nodes
===========================================

With the second stage that waits for the latch nodes to part and the x nodes restored in track, the comparator still kicks its hold nodes when clk1 falls, because the latch node that ended low rises by the whole supply while the other stays high. In the decision bench at tt the IN hold nodes moved by about 11 mV, with the sign of the last decision, and the 1 kOhm TIA stand-in by about 5.5 mV. At the end of the 4 ns track about 0.4 mV of it was left, and the held difference read 0.59 mV after a decision low and 0.07 mV after a decision high for a 0.30 mV source (probe of the decision bench at tt, schematic, the comparator before its latch and NAND latch were resized). The next decision is therefore pushed toward the other side by about 0.26 mV, and the latch itself decided 0.07 mV the wrong way in both orders.

Two consequences were seen. The bisected trip point of the decision bench depends on which way the first decision from the operating point falls: at reltol 1e-4 it read +0.64 mV with the KLU solver and -0.64 mV with the default sparse solver, and +0.10 and -0.33 mV at reltol 1e-3. The decision time 1 mV past that trip point can then be measured with 0.4 to 1.6 mV of real overdrive. In the whole channel the TIA's own output impedance sets the residue, and the kickback bench, which runs the TIA, reads it as small (0.13 mV at ss_cold before the resize).

The cure is a reset that leaves the two latch nodes' couplings equal, for example an equalizer across lp and ln that opens before the x nodes rise, or a hold capacitor that the quad's gate-drain capacitance cannot reach. Neither is built yet. The decision bench's figures are given with this caveat.
