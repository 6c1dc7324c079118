# Supply sensitivity of the quarter tap

The quarter-tap edge only matters relative to the reference-tap buffer output, so that
timing is what we hold against supply noise. We measure it as `clk_q_out - clk_ref_out`
on rising edges at VDD/2. Its sensitivity to the core supply is described by an impulse
sensitivity function (ISF). A disturbance moves an edge only while some stage on its
path is switching, so the ISF tells us how much a ripple costs and also which stage
pays it. The method follows The Effect of VDD Noise on Phase Jitter (sections 5 to 10).
The bench is `benches/supply.py`, and the analysis is in `model/isf.py`.

Every run measures both ends of the interface clock, 667 and 800 MHz, one after the
other with a lock code of its own. The quarter delay is 375 ps at 667 MHz and 312.5 ps
at 800 MHz. Each judged figure is the worse of the two, and the bench prints both.

## Circuit under test

The bench builds the quarter-tap path from the leaf cells so that each stage can have
its own supply branch. The receiver, the capture flops, the detector dummies and the
next segment's cell run from a quiet supply.

| Stage | On its branch | Load it drives |
|---|---|---|
| gate | `line_gate` in run mode, L0 `fine_bank`, the L0 bank's fine code drivers | L0: first segment, reference tap buffer, detector dummy, fine bank |
| segment | first `segment` (coarse cells, tap stage, own fine bank), its coarse and fine code drivers | L1: next segment's first coarse cell, quarter tap buffer, detector dummy |
| ref_buffer | reference `tap_buffer` | 8 `sky130_fd_sc_hd__dfxtp_1` clock pins, 40 fF wire estimate (MIM, as in the tap_buffer bench) |
| quarter_buffer | quarter `tap_buffer` | as for the reference buffer |

The receiver (`rx`) is fed through 50 ohm from a source with 50 ps edges and drives the
ref net.

Each bank's code wires are driven by `code_driver` cells on the branch of the stage
whose bank they load, so a ripple on that branch also moves the code wires of the
switched-on units. The drivers' inputs are logic levels from the quiet supply, and every
code wire carries the 10 fF wire estimate of `dll_core`. The coarse code drivers sit on
the segment branch as well. With the codes held, all code wires of a bank that carry the
same level move together. The bench therefore joins them into one net per group and
drives it with one `code_driver` widened to the group's size, and the units of a group
become one widened `fine_unit`. A bank at a fixed code has two such groups. This cuts the
run time by about ten and moves the ripple response by under 1%
(`doc/notes/supply-code-driver-cost.md`).

Each branch has its own source, about 1 ohm of metal-4 strap (`res_generic_m4`,
w = 2 um, l = 43.5 um) and 2 pF of MIM decoupling. The RC of about 2 ps rounds a 20 ps
pulse but keeps its area, and it costs under 1% at 1 GHz. Pulses and ripple are
applied at the sources. In the "together" case all four sources carry the same
waveform, which is our model of one shared core supply. If the tap buffers get a supply
of their own, their part becomes a separate term with its own ripple.

## Lock code

The bench finds its lock codes at the start of every run, from two short transients at
667 MHz and 50 steps a cycle. A code's delay does not depend on the period as long as the
taps swing fully, so both frequencies share them. The first transient steps coarse codes
0 to 4 at fine code 0, two cycles a code. For each frequency the bench keeps the largest
coarse code whose delay is still below a quarter period. The second transient holds each
of those coarse codes at a probe fine code that would span the missing delay if the fine
range were two coarse steps, plus four codes. The lock code is interpolated linearly
between fine 0 and the probe, or extrapolated a little past the probe where the fine
range is shorter than that. For example, at ss the coarse ramp gave 248.0 ps at coarse 0
and 396.9 ps at coarse 1, so the probe for 667 MHz was fine 59 (395.4 ps) and the bench
chose fine 51.

The probe stays well short of the top code. A first version assumed a fine range of one
coarse step, which put the 667 MHz probe at ss at fine 113. There the reference tap lagged
the ref net by 873 ps and the quarter tap lost its high time within two cycles, so the
edge pairing failed. The same happened at fine 127 and 800 MHz with an earlier fine unit
(`doc/notes/supply-fine-end-ss.md`). The second transient starts with a block at fine 0,
because a heavily loaded tap can miss its first edge after the operating point, and the
bench pairs edges only from the second source edge on.

