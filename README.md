# Bhitti-Line

Bhitti-Line is a digital delay-locked loop for the read-capture path of a DDR3-1333/1600 PHY on
SKY130 (1.8 V ±5%, -40 to 125 °C). It takes the 667 to 800 MHz interface clock and delivers a copy
delayed by a quarter period (312 to 375 ps), the strobe shift that centres capture in the data eye.
A master line of four matched segments is locked to one period, so the first segment's output is
the quarter tap. The hard problem is supply noise, and the line and its buffers are designed
against their supply impulse sensitivity function rather than a DC delay-versus-VDD slope.

The analog blocks are hand-written SPICE on the kit's devices (`spice/`), and the controller is
synthesisable SystemVerilog (`rtl/`). A real-number SystemVerilog model wraps the real controller
for lock, relock and the cases that a transistor run cannot reach (`model/`).

```
 clk_in -Rs-[rx]- ref -+-[line_gate]- L0 -[seg]- L1 -[seg]- L2 -[seg]- L3 -[seg]- L4 --+
 (50 ohm source)       |      ^ step A      |          |                               |
                       |               [tap_buffer] [tap_buffer]                       |
                       |                clk_ref_out  clk_q_out                         |
                       +-[gate copy]- P0 (loaded as L0) ------------> pd clk           |
                       |      ^ step B, sample                         pd d <----------+
                       +-[div8]- clk_div (83-100 MHz) -> bhitti_ctrl
                            launch, sample strobes       coarse code (15), fine code (127)
```

