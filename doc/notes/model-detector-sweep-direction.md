# Detector threshold that depended on the sweep's start

The model bench used to sweep the detector skew once, upwards in 2.5 ps steps, and took the
offset from where the answer flipped. When we moved the sweep to 0.5 ps steps in a second run
centred on a coarse threshold, the fine run read early at every skew from -2.5 ps upwards at
5 ps, 2 ps and 0.5 ps time steps alike, while a run started from -7 ps flipped near +1.3 ps (tt,
schematic, scratch decks on the cells of 04:44 UTC). The time step was not the cause. Near its
threshold the detector keeps its last answer, so a sweep that starts inside that band inherits the
power-up state of the latch.

We now sweep upwards from a late answer and then downwards from an early one, each started by a
wide skew of the opposite sense, in the coarse run and again in the fine run. On the cells of
05:10 UTC at tt and 800 MHz the upward sweep flipped between -2.0 and -1.5 ps and the downward one
between -5.5 and -5.0 ps, so the band is about 3.5 ps wide. The bench reports its midpoint as the
offset (-3.51 ps) and its width as the aperture (3.49 ps), inside which the model's detector
answers with a seeded random bit. The fine run gave the same answers at a 2 ps and a 1 ps time
step.
