# Delay line

The master line is a line gate followed by four identical segments. The gate
(`line_gate`) picks the reference in run mode or the step flop in trial mode
through a NAND-NAND mux and drives tap node L0. Each segment takes one tap node
and drives the next, so the taps are L0 to L4 and the quarter tap is L1. The
codes are shared by all four segments and by the fine banks on L0 and P0.

## Cells

A segment is an `entry_cell`, 15 `coarse_cell` elements, a `tap_stage` and a `fine_bank`. The
fine unit is a 0.42 um transmission gate onto a 0.42 by 0.55 um pmos capacitor, and the tap stage
is 5/2.5 and 16/8 um. The bank is spread over the tap node and the stage's inner node so that a
segment's rising and falling delays grow alike over the fine range where the segment sits in the
line (DR-10, DR-35). The unit's choice and the candidates that lost are in
`doc/notes/fine-unit-choice.md`, and the balance in `doc/notes/segment-edge-balance.md`.

## Coarse cells

Each element has a forward NAND, a turn NAND and a return NAND. An edge runs forward through every
element whose `ctl` is high, turns in the first element whose `ctl` is low, and comes back through
the return NANDs. Coarse code k sets c0 to c(k-1), so the edge passes k elements and turns in
element k. At code 0 the path is two NANDs, and every code step adds two more. Cell 15 has its
`ctl` tied low, so it always turns. The turning element keeps its forward output high, which
leaves the cells beyond it quiet.

The first element is its own cell, `entry_cell`, because its inputs sit on the tap node and its
return NAND drives the tap stage. Its turn and return NANDs are 2.5 um and its forward NAND 1.6 um.
Cells 1 and 2 step down from there to the 1 um of cells 3 to 15 (turn 1.6 and return 2.0 um in
cell 1, return 1.3 um in cell 2), so that cell 1's return NAND does not drive the entry cell's
2.5 um input at a fanout of 2.5. Without that taper element 0 was 25% over the mean step at tt.

A tap node's edge slows as the fine code rises, and the turn NAND that it drives switches well
below half the supply (two series lvt nfets against one pfet), so a slow falling edge costs it more
than a slow rising one. The bank's share of inner units makes up for that (see below). The offset
that is left at fine 0 is trimmed by a few pfets, each of which moves the fall less rise of the
codes whose path it is in:

| Device | Width | Codes it moves |
|---|---|---|
| `entry_cell` turn pfet on `fwd_in` | 2.8 um (nfets 2.5) | coarse 0 |
| `entry_cell` return pfet on `ret_in` | 2.65 um (the rest 2.5) | coarse 1 and up |
| cell 1 turn pfet on `fwd_in` | 1.55 um (turn NAND 1.6) | coarse 1 |
| cell 2 turn pfet on `fwd_in` | 1.07 um (turn NAND 1) | coarse 2 |

The turn pfets of cells 1 and 2 move their own code by about 40 ps a um, so they are given to
hundredths. Only the NANDs and the tap stage use `nfet_01v8_lvt`. The `ctl` inverter in each cell is
static and uses regular devices.

## Tap stage

Every tap node is driven by the same two-inverter `tap_stage` (5/2.5 um and 16/8 um, pmos/nmos). A
segment drives it from the entry cell's return NAND, and the line gate from its merge NAND, which
is 2.5 um like that return NAND. The stage brings its inner node out as a port for the bank. The
detector bench and the model's detector run include the same cell, so a change of the stage
reaches them too.

## Fine bank

Every tap node carries a `fine_bank` of 127 `fine_unit` loads on a thermometer code, true on f0 to
f126 and complement on fb0 to fb126. A unit is an nfet on the true code and a pfet on the complement
in parallel, onto a pmos capacitor whose source, drain and well sit on the supply. The gate passes
the whole swing, so one unit loads both edges of its node. Switched off, the node sees the two
switch drains, and neighbouring units share their node-side diffusion, so the netlist gives each
switch half of a lone drain. The drawn bank must keep that pairing.

A unit on the tap node adds delay through the second inverter's pmos (rising edge) and nmos
(falling edge), and slows the edge into the next turn NAND. Unit k sits on the stage's inner node
when k is 2 modulo 5, where it adds delay to the falling tap edge through the first inverter's
pmos and to the rising edge through its nmos. A tap-node unit adds more to the rising edge and an
inner unit more to the falling edge, and with 25 inner units and 102 on the node the stage leads
the falling edge by about what the next turn NAND adds to it. An inner unit adds about four times a
node unit's delay, so the line feeds the four segments' banks in rotated orders inside every whole
group of five codes (rotations 0 to 3, `spice/gen_line.py` writes `spice/line.spice`). One code step
then adds at most one inner unit over the four segments, and every bank still has exactly as many
units on as the code says. The L0 and P0 banks take rotation 0, like segment 1. Codes 125 and 126
form no whole group and are not rotated, and both are node units.

Every code wire is driven by a `code_driver` whose input is the controller's true output. Its
first inverter gives the complement `out_b` and its second the true control `out`, so a logic
high turns its unit on and nothing inverts between the controller and the core (DR-37).

## Tap-node loads

Every tap node carries the same load:

