# Line bench numerics

The old line bench ran `tran 50p ... 200p` with the default trtol of 7 and reltol of 1e-3. On
one segment that put a stage delay 14 ps early and a one-unit step 10 to 30% off, and on the
whole line the single fine steps scattered from -50 to +53 ps around a mean of about 6 ps
(`doc/notes/line-fine-step-scatter.md`). The figures were time-step error, not the line.

The bench is now written by `benches/line_deck.py`, and `benches/line_measure.py` takes every
figure from the waveforms that it saves. One transient holds three parts.

| Part | Codes | Reference | What is timed |
|---|---|---|---|
| Top coarse slots | coarse 15 and 14 at fine 0 | one 625 ps high pulse each | rising and falling delay L0 to L4 |
| Fine sweep | fine 0 to 127 at the sweep coarse code | continuous 800 MHz clock, each code held for 3.125 ns | rising and falling delay of each code, high time at L4 and P0 of every cycle |
| Low coarse slots | coarse 0 to 4 at fine 0 | two or three edges 625 ps apart | rising and falling delay L0 to L4 |

The sweep coarse code is the one at which the loop locks at 800 MHz, so one run gives the fine
steps and the pulse width (DR-10) where the loop works. A fine code is held for two and a half
periods, so its first edge is a rising edge at even codes and a falling edge at odd ones. A delay
counts only when its edge leaves L0 after the code change and reaches L4 before the next one,
which holds for delays up to about 2.2 ns. The high time is taken from every cycle of the sweep,
codes changing or not. The measurer fails when that code does not span the 1250 ps lock delay.

A coarse slot starts with the line idle at the level that leaves the forward input of the
changing element low, so the change makes no runt and the slot can be short. The jumps between
the parts (coarse 14 to the sweep code, and the sweep code and fine 127 to coarse 0 and fine 0)
are followed by 3 ns of settling. The steps 0 to 4 and 14 to 15 are timed one by one, and the
step over codes 4 to 14 is taken as their mean, because those elements are alike.

## What sets the error

We cut the old bench at tt down to its first fine slot (one 2 ns pulse, 6 ns of transient) and
reran it under different options. The deck was the one signoff wrote for the old bench at
tt_027C_1v80 with the cells of commit fda208f, with its control block replaced by one `tran 5p 6n`
and two `meas` lines (scratch decks under `build/scratch/linebench/cost/`, schematic). The
delays are L0 to L4 at coarse 0 and fine 0.

| trtol | reltol | Maximum step | Time points | Rising delay (ps) | Falling delay (ps) |
|---|---|---|---|---|---|
| 1 | 1e-4 | 2.5 ps | 2472 | 1022.04 | 947.70 |
| 1 | 1e-4 | 5 ps | 1384 | 1022.33 | 947.97 |
| 1 | 1e-4 | 10 ps | 1107 | 1022.40 | 948.20 |
| 1 | 1e-4 | 20 ps | 985 | 1022.33 | 948.11 |
| 1 | 1e-3 | 10 ps | 659 | 1023.53 | 949.54 |
| 7 | 1e-3 | 10 ps | 633 | 1023.63 | 949.54 |
| 7 | 1e-4 | 10 ps | 690 | 1023.38 | 949.48 |
| 7 | 1e-4 | 20 ps | 537 | 1024.64 | 951.74 |
| 1 | 1e-4, chgtol 1e-13 | 20 ps | 517 | 1025.53 | 951.97 |

Both tolerances matter. Loosening either one lets the step inside an edge grow past about 10 ps,
and the delays then move by 1 to 4 ps. With trtol 1 and reltol 1e-4 the truncation error holds the
step at about 3 ps on the tap-node edges, so the maximum step acts mainly between edges. Every
maximum step from 2.5 to 20 ps then gives the same delays within 0.4 ps. Taking the crossing on a
cubic through four samples instead of a straight line moved the trtol 7 delays by less than
0.1 ps, so the error sits in the samples themselves and better interpolation does not help.

The bench therefore runs with `.option method=trap trtol=1 reltol=1e-4` and a maximum step of
10 ps, which the check below sets. It also uses `.option klu`. KLU gives the same delays as the
default SPARSE 1.3 solver to 0.001 ps and took 94 s of CPU time for the 5 ps run above, where
SPARSE took 164 s.

## Convergence check

We ran a short plan of the bench deck (fine 0 to 3 at the sweep coarse code, coarse 15, 0
and 1, 42 ns) at a maximum step of 20 ps and again at 10 ps, with `signoff sim` on scratch
configurations under `build/scratch/linebench/`, schematic, cells of commit fda208f. Each pair
ran the same cells. The figures are those of `benches/line_measure.py`, in ps unless marked.

