# Fine unit: the candidates and the chosen unit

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

## Chosen: a transmission gate onto a pmos capacitor, a third of the units on the inner node

The linear unit shows that the rise and fall increments follow the tap stage's pull-up and
pull-down, whose ratio moves with the corner. We take that ratio out of the balance by spreading
the bank over both nodes of the stage. A unit on the tap node loads the rising tap edge through
the second stage's pfet and the falling edge through its nfet. A unit on the inner node loads
the inner node's rising edge, which is the falling tap edge, through the first stage's pfet, and
its falling edge through the first stage's nfet. Both stages have the same pfet to nfet ratio, so
with the inner units weighted by the stage strengths the two sums match at every corner. The
inner units also carry a larger delay each, because the first stage is a third of the second.

The unit is a 0.42 um nfet on the true code and a 0.42 um pfet on the complement in parallel,
onto a pmos capacitor of 0.42 by 0.28 um with its source, drain and well on the supply. The gate
passes the whole swing, so the capacitor follows both edges of its node. The MIM capacitor of the
third candidate cannot be drawn below 1 um (rule capm.1 of the kit's KLayout deck, about 2.6 fF),
which is more than twice what a unit needs. Neighbouring units share their node-side diffusion, so each switch carries half a drain. Unit k
sits on the inner node when k is 1 modulo 3 (42 of 127). The tap stage is 4.5/2.25 and 14/7 um,
and cell 0's turn and return NANDs and the gate's merge NAND are 2 um to drive it.

Inside one bank an inner unit adds about 3 ps to both edges at ss and a node unit about 0.8 ps,
so the line's step would be four inner units at one code in three. The line feeds each segment's
bank in a rotated order inside every group of three codes (segments 1 to 4 take rotations 0, 1,
2 and 0), so at every code one or two segments add an inner unit and the others a node unit.
The count of units that are on stays exactly the code in every bank.

Candidates on the `fine_bank` bench (one banked tap node, 1.6 ns clock, schematic,
`signoff sim signoff/bhitti_line.toml fine_bank` in scratch run folders that were not kept). The
rows marked "driven" put coarse cell 0 between the source and the stage, so that a larger stage
pays for its input load. Delays are in ps, fine 0 rise / fall, and the ranges are code 127 less
code 0.

| Unit, inner share, stage | Corner | Fine 0 | Range rise / fall | Least step rise / fall | Mismatch |
|---|---|---|---|---|---|
| First unit, all on the node, 3/1.5 and 9/4.5 um, driven | ss | 243.7 / 230.3 | 211.6 / -0.7 | 1.29 / -0.03 | 201% |
| First unit, a quarter inner | ss | 150.7 / 160.9 | 254.0 / 175.6 | 1.38 / -0.15 | 38.0% |
| as above | ff | 87.4 / 104.2 | 192.6 / 146.4 | 1.16 / -0.05 | 28.7% |
| nfet onto the finger capacitor, a third inner | ss | 155.9 / 168.7 | 169.2 / 146.8 | 0.96 / -0.04 | 14.2% |
| as above | ff | 89.6 / 108.4 | 97.9 / 93.3 | 0.59 / -0.06 | 4.8% |
| Gate onto the finger capacitor, a quarter inner | ss | 188.6 / 201.6 | 279.7 / 270.9 | -5.45 / 0.63 | 5.9% |
| as above | tt | 142.3 / 158.9 | 213.0 / 207.6 | 0.90 / 0.66 | 5.4% |
| as above | ff | 107.6 / 127.1 | 155.1 / 158.1 | 0.70 / 0.51 | -3.0% |
| as above, shared drains, 4.5/2.25 and 14/7 um, driven | ss | 230.3 / 232.3 | 185.4 / 175.6 | 0.70 / 0.54 | 9.6% |
| as above | tt | 177.5 / 180.3 | 138.0 / 126.4 | 0.60 / 0.39 | 12.7% |
| as above | ff | 138.0 / 139.8 | 100.9 / 90.3 | 0.46 / 0.31 | 14.2% |
| as above, 0.3 inner | ss | 233.0 / 235.4 | 198.4 / 192.3 | 0.19 / 0.56 | 7.7% |
| as above | tt | 179.3 / 182.6 | 147.7 / 138.7 | 0.62 / 0.42 | 9.8% |
| as above | ff | 139.3 / 141.3 | 107.5 / 98.6 | 0.47 / 0.35 | 11.1% |

A switch that passes one half of the swing loads one edge only, so the first unit and the nfet
unit leave a zero step on one edge at every code whose unit sits on the other node, and those
steps read a few hundredths of a picosecond below zero. Only the gate gives every code a step on
both edges. Without the stronger stage the gate's second drain costs about 64 ps a node at fine
0 and the node does not settle at ss (1.53 V at the falling edge at fine 122). The shared drains
and the 14/7 um stage bring fine 0 below the first unit's. The driven first unit (243.7 ps) and
the driven chosen unit (230.3 ps) are the fair comparison, because the bench's own source hides the
stage's input load.

The gate onto the kit's smallest finger capacitor (`cap_vpp_01p8x01p8_m1m2_noshield`, about
0.8 fF) met the three `fine_bank` rows at every corner on the committed bench:

