Threshold gates' drive lines and the REF hold nodes
===================================================

With the threshold pins driven as the README's source, 10 kOhm and 10 pF on each pin, the offset bench left -2.26 mV at tt with -200 nA of stray light, and -2.26 mV with the pins driven through 1 Ohm (signoff sim of offset at tt, extracted core of 9ff7e2a). The bench's former source, 10 kOhm with no capacitance on the pins, read -0.13 mV at the same corner and stray, which is how residual_offset had read 0.82 mV at worst.

Cause. The threshold gates are driven by trk_ref and trk_refb, which switch every cycle in operation and stand still during the search, while the cal gate shorts REF+ and REF-. Whatever these lines couple more to one REF hold node than to the other is an offset in operation that the calibration cannot see. In the extraction of 9ff7e2a, trk_refb coupled 0.68 fF to refn against 0.35 fF to refp, and trk_ref 0.16 fF against 0.25 fF; trk_refb and trk_ref also coupled 0.16 and 0.11 fF to inp against 0.03 and 0.04 fF to inn. The drivers (the inverter that makes trk_ref and the NAND that makes trk_refb) sat left of the cal gate in both switch rows, and the drain of the NAND's series nmos and of its trk pmos faced the cal gate's refn strip at 0.8 um, with Metal2 stubs beside each other through the channel above. Their spines stood on the left, beside the inp side. Weighed by the direction of each edge at the end of track (trk and trk_ref fall, trk_refb rises), the unequal coupling came to about 0.5 fF between the two sides of the comparator's input. Why 10 kOhm with no capacitance hid most of it was not studied; the 1 Ohm source and the README's source gave the same residual.

Fix. Each driver is drawn as two halves mirrored about the axis, between the threshold gates and the centre of its row, and the spines of trk_ref and trk_refb are drawn twice, mirrored, as vss's are, so both nets are their own mirror image. The cal gate sits on the axis, between substrate ties in the nmos row and between the static pull-ups of shortb and short in the pmos row. In the new extraction trk_ref couples 0.252 fF to each REF node, trk_refb 0.330 and 0.336 fF, and both couple within 0.01 fF alike to inp and inn. What remains unequal is trk at 0.074 against 0.052 fF and clk1 at 0.048 against 0.019 fF on refp and refn, which move refp against refn in opposite directions once the switches are off, trk as it falls at the end of track and clk1 as it rises for the decision; twin spines for trk and clk1 found no free column with the present rules.

Two steps on the way did not serve. Moving the whole drivers away from the cal gate, still on its left, left trk_refb at 0.309 fF to refp against 0.173 fF to refn and 0.169 against 0.017 fF to inp and inn, since their spines and tracks stayed on one side. Flanking the pmos cal gate with substrate-tie cells failed LVS with three pnpmpa devices and refp and refn cut from the cal gate: the row's pSD is drawn over the bounding box of its pmos, so a tie inside the row becomes p+ diffusion in the NWell. The pmos cal gate is flanked by the pull-ups of shortb and short instead, and ties inside a row stay in the nmos row.

The twin spines and tracks across both halves raised the wiring on trk_ref from 23 to 49 fF and on trk_refb from 23 to 61 fF. With the drivers at their former sizes trk_ref fell 1.14 ns after trk at ss_cold instead of 0.64 ns, so every driver is twice as wide: trk_ref then falls 0.62 ns after trk and is below 0.1 V 3 ns before clk1 rises (a transient of the decision deck at ss_cold, extracted core). The core grew from 35.9 um by 188.5 um to 37.1 um by 190.4 um; DRC and LVS pass (signoff run of signoff/core.toml, drawn checks).

Residual after the fix, from signoff sim of offset on the extracted core, with the README's source and with the pins driven through 1 Ohm:

.. list-table::
   :header-rows: 1

   * - Corner, stray
     - 10 kOhm and 10 pF
     - 1 Ohm
   * - tt, -200 nA
     - -0.77 mV
     - -0.77 mV
   * - tt, +200 nA
     - 0.19 mV
     - 0.15 mV
   * - ss_cold, -200 nA
     - -0.27 mV
     - -0.26 mV
   * - ss_cold, +200 nA
     - -0.35 mV
     - -0.42 mV
   * - ff_hot, -200 nA
     - -1.02 mV
     - -1.02 mV
   * - ff_hot, +200 nA
     - 0.54 mV
     - 0.54 mV

The two sources now agree within 0.07 mV, and what is left is the search's own end error, up to one trim step. The offset bench drives the pins as the README's source in every run, and the project row residual_offset_stiff_threshold takes the 1 Ohm source at tt.

The `.ci/run` of e99b903 gave the same residuals, 1.01 mV at worst over the mismatch set at typical, and the function row found no wrong sample at any corner, where the run of 74a069a had found one at ff_hot with -200 nA. The core's decision bench found its trip at codes 1 and 1, with the threshold gates switching, at -0.76 mV at every corner, against -1.9 to -2.3 mV before.
