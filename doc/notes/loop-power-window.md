# Loop power read before the line had filled

**Failure.** The loop bench's `power_mw` read 12 to 14% low at tt in every two-run result up to
the CI of 28883d1 (4.45 mW at 800 MHz there).

**Cause.** The figure was the mean core supply current over the controller cycle between the
first two `clk_div` edges of the transistor run. The first of them comes at reference edge 1,
before any reference edge has crossed the line: in the run `loop-tt` of e3fcc83 (schematic, tt
800 MHz, start (1, 34)) the first `clk_div` edge is at 0.68 ns and the first L4 edge at 3.04 ns.
So about two of the eight periods were counted with the later segments still idle. The same run's
waves give 4.454 mW over the old window (0.68 to 10.68 ns; 4.45 in the CI of 28883d1) and
5.083, 5.086 and 5.088 mW over eight periods that open at the first L4 edge, one period after it
and two periods after it; at 667 MHz 4.837 mW against 5.600 mW.

**Fix.** `power_mw` is now the mean over eight reference periods that open one period after the
first L4 rising edge (`loop_measure.filled_cycle` and `filled_power`, which fail for a window that
opens at or before that edge, for no L4 edge, and for a cycle past the end of the run). The run
holds 13 reference periods instead of 10, so the window fits with about 2 ns to spare at tt and
ends before edge 17, which would bring a second vote. That run and the clean-clone CI of e3fcc83
gave 5.086 mW at 800 MHz and 5.600 mW at 667 MHz at tt; the CI's figures at every corner are in
`doc/loop.md` (Power).
