Backwards carry with one buffer a code bit
==========================================

In the macro every code bit reaches its bank through its own kit buffer and about 5 fF of wire, but the trim bench forced its codes from shared tie cells, and the decision, kickback, threshold and noise benches did the same. With a buf_2 on every bit, as wef_logic then had it, the p bank's carry from code 31 to 32 moved the trip point 0.35 mV backwards at tt (29.73 mV at code 31, 29.38 mV at code 32; trip decks of measure.trim with the drivers swapped in, extracted core, on the circuit of 4683196). The bench with tie cells had read that carry as +0.97 mV.

Cause
-----

A bank unit is an NMOS gate capacitor with its gate on the latch node and its source and drain on the bit line. A low bit holds its units in inversion, and while the latch node falls during the decision their channel charge flows through the bit line and its buffer. The buffer's on-resistance lets the line move with the node, which takes part of the units' weight away, and the more units a buffer carries, the more it moves. Bit 5 puts 32 units on one buf_2, while bits 0 to 4 spread 31 units over five, so bit 5 alone weighed less than the other five together. With tie cells every low bit shared one line, which moved alike for every code, so the error did not show.

Fix
---

Each bit's buffer is sized to its units: buf_1 for bits 0 and 1, then buf_2, buf_4, buf_8 and buf_16, so every bit from 1 up has two units a drive strength. The buffers and their wire loads are one subcircuit, wef_codedrive, which wef_logic instantiates and every bench that forces codes includes, so the benches drive the banks exactly as the macro does. A scratch run with buf_2 on bits 0 to 2 and the same larger cells above also turned the carry forward (+1.10 mV at tt).

The trim bench now finds the trip at every carry 1 to 2, 3 to 4, 7 to 8, 15 to 16, 31 to 32 and 61 to 62 of both banks and prints the smallest step, which the row trim_step_min holds at zero or more.

========= ============== ============== ============ ============ ================================
Corner    range_pos (mV) range_neg (mV) step_max     step_min     31 to 32, p and n (mV)
                                        (mV)         (mV)
========= ============== ============== ============ ============ ================================
tt        69.26          69.30          1.36         0.97         1.10, 1.14
ss_cold   57.48          57.79          1.14         0.79         0.92, 0.97
ff_hot    77.61          78.00          1.54         1.10         1.27, 1.27
========= ============== ============== ============ ============ ================================

(``signoff sim signoff/frontend.toml trim --corner C`` at e4401c6, extracted core, trip points to 0.044 mV.) Every carry now moves the trip forward, the first carry is the smallest at each corner, and the step grows toward the last carry as a higher code leaves the latch node lighter. The largest step misses the 1.35 mV of the row trim_step at tt (1.36 mV, the p bank's 61 to 62) and at ff_hot (1.54 mV). With 57.5 mV of range at ss_cold against 40 mV, a lighter unit could bring it under 1.35 mV at every corner, but the unit was not changed here.


The larger cells leak more. At ff_hot the twelve drivers draw 1.21 uA with every input low and 0.76 uA with every input high, against 0.46 and 0.31 uA for twelve buf_2 (operating point of the drivers alone at the ff_hot models, scratch deck). The powerdown bench reads 4.37 uA at ff_hot against the 5 uA limit (``signoff sim signoff/frontend.toml powerdown --corner ff_hot`` at e4401c6, extracted core), where the signoff run at 001c1cf read 3.54 uA, so most of the rise of 0.83 uA is the drivers' leakage (0.75 uA with the inputs low).