| Load | L0 | L1 | L2 | L3 | L4 | P0 |
|---|---|---|---|---|---|---|
| Segment input (the entry cell's 2.8/2.5 um turn and 1.6 um forward NAND inputs) | segment 1 | segment 2 | segment 3 | segment 4 | dummy `entry_cell` | dummy `entry_cell` |
| Tap buffer | reference tap | quarter tap | dummy | dummy | dummy | dummy |
| Detector d and clk | dummy `pd` (clk = d) | dummy | dummy | dummy | `pd` d, cross dummy clk | `pd` clk, cross dummy d |
| Fine bank with 20 fF of wire | yes | in segment 1 | in segment 2 | in segment 3 | in segment 4 | yes |

`spice/line.spice` contains the gate, the segments, the L0 bank and every dummy that belongs to L0
to L4. The two real tap buffers on L0 and L1, the gate copy with its P0 loads, and the detector pair
on L4 and P0 are placed by the level above (the core, or the line bench). The dummy entry cells take
c0 on `ctl`, as the first cell of a segment does.

The wire estimates are placed in the cells that own the nets:

| Net | Estimate | Reason |
|---|---|---|
| Tap node (in `fine_bank`) | 20 fF | the 102 node units in two rows of 51 at a 1.4 um pitch make a 72 um spine in metal 2, 11 fF at 0.15 fF/um with its crossings of the code wires, and the routes to the next segment, the tap buffer and the detector pair add about 60 um (9 fF) |
| Inner node (in `fine_bank`) | 5 fF | the 25 inner units in one row of 35 um beside the stage |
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
`entry_cell`, the quarter tap buffer into 55 fF, a dummy detector and the segment's own bank.
Every code wire comes from a `code_driver` at a static level and carries 10 fF. Four cycles of a
1.6 ns clock come from a 50 ohm source with 50 ps edges, at a maximum step of 5 ps with trtol 1
and reltol 1e-4. `benches/segment_budget_measure.py` reads L0, cell 0's turn node, `ret0`, the
stage's inner node and L1, and times each stage from the 50% crossing of its input to that of
its output, so the stages add up to the segment. It averages both edges of the last three
cycles. The turn NAND and the first inverter invert, so on a rising L0 edge the turn node and
the inner node fall.

The two other decks take one part out of both banks (L0 and L1). `segment_budget_nobank` drops
the 127 units and keeps the bank's wire estimates, and `segment_budget_nowire` drops the 20 fF
on the tap node. Each holds a copy of `fine_bank` that the generator takes from
`spice/fine_bank.spice` without that part, so the difference to the first deck is that part
alone.

The runs below are at ss_125C_1v71 on the schematic, on the cells of commit 16aa91b (`make
segment-budget BUDGET_OUT=DIR`, scratch folders outside the tree that were not kept).

| Item | Rising L0 edge (ps) | Falling L0 edge (ps) | Run |
|---|---|---|---|
| Turn NAND of cell 0, from L0 (2.5 um) | 37.5 | 49.2 | `segment_budget-ss_125C_1v71` |
| Return NAND of cell 0, into the tap stage (2.5 um) | 58.1 | 38.5 | as above |
| Tap stage, first inverter | 71.0 | 85.6 | as above |
| Tap stage, second inverter into L1 | 70.6 | 61.1 | as above |
| Segment, L0 to L1 | 237.3 | 234.4 | as above |
| Of that, the 127 off units of each of the L0 and L1 banks | 39.8 | 41.5 | less 197.5 and 193.0 ps without the units (`segment_budget_nobank-ss_125C_1v71`) |
| Of that, 20 fF of wire on each of L0 and L1 | 11.0 | 10.9 | less 226.3 and 223.6 ps without that wire (`segment_budget_nowire-ss_125C_1v71`) |
| Four segments | 949.0 | 937.8 | four times the segment |
| Line bench, L0 to L4 | 948.9 | 937.6 | `line-ss` (Results below) |

Four segments come within 0.2 ps of the line bench on both edges, so the one-segment deck
stands for the line at coarse 0, where L2 to L4 carry the same loads as L1. The line keeps
51 ps under its 1000 ps on the rising edge, and the falling edge is 11 ps faster.

The off units cost 0.31 ps each on the rising edge and 0.33 ps on the falling edge, since an off
unit shows its node only the two switch drains. Stage by stage, the 25 units on the inner node
add 10.7 ps rising and 13.2 ps falling to the first inverter, the 102 on L1 add 23.6 and 21.2 ps
to the second inverter, and the L0 bank slows the edge into the turn NAND by 4.6 and 6.7 ps. The
first inverter is the slowest stage on the falling edge. The tap-node wire costs a segment about
0.55 ps for each fF on every tap node, mostly through L1's wire on the second inverter (8.7 ps
rising of the 11.0). The runs took 34 to 42 CPU seconds and 1.3 GB each, and the deck without the
units 13 s and 0.7 GB.

At the other corners, one run of `segment_budget` each gave a segment of 180.8 ps rising and
178.8 ps falling at tt_027C_1v80 and 138.9 and 135.5 ps at ff_n40C_1v89 (same commit, schematic),
or 723.1 and 555.7 ps for four segments on the rising edge, against 723.2 and 555.7 ps on the line
bench. The banks and the wire have not been taken out at those corners.

The coarse step from code 0 to code 1 is the largest, because cell 1's return NAND drives the
2.5 um input of cell 0. This deck times coarse 0 and fine 0 only, so the coarse step and the
fine range of the present cells come from the line bench.

## Ports

| Level | Ports |
|---|---|
| `coarse_cell`, `entry_cell` | fwd_in ctl ret_in fwd_out ret_out vdd vss (`coarse_cell` also takes `turn_w`, `turn_pw` and `ret_w`) |
| `fine_unit` | node ctl ctl_b vdd vss |
| `code_driver` | in out out_b vdd vss |
| `fine_bank` | node inner f0 ... f126 fb0 ... fb126 vdd vss |
| `tap_stage` | in out inner vdd vss |
| `line_gate` | ref step run trial out inner vdd vss |
| `segment` | in out c0 ... c14 f0 ... f126 fb0 ... fb126 vdd vss |
| `line` | ref step run trial l0 l1 l2 l3 l4 c0 ... c14 f0 ... f126 fb0 ... fb126 vdd vss |

Note that `segment` and `line` call their supply ports `vpwr` and `vgnd`
inside, and benches connect them from a node that is not named `vdd`. ngspice
rewrites a token that matches a parameter name when it sits far along a long
instance line (see `doc/notes/long-instance-lines.md`).

## Fine bank bench

The `fine_bank` bench judges one segment's fine increments where the tap stage sits in the
line. Its deck is written at run time by `benches/fine_bank.py` (through
`benches/gen_fine_bank.py`) and is built like the segment budget deck. An 800 MHz reference
with 50 ps edges comes from a 50 ohm source through `rx` onto the ref net and its 10 fF. The gate runs in run mode, with its run, trial and step inputs from
`code_driver` outputs as in the core, and drives L0 with its own bank, the
reference tap buffer into 55 fF and a dummy detector. The first segment drives L1, which carries
the segment's own bank, the next segment's first cell as a dummy `entry_cell` (ctl on c0), the
quarter tap buffer into 55 fF and a dummy detector. Every code wire, true and
complement, is driven by a `code_driver` and carries 10 fF of wire, and the wires of one waveform
share one driver copy (see Merged decks below). The numerics are those of the line bench (5 ps
maximum step, trtol 1, reltol 1e-4).

The clock runs through the whole transient. Two decks of the same circuit share the schedule
rules, so that the fault of the fine unit reruns only the shorter one:

| Deck (bench) | Coarse | Fine codes | Purpose |
|---|---|---|---|
| `fine_bank.sp` in the run folder (`fine_bank`), 67 ns | 0 | 0 to 3, 20 to 22, 62 to 66, 106 to 108, 122 to 127 | single steps of node units and an inner unit (fine k is 2 modulo 5) at both ends and in the middle, and the increments from fine 0 |
| `segment_lock.sp` (`segment_lock`), 176 ns | 0, 1, 2 | 0 to 3, 20 to 22, 63 to 65, 106 to 108, 124 to 127 | both ends of the fine range, which tracking can reach by drift before a carry, and the ends and middle of the controller's lock range (fine 22 to about 106) at each coarse code where the search may stop |
| | 3 | 22 | tells whether the search at fine 22 stops at coarse 2 |

