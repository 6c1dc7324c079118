# Supply sensitivity of the quarter tap

The quarter-tap edge only matters relative to the reference-tap buffer output, so that
timing is what we hold against supply noise. We measure it as `clk_q_out - clk_ref_out`
on rising edges at VDD/2. Its sensitivity to the core supply is described by an impulse
sensitivity function (ISF). A disturbance moves an edge only while some stage on its
path is switching, so the ISF tells us how much a ripple costs and also which stage
pays it. The method follows The Effect of VDD Noise on Phase Jitter (sections 5 to 10).
The bench is `benches/supply.py`, and the analysis is in `model/isf.py`.

## Circuit under test

The bench builds the quarter-tap path from the leaf cells so that each stage can have
its own supply branch. Every load that the line puts on the two tap nodes is in the deck.

| Stage | On its branch | Load it drives |
|---|---|---|
| gate | `line_gate` in run mode, L0 `fine_bank`, the L0 bank's fine code drivers | L0: first segment, reference tap buffer, detector dummy, fine bank |
| segment | first `segment` (coarse cells, output stage, own fine bank), its coarse and fine code drivers | L1: next segment's `entry_cell`, quarter tap buffer, detector dummy |
| ref_buffer | reference `tap_buffer` | 8 `sky130_fd_sc_hd__dfxtp_1` clock pins, 40 fF wire estimate (MIM, as in the tap_buffer bench) |
| quarter_buffer | quarter `tap_buffer` | as for the reference buffer |

The receiver (`rx`) is fed from an 800 MHz source through 50 ohm with 50 ps edges and
drives the ref net from the quiet supply. The capture flops, detector dummies and the next
segment's entry cell are quiet too. Every code wire is driven by a `code_driver` whose input
comes from a source at the controller's logic level. The drivers sit on the branch of the
stage they serve, so ripple reaches the gates of the switched-on fine units and the coarse
controls as it would in the core (DR-26). Each bank has its own drivers. In the line one
driver feeds the same code wire of six banks, so here each driver sees one unit where it is
sized for six, plus its 10 fF of wire.

The deck stops at the input of the second segment. Nothing past that input can move the
quarter-tap edge. The next segment's entry cell is in the deck, so L1 sees its full gate
load, including the Miller charge of its forward and turn NANDs. At the lock codes of tt and
ss (coarse 0) its forward output stays high and everything behind it is static, as is every
coarse cell past the turning one. At ff (coarse 1) the forward output switches and drives
the second segment's cell 1 in the line but is open here. That output only starts to move
once L1 is past the NAND's threshold, and the 1.6 um forward pair couples about 1 fF of
gate overlap into a node of roughly 100 fF. We estimate that the missing load moves the
quarter-tap edge by well under 1% of the L1 transition, and it has not been simulated. Everything further down the line
switches after the quarter-tap edge has crossed.

Each branch has its own source, about 1 ohm of metal-4 strap (`res_generic_m4`,
w = 2 um, l = 43.5 um) and 2 pF of MIM decoupling. The RC of about 2 ps rounds a 20 ps
pulse but keeps its area, and it costs under 1% at 1 GHz. Pulses and ripple are
applied at the sources. In the "together" case all four sources carry the same
waveform, which is our model of one shared core supply. If the tap buffers get a supply
of their own, their part becomes a separate term with its own ripple.

### Joined cells

At a held code every fine unit of one code level on one terminal (tap node or inner node)
is in parallel with the others, and so are the drivers of one level and the eight flops
behind one tap buffer. The bench therefore writes one copy of `fine_unit`, `code_driver` or
the flop for each such group, with `m` set to the group's size on every kit device inside
it, and keeps every other line of `spice/fine_bank.spice`. The kit computes each device from
its own `w` and `l`, so the copy is the same circuit, and the deck shrinks from about 1500
kit devices to about 530. At tt the joined form gave the same ISF as the repeated form
within 0.0016 /V (see the comparison below). The history of this choice is in
`doc/notes/supply-joined-cells.md`.

## Lock code

The bench runs at the code where the loop locks at 800 MHz at its corner (DR-42). The tt
code is where the closed loop on transistors found the detector's flip, between fine 101
and 103 (`doc/loop.md`). The ss and ff codes are where the rising L0 to L4 delay of the
line bench meets one period, which is the loop bench's preset plus three codes. A corner
without a code in the table stops the bench.

