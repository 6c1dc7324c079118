# Agreement at ss and ff gave no figure in their first sign-off runs

The agreement bench ran at every corner for the first time in the clean-clone CI of 28883d1
(schematic, reduced core, preset four fine codes above the model's lock, 800 MHz). At tt it gave
`settle_error_pct` 14.29 (model 144 cycles, transistors 168). The other two corners gave no figure.

**ss.** The model settled in 120 cycles at (0, 53). The transistors walked down from the preset
(0, 57) to (0, 53), lost lock there, then stepped on to (0, 49) where lock came back, and climbed
back through 50 and 51 to 53, where lock fell again in the last two controller cycles of the deck.
The bench stopped with "not settled" after 176 cycles past the release. Either the transistors'
threshold at ss lies lower than the model's and the geared vote overshoots it, or the deck is too
short for a second approach. Neither has been separated yet.

**ff.** The deck ran to its end (24083 rows), but its operating point needed true gmin stepping
after dynamic gmin stepping failed, and the bench fails any run whose log says "gmin stepping
failed". The model locks four to five codes above the schematic at ff (`model_line_offset`), so
the preset (2, 31) sat about eight codes above the transistors' threshold; the trace ends at
(2, 19) with lock low.

**Fix.** Not made. The operating point at ff is the first thing to look at (the line bench met a
similar singular point at ss with too few coarse cells kept, `merged-line-operating-point.md`),
then a deck long enough for a second approach at ss, and the model's ff offset.
