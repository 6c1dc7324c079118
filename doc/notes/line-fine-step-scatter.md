# Fine steps scattered by the time step

The first finished run of the line bench (`signoff sim signoff/bhitti_line.toml
line --corner ss_125C_1v71`, schematic) missed both fine-step rows. It gave
`fine_step_max_ps` = 35.52 and `fine_step_min_ps` = -15.4, against limits of 12
and 0. The same run met the other three rows.

The scatter does not look like the line. Over the 127 codes the delay rises from
1082.6 to 1965.9 ps, which is 6.96 ps a code on average and close to the four
fine units of 1.77 ps each that the one-segment experiment gave at ss. The single
steps, however, run from -15.4 to 35.5 ps with no pattern, and several large
steps are followed by negative ones (code 16 gives +35.5 ps and code 17 gives
-11.6 ps). The bench also measures coarse 0 and fine 0 twice, in the first fine
slot and in the first coarse slot, and gets 1082.6 and 1072.9 ps. The coarse
steps scatter in the same way (467 to 705 ps around a mean of 551 ps).

We reran fine codes 14 to 18 alone in a scratch deck with the bench's own
timing, tolerances and time step limits (ss, schematic). It gave 1165.3, 1181.1,
1185.6, 1195.2 and 1197.5 ps, where the full run had given 1174.8, 1160.7,
1167.1, 1202.6 and 1191.1 ps for the same codes. Only the history of the time
step differs between the two, so we read the scatter as numerical error of about
10 ps on each delay. The full run took 13158 time points for 144 slots, about 45
for each edge, which crosses 17 stages at coarse 0. That is a few points for each
stage transition, and the 50% crossings are interpolated between them.

The same scratch deck with `.option trtol=1` (the ngspice default is 7) gave
1132.2, 1139.2, 1145.4, 1152.0 and 1159.6 ps for codes 14 to 18, so steps of 6.2
to 7.6 ps, smooth and close to the mean. It took 980 time points where the
bench's tolerances took 430. The delays came out 33 to 43 ps lower, which
suggests that the bench's tolerances also bias the absolute delays upwards,
`delay_min_ps` included.

The fix is to run the bench with `trtol=1`. With 2.3 times the time points the
bench would need roughly 2.3 times its present 1360 s at ss, well over the
30-minute default, so its `minutes` must rise with it. Until that run is made the
two fine-step rows stay open, and `fine_range_coarse_steps` (1.2526 at ss) is
pulled down by the largest coarse step, which carries the same error. Against
the mean coarse step of 551 ps the fine range would be 1.60 coarse steps.