Coarse 0 to 2 is where the loop locks from 667 to 800 MHz at the three corners. Every change
comes 0.55 ns after a reference edge starts. L0 trails the source by 0.37 ns at ss and fine 0 and
by 0.57 ns at fine 127, where its own bank loads it, so the driven control crosses inside the L0
phase that follows the edge. A fine change only moves load and may come at any phase. A coarse
change from k to k+1 waits for a falling reference edge when k is even and a rising one when k
is odd, so the forward input of element k is low while its control moves, and no runt can
start.

Each code holds five or six half periods. Its figure is the last
rising and the last falling L0 to L1 delay (50% crossings) whose edge and the two edges before it
entered L0 at least 0.25 ns after the change, and that left L1 before the next change. We keep
two edges of history because at ss the nodes do not settle within a phase. With one, the rising
delay at coarse 0 and fine 124 (the first window after the jump from fine 66) read 4.9 ps slower
than the next rising edge at the same code (`doc/notes/fine-bench-history.md`).

`benches/fine_bank_measure.py` reads L0, L1, c0 to c2 and the fine wires that tell each code
from its neighbours. It fails on a missing or garbled wave file, a count of L0 or L1 edges other
than the source's, edges that do not alternate, an L1 edge outside the cycle of its L0 edge, a
code wire that is not at the scheduled code at the end of its window, and a coarse control that
crosses with its element's input high or within 0.1 ns of an L0 edge, and when the search would
stop at a coarse code whose neighbour above is not timed. It prints the delays of every timed code
for the log and these figures: the step and mismatch figures from the `fine_bank` deck, the lock
figures from `segment_lock`, and the `fall_less_rise_*` group from each deck over its own codes.
The deck's name is the measure script's argument, and an unknown name fails:

| Figure | Meaning | Row |
|---|---|---|
| `rise_step_min_ps`, `fall_step_min_ps` | smallest single step at coarse 0 | `fine_bank_rise_monotonic`, `fine_bank_fall_monotonic`, at least 0 |
| `rise_step_max_ps`, `fall_step_max_ps` | largest single step at coarse 0 | |
| `rise_fall_mismatch_pct` | largest difference of the rising and falling increments from fine 0 at coarse 0, over their mean, at the codes from 16 up, signed (positive when the rising edge gains more) | `fine_bank_mismatch`, within 15% |
| `fall_less_rise_max_ps`, `fall_less_rise_min_ps`, `fall_less_rise_worst_ps` | the segment's falling less rising delay over every timed code, coarse path included, and the one of the two with the larger magnitude | |
| `lock_coarse_667`, `lock_coarse_800` | the coarse code at which the search stops: the highest whose rising delay at fine 22 is below a quarter period (one segment is a quarter of the line) | |
| `fall_less_rise_lock_max_ps`, `fall_less_rise_lock_min_ps`, `fall_less_rise_lock_worst_ps` | the same over every timed fine code at those coarse codes | `segment_fall_rise` on the worst, within 5 ps (DR-50) |

The 5 ps of `segment_fall_rise` is what the falling quarter edge's 20 ps leaves for segment 1
beside the rising budget. The fault `fault_circuit_line` (`tests/faults/fine_unit_wrong_phase.patch`)
puts unit 65 on the wrong code phase. Unit 65 is then on up to fine 65 and off from 66, so the
step from 65 to 66 at coarse 0 goes down and `fine_bank_rise_monotonic` fails. A new patch must
keep that step in the bench.

On the present cells the two benches gave the figures below (`signoff sim
signoff/bhitti_line.toml fine_bank --corner CORNER` and the same for `segment_lock`, one checkout
a run, scratch folders `fine_bank-CORNER` and `segment_lock-CORNER` that were not kept, on commit
6eb0355, schematic, up to seven simulations at once on the machine). Delays are in ps; the CPU time
and peak memory are those of `/usr/bin/time -v` around `signoff sim`.

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Row |
|---|---|---|---|---|
| Rising / falling delay at coarse 0, fine 0 | 237.2 / 234.5 | 180.8 / 178.8 | 138.9 / 135.4 | |
| Rising / falling delay at coarse 0, fine 127 | 421.2 / 417.4 | 327.8 / 331.6 | 254.6 / 257.5 | |
| `rise_step_min_ps`, `rise_step_max_ps` | 0.977, 3.097 | 0.835, 2.364 | 0.675, 1.794 | at least 0 |
| `fall_step_min_ps`, `fall_step_max_ps` | 0.710, 4.233 | 0.660, 3.523 | 0.535, 2.789 | at least 0 |
| `rise_fall_mismatch_pct` | -1.53 | -4.84 | -6.17 | within 15% |
| `fine_bank` `fall_less_rise_max_ps` | -1.80 (fine 63) | +4.71 (fine 123) | +3.52 (fine 123) | |
| `fine_bank` `fall_less_rise_min_ps` | -3.80 (fine 127) | -2.33 (fine 2) | -3.74 (fine 2) | |
| `lock_coarse_667`, `lock_coarse_800` | 0, 0 | 1, 1 | 2, 2 | |
| `fall_less_rise_lock_max_ps` | -1.80 (coarse 0, fine 63) | +3.95 (coarse 1, fine 108) | +1.76 (coarse 2, fine 108) | |
| `fall_less_rise_lock_min_ps` | -3.24 (coarse 0, fine 107) | -2.25 (coarse 1, fine 22) | -4.39 (coarse 2, fine 22) | |
| `fall_less_rise_lock_worst_ps` | -3.24 | +3.95 | -4.39 | within 5 ps |
| `segment_lock` `fall_less_rise_worst_ps` (every timed code) | -4.80 (coarse 1, fine 22) | +6.17 (coarse 2, fine 108) | -4.39 (coarse 2, fine 22) | |
| `fine_bank` CPU time, peak memory | 376 s, 1.38 GB | 462 s, 1.38 GB | 534 s, 1.38 GB | |
| `segment_lock` CPU time, peak memory | 536 s, 1.37 GB | 609 s, 1.37 GB | 754 s, 1.38 GB | |

Every row of both benches is met at the three corners. The one code over 5 ps is coarse 2 at tt,
which is not where the tt search stops. The single steps are positive on both edges at every
corner. The nine lock codes at coarse 0 are timed in both decks, after other codes in each
schedule; their rising and falling delays agree between the decks within 0.01 ps at every corner.

