# Quarter bench

The quarter tap is the line's L1 node, one segment after L0, and the loop makes it T/4 late by
locking the four segments to one period. Mismatch breaks that in three ways. The segments differ,
so L1 is not a quarter of L0 to L4. The two tap buffers differ, so their outputs do not keep the
spacing of their inputs. The detector has an offset, so the loop does not lock at exactly one
period. The quarter bench puts all three under the kit's mismatch at once and measures the
quarter-tap error at the code where the loop would lock, one mismatch sample a run.

## The deck

`benches/quarter_tb.sp` holds the analog blocks that set the quarter tap and the lock condition,
connected as in `dll_core`:

| Part | Connection |
|---|---|
| Reference | 50 ohm source with 50 ps edges into `rx`, 10 fF of wire on the ref net |
| `line` | Gate in run mode, four segments, the L0 bank and the dummies of L0 to L4 |
| Gate copy | `line_gate` on ref in run mode, driving P0 |
| P0 loads | Fine bank on the shared fine code, dummy `coarse_cell` on c0, dummy `tap_buffer` |
| Detector | `pd` with clk = P0 and d = L4, crossed dummy `pd` with clk = L4 and d = P0, 2 fF on `early` |
| Tap buffers | `tap_buffer` on L0 (`clk_ref`) and on L1 (`clk_q`), each into 55 fF |
| Codes | One `code_driver` a coarse and fine bit and for run, trial and step, 10 fF on every code line and 5 fF on the other three |

The 55 fF stands for eight `sky130_fd_sc_hd__dfxtp_1` clock pins and 40 fF of wire, as in the line
bench. The kit flops would add about 380 devices, and the expansion time of this deck grows faster
than its device count (`doc/notes/quarter-bench-run-time.md`).

Unlike the core, the copy's run input is held high, so the detector is clocked on every reference
edge rather than once a controller cycle. Each code then gets its decision two periods after the
transient starts. The step inputs of the gate and the copy are held low through a code driver,
which is where the reset step flops leave them in tracking.

Every code bit is a behavioural level from one of two control sources (`Vcoarse_code`,
`Vfine_code`), which stands for the controller's flop outputs and feeds a real code driver. One
`alter` on each source sets the whole thermometer code.

## Lock-code search

`benches/quarter.py` writes the deck and keeps one ngspice process open in pipe mode for the whole
run, so the kit's devices are expanded once. Each transient holds one code, starts from the
operating point and lasts two periods, plus the time from the source edge to P0 and 600 ps for the
detector to resolve. The transient reads the detector output at its end, which holds the decision
on P0's third edge about L4's second edge. The first edge through the line comes from the
operating point and lands up to 2.3 ps away from the periodic edges, while the second is within
0.05 ps of the fifth (a 6.45 ns scratch transient at tt and 800 MHz, on the cells before
d94277e). Every figure is therefore taken on the second edge.

The search runs at the coarse code of lock. It starts at a code from a table in `quarter.py` for
each corner and frequency, and then moves by the L4-to-P0 margin over the line's step per code,
measured from the probes themselves. Where the detector's offset outweighs the margin it moves two
codes, below a code whose L4 pulse was lost it moves four, and once early and late codes are both
known it halves the gap. It ends when two adjacent fine codes read early and late, which took four
transients at tt and 800 MHz. The controller's
coarse search keeps the largest coarse code that reads early at fine 27, so a flip below fine 27
moves the search one coarse code down, and a flip beyond fine 127 one code up. With
`--check-coarse` the bench also probes one coarse code up at fine 27 and moves there if that reads
early.

The locked loop dithers between the two codes of the flip, so each figure is the worse of the two.

Where the fine bank has eaten the high pulse, L4 never crosses mid-rail and the detector reads
late, as it does in the loop (DR-10). The bench takes that decision as it is, so the lock code is
then the code where the pulse is lost, and the quarter error shows how short of T/4 that leaves
the quarter tap. `l4_pulse_lost` is 1 when the late code of the flip had no L4 edge.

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
edge, an early decision with no L4 edge, or a code that reads early above one that reads late ends
the run with an error and no figure. So does a
search without a flip after 14 transients.

`--check-numerics` reruns the last early code with the time step halved and with device bypass
after the search, and prints how far each figure moves.

## Numerics and cost

Every transient runs with a 5 ps maximum step, trtol 1, reltol 1e-4, trapezoidal integration and
KLU, which are the project's settings for timing figures. The halving check of `--check-numerics`
has not completed yet (its runs were stopped from outside, see below).

A run costs about 600 CPU seconds before the first transient, all of it in ngspice's expansion of
the kit's devices, and 115 to 220 CPU seconds a transient. With the final line cells the deck has
about 4800 kit devices and peaks at 4.8 GB. A search of four to six transients therefore takes
about 20 CPU minutes, far from the 3 minutes that were aimed at, and the 40 runs of the
`quarter_mismatch` row would take about 13 CPU hours. No more than four of the row's runs should
run at once on a 24 GB machine.

## Results

