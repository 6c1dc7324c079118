# Detector clocked twice with a reference far above the range

With the measured corner parameters, the model's scenario 4 cases at ss 1.2 GHz and tt 2.2 GHz
fail with "detector clocked twice in one controller cycle". The gate copy passes ref while
`sample AND gate_run` is high, and `sample` is retimed on a falling reference edge and arrives
`div_ps` later (501 ps at ss, 379 ps at tt). Once `div_ps` is longer than half a period, `sample`
rises while ref is already high, so the copy passes a shortened ref pulse at once and a full one
on the next rising edge. At ss that happens above about 1 GHz, at tt above about 1.3 GHz.

Both frequencies are outside the specification's 667 to 800 MHz, and the cases still check that
`out_of_range` is set with `lock` low. We keep them in as listed misses. A fix belongs in `div8`
(a shorter strobe path) or in retiming `sample` on the rising edge before the copy, and must be
checked in the divider bench as well as in the model.
