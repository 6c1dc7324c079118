# Line delay and the transient step limit

The model bench first timed the line at its fitting codes with a 100 ps step limit and
ngspice's default trtol of 7. At tt the segment delay at coarse 15 came out at 1775 ps, against
1581 ps with a 20 ps limit, and the fitted coarse step moved from 92 to 105 ps. The truncation
test is loose enough that the step grows through the NAND chain and each NAND edge is taken in
one or two steps, so the error adds up along the 120 gates of a long path.

We now run that deck with `trtol=1` and the 100 ps limit. It gives 1581 ps at coarse 15 and agrees
with the 20 ps run within 1% at every fitting code, for about 70% of its CPU time (252 s against
350 s, tt, one thread). A bench that times the line with a step limit above about 20 ps and the
default trtol should be checked against a run with a smaller limit.
