# Drift cases fail on the fixed carry count

Scenario 7 of the loop model drifts the line across the delay it has between -40 and 125 C and
on through one coarse carry each way, with the quarter check on at every running edge and the
quarter tap's jump through each carry timed (`carry_jump_ps`). The controller moves the fine code by a
fixed 60 codes on a carry, while the line's mean coarse step is 77.0 fine codes at tt, 84.1 at ss
and 79.6 at ff (`codes_per_coarse_step`, `doc/line.md`), and each element is within 9% of that
mean. A carry therefore lands 17 to 30 codes off, and the quarter tap jumps by that many fine
units (DR-38).

The fix is the carry by a measured count of codes per coarse step, built in the controller. Until
it is in `rtl/`, the drift cases stay as listed misses of `model/run_logic.py` and the row
`carry_jump` stays in `signoff/pending`.
