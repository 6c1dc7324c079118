# Code outputs late for the launch edge

The line codes and gate controls must settle by the launch at reference edge 2, which is 2.5 ns
after the clk_div edge at 800 MHz. In the first runs of bench `flow` they arrived up to 0.36 ns
late at the slow corner (`fine_therm[77]` on the routed layout, with the flow's own extraction).
That path spent 1.24 ns in the clock tree, 0.82 ns in its `dfrtp_1` register and 0.71 ns in the
port buffer, which was a `clkdlybuf4s15_1` delay cell. The flow's `buffer_ports` picks that cell
by itself when none is named, and the platform's `MATCH_CELL_FOOTPRINT` rule then keeps repair
from swapping it for a real buffer, which has another footprint.

We fixed it in three steps.

1. `flow/config.mk` names the port buffer (`BUFFER_PORTS_ARGS = -inputs -buffer_cell
   sky130_fd_sc_hd__buf_4`) and buffers only the inputs. With `buf_4` on the outputs as well,
   a run started outside the sign-off with `python3 flow/run_flow.py --cores 4` on the first late-select
   controller (`flow-early-path.md`) reached -0.301 ns, and the worst path was then
   `gate_run`. A buffer behind a code register only adds a stage in front of the deadline, so
   the registers now drive the outputs.
2. `gate_run` resets high, so it was a set flop (`dfstp_1`), whose clock-to-output is 1.2 ns at
   the slow corner. It now comes from its own reset flop through an inverter. The flop has its
   own bit in the late-select mux, so synthesis cannot merge it with `gate_trial`.
   Note that a simulator which starts its registers at 0 now shows `gate_run` high before the
   first reset, where it showed it low before.
3. `CTS_CLUSTER_SIZE = 30` shortens the clk_div tree. We rebuilt the tree in an interactive OpenROAD session
   on the placed design of the run above, and the latest clock arrival at a clk_div register
   fell from 1.34 ns to 1.19 ns at the slow corner.

The port budgets in `flow/constraint.sdc` are unchanged.

In the run of bench `flow` recorded in `doc/flow.md` the worst code output keeps 0.20 ns and
`gate_run` 0.23 ns.
