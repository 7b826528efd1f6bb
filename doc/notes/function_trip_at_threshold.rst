Wrong count-bit samples at the ±100 mV threshold
===============================================

The function rows counted 6 wrong samples at ff_hot, at both signs of stray light, and one at tt and ss_cold, with the comparator tripping 5 to 15 mV past the threshold (signoff run of signoff/frontend.toml in the ``.ci/run`` of 045691a, extracted core). The threshold_cm bench, which holds its inputs still, put the ±100 mV trip points within 4 mV at ff_hot, so the common-mode error alone did not explain them. Two causes were found with probes of the wake deck (hold nodes and threshold pins saved, stopped after the first threshold crossing, extracted core) and a scratch deck that ramps the input through +100 mV at 0.5 mV a decision, up and then down.

The judging moment
------------------

The wake figure read the TIA difference where trk crosses vdd/2 on its way down. trkb rises first, so by then the pmos gates have begun to turn off, and their channel charge reaches the TIA output as a spike. At tt the TIA difference went from 98.5 mV, 0.2 ns before the edge, to 105.3 mV during it, and back to 98.6 mV 1 ns later. The sample that the rows counted as wrong (5.2 mV past +100 mV) was a correct decision on 98.5 mV. The figure now reads the TIA difference where trkb starts to rise (0.1 vdd), with both gates still on; tests/test_wake.py plants a 50 mV spike at the switches' turn-off, which the former moment counted as errors and the new one does not. Those runs did not save trkb; read 0.3 ns before the trk edge instead, their Q trips 3.0 to 8.6 mV past the threshold at ff_hot (2 wrong samples at each sign) and within the sample spacing at tt and ss_cold (none wrong).

The input quad's gate charge and the 10 kOhm threshold source
-------------------------------------------------------------

When the x nodes and the tail have fallen, the four 20 um by 1 um input devices are in triode and their channels hold a charge close to that of the 300 fF hold capacitors. The hold nodes fall by about 180 mV in common mode, and their difference by a third, since the device with the higher gate holds more channel charge. The comparator reset in S0, at the same moment as track, so every track began by refilling that difference from the sources. The TIA refills it in the 4 ns, and the threshold pins through their 10 kOhm could not: the charge drawn each cycle left the pins 2.1 mV above the threshold source at ff_hot (about 0.1 uA into each 10 kOhm), and the signal and threshold paths came out with gains some 6% apart.

clk1 now covers S2 alone (a NAND of the two flip-flop states before the driver), so the first stage resets in S3 while the switches are still open. The input devices leave triode and give their channel charge back to the hold capacitors before track, and the sources refill only what the switches' own injection and the signal's step left. The decision still has the 4 ns of S2, against the 1.5 ns of decision_time. With the new moment of judgement, probes of the wake deck on the extracted core then tripped at 2.9 to 5.7 mV past +100 mV at ff_hot with +200 nA (6.0 to 8.6 before), −0.3 to 2.8 mV with −200 nA (3.0 to 5.9 before), and within the sample spacing at tt and ss_cold, with no wrong sample. The decision bench at ss_cold reads 1.43 ns on the extracted core, as before.

What is left
------------

In the signoff run of signoff/frontend.toml at 001c1cf (extracted core) function_typical is met, and function has one wrong sample, at ff_hot with -200 nA, 4.3 mV past the -100 mV threshold; the trips lie between 2.9 and 5.7 mV past +100 mV at ff_hot with +200 nA and between 4.3 and 7.0 mV past -100 mV with -200 nA. At the reading moment the threshold pins stood within 1.2 mV of the threshold source and the signal hold nodes within 0.15 mV of the TIA (probe of the wake deck at ff_hot with +200 nA), so the rest lies after it. Up to 3 mV of gain difference between the paths remains at ff_hot: the switches' channel charge, about 40 fF of 6 um by 0.5 um nmos and pmos against 300 fF, adds some 7% to each held difference, and the share that reaches the hold node depends on the source's impedance, which differs between the TIA and the 10 kOhm threshold source. A 1 pF capacitor on each threshold pin, tried on the bench with the former clock, moved the +100 mV trip at ff_hot from 3.0 to 8.6 mV past to 3.4 to 7.0 mV short of it, so the pins were not given capacitors. A scratch copy of the threshold_cm deck with the p bank at codes 20 and 40 (ff_hot, former clock, extracted core) put the centre of the ±100 mV trip points 2.0 and 4.5 mV away from the trip at zero threshold, about 10% of the trim offset, which is about 1.3 mV for the codes 11 and 13 that ff_hot takes. Threshold gates that turn off on the same edge as the signal gates, where trk_ref now comes two gates later through the cal decode, are not tried yet.

Switches of half the channel charge, first look (not committed)
---------------------------------------------------------------

A scratch clone of 8185ff2 with the eight gates at 3 um by 0.5 um in the schematic and in the layout (layout redrawn and extracted with ``make layout extracted``) was run with ``signoff sim`` at single corners. The wake deck at ff_hot gave no wrong sample at either sign, with the trips between 3.8 mV short of and 2.7 mV past the threshold (2.9 to 7.0 mV past with the 6 um gates); tia_loop at ss_cold read 72.2 and 63.7 degrees; threshold_filter at tt read 1.16 mV. The decision bench at ss_cold gave no figure: q did not rise 1 mV above the bisected trip point (-1.82 mV) after a decision 2 mV below it, so the smaller gates leave more than 1 mV of the previous decision at ss_cold. A likely cause, not checked, is the first stage's reset kick, which now lands on the open hold nodes in S3 and has to be taken out in track through gates of twice the resistance. At tt and ff_hot the same bench read 1.07 and 1.16 ns, so the miss is at ss_cold alone, where the gates are weakest. The change, with that bench mended or explained and every row run again, is the next attempt at the row function.
