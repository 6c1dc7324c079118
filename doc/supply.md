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
segment's cell and the code lines are quiet too. The bench finds its own lock code at
the start of every run. It simulates a ramp of coarse codes and then one of fine codes,
each in one transient, and keeps the code whose delay is nearest a quarter period.

Each branch has its own source, about 1 ohm of metal-4 strap (`res_generic_m4`,
w = 2 um, l = 43.5 um) and 2 pF of MIM decoupling. The RC of about 2 ps rounds a 20 ps
pulse but keeps its area, and it costs under 1% at 1 GHz. Pulses and ripple are
applied at the sources. In the "together" case all four sources carry the same
waveform, which is our model of one shared core supply. If the tap buffers get a supply
of their own, their rows below become a separate term with its own ripple.

## Pulses and the ISF

A pulse is 50 mV high and 20 ps wide (5 ps edges, area 1 mV ns). Its centre is stepped
by 10 ps across one reference cycle, which gives 125 pulses in one transient, one every
second cycle. The path from the ref net to `clk_q_out` takes 672 ps, less than a
period, so a pulse in cycle n can move only edges n and n+1. Edge n gives h(tau), and
edge n+1 gives h(tau - T) for disturbances a full cycle ahead of the edge. Tau is
counted from the rising crossing of the ref net, which is quiet.

The ISF is the shift divided by the pulse area, h = shift / (50 mV × 20 ps), in 1/V
(picoseconds of shift per volt-picosecond). A positive value means that the quarter
tap moves later against the reference tap.

The baseline comes from the four quiet edges before the first pulse. During the train
the delay also creeps by a few thousandths of a picosecond, which would bias the ISF
area by a few percent. The creep is estimated from the edge after each pulse and
removed (see `doc/notes/supply-pulse-drift.md`).

Scaling is checked at the four largest points with 100 and 150 mV pulses scaled back
to 50 mV. For superposition each stage is pulsed alone on a 20 ps grid over the active
part of the cycle, and the sum of the four is compared with the together ISF at the
same four points. Both checks share one further transient.

## Fourier table and jitter lookup

We tabulate G(f), the sum of h(tau) exp(j 2 pi f tau) dtau over the cycle. A ripple
A sin(2 pi f t + p) then moves edge n by A |G| sin(2 pi f t_n + p + arg G). The edges
are one reference period apart, so the ripple aliases against the reference. We
therefore take the peak-to-peak of a sequence of 2000 edges at the worst ripple phase
rather than 2 A |G|. For example, at exactly 800 MHz every edge sees the same phase,
which is a fixed offset and not jitter. `jitter_pp_ps` is the worst sequence for 20 mV
peak from 10 MHz to 1 GHz on a 0.5 MHz grid.

The lookup is confirmed by ripple transients on transistors at 10 MHz, at the table's
worst frequency and at 1 GHz. Each ripple is phased so that the measured window opens
at a trough, and the window lasts at least half a period of the aliased ripple, so it
also holds a peak. The lookup is evaluated on the same edges as the transient.

## Results at tt

Every figure in this section is from the schematic, made by
`signoff sim signoff/bhitti_line.toml supply --corner tt_027C_1v80`. That run locked
the segment at coarse 1, fine 15 (tap-to-tap delay 313 ps), and used 2636 s of
ngspice CPU (44 minutes on a loaded machine).

| Figure | Value | Limit of the specification |
|---|---|---|
| `supply.jitter_pp_ps` (lookup, worst at 767 MHz) | 11.65 ps | 25 ps, stretch 12 ps |
| `supply.ripple_pp_ps` (transistors) | 11.58 ps | 25 ps |
| `supply.isf_error_pct` | 2.7% | 20% |
| `supply.scaling_error_pct` | 4.6% | 20% |
| `supply.superposition_error_pct` | 3.7% | 20% |

The Fourier table of the together ISF for 20 mV peak ripple is as follows.

