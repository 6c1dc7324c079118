# Loop hunts from a preset five codes short at tt and 800 MHz

On the transmission-gate fine unit the tt loop run at 800 MHz was preset at (0, 97), three codes
below the one-period code that the line bench gives when the delay is taken as linear between
fine 0 and 127 (fine 100.1, `doc/line.md`). The loop run (`signoff sim
signoff/bhitti_line.toml loop --corner tt_027C_1v80 --out loopF-tt`, schematic,
scratch) found the detector's flip between fine 101 and 103, so the preset was five codes short.

From there the tracking filter moved 1, 1, 2 and 4 codes on unanimous votes (97, 98, 99, 101,
105), overshot, and came back the same way (104, 103, 101, 97). That is the ring of
`relock_gear_hunting.md`: each leg is four votes one way, so lock is never asserted. After 33 of
the 40 controller cycles the code was back at 97 with no lock, and the run was stopped. The 667 MHz
run of the same sign-off settled at (1, 56) and (1, 57) and held lock, coming down from its
preset (1, 58), which the same estimate had put 2.8 codes below lock.

The linear estimate misses because the fine steps are not uniform. An inner unit adds about four
times the delay of a node unit, and the rotation of the banks makes the step alternate between
one and two segments that add an inner unit, so the curve of delay against code bends by a few
codes over the range.

The 800 MHz preset now sits at (0, 99), three codes below the middle of the flip that the loop
found, which is the distance the presets were designed for. The gear's overshoot from a larger
error is a property of the controller that the model also shows; the presets of the sign-off run
keep inside three codes so that the settle shows lock, and the agreement bench, which starts one
coarse element away, is the place to judge a larger error.
