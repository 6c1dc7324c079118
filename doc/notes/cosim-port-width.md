# Loop transient stalls on a wide d_cosim port

The first loop bench stalled the transient as soon as the override code reached the line. ngspice
kept running at full CPU and time stopped advancing a few hundred picoseconds after the clk_div
edge that applied the code. Earlier code changes, which only moved the low fine bits, went through.

Small decks with one Icarus module under d_cosim (`simulation="ivlng"`) that toggles one output
vector into dac_bridges show the cause. Vectors of 8, 31, 32, 64, 96, 128 and 160 bits run, while
33, 40, 65 and 145 bits stall on their first edge. A port wider than 32 bits whose width is not a
whole number of 32-bit words hangs when one of its upper bits changes. The controller's fine code
is 127 bits wide, so every fine move past code 32 stalled the loop.

The loop wrapper now passes the fine code out on a 128-bit port with one spare bit held low, and
the deck ties that bit to a digital node that nothing reads. The coarse code (15 bits) and the
single-bit outputs are not affected. Any other wrapper that puts a wide vector through d_cosim
should round its width up the same way.
