# Loop model

The loop model is the analog core of Bhitti-Line written as real-number SystemVerilog and closed
around the real controller, `rtl/bhitti_ctrl.sv`. Verilator builds it with `--timing`, so every
clock and data edge travels through the model as its own event with its own delay. A trial step
that needs more than one period to cross the line therefore reaches the detector late and reads
"long", as it does on silicon. Nothing in the model is a clocked approximation of the line.

We use it for what the transistor benches can't reach in a sensible run time: lock from reset,
relock after a frequency step, override release, slow drift through a coarse carry, a stopped
reference, and references outside the line's range. Its parameters are never stored in the tree.
Every run that uses the model first measures them on the blocks at its own corner.

## What is modelled

| Block | File under `model/` | Behaviour |
|---|---|---|
| Segment | `segment_model.sv` | Transport delay with its own rising and falling equation, taken from the codes when the edge enters. Coarse elements 0 to 2 have their own measured steps (below). A pulse that the segment would make narrower than half of its least delay is lost |
| Line gate and its copy | `line_gate_model.sv` | `out = ref & run | step & trial`, then `gate_ps` for a rising and `gate_fall_ps` for a falling edge. `run` and `trial` pass latches that are open only while ref is low. The copy gets `run = sample & gate_run`, as through the kit's and2 |
| Step flops A and B | `step_flop_model.sv` | Rising-edge flop with asynchronous active-low reset, clock to output `flop_a_ps` and `flop_b_ps` |
| `div8` | `div8_model.sv` | `clk_div` rises on reference edge 0 and is high for edges 0 to 3. `launch` is high from the falling edge after edge 1 to the falling edge after edge 2, and `sample` one cycle later. The outputs lag by `div_clk_ps`, `div_launch_ps` and `div_sample_ps` |
| Detector | `pd_model.sv` | Reads L4 at the P0 rising edge with an offset and an aperture, answers on `early` after `pd_ps` (the early path) and holds until the next P0 edge |
| Code drivers | `dll_core_model.sv` | Every controller output reaches the line `code_ps` after the `clk_div` edge |

The coarse and fine codes reach every segment together, `code_ps` after the `clk_div` edge, as
they do in the core, whose coarse controls are not retimed (`doc/notes/coarse-latch-cost.md`).
An edge takes the codes in force when it enters a segment.

`edge_delay.sv` holds the delay itself. Each edge is queued with the time it is due and the delay
it was given, and one process releases the queue in order, so several edges can be in flight in
one segment. When an edge would leave less than a minimum width after the edge ahead of it, the
pulse between them is eaten: a queued pulse is removed whole, and one whose first edge has
already left becomes a runt. Either way the block counts it and prints an `ERROR` line, so the
case fails. That is how the model shows a clock pulse that the fine bank has squeezed to nothing
(DR-10, DR-21).

## Equations

A segment at coarse code c (0 to 15) and fine code f (0 to 127) delays a rising edge by

    D_rise = k * (t0 + C(c) + g(c) * F(f))
    C(c) = e0 + e1 + ... + e(c-1)
    F(f) = f * tf                                    for f up to 32
    F(f) = 32 * tf + (f - 32) * tf * (1 + b)         above 32
    g(c) = 1 at coarse 0, fine_gain from coarse 1 up

and a falling edge by the same equations with `t0_fall`, `e0_fall` to `e2_fall`, `tf_fall`,
`b_fall` and `fine_gain_fall`.

The fine gain is there because a fine code costs about 4% more delay from coarse 1 up than at
coarse 0, at every corner. At coarse 0 the tap edge that the bank slows enters the entry cell's
turn NAND, and from coarse 1 its forward NAND. The lock codes sit at coarse 1 at tt and coarse 2
at ff, so a fit of F at coarse 0 alone put the model's lock two codes above the schematic's at tt
(`doc/notes/model-lock-offset.md`).

The fine delay F is two straight pieces that meet at fine 32, and it stays monotonic for any b
above -1. We chose the knee because the falling step of the final fine unit saturates: at tt it
is 1.64 ps a code up to fine 32 and 0.60 ps from 32 to 64, which no single bow could follow. The
drift factor k is 1 except in the drift cases, where it stands for a slow supply or temperature
change.