The lock codes now include both ends of the fine range (0 to 3 and 124 to 127), because
tracking can drift to either end before a carry. At tt the widened `segment_lock` deck gave
`fall_less_rise_lock_worst_ps` +4.60 at coarse 1 and fine 124 (`signoff sim
signoff/bhitti_line.toml segment_lock --corner tt_027C_1v80 --out build/runs/segment_lock-tt`,
commit 8cc3489, schematic, 2158 s of CPU on a loaded machine, 1.37 GB). That is the first code
above the old worst (+3.95 at fine 108, which the new run repeats as +3.94), so the top of the
range sets the row at tt. Across coarse 1 the figure climbs from -3.21 (fine 2) to +4.60 (fine
124) and falls back to +3.94 at 127. It jumps by about 1.1 ps where an inner unit comes on (fine
k is 2 modulo 5) and drops by about 0.22 ps for each node unit. The codes between 109 and 123
are not timed, and by that pattern fine 123, right after the inner unit 122, would sit near
+4.8 ps, within the 5 ps but with little margin. Coarse 2 at tt, where the tt search does not
stop, reaches +7.09 at fine 124.

At ff the widened deck misses the row. `fall_less_rise_lock_worst_ps` is -5.38 at coarse 2 and
fine 2, against the 5 ps of `segment_fall_rise` (`signoff sim signoff/bhitti_line.toml
segment_lock --corner ff_n40C_1v89 --out build/runs/segment_lock-ff`, commit a1773c4, schematic,
2383 s of CPU on a loaded machine, 1.37 GB). Coarse 2 is where the ff search stops at 667 and
800 MHz. The figure is -5.11, -5.26 and -5.38 at fine 0 to 2 and -4.57 at fine 3, and the old
codes gave -4.39 at fine 22 as their worst, so the bottom of the fine range, which tracking
reaches only after drifting about 20 codes below the lock, is 1 ps past the limit. The cells are
unchanged; this is a finding of the wider coverage, not a change of the segment. The ss corner
has not been run with the new codes.

The codes between the timed groups are still not in the row. `benches/fine_bank_ends.sp`
(written by `benches/gen_fine_bank.py`, run with `signoff sim benches/line_sweep.toml
fine_bank_ends --corner CORNER`, out of CI) times some of them in the merged form: fine 7, 8,
12, 13, 17, 18, 22, 112, 113, 117, 118, 122 and 123 at coarse 0 to 2, and fine 22 at coarse 3.
The falling less rising delay jumps up at the first code that holds a new inner unit (fine k is 3
modulo 5) and falls by about 0.1 to 0.2 ps for each node unit after it, so these codes hold its
local peaks and troughs near both ends of the range. Figures in ps, schematic, on c460273:

| Corner (run) | Lock coarse | Low end (fine 7, 12, 17) | High end (fine 113, 118, 123) | Worst at the lock coarse, these codes | Same, `segment_lock` codes | CPU, peak memory |
|---|---|---|---|---|---|---|
| tt_027C_1v80 (`fine_bank_ends_tt`) | 1 | -2.95, -2.73, -2.50 | +4.26, +4.55, +4.82 | +4.82 (fine 123) | +4.59 (fine 124) | 672 s, 0.48 GB |
| ff_n40C_1v89 (`fine_bank_ends_ff`) | 2 | -5.17, -4.90, -4.64 | +2.16, +2.48, +2.81 | -5.17 (fine 7) | -5.38 (fine 2) | 758 s, 0.48 GB |

At tt the top of the range peaks at fine 123, 0.22 ps above the worst of the sign-off codes and
0.18 ps inside the 5 ps of `segment_fall_rise`. At ff the miss is wider than fine 0 to 2, because
fine 7 is past the limit as well (-5.17), while fine 12 (-4.90) and the troughs above it are
inside. Fine 4 to 6 are not timed, and by the pattern they lie between -4.6 and -5.2. So the ff
miss covers at least fine 0 to 2 and 7 at the ff lock code, on unchanged cells, and more coverage
cannot bring the row back. These two runs took 11 to 13 CPU minutes each on a loaded machine, over the 10 minutes a
corner we allowed for wider coverage, so the deck stays out of CI. ss was not run.

With the fault patch applied to a copy of the tree, the `fine_bank` bench at ss gave
`rise_step_min_ps` -1.083 and `fall_step_min_ps` -0.844, so
`fine_bank_rise_monotonic` fails as the fault entry expects (scratch run on the patched copy of
commit 6eb0355, schematic, 320 s of CPU). It was run with `signoff sim` on the patched copy, not
with `signoff run`, which applies the patch itself.

## Line bench

The `line` bench is a command bench, `benches/line.py`. It writes two decks for the corner's
process (`SIGNOFF_PROCESS`), runs them one after the other in one ngspice thread each, and
composes the line's figures from both. The whole-line deck comes from `benches/line_deck.py` and
the segment deck from `benches/line_segment.py`. Both use a 5 ps maximum step, trtol 1 and
reltol 1e-4 (`doc/notes/line-bench-numerics.md`). Every select wire and every code wire, true and
complement, is driven by a `code_driver` and carries 10 fF of wire, so no ideal source drives a
cell input. The code wires that carry one waveform share one driver copy (Merged decks below).

| Deck | Circuit | Schedule | Figures it gives |
|---|---|---|---|
| `line_whole.sp`, 63 ns | the whole line with the loads above, the gate copy with its P0 loads, the detector pair on L4 and P0, the tap buffers on L0 and L1 into 55 fF each | fine 0 to 3, 62 to 66 and 124 to 127 under the continuous 800 MHz clock at the fine sweep coarse code, then one stopped-clock slot at coarse 0 and fine 0 | fine steps, fine range, both phases at L4, the P0 pulse, the least delay |
| `line_segment.sp`, 37 ns | segment 1 where it sits in the line, as on the fine bank bench: the receiver and gate drive L0 with its own bank, and L1 carries the next segment's first cell, the quarter tap buffer and a dummy detector | coarse 0 to 15 at fine 0, one stopped-clock slot each | the segment's delay at every coarse code, and so each element's step |

The 55 fF on each tap buffer stands for eight flop clock pins and 40 fF of wire. The reference
comes from a 50 ohm source with 50 ps edges (through `rx` in the segment deck), and the gate is
in run mode.

### Fine part

The fine part runs first, from the operating point. It times fine 0 to 3, 62 to 66 and 124 to
127. The line feeds the segments' banks in rotations 0 to 3 inside every whole group of five
codes, so a step from n to n+1 adds four node units when n is 1 modulo 5, and one inner unit and
three node units otherwise (the steps from 125 up add node units only, since codes 125 and 126
form no whole group). These codes give each kind of step at both ends and in the middle of the
range. A code holds six to eight half periods, and its figure is taken, as on the fine bank
bench, from the last edge of each direction that entered L0 with the two edges before it at least
0.25 ns after the change and left L4 before the next change.

