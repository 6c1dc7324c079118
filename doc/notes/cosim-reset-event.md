# Controller never reset in the loop bench

The loop host held `rst_n` low from time zero and released it after 1 ns, before the first
`clk_div` edge. Every flop of the controller stayed unknown. The resets in `bhitti_ctrl` are
asynchronous, so they act on a falling edge of `rst_n` or on a clock edge while it is low. A
variable that starts at 0 gives no falling edge in Icarus, and no `clk_div` edge came while it was
low.

The host now starts both resets high and drops them at 1 ps, so the fall is an event, and releases
them 1 ns later.
