# Model against transistors

The agreement bench checks that the loop model predicts how the transistor loop settles. Both
start from the same preset code, a few fine codes above the model's lock code, and are released
into tracking through the hold path. We count the reference cycles until lock holds with the code
within one of its final value, once on the model and once on the transistors, and the figure is
the difference of the two counts over the transistor count.

## The bench

`benches/agreement.py` is a command bench with the same cells as the model bench. One run at a
corner does the following at 800 MHz:

1. It measures the model's parameters on the blocks at the corner (`measure_here` of
   `benches/model.py`, schematic, the same decks as the model bench).
2. It runs the model's lock case from reset on those parameters and takes the code at which the
   model locks.
3. It sets the preset `PRESET_CODES` (4) fine codes above that code and runs the model's
   `preset` case, which resets the loop, writes OVERRIDE and then CTRL with `override_en` and
   `hold`, waits until the code is in force and writes CTRL with `hold` alone.
4. It runs the loop deck of `benches/loop.py` for 336 reference cycles from the same preset, on
   the reduced core of `benches/core_reduce.py` (see Reduced core). The controller RTL runs under
   `d_cosim` with the code drivers in place. The host is the loop bench's
   `benches/loop_ctrl_wrap.sv` with `HoldWrites` set, which puts the `hold` bit in both of its
   CTRL writes, and with its host clock at 500 MHz.
5. It reads both controller traces and prints the figures below.

`--model-from FOLDER` takes the fit from `FOLDER/parameters.txt` of an earlier run at the same
corner instead of step 1. It is meant for repeating a transistor run while designing, and the
sign-off never passes it.

The deck keeps the loop bench's settle numerics: a largest step of a fiftieth of the period
(25 ps at 800 MHz), trapezoidal integration with device bypass and KLU, and `trtol` 7 for the
XSPICE devices. These are not the converged numerics of a timing figure. That is acceptable here
because the figure is a count of reference cycles, and a detector decision near its threshold
is the only place where the step can change it.

The bench runs in the sign-off at ss, tt and ff, and `make agreement CORNER=NAME` runs it at one
corner. A run at tt costs about 28 CPU minutes (see Run time).

The release is taken from the trace as the first controller cycle out of override, on either
side, so the host clocks of the two benches (50 MHz in the model, 500 MHz in the deck) and the
paths up to the release do not enter the count. Every trace row after the release must be in
tracking. A verify trial or a search after the release fails the bench, since the hold path runs
none.

The settle is counted from the release to the first controller cycle from which, to the end of
the trace, lock is high, the coarse code equals its final value and the fine code is within one
of its final value. At least one whole vote (three controller cycles) must follow, or the bench
fails with "not settled". The model is judged over the same number of cycles after its release
as the transistors got, so both final values are taken at the same point.

| Figure | Meaning |
|---|---|
| `model_lock_coarse`, `model_lock_fine` | Lock code of the model from reset |
| `preset_coarse`, `preset_fine` | Preset of both runs |
| `drawn_fine_low`, `drawn_fine_high` | Fine codes drawn one by one in the reduced core |
| `model_settle_cycles`, `transistor_settle_cycles` | Reference cycles from the release until lock holds with the code within one |
| `model_final_*`, `transistor_final_*` | Code at the end of each trace |
| `settle_error_pct` | Magnitude of the model's count less the transistors', over the transistors', in percent |
| `fit_cpu_s`, `transistor_cpu_s` | CPU seconds of the block decks and of the loop deck |

The row `model_agreement` takes `settle_error_pct`, at most 20% at every corner at 800 MHz. The
error is an absolute value because the row has only an upper bound.

## Reduced core