The fine sweep coarse code is `FINE_SWEEP_COARSE` in `benches/line_deck.py`: coarse 0 at ss, 1 at
tt and 2 at ff, where the search at fine 22 stops from 667 to 800 MHz. It must be a code at which
the rising delay passes the 800 MHz period between fine 0 and fine 127, and the measurer fails
when it does not. The bench picks the code, the slot lengths and the stop time by process, not by
supply, so a crossing such as ff at 125 C and 1.71 V runs the ff schedule.

The gate copy passes one reference pulse in eight, as in the core. A `div8` on the ref net gives
`sample`, a kit `sky130_fd_sc_hd__and2_1` forms `sample AND run`, and that drives the copy's run
input. The divider starts at count 0 from an `.ic`, because a TSPC counter has no operating point
of its own, so the copy passes the ninth rising edge and every eighth after it. The measurer
requires every P0 pulse to start within a quarter period of a rising L0 edge, the pulses to come
exactly eight cycles apart, and no sample to be missing at either end of the clock. P0 is then
low for seven periods, so its low time is no phase of the clock, and `low_time_min_pct` comes
from L4 alone.

After the fine part the clock stops low, the line drains, and the codes go to coarse 0 and fine
0. One slot with a rising and a falling edge then gives the line's least delay on both edges.

### Coarse part

The segment deck runs coarse codes 0 to 15 at fine 0, one slot each, with the clock stopped
between slots. Slot 0 holds a rising and a falling edge and every later slot three edges, so that
each slot ends at the idle level that the next change needs. A change from k to k+1 must find
the forward input of element k low, and that input follows L0, inverted for odd k. The next
change therefore waits until the slot's last edge has passed L0 and the forward chain of element
k. After slot 0 it also waits for the edge to leave L1, because c0 drives the next segment's first
cell there. The slot lengths come from estimates of the segment's delays (`SEGMENT_DELAY`). The
measurer checks every change on the waveforms: the control must cross while L0 sits at the safe
level, its last edge must lie far enough back, and L0 may not move within 0.1 ns after it.

### How the line's figures are composed

The line's coarse figures are built from the whole line's least delay and the segment's element
steps. For coarse code k at fine 0 we take

    line delay(k) = line delay(0) + 4 * (segment delay(k) - segment delay(0))

on each edge, so a line element step is four times the segment's, for example
`delay_max_ps` = `delay_min_ps` + 4 * (segment at 15 less segment at 0).

This holds because the four segments are one cell on one code. At fine 0 every bank is off, so
the rotations of the banks do not matter, and every segment sees the same loads at its input and
output whatever the coarse code. A coarse step changes only the path between the entry cell's
forward NAND and its return NAND, inside the segment. The edge that enters and the edge that
leaves a segment have the same shape at every coarse code, so the difference of two codes is the
same in each segment. The segment deck places segment 1 between its real neighbours (the gate and
its L0 bank on one side, the next segment's first cell and the quarter tap buffer on the other)
rather than at an ideal source, so even the little that the input edge adds to the first forward
NAND is the line's own. What the segment deck does not see, the gate and the last tap's loads,
is in the least delay, which the whole line gives.

The composed figures are the coarse ones:

| Figure | Composed as |
|---|---|
| `delay_max_ps` | `delay_min_ps` plus four times the segment's rise from coarse 0 to 15 |
| `coarse_step_max_ps`, `coarse_step_min_ps`, `coarse_fall_step_*` | four times the segment's largest and smallest element step |
| `element_step_spread_pct` | the segment's spread, which a factor of four leaves as it is |
| `fine_range_coarse_steps` | the whole line's fine range over four times the segment's largest rising step |
| `codes_per_coarse_step` | four times the segment's mean step over the line's mean fine step |

The whole line gives the rest directly:

| Figure | Meaning |
|---|---|
| `delay_min_ps`, `delay_min_fall_ps` | coarse 0, fine 0, rising and falling |
| `fine_step_max_ps`, `fine_step_min_ps` | largest and smallest single step at 0 to 3, 62 to 66 and 124 to 127, the worse of rising and falling (`fine_step`, `fine_monotonic`) |
| `fine_range_ps` | fine 127 less fine 0, rising |
| `high_time_min_pct`, `low_time_min_pct`, `phase_min_pct` | least high time at L4 and of the P0 pulse, least low time at L4, and the least of both, in percent of the period (`line_pulse_width`, at least 40%, DR-35, DR-58); `high_time_l4_min_pct`, `low_time_l4_min_pct` and `high_time_p0_min_pct` per node |

`element_step_spread_pct` is the largest difference of one element's step from the mean of the
15, over the mean, with rising and falling steps each against their own mean, signed, the larger
magnitude (`coarse_element_match`, within 10%, DR-47). A phase counts when every code in force
over the flight of its two edges lies within one step, so the jumps between the three groups of
codes are not read as phases.

`benches/line_measure.py` fails on a missing or garbled wave file, a count of edges other than the
source's at any tap, edges that do not alternate, an output edge outside the cycle of its L0 edge,
P0 pulses that break the rule above, a code that is not where the schedule says, a coarse change
that breaks its rule, and a segment code missing from the composition. `benches/line.py` fails
when a deck's ngspice run fails or leaves no cost line. It prints every timed delay, every single
step, the segment's delay at every coarse code and every composed element step for the log, and
then the figures and each deck's CPU seconds.

The sweep of every fine code is `make line-sweep`. It runs the fine part alone in four decks,
`benches/line_sweep_0.sp` to `_3.sp` (codes 0 to 32, 32 to 64, 64 to 96 and 96 to 127, so every
step lies inside one deck), with `signoff sim benches/line_sweep.toml line_sweep_N --corner CORNER`
at as many runs at once as `.ci/jobs` allows. `benches/line_sweep_collect.py` then reads the four
run folders and prints every step, the largest and the smallest, and the least high and low time.
It fails on a missing folder, step or figure. The sweep is outside CI. Its decks are plain decks,
so they still pick the fine sweep coarse code by supply and suit the sign-off corners only.

## Merged decks

Between two codes of a schedule most fine code wires do not move, and many of those that do move
switch together. The line, `segment_lock` and `fine_bank` decks therefore draw one by one only the
wires that the measurement reads and the wires whose waveform no other wire shares, and join the
rest. Two wires are joined when they carry the same waveform over the whole deck and reach the
same side (tap node or inner node) of every bank in the deck. In each bank their units become one
copy of the `fine_unit` devices with `m` and `mult` set to the count, on one merged wire pair
(for example `f_g4` and `fb_g4`), and their drivers become one copy of the `code_driver` devices
at the same count, with 10 fF of wire for every wire it stands for. The merged driver's input
follows the schedule of the group's lowest wire, so every unit still sees a real driver edge.
The sign-off runs at nominal mismatch, where the merge is exact. The kit scales mismatch by
1/sqrt(w l mult), so a merged copy would stand for the mean of its units in a mismatch run.

In the line the segments take rotated wire orders, so a wire's class is its side in each of the
six banks (L0, the four segments and P0), and wires five codes apart share one. In the segment
decks both banks (segment 1 and L0) take rotation 0, so there are two classes, the inner units
(fine k is 2 modulo 5) and the node units. `benches/quarter_reduce.py` does the merge
(`waveform_labels`, `grouped_line`, `grouped_segment`, `grouped_bank` and `grouped_drivers`),
and the deck lists the members of every merged wire in a comment.

Take the whole-line deck as an example. Its fine codes are 0 to 3, 62 to 66 and 124 to 127, and
fine 0 again for the stopped-clock slot. Units 3 to 61 are off up to fine 3, on from 62 to 127
and off in the slot, so they carry one waveform, and so do units 66 to 123. Units 3, 61, 66 and
123 stay drawn because the measurement reads them, and the rest join in five classes each
(`g4` to `g8` and `g67` to `g71`). The deck draws 14 wires (0 to 3, 61 to 66 and 123 to 126) and
10 merged wires, where it drew 127.

Coarse cells past the highest turning cell are static, because the turning element holds its
forward output high. The merged decks keep cells 0 to one past the highest coarse code of the
schedule and tie the last cell's return input high, as the chain's end cell is. The whole-line
deck keeps at least cells 0 to 2. With cells 0 and 1 alone (ss, coarse 0) its operating point
met a singular matrix and needed gmin stepping, which the bench counts as a failure. The
segment deck of the line bench runs coarse 0 to 15 and keeps every cell, but it stays at fine 0,
so its whole bank is static and joins by class (f0 stays drawn, because the measurement reads
it). `segment_lock` keeps cells 0 to 4.

`benches/segment_lock.sp` is written by `benches/gen_fine_bank.py` and holds the merged kit
devices, so a test checks that it matches the generator, and a change of `fine_unit` or
`code_driver` shows there. The `fine_bank` deck is written at run time from the netlists under
`spice/`, because the fault of the fine unit patches `spice/fine_bank.spice`. A drawn unit keeps
the wire order of the bank's own netlist, so the crossed unit 65 of the fault reaches both
banks, and a crossed unit that the schedule would merge stops the bench. `benches/line.py
--full` and `benches/fine_bank.py --full` write the old form with every unit, driver and cell
drawn. The sweep decks are not merged.

Note that the merged devices are written from the schematics of `fine_unit` and `code_driver`.
An extracted netlist of those cells would reach the drawn units only.

### Both forms

The old form's figures come from the clean-clone CI of 15ec327 (run folders
`spec/BENCH/CORNER` of that CI, schematic), whose decks are the same as the `--full` form of
this tree. The merged form was run with `signoff sim signoff/bhitti_line.toml BENCH --corner
CORNER --out build/runs/NAME` on commit 081ed10 (schematic, folders not kept). The ss line run
`line_merged_ss2` is on c460273, whose only change to the decks is the ss deck's cells 0 to 2
(`doc/notes/merged-line-operating-point.md`). The tt runs of `line` and `segment_lock` started at
a load average of about 2 on the eight cores, and the later runs ran at a load of 7 to 8, which
inflates their CPU seconds by an amount we have not measured. The old form's CPU seconds come
from CI at five jobs.

