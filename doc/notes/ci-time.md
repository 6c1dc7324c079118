# CI over its time on the present cells

**Seen.** A clean-clone `.ci/run` on commit ae66483 (a commit of a try that was cut off; its work
came back as 0361139 and the commit itself was not kept) ended SIGNOFF OPEN (exit 0), with only the
rows of `signoff/pending` open. It took 8061 s of wall time on an 8-core machine with 23 GB and
nothing else running. That is over the 90-minute aim and over CI's 120 minutes. `.ci/jobs` chose
`-j 5` from 22.9 GB. The stages of that run:

| Stage | Wall time |
|---|---|
| install, build, tests | about 50 s (the rest of the 8061 s) |
| `spec` (every bench at every corner) | 5889 s |
| `faults` (fault_circuit_line reruns fine_bank at three corners; override_skips_verify) | 2121 s |

The CPU of the spec runs with a figure came to 387.5 minutes, from the cost table that CI
prints. By bench:

| Bench | CPU min |
|---|---|
| line | 117.7 |
| loop (tt) | 78.3 |
| supply | 67.5 |
| trial | 41.2 |
| fine_bank | 37.0 |
| model | 24.0 |
| flow | 12.7 |
| the rest | under 10 |

At five jobs that is at least 78 minutes if the runs pack perfectly. The trial run (41 CPU
minutes, 4.4 GB) started about 57 minutes into the spec stage, and it set the stage's end. The
fault stage then ran the three fine_bank corners: ss and tt at once (790 and 925 CPU s), then ff
(1098 CPU s) alone after them.

**Cause.** The spec runs and the fault runs add up to about 434 CPU minutes, 87 minutes at five
jobs even with perfect packing, so the runs as they are leave no room for the packing loss seen here
(the spec stage took 98 minutes for 77.5 minutes of perfectly packed CPU).
The CI after the previous landing passed in 5279 s on the same benches, except for the wave
files' digits. So the wall time depends on the machine, and this machine's figure has no margin.

**Fix.** Two of the three are made.
- The fault of the fine unit reran the whole 133-ns `fine_bank` deck at three corners. That deck
  is split in two (`benches/gen_fine_bank.py`): `fine_bank` (67 ns, the steps and the balance at
  coarse 0) and `segment_lock` (96 ns, the lock codes at coarse 0 to 2 and the search code at
  coarse 3). The fault reruns only the first.
- `signoff/bhitti_line.toml` lists the benches longest first. The next CI showed that this does
  not set the order of the runs (below).
- Not made: the line bench's CPU (its coarse part is about 60% of its transient, 97 of 157 ns at
  ss, and the locked line rows need every coarse element), and a shorter trial window.

**Measured.** The clean-clone `.ci/run` of commit f159fa9 on the same machine, with nothing else
running, ended SIGNOFF OPEN (exit 0) in 6159 s at `-j 5` (23.0 GB available): `spec` 5464 s and
`faults` 629 s (from 2121 s), the rest about 65 s. The spec runs with a figure took 400.6 CPU
minutes (line 124.0, loop 81.0, supply 64.7, trial 33.4, segment_lock 26.8, model 24.9,
fine_bank 18.8, flow 14.9). The whole run is 103 minutes: under CI's 120, still over the
90-minute aim.

The run folders' times show the order the sign-off used: line (three corners) and loop (tt at
two frequencies) at once, then supply, model, logic and flow, then trial, segment_lock, fine_bank
and the short benches. That matches the order of each bench's first row in the locked
`signoff/bhitti_line.limits.toml`, then the benches of the project's own rows in the order of
`signoff/bhitti_line.toml`; the order of the `[[bench]]` entries did not set it. So the trial
run (the one project bench over 30 CPU minutes) started 58 minutes into the stage, ran with no
other run beside it for at least its last 11 minutes, and set the stage's end again.

**Next.** In the order of what they save:
- The trial flipped between fine 33 and 34, the middle of its window 30 to 38, so three codes a
  side would hold it: 7 codes instead of 9, about 7 CPU minutes, all of it at the stage's end.
- Give the trial work a place earlier in the order, or in fewer CPU minutes, since its start is
  set by the locked rows' benches ahead of it.
- The line bench's coarse part (see above).
Each needs a whole CI run to check.

