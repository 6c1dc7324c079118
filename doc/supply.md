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
its own supply branch. Everything else runs from a quiet supply.

| Stage | On its branch | Load it drives |
|---|---|---|
| gate | `line_gate` in run mode, L0 `fine_bank` | L0: first segment, reference tap buffer, detector dummy, fine bank |
| segment | first `segment` (coarse cells, output stage, own fine bank) | L1: next segment's first coarse cell, quarter tap buffer, detector dummy |
| ref_buffer | reference `tap_buffer` | 8 `sky130_fd_sc_hd__dfxtp_1` clock pins, 40 fF wire estimate (MIM, as in the tap_buffer bench) |
| quarter_buffer | quarter `tap_buffer` | as for the reference buffer |

The receiver (`rx`) is fed from an 800 MHz source through 50 ohm with 50 ps edges and
drives the ref net from the quiet supply. The capture flops, detector dummies, the next
segment's cell and the code lines are quiet too.

Each branch has its own source, about 1 ohm of metal-4 strap (`res_generic_m4`,
w = 2 um, l = 43.5 um) and 2 pF of MIM decoupling. The RC of about 2 ps rounds a 20 ps
pulse but keeps its area, and it costs under 1% at 1 GHz. Pulses and ripple are
applied at the sources. In the "together" case all four sources carry the same
waveform, which is our model of one shared core supply. If the tap buffers get a supply
of their own, their part becomes a separate term with its own ripple.

## Lock code

The bench finds its own lock code at the start of every run. A first transient steps
coarse codes 0 to 4 at fine code 0, two cycles a code, and keeps the largest coarse code
whose delay is still below a quarter period. The fine range is at least one coarse
step, so a second transient measures that coarse code at fine 0 and at the fine code
that spans the missing delay on a linear scale, plus four codes. The lock code is
interpolated linearly between those two points. For example, at ss the first transient
gave 261 ps at coarse 0 and 386 ps at coarse 1, so the second one measured fine 57
and the bench chose fine 30.

The fine ramp deliberately stops short of the top code. At ss_125C_1v71 with coarse 0
and fine 127 the quarter tap only swung between 0.3 and 0.65 V at 800 MHz in the
calibration transient, which broke the edge pairing (see
`doc/notes/supply-fine-end-ss.md`).

## Pulses and the ISF

A pulse is 50 mV high and 20 ps wide (5 ps edges, area 1 mV ns). Its centre is stepped
by 10 ps across one reference cycle, which gives 125 pulses in one transient, one in
every cycle. Tau is counted from the rising crossing of the ref net, which is quiet.
The ISF is the shift divided by the pulse area, h = shift / (50 mV × 20 ps), in 1/V
(picoseconds of shift per volt-picosecond). A positive value means that the quarter
tap moves later against the reference tap.

Pulses that land more than 40 ps after the estimated quarter-tap crossing cannot move
their own edge. We call them idle pulses and spread them evenly through the train.
Their edges carry only the slow creep of the delay during the train and the term of
the pulse before. A running median over nine idle pulses is taken as the creep and
removed from every pulse (see `doc/notes/supply-pulse-drift.md`). The baseline comes
from the four quiet edges before the first pulse, and the bench checks on them that no
idle pulse starts before the measured crossing.

## Checks at the largest points

Scaling and superposition are checked at the four points of largest ISF. One further
transient, again one pulse a cycle, holds each stage pulsed alone at those four points,
then the same points at 100 mV and at 150 mV, with twelve idle pulses spread through it
for its own creep estimate (median over five). The scaling error compares the 100 and
150 mV shifts, scaled back to 50 mV, with the sweep. The superposition error compares
the sum of the four stages with the together ISF at the same points.

A pulse on a branch whose stage is idle still moves the edge by up to 0.015 ps at tt.
The gate and the reference buffer show the same value at each point to within 0.002 ps,
so it is most likely the change of time-step pattern that the pulse's breakpoints cause,
and not a circuit effect. It sets the floor of the superposition check.

## Fourier table and jitter lookup

