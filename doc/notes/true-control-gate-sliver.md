# The true-control driver moves the gate sliver to 667 MHz

When the core took the controller's true outputs, `code_driver` gained a stage in front of every
control (the true control now comes from its second inverter). The model bench's code path, from
the `clk_div` edge through a kit flop and the driver to the line, grew from 289.5 ps to 325.2 ps at
tt (`signoff sim ... model --corner tt_027C_1v80 --at fref_mhz=800`, schematic, the same cells
before and after). Every gate select now changes 377.5 + 325.2 = 702.7 ps after the reference
rise that raises `clk_div`, where it changed at 667 ps before.

At 667 MHz the reference is high for about 750 ps, so a switch from trial to run now leaves only
the last 65 to 80 ps of a high phase at L0. The first segment cannot carry that sliver, and the
model reports a lost pulse in `u_seg1` at 385 ns in every tt case at 667 MHz. The logic bench at tt
went from 0 failures (7 scenarios passed) to 20 failures (4 passed) with no other change
(`signoff sim ... logic --corner tt_027C_1v80` on commit 85c7a84 and with the true controls
of 55b47f0). At 800 MHz the switch now falls in the low phase, so the stopped-reference case at
800 MHz (period 10% longer, without the hold bit), a listed miss of `model/run_logic.py`, passes
and counts as a failure until it leaves the list.

The band in which the select lands inside a high phase moves with the code path, so a faster
driver would only move it. The fix is the one of DR-39: retime the gate's run and trial selects
in the circuit onto the reference's low phase, as the divider does for launch and sample. Until
that is built, the 667 MHz tt cases of the model and logic benches fail.

## Fix

The gate and its copy now pass `run` and `trial` through latches that are open only while the
reference is low (`spice/line_gate.spice`, and the same latches in `model/line_gate_model.sv`). A
select that arrives in a high phase waits for the falling edge, so no switch cuts a reference
pulse. The model bench at tt and ff, 667 and 800 MHz, and the logic bench at tt then passed every
case, the two stopped-reference cases of `doc/notes/model-gate-sliver.md` included, which left
the listed misses (scratch runs `m2-CORNER-FREQ` and `logic2`, model fitted to schematic block
runs in the same bench).

A select that reaches the latch less than the latch's own delay before a rising reference edge
still races that edge. By the code-path delays of DR-51 (about 0.43 ns at ff, 0.7 ns at tt and
1.3 ns at ss after the reference) that happens only at ss, for periods just above 1.3 ns (about
740 to 770 MHz), where the model has no lock case yet.
