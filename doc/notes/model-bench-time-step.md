# Line delay and the transient step limit

The model bench first timed the whole line at its fitting codes with a 100 ps step limit and
ngspice's default trtol of 7. At tt the segment delay at coarse 15 came out at 1775 ps, against
1581 ps with a 20 ps limit, and the fitted coarse step moved from 92 to 105 ps. The truncation
test is loose enough that the step grows through the NAND chain and each NAND edge is taken in
one or two steps, so the error adds up along the 120 gates of a long path. A later run with
`trtol=1` and the 100 ps limit agreed with the 20 ps run within 1%, which is still 16 ps at
coarse 15.

The bench now times one segment with `trtol=1`, `reltol=1e-4` and a 10 ps limit. We checked
that setting on the one-segment deck at tt and 800 MHz (schematic, cells of 05:10 UTC, scratch
runs under `build/scratch/model/`):

| Setting | Largest change of the eight segment delays | CPU time |
|---|---|---|
| trtol 1, 10 ps limit | reference | 387 s |
| trtol 1, 20 ps limit | 0.11 ps (rising edge, fine 127) | 384 s |
| trtol 7, 5 ps limit | 0.26 ps (rising edge, coarse 15) | 383 s |

Halving the limit from 20 to 10 ps moves every delay by less than 0.3 ps, so the bench's 10 ps
is converged. The CPU time hardly depends on the limit, because the edges, not the quiet
stretches, set the number of time points.
