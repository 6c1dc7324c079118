# Code drivers made the supply bench too slow to run

Putting the code drivers on the supply branches (DR-26) first meant one `code_driver`
instance for every code wire of each bank, 269 drivers and 1076 devices more in every
transient. ngspice's subcircuit expansion grows faster than the device count. A six-cycle
calibration deck at tt took 145 s to expand and 50 s to simulate, against 36 s and 17 s
with ideal sources on the wires. A full sweep at 667 MHz had used 15 minutes of CPU
and was still running when we stopped it. The fine unit then grew from two devices to
four (switches and capacitors), which doubled the banks as well.

With the codes held, every code wire of a group that carries the same level sees the
same driver input, the same supply branch and the same load. Those wires move together,
so the bench joins them into one net per group, driven by one `code_driver` whose
devices are widened to the group's size in fingers (`nf`), with the group's wire
capacitance. The units of a group are then in parallel, and each bank gets one widened
`fine_unit` per group in place of its 127 instances. The widened cells are made from the
run's own netlist, and the bank keeps every other line of `spice/fine_bank.spice`. A
bank at a fixed code has two groups, and a calibration deck has one more for each step.

We compared the two forms on a deck with coarse 1, fine 40, 800 MHz and 50 mV of ripple
at 300 MHz on every branch (scratch decks from `supply.circuit`, tt, schematic, the cells
of the working tree at 05:30 UTC on 22 December, 100 steps a cycle, eight edges).

| Form | Expansion | Analysis | Rising delay | Ripple pp, rising |
|---|---|---|---|---|
| one driver and unit each | 207 s | 101 s | 326.3 to 351.4 ps | 25.04 ps |
| joined groups | 13 s | 17 s | 324.6 to 349.4 ps | 24.82 ps |

The joined form is about 1.8 ps faster on the rising edge and 0.7 ps on the falling
edge, a fixed offset of about 0.5% that the finger model of the widened switches gives.
Its ripple response is 0.9% smaller, well inside the 20% that the ripple agreement
allows. An earlier check with two-device units and only the drivers joined agreed
within 0.01 ps at fine 0 and 0.16 ps under ripple.
