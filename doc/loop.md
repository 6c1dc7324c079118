# Closed loop on transistors

The loop bench closes Bhitti-Line with every analog block as transistors and the real controller
RTL in the same transient. `spice/dll_core.spice` holds the analog core, and ngspice runs
`bhitti_ctrl` under Icarus through the XSPICE `d_cosim` model. The reference enters the receiver
from a 50 ohm source with 50 ps edges.

Each run of the bench is two runs. The settling run starts from preset codes a few fine codes
short of lock and goes on until the controller has asserted lock and held it for six controller
cycles. The hold run then starts on transistors at the code where the settle locked, with lock
already high, and shows that the detector and the tracking filter correct the code the right way.
The quarter errors (rising and falling edges) and the power come from the hold run, which uses
tighter numerics than the settle can afford. At tt_027C_1v80 the settle runs on transistors. At
ss_125C_1v71 and ff_n40C_1v89 it runs on the real-number model, fitted at that corner in the same
bench, which is the two-run form that the specification allows where a full settle on
transistors would pass 30 minutes.

## The core

`dll_core` contains the whole analog part of the IP:

- `rx`, driving the ref net (10 fF of estimated wire),
- `line` (gate, four segments, the L0 bank and the dummies of L0 to L4),
- the gate copy, whose `run` input is `sample AND run` from a kit `sky130_fd_sc_hd__and2_1`, so the
  detector is clocked once per controller cycle,
- the P0 loads that match a tap node (a fine bank on the shared fine code, a dummy `coarse_cell`
  on c0, a dummy `tap_buffer`),
- the detector `pd` (clk = P0, d = L4) and a crossed dummy `pd` (clk = L4, d = P0), so L4 and P0
  each carry one clk input and one d input,
- step flops A (d = `launch`) and B (d = A), both on ref,
- `div8`, giving `clk_div`, `launch` and `sample`,
- the tap buffers on L0 (`clk_ref_out`) and L1 (`clk_q_out`),
- one `code_driver` for every code bit and for `run`, `trial` and the step flops' reset, which
  gives the true and complement code to the fine units.

| Port | Direction | Meaning |
|---|---|---|
| `clk_in` | in | Reference into `rx` |
| `clk_ref_out`, `clk_q_out` | out | Reference-tap and quarter-tap buffer outputs |
| `clk_div` | out | Controller clock from `div8` |
| `early` | out | Detector decision |
| `gate_run_n`, `gate_trial_n`, `step_rst` | in | Complemented `gate_run`, `gate_trial` and `step_rst_n` |
| `coarse_n0` to `coarse_n14` | in | Complemented coarse thermometer code |
| `fine_n0` to `fine_n126` | in | Complemented fine thermometer code |
| `vpwr`, `vgnd` | supply | Named so because the instance line is long (see `doc/notes/long-instance-lines.md`) |

The code drivers invert, so the logic side of every control is its complement. In silicon the
controller flops would give that from their inverted outputs. In the bench the `d_cosim` outputs
are inverted on the digital side with `~` before the DAC bridges.

## The transistor deck

`benches/loop.py` is a command bench. It compiles the controller and the bench host
`benches/loop_ctrl_wrap.sv` with `iverilog`, fills `benches/loop_tb.sp` and runs ngspice with one
thread, each transistor run in its own folder under `$SIGNOFF_DIR` (`settle/` and `hold/`). The
deck includes `$SIGNOFF_HEADER`, the cells of `$SIGNOFF_NETLIST` and the levels under `spice/`.

The controller sees the analog core through XSPICE bridges. An `adc_bridge` at half the supply
brings `clk_div` and `early` into the logic. A `dac_bridge` with 60 ps edges drives every code
driver input, and `d_cosim` puts its outputs out 300 ps after the `clk_div` edge, which is about
the clock-to-output of the kit's flop. Every bridge and `d_cosim` delay is set in the deck,
because XSPICE defaults them to 1 ns. The divider outputs carry the loads that the trial bench
gives them: 5 fF on `clk_div` for the controller input, and `early` into the D pin of a kit
`sky130_fd_sc_hd__dfxtp_1` clocked by `clk_div`. The capture flops, eight
`sky130_fd_sc_hd__dfxtp_1` CLK pins on each tap buffer output with 40 fF of wire, sit on their
own supply (`vcapture`) with that flop, so the power figure holds only the IP.

