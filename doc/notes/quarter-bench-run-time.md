# Quarter bench run time

The quarter bench runs once for every mismatch sample and frequency, 40 runs for the row, so it
must stay near 2 CPU minutes a run. The first form drew the whole line, the gate copy, the
detector pair and a code driver for every code bit, about 4800 kit devices. ngspice gives every kit
device its own model card, and the expansion cost grows faster than the device count. A scratch
deck of plain `sky130_fd_pr__nfet_01v8` devices took 4 s for 300 devices and 35 s for 1200. The
full quarter deck took 473 to 600 CPU s and up to 4.8 GB before its first transient, and 110 to
220 CPU s a transient of two periods, so a search cost 15 to 19 CPU minutes.

The fix has three parts. The bench keeps one ngspice process open in pipe mode and sets the code
with `alter`, so there is one expansion a run. The reduced deck (`benches/quarter_reduce.py`)
draws only the fine units of a 20-code window one by one and merges the static rest of each bank,
and its code drivers, into devices at `m` and `mult` equal to their count. It also drops the
coarse cells past the turning one. That brings the deck to about 1090 kit devices, 40 CPU s of
expansion and 1.07 GB. Each transient now carries one reference edge through the line instead of
two, which is within 0.07 ps on the quarter errors, so a transient costs about 20 CPU s. A run
takes 80 to 135 CPU s at tt on a loaded machine (`doc/quarter.md`).
