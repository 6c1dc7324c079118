# Delay line

The master line is a line gate followed by four identical segments. The gate
(`line_gate`) picks the reference in run mode or the step flop in trial mode
through a NAND-NAND mux and drives tap node L0. Each segment takes one tap node
and drives the next, so the taps are L0 to L4 and the quarter tap is L1. The
codes are shared by all four segments and by the fine banks on L0 and P0.

## Coarse cells

A segment is a chain of 16 `coarse_cell` elements. Each element has a forward
NAND, a turn NAND and a return NAND. An edge runs forward through every element
whose `ctl` is high, turns in the first element whose `ctl` is low, and comes
back through the return NANDs. Coarse code k sets c0 to c(k-1), so the edge
passes k elements and turns in element k. At code 0 the path is two NANDs, and
every code step adds two more. Cell 15 has its `ctl` tied low, so it always
turns. The turning element keeps its forward output high, which leaves the
cells beyond it quiet.

The return path of element 0 drives a two-inverter output stage, which drives
the tap node. The line gate ends in the same stage with the same devices, so
every tap node is driven alike.

Only the NANDs and the output stages use `nfet_01v8_lvt`. The `ctl` inverter
in each cell is static and uses regular devices.

## Fine bank

Every tap node carries a `fine_bank` of 127 `fine_unit` loads on a thermometer
code f0 to f126. A unit is a minimum nfet switch on the tap node with a pmos
capacitor (0.6 by 0.5 um, gate behind the switch, source, drain and well at
vdd) behind it. The pmos is inverted over the lower half of the swing, so a
rising edge sees the whole capacitor up to the 50% point. Switched off, the tap
node only sees the switch drain, which keeps the off-state bank light enough for
`delay_min_ps` at ss. The bank file also holds 8 fF of estimated spine wiring.

The line step for one fine code is four unit steps, because all four segments
change together.

## Tap-node loads

Every tap node carries the same load:

| Load | L0 | L1 | L2 | L3 | L4 | P0 |
|---|---|---|---|---|---|---|
| Segment input | segment 1 | segment 2 | segment 3 | segment 4 | dummy `coarse_cell` | dummy `coarse_cell` |
| Tap buffer | reference tap | quarter tap | dummy | dummy | dummy | dummy |
| Detector d and clk | dummy `pd` (clk = d) | dummy | dummy | dummy | `pd` d, cross dummy clk | `pd` clk, cross dummy d |
| Fine bank | yes | in segment 1 | in segment 2 | in segment 3 | in segment 4 | yes |

`spice/line.spice` contains the gate, the segments, the L0 bank and every dummy
that belongs to L0 to L4. The two real tap buffers on L0 and L1, the gate copy
with its P0 loads, and the detector pair on L4 and P0 are placed by the level
above (the core, or the line bench). The dummy coarse cells take c0 on `ctl`,
as the first cell of a segment does.

## Ports

| Level | Ports |
|---|---|
| `fine_bank` | node f0 ... f126 vdd vss |
| `segment` | in out c0 ... c14 f0 ... f126 vdd vss |
| `line` | ref step run trial l0 l1 l2 l3 l4 c0 ... c14 f0 ... f126 vdd vss |

Note that `segment` and `line` call their supply ports `vpwr` and `vgnd`
inside, and benches connect them from a node that is not named `vdd`. ngspice
rewrites a token that matches a parameter name when it sits far along a long
instance line (see `doc/notes/long-instance-lines.md`).

The codes reach the line through `code_driver` inverters, so a logic output
that is low sets its control line high. The line bench drives the complemented
code for that reason.

## Line bench

`benches/line.sp` runs the whole line with the loads above, the gate copy and
detector pair on L4 and P0, and the tap buffers on L0 and L1. The tap buffers
drive 55 fF each, which stands for eight flop clock pins and 40 fF of wire. The
reference comes from a 50 ohm source with 50 ps edges, and the gate is in run
mode. Every code line has its own `code_driver` and 10 fF of wire.

One transient holds both sweeps. The fine code steps from 0 to 127 at coarse 0,
with one 2 ns reference pulse in each 3.2 ns slot, starting 0.3 ns after the code
change. At fine 127 and ss the rising edge reaches L4 about 2.8 ns into the slot.
The falling edge may still be in the line at the next code change, which does not
matter for a rising-edge figure. The coarse code then steps from 0 to 15 at
fine 0. Coarse slot k is 3.5 ns plus 1.2 ns a code long, and its 1 ns pulse comes
1.5 ns plus 0.6 ns a code after the change. That wait is longer than the line at
code k and ss, so a runt from the coarse switch, or the falling edge of the
previous pulse, has left the line before the edge is timed. The delay is
measured from the rising 50% crossing of L0 to the next rising crossing of L4
inside the same slot. A slot without both crossings counts as a failure, and the
bench then prints no figures. Every slot's delay is echoed to the log as
`slot N delay PS` (slots 0 to 127 are fine codes, 128 to 143 coarse codes), and
`smallest slot margin` gives the least time left between the L4 edge and the end
of its slot, as a fraction of the measuring window.