The steps e0, e1 and e2 of elements 0 to 2 are measured one by one (`element0_ps` to
`element2_ps`), and elements 3 to 14 share the rest of the 15 steps, (15 tc - e0 - e1 - e2) / 12,
so C(15) is 15 tc. Elements 0 to 2 hold the lock codes at every corner from 667 to 800 MHz and the
carries of the drift cases. The elements differ by up to 9% from their mean on the line
(`element_step_spread_pct`, `doc/line.md`), which a mean step would hide in a carry.

A high pulse of width W leaves a segment with width W + D_fall - D_rise. We take a pulse narrower
than half of the smaller of t0 and t0_fall as lost, because the two NANDs and the output stage
cannot swing in less. That threshold is the model's own rule, not a measured figure.

The detector compares the time of P0's rising edge, t_P, with the level of L4 at t_P - offset. It
answers `early = 1` when L4 is already high there. When L4 moved within half an aperture of that
point, it answers with a bit from a seeded xorshift generator instead. In run mode P0 and L4 both
come from ref through the same gate delay, so the loop settles where 4 D_rise = T - offset, which
puts the quarter tap offset / 4 off T/4, plus the dither of the fine code. In a trial the step
reaches L0 through flop A and P0 through flop B one period later, so a trial reads short exactly
when 4 D_rise < T + flop_b - flop_a - offset.

The quarter error is measured on every rising edge at L1 in run mode, as the delay that edge took
through the first segment minus T/4.

## Model bench

`benches/model.py` is the command bench `model`. At each corner and reference frequency it
simulates the blocks through the netlist that signoff hands it, fits the parameters, writes them
to `parameters.txt` in its run folder, and runs every model case of that corner and frequency on
them. The area row runs without a reference frequency, and that run only sums the area.

| Deck | Circuit | Parameters |
|---|---|---|
| `benches/model_line.sp`, two runs | The line gate and the first segment of `spice/segment.spice`, L0 and L1 each loaded as in the line (own fine bank, tap buffer with its capture flops lumped, detector dummy, next segment input), every code wire through a `code_driver` with 10 fF of wire, f0 and c0 from kit `dfxtp_1` flops on `clk_div`. Fine wires are joined and the coarse chain is cut as described below | t0, tc, tf, bow and fine_gain of each edge, the element steps, gate_ps, gate_fall_ps, code_ps |
| `benches/model_flop.sp` | Receiver, `div8`, step flops A and B (B with the dummy flop input that `dll_core` gives it), line gate and copy as their loads | div_clk_ps, div_launch_ps, div_sample_ps, flop_a_ps, flop_b_ps |
| `benches/model_pd.sp`, two runs | Detector and its cross dummy, both inputs driven through the tap-node stage | pd_ps, pd_offset_ps, pd_aperture_ps |

The first line deck holds the codes (coarse, fine) = (0, 0), (1, 0), (2, 0), (3, 0), (0, 32),
(1, 32) and (0, 64) in turn, and the second holds (15, 0) alone. In the fitting slots the
reference runs for three periods at the frequency of the run, so both edges are timed in steady
running, and the first pulse of each burst is not timed. The element slots at coarse 1 to 3 run
two periods and time the second pulse. D is the delay from L0 to L1, and each edge's parameters
follow from its eight delays:

    t0 = D(0, 0)        tc = (D(15, 0) - D(0, 0)) / 15
    tf = (D(0, 32) - D(0, 0)) / 32        b = (D(0, 64) - D(0, 32)) / (32 tf) - 1
    ek = D(k + 1, 0) - D(k, 0)            for k = 0, 1, 2
    fine_gain = (D(1, 32) - D(1, 0)) / (D(0, 32) - D(0, 0))

The coarse slots come first, so the fine code only rises inside a deck, as in a transistor run
that starts from its operating point. The bench prints the length of both decks together
(`segment_deck_ns`, 49.15 ns at 800 MHz and 54.38 ns at 667 MHz) and each measured step in fine codes of the lower unit
(`element0_codes` to `element2_codes`). A step that is not positive, coarse 15 not above coarse
3, or a fine delay at fine 32 that is not positive at coarse 0 or 1 stops the bench.

