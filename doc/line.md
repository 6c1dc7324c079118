# Delay line

The master line is a line gate followed by four identical segments. The gate
(`line_gate`) picks the reference in run mode or the step flop in trial mode
through a NAND-NAND mux and drives tap node L0. Each segment takes one tap node
and drives the next, so the taps are L0 to L4 and the quarter tap is L1. The
codes are shared by all four segments and by the fine banks on L0 and P0.

## Cells

A segment is 16 coarse cells, a `tap_stage` and a `fine_bank`. The fine unit is a 0.42 um
transmission gate onto a 0.42 by 0.5 um pmos capacitor, and the tap stage is 5/2.5 and
16/8 um. The bank is spread over the tap node and the
stage's inner node so that the unit loads rising and falling edges alike (DR-10). The choice and
the candidates that lost are in `doc/notes/fine-unit-choice.md`.

## Coarse cells

A segment is a chain of 16 `coarse_cell` elements. Each element has a forward
NAND, a turn NAND and a return NAND. An edge runs forward through every element
whose `ctl` is high, turns in the first element whose `ctl` is low, and comes
back through the return NANDs. Coarse code k sets c0 to c(k-1), so the edge
passes k elements and turns in element k. At code 0 the path is two NANDs, and
every code step adds two more. Cell 15 has its `ctl` tied low, so it always
turns. The turning element keeps its forward output high, which leaves the
cells beyond it quiet.

The turn and return NANDs take a `width` parameter. It is 1 um in cells 1 to
15 and 2.5 um in cell 0, whose turn NAND sits on the tap node and whose return
NAND drives the tap stage. Only the NANDs and the tap stage use
`nfet_01v8_lvt`. The `ctl` inverter in each cell is static and uses regular
devices.

## Tap stage

Every tap node is driven by the same two-inverter `tap_stage` (5/2.5 um and
16/8 um, pmos/nmos). A segment drives it from the return NAND of cell 0, and the
line gate from its merge NAND, which is 2.5 um like that return NAND. Both
inverters have the same pmos to nmos ratio, which the fine bank relies on. The
stage brings its inner node out as a port for the bank. The detector bench and
the model's detector run include the same cell, so a change of the stage reaches
them too.

## Fine bank

Every tap node carries a `fine_bank` of 127 `fine_unit` loads on a thermometer
code, true on f0 to f126 and complement on fb0 to fb126. A unit is an nfet on
the true code and a pfet on the complement in parallel, onto a pmos capacitor
whose source, drain and well sit on the supply. The gate passes the whole swing,
so one unit loads both edges of its node. Switched off, the node sees the two switch
drains, and neighbouring units share their node-side diffusion, so the netlist
gives each switch half of a lone drain. The drawn bank must keep that pairing.

A unit on the tap node adds delay through the second inverter's pmos (rising
edge) and nmos (falling edge), whose ratio moves with the corner. Unit k sits on
the stage's inner node when k is 1 modulo 3, where it adds delay to the falling
tap edge through the first inverter's pmos and to the rising edge through its
nmos. With 42 inner units and 85 on the node the two increments match within
7% at every corner on the `fine_bank` bench. An inner unit adds about four times
a node unit's delay, so the line feeds the four segments' banks in rotated
orders inside every group of three codes (rotations 0, 1, 2 and 0). At every
code one or two segments then add an inner unit and the rest a node unit, and
every bank still has exactly as many units on as the code says. The L0 and P0
banks take rotation 0, like segment 1.

## Tap-node loads

Every tap node carries the same load:

| Load | L0 | L1 | L2 | L3 | L4 | P0 |
|---|---|---|---|---|---|---|
| Segment input (2.5 um turn and 1 um forward NAND inputs) | segment 1 | segment 2 | segment 3 | segment 4 | dummy `coarse_cell` | dummy `coarse_cell` |
| Tap buffer | reference tap | quarter tap | dummy | dummy | dummy | dummy |
| Detector d and clk | dummy `pd` (clk = d) | dummy | dummy | dummy | `pd` d, cross dummy clk | `pd` clk, cross dummy d |
| Fine bank with 22 fF of wire | yes | in segment 1 | in segment 2 | in segment 3 | in segment 4 | yes |

`spice/line.spice` contains the gate, the segments, the L0 bank and every dummy
that belongs to L0 to L4. The two real tap buffers on L0 and L1, the gate copy
with its P0 loads, and the detector pair on L4 and P0 are placed by the level
above (the core, or the line bench). The dummy coarse cells take c0 on `ctl`,
as the first cell of a segment does, and have the 2.5 um width of cell 0.

