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
every third cycle and a vote that brings lock back does not carry.

That still left -0.053 ns at the slow corner (`signoff sim signoff/bhitti_line.toml flow --out
int-flow`), again on the `gate_trial` output. Its register fed the port and
`trial_before_q` inside, so the placer put a buf_8 on the net, 0.32 ns in front of the launch
deadline, behind a clock leaf at 1.24 ns. Clusters of 50 and 20 registers in the clock tree gave
-0.136 and -0.083 ns.

**Second fix.** `first_run` reads its own copy of `gate_trial`, which resets high so that
synthesis keeps it apart, and the port's register drives the port alone. The flow then gave
+0.082 ns of setup slack, +0.100 ns of hold slack and no route violation (`--out
flowB-flow2`, 626 s wall and 1667 s of CPU on 4 cores).
