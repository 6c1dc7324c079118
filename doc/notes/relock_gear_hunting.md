# Relock hunts around the lock point

The loop model failed relock after a 5% frequency step in 4 of 96 cases with seed 1, and in 6 of 96
with seeds 11 and 21. Every failing case is a period step of +5%. At tt and ff at 800 MHz the
relock took 415 to 655 reference cycles against the specification's 400. At ff and 667 MHz,
starting from the high end of the lock window, the step took a coarse carry.

The tracking filter doubles its step after two votes the same way, so the fine code moves 1, 1, 2
and 4 codes on the way to the new lock point. The fourth move overshoots by about four codes, the
filter reverses and does the same thing back, and the code rings between two points eight codes
apart (for example fine 37 and 45 at tt, 800 MHz). Every leg of that ring is four votes one way,
which is the loss-of-lock rule, so lock is never asserted while it lasts. The ring ends only when
the detector, sitting inside its aperture near the lock point, happens to answer against the
direction of travel. The relock time therefore depends on the seed of the detector model.

The same overshoot causes the second failure. At ff and 667 MHz, starting three codes below the top
of the lock window, a +5% period step needs about 24 fine codes. The gear reaches 8 on the way and
the last move runs past code 127, so the filter takes a coarse carry, which the architecture
expects a 5% step never to need (DR-5). That case relocks in time but moves the quarter tap through
a carry.

The fix is in `bhitti_track`. First, the step doubles only on a unanimous vote (three of three), so
a vote that the detector splits near the lock point drops the gear back to one code. Second, a geared
move that would pass a fine end stops at that end and resets the gear, so only a single-code move
carries, and the `out_of_range` count is kept as before. With both, `sh model/run_logic.sh` passes all
eight scenarios, with a worst relock of 343 reference cycles (model, planning line figures, seed 1),
and the Icarus reset test and the directed test in `tests/rtl/run.sh` still pass.