The wire estimates are placed in the cells that own the nets:

| Net | Estimate | Reason |
|---|---|---|
| Tap node (in `fine_bank`) | 22 fF | two rows of 64 units at a 1.4 um pitch make a 90 um spine in metal 2, 13.5 fF at 0.15 fF/um with its crossings of the code wires, and the routes to the next segment, the tap buffer and the detector pair add about 60 um (9 fF) |
| Inner node (in `fine_bank`) | 3 fF | the 42 inner units in one group beside the stage |
| `inner` between the tap-stage inverters | 1 fF | about 10 um inside the stage |
| `fwd1` to `fwd15`, `ret0` to `ret15` | 0.5 fF each | abutted cells, a few um of local wire |
| Code wires f and fb (in `dll_core` and the benches) | 10 fF each | one wire reaches the same unit of six banks |
| `ref` (in `dll_core`) | 10 fF | receiver to the gate and its copy |

## Least delay at ss

The least delay of the line (`line.delay_min_ps`, L0 to L4 at coarse 0 and fine 0) is four
segments. It must stay at most 1000 ps at ss_125C_1v71 on the schematic with wire estimates,
which leaves 125 ps of the specification's 1125 ps for layout. The architecture gives one
segment 250 ps of that, and the drawn segment will be held to 281 ps extracted by
`signoff/segment.limits.toml`.

`make segment-budget` times one segment stage by stage. It runs three decks written by
`benches/gen_segment_budget.py`, each with `signoff sim benches/segment_budget.toml BENCH
--corner ss_125C_1v71` (`BUDGET_CORNER` sets another corner), outside the sign-off
configuration and CI. The deck `segment_budget` holds the gate in run mode driving L0 with its
own bank, the reference tap buffer into 55 fF and a dummy detector on L0, and the first segment
at coarse 0 and fine 0. L1 is loaded as in the line, with the next segment's cell 0 as a dummy
`coarse_cell`, the quarter tap buffer into 55 fF, a dummy detector and the segment's own bank.
Every code wire comes from a `code_driver` at a static level and carries 10 fF. Four cycles of a
1.6 ns clock come from a 50 ohm source with 50 ps edges, at a maximum step of 5 ps with trtol 1
and reltol 1e-4. `benches/segment_budget_measure.py` reads L0, cell 0's turn node, `ret0`, the
stage's inner node and L1, and times each stage from the 50% crossing of its input to that of
its output, so the stages add up to the segment. It averages both edges of the last three
cycles. The turn NAND and the first inverter invert, so on a rising L0 edge the turn node and
the inner node fall.

The two other decks take one part out of both banks (L0 and L1). `segment_budget_nobank` drops
the 127 units and keeps the bank's wire estimates, and `segment_budget_nowire` drops the 22 fF
on the tap node. Each holds a copy of `fine_bank` that the generator takes from
`spice/fine_bank.spice` without that part, so the difference to the first deck is that part
alone.

The runs below are at ss_125C_1v71 on the schematic, on the cells of this revision. Their
folders were scratch folders outside the tree and were not kept.

| Item | Rising L0 edge (ps) | Falling L0 edge (ps) | Run |
|---|---|---|---|
| Turn NAND of cell 0, from L0 (2.5 um) | 36.5 | 51.8 | `segbudget-ss` |
| Return NAND of cell 0, into the tap stage (2.5 um) | 57.8 | 39.1 | as above |
| Tap stage, first inverter (5/2.5 um) | 75.9 | 92.2 | as above |
| Tap stage, second inverter into L1 (16/8 um) | 70.0 | 60.2 | as above |
| Segment, L0 to L1 | 240.1 | 243.4 | as above |
| Of that, the 127 off units of each of the L0 and L1 banks | 46.3 | 49.6 | less 193.9 and 193.8 ps without the units (`segbudget-nobank-ss`) |
| Of that, 22 fF of wire on each of L0 and L1 | 12.6 | 12.8 | less 227.5 and 230.6 ps without that wire (`segbudget-nowire-ss`) |
| Four segments | 960.6 | 973.5 | four times the segment |
| Line bench, L0 to L4 | 960.2 | 973.2 | scratch run `lineV3l0.5-ss` of the `line` bench on the same cells, whose `delay_min_ps` is the rising figure |

Four segments come within 0.4 ps of the line bench on both edges, so the one-segment deck
stands for the line at coarse 0, where L2 to L4 carry the same loads as L1. The line keeps
39.8 ps under its 1000 ps on the rising edge. The falling edge is 13 ps slower over the line and
still under 1000 ps, although the row judges the rising edge only.