The transistor run uses `core_reduce.reduced_core`, as the loop bench does. Fine units outside
the drawn codes are static for the whole run, so the static ones of each code wire are joined
into one copy with `m` and `mult` set to the count. Every coarse cell is kept, because the
controller's coarse search starts at coarse 8 before the override is in force (see The
stimulus). The drawn fine codes run from fine 22, where the search sits, or from 12 codes below
the model's lock if that is lower, up to 3 codes above the preset. At tt that is fine 22 to 43.
The bench fails if the controller trace shows any code outside the drawn ones from the search on.
The rows in reset are not checked. They carry code (0, 0) while the reduced core holds the
joined wires below the drawn codes on, and that difference ends when the search starts, long
before the release.

The reduced deck peaked at 2.36 GB at tt, against 4.44 GB for the full core in the first run of
this bench. The reduction itself was checked by the loop bench in both forms at tt and 800 MHz
(`doc/loop.md`). It has not been run in both forms on this deck, because a full-core run of the
same length costs about 50 CPU minutes.

## The stimulus

The settle after a release is not a smooth function of the distance from lock. The tracking
filter votes once every three controller cycles (24 reference cycles), and after two unanimous
votes the same way it doubles its step up to `vote_gear_max` (8). Take the stand-in core of the
bench's test, whose detector reads early below fine 71, released at fine 78: the code moves to
77, 76, 74 and 70, reverses to 71, comes back to 70, and lock is asserted after that second
reversal, six votes or 144 cycles after the release. A distance that the gear overshoots by more
makes the code ring between two points until the detector, inside its aperture, answers against
the direction of travel, so the count jumps by several votes from one code to the next. The
model showed this at every corner with the fit of commit 15398eb:

| Fine codes above lock | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|
| tt settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ss settle (cycles) | 120 | 192 | 192 | 168 | 144 | 264 |
| ff settle (cycles) | 144 | 600 | 192 | 192 | 504 | 144 |

These come from the preset case of commit 15398eb on the parameters of runs `fit-CORNER` (the
model bench at 800 MHz on 096fb25, schematic), with lock at (1, 38), (0, 53) and (2, 28) at tt, ss
and ff. The fit has changed since (the fine gain above coarse 0), so the table shows the shape
and not the present counts.

We take 4 codes because the gear then goes through one doubling (moves of 1, 1 and 2 codes) and
one reversal, which settles in well under 150 cycles on the model at every corner. On the present tt fit it
settles in 144 cycles (see Results). Its neighbour at 5 codes is three votes longer, so a
transistor threshold one code from the model's moves the count by 50% or more. The row therefore
also judges how well the model places the threshold.

The row names a phase step of one coarse element, about a third of a period of line error. The
model settles from there in 504 cycles at tt, and from fine 113 at ss in 456 cycles (fit of
15398eb). With the 150 cycles before the release in the deck, such a transistor run would cover
about 680 reference cycles, some 850 ns, or about 40 CPU minutes at the rate measured below, and
the whole run near 45 CPU minutes a corner. The fine preset exercises the same path after the release:
the hold path, the vote, the gear and the reversal that asserts lock. What it leaves out is the
long run of doubled steps across a coarse element, which is only longer and does not reverse.

The offset also keeps away from the harmonic boundary of the run-mode detector at ss. At ss
and 800 MHz the loop locks at coarse 0, and one element more puts the line near 1.5 periods,
where the detector reads the wrong direction and the hold path, which runs no trials, can walk
the code to twice the period. Four fine codes add about 23 ps to a line of one period there.

The host writes cannot put the override in force before the search starts. The clk_div side of
the register block takes them only after its reset synchroniser, by which time the coarse search
has gone to coarse 8, and the override then steps the coarse code down one element a controller
cycle. The release therefore comes about 150 reference cycles into the deck at tt (run
`agreement-red2-tt`). The 500 MHz host clock did not bring it earlier than the 130 cycles seen
with the loop bench's 100 MHz host in the first run.

## Results

