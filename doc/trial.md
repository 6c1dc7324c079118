# Trial bench

During acquisition the controller never looks at the free-running line. It runs
trials: the step flops are held in reset for one controller cycle, which empties
the line, and are then released. Step flop A captures `launch` on reference edge 2
and sends one step down the line, and step flop B captures A one edge later and
clocks the detector through the gate copy. The detector therefore asks whether the
line is shorter than one period. In tracking, the line carries every reference
edge and the copy passes reference edge 3 only (`sample AND gate_run`), so the
detector asks the same question of the running line.

The two questions must give the same answer at the same code, or the search ends
on a code that tracking then has to walk away from. The flop delays of A and B
and the gate delays of the line gate and its copy should cancel, and the P0 and
L0 loads are matched. The `trial` bench checks that on transistors. It takes the
fine code where the detector flips in trial mode and in run mode, at the same
coarse code, and the difference must be within 2 fine codes.

## Bench

`benches/trial.py` writes a deck from `benches/trial_tb.sp` around `dll_core` and
runs it in one transient. The core is the reduced one of the loop bench
(`benches/core_reduce.py`, `doc/loop.md`): the fine units of the line and of the
P0 bank are drawn one by one in a window of 12 fine codes around the sweep, the
static units outside it are joined by wire class with `m` on the kit devices, and
the coarse cells past the one after the sweep's coarse code are left out. The run
fails before the transient if a code of the schedule is not drawn. `--full-core`
takes the whole core, and a `--scan` always does, because its codes spread over
the range.

The reference comes from a 50 ohm source with 50 ps edges into `clk_in`. Each tap buffer drives eight
`sky130_fd_sc_hd__dfxtp_1` clock pins on their own supply and 40 fF of wire, as in
the loop bench. `clk_div` carries 5 fF for the controller input, and `early` drives
the D pin of a kit flop clocked by `clk_div`.

The controller outputs are PWL sources with 60 ps edges. They change once per
controller cycle, 1.1 ns after the source edge that raises `clk_div`, which is
0.6 ns after the `clk_div` rise at tt. They carry the controller's own levels,
because the core's inputs take its outputs as they are:

| Input | Trial, reset cycle | Trial, released cycle | Run |
|---|---|---|---|
| `gate_trial` | high | high | low |
| `gate_run` | low | low | high |
| `step_rst_n` | low | high | low |
| `coarse0` ... `coarse14` | high below the coarse code | same | same |
| `fine0` ... `fine126` | high below the fine code | same | same |

The divider is started at count 0 with `.ic`, so `clk_div` first rises on
reference edge 5 and then every eighth edge. The schedule is built on that, and
the measurement checks every `clk_div` rise against it. A rise that is not
between 0.1 and 1.0 ns ahead of its code change fails the run.

The sweep has three parts:

1. One trial per fine code across the window, each a reset cycle and a released
   cycle at that code. `early` is read at the `clk_div` rise that ends the
   released cycle.
2. One run-mode cycle at the first code, to fill the line.
3. One run-mode cycle per fine code across the same window, read the same way.

In every cycle that is read, P0 must rise exactly once, and `early` must be above
70% or below 30% of vdd. Each sweep must read early at its low end and late at its
high end, with exactly one flip. The threshold is the first code that reads late.
Anything else fails the run, and no figure is printed.

The window is picked from a table in `trial.py` for each corner and reference
frequency (coarse code, centre fine code, and 3 codes either side). `--scan`
runs trials at a list of `coarse:fine` points instead and reports the L0 to L4
delay of each, which is how a window is placed at a new corner.

| Figure | Meaning |
|---|---|
| `trial_threshold_code` | first fine code that reads late in trial mode |
| `run_threshold_code` | first fine code that reads late in run mode |
| `trial_offset_codes` | trial less run, held to ±2 codes |
| `threshold_line_delay_ps` | L0 to L4 delay of the trial at the trial threshold |
| `cpu_seconds` | ngspice CPU time of the run |

## Placing the window at tt and 800 MHz

The L0 to L4 delays below come from a `--scan` run of this bench on the schematic
at tt_027C_1v80 and 800 MHz (`python3 benches/trial.py --scan
0:127,1:0,1:64,1:127,2:0`, with the signoff header of that corner). That run used
an earlier guess of the divider phase and failed the `clk_div` check, so the
delays were read from its waveform file. The codes were held steady across every
launch, so the trials themselves are sound.

| Coarse | Fine | L0 to L4 (ps) | `early` |
|---|---|---|---|
| 0 | 127 | 1620 | 0 |
| 1 | 0 | 1175 | 1 |
| 1 | 64 | 1585 | 0 |
| 1 | 127 | 2009 | 0 |
| 2 | 0 | 1541 | 0 |

In every one of these trials P0 rose 1245 ps after L0, although the L0 edge itself
moved by about 200 ps between fine 0 and fine 127 (the L0 bank). The P0 bank on the
same code keeps the copy in step. The fine steps at coarse 1 are close to uniform
(about 6.5 ps for the line), so the threshold at coarse 1 lies near fine 11, and
the window runs from fine 7 to 15.

## Results

