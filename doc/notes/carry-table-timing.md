# Count table on the vote path

The first form of the measured carry count (DR-38) looked the count up and wrote the table in
the cycle of the vote. `python3 flow/run_flow.py --cores 1` gave -0.27 ns of setup slack at the
slow corner after global routing. The worst path ran from the filter state through the lock
decision, the late-select mux and the table's write select into its 105 registers. A run with
the lookup registered but the write still on the vote path gave -0.09 ns, on the `gate_trial`
output, because the extra registers gave the clk_div tree another buffer level (1.31 ns to the
leaf).

**Fix.** The learned count is written a cycle after the vote, and the landing codes are
registered from the table a cycle after every change. Both are safe because votes come at most
every third cycle and a vote that brings lock back does not carry. The flow has not been rerun
after the fix, so the output paths' slack with the larger clock tree is still open
(`flow_setup` in `signoff/pending`).
