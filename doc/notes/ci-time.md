# CI over its time on the present cells

**Seen.** A clean-clone `.ci/run` on commit ae66483 (a commit of a try that was cut off; its work
came back as 0361139 and the commit itself was not kept) ended SIGNOFF OPEN (exit 0), with only the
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

**Fix.** Two of the three are made.
- The fault of the fine unit reran the whole 133-ns `fine_bank` deck at three corners. That deck
  is split in two (`benches/gen_fine_bank.py`): `fine_bank` (67 ns, the steps and the balance at
  coarse 0) and `segment_lock` (96 ns, the lock codes at coarse 0 to 2 and the search code at
  coarse 3). The fault reruns only the first.
- `signoff/bhitti_line.toml` lists the benches longest first. The next CI showed that this does
  not set the order of the runs (below).
- Not made: the line bench's CPU (its coarse part is about 60% of its transient, 97 of 157 ns at
  ss, and the locked line rows need every coarse element), and a shorter trial window.

**Measured.** The clean-clone `.ci/run` of commit f159fa9 on the same machine, with nothing else
running, ended SIGNOFF OPEN (exit 0) in 6159 s at `-j 5` (23.0 GB available): `spec` 5464 s and
`faults` 629 s (from 2121 s), the rest about 65 s. The spec runs with a figure took 400.6 CPU
minutes (line 124.0, loop 81.0, supply 64.7, trial 33.4, segment_lock 26.8, model 24.9,
fine_bank 18.8, flow 14.9). The whole run is 103 minutes: under CI's 120, still over the
90-minute aim.

The run folders' times show the order the sign-off used: line (three corners) and loop (tt at
two frequencies) at once, then supply, model, logic and flow, then trial, segment_lock, fine_bank
and the short benches. That matches the order of each bench's first row in the locked
`signoff/bhitti_line.limits.toml`, then the benches of the project's own rows in the order of
`signoff/bhitti_line.toml`; the order of the `[[bench]]` entries did not set it. So the trial
run (the one project bench over 30 CPU minutes) started 58 minutes into the stage, ran with no
other run beside it for at least its last 11 minutes, and set the stage's end again.

**Next.** In the order of what they save:
- The trial flipped between fine 33 and 34, the middle of its window 30 to 38, so three codes a
  side would hold it: 7 codes instead of 9, about 7 CPU minutes, all of it at the stage's end.
- Give the trial work a place earlier in the order, or in fewer CPU minutes, since its start is
  set by the locked rows' benches ahead of it.
- The line bench's coarse part (see above).
Each needs a whole CI run to check.

**Measured again.** The clean-clone `.ci/run` of commit 5d7e9e2 (the measured carry count, the model's
element slots and band cases, the trial window of three codes a side) ended SIGNOFF OPEN (exit 0)
in 6434 s at `-j 5`: `spec` 5594 s and `faults` 749 s. The tt loop runs took 2833 and 2648 CPU s,
the model runs 281 to 370 s each, and the trial run started about 64 minutes into the stage. The
whole run is 107 minutes: under CI's 120, still over the 90-minute aim.
