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

Every figure below comes from the schematic (no block is drawn yet), from a run of
`signoff sim signoff/bhitti_line.toml BENCH --corner CORNER` (the bench is named in the table),
except where the model is named. Limits are the specification's. The whole list of what is not met
or not built yet is `signoff/pending`.

| Row | Figure | Limit | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Bench, source |
|---|---|---|---|---|---|---|
| coarse_range_low | `line.delay_min_ps` | at most 1125 ps | 1072.9 | 813.9 | 635.1 | `line`, schematic |
| coarse_range_high | `line.delay_max_ps` | at least 1650 ps | 9335.3 | 7011.9 | 5284.3 | `line`, schematic |
| fine_step | `line.fine_step_max_ps` | at most 12 ps | 35.5, open | 53.2, open | 51.0, open | `line`, schematic; time-step error of the bench, see pending |
| fine_monotonic | `line.fine_step_min_ps` | at least 0 | -15.4, open | -34.7, open | -49.7, open | `line`, schematic; as above |
| fine_range | `line.fine_range_coarse_steps` | at least 1.25 | 1.253 | 1.547 | 1.784 | `line`, schematic |
| lock_typical, lock_corners | `loop.locked` | 1 | 1 at 667 and 800 MHz | 1 at 667 and 800 MHz | open, see pending | `loop`, schematic, controller RTL in `d_cosim` |
| quarter_error | `loop.quarter_error_ps` | within 20 ps | +2.57 (667), +3.48 (800) | +2.65 (667), -5.48 (800) | open | `loop`, schematic |
| power | `loop.power_mw` | at most 8 mW at 800 MHz, tt | 3.263 | 4.161 | | `loop`, schematic |
| supply_jitter | `supply.jitter_pp_ps` | at most 25 ps (stretch 12) | 13.88 | 11.46 | 9.48 | `supply`, ISF lookup from schematic sensitivities |
| ripple_jitter | `supply.ripple_pp_ps` | at most 25 ps | 14.17 | 11.33 | 9.47 | `supply`, schematic ripple transients |
| ripple_agreement | `supply.isf_error_pct` | at most 20% | 2.1 | 3.45 | 8.5 | `supply`, schematic |
| isf_scaling | `supply.scaling_error_pct` | at most 20% | 5.8 | 4.03 | 3.8 | `supply`, schematic |
| isf_superposition | `supply.superposition_error_pct` | at most 20% | 1.5 | 4.22 | 5.3 | `supply`, schematic |
| lock_time | `model.lock_cycles` | at most 800 cycles | 324 / 321 | 324 / 321 | 324 / 321 | `model`, model fitted to schematic block runs (667 / 800 MHz) |
| relock_time | `model.relock_cycles` | at most 400 cycles | 319 / 319 | 319 / 319 | 199 / 295 | `model`, as above |
| area (stretch) | `model.area_estimate_um2` | reported | | 7703 | | `model`, estimate from device areas |
| logic_bench, logic_scenarios, logic_reset | `logic.*` | 0, at least 6, 0 | | 0, 7, 0 | | `logic`, model with tt parameters measured in the run, Icarus reset test |
| flow_setup, flow_hold, flow_route | `flow.*` | at least 0 ns, at least 0 ns, 0 | | +0.173 ns, +0.128 ns, 0 | | `flow`, routed sky130hd layout at its ss and ff Liberty corners with a 5% derate |
| trial_offset (own row) | `trial.trial_offset_codes` | within 2 codes | | -1 | | `trial`, schematic, 800 MHz |
| random_jitter | `noise.rj_rms_ps` | at most 2 ps (estimate) | | not built | | the noise bench is still to be built |
| quarter_mismatch | `quarter.error_ps` | within 30 ps (3 sigma) | | not built | | the quarter bench is still to be built |
| model_agreement | `agreement.settle_error_pct` | at most 20% | | not built | | the agreement bench is still to be built |

The supply ISF shows that the first segment dominates the supply sensitivity of the quarter-tap
edge. In the first-cut supply run at tt (schematic, with an earlier revision of `coarse_cell` and
`line_gate`, per-stage table of `benches/supply.py`), the first segment gave about -359 ps/V of the
path's -289 ps/V, the line gate +59 ps/V, and the two tap buffers +32 and -47 ps/V, which partly
cancel. The segment's output stage carries only about -14 ps/V of the segment's share, so neither
the tap buffers nor the output stage were upsized for supply noise, and the two tap buffers were
kept identical and on the line's supply branch so that their terms cancel. The per-stage table has
not been rerun on the present cells (`doc/supply.md`). On the present cells the together ISF has
its negative lobe, the larger one, across the first segment's transition. Random jitter is not
estimated yet.

