# Loop model

The loop model is the analog core of Bhitti-Line written as real-number SystemVerilog and closed
around the real controller, `rtl/bhitti_ctrl.sv`. Verilator builds it with `--timing`, so every
clock and data edge travels through the model as its own event with its own delay. A trial step
that needs more than one period to cross the line therefore reaches the detector late and reads
"long", as it does on silicon. Nothing in the model is a clocked approximation of the line.

We use it for what the transistor benches can't reach in a sensible run time: lock from reset,
relock after a frequency step, override release, slow drift through a coarse carry, and the
references outside the line's range.

## What is modelled

| Block | File under `model/` | Behaviour |
|---|---|---|
| Line gate and its copy | `line_gate_model.sv` | `out = ref & run | step & trial`, then a transport delay `gate_ps`. The copy gets `run = sample & gate_run`, as through the kit's and2 |
| Step flops A and B | `step_flop_model.sv` | Rising-edge flop with asynchronous active-low reset, clock to output `flop_ps` |
| `div8` | `div8_model.sv` | `clk_div` rises on reference edge 0 and is high for edges 0 to 3. `launch` is high from the falling edge after edge 1 to the falling edge after edge 2, and `sample` one cycle later. Every output lags by `div_ps` |
| Segment | `segment_model.sv` | Transport delay `D_seg(coarse, fine)`, taken from the codes when the edge enters the segment |
| Detector | `pd_model.sv` | Reads L4 at the P0 rising edge with an offset and a metastable aperture, answers after `pd_ps` and holds until the next P0 edge |
| Code drivers | `dll_core_model.sv` | Every controller output reaches the line `code_ps` after the `clk_div` edge |

`edge_delay.sv` holds the delay line itself. Each edge is queued with the time it is due and the
delay it was given, and one process releases the queue in order. A single delayed assignment in
Verilator would keep only the last edge, so the queue is what lets several edges be in flight in
one segment. When a delay falls faster than edges arrive, a later edge would overtake the one ahead
of it. The queue holds such an edge behind its predecessor and counts it, and every case fails if
that count is not zero at its end.

## Equations

A segment at coarse code c (0 to 15) and fine code f (0 to 127) has the delay

    D_seg = k * (t0 + c * tc + f * tf * (1 + b * (1 - f / 127)))

and the line from L0 to L4 is 4 D_seg. The fine range at f = 127 is exactly 127 tf. The bow b makes
the first fine steps (1 + b) tf long and the last ones (1 - b) tf, which keeps the code monotonic
for any b below 1. The drift factor k is 1 except in the drift cases, where it stands for a slow
supply or temperature change.

The detector compares the time of P0's rising edge, t_P, with the level of L4 at t_P - offset. It
answers `early = 1` when L4 is already high there. When L4 moved within half an aperture of that
point, it answers with a bit from a seeded xorshift generator instead. The flop and gate delays are
the same in the launch path (A, line gate) and the clock path (B, gate copy), so they cancel and a
trial reads short exactly when 4 D_seg < T - offset. The loop settles where 4 D_seg = T - offset,
which puts the quarter tap offset / 4 early in the model, plus the dither of the fine code.

The quarter error is measured on every rising edge at L1 in run mode, as the delay that edge took
through the first segment minus T/4.

## Corner parameters

The files `model/corners/CORNER.txt` hold one `name value` pair a line, and the runner passes them
to the harness as plusargs. They are written from the model bench's block simulations (next
section) and say so in their first line. We regenerate them whenever a block changes:

    signoff sim signoff/bhitti_line.toml model --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89
    python3 benches/model.py --write-corner

The second command copies `parameters.txt` of each corner's 800 MHz run from
`build/signoff/bhitti_line.sim.model` (other `--out` folders can be given as arguments), and fails
if a corner is missing. The values below come from those runs on the schematic, at 800 MHz.

| Parameter | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|
| t0_ps, segment at the lowest codes | 260.2 | 198.0 | 154.9 |
| tc_ps, coarse step | 123.8 | 92.28 | 73.44 |
| tf_ps, fine unit | 1.787 | 1.609 | 1.362 |
| Fine range in coarse steps | 1.83 | 2.21 | 2.36 |
| bow | -0.054 | -0.043 | -0.011 |
| gate_ps, flop_ps | 342.3, 227.6 | 283.4, 161.8 | 234.8, 119.9 |
| div_ps, code_ps, pd_ps | 500.7, 450.1, 362.6 | 378.9, 362.7, 224.1 | 294.9, 312.9, 149.9 |
| pd_offset_ps, pd_aperture_ps | 3.76, 2.5 | 1.25, 2.5 | 1.26, 2.5 |

