# Coarse carry by a fixed count

The controller first moved the fine code by a fixed 80 codes on a carry, then by a fixed 60
(`CarryFineCodes`), on the grounds that the chip cannot know its corner. Both counts came from the
mean coarse step of the model. The line as built has 73 to 77 fine codes a coarse step on average
and 87 to 93 for element 0, so a carry by 60 landed 13 to 33 codes off, which moves the quarter tap
by 20 to 56 ps. The model's drift case passed only because it models the mean step and checks the
quarter tap only while `lock` is high.

**Fix.** The count does not need the corner, only a measurement. After the fine search, the
sequencer runs the same fine search at the next coarse code up (or down, where the lock code is in
the lower half of the fine range, or where the first side has no lock point in the fine range),
and the difference of the two lock codes is the count of the element between them. The tracking
filter keeps a count for each element, carries by the count of the element that changes, and
after a carry sets that element's count from the codes around the threshold when lock returns.
An element with no count takes the last count measured for any element, or `CarryCodesDefault`
(76) before any. `tests/rtl/tb_carry.sv` runs a line whose elements differ (element 0 at 90.6
codes, element 4 at 84.4) and checks that every carry with a count lands within one code.

The second search adds 14 controller cycles (112 reference cycles) to lock from reset, and 28
where it has to try both sides. On the loop model, with parameters measured on the schematic in
the same runs (`signoff sim -j 1 signoff/bhitti_line.toml model --corner ss_125C_1v71`, the same
at ff_n40C_1v89, and the `logic` bench at tt_027C_1v80), lock from reset took the reference
cycles and gave the counts below. The model has one mean coarse step, so the count does not tell
the elements apart there.

| Corner | 667 MHz lock | 800 MHz lock | Counts measured |
|---|---|---|---|
| tt_027C_1v80 | 396 to 444 | 393 to 441 | 76 to 78 |
| ss_125C_1v71 | 396 | 393 to 441 | 80 to 82 (none at 800 MHz from reset, lock at coarse 0, fine 53) |
| ff_n40C_1v89 | 396 | 393 | 78 to 81 |
