# Segment edge balance where the stage sits

## Symptom

On the whole line the falling edge gained 11 to 17% more delay over the fine range than the
rising one, although one bank driven from a 50 ohm source matched within 7%. One segment where it
sits (rx and the line gate driving L0 with its own bank, the segment, L1 loaded by the next
segment's first cell, a tap buffer, a dummy detector and its bank, 800 MHz clock) gave a fall
less rise of +3 ps at fine 0 and +35 ps at fine 127 at tt, and +38 ps at ss. Every coarse code
showed the same slope, and the fine-0 offset at coarse 1 spread from -3.8 ps (ss) to +12.9 ps (ff).
Element 0 was 113 ps at tt against 88 to 92 ps for the next elements.

## Cause

Timing the nodes of that deck stage by stage (L0, turn, ret0, inner, L1) showed that the tap
stage itself was balanced within 3%. The extra falling delay came from the first turn NAND, whose
input is the tap node. Its two series lvt nfets are stronger than its one pfet, so its switching
point sits well below half the supply. A slow rising tap edge reaches it early and a slow falling
one late, and over the fine range the NAND pair added +3 ps to the rising path and +40 ps to the
falling path at tt. Widening the pfet moves the switching point only slowly (+6 and +25 ps at
7.5 um), and the lvt nfet and the regular pfet do not track over the corners, so the leftover
differs by corner.

The coarse-path offset came from cell 1's 1 um return NAND driving entry_cell's 2.5 um return
input. That node carries slow edges, and its rise less fall delay moves strongly with the corner.
The same load made element 0 long.

## Fix

- Cells 1 and 2 taper towards the entry cell (turn 1.6 and return 2.0 um in cell 1, return
  1.3 um in cell 2), and the entry cell's forward NAND is 1.6 um. Element 0 came to within 6% of
  the mean at every corner and the coarse-1 offset to within 3 ps across the corners.
- The bank carries one inner unit in five (25) instead of one in three (42). A tap-node unit
  adds more to the rising tap edge than to the falling one, so the stage now leads the falling
  edge by about what the turn NAND adds to it. The unit's capacitor is 0.55 um long instead of
  0.5 um to win back the fine range that the smaller inner share lost.
- The fine-0 offsets are set by three widths: the entry cell's turn pfet on `fwd_in` (2.8 um,
  coarse 0), its return pfet on `ret_in` (2.65 um, every coarse code from 1) and the turn pfets
  of cells 1 and 2 (1.55 and 1.07 um, each only the code at which that cell turns). The turn
  pfets move their own code's offset by about 40 ps per um, so they are trimmed in hundredths.

## Attempts

Each row is one set of scratch runs of the one-segment deck at the three corners, schematic, with
the least and largest fall less rise in ps over fine 20, 64 and 110 at coarse 0, 1 and 2 (T0 also
at fine 65, 66 and 100 at coarse 0). The runs were made in scratch folders outside the tree
(`cells/runs/TAG-CORNER`) and were not kept.

| Run | Change | ss | tt | ff |
|---|---|---|---|---|
| T0 | cells as before (`r0`, `base_c1`, `base_c2`) | -0.3 to +22.9 | +7.7 to +31.5 | +4.5 to +32.5 |
| V5 | cells 1 and 2 tapered, 1.6 um forward NAND in the entry cell | -3.1 to +25.1 | not run | -1.2 to +23.1 |
| W2 | V5, entry turn pfet 3.0 um, return pfet 2.75 um, one inner unit in four | -4.1 to +18.6 | -2.0 to +19.5 | -3.3 to +13.1 |
| C3 | V5, entry pfets 4.5 um (turn) and 3.0 um (forward), return pfets 3.5 and 3.0 um | -20.9 to +9.2 | -12.5 to +20.6 | -11.4 to +16.1 |
| C4 | C3, one inner unit in four | not run | -16.0 to +7.7 | not run |
| R3 | V5 with regular nfets on the entry cell's tap-node inputs | -13.8 to +7.6 | -8.9 to +15.0 | -9.0 to +7.7 |
| Q5 | V5, one inner unit in five | -7.7 to +4.8 | -4.9 to +8.9 | -5.1 to +6.5 |
| P2 | Q5, 0.55 um capacitor, entry turn pfet 2.8 um, return pfet 2.65 um | -4.3 to +6.5 | -1.7 to +8.2 | -3.0 to +3.5 |
| F1 | P2 on the committed cells, with the wire estimates of 20 fF (tap node) and 5 fF (inner node) | -3.7 to +7.2 | -1.0 to +9.0 | -2.5 to +5.9 |
| F2 | F1, turn pfets of cells 1 and 2 at 1.55 and 1.1 um | -4.3 to +1.5 | -1.9 to +4.6 | -5.1 to +2.7 |
| F3 | F2, cell 2's turn pfet at 1.07 um (coarse 2 only) | +0.8 to +3.1 | -0.4 to +5.8 | -4.0 to +1.5 |

R3 also put the least delay of one segment at ss to 249.4 ps, so regular nfets were dropped.

In F2 and F3 the least delay of one segment at ss is 237.2 ps (949 ps for four), element steps
are within 7% of the mean over elements 0 to 4 at every corner, and the fine range is 1.46 (ss),
1.53 (tt) and 1.47 (ff) of the largest of those steps. Left over at F3 is coarse 2 at tt, where
the slope takes it to +5.8 ps at fine 110 and +6.4 ps at fine 127. From the segment delays of F2, the
search at fine 22 picks coarse 0 at ss, 1 at tt and 2 at ff at both 667 and 800 MHz, so coarse 2
is outside the lock range at tt.
