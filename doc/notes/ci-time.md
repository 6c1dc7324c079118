# CI over its time on the present cells

**Seen.** A clean-clone `.ci/run` on commit ae66483 ended SIGNOFF OPEN (exit 0), with only the
rows of `signoff/pending` open. It took 8061 s of wall time on an 8-core machine with 23 GB and
nothing else running. That is over the 90-minute aim and over CI's 120 minutes. `.ci/jobs` chose
`-j 5` from 22.9 GB. The stages of that run:

| Stage | Wall time |
|---|---|
| install, build, tests | about 50 s (the rest of the 8061 s) |
| `spec` (every bench at every corner) | 5889 s |
| `faults` (fault_circuit_line reruns fine_bank at three corners; override_skips_verify) | 2121 s |

The CPU of the spec runs with a figure came to 387.5 minutes, from the cost table that CI
prints. By bench:

| Bench | CPU min |
|---|---|
| line | 117.7 |
| loop (tt) | 78.3 |
| supply | 67.5 |
| trial | 41.2 |
| fine_bank | 37.0 |
| model | 24.0 |
| flow | 12.7 |
| the rest | under 10 |

At five jobs that is at least 78 minutes if the runs pack perfectly. The trial run (41 CPU
minutes, 4.4 GB) started about 57 minutes into the spec stage, and it set the stage's end. The
fault stage then ran the three fine_bank corners: ss and tt at once (790 and 925 CPU s), then ff
(1098 CPU s) alone after them.

**Cause.** The spec runs and the fault runs add up to about 434 CPU minutes, 87 minutes at five
jobs even with perfect packing, so the runs as they are leave no room for the packing loss seen here
(the spec stage took 98 minutes for 77.5 minutes of perfectly packed CPU).
The CI after the previous landing passed in 5279 s on the same benches, except for the wave
files' digits. So the wall time depends on the machine, and this machine's figure has no margin.

**Fix, not made yet.** None of these has been run.
- Cut the line bench's CPU. It takes 33 to 46 CPU minutes a corner; it times coarse codes 0 to 15 and
  13 fine codes at trtol 1 and reltol 1e-4, and which part costs most has not been measured.
- Shorten the trial transient, which is 289 ns for 9 codes in two modes.
- Start the longest runs first, if the sign-off's order follows the configuration.

Each of these needs a whole CI run to check.
