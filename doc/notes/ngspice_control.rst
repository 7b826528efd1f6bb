ngspice control-language traps
==============================

Three traps cost runs in the benches.

Vectors made with let belong to the current plot, and every new tran starts a new plot, so results of the trip-point search were lost between runs. The search keeps its results in the constant plot by defining them before the first tran.

In a let expression the character > is read as output redirection, so a comparison wrote a file and returned nothing. The benches use gt and le.

A print statement with a fine step inside the deck forced the timestep down and made the whole-channel runs several times slower. The decks write their waveforms with wrdata after the run and save only the vectors that the measurement reads.