The L0 bank slows the reference tap as well as the first segment, so the bench also
interpolates the reference tap's lag at the lock code. With the quarter delay and a 40 ps
margin, that places the quarter-tap crossing, which decides where the idle pulses start.
At tt the lag grew from 343 ps at fine 0 to 688 ps at fine 109.

## Pulses and the ISF

A pulse is 50 mV high and 20 ps wide (5 ps edges, area 1 mV ns). Its centre is stepped
by 10 ps across one reference cycle, one pulse in every cycle of one transient. Tau is
counted from the rising crossing of the ref net, which is quiet. The ISF is the shift
divided by the pulse area, h = shift / (50 mV × 20 ps), in 1/V (picoseconds of shift
per volt-picosecond). A positive value means that the quarter tap moves later against
the reference tap.

Pulses that land more than 40 ps after the estimated quarter-tap crossing cannot move
their own edge. We call them idle pulses. Eighteen of them, spread evenly over that part
of the cycle, are interleaved with the active pulses. Their edges carry only the slow
creep of the delay during the train and the term of the pulse before. A running median
over nine idle pulses is taken as the creep and removed from every pulse (see
`doc/notes/supply-pulse-drift.md`). The ISF is taken as zero at the idle offsets that
carry no pulse, and the bench prints the largest residual of the idle pulses that it did
run. The baseline comes from the four quiet edges before the first pulse, and the bench
checks on them that no idle pulse starts before the measured crossing.

Edge n also carries the term of the pulse before from a full period earlier, so the ISF
is tabulated on one cycle only, with that term folded in.

## Checks at the largest points

Scaling and superposition are checked at the four points of largest ISF. One further
transient, again one pulse a cycle, holds each stage pulsed alone at those four points,
then the same points at 100 mV and at 150 mV, with twelve idle pulses spread through it
for its own creep estimate (median over five). The scaling error compares the 100 and
150 mV shifts, scaled back to 50 mV, with the sweep. The superposition error compares
the sum of the four stages with the together ISF at the same points.

A pulse on a branch whose stage is idle still moves the edge by up to about 0.02 ps at
tt. The gate and the reference buffer show nearly the same value at each point, so it is most likely the change of time-step pattern that the pulse's
breakpoints cause, and not a circuit effect. It sets the floor of the superposition
check.

## Fourier table and jitter lookup

We tabulate G(f), the sum of h(tau) exp(j 2 pi f tau) dtau over the cycle. A ripple
A sin(2 pi f t + p) then moves edge n by A |G| sin(2 pi f t_n + p + arg G). The edges
are one reference period apart, so the ripple aliases against the reference. We
therefore take the peak-to-peak of a sequence of 2000 edges at the worst ripple phase
rather than 2 A |G|. For example, at exactly 800 MHz every edge of the 800 MHz clock sees
the same phase, which is a fixed offset and not jitter. `jitter_pp_ps` is the worst
sequence for 20 mV peak from 10 MHz to 1 GHz on a 0.5 MHz grid.

## Ripple transients

The lookup is confirmed by ripple transients on transistors at three frequencies for
each reference: 10 MHz, 1 GHz, and the worst frequency of the table between 100 and
900 MHz among those whose ripple window is at most 48 edges. The last condition keeps out
ripple that aliases to within about 9 MHz of a multiple of the reference, whose edge
sequence would need hundreds of edges to reach its peak. Each ripple is phased with
arg G so that the edge sequence starts at a trough. The window then runs half a period
of the aliased ripple plus four edges, so it also holds the next peak, and it is never
shorter than eight edges. At 10 MHz that is 44 edges at 800 MHz and 38 at 667 MHz, and at
1 GHz it is 8. The lookup is evaluated on the same edges as the transient.

## Numerics

The sweep and the checks run at 200 steps a reference cycle with that step as the
maximum (6.25 ps at 800 MHz, 7.5 ps at 667 MHz), with `method=trap` and the default
trtol. The ripple transients run at 100 steps a cycle. These are wider than the 5 ps
with trtol 1 that the project asks of timing benches, so convergence has to be shown.
The agreement of the ripple transients with the lookup is not that check, because the
ripple runs take twice the sweep's step rather than half of it. The bench therefore has
an option, `--half-step`, that halves the step of the sweep, the checks and the ripple
runs. A run with it at tt and 800 MHz takes about twice the CPU of one frequency, and it
has not been made on the present cells yet, so the convergence of these figures is
still to be shown.

