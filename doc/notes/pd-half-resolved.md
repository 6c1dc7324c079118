# Detector left half-resolved when d moves during evaluation

With the complementary inputs in place, the `pd` bench at tt found a band of
skews (0 to 3 ps) in which the SA had not resolved when clk fell 625 ps later.
outp sat at 1.45 V and outn at 0.81 V, so the SR latch kept its old value.
Making the nfet latch pair stronger than the pfet pair only moved the band to
the other side (from -6 ps or below up to 0 ps, outp 1.35 V and outn 0.72 V). Both results are
schematic, from the bench and from scratch copies of it at tt.

In a bang-bang detector d switches right at the clk edge. When d turns off
the input device that had been winning, that side of the latch loses its path
to ground. The half-low output then floats, while the other output is not low
enough to turn on the pfet that would pull the floating one up.

We added an nfet between the two latch sources (x1 and x2), switched on by clk
through two inverters, the second with a 0.3 um channel. Once the outputs have
started to split, the latch has a common source through whichever input is on
and always completes. Away from the threshold the `pd` bench now finds no
stuck decision at any of the three corners. The slowest decision, one 1 ps step
from the threshold, takes 429 ps at tt_027C_1v80 and 640 ps at ss_125C_1v71.
The ss case outlasts the 625 ps clk pulse and is counted in `window_ps`.
