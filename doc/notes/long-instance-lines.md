# Supply node renamed on long instance lines

The first line bench at ss showed every line node stuck near 0 V, and the
operating point listed a stray node called `{vdd}`. The segment, fine bank and
line subcircuits have 129 to 153 ports, so their instance lines run to 500 or
more characters once the continuation lines are joined. ngspice rewrote the
node name `vdd` into the expression `{vdd}` wherever that token stood past about
390 characters of such a line, because signoff also defines a parameter called
`vdd`. The line gate and the segments were then fed from a floating node.

A small deck reproduces it: a subcircuit with 100 dummy ports ahead of its
supply works when the supply node is called `vpwr` and fails when it is called
`vdd`. The position of the token decides it, not the length of the subcircuit
definition.

We now name the supply ports `vpwr` and `vgnd` inside `segment` and `line`, and
every bench that instantiates a level with a long port list connects it from a
node that is not named `vdd` (the line bench uses `vpwr`). Port order is
unchanged, so the interface in the architecture still holds.
