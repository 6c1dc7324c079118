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
   The host is the loop bench's `benches/loop_ctrl_wrap.sv` with `HoldWrites` set, which puts
   the `hold` bit in both of its CTRL writes. The deck keeps the loop bench's numerics, a maximum step
   of a fiftieth of the period, because the figure is a count of cycles.
5. It reads both controller traces and prints the figures below.

The bench has its own configuration, `benches/agreement.toml`, which includes the sign-off's, and
`make agreement CORNER=NAME` runs it. It is kept out of CI because a run takes about 85 CPU
minutes (see Run time below).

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
votes the same way it doubles its step up to `vote_gear_max` (8). Take the stand-in core of the
bench's test, whose detector reads early below fine 71, released at fine 78: the code moves to
77, 76, 74 and 70, reverses to 71, comes back to 70, and lock is asserted after that second
reversal, six votes or 144 cycles after the release. A distance that the gear overshoots by more
makes the code ring between two points until the detector, inside its aperture, answers against
the direction of travel, so the count jumps by several votes from one code to the next. The
model shows this at every corner:

| Fine codes above lock | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|
| tt settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ss settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ff settle (cycles) | 144 | 600 | 192 | 192 | 504 | 144 |

These come from the preset case of commit 15398eb on the parameters of runs `fit-CORNER` (the
model bench at 800 MHz on 096fb25, schematic), with lock at (1, 38), (0, 53) and (2, 28) at tt, ss
and ff. We took 7 codes because its neighbours at tt and ss are within one vote of it, so a
transistor threshold one code away from the model's moves the count by about 15%. At ff the
step to 8 codes is much longer, so the ff figure depends on the model placing the threshold
within a code.

A preset of one coarse element above lock, about a third of a period of line error, is the
stimulus that the specification's row names. The model settles from there in 504 cycles at tt,
and from fine 113 at ss in 456 cycles. With the 130 cycles before the release in the deck, such
a transistor run would cover about 660 reference cycles, over 100 CPU minutes a corner at the
rate measured below, which the sign-off's time cannot hold. The bench therefore uses the fine offset, and the
row is judged on it.

The offset also keeps away from the harmonic boundary of the run-mode detector at ss. At ss
and 800 MHz the loop locks at coarse 0, and one element more puts the line near 1.5 periods,
where the detector reads the wrong direction and the hold path, which runs no trials, can walk
the code to twice the period. Seven fine codes add about 40 ps to a line of one period there.

## Results

Only the typical corner has run, in `build/runs/agreement-tt` (`signoff sim
signoff/bhitti_line.toml agreement --corner tt_027C_1v80 --at fref_mhz=800` at commit 15398eb,
when the bench was still in the sign-off configuration with 80 minutes, schematic for the block
decks and the loop deck). It gives no figure for the row.

| Figure | tt_027C_1v80, 800 MHz |
|---|---|
| Model lock code from reset | (1, 38) |
| Preset | (1, 45) |
| Model settle | 168 cycles, final code (1, 38) |
| Transistor settle | not settled when the run was stopped, 288 cycles after the release |
| `fit_cpu_s` | 504.8 |
| Loop deck | 4175 CPU s and 4.44 GB peak when it was stopped at 516 ns of 560 |

The sign-off stopped the run at the bench's 80 minutes then in force, so the bench printed no
settle figures. The codes below are read from the two traces of that run folder
(`model_logs/preset.log` and `loop_trace.txt`), one row a vote of 24 reference cycles from each
release.

| Vote | Model fine code | Transistor fine code |
|---|---|---|
| 0 | 45 | 45 |
| 1 | 44 | 44 |
| 2 | 43 | 43 |
| 3 | 41 | 41 |
| 4 | 37 | 37 |
| 5 | 38 | 29 |
| 6 | 39 | 30 |
| 7 | 38, lock | 31 |
| 8 | 39, lock | 33 |
| 9 | 38, lock | 37 |
| 10 | 39, lock | 36 |
| 11 | 38, lock | 35, run stopped |

Lock never rose on the transistors, and the coarse code stayed at 1 on both sides.

The two traces are alike for the first four moves, down to fine 37. There the model's detector
reads early, and the model reverses and locks at 38. The transistor detector still reads late at
37, so the next vote takes 8 codes down to 29. The transistors'
run-mode threshold at tt and 800 MHz is fine 34 (`doc/trial.md`, CI of 5d7e9e2), four codes
below the model's lock code. From the same preset the transistors therefore see 11 codes of
error and the model 7. The model itself takes 288 to 312 cycles from 10 to 12 codes above its
lock at tt, against 168 from 7, so the two counts cannot agree. The row cannot be judged until the model's line puts the lock within about a code of the
transistors' at the corner.

The ss and ff runs have not been made. From the fit runs above, the model puts the ss lock at
(0, 53) and the ff lock at (2, 28), so the presets would be (0, 60) and (2, 35), and the model
settles in 168 and 192 cycles.

## Run time

The block decks of the fit took 505 CPU seconds in the tt run and 568 to 741 s in the fit runs,
on a machine shared with four other sets of runs. In the tt run the loop deck took about 760 CPU
seconds to expand to 4.44 GB and then about 6.7 CPU seconds a simulated ns, so the 560 ns of the
deck come to about 75 CPU minutes and a whole run to about 85. That is far past the 16 CPU minutes
a corner that the CI budget allows for the transistor part, for two reasons. The override is
released only about 130 reference cycles into the deck, because the coarse search has already
moved to coarse 8 before the host's writes arrive and the override steps back one element a
controller cycle. The settle itself needs some 170 to 200 cycles and one more vote, since the
filter votes every 24 cycles.
