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

**Fix.** Two of the three are made; neither is measured by a whole CI run yet.
- The fault of the fine unit reran the whole 133-ns `fine_bank` deck at three corners. That deck
  is split in two (`benches/gen_fine_bank.py`): `fine_bank` (67 ns, the steps and the balance at
  coarse 0) and `segment_lock` (96 ns, the lock codes at coarse 0 to 2 and the search code at
  coarse 3). The fault reruns only the first: 320 to 534 CPU s a corner against 790 to 1098 s
  (`doc/line.md`). The spec stage gains one deck expansion a corner.
- `signoff/bhitti_line.toml` lists the benches longest first (loop, trial, line, supply,
  segment_lock, model, flow, then the short ones), so that the trial run no longer starts late and
  sets the end of the stage. That this order is the order of the runs has not been checked.
- Not made: the line bench's CPU (its coarse part is about 60% of its transient, 97 of 157 ns at
  ss, and the locked line rows need every coarse element), and a shorter trial window (7 codes
  instead of 9 would save about 9 CPU minutes, but no threshold data near coarse 1, fine 34 shows
  that 3 codes a side hold the threshold).

By the CPU figures above the spec stage stays near 80 minutes at five jobs even when packed
perfectly, so the whole run is expected at 95 to 100 minutes on this machine: still over the
90-minute aim, and under CI's 120. This is an estimate from the figures above, not a run.