The fine pulses are wide because the fine bank slows rising edges far more than
falling ones, so high pulses shrink along the line (see
`doc/notes/fine-unit-duty-cycle.md`). With 0.4 ns pulses every L4 edge was lost
from fine code 38 at ss.

| Figure | Meaning |
|---|---|
| `delay_min_ps` | coarse 0, fine 0 |
| `delay_max_ps` | coarse 15, fine 0 |
| `fine_step_max_ps`, `fine_step_min_ps` | largest and smallest line step over the 127 fine steps |
| `coarse_step_max_ps` | largest of the 15 coarse steps |
| `fine_range_coarse_steps` | fine 127 less fine 0, over `coarse_step_max_ps` |
| `codes_per_coarse_step` | mean coarse step over mean fine step |

## Results

The figures below come from `signoff sim signoff/bhitti_line.toml line --corner
CORNER` on the schematic. CPU time is that of the ngspice process, on a machine
shared with other runs.

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| `delay_min_ps` | 1072.9 | 813.9 | 635.1 | at most 1125 |
| `delay_max_ps` | 9335.3 | 7011.9 | 5284.3 | at least 1650 |
| `fine_step_max_ps` | 35.52 (missed) | 53.2 (missed) | 51.0 (missed) | at most 12 |
| `fine_step_min_ps` | -15.4 (missed) | -34.7 (missed) | -49.7 (missed) | at least 0 |
| `fine_range_coarse_steps` | 1.2526 | 1.5467 | 1.7839 | at least 1.25 |
| `coarse_step_max_ps` | 705.2 | 556.4 | 374.3 | |
| `codes_per_coarse_step` | 79.19 | 60.98 | 58.95 | |
| CPU time (s) | about 1360 | about 1515 | about 2900 | |

The fine steps at ss scatter by about 10 ps around their mean of 6.96 ps, and
the coarse steps by about 100 ps around 551 ps. We read that as numerical error
of the time step rather than a property of the line. A scratch deck of five fine
codes with `trtol=1` gave smooth steps of 6.2 to 7.6 ps (see
`doc/notes/line-fine-step-scatter.md`), so the two fine-step rows stay open until
the bench is rerun with that tolerance. The fine range row passes at ss by a thin
margin only because its divisor is the largest of the scattered coarse steps.

The tt and ff runs scatter even more (steps from -34.7 to 53.2 ps at tt, -49.7 to 51.0 ps at ff).
The ff figures come from a rerun of the same command with `--out
build/signoff/bhitti_line.sim.line_ff2`, which took about 2900 s of CPU on the shared machine, so
the stanza now allows 100 minutes for this deck. An earlier ff run had been stopped by the
30-minute limit in force when it started. The shorter transient is described in
`doc/notes/line-bench-run-time.md`.

A one-segment experiment deck (gate, one segment and full tap-node loads, fine
lines from an ideal source, schematic, not committed) gave these per-segment
figures. They are estimates for the line, not sign-off figures.

| Per segment | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|
| Delay at coarse 0, fine 0 (ps) | 259 | 198 | 159 |
| Coarse step (ps) | 123 | 92 | 76 |
| Fine unit (ps) | 1.77 | 1.61 | 1.38 |
| Fine range over coarse step | 1.82 | 2.22 | 2.31 |
| Fine codes per coarse step | 70 | 57 | 55 |

## Coarse switching

`benches/line_glitch.sp` runs the line from a free-running reference (667 MHz by
default, `fref_mhz`) and toggles the coarse code between 1 and 2 at fine 0. The
16 changes step through one period in sixteenths, the upward ones on even
sixteenths and the downward ones on odd sixteenths. Every tap is read with
hysteresis between 30% and 70% of the supply. A rising edge is counted when the
node goes from below 30% to above 70%, and a runt when it crosses one threshold
and returns without reaching the other. The deck prints `extra_edges_l1` and
`extra_edges_l4` (edges at the tap less edges at L0) and `runts` (on L1 and L4
together), which must all be 0.

We expect runts with the present fixed update phase. An upward change turns the
old turning element into a passing one. When its forward input is high, its turn
NAND rises after the control inverter and one NAND, while the return input from
the next element falls only after three NANDs (forward, turn and return). The
return output dips low in between, and the runt travels back to the tap. The bench is in the sign-off configuration, to be run at
ss_125C_1v71 with `--at fref_mhz=667` and at ff_n40C_1v89 with `--at
fref_mhz=800`.

At ss_125C_1v71 and 667 MHz (`signoff sim signoff/bhitti_line.toml line_glitch
--corner ss_125C_1v71 --at fref_mhz=667`, schematic, about 580 s of CPU time) the
bench counted 110 rising edges on each of L0, L1 and L4 and no runt, so
`extra_edges_l1`, `extra_edges_l4` and `runts` were all 0. Note that the upward
changes only sample even sixteenths of the period, so a window narrower than an
eighth of the period can fall between them. The ff_n40C_1v89 run at 800 MHz has
not been made yet.
