# Reset test blind to a flop without reset

With the reset of `host_ack` deleted, the Icarus reset test on the RTL still printed
`unknown_outputs = 0`. Icarus takes an unknown condition in `if` and `case` as false, so the
unknown `host_ack` never reached an output, although it decided every host transfer.

The reset test now runs on the netlist that yosys synthesises from `rtl/` (`tests/rtl/run.sh`).
`dffunmap` turns every flop enable into a mux first, because a mux passes an unknown select on to
its output where an enable in an `if` would hide it. On that netlist the same deletion gives 160
unknown output bits, and it is kept as a test case that must fail
(`tests/cases/logic/host_ack_no_reset.patch`). The RTL run is kept too, with its figures prefixed
`rtl_`.

The first netlist run also flagged six bits of `cfg_rdata` while the test drove `cfg_addr`
unknown. The read data is a mux of the address, so an unknown address rightly gives unknown data,
and the test now keeps the address known while the other inputs stay unknown during reset.
