TIA common-mode phase margin
============================

The first cut read 39.1 degrees of common-mode phase margin at tt, 43.2 at ss_cold and 44.6 at ff_hot on the schematic, against the specification's minimum of 50. The loop gain of the CMFB started at -180 degrees at low frequency instead of 0, rose toward -65 degrees near 2 MHz and fell to -141 degrees at its crossing near 31 MHz.

The cause was a second common-mode loop inside the amplifier. The input common mode follows the output common mode through Rf, the tail node follows the inputs, and the tail source (32 um by 1 um at a drain voltage of 0.34 V, 43 uS) turned that into first-stage current. An operating point at tt gave a gain around this loop of about 2 (tail conductance over twice the common-mode diode's 170 uS, times the output stage's gain of 17), with the same figure within 10% at ss_cold and ff_hot. With the CMFB broken the amplifier was a latch, and a DC sweep of the CMFB input jumped from an output common mode of 0.94 V to 0.28 V with no stable point between. The CMFB held the amplifier on the unstable branch, so its loop gain carried a right-half-plane pole, and every earlier change to its gain moved the crossing along that curve.

Three attempts on the CMFB alone were recorded before the cause was found. A smaller CMFB pair (mc1 and mc2 at 4 um by 0.5 um) gave 42.3 degrees at tt. Larger sense capacitors on top of that gave 41.3 degrees. Halving the CMFB-driven load (m3b, m4b at 4 um) lost the crossing at one corner. A 1 pF capacitor on vcmfb, tried later, gave 2 degrees, since vcmfb is a diode node whose pole then fell below the crossing.

The fix has three parts.

- The tail is self-cascoded: xmt at 128 um by 1 um above xmt2 at 40 um by 1 um in triode, both on the ibias gate, so it keeps 80 uA from the same mirror. The low-frequency phase of the loop gain is then 0 degrees at every corner, so the inner loop stays below a gain of one.
- A rhigh of about 2.9 kOhm in series with each Miller capacitor moves the Miller zero into the left half plane. This acts on both loops.
- A rhigh of about 3.1 kOhm under each transistor of the CMFB pair lowers its gm by about a third, so the common-mode loop crosses near 22 MHz at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - DM margin
     - CM margin
     - CM crossing
     - Closed-loop bandwidth
     - Output common mode minus vocm
   * - tt
     - 70.7 deg
     - 58.5 deg
     - 22.1 MHz
     - 11.1 MHz
     - -1.8 mV
   * - ss_cold
     - 72.9 deg
     - 64.1 deg
     - 14.8 MHz
     - 6.7 MHz
     - -4.8 mV
   * - ff_hot
     - 65.7 deg
     - 56.6 deg
     - 25.3 MHz
     - 20.2 MHz
     - +24.6 mV

The margins and bandwidths are from signoff sim of tia_loop at each corner on the schematic, with the track-and-hold in track as the load and its hold capacitors at 14 um by 14 um (near 300 fF). The common-mode errors are from operating points of the same circuit. The supply current of the TIA is unchanged.

A lag network in the sense path (800 kOhm sense resistors and a capacitive divider of 0.4 at vcs) gave similar margins with a smaller common-mode error, but it slowed start-up (see TIA start-up with a lagged common-mode sense) and was replaced by the degeneration.
