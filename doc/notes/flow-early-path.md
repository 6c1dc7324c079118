# Late detector input at the slow corner

The detector output `early` arrives 4.25 ns after the clk_div edge, because the detector fires
at reference edge 3. In the first controller it chose the kept code near the start of the
next-state logic in `bhitti_seq` and the vote direction in `bhitti_track`, so the rest of that
logic and the thermometer decode followed it in the same cycle. That was about 7.7 ns of logic at
ss, 1.60 V, 100 C, against about 6.4 ns left in the cycle once the capture register's clock tree
delay and setup time are counted. The routed layout of bench `flow` missed setup by 1.28 ns from
`early` to a `u_seq.fine_therm` register.

## Fix

We now work out both answers. Each of the two modules builds its next state twice from the
registered state, once as if the decision were late and once as if it were early, thermometer
codes included. `bhitti_pick` then selects with `early` right in front of the registers, so only
a mux and a buffer tree follow the late input. `bhitti_pick` carries the `keep_hierarchy`
attribute, which the flow's slang front end keeps, so that ABC cannot fold the select back into
the logic. `tests/rtl/run.sh` checks after synthesis that `early` drives nothing but the two
pick instances. No bench compares the old and the new RTL cycle for cycle; the directed Icarus tests and the
model's scenarios are what cover the change.

With the logic doubled, the register-to-register path became the longest. It runs from
`u_track.step_q` through the step arithmetic and the fine decode, and in runs started outside the sign-off it
kept less than 0.1 ns of slack after the clock tree. Two changes shortened it.

- The tracking filter tries the unit, doubled and capped steps at once, so the adders no longer
  wait for the gear decision. Its carry handling uses the fact that a carry only follows a unit
  step from a fine end, so the landing codes are constants.
- `bhitti_therm` predecodes the two halves of the code. Each code bit drives a few gates instead
  of all 127 outputs, so placement no longer puts a buffer tree on the path.

In the run of bench `flow` recorded in `doc/flow.md`, `early` keeps 3.40 ns of slack to the
code registers and the register-to-register paths 0.22 ns.
