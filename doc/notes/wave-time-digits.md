# Line sweep stopped on a repeated time

The sweep deck of fine codes 96 to 127 at ss_125C_1v71 (`line_sweep_3`, 28 CPU minutes) ended
with `line_measure: line_waves.txt:30377: time does not increase`. Near 127.75 ns ngspice cut its
step to a few femtoseconds at a breakpoint, and `wrdata` with `option numdgt=7` writes the time
with eight significant digits, which resolve 10 fs at that time. Four rows then carried the same
time with different voltages, and the wave reader refuses that, as it should.

`benches/line_deck.py` and `benches/gen_fine_bank.py` now set `option numdgt=10` for the line,
sweep and fine bank decks (the fine bank deck then ran 133 ns as well; it is now split into
`fine_bank` and `segment_lock` of 67 and 96 ns), which resolves 0.1 fs up to 1 us. The rerun of the same sweep deck passed. The segment budget decks end at 6.5 ns and keep
seven digits.
