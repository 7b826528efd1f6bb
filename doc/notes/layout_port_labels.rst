Port labels that moved from one layout build to the next
=========================================================

Two builds of layout/wef_core.py from the same source gave layouts that KLayout's LayoutDiff found unequal. Built with PYTHONHASHSEED 0, 1, 2 and 3 (``make build/layout/wef_core.gds``), the labels and pin boxes of cal, clk1, trk and icmp stood on different Metal3 tracks of their own nets from build to build, icmp for instance at y = 83.4, 106.4 or 110.0 um. Every other shape was the same, and so was the extraction, since each label stayed on its own net.

Cause. The router took its channels from a set of (band, direction) pairs, whose order follows Python's string hashing, which changes from one process to the next. A port label goes on the left end of its net's leftmost track, and where several tracks of a net end at the same x, on the net's spine, the first in channel order won.

Fix. The channels are routed in sorted order, so the lowest channel's track wins a tie. The four builds now compare equal, and the extraction is the same byte for byte as before. DRC, LVS and extraction pass (signoff run of signoff/core.toml with --only drc,lvs,pex), and layout/rules.py finds no violation. The layout image in doc/ was not redrawn; the labels are too small to show in it.
