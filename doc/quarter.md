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

The full deck (`benches/quarter_tb.sp`, `--full`) draws every fine unit and coarse cell, about
4100 kit devices. ngspice gives every kit device its own model card, and its expansion cost 470 to
600 CPU s and 4.0 to 4.8 GB before the first transient. Two thirds of the devices are the six fine banks
and the 142 code drivers, and at the lock code almost all of them are static. The bench runs
`benches/quarter_reduced.sp`, written by `benches/quarter_reduce.py` from the cell netlists under
`spice/`, which keeps only what moves.

- Fine units whose code wire lies in a window of 24 codes around the starting fine code are drawn
  one by one, in all six banks, and each of those wires has its own code driver.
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

The kit's model scales each device's mismatch by 1/sqrt(w l mult), so a group of n units gets the
threshold spread of n units averaged (Pelgrom's law), and the statistics of the bank hold. `m`
repeats the device itself, so at zero mismatch a group is exactly n units in parallel, with the same
model bin and junction areas. Merged wires of one class carry the same waveform in the full deck,
so the reduced deck is the same circuit there. We use `m` and `mult` on the kit's devices only,
never on a subcircuit of our own. Wide devices of the total width were not used, because the kit's
width dependence and binning would move the nominal delay.

A first version merged every wire below the window into one and every wire above it into another.
It matched the full deck's quarter errors within 0.05 ps, but L4 moved 0.18 ps (800 MHz) and 0.47
ps (667 MHz) against P0, because one merged wire averages the coupling kicks that each unit's own
node puts on its switch gates (run folder `q-compare-reduced`, working tree before f5ad9bb).
Merging by class removed that.

The reduced deck has about 1260 kit devices (at the tt starting codes, 144 units drawn one by one,
60 merged groups, 30 code drivers and 10 merged ones, and 3 coarse cells a segment).
A search that leaves the window or the starting coarse code stops with an error, because a second
expansion would draw new mismatch. `--window` widens the window, and `--full` takes the full deck.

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

## Lock-code search

`benches/quarter.py` writes the deck and keeps one ngspice process open in pipe mode for the whole
run, so the kit's devices are expanded once. Each transient holds one code, starts from the
operating point and lasts one period, plus the time from the source edge to P0 and 600 ps for the
detector to resolve. The transient reads the detector output at its end, which holds the decision
on P0's second edge about L4's first edge.

Every figure is taken on that first edge. From the operating point the first edge lands within
0.02 ps (rising) and 0.07 ps (falling) of the periodic edges on the quarter error at 800 MHz, and
L4 lands 0.21 ps later against P0 than on the periodic edges (a 6.5 ns scratch transient of the
reduced deck at tt, code (1, 36), zero mismatch, scratch folder `edges`). At 667 MHz and code
(1, 87) the first edge is 0.05 ps (rising) and 0.15 ps (falling) off the second, and L4 0.48 ps
(run folder `q-compare-reduced3`). The detector's decision thus sees the line about a tenth of a
code longer than in steady state. `--second-edge` adds a period and takes the second edge, which
is within 0.02 ps of the later ones at 800 MHz.

The search runs at the coarse code of lock. It starts at a code from a table in `quarter.py` for
each corner and frequency, and then moves by the L4-to-P0 margin over the line's step per code,
measured from the probes themselves. Where the detector's offset outweighs the margin it moves two
codes, below a code whose L4 pulse was lost it moves four, and once early and late codes are both
known it halves the gap. It ends when two adjacent fine codes read early and late. The
controller's coarse search keeps the largest coarse code that reads early at fine 27, so a flip
below fine 27 moves the search one coarse code down, and a flip beyond fine 127 one code up. With
`--check-coarse` the bench also probes one coarse code up at fine 27 and moves there if that reads
early.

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

All edges are taken at half the supply. A transient that fails, a missing or garbled waveform
file, an unresolved detector output (within 30% of vdd from mid-rail), a missing tap-buffer or P0
edge, an early decision with no L4 edge, a code that reads early above one that reads late, or a
search that leaves the drawn codes ends the run with an error and no figure. So does a search
without a flip after 14 transients.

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

A run of the reduced deck costs 47 to 58 CPU s before the first transient and 18 to 30 CPU s a
transient at tt, and peaks at 1.26 GB. With the two to five transients of a search, a sample took
88 to 173 CPU s on the shared machine (mean 125 s at 800 MHz and 119 s at 667 MHz), where CPU time
ran up to half as long again as on a quiet one. The 40 runs of `quarter_mismatch` took 81 CPU
minutes in all, and a run took 1.5 to 3 minutes of wall time against the bench's 10 `minutes`.
Two runs at once fit in 2.6 GB.

## Results

All figures below come from the schematic, with the bench of commit f5ad9bb unless the text says
otherwise. The machine was shared with other simulations throughout, which inflates CPU time by up
to half.

### Zero mismatch at tt

The runs are `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 0
--at fref_mhz=800` (and `=667`).

| Figure | 667 MHz | 800 MHz |
|---|---|---|
| `lock_coarse`, `lock_fine` | 1, 87 | 1, 36 |
| `error_ps` | -1.58 | -0.50 |
| `error_fall_ps` | +3.62 | -1.68 |
| `margin_early_ps`, `margin_late_ps` | -5.87, -0.80 | -0.97, +2.70 |
| `l4_pulse_lost` | 0 | 0 |
| `transients` | 2 | 2 |
| `cpu_seconds` | 102.5 | 104.5 |
| `peak_memory_mb` | 1255 | 1254 |
| Run folder | `q-tt667-nom3` | `q-tt800-nom3` |

At both frequencies the quarter tap lands within 2 ps of T/4 on the rising edge and within 4 ps on
the falling edge. Note that at 667 MHz the detector reads late at fine 88, where L4 still leads P0
by 0.8 ps, so its threshold there lies between 0.8 and 5.9 ps of L4 lead.

### Mismatch

The runs are `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 20
--at fref_mhz=800 -j 2` (and `=667`), made while the bench was in the sign-off configuration, which
draw the sign-off's own seeds 1 to 20. The clean-clone CI of 15ec327, which ran the same 40
samples, gave the same means, sigmas and row figures at both frequencies, at 82 to 147 CPU s a
sample (74 CPU minutes for the 40). The whole CI then passed CI's 120 minutes, so the bench now
sits in its own configuration `benches/quarter.toml`, which includes the sign-off's, and
`make quarter` runs the 40 samples outside CI until the loop's runs are cheaper.

| Figure | 667 MHz | 800 MHz |
|---|---|---|
| `error_ps` mean, sigma | -2.28, 10.40 ps | -1.45, 8.58 ps |
| `error_ps` range | -22.11 to +10.90 ps | -17.53 to +9.32 ps |
| Row figure (mean and 3 sigma, printed by signoff) | -33.49 ps (and +28.93), missed | -27.20 ps (and +24.30), met |
| `error_fall_ps` mean, sigma | +2.58, 4.39 ps | -1.04, 3.37 ps |
| `lock_fine` range | 85 to 91 | 34 to 39 |
| `transients` | 2 to 4, mean 3.1 | 2 to 5, mean 3.0 |
| `cpu_seconds` a sample | 88 to 173, mean 119 | 99 to 149, mean 125 |
| `peak_memory_mb` | 1255 | 1255 |
| Run folder | `q-tt667-mc20` | `q-tt800-mc20` |

The row is met at 800 MHz and missed at 667 MHz, where the mean less three sigma lies 3.5 ps
beyond the specification's 30 ps. The rising error spreads about two and a half times as widely
as the falling one, while the lock code moves by only a few codes, so the spread comes mostly from
the tap buffers and the first segment rather than from the detector. It is wider at 667 MHz. The
tap edges are slower there, with 87 units on each tap node, and a threshold offset of a buffer's
input stage costs more time on a slower edge, but the shares of the buffers and the segment have
not been separated. In a scratch transient of an earlier draft of the reduced deck at one mismatch
sample (code (1, 36), 800 MHz, scratch folder `diag`), the reference-tap buffer's rising delay
was 11.2 ps below its nominal 161.6 ps while its falling delay moved 0.4 ps. The rising output
edge of `tap_buffer` comes from its 0.64 um input nfet, the smallest device on the path, so the
input stage of `tap_buffer` is the first place to look for margin. The cell has not been changed
for this bench.

### Slow and fast corners at zero mismatch

The runs are `signoff sim signoff/bhitti_line.toml quarter --corner ss_125C_1v71 --samples 0
--at fref_mhz=800` and the same at ff_n40C_1v89 and at 667 MHz (DR-2).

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

- The halving check at 667 MHz and at the slow and fast corners.
- A lock code at ff_n40C_1v89 and 800 MHz, which needs a starting code at coarse 1.
- The mismatch samples with the starting codes of 6afe14e at ss and ff, which the row does not ask
  for.
