# Quarter bench on a narrow window

The quarter samples cost 82 to 147 CPU s each in the clean-clone CI of 15ec327 (74 CPU minutes for
the 40), which is why the bench had left the sign-off. The reduced deck then drew 24 fine codes one
by one and spent 47 to 58 CPU s on its expansion and 18 to 30 CPU s a transient.

We narrowed the window to 12 codes, which takes the deck from about 1260 to 986 kit devices at the
tt starting codes and 1.25 to 0.99 GB. Two attempts on the way did not work and are kept out of the
bench.

- Leaving out the coarse cell past the turning one, with the turning cell's return input tied to
  the supply, is exact at DC, but the operating point of every transient then failed gmin stepping
  and fell back to source stepping. That cost about 28 CPU s an operating point (an op-only run of
  sample 2 at 667 MHz took 58.4 CPU s against 30.5 s with the cell kept, scratch folder `optest`).
  The cell stays, and it is drawn last so that its mismatch does not shift any other draw.
  `--tie-return` still builds the tied form.
- Moving the reference's first edge from 100 ps to 40 ps stopped one transient of the 24-code deck
  with "Timestep too small" at 1.539 ns, on the reference source's second rising edge (seed 3,
  667 MHz, run folder `wide667`). The 40 earlier samples had run at 100 ps without a failure, so
  the edge stays at 100 ps.

The detector settle went from 600 to 450 ps. A transient that ends before the detector resolves
now runs once more, 400 ps longer, in the same expansion, so a slow decision costs a transient
instead of the sample. The search now aims at a margin of -2 ps, where the nominal detector turns,
and moves one code where the margin already lies past it. Replayed on the probe records of the 40
samples of 15ec327, with each sample's margin taken as linear in the code, that takes the mean
from 3.05 to 2.68 transients a sample (an estimate, since the replay is not a simulation).

A sample still costs about 60 CPU s at zero mismatch (29 to 30 s of expansion and 13 to 16 s a
transient, `doc/quarter.md`), so the aim of 50 CPU s is not reached. The expansion is the larger
part, and ngspice gives every kit device its own copy of the model bins, so it is fixed by the
device count. What remains moves with mismatch: the six pd instances (168 devices), the two gate
copies (70) and the window's units.
