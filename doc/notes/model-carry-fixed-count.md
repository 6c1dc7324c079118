# Drift cases failed on the fixed carry count

Scenario 7 of the loop model drifts the line across the delay it has between -40 and 125 C and
on through one coarse carry each way, with the quarter check on at every running edge and the
quarter tap's jump through each carry timed (`carry_jump_ps`). With every coarse element measured
in the same run, the six drift cases failed: the quarter tap jumped 25.8 to 36.3 ps through a
carry (runs `build/runs/model-band-CORNER-FREQ` of commit b4b1228, model fitted to schematic block
runs in the same bench). The controller moved the fine code by a fixed 60 codes on a carry, while
elements 0 to 2 measured 80 to 92 codes of the lower fine unit in those runs, so each carry landed
20 to 30 codes off (DR-38). The quarter error with `lock` high stayed within 3.4 ps, which is why
the earlier drift check, on only while `lock` was high and with one mean step, had passed.

The controller now measures the count of each element with a second fine search at the adjacent
coarse code and carries by it (`doc/loop.md`). With that controller the drift cases passed at every
corner and frequency with jumps of 2.2 to 11.2 ps (runs `build/runs/model-band4-CORNER-FREQ` of commit
a4c605c), and they are off the listed misses.
