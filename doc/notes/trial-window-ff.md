# Trial window at ff placed from the loop's start missed the flip

The first ff trial run at 800 MHz had its window at coarse 2, fine 21 to 27 (run folder
`trial-ff-c24`, reduced core, schematic). Both sweeps read late at every code, so the bench failed
with "early flips 0 times inside the window".

The window had been placed from the loop bench's run on transistors, whose start at (2, 26) read
late with L4 6.5 ps behind P0. With the detector's fitted offset and about 3.5 ps of line a code,
that put the run-mode threshold near fine 24. The trial bench does not agree with that estimate
at tt either. There its run sweep flips at fine 34, while the loop's start at (1, 36) still reads
early with L4 2.2 ps ahead. So the two benches put the same question about two codes apart. They
differ in numerics (T/50 with the default tolerances against a 5 ps step, `trtol` 1 and
`reltol` 1e-4) and in how the codes reach the core (PWL sources against the controller under
`d_cosim`), and we have not yet separated the two.

## Fix

The ff window moved to coarse 2, fine 15 to 21, and the next run flipped at fine 18 in trial mode
and 19 in run mode (run folder `trial-ff`). The gap between the two benches is open.