All figures below come from the schematic at tt_027C_1v80 with zero mismatch (`--samples 0`), on
the line cells of commit d94277e. Several of the runs were killed by the machine while other
simulations filled its memory, so the table gives each transient that completed.

| Code (coarse, fine) | MHz | Early | Margin (ps) | Rising error (ps) | Falling error (ps) | CPU s | Run |
|---|---|---|---|---|---|---|---|
| (0, 42) | 800 | 1 | -147.17 | -36.90 | -62.90 | 161 | scratch, `quarter.py --check-numerics` in `build/scratch/quarter/num-tt800` |
| (0, 62) | 800 | 0 | no L4 edge | +11.09 | -57.92 | 136 | `build/runs/quarter-quarter-tt_027C_1v80-800` |
| (0, 60) | 800 | 0 | no L4 edge | +6.27 | -57.07 | 115 | same run |
| (0, 58) | 800 | 0 | no L4 edge | +1.33 | -56.49 | 136 | same run |
| (0, 54) | 800 | 1 | -29.65 | -8.73 | -56.27 | 126 | `build/runs/quarter-quarter-tt_027C_1v80-800b` |
| (0, 57) | 800 | 0 | no L4 edge | -1.18 | -56.32 | 144 | same run |
| (0, 55) | 800 | 1 | -19.17 | -6.22 | -56.21 | 130 | same run |
| (0, 56) | 800 | 0 | no L4 edge | -3.70 | -56.23 | 132 | same run |
| (1, 40) | 667 | 0 | +52.06 | +13.29 | -4.88 | 222 | `build/runs/quarter-quarter-tt_027C_1v80-667` |
| (1, 30) | 667 | 1 | -44.44 | -10.97 | -23.12 | 219 | same run |
| (1, 35) | 667 | 0 | +3.74 | +1.26 | -13.67 | 150 | same run |
| (1, 32) | 667 | 1 | -25 | | | | same run, read from its waveform file |

The runs are `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 0
--at fref_mhz=800` (and `=667`) with the `--out` folder of the table. The first 800 MHz run was
killed (signal 9) during its fourth transient, and the second (`-800b`, bench of commit cbdcbb5)
finished with these figures:

| Figure | tt_027C_1v80, 800 MHz |
|---|---|
| `lock_coarse`, `lock_fine` | 0, 55 |
| `error_ps` | -6.22 |
| `error_fall_ps` | -56.23 |
| `margin_early_ps` | -19.17 |
| `l4_pulse_lost` | 1 |
| `transients` | 4 |
| `cpu_seconds` | 1142.5 (608 of them before the first transient) |
| `peak_memory_mb` | 4707 (4.82 GB resident for the whole `signoff sim`, from `/usr/bin/time -v`) |
 The 667 MHz run stopped at (1, 32), where the detector
output had only reached 1.23 V when the transient ended 310 ps after the sampling P0 edge, which is
why the bench now waits 600 ps. The scratch run used the same cells and the nominal tt header.

At 667 MHz the flip lies between fine 32 and 35 at coarse 1. The rising error moves 2.45 ps a code
there, so the lock code puts the quarter tap within about -4 and +1 ps of T/4, well inside the
row's 30 ps before mismatch. The falling quarter edge is 14 to 23 ps early at the same codes.

At 800 MHz the L4 pulse is lost from fine 56 up, so the flip is the pulse loss between fine 55
and 56, not the timing. The line is still short there (L4 leads P0 by 19 ps at fine 55), and the
quarter tap lands 6.2 ps early. The rising error would cross zero near fine 57.5. The lock thus
sits one or two codes from a dead L4, with no room left for mismatch or a slower corner (DR-10). The falling quarter edge is 56 to
63 ps early at every code tried, against the project's 20 ps for DR-34, because each banked tap
node still slows its rising edge more than its falling edge.

The line cells changed again in commit 8c077e6 (switched pmos capacitor unit, 3/9 um tap stage).
On those cells `signoff sim signoff/bhitti_line.toml quarter --corner tt_027C_1v80 --samples 0
--at fref_mhz=667 --out build/runs/quarter-quarter-tt_027C_1v80-667b` (schematic, zero mismatch,
bench of commit cbdcbb5) locked at coarse 1, fine 43 with `error_ps` -1.55, `error_fall_ps`
-66.10, margins -5.76 and +0.94 ps, no lost L4 pulse, 5 transients, 866.3 CPU seconds (292 before
the first transient) and 3163 MB. The 800 MHz run has not been repeated on these cells.

## Not run yet

- The mismatch samples of the `quarter_mismatch` row (20 a frequency at tt). No sample run has
  completed on the final line cells.
- A whole zero-mismatch run at 667 MHz with the present bench (the run above stopped at its fourth
  transient).
- The zero-mismatch runs at ss_125C_1v71 and ff_n40C_1v89 that DR-2 asks for. A nominal run is
  `signoff sim signoff/bhitti_line.toml quarter --corner ss_125C_1v71 --samples 0 --at
  fref_mhz=800`, because the row's frequencies are left out with its samples.
- The halving and bypass check (`--check-numerics`).
- The starting codes at ss and ff in `quarter.py` are the old loop presets and will cost probes.
