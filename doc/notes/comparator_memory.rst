Comparator memory of its last decision
======================================

At ff_hot the comparator kept more than 1 mV of its last decision. The decision bench found no rise of q 1 mV above its bisected trip point (1.78 mV) after a decision below it, and the trim bench read the p bank's first carry as 2.2 mV the wrong way. There were two causes, one in the second stage and one in the reset of the first stage.

Second stage firing on the common-mode fall
-------------------------------------------

The second stage was a pmos on each latch node with its source on vdd, so it conducted as soon as ln or lp fell a threshold below vdd. At ff_hot lp and ln fall together to about 0.7 V before they part, so set and reset both rose to vdd, and the cross-coupled keep devices latched the second stage on the small difference of that moment. The rising set and reset couple back into ln and lp through the gate-drain capacitance of the 4 um pmos, a kick far larger than the input's share at that time, and the state of the NOR latch loaded the two sides unequally. Near the trip point the first stage then resolved on that kick. Single decisions from reset at ff_hot, input scanned in 0.5 mV steps (scratch deck with the trim bench's circuit, schematic), gave:

================ ===== ============================
Input (mV)       q     set and reset
================ ===== ============================
-1.5             0     reset only
-1.0, -0.5       1     both to vdd
0 to 1.5         0     both to vdd
2.0 and above    1     set only
================ ===== ============================

With each second-stage device's source moved to the opposite latch node, so that it conducts only once lp and ln have parted, the same scan flipped once, between 0 and 0.5 mV. The final second stage is an nmos on each side with its gate on one latch node and its source on the other, pulling setb or resetb low into a NAND latch. The nodes are precharged by clk1 and held by cross-coupled pmos keepers, so clks is no longer used in the comparator.

Kick of the hold nodes at the start of track
---------------------------------------------

After a decision the losing latch node holds its x node through the latch nmos, while the other x node is pulled up by its 0.5 um reset pmos alone. The two x nodes therefore rose apart during the first nanosecond of track, and the 20 um by 1 um quad, whose gate capacitance is close to the 300 fF of a hold capacitor, returned a differential charge to the hold nodes that depended on the decision. The TIA restores the signal hold nodes with a time constant near 2.5 ns at ss_cold, so about 1.3 mV was left at the end of track. A pmos of 2 um on each x node, gated by trkb, now brings both x nodes to vdd early in track, and the kick becomes common mode. It is gated by trkb, not clk1, because the stronger clk1 reset slowed the decision. The comparator takes trkb from the core for this. The kickback bench then reads 0.0034 mV at tt, 0.045 mV at ss_cold and 0.0081 mV at ff_hot, all of it decision-dependent (``signoff sim`` of kickback at each corner, schematic).

With the kick gone, the decision bench lost a help it had hidden. The residue of the previous decision had pushed the next decision toward the other side, which is the very step the bench times. At ss_cold with -0.98 mV after a decision at +2 mV, ln and lp stood 24 mV apart 0.5 ns after clk1 with the kick and 4 mV apart without it (probe of the decision bench, schematic).

Attempts
--------

Every figure is from ``signoff sim`` of the named bench, schematic. The decision time is the bench's time_ns.