| Corner | Coarse | Fine | Source |
|---|---|---|---|
| tt_027C_1v80 | 0 | 102 | closed loop on transistors |
| ss_125C_1v71 | 0 | 43 | line bench, one period |
| ff_n40C_1v89 | 1 | 79 | line bench, one period |

At tt the lock code switches on 102 units in each bank, against 31 at the code that the
earlier bench chose for itself (coarse 1, fine 31, the highest coarse code below a quarter
period at fine 0). The tap nodes are slower, and more pmos capacitance couples the supply
onto them. A first transient of ten quiet cycles gives the receiver's lead on the source, the
tap-to-tap delay and the quarter-tap crossing at the code.

## Pulses and the ISF

A pulse is 50 mV high and 20 ps wide (5 ps edges, area 1 mV ns). Its centre is stepped
by 10 ps across one reference cycle, which gives 125 pulses in one transient, one in
every cycle. Tau is counted from the rising crossing of the ref net, which is quiet.
The ISF is the shift divided by the pulse area, h = shift / (50 mV × 20 ps), in 1/V
(picoseconds of shift per volt-picosecond). A positive value means that the quarter
tap moves later against the reference tap.

Pulses that land more than 40 ps after the quarter-tap crossing cannot move their own
edge. We call them idle pulses and spread them evenly through the train. Their edges
carry only the slow creep of the delay during the train and the term of the pulse
before. A running median over nine idle pulses is taken as the creep and removed from
every pulse (see `doc/notes/supply-pulse-drift.md`). The baseline comes from the four
quiet edges before the first pulse, and the bench checks on them that no idle pulse
starts before the measured crossing.

Edge n also carries the term of the pulse before from a full period earlier, so the ISF
is tabulated on one cycle with that term folded in. The creep that the bench removed,
taken from the idle edges that carry that term and the creep alone, is printed with
every run and stays below 0.01 ps.

## Checks at the largest points

Scaling and superposition are checked at the four points of largest ISF. One further
transient, again one pulse a cycle, holds each stage pulsed alone at those four points,
then the same points at 100 mV and at 150 mV, with twelve idle pulses spread through it
for its own creep estimate (median over five). The scaling error compares the 100 and
150 mV shifts, scaled back to 50 mV, with the sweep. The superposition error compares
the sum of the four stages with the together ISF at the same points.

A pulse on a branch whose stage is idle still moves the edge by up to about 0.03 ps.
The gate and the reference buffer show nearly the same value at each point, so it is
most likely the change of time-step pattern that the pulse's breakpoints cause, and not
a circuit effect. It sets the floor of the superposition check.

## Fourier table and jitter lookup

We tabulate G(f), the sum of h(tau) exp(j 2 pi f tau) dtau over the cycle. A ripple
A sin(2 pi f t + p) then moves edge n by A |G| sin(2 pi f t_n + p + arg G). The edges
are one reference period apart, so the ripple aliases against the reference. We
therefore take the peak-to-peak of a sequence of 2000 edges at the worst ripple phase
rather than 2 A |G|. For example, at exactly 800 MHz every edge sees the same phase,
which is a fixed offset and not jitter. `jitter_pp_ps` is the worst sequence for 20 mV
peak from 10 MHz to 1 GHz on a 0.5 MHz grid.

The lookup is confirmed by ripple transients on transistors at 10 MHz, at the table's
worst frequency and at 1 GHz. Where the worst frequency is one of the other two, the
bench runs two transients. Each ripple is phased with arg G so that the edge sequence
starts at a trough. The window then runs half a period of the aliased ripple plus four
edges, so it also holds the next peak, and it is never shorter than eight edges. At
10 MHz that is 44 edges, and at 1 GHz, where the sequence repeats every four edges,
it is 8. The lookup is evaluated on the same edges as the transient. The ripple
transients use 100 steps a cycle, twice the time step of the sweep, and their agreement with
the lookup is the check on that step.

## Results

