# Convergence of the loop's hold run

This concerns the hold run of the settle and hold form of the loop bench, which was withdrawn
with the switched fine unit (`doc/loop.md`); the present bench has no hold run.

The quarter errors of the loop bench come from its hold run, which must use converged numerics
(DR-12): a largest step of 5 ps, `trtol` 1 and `reltol` 1e-4, or settings for which halving the
step moves each figure by less than 0.3 ps. On the loop deck the tight settings ran at about
30 CPU seconds a simulated nanosecond (tt, 800 MHz, cells of about 05:00 before the final line
cells, `loop.py --hold-from 0,70`). A 5 ps step with `trtol` 7 and device bypass ran at about
15 s/ns on the same deck. The bench uses the second set, so it needs the halving check.

The check is a pair of hold runs from the same lock code, one with `--hold-step 5e-12` and one
with `--hold-step 2.5e-12`, compared figure by figure. It has not been completed at tt or at ss.
The 2.5 ps run at tt was started twice from the deck of the 5 ps run and was ended by signal 15
after about 40 CPU seconds each time, and the 5 ps run itself was stopped at 20.7 ns when the hold
run changed to its present length. Until the pair is run, the hold run's figures are not shown to
be converged, and the bench's `quarter_error_ps` and `quarter_fall_error_ps` stay open.