Note that the fine range is 1.8 to 2.4 coarse steps, more than the 1.5 that the architecture
planned for, and that the bow is small and negative, so the last fine steps are slightly longer
than the first. The detector offset moves by about 1 ps between the 667 and 800 MHz runs (2.35
and 1.25 ps at tt), which is within one step of the sweep.

## Model bench

`benches/model.py` is the command bench `model`. At each corner it simulates the blocks through
the netlist that signoff hands it, fits the parameters above, writes them to `parameters.txt` in
its run folder, and runs the harness at the row's reference frequency. It uses three short decks.

| Deck | Circuit | Parameters |
|---|---|---|
| `benches/model_line.sp` | `spice/line.spice` with the gate copy, P0 loads and tap buffers of the line bench, every code wire through a `code_driver` with 10 fF of wire, f0 and c0 from kit `dfxtp_1` flops on `clk_div` | t0_ps, tc_ps, tf_ps, bow, gate_ps, code_ps |
| `benches/model_flop.sp` | Receiver, `div8`, step flops A and B, line gate and copy in a trial, tap-node loads on L0 and P0 at code 0 | div_ps, flop_ps |
| `benches/model_pd.sp` | Detector and its cross dummy, both inputs driven through a copy of the tap-node stage as in the pd bench | pd_ps, pd_offset_ps, pd_aperture_ps |

The line deck holds the codes (coarse, fine) = (0, 0), (0, 64), (0, 127) and (15, 0) for one
reference pulse each. D is a quarter of the rising-edge delay from L0 to L4, and the parameters
follow from the segment equation:

    t0 = D(0, 0)        tc = (D(15, 0) - D(0, 0)) / 15        tf = (D(0, 127) - D(0, 0)) / 127
    bow = ((D(0, 64) - D(0, 0)) / (64 tf) - 1) * 127 / 63

For example, the tt run gives D = 198.0, 298.8, 402.3 and 1582 ps, so tf is 1.609 ps and the
middle code sits 2.2 ps below the straight line, which is a bow of -0.043.

gate_ps is the delay from ref to L0 at fine 64. code_ps is the slowest of three wire edges (f0
rising, f0 falling, c0 rising), each timed from `clk_div` at the flop's clock pin to the wire at
the line. div_ps is the slowest of `clk_div` after a rising reference edge and `launch` and
`sample` after a falling one, and flop_ps is the slower of A and B. The detector first sees four
wide skews (+150, -150, +150 and -150 ps), which flip its latch and time clk to early, and then a
sweep from -30 to +30 ps in 2.5 ps steps with one decision every fourth reference cycle. Skew is
the P0 edge minus the L4 edge at the detector pins. The offset is the midpoint between the largest
skew read late and the smallest read early, and the aperture is their spread plus one step, which
is one step when the sweep is clean. A positive offset means that L4 must lead P0 by that much.

Only rising edges are timed, because the trial step and the detector decision both hang on them.
The line deck runs with `trtol=1` (see `doc/notes/model-bench-time-step.md`). A failed
simulation, a missing edge, a divider that does not divide by 8, a fit outside the model's range
(tc or tf not positive, or a bow of magnitude 1 or more) or a detector that misreads a wide skew
stops the bench with exit code 1 before any model figure is printed.

The harness then runs one lock from reset and the sixteen relock cases of scenario 5 at the
corner and frequency of the run: both ends of the lock window, period steps of +5% and -5%, and
four seeds each. A case that does not lock within 800 cycles, or does not settle after its step,
also stops the bench with exit code 1.

| Figure | Meaning |
|---|---|
| lock_cycles | Worst lock from reset over the 17 cases (the relock cases lock from reset first) |
| relock_cycles | Worst relock over the 16 relock cases |
| model_failures | Failed checks over those cases |
| area_estimate_um2 | Estimated active area of `dll_core` |
| measurement_cpu_s | ngspice CPU time of the three decks |

