# Block figures moved out of the decks

The pd, div8, rx, tap_buffer and step_flop decks used to measure inside ngspice with `meas` and
control-block arithmetic, which had no tests. The decks now only run their transients and write
the waveforms with `wrdata`. `benches/block_measure.py` computes the same figures under the same
names as each bench's `post` script, and `tests/test_block_measure.py` checks it on waveforms with
known answers.

Rerunning every bench at the three corners (schematic, `signoff sim signoff/bhitti_line.toml
BENCH --corner CORNER --out build/runs/ci-post-BENCH-CORNER`, with the decks of commit 3a59d58 for
rx, tap_buffer and step_flop and of 4618f74 for div8 and pd, against the decks of fda208f in
`build/runs/ci-base-BENCH-CORNER`) gave the same figures, with three kinds of difference:

| Figure | Old deck | Python | Cause |
|---|---|---|---|
| `pd.offset_ps` at tt | 0.500 ps | 0.514 ps | rounding of `meas` results |
| `div8.div8_power_uw` | 87.7 uW (ff, 667 MHz) | 88.8 uW | end points of the averaging window |
| `rx.cin_ff`, `tap_buffer.cin_ff` | 5.935 fF, 3.051 fF (ss) | 5.939 fF, 3.049 fF | end points of the charge window |

The largest is in the detector. ngspice hands a `meas` result to later `let` lines with seven
significant digits only (the log prints `tc = 1.010567e-08`). At 400 ns into the pd sweep that is a
step of 0.1 ps, so the old skews, and the offset taken from two of them, were rounded to a tenth of
a picosecond. The python crossings use the full precision of the waveform file (eleven digits,
from signoff's `numdgt=10`). Every pd skew now carries the few tens of femtoseconds of time-step
scatter instead of the rounding.

The old `avg` and `integ` windows started and ended on stored time points, while the python
integrals interpolate both ends. For the divider the window spans exactly one divider period and
starts on the clk_div edge, where the supply current peaks, so the two differ by about 1%.
