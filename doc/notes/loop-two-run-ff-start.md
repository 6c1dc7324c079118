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

Not made. Either the model's line at ff must come within a code of the schematic, or the start
must sit further from the model's lock than the model can be off (the tt and ff figures suggest
five codes), at the cost of quarter figures taken further from lock. Until one of them is done,
`lock_corners` is not met at ff in the two-run form.