We tabulate G(f), the sum of h(tau) exp(j 2 pi f tau) dtau over the cycle. A ripple
A sin(2 pi f t + p) then moves edge n by A |G| sin(2 pi f t_n + p + arg G). The edges
are one reference period apart, so the ripple aliases against the reference. We
therefore take the peak-to-peak of a sequence of 2000 edges at the worst ripple phase
rather than 2 A |G|. For example, at exactly 800 MHz every edge sees the same phase,
which is a fixed offset and not jitter. `jitter_pp_ps` is the worst sequence for 20 mV
peak from 10 MHz to 1 GHz on a 0.5 MHz grid.

The lookup is confirmed by ripple transients on transistors at 10 MHz, at the table's
worst frequency and at 1 GHz. Each ripple is phased with arg G so that the edge sequence
starts at a trough. The window then runs half a period of the aliased ripple plus four
edges, so it also holds the next peak, and it is never shorter than eight edges. At
10 MHz that is 44 edges, and at 1 GHz, where the sequence repeats every four edges,
it is 8. The lookup is evaluated on the same edges as the transient.

## Run time and what was simplified

The bench had taken 2636 s of ngspice CPU at tt with the earlier cells and the same
command. The following changes bring it down to the figures in the results table.

- The sweep puts one pulse in every cycle instead of every second one. Edge n therefore
  also carries the term of the pulse before from a full period earlier, and the ISF is
  tabulated on one cycle only, with that term folded in. The creep that the bench
  removed, taken from the idle edges that carry that term and the creep alone, spanned
  0.0036 ps at tt and 0.0049 ps at ss.
- The creep is estimated from idle pulses rather than from the edge after each pulse.
- Scaling and superposition are checked at the four largest points only, in one
  transient, and the per-stage ISF on a 20 ps grid is no longer part of CI.
- The lock code comes from two short transients at 50 steps a cycle, with the fine
  code interpolated between two points.
- The ripple transients use 100 steps a cycle rather than 200, and their windows are
  cut to the edges between a trough and the next peak. Their agreement with the lookup,
  which comes from the sweep at 200 steps a cycle, is the check on that step.

The sweep and the checks keep 200 steps a cycle. The transients run one after another
with one ngspice thread each.

## Results

Every figure in this section is from the schematic, made by
`signoff sim signoff/bhitti_line.toml supply --corner CORNER` with the cells in
`spice/` at the time of the run. The ss and ff runs were given
`--out build/signoff/bhitti_line.sim.supply_CORNER`. CPU is the ngspice CPU time that
the bench prints, measured on the shared machine while other benches were running.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit of the specification |
|---|---|---|---|---|
| Lock code (coarse, fine) | 1, 11 | 0, 30 | 2, 4 | |
| `supply.jitter_pp_ps` (lookup) | 11.33 ps | 13.88 ps | 9.48 ps | 25 ps, stretch 12 ps |
| Worst ripple frequency | 791 MHz | 1000 MHz | 1000 MHz | |
| `supply.ripple_pp_ps` (transistors) | 11.15 ps | 14.17 ps | 9.47 ps | 25 ps |
| `supply.isf_error_pct` | 3.4% | 2.1% | 8.5% | 20% |
| `supply.scaling_error_pct` | 4.3% | 5.8% | 3.8% | 20% |
| `supply.superposition_error_pct` | 4.2% | 1.5% | 5.3% | 20% |
| ngspice CPU | 976 s | 862 s | 873 s | |

Every binding row is met at the three corners. At ss and ff the worst frequency of the
table is 1 GHz, so those runs have two ripple transients (10 MHz and 1 GHz). The ss
figure misses the 12 ps stretch row, which gates nothing.

At ss the ISF is larger and later (quarter-tap crossing 808 ps after the ref net edge,
against 659 ps at tt), and its gain rises from 316 ps/V at 10 MHz to 347 ps/V at 1 GHz.
At ff the 10 MHz transient gave 9.15 ps against 8.38 ps from the lookup (8.5%), while
1 GHz agreed within 0.1%. The ff sweep also removed the largest creep of the three
(0.0093 ps). We have not separated whether the low-frequency gap comes from the ISF
area or from the coarser step of the ripple run.

