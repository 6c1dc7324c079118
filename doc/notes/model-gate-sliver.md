# Sliver at L0 after a stopped reference

In the clean-clone `.ci/run` of commit cf3dc4c (model, fitted to schematic block runs of the
transmission-gate fine unit made in the same bench) the stopped-reference case failed at tt
without the hold bit, at 667 MHz with a 10% shorter period (a high pulse of 30.6 ps lost in
`u_seg1`) and at 800 MHz with a 10% longer one (44.5 ps). The same cases with the hold bit
passed. Without hold the controller restarts acquisition after the loss, with trials that
switch the gate between the reference and the step. The likely cause is the one seen at ff,
where run mode starting inside a reference pulse left a sliver of that pulse at L0
(`doc/model.md`), which the first segment cannot carry and the model's loss rule reports as a
lost pulse. The waveforms of these two cases have not been read to confirm it.

Note that a sliver which dies in the first segment never reaches L4, so the detector does not
see it, but the rule cannot tell it from a pulse that the line loses at the top of the fine
range. Two fixes are open: retime the gate's select to the low phase of the reference, as the
coarse controls need for `carry_runt`, or let the loss rule accept a pulse shorter than a
segment's least delay that enters the line only at L0. Until one is built the two cases stay as
listed misses of `model/run_logic.py`.

The gate's selects now pass latches that are open only while the reference is low
(`doc/notes/true-control-gate-sliver.md`), and both cases pass. They are off the list.
