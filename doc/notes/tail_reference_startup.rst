Start-up of the comparator's tail reference
===========================================

The comparator's tails take their gate from ``icmp``, the output of a replica loop in wef_bias (``xfo_a``, mirrored by ``xfo_pa`` and ``xfo_pb`` into the diodes ``xfo_b1`` to ``xfo_b4`` on the divider tap). Like any self-biased loop it also rests with no current. From a 1 us supply ramp with pd low at ss_cold, icmp stayed at zero to the end of the bias_start bench, 1.1 us after vdd reached 90%, while bias_ok, which then watched the reference current alone, rose 680 ns into the ramp (``signoff sim signoff/frontend.toml bias_start --corner ss_cold``, the bench of 417aef4 on the bias of d3ddf39, schematic). The logic would have started a search on dead tails and run one counter to 62. After a pd release with the supply up the same loop started within 26 ns.

The bench did not show it because it timed ibias alone and left icmp unloaded. It now loads icmp as the extracted core does (the tail diode, the 6 um by 6 um cmim capacitor, the gates of both 160 um tail sources and 50 fF of wire) and times both currents after the release and after the ramp. Its figure settle_ns is the latest of the four times.

Fix
---

A copy of the loop current (``xfo_okm``, twice ``xfo_out``) is compared with the same 0.4 uA sink of three long devices that the bias_ok comparator uses. While the copy loses, the NOR of fo_okn and pd drives ``xfo_kick``, which pulls fo_p low, so ``xfo_pb`` lifts fo_g and the loop takes over. The copy is twice icmp because icmp is smallest at ff_hot (0.92 uA), where the sink draws most. The NOR holds the kick off in power-down, and the copy's path from vdd passes the short switch ``xfo_oksw``, held off at its rail, so every power-down path still runs through a short device off at its rail or two off devices in series. bias_ok now rises only when both okn and fo_okn are high (the first gate of its buffer became a NAND).

Results
-------

========= ============== ============== ============= ============= ========== ========= ============ ============
Corner    ibias release  ibias ramp     icmp release  icmp ramp     settle     icmp      bias_ok      icmp at
          (ns)           (ns)           (ns)          (ns)          (ns)       (uA)      release (ns) bias_ok (%)
========= ============== ============== ============= ============= ========== ========= ============ ============
tt        55.5           56.7           30.7          103.1         103.1      1.64      29.8         103
ss_cold   72.9           55.1           7.7           98.1          98.1       3.69      37.6         100
ff_hot    47.9           56.7           28.9          98.9          98.9       0.92      27.1         104
========= ============== ============== ============= ============= ========== ========= ============ ============

(``signoff sim signoff/frontend.toml bias_start --corner C`` at e4401c6, schematic of wef_bias; times from pd release or from vdd at 90%, the last column at the release.) The ramp times are set by the supply itself, which settles 100 ns after it reaches 90%. On the ramp bias_ok rises while vdd is still climbing, 220 to 400 ns before it reaches 90%, with icmp at 8 to 10% of its final value, so it shows that the tails carry current, not that they have settled. pd must still be held high until vdd is in its range.
