Decision time with the extracted wire loads
===========================================

The comparator's estimated wire loads were raised to the wiring of the drawn core's extraction: 19 fF on lp and ln, 17.4 fF on xn and xp, 8.9 fF on setb and resetb and 6.6 fF on latch and latchb. The core and each bank add 3 fF more on lp and ln, so those nodes carry 25 fF of estimated wiring in the schematic, a few femtofarads above the extraction, which is kept as margin for the redrawn comparator. The comparator has no estimated load on q and qb, and no capacitor was added for the 2.6 fF extracted there (see below).

With these loads and the former sizes the decision bench read 1.62 ns at tt, 1.95 ns at ss_cold and 1.77 ns at ff_hot (``signoff sim`` of decision at each corner, schematic).

Where the time goes
-------------------

A probe of the decision bench's rising case at ss_cold (the bench's deck with lp, ln, xn, xp, setb, resetb, latch, latchb and q saved, schematic) gave these times after clk1 crosses vdd/2:

================================ ================= ================
Event                            former sizes (ns) final sizes (ns)
================================ ================= ================
lp and ln 50 mV apart            0.99              0.88
lp and ln 300 mV apart           1.30              1.06
setb at vdd/2                    1.56              1.23
latch at vdd/2                   1.74              1.33
latchb at vdd/2                  1.89              1.41
q at vdd/2                       1.96              1.46
================================ ================= ================

The x nodes fall to about 20 mV within 0.6 ns, after which the quad no longer steers current and lp and ln dwell near 0.5 V, the trip point of the latch's inverters at 1.08 V. From there the split grew about 1.8 times each 0.1 ns with the former 6 um by 0.3 um latch. The second stage and NAND latch took another 0.65 ns, because setb, latch and latchb now carry several times their former wiring and the 1 um pmos of the NAND gates start late at ss_cold.

Thresholds against length
-------------------------

Gate-source voltage of a diode-connected device of 1 um width at a current of 100 nA and 1 uA times W/L (scratch deck, operating point):

====== ============ ============ ============ ============ ============ ============
l (um) nmos ss_cold pmos ss_cold nmos tt      pmos tt      nmos ff_hot  pmos ff_hot
====== ============ ============ ============ ============ ============ ============
0.13   0.515, 0.621 0.532, 0.650 0.411, 0.531 0.414, 0.553 0.278, 0.416 0.256, 0.422
0.15   0.490, 0.591 0.516, 0.637 0.383, 0.498 0.409, 0.551 0.248, 0.382 0.260, 0.430
0.2    0.443, 0.535 0.491, 0.613 0.334, 0.442 0.396, 0.539 0.196, 0.326 0.256, 0.428
0.3    0.394, 0.479 0.469, 0.588 0.285, 0.387 0.379, 0.520 0.147, 0.273 0.245, 0.415
0.5    0.353, 0.433 0.451, 0.567 0.245, 0.343 0.364, 0.500 0.109, 0.233 0.232, 0.398
1.0    0.316, 0.394 0.438, 0.552 0.212, 0.308 0.351, 0.485 0.080, 0.202 0.220, 0.384
====== ============ ============ ============ ============ ============ ============

The nmos gains about 0.14 V from 0.13 um to 0.5 um at ss_cold, the pmos only about 0.08 V. For the latch a lower threshold did not pay for the larger gate. A cross-coupled pair alone at ss_cold, started 4 mV apart at 0.6 V with 25 fF on each node, took 0.54 ns to part by 300 mV at 6 um by 0.3 um for both types, 0.94 ns at 0.5 um, 2.4 ns at 1 um and 0.48 ns at 0.2 um. A short pmos on a longer nmos was best: 12 um with the nmos at 0.25 um and the pmos at 0.15 um took 0.34 ns. Within the second stage, where the device turns on only once lp and ln are a threshold apart, a length of 0.2 um saved about 10 ps over 0.13 um.

Attempts
--------

Every decision figure is the rising case of the probe at ss_cold unless it names ``signoff sim``, schematic in every case. Each attempt adds to the one named.

=== ================================================================================= ============ ==================
#   Change                                                                            q at ss_cold kept
=== ================================================================================= ============ ==================
0   former sizes with the extracted wire loads                                        1.96         signoff sim: 1.62 tt, 1.95 ss_cold, 1.77 ff_hot
1   0 with latch nmos 12 um by 0.25 um, latch pmos 12 um by 0.15 um, two fingers each 1.62         yes (1.49 at ff_hot)
2   1 with NAND pmos 2 um, NAND nmos 3 um, output buffers 3 um and 1.5 um             1.54         no
3   2 with the second stage at 3 um by 0.13 um                                        1.55         no
4   1 with NAND pmos 3 um, NAND nmos 4 um, output buffers 4 um and 2 um               1.52         no
5   4 with the second stage at 2 um by 0.2 um                                         1.51         yes
6   5 with the second stage at 2 um by 0.3 um                                         1.52         no
7   5 with NAND pmos 4 um and the qb buffer back at 2 um and 1 um                     1.47         yes
8   7 with NAND pmos 6 um                                                             1.46         yes, final
9   7 with the latch at 16 um                                                         1.48         no
=== ================================================================================= ============ ==================

The final sizes read 1.48 ns at ss_cold and 1.40 ns at ff_hot (``signoff sim`` of decision at each corner, schematic).

Trim range
----------

The wired latch nodes and the larger latch lowered the weight of a bank unit. With the unit at 0.15 um by 0.28 um the trim bench read a range of 29.6 mV at ss_cold (step_max 0.66 mV), at 0.37 um it read 39.4 mV (step_max 0.92 mV), both ``signoff sim`` of trim at ss_cold, schematic. The unit is now 0.15 um by 0.39 um.

Other rows
----------

The kickback bench read 0.134 mV at ss_cold with the final comparator and the 0.28 um unit (``signoff sim`` of kickback at ss_cold, schematic), against 0.045 mV before. The extra load of the NAND latch and the larger latch add some tens of microwatts of switching power at a 4 ns clock, an estimate from the added capacitance; the wake bench that gives active_power was not rerun. The 2.6 fF extracted on q and qb has no estimated load in the comparator, and adding one would add an element, so the decision figures leave it out beside the 5 fF pin load and the logic's input buffer of the bench.

With the 0.39 um unit the trim bench read a range of 41.4 mV with step_max 0.97 mV at ss_cold and 56.0 mV with step_max 1.23 mV at ff_hot (``signoff sim`` of trim at each corner, schematic). The heavier latch nodes make the unit's weight a smaller part of their load, so the last carry is closer to the first and trim_step is now met at ff_hot as well.

The decision bench read 1.24 ns at tt, 1.48 ns at ss_cold and 1.40 ns at ff_hot with the final comparator and the 0.28 um unit (``signoff sim`` of decision at each corner, schematic). It has not been rerun with the 0.39 um unit, which adds a little gate load on lp and ln.
