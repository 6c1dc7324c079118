# Fine unit candidates that lost

The fine unit has to load rising and falling edges alike (DR-10) and must cost
little at fine 0, where the segment's least delay is set (DR-11, DR-32). We
compared the candidates on a one-segment deck at ss_125C_1v71 (schematic, line
gate, L0 with its bank and loads, one segment, L1 loaded as in the line, every
code wire from a `code_driver` with 10 fF). The figures are in `doc/line.md`.

## Two MOS capacitors on the code wires

The first candidate had no switch. An nmos capacitor had its gate on the tap
node and its source and drain on the complement code, and a pmos capacitor its
gate on the node and its source and drain on the true code. At the old output
stage (3/1.5 and 9/4.5 um) and 0.5 by 0.5 um devices it gave a unit of 1.67 ps
rising and 1.33 ps falling, but the segment at fine 0 took 325 ps against
204 ps with no bank (run `build/runs/cells-seg_a0-ss`). Switched off, each
capacitor still sits in depletion with its gate overlap on the node, so the
off-state bank costs about 0.58 of the whole fine range. That ratio does not
change with the device size, so no sizing of this unit meets 250 ps a segment.

The unit also puts its whole channel charge on the code wire at every node edge.
A code wire is shared by six banks, so the bounce from one tap node's edge
reaches the same unit on every other tap node.

## Fewer, larger units

With the code width held at 127 wires, fewer units (about 75 of 2.8 ps) would
leave 52 fine codes that switch nothing. Those steps are zero up to numerical
noise, and `fine_monotonic` allows no step below 0 ps, so a noise of a few
hundredths of a picosecond could fail it. The switched pair closed the budget
with 127 units, so we kept one unit per code wire.

## Withdrawn

The switched pair was withdrawn after the line bench and the model ran on it. At ss and tt under
a continuous 800 MHz clock its capacitors carried charge from one cycle into the next, L0 kept
only 388 ps of high time at fine 127 at ss, and L4 stopped toggling from fine 64
(`doc/notes/line-pulse-loss-ss.md`). Two banked tap nodes in a scratch deck at ss and fine 127
lost the pulse at the second node, where the two-capacitor unit at 0.75 by 0.8 um (nmos) and
0.6 by 0.8 um (pmos) kept it but rose in 458 ps against 296 ps falling, with 225 ps a stage at
fine 0 (`build/runs/coord-a-f127`, `coord-a-f0`, `coord-b-f127`). The line is back on the
first loop's unit until a unit is found whose node settles within a half period at the top code,
for example with the fine range spread over more nodes than the tap node alone.

## Third candidate: a linear capacitor behind a full-swing switch

Both MOS capacitors change their value over the swing, and the nfet switch passes only the lower
part of it, so the old unit loads a rising edge with the inverted capacitor and a falling edge with
almost nothing. We tried a unit whose load is the same on both edges: an nfet on the true code and
a pfet on the complement code in parallel, onto the kit's MIM capacitor (`cap_mim_m3_1`), which is
a plain linear capacitor in the combined models. Three devices a unit, of which only two are
transistors.

With a linear load the rise and fall increments follow the pull-up and pull-down strength of the
tap stage's second inverter, not the unit. The tap stage has matched edges at fine 0, but its
9 um pfet is weaker than its 4.5 um lvt nfet, so the rising increment came out 1.8 times the
falling one at ss. Widening that pfet to 14 um and the first pfet to 5 um balanced it at ss.
Figures of the `fine_bank` bench (one banked tap node, 1.6 ns clock, schematic), from
`signoff sim signoff/bhitti_line.toml fine_bank` in scratch run folders that were not kept:

| Unit and tap stage | Corner | Rise / fall at fine 0 (ps) | Rise / fall range (ps) | Least rise / fall step (ps) | Mismatch |
|---|---|---|---|---|---|
| MIM 1.1 x 1.1 um, stage as now | ss | 144.0 / 144.9 | 301.7 / 0.8 | 1.95 / -9.95 | 199% |
| MIM 0.8 x 0.8 um, stage as now | ss | 144.0 / 144.9 | 235.6 / 62.8 | 1.52 / -3.74 | 116% |
| MIM 0.75 x 0.75 um, second pfet 14 um | ss | 130.5 / 166.9 | 130.4 / 134.1 | 0.73 / 0.65 | -7.2% |
| MIM 0.85 x 0.85 um, pfets 5 and 14 um | ss | 134.8 / 134.1 | 143.8 / 131.9 | 0.79 / 0.13 | 8.6% |
| as above | tt | 104.5 / 105.4 | 128.1 / 99.7 | 0.81 / 0.55 | 28.9% |
| as above | ff | 81.2 / 83.9 | 94.2 / 72.5 | 0.64 / 0.41 | 33.6% |
| as above, second nfet regular Vt | ss | 134.9 / 144.2 | 133.8 / 153.8 | -0.80 / 0.83 | -18.1% |
| as above | tt | 104.7 / 113.8 | 127.5 / 116.8 | 0.81 / 0.65 | 12.3% |
| as above | ff | 81.3 / 84.3 | 94.2 / 72.5 | 0.63 / 0.41 | 33.3% |

The first two rows show the other half of the problem. A bank that is too large for its driver
does not settle within the 0.8 ns high phase (1.27 V at the falling edge at fine 122 to 127 for
the 1.1 um capacitor), so the falling edge starts low and its delay hardly grows. The linear unit
is the first candidate whose falling steps are positive at every corner, and at ss it meets the
15% mismatch row, but the mismatch still moves by 25 points from ss to ff, and no sizing of the
second inverter alone has centred it. What is still to be done:

- find why the falling increment at ff stays near 0.77 of the rising one when the second nfet
  changes from lvt to regular Vt (both ff runs gave the same falling range);
- the fine range, about 130 to 145 ps a node at ss against the 202 ps of the old unit, which puts
  the line near 1.1 coarse steps, below the 1.25 of `fine_range`;
- the MIM capacitor's least width in the kit's rules, which is likely above 0.85 um;
- the segment's least delay with the larger tap stage and the second switch drain on every unit,
  and the high time at L4 under the 800 MHz clock, on the line bench.

One of these runs also wrote the same time point twice into `fine_bank_waves.txt`, which
`benches/fine_bank_measure.py` rejects as time that does not increase. The sign-off runs of the
present unit have not met it.
