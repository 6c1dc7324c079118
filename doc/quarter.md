# Quarter bench

The quarter tap is the line's L1 node, one segment after L0, and the loop makes it T/4 late by
locking the four segments to one period. Mismatch breaks that in three ways. The segments differ,
so L1 is not a quarter of L0 to L4. The two tap buffers differ, so their outputs do not keep the
spacing of their inputs. The detector has an offset, so the loop does not lock at exactly one
period. The quarter bench puts all three under the kit's mismatch at once and measures the
quarter-tap error at the code where the loop would lock, one mismatch sample a run. It serves the
row `quarter_mismatch` (20 samples at tt, at 667 and 800 MHz, within 30 ps at 3 sigma).

## The deck

The bench holds the analog blocks that set the quarter tap and the lock condition, connected as in
`dll_core`:

| Part | Connection |
|---|---|
| Reference | 50 ohm source with 50 ps edges into `rx`, 10 fF of wire on the ref net |
| Line | Gate in run mode, four segments, the L0 bank and the dummies of L0 to L4 |
| Gate copy | `line_gate` on ref in run mode, driving P0 |
| P0 loads | Fine bank on the shared fine code, dummy `entry_cell` on c0, dummy `tap_buffer` |
| Detector | `pd` with clk = P0 and d = L4, crossed dummy `pd` with clk = L4 and d = P0, 2 fF on `early` |
| Tap buffers | `tap_buffer` on L0 (`clk_ref`) and on L1 (`clk_q`), each into 55 fF |
| Codes | `code_driver` stages from the controller's levels, 10 fF on every code line and 5 fF on run, trial and step |

The 55 fF stands for eight `sky130_fd_sc_hd__dfxtp_1` clock pins and 40 fF of wire, as in the line
bench. The copy's run input is held high, so the detector is clocked on every reference edge
rather than once a controller cycle. The step inputs of the gate and the copy are held low through
a code driver, which is where the reset step flops leave them in tracking. Each code bit is a
behavioural level from one of two control voltages (`Vcoarse_code`, `Vfine_code`), standing for
the controller's flop outputs, and reaches the cells through a real code driver. One `alter` on
each control voltage sets the whole thermometer code.

## Reduced deck

The full deck (`benches/quarter_tb.sp`, `--full`) draws every fine unit and coarse cell, about 4100
kit devices. ngspice gives every kit device its own model card, and its expansion cost 470 to 600
CPU s and 4.0 to 4.8 GB before the first transient. Two thirds of the devices are the six fine banks
and the 142 code drivers, and at the lock code almost all of them are static. The bench runs
`benches/quarter_reduced.sp`, which `benches/quarter.py` fills from the cell netlists under `spice/`
with the functions of `benches/quarter_reduce.py`, and which keeps only what moves.

- Fine units whose code wire lies in a window of 12 codes around the starting fine code are drawn
  one by one, in all six banks, and each of those wires has its own code driver. Under mismatch the
  flips of the sign-off's seeds lay from 3 codes below to 4 codes above the starting code, so a
  flip may lie from 5 codes below to 6 above it.
- Outside the window, code wires are merged when they reach the same side of every bank. With the
  segments' rotation of the wires inside each group of five codes, that gives five classes (wires
  five codes apart, with 125 and 126 in the class that reaches the tap node in every bank). Below
  the window every class is on and above it every class is off, so a bank has up to ten merged
  groups. Each group is drawn as the three kit devices of `fine_unit` with `m` and `mult` set to
  its count.
- Each merged wire has one code driver, drawn as the four kit devices of `code_driver` at `m` and
  `mult` equal to its count of wires, with that many times 10 fF on each output.
- Each segment keeps coarse cells 0 to c + 1 for the starting coarse code c. The cells past the
  turning one are static, and cell c + 1, which holds the turning cell's return input high, has its
  own return input tied high, as cell 15 of the segment has.

The kit draws each device's threshold shift once, with a sigma scaled by 1/sqrt(w l mult). A group
of n units at `m` = `mult` = n therefore gets one shift with the sigma of the mean of n independent
units, and since its n copies share it, the group's total current and charge carry the spread of
the sum of n units, which is what n static units give. The only thing lost is the spread between
the units of one group, which cannot matter while they all stay at one level. `m` repeats the device
itself, so at zero mismatch a group is exactly n units in parallel, with the same model bin and
junction areas. Merged wires of one class carry the same waveform in the full deck, so the reduced
deck is the same circuit there. We use `m` and `mult` on the kit's devices only, never on a
subcircuit of our own. Wide devices of the total width were not used, because the kit's width
dependence and binning would move the nominal delay.

