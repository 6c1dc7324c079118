# Loop runs killed for memory in the whole sign-off

The first whole sign-off run from a clean clone (`bash .ci/run`, 62 minutes) ended SIGNOFF OPEN,
but both ss loop runs stopped four minutes in with "ngspice exited with -9". The kernel's
out-of-memory killer had ended them. While ngspice expands the kit's device subcircuits, a loop
deck holds about 3.3 GB (3291712 kB resident in the kernel's report), and the line and trial decks
are of the same order. signoff ran eight benches at once on the 8-core, 24 GB machine, and a line
run outside the sign-off was still going, so the decks that were expanding together passed the
memory.

`.ci/run` and `make signoff` now start `signoff run -j 6`, which keeps six runs at once inside
the memory at the cost of a longer sign-off. A start of that run from a clean clone, stopped after
eight minutes, peaked at 16 GB used with three loop decks (3.2 GB each) and three line decks
(2.2 GB each) running together, so six loop-sized decks would still fit. The whole run has not
been repeated.
