Core layout
===========

wef_core (track-and-hold, comparator and both trim banks) is the one drawn cell of the macro. It is drawn by layout/wef_core.py, a klayout.db script that places the kit's PCells from SG13_dev one at a time and wires them with plain shapes. `make layout` writes build/layout/wef_core.gds, and the image below is made by `make layout-image`.

.. image:: layout_wef_core.png
   :width: 40%

Floorplan
---------

The core is a stack of horizontal bands. Every band is its own mirror image about the comparator's axis, and the right-hand device of each matched pair is drawn mirrored. The two banks share the bottom band, bank_p on the left and bank_n on the right, with their node spines at the inner edges just below the latch devices.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - 0
     - bank_p and bank_n
   * - 1
     - comparator pmos (latch, resets, x-node restore, second stage's clear and keep devices)
   * - 2
     - comparator nmos (latch, second stage)
   * - 3
     - NAND latch and output buffers, nmos
   * - 4
     - NAND latch and output buffers, pmos
   * - 5
     - input quad with dummies
   * - 6
     - switched tails, their current sources and the icmp diode
   * - 7
     - icmp capacitor between two substrate ties
   * - 8
     - track-and-hold nmos gates and decode
   * - 9
     - track-and-hold pmos gates and decode
   * - 10
     - hold capacitors of refp and refn
   * - 11
     - hold capacitors of inp and inn

The devices on lp and ln sit innermost in bands 1 and 2, and each side holds the drains and sources of its own node (lp on the left), so only gates take lp and ln across the axis. The second stage's nmos on the left is xstage_reset, whose source is lp, so resetb, latchb and q are on the left as well. The NAND latch and the output buffers have bands 3 and 4 to themselves, directly above the comparator's rows, with the cross-coupled pair innermost, so latch and latchb span a few um instead of the width of the comparator's rows. The quad is drawn as halves in the order dummy, in_p, in_n, ref_n, ref_p and back, and the tails with their current sources as halves in the order src_in, src_ref, tail_in, tail_ref and back, so every device has its centroid on the axis. Every other quad half is mirrored, so a drain strip on xn always faces one on xp. The dummies have gate, source and drain on vss, and LVS drops them as shorted dummies. The track gates and hold capacitors of inp and inn, and of refp and refn, are mirrored pairs. The drivers of the threshold gates (trk_ref and trk_refb) are drawn as halves mirrored about the axis, between the threshold gates and the centre, and the cal gate sits on the axis between static neighbours: a substrate tie on each side in band 8 and the pull-ups of shortb and short in band 9. The threshold gates switch every cycle in operation and stand still during the search, when the cal gate shorts refp and refn, so a drive line that couples more to one REF node than to the other shifts the trip in operation by an amount that the calibration cannot see (see the note on the threshold gates' drive lines).

Every pmos is drawn with fingers of 2 um or less, and the script adds fingers to a pmos whose entry would give wider ones. A taller NWell makes the kit's deck generate an nBuLay beside the row-end ties, which fails NBL.a. The tail current sources are drawn with 20 um fingers, eight to a device against the schematic's sixteen, so the tail row stays 29.4 um wide instead of 43.4 um. Their fingers reach 20.6 um above the row's own ties, so the icmp capacitor's row carries a substrate tie at each end. The first-stage latch nmos are drawn with two 3 um fingers. LVS merges the fingers, so only the total width has to agree with the schematic.

Each row of bands 1 to 4 is a table in layout/wef_core.py. A matched pair is one line of the row's pairs table (such as COMPARATOR_PMOS_PAIRS), listed from the row's ends inwards, and a device between the two sides, such as an equalizing switch across xn and xp, is one line of the row's centre table (COMPARATOR_PMOS_CENTRE). The router picks up the new nets without further change, and a new mirrored pair of nets is one more line of MIRRORED_NETS, left net first. A change of width, length or fingers is a change of the numbers in these tables only. A device drawn as halves (the quad, the tails and their sources) needs an even number of fingers or one finger.

Banks
-----

Each bank is one cell of 7 rows of 9 units (0.15 um by 0.39 um) inside a ring of dummy units, drawn for the left side and mirrored for the right. The units of one bit that are neighbours in a row are the fingers of one device. Bit 0 takes the centre slot and the other bits take point-symmetric pairs of slots, grouped by row so that a row holds at most three bits.

.. list-table::
   :header-rows: 1

   * - Row
     - Bits from the outer edge inwards
   * - 1, 7
     - 5 (nine units)
   * - 2
     - 5 (seven), 4 (two)
   * - 3
     - 4 (six), 2 (two), 1
   * - 4
     - 3 (four), 0, 3 (four)
   * - 5
     - 1, 2 (two), 4 (six)
   * - 6
     - 4 (two), 5 (seven)

The dummies of the top and bottom rows are spaced by at least the unit's width plus 0.23 um. The gates of a row are joined by a poly line below the diffusion, with one contact under the innermost gate. A Metal2 line takes each row to the node spine, which runs on Metal2 over the inner dummy column and leaves the bank at its top edge. The bit lines run on Metal2 along the outer edge, with one Metal3 track a bit in each row, and the dummies are tied to Metal1 rails through the row-end ties.