Line bench (`line_merged_tt`, `line_merged_ss2` and `line_merged_ff`):

| Figure (row, limit) | tt old | tt merged | ss old | ss merged | ff old | ff merged |
|---|---|---|---|---|---|---|
| `delay_min_ps` (coarse_range_low, at most 1125) | 723.22 | 723.22 | 948.88 | 948.88 | 555.79 | 555.79 |
| `delay_max_ps` (coarse_range_high, at least 1650) | 6185.02 | 6185.12 | 8206.32 | 8206.32 | 4974.35 | 4974.21 |
| `fine_step_max_ps` (fine_step, at most 12) | 5.939 | 5.939 | 6.949 | 6.949 | 4.688 | 4.722 |
| `fine_step_min_ps` (fine_monotonic, at least 0) | 2.611 | 2.647 | 2.586 | 2.587 | 2.043 | 1.993 |
| `fine_range_coarse_steps` (fine_range, at least 1.25) | 1.5673 | 1.5673 | 1.4544 | 1.4544 | 1.4985 | 1.4984 |
| `phase_min_pct` (line_pulse_width, at least 40) | 48.69 | 48.69 | 47.01 | 47.01 | 48.85 | 48.85 |
| `element_step_spread_pct` (coarse_element_match, within 10) | 6.85 | 6.86 | 8.50 | 8.50 | 6.63 | 6.63 |
| CPU (whole line + segment), peak memory | 2439 s (2083 + 354), 3.27 GB | 538 s (449 + 88), 0.93 GB | 1999 s (1676 + 322), 3.27 GB | 777 s (646 + 130), 0.92 GB | 3065 s (2572 + 491), 3.27 GB | 1001 s (879 + 120), 0.97 GB |

`segment_lock` (`segment_lock_merged_tt`, `_ss` and `_ff`):

| Figure (row, limit) | tt old | tt merged | ss old | ss merged | ff old | ff merged |
|---|---|---|---|---|---|---|
| `segment_lock` `fall_less_rise_lock_worst_ps` (segment_fall_rise, within 5) | 4.597 | 4.593 | -3.862 | -3.863 | -5.382 | -5.384 |
| `segment_lock` `lock_coarse_800` | 1 | 1 | 0 | 0 | 2 | 2 |
| `segment_lock` `fall_less_rise_worst_ps` | 7.092 | 7.093 | -5.698 | -5.695 | -5.382 | -5.384 |
| `segment_lock` CPU, peak memory | 1715 s, 1.37 GB | 426 s, 0.47 GB | 1447 s, 1.37 GB | 493 s, 0.47 GB | 2213 s, 1.37 GB | 872 s, 0.47 GB |

Every timed delay of the merged form is within 0.05 ps of the old form's (every timed code of the
three benches at the three corners was compared), and no row changes its verdict. A single fine step moves by up to 0.05 ps, since it
is the difference of two delays that each carry their own timestep error, and a composed element
step, four times the difference of two segment delays, by up to 0.37 ps (ff). The merged line
bench needs 0.92 to 0.97 GB, and the segment decks 0.45 to 0.48 GB. `fine_bank` falls to 40 to
52% of its old CPU.

The line bench's CPU falls to 22 to 39% of the old form's and `segment_lock`'s to 25 to 39%,
although the ss and ff runs shared the machine with more work than the tt runs. The tt figures
(538 s and 426 s) are under the 15 and 10 CPU minutes a corner that the two benches were cut
for. The ff figures (1001 s and 872 s) are over, and we cannot tell from one run each how much of
that is the load. With the drawn wires merged, most of what is left is the rest of the circuit:
in the whole-line deck the 14 drawn wires hold about a quarter of the devices, and the gate, the
detectors, the dummies, the divider and the coarse cells the rest.

