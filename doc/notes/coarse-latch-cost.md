# Coarse control latch kept off the line

**Tried.** Each coarse cell got a latch on its control. A rising control could set the latch
only in a pulse of three inverters after the cell's forward input fell, so the cell changed
while its forward input was low, and falling controls and every change in trial mode passed at
once. That is 18 more devices a cell (32 instead of 14), 899 devices a segment instead of 609,
and a `run` port on the segment. It lives on the branch `core-retime` with its glitch bench,
rows and fault. On the schematic it did what it was meant to do. The glitch bench at ss and ff
saw no extra edge and no runt through carries from odd and even codes, the planted fault (the
latch set from the turn node) gave 6 runts at ss and 9 at ff, and the line rows held at ss
(least delay 951.0 ps, element spread +7.39%).

**Why it is not on the line.**
- Memory. A kit device costs about 1 MB in ngspice, and the latch adds 1178 devices to a line
  deck and 1196 to `dll_core`. A line deck went from 3.2 to 4.2 GB, so a loop deck would take
  about 5.4 GB. The sign-off starts the three line runs and the two tt loop runs together at
  `-j 5`, which would need about 23 GB of the 23 GB that CI had.
- Run time. The line bench at ss took 3040 CPU s instead of 1629, and the glitch bench and its
  fault add four runs of 650 to 880 s, with CI already at 103 of its 120 minutes.
- The carry itself. The fine code acts at once, but the coarse element waits up to a period
  for its latch, so for one cycle the quarter tap moved by the whole fine move of the carry:
  -130 ps at ss and -81 ps at ff. That is worse than the fault it guards against, and the
  model's carry row allows 20 ps.

**What the present cell does.** One-segment scratch decks (the first five cells of a segment on
a tap stage, 800 MHz, code 1 to 2 and 2 to 3 at sixteen phases; not kept) showed the return
node of the changing cell dip by up to 0.64 V at ff when the control rose with the forward input
high, and no runt and no dip over 0.1 V at the segment output at ss or ff. So the hazard is real
inside the cell and did not reach the tap node in these decks, which is why `carry_runt` stays
open rather than met.

**Next.** A latch of fewer devices, placed only on the elements that a run-mode carry can reach
at the specified frequencies and corners (the lock codes are coarse 0 to 2), with the controller
taking trials rather than a carry past them, and the carry's fine change held back with its
coarse change. A ratioed latch set by the turn and return nodes (11 devices) was tried in a
scratch deck and sat near mid-supply for several periods at ss, so it was dropped.
