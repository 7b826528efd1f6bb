TIA dead state at ff_hot
========================

The operating point of the tia_loop bench at ff_hot converged with both TIA outputs near 0 V. The input common mode follows the outputs through Rf, so the NMOS input pair was off, nothing pulled x1 and x2 down, and the output PMOS devices stayed off. This state is stable, and the first cut needed a nodeset to leave it.

A start-up branch was added to wef_tia. A sense NMOS (xst1) watches the common-mode sense node vcs, which sits near 0.58 vdd at the working point and near 0 V in the dead state. Only in the dead state does a small PMOS current mirrored from the CMFB reference (xst2) pull node st high, and st then pulls x1 and x2 down (xst4, xst5) until the output stage turns on. st is held low in power-down. After the change the tia_loop operating point converges to the working state at tt, ss_cold and ff_hot with no nodeset.
