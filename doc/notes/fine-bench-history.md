# Fine bench edges after a code jump

The first run of the new `fine_bank` bench at ss_125C_1v71 gave a rising step of -2.01 ps from
fine 124 to 125 at coarse 0, and -1.84 ps from 106 to 107 at coarse 2. Both codes follow a jump
(66 to 124, 65 to 106), and the timed edge at 124 and at 106 was the first of its direction
after the change.

Under the 800 MHz clock at ss the tap nodes do not settle within a phase, so an edge's delay
depends on how long the phase before it lasted at every node it passes. After a jump the phase
before the first timed edge was launched at the old code, whose delay differs by 110 ps, so that
edge read the history and not the code. At coarse 2 and fine 106 the rising delays of the three
rising edges in the window were 695.10, 690.69 and 690.73 ps, so one edge at the code before the
timed one still left 4.4 ps, and two left 0.04 ps.

With one edge of history required, coarse 2 came to +2.29 ps, but the window at fine 124 held
only one such rising edge and the step read -2.78 ps. The benches now time an edge only when it
and the two edges before it entered L0 after the change (`HISTORY` in `benches/gen_fine_bank.py`
and `benches/line_deck.py`), and every window is two half periods longer than at first to hold
them. The same ss run then gave +1.82 ps from 124 to 125 and +2.27 ps from 106 to 107, and the
smallest rising step at coarse 0 became 0.98 ps (`fb-ss_125C_1v71`, schematic, scratch folder not
kept).