A first version merged every wire below the window into one and every wire above it into another.
It matched the full deck's quarter errors within 0.05 ps, but L4 moved 0.18 ps (800 MHz) and 0.47
ps (667 MHz) against P0, because one merged wire averages the coupling kicks that each unit's own
node puts on its switch gates (run folder `q-compare-reduced`, working tree before f5ad9bb).
Merging by class removed that.

The reduced deck has 986 kit devices at the tt starting codes (72 units drawn one by one, 60 merged
groups, 18 code drivers and 10 merged ones, and 3 coarse cells a segment) and peaks at 0.99 GB.
A search that leaves the window or the starting coarse code stops with an error, because a second
expansion with another window would draw new mismatch on the units. `--window` widens the window,
and `--full` takes the full deck.

### Order of the draws

ngspice draws the kit's mismatch in the order of the devices in the deck, so a sample is the seed
together with that order. `benches/quarter.py` writes the fixed circuit first (line without its
units, gate copy, detectors, tap buffers and coarse code drivers), then the window's code wires from
the middle out (87, 88, 86, 89 and so on for the 667 MHz window), each with its units in the six
banks and its code driver, then the merged groups and their drivers, and last the coarse cells past
the turning one. Two windows of one centre then share every draw but those of their tails, and a run
that freezes the tail's mismatch (below) compares two forms on exactly the same draws. Because the
order changed, the samples of this form are new draws of the sign-off's seeds, and the figures of
the CI of 15ec327 are not those of the same devices.

### Mismatch on part of the deck

The kit uses `mult` in its mismatch term only, so multiplying a device's `mult` by 1e12 shrinks its
threshold shift a millionfold while it still takes its draw in turn. `--mismatch-only GROUP` does
that to every instance outside the group, through copies of the cells named `CELL_frozen` (written
to `frozen_cells.spice` in the run folder) and through the `mult` of the merged kit devices. The
group's own devices then get exactly the draws of the whole run. `--core N` freezes every unit
outside the N middle codes of the window, the merged groups and the held coarse cells, so that a
12-code and a 24-code deck can be compared on the same draws.

| Group | Instances |
|---|---|
| `tap_buffers` | `Xbuf_ref`, `Xbuf_quarter` |
| `first_segment` | segment 1 (coarse cells, tap stage and bank) |
| `other_segments` | segments 2 to 4 |
| `gate` | line gate and L0 bank, gate copy, P0 bank, P0's dummy `entry_cell` and `tap_buffer` |
| `detector` | `Xpd`, `Xpd_cross` |
| `rest` | receiver, every code driver, the dummy `pd`, `tap_buffer` and `entry_cell` loads of L0 to L4 |

### Agreement with the full deck

Both decks ran the nominal lock codes on the same header (tt_027C_1v80, zero mismatch,
schematic), with the figures taken on the second reference edge. The full deck is
`benches/quarter_tb.sp` as at commit 096fb25, and ran both frequencies in one expansion
(`quarter.py --full --codes 800:1:36 667:1:87`, run folder `q-compare-full`). The reduced deck of
commit f5ad9bb ran each code in a run of its own (`quarter.py --second-edge --codes 800:1:36`, and
`667:1:87`, run folder `q-compare-reduced3`).

| MHz | Code | Deck | `error_ps` | `error_fall_ps` | L4 less P0 (ps) | CPU s | Peak MB |
|---|---|---|---|---|---|---|---|
| 800 | (1, 36) | full | -0.530 | -1.756 | -1.247 | 716 for both | 4004 |
| 800 | (1, 36) | reduced | -0.529 | -1.758 | -1.252 | 93.7 | 1253 |
| 667 | (1, 87) | full | -1.632 | 0.001 | -6.337 | | |
| 667 | (1, 87) | reduced | -1.628 | 0.002 | -6.333 | 99.8 | 1253 |

The quarter errors and the margin agree within 0.005 ps. On the first edge, read from the
waveform files of the 667 MHz transients, the full deck gives -1.582, +0.148 and -5.857 ps and
the reduced deck -1.582, +0.146 and -5.866 ps. The full deck spent 473 CPU s on its expansion
and 112 to 130 CPU s on each transient.

### Agreement with the 24-code window

