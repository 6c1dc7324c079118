# Controller missing under d_cosim

The first loop run at tt printed `Unable to open input file` for the compiled controller and then
warned that the co-simulator had 0 inputs and 0 outputs against the 2 and 149 of the instance.
ngspice still ran the whole transient, with every controller output unknown.

ngspice lowercases the deck, and that includes the string in `sim_args`. The run folder is called
`tt_027C_1v80_fref_mhz_800.0`, so the absolute path to `loop_ctrl.vvp` no longer existed once
lowercased. The bench now names the file without a folder, since ngspice runs in the run folder,
and it stops ngspice and fails as soon as either message appears in the log.
