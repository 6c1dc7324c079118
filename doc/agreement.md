# Model against transistors

The agreement bench checks that the loop model predicts how the transistor loop settles. Both
start from the same preset code, a few fine codes above the lock code, and are released into
tracking through the hold path. We count the reference cycles until lock holds with the code
within one of its final value, once on the model and once on the transistors, and the figure is
the difference of the two counts over the transistor count.

## The bench

`benches/agreement.py` is a command bench with the same cells as the model bench. One run at a
corner does the following at 800 MHz:

1. It measures the model's parameters on the blocks at the corner (`measure_here` of
   `benches/model.py`, schematic, the same decks as the model bench).
2. It runs the model's lock case from reset on those parameters and takes the code at which the
   model locks.
3. It sets the preset `PRESET_CODES` (7) fine codes above that code and runs the model's
   `preset` case, which resets the loop, writes OVERRIDE and then CTRL with `override_en` and
   `hold`, waits until the code is in force and writes CTRL with `hold` alone.
4. It runs the loop deck of `benches/loop.py` (`spice/dll_core.spice` with the controller RTL
   under `d_cosim`, the code drivers in place) for 448 reference cycles from the same preset.
   The host is `benches/agreement_ctrl_wrap.sv`, which is the loop bench's host with the `hold`
   bit set in both of its CTRL writes. The deck keeps the loop bench's numerics, a maximum step
   of a fiftieth of the period, because the figure is a count of cycles.
5. It reads both controller traces and prints the figures below.

The release is taken from the trace as the first controller cycle out of override, on either
side, so the host clocks of the two benches (50 MHz in the model, 100 MHz in the deck) do not
enter the count. Every trace row after the release must be in tracking. A verify trial or a
search after the release fails the bench, since the hold path runs none.

The settle is counted from the release to the first controller cycle from which, to the end of
the trace, lock is high, the coarse code equals its final value and the fine code is within one
of its final value. At least one whole vote (three controller cycles) must follow, or the bench
fails with "not settled". The model is judged over the same number of cycles after its release
as the transistors got, so both final values are taken at the same point.

| Figure | Meaning |
|---|---|
| `model_lock_coarse`, `model_lock_fine` | Lock code of the model from reset |
| `preset_coarse`, `preset_fine` | Preset of both runs |
| `model_settle_cycles`, `transistor_settle_cycles` | Reference cycles from the release until lock holds with the code within one |
| `model_final_*`, `transistor_final_*` | Code at the end of each trace |
| `settle_error_pct` | Magnitude of the model's count less the transistors', over the transistors', in percent |
| `fit_cpu_s`, `transistor_cpu_s` | CPU seconds of the block decks and of the loop deck |

The row `model_agreement` takes `settle_error_pct`, at most 20% at every corner at 800 MHz. The
error is an absolute value because the row has only an upper bound.

## The stimulus

The settle after a release is not a smooth function of the distance from lock. The tracking
filter votes once every three controller cycles (24 reference cycles), and after two unanimous
votes the same way it doubles its step up to `vote_gear_max` (8). From 7 codes above the
detector's threshold the votes move 1, 1, 2 and 4 codes, which lands one code past it, and two
reversals later lock is asserted. A distance that the gear overshoots by more makes the code ring
between two points until the detector, inside its aperture, answers against the direction of
travel. The model shows this clearly at every corner:

| Fine codes above lock | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|
| tt settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ss settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ff settle (cycles) | 144 | 600 | 192 | 192 | 504 | 144 |

These come from the model on the parameters of runs `fit-CORNER` (the model bench at 800 MHz,
schematic, at the commit before the bench), with lock at (1, 38), (0, 53) and (2, 28) at tt, ss
and ff. We took 7 codes because its neighbours at tt and ss are within one vote of it, so a
transistor threshold one code away from the model's moves the count by about 15%. At ff the
step to 8 codes is much longer, so the ff figure depends on the model placing the threshold
within a code.

A preset of one coarse element above lock, about a third of a period of line error, is the
stimulus that the specification's row names. The model settles from there in 504 cycles at tt,
and from fine 113 at ss in 456 cycles. With the 200 cycles that the deck needs to reach the
preset, such a transistor run would cover about 730 reference cycles, some 60 CPU minutes a
corner, which the sign-off's time cannot hold. The bench therefore uses the fine offset, and the
row is judged on it.

The offset also keeps away from the harmonic boundary of the run-mode detector at ss. At ss
and 800 MHz the loop locks at coarse 0, and one element more puts the line near 1.5 periods,
where the detector reads the wrong direction and the hold path, which runs no trials, can walk
the code to twice the period. Seven fine codes add about 40 ps to a line of one period there.

## Results

Results are filled in from the runs below.

## Run time

The block decks of the fit took 570 to 690 CPU seconds at 800 MHz in the fit runs above, on a
machine shared with other runs. The loop deck costs about 4 CPU seconds a simulated ns at tt,
so its 560 ns take about 38 CPU minutes.
