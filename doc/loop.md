# Closed loop on transistors

The loop bench closes Bhitti-Line with every analog block as transistors and the real controller
RTL in the same transient. `spice/dll_core.spice` holds the analog core, and ngspice runs
`bhitti_ctrl` under Icarus through the XSPICE `d_cosim` model. The reference enters the receiver
from a 50 ohm source with 50 ps edges.

A settle on transistors from a few codes off lock takes 35 to 42 CPU minutes at tt and more at
ss and ff, which is more than the sign-off can hold at six points. In the sign-off the bench
therefore runs in the two-run form that the specification allows where a settle passes 30
minutes a corner. The loop first settles on the real-number model, fitted to its block benches
at the same corner in the same run. Then 13 reference cycles run on transistors alone, started
in the lock that the model found, and show the divider's count and a correction of the right
sign. The quarter errors and the power come from the transistor run, which is made on a reduced
core (see Reduced core). The full settle on
transistors is kept as `make loop-settle` (see Full settle).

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
- one `code_driver` for every code bit and for `run`, `trial` and the step flops' reset, with 10 fF
  of estimated wire on each coarse and fine line and 5 fF on the other three.

| Port | Direction | Meaning |
|---|---|---|
| `clk_in` | in | Reference into `rx` |
| `clk_ref_out`, `clk_q_out` | out | Reference-tap and quarter-tap buffer outputs |
| `clk_div` | out | Controller clock from `div8` |
| `early` | out | Detector decision |
| `gate_run`, `gate_trial` | in | Gate selects from the controller, high passes the reference or the step flop |
| `step_rst_n` | in | Step flop reset from the controller, low holds both flops in reset |
| `coarse0` to `coarse14` | in | Coarse thermometer code `coarse_therm`, high lets the edge pass element i |
| `fine0` to `fine126` | in | Fine thermometer code `fine_therm`, high turns unit i on |
| `vpwr`, `vgnd` | supply | Named so because the instance line is long (see `doc/notes/long-instance-lines.md`) |

Every control input takes the controller's output as it is, with the same name and sense. A
`code_driver` is two inverters, and its first stage is the only load on the controller's pin. The
first stage gives the complement (`fb0` to `fb126` for the fine units) and the second the true
control. The bench puts the `d_cosim` outputs straight onto the DAC bridges, so nothing inverts
between the controller and the core.

## The bench

`benches/loop.py` is a command bench. It compiles the controller and the bench host
`benches/loop_ctrl_wrap.sv` with `iverilog` into the run folder, fills `benches/loop_tb.sp` and
runs ngspice with one thread. The deck includes `$SIGNOFF_HEADER`, the cells of
`$SIGNOFF_NETLIST` and the levels under `spice/`, or in the two-run form the reduced core that
the bench writes into the run folder (`start/dll_core_reduced.spice`).

The controller sees the analog core through XSPICE bridges. An `adc_bridge` at half the supply
brings `clk_div` and `early` into the logic. A `dac_bridge` with 60 ps edges drives every code
driver input, and `d_cosim` puts its outputs out 300 ps after the `clk_div` edge, which is about
the clock-to-output of the kit's flop. Every bridge and `d_cosim` delay is set in the deck,
because XSPICE defaults them to 1 ns. `clk_div` carries 5 fF for the controller's input and
`early` drives the D pin of a kit flop clocked by `clk_div`, as in the trial bench (DR-29). The
capture flops, eight `sky130_fd_sc_hd__dfxtp_1` CLK pins on each tap buffer output with 40 fF of
wire, sit on their own supply (`vcapture`), so the power figure holds only the IP.

### Model settle

The bench fits the model with the decks of `benches/model.py` (`Simulator` and `measure`, the
same segment, flop and detector decks as the model bench) in `model_settle/` of the run folder,
and writes `model_settle/parameters.txt`. It then builds the model harness with Verilator and
runs its `lock` case at the corner and frequency: reset, the controller's own search, tracking to
lock and 2000 reference cycles held in lock. The case must pass every check of the harness, and
its final coarse and fine code is the model's lock.

### Cycles on transistors

The transistor run (`start/`) starts two fine codes below the model's lock. The wrapper forces the
sequencer's registers to tracking at that code and the tracking filter to lock (two reversals,
unit step) from time zero, and holds the clk_div reset released, because the host path takes
about twelve controller cycles to get there. The host clock never runs, so the register block
keeps its reset values (enable high, no override). The forces end on the first `clk_div` edge.

