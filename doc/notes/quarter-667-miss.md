# Quarter-tap error at 667 MHz under mismatch

The row `quarter_mismatch` asks for the quarter-tap error within 30 ps at 3 sigma over 20 samples.
At 667 MHz it is missed on the schematic, by 3.5 ps on the 24-code deck (CI of 15ec327) and by
3.1 ps on the 12-code deck (run folder `f-mc20`, commit 8c7dd4f). 800 MHz was met on the 24-code
deck at -27.20 ps.

**Cause.** Almost all of the spread comes from the two tap buffers. With mismatch on `Xbuf_ref` and
`Xbuf_quarter` alone, the same 20 seeds give 9.67 ps of sigma on the rising error against 9.16 ps
with mismatch everywhere, and the two track each other seed by seed (correlation 0.97). Everything
else together (whole less tap buffers, seed by seed) spreads 2.34 ps. The rising error spreads two
to three times as widely as the falling one because the rising output edge of `tap_buffer` is set by
its input nfet (0.64 by 0.15 um), the smallest device on the path, switching on the slow edge of a
tap node that carries 87 fine units at 667 MHz. With mismatch on that nfet alone, in both buffers,
the rising error spreads 9.46 ps and the falling one 0.02 ps.

**Tried.** The bench was made cheap enough to return to the sign-off (`quarter-narrow-window.md`),
and the spread was split by group (`doc/quarter.md`). No cell was changed.

**Next.** Quadrupling the gate area of the tap buffer's input nfet (for example 1.28 by 0.30 um,
the same W/L) would halve its threshold spread by Pelgrom's law. That adds about 0.29 um2 of gate
to every tap node and to P0, since each carries a `tap_buffer` or its dummy, so the line's least
delay at fine 0 and the ff range must be checked on the line bench before the change is taken, and
the 40 samples rerun on it.
