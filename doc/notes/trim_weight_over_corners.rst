Trim weight over corners
========================

With the trim bench reading at every corner (after its clock-phase fix), the banks reach 39.4 and 39.3 mV at ss_cold against the 40 mV of the trim_range rows, 69.4 and 69.5 mV at tt and 95.5 and 97.5 mV at ff_hot. The largest single step is 0.75 mV at ss_cold, 1.57 mV at tt and 2.29 mV at ff_hot against the 1.35 mV of the project row trim_step (trim bench of a ``.ci/run`` of this configuration, schematic; that run was stopped once the bench had finished).

Cause: a load step on a latch node is worth a voltage at the input in proportion to the input pair's overdrive, and the pairs run from switch tails at a common mode of 0.58 vdd, so the overdrive, estimated from the threshold voltage of the long devices and not printed from an operating point, is about 0.27 V at ss_cold (1.08 V, -40 C) and near 0.6 V at ff_hot (1.32 V, 125 C). Within one corner the step also grows from the first carry to the last, since the comparator's gain falls with the input that the bank has to balance; the largest step is about 1.4 times the mean.

A range of 40 mV over 62 codes needs a largest step near 0.9 mV at the weakest corner, so a unit of one size can meet both rows only if its weight varies by less than about 1.5 times over the corners, against the three times seen here. A larger unit alone would meet the range at ss_cold and move the ff_hot step further from its row, so the unit was left as it is. Not fixed yet: the fix is in the comparator's bias, tails whose current and overdrive do not follow the corner, which would also remove the gain error of the threshold common mode. The three rows are in signoff/pending.

The first stage now runs at a fixed overdrive and the unit is 0.28 um long, which meets both rows at ss_cold and ff_hot (doc/notes/first_stage_fixed_overdrive.rst).
