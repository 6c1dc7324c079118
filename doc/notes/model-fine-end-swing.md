# Tap node that no longer swings at the top of the fine range

On the cells of d94277e (switched complementary fine unit), the model bench's segment deck at
tt_027C_1v80 and 800 MHz lost a pulse at fine 127 (schematic, run folder
`build/runs/model-model-tt-800`, first attempt). With every unit of the L0 bank switched on, L0
rose only to 1.26 V, its rising edge crossed mid-rail 482 ps after ref against 191 ps at fine 0,
and L1 rose to 1.06 V and lost the first pulse of the burst. At fine 64 L0 still reached 1.60 V.
The tap stage cannot charge that many switched units within the 625 ps high time, so the pulse
dies by its swing before the line has used up its fine range.

The bench now fits its fine equations at fine 32 and 64 and carries them up to 127. At ss that is
not enough: in `build/runs/model-model-ss-800` (ss_125C_1v71, 800 MHz) L0 reached 1.44 V of
1.71 V at fine 64, and the segment's falling delay fell from 303.4 ps at fine 32 to 300.5 ps at
fine 64 while the rising delay grew from 318.1 to 399.4 ps. An edge that starts from a lower
level falls sooner, so the falling delay is no longer monotonic, and the bench stops with "falling
fine bow -1.050". The model cannot be fitted at ss until the fine unit or the tap stage changes,
which belongs to the line's cells and to the line bench's pulse-width row.
