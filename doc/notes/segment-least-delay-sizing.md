# Segment least delay with the switched fine unit

The first switched pair (0.42 um switches) on the old 3/1.5 and 9/4.5 um output
stage, with 25 fF of tap-node wire, gave 299.1 ps a segment at ss_125C_1v71 and
coarse 0, fine 0 (one-segment deck, schematic, `build/runs/cells-seg_s0-ss`).
That is 1196 ps for the line, over the specification's 1125 ps.

A larger output stage alone did not help. With 4.5/2.25 and 18/9 um the segment
took 287.2 ps (`cells-seg_s2-ss`), because the 1 um return NAND of cell 0 then
needed 91 ps to drive the first inverter. Giving cell 0 2 um turn and return
NANDs brought it to 263.5 ps (`cells-seg_s3-ss` for the return NAND alone), and
halving the node-side switch diffusions, which neighbouring units share when
drawn mirrored, to 250.6 ps (`cells-seg_s4-ss`). With both NANDs of cell 0 at
2 um the segment took 227.7 ps (`cells-seg_s6-ss`).

The minimum pfet switch then left the falling step at about 1.0 ps at ss even
when its nmos capacitor was doubled (0.99 and 1.03 ps, `cells-seg_s6-ss` and
`cells-seg_s7-ss`), too little for 1.5 coarse steps of range. A 1 um pfet
switch and a 0.55 um nfet switch gave 1.98 ps rising and 2.04 ps falling and
cost 16 ps at fine 0. The present cells take 244.5 ps a segment at ss
(`cells-seg_fin-ss`). Every figure here is from the schematic.
