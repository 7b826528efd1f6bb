Bank end rows at the longer unit
================================

When the bank unit went from 0.13 um to 0.28 um in length, the layout failed DRC with 42 violations of Act.b, 36 of Cnt.b and 36 of M1.b, all in the top and bottom dummy rows of both banks (signoff run of signoff/core.toml, only drc). The dummies of these rows were spread at a fixed pitch of 1.1 um, which suited a unit 0.87 um wide, and the 1.02 um unit left the neighbouring diffusions, contacts and strips overlapping. The inner rail's join to the dummy column was also placed for the narrower unit.

The end-row dummies are now spread at no less than the unit's own width plus 0.23 um, and the inner dummy column, rail and row centre are placed from the unit's drawn width. The core then passed DRC with no violation and LVS matched.