Every figure in this section is from the schematic, made by
`signoff sim signoff/bhitti_line.toml supply --corner CORNER --out build/runs/NAME` on
commit 93a9f6e, with the cells in `spice/` of that commit. The run folders are
`supply-final-ss`, `supply-final-tt` and `supply-final-ff`. CPU and peak memory are those
of the whole command as the bench reports them (`benches/run_cost.py`), measured on the
shared machine while seven to ten other simulations were running.

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Limit of the specification |
|---|---|---|---|---|
| Lock code (coarse, fine) | 0, 43 | 0, 102 | 1, 79 | |
| Tap-to-tap delay, quiet | 299.0 ps | 298.5 ps | 283.5 ps | |
| Quarter-tap crossing after the ref net edge | 829 ps | 783 ps | 627 ps | |
| `supply.jitter_pp_ps` (lookup) | 12.89 ps | 12.71 ps | 8.58 ps | 25 ps, stretch 12 ps |
| Worst ripple frequency | 1000 MHz | 1000 MHz | 1000 MHz | |
| `supply.ripple_pp_ps` (transistors) | 12.97 ps | 12.75 ps | 8.77 ps | 25 ps |
| `supply.isf_error_pct` | 2.8% | 4.2% | 9.0% | 20% |
| `supply.scaling_error_pct` | 2.3% | 3.3% | 3.9% | 20% |
| `supply.superposition_error_pct` | 2.6% | 4.0% | 3.8% | 20% |
| CPU, peak memory | 660 s, 385 MB | 795 s, 385 MB | 781 s, 385 MB | |

Every binding row is met at the three corners. The 12 ps stretch row, which gates nothing,
is missed at ss (12.89 ps) and at tt (12.71 ps). At tt the lock code and the code drivers
together raise the lookup from 11.33 ps, which the joined form gave at coarse 1, fine 31 with
ideal code sources (run folder `supply-form-tt`), to 12.71 ps, and they move the worst
ripple frequency from 10 MHz to 1 GHz. We have not run the lock code without the drivers,
so the two parts are not separated. The creep that the sweeps removed spanned 0.0037,
0.0020 and 0.0021 ps at ss, tt and ff.

At ff the 10 MHz transient gave 7.63 ps against 8.32 ps from the lookup (9.0%), while
1 GHz agreed within 2.2%. The earlier bench, on earlier cells, had a gap of 8.5% at ff and
10 MHz as well, with the transistors above the lookup. We have not separated whether it comes from the ISF area or from the coarser step of the
ripple run.

The Fourier table of the together ISF at tt for 20 mV peak ripple is as follows.

| f (MHz) | abs(G) (ps/V) | arg G (deg) | Edge sequence pp (ps) |
|---|---|---|---|
| 10 | 227.8 | -177.3 | 9.11 |
| 100 | 229.6 | -152.7 | 9.18 |
| 200 | 234.8 | -125.7 | 9.39 |
| 400 | 253.3 | -73.6 | 10.13 |
| 600 | 277.0 | -24.3 | 11.08 |
| 790 | 298.9 | 20.1 | 11.95 |
| 800 | 299.9 | 22.3 | 0.00 |
| 900 | 309.6 | 44.9 | 12.39 |
| 1000 | 317.6 | 67.1 | 12.71 |

The phase near -180° at low frequency means that a rising supply pulls the quarter tap
early. The gain rises by 40% towards 1 GHz because the ISF has a positive lobe from 300 to
460 ps and a negative one from 470 ps to the crossing (see the plot below). At low
frequency the two lobes partly cancel. Their centres are about 240 ps apart, so at 1 GHz
one is turned about 90° against the other and they no longer cancel. The ripple
transients at tt agree with the lookup as follows.

| Ripple (MHz) | Edges | Transistors pp (ps) | Lookup pp (ps) | Error |
|---|---|---|---|---|
| 10 | 44 | 8.75 | 9.11 | 4.2% |
| 1000 | 8 | 12.75 | 12.71 | 0.4% |

At the four largest points (595 to 625 ps after the ref net edge) the first segment
carries almost all of the ISF at tt (-1.46 to -1.60 /V). The quarter buffer adds
+0.18 /V at 595 ps, where it starts to switch, and the gate and reference buffer are at
the floor described above.

## ISF plot

![Supply ISF at tt](supply_isf_tt.png)

The plot shows the together ISF of the tt run. It was made from the run folder by
`python3 model/isf.py --plot build/runs/supply-final-tt/spec/supply/tt_027C_1v80 --output doc/supply_isf_tt.png`.
Past the quarter-tap crossing (783 ps at tt) it is zero.

## The cheaper form against the earlier bench

The bench of commit 096fb25 repeated all 127 units of each bank and all 16 capture flops.
We ran it and the joined form of commit 712d6c8 once each at tt, with the same calibration
rule and ideal code sources, so that only the form differs (run folders `supply-main-tt`
and `supply-form-tt`, schematic). Both chose coarse 1, fine 31.