The tt column was run before the calibration was split into two transients. That run
found its code from one transient that held coarse 0 to 4 at fine 0 and at fine 127,
and everything after the lock code was the same as now. A rerun at tt with the present bench
(`--out build/signoff/bhitti_line.sim.supply_tt_027C_1v80`, schematic) locked at coarse 1,
fine 12 and gave 11.46 ps from the lookup (worst at 1 GHz), 11.33 ps on transistors,
3.5% ripple agreement, 4.0% scaling and 4.2% superposition error, in 911 s of CPU.
The tables and the plot below are from the first tt run.

The CPU time of the tt run split as follows.

| Transient | Cycles | CPU (s) |
|---|---|---|
| calibration | 29 | 41 |
| sweep | 135 | 465 |
| checks | 46 | 207 |
| ripple at 10 MHz | 49 | 113 |
| ripple at 791 MHz | 54 | 121 |
| ripple at 1 GHz | 13 | 29 |

All three corners took 14 to 16 minutes of CPU on the shared machine, which is above
the 12 minutes a corner that we aim at. We have not timed the bench on an idle core.
The sweep alone takes about half. The next cuts would be fewer idle pulses in the
checks and a sparser step for the 10 MHz ripple.

The Fourier table of the together ISF at tt for 20 mV peak ripple is as follows.

| f (MHz) | abs(G) (ps/V) | arg G (deg) | Edge sequence pp (ps) |
|---|---|---|---|
| 10 | 280.0 | -178.0 | 11.20 |
| 100 | 280.1 | -160.4 | 11.20 |
| 200 | 280.4 | -140.8 | 11.22 |
| 400 | 281.4 | -101.8 | 11.26 |
| 600 | 282.6 | -63.2 | 11.30 |
| 790 | 283.2 | -27.1 | 11.33 |
| 800 | 283.2 | -25.2 | 0.00 |
| 900 | 282.9 | -6.5 | 11.32 |
| 1000 | 282.1 | 12.0 | 11.29 |

The gain stays almost flat up to 1 GHz, and the phase near -180° at low frequency means
that a rising supply pulls the quarter tap early. The ripple transients at tt agree
with the lookup as follows.

| Ripple (MHz) | Edges | Transistors pp (ps) | Lookup pp (ps) | Error |
|---|---|---|---|---|
| 10 | 44 | 10.83 | 11.20 | 3.4% |
| 791 | 49 | 11.15 | 11.32 | 1.5% |
| 1000 | 8 | 11.12 | 11.29 | 1.5% |

At the four largest points (495 to 525 ps after the ref net edge) the first segment
carries almost all of the ISF at tt (-1.28 to -1.52 /V). The quarter buffer adds
+0.21 /V at 495 ps, where it starts to switch, and the gate and reference buffer are at
the floor described above.

## ISF plot

![Supply ISF at tt](supply_isf_tt.png)

The plot shows the together ISF of the tt run. It was made from the run folder by
`python3 model/isf.py --plot build/signoff/bhitti_line.sim.supply/spec/supply/tt_027C_1v80 --output doc/supply_isf_tt.png`.
The ISF has a positive lobe from 200 to 320 ps and a negative one from 340 to 670 ps,
whose middle is the first segment (see the largest points above). Past the quarter-tap
crossing (659 ps at tt) it is zero.

## Per-stage ISF for the datasheet

The per-stage ISF on a 20 ps grid over the active window is kept as an option of the
bench and is not run in CI. It adds one transient with a pulse for every stage and grid
point, plus the idle pulses of the sweep. It needs the environment that `signoff sim`
sets, so we run it with the header and netlist of an earlier run folder:

```
RUN=build/signoff/bhitti_line.sim.supply/spec/supply/tt_027C_1v80
SIGNOFF_VDD=1.8 SIGNOFF_HEADER=$RUN/header.spice SIGNOFF_NETLIST=$RUN/cells.spice \
SIGNOFF_DIR=build/supply_stages python3 benches/supply.py --stages
```

It prints the per-stage table and the ISF area of each stage, and writes
`isf_stages.csv`, which the plot command adds to the figure. The option has only been
exercised with a stand-in for ngspice, never on the present cells, so this document
gives no per-stage areas.

## Limits of these runs

The loop's tracking is ignored, which is conservative for ripple below a few megahertz.
The code lines sit on the quiet supply, so ripple on the fine-unit switch gates is not
modelled. The figures will move as the cells in `spice/` change.