Every tap node (L0 to L4 and the copy's output P0) has the same output stage and the same load:
one segment input, one tap-buffer input, one detector d input and one detector clk input (dummies
where unused), and a bank of 127 fine units on the shared fine code. The detector is clocked from
the gate copy, so the gate's delay drops out of the lock condition.

## Results

Every figure below comes from the schematic (no block is drawn yet), except where the model is
named. Unless the last column names another run, a figure comes from the clean-clone `.ci/run` of
commit e3fcc83 on an 8-core machine at eight runs at once, with nothing else running. Every figure
of the table below but the power and the ff `quarter_error` equals the one that the CI of 28883d1
gave. Limits are the
specification's. The whole list of what is not met or not built yet is `signoff/pending`.

| Row | Figure | Limit | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Run, source |
|---|---|---|---|---|---|---|
| coarse_range_low | `line.delay_min_ps` | at most 1125 ps | 948.9 | 723.2 | 555.8 | whole line at coarse 0, fine 0 (`doc/line.md`) |
| coarse_range_high | `line.delay_max_ps` | at least 1650 ps | 8206.3 | 6185.1 | 4974.2 | least delay plus four times segment 1's coarse steps |
| fine_range, fine_step, fine_monotonic, line_pulse_width, coarse_element_match | `line.*` | at least 1.25; at most 12 ps; at least 0; at least 40%; within 10% | 1.454, 6.95, 2.59, 47.01%, 8.50% | 1.567, 5.94, 2.65, 48.69%, 6.86% | 1.498, 4.72, 1.99, 48.85%, 6.63% | decks with the static code wires joined by class; P0 passes one pulse in eight, as in the core |
| lock_typical, lock_corners | `loop.locked` | 1 | 1 at 667 and 800 MHz | 1 at 667 and 800 MHz | 1 at 667 and 800 MHz | two-run form: the model fitted and settled, then 13 cycles on the reduced core from two codes below its lock, the correction judged against the transistors' own phase (`doc/loop.md`) |
| quarter_error | `loop.quarter_error_ps` | within 20 ps | -4.85 (667), -3.47 (800) | -3.74 (667), -2.51 (800) | +0.53 (667), +1.58 (800) | the 13 transistor cycles, 5 ps step, trtol 1, reltol 1e-4, no bypass |
| quarter_fall (own row) | `loop.quarter_fall_error_ps` | within 20 ps | -7.17 (667), -5.91 (800) | -1.47 (667), -3.29 (800) | -2.82 (667), -5.54 (800) | as above |
| power | `loop.power_mw` | at most 8 mW at 800 MHz, tt | 5.15 (5.31 at 667 MHz) | 5.09 (5.60 at 667 MHz), controller not counted | 5.31 (6.28 at 667 MHz) | as above, over eight reference periods from one period after the first L4 edge; the row is judged at tt only |
| quarter_mismatch | `quarter.error_ps` | within 30 ps (3 sigma) | | -27.09 / +19.00 at 800 MHz; -33.12 / +21.87 at 667 MHz (open) | | 20 samples a frequency on the 12-code reduced deck; the tap buffers' input nfet carries nearly all of the spread (`doc/quarter.md`) |
| fine_bank, segment_fall_rise (own rows) | `fine_bank.*_step_min_ps`, `fine_bank.rise_fall_mismatch_pct`, `segment_lock.fall_less_rise_lock_worst_ps` | at least 0, within 15%, within 5 ps | 0.978 / 0.712, -1.49%, -3.86 | 0.832 / 0.661, -4.84%, +4.59 | 0.679 / 0.526, -6.12%, -5.38 (open) | one segment where it sits, both ends of the fine range at the lock coarse codes (`doc/line.md`) |
| supply rows | `supply.jitter_pp_ps`, `supply.ripple_pp_ps`, `supply.isf_error_pct` | at most 25 ps, 25 ps, 20% | 12.89, 12.97, 2.76% | 12.71, 12.75, 4.15% | 8.58, 8.77, 9.00% | 800 MHz at the loop's lock codes, code drivers on the stages' supply; the 12 ps stretch row is missed at ss and tt |
| lock_time, relock_time | `model.lock_cycles`, `model.relock_cycles` | at most 800, at most 400 | 446 / 319 | 558 / 319 | 558 / 343 | model fitted to block runs in the same bench, worst of 667 and 800 MHz (`doc/model.md`) |
| scenario_failures (own row) | `model.scenario_failures` | 0 | 0 | 0 | 0 | model, both frequencies |
| carry_jump (own row) | `model.carry_jump_ps` | at most 20 ps | 9.08 | 2.03 | 10.0 | model, drift across -40 to 125 C with a carry up and down, worst of 667 and 800 MHz |
| logic_bench, logic_scenarios, logic_reset | `logic.*` | 0, at least 6, 0 | | 0, 9, 0 | | Verilator bench around the model, Icarus reset test and the synthesised netlist |
| flow_setup, flow_hold, flow_route | `flow.*` | at least 0 ns, at least 0 ns, 0 | | +0.082 ns, +0.100 ns, 0 | | routed sky130hd layout at its ss and ff Liberty corners with a 5% derate |
| trial_offset (own row) | `trial.trial_offset_codes` | within 2 codes | -1 | 0 | -1 | 800 MHz on the reduced core, windows (0, 51 to 57), (1, 31 to 37) and (2, 15 to 21) (`doc/trial.md`) |
| pd_offset (own row) | `pd.offset_ps` | within 12 ps | -2.29 | -2.48 | -0.50 | |
| random_jitter | `noise.rj_rms_ps` | at most 2 ps (estimate) | | not built | | |
| model_agreement | `agreement.settle_error_pct` | at most 20% at 800 MHz | no figure (not settled in the deck) | 14.29 (model 144 cycles, transistors 168) | no figure (operating point by gmin stepping) | preset four fine codes above the model's lock, released into tracking, on the reduced core at the loop's settle numerics (`doc/agreement.md`, `doc/notes/agreement-ss-ff-first-runs.md`) |

The model's lock code sits within one code of the schematic's at ss and tt and four to five codes
high at ff (`model_line_offset` in `signoff/pending`). At ff the loop's transistor run therefore
starts within a code or two of the transistors' lock (L4 1.9 ps ahead of P0 at 667 MHz and 2.6 ps
behind it at 800 MHz). Both lie inside the detector's 12 ps band, where either decision is allowed,
so at ff `locked` shows the count and a held one-code move but not the sign of the correction
(`loop_sign_ff` in `signoff/pending`).

The fine unit is a transmission gate onto a pmos capacitor, with one unit in five on the tap
stage's inner node. With the entry cell and the tapered cells 1 and 2, one segment where it sits
in the line has rising and falling fine increments within 6.2% of their mean at every corner
(`fine_bank_mismatch`, CI of f159fa9; DR-35, `doc/notes/segment-edge-balance.md`).

The supply ISF shows that the first segment dominates the supply sensitivity of the quarter-tap
edge (`doc/supply.md`). Random jitter is not estimated yet.

CPU time and peak memory of each bench a run, from the cost table of the same clean-clone run
(one ngspice thread a run, eight runs at once). That CI took 4118 s in all and 369.7 CPU minutes,
inside its 75-minute aim. The CI of 28883d1, whose decks were the same but for the loop's three
more cycles, took 5375 s and 529.7 CPU minutes, so one run inside the aim does not yet show that
every run is (`doc/notes/ci-time.md`, `ci_time` in `signoff/pending`).