| Figure | Cells repeated | Cells joined | Change |
|---|---|---|---|
| ISF peak | -1.4355 /V at 535 ps | -1.4355 /V at 535 ps | under 0.001% |
| ISF area | -283.16 ps/V | -283.18 ps/V | +0.007% |
| Largest abs(G), at 10 MHz | 283.16 ps/V | 283.18 ps/V | +0.007% |
| `supply.jitter_pp_ps` (worst at 10 MHz) | 11.326 ps | 11.327 ps | +0.01% |
| `supply.ripple_pp_ps` | 10.841 ps | 10.841 ps | 0 |
| `supply.isf_error_pct` | 6.85% | 6.86% | +0.15% of the figure |
| `supply.scaling_error_pct` | 3.45% | 3.45% | 0 |
| `supply.superposition_error_pct` | 4.80% | 4.80% | 0 |
| CPU, peak memory | about 3370 s, 2.46 GB | 749 s, 325 MB | |

The largest point-by-point difference of the two ISFs is 0.0016 /V. The per-stage values
at the largest points and the ripple pp agree to every printed digit, and the 10 MHz
error differs in its last digit. The earlier
bench reached the sign-off's 45-minute limit during its checks transient, so we finished
its checks and ripple transients from its own calibration and sweep waveforms with the same
code, outside the sign-off (run folder `supply-main-tt-rest`). Its CPU figure adds the
2404 s of the stopped run to the 1026 s of the finished transients, less the minute that
the stopped run had spent in its checks.

## Run time

The transients of each run and their CPU seconds, as the bench prints them, are as follows.
The sweep keeps its 135 cycles at every corner, because the active pulses and the idle
pulses together always fill one cycle on the 10 ps grid.

| Transient | Cycles | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|---|
| quiet | 10 | 35 | 36 | 47 |
| sweep | 135 | 405 | 450 | 458 |
| checks | 46 | 119 | 163 | 144 |
| ripple at 10 MHz | 49 | 76 | 113 | 94 |
| ripple at 1 GHz | 13 | 21 | 30 | 35 |

The three corners took 2236 CPU s (37 minutes) beside seven to ten other simulations on an
8-core machine, and the longest run (tt) took 16 minutes of wall time, against the 45 minutes
that the sign-off allows. In the same conditions the earlier bench used 2340 CPU s at tt
for its calibration and sweep alone, where the joined form used 485 s for the same two
transients, and it reached the 45-minute limit in its checks transient (run folder
`supply-main-tt`). The earlier bench took 1283 CPU s at tt in the clean-clone CI of f159fa9,
so the same ratio would put the present bench near 280 CPU s a corner there. That is an
estimate, and the bench has not been timed in CI yet.

## Per-stage ISF for the datasheet

The per-stage ISF on a 20 ps grid over the active window is kept as an option of the
bench and is not run in CI. It adds one transient with a pulse for every stage and grid
point, plus the idle pulses of the sweep. It needs the environment that `signoff sim`
sets, so we run it with the header and netlist of an earlier run folder:

```
RUN=build/runs/supply-final-tt/spec/supply/tt_027C_1v80
SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt_027C_1v80 SIGNOFF_HEADER=$RUN/header.spice \
SIGNOFF_NETLIST=$RUN/cells.spice SIGNOFF_DIR=build/supply_stages python3 benches/supply.py --stages
```

It prints the per-stage table and the ISF area of each stage, and writes
`isf_stages.csv`, which the plot command adds to the figure. The option has only been
exercised with a stand-in for ngspice, never on the present cells, so this document
gives no per-stage areas.

## Limits of these runs

The bench runs at 800 MHz only. At 667 MHz the quarter delay is 375 ps and the lock codes
are longer, and that case has not been run (DR-26). The loop's tracking is ignored, which is
conservative for ripple below a few megahertz. Each bank's code drivers carry one unit
where the line puts six on them, so their outputs follow the branch faster than in the
core. The ss and ff lock codes come from the line bench, not from a locked loop at those
corners. The next segment's entry cell and the detector dummies sit on the quiet supply,
although in the core they share it with the stages. The sweep and the checks run at 200 steps a cycle (6.25 ps) with ngspice's default
tolerances, as the earlier bench did, and a rerun at half the step has not been made. The
figures will move as the cells in `spice/` change.
