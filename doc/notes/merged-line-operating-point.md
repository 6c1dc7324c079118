# Operating point of the merged line deck at ss

The first ss run of the merged line bench (run `line_merged_ss`, commit 081ed10, schematic)
stopped after its whole-line deck. ngspice printed "singular matrix: check node p0" at the
operating point and then found it by dynamic gmin stepping, and `benches/line.py` fails on that
message. The deck kept coarse cells 0 and 1 of each segment, because the fine part at ss runs at
coarse 0.

We did not find the cause in full. Operating-point runs of the same deck (op only, outside the
tree) gave the message with cells 0 and 1 and none with cells 0 to 2, 0 to 3 or every cell, and
the full deck gave none either. The voltages after gmin stepping equal those of the full deck
(v(p0) 3.70377 uV in both), so the cut sets whether the first Newton solve meets a singular
matrix, not what the circuit settles to.

The merged whole-line deck now keeps at least cells 0 to 2. Only the ss deck changes (tt keeps
0 to 2 and ff 0 to 3 as before), and its rerun `line_merged_ss2` passed without the message. The
segment decks keep cells 0 and 1 for `fine_bank` and 0 to 4 for `segment_lock`. The merged
`segment_lock` runs at the three corners and op-only runs of the merged `fine_bank` deck at the
three corners gave no such message.
