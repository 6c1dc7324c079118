# Tap node that no longer swings at fine 127

On the cells of d94277e (switched complementary fine unit), the model bench's segment deck at
tt_027C_1v80 and 800 MHz lost a pulse at fine 127 (run folder `build/runs/model-model-tt-800`,
schematic). With every unit of the L0 bank switched on, L0 rose only to 1.26 V, the rising edge
reached mid-rail 482 ps after ref against 191 ps at fine 0, and L1 rose to 1.06 V and lost the
first pulse of the burst. At fine 64 L0 still reached 1.60 V and L1 1.55 V. The tap stage cannot
charge 127 switched units within the 625 ps high time, so the pulse dies by swing before the line
has used up its fine range.

The model bench now fits its fine equations at fine 32 and 64 and carries them up to 127, so it
can still give the model its parameters. The swing at the top of the fine range belongs to the
line bench's pulse-width row and to the fine unit's sizing, and it stays open there.
