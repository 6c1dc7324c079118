# Two-run form at ff reads late two codes below the model's lock

At ff_n40C_1v89 and 800 MHz the model fitted at that corner locked at (2, 28), and the transistor
run started at (2, 26) read late with L4 6.6 ps behind P0 (run folder `two-ff800`, schematic).
The correction went the way the schematic's phase asked for, but the bench expects an early
decision from a start below the model's lock, so it counted a sign error and gave `locked = 0`.
From the detector's fitted offset (-1.8 ps) and about 3.5 ps of line a fine code, the schematic's
threshold lies four or five codes below the model's lock at ff, against about two codes at tt and
none at ss.

The cause is the model's line at ff, which is about 1.4% longer than the schematic near lock.
The start offset of two codes covers a model one code off, and not this one.

## Fix

The sign of the correction is now judged against the transistors' own L4 less P0 at the vote,
not against the model's lock (`judge_start` in `benches/loop_measure.py`). Outside the 12 ps
band the decision must follow the phase, and inside it either decision is right. On the reduced
core the ff starts read late with L4 6.5 ps (800 MHz) and 9.1 ps (667 MHz) behind P0, moved the
fine code down by one and gave `locked = 1` (run folders `red-ff800` and `red-ff667`, commit
4cf619d, schematic, model fit from the CI of 15ec327). The model's offset at ff is still open,
and it still sets how far from the transistors' threshold the quarter figures are taken.
