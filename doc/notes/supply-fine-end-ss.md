# Supply bench lost the quarter tap at ss with the top fine code

The first fast version of the supply bench found its lock code from one transient that
held coarse codes 0 to 4 at fine 0 and then at fine 127. It ran at tt, but at
ss_125C_1v71 it stopped with "calibration block 5 has no edge". Block 5 was coarse 0
at fine 127. From that block on, `clk_q_out` only swung between 0.3 and 0.65 V, so it
never crossed VDD/2 and the quarter-tap edges could not be paired. The reference tap
kept full swings, with its lag behind the ref net growing from 570 to 800 ps as the L0
fine bank switched in. We have not traced where the L1 swing is lost. With 127 units
on both L0 and L1 at ss and 125 °C, the edges are probably too slow to finish within a
half period at 800 MHz.

The lock code never needs that part of the fine range, because it lies within one
coarse step of fine 0. The bench now ramps the coarse code at fine 0 first. It then
measures the chosen coarse code at one fine code only, the one that spans the missing
delay on a linear scale plus four codes (57 at ss), and interpolates between the two.
The line bench is the place where the top fine code at ss should be covered.

The same loss came back with the switched complementary fine unit (cells of commit
d94277e), whose fine range is about two coarse steps. At ss_125C_1v71 and 667 MHz the
probe for a quarter period landed at coarse 0, fine 113, because the bench still assumed
a range of one step. The reference tap then lagged the ref net by 873 ps, and the quarter
tap lost its next high pulse, so the run stopped with "tap edge not found in time after
its anchor" (`signoff sim signoff/bhitti_line.toml supply --corner ss_125C_1v71`, commit
3273c0d). The probe now assumes a range of two coarse steps (fine 59 at ss for 667 MHz)
and extrapolates a little past it when the range is shorter, which gave fine 51 there.