`fine_bank` (`fine_bank_merged_tt`, `_ss` and `_ff`):

| Figure (row, limit) | tt old | tt merged | ss old | ss merged | ff old | ff merged |
|---|---|---|---|---|---|---|
| `rise_step_min_ps` (fine_bank_rise_monotonic, at least 0) | 0.8321 | 0.8322 | 0.9772 | 0.9777 | 0.6718 | 0.6789 |
| `fall_step_min_ps` (fine_bank_fall_monotonic, at least 0) | 0.658 | 0.6607 | 0.7119 | 0.7122 | 0.5388 | 0.5263 |
| `rise_fall_mismatch_pct` (fine_bank_mismatch, within 15) | -4.842 | -4.843 | -1.51 | -1.49 | -6.174 | -6.122 |
| CPU, peak memory | 721 s, 1.35 GB | 290 s, 0.45 GB | 552 s, 1.35 GB | 277 s, 0.45 GB | 750 s, 1.35 GB | 387 s, 0.46 GB |

With the fault patch applied to a copy of the tree, the merged `fine_bank` bench at tt gave
`rise_step_min_ps` -0.894 and `fall_step_min_ps` -0.679, so `fine_bank_rise_monotonic` fails
as the fault entry expects (`signoff sim` on the patched copy of 081ed10, run folder
`fine_bank_fault_tt`, schematic, 216 CPU s, 0.45 GB).

## Results

The runs in this section are of the full form, every unit, driver and cell drawn. The two-deck
bench has been run once, at tt_027C_1v80 (`signoff sim signoff/bhitti_line.toml line
--corner tt_027C_1v80 --out build/runs/line-tt`, commit 8cc3489, schematic, folder not kept). The
table sets it beside the one-deck bench of the same cells, whose last figures are those of the
CI of f159fa9. Neither the cells nor the one-deck bench changed between f159fa9 and the tree the
two-deck bench came from, so the differences are the bench's own.

| Figure | One deck (CI of f159fa9) | Two decks (`line-tt`) | Moved by | Limit |
|---|---|---|---|---|
| `delay_min_ps` | 723.2 | 723.22 | 0.0 | at most 1125 |
| `delay_max_ps` | 6192.9 | 6185.02 | -7.9 (-0.13%) | at least 1650 |
| `coarse_step_max_ps`, `coarse_step_min_ps` | 386.0, 339.4 | 383.94, 345.61 | -2.1, +6.2 | |
| `coarse_fall_step_max_ps`, `coarse_fall_step_min_ps` | 390.0, 344.0 | 388.98, 349.98 | -1.0, +6.0 | |
| `element_step_spread_pct` | +7.06 | +6.85 | -0.21 | within 10% |
| `fine_step_max_ps`, `fine_step_min_ps` | 5.70, 2.81 | 5.94, 2.61 | +0.24, -0.20 | at most 12, at least 0 |
| `fine_range_ps`, `fine_range_coarse_steps` | 601.5, 1.558 | 601.76, 1.567 | +0.3, +0.009 | at least 1.25 |
| `codes_per_coarse_step` | 77.0 | 76.85 | -0.15 | |
| `phase_min_pct` | 48.68 | 48.69 (P0 pulse; L4 49.92 high, 49.73 low) | 0.0 | at least 40 |
| CPU time, peak memory | 2398 s, 3.21 GB | 2875 s (2493 s whole line, 380 s segment), 3.27 GB | | |

Every row is met at tt. The composed line delay at coarse 15 is 7.9 ps short of the one-deck
line's, about 0.5 ps an element. That is the part of an element step that the segment's input
and output edges do not share with the line's, and it is a hundredth of a percent of the range
the row asks for. The element steps alternate between about 346 to 358 ps and 376 to 384 ps on
the rising edge (and the other way on the falling edge), because the forward chain inverts, so
odd and even elements see opposite edges. The one-deck line showed the same pattern.

The fine figures moved by up to 0.24 ps although the fine part's schedule is unchanged. The copy
now passes one pulse in eight, and the detector's clock input on P0 kicks back onto L4 only in
those cycles, so the timed edges sit in cycles with a different P0 history. The delays at fine 0
are equal to 0.01 ps and those at fine 127 differ by 0.3 to 0.4 ps. The least P0 high time did
not move (48.69% against 48.68%).

The CPU figures of `line-tt` come from a machine that ran ten to twelve simulations on eight
cores. On that machine the `segment_lock` run of the same hour took 2158 s for its 176 ns deck,
where the CI of f159fa9 took 526 s for the 96 ns deck of the time (about 960 s at 176 ns), so
the `line-tt` figure is likely inflated by about that factor. It is above the 20 CPU minutes a
corner that the bench was cut for, and the whole-line deck is most of it: 63 ns of transient
under the clock, where the one-deck bench held 131 to 156 ns. Its fine part cannot be shortened
without dropping codes or the two edges of history.

At ss_125C_1v71 the two-deck bench ran once as well (`signoff sim signoff/bhitti_line.toml line
--corner ss_125C_1v71 --out build/runs/line-ss`, commit a1773c4, schematic, folder not kept),
against the CI of f159fa9:

| Figure | One deck (CI of f159fa9) | Two decks (`line-ss`) | Moved by | Limit |
|---|---|---|---|---|
| `delay_min_ps` | 948.9 | 948.88 | 0.0 | at most 1125 |
| `delay_max_ps` | 8219.5 | 8206.32 | -13.2 (-0.16%) | at least 1650 |
| `coarse_step_max_ps`, `coarse_step_min_ps` | 516.7, 449.9 | 503.57, 463.55 | -13.1, +13.7 | |
| `element_step_spread_pct` | +8.87 | +8.50 | -0.37 | within 10% |
| `fine_step_max_ps`, `fine_step_min_ps` | 6.60, 2.57 | 6.95, 2.59 | +0.35, +0.02 | at most 12, at least 0 |
| `fine_range_ps`, `fine_range_coarse_steps` | 732.2, 1.417 | 732.42, 1.454 | +0.2, +0.037 | at least 1.25 |
| `phase_min_pct` | 46.95 | 47.01 (L4 high; P0 pulse 48.16) | +0.06 | at least 40 |
| CPU time, peak memory | 2141 s, 3.21 GB | 2148 s (1827 s whole line, 319 s segment), 3.27 GB | | |

