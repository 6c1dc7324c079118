# Line over 1000 ps at ss with a realistic tap-node wire

With the transmission-gate unit and the first loop's 8 fF of wire on each tap node, the line bench
gave 981.1 ps at coarse 0 and fine 0 at ss_125C_1v71. The 8 fF did not cover the bank's spine and
the routes to the node's loads, which come to about 22 fF (`doc/line.md`). With 22 fF the same
line took 1016.6 ps, over the 1000 ps that the line is held to on the schematic.

A stronger tap stage alone cannot fix it, because the fine range shrinks with the stage's
resistance while the largest coarse step stays. The line bench at ss on each try (schematic,
scratch runs `lineV*-ss`, 0.28 um capacitor unless named):

| Tap stage, cell 0 width, capacitor length | `delay_min_ps` | `fine_range_coarse_steps` |
|---|---|---|
| 4.5/2.25 and 16/8 um, 2 um | 1014.8 | 1.315 |
| 5/2.5 and 16/8 um, 2 um | 1000.3 | 1.233 |
| 5/2.5 and 16/8 um, 2.5 um | 960.2 | 1.151 |
| 5.5/2.75 and 18/9 um, 2.5 um | 947.1 | 1.035 |
| 5/2.5 and 16/8 um, 2.5 um, 0.4 um capacitor | 960.2 | 1.271 |
| 5/2.5 and 16/8 um, 2.5 um, 0.5 um capacitor | 960.2 | 1.370 |

The wider cell 0 also makes the step from coarse 0 to 1 the largest (621 ps at ss), because
cell 1's 1 um return NAND drives it. The fix is the 5/2.5 and 16/8 um stage with cell 0 and the
gate's merge NAND at 2.5 um, and a 0.5 um pmos capacitor in each unit. The capacitor sits behind
the switch, so a longer one adds fine range without adding to the delay at fine 0.
