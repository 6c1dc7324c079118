# Late detector input and code outputs at the slow corner

With the adder map cleared, the flow still misses setup at the slow corner on two kinds of port
path. Both come from the controller's structure rather than from the flow. The figures here are
from the routed layout of bench `flow`, timed with the flow's own extraction.

The detector output `early` arrives about 4.25 ns after the clk_div edge, because the detector
fires at reference edge 3. In `bhitti_seq` it selects the kept code near the start of the
next-state logic, and the rest of that logic and the thermometer decode follow it in the same
cycle. That is about 7.7 ns of logic at ss, 1.60 V, 100 C, against about 6.4 ns left in the
cycle once the capture register's clock tree delay and setup time are counted.

The line codes and gate controls must settle by the launch edge (reference edge 2, 2.5 ns after
clk_div at 800 MHz). The clk_div tree alone takes about 1.1 ns at the slow corner and a reset
flop's clock-to-output another 0.8 to 1.2 ns, so the registered codes arrive up to 0.36 ns late.

We have not fixed either in the flow, since both need the RTL. For `early`, both next states can
be computed from the registered state, decoded, and selected by `early` in a final mux in front of
the code registers, which leaves one mux level and a buffer tree behind the late input. For the
codes, moving the launch to a later reference edge in `div8` (or retiming the codes on a
reference-derived edge) would give them the time that the controller's clock tree takes.
