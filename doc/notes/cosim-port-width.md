# Wide d_cosim ports lose the fine code

The first loop bench stalled the transient as soon as the override code reached the line. ngspice
kept running at full CPU and time stopped a few hundred picoseconds after the `clk_div` edge that
applied the code. Earlier code changes, which only moved the low fine bits, went through.

Small decks with one Icarus module under `d_cosim` (`simulation="ivlng"`) driving one output vector
into dac_bridges show two faults. A port of 33, 40, 65 or 145 bits stalls on the first change of an
upper bit. A port of 64 or 128 bits runs, but only one 32-bit word crosses. A 128-bit thermometer
code that counts up by 13 each clock reaches the deck as 13, 26 and then 32 ones for ever, and those
ones sit on the nodes of the top word. Ports of up to 32 bits carry every bit in the right order.

The 128-bit version of the loop bench therefore ran with the fine code of the line stuck near 31,
whatever the controller asked for. The verification trial at fine 76 and 800 MHz read early
although the line at that code is 33 ps longer than a period, and the controller went back to a
full search.

The loop wrapper now passes the fine code out on four 32-bit ports, with one spare bit on top that
the deck ties to a digital node nobody reads. The same deck at 13 codes a clock then shows every
code from 13 to 128 on the right nodes, and the 15-bit coarse code was correct throughout. Any
other wrapper that puts a vector wider than 32 bits through `d_cosim` should split it the same way.
