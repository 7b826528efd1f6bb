XSPICE devices and the truncation-error tolerance
=================================================

The whole-channel decks took twice the timepoints of the same decks with the logic replaced by constant sources, although the logic's outputs did not move in the window compared and the bridge thresholds and delays made no difference.

Cause: ngspice lowers the transient truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit as soon as any XSPICE device is present, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The co-simulated logic and its bridges are XSPICE devices, so every analog node of the channel ran under a seven times tighter step control. The co-simulation itself adds a step only where an output of the logic changes.

Fix: the configuration sets the control variable ``xtrtol`` to 7 in the simulator's start-up file, which keeps the default for the whole circuit. A window of the wake deck at tt from pd release to 1.0 us, with reltol 1e-3 and one ngspice thread, took 235 s and 38,400 timepoints with trtol at 1, and 125 s and 20,000 timepoints with xtrtol at 7; the codes were the same at every moment read (2 and 1 from 0.6 us on) and the TIA output difference agreed within 6 uV. Raising the d_cosim output delay from 10 ps to 200 ps on top of that changed nothing (126 s), since the logic's outputs change at most once a cycle.

At reltol 1e-3 two runs of one CI run stopped with "timestep too small": the offset bench at ff_hot with -200 nA at 2.29 us, and the tia_start bench at ff_hot with -200 nA at 0.91 us, the latter on the branch of an ideal source. Both ran through with gmin raised from 1 pS to 10 pS and nothing else changed (the same decks, run by hand from that CI run's folders); the tia_start figure moved by less than 0.001 ns. Raising the Newton iteration limit of a time point (itl4 = 100) did not help. Ten picosiemens across each junction is about 10 nA over the whole macro at its supply, against the 5 uA of the power-down row.
