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
with one 2 ns reference pulse in each 5 ns slot. The coarse code then steps from
0 to 15 at fine 0 in 24 ns slots. There the pulse comes 11 ns after the code
change, which is longer than the whole line at coarse 15 and ss, so a runt from
the coarse switch has left the line before the edge is timed. The delay is
measured from the rising 50% crossing of L0 to the next rising crossing of L4
inside the same slot. A slot without both crossings counts as a failure, and the
bench then prints no figures. Every slot's delay is echoed to the log as
`slot N delay PS` (slots 0 to 127 are fine codes, 128 to 143 coarse codes).

The pulses are wide because the fine bank slows rising edges far more than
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

No run of the current bench has finished. At ss_125C_1v71 and ff_n40C_1v89 the
command `signoff sim signoff/bhitti_line.toml line --corner CORNER` was stopped
by the 30-minute run limit after 1611 s of CPU time (1030 ns of transient,
schematic). The bench must be shortened or given a longer limit.

An earlier revision of the bench (0.4 ns pulses, 3 ns coarse settle, 668 ns in
all, 806 s of CPU) finished at ss_125C_1v71 on the schematic. Its coarse sweep
at fine 0 is usable, but its fine sweep lost the L4 edge from fine code 38.

| Figure (ss_125C_1v71, earlier revision, schematic) | Value | Limit |
|---|---|---|
| `delay_min_ps` | 1068 | at most 1125 |
| `delay_max_ps` | 9693 | at least 1650 |
| Coarse steps, line (ps) | 492 to 793 | |

The steps were uneven in that run (most near 500 ps, three from 667 to 793 ps),
probably from runts of the coarse switch that were still in the line 3 ns after
the change. The current bench waits 11 ns.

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
16 changes step through one period in sixteenths. The deck counts rising
crossings at 30% and 70% on L0, L1 and L4 and prints `extra_edges_l1`,
`extra_edges_l4` and `runts`, which must all be 0. It is not yet in the sign-off
configuration and has not been run.
