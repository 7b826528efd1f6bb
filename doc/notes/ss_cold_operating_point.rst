Operating point failure at ss_cold
==================================

The whole-channel decks failed to find an operating point at ss_cold, with ngspice stepping through gmin and source stepping without convergence. Nodes that are floating in power-down by design (the held sample nodes and the switched bias lines) left the matrix ill-conditioned at -40 C, where the off currents are tiny.

The option rshunt=1e12 puts 1 Tohm from every node to ground. It changes no current that a row measures by more than picoamperes, and it is set for every bench in the spice options of the configuration.