Two cuts keep the line decks small, and neither changes the circuit at zero mismatch. Every fine
wire except f0 is joined with the other wires that take the same levels in every slot of its deck
and reach the same side of the bank (tap node or inner node). A joined wire has one source, one
`code_driver` and one unit in each bank, all written as kit devices with `m` and `mult` set to the
count, and 10 fF of wire a member. In the first deck that leaves six joined wires. The pulse
never turns past cell 3 there, so the deck draws the coarse chain up to cell 4 with cell 4's
return input tied high, as the chain's end cell holds it, and drives only c0 to c4. Coarse 15
needs the whole chain and runs in a deck of its own.

The fine codes stop at 64 because at fine 127 and 800 MHz the tap node no longer swings fully
(`doc/notes/model-fine-end-swing.md`), and the equation carries the fit up to 127.

The four segments of the line are identical and each tap node carries the same load, so one
segment stands for all four. gate_ps and
gate_fall_ps are the delays from ref to L0 at fine 64. code_ps is the slowest of three wire edges
(c0 rising, c0 falling, f0 rising), each timed from `clk_div` at the flop's clock pin to the wire
at the line. The deck also prints the narrowest high and low time at L1 over every slot
(`l1_high_min_ps`, `l1_low_min_ps`).

The detector is clocked every second reference cycle while L4 runs freely. Four wide skews
(+300, -300, +300 and -300 ps) flip its latch and time the early path, and pd_ps is the slowest of
those flips. Near its threshold the detector keeps its last answer over a few picoseconds, so the
skew is swept upwards from a late answer and then downwards from an early one. The first run does
both sweeps from -250 to +250 ps in 10 ps steps, which finds even a badly offset detector. The
second run repeats them in 0.5 ps steps across each of the two coarse thresholds, each sweep
started by a wide skew of the opposite sense. Skew is the P0 edge minus the L4 edge at the
detector pins. The offset is the midpoint between the largest skew read late and the smallest
read early over both fine sweeps, and the aperture is their spread plus one step, so it covers
every skew whose answer depended on the direction. A positive offset means that L4 must lead P0
by that much.

A failed simulation, a missing or extra edge in a slot (a pulse lost in the segment), a divider
that does not divide by 8, a fit outside the model's range (tc or tf not positive, or a bow of
-1 or less), a detector that misreads a wide skew, or a fine sweep that does not flip in
either direction stops the bench with exit code 1 before any model figure is printed.

### Cases and figures

The harness then runs every case of the corner at the run's frequency (`run_logic.corner_cases`).
References inside the band go with the nearer run (700 and 733 MHz with 667, 767 MHz with 800),
and those outside it with the 800 MHz run. At every corner that is a lock from reset at 667, 700,
733, 767 and 800 MHz, the sixteen relock cases of scenario 5 (both ends of the lock window, period
steps of +5% and -5%, four seeds each), a drift case at each run's frequency, and the other
scenarios that list the corner. The lock cases inside the band check the gate's select latches
(DR-39), with the same checks as at 667 and 800 MHz. The ss range case runs at 1080 MHz (926 ps),
just outside the present line, whose least delay at ss is 960.2 ps (`doc/line.md`). The logic bench runs the tt cases once more with its own tt measurement.

