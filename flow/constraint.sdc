# bhitti_ctrl timing constraints

current_design bhitti_ctrl

# Clocks
# clk_div is ref/8, so 100 MHz is its fastest rate (800 MHz reference). cfg_clk is the host clock.
set div_period 10.0
set cfg_period 10.0

create_clock -name clk_div -period $div_period [get_ports clk_div]
create_clock -name cfg_clk -period $cfg_period [get_ports cfg_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks have no phase relation. Every crossing goes through a two-flop synchroniser
# under a toggle handshake that holds its bundle steady, so no crossing path is timed.
set_clock_groups -asynchronous -group [get_clocks clk_div] -group [get_clocks cfg_clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {clk_div cfg_clk}]

set code_ports [get_ports {coarse_therm[*] fine_therm[*] gate_run gate_trial step_rst_n}]
set status_ports [get_ports {lock out_of_range}]
set host_inputs [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]

# The flow script sets the code load from the code_driver netlist. Run by hand, the SDC takes
# the value for the driver's present first stage.
if {[info exists ::env(BHITTI_CODE_LOAD_PF)]} {
  set code_load $::env(BHITTI_CODE_LOAD_PF)
} else {
  set code_load 0.022
}
set_load $code_load $code_ports
set_load 0.010 $status_ports
set_load 0.010 [get_ports {cfg_rdata[*]}]

# Detector input
# early changes three reference cycles after the clk_div edge (3.75 ns at 800 MHz), plus up to
# 0.5 ns through the gate copy and the detector, and then holds until the next trial.
set_input_delay -clock clk_div -max 4.25 [get_ports early]
set_input_delay -clock clk_div -min 3.5 [get_ports early]

# Line codes and gate controls
# They must settle by the launch edge, reference edge 2, which is 2.5 ns after the clk_div edge
# at 800 MHz. The two-stage code drivers (about 70 ps at tt) are faster than the step flop and
# line gate in front of the first switched node (about 430 ps), so no margin is kept for them.
set_output_delay -clock clk_div -max [expr {$div_period - 2.5}] $code_ports
set_output_delay -clock clk_div -min 0.0 $code_ports

# Status outputs
set_output_delay -clock clk_div -max [expr {$div_period / 2}] $status_ports
set_output_delay -clock clk_div -min 0.0 $status_ports

# Host bus
# The read data is a combinational mux of cfg_addr, so each side gets 30% of the period.
set_input_delay -clock cfg_clk -max [expr {$cfg_period * 0.3}] $host_inputs
set_input_delay -clock cfg_clk -min 0.5 $host_inputs
set_output_delay -clock cfg_clk -max [expr {$cfg_period * 0.3}] [get_ports {cfg_rdata[*]}]
set_output_delay -clock cfg_clk -min 0.0 [get_ports {cfg_rdata[*]}]

# rst_n and cfg_rst_n reach only the asynchronous pins of the reset synchronisers, whose release
# is retimed by two flops on the local clock, so the ports carry no timed path.
set_false_path -from [get_ports {rst_n cfg_rst_n}]