**Measured again.** The clean-clone `.ci/run` of commit 5d7e9e2 (the measured carry count, the model's
element slots and band cases, the trial window of three codes a side) ended SIGNOFF OPEN (exit 0)
in 6434 s at `-j 5`: `spec` 5594 s and `faults` 749 s. The tt loop runs took 2833 and 2648 CPU s,
the model runs 281 to 370 s each, and the trial run started about 64 minutes into the stage. The
whole run is 107 minutes: under CI's 120, still over the 90-minute aim.

## The benches cut by form

The next cuts change what each bench simulates, never the samples, corners or rows. Each was run
once in both forms at tt (schematic), and the table gives what the cut moved.

| Bench | Old form | New form | What moved at tt |
|---|---|---|---|
| `line` | whole line, 13 fine codes under the clock then coarse 0 to 15 at fine 0 (131 to 156 ns) | whole line, the 13 fine codes and one slot at coarse 0, fine 0 (63 ns), then segment 1 where it sits at coarse 0 to 15 (37 ns); line delay at coarse k is the line's least delay plus four times the segment's rise from coarse 0 | `delay_min_ps` 723.2 to 723.22, `delay_max_ps` 6192.9 to 6185.0, largest coarse step 386.0 to 383.9 ps, `element_step_spread_pct` 7.06 to 6.85, `fine_step_max_ps` 5.70 to 5.94 and `fine_step_min_ps` 2.81 to 2.61 (P0 now passes one pulse in eight, which changes the detector's kickback on L4), `fine_range_coarse_steps` 1.558 to 1.567, `phase_min_pct` 48.68 to 48.69 (old form from the CI of f159fa9, new form run `line-tt` of 8cc3489; at ss the element steps moved by about 13 ps, run `line-ss` of a1773c4, `doc/line.md`) |
| `supply` | gate, segment 1 and both tap buffers with every fine unit and capture flop drawn | the same circuit with each group of parallel fine units of one code level, and the eight capture flops of a buffer, written as one copy with `m` on the kit devices | ISF peak and area, Fourier worst, `jitter_pp_ps` (11.326 to 11.327), `ripple_pp_ps` (10.841), scaling and superposition errors moved by under 0.2%, the largest point of the ISF by 0.0016 /V; 2.46 GB to 0.33 GB (runs `supply-main-tt` and `supply-form-tt`, `doc/supply.md`) |
| `quarter` | whole line, copy, detector and buffers, every unit and driver drawn (about 4100 kit devices, 4.0 GB) | units outside a 24-code window and their drivers joined by wire class with `m` on the kit devices, coarse cells past the turning one left out (about 1260 devices, 1.25 GB) | `error_ps` -0.530 to -0.529 ps and `error_fall_ps` -1.756 to -1.758 ps at (1, 36), 800 MHz; -1.632 to -1.628 and 0.001 to 0.002 ps at (1, 87), 667 MHz; 716 CPU s for both codes against 94 to 100 s a code (runs `q-compare-full`, `q-compare-reduced3`, `doc/quarter.md`) |
| `loop` | full transistor settle from a preset at tt only, step T/50 with default tolerances and bypass | at every corner and frequency, the model fitted and settled in the run, then ten reference cycles on transistors from the model's lock at a 5 ps step, trtol 1, reltol 1e-4 and no bypass | the two forms run on different numerics, so their quarter figures differ by more than the cut alone: tt 800 MHz `quarter_error_ps` +2.63 (full settle, CI of f159fa9) against -0.67 (run `two-tt800`), `quarter_fall_error_ps` +1.09 against -1.76; at 667 MHz +3.06 / +5.34 against +1.47 / +4.22 (`doc/loop.md`) |

The loop's new form is not cheaper per run: on a machine running ten to twelve simulations a run
took 27 to 32 CPU minutes (about 10 for the model fit, 10 for ngspice to expand the whole core's
deck and the rest at 40 CPU s a simulated ns), against the 12 that the budget gives it. The
segment deck of `segment_lock` grew from 96 to 176 ns, because the fall-less-rise row now times both
ends of the fine range at each lock coarse code. The trial bench is not folded into another run yet.
The `agreement` bench stays out of the sign-off, because one run took about 85 CPU minutes
(`doc/agreement.md`).

A whole-core loop deck peaks at 4.5 GB, and the six loop runs can meet in the queue at five runs
at once, so `.ci/run` gives them deck slots (`LOOP_DECK_LOCK`, `LOOP_DECK_SLOTS`): the
transistor part of a run waits until a slot is free.

**Measured on the new forms.** The clean-clone `.ci/run` of commit 15ec327 ran at `-j 5` with the
quarter samples in the sign-off. The install and tests took about 2.5 minutes. The line runs took
1999, 2439 and 3065 CPU s at ss, tt and ff (the ff run 51 minutes, so the line bench's `minutes`
is now 75), the 40 quarter samples 82 to 147 CPU s each (74 minutes in all, mostly on two slots
beside the line runs), the six loop runs 1431 to 1849 CPU s each (model fit 530 to 711 s, the ten
transistor cycles 901 to 1139 s), the supply runs 636 to 704 s and the model runs 526 to 654 s.
The flow run took 2605 CPU s on its four cores. The loop runs could start only after the quarter
samples, about 38 minutes in, and the trial run started 93 minutes in, so 113 minutes in the
trial, `segment_lock` and `fine_bank` runs were still going and the fault stage had not started:
the run would pass CI's 120 minutes.

**Fix.** The quarter bench moves to its own configuration, `benches/quarter.toml` (`make quarter`),
which takes its 74 CPU minutes and its 40 places in the queue out of CI. The loop runs then start
beside the line runs. The `segment_lock` runs took 1447 and 1715 CPU s at ss and tt, so that
bench's `minutes` is now 60. With the quarter samples out, no run but the line, loop and trial
decks passes 1.4 GB, so `.ci/jobs` allows 3.5 GB a run (six runs at once on this machine) and the
loop decks get two slots: the worst mix, three line decks, two loop decks and a model fit, comes to
20.5 GB. This configuration has not had a whole clean-clone run yet. From the runs above it comes to
about 560 CPU minutes, so its time is an estimate of 100 to 115 minutes, close to CI's 120 and well
over the 75-minute aim. The next cuts
are the loop's transistor deck (a reduced deck as the quarter bench's, which cut the expansion
from about 4100 to 1260 kit devices), the line's whole-line deck (still about 40 CPU s a
simulated ns under the continuous clock) and the trial check inside the loop's transistor run.

