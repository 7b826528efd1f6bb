Kickback bench: operating point at ss_cold
==========================================

The kickback bench started its transient from the operating point with pd low, two channels (one firing, one idle) each with its own bias, TIA and core. At ss_cold that operating point did not converge: gmin and source stepping failed and every node came out as NaN, so the bench gave no figure at that corner (``signoff sim`` of kickback at ss_cold). Tying the power-down inputs to ground in place of a tie cell, or adding nodesets on the TIA outputs and vocm, or raising the iteration and stepping counts, each left at least one of the two transients without an operating point (probe decks at ss_cold).

The bench now starts from the pd-high operating point, as the wake bench does, and releases pd (with the Rf bypass) at 1 ns through a kit buffer. The kick is read at the first end of track after 400 ns, once bias and TIA have settled. It then reads 0.00012 mV at tt, 0.00021 mV at ss_cold and 0.00015 mV at ff_hot against 0.5 mV (``signoff sim`` of kickback at each corner, schematic).