=== ============================================================= ================================ ============================================
#   Change                                                        decision tt / ss_cold / ff_hot   other figures
=== ============================================================= ================================ ============================================
0   as found                                                      1.36 / 1.44 / none               trip 1.78 mV at ff_hot, kickback 1.29 mV ss_cold
1   pmos second stage, source on the opposite latch node          - / 1.92 / 2.15                  trip 0.02 mV; trim at ff_hot 66.1 mV range, step_max 1.49, first carries +0.79 and +0.88 mV; at ss_cold 43.2 mV, 1.10 mV
2   nmos second stage and NAND latch, latch 6 um, tails 1.5 times  - / 1.47 / 1.65
3   as 2 with the tails twice the former current                  1.34 / 1.41 / 1.48               trim at ff_hot 68.2 mV, step_max 1.58; ss_cold 45.9 mV, 1.23; kickback 1.72 mV ss_cold
4   as 3, q from a NAND of latchb and setb                        - / none / 1.50                  trip -0.29 mV at ss_cold, no fall of q; dropped
5   as 3, pmos equalizers across xn-xp and ln-lp on clk1          - / 1.46 / -                     kickback 1.29 mV ss_cold; dropped
6   as 3, x reset on clk1 at 2 um (with ln-lp equalizer, without)  - / 1.62, 1.63 / -               kickback 0.058, 0.030 mV ss_cold; at 1 um the trip read 0.64 mV; dropped
7   as 3, x restore of 2 um on trkb                               1.38 / 1.65 / 1.51               kickback 0.045 mV ss_cold; trim below; kept
8   as 7, second stage 4 um, NAND and outputs twice as wide        - / 1.71 / -                     dropped
9   as 7, latch 8 um by 0.4 um                                    - / 1.87 / -                     dropped
10  as 7, latch pmos 10 um                                        - / 1.68 / -                     dropped
11  as 7, tails three times the former current                    - / 1.63 / 1.33                  not taken: trim and headroom not checked
=== ============================================================= ================================ ============================================

Speed probes of one decision from reset (scratch deck, time of the second-stage output after clk1 at 1.2 mV) showed that the time follows the tail current most. A latch of 6 um saved about 0.15 ns over 3 um and 9 um saved nothing more. The twice larger tail current costs headroom: the first_stage bench (now with the tail sizes of the comparator) reads 279 uA at ss_cold with the source 7 mV out of saturation under the lowest threshold common mode, against 147 uA and 35 mV before, and 159 uA at tt and 111 uA at ff_hot. The threshold_cm bench at ss_cold reads 10.7 mV with the threshold common mode 50 mV low and 0.04 mV with it 50 mV high (12.0 and 4.3 mV before). A second-stage pmos with its body on its source, or at 0.13 um length, changed less than 0.07 ns.

Trim of the kept design
-----------------------

========= ================= ================= ============== ========================
Corner    range_pos (mV)    range_neg (mV)    step_max (mV)  first carries p, n (mV)
========= ================= ================= ============== ========================
tt        54.98             54.76             1.32           0.66, 0.62
ss_cold   45.88             45.22             1.19           0.53, 0.09
ff_hot    66.80             66.75             1.54           0.84, 0.79
========= ================= ================= ============== ========================

(``signoff sim`` of trim at each corner, schematic.) Every carry now moves the trip point the right way. At ss_cold the trip point at codes 1 and 1 reads -0.33 mV where its neighbours suggest about -0.1 mV, which shrinks the n bank's first carry. Each trip decision of the trim bench is the first after the operating point, and the NAND latch sits at its symmetric midpoint there (both nodes near 0.51 V at ss_cold) until it resolves during that first decision. With the latch's state set by a nodeset in a scratch copy of the bench, the trip point at codes 1 and 1 moved to between 0.2 and 0.3 mV (latch high) or between 0.3 and 0.4 mV (latch low), so the state itself is worth about 0.1 mV.

What stays open
---------------

The decision time now misses at ss_cold (1.65 ns) and by a little at ff_hot (1.51 ns), and both figures are the first stage's own, with no help from the previous decision. At ss_cold lp and ln fall until the latch nmos run out of gate drive and dwell near 0.5 V, where the latch pmos are also close to their threshold at 1.08 V, before they part. Neither more tail current (attempt 11) nor a larger latch shortens that dwell, so ss_cold needs a latch whose two thresholds sit further below the supply. The trim step at ff_hot is still too large, since the weight of a unit grows about 1.5 times from ss_cold to ff_hot and the last carry is about twice the first. The ratio of the largest step at ff_hot to the range at ss_cold has to fall by a few percent before a unit size can meet both rows.