The wrapper writes one line per controller cycle into `loop_trace.txt` (time, coarse and fine
code, `early`, `lock`, `out_of_range`, state). When its run is over it raises `finished` on a
falling `clk_div` edge, half a controller cycle away from any code change, and a `stop when` in
the deck ends the transient there. Any convergence message in the ngspice log (timestep too
small, iteration limit, "without convergence", gmin or source stepping failed, or a `doAnalyses`
message other than the pause of the stop) fails the run, at the stop as anywhere else.

Note that the fine code leaves the wrapper on four 32-bit ports with one spare bit on top. A wider
`d_cosim` port either stalls the transient or passes only one 32-bit word (see
`doc/notes/cosim-port-width.md`).

## Settling run

The host wrapper gives a reset pulse that ends before the first `clk_div` edge, runs `cfg_clk` at
100 MHz (the top of the range that the register block's heartbeat timeout is written for), and
writes the preset:

1. OVERRIDE with the preset coarse and fine code, then CTRL with `enable` and `override_en`.
2. Once the controller is in its override state (state 4) and its coarse code has stepped one
   element a cycle to the preset (both read inside the controller to save the STATUS round trip),
   one more controller cycle. The search that starts after reset has by then moved the coarse code
   up to twelve elements away, and a release before it is back would verify the wrong code.
3. CTRL with `enable` alone. The controller checks the code with two bracketing trials (fine - 8
   must read early, fine + 8 late) and starts tracking with lock low.

The wrapper stops `cfg_clk` once the release has been taken. After lock has been high for six
controller cycles it raises `finished`. The settle counts as locked when lock stays high from
some controller cycle to the end, for at least six cycles, with `out_of_range` low. The hold run
starts from the lowest fine code in force while lock held (the lock code).

At tt_027C_1v80 the settle is a transistor deck (`settle/`) with 50 time steps a reference
period as its largest step, `trtol` 7 and device bypass, which is too loose for timing figures but
places the lock code. At ss_125C_1v71 and ff_n40C_1v89 the bench first runs `measure_here` of
`benches/model.py` at the same corner and frequency, which fits the model's parameters to the
block benches there, and then builds `benches/loop_model_tb.sv` with Verilator: the same wrapper
and controller, with the same preset codes, around `model/dll_core_model.sv`, whose parameters
come in as plusargs (`model_settle/`). The controller outputs reach the model core 300 ps after
`clk_div`, as in the deck.

## Hold run

The hold run is a transistor deck (`hold/`) started three fine codes below the lock code with the
controller already in tracking and lock high. The wrapper forces the sequencer's registers to
tracking at that code from time zero and holds the clk_div reset released, and releases them on
the first falling `clk_div` edge. It also presets the tracking filter in lock (two reversals, unit
step). The host path would spend about ten controller cycles of tight-numerics transient on the
override, which is why the registers are forced.

Before each of the first three detector decisions the wrapper presets the vote state to one
early and one late decision, so each of those decisions alone completes a vote and moves the
code. A correct loop therefore walks the code back up to the lock code in three votes, and the
run ends one and a half controller cycles after the last of them, with the code held.

From the trace and the waveforms the bench checks:

- the right count: from the first vote on, lock stays high and the coarse code stays put, every
  vote moves the fine code by exactly one toward its decision, no other edge moves it, and every
  `clk_div` period is eight reference periods;
- the right sign: for every vote, L4 less P0 at the detector's own clock edge (the one P0 edge in
  the controller cycle before the decision) is measured, and where the two are more than 12 ps
  apart (the detector offset that the `pd_offset` row allows), the decision must read early
  exactly when L4 leads. At least one vote must be judged so.

`tests/test_loop_wrapper.py` runs the wrapper in this mode under `d_cosim` with sources in place
of `clk_div` and `early`, and checks the three moves, lock and the stop on the falling edge. It
also runs the settling run's host sequence on a stand-in core in Icarus.

`locked` is 1 only when the settle held lock and the hold run has no count or sign error with at
least one judged vote. The quarter errors are taken over the edges from three reference cycles
after the clk_div edge of the last vote to the end of the run, and the power over the last
controller cycle of the run.

## Numerics

