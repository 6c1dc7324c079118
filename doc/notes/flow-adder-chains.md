# Controller setup miss from ripple adder cells

The first run of the controller through the flow (`flow/config.mk` started with make outside the sign-off,
routed layout with the flow's own extraction) missed setup by 6.26 ns at the slow corner (ss,
1.60 V, 100 C). The sky130hd platform maps every sum onto the kit's half and full adder cells, so
the tracking filter's counters and the search arithmetic became ripple chains of `ha` and `fa`
cells, and the path from `u_track` into `u_seq.fine_therm` took more than 12 ns.

We now clear `ADDER_MAP_FILE` in `flow/config.mk` so that ABC maps the sums with the rest of the
logic. The register-to-register paths then close, and the worst setup slack is set by port paths
(see `doc/flow.md`). The platform's alternative, `SWAP_ARITH_OPERATORS`, was tried on the
synthesised netlist alone, before placement, and came out slower there.
