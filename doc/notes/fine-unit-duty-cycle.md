# Fine bank shrinks high pulses

The line bench at ss first lost every L4 edge from fine code 38 upwards. Its
reference pulses were 0.4 ns wide, and they shrank on every tap node until they
vanished. The cause is in the fine unit, and it is still open.

The unit switches a pmos capacitor onto the tap node through an nfet. The nfet
only passes the node up to about vdd less its threshold (about 1.0 V at ss), so
the capacitor loads the lower part of the swing. A rising edge sees all of it
before the 50% point. A falling edge starts from vdd with the switch cut off,
and sees the capacitor only over the last 0.15 V before 50%. In a one-segment
experiment deck at ss (schematic, gate, segment and full tap loads, fine lines
from an ideal source) we measured:

| Fine code | Rising delay (ps) | Falling delay (ps) |
|---|---|---|
| 0 | 259 | 243 |
| 127 | 484 | 293 |

A high pulse therefore loses about 190 ps per tap node at fine 127, and about
0.8 ns across L0 to L4. The line bench now uses 2 ns reference pulses so that it
measures the rising-edge delay that the rows are about. The loop only times
rising edges, but the pulse must survive to make the next one. At 800 MHz the
reference is high for 625 ps, which this rate would use up near fine code 100 at
ss. The line should lock near fine 26 there, where the loss is about 0.15 ns,
but no run has checked a loop at a high fine code.

We tried a unit with a second half, an nmos capacitor with its gate on the node
and its channel switched to ground, which loads the upper part of the swing.
The same deck gave a rising increment of 233 ps and a falling increment of
106 ps at fine 127, but the segment delay at fine 0 rose to 332 ps because the
gate-on-node half is heavy when it is off, so the line would miss
`delay_min_ps` at ss. We went back to the single pmos unit.

A full-swing switch (nfet and pfet, with the complement of the fine code) would
load both edges alike. The complement already exists on the logic side of every
`code_driver`, so the fix is a second code wire for each fine code or a local
inverter in each unit. Both change the `fine_unit` ports or the device count of
the bank, so they wait for the next revision of the line.
