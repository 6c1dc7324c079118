# Line bench over its CI share

The one-deck line bench timed the fine codes under the clock and then coarse 0 to 15 on the
whole line, 131 to 156 ns of transient. In the clean-clone CI it cost 2141, 2398 and 2903 CPU s at
ss, tt and ff, and the ff run took 48 of the bench's 60 minutes. On a shared machine that run hit
its limit and the sign-off failed.

The coarse part only needs each element's step, and every segment adds the same step at fine 0,
so we moved it to one segment where it sits in the line (37 ns of a segment deck) and kept a
single slot at coarse 0 on the whole line for the least delay. The line's coarse figures are
composed from the two (`doc/line.md`). The whole-line deck is now 63 ns, and at tt the two decks
moved no figure by more than 8 ps on the 6.2 ns of `delay_max_ps`.

The whole-line deck under the clock is still most of the cost (2493 of 2875 CPU s at tt on a
machine running ten to twelve simulations), so the bench is not yet at 20 CPU minutes a corner.