| Figure | tt, 20 ps | tt, 10 ps | Change | ss, 20 ps | ss, 10 ps | Change |
|---|---|---|---|---|---|---|
| Fine 0, rising | 1408.53 | 1408.54 | +0.01 | 1302.81 | 1302.75 | -0.05 |
| Fine 1, rising | 1414.15 | 1414.16 | +0.01 | 1309.51 | 1309.50 | -0.01 |
| Fine 2, rising | 1419.80 | 1419.78 | -0.02 | 1316.25 | 1316.26 | +0.01 |
| Fine 3, rising | 1425.48 | 1425.45 | -0.03 | 1323.03 | 1323.06 | +0.02 |
| Fine 0, falling | 1307.45 | 1307.44 | -0.01 | 1226.89 | 1226.91 | +0.02 |
| Fine 1, falling | 1311.69 | 1311.68 | -0.00 | 1232.15 | 1232.17 | +0.02 |
| Fine 2, falling | 1315.93 | 1315.93 | +0.00 | 1237.52 | 1237.53 | +0.01 |
| Fine 3, falling | 1320.25 | 1320.24 | -0.01 | 1242.89 | 1242.89 | -0.00 |
| Coarse 0, rising | 1021.73 | 1021.75 | +0.02 | 1303.00 | 1303.05 | +0.06 |
| Coarse 0, falling | 947.40 | 947.44 | +0.04 | 1227.16 | 1227.13 | -0.03 |
| Coarse 1, rising | 1408.41 | 1408.38 | -0.03 | 1816.43 | 1816.40 | -0.04 |
| Coarse 1, falling | 1307.67 | 1307.64 | -0.03 | 1704.35 | 1704.39 | +0.04 |
| Coarse 15, rising | 6542.59 | 6542.80 | +0.20 | 8665.66 | 8664.83 | -0.83 |
| Coarse 15, falling | 6377.78 | 6377.92 | +0.15 | 8451.83 | 8451.31 | -0.52 |
| `fine_step_max_ps` | 5.68 | 5.67 | -0.01 | 6.79 | 6.80 | +0.01 |
| `fine_step_min_ps` | 5.62 | 5.62 | -0.00 | 6.71 | 6.75 | +0.04 |
| `fine_fall_step_max_ps` | 4.32 | 4.31 | -0.02 | 5.37 | 5.36 | -0.01 |
| `fine_fall_step_min_ps` | 4.24 | 4.24 | +0.00 | 5.26 | 5.26 | +0.00 |
| `coarse_step_max_ps` | 386.68 | 386.64 | -0.04 | 513.44 | 513.34 | -0.09 |
| `coarse_step_min_ps` | 366.73 | 366.74 | +0.02 | 489.23 | 489.17 | -0.06 |
| `high_time_l4_min_pct` (%) | 39.464 | 39.469 | +0.005 | 41.867 | 41.869 | +0.002 |
| `high_time_p0_min_pct` (%) | 47.880 | 47.879 | -0.001 | 48.298 | 48.303 | +0.005 |

The runs are `build/runs/linebench-conv20-tt`, `linebench-conv10-tt`, `linebench-conv20-ss` and
`linebench-conv10-ss`. Every figure moved by less than 0.3 ps (0.024% for a high time) except
the coarse 15 delays at ss, which moved by 0.83 ps rising and 0.52 ps falling, so the bench
now runs at a maximum step of 10 ps.

We then ran the same plan at ss at 5 ps (`build/runs/linebench-conv5-ss`, 9096 time points
against 5996, 806 s of CPU time) and compared it with the 10 ps run.

| Figure | ss, 10 ps | ss, 5 ps | Change |
|---|---|---|---|
| Fine 0 to 3, rising | 1302.75 to 1323.06 | 1302.62 to 1322.85 | -0.13 to -0.21 |
| Fine 0 to 3, falling | 1226.91 to 1242.89 | 1226.67 to 1242.57 | -0.18 to -0.32 |
| Coarse 0, rising and falling | 1303.05, 1227.13 | 1302.76, 1226.65 | -0.29, -0.48 |
| Coarse 1, rising and falling | 1816.40, 1704.39 | 1815.69, 1703.89 | -0.71, -0.51 |
| Coarse 15, rising and falling | 8664.83, 8451.31 | 8657.94, 8444.03 | -6.89, -7.28 |
| `fine_step_max_ps`, `fine_step_min_ps` | 6.80, 6.75 | 6.75, 6.73 | -0.04, -0.02 |
| `fine_fall_step_max_ps`, `fine_fall_step_min_ps` | 5.36, 5.27 | 5.34, 5.25 | -0.03, -0.01 |
| `coarse_step_max_ps`, `coarse_step_min_ps` | 513.34, 489.17 | 512.93, 488.73 | -0.41, -0.44 |
| Least high time at L4 and P0 (ps) | 523.36, 603.78 | 523.14, 603.79 | -0.21, +0.00 |

