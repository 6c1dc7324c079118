# Controller implementation flow

The controller `bhitti_ctrl` is taken from the RTL in `rtl/` to a routed sky130hd layout by the
stock OpenROAD-flow-scripts flow. Nothing of the flow is copied into the project. `flow/config.mk`
and `flow/constraint.sdc` are the design's own inputs, and `flow/run_flow.py` runs the flow in a
fresh folder and prints the three figures that the sign-off rows read.

## Running it

Under sign-off it is the command bench `flow`:

```
signoff sim signoff/bhitti_line.toml flow --corner tt_027C_1v80
```

Without the project's Makefile or signoff, from the project root:

```
python3 flow/run_flow.py --cores 4
```

This runs in `build/flow/` (under signoff, in the bench's own run folder) and prints
`setup_slack_ns`, `hold_slack_ns` and `route_violations`. It exits non-zero if the flow fails or a
report is missing or unreadable. `--report-only` reads the figures of an earlier run again. The
flow itself can also be started outside the sign-off in an empty folder:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/project/flow/config.mk NUM_CORES=4
```

## Synthesis and corners

Synthesis reads the SystemVerilog through Yosys's slang front end with `-noabc`. We clear the
platform's `ADDER_MAP_FILE`, because its half and full adder cells turned the tracking
arithmetic into ripple chains that missed setup by 6 ns (`doc/notes/flow-adder-chains.md`).
The late-select muxes (`bhitti_pick`) carry `keep_hierarchy`, which the front end keeps, so
the detector input `early` stays one mux away from the registers after synthesis
(`doc/notes/flow-early-path.md`). Everything else is flattened.

Placement, the clock tree, repair and the final report use two Liberty corners in one session:

| Corner | Liberty | Role |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold |

The kit has no Liberty at 1.71 V or 125 C. The slow view is 0.11 V below the specification's
lowest supply, which outweighs the 25 C it is short of the hottest case, and the fast view lies
above the highest supply at the coldest temperature. The flow repairs hold with a 0.10 ns margin
and setup with 0.05 ns. The final figures come from the flow's own report on the routed layout,
with parasitics from its OpenRCX extraction and the SDC's 5% early and late derate on cells and
nets.

## Ports and clock tree

The inputs get `buf_4` port buffers, and the code registers drive their outputs themselves. The
platform would otherwise pick the delay cell `clkdlybuf4s15_1` for every port buffer, and its
footprint rule keeps repair from replacing it (`doc/notes/flow-code-outputs.md`). Clock tree
clusters of 30 registers keep the clk_div tree short for the code outputs.

## Clocks

`clk_div` is the reference divided by eight, so its fastest rate is 100 MHz (10 ns) at an
800 MHz reference. `cfg_clk` is the host clock and is also constrained at 100 MHz. The two are
declared asynchronous. Every crossing between them goes through a two-flop synchroniser under a
toggle handshake that holds its bundle steady, so no crossing path needs timing. Setup
uncertainty is 0.10 ns and hold uncertainty 0.05 ns on both clocks.

## Port budgets

Budgets count from the clock edge at the port. Data inputs are driven by `buf_2`, clocks by
`clkbuf_8`.

| Ports | Clock | Max (ns) | Min (ns) | Load | Reason |
|---|---|---|---|---|---|
| `early` | clk_div | input 4.25 | input 3.5 | | the detector fires at reference edge 3 (3.75 ns), plus 0.5 ns through the gate copy and detector |
| `coarse_therm`, `fine_therm`, `gate_run`, `gate_trial`, `step_rst_n` | clk_div | output 7.5 | output 0 | 22 fF | settled by the launch at reference edge 2, 2.5 ns after clk_div |
| `lock`, `out_of_range` | clk_div | output 5.0 | output 0 | 10 fF | half a cycle for the system's logic |
| `cfg_we`, `cfg_addr`, `cfg_wdata` | cfg_clk | input 3.0 | input 0.5 | | 30% of the period each way, because `cfg_rdata` is a combinational mux of `cfg_addr` |
| `cfg_rdata` | cfg_clk | output 3.0 | output 0 | 10 fF | as above |
| `rst_n`, `cfg_rst_n` | none | | | | false path, since they reach only the reset synchronisers' asynchronous pins |

The load on the code outputs is a `code_driver` input plus 20 fF of estimated wire across to the
line. The script reads the driver's gate area from the netlist that signoff hands it (or from
`spice/code_driver.spice`) and takes 8.3 fF/um2 for the 1.8 V oxide, which gives 2.1 fF for the
present inverter. Run outside the sign-off, the SDC falls back to 22 fF.

## Results

From `signoff sim signoff/bhitti_line.toml flow --corner tt_027C_1v80` on the routed layout,
with the flow's extraction at its slow and fast corners and the code load from the schematic of
`code_driver`, on 4 cores:

| Figure | Value | Limit |
|---|---|---|
| `setup_slack_ns` | 0.1974 | at least 0 |
| `hold_slack_ns` | 0.1074 | at least 0 |
| `route_violations` | 0 | 0 |
| instances (tap cells included, fill excluded) | 3392 | |
| wall time | 468 s | about 10 min |
| CPU time | 984 s | |

With the measured carry count (its table of 105 registers and the count search) the controller has about 510 registers instead of 360, and the clk_div tree reaches its leaves 1.24 ns after the edge. The same command with `--out flowB-flow2` gave 0.0817 ns of setup slack on the `gate_trial` output, 0.1003 ns of hold slack and no route violation, in 626 s of wall time and 1667 s of CPU (`doc/notes/carry-table-timing.md`).

A rerun after `CarryFineCodes` went from 80 to 60 (same command, `--out
build/signoff/bhitti_line.sim.flow2`) gave 0.1725 ns of setup slack, 0.1282 ns of hold slack and no
route violation. The rest of this section is from the first run.

The worst setup path is the code output `fine_therm[81]` at the slow corner, whose register
sees the clock 1.11 ns after the clk_div edge and settles the port 1.10 ns later. The flow's
report and a second reading of the same routed database in OpenROAD (slow Liberty, the run's own
SDC and parasitics) give the worst slack of each kind of path:

| Path | Worst slack (ns) |
|---|---|
| `early` to a code register | 3.40 |
| register to register (`u_track.run_q` to `u_seq.fine_therm`) | 0.22 |
| code outputs (`fine_therm[81]`) | 0.20 |
| `gate_run` | 0.23 |
| host bus (`cfg_addr` to `cfg_rdata`) | 1.26 |

The next-state logic is now built twice, and the instance count rose from 2515 before the fix. Hold is set by the reset release into `u_seq.run_off_q` at the
fast corner.