At zero mismatch the 12-code deck of commit 8c7dd4f (run folders `f-nom667` and `f-nom800`) gives
the same figures as the 24-code deck of f5ad9bb (`q-tt667-nom3` and `q-tt800-nom3`, below), within
0.01 ps on the quarter errors and 0.03 ps on the margins.

| MHz | Deck | Lock | `error_ps` | `error_fall_ps` | `margin_early_ps` | `margin_late_ps` |
|---|---|---|---|---|---|---|
| 667 | 24 codes | (1, 87) | -1.58 | +3.62 | -5.87 | -0.80 |
| 667 | 12 codes | (1, 87) | -1.58 | +3.62 | -5.87 | -0.81 |
| 800 | 24 codes | (1, 36) | -0.50 | -1.68 | -0.97 | +2.70 |
| 800 | 12 codes | (1, 36) | -0.50 | -1.68 | -0.98 | +2.67 |

Under mismatch the two windows draw their tails differently, because the 24-code deck draws 12
more wires one by one. We therefore compared them with the tail frozen (`--core 12`, seeds 1 to 3
at 667 MHz, run folders `wcore667` and `core667`, working tree just before 8c7dd4f, where the
12-code deck still tied the turning cell's return input). The draws of everything that keeps its
mismatch are then the same in both decks.

| Seed | Deck | `lock_fine` | `error_ps` | `error_fall_ps` | `margin_early_ps` | `margin_late_ps` |
|---|---|---|---|---|---|---|
| 1 | 24 codes | 85 | -8.99 | +3.85 | -14.37 | -9.21 |
| 1 | 12 codes | no figure | | | | |
| 2 | 24 codes | 86 | -2.29 | -0.67 | -4.87 | -1.21 |
| 2 | 12 codes | 86 | -2.28 | -0.66 | -4.83 | -1.17 |
| 3 | 24 codes | 84 | -12.63 | -9.04 | -12.18 | -6.94 |
| 3 | 12 codes | 84 | -12.61 | -9.03 | -12.14 | -6.95 |

Seeds 2 and 3 agree within 0.02 ps on the quarter errors and 0.04 ps on the margins. The 12-code
run of seed 1 stopped on a "singular matrix" warning that gmin stepping had failed to clear, though
source stepping then found the operating point. That warning counts as a failure, because a
singular matrix can point at a node that a reduced deck leaves without a path, and seed 1 was not
rerun. None of the 40 samples of the clean-clone CI of 28883d1 printed it. With the tails drawn (run
folders `wide667` and `new667s3`, the same working tree with the reference edge at 40 ps), seeds 1
and 2 gave quarter errors 0.06 to 0.36 ps apart and margins up to 1.75 ps apart. That is the spread
of the tail's own draws, which the two decks take differently, and not a change of the circuit.

## Lock-code search

`benches/quarter.py` writes the deck and keeps one ngspice process open in pipe mode for the whole
run, so the kit's devices are expanded once. Each transient holds one code, starts from the
operating point and lasts one period, plus the time from the source edge to P0 and 450 ps for the
detector to resolve. The detector's output had reached the outer 30% of the rail within 400 ps of P0
in every sample of the CI of 15ec327. A transient that ends before that, or before P0's sampling
edge, runs once more 400 ps longer in the same expansion, and a second miss ends the run. The
transient reads the detector output at its end, which holds the decision on P0's second edge about
L4's first edge.

Every figure is taken on that first edge. From the operating point the first edge lands within
0.02 ps (rising) and 0.07 ps (falling) of the periodic edges on the quarter error at 800 MHz, and
L4 lands 0.21 ps later against P0 than on the periodic edges (a 6.5 ns scratch transient of the
reduced deck at tt, code (1, 36), zero mismatch, scratch folder `edges`). At 667 MHz and code
(1, 87) the first edge is 0.05 ps (rising) and 0.15 ps (falling) off the second, and L4 0.48 ps
(run folder `q-compare-reduced3`). The detector's decision thus sees the line about a tenth of a
code longer than in steady state. `--second-edge` adds a period and takes the second edge, which
is within 0.02 ps of the later ones at 800 MHz.

The search runs at the coarse code of lock. It starts at a code from a table in `quarter.py` for
each corner and frequency, and then moves by the distance of the L4-to-P0 margin from -2 ps, where
the nominal detector turns, over the line's step per code, measured from the probes themselves.
Where the margin already lies past -2 ps it moves one code, below a code whose L4 pulse was lost it
moves four, and once early and late codes are both known it halves the gap. The -2 ps only guides
the search, so the flip it finds is the one that the detector's decisions give. It ends when two
adjacent fine codes read early and late. The controller's coarse search keeps the largest coarse
code that reads early at fine 27, so a flip below fine 27 moves the search one coarse code down, and
a flip beyond fine 127 one code up. With `--check-coarse` the bench also probes one coarse code up
at fine 27 and moves there if that reads early.

The locked loop dithers between the two codes of the flip, so each figure is the worse of the two.

Where the fine bank has eaten the high pulse, L4 never crosses mid-rail and the detector reads
late, as it does in the loop (DR-10). The bench takes that decision as it is, so the lock code is
then the code where the pulse is lost. `l4_pulse_lost` is 1 when the late code of the flip had no
L4 edge.

## Figures

| Figure | Meaning |
|---|---|
| `error_ps` | `clk_q` rising less `clk_ref` rising less T/4, worse of the two flip codes |
| `error_fall_ps` | The same for the falling edges (DR-34) |
| `lock_coarse`, `lock_fine` | Coarse code of lock and the last fine code that reads early |
| `margin_early_ps`, `margin_late_ps` | L4 less P0 rising at the two flip codes (positive when L4 trails), the second only where L4 has an edge |
| `l4_pulse_lost` | 1 when the late code of the flip has no L4 edge |
| `transients` | Transients of the search |
| `cpu_seconds`, `peak_memory_mb` | CPU time and largest resident size of the ngspice process |

All edges are taken at half the supply. A transient that fails, a missing or garbled waveform file,
a detector output still unresolved (within 30% of vdd from mid-rail) after the longer rerun, a
missing tap-buffer or P0 edge, an early decision with no L4 edge, a code that reads early above one
that reads late, or a search that leaves the drawn codes ends the run with an error and no figure.
So does a search without a flip after 14 transients.

`--check-numerics` reruns the last early code with the time step halved and with device bypass
after the search, and prints how far each figure moves. `--codes MHZ:COARSE:FINE ...` probes the
listed codes without a search, one after another in the same expansion.

## Numerics and cost

Every transient runs with a 5 ps maximum step, trtol 1, reltol 1e-4, trapezoidal integration and
KLU, which are the project's settings for timing figures.

With `--check-numerics` at tt, 800 MHz and zero mismatch (bench of 6afe14e, run folder
`q-numerics`), halving the maximum step to 2.5 ps at code (1, 36) moved `error_ps` by -0.125 ps,
`error_fall_ps` by -0.092 ps and the L4-to-P0 margin by -0.408 ps. Device bypass moved each by
0.011 ps or less. The margin sums the whole line and P0's path, so it moves more than the quarter
errors, and a move of 0.4 ps is about a tenth of a code.

The 12-code deck costs 29 to 30 CPU s before the first transient and 13 to 16 CPU s a transient at
tt and zero mismatch, 58.5 and 58.8 CPU s for the two-transient searches at 667 and 800 MHz, and
peaks at 0.99 GB (runs `f-nom667` and `f-nom800`). The 24-code deck took 47 to 58 CPU s and 18 to 30
CPU s. On the loaded machine of the mismatch runs below, where about eight simulations ran on eight
cores, the expansion took about 40 CPU s and a transient 20 to 30 CPU s, so a sample took 63 to 156
CPU s with two to five transients (mean 100 CPU s, 3.0 transients) at 667 MHz, and 63 to 88 CPU s
for the two-transient tap-buffer runs.

## Results

In the sign-off, the clean-clone CI of 28883d1 (schematic, 20 samples a frequency at tt, 3 sigma)
gave -27.09 / +19.00 ps at 800 MHz, met, and -33.12 / +21.87 ps at 667 MHz, missed. Its 40 samples
took 4185 CPU s at 0.99 GB peak.

All figures below come from the schematic. The machine was shared with other simulations
throughout, which inflates CPU time.

### Zero mismatch at tt

The runs are `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 0
--at fref_mhz=667` (and `=800`), with the bench of commit 8c7dd4f.

| Figure | 667 MHz | 800 MHz |
|---|---|---|
| `lock_coarse`, `lock_fine` | 1, 87 | 1, 36 |
| `error_ps` | -1.58 | -0.50 |
| `error_fall_ps` | +3.62 | -1.68 |
| `margin_early_ps`, `margin_late_ps` | -5.87, -0.81 | -0.98, +2.67 |
| `l4_pulse_lost` | 0 | 0 |
| `transients` | 2 | 2 |
| `cpu_seconds` | 58.8 | 58.5 |
| `peak_memory_mb` | 986 | 986 |
| Run folder | `f-nom667` | `f-nom800` |

At both frequencies the quarter tap lands within 2 ps of T/4 on the rising edge and within 4 ps on
the falling edge. Note that at 667 MHz the detector reads late at fine 88, where L4 still leads P0
by 0.8 ps, so its threshold there lies between 0.8 and 5.9 ps of L4 lead.

### Mismatch

The run is `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 20
--at fref_mhz=667,800 -j 1` with the bench of commit 8c7dd4f, which draws the sign-off's own seeds
1 to 20 in the order of the 12-code deck. It was stopped once the 667 MHz samples had run.

| Figure | 667 MHz |
|---|---|
| `error_ps` mean, sigma | -5.62, 9.16 ps |
| `error_ps` range | -25.37 to +7.66 ps |
| Row figure (mean less 3 sigma, and plus) | -33.12 ps (and +21.87), missed |
| `error_fall_ps` mean, sigma | +2.94, 4.71 ps |
| `lock_fine` range | 84 to 90 |
| `transients` | 2 to 5, mean 3.0 |
| `cpu_seconds` a sample | 63 to 156, mean 100 |
| `peak_memory_mb` | 986 |
| Run folder | `f-mc20` (seed 20 in `f-mc20-s20`) |

The row is missed at 667 MHz, where the mean less three sigma lies 3.1 ps beyond the specification's
30 ps. Seed 20 was cut off in `f-mc20` when the run stopped, and ran again on its own, with the
header and cell netlist that signoff had written for it, in `f-mc20-s20`. The 20 samples at 800 MHz
were not run on the 12-code deck in this work, so the row figure at 800 MHz will first come from the
next CI.

The earlier 24-code deck drew the same seeds in another order. Its 40 samples (bench of f5ad9bb,
run folders `q-tt667-mc20` and `q-tt800-mc20`, and the same figures in the CI of 15ec327) gave
-2.28 ps mean and 10.40 ps sigma at 667 MHz, a row figure of -33.49 ps (missed), and -1.45 ps and
8.58 ps at 800 MHz, a row figure of -27.20 ps (met). The falling error's sigma was 4.39 and 3.37 ps.
The two sets are different draws of one distribution, and with 20 samples a sigma is known only to
about 16%, so a row figure within a few ps of the limit can fall either side of it from one draw to
the next.

### Shares of the spread at 667 MHz

Each group ran the same seeds at 667 MHz with mismatch on that group only (`make quarter-shares`,
which runs `signoff sim benches/quarter.toml quarter_GROUP ... --samples 20 --at fref_mhz=667`).
The runs used the bench of commits 8c7dd4f and 52431db, which run these groups alike, and the
second adds the group of the input nfets. Because every frozen device still takes its draw, the
group's devices carry exactly their draws of the whole run in `f-mc20`.

| Mismatch on | Samples | `error_ps` mean | sigma | 3 sigma | `error_fall_ps` sigma | Run folder |
|---|---|---|---|---|---|---|
| Every device | 20 | -5.62 | 9.16 | 27.5 | 4.71 | `f-mc20` |
| `tap_buffers` | 20 | -5.63 | 9.67 | 29.0 | 3.08 | `f-groups667` |
| The input nfet `XN1` of both tap buffers | 20 | -5.69 | 9.46 | 28.4 | 0.02 | `f-nfet667` |
| `first_segment` | 20 | -0.20 | 2.73 | 8.2 | 3.28 | `f-groups667` |
| `other_segments` | 16 | -1.23 | 1.17 | 3.5 | 1.10 | `f-groups667` |
| `detector` | 7 | -0.30 | 2.86 | 8.6 | 2.91 | `f-det667` |
| Every device less `tap_buffers`, seed by seed | 20 | | 2.34 | 7.0 | 3.71 | `f-mc20` less `f-groups667` |

The tap buffers carry nearly all of the rising spread. Seed by seed their error follows the whole
run's with a correlation of 0.97, and the input nfet alone gives 9.46 ps of it while it leaves the
falling edge untouched (0.02 ps). The lock code stayed at fine 87 in every tap-buffer run, since the
buffers hardly load L4 or P0, so each of those runs took two transients. `other_segments` ran seeds
1 to 16 and `detector` seeds 1 to 7 before the time of this work ran out, and `gate` and `rest` were
not run. The shares of the groups not run are known only together with every other group's, as the
spread of the whole run less the tap-buffer run for each seed (2.34 ps).

The shares are checked in quadrature on the same seeds, with a margin of 15% on the sigma, which is
about the standard error of a sigma from 20 samples. The tap buffers (9.67 ps) and everything else
(2.34 ps) add to 9.95 ps against 9.16 ps for the whole run, 9% over, so the check passes. The parts
are not quite independent, since their covariance is -7.6 ps squared. Summed one by one, the tap
buffers, the first segment, the other segments and the detector (the last two on part of the seeds)
come to 10.5 ps, 15% over the whole and at the edge of the margin, with `gate` and `rest` not in the
sum.

### Second attempt at 667 MHz

A group dominates, the tap buffers, and within them the input nfet, so a resize of that device is
the fix to try. It was not made here. A resize changes the load of every tap node and of P0, and
with it the line's least delay and its range at ff, which the line bench must show first, and the
40 samples must then be rerun on the new cell, which did not fit in the time of this work. The
attempt therefore stands at the figures above, with `spice/tap_buffer.spice` unchanged.

By Pelgrom's law, four times the gate area of `XN1` (for example 1.28 by 0.30 um, the same W/L)
would halve its threshold spread. If the rest of the tap-buffer spread stays as it is, that takes
the tap-buffer share from 9.67 ps to about 5.1 ps and the whole from 9.16 ps to
about 5.7 ps, a row figure near -21 ps (an estimate from the shares above, not a
simulation). The gate area that each tap node sees from its buffer would grow from 0.366 to 0.654
um2 (0.270 from `XP1` and 0.096 from `XN1` now, 0.384 from the larger `XN1`).

### Slow and fast corners at zero mismatch

These runs used the 24-code deck and have not been repeated on the 12-code one. The runs are
`signoff sim signoff/bhitti_line.toml quarter --corner ss_125C_1v71 --samples 0 --at
fref_mhz=800` and the same at ff_n40C_1v89 and at 667 MHz (DR-2).

| Figure | ss, 667 MHz | ss, 800 MHz | ff, 667 MHz | ff, 800 MHz |
|---|---|---|---|---|
| `lock_coarse`, `lock_fine` | 0, 93 | 0, 52 | 2, 88 | no figure |
| `error_ps` | -0.90 | -1.89 | +0.56 | |
| `error_fall_ps` | -2.66 | -4.83 | -3.80 | |
| `margin_early_ps`, `margin_late_ps` | -9.72, -3.26 | -6.60, -0.34 | -3.15, +0.88 | |
| `transients` | 4 | 3 | 5 | 5, then stopped |
| `cpu_seconds` | 147.4 | 123.2 | 233.0 | |
| `peak_memory_mb` | 1205 | 1204 | 1306 | |
| Run folder | `q-ss_125C_1v71-667-nom` | `q-ss_125C_1v71-800-nom` | `q-ff_n40C_1v89-667-nom` | `q-ff_n40C_1v89-800-nom` |

The ss run at 800 MHz and both ff runs used the bench of f5ad9bb, and the ss run at 667 MHz that of
6afe14e, whose first transient is 0.2 ns longer. The first ss run at 667 MHz on f5ad9bb stopped
because its first transient ended 575 ps after the sampling P0 edge, where P0 came 525 ps after
the source edge at fine 95. At ff and 800 MHz the flip at coarse 2 lies between fine 22 and 23
(rising error -0.70 and +0.94 ps, falling -9.11 and -6.62 ps). That is below fine 27, so the
controller's coarse search would lock at coarse 1, and the run stopped there because coarse 1 lies
outside the reduced deck's drawn codes. The starting code of ff at 800 MHz is therefore still
to be found. The other starting codes in `quarter.py` are now the flips of these runs.

## Not run yet

- The 20 samples at 800 MHz on the 12-code deck.
- The shares of `detector`, `gate`, `other_segments` and `rest` one by one.
- Seed 1 of the frozen-tail comparison on the 12-code deck.
- A resize of the tap buffer's input nfet, with its load on the line and the 40 samples on it.
- The halving check on the 12-code deck, and at 667 MHz and the slow and fast corners.
- The slow and fast corners on the 12-code deck, and a lock code at ff_n40C_1v89 and 800 MHz,
  which needs a starting code at coarse 1.