| Bench | CPU time, peak memory |
|---|---|
| `agreement` | 1817, 1674 and 2408 s at ss, tt and ff (model fit, then 336 reference cycles on the reduced core), 2.68 GB |
| `line` | 441, 574 and 756 s at ss, tt and ff (the whole line, then segment 1), 0.97 GB |
| `loop` | 412 to 560 s a run, six runs (model fit and settle, then 13 transistor cycles on the reduced core), 1.54 GB |
| `quarter` | 2980 s for the 40 samples, 0.99 GB |
| `trial` | 486, 528 and 803 s at ss, tt and ff, 1.53 GB |
| `supply` | 1243 s for three corners, 0.39 GB |
| `segment_lock` | 269, 348 and 523 s at ss, tt and ff, 0.47 GB |
| `model` | 199 to 250 s a run, 0.58 GB |
| `logic` | 241 s, 0.58 GB |
| `flow` | 1849 s on four cores, 0.99 GB |
| `fine_bank` | 147, 155 and 238 s at ss, tt and ff, 0.46 GB |
| `pd`, `div8` | 99 to 126 s; 29 to 37 s a frequency, 0.47 and 0.16 GB |
| `rx`, `step_flop` | under 6 s, 0.12 and 0.15 GB |

`benches/run_cost.py` prints the table of every run of a whole sign-off, and CI's log holds it.

![The 13 reference cycles on transistors at tt, 800 MHz](doc/loop_start_tt_800.png)

## Running it

On a fresh machine of the project's kind (the EDA tools, the SKY130 PDK under `$PDK_ROOT` and the
`signoff` command are on it), from the project root:

| Command | What it does |
|---|---|
| `make lock-typical` | Installs the python packages, compiles the controller, runs the loop bench's two-run form at tt_027C_1v80 at 667 and 800 MHz side by side (the model fitted and settled, then 13 reference cycles on transistors from that lock), and prints the table of its figures with the loop rows that are still open; 474 and 478 CPU s in the clean-clone CI of e3fcc83, so about 8 minutes of runs side by side (679 and 743 CPU s with ten cycles in the slower CI of 28883d1); the whole command, with the venv's install, has not been timed in a fresh clone against the 10 minutes it aims at |
| `make test` | The tests: pytest for every measurement script, and the controller's Icarus reset and directed tests with a latch check and the reset test on the synthesised netlist |

