# Line bench stopped by the run limit

The line bench first held 128 fine slots of 5 ns and 16 coarse slots of 24 ns,
1030 ns of transient in all. At ss_125C_1v71 and ff_n40C_1v89 signoff stopped it
at its 30-minute run limit after 1611 s of CPU time, so it never printed a figure.

Most of that transient was quiet. A fine slot only needs the rising edge to reach
L4, which takes about 2.8 ns from the slot start at fine 127 and ss. A coarse slot
only needs the runt of the code change to leave the line and the edge to pass, and
both take the line delay at that code, which grows from about 1.1 ns at code 0 to
about 9.4 ns at code 15 (ss). The old bench gave every coarse slot the 24 ns of
code 15.

We now use 3.2 ns fine slots with the pulse 0.3 ns in, and coarse slots that grow
with the code (3.5 ns plus 1.2 ns a code, with the pulse 1.5 ns plus 0.6 ns a code
in). The falling edge of a fine pulse may still be in the line at the next code
change. The bench ignores it because the rows are about rising edges. Coarse
pulses are 1 ns wide, because at fine 0 a high pulse hardly shrinks and a short
pulse keeps the falling edge close behind the rising one. Only L0, L4 and the
supply are saved. The transient is now 620 ns.

The gain in CPU time is smaller than the gain in transient. ngspice spends its
time steps on edges in flight, and the bench still sends 144 rising and 144
falling edges through the line. At ss the shorter bench ran in about 1360 s of
CPU time on a machine shared with other runs. At ff it had not finished after
1792 s, when the 30-minute default stopped it, so the stanza now allows 45
minutes.