The off units cost 0.36 ps each on the rising edge and 0.39 ps on the falling edge. An off
unit shows its node only the two switch drains. Stage by stage (`segbudget-nobank-ss`), the 42
units on the inner node add 17.9 ps rising and 22.3 ps falling to the first inverter, the 85 on
L1 add 23.5 and 20.5 ps to the second inverter, and the L0 bank slows the edge into the turn
NAND by 4.1 and 6.6 ps. The first inverter is the slowest stage on both edges, because its
5/2.5 um devices drive the 16/8 um inverter, 42 units and 4 fF of wire. The tap-node wire costs
a segment 0.57 ps for each fF on every tap node. Of its 12.6 ps on the rising edge, 10.1 ps is
L1's wire on the second inverter and 2.1 ps is L0's wire in the slower edge into the turn NAND,
and the first inverter does not move (`segbudget-nowire-ss`). Halving the maximum step to
2.5 ps moved the segment by 0.09 ps rising and 0.07 ps falling (`segbudget-step2p5-ss`, the
same deck with the smaller step, run from a copy outside the tree).

At the other corners, one schematic run each of the cells as they are gave a segment of 182.5 ps
rising and 185.6 ps falling at tt_027C_1v80 (`segbudget-tt`) and 140.1 and 140.5 ps at
ff_n40C_1v89 (`segbudget-ff`), or 730.2 and 560.2 ps for four segments on the rising edge. The
banks and the wire have not been taken out at those corners. A run takes 32 to 38 CPU seconds
and 1.3 GB, and the deck without the units 15 s and 0.7 GB.

The coarse step from code 0 to code 1 is the largest, because cell 1's return NAND drives the
2.5 um input of cell 0. This deck times coarse 0 and fine 0 only, so the coarse step and the
fine range of the present cells come from the line bench.

## Ports

| Level | Ports |
|---|---|
| `fine_unit` | node ctl ctl_b vdd vss |
| `fine_bank` | node inner f0 ... f126 fb0 ... fb126 vdd vss |
| `tap_stage` | in out inner vdd vss |
| `line_gate` | ref step run trial out inner vdd vss |
| `segment` | in out c0 ... c14 f0 ... f126 fb0 ... fb126 vdd vss |
| `line` | ref step run trial l0 l1 l2 l3 l4 c0 ... c14 f0 ... f126 fb0 ... fb126 vdd vss |

Note that `segment` and `line` call their supply ports `vpwr` and `vgnd`
inside, and benches connect them from a node that is not named `vdd`. ngspice
rewrites a token that matches a parameter name when it sits far along a long
instance line (see `doc/notes/long-instance-lines.md`).

Every code wire is driven by a `code_driver` (out_b is the inverse of in, out
the inverse of out_b), so a logic output that is high turns its unit on.

## Fine bank bench

`benches/fine_bank.sp` (written by `benches/gen_fine_bank.py`) is the short
check of one tap node. A `tap_stage` driven from a 50 ohm source with 60 ps
edges drives one bank with the node's other loads (a dummy `coarse_cell`, a tap
buffer into 55 fF and a dummy detector), and every code wire comes from its own
`code_driver` with 10 fF. The clock runs continuously at 1.6 ns, and each
cycle times both edges at one code. The codes are 0 to 3, 62 to 67 and 122 to
127, so the bench sees single steps at both ends and in the middle of the range
and the increment over the whole range. A sweep of all 128 codes took more than
11 CPU minutes a corner and was stopped. The code changes 0.4 ns after each
falling edge. The deck writes v(in) and v(node) with `wrdata`, and
`benches/fine_bank_measure.py` finds the 50% crossings and prints:

| Figure | Meaning | Row |
|---|---|---|
| `rise_step_min_ps`, `fall_step_min_ps` | smallest single-code step of the rising and falling delay | `fine_bank_rise_monotonic`, `fine_bank_fall_monotonic`, at least 0 |
| `rise_step_max_ps`, `fall_step_max_ps` | largest step | |
| `rise_range_ps`, `fall_range_ps` | code 127 less code 0 | |
| `rise_fall_mismatch_pct` | the largest difference of the rising and falling increments from code 0, over their mean, at the codes from 62 up, signed (positive when the rising edge gains more) | `fine_bank_mismatch`, within 15% |

