# Crossing corners

The sign-off corners pair the ends of the ranges in the usual way: slow silicon hot at 1.71 V,
fast silicon cold at 1.89 V, and typical silicon at 27 °C. The specification's ranges also allow
the pairs in between, and a block can stop working at one of them without showing it at the
sign-off corners. We therefore ran each block's own bench once at those crossings, outside CI,
before counting the corners as closed. Every figure on this page is from the schematic.

## What each crossing stresses

**Slow and cold** (`ss_n40C_1v71`). At -40 °C the threshold voltages are highest, and at 1.71 V
that leaves the slow devices the least overdrive of any corner, while their mobility is at its
best. Plain inverter chains come out a little faster than at ss_125C_1v71, but paths that lean
on overdrive can be slower. It is the corner to watch for the detector's decision time against
the high time of its clock, the divider's strobe setup and the step flops' clock-to-output.

**Fast and hot at low supply** (`ff_125C_1v71`). Fast silicon at 125 °C leaks the most, and the
low supply leaves the least charge on a node. This stresses the nodes that hold a level between
clock edges, that is the divider's TSPC stages and the detector's decision, which must hold for
eight reference cycles.

**Typical at both temperature ends** (`tt_n40C_1v80`, `tt_125C_1v80`). These move temperature
alone at the nominal supply, so a drift with temperature can be told apart from one with process
or supply.

**Passives against transistors** (`ss_125C_1v71_rclow`, `ff_n40C_1v89_rchigh`). The kit's
resistor and capacitor corners are independent of the transistor corners, and the sign-off ties
the high passive corner to ss and the low one to ff. Here each is taken at the other end. Our
cells contain no kit passives, so this moves only the bench loads (the wire and pin estimates,
which are drawn as MIM capacitors) and with them the edges that each block receives and drives.

## Running them

`make crossings` runs `rx`, `pd`, `div8`, `step_flop` and `tap_buffer`, and the line benches
`line`, `fine_bank` and `segment_lock`, at every crossing, one run at a time, as `signoff sim
benches/crossings.toml BENCH --corner CORNER`. Each run goes to the
folder `BENCH-CORNER` under `build/crossings` (set `CROSS_OUT` to move it). `CROSSINGS` and
`CROSS_BENCHES` narrow the set, for example:

```
make crossings CROSSINGS=tt_125C_1v80 CROSS_BENCHES=pd
```

`benches/crossings.toml` includes the sign-off configuration and adds the crossing corners, so the
benches, cells and rows are the sign-off's own. It is kept out of `signoff/` because `.ci/run`
signs off every configuration in that folder. It also sets trtol to 1 and reltol to 1e-4 for
every deck, because the block decks otherwise run at ngspice's default tolerances. The maximum
step stays as each deck sets it, which is 2 ps in `rx`, `step_flop` and `tap_buffer`, 5 ps in `pd`
and 10 ps in `div8`. The divider's rows are a ratio and edge counts, but its setup figures carry
that 10 ps step.

A corner takes 4.0 to 5.6 CPU minutes for the five block benches, most of it in `pd`, with a peak
of 460 MB (the `pd` run).

The line bench takes its fine sweep coarse code, slot lengths and stop time from the corner's
process, so ff at 125 C and 1.71 V runs the ff schedule (coarse 2) and not the one of the corner
with the nearest supply. The `fine_bank` and `segment_lock` decks time the same codes at every
corner. The three line benches cost about half an hour of CPU a crossing together, so
`CROSS_BENCHES=line` and the like are the usual way to run them.

## Results