| Figure | Meaning | Row |
|---|---|---|
| lock_cycles | Worst lock from reset over the lock and relock cases (the relock cases lock from reset first) | lock_time, at most 800 |
| relock_cycles | Worst relock over the sixteen relock cases | relock_time, at most 400 |
| scenario_failures | Failed checks over every case of the run that is not a listed miss, plus one for each listed miss that passes | scenario_failures, 0 (a row of the project's own) |
| carry_jump_ps | Largest jump of the quarter tap's delay through a coarse carry in the run's drift case | carry_jump, at most 20 ps (a row of the project's own) |
| listed_misses | Listed cases that failed as expected | |
| cases_run | Cases of the run | |
| area_estimate_um2 | Estimated active area of `dll_core`, from the run without a reference frequency | area (reported) |
| measurement_cpu_s | ngspice CPU time of the four decks | |

A lock or relock case that ends without its figure stops the bench with exit code 1. The area
figure is an estimate from the schematic: the sum of W times L over every transistor in
`dll_core` (through `line`, `segment`, `fine_bank`, the leaf cells of the netlist and the kit's
`sky130_fd_sc_hd__and2_1`), times a layout factor of 15, the ratio of cell area to gate area of
the kit's `sky130_fd_sc_hd__inv_1` (3.75 um2 for 0.25 um2).

Every case checks each trial against the trial equation above (a trial outside the aperture must
read as the line says), that the detector is clocked at most once per controller cycle, that both
codes stay thermometer codes, that tracking moves the coarse code by at most one element, and that
no segment lost a pulse. While a case holds lock, the quarter error must stay inside the lock
band, |offset| / 4 + aperture / 4 + two fine units + 0.5 ps, and the lock cases also hold it to the
specification's 20 ps. `lock` high with a quarter error beyond 20 ps is a false lock in the
override and drift cases. The case of scenario 3 also checks that every trial with the line
between the trial threshold (plus the detector's aperture) and 2T reads long, so the search has
no harmonic (`doc/notes/model-double-band-check.md`). Relock time runs from the frequency step to the start of the final
stretch in which `lock` is high and the quarter error stays inside the lock band, and a relock
case fails when the step takes a coarse carry (DR-5).

### Planted fault

`tests/faults/pd_slow_tail.patch` draws the detector's tail device at l = 1.5 um instead of
0.15 um (entry `fault_circuit_model`, which must fail `scenario_failures`). The sense amplifier
then starts late, so the detector reads early although L4 arrives after P0, and the model bench
measures that as a large negative offset. The loop then locks with the line longer than one
period, and the lock cases fail on the 20 ps quarter check. With the patched detector the bench's
detector decks measured -134.6 ps of offset (aperture 8.5 ps) at tt and -169.8 ps at ss, and
the tt lock case on the other parameters of `build/runs/model-model-tt-800` failed at a quarter
error of 34.9 ps. That check ran outside signoff, and ff was not checked.

### Results

Every figure here comes from the model bench on the schematic, run by `signoff sim
signoff/bhitti_line.toml model --corner CORNER --at fref_mhz=800 --out
build/runs/model-model-CORNER-800`. The tt and ff runs used the cells of 8c077e6 (switched pmos
capacitor unit, 3/9 um tap stage) and the bench code of b320705, and the ss run the cells of
d94277e (switched complementary unit) and the bench code of 26fe51f. The 667 MHz runs were not
made on these cells.

| Figure | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|
| t0, tc, tf, bow (rising, ps) | 211.4, 90.80, 1.557, 0.042 | 168.3, 73.73, 1.330, 0.035 |
| t0_fall, tc_fall, tf_fall, bow_fall (ps) | 195.9, 90.55, 0.467, -0.120 | 155.4, 73.51, 0.432, -0.059 |
| gate_ps, gate_fall_ps | 296.9, 183.1 | 246.7, 147.9 |
| flop_a_ps, flop_b_ps | 160.9, 161.2 | 118.8, 119.0 |
| div_clk_ps, div_launch_ps, div_sample_ps | 377.5, 233.4, 216.9 | 292.9, 183.0, 170.1 |
| code_ps, pd_ps | 289.7, 223.7 | 244.5, 149.5 |
| pd_offset_ps, pd_aperture_ps | -0.24, 4.02 | 0.01, 3.54 |
| l1_high_min_ps (deck, fine 0 to 64) | 422.0 | 453.6 |
| lock_cycles, relock_cycles (limits 800, 400) | not printed | 329, 319 |
| scenario_failures, cases_run | not printed, 29 | 1, 24 |

On these cells the rising fine unit is more than three times the falling one, so every segment
takes about 1.1 ps of high time a fine code at tt, and the gate another 114 ps. The model
therefore loses the clock pulse in the fourth segment near the top of the lock window. Of the 29
tt cases, 17 passed, the too-fast reference failed as listed, and eleven failed with a high
pulse lost in `u_seg4`: the eight relock cases that start from the high end, the override to
fine 100, the hold near fine 127 and the domain reset case. The bench stopped because the relock
cases gave no relock figure. At ff the lock windows sit lower and every lock and relock case
passed, and the one failure is the stopped-reference case at a 10% longer period, where a sliver
that the gate's select left at L0 is reported as a pulse lost in `u_seg1`. The ff run at 667 MHz (`build/runs/model-model-ff-667`, 479 s, 1.16 GB) gave lock_cycles 332 and relock_cycles 223, and 22 failed checks, every one a sliver of 60 to 75 ps that the gate leaves at L0 when run mode starts inside a ref pulse. The loss rule must still learn to tell such a sliver from a pulse that the line eats. The ss run stopped at
the fit, because on the cells of d94277e the segment's falling delay is not monotonic between
fine 32 and 64 (`doc/notes/model-fine-end-swing.md`). lock_time, relock_time and
scenario_failures stayed in `signoff/pending` until the fine unit changed.

| Run | CPU time | Peak memory |
|---|---|---|
| tt, 800 MHz (`build/runs/model-model-tt-800`) | 389 s (327 s of ngspice) | 1.16 GB |
| ff, 800 MHz (`build/runs/model-model-ff-800`) | 447 s (399 s of ngspice) | 1.16 GB |
| ss, 800 MHz, stopped at the fit (`build/runs/model-model-ss-800`) | 448 s | 1.57 GB |

A corner with both frequencies therefore takes about 13 to 15 CPU minutes, more than the 10 that
were aimed at. Most of it is the segment deck, about 5 to 6.5 minutes a run, whose time is set by
the edges and not by the step limit (`doc/notes/model-bench-time-step.md`). The area run takes
seconds and gives 8274 um2 on the cells of 8c077e6 (33982 um2 on those of d94277e).

### Results on the transmission-gate fine unit

The clean-clone `.ci/run` of commit cf3dc4c ran the model bench at every corner and frequency on
the present cells (model, fitted to schematic block runs in the same bench):

| Corner, reference | lock_cycles | relock_cycles | scenario_failures | cases_run | CPU time, peak memory |
|---|---|---|---|---|---|
| tt, 667 MHz | 332 | 343 | 2 | 20 | 235 s, 1.34 GB |
| tt, 800 MHz | 329 | 319 | 13 | 29 | 222 s, 1.34 GB |
| ss, 667 MHz | 332 | 319 | 9 | 20 | 207 s, 1.34 GB |
| ss, 800 MHz | 329 | 319 | 12 | 26 | 188 s, 1.34 GB |
| ff, 667 MHz | 332 | 343 | 0 | 22 | 251 s, 1.34 GB |
| ff, 800 MHz | 329 | 319 | 0 | 24 | 251 s, 1.34 GB |

Every case that had lost the clock at the top of the fine range passed, so the failures at tt
and ss were those listed cases, which count as failures until they leave the list
(`doc/notes/model-pulse-loss.md`). They are off the list now. Three cases failed that were not
listed: the stopped-reference case without the hold bit at tt, at both frequencies, which loses
a sliver at L0 (`doc/notes/model-gate-sliver.md`), and the ss range case at 980 MHz, which the
faster line now covers (`doc/notes/model-range-case-inside.md`). Those three are listed misses
now. In the clean-clone `.ci/run` of f9ac3d7 every model run gave 0 failures, with one listed
miss at ss 800 MHz, one at tt 667 MHz and two at tt 800 MHz, and the logic bench gave 0 failures
with 7 scenarios passed whole and 3 listed misses.

### Results with each element and the carry by measured count

These runs are the model bench on the schematic at every corner and frequency, with the model of
this page: elements 0 to 2 measured one by one, the lock cases across the band, the ss range case
at 1080 MHz and the drift case with its carry row (model, fitted to schematic block runs in the
same bench). Each ran as `signoff sim -j 1 signoff/bhitti_line.toml model --corner CORNER --out
int-model-CORNER`, both frequencies in one run folder.

The elements measured in the same runs (the 667 MHz runs agree within 0.2 ps):

| Corner | tc, rising (ps) | e0, e1, e2 rising (ps) | e0, e1, e2 falling (ps) | e0, e1, e2 in fine codes of the lower unit |
|---|---|---|---|---|
| tt_027C_1v80 | 90.9 | 89.7, 96.0, 90.7 | 88.8, 97.0, 91.5 | 81.6, 87.4, 82.5 |
| ss_125C_1v71 | 120.9 | 118.9, 126.0, 121.7 | 116.4, 130.7, 120.2 | 87.1, 92.3, 89.1 |
| ff_n40C_1v89 | 73.6 | 70.1, 78.5, 72.7 | 70.9, 76.0, 76.2 | 80.5, 90.1, 83.5 |

With the controller's fixed carry count of 60 (commit b4b1228, runs `model-band-CORNER-FREQ`, on a
model that also held back each segment's rising coarse controls until the cell's forward input was
low, which has since been taken out because the core does not do it):

| Corner, reference | lock_cycles | relock_cycles | scenario_failures | listed_misses | cases_run | carry_jump_ps | CPU time (of it ngspice), peak memory |
|---|---|---|---|---|---|---|---|
| tt, 667 MHz | 332 | 343 | 0 | 1 | 22 | 31.05 | 438 s (362 s), 1.39 GB |
| tt, 800 MHz | 332 | 223 | 0 | 2 | 31 | 25.84 | 478 s (362 s), 1.39 GB |
| ss, 667 MHz | 334 | 223 | 0 | 1 | 22 | 36.27 | 439 s (344 s), 1.39 GB |
| ss, 800 MHz | 329 | 319 | 0 | 1 | 28 | 30.36 | 314 s (226 s), 1.39 GB |
| ff, 667 MHz | 334 | 343 | 0 | 1 | 24 | 33.14 | 436 s (349 s), 1.39 GB |
| ff, 800 MHz | 332 | 343 | 0 | 1 | 26 | 27.57 | 434 s (364 s), 1.39 GB |

Every lock case at 667, 700, 733, 767 and 800 MHz passed at every corner, and so did the ss range
case at 1080 MHz. The listed misses were the drift cases, whose quarter tap jumped 25.8 to 36.3 ps
through a carry with the quarter check on throughout tracking, while the quarter error with `lock`
high stayed within 3.4 ps, and the tt 2.2 GHz range case.

With the controller that carries by the count it measured for each element (commit 197e432, runs
`int-model-CORNER`):

| Corner, reference | lock_cycles | relock_cycles | scenario_failures | listed_misses | cases_run | carry_jump_ps | CPU time, peak memory |
|---|---|---|---|---|---|---|---|
| tt, 667 MHz | 553 | 319 | 0 | 0 | 23 | 5.30 | 405 s, 1.36 GB |
| tt, 800 MHz | 396 | 223 | 0 | 1 | 34 | 5.18 | 394 s, 1.36 GB |
| ss, 667 MHz | 446 | 223 | 0 | 0 | 22 | 9.16 | 366 s, 1.36 GB |
| ss, 800 MHz | 441 | 319 | 0 | 0 | 28 | 7.74 | 350 s, 1.36 GB |
| ff, 667 MHz | 558 | 367 | 0 | 0 | 24 | 11.17 | 446 s, 1.36 GB |
| ff, 800 MHz | 556 | 343 | 0 | 0 | 26 | 2.16 | 452 s, 1.36 GB |

Every row of the bench is met at the three corners and both frequencies, `carry_jump` included.
Lock from reset takes up to 558 cycles now, because of the count search. The only listed miss is
the tt 2.2 GHz range case. The same cases on the model with the held-back coarse controls (commit
a4c605c, runs `model-band4-CORNER-FREQ`) gave the same figures to the last digit, and the worst
quarter error anywhere in tracking in their drift cases was 10.2 ps (ff 667 MHz), 3.4 ps with
`lock` high. The runs of the first merge of the carry count (commit bee961d,
`model-band2-CORNER-FREQ`) had one scenario failure at ff 667 MHz, a trial check that counted a
line just over T as a harmonic (`doc/notes/model-double-band-check.md`).

The bench of commit 2efdd8c, before these changes, took 255 s at ss 800 MHz (213 s of ngspice)
and 287 s at tt 667 MHz (250 s), both 1.39 GB (`build/runs/model-base-ss-800` and
`model-base-tt-667`, run beside the others on this machine). The element slots add 15.0 to 16.5 ns
of transient and six pulses to the segment deck, and the ngspice time of those two runs grew to
226 to 277 s at ss 800 MHz and 337 to 374 s at tt 667 MHz over the runs above. The same ss deck
took 226 s in one run and 277 s in another, so the load of the machine moves these times by about
a fifth. The
cases add 60 to 90 s a run: the band, the drift at both frequencies and the new stopped-reference
cases. A run now takes 5 to 8 CPU minutes.

### Results with the joined decks and the fine gain

The joined wires and the separate coarse 15 deck were checked against the form of 15ec327, whose
parameters come from that commit's clean-clone CI (run folders `model/CORNER_fref_mhz_800`,
schematic). Every run below is the model bench on the schematic at 800 MHz, `signoff sim
signoff/bhitti_line.toml model --corner CORNER --at fref_mhz=800 --out RUN`.

| Corner | Run, commit | Largest move of a delay parameter | Largest move of bow or bow_fall |
|---|---|---|---|
| tt_027C_1v80 | `model-split-tt_027C_1v80-800`, e5d25b3 | tc -0.063 ps (-0.07%), code_ps -0.080 ps | bow -0.0008 (-0.96%), 0.03 ps at fine 64 |
| ss_125C_1v71 | `model-joined-ss_125C_1v71-800`, one deck with joined wires | code_ps -0.080 ps (-0.02%) | bow_fall -0.0008 (-0.71%), 0.04 ps at fine 64 |
| ff_n40C_1v89 | `model-joined-ff_n40C_1v89-800`, one deck with joined wires | element1 -0.019 ps (-0.02%) | bow_fall +0.0005 (+0.51%), 0.02 ps at fine 64 |

The bows are fitted from the delay at fine 64, so we give their moves as delay there too. With
the fine gain and the coarse slots first (6655cd0, runs `model-fix-CORNER-800`) every parameter of
15ec327 moved by less than 0.1% or 0.2 ps (delay parameters): tc by -0.063, -0.104 and -0.037 ps at tt, ss and ff,
code_ps by -0.18 ps at tt and ff (it now times c0 falling where it timed f0 falling), and the bows
by at most 0.0016 (0.07 ps at fine 64, bow_fall at ss). The new parameters are:

| Parameter | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fine_gain, fine_gain_fall | 1.039, 1.041 | 1.043, 1.061 | 1.041, 1.028 |
| lock code of the model (lock case) | (1, 36) | (0, 53) | (2, 27) |
| lock code before, 15ec327 | (1, 38) | (0, 53) | (2, 28) |
| schematic flip (`doc/quarter.md`) | (1, 36) to (1, 37) | (0, 52) to (0, 53) | (2, 22) to (2, 23) |

The model now locks within one code of the schematic at tt and ss, and still four to five codes
high at ff (`doc/notes/model-lock-offset.md`). At 667 MHz (runs `model-fix-CORNER-667`) it locks
at (1, 87) at tt against the schematic's flip from (1, 87) to (1, 88), and at (2, 92) at ff
against (2, 88) to (2, 89). At tt the run gave lock_cycles 396, relock_cycles
223, no scenario failure, one listed miss and carry_jump_ps 1.12 over 34 cases. At ss it gave
441, 319, none, none and 9.08 over 28 cases, and at ff 396, 319, none, none and 1.93 over 26
cases.

We timed the decks of the tt run at 800 MHz with `/usr/bin/time`, one process a deck, on the
machine shared with other benches. The segment decks of both forms ran at the same time (folders
`cost_ci2` and `cost_fix2`). The divider and detector decks are the same in both forms, and their
cost follows the load of the machine, so they are given once on a quiet machine (`cost_ci`) and once
on a loaded one (`cost_fix`).

| Deck | CPU s | Peak MB |
|---|---|---|
| Segment deck of 15ec327, every unit drawn | 430 | 1710 |
| First line deck, joined wires, cells 0 to 4 | 73 | 323 |
| Coarse 15 deck, joined wires | 37 | 450 |
| Divider and flop deck, quiet and loaded | 20, 45 | 262 |
| Detector decks, coarse and fine, quiet and loaded | 38 + 41, 65 + 73 | 92 |

The two line decks take 110 CPU s against 430 s for the segment deck of 15ec327 run beside them,
at a quarter of its memory. On the quiet machine the old segment deck took 335 s and the whole
measurement 433 s, so the new measurement comes to about 185 CPU s there (scaled from the runs
side by side, not timed quiet) and to about 290 s on the loaded machine. Inside the bench runs,
beside three other benches' decks, `measurement_cpu_s` read 353 s at tt, 297 s at ss and 384 s at ff, and a whole run 422 to
518 s at 583 MB, where runs of 15ec327 took 9 to 11 CPU minutes at 1.36 GB.

### Step halving of the segment decks

The segment decks of the fit run at a 10 ps largest step with trtol 1 and reltol 1e-4. We fitted
the model once more at tt 800 MHz with those decks at 5 ps, on the header and netlist of the model
run of the clean-clone CI of 28883d1 (run folder `model-halving-tt800`, schematic, outside the
sign-off). Every delay parameter moved by less than 0.25 ps (the largest `code_ps`, +0.24 ps, then
`element1_ps`, -0.08 ps), the bows by at most 0.0017 and `fine_gain` from 1.0389 to 1.0365, which
is about 0.3 ps of fine delay at the tt lock code (1, 36). The detector and flop decks already run
at 2 to 5 ps.

## Running it

No parameters are kept in the tree, so every run of the harness starts from a measurement.

    sh model/run_logic.sh

runs the `logic` bench at tt through `signoff sim` (into `build/model/logic`), which measures the
tt parameters with the model bench's code, runs every tt case and the RTL tests, and then prints
the harness log. With arguments the script passes them to `model/run_logic.py`, which builds
`bhitti_tb` with Verilator (two jobs) into `build/model/verilator`, runs the cases of each corner
given by `--parameters CORNER=FILE` (repeatable, for example the `parameters.txt` of a model bench
run folder), keeps one log per case in `build/model/logs`, and prints one PASS or FAIL line per
case and per scenario. Without `--parameters` it stops with an error. `--scenario N` (repeatable)
runs a subset, `--seed N` moves every seed, and `--rtl DIR` builds against another copy of the
controller.

| Figure | Meaning |
|---|---|
| failures | Failed checks over every case that is not a listed miss, at least one for a case that stopped early, plus one for each listed miss that passes |
| listed_misses | Listed cases that failed as expected |
| scenarios_passed | Scenarios whose cases all passed |
| lock_cycles_667, lock_cycles_800 | Worst reference cycles from the release of `rst_n` to `lock` at that frequency |
| relock_cycles, relock_cycles_667, relock_cycles_800 | Worst relock time, over both frequencies and per frequency |
| drift_quarter_error_ps | Worst quarter error with `lock` high in the drift cases |

A listed miss is a case that fails today and stays in the run. `model/run_logic.py` keeps them in
`LISTED_MISSES`, each with the note that explains it, prints them as `MISS` and counts them apart
from `failures`, and a listed case that passes again counts as a failure until it is taken off
the list. The one listed miss is the too-fast reference at tt 2.2 GHz
(`doc/notes/too-fast-reference-double-clock.md`).

## Special cases

To start a relock from a chosen end of the lock window, the harness moves t0 and t0_fall together
within the corner so that the search lands three codes inside that end at the nominal frequency.
The low end is `fine_offset` (read from CONFIG after reset) and the high end is the last code
below one coarse step above it. The trimmed t0 is printed as `t0_trimmed_ps` in the case log.

The drift cases ramp the line one fine code every ten controller cycles, so they run for up to
80000 reference cycles. Each ramp covers the line's delay between -40 and 125 C at the corner's
process and supply, and goes on until it has carried, because the temperature span alone moves
the lock by fewer codes than a carry's hysteresis. The span comes from one segment at coarse 2,
fine 32 and 800 MHz, simulated on the schematic at the three processes and both temperature ends
outside the bench (`DRIFT_ENDS` in `model/run_logic.py`):

| Process, supply | Rising delay at -40 C | at 27 C | at 125 C | Drift factors, cold and hot |
|---|---|---|---|---|
| tt, 1.80 V | 356.3 ps | 365.1 ps | 382.2 ps | 0.976, 1.047 |
| ss, 1.71 V | 573.3 ps | | 561.4 ps | 1.021, 1.0 |
| ff, 1.89 V | 245.9 ps | | 282.8 ps | 1.0, 1.150 |

The lvt devices of the line make its delay nearly flat with temperature at ss. The quarter error
is checked against 20 ps on every running edge from the first ramp to the end of the case, not
only while `lock` is high. For each carry the case takes the rising edges that enter the first
segment within one controller cycle of the carry leaving the controller, and the jump is the
largest difference between their delay and that of the last edge that entered before it. The
next code update leaves a full controller cycle later, so it does not mix in.

The model has no jitter, no segment mismatch and no supply noise. A pulse lost by the model's
rule is reported, but a runt that a real node would still pass is not, and the swing of a heavily
loaded tap node is not modelled at all. The glitch check of coarse changes belongs to the line
bench.