Routing
-------

Every terminal outside the banks is brought to Metal2 by a via on the device. Source and drain go up and gates go down, each as a Metal2 stub to a channel of horizontal Metal3 tracks above or below its band. A net that appears in more than one channel gets a vertical Metal4 spine. The vss spine is drawn twice, mirrored about the axis, and every vss track reaches both, so the spines of a mirrored pair have ground beside them alike on both sides. The spines of trk_ref and trk_refb are drawn twice in the same way, so their tracks span both sides alike. Mirrored nets (lp and ln, xn and xp, the hold nodes and the other differential pairs) are routed on mirrored spines with tracks of equal span, and two mirrored tracks share a level where they do not cross the axis.

Where both nets of a first-stage pair (lp and ln, xn and xp) cross the axis they take two adjacent levels with a vss shield track outside each, so each net sees the other and one shield. lp and ln cross in two channels and share one shield, with their order swapped from one channel to the other. The hold nodes lie between two shields in every channel. The second stage's pairs (setb and resetb, latch and latchb) get no shield, since the extra load slowed the latch at ss_cold more than their imbalance moves the trip point. Where they cross, they take two adjacent levels with an empty level outside each, so each net sees only its mate, and clks and the other pair stay a level away. A shielded level is kept clear over the whole span of its pair, and every shield runs to the vss spine. The spines of lp and ln are 1.5 um from the axis on their own bank's side, and other spines keep one free column from a latch, hold or NAND latch node's spine, three for a net without a mirror. A spine that passes bands 3 and 4 without a pin there (xn and xp on their way to the quad) keeps a column clear of those bands' pins.

Ports are labelled in the top cell with the schematic's names, each on the left end of its leftmost Metal3 track, the lowest channel's where tracks end alike, so a build places them the same way every time. clks is a port of the core that no device inside uses, and it is labelled on a short Metal3 track of its own below the bottom channel.

Checks
------

The layout is compared with build/layout/wef_core_schematic.spice, which is the four block files without their estimated wire loads (cw_ capacitors), since LVS refuses ideal elements. The fault tests/faults/bank_unit_gate_open.patch leaves the gate of one unit of bank_p off the poly line of its row, and LVS must fail on it. `make layout-rules` runs layout/rules.py, which measures two of the kit's rules on the drawn core independently of the DRC deck.

.. list-table::
   :header-rows: 1

   * - Rule
     - Measured
   * - LU.b, every part of an N+ diffusion outside an NWell within 20 um of a substrate tie
     - farthest part 15.2 um from a tie
   * - M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR (space to a wide line over a long parallel run)
     - no violation

Results
-------

Figures from `make extracted` at e99b903 (`signoff extract` of layout/extract.toml, which runs Magic's extraction and netgen's match), read from build/extracted/wef_core.spice, and from the core's decision bench in the `.ci/run` of e99b903 on the extracted core. DRC was last run by the `signoff run signoff/core.toml` of the CI run recorded in the README.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - LVS (netgen, after parallel devices are merged)
     - 105 devices and 52 nets match uniquely
   * - Schematic devices
     - 192 (126 bank units, 38 in the comparator, 28 in the track-and-hold)
   * - Area
     - 7065 um2 (37.1 um by 190.4 um)
   * - Extracted devices
     - 317, of which 62 are dummies with every terminal on one net; the benches take the other 255, with parallel fingers of one size merged into 88 instances (83 transistors and 5 MIM capacitors, `make extracted`)
   * - Extracted capacitors, summed
     - 637.0 fF
   * - Wiring on lp and ln
     - 27.4 fF and 27.1 fF
   * - Wiring on xn and xp
     - 20.9 fF and 21.1 fF
   * - Wiring on setb and resetb
     - 10.4 fF each
   * - Wiring on q and qb
     - 4.3 fF and 4.0 fF
   * - Wiring on trk_ref and trk_refb
     - 49.2 fF and 61.3 fF
   * - Coupling of trk_ref to refp and to refn
     - 0.252 fF each
   * - Coupling of trk_refb to refp and to refn
     - 0.330 fF and 0.336 fF
   * - Coupling of trk to refp and to refn
     - 0.074 fF and 0.052 fF
   * - Coupling of clk1 to lp and to ln
     - 0.11 fF each
   * - Coupling of clk1 to xn and to xp
     - 0.010 fF and 0.009 fF
   * - decision.time_ns at tt, ss_cold, ff_hot
     - 1.06 ns, 1.41 ns, 1.16 ns
   * - decision.trip_mv at tt, ss_cold, ff_hot
     - -0.76 mV at each

The wiring figures sum every extracted capacitor on the net, devices' own overlap included. The decision time meets its 1.5 ns limit at tt, ss_cold and ff_hot, with the least margin at ss_cold, where lp and ln dwell near 0.5 V before they part (see the note on the decision time with the NAND latch).
