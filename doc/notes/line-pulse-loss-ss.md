# 800 MHz pulse lost in the line at ss on the switched fine unit

A short run of the line bench on the cells of commit d94277e (switched complementary fine unit)
lost the clock at L4 at ss_125C_1v71. The plan held fine codes 0, 64 and 127 for 3.125 ns each
at coarse 0 under the continuous 800 MHz clock (`signoff sim` on
`build/scratch/linebench/scratch_final.toml`, bench `dnine`, `--out build/runs/linebench-d94-ss`,
schematic). L0 and P0 toggled through the whole sweep, but L4 made its last edge 0.8 ns after
the change to fine 64 and stayed low from then on, so the measurer stopped on "l0 and l4 cycles:
8 edges against 3".

The loss is already visible on a single banked node. High times of L0, which carries one bank
behind the line gate, in that run:

| Fine code | High time of successive cycles at L0 (ps) |
|---|---|
| 0 | 628, 628 |
| 64 | 523, 534 |
| 127 | 490, 413, 388 |

At fine 127 the high time shrinks from cycle to cycle at a fixed code, so the unit carries
charge from one cycle into the next. We read that as the capacitor behind each switch not
settling within a half period at ss, so that the rising edge keeps more of its extra load than
the falling edge. A single wide pulse or a slow clock would not show it. Five banked nodes in
series lose far more than the 125 ps that the 40% row leaves, and the pulse dies.

The fix belongs to the fine unit: its rising and falling increments must match at ss under a
continuous 800 MHz clock, from the first cycle after a code change to the steady state.

The tt run of the same plan (`build/runs/linebench-d94-tt`, coarse 1) lost L4 the same way,
with 378 and 364 ps of high time at L0 at fine 127. Until the unit is fixed, `line_pulse_width`
fails at ss and tt, and because the measurer stops on a lost edge, the line bench gives no
figure at all at those corners.