Other verbs: `make line`, `make supply`, `make loop` (one bench at `CORNER`, default
tt_027C_1v80), `make loop-settle` (the whole settle on transistors from a preset at `CORNER` and
`FREF`, 35 to 60 CPU minutes, outside CI), `make quarter` (the 20 mismatch samples of `quarter_mismatch` at both frequencies, as in CI, `doc/quarter.md`), `make quarter-shares` (the same samples at 667 MHz with mismatch on one group of devices at a time, outside CI), `make agreement` (the model against a transistor settle from the same preset at `CORNER`, 800 MHz, as in CI, `doc/agreement.md`), `make line-sweep` (every fine code under the 800 MHz clock in four decks, 1.9 to 3.5 CPU hours a
corner in the runs of `doc/line.md`), `make segment-budget` (one segment's least delay stage by stage at ss_125C_1v71, with
and without the banks' units and tap-node wire, `doc/line.md`), `make crossings` (the block benches at the crossing corners of `benches/crossings.toml`, `doc/crossings.md`), `make test-model` (the loop
model's scenarios in Verilator through the `logic` bench, which the sign-off also runs),
`make signoff` (the whole sign-off). CI runs `.ci/run`.

Debian refuses `pip install` into the system python3, so `make setup` builds a venv in
`build/venv` with pytest, numpy and matplotlib, and every verb puts its `bin` first on PATH. The
benches that signoff starts as `python3 benches/...` therefore run in the venv too. `.ci/run` and
`make signoff` take the number of runs at once from the cores and the available memory, allowing
2.5 GB a run (`.ci/jobs`), because the agreement deck peaks at 2.4 GB, the loop and trial decks on
the reduced core at 1.5 GB and every other run under 1 GB.
After the sign-off, `python3 benches/run_cost.py build/signoff/bhitti_line` prints the CPU time
and peak memory of every run from its logs, or says that a run left none. A deck reports its own
ngspice process with the line `shell python3 $ROOT/benches/run_cost.py --probe` at the end of its
control block. A command bench can print `run_cost.own_cost()` as its last line, which covers
the ngspice runs it waited for, or a `/usr/bin/time -v` block.

## Registers

The host reaches the controller through `cfg_addr` (3 bits) and 16-bit data on its own clock
`cfg_clk`, which may run from 10 to 100 MHz. A write to CTRL, OVERRIDE or CONFIG travels to the
`clk_div` side as one bundle and takes effect a few controller cycles later. The host must keep
`cfg_clk` running until the controller has taken the write, for instance until STATUS.state has
changed (`doc/notes/host_write_launch.md`). After a reset of either clock domain the register
block sends every field again, so the controller always runs with what the host reads back.
Bits not listed read 0 and are ignored on write.

| Address | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 1 | Low parks the controller in idle with the codes held |
| | | 1 | restart | W | 0 | A 1 starts acquisition again (reads 0) |
| | | 2 | override_en | RW | 0 | The line takes the OVERRIDE code, the coarse code one element a controller cycle |
| | | 3 | hold | RW | 0 | An override release or a lost reference resumes tracking on the code in force, without trials |
| 1 | OVERRIDE | 3:0 | coarse | RW | 0 | Coarse code under override |
| | | 10:4 | fine | RW | 0 | Fine code under override |
| 2 | CONFIG | 6:0 | fine_offset | RW | 22 | Fine code during the coarse search |
| | | 11:8 | vote_gear_max | RW | 8 | Largest tracking step in fine codes (0 acts as 1) |
| 3 | STATUS | 0 | lock | R | 0 | Lock, read as 0 from the moment a lost reference is latched |
| | | 1 | out_of_range | R | 0 | Set after four votes past a code end, cleared by a vote back inside or when tracking ends |
| | | 9:2 | loss_count | R, write clears | 0 | Losses of lock (four votes one way, or a lost reference while locked), saturating at 255 |
| | | 12:10 | state | R | 0 | Sequencer state, coded as below |
| | | 13 | ref_alive | R | 1 | 0 once 64 cfg_clk cycles pass without a status handshake, which is 0.64 to 6.4 us for cfg_clk at 100 to 10 MHz |
| 4 | CODE | 3:0 | coarse | R | 0 | Coarse code in force |
| | | 10:4 | fine | R | 0 | Fine code in force |

STATUS and CODE are copies taken on the `clk_div` side, so a read can be up to about eight
`cfg_clk` cycles old. The states are 0 reset, 1 coarse search, 2 fine search, 3 tracking,
4 override, 5 verify (the two bracketing trials after an override release), 6 idle and 7 count
search (the second fine search at the neighbouring coarse code that measures the element's carry
count).

The status handshake only advances while `clk_div` runs, so it serves as the heartbeat of the
reference. A status round trip takes under 8 `cfg_clk` cycles at 100 MHz, and a stop of the
reference longer than 6.4 us is latched at every `cfg_clk` rate in the range. Each silence is
sent to `clk_div` as its own toggle event, so a second stop soon after the first is counted too,
and the `lock` port is held low while a loss is latched, as STATUS.lock is. When the reference
comes back, the latched loss reaches `clk_div` and the loop's lock falls within three controller
cycles.
The loss is counted if the loop was locked, and acquisition starts again, or with hold set
tracking starts over on the same code. Either way lock returns only after two reversals of the
vote.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. It judges
what the project has built against the locked limits in `signoff/bhitti_line.limits.toml`, which
`signoff/bhitti_line.toml` includes, and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with
its reason.

The sign-off takes the number of runs at once from the cores and the memory found
(`.ci/jobs`), and prints the CPU time and peak memory of every run after it.

## Documents

| File | Contents |
|---|---|
| `doc/line.md` | Delay line: coarse cell, fine bank, tap-node loads, line bench figures |
| `doc/supply.md` | Supply ISF method, Fourier table, which stage dominates |
| `doc/loop.md` | Closed loop on transistors with the controller through `d_cosim` |
| `doc/trial.md` | Trial threshold against the free-running threshold |
| `doc/model.md` | Loop model, its equations and scenarios |
| `doc/quarter.md` | Quarter bench: the reduced deck, the lock code from the detector's flip, figures with and without mismatch |
| `doc/agreement.md` | Model against transistors on the settle from a common preset |
| `doc/flow.md` | Controller through the stock OpenROAD flow |
| `doc/crossings.md` | Block benches at the corners between the sign-off corners |
| `doc/design_review.rst` | Findings of the design reviews and what covers each |
| `doc/notes/` | Design failures met on the way, each with its cause and fix |
