# Loop run at ff rejected at its stop

The loop run at ff_n40C_1v89 and 667 MHz (`signoff sim signoff/bhitti_line.toml loop --corner
ff_n40C_1v89 --at fref_mhz=667 --out build/signoff/bhitti_line.sim.loop_ff667`) locked, but the
bench exited non-zero and printed no figure. The trace shows lock asserted at 414.4 ns and held
for six controller cycles with `out_of_range` low, and the wrapper raised `finished` at 474.4 ns.
ngspice then logged the stop condition on `finished` and, on the next line, "doAnalyses: Too
many iterations without convergence" instead of the usual "doAnalyses: pause requested". The
time steps had shrunk to tens of femtoseconds just before, where the controller outputs switch
300 ps after the `clk_div` edge.

We have not found whether the stop ends a step that was being retried, in which case every
saved point before it is good, or whether the circuit really failed to converge there. Until
that is known, `loop.py` keeps treating the message as a failure, so the run has no figure.
Two fixes can be tried. One is to raise `finished` half a controller cycle away from the
code edges, so the stop never lands on a retried step. The other is to accept the message only
when it directly follows the stop on `finished` and the waveform reaches the finished time.

## Fix

The fix was built in the settle and hold form of the bench, which was withdrawn with the
switched fine unit (`doc/loop.md`), so the present bench still stops on the rising edge. In
that form the wrapper raised `finished` on the falling `clk_div` edge, half a controller cycle after
the last code change and half a cycle before the next, so the stop never lands where the code
drivers switch. `loop.py` also failed the run on any convergence message in the log ("without
convergence", iteration limit, timestep too small, gmin or source stepping, or a `doAnalyses`
message other than the pause), at the stop or anywhere else, so a run can never end in one and
still print figures.

## The falling edge is not enough

On the transmission-gate fine unit both tt runs locked and were rejected in the same way at a
stop on the rising `clk_div` edge, in the clean-clone `.ci/run` of commit cf3dc4c (schematic).
The wrapper then raised `finished` on the falling edge, half a controller cycle from any code
change, and the scratch rerun (`signoff sim signoff/bhitti_line.toml loop --corner tt_027C_1v80
--out loopG-tt`) logged "Too many iterations without convergence" right after the
stop condition at 667 MHz again. So the message does not come from the code drivers. The line
switches at every reference edge, and we have not found which iteration the stop breaks into.

The deck therefore has no `stop when` now. The transient runs its full 52 controller cycles
(624 ns at 667 MHz, 520 ns at 800 MHz), `finished` only marks the trace, and `loop.py` fails the
run on any `doAnalyses` message. That costs about a third more CPU at 667 MHz than a stop at
lock. The figures are taken over the edges from one controller cycle after lock to the end, so
the codes keep tracking in that span as they would in use.
