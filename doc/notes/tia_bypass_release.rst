TIA start-up at ss_hot and the Rf bypass switches
=================================================

The crossing run of tia_start at ss_hot (ss, 1.08 V, 125 C, rhigh at its worst case) read 505.9 ns with +200 nA of stray light, against the 500 ns of the row tia_startup. The differential output had settled about 100 ns after the Rf bypass opened. What was left was the output common mode, which drifted by some 5 mV with a time constant near 300 ns.

Cause, read from the waveforms of the same bench with the inputs saved: the bypass switches (1 um and 2 um wide at 0.5 um) have tens of kOhm at ss_hot, so with the 2 pF photodiodes the inputs lagged the outputs by about 60 ns during the bypass. The common mode rang through the input pair while the bypass was closed, and when it opened the input common mode was about 90 mV above its final value. It then relaxed through Rf and the diodes, and the output common mode followed it at about 0.075 of its movement.

The bypass switches were made four times wider (4 um nmos, 8 um pmos, still at 0.5 um). The inputs now follow the outputs within the bypass time, and the same run reads 327.8 ns at ss_hot. At the sign-off corners tia_startup reads 202.5 ns worst (ss_cold, -200 nA; 331 ns before), and the TIA's margins are unchanged at 64.7 and 56.5 degrees at ff_hot (signoff sim of tia_start and tia_loop at tt, ss_cold and ff_hot, schematic).
