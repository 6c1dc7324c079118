# Drift cases fail on the fixed carry count

Scenario 7 of the loop model drifts the line across the delay it has between -40 and 125 C and
on through one coarse carry each way, with the quarter check on at every running edge and the
quarter tap's jump through each carry timed (`carry_jump_ps`). Since the model takes every
coarse element's step from the same run, it shows what the mean step hid (DR-38): the controller
moves the fine code by a fixed 60 codes on a carry, while element 0 is 87 to 93 codes and the
mean 73 to 77, so a carry lands 13 to 33 codes off and the quarter tap jumps by that many fine
units.

The fix is the carry by a measured count of codes per coarse step, built in the controller. Until
it is in `rtl/`, the drift cases stay as listed misses of `model/run_logic.py` and the row
`carry_jump` stays in `signoff/pending`.
