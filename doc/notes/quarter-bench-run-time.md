# Quarter bench run time

The quarter bench was meant to take about 3 CPU minutes a run, because the sign-off runs it once
for every mismatch sample and frequency. A first scratch deck, the whole line at one code in a
batch transient of 6.45 ns, took 468 CPU seconds at tt_027C_1v80 (schematic, cells as they were
before the shared tap stage), and 255 s of that went into expanding the kit's devices before the
operating point.

The cause is ngspice's expansion of the kit's device subcircuits, which gives every instance its
own model card. Its cost grows faster than the device count. A scratch deck of plain
`sky130_fd_pr__nfet_01v8` devices with the bench header took 4 s for 300 devices and 35 s for
1200, and the whole line with the copy, the detector pair and the code drivers has about 3300.
The transient itself ran at 32 CPU seconds a simulated nanosecond with a 5 ps maximum step and
trtol 1.

The fix keeps one expansion a run. `benches/quarter.py` holds ngspice open in pipe mode, sets the
code between transients with `alter` on two control sources, and runs each transient for two
periods only. The next code comes from the measured L4-to-P0 margin, so the search needs a few
transients instead of a sweep. The expansion remains, so a run still takes several times the
3 minutes that were aimed at (`doc/quarter.md` has the measured times).
