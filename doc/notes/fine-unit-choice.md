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