CPU time of each bench a run (one ngspice thread, on a shared machine):

| Bench | CPU time |
|---|---|
| `line` | 1360 s (ss), 1515 s (tt), about 2900 s (ff) |
| `supply` | 862 s (ss), 911 s (tt), 873 s (ff) |
| `loop` | 1306 s (tt, 667 MHz), 1184 s (tt, 800 MHz), 971 s (ss, 667 MHz), 1129 s (ss, 800 MHz), about 1606 s (ff, 667 MHz), 1.9 to 3.4 s a simulated ns |
| `trial` | 1209 s (tt) |
| `model` | 174 to 213 s of block simulation a run, three runs a corner |
| `logic` | 194 s |
| `flow` | 984 s on 4 cores (468 s wall) |
| `pd`, `div8`, `rx`, `tap_buffer`, `step_flop` | 167 to 204 s, 28 to 34 s a frequency, 3 s, 16 to 21 s, 9 to 14 s at the three corners (schematic, commits 3a59d58 and 4618f74, ngspice's own `run cost` line, `--out build/runs/ci-post-BENCH-CORNER`), peaks of 420, 135, 92, 166 and 125 MB |

![Lock transient at 800 MHz](doc/lock_tt_800.png)

## Running it

On a fresh machine of the project's kind (the EDA tools, the SKY130 PDK under `$PDK_ROOT` and the
`signoff` command are on it), from the project root:

| Command | What it does |
|---|---|
| `make lock-typical` | Installs the python packages, compiles the controller, runs the closed loop on transistors at tt_027C_1v80 at 667 and 800 MHz, and prints the table of its figures |
| `make test` | The tests: pytest for every measurement script, the controller's Icarus reset and directed tests with a latch check, and the loop model's scenarios in Verilator |

Other verbs: `make line`, `make supply`, `make loop` (one bench at `CORNER`, default
tt_027C_1v80), `make signoff` (the whole sign-off). CI runs `.ci/run`.

Debian refuses `pip install` into the system python3, so `make setup` builds a venv in
`build/venv` with pytest, numpy and matplotlib, and every verb puts its `bin` first on PATH. The
benches that signoff starts as `python3 benches/...` therefore run in the venv too. `.ci/run` and
`make signoff` take the number of runs at once from the cores and the available memory, allowing
4 GB a run (`.ci/jobs`), because a line or loop deck holds up to 3.3 GB while ngspice expands it.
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
| 2 | CONFIG | 6:0 | fine_offset | RW | 27 | Fine code during the coarse search |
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
4 override, 5 verify (the two bracketing trials after an override release) and 6 idle.

The status handshake only advances while `clk_div` runs, so it serves as the heartbeat of the
reference. A status round trip takes under 8 `cfg_clk` cycles at 100 MHz, and a stop of the
reference longer than 6.4 us is latched at every `cfg_clk` rate in the range. When the reference
comes back, the latched loss reaches `clk_div` and lock falls within three controller cycles.
The loss is counted if the loop was locked, and acquisition starts again, or with hold set
tracking starts over on the same code. Either way lock returns only after two reversals of the
vote.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. It judges
what the project has built against the locked limits in `signoff/bhitti_line.limits.toml`, which
`signoff/bhitti_line.toml` includes, and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with
its reason.

The last whole sign-off from a clean clone (`bash .ci/run`, eight runs at once) took 62 minutes
and 327 CPU minutes and ended SIGNOFF OPEN, with 29 of 36 specification items passed and the
planted logic fault caught. Its two ss loop runs were killed for memory
(`doc/notes/signoff-memory.md`), so the sign-off now takes the number of runs at once from the
memory found, which has not been timed yet.

## Documents

| File | Contents |
|---|---|
| `doc/line.md` | Delay line: coarse cell, fine bank, tap-node loads, line bench figures |
| `doc/supply.md` | Supply ISF method, Fourier table, which stage dominates |
| `doc/loop.md` | Closed loop on transistors with the controller through `d_cosim` |
| `doc/trial.md` | Trial threshold against the free-running threshold |
| `doc/model.md` | Loop model, its equations and scenarios |
| `doc/flow.md` | Controller through the stock OpenROAD flow |
| `doc/design_review.rst` | Findings of the design reviews and what covers each |
| `doc/notes/` | Design failures met on the way, each with its cause and fix |
