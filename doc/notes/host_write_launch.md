# Host write lost when cfg_clk stops

The first register block set a dirty flag on a host write and launched the toggle handshake on
the following cfg_clk edge. The loop bench's host stops cfg_clk as soon as its last write is done,
so the release of the override never left the cfg_clk domain and the controller stayed in
override (STATUS.state 4) for the rest of the run.

We now build the outgoing bundle from the values being written and toggle the request on the
write edge itself. A write that finds the channel idle then reaches clk_div with no further
cfg_clk edge. A write that lands while an earlier transfer is still in flight must wait for its
acknowledge, and that acknowledge only arrives through cfg_clk, so a host must keep cfg_clk running
until the controller has taken the write (for instance until STATUS.state leaves 4). The directed
test in tests/rtl/tb_loop.sv stops cfg_clk right after the override release and checks that
verification and tracking follow.
