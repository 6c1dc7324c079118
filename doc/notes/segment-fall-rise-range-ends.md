# Segment fall less rise at the bottom of the fine range at ff

`segment_lock` timed only fine 20 to 22, 63 to 65 and 106 to 108 at the lock coarse codes, yet
tracking can drift to either end of the fine range before a carry. With fine 0 to 3 and 124 to
127 added, the ff run gives -5.11, -5.26 and -5.38 ps at coarse 2 and fine 0 to 2, past the 5 ps
of `segment_fall_rise` (run `segment_lock-ff`, commit a1773c4, schematic). At tt the worst moves
from +3.95 (fine 108) to +4.60 (fine 124).

The cause is the fall less rise that is left at fine 0 on the coarse path of coarse 2, about
-5 ps at ff, which the node units then pull further down until the first inner unit comes on.
No fix has been made. The trim pfets of the table in `doc/line.md` are the handle for coarse 2
(cell 2's turn pfet moves its own code by about 40 ps a um), but a change must hold the other
corners and codes too, and the codes between the timed groups are still untimed.