The hold run has a largest time step of 5 ps, trapezoidal integration, `trtol` 7 and device
bypass. These are not the tight settings of the line bench (5 ps, `trtol` 1, `reltol` 1e-4), which
cost twice the CPU here, so they count only once a rerun with the largest step halved to 2.5 ps
moves no figure by 0.3 ps or more. That check has not been run to its end at any corner (see
`doc/notes/loop-convergence.md`), so the hold run's quarter errors are not yet converged figures.
`python3 benches/loop.py --hold-from COARSE,FINE --hold-step 2.5e-12`, run with the environment
of a loop run folder, repeats a hold run from a given lock code with another step and prints the
same figures without `locked`.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | 1 when the settle held lock (six controller cycles, `out_of_range` low) and the hold run showed the right count and sign with at least one judged vote |
| `settle_cycles` | settle | Reference cycles from the override release to the first `clk_div` edge that reads lock high |
| `preset_error_codes` | settle | Fine code at that edge less the preset fine code |
| `hold_count_errors` | hold | Controller cycles from the first vote on that drop lock, change the coarse code, or move the fine code other than by one toward a vote's decision |
| `hold_sign_errors` | hold | Judged votes whose decision disagrees with the sign of L4 less P0 |
| `hold_judged_votes` | hold | Votes with L4 and P0 more than 12 ps apart |
| `divide_errors` | hold | `clk_div` periods that are not eight reference periods |
| `quarter_error_ps` | hold | Worst (largest magnitude, sign kept) of `clk_q_out` rising less the last `clk_ref_out` rising before it, less T/4 |
| `quarter_fall_error_ps` | hold | The same for the falling edges of both buffers (DR-34) |
| `power_mw` | hold | Mean power from the core supply over the last controller cycle |
| `cpu_seconds`, `hold_cpu_seconds`, `hold_cpu_s_per_ns` | both, hold | CPU time of ngspice, the model bench's decks and Verilator together, of the hold run alone, and of the hold run over its simulated time |
| `peak_memory_mb` | both | Largest resident size of any one child process |

All edges are taken at half the supply. A run whose transient fails, stops early or leaves a
missing or garbled trace or waveform file exits non-zero and prints no figure. A run whose settle
does not hold lock prints `locked = 0` and nothing from a hold run, and a run that is not locked
prints no quarter error or power. The stderr of the bench names the run of every figure, and the
hold run's stderr lists each vote with its codes, decision and L4 less P0.

## Preset codes

