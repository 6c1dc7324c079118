# CODE readback older than the model harness allowed

The model harness accepted a CODE read if it matched a code of the last eight controller cycles.
Once the tracking filter dropped the first run decision after a trial, the dither in the ss
800 MHz lock case moved by one cycle, and CODE read fine 29 while the line had been at 30 for more
than eight cycles (`model/run_logic.py`, case `lock ss_125C_1v71 800 MHz`, run on the model
with the committed ss parameters).

The read itself was right. A status bundle can take up to three `cfg_clk` cycles to arrive, stays
until the next one has made a round trip, and is read two `cfg_clk` cycles later, which is about
20 controller cycles with the harness's 50 MHz host. The harness now keeps the codes of the last
24 controller cycles.
