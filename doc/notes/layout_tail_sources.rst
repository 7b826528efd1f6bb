Tail sources of twice the width
===============================

The comparator's tail current sources grew from 80 um in eight fingers to 160 um in sixteen. Drawn with the schematic's fingers, as halves on each side of the axis, the tail row was 43.4 um wide against the 32 um of the hold capacitors, which set the core's width until then (make layout, row extents read from build/layout/wef_core.gds).

The sources are now drawn with eight 20 um fingers each, so each half keeps the finger count of the former layout and the row is 29.4 um wide. LVS merges the fingers and compares the total width. The row is then 20.6 um tall, and the top of the sources' diffusion lay 20.7 um from the nearest substrate tie, which `make layout-rules` reported as two LU.b violations. The icmp capacitor's row, directly above the tail row, now has a ptap1 tie at each end, and the farthest N+ diffusion is 15.2 um from a tie.