Every row is met at ss. Here the composition moves the largest and smallest element steps by
about 13 ps each (2.5% and 3.0%), which is more than at tt, although the total over the 15
elements moves by only 13.2 ps. The spread, which the row judges, comes out 0.37 points lower.
We have not yet found which part of the element step the segment deck does not share with the
line at ss; the receiver that the segment deck puts in front of the gate, and the coarse changes
that the one-deck bench made while an edge was still returning through segment 4, are the two
differences we would look at first. Until then the composed element figures at ss carry that
uncertainty of about 13 ps an element, which leaves `coarse_element_match` 1.5 points from its
limit either way.

At ff_n40C_1v89 only the segment deck has been run, as a plain deck written by
`benches/line_segment.py` for ff (`signoff sim` on a scratch configuration, folder
`build/runs/line_segment-ff`, commit a1773c4, schematic, 506 s of CPU, 1.35 GB). It gives a
segment of 138.98 ps at coarse 0 and 1243.62 ps at coarse 15, rising. Four times its element
steps are 279.9 to 314.1 ps rising and 283.4 to 304.4 ps falling (one deck: 281.9 to 312.1 and
283.5 to 305.1), and `element_step_spread_pct` is +6.63 (one deck: +5.83). With the one-deck
least delay of 555.7 ps the composed `delay_max_ps` would be 4974.3 ps (one deck: 4978.6). These
are not sign-off figures, because the whole-line deck of the same run is missing.

The one-deck bench's figures at the
three corners, from `signoff sim` runs on the present cells (`line-ss` on the cell commit fe4acef,
`line-tt` on 2966ece and `line2-ff` on 3ec4978, scratch folders that were not kept), were these:

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| `delay_min_ps` | 948.9 | 723.2 | 555.7 | at most 1125 |
| `delay_max_ps` | 8219.4 | 6192.9 | 4978.6 | at least 1650 |
| `coarse_step_max_ps`, `coarse_step_min_ps` | 516.7, 449.9 | 386.0, 339.4 | 312.1, 281.9 | |
| `coarse_fall_step_max_ps`, `coarse_fall_step_min_ps` | 526.8, 447.7 | 390.0, 344.0 | 305.1, 283.5 | |
| `element_step_spread_pct` | +8.98 | +7.13 | +5.83 | within 10% |
| Fine sweep at coarse | 0 | 1 | 2 | |
| Rising / falling delay at fine 0 (ps) | 948.9 / 937.6 | 1081.6 / 1070.3 | 1149.3 / 1129.3 | |
| Rising / falling delay at fine 127 (ps) | 1681.1 / 1667.9 | 1683.1 / 1700.5 | 1619.6 / 1630.7 | |
| `fine_step_max_ps`, `fine_step_min_ps` | 6.60, 2.58 | 5.70, 2.78 | 4.49, 2.04 | at most 12, at least 0 |
| `fine_range_ps`, `fine_range_coarse_steps` | 732.2, 1.417 | 601.5, 1.558 | 470.3, 1.507 | at least 1.25 |
| `codes_per_coarse_step` | 84.1 | 77.0 | 79.6 | |
| `high_time_min_pct`, `low_time_min_pct` | 46.9, 49.5 | 48.7, 49.1 | 48.8, 49.0 | |
| `phase_min_pct` | 46.9 | 48.7 | 48.8 | at least 40 |
| CPU time, peak memory | 1629 s, 3.18 GB | 1827 s, 3.18 GB | 2523 s, 3.22 GB | |

The one-deck bench met every row at the three corners. Both edges now travel the line alike, so the low phase
that collapsed at the top of the fine range on the earlier cells (27.2% at ss) stays near half
the period, and the rising delay keeps growing to fine 127. The tapered cells 1 and 2 bring
element 0 within 9% of the mean, where it was 26 to 32% over.

The one-deck bench cost 27 to 42 CPU minutes a corner on this machine and 2141, 2398 and 2903 s
in the CI of f159fa9, with the ff run at 48 of its 60 minutes.

## Every-code sweep

`make line-sweep` runs four decks of 32 codes under the 800 MHz clock at the fine sweep coarse
code of the corner (schematic), then `benches/line_sweep_collect.py` on the four run folders. The
decks ran on the cells of commit 16aa91b, unchanged since, with the sweep decks committed in
0361139: ss_125C_1v71 on the commit e1a8420, and tt_027C_1v80 and ff_n40C_1v89 on 280ae1b, two
commits of a try that was cut off and whose work came back as 0361139; neither commit was kept
(`make line-sweep CORNER=...`, run folders under `build/line_sweep/` of a working tree, not kept).
The tt and ff decks ran six at a time on eight cores. Steps (ps):

| Step from n to n+1 | Units added | ss rising | ss falling | tt rising | tt falling | ff rising | ff falling |
|---|---|---|---|---|---|---|---|
| n 1 modulo 5, up to 121 | four node units | 3.90 to 4.37 | 2.85 to 3.43 | 3.47 to 3.75 | 2.49 to 3.01 | 2.82 to 3.00 | 1.98 to 2.40 |
| every other n up to 124 | one inner and three node units | 5.50 to 6.44 | 5.20 to 6.80 | 4.51 to 5.22 | 4.94 to 5.71 | 3.57 to 4.04 | 3.96 to 4.58 |
| 125 and 126 | node units only | 3.04 to 4.30 | 2.58 to 2.82 | 2.96 to 3.73 | 2.79 to 2.98 | 2.67 to 2.94 | 2.05 to 2.24 |

| Corner | Coarse code | Largest step | Smallest step | Sum rising | Sum falling | Least high time | Least low time | CPU s of the four decks | Peak memory a deck |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v71 | 0 | 6.80 ps | 2.58 ps | 730.9 ps | 727.4 ps | 47.3% | 49.5% | 1663, 1724, 1667, 1936 | 3.23 GB |
| tt_027C_1v80 | 1 | 5.71 ps | 2.49 ps | 600.6 ps | 628.7 ps | 48.7% | 49.1% | 2408, 2450, 2569, 2581 | 3.24 GB |
| ff_n40C_1v89 | 2 | 4.58 ps | 1.98 ps | 469.6 ps | 499.6 ps | 48.8% | 49.0% | 3063, 3146, 3118, 3345 | 3.25 GB |

At every corner every one of the 127 steps is positive on both edges, the largest is below the 12
ps of `fine_step`, and the smallest is above zero, so `fine_monotonic` holds over every code, not
only at the covering codes of the line bench. The steps do not grow towards the top of the range
(at ss 4.28 to 6.40 ps rising from 42 to 85 and 3.04 to 6.44 from 85 to 127). The least high and
low times are those at L4 and P0 over every code. The CPU seconds of the tt and ff decks are those
of six runs sharing eight cores; how loaded the machine was during the ss decks was not recorded.

The first run of the deck of codes 96 to 127 at ss stopped in its post script, because the wave
file gave the same time twice near 128 ns, where ngspice cut its step below the seven digits that
`wrdata` wrote. The decks now write ten digits (`doc/notes/wave-time-digits.md`).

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