The settling run's preset sits three fine codes short of lock, which is a phase error of about
18 ps on the line and 4 to 5 ps on the quarter tap. The presets come from `loop.py --calibrate`,
which runs `benches/loop_preset.sp`: the same core with the gate in run mode, one reference pulse
every 6 ns and the codes held by sources, and prints the L0 to L4 delay for each code. The table
below comes from `python3 benches/loop.py --calibrate 0,40 0,48 0,56 0,64 1,20 1,28 1,36 1,44`,
run with the environment of a tt_027C_1v80 loop run folder (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`,
`SIGNOFF_VDD`, `SIGNOFF_DIR`), on the schematic. Its cells were those of the working tree between
commits 28b7e3f and d94277e, with the fine unit of two MOS capacitors. The final line cells of
d94277e changed `fine_unit`, `coarse_cell`, `segment` and `pd` after it, so the table places the
tt presets only roughly. The run took 16 CPU minutes.

| Code (coarse, fine) | L0 to L4 (ps) |
|---|---|
| (0, 40) | 920.5 |
| (0, 48) | 960.6 |
| (0, 56) | 1002.2 |
| (0, 64) | 1046.6 |
| (1, 20) | 1256.4 |
| (1, 28) | 1305.5 |
| (1, 36) | 1346.9 |
| (1, 44) | 1393.9 |

The line is one period (1250 ps at 800 MHz, 1499 ps at 667 MHz) near (1, 19) and, extrapolating
at 5.9 ps a code, near (1, 62). The presets are therefore (1, 16) and (1, 59). At ss and ff the
model settle starts from the presets of the earlier calibrations, (0, 63) and (0, 25) at ss and
(2, 40) and (1, 47) at ff, which are only a start for the model's own search.

## Results

No whole loop run (settle and hold) has finished on the final line cells (d94277e) yet, so the
bench has no lock figure on them at any corner. The attempts, each with one ngspice thread on a machine shared with other
simulations:

| Run | Where it stopped | CPU, peak memory |
|---|---|---|
| tt_027C_1v80, 800 MHz, `signoff sim signoff/bhitti_line.toml loop --corner tt_027C_1v80 --at fref_mhz=800 --out build/runs/loop-tt800` (bench of ea14249) | The settle deck was still expanding the kit's device subcircuits when it was stopped to free the machine for the ff run | 782 s, 5.28 GB |
| ff_n40C_1v89, 800 MHz, the same with `--out build/runs/loop-ff800` (bench of f0055ee) | `measure_here` of the model bench stopped with "falling fine bow 3.137 is outside the model's monotonic range", so there is no model settle and no hold run | |
| ss_125C_1v71, 800 MHz, `--out build/runs/loop-ss800`, on the cells before d94277e | The same model fit stopped with a falling fine bow of 2.052 | |

The model bench fits the falling-edge fine delay with a bow term that it limits to the range where
the model stays monotonic, and the final fine unit's falling-edge curve lies outside it at ss and
ff. The loop's settle only needs the rising-edge line, but it takes its parameters from
`measure_here` as a whole, so the two-run form at ss and ff waits for that fit.

One hold run has finished on the final line cells: tt_027C_1v80 at 800 MHz, `python3
benches/loop.py --hold-from 1,19` with the environment of `build/runs/loop-tt800` (bench of
0c7dac3, run folder `build/runs/loop-hold-tt800`), so started at (1, 16) without a settle. Its
start came from the calibration above, which the final cells have moved: every decision read late,
and the code walked down three votes to (1, 13), still about 41 ps long. The run shows the hold
run working on transistors, with the right count and sign, but its quarter errors are those of a
line four or five codes long, not of lock, and its numerics lack their halving check.

| Figure | Value |
|---|---|
| votes, fine code and L4 less P0 | 16 to 15 at +68.8 ps, 15 to 14 at +59.7 ps, 14 to 13 at +50.6 ps, all read late |
| `hold_count_errors`, `hold_sign_errors`, `hold_judged_votes`, `divide_errors` | 0, 0, 3, 0 |
| `quarter_error_ps`, `quarter_fall_error_ps` (at (1, 13)) | +10.86, +5.09 |
| `power_mw` | 6.165 |
| CPU, peak memory | 1926 s (about 16 minutes of it before the transient began, 37.8 s a simulated ns overall), 5.28 GB |

The line step of about 9.1 ps a code from those votes puts the lock code near (1, 8) at tt and
800 MHz on the final cells, so the tt presets must be placed again before the next settle.

Two hold runs on the cells of about 05:00 (before d94277e) at tt and 800 MHz, started from
(0, 66) with four preset votes, gave the cost of the hold run's numerics. With a largest step of
5 ps, `trtol` 1, `reltol` 1e-4 and no device bypass, the transient ran at about 30 CPU seconds a
simulated nanosecond, and the run ended with signal 9 at 9.7 ns while the machine's memory was full. With a
largest step of 5 ps, `trtol` 7 and device bypass it ran at about 15 s/ns, and it was stopped at
20.7 ns when the bench changed to the present hold run. Neither gave a figure. These rates set the
hold run to three votes and one and a half held controller cycles, about 50 ns of transient.

## Results of the first bench

The first bench ran the whole settle on transistors at every corner and measured the rising
quarter edge in the settle itself, with the settle's 25 ps largest step, on the cells before the
fine unit of two MOS capacitors. DR-12 found that step puts a delay 1.6 to 3.5 ps late, so these
figures are kept only as the record of that bench. The runs below are `signoff sim signoff/bhitti_line.toml loop --corner tt_027C_1v80 --at
fref_mhz=800` and the same with `--at fref_mhz=667`, on the schematic (every block as transistors,
estimated wire loads). The two ran at the same time on a shared machine. They compiled the
controller with `CarryFineCodes` at 80. It is 60 now, which only moves the code on a coarse carry,
and neither run came near a fine end.

| Figure | 667 MHz | 800 MHz |
|---|---|---|
| `locked` | 1 | 1 |
| `quarter_error_ps` | 2.65 | -5.48 |
| `power_mw` | 3.376 | 4.161 |
| `settle_cycles` | 215 | 215 |
| `preset_error_codes` | 3 | 3 |
| `cpu_seconds` | 1305.7 | 1183.7 |
| `cpu_s_per_ns` | 2.556 | 2.779 |

At 800 MHz the release leaves the code at (0, 65). Both bracketing trials pass (57 reads early, 73
late), and tracking moves the fine code 65, 66, 67, 69, 68, 67, 68. Lock is asserted after the
second reversal and holds at 68 and 69. At 667 MHz the code goes from (1, 48) through 49, 50, 52,
51 and 50, and lock holds at 50 and 51. The quarter tap lands 5.5 ps early at 800 MHz, which
matches the line locking short of a period there, and 2.7 ps late at 667 MHz. The tt power at
800 MHz is about half the specification's 8 mW.

### Slow and fast corners, first bench

The corner runs are `signoff sim signoff/bhitti_line.toml loop --corner ss_125C_1v71 --at
fref_mhz=800 --out build/signoff/bhitti_line.sim.loop_ss800` and the same form for the other
corner and frequency, on the schematic with the presets of the table above and `CarryFineCodes`
at 60. Several other simulations shared the machine during these runs.

| Figure | ss_125C_1v71, 667 MHz | ss_125C_1v71, 800 MHz |
|---|---|---|
| `locked` | 1 | 1 |
| `quarter_error_ps` | 2.57 | 3.48 |
| `power_mw` | 3.207 | 3.263 |
| `settle_cycles` | 215 | 239 |
| `preset_error_codes` | 3 | 7 |
| `cpu_seconds` | 971.3 | 1129.3 |
| `cpu_s_per_ns` | 1.901 | 2.476 |

At ss and 800 MHz the loop locks at coarse 0 with `out_of_range` low, as DR-7 requires. The
release leaves the code at (0, 25), and both trials pass (17 reads early, 33 late). Tracking
moves the fine code 25, 26, 27, 29, 33, 32, 31, 32, and lock is asserted at 32 and holds at 32
and 33. Unlike tt at 800 MHz, where the detector flips with the line short of a period, at ss it
flips about one code past the one-period code of the calibration (fine 31). The preset, placed
with the tt offset, therefore ended up seven codes short instead of three. The run still settled
in 19 CPU minutes. The quarter tap lands 3.5 ps late, which fits a line locked slightly long.

At ss and 667 MHz the release leaves (0, 63), the trials pass (55 early, 71 late), and the fine
code goes 63, 64, 65, 67, 66, 65, 66. Lock is asserted at 66 and holds at 66 and 67, again at the
one-period code of the calibration. The quarter tap lands 2.6 ps late.

At ff and 667 MHz the loop locked, but the bench exited non-zero and printed no figure, because
ngspice ended the transient with a convergence message right after the stop on `finished` (see
`doc/notes/loop-stop-iterlim.md`). From its trace, the release leaves (2, 40), both trials pass
(32 early, 48 late), and tracking moves the fine code 40, 41, 42, 44, 43. Lock is asserted at 44,
191 reference cycles after the release and four codes above the preset, and holds at 43 and 44
for six cycles with `out_of_range` low, so the line locks at the one-period code (2, 43) here
too. The bench printed no CPU time, and `time` gave 1606 CPU seconds for the whole `signoff sim`
over 475 ns of transient (3.4 s/ns).

The loop has not been run at ff_n40C_1v89 and 800 MHz. Its preset (1, 47) comes from the
calibration alone.

## Run time and memory

A loop deck spends its first minutes expanding the kit's device subcircuits before the
transient starts, and that part grows faster than the device count. On the final line cells it
took 782 CPU seconds and 5.28 GB (`build/runs/loop-tt800`) against about 420 s and 3.7 GB on the
cells of two hours earlier, and 3.3 GB for the first bench. A tt run holds two decks (settle and
hold), so it pays that twice. The settle transient of the first bench took 1.9 to 3.4 CPU seconds
a simulated nanosecond. The hold run's 5 ps step costs about 15 s/ns (see Results), so its 50 ns
cost about 12 CPU minutes on top of its setup. A whole tt run is therefore estimated near an hour
of CPU and an ss or ff run near half an hour with the model bench's decks, well above the
20 minutes a run that the sign-off budget allows, and no whole run has been timed on the final
cells. The bench allows 90 minutes a run.