The 13 reference cycles hold one detector decision, and a tracking vote needs three. The wrapper
therefore presets the vote to one early and one late decision after the first `clk_div` edge,
so the decision at the second edge alone sets the move. We chose this over two agreeing
decisions because then the move is the transistor detector's answer and not the preset's.

The right sign of that correction is judged against the transistors' own phase, L4 less P0 at
the detector edge that the vote reads. Where L4 leads P0 by more than 12 ps (the `pd_offset`
limit) the decision must read early and the fine code must go up by one, and where L4 trails by
more than 12 ps it must read late and the code must go down. Inside the band the detector's
allowed offset makes either answer right, so only the count is judged. We do not judge it
against the model's lock, because the model's line can be several codes off the schematic (four
to five at ff), and then a start two codes below the model's lock can lie above the
transistors' threshold (`doc/notes/loop-two-run-ff-start.md`). The start stays two codes below
the model's lock, which keeps the quarter tap within a few ps of its place in lock.

The divider is started at count 3 with `.ic`, so `clk_div` rises on reference edges 1 and 9.
The detector fires once between them, on the P0 edge of reference edge 4, and the controller
reads that decision at edge 9. The wrapper's reset pulse lasts 100 ps in this run, so it ends
before the first `clk_div` edge (`doc/notes/loop-start-reset.md`). The trace gets one line at
each `clk_div` edge and one line with the code that the edge left (`after`).

The run has a largest step of 5 ps, trapezoidal integration, `trtol` 1 (also for the XSPICE
devices, `xtrtol`), `reltol` 1e-4 and no device bypass. `--start-from COARSE,FINE` runs the
transistor part alone from a given code, and `--start-step` sets its largest step for a halving
check. `--model-from FOLDER` takes the parameters that an earlier run fitted at the same corner
and frequency (`FOLDER/parameters.txt`) and settles the model on them again instead of fitting.
`LOOP_DECK_LOCK` in the environment names a lock file with which runs started together take
turns with the transistor deck, on a machine without the memory for two of them at once.

### Reduced core

The transistor run does not draw the whole core. `benches/core_reduce.py` writes a `dll_core`
with the same ports in which the fine units of the line and of the P0 bank are drawn one by one
only in a window of 12 fine codes around the start (13 codes in force, for example fine 31 to 43
from a start at (1, 36)). The code wires outside the window are static during the run, so every
wire below it is joined with the other wires that reach the same side of every bank, and the
same for the wires above it. Each joined group is written as the kit devices of the fine unit
with `m` and `mult` set to the count, and driven through one copy of the code driver at the same
count from a fixed level. The kit scales mismatch by 1/sqrt(w l mult), so the joined form is
exact at zero mismatch. The coarse cells past the one after the turning cell are left out, with
the last cell's return input tied high as the chain's end does. The functions that do the joining
are those of `benches/quarter_reduce.py` (`reduced_line`, `reduced_bank`, `merged_drivers`,
`window`).

The controller still drives every port under `d_cosim`. The drawn wires reach the core through
their own code drivers, and the ports of the joined wires end at the bridge. Every code in the
trace (each `clk_div` line and each `after` line) must lie inside the drawn codes, with the
coarse code at most the start's and the fine code within the window, or the run fails with "the
controller left the drawn codes". `--full-core` draws the whole core, and `LOOP_WINDOW` in the
environment sets another window width.

The checks of the transistor run live in `benches/loop_measure.py`:

| Check | Rule |
|---|---|
| Divider count | Every `clk_div` rising edge follows the one before by 8 reference periods, and there are at least two |
| Decision | The one P0 rise in the controller cycle before the second `clk_div` edge, and L4 less P0 at the L4 edge nearest to it |
| Count | The vote moves the fine code by exactly one toward its decision, with the coarse code, `lock` and `out_of_range` held |
| Sign | Where L4 and P0 are more than 12 ps apart (the `pd_offset` limit), the decision reads early exactly when L4 leads |
| Drawn codes | Every code of the trace lies inside the codes that the reduced core draws |

`locked = 1` in the two-run form means the model's `lock` case passed, and the transistor run,
started two codes below that lock with lock high, kept lock and made a correction of the right
sign for its own phase with the divider's count. It does not mean that the transistor loop was
seen to settle.

