First stage at a fixed overdrive
================================

The first cut ran the input quad from clocked switch tails with both gate common modes near 0.58 vdd, so the overdrive followed 0.58 vdd minus the threshold, about three times larger at ff_hot than at ss_cold. The trim weight of a bank unit, about (dC/C)(I/gm) of the first stage, followed it, and so did the gain of the REF pair against the IN pair when the threshold common mode moved.

Design
------

Each tail is now a current source (80 um by 0.5 um) below its clk1 switch. Its gate is the diode ``xtail_bias`` in wef_comparator, fed with the current ``icmp`` from wef_bias. In wef_bias a replica of the input device (``xfo_a``, 0.3 um by 1 um) runs at twice the voltage of the tap ``fo_s``, because ``xfo_b`` is four such devices in parallel carrying the same current with its source on the tap. The tap is an rhigh divider at about vdd/11. Its own resistance of about 7 kOhm adds the replica current to the tap voltage, which raises the overdrive at ss_cold, where the replica current is largest. The loop also has a state with no current, which it can take a long time to leave, so it has a start-up circuit (doc/notes, start-up of the comparator's tail reference).

The pair is 20 um by 1 um for the lower threshold of the long device, and the tail current is some 58 to 147 uA, so the tail keeps its headroom under the lowest threshold common mode at ss_cold (0.576 V). The operating point of one pair on one tail is printed by the design-aid bench ``first_stage`` (``signoff sim signoff/frontend.toml first_stage --corner C``, schematic):

========= ============ ============= ================================ ===============================
Corner    I/gm (mV)    tail (uA)     tail change over +-50 mV (%)     source margin at 0.576 V (mV)
========= ============ ============= ================================ ===============================
tt        69.8         83            8.0                              185
ss_cold   70.7         147           8.8                              35
ff_hot    81.0         58            6.1                              326
========= ============ ============= ================================ ===============================

The static I/gm therefore varies 1.15 times over the corners, against about three times for the switch tails.

Trim weight
-----------

The weight of one unit, read as the mean step from code 1 to code 31 of one bank with a bisected trip point (scratch deck of the trim bench's circuit, schematic), still varied about 1.5 times: 0.57 mV at ss_cold, 0.69 mV at tt and 0.88 mV at ff_hot with the earlier tail reference of 4 um. Supply alone accounts for 1.22 of it (0.72 mV at ff_hot with vdd at 1.08 V), process for most of the rest (0.80 mV at tt and -40 C). Neither the tap made partly of a diode voltage nor a longer latch nmos moved the ratio. The weight follows the tail current only as I to the power 0.43, so the bias cannot correct a 1.5 times spread without tripling the current at ss_cold, which the headroom does not allow.

The first-stage load had grown with the latch, which made a minimum-length unit worth only 0.25 mV at tt. A longer unit has the lower threshold and stays on over more of the latch-node fall, so doubling the length gave 2.7 times the weight. The unit is now 0.15 um by 0.28 um, set by the trim bench at the two corners that bind:

========= ================= ================= ============== ==============
Unit l    range_pos (mV)    range_neg (mV)    step_max (mV)  corner
========= ================= ================= ============== ==============
0.26 um   38.10             38.06             0.88           ss_cold
0.27 um   39.64             39.68             0.88           ss_cold
0.28 um   41.22             41.22             1.01           ss_cold
0.28 um   63.54             66.84             1.32           ff_hot
========= ================= ================= ============== ==============

(``signoff sim`` of trim at each corner, schematic.) The step grows about twice from the first carry to the last, because the bank is now a large part of the latch-node load and a high code leaves the node lighter. At ff_hot the trip point at codes 1 and 1 read 1.7 mV above the neighbouring codes 2 and 1 (-0.7 mV) and 1 and 2 (0.9 mV), so step_min came out at -2.4 mV there; the codes of both banks then shared the bench's tie cells, and the bench now ties each bank on its own. That run has not been repeated.

A clocked bleed current on the x nodes raised the weight ten times in a step once the pair fell into triode before the latch nodes moved, and was dropped as too abrupt.

Decision time
-------------

The latch is 3 um by 0.3 um for both types, so vtn + vtp stays near 0.87 V at ss_cold, and the second stage is 4 um by 0.2 um. With the current source tails the time from clk1 to q grows as the tail current falls, so the tail reference was cut from 4 um to 3 um (a third more current) when the longer unit added load.

Threshold common mode
---------------------

A fixed tail current holds gm over the gate common mode only as far as the tail source's output conductance allows. At these currents the 0.5 um source is near weak inversion, where drain-induced barrier lowering changes the current about 8% over +-50 mV of common mode; lengths of 1 um to 4 um still gave 3.5 to 7% (``first_stage`` with the source redrawn, schematic). A replica-biased tail, whose gate is set by a replica of the pair at the REF hold nodes' own common mode, was considered. At ff_hot the replica's drain would have to sit below its source, so it was not built.

The threshold_cm bench read 12.0 mV at ss_cold (``signoff sim`` of threshold_cm, schematic), against 20.0 mV with the switch tails: 12.0 and 11.8 mV with the common mode 50 mV low, 4.3 and 4.1 mV with it 50 mV high. The larger error on the low side shows that the REF tail runs out of headroom during the integration, beyond the static margin of 35 mV. The row stays open.
