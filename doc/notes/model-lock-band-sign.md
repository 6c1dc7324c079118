# Lock band that went negative with the detector offset

The loop harness allowed a quarter error of offset / 4 plus two fine units plus 0.5 ps while
holding lock. With the detector measured on the new cells the offset came out negative
(-3.5 ps at tt), which shrank the band below the dither, and a slow detector tail gave
-115 ps, which made the band negative, so every held edge failed and a relock never counted as
settled. The band now takes the size of the offset and a quarter of the detector aperture:
|offset| / 4 + aperture / 4 + two fine units + 0.5 ps.

The same change split the step flops into A and B with their own delays, so the trial check of
the harness now expects a trial to read short when 4 D_rise < T + flop_b - flop_a - offset.
Without that term a trial 1.4 ps inside the threshold failed the check with flop A 3.7 ps slower
than flop B.