## Run time

The transients run one after another with one ngspice thread each. A run holds two
calibration transients and, at each frequency, the sweep, the checks and three ripple
transients. To keep two frequencies inside the budget of one, the sweep carries 18 idle
pulses rather than all of the idle part of the cycle, and the calibration is shared by
both frequencies.

## Results

Every figure in this section is from the schematic, on the cells of commit d94277e
("Line cells final"). The tt run is
`signoff sim signoff/bhitti_line.toml supply --corner tt_027C_1v80 --out build/runs/supply-supply-tt_027C_1v80`
with the bench of commit 3273c0d. The ss run used the same command at ss_125C_1v71 with
the bench of commit 9d4e32a, which differs only in the calibration probe. Its 800 MHz
transient was killed while the machine ran out of memory, so the 800 MHz figures at ss
come from a second run of the same bench with `SIGNOFF_FREF_MHZ=800` and the header and
netlist of the first (`build/runs/supply-supply-ss_125C_1v71-800`). The first ss run
stopped before its summary, so its 667 MHz errors are taken from the tables that it
printed (rounded to 0.001 /V). The ff corner has not been run on these cells.

The line cells changed again after these runs (commit 8c077e6, back to an nfet switch
to a pmos capacitor), so the table does not hold for the present `spice/`. A first ff
run on those cells stopped at 800 MHz with a model error of the widened switch
(`doc/notes/supply-widened-switch-ff.md`). A run at ff and 667 MHz alone on the same
header and netlist (`build/runs/supply-supply-ff_n40C_1v89-667`, bench of commit 9d4e32a)
locked at coarse 2, fine 33 and finished its sweep, with the quarter-tap crossing 690 ps
after the ref net edge. The lookup on that sweep's ISF gives 11.42 ps at 970.5 MHz,
computed from its `isf_together_667.csv` with `isf.worst_jitter`. That run was stopped
before its checks and ripple transients, so ff has no judged figure yet.

| Figure | tt, 667 MHz | tt, 800 MHz | ss, 667 MHz | ss, 800 MHz | Limit of the specification |
|---|---|---|---|---|---|
| Lock code (coarse, fine) | 1, 31 | 1, 5 | 0, 51 | 0, 26 | |
| Quarter-tap crossing after the ref net edge | 816 ps | 663 ps | 1048 ps | 873 ps | |
| `supply.jitter_pp_ps` (lookup) | 13.40 ps | 10.77 ps | 20.10 ps | 14.98 ps | 25 ps, stretch 12 ps |
| Worst ripple frequency of the table | 1000 MHz | 10 MHz | 1000 MHz | 1000 MHz | |
| `supply.ripple_pp_ps` (transistors) | 13.76 ps | 10.49 ps | 20.76 ps | 14.94 ps | 25 ps |
| `supply.isf_error_pct` | 6.2% | 3.6% | 4.7% | 3.4% | 20% |
| `supply.scaling_error_pct` | 5.1% | 2.3% | 9.1% | 3.0% | 20% |
| `supply.superposition_error_pct` | 5.4% | 3.7% | 12.9% | 4.2% | 20% |

The judged figure of a corner is the worse of its two columns. Every binding row is met
at tt and ss. The 12 ps stretch row is missed at tt 667 MHz and at ss.

At 667 MHz the lock code is longer, so the ISF is larger and runs later in the cycle. At
tt its gain rises from 311 ps/V at 10 MHz to 335 ps/V at 1 GHz, and at ss from 299 to
502 ps/V. The earlier cells, with the code lines on a quiet supply, gave 347 ps/V at
1 GHz at ss and 800 MHz. The rise with frequency comes from the shape of the ISF. At tt
and 667 MHz it has a small negative dip from 170 to 250 ps, a positive lobe from 260 to
470 ps (about +107 ps/V) and the main negative lobe from 480 to 815 ps (about -418 ps/V),
which is the first segment. The positive lobe partly cancels the negative one at low
frequency and adds to it near 1 GHz, where the two are about half a ripple period apart.
At ss the lobes lie further apart, so the effect is larger. We have not yet separated
how much of the positive lobe comes from the L0 bank's code wires on the gate branch.