Every row held at every crossing, and no block stopped working. The line benches (`line`,
`fine_bank` and `segment_lock`) have not been run at the crossings yet, so the rows below are
those of the five block benches. The latest runs were made with
`make crossings` on the present cells (tap stage 5/2.5 and 16/8 um, detector benches with the
stage's inner node loaded, commit cf3dc4c), with `CROSS_OUT` in scratch folders named
`BENCH-CORNER` that were not kept, on the schematic. The 36 runs took 846 s of CPU together. The
`pd` runs in the first pass failed at once, because their decks still gave the stage no inner
port, and were run again after that fix. The figures of the rows:

| Crossing | `rx_input` | `rx_rise` / `rx_fall` | `pd_offset`, `pd_hold`, hold droop | `div8` ratio, launch, sample | `step_flop_match`, `step_flop_levels` |
|---|---|---|---|---|---|
| ss_n40C_1v71 | 5.44 fF | 51.0 / 41.1 ps | -1.28 ps, 0, 33.4 mV | 8.0000, 2, 3 | 0.14 ps, 0 |
| ff_125C_1v71 | 6.25 fF | 39.0 / 38.3 ps | -4.50 ps, 0, 3.0 mV | 8.0000, 2, 3 | 0.14 ps, 0 |
| tt_n40C_1v80 | 5.67 fF | 37.3 / 31.7 ps | -1.48 ps, 0, 6.7 mV | 8.0000, 2, 3 | 0.12 ps, 0 |
| tt_125C_1v80 | 6.15 fF | 42.5 / 39.6 ps | -1.48 ps, 0, 5.6 mV | 8.0000, 2, 3 | 0.14 ps, 0 |
| ss_125C_1v71_rclow | 5.94 fF | 46.4 / 41.6 ps | -4.46 ps, 0, 14.3 mV | 8.0000, 2, 3 | 0.17 ps, 0 |
| ff_n40C_1v89_rchigh | 5.90 fF | 34.4 / 30.1 ps | -0.49 ps, 0, 2.7 mV | 8.0000, 2, 3 | 0.09 ps, 0 |

The detector offset moved from between -2.5 and +4.5 ps to between -4.5 and -0.5 ps with the
larger stage and the inner-node load, and stays well inside the 12 ps row. The table below is the
first pass, on the cells and decks of commit ed84f6d, with more figures of each block. Each run is
named by its folder.
The `div8` figures are given at 667 / 800 MHz, and edges and delays as rising / falling. Note
that `rx_rise` and `rx_fall` are set at the typical corner only, so at the crossings they are
shown against the same limit for reference.

| Block | Crossing | Figures | Rows | Run |
|---|---|---|---|---|
| `rx` | ss_n40C_1v71 | cin 5.44 fF, edges 50.9 / 41.1 ps, delay 126.8 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ss_n40C_1v71` |
| `rx` | ff_125C_1v71 | cin 6.24 fF, edges 38.9 / 38.2 ps, delay 97.0 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ff_125C_1v71` |
| `rx` | tt_n40C_1v80 | cin 5.68 fF, edges 37.2 / 31.6 ps, delay 98.6 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-tt_n40C_1v80` |
| `rx` | tt_125C_1v80 | cin 6.15 fF, edges 42.4 / 39.5 ps, delay 105.1 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-tt_125C_1v80` |
| `rx` | ss_125C_1v71_rclow | cin 5.94 fF, edges 46.3 / 41.5 ps, delay 123.0 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ss_125C_1v71_rclow` |
| `rx` | ff_n40C_1v89_rchigh | cin 5.90 fF, edges 34.3 / 30.0 ps, delay 82.8 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ff_n40C_1v89_rchigh` |
| `pd` | ss_n40C_1v71 | offset +4.54 ps, hold errors 0, slowest decision 623 ps, droop 34.1 mV | `pd_offset`, `pd_hold` met | `pd-ss_n40C_1v71` |
| `pd` | ff_125C_1v71 | offset -2.48 ps, hold errors 0, slowest decision 329 ps, droop 3.1 mV | `pd_offset`, `pd_hold` met | `pd-ff_125C_1v71` |
| `pd` | tt_n40C_1v80 | offset +1.51 ps, hold errors 0, slowest decision 334 ps, droop 5.3 mV | `pd_offset`, `pd_hold` met | `pd-tt_n40C_1v80` |
| `pd` | tt_125C_1v80 | offset +1.52 ps, hold errors 0, slowest decision 355 ps, droop 5.3 mV | `pd_offset`, `pd_hold` met | `pd-tt_125C_1v80` |
| `pd` | ss_125C_1v71_rclow | offset -0.49 ps, hold errors 0, slowest decision 601 ps, droop 26.4 mV | `pd_offset`, `pd_hold` met | `pd-ss_125C_1v71_rclow` |
| `pd` | ff_n40C_1v89_rchigh | offset +2.53 ps, hold errors 0, slowest decision 270 ps, droop 2.5 mV | `pd_offset`, `pd_hold` met | `pd-ff_n40C_1v89_rchigh` |
| `div8` | ss_n40C_1v71 | ratio 8.0000 / 8.0002, launch edge 2, sample edge 3, least strobe setup 287 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ss_n40C_1v71` |
| `div8` | ff_125C_1v71 | ratio 8.0001 / 8.0000, launch edge 2, sample edge 3, least strobe setup 405 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ff_125C_1v71` |
| `div8` | tt_n40C_1v80 | ratio 7.9999 / 7.9999, launch edge 2, sample edge 3, least strobe setup 376 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-tt_n40C_1v80` |
| `div8` | tt_125C_1v80 | ratio 8.0001 / 8.0000, launch edge 2, sample edge 3, least strobe setup 390 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-tt_125C_1v80` |
| `div8` | ss_125C_1v71_rclow | ratio 8.0001 / 8.0001, launch edge 2, sample edge 3, least strobe setup 319 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ss_125C_1v71_rclow` |
| `div8` | ff_n40C_1v89_rchigh | ratio 7.9999 / 8.0001, launch edge 2, sample edge 3, least strobe setup 422 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ff_n40C_1v89_rchigh` |
| `step_flop` | ss_n40C_1v71 | mismatch 0.14 ps, level errors 0, clock to output 262 / 322 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ss_n40C_1v71` |
| `step_flop` | ff_125C_1v71 | mismatch 0.14 ps, level errors 0, clock to output 165 / 190 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ff_125C_1v71` |
| `step_flop` | tt_n40C_1v80 | mismatch 0.12 ps, level errors 0, clock to output 185 / 222 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-tt_n40C_1v80` |
| `step_flop` | tt_125C_1v80 | mismatch 0.13 ps, level errors 0, clock to output 191 / 225 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-tt_125C_1v80` |
| `step_flop` | ss_125C_1v71_rclow | mismatch 0.17 ps, level errors 0, clock to output 252 / 299 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ss_125C_1v71_rclow` |
| `step_flop` | ff_n40C_1v89_rchigh | mismatch 0.09 ps, level errors 0, clock to output 150 / 166 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ff_n40C_1v89_rchigh` |
| `tap_buffer` | ss_n40C_1v71 | delay 162.6 / 167.9 ps, edges 77.3 / 65.0 ps | no row of its own | `tap_buffer-ss_n40C_1v71` |
| `tap_buffer` | ff_125C_1v71 | delay 122.1 / 129.1 ps, edges 56.8 / 56.2 ps | no row of its own | `tap_buffer-ff_125C_1v71` |
| `tap_buffer` | tt_n40C_1v80 | delay 124.4 / 132.0 ps, edges 56.5 / 51.2 ps | no row of its own | `tap_buffer-tt_n40C_1v80` |
| `tap_buffer` | tt_125C_1v80 | delay 137.1 / 137.7 ps, edges 62.3 / 64.6 ps | no row of its own | `tap_buffer-tt_125C_1v80` |
| `tap_buffer` | ss_125C_1v71_rclow | delay 164.0 / 158.2 ps, edges 68.1 / 69.3 ps | no row of its own | `tap_buffer-ss_125C_1v71_rclow` |
| `tap_buffer` | ff_n40C_1v89_rchigh | delay 103.9 / 117.4 ps, edges 51.7 / 49.3 ps | no row of its own | `tap_buffer-ff_n40C_1v89_rchigh` |

The same benches at the sign-off corners, with the same tolerances, for comparison:

| Block | Corner | Figures | Rows | Run |
|---|---|---|---|---|
| `rx` | ss_125C_1v71 | cin 5.94 fF, edges 53.5 / 48.9 ps, delay 130.6 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ss_125C_1v71` |
| `rx` | tt_027C_1v80 | cin 5.88 fF, edges 39.0 / 35.0 ps, delay 101.4 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-tt_027C_1v80` |
| `rx` | ff_n40C_1v89 | cin 5.90 fF, edges 29.0 / 25.9 ps, delay 78.1 ps | `rx_input`, `rx_rise`, `rx_fall` met | `rx-ff_n40C_1v89` |
| `pd` | ss_125C_1v71 | offset +3.52 ps, hold errors 0, slowest decision 617 ps, droop 107.0 mV | `pd_offset`, `pd_hold` met | `pd-ss_125C_1v71` |
| `pd` | tt_027C_1v80 | offset +0.52 ps, hold errors 0, slowest decision 423 ps, droop 5.4 mV | `pd_offset`, `pd_hold` met | `pd-tt_027C_1v80` |
| `pd` | ff_n40C_1v89 | offset +1.53 ps, hold errors 0, slowest decision 314 ps, droop 2.0 mV | `pd_offset`, `pd_hold` met | `pd-ff_n40C_1v89` |
| `div8` | ss_125C_1v71 | ratio 8.0001 / 7.9999, launch edge 2, sample edge 3, least strobe setup 319 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ss_125C_1v71` |
| `div8` | tt_027C_1v80 | ratio 8.0001 / 8.0001, launch edge 2, sample edge 3, least strobe setup 382 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-tt_027C_1v80` |
| `div8` | ff_n40C_1v89 | ratio 7.9999 / 8.0001, launch edge 2, sample edge 3, least strobe setup 422 ps | `div8_ratio`, `div8_launch`, `div8_sample` met | `div8-ff_n40C_1v89` |
| `step_flop` | ss_125C_1v71 | mismatch 0.15 ps, level errors 0, clock to output 268 / 316 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ss_125C_1v71` |
| `step_flop` | tt_027C_1v80 | mismatch 0.12 ps, level errors 0, clock to output 189 / 223 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-tt_027C_1v80` |
| `step_flop` | ff_n40C_1v89 | mismatch 0.10 ps, level errors 0, clock to output 140 / 156 ps | `step_flop_match`, `step_flop_levels` met | `step_flop-ff_n40C_1v89` |
| `tap_buffer` | ss_125C_1v71 | delay 174.3 / 170.4 ps, edges 78.9 / 82.4 ps | no row of its own | `tap_buffer-ss_125C_1v71` |
| `tap_buffer` | tt_027C_1v80 | delay 129.9 / 133.9 ps, edges 58.3 / 56.3 ps | no row of its own | `tap_buffer-tt_027C_1v80` |
| `tap_buffer` | ff_n40C_1v89 | delay 97.1 / 109.9 ps, edges 43.4 / 42.0 ps | no row of its own | `tap_buffer-ff_n40C_1v89` |

Slow and cold is the worst case for three figures. It gives the largest detector offset
(+4.54 ps against +3.52 ps at ss_125C_1v71), the least strobe setup (287 ps at 800 MHz against
319 ps) and the slowest falling clock-to-output of the step flops (322 ps against 316 ps). The
detector's slowest decision there takes 623 ps, about the high time of its 800 MHz clock. In the
waveforms of `pd-ss_n40C_1v71` that decision is the one nearest the threshold (+4 ps of skew),
and it resolves about 14 ps after the clock falls, so the latch keeps its previous answer for
that cycle. This is harmless at the threshold, where either answer is within one skew step, but
it leaves no margin for a slower detector. At ss_125C_1v71 the same decision resolves 5 ps
before the clock falls. These two timings were read from the waveforms and are not bench
figures.

Fast and hot at low supply gives the most negative detector offset (-2.48 ps). The held
decision droops by 3.1 mV there. The largest droop of all these runs is
107 mV, at the sign-off corner ss_125C_1v71.

The passive crossings move the receiver and tap-buffer edges by 4 to 13 ps towards the typical
values. They also move the detector offset, because the tap edges that drive it change. At ss
the low capacitors take the offset from +3.52 to -0.49 ps (tap rise 201 to 160 ps), and at ff
the high ones take it from +1.53 to +2.53 ps (tap rise 116 to 147 ps). Every row still holds.

## Not run

The line and fine-bank cells are being changed, so `fine_bank`, `line` and `loop` have not been
run at the crossings and are still to run. Until then the line's cells (`line_gate`, `tap_stage`,
`coarse_cell`, `fine_unit` and `code_driver`) have no figures of their own at the crossings. Two
of them appear in the benches above as loads and drivers (`line_gate` in `rx` and `step_flop`,
`tap_stage` in `pd`). The command benches (`supply`, `trial`, `model`, `logic`, `quarter`) and the
`line_glitch` deck have not been run at the crossings either. `flow` times its own Liberty corners
and has no crossing here.
