Decision time with the NAND latch
=================================

With the comparator's nmos second stage, NAND latch, x-node restore devices and tails of twice the former current drawn, the decision bench on the extracted core read as follows (signoff sim of decision at each corner, extracted core, and the schematic's figures from signoff sim of decision in signoff/frontend.toml).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted core
     - Schematic
   * - tt
     - 1.31 ns
     - 1.38 ns
   * - ss_cold
     - 1.77 ns
     - 1.65 ns
   * - ff_hot
     - 1.38 ns
     - 1.51 ns

The row misses at ss_cold by 0.27 ns, and the schematic misses it there too. Its time is the first stage's own, where lp and ln dwell near 0.5 V before they part (see the note on the comparator's memory). The extracted core is 0.12 ns slower than the schematic at ss_cold. The wiring of lp and ln (23.0 and 22.8 fF against the 2 fF estimated) is the largest difference between the two, but its share of the 0.12 ns was not measured. That the extracted core is faster than the schematic at tt and ff_hot was not looked into.

The wiring of lp and ln grew by 3.8 fF over the former layout, mostly inside the drawn devices (the latch is twice as wide, and each second-stage nmos has its drain beside its source on a latch node), which a shorter route cannot remove. Meeting the row at ss_cold is left to the comparator's sizing, which the layout follows as a change of the numbers in its device tables.