The measurement fails when it does not find exactly 16 edges of each kind on
both nets, or when a node edge falls outside its own input cycle. The fault
`fault_circuit_line` puts unit 65 on the wrong code phase, which makes the step
to code 66 negative.

On the present cells the bench gave the figures below (`signoff sim signoff/bhitti_line.toml
fine_bank --corner CORNER --out fbF-CORNER`, scratch run folders that were not
kept, schematic). Delays are in ps.

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Row |
|---|---|---|---|---|
| Rising / falling delay at code 0 | 133.0 / 146.5 | 103.2 / 117.2 | 80.2 / 90.9 | |
| `rise_step_min_ps` | 0.714 | 0.654 | 0.586 | at least 0 |
| `fall_step_min_ps` | 0.446 | 0.339 | 0.270 | at least 0 |
| `rise_step_max_ps`, `fall_step_max_ps` | 3.16, 3.62 | 2.15, 2.94 | 1.65, 2.27 | |
| `rise_range_ps`, `fall_range_ps` | 197.2, 194.3 | 159.3, 154.0 | 128.2, 120.7 | |
| `rise_fall_mismatch_pct` | 3.27 | 4.18 | 6.09 | within 15% |
| CPU time, peak memory | 56 s, 0.91 GB | 60 s, 0.91 GB | 65 s, 0.92 GB | |

The smallest steps are those of node units and the largest those of inner units. The node
settles well inside the 0.8 ns half period at code 127 at every corner, so both edges grow at
every code of the bench.

With the fault patch applied to a copy, the same bench at ss gave a step of -0.93 ps rising and
-0.61 ps falling to code 66 and positive steps elsewhere, so `fine_bank_rise_monotonic` fails as
the fault entry expects (`fbFX-ss`, scratch, 61 s of CPU). It was run with
`signoff sim` on the patched copy, not with `signoff run`, which applies the patch itself.

## Line bench

`benches/line.sp` (written by `benches/line_deck.py`) runs the whole line with the loads above,
the gate copy and detector pair on L4 and P0, and the tap buffers on L0 and L1. The tap buffers
drive 55 fF each, which stands for eight flop clock pins and 40 fF of wire. The reference comes
from a 50 ohm source with 50 ps edges, and the gate is in run mode. Every code line, true and
complement, has its own `code_driver` output and 10 fF of wire.

One transient holds three parts. Coarse codes 15 and 14 run first, each in a slot of its own
with one reference pulse. The fine codes 0 and 127 then run at the sweep coarse code under a
continuous 3.2 ns clock, each held for five half periods, and both edges are timed from L0 to L4
in every cycle. Coarse codes 0 to 4 follow, again one slot each. A coarse slot starts at the idle
level that leaves the forward input of the element whose control changes low, so the change
makes no runt. The sweep of every fine code under the 800 MHz clock, which gives the single
steps and the high time, is `benches/line_sweep.sp` (`make line-sweep`).

| Figure | Meaning |
|---|---|
| `delay_min_ps` | coarse 0, fine 0 |
| `delay_max_ps` | coarse 15, fine 0 |
| `fine_step_max_ps`, `fine_step_min_ps` | largest and smallest line step over the 127 fine steps |
| `coarse_step_max_ps` | largest of the 15 coarse steps |
| `fine_range_coarse_steps` | fine 127 less fine 0, over `coarse_step_max_ps` |
| `codes_per_coarse_step` | mean coarse step over mean fine step |

## Results

The figures below come from `signoff sim signoff/bhitti_line.toml line --corner CORNER --out
lineF-CORNER` on the present cells (scratch run folders that were not kept,
schematic), three corners at a time on a machine shared with other runs.

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| `delay_min_ps` | 960.2 | 729.9 | 560.1 | at most 1125 (1000 at ss as the design target) |
| `delay_max_ps` | 8416.4 | 6314.1 | 5074.3 | at least 1650 |
| `fine_range_coarse_steps` | 1.370 | 1.456 | 1.508 | at least 1.25 |
| `coarse_step_max_ps` | 621.2 | 453.3 | 356.5 | |
| `coarse_step_min_ps` | 465.3 | 353.3 | 287.7 | |
| `codes_per_coarse_step` | 76.6 | 73.9 | 73.0 | |
| Fine sweep at coarse | 0 | 0 | 1 | |
| Rising / falling delay at fine 0 (ps) | 960.6 / 973.3 | 730.1 / 742.4 | 916.5 / 960.9 | |
| Rising / falling delay at fine 127 (ps) | 1811.5 / 1921.0 | 1390.0 / 1516.6 | 1454.0 / 1584.2 | |
| CPU time, peak memory | 798 s, 3.16 GB | 907 s, 3.16 GB | 1037 s, 3.17 GB | |

