# Agreement run rings at tt because the model locks four codes high

The first agreement run at tt and 800 MHz (`build/runs/agreement-tt`, commit 15398eb, schematic)
preset both sides at (1, 45), seven fine codes above the model's lock code of (1, 38). The model
came down 45, 44, 43, 41, 37, reversed and held lock from 168 cycles after the release. The
transistor loop went the same way to 37, read late there, and stepped 8 codes to 29. It then
climbed 30, 31, 33, 37 and came back to 35 without lock before the run was stopped at its
80 minutes.

The cause is the lock code. The transistors' run-mode threshold at tt and 800 MHz is fine 34
(`doc/trial.md`), so from the same preset they start 11 codes above it, where the gear's 8-code
step overshoots and the code rings. The settle count jumps by several votes from one code of
distance to the next, so the model must put its lock within about a code of the transistors'.

Not fixed yet. The model's line parameters come from one segment in the segment deck, and the
four-code gap (about 19 ps on the line at the fitted 1.19 ps a code a segment) has to be found there or in the detector's threshold
before the agreement row can be judged.
