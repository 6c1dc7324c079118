# Line too slow at ss with the first fine unit

The first cut of the segment missed `delay_min_ps` at ss_125C_1v71. One segment
took 334 ps from L0 to L1 at coarse 0 and fine 0, against the 281 ps that a
1125 ps line allows, and the fine range was only 0.6 coarse steps. The numbers
come from a one-segment experiment deck at ss (schematic, gate, segment and the
full tap-node loads), not from the committed bench.

The fine unit was an nfet capacitor with its gate on the tap node and its
channel switched to ground. Switched off, its channel still charged the small
floating source and drain. By our estimate every unit left about 0.5 fF on the node, and the
127 of them were the largest load on the tap node. Switched on, the channel only
formed above the threshold, so a rising edge saw little of it before 50%.

We turned the unit round. A minimum nfet switch now sits on the tap node, and
behind it a pmos capacitor to vdd, which is inverted over the whole lower half
of the swing. Switched off, the node only sees the switch drain. The output
stage was raised from 2/1 and 6/3 um to 3/1.5 and 9/4.5 um (pmos/nmos). The same
experiment then gave 259 ps a segment at ss with a fine unit of 1.77 ps and a
fine range of 1.82 coarse steps.