The run also prints every parameter and the delays behind them (segment delays at the fitting
codes, `div_out_ps`, `div_launch_ps`, `div_sample_ps`, `flop_a_ps`, `flop_b_ps` and
`gate_trial_ps`, the step-to-P0 delay of the copy in a trial).

The area figure is an estimate from the schematic. It is the sum of W times L over every
transistor in `dll_core` (through `line`, `segment`, `fine_bank`, the leaf cells of the netlist and
the kit's `sky130_fd_sc_hd__and2_1`), times a layout factor of 15. The factor is the ratio of cell
area to gate area of the kit's `sky130_fd_sc_hd__inv_1` (3.75 um2 for 0.25 um2). The area row runs
without a reference frequency. That run measures the blocks at 800 MHz and prints the parameters
with the area, but leaves the model out.

The `logic` bench takes its tt parameters from the same measurement. It calls the bench's
measurement code at tt, writes `parameters.txt` in its own run folder, and passes it to
`model/run_logic.py --parameters tt_027C_1v80=FILE`. Its ss and ff cases use the committed corner
files.

### Results

All figures come from the model bench on the schematic, run by
`signoff sim signoff/bhitti_line.toml model --corner CORNER` with `-j 1`.

| Corner | fref (MHz) | lock_cycles | relock_cycles | model_failures | measurement_cpu_s |
|---|---|---|---|---|---|
| tt_027C_1v80 | 667 | 324 | 319 | 0 | 180.2 |
| tt_027C_1v80 | 800 | 321 | 319 | 0 | 174.4 |
| ss_125C_1v71 | 667 | 324 | 319 | 0 | 180.0 |
| ss_125C_1v71 | 800 | 321 | 319 | 0 | 177.6 |
| ff_n40C_1v89 | 667 | 324 | 199 | 0 | 212.6 |
| ff_n40C_1v89 | 800 | 321 | 295 | 0 | 211.7 |

The area estimate is 7703 um2 at every corner. The whole bench took 10.6 minutes of CPU at tt (three
runs, the area run included), most of it in the line deck. The ss and ff figures come from the
bench as it was before the area run measured the blocks, which took 14.3 minutes of CPU for both
corners, and the area row was not judged in that run. The tt run was repeated with the final
bench and gave the same figures. The limits are 800 cycles for lock and 400 for
relock.

## Running it

    sh model/run_logic.sh

builds `bhitti_tb` with Verilator (two jobs) into `build/model/verilator`, runs every case, keeps
one log per case in `build/model/logs`, and prints one PASS or FAIL line per case and per scenario.
It ends with the figures below and exits non-zero on any failed check or on a case that did not
reach its end. `--scenario N` (repeatable) runs a subset, `--seed N` moves every seed,
`--rtl DIR` builds against another copy of the controller, and `--parameters CORNER=FILE`
(repeatable) takes that corner's parameters from FILE in place of `model/corners`.

| Figure | Meaning |
|---|---|
| failures | Failed checks over every case that is not a listed miss, at least one for a case that stopped early, plus one for each listed miss that passes |
| listed_misses | Listed cases that failed as expected |
| scenarios_passed | Scenarios of the table below whose cases all passed |
| lock_cycles_667, lock_cycles_800 | Worst reference cycles from the release of `rst_n` to `lock`, over every lock from reset at that frequency |
| relock_cycles | Worst relock time over the relock cases at both frequencies, both step directions |
| relock_cycles_667, relock_cycles_800 | The same, per frequency |
| drift_quarter_error_ps | Worst quarter error with `lock` high in the drift cases |

Relock time runs from the frequency step to the start of the final stretch in which `lock` is high
and the quarter error stays inside the lock band. The band is offset / 4 plus two fine units with
their bow, plus 0.5 ps (6.5 ps at tt, 8.4 ps at ss, 5.3 ps at ff). Independently, `lock` high with
a quarter error beyond the specification's 20 ps is a false lock and fails the override and drift
cases. A relock case also fails when the step takes a coarse carry, because the lock window is
meant to cover a 5% step without one (DR-5). Every case also checks each trial against the equation
above (a trial outside the aperture must read as the line says), that the detector is clocked at
most once per controller cycle, that both codes stay thermometer codes, and that tracking moves the
coarse code by at most one element.

## Scenarios and results

All figures in this section come from the model with the measured corner files above, run by
`sh model/run_logic.sh` (seed 1) against the controller RTL in `rtl/` as it stood at the time of
the run.

| # | Scenario | Cases | Result |
|---|---|---|---|
| 1 | Lock from reset at tt, 667 and 800 MHz, held for 2000 cycles | 2 | Pass. Lock in 276 and 273 cycles, worst quarter error 1.37 and 0.83 ps |
| 2 | ss at 800 MHz locks at coarse 0 with `out_of_range` low | 1 | Pass. Coarse 0, fine 29, lock in 321 cycles |
| 3 | ff at 667 MHz, first coarse trials with the line between T and 2T | 1 | Pass. Lock at coarse 2, fine 53 |
| 4 | Reference outside the line: ss 1.2 GHz, ss 980 MHz and tt 2.2 GHz (too fast), ff 150 MHz and tt 125 MHz (too slow) | 5 | Three cases pass with `out_of_range` set and `lock` low. The ss 1.2 GHz and tt 2.2 GHz cases clock the detector twice in a controller cycle and stay in as listed misses (`doc/notes/too-fast-reference-double-clock.md`) |
| 5 | Relock after a 5% frequency step, up and down, at 667 and 800 MHz, from both ends of the lock window, at every corner, four seeds each | 96 | Pass. Worst relock 319 cycles |
| 6 | Override release from coarse 0 fine 0 and from coarse 5 fine 0, tt at 800 MHz | 2 | Pass. Lock again 233 and 217 cycles after release, never locked off T/4 |
| 7 | Drift through a coarse carry each way at every corner, 667 MHz, `CarryFineCodes` 60 | 3 | Pass. Quarter error at most 4.2 ps while locked (ss), 20.7 ps in the cycles after a carry while `lock` is low |
| 8 | Lock held with the fine code 4 codes from either end, every corner, 800 MHz | 6 | Pass. No carry, no `out_of_range`, quarter error at most 1.66 ps |

The run printed `failures = 0`, `listed_misses = 2`, `scenarios_passed = 7`,
`lock_cycles_667 = 324`, `lock_cycles_800 = 321`, `relock_cycles = 319` and
`drift_quarter_error_ps = 4.2`.

A listed miss is a case that fails today and stays in the run. `model/run_logic.py` keeps them in
`LISTED_MISSES`, each with the note that explains it, prints them as `MISS` and counts them apart
from `failures`, and a listed case that passes again counts as a failure until it is taken off
the list.

The ff case of scenario 4 was moved from 200 to 150 MHz, because the measured line reaches 5.7 ns
at ff (coarse 15, fine 127), so 200 MHz now lies inside its range. The ss 980 MHz case was added
beside the ss 1.2 GHz miss: it is too fast for the line (1.04 ns at the lowest codes) but slow
enough for the divider's strobes.

The drift cases ramp the line one fine code every ten controller cycles across the fine range and
back, so they run for up to 80000 reference cycles instead of the default 20000, which had cut
them off at tt and ff. The controller carries by a fixed 60 fine codes at every corner, because
the chip cannot know its corner. The measured coarse step is 57 codes at tt, 54 at ff and 69 at
ss, so a carry lands at most 9 codes off and tracking takes it up from there.

With the planning corner files, an earlier run had failed 4 of the 96 relock cases through a
hunting cycle of the geared tracking filter (`doc/notes/relock_gear_hunting.md`). With the
measured files every relock case passes.

## Special cases

To start a relock from a chosen end of the lock window, the harness moves t0 within the corner so
that the search lands three codes inside that end at the nominal frequency. The low end is
`fine_offset` (read from CONFIG after reset) and the high end is the last code below one coarse
step above it. The trimmed t0 is printed as `t0_trimmed_ps` in the case log.

With the measured values the line runs from 1.04 to 9.4 ns at ss, from 0.79 to 7.1 ns at tt and
from 0.62 to 5.7 ns at ff. Scenario 4 therefore uses references that lie outside the range of the
corner they run at.

The model has no jitter, no segment mismatch and no runt pulses, because every delay is a transport
delay. The glitch check of coarse changes belongs to the line bench.