| f (MHz) | abs(G) (ps/V) | arg G (deg) | Edge sequence pp (ps) |
|---|---|---|---|
| 10 | 289.2 | -178.0 | 11.57 |
| 100 | 289.2 | -160.0 | 11.57 |
| 200 | 289.4 | -139.9 | 11.58 |
| 400 | 290.1 | -100.1 | 11.60 |
| 600 | 290.8 | -60.7 | 11.63 |
| 790 | 291.2 | -23.9 | 11.65 |
| 800 | 291.2 | -22.0 | 0.00 |
| 900 | 290.9 | -2.8 | 11.63 |
| 1000 | 290.1 | 16.1 | 11.60 |

The gain stays almost flat up to 1 GHz. The segment's ISF alone rolls off (its own
worst frequency is 10 MHz), but the positive lobe of the gate and reference buffer comes
about 250 ps earlier and adds back as the phase turns. The phase near -180° at low
frequency means that a rising supply pulls the quarter tap early.

| Ripple (MHz) | Transistors pp (ps) | Lookup pp (ps) | Error |
|---|---|---|---|
| 10 | 11.27 | 11.56 | 2.6% |
| 767 | 11.57 | 11.64 | 0.6% |
| 1000 | 9.54 | 9.28 | 2.7% |

At 1 GHz the 48-edge window samples only four ripple phases, so both columns are below
the table's 11.60 ps.

## Which stage dominates

Pulsing one stage at a time gives the ISF areas below (the low-frequency sensitivity
of each stage alone). The jitter columns are computed with `model/isf.py` from the
per-stage ISFs that the same run printed, for 20 mV peak on that stage's supply alone.

| Stage | Active span after the ref net (ps) | ISF area (ps/V) | Jitter alone (ps pp) |
|---|---|---|---|
| gate | 185 to 305 | +59 | 2.6 |
| segment | 245 to 625 | -359 | 14.4 |
| ref_buffer | 145 to 365 | +32 | 1.9 |
| quarter_buffer | 425 to 665 | -47 | 2.0 |

The first segment carries the sensitivity. Its ISF is large from 325 to 585 ps, while
the edge runs through the coarse cells, and falls off as the output stage finishes
driving L1. The gate is common to both taps, yet it pulls the other way (+59 ps/V) and takes back
a sixth of the segment's cost. The likely reason is that a sharper L0 edge shortens the
reference buffer more than the first coarse cell, but we have not separated the two.
The two buffers have opposite signs and partly cancel each other. Gate and segment
together give 12.1 ps. The buffer pair alone gives 3.2 ps, worst at 1 GHz, because
their opposite lobes are 313 ps apart and cancel less as the frequency rises.

## Sizing advice

For the tap buffers, sizing up for supply noise buys little. On a shared supply their
net area is -15 ps/V against -359 ps/V for the segment. It is more useful to keep the
two buffers matched and on the same branch, so that their terms keep cancelling. If
the buffers move to a supply of their own, as the power budget assumes, that supply
needs its own ripple term of about 3.2 ps for 20 mV peak. The core term then rises
from 11.6 to 12.1 ps, which misses the 12 ps stretch row.

For the segment output stage, the part of the segment ISF after 585 ps (the output
stage completing the L1 edge) is only -14 ps/V of the -359 ps/V. A stronger output
stage would therefore gain under 5%, and it would have to change in the gate and every
segment together to keep the tap nodes matched. The lever is the coarse chain itself,
whose cost scales with its delay per volt. Keeping the gate and first segment on one
branch keeps the gate's opposite term as well.

## Limits of this run

Only the typical corner has been run. The loop's tracking is ignored, which is
conservative for ripple below a few megahertz. The code lines sit on the quiet supply,
so ripple on the fine-unit switch gates is not modelled. The blocks were those in
`spice/` at the time of the run, and the figures will move as the line changes.