| Corner | Fine 0 rise / fall | Range rise / fall | Least step rise / fall | Mismatch |
|---|---|---|---|---|
| ss_125C_1v71 | 132.8 / 146.4 | 205.7 / 203.0 | 0.71 / 0.57 | 5.9% |
| tt_027C_1v80 | 102.4 / 116.8 | 153.0 / 146.6 | 0.60 / 0.43 | 7.2% |
| ff_n40C_1v89 | 79.1 / 90.5 | 110.9 / 104.0 | 0.46 / 0.34 | 8.3% |

It took the line under 1000 ps at ss (981.1 ps at coarse 0 and fine 0, 1.55 coarse steps of fine
range), but the line deck took twice the CPU of the first unit's (1606 s against 775 s at ss,
1800 s against 883 s at tt). The finger capacitor's model is a subcircuit of eight resistors and
capacitors, so the six banks of a line add about 4500 elements and 3000 nodes. The
specification also asks for MOS capacitor loads. We therefore kept the gate and the inner share
and put a MOS capacitor behind it, in three forms:

| Capacitor behind the gate | Corner | Fine 0 | Range rise / fall | Least step rise / fall | Mismatch | Wall time (s) |
|---|---|---|---|---|---|---|
| nmos 0.42 x 0.2 um | ss | 132.8 / 146.4 | 174.7 / 171.9 | 0.56 / 0.54 | 5.9% | 74 |
| as above | tt | 102.4 / 116.8 | 138.9 / 132.3 | 0.50 / 0.42 | 8.1% | |
| pmos 0.42 x 0.2 um | ss | 132.8 / 146.4 | 171.8 / 170.1 | 0.64 / 0.48 | 3.5% | 83 |
| as above | tt | 102.4 / 116.8 | 135.6 / 131.3 | 0.57 / 0.37 | 4.9% | |
| as above | ff | 79.1 / 90.5 | 107.2 / 101.2 | 0.47 / 0.31 | 6.8% | |
| nmos and pmos 0.42 x 0.15 um (four devices) | ss | 132.8 / 146.4 | 201.8 / 198.4 | 0.69 / 0.56 | 6.2% | 94 |
| as above | tt | 102.4 / 116.8 | 163.2 / 154.9 | 0.62 / 0.43 | 8.3% | |
| pmos 0.42 x 0.24 um | ss | 132.8 / 146.4 | 180.0 / 177.9 | 0.67 / 0.49 | 3.7% | |
| as above | ff | 79.1 / 90.5 | 112.8 / 106.5 | 0.50 / 0.31 | 6.7% | |
| pmos 0.42 x 0.28 um (chosen) | ss | 132.8 / 146.4 | 186.9 / 184.6 | 0.70 / 0.50 | 3.7% | |
| as above | tt | 102.4 / 116.8 | 148.7 / 143.7 | 0.63 / 0.39 | 5.0% | |
| as above | ff | 79.1 / 90.5 | 118.2 / 111.6 | 0.53 / 0.32 | 6.7% | |

These are `signoff sim signoff/bhitti_line.toml fine_bank --corner C` runs of scratch copies of
the netlist, in run folders that were not kept, six at a time on the machine. The wall times of
the three ss runs in the first rows were taken together and compare with 168 to 191 CPU s for the
finger capacitor. Fine 0 is the same for every capacitor, because it is set by the switch drains.
A MOS capacitor changes its value over the swing, but a node unit and an inner unit see mirrored
swings of the tap edge, so the inner share that balanced the linear capacitor also balances the
pmos one. The pmos capacitor gave the smallest mismatch, and 0.28 um of length brings its range
to 0.91 of the finger capacitor's at ss and 1.07 at ff.