The run below is `signoff sim signoff/bhitti_line.toml trial --corner
tt_027C_1v80` at 800 MHz, on the schematic (every block as transistors, estimated
wire loads). The window was coarse 1, fine 7 to 15.

| Fine code | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| `early`, trial | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| `early`, run | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 0 |

| Figure | tt_027C_1v80, 800 MHz |
|---|---|
| `trial_threshold_code` | 13 |
| `run_threshold_code` | 14 |
| `trial_offset_codes` | -1 (limit ±2) |
| `threshold_line_delay_ps` | 1256.8 |
| `cpu_seconds` | 1209 |

The trial reads late one code earlier than the running line, about 6.5 ps of
line delay. At the trial threshold the step took 1256.8 ps from L0 to L4, which
is 12 ps behind the P0 edge, so the detector still reads early with L4 arriving a
few ps after its clock. That offset is common to both modes and drops out of the
difference.

The window sits near its upper end at tt, so a new window centred on fine 13
would leave more margin.

## Present cells

On the transmission-gate fine unit (`doc/line.md`) the window was placed from the line bench at
tt, where coarse 1 at fine 0 gives 1183.2 ps and the fine range 659.8 ps, so a line delay of
1257 ps falls near fine 14. A run with the window at fine 10 to 18 (`signoff sim
signoff/bhitti_line.toml trial --corner tt_027C_1v80 --out trialF-tt`, scratch,
schematic, 1908 s of CPU and 4.4 GB) read early at fine 10 and 11 in both modes and late from
fine 12, so `trial_threshold_code` and `run_threshold_code` were both 12 and
`trial_offset_codes` 0, with 1261.8 ps from L0 to L4 at the threshold. The window in `trial.py`
was centred on fine 12 (8 to 16), so the flip sat in its middle.

Since the segment balance (entry cell, tapered cells, one inner unit in five) the line is slower
at each code, and `trial.py` centres the tt window on coarse 1, fine 34 (30 to 38), where the tt
800 MHz loop locks. In the clean-clone `.ci/run` of commit f159fa9 (schematic, 2002 s of CPU and
4.4 GB) both sweeps read early at fine 30 to 33 and late from 34, so `trial_threshold_code` and
`run_threshold_code` were both 34 and `trial_offset_codes` 0, with 1256.4 ps from L0 to L4 at the
threshold. The flip sits in the middle of the window, so the window is now three codes a side
(31 to 37), which saves two codes of both sweeps, about 7 CPU minutes at the end of the sign-off.

## Reduced core at every corner

The window at ss and ff is placed from the loop bench's runs on transistors at 800 MHz
(`doc/loop.md`), which give L4 less P0 two codes below the model's lock. At ss the start at
(0, 51) read early with L4 14.3 ps ahead of P0. With the detector's fitted offset of -2.8 ps and
about 5.5 ps of line a fine code the run-mode threshold lies near fine 53, so the window is
coarse 0, fine 51 to 57 (centre 54). At ff the start at (2, 26) read late with L4 6.5 ps behind.
With an offset of -1.8 ps and about 3.5 ps a code that puts the threshold near fine 24, but a
run with the window at fine 21 to 27 read late at every code in both sweeps and failed (run
folder `trial-ff-c24`). The trial bench's run-mode threshold at tt also lies two codes below what
the loop's start implies (`doc/notes/trial-window-ff.md`), so the ff window was moved to coarse 2,
fine 15 to 21. The tt window stays at coarse 1, fine 31 to 37.

The runs below are `signoff sim signoff/bhitti_line.toml trial --corner CORNER --at
fref_mhz=800` with the bench of commit 0c6536a and, at ff, the window above (run folders
`trial-tt`, `trial-ss` and `trial-ff`, schematic), on the reduced core with `method=trap klu`:

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Sweep codes | 31 to 37 | 51 to 57 | 15 to 21 |
| `early`, trial | 1 1 1 0 0 0 0 | 1 1 0 0 0 0 0 | 1 1 1 0 0 0 0 |
| `early`, run | 1 1 1 0 0 0 0 | 1 1 1 0 0 0 0 | 1 1 1 1 0 0 0 |
| `trial_threshold_code` | 34 | 53 | 18 |
| `run_threshold_code` | 34 | 54 | 19 |
| `trial_offset_codes` | 0 | -1 | -1 |
| `threshold_line_delay_ps` | 1256.4 | 1257.2 | 1256.6 |
| CPU s, peak memory | 676, 1.48 GB | 642, 1.43 GB | 1171, 1.53 GB |

At tt the reduced core gives the figures of the full core in the clean-clone CI of f159fa9
(34, 34, 0 and 1256.4 ps, 2002 CPU s at 4.4 GB). The same deck without `klu` took 844 CPU s at tt
(run folder `trial-tt-noklu`) with the same figures. The CPU times were taken beside other
simulations on a shared machine. A run still costs 10 to 20 CPU minutes, because the
schedule holds 22 controller cycles (about 228 ns at 800 MHz) at a step of T/50.

Both ss and ff read late one code earlier in trial mode than in run mode, inside the ±2 codes of
the row, and the threshold's line delay is within 1 ps of 1256.5 ps at all three corners.
