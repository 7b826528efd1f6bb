Core layout
===========

wef_core (track-and-hold, comparator and both trim banks) is the one drawn cell of the macro. It is drawn by layout/wef_core.py, a klayout.db script that places the kit's PCells from SG13_dev one at a time and wires them with plain shapes. `make layout` writes build/layout/wef_core.gds, and the image below is made by `make layout-image`.

.. image:: layout_wef_core.png
   :width: 60%

Floorplan
---------

The core is built from horizontal bands. The two banks fill the outer columns of the bands, bank_p on the left and bank_n on the right as its mirror image. The comparator and the track-and-hold switches sit between them, and the four hold capacitors form the top band. Every row of the centre column is its own mirror image about the comparator's axis, and the right-hand device of each matched pair is drawn mirrored.

.. list-table::
   :header-rows: 1

   * - Band
     - Centre
     - Sides
   * - 0, 8
     - none
     - bank dummy rows
   * - 1
     - none
     - bank row 1
   * - 2
     - comparator pmos (latch, resets, second stage, NOR latch, output buffers)
     - bank row 2
   * - 3
     - comparator nmos
     - bank row 3
   * - 4
     - input quad and tails
     - bank row 4
   * - 5
     - track-and-hold nmos switches and cal decode
     - bank row 5
   * - 6
     - track-and-hold pmos switches and cal decode
     - bank row 6
   * - 7
     - none
     - bank row 7
   * - 9
     - hold capacitors
     - none

The input quad is drawn as halves in the order tail_in, tail_ref, dummy, in_p, in_n, ref_n, ref_p and back, so every quad device has its centroid on the axis. The dummies have gate, source and drain on vss, and LVS drops them as shorted dummies. The track gates and hold capacitors of inp and inn, and of refp and refn, are placed as mirrored pairs.

Each bank is an array of 7 rows of 9 units with a ring of dummy units. Bit 0 takes the centre unit, and the other bits take point-symmetric pairs of units in a ruler sequence, so every bit has its centroid at the centre of the array. The gates of a row are joined by a Metal1 line, which is the bank node.

Routing
-------

Every terminal is brought to Metal2 by a via on the device. Source and drain go up and gates go down, each as a Metal2 stub to a channel of horizontal Metal3 tracks above or below its band. A net that appears in more than one channel gets a vertical Metal4 spine. Tracks share a level where their spans do not overlap. Mirrored nets (lp and ln, xn and xp, the bank bits and the other differential pairs) are routed on mirrored spines with tracks of equal span.

Ports are labelled on their Metal3 tracks with the schematic's names, in the top cell.

Checks
------

The layout is compared with build/layout/wef_core_schematic.spice, which is the four block files without their estimated wire loads (cw_ capacitors), since LVS refuses ideal elements. `make layout-rules` runs layout/rules.py, which measures two of the kit's rules on the drawn core independently of the DRC deck.

.. list-table::
   :header-rows: 1

   * - Rule
     - Measured
   * - LU.b, every part of an N+ diffusion outside an NWell within 20 um of a substrate tie
     - farthest part 7.07 um from a tie
   * - M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR (space to a wide line over a long parallel run)
     - no violation

Results
-------

Figures from one `signoff run signoff/core.toml` of the drawn core.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS
     - 180 devices and 25 ports match
   * - Area
     - 5082 um2 (64.7 um by 78.6 um)
   * - Extracted wiring capacitance (wef_core.wiring_fF)
     - 418 fF, of which about 54 fF on each of lp and ln
   * - decision.time_ns at tt, ss_cold, ff_hot
     - 2.45 ns, 6.84 ns, not measured (trip point beyond -20 mV)

The decision time misses its 1.5 ns limit on the extracted core. The bank nodes carry about ten times the estimated wire load, mostly Metal3 tracks from each bank row to a spine between the bank and the comparator, and clk1 couples unequally to lp and ln, which moves the trip point with the corner.
