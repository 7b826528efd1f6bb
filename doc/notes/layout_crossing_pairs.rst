Mirrored nets that cross the axis
=================================

Mirrored nets are routed on mirrored spines with tracks of equal span, and two tracks that are mirror images of each other share a level. Where both nets of a pair must cross the comparator's axis, as the latch nodes do at the cross-coupled gates and the quad's drains xn and xp do, the two tracks cannot share a level, so one of them lies next to whatever net the router put on the adjacent level. On the extracted core clk1 coupled 2.8 fF to lp and 0.4 fF to ln, xn carried 3.0 fF to tail_ref against 0.9 fF on xp, and inn 2.3 fF to clk1 against 0.07 fF on inp (signoff extract of wef_core). With the bank wiring reduced, these differences put the trip point beyond the decision bench's +20 mV window at tt.

The router now gives such a pair two adjacent levels with a vss shield track on the outer side of each, so each net sees the other and one shield. The shields run to the vss spine. The hold nodes lie between shields in every channel, since a decode net beside one of them coupled up to 2 fF more to it than to its mirror (trk_ref to refp, bypb to refn), which is a few mV of kick on 300 fF. The second stage's pairs were later left without shields (see the note on the decision time on the extracted core). The latch nodes cross the axis in two channels and share one shield, with the order of lp and ln swapped from one channel to the next, which keeps their load about 1 fF lower than two shields would. The latch node spines are kept 1.5 um or more from the axis on their own bank's side, and mirrored spines are kept off the two columns next to the axis, so that a pair ending at its spines can share a level. The couplings of clk1 then read 0.38 fF to each of lp and ln, and the trip point at tt moved to -3.8 mV (signoff sim of decision at tt, extracted core with the old comparator sizes).
