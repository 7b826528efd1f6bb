Noise of one decision
=====================

Transients are noiseless, so the noise bench (measure/noise.py) estimates the rms noise of one decision from .noise and kT/C and sets it against the smallest trim step, the first carry (code 1 to 2) of either bank, found with the trim bench's trip search. Three parts add as powers. The four hold nodes each hold an independent kT/C sample, and their capacitance is read in hold by an AC probe. The comparator's input-referred noise comes from .noise of the first stage at the start of integration (clk1 high, drains and latch nodes at vdd, tails from the bias) over an equivalent noise bandwidth of 1/(2 T_int), with T_int taken as 0.3 ns. The TIA's differential output noise, with 2 pF photodiodes and the track-and-hold in track, is weighed by the track-and-hold's own transfer from the TIA output to the hold nodes, read from the same deck's AC run, and integrated to 10 GHz, far past the hold bandwidth. The rf resistor alone gives exactly its thermal noise in the same deck, so rhigh is noisy in .noise.

========== ======= ========== ======= ======== ========== ========== ==============
Corner     kT/C    comparator TIA     noise    step_min   ratio      TIA to hold bw
========== ======= ========== ======= ======== ========== ========== ==============
tt         0.232   0.362      0.293   0.520    0.571      0.910      0.664
ss_cold    0.195   0.252      0.234   0.395    0.440      0.899      0.518
ff_hot     0.280   0.506      0.406   0.706    -2.197     none       0.818
========== ======= ========== ======= ======== ========== ========== ==============

(mV rms and mV, ``signoff sim`` of noise at each corner, schematic.) The row noise_to_step asks for at most 0.5, and it misses by nearly two times at tt and ss_cold. No part dominates, so meeting it needs both less noise and a larger first carry. Not fixed yet.

The TIA part of that table understated the noise that reaches the hold capacitors. The output density peaks near the closed-loop bandwidth (11 MHz at tt), where the noise gain set by the photodiode and feedback capacitors rises, and falls off only well above it, so the band up to the closed-loop bandwidth left most of it out.

Through the hold response
-------------------------

The bench now weighs the TIA's density by the hold transfer and takes its step from trip decks that drive the banks through the macro's own bit drivers (doc/notes, backwards carry with one buffer a code bit). The trim bench shows the first carry to be the smallest step of either bank at every corner.

========== ======= ========== ======= ======== ========== ========== ================ =========
Corner     kT/C    comparator TIA     noise    step_min   ratio      TIA to its own   hold bw
                                                                     bw (old band)    (MHz)
========== ======= ========== ======= ======== ========== ========== ================ =========
tt         0.213   0.279      0.647   0.736    0.967      0.761      0.295            313
ss_cold    0.180   0.192      0.501   0.566    0.791      0.716      0.235            97
ff_hot     0.258   0.401      0.797   0.929    1.099      0.845      0.409            471
========== ======= ========== ======= ======== ========== ========== ================ =========

(mV rms and mV, ``signoff sim signoff/frontend.toml noise --corner C`` at e4401c6, extracted core.) The TIA is now the largest part at every corner, two to three times the kT/C of the hold nodes, and the row noise_to_step still misses by about 1.5 times. Meeting it needs less TIA noise above the closed-loop bandwidth, for example a lower hold bandwidth or less photodiode noise gain, as well as a larger first carry.

First carry at ff_hot
---------------------

At ff_hot the trip point at codes 1 and 1 reads 1.60 mV, above both neighbours: -0.59 mV at codes 2 and 1, and 0.77 mV at codes 1 and 2. The p bank's first carry therefore moves the trip 2.2 mV the wrong way. The earlier reading of the same pattern was put down to the shared tie cells, but the bench now ties each bank on its own and the pattern stays. It is not the integration error either, since reltol 1e-4 moved the two trips by 0.04 mV and 0.18 mV (1.56 mV and -0.77 mV, the same trip decks rerun with the tighter tolerance). The cause is not known. Because a negative ratio would pass a lone max, the bench prints no ratio where the first carry goes backwards. It now ends that run normally, so the project row trim_direction reads the backwards step, and noise_to_step is left without a value. In the run at e4401c6 above, after the comparator's memory was removed and with the macro's bit drivers, the first carry moves the trip 1.10 mV the right way at ff_hot on both banks.
