# Cases that lose the clock at the top of the fine range

The model's segments now carry separate rising and falling fine increments and drop a pulse
that the line eats (DR-21). At tt_027C_1v80 the segment deck of the model bench gives about 1.59 ps
rising and 0.46 ps falling a code from fine 0 to 64 (the switched pmos capacitor unit, DR-10),
so every banked tap node shortens the high pulse by about 1.1 ps a code. Near the top of the fine range at 800 MHz the
pulse dies in the fourth segment, and the detector then reads every decision late.

The logic bench (`signoff sim signoff/bhitti_line.toml logic --corner tt_027C_1v80 --out
build/runs/coord-logic`, model fitted to schematic block runs in the same bench) had these
cases fail, each with "high pulse ... lost in u_seg4":

| Scenario | Case | What takes the code to the top |
|---|---|---|
| 5 relock | 800 MHz, from the high end of the lock window (fine 80), both steps, four seeds | the lock window itself, then the step |
| 6 override | 800 MHz, override to coarse 9, fine 100 | the override |
| 7 drift | 667 MHz, drift across the whole fine range | the ramp |
| 8 fine_end | 800 MHz, high end | the preset near fine 127 |
| 9 domain_reset | 800 MHz | the relock after the reset |
| 10 ref_stop | 800 MHz, 10% faster on return, hold set | tracking without trials from the old code |

The same cases at 800 MHz failed in the model bench at tt
(`build/runs/coord-model-tt800`), where lock took 329 cycles and relock 319. The lock,
relock from the low end, and every 667 MHz case but the drift passed.

At ss the model bench lost the clock in the same way in the relock cases from the high end of
the lock window at both frequencies (at 800 MHz they did not even lock), in the high fine end
case at 800 MHz and in the drift at 667 MHz (`build/runs/coord-model-ss800` and
`coord-model-ss667`). Those cases are listed too. At ff every lock and relock case gave its
figure (`coord-model-ff800`, `coord-model-ff667`).

These cases stay in as listed misses of `model/run_logic.py`. They are run and printed in every
logic and model run, and a listed case that passes again counts as a failure until it is taken
off the list. The fix belongs to the fine unit (DR-10, `doc/notes/fine-unit-choice.md`).

## Fix

On the transmission-gate fine unit (`doc/notes/fine-unit-choice.md`) every one of these cases
passed in the clean-clone `.ci/run` of commit cf3dc4c, at tt and ss (model, fitted to schematic
block runs made in the same bench), so they are off the list.
