# Model lock code against the schematic's threshold

The model fitted at a corner locked two codes above the schematic at tt and five above it at ff
at 800 MHz, and at the same code at ss. Part of the gap is fixed (the fine gain). The ff part that
is left is not, and the cause is only narrowed down.

## Where the gap sits

We compared the segment that the fit measures with segment 1 in the whole core. The loop's
transistor run (CI of 15ec327, run folders `loop/CORNER_fref_mhz_800/start`, schematic) saves
`clk_ref_out` and `clk_q_out`, whose tap buffers carry the same loads, so their rising edges give
segment 1's delay at the start code. At 800 MHz its L4 less P0 agrees with four such segments less T
within 0.7 ps at every corner, so the copy matches the gate and the four segments match segment 1
to that accuracy. The gap is in the segment delay, not in the gate, the copy or the tap buffers.

| Corner, start code | Segment 1 in the core (ps) | Model fitted in 15ec327 (ps) | Core less model, whole line (ps) |
|---|---|---|---|
| ss, (0, 51) | 309.07 | 309.57 | -2.0 |
| tt, (1, 36) | 311.87 | 310.37 | +6.0 |
| ff, (2, 26) | 314.05 | 310.13 | +15.7 |

The one-segment deck itself reproduces the core when it is run at the start code. A deck of the
slots (2, 0), (2, 26) and (2, 0) at ff, every unit drawn (scratch run `probe-slots/ff-full`, deck
of f9d6e6a), read 290.69, 314.10 and 290.68 ps, and at tt the slot (1, 36) read 312.07 ps
(`probe-slots/tt2`). So the model's equation, and the slots that feed it, miss part of the delay.

## Fine gain (fixed)

A fine code costs about 4% more delay from coarse 1 up than at coarse 0. In the fit's own deck at
commit 6655cd0 (runs `model-fix-CORNER-800`, schematic) the ratio of D(1, 32) - D(1, 0) to
D(0, 32) - D(0, 0) is 1.039 at tt, 1.043 at ss and 1.041 at ff for the rising edge. In a scratch
deck at tt the same ratio at coarse 2 was 1.031 (`probe-slots/tt2`), so the gain is close to
constant above coarse 0. The old fit measured the fine slope at coarse 0 only, while the lock sits
at coarse 1 at tt and coarse 2 at ff. The model now carries `fine_gain` and `fine_gain_fall`
above coarse 0 (`doc/model.md`).

## Coarse steps at ff (not fixed)

At ff the fit reads D(2, 0) = 287.47 ps, and the model then gives 311.03 ps at (2, 26), 3.0 ps
short of the core. A deck that starts at (2, 0) reads 290.69 ps there instead (full form) or
290.67 ps (eight (2, 0) slots in a row, joined form, `probe-slots/ff3`), and (2, 0) after (2, 26)
still reads 290.68 ps. The fit's first deck gave 287.47 ps with the coarse slots first (6655cd0)
and with them after the fine slots (15ec327), and so did the line bench at fine 0 (287.33 ps a
segment). A scratch deck with the same first four slots as the fit but its later slots at other
codes read 290.76 ps (`probe-slots/ff2`). We have not found what sets the two values apart. The
deck length, the slot order and the joining of wires differ between these decks, and none of them
alone explains it. At tt the same comparison agrees within 0.1 ps (366.44 against 366.50 ps).

## Detector threshold (not fixed)

The quarter bench's searches on the reduced core put the schematic's flip at (1, 36) to (1, 37) at
tt (L4 less P0 of -0.97 and +2.70 ps) and (0, 52) to (0, 53) at ss (-6.60 and -0.34 ps), from
`doc/quarter.md`. The detector deck's fitted threshold lies at +3.0 ps at tt and +2.8 ps at ss,
so the model reads late about 1 to 3 ps after the schematic does. At ff the flip lies between
(2, 22) and (2, 23) (run on the bench of f5ad9bb), where four segments of the one-segment deck less T
come to -8.7 and -2.2 ps, while the model's threshold is at +1.8 ps. The detector deck drives L4 and P0
through tap stages loaded with MIM capacitors in place of the banks, entry cells and tap buffers
that load them in the core. A deck with those loads was started at ff and stopped, because with
every unit drawn it would have taken about an hour.

## Lock codes at 800 MHz

| Corner | Schematic | Model, 15ec327 | Model, 6655cd0 |
|---|---|---|---|
| ss_125C_1v71 | flip (0, 52) to (0, 53) | (0, 53) | (0, 53) |
| tt_027C_1v80 | flip (1, 36) to (1, 37), early at (1, 36) in the loop run | (1, 38) | (1, 36) |
| ff_n40C_1v89 | flip (2, 22) to (2, 23), late at (2, 26) in the loop run | (2, 28) | (2, 27) |

The model's codes are the lock case's code at lock on the parameters of the model bench runs
(CI of 15ec327, run folders `model/CORNER_fref_mhz_800`, and `model-fix-CORNER-800` at 6655cd0).
At 667 MHz (runs `model-fix-CORNER-667`) the model now locks at (1, 87) at tt, where it locked at
(1, 90), against the schematic's flip from (1, 87) to (1, 88), and at (2, 92) at ff, where it
locked at (2, 95), against a flip from (2, 88) to (2, 89). The ss run at 667 MHz was not made.
The model is now within one code of the schematic at ss and tt. At ff it stays four to five codes
high, from the coarse steps (about three codes) and the detector threshold. `model_line_offset`
is therefore not met at ff.