The typical corner has one figure so far. The model fit comes from run `agreement-red-tt` (the bench
of commit 235e967 before `--model-from` was added and with a 256-cycle deck, schematic block
decks), whose transient was stopped once the trace showed that 256 cycles could not hold the
settle. The transistor run is
`agreement-red2-tt` (`--model-from` on that fit, commit 235e967, schematic, reduced core). That
bench stopped with "the controller left the drawn codes" on the reset rows, which hold code
(0, 0) for the first four controller cycles. Those rows are now left out of the check (see
Reduced core). The figures in the table were read from the run folder's
`loop_trace.txt` and `model_logs/preset.log` with the bench's own measurement functions, and
every row from the search on lies in the drawn codes.

| Figure | tt_027C_1v80, 800 MHz |
|---|---|
| Model lock code from reset | (1, 36) |
| Preset | (1, 40) |
| Model settle | 144 cycles, final code (1, 36) |
| Transistor settle | 168 cycles, final code (1, 33) |
| `settle_error_pct` | 14.3 |
| Fit (`fit_cpu_s`, run `agreement-red-tt`) | 303 s |
| Loop deck, 336 cycles (run `agreement-red2-tt`) | 1376 CPU s, 2.30 GB peak |

The row's limit is 20%, so tt meets it on this run. Note that the transistors only just settled
inside the deck. Lock was asserted 168 cycles after the release and held for the last three
controller cycles, which is exactly the vote the rule needs. The codes after each release, one
row a vote of 24 reference cycles, are below.

| Vote | Model fine code | Transistor fine code |
|---|---|---|
| 0 | 40 | 40 |
| 1 | 39 | 39 |
| 2 | 38 | 38 |
| 3 | 36 | 36 |
| 4 | 37 | 32 |
| 5 | 38 | 33 |
| 6 | 37, lock | 34 |
| 7 | 36, lock | 33, lock |

Both sides move the same way for three votes. At fine 36 the model reads early and reverses,
while the transistor detector still reads late and the gear takes 4 codes down to 32. The
transistors read early at 32 and 33 and late at 34, so their threshold lies between fine 33 and
34, two to three codes below the model's. Both traces need one reversal more after the first,
and the counts differ by one vote. The agreement therefore depends on the model's threshold
being within a few codes of the transistors', which the fit change (fine gain above coarse 0)
brought from four codes (`doc/notes/agreement-lock-offset-tt.md`) to two or three at tt.

The ss and ff corners have not been run.

The first run of the bench, `agreement-tt` (commit 15398eb, full core, preset 7 codes above a
lock at (1, 38), loop bench host clock), never locked on the transistors and gave no figure. It
cost 4175 CPU s and 4.44 GB for 516 ns of its 560 before it was stopped.

### First runs at every corner

The clean-clone CI of 28883d1 ran the bench at ss, tt and ff (schematic against the model, reduced
core, fits made in the same runs).

| Corner | Model lock | Preset | Model settle | Transistor settle | `settle_error_pct` | CPU s |
|---|---|---|---|---|---|---|
| ss | (0, 53) | (0, 57) | 120 cycles | not settled after 176 cycles | no figure | 2178 |
| tt | (1, 36) | (1, 40) | 144 cycles | 168 cycles, at (1, 33) | 14.29 | 2061 |
| ff | (2, 27) | (2, 31) | | operating point by gmin stepping, run failed | no figure | 2674 |

What the ss and ff transistor runs did is in `doc/notes/agreement-ss-ff-first-runs.md`.

## Run time

At tt the loop deck expands in about two minutes to 2.3 GB and then costs about 2.9 CPU seconds
a simulated ns, against 6.7 for the full core. A run at a corner is the fit (303 CPU s at tt) and
the deck (1376 CPU s), about 28 CPU minutes, or about 84 for the three corners. That is above
the 16 CPU minutes a corner planned for this row, and the bench runs in the sign-off at that cost.
About 150 of the deck's 420 ns go to the coarse search and the override's
walk down from coarse 8 before the release. Starting the controller in override at the preset
from time zero, as the loop bench's start in lock does for tracking, would save about 7 CPU
minutes a corner.