These runs used a 10 ps maximum step. At ss the bench at 5 ps, which it now uses, gave
`delay_max_ps` 8410.2 ps and moved every other figure above by 0.3 ps or less (scratch run
`line5-ss`, 790 s of CPU, `doc/notes/line-bench-numerics.md`), and at tt 6312.1 ps with the
others within 0.2 ps (`line5-tt`). ff has not been rerun at 5 ps.

The largest coarse step is the first, from code 0 to 1 (621.2 ps at ss against 465 to 500 ps
for the others), because cell 1's 1 um return NAND drives the 2.5 um input of cell 0. It sets
the divisor of `fine_range_coarse_steps`, so the row keeps 10% of margin at ss.

Over the whole fine range the falling edge of the line gains 11 to 17% more than the rising
edge (851 against 948 ps at ss, 660 against 774 ps at tt, 538 against 623 ps at ff), although
one bank on the `fine_bank` bench matches within 7%. On that bench the tap stage is driven from a
source, while in the line it is driven by cell 0's return NAND and its node drives the next
turn NAND, so the slower node edges at high codes pass through NANDs whose rising and falling
delays respond differently to the input slope. We take that as the likely cause, but no run has
separated it yet. The difference widens the high phase at L4 by up to 127 ps at fine 127, so it
does not shorten the high time that `line_pulse_width` judges, but it moves the falling quarter
edge against the rising one (`quarter_fall`).

The fine-step rows need every code and come from `benches/line_sweep.sp` (`make line-sweep`,
about 3 CPU hours a corner), which has not been run on these cells.

## Coarse switching

`benches/line_glitch.sp` runs the line from a free-running reference (667 MHz by
default, `fref_mhz`) and toggles the coarse code between 1 and 2 at fine 0. The
16 changes step through one period in sixteenths, the upward ones on even
sixteenths and the downward ones on odd sixteenths. The deck only writes L0, L1
and L4 against time (`line_glitch_waves.txt`), and the post script
`benches/line_glitch_measure.py` counts the edges. It reads every tap with
hysteresis between 30% and 70% of the corner's supply (`SIGNOFF_VDD`). A rising
edge is counted when the node goes from below 30% to above 70%, and a runt when
it crosses one threshold and returns without reaching the other, from either
level. It prints these figures:

| Figure | Meaning | Expected |
|---|---|---|
| `edges_l0` | rising edges at L0 | 62, one a reference cycle |
| `extra_edges_l1` | rising edges at L1 less those at L0 | 0 |
| `extra_edges_l4` | rising edges at L4 less those at L0 | 0 |
| `runts` | runts on L1 and L4 together | 0 |

No row of the sign-off judges them yet. The measurer fails on a missing or
garbled waveform file, a sample that is not finite, a time that does not
increase, a tap that starts between the thresholds and an L0 without an edge.
Its tests (`tests/test_line_glitch_measure.py`) count known edges and runts on
synthetic waves, with glitches just either side of each threshold.

We expect runts with the present fixed update phase. An upward change turns the
old turning element into a passing one. When its forward input is high, its turn
NAND rises after the control inverter and one NAND, while the return input from
the next element falls only after three NANDs (forward, turn and return). The
return output dips low in between, and the runt travels back to the tap. The
bench is in the sign-off configuration, to be run at ss_125C_1v71 with `--at
fref_mhz=667` and at ff_n40C_1v89 with `--at fref_mhz=800`.

On the present cells the ss_125C_1v71 run at 667 MHz (`signoff sim signoff/bhitti_line.toml
line_glitch --corner ss_125C_1v71 --at fref_mhz=667 --out glitchF-ss`, scratch,
schematic) counted 62 rising edges at L0, no extra edge at L1 or L4 and no runt. It took 2639 s of CPU and 3.15 GB on a machine running eight other simulations, close to the
45 minutes that the bench then allowed, so the bench now allows 60.
The changes come every three periods. With six periods between changes the same corner passed
the bench's 45 minutes on the transmission-gate unit with a 0.28 um capacitor before its
transient ended (`glitch-ss`, about 2700 s of CPU). An earlier run on older
cells, with the counting still inside the deck, counted 110 edges at L0 and no runt. Note that the upward changes only sample even sixteenths
of the period, so a window narrower than an eighth of the period can fall
between them. The ff_n40C_1v89 run at 800 MHz has not been made yet.
