* quarter bench, reduced: static fine units merged, coarse cells past the turn left out
.include ${header}
.include ${netlist}

Vsup vpwr 0 {vdd}

* reference, 50 ohm source with 50 ps edges, into the receiver
Vref source 0 pulse(0 {vdd} ${ref_delay} 50p 50p ${ref_width} ${period})
Rsource source clk_in 50
Xrx clk_in ref vpwr 0 rx
Cwire_ref ref 0 10f

* gate and copy in run mode, step inputs low
* The copy runs on every reference edge here, so each transient gets a
* detector decision two periods in.
Vgate_run gate_run 0 {vdd}
Vgate_trial gate_trial 0 0
Vstep_level step_level 0 0
Xdrive_run gate_run run run_b vpwr 0 code_driver
Xdrive_trial gate_trial trial trial_b vpwr 0 code_driver
Xdrive_step step_level step step_b vpwr 0 code_driver
Cwire_run run 0 5f
Cwire_trial trial 0 5f
Cwire_step step 0 5f

* line without its fine units, coarse cells ${first_cell} to ${last_cell}
${line}

* gate copy and its P0 loads, matched to a tap node
Xcopy ref step run trial p0 p0_inner vpwr 0 line_gate
${bank_p0}
Xcell_p0 p0 c0 vpwr cell_p0_fwd cell_p0_ret vpwr 0 entry_cell
Xbuf_p0 p0 buf_p0 vpwr 0 tap_buffer

* detector and its crossed dummy
Xpd p0 l4 early vpwr 0 pd
Xpd_cross l4 p0 early_cross vpwr 0 pd
Cearly early 0 2f

* reference and quarter tap buffers
* Eight capture flop clock pins and their wire are lumped as in the line bench.
Xbuf_ref l0 clk_ref vpwr 0 tap_buffer
Xbuf_quarter l1 clk_q vpwr 0 tap_buffer
Cload_ref clk_ref 0 55f
Cload_quarter clk_q 0 55f

* coarse code drivers and wires
${drivers}

* fine units ${low} to ${high_last}, one code wire at a time from the middle out
* ngspice draws mismatch in the order of the devices, so the units and groups that
* change with the window come last, and two windows of one centre share every other draw.
${window_units}

* merged units and code drivers, each standing for the wires it is loaded as
${merged}

* coarse cells past the turning one, holding its return input
${held_cells}

* controller code levels
Vcoarse_code coarse_code 0 0
Vfine_code fine_code 0 0
${code_levels}

.option method=trap reltol=1e-4 trtol=1 klu
.end
