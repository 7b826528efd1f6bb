Building the logic for d_cosim
==============================

Three faults were met while building the calibration logic for co-simulation.

vlnggen names the shared library after the first source that ends in .v. Given SystemVerilog files alone it produced a library under an unexpected name, so the Makefile writes a .v stub that includes the sources in order.

A comment beginning with the word verilator was read by Verilator as a pragma, and the build stopped. The comment was reworded.

The Verilated logic never left its power-on state in the first whole-channel runs. Verilator is a two-state simulator and acts on an asynchronous reset only at its edge, and the reset was already low at the first evaluation, so the flops never took their reset values. The co-simulation wrapper sets every flop to its reset value at time zero, as the held reset does in silicon, and the clock gate stays open while the synchronized reset is asserted so that the synchronizer sees clock edges.