At the four largest points the first segment carries -1.52 to -1.73 /V at tt and
667 MHz, and the quarter buffer adds up to +0.28 /V where it starts to switch. The gate
and the reference buffer stay within 0.02 /V there. At ss the sum of the stages falls
short of the together ISF by up to 13% at the two earliest points (775 and 795 ps), the
largest superposition error of these runs. The ss sweep also removed the largest creep
(0.082 ps, against 0.004 ps at tt), and its largest idle residual after the correction
was 0.034 ps.

The Fourier table of the together ISF at tt and 667 MHz for 20 mV peak ripple is as
follows.

| f (MHz) | abs(G) (ps/V) | arg G (deg) | Edge sequence pp (ps) |
|---|---|---|---|
| 10 | 310.8 | -177.5 | 12.43 |
| 100 | 310.9 | -154.5 | 12.44 |
| 300 | 312.4 | -103.6 | 12.50 |
| 500 | 316.0 | -53.0 | 12.64 |
| 667 | 321.0 | -11.0 | 0.00 |
| 800 | 326.3 | 21.9 | 13.05 |
| 900 | 330.7 | 46.3 | 13.23 |
| 1000 | 335.1 | 70.4 | 13.40 |

The phase near -180° at low frequency means that a rising supply pulls the quarter tap
early. The ripple transients of that run agree with the lookup as follows.

| Ripple (MHz) | Edges | Transistors pp (ps) | Lookup pp (ps) | Error |
|---|---|---|---|---|
| 10 | 38 | 11.71 | 12.43 | 6.2% |
| 900 | 8 | 13.16 | 12.85 | 2.3% |
| 1000 | 8 | 13.76 | 13.40 | 2.6% |

The lookup is higher than the transistors at 10 MHz at both corners (6.2% at tt, 4.7%
at ss), and close at the top of the band.

The CPU time of the tt run, as the bench prints it, split as follows. The whole run took
2505 s of ngspice CPU and 50.5 minutes of wall time on the shared machine, and its
largest ngspice process held 1.04 GB (`/usr/bin/time -v` around `signoff sim`).

| Transient | Cycles | CPU (s), 667 MHz | CPU (s), 800 MHz |
|---|---|---|---|
| calibration, coarse and fine (shared) | 19 and 15 | 60 and 49 | |
| sweep | 118, 103 | 667 | 600 |
| checks | 46 | 290 | 301 |
| ripple at 10 MHz | 43, 49 | 138 | 180 |
| ripple at the middle frequency | 13 | 69 | 65 |
| ripple at 1 GHz | 13 | 44 | 42 |

That is about 21 minutes of CPU a frequency, above the 15 minutes that we aim at. The
sweep and the checks take three quarters of it. The ss run at 800 MHz alone took 915 s
of CPU and 16 minutes of wall time, with 1.19 GB at most.

## ISF plot

![Supply ISF at tt, 667 MHz](supply_isf_tt.png)

The plot shows the together ISF of the tt run at 667 MHz. It was made from the run folder
by `python3 model/isf.py --plot build/runs/supply-supply-tt_027C_1v80/spec/supply/tt_027C_1v80 --fref-mhz 667 --output doc/supply_isf_tt.png`.
Past the quarter-tap crossing (816 ps) it is zero.

## Per-stage ISF for the datasheet

The per-stage ISF on a 20 ps grid over the active window is kept as an option of the
bench and is not run in CI. It adds one transient at each frequency with a pulse for
every stage and grid point, plus the idle pulses of the sweep. It needs the environment
that `signoff sim` sets, so we run it with the header and netlist of an earlier run
folder:

```
RUN=build/signoff/bhitti_line.sim.supply/spec/supply/tt_027C_1v80
SIGNOFF_VDD=1.8 SIGNOFF_HEADER=$RUN/header.spice SIGNOFF_NETLIST=$RUN/cells.spice \
SIGNOFF_DIR=build/supply_stages SIGNOFF_FREF_MHZ=800 python3 benches/supply.py --stages
```

`SIGNOFF_FREF_MHZ` limits a run to one reference frequency. The option prints the
per-stage table and the ISF area of each stage, and writes `isf_stages_800.csv`, which
`python3 model/isf.py --plot RUNDIR --fref-mhz 800` adds to the figure.

The per-stage ISF has not been run on the present cells, so this document gives no
per-stage areas.

## Limits of these runs

The loop's tracking is ignored, which is conservative for ripple below a few megahertz.
The codes are held, so the bench does not cover a code change during ripple. The run
and gate inputs of `line_gate` are tied to the quiet supply rather than driven by their
own code drivers. The figures will move as the cells in `spice/` change.