The fine steps and the high times are converged at 10 ps, within 0.05 ps and 0.21 ps. The
absolute delays are not. From 10 to 5 ps they moved by more than from 20 to 10 ps, up to 7 ps on
the 8.7 ns of coarse 15, so the error does not shrink with the step as it should. We have not
found why. Until it is found, the delays of `delay_min_ps`, `delay_max_ps` and the coarse steps
carry an error of about 0.1% (1 ps at coarse 0 and 1, 7 ps at coarse 15 at ss), which is small
against the margins of their rows but above the 0.3 ps of a converged figure. The next run to
make is the same plan at ss at 2.5 ps, with the coarse 15 edge saved at every tap node.

## Short runs on the final cells

The cells of commit d94277e were run with a short plan of the bench (fine 0, 64 and 127 at the
sweep coarse code, coarse 15, 0 and 1), `build/scratch/linebench/scratch_final.toml`, bench
`dnine`, schematic. At ss (`--out build/runs/linebench-d94-ss`, 940 s of CPU time, 3.8 GB peak)
the slots gave 978 ps at coarse 0 and fine 0 (rising), 1569 ps at coarse 1 and 8405 ps at
coarse 15, so a first coarse step of 591 ps and a mean of 488 ps over codes 1 to 15. The clock
sweep lost the pulse at L4 from fine 64 (`doc/notes/line-pulse-loss-ss.md`), so the measurer
printed no figure for that run.
At tt (`--out build/runs/linebench-d94-tt`, 1184 s, 3.8 GB) the slots gave 750 ps, 1183 ps
and 6314 ps, and the sweep at coarse 1 lost the pulse the same way (L0 high time 364 ps at fine
127). The ff run was stopped unfinished.

## Cost

The time is spent where edges are in flight, and there the step is set by trtol at about 3 ps,
however many edges the line holds at once. Quiet time at the 20 ps maximum step costs about a
fifth as much. The 20 ps run at tt above took 6328 time points and 781 s of CPU time for 42 ns of
transient (0.12 s a point, on a machine running about fifteen other simulations on eight cores),
with a peak of 2.5 GB. The 10 ps run took 7058 points and 828 s.

| Part of the full deck | Transient | Edges in flight |
|---|---|---|
| Top coarse slots | 27 ns | about 16 ns |
| Fine sweep, 128 codes of 3.125 ns | 400 ns | all of it |
| Settling and low coarse slots | 32 ns | about 20 ns |

The full deck is 459 ns, so at the rate of the 10 ps run it needs about 9000 s of CPU time a
corner at tt on the cells of fda208f. The final cells hold four devices a fine unit and took
940 s for the 39 ns short plan at ss, so the full deck would need about 3 CPU hours there. It
has not been run at full length. Fifteen CPU minutes a corner cannot be had this way. The fine
sweep alone needs one clean rising and one clean falling edge through the whole line for each of
the 128 codes, about 1.5 ns of edges in flight a code, which is already about 190 ns of
transient and an hour of CPU time at these numerics. A shorter bench would have to give up every single fine step
on the whole line or the continuous clock, and that is a choice for the specification's rows,
not for the numerics.

## Step check on the present cells

On the transmission-gate fine unit the one-segment budget deck (`make segment-budget`, 5 ps
maximum step, trtol 1, reltol 1e-4) gave 240.1 ps rising and 243.4 ps falling from L0 to L1 at
ss_125C_1v71. The same deck with a 2.5 ps maximum step moved them by 0.09 and 0.07 ps (scratch
runs `segbudget-ss` and `segbudget-step2p5-ss`, schematic), inside the 0.3 ps that the numerics
rule allows. The line bench at ss on these cells, rerun at a 5 ps maximum step against the 10 ps of the
deck (scratch runs `lineF-ss` and `line5-ss`, schematic), gave `delay_min_ps` 960.21 against
960.22, `coarse_step_max_ps` 620.94 against 621.21 and a fine range of 850.68 against 850.89 ps,
but `delay_max_ps` 8410.2 against 8416.4 ps, a move of 6.2 ps. So the line bench now runs at a
5 ps maximum step, which cost 790 s of CPU at ss against 748 s in the clean-clone run of
cf3dc4c. At tt the same pair (`lineF-tt` and `line5-tt`) moved `delay_max_ps` by 2.0 ps (6314.1 to 6312.1) and every other figure by 0.2 ps or less. The ff corner has not been run at 5 ps, and neither has the loop deck, whose
step is a fiftieth of the period (25 to 30 ps).