The quarter errors are taken over every edge of both taps from two reference periods after the
first reference edge to the end of the run. The code in force is the start code and, for the
last four or five edges, one code above it. The power is the mean over one whole controller cycle,
eight reference periods, that opens one period after the first L4 rising edge: before that edge
the first reference edge is still travelling down the line and its later segments have not
switched. The bench fails where no L4 edge is found or the cycle does not fit in the run. The
13 cycles hold that window and end before reference edge 17, which would bring a second vote.

### Full settle

`make loop-settle CORNER=... FREF=...` (or `loop.py --full-settle`, or `LOOP_FULL_SETTLE=1` in
the environment) runs the whole settle on transistors from a preset code, with a largest step of
T/50, `trtol` 7 for the XSPICE devices and device bypass, so its quarter figures are not
converged. The host wrapper gives a reset pulse that ends before the first `clk_div` edge, runs
`cfg_clk` at 100 MHz, and writes the preset:

1. OVERRIDE with the preset coarse and fine code, then CTRL with `enable` and `override_en`.
2. Once the controller is in its override state (state 4, read inside the controller to save the
   STATUS round trip), one more controller cycle.
3. CTRL with `enable` alone. The controller checks the code with two bracketing trials (fine - 8
   must read early, fine + 8 late) and starts tracking with lock low.

The wrapper stops `cfg_clk` once the release has been taken, and it writes one line per
controller cycle into `loop_trace.txt` (time, coarse and fine code, `early`, `lock`,
`out_of_range`, state). After lock has been high for six controller cycles it raises `finished`
on the next falling `clk_div` edge and writes its time into the trace. The transient runs to its
full length of 52 controller cycles, because a stop on `finished` ended the run in a convergence
message (`doc/notes/loop-stop-iterlim.md`), so the codes keep tracking after lock to the end.

Note that the fine code leaves the wrapper on four 32-bit ports with one spare bit on top. A wider
`d_cosim` port either stalls the transient or passes only one 32-bit word (see
`doc/notes/cosim-port-width.md`).

### Carry count

A coarse carry moves fine by the number of fine codes in the step of the element that changes,
and the controller measures that number itself. From reset, after the fine search at coarse code
c, it runs the same search at c + 1 (at c - 1 first where the lock code is below fine 64), and
the difference of the two lock codes is the count of the element between them. Where that side
has no lock point in the fine range it tries the other side. After each carry, the count of the
crossed element is set again from the codes around the threshold when lock returns. Each carry
with a count lands within one code of the old threshold (`tests/rtl/tb_carry.sv`).

