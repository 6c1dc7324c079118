# Joined cells in the supply bench

**Seen.** The supply bench cost 1189, 1283 and 1411 CPU s at ss, tt and ff in the clean-clone
CI of f159fa9, about 65 CPU minutes of the sign-off. Its deck held 1500 or so kit devices,
and most of them were the 254 fine units of the two banks (762 devices) and the 16
capture flops (384). On the shared machine, beside seven to ten other simulations, the bench
of commit 096fb25 reached the sign-off's 45-minute limit at tt during its checks transient,
after 2404 CPU s and a 2.46 GB peak (run folder `supply-main-tt`).

An earlier try joined the units into widened devices (`nf` fingers, with `w`, `ad`, `as`,
`pd` and `ps` scaled up). That form was 0.5% fast on the tap delay, most likely because the kit's
threshold and resistance terms depend on the total width, and at ff it stopped with a
mangled `l` on an 80-finger switch (`supply-widened-switch-ff.md`).

**Cause.** At a held code every unit of one code level on one terminal (tap node or inner
node) sees the same nets, and so do the eight flops behind one tap buffer. Repeating them
only multiplies the same device equations.

**Fix.** The bench writes one copy of `fine_unit`, `code_driver` or
`sky130_fd_sc_hd__dfxtp_1` for each such group, with `m` equal to the group's size on every
kit device inside it, and keeps every other line of `spice/fine_bank.spice`. The deck then
holds about 440 kit devices (530 with the code drivers on the branches). The kit's
device subcircuits compute their parameters from the per-device `w` and `l`, so the copy
keeps the unit's own geometry. A scratch deck with ten units against one unit at `m=10`
gave the same rising and falling crossings to the printed digit (tt, schematic). Both
calibration transients of the joined form (units and flops) matched those of the bench with
every cell repeated within 18 uV on all three timed nets, and both chose coarse 1, fine 31
(run folders `supply-form-tt` and `supply-main-tt`, tt, schematic). The rule against `m=` on a
subcircuit of our own still holds, because `m` sits only on the kit's device lines.