## The decks joined by wire class

**Cause.** The clean-clone `.ci/run` of f9d6e6a did not finish inside CI's 120 minutes: its spec
stage took 6444 s, and the trial run, started late in the queue, was cut off at its 45-minute
patience. Most of the CPU went into decks that draw all 127 fine units of every bank and every
code driver, although most code wires never switch during the deck.

**Fix.** Every bank deck now draws only the code wires that switch during it. The wires that
carry the same waveform and reach the same side of every bank are joined, and each group is
written as the kit devices of the fine unit and of the code driver with `m` and `mult` set to the
count, driven through that one driver copy (the functions are in `benches/quarter_reduce.py`, the
core's form in `benches/core_reduce.py`). The coarse cells past the highest turning one are left
out. At zero mismatch the joined form is exact up to the solver's tolerances. The model fit also
learned the fine gain above coarse 0, which moved its lock codes (`doc/model.md`).

Each cut was run in both forms at tt on the schematic; the old form's figures come from the CI of
15ec327 where the deck is the same.

| Bench | Drawn now | What moved at tt | CPU a run, old to new | Peak memory, old to new |
|---|---|---|---|---|
| `line` | wires 0 to 3, 61 to 66 and 123 to 126 one by one, the rest in 10 groups; segment deck at fine 0 by class | every delay within 0.05 ps, `fine_step_min_ps` 2.611 to 2.647, `delay_max_ps` 6185.02 to 6185.12; at ss and ff the same within 0.05 ps a code and 0.37 ps on a composed element step (runs `line_merged_tt`, `line_merged_ss2`, `line_merged_ff` of 081ed10 and c460273, `doc/line.md`) | 2439 to 538 s | 3.27 to 0.93 GB |
| `segment_lock` | 20 wires, 8 groups, coarse cells 0 to 4 | `fall_less_rise_lock_worst_ps` 4.597 to 4.593 (ff -5.382 to -5.384) | 1715 to 426 s | 1.37 to 0.47 GB |
| `fine_bank` | the same cut as far as its codes allow | step minima and mismatch within 0.01 ps and 0.02 points (ff 0.07 ps and 0.13 points) | 721 to 290 s | 1.35 to 0.45 GB |
| `model` fit | segment deck with the wires that switch together joined, coarse 15 in a deck of its own | every delay parameter within 0.1% or 0.2 ps (`tc` -0.063 ps, `code_ps` -0.18 ps because it now times c0 falling) (runs `model-split-tt_027C_1v80-800`, `model-fix-CORNER-800` of 6655cd0, `doc/model.md`) | about 433 to 185 s (quiet, scaled) | 1.71 to 0.58 GB |
| `loop` transistor run | a window of 12 fine codes around the start, coarse cells up to one past the turning cell | decision, next fine code and counts equal; L4 less P0 -2.21 to -2.19 ps, `quarter_error_ps` -0.67 to -0.66, `quarter_fall_error_ps` -1.76 to -1.76, power within 0.1% over the earlier window, which opened before the line had filled; at the other five points the quarter figures within 0.01 ps and that power within 1% (runs `red-*` of 4cf619d, `doc/loop.md`) | 1028 to 181 s | 4.46 to 1.49 GB |
| `trial` | the reduced core | tt figures equal to the full core's (CI of f159fa9); now also run at ss and ff | 2002 to 676 s at tt | 4.4 to 1.48 GB |
| `quarter` | a window of 12 codes instead of 24 | zero-mismatch errors unchanged, margins within 0.03 ps (runs `f-nom667`, `f-nom800` of 8c7dd4f, `doc/quarter.md`) | 47 to 58 s of setup became 29 to 30 s | 1.25 to 0.99 GB |
| `agreement` | the reduced core with the whole settle path drawn | not compared (preset and host clock changed with it) | 6.7 to 2.9 CPU s a simulated ns | 4.44 to 2.30 GB |

With those decks the loop decks no longer need deck slots, and `.ci/jobs` allows 2.5 GB a run,
so eight runs go at once on this machine. The quarter samples and the agreement bench are back in
the sign-off.

**Measured.** The clean-clone `.ci/run` of 28883d1 ended SIGNOFF OPEN (exit 0) in 5375 s on an
8-core machine with 23 GB and nothing else running, at `-j 8`: install, build and tests about
2.8 minutes, `spec` 4770 s, `faults` 438 s. The runs with a figure took 529.7 CPU minutes:

| Bench | CPU min | Longest run | Half its `minutes` |
|---|---|---|---|
| agreement | 115.2 | 44.6 min (ff) | 30 (45 since) |
| quarter | 69.8 | 2.5 min | 4 |
| loop | 69.8 | 13.0 min | 25 |
| flow | 53.7 (four cores) | | |
| line | 47.9 | 20.0 min (ff) | 20 (22.5 since) |
| trial | 35.8 | 15.9 min (ff) | 25 |
| supply | 35.3 | | |
| model | 33.3 | 6.3 min | 9 |
| segment_lock | 33.1 | 12.4 min (tt) | 17.5 |
| fine_bank | 13.2 | | |
| the rest | 22.5 | | |

The longest run of a bench is its CPU time, and the wall time of a run beside seven others is
close to it. The ff agreement run (2674 CPU s) passed half of its bench's 60 minutes, and the ff line
run sat at half of its 40, so after this run the agreement bench has 90 minutes and the line 45,
from these runs.

The agreement runs are the stage's end. They come after the line, quarter, loop, supply and model
runs in the sign-off's order (the benches of the locked rows in the order of those rows), started
about 30 minutes into the stage and ran for about 45 minutes each. The quarter samples and the
agreement bench together are 185 CPU minutes, more than a third of the whole.

**Measured again.** The clean-clone `.ci/run` of e3fcc83, whose only change to a deck is the loop's
transistor run at 13 reference cycles instead of 10, ended SIGNOFF OPEN (exit 0) in 4118 s on the
same kind of machine at `-j 8`: `spec` 3758 s, `faults` 247 s. The runs with a figure took 369.7
CPU minutes: agreement 98.3, quarter 49.7, loop 47.6, flow 30.8 (four cores), trial 30.3, line
29.5, model 21.6, supply 20.7, segment_lock 19.0, the rest 22.2. Every bench took 10 to 53% less
CPU time than in the run of 28883d1, the loop's too despite its longer run, so the host was faster;
that run is inside the 75-minute aim by 6.4 minutes, and the one before was 14.6 minutes over it.
The ff agreement run (2408 CPU s) is again the stage's last.

**Next.** In the order of what they save:
- Start the agreement's controller in override at the preset from time zero, which leaves out
  the coarse search and the walk down before the release (about 150 of the deck's 420 ns,
  `doc/agreement.md`).
- The quarter samples spend about half of each run expanding the deck, so one expansion for
  several samples would cut most of the setup, if the mismatch draws can change between
  transients in one ngspice run.
- The flow's 54 CPU minutes on four cores run beside eight ngspice runs.
