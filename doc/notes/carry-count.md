# Drift cases cut off with a carry count of 80

With the corner files measured by the model bench, scenario 7 of the loop model (slow drift
through a coarse carry each way) failed at tt and ff 667 MHz with "case ran out of reference
cycles". Two things were wrong.

The controller moved the fine code by a fixed 80 codes on a carry, while the measured coarse step
is 57 fine codes at tt, 54 at ff and 69 at ss (model bench, schematic). Each carry therefore landed
11 to 26 codes off, and tracking had to walk that back before it could lock. We cannot use a
per-corner number, because the chip does not know its corner, so `CarryFineCodes` is now 60 for
every corner. A carry lands at most 9 codes off (at ss).

The drift ramp moves one fine code every ten controller cycles across the whole fine range and
back, which needs far more than the harness's default of 20000 reference cycles. The drift cases
now run for up to 80000. With both changes `sh model/run_logic.sh` passes scenario 7 at every
corner, with a quarter error of at most 4.2 ps while `lock` is high.