Where the controller has no count for an element, it uses the last count it measured for any
element, or `CarryCodesDefault` (76, the mean step of the line's elements) before any. That is
the case after a preset or override start, and where neither neighbour of the found code has a
lock point in the fine range. The bench starts the controller from a preset, released through
the two verify trials, so no count search runs. Only the first carry across an element can then
land off, by up to 17 codes for element 0 at ss.

### Preset codes

The preset sits three or four fine codes short of lock, which is a phase error of 20 to 25 ps on
the line and 5 to 6 ps on the quarter tap. The first guesses come from `loop.py --calibrate`,
which runs `benches/loop_preset.sp`: the same core with the gate in run mode, one reference pulse
every 6 ns and the codes held by sources, and prints the L0 to L4 delay for each code. The table
below comes from `python3 benches/loop.py --calibrate 0,68 0,70 0,72 0,74 1,48 1,50 1,52 1,54`,
run with the environment of a tt_027C_1v80 loop run folder (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`,
`SIGNOFF_VDD`, `SIGNOFF_DIR`), on the schematic.

| Code (coarse, fine) | L0 to L4 (ps) |
|---|---|
| (0, 68) | 1229.5 |
| (0, 70) | 1242.6 |
| (0, 72) | 1256.6 |
| (0, 74) | 1270.3 |
| (1, 48) | 1483.7 |
| (1, 50) | 1495.4 |
| (1, 52) | 1509.0 |
| (1, 54) | 1523.3 |

The line matches one period (1250 ps at 800 MHz, 1499 ps at 667 MHz) near (0, 71) and (1, 51).
At 667 MHz the loop settles there, so the preset is (1, 48). At 800 MHz a loop run preset at
(0, 68), with the same deck and controller, verified the code and then settled between fine 67 and
69, where the line is 15 to 30 ps short of one period. At 800 MHz the detector therefore flips
with the line that much short, which shows in the quarter error below, and the preset was moved
to (0, 65).

At the other two corners we ran the same calibration with the environment of a loop run folder
of that corner, on the schematic, around the codes that the model's line parameters
of that time (corner files that have since been removed, DR-22) gave for one period. Each calibration took 5 to 6 CPU minutes.

| Code (coarse, fine) | L0 to L4 (ps) |
|---|---|
| (0, 22) | 1189.2 |
| (0, 26) | 1215.4 |
| (0, 30) | 1243.5 |
| (0, 34) | 1271.8 |
| (0, 56) | 1427.2 |
| (0, 60) | 1455.7 |
| (0, 64) | 1484.0 |
| (0, 68) | 1514.1 |
| (0, 72) | 1541.9 |

The ss_125C_1v71 table above comes from `python3 benches/loop.py --calibrate 0,22 0,26 0,30
0,34 0,56 0,60 0,64 0,68 0,72`. The line is one period near (0, 31) at 800 MHz and (0, 66) at
667 MHz. Both lock at coarse 0, because the coarse search runs at fine 27 and coarse 1 there
puts the line far past 1499 ps. This is the case of DR-7 at 800 MHz.

| Code (coarse, fine) | L0 to L4 (ps) |
|---|---|
| (1, 44) | 1201.5 |
| (1, 48) | 1224.2 |
| (1, 52) | 1247.5 |
| (1, 54) | 1256.9 |
| (1, 58) | 1280.7 |
| (1, 62) | 1296.8 |
| (1, 66) | 1324.7 |
| (1, 70) | 1347.2 |
| (2, 27) | 1407.8 |
| (2, 34) | 1448.5 |
| (2, 38) | 1468.4 |
| (2, 42) | 1495.0 |
| (2, 46) | 1512.4 |
| (2, 50) | 1537.0 |
| (2, 54) | 1562.3 |
| (2, 58) | 1588.6 |
| (2, 62) | 1603.9 |

The ff_n40C_1v89 table comes from two runs, `--calibrate 1,54 1,58 1,62 1,66 1,70 2,46 2,50 2,54
2,58 2,62` and then `--calibrate 1,44 1,48 1,52 2,27 2,34 2,38 2,42`, because the first guess
was too long. The line is one period near (1, 52.5) at 800 MHz and (2, 43) at 667 MHz. With
(2, 27) at 1408 ps the coarse search ends at coarse 1 for 800 MHz and at coarse 2 for 667 MHz.

Note that the model's line is about 4% short of the schematic at ff (1207 ps against 1257 ps at
(1, 54)) and 1% long at ss (1255 ps against 1244 ps at (0, 30)), so its codes are only a start.
We kept the tt offsets from the one-period codes for the presets:

| Corner | 667 MHz | 800 MHz |
|---|---|---|
| tt_027C_1v80 | (1, 48) | (0, 65) |
| ss_125C_1v71 | (0, 63) | (0, 25) |
| ff_n40C_1v89 | (2, 40) | (1, 47) |

These codes belong to earlier cells. On the transmission-gate fine unit, with the 5/2.5 and
16/8 um tap stage, the presets come from the line bench of each corner (scratch runs `lineF-ss`,
`lineF-tt` and `lineF-ff`, schematic, `doc/line.md`), as the fine code where the rising L0 to L4
delay, taken as linear between fine 0 and 127, meets one period, less three. A tt loop run from
those presets settled at (1, 56) and (1, 57) at 667 MHz, two codes below its preset, and at 800
MHz found the flip between fine 101 and 103, two codes above the estimate, and hunted without
locking (`doc/notes/loop-preset-hunting.md`). The 800 MHz preset was then set three codes below
fine 102.

| Corner | 667 MHz | 800 MHz |
|---|---|---|
| tt_027C_1v80 | (1, 58) | (0, 99) |
| ss_125C_1v71 | (0, 77) | (0, 40) |
| ff_n40C_1v89 | (2, 67) | (1, 76) |

## Figures

In the two-run form every figure comes from the transistor run except those named `model_*`,
which come from the model settle, and `locked`, which needs both. The stderr of the bench says so
too, with the start code, the decision and L4 less P0.

| Figure | Run | Meaning |
|---|---|---|
| `locked` | both | See Cycles on transistors |
| `quarter_error_ps` | transistors | Worst (largest magnitude, sign kept) of `clk_q_out` rising less the last `clk_ref_out` rising before it, less T/4 |
| `quarter_fall_error_ps` | transistors | The same for the falling edges of both buffers |
| `power_mw` | transistors | Mean power from the core supply over eight reference periods that open one period after the first L4 rising edge |
| `start_coarse`, `start_fine`, `start_next_fine` | transistors | Code before the vote and the fine code it left |
| `start_decision_early` | transistors | The decision of the vote, 1 for early |
| `start_phase_error_ps` | transistors | L4 less P0 at that decision |
| `start_count_errors`, `start_sign_errors`, `start_judged` | transistors | Failed count and sign checks, and 1 where L4 and P0 were more than 12 ps apart |
| `divide_errors` | transistors | `clk_div` periods that are not eight reference periods |
| `model_lock_cycles`, `model_lock_coarse`, `model_lock_fine`, `model_quarter_error_ps` | model | Reference cycles from reset to lock, the final code and the worst quarter error over the 2000 held cycles |
| `model_cpu_seconds`, `start_cpu_seconds`, `start_cpu_s_per_ns`, `cpu_seconds` | both | CPU time of the model settle (decks, Verilator and the case), of the transistor run, that over its simulated time, and their sum |

A full settle prints `locked` (lock high from some controller cycle to the end, for at least six
cycles, with `out_of_range` low), `settle_cycles`, `preset_error_codes`, the two quarter errors
over the edges from one controller cycle after lock to the end, the power over whole controller
cycles in lock, `cpu_seconds` and `cpu_s_per_ns`.

All edges are taken at half the supply. A run whose transient fails, stops early, logs any
convergence message (DR-14) or leaves a missing or garbled trace or waveform file exits non-zero
and prints no figure. A model settle without lock prints `locked = 0` and no transistor figure.

## Results

### Power

The clean-clone `.ci/run` of e3fcc83 ran the bench at all six points (schematic, reduced core;
model locks (1, 87), (1, 36), (0, 94), (0, 53), (2, 92) and (2, 27) in the order of the table,
each run started two fine codes below). `power_mw` is the core supply's mean over eight reference
periods that open one period after the first L4 edge; the capture flops are on their own supply,
and the controller is not counted (`controller_power` in `signoff/pending`).

| Figure | tt 667 MHz | tt 800 MHz | ss 667 MHz | ss 800 MHz | ff 667 MHz | ff 800 MHz |
|---|---|---|---|---|---|---|
| `power_mw` | 5.600 | 5.086 | 5.305 | 5.148 | 6.280 | 5.308 |
| Whole command, CPU s | 474 | 478 | 429 | 412 | 560 | 504 |
| `start_cpu_seconds` | 258 | 259 | 218 | 210 | 325 | 303 |

The `power` row asks at most 8 mW at tt and 800 MHz, and 5.086 mW meets it. Read from the same
CI's waves, the first L4 edge comes at 2.97 to 3.16 ns at 800 MHz and 3.53 to 3.72 ns at 667 MHz,
so the window ends 1.84 to 2.47 ns before the end of the run, and eight-period means that open at
the first L4 edge or two periods after it differ from the figure by at most 0.15% at every point.
The scratch run `loop-tt` of the same commit gave the tt figures to the digit
(`doc/notes/loop-power-window.md`). `doc/loop_start_tt_800.png` (the fine code and every quarter error
of the tt 800 MHz run) is drawn from that CI's run folder by `benches/plot_start.py`.

### Two-run form on the reduced core

Each point below is one run of `loop.py --model-from` on the schematic (every block as
transistors, estimated wire loads) with the bench of commit 4cf619d and a window of 12 fine codes
(run folders `red-NAME`). The model fit is the one that the clean-clone CI of commit 15ec327
made at that corner and frequency, settled again in the run, so the `model_*` figures are that
CI's. The transistor run is the reduced core from the code two below the model's lock.

| Figure | Run | tt 667 MHz | tt 800 MHz | ss 667 MHz | ss 800 MHz | ff 667 MHz | ff 800 MHz |
|---|---|---|---|---|---|---|---|
| Model lock (code) | model | (1, 90) | (1, 38) | (0, 94) | (0, 53) | (2, 95) | (2, 28) |
| Drawn fine codes | transistors | 83 to 95 | 31 to 43 | 87 to 99 | 46 to 58 | 88 to 100 | 21 to 33 |
| `start_fine`, `start_next_fine` | transistors | 88, 89 | 36, 37 | 92, 93 | 51, 52 | 93, 92 | 26, 25 |
| `start_phase_error_ps` | transistors | -2.05 | -2.19 | -19.35 | -14.34 | +9.06 | +6.54 |
| `start_judged`, `start_sign_errors` | transistors | 0, 0 | 0, 0 | 1, 0 | 1, 0 | 0, 0 | 0, 0 |
| `start_count_errors`, `divide_errors` | transistors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `locked` | both | 1 | 1 | 1 | 1 | 1 | 1 |
| `quarter_error_ps` | transistors | +1.48 | -0.66 | -4.85 | -3.47 | +3.06 | +1.62 |
| `quarter_fall_error_ps` | transistors | +4.22 | -1.76 | -7.17 | -5.91 | -1.50 | -5.54 |
| `start_cpu_seconds` | transistors | 271 | 181 | 171 | 159 | 320 | 336 |
| Peak memory (GB) | transistors | 1.49 | 1.49 | 1.44 | 1.44 | 1.54 | 1.54 |

All six points now give `locked = 1`. At ff both starts read late with L4 6.5 to 9.1 ps behind
P0, inside the 12 ps band, and the fine code went down by one, which is the move that the
transistors' own phase asks for. At ss both starts read early with L4 14 to 19 ps ahead, which is
judged and right. The quarter figures come from converged numerics (largest step 5 ps, `trtol`
1, `reltol` 1e-4, no bypass) and serve the rows `quarter_error` and `quarter_fall` at both
frequencies. These runs held ten reference cycles, before the power window moved (see Power
above). The CPU times were taken beside other simulations on a shared 8-core machine, and vary by about a third with
its load.

The reduced core was checked against the full core at tt and 800 MHz from the same start (1, 36).
The full form is the run of the clean-clone CI of 15ec327, whose deck is the same but for the
core:

| Figure | Full core | Reduced, window 24 | Reduced, window 16 | Reduced, window 12 |
|---|---|---|---|---|
| `start_decision_early`, `start_next_fine` | 1, 37 | 1, 37 | 1, 37 | 1, 37 |
| `start_phase_error_ps` | -2.21 | -2.20 | -2.20 | -2.19 |
| `quarter_error_ps` | -0.67 | -0.67 | -0.66 | -0.66 |
| `quarter_fall_error_ps` | -1.76 | -1.76 | -1.76 | -1.76 |
| `divide_errors`, `start_count_errors`, `start_sign_errors` | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| `start_cpu_seconds` | 1028 | 215 | 191 | 181 |
| Peak memory (GB) | 4.46 | 1.76 | 1.58 | 1.49 |

The run folders are `red-tt800-w24`, `red-tt800-w16` and `red-tt800-w12`. At the other five
points the reduced runs against the CI's full runs moved the quarter errors by at most 0.01 ps,
L4 less P0 by at most 0.05 ps. The power of the two cores was compared only over the earlier
window, which opened before the line had filled (within 1% at all six points), and not over the
present one.

### Two-run form on the full core

Each point below is two scratch runs of this bench on the schematic (every block as transistors,
estimated wire loads), with the bench of commit c3b78cc. The first, `signoff sim
signoff/bhitti_line.toml loop --corner CORNER --at fref_mhz=FREF --out loop-NAME`, fitted the
model and settled it. Its transistor run was stopped, for the first one because its reset pulse
outlasted the first `clk_div` edge (`doc/notes/loop-start-reset.md`) and for the others to run
the fixed wrapper. The second, `loop.py --model-from` with that fit and the environment of the
first run folder (run folder `two-NAME`), settled the model again on the same parameters and ran
the ten cycles on transistors. So every model figure comes from a fit made at that corner and
frequency, but not in the same process as the transistor run.

| Figure | Run | tt_027C_1v80, 667 MHz | tt_027C_1v80, 800 MHz | ss_125C_1v71, 800 MHz | ff_n40C_1v89, 800 MHz |
|---|---|---|---|---|---|
| `model_lock_cycles` | model | 396 | 393 | 393 | 441 |
| `model_lock_coarse`, `model_lock_fine` | model | 1, 90 | 1, 38 | 0, 53 | 2, 28 |
| `model_quarter_error_ps` | model | 2.21 | 1.44 | 1.59 | 1.11 |
| `start_fine`, `start_next_fine` | transistors | 88, 89 | 36, 37 | 51, 52 | 26, 25 |
| `start_decision_early` | transistors | 1 | 1 | 1 | 0 |
| `start_phase_error_ps` | transistors | -2.06 | -2.21 | -14.35 | +6.59 |
| `start_count_errors`, `start_sign_errors`, `divide_errors` | transistors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 1, 0 |
| `locked` | both | 1 | 1 | 1 | 0 |
| `quarter_error_ps` | transistors | +1.47 | -0.67 | -3.48 | +1.63 |
| `quarter_fall_error_ps` | transistors | +4.22 | -1.76 | -5.91 | -5.55 |
| Model fit and settle, CPU s | model | 793 | 772 | 602 | 761 |
| `start_cpu_seconds`, peak memory | transistors | 1065, 4.46 GB | 1136, 4.46 GB | 1046, 4.46 GB | 1128, 4.46 GB |

At tt the decision two codes below the model's lock read early with L4 2.1 to 2.2 ps ahead of P0,
which is about the detector's own offset (-3.0 ps in the same fit). So the schematic's threshold
lies at the start code, about two codes below the model's lock, and the decision is inside the 12
ps band where its sign is not judged against the phase. At ss the same start read early with L4
14.4 ps ahead, which is judged. With the detector's offset of -2.8 ps and about 5.5 ps of line a
fine code, the schematic's threshold lies about two codes above the start, at the model's lock. At
ff the same start read late with L4 6.6 ps behind P0, so the fine code went down by one. That
answer agrees with the phase on the schematic, but it is not the answer that a start below the
model's lock calls for, so the run counts a sign error and gives `locked = 0`. With the detector's
offset of -1.8 ps and about 3.5 ps of line a fine code, the schematic's threshold lies about two
codes below the start, four or five codes below the model's lock. The model at ff is therefore four
or five codes off the schematic, more than the start's two codes allow for
(`doc/notes/loop-two-run-ff-start.md`). The quarter errors were taken at the start code, two codes
below the model's lock, and they are the converged figures of the rows `quarter_error` and
`quarter_fall` (largest step 5 ps, `trtol` 1, `reltol` 1e-4, no bypass, so no halving check is
needed).

The clean-clone CI of commit 15ec327 ran the bench at all six points, each in one process
(schematic). It gave the same figures as the table above at the four points there, and at the two
points that the table lacks:

| Figure | ss_125C_1v71, 667 MHz | ff_n40C_1v89, 667 MHz |
|---|---|---|
| Model lock (code) | (0, 94) | (2, 95) |
| `start_decision_early`, `start_phase_error_ps` | 1, -19.35 | 0, +9.08 |
| `start_sign_errors` | 0 | 1 |
| `locked` | 1 | 0 |
| `quarter_error_ps`, `quarter_fall_error_ps` | -4.84, -7.17 | +3.06, -1.51 |
| Model fit and settle, transistor run, CPU s | 550, 944 | 711, 1139 |

So ff failed at 667 MHz for the same reason as at 800 MHz, under the earlier sign rule that
expected an early decision from every start below the model's lock. The six runs of that CI took
1431 to 1849 CPU s each.

### First full settle

The runs below are `signoff sim signoff/bhitti_line.toml loop --corner tt_027C_1v80 --at
fref_mhz=800` and the same with `--at fref_mhz=667`, on the schematic (every block as transistors,
estimated wire loads). The two ran at the same time on a shared machine. They compiled the
controller with `CarryFineCodes` at 80. The carry count is measured now (see Carry count), which
only moves the code on a coarse carry, and neither run came near a fine end.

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

### Full settle on the present cells

On the transmission-gate fine unit, the clean-clone `.ci/run` of f9ac3d7 ran both tt loops to
the full 52 controller cycles (schematic, presets (1, 58) and (0, 99)):

| Figure | 667 MHz | 800 MHz |
|---|---|---|
| `locked` | 1 | 1 |
| `quarter_error_ps` | 1.76 | 4.20 |
| `power_mw` | 4.647 | 6.866 |
| `settle_cycles` | 168 | 237 |
| `preset_error_codes` | -2 | 1 |
| `cpu_seconds` | 2274.6 | 2137.1 |
| `cpu_s_per_ns` | 3.647 | 4.110 |

Note that this deck's largest step is a fiftieth of the period (30 ps at 667 MHz, 25 ps at
800 MHz), with ngspice's default `trtol` and `reltol` and device bypass, and no halving check has been run on these cells, so
the two quarter errors are not yet converged figures in the sense of DR-12. A tt run at a 5 ps
step would take several times the 38 CPU minutes of these runs.

The 800 MHz power is about 65% above the earlier cells' 4.16 mW and stays inside the 8 mW of the
specification. The larger tap stage, the 22 fF of wire on each node and the units' capacitors all
add switched charge, but the rise has not been split by block.

### Full settle with true controls

With the core on the controller's true outputs and no inversion in the bench (commit 55b47f0 and
the bench of 77dbc82, cells of 85c7a84), `signoff sim signoff/bhitti_line.toml loop --corner
tt_027C_1v80 --at fref_mhz=800 --out loop-tt800` (scratch run folder, schematic, preset (0, 99))
gave:

| Figure | 800 MHz |
|---|---|
| `locked` | 1 |
| `quarter_error_ps` | 4.24 |
| `quarter_fall_error_ps` | 32.06 |
| `power_mw` | 6.866 |
| `settle_cycles` | 237 |
| `preset_error_codes` | 1 |
| `cpu_seconds` | 1758.4 (4.4 GB peak) |
| `cpu_s_per_ns` | 3.382 |

Both bracketing trials pass (91 reads early, 107 late). Tracking moves the fine code 99, 100, 101,
103, 102, 101, 99, 100, 101, 103, and lock is asserted at 100 and holds to the end of the run. The
settle, power and preset error equal those of the f9ac3d7 run above, and the rising quarter error
moved by 0.04 ps, so at 800 MHz the extra driver stage shows in none of the loop's figures. The falling quarter edge comes 32 ps late, outside the 20 ps of
`quarter_fall`, as DR-36 found from the line's rise and fall figures. The same numerics caveat
applies, and no 667 MHz run was made with the true controls (see
`doc/notes/true-control-gate-sliver.md` for what the longer code path does at 667 MHz in the
model).

### Full settle at the slow and fast corners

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

## Run time

A loop deck spends several minutes expanding the kit's device subcircuits before its transient
starts, and that part grows faster than the device count. The full settle's deck sets device
bypass and KLU and puts `trtol` back to 7 for the XSPICE devices (ngspice cuts it to 1 when
bridges are present). At tt a full settle takes 35 to 42 CPU minutes on the present cells, and
more at ss and ff, so the sign-off runs the two-run form at every corner.

In the clean-clone CI of e3fcc83 the model fit and settle of the two-run form took 3.3 to 3.9
CPU minutes, the 13 transistor cycles on the reduced core 3.5 to 5.4 CPU minutes at 1.4 to 1.6 GB,
and a whole run of the bench 6.9 to 9.3 CPU minutes. On the full core ten transistor cycles took
15 to 19 CPU minutes at 4.5 GB (runs of c3b78cc), most of it in expanding the deck. The bench's `minutes`
is 50, which leaves a run 25 minutes of wall time on a loaded machine. A loop deck no longer needs
more memory than the other large decks of the sign-off.

`make lock-typical` runs the two tt points side by side, and each is a model fit followed by the
reduced transistor run. Timed once at commit 0c6536a beside two other simulations, it took 1420 s
of wall time and ended with both rows met: 1193 and 1108 CPU s for 667 and 800 MHz, of which the
model fit and settle took 882 and 805 s and the transistor runs 311 and 303 s, with the figures of
the table above, over its 10-minute aim. In the clean-clone CI of e3fcc83 the same two runs took
474 and 478 CPU s; the whole command has not been timed again.

## Earlier settle and hold form

A first two-run form (commits ea14249 to 8af77cd) was taken out again before it had finished a
whole run. It was developed on the switched complementary fine unit, and when that unit was
withdrawn (`doc/notes/fine-unit-choice.md`) its presets and its model settle had not run on the
present cells. The present form takes its transistor start from the model settle of the same
run instead of fixed presets, and reads one vote instead of three.
