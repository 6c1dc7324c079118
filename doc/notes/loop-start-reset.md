# Start in lock released one controller cycle late

The first transistor run of the two-run form at tt_027C_1v80 and 800 MHz (scratch run folder
`loop-tt800`, schematic) started the divider at count 3 with `.ic`. `clk_div` then rose on the
first reference edge, at 0.68 ns, and not on the second as planned. The wrapper's reset pulse
lasted 1 ns, and the forces on the sequencer and the tracking filter were only released on the
first `clk_div` edge after it. That edge was the second one, at 10.7 ns, so the preset vote
would have been taken on the third edge, past the end of the ten cycles. The run was stopped
at 3 ns of its transient, after about 13 CPU minutes, and gave no figure.

## Fix

In a start in lock the reset pulse lasts 100 ps (`START_RESET_PS` in `benches/loop.py`), so it
ends before the first `clk_div` edge at every corner. The wrapper test
(`tests/cases/loop_start_tb.sv`) gives its first `clk_div` edge at 0.68 ns with that reset and
checks the vote at the second edge.
